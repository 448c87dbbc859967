#!/usr/bin/env python3
"""Oscillator testbench: band map, tuning range, overlap and reach, power, drift, supply pushing and steps, headroom."""

import copy
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import corners, measure, spice

CELLS = ["vco", "vco_regulator", "bias", "div4", "outmux"]
LOAD_CELLS = ("div4", "outmux")
LOAD_RAMP = 100e-12
WHOLE_MUX_RSTB = 300e-12
CODES = range(16)
VCTRL = np.round(np.linspace(0.2, 0.45, 6), 4)
# The bench's own band map needs the ends for overlap and reach, and four
# levels for the local gain, a third fewer points than six.
MAP_VCTRL = np.round(np.linspace(0.2, 0.45, 4), 4)
REFERENCE_HZ = 250e6
TARGETS = (4.0e9, 5.0e9, 6.0e9)
CALIBRATION_VCTRL = 0.325
POWER_AT = 6.0e9

# Schedule, in cycles of the slowest point of a code. Every run of control
# levels with up to 32 points is one transient whose time step gives 50 steps
# to the fastest cycle in it.
START_CYCLES = 12
CODE_CYCLES = 3
STEP_CYCLES = 1.0
WINDOW_CYCLES = 4.5
STEPS_A_CYCLE = 50
SETTLED = 0.006
RETRIES = 2
SETTLE_RETRIES = 2

# Band and control edges. A 20 ps rstb edge stopped the regulated ring
# with "timestep too small" at vrstb#branch when the mux was on ck, so every
# bench edge takes 100 ps.
EDGE = 100e-12

# ck's edges into div4 and the outmux take 5 to 6.5 ps at tt. With a longer
# step ngspice strides over an edge soon after start-up and then stops with
# "timestep too small", so no run steps longer than this.
MAX_STEP = 2.5e-12

# The bank's floating switch nodes take about a nanosecond to settle after a
# band change. vring follows a step of vctrl at the regulator's closed-loop
# bandwidth: at ss_hot (45 MHz crossover) a 0.05 V step left the ring 0.9 %
# short 5 ns later and 0.2 % short 10 ns later, and from the operating point
# the ring came within 0.05 % in 12 ns. A band change at one vctrl moves the
# ring's current little, so the sweep holds vctrl and steps the band, and
# takes the long settling only when vctrl moves, longer for a larger step by
# the regulator's time constant times the log of the step's ratio to 0.05 V.
# Every window is still judged, and a run that moved is repeated with its
# settling doubled.
CODE_SETTLE = 1e-9
START_SETTLE = 12e-9
STEP_SETTLE = 12e-9
STEP_UNIT = 0.05
STEP_TAU = 3.5e-9
POINTS_A_RUN = 32

# The probe runs before the band map is known, so its windows are fixed and
# long enough for the slowest band at the slow corner.
PROBE_SETTLE = START_SETTLE
PROBE_WINDOW = (5.0e-9, 1.5e-9)
# The probe rises in vctrl, so a ring not yet settled reads slow and only
# lengthens the windows. The ss_hot step response above, scaled to the
# probe's 0.25 V step, leaves it about 1 % short after 10 ns.
PROBE_STEP_SETTLE = 10e-9
PROBE_SETTLED = 0.05


def has_cell(ctx, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", spice.flatten(ctx.netlist), re.I | re.M) is not None


def has_bias(ctx):
    return has_cell(ctx, "bias")


# The outmux's ring side as ck sees it: the inverter whose gates are on ck
# (making ckn) and the inverter that ckn drives into ckp, copied from the
# outmux of the cell netlist, with ckp loaded by the flip-flop and gate inputs
# that it drives in the mux (about 1 fF, as the outmux's sizing note gives).
# Everything else of the mux sits behind these two inverters on the loads' own
# supply. With the whole outmux on ck the band map at tt read the same within
# 0.004 %, at 1 or 2 fF on ckp, for twice the CPU of every ring run.
MUX_CKP_LOAD = 1e-15
# `benches/vco.py --whole-mux` (make vco-whole-mux) puts the whole outmux on ck
# instead, to check that the two inverters stand for it
WHOLE_MUX = False


def mux_ck_side(ctx):
    """Subcircuit mux_ck_side(vdd, vss, ck): the outmux's first two ring-clock inverters and ckp's load."""
    text = spice.flatten(ctx.netlist)
    found = re.search(r"^\s*\.subckt\s+outmux\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    if not found:
        raise spice.SimulationError("the netlist has no outmux subcircuit, the load on ck")
    devices = {"ckn": [], "ckp": []}
    for line in found.group(0).splitlines():
        words = line.split("$")[0].split()
        if len(words) < 6 or not words[0].lower().startswith("n"):
            continue
        drain, gate = words[1], words[2]
        if gate == "ck" and drain == "ckn":
            devices["ckn"].append(" ".join(words))
        elif gate == "ckn" and drain == "ckp":
            devices["ckp"].append(" ".join(words))
    if len(devices["ckn"]) != 2 or len(devices["ckp"]) != 2:
        raise spice.SimulationError("outmux: no inverter pair from ck to ckn and from ckn to ckp")
    return [".subckt mux_ck_side vdd vss ck", *devices["ckn"], *devices["ckp"],
            f"Cckp ckp vss {MUX_CKP_LOAD:g}", ".ends"]


def loads(ctx):
    """div4 and the outmux's ring side on ck, powered up from a ramp.

    The loads have their own supply, so the vco's supply current stays its own.
    They start from a ramp because the divider's operating point is metastable.
    """
    missing = [cell for cell in LOAD_CELLS if not has_cell(ctx, cell)]
    if missing:
        raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}, the load on ck")
    lines = [f"Vload vload 0 PWL(0 0 {LOAD_RAMP:.3g} {{vdd}})",
             "Xdiv4 vload 0 ck ck4 div4",
             "Cck ck 0 {cwire}",
             "Cck4 ck4 0 {cwire}"]
    if WHOLE_MUX:
        # rstb released after the ramp, sel low and byp quiet, so the mux passes the ring
        return lines + [f"Vrstb rstb 0 PWL(0 0 {WHOLE_MUX_RSTB:.3g} 0 {WHOLE_MUX_RSTB + EDGE:.3g} {{vdd}})",
                        "Xmux vload 0 ck 0 0 rstb ckm on_byp outmux",
                        "Cckm ckm 0 {cwire}", "Con_byp on_byp 0 {cwire}", "Crstb rstb 0 {cwire}"]
    return lines + [*mux_ck_side(ctx), "Xmux vload 0 ck mux_ck_side"]


def pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def staircase(steps, level):
    """PWL points of a signal that takes level(step) from each step's start."""
    points = [(0.0, level(steps[0]))]
    for step in steps[1:]:
        value = level(step)
        if value != points[-1][1]:
            points += [(step["start"], points[-1][1]), (step["start"] + EDGE, value)]
    return points


def ib_vco_sink(ctx):
    """Current that the bias block sinks from ib_vco, from an operating point of both blocks."""
    if not has_bias(ctx):
        return 10e-6
    body = "\n".join(["Vdd vdd 0 {vdd}",
                      "Vvco vddvco 0 {vdd}",
                      "Vpd pd 0 0",
                      f"Vctrl vctrl 0 {CALIBRATION_VCTRL}"]
                     + [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
                     + ["Xbias vdd 0 pd ib_cp ib_bias vmid bias",
                        "Npump ib_cp ib_cp vdd vdd pmos_lvt l=40n nfin=8",
                        "Vsink ib_vco ib_bias 0",
                        "Xvco vddvco 0 pd vctrl ib_vco band3 band2 band1 band0 ck vco",
                        "Cck ck 0 {cwire}",
                        ".op"])
    out = ctx.run("ib_vco", body, vectors=["i(vsink)"])
    current = float(out["i(vsink)"][0])
    if not 0 < current < 1e-3:
        raise spice.SimulationError(f"ib_vco: bias block sinks {current:.4g} A")
    return current


def deck(ctx, steps, tstop, max_step, sink, supply=None, saves=("v(ck)", "i(vvco)"), load=None):
    vdd = ctx["vdd"]
    lines = ["Vdd vdd 0 {vdd}",
             *(supply or ["Vvco vddvco 0 {vdd}"]),
             "Vpd pd 0 0",
             f"Vctrl vctrl 0 PWL({pwl(staircase(steps, lambda s: s['vctrl']))})"]

    # band bits, static during each code, through 1 kOhm
    for bit in range(4):
        level = (lambda b: lambda s: vdd * ((s["code"] >> b) & 1))(bit)
        lines += [f"Vband{bit} band{bit}_src 0 PWL({pwl(staircase(steps, level))})",
                  f"Rband{bit} band{bit}_src band{bit} 1k",
                  f"Cband{bit} band{bit} 0 {{cwire}}"]

    # The ring takes no current from ib_vco, so the bias block is replaced by a
    # DC sink at its own current, which halves the cost of every time step.
    lines += [f"Iib ib_vco 0 {sink:.6g}"]

    lines += ["Xvco vddvco 0 pd vctrl ib_vco band3 band2 band1 band0 ck vco"]
    lines += loads(ctx) if load is None else load
    lines += ["Cvctrl vctrl 0 {cwire}",
              "Cib_vco ib_vco 0 {cwire}",
              "Cpd pd 0 {cwire}",
              ".ic v(xvco.a)=0",
              ".options method=trap",
              ".save " + " ".join(saves),
              f".tran 1p {tstop:.6g} 0 {max_step:.4g}"]
    return "\n".join(lines)


class Unsettled(spice.SimulationError):
    pass


def transient(ctx, name, build, tstop, max_step, vectors):
    """Run the deck that build(max_step) gives, down to a quarter of the step on "Timestep too small"."""
    # A run that stops with "timestep too small" is repeated at half the
    # step, twice at most. MAX_STEP should make this a guard only.
    max_step = min(max_step, MAX_STEP)
    for attempt in range(RETRIES + 1):
        try:
            return ctx.run(name, build(max_step), tstop=tstop, vectors=list(vectors))
        except spice.SimulationError:
            log = ctx.dir / f"{name}.log"
            if attempt == RETRIES or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            # The solver's own message stays in the log, since signoff reads any
            # such line in a bench's output as a failed run.
            print(f"note: {name} repeated at half the step, the solver stopped at {max_step * 1e12:.2f} ps "
                  f"(see {log.name})", flush=True)
            max_step /= 2


def on_grid(tstop):
    # ngspice echoes the end time to five digits, so stop on a 10 ps grid
    return np.ceil(tstop / 10e-12) * 10e-12


def window_drift(rises):
    """Change of frequency from the first to the last part of a window, relative.

    div4's first stage loads alternate cycles differently (0.65 % between
    neighbouring periods at tt_cold_high), so both parts hold whole pairs of
    cycles, each half the window's pairs where there are at least two.
    """
    if rises.size < 4:
        raise ValueError("fewer than three whole cycles")
    span = 2 * max((rises.size - 1) // 4, 1)
    first = rises[span] - rises[0]
    last = rises[-1] - rises[-1 - span]
    return first / last - 1


def run_steps(ctx, name, steps, tstop, max_step, sink, settled=SETTLED):
    """One transient over `steps`; frequency, power and duty cycle of each."""
    tstop = on_grid(tstop)
    out = transient(ctx, name, lambda step: deck(ctx, steps, tstop, step, sink), tstop, max_step,
                    ["v(ck)", "i(vvco)"])

    t, ck, supply = out["time"], out["v(ck)"], -out["i(vvco)"]
    vdd = ctx["vdd"]
    rows = []
    for step in steps:
        code, vctrl = step["code"], step["vctrl"]
        inside = (t >= step["window"]) & (t <= step["stop"])
        rises = measure.crossings(t[inside], ck[inside], vdd / 2, "rise")
        falls = measure.crossings(t[inside], ck[inside], vdd / 2, "fall")
        if rises.size < 4:
            raise spice.SimulationError(f"code {code}, vctrl {vctrl} V: fewer than three whole cycles")

        moved = window_drift(rises)
        if abs(moved) > settled:
            raise Unsettled(f"code {code}, vctrl {vctrl} V: frequency still moving "
                            f"({100 * moved:+.3f} % across the window)")
        freq = (rises.size - 1) / (rises[-1] - rises[0])
        ends = np.searchsorted(falls, rises[:-1])
        if ends[-1] >= falls.size:
            ends, starts = ends[:-1], rises[:-2]
        else:
            starts = rises[:-1]
        duty = float(np.mean(falls[ends] - starts)) * freq
        power = np.trapezoid(supply[inside], t[inside]) / (t[inside][-1] - t[inside][0]) * vdd
        rows.append((code, vctrl, freq, power, duty))
    return rows


def run_settled(ctx, name, schedule, sink, settled=SETTLED):
    """run_steps on schedule(scale), with every settling time doubled after a step that still moved."""
    scale = 1.0
    for attempt in range(SETTLE_RETRIES + 1):
        steps, tstop, max_step = schedule(scale)
        try:
            return run_steps(ctx, name, steps, tstop, max_step, sink, settled)
        except Unsettled as error:
            if attempt == SETTLE_RETRIES:
                raise
            print(f"note: {name} repeated with settling times doubled: {error}", flush=True)
            scale *= 2


def serial(points, cycles, scale=1.0, step_settle=STEP_SETTLE, code_settle=CODE_SETTLE):
    """Lay points of (code, vctrl, slow period[, own period]) end to end; returns steps and stop time.

    Settling goes by the slow period and the window by the point's own, where given.
    A point whose vctrl moved takes the step's settling, whether or not its band moved too.
    """
    steps = []
    t = 0.0
    previous = level = None
    for code, vctrl, period, *own in points:
        if previous is None:
            settle = max(START_CYCLES * period, START_SETTLE)
        elif vctrl != level:
            longer = STEP_TAU * np.log(max(abs(vctrl - level) / STEP_UNIT, 1.0)) if step_settle > 0 else 0.0
            settle = max(STEP_CYCLES * period, step_settle + longer, code_settle if code != previous else 0.0)
        else:
            settle = max(CODE_CYCLES * period, code_settle)
        settle *= scale
        window = cycles(own[0] if own else period)
        steps.append({"code": code, "vctrl": vctrl, "start": t,
                      "window": t + settle, "stop": t + settle + window})
        t += settle + window
        previous, level = code, vctrl
    return steps, t


def probe_points(codes, vctrls):
    """Corners of the sweep in the order the probe visits them, each once.

    The probe starts at the fastest code and slowest control, then adds the
    whole bank, raises vctrl and opens the bank again. A fall of vctrl is
    never taken, because after a step from the fastest corner to the slowest
    the ring still read 25 % fast 15 ns later.
    """
    fast, slow = min(codes), max(codes)
    low, high = min(vctrls), max(vctrls)
    order = []
    for point in ((fast, low), (slow, low), (slow, high), (fast, high)):
        if point not in order:
            order.append(point)
    return order


def probe_window(code):
    """Probe window of a code, from the slowest band's at code 15 to the fastest's at code 0."""
    slowest, fastest = PROBE_WINDOW
    return fastest + (slowest - fastest) * code / 15


def probe(ctx, codes, vctrls, sink):
    """Periods at the corners of the sweep, to size the schedule, from one run."""
    order = probe_points(codes, vctrls)

    def schedule(scale):
        steps, t, previous = [], 0.0, None
        for code, vctrl in order:
            if previous is None:
                settle = PROBE_SETTLE
            elif code != previous:
                settle = CODE_SETTLE
            else:
                settle = PROBE_STEP_SETTLE
            settle *= scale
            window = probe_window(code)
            steps.append({"code": code, "vctrl": vctrl, "start": t, "window": t + settle,
                          "stop": t + settle + window})
            t += settle + window
            previous = code
        return steps, t, MAX_STEP

    rows = run_settled(ctx, "probe", schedule, sink, PROBE_SETTLED)
    return {(code, vctrl): 1.0 / freq for code, vctrl, freq, _, _ in rows}


def sweep(ctx, codes, vctrls, name="tuning", sink=None, periods=None):
    """Frequency, supply power and duty cycle of the vco at every code and control voltage.

    `periods` holds the periods of the lowest and highest code at the lowest
    and highest control voltage, where the caller has them from a probe of
    its own, and the sweep then runs no probe.
    """
    codes = sorted({int(code) for code in codes})
    vctrls = sorted({float(v) for v in vctrls})
    if not codes or not vctrls:
        raise ValueError("no codes or control voltages to sweep")
    if codes[0] < 0 or codes[-1] > 15:
        raise ValueError(f"band codes must lie in 0..15: {codes}")

    # period of each code at both ends of the control range, linear in code
    # because the band capacitance is, and frequency linear in vctrl between
    if sink is None:
        sink = ib_vco_sink(ctx)
    if periods is None:
        periods = probe(ctx, codes, vctrls, sink)
    low, high = codes[0], codes[-1]

    def period(code, vctrl):
        share = 0.0 if high == low else (code - low) / (high - low)
        return periods[(low, vctrl)] + share * (periods[(high, vctrl)] - periods[(low, vctrl)])

    def own_period(code, vctrl):
        if vctrls[-1] == vctrls[0]:
            return period(code, vctrls[0])
        share = (vctrl - vctrls[0]) / (vctrls[-1] - vctrls[0])
        slow, fast = 1.0 / period(code, vctrls[0]), 1.0 / period(code, vctrls[-1])
        return 1.0 / (slow + share * (fast - slow))

    rows = []
    levels_a_run = max(1, POINTS_A_RUN // len(codes))
    for first in range(0, len(vctrls), levels_a_run):
        levels = vctrls[first:first + levels_a_run]
        points = []
        for index, vctrl in enumerate(levels):
            order = codes if index % 2 == 0 else codes[::-1]
            points += [(code, vctrl, period(code, vctrls[0]), own_period(code, vctrl)) for code in order]
        fastest = min(own_period(code, vctrl) for code in codes for vctrl in levels)

        def schedule(scale, points=points, fastest=fastest):
            steps, tstop = serial(points, lambda slow: WINDOW_CYCLES * slow, scale)
            return steps, tstop, fastest / STEPS_A_CYCLE

        rows += run_settled(ctx, f"{name}_{first // levels_a_run}", schedule, sink)
    return sorted(rows)


def tuning(ctx, codes, vctrls):
    """(code, vctrl, freq_hz) of the oscillator, for benches that need its band map."""
    return [(code, vctrl, float(freq)) for code, vctrl, freq, _, _ in sweep(ctx, codes, vctrls)]


def bands(rows):
    table = {}
    for code, vctrl, freq, power, _ in rows:
        table.setdefault(code, []).append((vctrl, freq, power))
    return {code: np.array(sorted(points)) for code, points in table.items()}


def overlap_pct(faster, slower):
    """Overlap of two adjacent bands, percent of the frequency where they meet."""
    low = faster[:, 1].min()
    high = slower[:, 1].max()
    return 100.0 * (high - low) / (0.5 * (high + low))


def reach_pct(curves, target):
    """Margin of target inside the band that holds it best, percent; negative if none does."""
    return max(100.0 * min(target - c[:, 1].min(), c[:, 1].max() - target) / target
               for c in curves.values())


def local_gains(curve):
    return np.diff(curve[:, 1]) / np.diff(curve[:, 0])


def power_at(curves, target):
    """Supply power at target, interpolated in the band whose range holds it best."""
    best = max(curves, key=lambda code: min(target - curves[code][:, 1].min(),
                                            curves[code][:, 1].max() - target))
    curve = curves[best]
    order = np.argsort(curve[:, 1])
    if not curve[order[0], 1] <= target <= curve[order[-1], 1]:
        raise spice.SimulationError(f"no band reaches {target / 1e9:g} GHz for the power figure")
    return float(np.interp(target, curve[order, 1], curve[order, 2]))


def power_down_current(ctx):
    """Supply current of the vco with pd asserted, from the operating point."""
    bias = (["Xbias vdd 0 pd ib_cp ib_vco vmid bias",
             "Npump ib_cp ib_cp vdd vdd pmos_lvt l=40n nfin=8"] if has_bias(ctx)
            else ["Iib ib_vco 0 0"])
    body = "\n".join(["Vdd vdd 0 {vdd}",
                      "Vvco vddvco 0 {vdd}",
                      "Vpd pd 0 {vdd}",
                      "Vctrl vctrl 0 0.45"]
                     + [f"Vband{bit} band{bit} 0 0" for bit in range(4)]
                     + bias
                     + ["Xvco vddvco 0 pd vctrl ib_vco band3 band2 band1 band0 ck vco",
                        "Cck ck 0 {cwire}",
                        ".op"])
    out = ctx.run("power_down", body, vectors=["i(vvco)"])
    return -float(out["i(vvco)"][0])


def read_tuning(path):
    """Band curves from a tuning.csv that this bench wrote."""
    rows = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            rows.append((int(record["band"]), float(record["vctrl"]), float(record["freq_hz"]), 0.0, 0.0))
    if not rows:
        raise ValueError(f"{path}: no rows")
    curves = bands(rows)
    for code, curve in curves.items():
        if curve.shape[0] < 2 or np.any(np.diff(curve[:, 0]) <= 0) or np.any(local_gains(curve) <= 0):
            raise ValueError(f"{path}: band {code} does not rise with vctrl over distinct points")
    return curves


def calibrated_band(curves, target, vctrl=CALIBRATION_VCTRL):
    """The band whose frequency at `vctrl` is nearest the target."""
    def error(code):
        curve = curves[code]
        if not curve[0, 0] <= vctrl <= curve[-1, 0]:
            raise ValueError(f"band {code} is not swept through {vctrl} V")
        return abs(np.interp(vctrl, curve[:, 0], curve[:, 1]) - target)
    return min(curves, key=error)


def shortfall_pct(curve, target):
    """How far the target lies outside the band's range, percent of the target; negative inside it."""
    low, high = curve[:, 1].min(), curve[:, 1].max()
    return 100.0 * max(low - target, target - high) / target


def drift(calibration, other, targets=TARGETS):
    """(target, band, shortfall) for a band calibrated on one table and held on another."""
    result = []
    for target in targets:
        code = calibrated_band(calibration, target)
        if code not in other:
            raise ValueError(f"band {code} is missing from the second table")
        result.append((target, code, shortfall_pct(other[code], target)))
    return result


# Supply and temperature extremes, at the corner's own process and passives
EXTREMES = ((0.665, -40), (0.665, 125), (0.735, -40), (0.735, 125))
DRIFT_VCTRL = (0.2, 0.45)
DRIFT_ROUNDS = 8

# Every round of the drift check is one transient at each extreme that still
# needs points, laid out like the band map, with the band stepped at each
# control level. A band change gets a nanosecond and a step of vctrl the
# band map's settling, and every window must agree with itself within
# 0.1 %. At ss_hot the regulated ring was within 0.04 % of its final
# frequency 1 ns after a band change.
DRIFT_STEP_SETTLE = STEP_SETTLE
DRIFT_CODE_SETTLE = 1e-9
DRIFT_SETTLED = 0.001

# The fixed time step beats against ck's edges, which moves each linear
# crossing by up to about 0.1 ps. Over the band map's 4.5 cycles that read
# as 0.11 to 0.12 % of drift at ff and -40 C on a steady ring (vring within
# 3.5 nV rms), so the drift windows hold 12 cycles, whose halves of six
# cycles average the beat out.
DRIFT_WINDOW_CYCLES = 12

# Step sizes and windows at an extreme come from the corner's own band map,
# with room for the drift between them, and once points have been taken
# there, from the map scaled to them with room for the spread of the scale.
DRIFT_SLOWER = 1.3
DRIFT_SLACK = 1.1


def extreme_header(ctx, vdd, temp):
    """Header of the corner with its supply and temperature replaced."""
    entry = corners.corner(ctx.corner)
    model = corners.MODELS / f"7nm_{entry['process'].upper()}.pm"
    own = ctx.header.read_text()
    if "7nm_" in own and model.name not in own:
        raise spice.SimulationError(f"corner {ctx.corner}: the bench header does not use {model.name}")
    for key, value in entry["params"].items():
        if key in ctx.params and not np.isclose(ctx.params[key], float(value), rtol=1e-9, atol=0):
            raise spice.SimulationError(f"corner {ctx.corner}: the bench header has {key} = {ctx.params[key]}, "
                                        f"the corner table {value}")
    lines = [f"* {entry['name']} at {vdd:g} V and {temp:g} C",
             f".include {model}",
             ".option seed=1",
             f".temp {temp:g}",
             f".param vdd={vdd:g}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def extreme_name(vdd, temp):
    return f"{1000 * vdd:.0f}mv_{'m' if temp < 0 else ''}{abs(temp):g}c"


def at_extreme(ctx, vdd, temp):
    """A copy of the bench context that runs at another supply and temperature."""
    name = extreme_name(vdd, temp)
    header = ctx.dir / f"header_{name}.spice"
    header.write_text(extreme_header(ctx, vdd, temp))
    other = copy.copy(ctx)
    other.header = header
    other.params = spice.read_params(header.read_text())
    other.extreme = name
    return other


def at_mid(curve):
    return float(np.interp(CALIBRATION_VCTRL, curve[:, 0], curve[:, 1]))


def straddling(curves, target):
    """The calibrated code and its neighbour on the target's other side, on one band map."""
    code = calibrated_band(curves, target)
    neighbour = code + 1 if at_mid(curves[code]) > target else code - 1
    return sorted({code, int(np.clip(neighbour, 0, 15))})


def unmeasured_neighbours(table, target):
    """Codes the table lacks before its nearest code at mid control is the nearest of all 16."""
    freqs = {code: at_mid(curve) for code, curve in table.items()}
    faster = [code for code, f in freqs.items() if f >= target]
    slower = [code for code, f in freqs.items() if f <= target]
    wanted = set()
    if faster and max(faster) < 15:
        wanted.add(max(faster) + 1)
    if slower and min(slower) > 0:
        wanted.add(min(slower) - 1)
    return wanted - set(table)


def mid_table(found):
    """Band table at mid control from the points taken at one extreme."""
    return {code: np.array([[CALIBRATION_VCTRL, freq, 0.0]])
            for (code, vctrl), freq in sorted(found.items()) if vctrl == CALIBRATION_VCTRL}


def scaled_map(curves, found):
    """The corner's band map scaled to one extreme by its mid-control points, to guess codes and ends."""
    ratios = [freq / at_mid(curves[code]) for (code, vctrl), freq in found.items()
              if vctrl == CALIBRATION_VCTRL and code in curves]
    scale = float(np.median(ratios)) if ratios else 1.0
    return {code: curve * np.array([1.0, scale, 1.0]) for code, curve in curves.items()}


def calibration(found, target):
    """The code calibrated for target at one extreme, or None while a code it needs is unmeasured."""
    table = mid_table(found)
    if not table or unmeasured_neighbours(table, target):
        return None
    return calibrated_band(table, target)


# Only the end of the control range that can bind is run at a held extreme.
# A ring that slows when hot and at low supply holds a band calibrated
# elsewhere near the top of its range there, so the top end binds, and the
# bottom end binds when cold and at high supply. The end is guessed from the
# points already taken at that extreme, since frequency falls with code and
# rises with vctrl, and the guess is then checked on the same data: a
# negative margin at the end run binds outright, and otherwise any point of
# a code no faster (no slower) at or below (above) the other end's vctrl
# bounds that end's margin from below. Where that bound could still set the
# least margin, the other end is run as well.

def binding_end(found, code, target, guess):
    """End of the control range expected to bind for code at one extreme; guess, a band map, decides ties."""
    for (other, vctrl), freq in sorted(found.items()):
        if other >= code and vctrl <= CALIBRATION_VCTRL and freq >= target:
            return DRIFT_VCTRL[0]
        if other <= code and vctrl >= CALIBRATION_VCTRL and freq <= target:
            return DRIFT_VCTRL[1]
    return DRIFT_VCTRL[0] if at_mid(guess[code]) >= target else DRIFT_VCTRL[1]


def end_margin(freq, target, end):
    """Margin of target inside a band whose frequency at one end of the control range is freq, percent."""
    if end not in DRIFT_VCTRL or not (np.isfinite(freq) and freq > 0):
        raise ValueError(f"no margin from {freq} Hz at {end} V")
    low = end == DRIFT_VCTRL[0]
    return 100.0 * (target - freq if low else freq - target) / target


def other_end_bound(found, code, target, end):
    """Least margin, percent, that the end other than `end` can have, from the points taken."""
    if end == DRIFT_VCTRL[0]:
        slower = [freq for (other, vctrl), freq in found.items() if other >= code and vctrl <= DRIFT_VCTRL[1]]
        return 100.0 * (max(slower) - target) / target if slower else -np.inf
    faster = [freq for (other, vctrl), freq in found.items() if other <= code and vctrl >= DRIFT_VCTRL[0]]
    return 100.0 * (target - min(faster)) / target if faster else -np.inf


def held_margin(found, code, target):
    """(least, most) that the margin of target inside code's band can be, percent, from the points taken."""
    margins = {end: end_margin(found[(code, end)], target, end) for end in DRIFT_VCTRL if (code, end) in found}
    if not margins:
        raise ValueError(f"band {code} has no end of its control range run")
    most = min(margins.values())
    if len(margins) == 2:
        return most, most
    (end, _), = margins.items()
    return min(most, other_end_bound(found, code, target, end)), most


def drift_cases(found, targets=TARGETS):
    """(target, code, calibrated at, held at, least, most) for every case whose band has an end run where held."""
    cases = []
    for calibrated, points in found.items():
        for target in targets:
            code = calibration(points, target)
            if code is None:
                continue
            for held, other in found.items():
                if held != calibrated and any((code, end) in other for end in DRIFT_VCTRL):
                    cases.append((target, code, calibrated, held, *held_margin(other, code, target)))
    return cases


def drift_wanted(found, curves, targets=TARGETS):
    """Points each extreme still needs: mid control to calibrate, then the ends that can bind.

    Until an extreme's calibration is bracketed, its code is guessed from the
    band map scaled to the points taken there, and the ends that code needs
    elsewhere are asked for in the same round. No end is asked for at an
    extreme before it has points to guess from.
    """
    wanted = {extreme: set() for extreme in found}
    guesses = {extreme: scaled_map(curves, points) for extreme, points in found.items()}

    # calibration codes at mid control, until the nearest code is bracketed
    for extreme, points in found.items():
        table = mid_table(points)
        for target in targets:
            if not table:
                codes = set(straddling(curves, target))
            else:
                codes = unmeasured_neighbours(table, target)
                if codes:
                    codes |= set(straddling(guesses[extreme], target))
            wanted[extreme] |= {(code, CALIBRATION_VCTRL) for code in codes}

    # each calibrated code at the end that can bind, everywhere else
    for calibrated, points in found.items():
        for target in targets:
            code = calibration(points, target)
            if code is None:
                code = calibrated_band(guesses[calibrated], target)
            for held, other in found.items():
                if held != calibrated and other and not any((code, end) in other for end in DRIFT_VCTRL):
                    wanted[held].add((code, binding_end(other, code, target, guesses[held])))

    # both ends where the one run cannot be shown to bind and could set the least margin
    cases = drift_cases(found, targets)
    if cases:
        floor = min(case[-1] for case in cases)
        for target, code, _, held, least, most in cases:
            if least < most and least < floor:
                wanted[held] |= {(code, end) for end in DRIFT_VCTRL}

    return {extreme: {key for key in keys if key not in found[extreme]} for extreme, keys in wanted.items()}


def least_drift_margin(found, targets=TARGETS):
    """The drift figure and its cases, once every case is run and its binding end known."""
    cases = drift_cases(found, targets)
    expected = len(found) * (len(found) - 1) * len(targets)
    if len(found) < 2 or len(cases) != expected:
        raise ValueError(f"drift: {len(cases)} of {expected} cases have been run")
    figure = min(case[-1] for case in cases)
    if min(case[-2] for case in cases) < figure:
        raise ValueError("drift: an end not run could still set the least margin")
    return figure, cases


def drift_run(ctx, name, points, sink, guess, slack):
    """Frequency at each (code, vctrl) at one extreme, from one transient.

    guess is a band map of the extreme, and slack how much slower or faster
    the ring may be than it, which sizes windows and steps.
    """
    order = []
    for index, vctrl in enumerate(sorted({vctrl for _, vctrl in points})):
        order += sorted(((code, v) for code, v in points if v == vctrl), reverse=index % 2 == 1)
    slow = [(code, vctrl, slack / float(np.interp(vctrl, guess[code][:, 0], guess[code][:, 1])))
            for code, vctrl in order]
    # The step follows the top of each band, not the point's own level. Sized
    # by its own level (up to 2.5 ps), code 2 at 0.2 V and 735mv_m40c read
    # 0.14 % of drift in its window, and again with its settling doubled.
    fastest = min(1.0 / (slack * guess[code][-1, 1]) for code, _ in order)

    def schedule(scale):
        steps, tstop = serial(slow, lambda period: DRIFT_WINDOW_CYCLES * period, scale, DRIFT_STEP_SETTLE,
                              DRIFT_CODE_SETTLE)
        return steps, tstop, fastest / STEPS_A_CYCLE

    rows = run_settled(ctx, name, schedule, sink, DRIFT_SETTLED)
    return {(code, vctrl): freq for code, vctrl, freq, _, _ in rows}


def drift_points(ctx, curves, targets=TARGETS):
    """Points taken at each extreme, round by round, until every case is known."""
    extremes = {other.extreme: other for other in (at_extreme(ctx, vdd, temp) for vdd, temp in EXTREMES)}
    sinks = {name: ib_vco_sink(other) for name, other in extremes.items()}
    found = {name: {} for name in extremes}
    for round_ in range(DRIFT_ROUNDS):
        wanted = drift_wanted(found, curves, targets)
        if not any(wanted.values()):
            return found
        for name, points in wanted.items():
            if points:
                slack = DRIFT_SLACK if found[name] else DRIFT_SLOWER
                found[name].update(drift_run(extremes[name], f"drift_{name}_{round_}", points, sinks[name],
                                             scaled_map(curves, found[name]), slack))
    raise spice.SimulationError(f"drift: still wanted {wanted} after {DRIFT_ROUNDS} rounds")


def drift_margin(ctx, curves):
    """Least margin of the drift check, with a note on every case."""
    found = drift_points(ctx, curves)
    figure, cases = least_drift_margin(found)
    for target, code, calibrated, held, least, most in cases:
        n = int(round(target / REFERENCE_HZ))
        ends = [end for end in DRIFT_VCTRL if (code, end) in found[held]]
        if len(ends) == 2:
            where = "from both ends"
        else:
            bound = other_end_bound(found[held], code, target, ends[0])
            where = f"at {ends[0]:g} V, the other end {bound:.2f} % at least"
        print(f"note: drift N = {n}, band {code} calibrated at {calibrated}, held at {held}: "
              f"margin {most:.2f} % {where}", flush=True)
    with open(ctx.dir / "drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["extreme", "band", "vctrl", "freq_hz"])
        for extreme, points in found.items():
            for (code, vctrl), freq in sorted(points.items()):
                writer.writerow([extreme, code, f"{vctrl:.4f}", f"{freq:.6e}"])
    return figure


# Supply pushing: a 10 mV tone on the vco's supply, in the band that holds
# 5 GHz best, at both ends of the control range.
# The three tones share one run, whose supply then moves by 30 mV at most.
# The fit holds each tone's harmonics and the sums and differences of each
# pair, and none of those falls on another tone. The window is a whole period
# of the slowest tone and a nanosecond more, so the cycles inside it still
# span the period.
PUSH_TARGET = 5.0e9
TONE = 0.01
TONES = (10e6, 50e6, 125e6)
PUSH_WINDOW = 101e-9
TONE_REFERENCE = 10e6
PUSH_VCTRL = (0.2, 0.45)
# with a 12 ns start the pushing at ss_hot read 0.0161 %, against 0.0141 % with 20 ns
PUSH_SETTLE = 20e-9
HARMONICS = 3

# Carrier drift that the straight line leaves over the window, as a share of
# the carrier or of the largest tone, before a run counts as still settling
PUSH_SETTLED = 2e-5
PUSH_SETTLED_SHARE = 0.02


def cycle_frequencies(rises):
    """Frequency of each cycle between rising edges, at the cycle's middle."""
    rises = np.asarray(rises, dtype=float)
    if rises.size < 3 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise ValueError("need rising edges in order, at least two whole cycles")
    return 0.5 * (rises[1:] + rises[:-1]), 1.0 / np.diff(rises)


def tone_fit(t, freq, tones, harmonics=HARMONICS):
    """Least-squares fit of freq(t) to a line plus each tone and its harmonics.

    Returns the carrier (the line at the window's middle), each tone's peak
    amplitude, and the residual. Over a single period the line is far from
    orthogonal to the tone's harmonics, so they are fitted too.
    """
    t = np.asarray(t, dtype=float)
    freq = np.asarray(freq, dtype=float)
    tones = [float(f) for f in tones]
    if t.shape != freq.shape or t.ndim != 1 or not tones:
        raise ValueError("fit needs times and frequencies of one length, and a tone")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(freq))):
        raise ValueError("fit input holds a value that is not finite")
    if t.size < 4 * (2 + harmonics * len(tones)) or np.ptp(t) * min(tones) < 1.0:
        raise ValueError("fit needs a whole period of the slowest tone")
    middle = 0.5 * (t[0] + t[-1])

    # div4 loads alternate cycles differently, so the samples also carry a
    # term that alternates from cycle to cycle
    columns = [np.ones_like(t), t - middle, (-1.0) ** np.arange(t.size)]
    for tone in tones:
        for order in range(1, harmonics + 1):
            columns += [np.cos(2 * np.pi * order * tone * t), np.sin(2 * np.pi * order * tone * t)]
    for index, first in enumerate(tones):
        for second in tones[index + 1:]:
            for mixed in (first + second, abs(first - second)):
                columns += [np.cos(2 * np.pi * mixed * t), np.sin(2 * np.pi * mixed * t)]
    matrix = np.column_stack(columns)
    coef, *_ = np.linalg.lstsq(matrix, freq, rcond=None)
    amplitudes = [float(np.hypot(coef[3 + 2 * harmonics * k], coef[4 + 2 * harmonics * k]))
                  for k in range(len(tones))]
    return float(coef[0]), amplitudes, freq - matrix @ coef


def bend(t, residual, parts=3):
    """Largest difference between the residual's means over equal parts of the window."""
    edges = np.linspace(t[0], t[-1], parts + 1)
    means = [np.mean(residual[(t >= low) & (t <= high)]) for low, high in zip(edges[:-1], edges[1:])]
    return float(np.ptp(means))


def lock_point(curves, target):
    """Band that holds the target best on the corner's map, and the control voltage there."""
    code = max(curves, key=lambda c: min(target - curves[c][:, 1].min(), curves[c][:, 1].max() - target))
    curve = curves[code]
    if not curve[0, 1] <= target <= curve[-1, 1]:
        raise spice.SimulationError(f"no band reaches {target / 1e9:g} GHz for the pushing run")
    return code, float(np.interp(target, curve[:, 1], curve[:, 0]))


def pushing_run(ctx, name, code, vctrl, tones, window, sink, max_step):
    """Peak frequency deviation for each tone, percent of the carrier."""
    vdd = ctx["vdd"]
    nodes = ["vddvco"] + [f"tone{k}" for k in range(1, len(tones))] + ["0"]
    supply = [f"Vvco {nodes[0]} {nodes[1]} SIN({{vdd}} {TONE:g} {tones[0]:g})"]
    supply += [f"Vtone{k} {nodes[k]} {nodes[k + 1]} SIN(0 {TONE:g} {tones[k]:g})" for k in range(1, len(tones))]

    settle = PUSH_SETTLE
    for attempt in range(SETTLE_RETRIES):
        tstop = on_grid(settle + window)
        steps = [{"code": code, "vctrl": vctrl, "start": 0.0, "window": settle, "stop": tstop}]
        out = transient(ctx, name, lambda step: deck(ctx, steps, tstop, step, sink, supply), tstop, max_step,
                        ["v(ck)", "i(vvco)"])
        t, ck = out["time"], out["v(ck)"]
        rises = measure.crossings(t, ck, vdd / 2, "rise")
        middles, freq = cycle_frequencies(rises[rises >= settle])
        carrier, amplitudes, residual = tone_fit(middles, freq, tones)
        moved = bend(middles, residual) / carrier
        if moved <= max(PUSH_SETTLED, PUSH_SETTLED_SHARE * max(amplitudes) / carrier):
            return carrier, [100.0 * a / carrier for a in amplitudes]
        print(f"note: {name}: carrier still settling ({100 * moved:.4f} % off a line), "
              f"settle doubled", flush=True)
        settle *= 2
    raise spice.SimulationError(f"{name}: carrier still settling after {settle / 2 * 1e9:g} ns")


def supply_pushing(ctx, curves, sink):
    """Pushing at each tone, scaled to 10 MHz, at both ends of the control range in the band nearest the target.

    Returns {end vctrl: {tone: scaled %}}.
    """
    code, _ = lock_point(curves, PUSH_TARGET)
    max_step = 1.0 / (DRIFT_SLOWER * curves[code][-1, 1]) / STEPS_A_CYCLE
    found = {}
    for end in PUSH_VCTRL:
        name = f"pushing_{1000 * end:.0f}mv"
        carrier, pushing = pushing_run(ctx, name, code, end, TONES, PUSH_WINDOW, sink, max_step)
        found[end] = {}
        for tone, value in zip(TONES, pushing):
            print(f"note: pushing band {code}, vctrl {end:g} V, carrier {carrier / 1e9:.4f} GHz, "
                  f"{tone / 1e6:g} MHz tone: {value:.5f} % (run {name})", flush=True)
            found[end][tone] = value * TONE_REFERENCE / tone
    return found


# Supply step: the vco's supply steps down by 35 mV with a 1 ns edge and back
# up 210 ns later, in one run at each end of the control range, in the band
# that holds 5 GHz best. Each step is judged by the ring's frequency over 20
# ns of whole cycles centred 200 ns after the edge starts, against the 20 ns
# just before the edge, so the window after the step down is the reference
# of the step back up. At vctrl = 0.2 V the ring is still moving there,
# by about 0.005 % in 20 ns at tt, and that share is printed.
SUPPLY_STEP = 0.035
SUPPLY_EDGE = 1e-9
SUPPLY_AFTER = 200e-9
SUPPLY_WINDOW = 20e-9

# From the operating point the running ring slows by about 0.004 % from 10
# to 40 ns at tt, with about 10 ns, and what is left at the first edge
# reaches the figure. So the run settles 30 ns, and the halves of the window
# before the step down must agree within a tenth of the row's 0.03 %. At a
# 5 ps step the edges of ck scatter by about 0.2 ps about a straight line,
# which puts about 0.0016 % of noise between the halves.
SUPPLY_SETTLE = 30e-9
SUPPLY_SETTLED = 3e-5

# The step runs load ck with div4's input capacitance in place of div4 and
# the mux inverters, which run from their own supply. That takes a quarter
# off the runs' CPU, and at tt the four errors moved by at most 0.0002 %.
SUPPLY_LOAD = ["Cck ck 0 2f"]

# A 5 ps step read the same errors as 2.5 ps within 0.001 % at tt, since
# the frequency comes from a fit to every edge in the window. Longer steps
# stride over ck's edges (the note on MAX_STEP): 6 ps at tt and 4 ps at
# ff_cold stopped with "timestep too small" within the first 3 ns. So a run
# that stops is repeated at the next step of the list, and the next run
# starts from the step that served.
SUPPLY_MAX_STEPS = (5e-12, 3.5e-12, MAX_STEP)


def fitted_frequency(rises):
    """Frequency of a line fitted to rising edges against their cycle count.

    The fit has a term that alternates from cycle to cycle, because div4
    loads alternate cycles differently, and takes whole pairs of cycles.
    """
    rises = np.asarray(rises, dtype=float)
    if (rises.size - 1) % 2:
        rises = rises[:-1]
    if rises.size < 5:
        raise ValueError("fewer than four whole cycles")
    count = np.arange(rises.size, dtype=float)
    matrix = np.column_stack([np.ones_like(count), count, (-1.0) ** count])
    coef, *_ = np.linalg.lstsq(matrix, rises, rcond=None)
    if not coef[1] > 0:
        raise ValueError("edges do not advance")
    return 1.0 / coef[1]


def window_frequency(rises, start, stop):
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 5:
        raise spice.SimulationError(f"the ring made {inside.size} rising edges from {start * 1e9:.5g} to "
                                    f"{stop * 1e9:.5g} ns, so it has stopped")
    return fitted_frequency(inside)


def step_error(rises, edge, after=SUPPLY_AFTER, window=SUPPLY_WINDOW):
    """The ring's frequency `after` a supply edge, and its move before the edge, both relative.

    The frequency is taken against the window just before the edge, and the
    move is the second half of that window against the first.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.ndim != 1 or rises.size < 2 or not np.all(np.isfinite(rises)) or np.any(np.diff(rises) <= 0):
        raise spice.SimulationError("supply step: the rising edges are not finite times in order")
    first = window_frequency(rises, edge - window, edge - window / 2)
    last = window_frequency(rises, edge - window / 2, edge)
    before = window_frequency(rises, edge - window, edge)
    centre = edge + after
    return window_frequency(rises, centre - window / 2, centre + window / 2) / before - 1, last / first - 1


def supply_step_run(ctx, name, code, vctrl, sink, max_steps=SUPPLY_MAX_STEPS):
    """(step, error, move before the edge) for the step down and the step back up, and the time step used."""
    vdd = ctx["vdd"]
    settle = SUPPLY_SETTLE
    steps_left = list(max_steps)
    for attempt in range(SETTLE_RETRIES):
        down = settle + SUPPLY_WINDOW
        up = down + SUPPLY_AFTER + SUPPLY_WINDOW / 2
        tstop = on_grid(up + SUPPLY_AFTER + SUPPLY_WINDOW / 2 + 1e-9)
        low = vdd - SUPPLY_STEP
        levels = [(0.0, vdd), (down, vdd), (down + SUPPLY_EDGE, low), (up, low), (up + SUPPLY_EDGE, vdd)]
        supply = [f"Vvco vddvco 0 PWL({pwl(levels)})"]
        steps = [{"code": code, "vctrl": vctrl, "start": 0.0, "window": settle, "stop": tstop}]
        while True:
            max_step = steps_left[0]
            try:
                out = ctx.run(name, deck(ctx, steps, tstop, max_step, sink, supply, saves=("v(ck)",),
                                         load=SUPPLY_LOAD),
                              tstop=tstop, vectors=["v(ck)"])
                break
            except spice.SimulationError:
                log = ctx.dir / f"{name}.log"
                if len(steps_left) == 1 or not log.exists() or "Timestep too small" not in log.read_text():
                    raise
                print(f"note: {name} repeated at a {steps_left[1] * 1e12:g} ps step, the solver stopped at "
                      f"{max_step * 1e12:g} ps (see {log.name})", flush=True)
                steps_left.pop(0)
        rises = measure.crossings(out["time"], out["v(ck)"], vdd / 2, "rise")
        error, moved = step_error(rises, down)
        if abs(moved) <= SUPPLY_SETTLED:
            return [(-SUPPLY_STEP, error, moved), (SUPPLY_STEP, *step_error(rises, up))], max_step
        print(f"note: {name}: the ring moves {100 * moved:+.4f} % in the {SUPPLY_WINDOW * 1e9:g} ns before "
              f"the step down, settle doubled", flush=True)
        settle *= 2
    raise Unsettled(f"{name}: the ring still moves {100 * moved:+.4f} % in the {SUPPLY_WINDOW * 1e9:g} ns before "
                    f"the step down after {settle / 2 * 1e9:g} ns of settling")


def worst_step(errors):
    """Largest magnitude of the step errors in {case: error}."""
    values = np.array(list(errors.values()), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("supply step: no errors, or one that is not finite")
    return float(np.abs(values).max())


def supply_step(ctx, curves, sink):
    """Frequency error 200 ns after each step, percent, as {(end vctrl, step in V): error}."""
    code, _ = lock_point(curves, PUSH_TARGET)
    found = {}
    max_steps = SUPPLY_MAX_STEPS
    for end in PUSH_VCTRL:
        name = f"supply_step_{1000 * end:.0f}mv"
        cases, max_step = supply_step_run(ctx, name, code, end, sink, max_steps)

        # the next run starts at the step that served
        max_steps = max_steps[max_steps.index(max_step):]
        for step, error, moved in cases:
            found[(end, step)] = 100.0 * error
            print(f"note: supply step band {code}, vctrl {end:g} V, vdd {1000 * step:+.0f} mV: "
                  f"{100.0 * error:+.5f} % {SUPPLY_AFTER * 1e9:g} ns after the edge, the ring moving "
                  f"{100.0 * moved:+.4f} % in the {SUPPLY_WINDOW * 1e9:g} ns before it "
                  f"(run {name}, {max_step * 1e12:g} ps step)", flush=True)
    return found


# Pass device headroom at the worst point: low supply, hot, top of the
# control range and the largest band current (code 0)
PASS = "npass"
HEADROOM_AT = (0.665, 125)
HEADROOM_CODE = 0
HEADROOM_VCTRL = 0.45
HEADROOM_SETTLE = 20e-9
HEADROOM_CYCLES = 16
HEADROOM_SETTLED = 0.002
VRING = "v(xvco.vring)"
VDSAT = f"@n.xvco.xreg.{PASS}[vdssat]"


def subckt_body(text, name):
    body = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    return body.group(0) if body else None


def pass_device(ctx):
    """Path of the pass device, in the vco subckt or one level down in a subckt it instantiates, or None."""
    text = spice.flatten(ctx.netlist)
    body = subckt_body(text, "vco")
    if body is None:
        return None
    if re.search(rf"^\s*{PASS}\s", body, re.I | re.M):
        return f"xvco.{PASS}"
    for line in body.splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Xx":
            continue
        inner = subckt_body(text, fields[-1])
        if inner is not None and re.search(rf"^\s*{PASS}\s", inner, re.I | re.M):
            return f"xvco.{fields[0].lower()}.{PASS}"
    return None


def has_pass_device(ctx):
    return pass_device(ctx) is not None


def headroom_mv(out, vdd, start, stop, vdsat=VDSAT):
    """Mean of |Vds| - |Vdsat| of the pass device (saved as `vdsat`) over start..stop, in mV."""
    for key in ("time", VRING, vdsat):
        if key not in out:
            raise spice.SimulationError(f"headroom: the run saved no {key}")
    t = np.asarray(out["time"], dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError(f"headroom: no samples between {start} and {stop} s")
    margin = vdd - np.asarray(out[VRING], dtype=float)[inside] - np.abs(np.asarray(out[vdsat], dtype=float)[inside])
    if not np.all(np.isfinite(margin)):
        raise spice.SimulationError("headroom: a saved value is not finite")
    return 1e3 * float(np.trapezoid(margin, t[inside]) / (t[inside][-1] - t[inside][0]))


def regulator_headroom(ctx, curves):
    """The pass device's margin to saturation at the worst point, in mV."""
    device = pass_device(ctx)
    if device is None:
        raise spice.SimulationError("regulator_headroom_mv: subckt vco has no pass device Npass, "
                                    "so the regulator's headroom cannot be measured")
    vdsat = f"@n.{device}[vdssat]"
    hot = at_extreme(ctx, *HEADROOM_AT)
    vdd = hot["vdd"]
    sink = ib_vco_sink(hot)
    period = 1.0 / curves[HEADROOM_CODE][-1, 1]
    max_step = period / DRIFT_SLOWER / STEPS_A_CYCLE
    settle = HEADROOM_SETTLE
    for attempt in range(SETTLE_RETRIES):
        tstop = on_grid(settle + HEADROOM_CYCLES * DRIFT_SLOWER * period)
        steps = [{"code": HEADROOM_CODE, "vctrl": HEADROOM_VCTRL, "start": 0.0, "window": settle, "stop": tstop}]
        out = transient(hot, "headroom", lambda step: deck(hot, steps, tstop, step, sink,
                                                           saves=("v(ck)", "i(vvco)", VRING, vdsat)),
                        tstop, max_step, ["v(ck)", VRING, vdsat])
        t, ck = out["time"], out["v(ck)"]
        rises = measure.crossings(t, ck, vdd / 2, "rise")
        rises = rises[rises >= settle]
        if rises.size < 8:
            raise spice.SimulationError(f"headroom: the ring made {rises.size} rising edges in its window")
        moved = window_drift(rises)
        middle = rises[rises.size // 2]
        halves = [headroom_mv(out, vdd, rises[0], middle, vdsat), headroom_mv(out, vdd, middle, rises[-1], vdsat)]
        if abs(moved) <= HEADROOM_SETTLED and abs(halves[1] - halves[0]) <= 2.0:
            value = headroom_mv(out, vdd, rises[0], rises[-1], vdsat)
            print(f"note: headroom at {hot.extreme}, band {HEADROOM_CODE}, vctrl {HEADROOM_VCTRL} V, "
                  f"ring {(rises.size - 1) / (rises[-1] - rises[0]) / 1e9:.3f} GHz: {value:.1f} mV", flush=True)
            return value
        print(f"note: headroom run still settling (frequency {100 * moved:+.3f} %, headroom "
              f"{halves[0]:.1f} then {halves[1]:.1f} mV), settle doubled", flush=True)
        settle *= 2
    raise spice.SimulationError(f"headroom: still settling after {settle / 2 * 1e9:g} ns")


def corner_of(path):
    """Corner named on the first line of the header beside a tuning table, else its folder."""
    header = Path(path).parent / "header.spice"
    if header.exists():
        match = re.match(r"\*\s*(\w+)", header.read_text())
        if match:
            return match.group(1)
    return Path(path).parent.name


def drift_main(paths):
    """Shortfall of each N both ways between two tuning tables, as figures."""
    names = [corner_of(path) for path in paths]
    tables = [read_tuning(path) for path in paths]
    for first, second in ((0, 1), (1, 0)):
        for target, code, short in drift(tables[first], tables[second]):
            n = int(round(target / REFERENCE_HZ))
            print(f"note: N = {n}, band {code} calibrated at {names[first]}, held at {names[second]}", flush=True)
            spice.emit(f"shortfall_n{n}_{names[first]}_to_{names[second]}_pct", short)


def main():
    if "--drift" in sys.argv:
        paths = sys.argv[sys.argv.index("--drift") + 1:]
        if len(paths) != 2:
            raise ValueError("--drift takes two tuning.csv paths")
        drift_main(paths)
        return

    global WHOLE_MUX
    WHOLE_MUX = "--whole-mux" in sys.argv
    ctx = spice.Context("vco", CELLS)
    if WHOLE_MUX:
        print("note: the whole outmux loads ck, not its two ring-clock inverters", flush=True)
    if not has_bias(ctx):
        print("note: no bias block in the netlist, ib_vco from a 10 uA bench sink", flush=True)
    sink = ib_vco_sink(ctx)
    rows = sweep(ctx, CODES, MAP_VCTRL, sink=sink)

    with open(ctx.dir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "freq_hz", "power_w", "duty"])
        for code, vctrl, freq, power, duty in rows:
            writer.writerow([code, f"{vctrl:.4f}", f"{freq:.6e}", f"{power:.6e}", f"{duty:.4f}"])

    curves = bands(rows)
    codes = sorted(curves)
    for code in codes:
        if np.any(local_gains(curves[code]) <= 0):
            raise spice.SimulationError(f"band {code}: frequency does not rise with vctrl")
    overlaps = [overlap_pct(curves[k], curves[k + 1]) for k in codes[:-1]]
    reach = min(reach_pct(curves, target) for target in TARGETS)
    freqs = np.array([row[2] for row in rows])
    ratios = [local_gains(curves[k]).max() / local_gains(curves[k]).min() for k in codes]
    tune = [100.0 * np.ptp(curves[k][:, 1]) / (curves[k][:, 1].max() + curves[k][:, 1].min())
            for k in codes]
    relative = np.concatenate([local_gains(curves[k]) / (0.5 * (curves[k][1:, 1] + curves[k][:-1, 1]))
                               for k in codes])
    duties = np.array([row[4] for row in rows])

    spice.emit("overlap_min_pct", min(overlaps))
    spice.emit("reach_margin_pct", reach)
    spice.emit("fmin_ghz", freqs.min() / 1e9)
    spice.emit("fmax_ghz", freqs.max() / 1e9)
    spice.emit("kvco_ratio", max(ratios))
    spice.emit("tune_min_pct", min(tune))
    spice.emit("gain_min_per_v", relative.min())
    spice.emit("gain_max_per_v", relative.max())
    spice.emit("power_mw", power_at(curves, POWER_AT) * 1e3)
    spice.emit("duty_worst_pct", 100.0 * duties[np.argmax(np.abs(duties - 0.5))])
    spice.emit("pd_current_ua", power_down_current(ctx) * 1e6)
    print(f"overlap_pair = {int(np.argmin(overlaps))}", flush=True)
    print(f"note: band map done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    spice.emit("drift_margin_pct", drift_margin(ctx, curves))
    print(f"note: drift done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    found = supply_pushing(ctx, curves, sink)
    for end, scaled in found.items():
        spice.emit(f"supply_pushing_{1000 * end:.0f}mv_pct", max(scaled.values()))
    spice.emit("supply_pushing_50mhz_scaled_pct", max(scaled[50e6] for scaled in found.values()))
    spice.emit("supply_pushing_125mhz_scaled_pct", max(scaled[125e6] for scaled in found.values()))
    spice.emit("supply_pushing_10mhz_pct", max(scaled[10e6] for scaled in found.values()))
    spice.emit("supply_pushing_pct", max(max(scaled.values()) for scaled in found.values()))
    print(f"note: pushing done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    # A ring that is not settled before a step leaves the figure out, so its
    # row fails, and the headroom below is still measured.
    try:
        spice.emit("supply_step_pct", worst_step(supply_step(ctx, curves, sink)))
    except Unsettled as error:
        print(f"FAILED supply_step_pct: {error}", file=sys.stderr, flush=True)
    print(f"note: supply step done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    # A ring without a pass device has no headroom to measure. Its figure is
    # left out, so its row fails, and the figures above still stand.
    if has_pass_device(ctx):
        spice.emit("regulator_headroom_mv", regulator_headroom(ctx, curves))
    else:
        print("FAILED regulator_headroom_mv: subckt vco has no pass device Npass", file=sys.stderr, flush=True)
    print(f"note: headroom done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

if __name__ == "__main__":
    spice.main(main)

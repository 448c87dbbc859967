#!/usr/bin/env python3
"""Oscillator testbench: band map, tuning range, band overlap and reach, power, drift, supply pushing, headroom."""

import copy
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import corners, measure, spice

CELLS = ["vco", "bias", "div4", "outmux"]
LOAD_CELLS = ("div4", "outmux")
LOAD_RAMP = 100e-12
RSTB_RELEASE = 300e-12
CODES = range(16)
VCTRL = np.round(np.linspace(0.2, 0.45, 6), 4)
REFERENCE_HZ = 250e6
TARGETS = (4.0e9, 5.0e9, 6.0e9)
CALIBRATION_VCTRL = 0.325
POWER_AT = 6.0e9

# Schedule, in cycles of the slowest point of a code. Every group of codes is
# one transient whose time step gives 50 steps to the fastest cycle in it.
START_CYCLES = 12
CODE_CYCLES = 3
STEP_CYCLES = 1.0
WINDOW_CYCLES = 4.5
STEPS_A_CYCLE = 50
GROUP = 4
SETTLED = 0.006
RETRIES = 2
SETTLE_RETRIES = 2

# Band, control and rstb edges. A 20 ps rstb edge stopped the regulated ring
# with "timestep too small" at vrstb#branch, so every bench edge takes 100 ps.
EDGE = 100e-12

# ck's edges into div4 and the outmux take 5 to 6.5 ps at tt. With a longer
# step ngspice strides over an edge soon after start-up and then stops with
# "timestep too small", so no run steps longer than this.
MAX_STEP = 2.5e-12

# The bank's floating switch nodes take about a nanosecond to settle after a
# band change, and a few from the operating point, whatever the frequency.
# Every window is still judged, and a run that moved is repeated with its
# settling doubled.
CODE_SETTLE = 2e-9
START_SETTLE = 5e-9
STEP_SETTLE = 0.0

# The probe runs before the band map is known, so its windows are fixed and
# long enough for the slowest band at the slow corner.
PROBE_SETTLE = 5e-9
PROBE_WINDOW = (5.0e-9, 1.5e-9)
PROBE_SETTLED = 0.05


def has_cell(ctx, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", spice.flatten(ctx.netlist), re.I | re.M) is not None


def has_bias(ctx):
    return has_cell(ctx, "bias")


def loads(ctx):
    """div4 and the outmux's ring side on ck, powered up from a ramp with rstb released after it.

    The loads have their own supply, so the vco's supply current stays its own.
    They start from a ramp because the divider's operating point is metastable.
    """
    missing = [cell for cell in LOAD_CELLS if not has_cell(ctx, cell)]
    if missing:
        raise spice.SimulationError(f"the netlist lacks {', '.join(missing)}, the load on ck")
    return [f"Vload vload 0 PWL(0 0 {LOAD_RAMP:.3g} {{vdd}})",
            f"Vrstb rstb 0 PWL(0 0 {RSTB_RELEASE:.3g} 0 {RSTB_RELEASE + EDGE:.3g} {{vdd}})",
            "Xdiv4 vload 0 ck ck4 div4",
            "Xmux vload 0 ck 0 0 rstb ckm on_byp outmux",
            "Cck ck 0 {cwire}",
            "Cck4 ck4 0 {cwire}",
            "Cckm ckm 0 {cwire}",
            "Con_byp on_byp 0 {cwire}",
            "Crstb rstb 0 {cwire}"]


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


def deck(ctx, steps, tstop, max_step, sink, supply=None, saves=("v(ck)", "i(vvco)")):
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
    lines += loads(ctx)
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


def serial(points, cycles, scale=1.0):
    """Lay points of (code, vctrl, slow period) end to end; returns steps and stop time."""
    steps = []
    t = 0.0
    previous = None
    for code, vctrl, period in points:
        if previous is None:
            settle = max(START_CYCLES * period, START_SETTLE)
        elif code != previous:
            settle = max(CODE_CYCLES * period, CODE_SETTLE)
        else:
            settle = max(STEP_CYCLES * period, STEP_SETTLE)
        settle *= scale
        window = cycles(period)
        steps.append({"code": code, "vctrl": vctrl, "start": t,
                      "window": t + settle, "stop": t + settle + window})
        t += settle + window
        previous = code
    return steps, t


def probe(ctx, codes, vctrls, sink):
    """Periods at the four corners of the sweep, to size the schedule.

    Each corner is a run of its own from its operating point. After a step
    from the fastest corner to the slowest, vring falls only as fast as the
    ring discharges its capacitor, and the probe read 25 % fast after 15 ns.
    """
    periods = {}
    for code, window in zip((max(codes), min(codes)), PROBE_WINDOW):
        for vctrl in (min(vctrls), max(vctrls)):
            def schedule(scale, code=code, vctrl=vctrl, window=window):
                settle = scale * PROBE_SETTLE
                return [{"code": code, "vctrl": vctrl, "start": 0.0, "window": settle,
                         "stop": settle + window}], settle + window, MAX_STEP

            name = f"probe_{code}_{1000 * vctrl:.0f}mv"
            (_, _, freq, _, _), = run_settled(ctx, name, schedule, sink, PROBE_SETTLED)
            periods[(code, vctrl)] = 1.0 / freq
    return periods


def sweep(ctx, codes, vctrls, name="tuning"):
    """Frequency, supply power and duty cycle of the vco at every code and control voltage."""
    codes = sorted({int(code) for code in codes})
    vctrls = sorted({float(v) for v in vctrls})
    if not codes or not vctrls:
        raise ValueError("no codes or control voltages to sweep")
    if codes[0] < 0 or codes[-1] > 15:
        raise ValueError(f"band codes must lie in 0..15: {codes}")

    # period of each code at both ends of the control range, linear in code
    # because the band capacitance is
    sink = ib_vco_sink(ctx)
    periods = probe(ctx, codes, vctrls, sink)
    low, high = codes[0], codes[-1]

    def period(code, vctrl):
        share = 0.0 if high == low else (code - low) / (high - low)
        return periods[(low, vctrl)] + share * (periods[(high, vctrl)] - periods[(low, vctrl)])

    rows = []
    for first in range(0, len(codes), GROUP):
        group = codes[first:first + GROUP]
        points = []
        for index, code in enumerate(group):
            slow = period(code, vctrls[0])
            order = vctrls if index % 2 == 0 else vctrls[::-1]
            points += [(code, vctrl, slow) for vctrl in order]
        fastest = min(period(code, vctrls[-1]) for code in group)

        def schedule(scale, points=points, fastest=fastest):
            steps, tstop = serial(points, lambda slow: WINDOW_CYCLES * slow, scale)
            return steps, tstop, fastest / STEPS_A_CYCLE

        rows += run_settled(ctx, f"{name}_{first // GROUP}", schedule, sink)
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

# Each point of the drift check is a run of its own from its own operating
# point, so no step of vctrl or band has to settle. The window is split in
# halves whose frequencies must agree.
POINT_SETTLE = 5e-9
POINT_WINDOW = 3e-9
POINT_SETTLED = 0.001

# Step sizes at an extreme come from the corner's own band map, with room
# for the drift between them.
DRIFT_SLOWER = 1.3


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


def drift_margins(tables, targets=TARGETS):
    """(target, code, calibrated at, held at, margin) for each target and ordered pair of extremes.

    The margin is how far the target lies inside the held band's range at the
    other extreme, percent of the target, negative outside.
    """
    if len(tables) < 2:
        raise ValueError("drift needs band tables at two extremes at least")
    cases = []
    for calibrated, table in tables.items():
        for target in targets:
            code = calibrated_band(table, target)
            for held, other in tables.items():
                if held == calibrated:
                    continue
                if code not in other:
                    raise ValueError(f"band {code}, calibrated at {calibrated}, is missing at {held}")
                cases.append((target, code, calibrated, held, -shortfall_pct(other[code], target)))
    return cases


def point(ctx, name, code, vctrl, sink, curves):
    """Frequency of one band and control voltage, from its own operating point."""
    max_step = 1.0 / (DRIFT_SLOWER * curves[code][-1, 1]) / STEPS_A_CYCLE

    def schedule(scale):
        settle = scale * POINT_SETTLE
        return [{"code": code, "vctrl": vctrl, "start": 0.0, "window": settle,
                 "stop": settle + POINT_WINDOW}], settle + POINT_WINDOW, max_step

    (_, _, freq, _, _), = run_settled(ctx, name, schedule, sink, POINT_SETTLED)
    return freq


def drift_tables(ctx, curves, targets=TARGETS):
    """Band tables at each extreme: mid control for calibration, both ends for the calibrated codes."""
    extremes = [at_extreme(ctx, vdd, temp) for vdd, temp in EXTREMES]
    sinks = {other.extreme: ib_vco_sink(other) for other in extremes}
    points = {other.extreme: {} for other in extremes}

    def measure_points(wanted):
        for other in extremes:
            for code, vctrl in sorted(wanted[other.extreme]):
                if (code, vctrl) not in points[other.extreme]:
                    name = f"drift_{other.extreme}_{code}_{1000 * vctrl:.0f}mv"
                    points[other.extreme][(code, vctrl)] = point(other, name, code, vctrl,
                                                                 sinks[other.extreme], curves)

    def tables(vctrls):
        result = {}
        for extreme, found in points.items():
            table = {}
            for (code, vctrl), freq in found.items():
                if vctrl in vctrls:
                    table.setdefault(code, []).append((vctrl, freq, 0.0))
            result[extreme] = {code: np.array(sorted(rows)) for code, rows in table.items()}
        return result

    # calibration codes at mid control, until the nearest code is bracketed
    start = {(code, CALIBRATION_VCTRL) for target in targets for code in straddling(curves, target)}
    wanted = {other.extreme: set(start) for other in extremes}
    for round_ in range(DRIFT_ROUNDS):
        measure_points(wanted)
        more = {extreme: {(code, CALIBRATION_VCTRL) for target in targets
                          for code in unmeasured_neighbours(table, target)}
                for extreme, table in tables([CALIBRATION_VCTRL]).items()}
        if not any(more.values()):
            break
        for extreme, codes in more.items():
            wanted[extreme] |= codes
    else:
        raise spice.SimulationError(f"drift: calibration still needs codes {more} after {DRIFT_ROUNDS} rounds")

    # each calibrated code at both ends of the control range, everywhere
    calibrated = {calibrated_band(table, target)
                  for table in tables([CALIBRATION_VCTRL]).values() for target in targets}
    ends = {(code, vctrl) for code in calibrated for vctrl in DRIFT_VCTRL}
    measure_points({other.extreme: ends for other in extremes})
    return tables([DRIFT_VCTRL[0], CALIBRATION_VCTRL, DRIFT_VCTRL[1]])


def drift_margin(ctx, curves):
    """Least margin of the drift check, with a note on every case."""
    tables = drift_tables(ctx, curves)
    cases = drift_margins(tables)
    for target, code, calibrated, held, margin in cases:
        n = int(round(target / REFERENCE_HZ))
        print(f"note: drift N = {n}, band {code} calibrated at {calibrated}, held at {held}: "
              f"margin {margin:.2f} %", flush=True)
    with open(ctx.dir / "drift.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["extreme", "band", "vctrl", "freq_hz"])
        for extreme, table in tables.items():
            for code, curve in sorted(table.items()):
                for vctrl, freq, _ in curve:
                    writer.writerow([extreme, code, f"{vctrl:.4f}", f"{freq:.6e}"])
    return min(case[-1] for case in cases)


# Supply pushing: a 10 mV tone on the vco's supply near the 5 GHz lock point.
# 50 and 125 MHz share one run, whose supply then moves by 20 mV at most.
# Each window is a whole period of its slowest tone and a nanosecond more,
# so the cycles inside it still span the period.
PUSH_TARGET = 5.0e9
TONE = 0.01
TONE_RUNS = (((10e6,), 101e-9), ((50e6, 125e6), 41e-9))
TONE_REFERENCE = 10e6
PUSH_SETTLE = 5e-9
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


def supply_pushing(ctx, curves):
    """Pushing at each tone, scaled to 10 MHz, and the worst of them."""
    code, vctrl = lock_point(curves, PUSH_TARGET)
    sink = ib_vco_sink(ctx)
    max_step = 1.0 / (DRIFT_SLOWER * curves[code][-1, 1]) / STEPS_A_CYCLE
    scaled = {}
    for index, (tones, window) in enumerate(TONE_RUNS):
        carrier, pushing = pushing_run(ctx, f"pushing_{index}", code, vctrl, tones, window, sink, max_step)
        for tone, value in zip(tones, pushing):
            print(f"note: pushing band {code}, vctrl {vctrl:.4f} V, carrier {carrier / 1e9:.4f} GHz, "
                  f"{tone / 1e6:g} MHz tone: {value:.5f} %", flush=True)
            scaled[tone] = value * TONE_REFERENCE / tone
    return scaled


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
VDSAT = f"@n.xvco.{PASS}[vdssat]"


def has_pass_device(ctx):
    text = spice.flatten(ctx.netlist)
    body = re.search(r"^\s*\.subckt\s+vco\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    return body is not None and re.search(rf"^\s*{PASS}\s", body.group(0), re.I | re.M) is not None


def headroom_mv(out, vdd, start, stop):
    """Mean of |Vds| - |Vdsat| of the pass device over start..stop, in mV."""
    for key in ("time", VRING, VDSAT):
        if key not in out:
            raise spice.SimulationError(f"headroom: the run saved no {key}")
    t = np.asarray(out["time"], dtype=float)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise spice.SimulationError(f"headroom: no samples between {start} and {stop} s")
    margin = vdd - np.asarray(out[VRING], dtype=float)[inside] - np.abs(np.asarray(out[VDSAT], dtype=float)[inside])
    if not np.all(np.isfinite(margin)):
        raise spice.SimulationError("headroom: a saved value is not finite")
    return 1e3 * float(np.trapezoid(margin, t[inside]) / (t[inside][-1] - t[inside][0]))


def regulator_headroom(ctx, curves):
    """The pass device's margin to saturation at the worst point, in mV."""
    if not has_pass_device(ctx):
        raise spice.SimulationError("regulator_headroom_mv: subckt vco has no pass device Npass, "
                                    "so the regulator's headroom cannot be measured")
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
                                                           saves=("v(ck)", "i(vvco)", VRING, VDSAT)),
                        tstop, max_step, ["v(ck)", VRING, VDSAT])
        t, ck = out["time"], out["v(ck)"]
        rises = measure.crossings(t, ck, vdd / 2, "rise")
        rises = rises[rises >= settle]
        if rises.size < 8:
            raise spice.SimulationError(f"headroom: the ring made {rises.size} rising edges in its window")
        moved = window_drift(rises)
        middle = rises[rises.size // 2]
        halves = [headroom_mv(out, vdd, rises[0], middle), headroom_mv(out, vdd, middle, rises[-1])]
        if abs(moved) <= HEADROOM_SETTLED and abs(halves[1] - halves[0]) <= 2.0:
            value = headroom_mv(out, vdd, rises[0], rises[-1])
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

    ctx = spice.Context("vco", CELLS)
    if not has_bias(ctx):
        print("note: no bias block in the netlist, ib_vco from a 10 uA bench sink", flush=True)
    rows = sweep(ctx, CODES, VCTRL)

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

    scaled = supply_pushing(ctx, curves)
    spice.emit("supply_pushing_50mhz_scaled_pct", scaled[50e6])
    spice.emit("supply_pushing_125mhz_scaled_pct", scaled[125e6])
    spice.emit("supply_pushing_10mhz_pct", scaled[10e6])
    spice.emit("supply_pushing_pct", max(scaled.values()))
    print(f"note: pushing done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    # A ring without a pass device has no headroom to measure. Its figure is
    # left out, so its row fails, and the figures above still stand.
    if has_pass_device(ctx):
        spice.emit("regulator_headroom_mv", regulator_headroom(ctx, curves))
    else:
        print("FAILED regulator_headroom_mv: subckt vco has no pass device Npass", file=sys.stderr, flush=True)
    print(f"note: headroom done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

if __name__ == "__main__":
    spice.main(main)

#!/usr/bin/env python3
"""Oscillator testbench: band map, tuning range, band overlap and reach, power."""

import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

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
EDGE = 20e-12
RETRIES = 2

# ck's edges into div4 and the outmux take 5 to 6.5 ps at tt. With a longer
# step ngspice strides over an edge soon after start-up and then stops with
# "timestep too small", so no run steps longer than this.
MAX_STEP = 2.5e-12

# The bank's floating switch nodes take about a nanosecond to settle after a
# band change, and a few from the operating point, whatever the frequency.
CODE_SETTLE = 2e-9
START_SETTLE = 5e-9

# The probe runs before the band map is known, so its windows are fixed and
# long enough for the slowest band at the slow corner.
PROBE_SETTLE = 0.6e-9
PROBE_WINDOW = (3.0e-9, 1.2e-9)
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


def deck(ctx, steps, tstop, max_step, sink):
    vdd = ctx["vdd"]
    lines = ["Vdd vdd 0 {vdd}",
             "Vvco vddvco 0 {vdd}",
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
              ".save v(ck) i(vvco)",
              f".tran 1p {tstop:.6g} 0 {max_step:.4g}"]
    return "\n".join(lines)


def run_steps(ctx, name, steps, tstop, max_step, sink, settled=SETTLED):
    """One transient over `steps`; frequency, power and duty cycle of each."""
    # ngspice echoes the end time to five digits, so stop on a 10 ps grid
    tstop = np.ceil(tstop / 10e-12) * 10e-12

    # A run that stops with "timestep too small" is repeated at half the
    # step, twice at most. MAX_STEP should make this a guard only.
    max_step = min(max_step, MAX_STEP)
    for attempt in range(RETRIES + 1):
        try:
            out = ctx.run(name, deck(ctx, steps, tstop, max_step, sink), tstop=tstop,
                          vectors=["v(ck)", "i(vvco)"])
            break
        except spice.SimulationError:
            log = ctx.dir / f"{name}.log"
            if attempt == RETRIES or not log.exists() or "Timestep too small" not in log.read_text():
                raise
            failed = next(line for line in log.read_text().splitlines() if "Timestep too small" in line)
            print(f"note: {name} repeated at half the step, {max_step * 1e12:.2f} ps failed: {failed.strip()}",
                  flush=True)
            max_step /= 2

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

        # div4's first stage loads alternate cycles differently (0.65 % between
        # neighbouring periods at tt_cold_high), so settling is judged on
        # pairs of cycles.
        first, last = rises[2] - rises[0], rises[-1] - rises[-3]
        if abs(last / first - 1) > settled:
            raise spice.SimulationError(f"code {code}, vctrl {vctrl} V: period still moving "
                                        f"({first * 0.5e12:.2f} to {last * 0.5e12:.2f} ps)")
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


def serial(points, cycles):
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
            settle = STEP_CYCLES * period
        window = cycles(period)
        steps.append({"code": code, "vctrl": vctrl, "start": t,
                      "window": t + settle, "stop": t + settle + window})
        t += settle + window
        previous = code
    return steps, t


def probe(ctx, codes, vctrls, sink):
    """Periods at the four corners of the sweep, to size the schedule."""
    steps = []
    t = 0.0
    for code, window in zip((max(codes), min(codes)), PROBE_WINDOW):
        for vctrl in (min(vctrls), max(vctrls)):
            settle = START_SETTLE if not steps else PROBE_SETTLE
            steps.append({"code": code, "vctrl": vctrl, "start": t,
                          "window": t + settle, "stop": t + settle + window})
            t += settle + window
    rows = run_steps(ctx, "probe", steps, t, MAX_STEP, sink, PROBE_SETTLED)
    return {(code, vctrl): 1.0 / freq for code, vctrl, freq, _, _ in rows}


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
        steps, tstop = serial(points, lambda slow: WINDOW_CYCLES * slow)
        fastest = min(period(code, vctrls[-1]) for code in group)
        rows += run_steps(ctx, f"{name}_{first // GROUP}", steps, tstop, fastest / STEPS_A_CYCLE, sink)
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


if __name__ == "__main__":
    spice.main(main)

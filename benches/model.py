#!/usr/bin/env python3
"""Model bench: block parameters at the corner, cold start with the logic, loop bandwidth and margin, jitter budget."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moorclock import loopgain, model, noise, spice

CELLS = ["bias", "pfd", "cp", "lpf", "vco", "vco_regulator", "div4", "div456", "outmux", "outbuf"]



def loop_table(params, tolerance):
    """Crossover and margin at the lock point of every band the search can keep, at every N.

    The loop gain takes the detector's small-signal gain at the lock point
    (the DC current there times the measured ratio), not the DC current.
    """
    rows = model.measured_rows(params)
    table = []
    for n in model.RATIOS:
        target = n * model.FREF
        for point in loopgain.lock_points(rows, target, model.VCTRL_LOW, model.VCTRL_HIGH):
            count = model.search_count(params, point["band"], target)
            if abs(count - model.WINDOW) > tolerance:
                continue
            icp = float(params.icp(point["vctrl"]))
            gain = float(params.gain(point["vctrl"]))
            unity, margin = loopgain.crossover(gain, point["kvco_hz_per_v"], n, params.r1, params.c1, params.c2)
            table.append(dict(point, n=n, count=count, icp=icp, gain=gain, unity_hz=unity, margin_deg=margin))
    return table


def main():
    start = spice.cpu_seconds()
    ctx = spice.Context("model", CELLS)
    model.require_built()

    # Whole curves only for the bands that the search can keep, since no
    # other band is locked on. The rest are measured around vmid alone.
    tolerance, wait = model.logic_build()
    params = model.measure_blocks(ctx, band_map=model.SEARCH_MAP, tolerance=tolerance)
    model.print_params(params, ctx.dir)
    failures = []

    # cold start at every N, each flag checked against the phase error
    locks = {}
    for n in model.RATIOS:
        result = model.cold_start(ctx, params, n)
        print(f"note: cold start N = {n} in run {result['name']}: band {result['band']}, "
              f"cal_done {result['cal_done']}, cal_fail {result['cal_fail']}", flush=True)
        spice.emit(f"band_n{n}", result["band"], "{:d}")
        spice.emit(f"cal_fail_n{n}", result["cal_fail"], "{:d}")
        if result["lock_time"] is None:
            failures.append(f"N = {n}: no lock flag within {model.COLD_TSTOP * 1e6:g} us")
            continue
        print(f"note: N = {n} flag at {result['lock_time'] * 1e6:.3f} us, worst phase error "
              f"{result['worst_error'] / model.PS:.2f} ps and {result['fb_count']} fb edges over the "
              f"last {model.SETTLED_CYCLES} reference cycles", flush=True)
        if not result["settled"]:
            failures.append(f"N = {n}: the lock flag rose before the loop settled")
            continue
        if result["cal_fail"]:
            failures.append(f"N = {n}: cal_fail is set")
            continue
        locks[n] = result["lock_time"] - result["release"]
        spice.emit(f"lock_time_n{n}_us", locks[n] * 1e6)
    if len(locks) == len(model.RATIOS):
        spice.emit("lock_time_us", max(locks.values()) * 1e6)

    # calibration tolerance this corner's band steps need
    print(f"note: logic library built with TOL = {tolerance} counts and WAIT = {wait} cycles", flush=True)
    rows = model.measured_rows(params)
    targets = [n * model.FREF for n in model.RATIOS]
    vmid = params.vmid()
    steps = loopgain.band_steps(rows, targets, vmid)
    edges = loopgain.edge_offsets(rows, targets, vmid)
    for target, fast, slow, step in steps:
        print(f"note: {target / 1e9:g} GHz lies between bands {fast} and {slow}, {step:.2f} % apart at vmid", flush=True)
    for target, band, offset in edges:
        print(f"note: {target / 1e9:g} GHz lies beyond the bank, band {band} reads {offset:.2f} counts off", flush=True)
    spice.emit("tolerance_needed_counts",
               loopgain.tolerance_counts([step for *_, step in steps], [offset for *_, offset in edges]), "{:d}")

    # loop gain at the lock points
    table = loop_table(params, tolerance)
    if not table:
        failures.append("no band reaches any target within the calibration tolerance")
    else:
        for row in table:
            print(f"note: N = {row['n']} band {row['band']}: lock at {row['vctrl']:.3f} V, count "
                  f"{row['count']:.1f}, Kvco {row['kvco_hz_per_v'] / 1e9:.2f} GHz/V, detector gain {row['gain'] * 1e6:.1f} uA "
                  f"(DC {row['icp'] * 1e6:.1f} uA), "
                  f"unity gain {row['unity_hz'] / 1e6:.2f} MHz, margin {row['margin_deg']:.1f} deg", flush=True)
        missing = [n for n in model.RATIOS if not any(row["n"] == n for row in table)]
        if missing:
            failures.append(f"no band the search can keep reaches N = {missing}")
        spice.emit("bandwidth_min_mhz", min(row["unity_hz"] for row in table) / 1e6)
        spice.emit("bandwidth_max_mhz", max(row["unity_hz"] for row in table) / 1e6)
        spice.emit("phase_margin_deg", min(row["margin_deg"] for row in table))

    # jitter budget at the lock points the search keeps. A budget that
    # cannot run leaves its figures out, so the jitter row fails.
    if table:
        try:
            noise.budget(ctx, params, table)
        except (spice.SimulationError, ValueError) as error:
            failures.append(f"jitter budget: {error}")

    # A loop that does not lock is a design result, not a failed simulation:
    # its figure is left out, so its row fails, and the bench still exits 0.
    for failure in failures:
        print(f"FAILED {failure}", file=sys.stderr, flush=True)
    spice.emit("failures", len(failures), "{:d}")
    spice.emit("cpu_s", spice.cpu_seconds() - start)


if __name__ == "__main__":
    spice.main(main)

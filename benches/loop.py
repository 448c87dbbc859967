"""Closed loop at N = 24 from a preset band and control voltage."""

import argparse
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from moorclock import measure, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "lpf", "vco", "div4", "div456", "outmux", "outbuf"]
BEHAVIOURAL = spice.ROOT / "model" / "behavioural"
TOP = spice.BLOCKS / "pll.sp"

FREF = 250e6
N = 24
TARGET = N * FREF
SETTLED_CYCLES = 16


def options():
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--behavioural", default="",
                        help="blocks to replace by their behavioural stand-ins (comma list or 'all')")
    parser.add_argument("--tstop", type=float, default=400.0, help="run length in ns")
    parser.add_argument("--phase-error", type=float, default=300.0,
                        help="reference delay at start in ps")
    args, _ = parser.parse_known_args()
    if args.behavioural == "all":
        args.behavioural = ",".join(CELLS)
    args.behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(args.behavioural) - set(CELLS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")
    return args


def loop_netlist(ctx, behavioural, tag):
    """The cell netlist with some blocks swapped for behavioural stand-ins."""
    lines = []
    for line in ctx.netlist.read_text().splitlines():
        match = re.match(r'^\.include\s+"?([^"\s]+)"?', line.strip(), re.I)
        if match and Path(match.group(1)).stem in behavioural:
            continue
        lines.append(line)
    lines += [f'.include "{BEHAVIOURAL / name}.sp"' for name in behavioural]
    lines.append(f'.include "{TOP}"')
    path = ctx.dir / f"cells_{tag}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def preset(ctx, behavioural):
    """Band code and control voltage for 6 GHz, found from the oscillator itself."""
    if "vco" in behavioural:
        return 3, 0.325
    import vco as vco_bench
    codes = range(16)
    points = vco_bench.tuning(ctx, codes, [0.2, 0.325, 0.45])
    best = None
    for code in codes:
        curve = sorted((v, f) for c, v, f in points if c == code)
        volts = np.array([v for v, _ in curve])
        freqs = np.array([f for _, f in curve])
        if not freqs.min() <= TARGET <= freqs.max():
            continue
        vctrl = float(np.interp(TARGET, freqs, volts))
        score = abs(vctrl - 0.325)
        if best is None or score < best[0]:
            best = (score, code, vctrl)
    if best is None:
        raise spice.SimulationError("no band reaches 6 GHz for the loop preset")
    return best[1], best[2]


def deck(ctx, code, vctrl, tstop, phase_error):
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    vdd = ctx["vdd"]
    statics = {"pd": 0, "band3": bits[0], "band2": bits[1], "band1": bits[2], "band0": bits[3],
               "nsel1": 1, "nsel0": 0, "hold": 0, "preset": 0, "sel": 0, "rstb": 1, "byp": 0}
    lines = [
        ".subckt loop_inverter in out vdd vss",
        "Nn out in vss vss nmos_lvt l=20n nfin=4",
        "Np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        "Vdd vdd 0 {vdd}",
        "Vbench bench 0 {vdd}",
        f"Vref refsrc 0 PULSE(0 {{vdd}} {1e-9 + phase_error * 1e-12:.6g} 20p 20p 1.98n 4n)",
        "Xref1 refsrc refmid bench 0 loop_inverter",
        "Xref2 refmid ref bench 0 loop_inverter",
    ]
    for name, level in statics.items():
        lines.append(f"V{name} {name}_src 0 {vdd * level:.4g}")
        lines.append(f"R{name} {name}_src {name} 1k")
    lines += [
        "Xpll vdd 0 ref byp pd band3 band2 band1 band0 nsel1 nsel0 hold preset sel rstb clk_out fb on_byp pll",
        "Cload clk_out 0 50f",
        f".ic v(xpll.vctrl)={vctrl:.5f}",
        ".options method=trap reltol=1e-3",
        ".save v(ref) v(fb) v(xpll.vctrl) v(clk_out) i(vdd)",
        f".tran 1p {tstop:.6g} 0 2p",
    ]
    return "\n".join(lines)


def edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


def judge(ctx, out, tstop):
    t = out["time"]
    vdd = ctx["vdd"]
    ref_edges = edges(t, out["v(ref)"], vdd / 2)
    fb_edges = edges(t, out["v(fb)"], vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    window = ref_edges[-SETTLED_CYCLES - 1:]
    start, stop = window[0], window[-1]
    tail = errors[-SETTLED_CYCLES:]
    fb_count = np.count_nonzero((fb_edges > start - 1e-9) & (fb_edges <= stop - 1e-9))
    out_edges = edges(t, out["v(clk_out)"], vdd / 2)
    out_count = np.count_nonzero((out_edges > start) & (out_edges <= stop))
    inside = (t >= start) & (t <= stop)
    vctrl = out["v(xpll.vctrl)"][inside]
    power = -np.trapezoid(out["i(vdd)"][inside], t[inside]) / (stop - start) * vdd
    drift = abs(np.mean(vctrl[-len(vctrl) // 4:]) - np.mean(vctrl[:len(vctrl) // 4]))
    spread = tail.max() - tail.min()
    locked = (fb_count == SETTLED_CYCLES and out_count == N * SETTLED_CYCLES
              and spread < 3e-12 and drift < 2e-3)
    return {
        "locked": 1.0 if locked else 0.0,
        "static_phase_error_ps": abs(float(np.mean(tail))) * 1e12,
        "phase_error_spread_ps": spread * 1e12,
        "initial_phase_error_ps": float(errors[1]) * 1e12,
        "vctrl_v": float(np.mean(vctrl)),
        "vctrl_drift_mv": drift * 1e3,
        "fout_ghz": out_count / (stop - start) / 1e9,
        "power_mw": power * 1e3,
        "errors": errors, "ref_edges": ref_edges,
    }


def main():
    args = options()
    ctx = spice.Context("loop", CELLS)
    tag = "transistor" if not args.behavioural else "with_" + "_".join(args.behavioural)
    netlist = loop_netlist(ctx, args.behavioural, tag)
    code, vctrl = preset(ctx, args.behavioural)
    print(f"preset band {code}, vctrl {vctrl:.4f} V", flush=True)
    tstop = args.tstop * 1e-9
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic()
    out = ctx.run(f"loop_{tag}", deck(ctx, code, vctrl, tstop, args.phase_error), tstop=tstop,
                  vectors=["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clk_out)", "i(vdd)"], netlist=netlist)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    result = judge(ctx, out, tstop)
    np.savetxt(ctx.dir / f"phase_error_{tag}.csv",
               np.column_stack([result["ref_edges"][:len(result["errors"])], result["errors"]]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")
    grid = np.linspace(out["time"][0], out["time"][-1], 2001)
    np.savetxt(ctx.dir / f"vctrl_{tag}.csv",
               np.column_stack([grid, np.interp(grid, out["time"], out["v(xpll.vctrl)"])]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    with open(ctx.dir / f"loop_{tag}.log", "a") as log:
        log.write(f"\nloop cpu time {cpu:.1f} s on one thread, wall {time.monotonic() - wall:.1f} s\n")
    print(f"cpu time {cpu:.1f} s", flush=True)
    spice.emit("band", code)
    spice.emit("preset_vctrl_v", vctrl)
    spice.emit("cpu_s", cpu)
    for name in ("locked", "static_phase_error_ps", "power_mw", "phase_error_spread_ps",
                 "initial_phase_error_ps", "vctrl_v", "vctrl_drift_mv", "fout_ghz"):
        spice.emit(name, result[name])


if __name__ == "__main__":
    spice.main(main)

"""Closed loop at N = 24 from a preset band and control voltage, with the model on the same phase step."""

import argparse
import importlib
import math
import re
import sys
import time
import traceback
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from moorclock import measure, plots, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "lpf", "vco", "div4", "div456", "outmux", "outbuf"]
BEHAVIOURAL = spice.ROOT / "model" / "behavioural"
TOP = spice.BLOCKS / "pll.sp"

FREF = 250e6
N = 24
TARGET = N * FREF
SETTLED_CYCLES = 16
# settled: phase error within this band over the last SETTLED_CYCLES reference cycles,
# and a line fitted to them moving by less than SETTLED_CHANGE across them
SETTLED_SPREAD = 5e-12
SETTLED_CHANGE = 0.3e-12
TMAX = 3.0
RELEASE = 4e-9

# Run length from the model's settling, and the reruns that guard it. With
# 15 % or 40 ns past the model's settling, the transistor runs at tt and
# ss_hot read a third of the allowed change over their last 16 errors.
MODEL_TSTOP = 1.5e-6
MARGIN = 0.15
MARGIN_MIN = 40e-9
RERUNS = 2
RERUN_FACTOR = 1.5


def options():
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--behavioural", default="",
                        help="blocks to replace by their behavioural stand-ins (comma list or 'all')")
    parser.add_argument("--tstop", type=float, default=250.0, help="run length in ns")
    parser.add_argument("--phase-error", type=float, default=200.0,
                        help="delay of the first reference edge after the first feedback edge, in ps")
    parser.add_argument("--preset", default="",
                        help="band code and control voltage, as CODE,VOLTS, instead of a search")
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step in ps")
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


def preset(ctx, behavioural, params=None):
    """Band code and control voltage for 6 GHz, found from the oscillator itself.

    The band map that the model measured at this corner serves when there is
    one, so the ring is not swept twice in one bench.
    """
    if "vco" in behavioural:
        return 3, 0.325
    if params is not None:
        points = [(code, v, f) for code, row in enumerate(params.band_map) for v, f in zip(params.vctrl, row)]
    else:
        import vco as vco_bench
        points = vco_bench.tuning(ctx, range(16), [0.2, 0.325, 0.45])
    best = None
    for code in range(16):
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


def driven(name, source):
    """A bench signal through two inverters, so the block sees a real edge and source impedance."""
    return [f"V{name} {name}_src 0 {source}",
            f"X{name}1 {name}_src {name}_mid bench 0 loop_inverter",
            f"X{name}2 {name}_mid {name} bench 0 loop_inverter"]


def deck(ctx, code, vctrl, tstop, first_ref=None, tmax=TMAX):
    """The loop deck. Without `first_ref` the reference stays low (the alignment run)."""
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    vdd = ctx["vdd"]
    statics = {"band3": bits[0], "band2": bits[1], "band1": bits[2], "band0": bits[3],
               "nsel1": 1, "nsel0": 0, "preset": 0, "sel": 0, "rstb": 1, "byp": 0}
    lines = [
        ".subckt loop_inverter in out vdd vss",
        "Nn out in vss vss nmos_lvt l=20n nfin=4",
        "Np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        "Vdd vdd 0 PWL(0 0 0.5n {vdd})",
        "Vbench bench 0 {vdd}",
    ]
    for name, level in statics.items():
        lines.append(f"V{name} {name}_src 0 {vdd * level:.4g}")
        lines.append(f"R{name} {name}_src {name} 1k")

    # start-up: pd parks the ring while the bias settles, hold keeps the pump off until the first reference edge
    lines += driven("pd", f"PWL(0 {{vdd}} {RELEASE - 20e-12:.6g} {{vdd}} {RELEASE:.6g} 0)")
    if first_ref is None:
        lines += driven("hold", "{vdd}")
        lines += driven("ref", "0")
    else:
        release = first_ref - 200e-12
        lines += driven("hold", f"PWL(0 {{vdd}} {release - 20e-12:.6g} {{vdd}} {release:.6g} 0)")
        lines += driven("ref", f"PULSE(0 {{vdd}} {first_ref:.6g} 20p 20p 1.98n 4n)")

    lines += [
        "Xpll vdd 0 ref byp pd band3 band2 band1 band0 nsel1 nsel0 hold preset sel rstb clk_out fb on_byp pll",
        "Cload clk_out 0 50f",
        f".ic v(xpll.vctrl)={vctrl:.5f} v(xpll.xlpf.zero)={vctrl:.5f}",
        ".options method=trap reltol=1e-3",
        ".save v(ref) v(fb) v(xpll.vctrl) v(clk_out) i(vdd)",
        f".tran 1p {tstop:.6g} 0 {tmax:g}p uic",
    ]
    return "\n".join(lines)


def first_feedback_edge(ctx, code, vctrl, netlist, tag, tmax=TMAX):
    """Time of the first feedback edge after pd falls, from a short run with the reference held low.

    The main run is the same deck up to that edge, so its first reference edge can be placed a
    chosen phase error after it.
    """
    tstop = RELEASE + 8e-9
    out = ctx.run(f"align_{tag}", deck(ctx, code, vctrl, tstop, tmax=tmax), tstop=tstop,
                  vectors=["v(fb)"], netlist=netlist)
    fb = edges(out["time"], out["v(fb)"], ctx["vdd"] / 2)
    fb = fb[fb > RELEASE + 0.3e-9]
    if fb.size == 0:
        raise spice.SimulationError("no feedback edge within 8 ns of pd falling")
    return float(fb[0])


def edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


def judge(ctx, out):
    t = out["time"]
    vdd = ctx["vdd"]
    ref_edges = edges(t, out["v(ref)"], vdd / 2)
    # A reference edge at the very end may have its feedback edge after the run.
    ref_edges = ref_edges[ref_edges < t[-1] - 1e-9]
    if ref_edges.size < SETTLED_CYCLES + 1:
        raise spice.SimulationError(f"only {ref_edges.size} reference edges in the loop run")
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
    change = measure.line_change(errors, SETTLED_CYCLES)
    settled = abs(change) < SETTLED_CHANGE
    locked = (settled and fb_count == SETTLED_CYCLES and out_count == N * SETTLED_CYCLES
              and spread < SETTLED_SPREAD and drift < 2e-3)
    mean = float(np.mean(tail))
    return {
        "locked": 1.0 if locked else 0.0,
        "settled": 1.0 if settled else 0.0,
        "static_phase_error_ps": abs(mean) * 1e12,
        "static_phase_error_signed_ps": mean * 1e12,
        "phase_error_change_ps": change * 1e12,
        "phase_error_spread_ps": spread * 1e12,
        "initial_phase_error_ps": float(errors[0]) * 1e12,
        "vctrl_v": float(np.mean(vctrl)),
        "vctrl_drift_mv": drift * 1e3,
        "fout_ghz": out_count / (stop - start) / 1e9,
        "power_mw": power * 1e3,
        "errors": errors, "ref_edges": ref_edges,
    }


def model_module():
    try:
        return importlib.import_module("moorclock.model")
    except ModuleNotFoundError as error:
        if error.name != "moorclock.model":
            raise
        raise spice.SimulationError("model not built: moorclock/model.py is missing") from None


def model_params(ctx):
    """The model's parameters measured at this corner, or why there are none."""
    try:
        return model_module().measure_blocks(ctx), None
    except Exception as error:
        traceback.print_exc()
        problem = str(error) if isinstance(error, spice.SimulationError) else f"{type(error).__name__}: {error}"
        print(f"model parameters failed: {problem}", file=sys.stderr, flush=True)
        return None, problem


def model_step(ctx, params, code, vctrl, step):
    """Reference edges and phase errors of the model after the same phase step."""
    model = model_module()
    trace = model.phase_step(ctx, params, code, vctrl, N, step, MODEL_TSTOP)
    ref_edges = np.asarray(trace["ref_edges"], dtype=float)
    errors = np.asarray(trace["errors"], dtype=float)
    if ref_edges.shape == errors.shape:
        keep = ref_edges < MODEL_TSTOP - 1e-9
        ref_edges, errors = ref_edges[keep], errors[keep]
    if ref_edges.ndim != 1 or ref_edges.shape != errors.shape or ref_edges.size <= SETTLED_CYCLES:
        raise spice.SimulationError(f"model run gave {ref_edges.shape} reference edges "
                                    f"and {errors.shape} phase errors")
    return ref_edges, errors


def model_or_problem(ctx, params, code, vctrl, step):
    """The model's trace, or why there is none.

    Any failure of the model, a slip in its code included, is kept and
    raised after the loop's own figures are printed, so the loop run is
    never lost to it.
    """
    try:
        ref_edges, errors = model_step(ctx, params, code, vctrl, step)
        starts_at_step(errors, step, "model")
    except Exception as error:
        traceback.print_exc()
        problem = str(error) if isinstance(error, spice.SimulationError) else f"{type(error).__name__}: {error}"
        print(f"model run failed: {problem}", file=sys.stderr, flush=True)
        return None, None, problem
    return ref_edges, errors, None


def starts_at_step(errors, step, run):
    """Fail unless the first phase error is the step, so that cycle k means the same in both runs."""
    if abs(errors[0] + step) > 0.25 * step:
        raise spice.SimulationError(f"{run} run starts at {errors[0] * 1e12:.1f} ps, "
                                    f"not at the step of {-step * 1e12:.1f} ps")


def run_length(first_ref, ref_edges, errors, minimum):
    """Transistor run length from the time the model's phase error settles after the step."""
    index = measure.settle_index(errors, SETTLED_CYCLES, SETTLED_CHANGE)
    if index is None:
        raise spice.SimulationError(f"model phase error still moving after {ref_edges[-1] * 1e9:.0f} ns")
    settle = ref_edges[index] - ref_edges[0]
    return max(minimum, first_ref + settle + max(MARGIN * settle, MARGIN_MIN)), settle


def until_settled(simulate, tstop):
    """Run at `tstop`, and rerun longer while the phase error is still moving, at most RERUNS times."""
    for runs in range(1, RERUNS + 2):
        result = simulate(tstop)
        if result["settled"] or runs > RERUNS:
            return result, runs, tstop
        print(f"phase error still moving by {result['phase_error_change_ps']:.2f} ps "
              f"after {tstop * 1e9:.0f} ns, running longer", flush=True)
        tstop *= RERUN_FACTOR


def write_phase_errors(path, ref_edges, errors):
    np.savetxt(path, np.column_stack([ref_edges[:len(errors)], errors]),
               delimiter=",", header="ref_edge_s,phase_error_s", comments="")


def main():
    args = options()
    ctx = spice.Context("loop", CELLS)
    tag = "transistor" if not args.behavioural else "with_" + "_".join(args.behavioural)
    netlist = loop_netlist(ctx, args.behavioural, tag)
    step = args.phase_error * 1e-12

    # model first, for the preset and the run length
    before = spice.cpu_seconds()
    params, model_problem = model_params(ctx)
    if args.preset:
        code, vctrl = int(args.preset.split(",")[0]), float(args.preset.split(",")[1])
    else:
        code, vctrl = preset(ctx, args.behavioural, params)
    print(f"preset band {code}, vctrl {vctrl:.4f} V", flush=True)
    model_edges = model_errors = None
    if model_problem is None:
        model_edges, model_errors, model_problem = model_or_problem(ctx, params, code, vctrl, step)
    model_cpu = spice.cpu_seconds() - before

    # transistor loop
    before = spice.cpu_seconds()
    wall = time.monotonic()
    first_ref = first_feedback_edge(ctx, code, vctrl, netlist, tag, args.tmax) + step
    tstop = args.tstop * 1e-9
    model_settle = None
    if model_problem is None:
        try:
            tstop, model_settle = run_length(first_ref, model_edges, model_errors, tstop)
        except spice.SimulationError as error:
            model_problem = str(error)
            print(f"model run failed: {model_problem}", file=sys.stderr, flush=True)

    def simulate(length):
        # ngspice echoes the end time to six digits, so stop on a 10 ps grid
        length = math.ceil(length / 10e-12) * 10e-12
        out = ctx.run(f"loop_{tag}", deck(ctx, code, vctrl, length, first_ref, args.tmax), tstop=length,
                      vectors=["v(ref)", "v(fb)", "v(xpll.vctrl)", "v(clk_out)", "i(vdd)"], netlist=netlist)
        return dict(judge(ctx, out), out=out)

    result, runs, tstop = until_settled(simulate, tstop)
    out = result["out"]
    cpu = spice.cpu_seconds() - before

    # traces and plot
    write_phase_errors(ctx.dir / f"phase_error_{tag}.csv", result["ref_edges"], result["errors"])
    grid = np.linspace(out["time"][0], out["time"][-1], 2001)
    np.savetxt(ctx.dir / f"vctrl_{tag}.csv",
               np.column_stack([grid, np.interp(grid, out["time"], out["v(xpll.vctrl)"])]),
               delimiter=",", header="time_s,vctrl_v", comments="")
    with open(ctx.dir / f"loop_{tag}.log", "a") as log:
        log.write(f"\nloop cpu time {cpu:.1f} s on one thread over {runs} runs, "
                  f"wall {time.monotonic() - wall:.1f} s\n")
    if model_problem is None:
        try:
            starts_at_step(result["errors"], step, "loop")
        except spice.SimulationError as error:
            model_problem = str(error)
    if model_problem is None:
        write_phase_errors(ctx.dir / "phase_error_model.csv", model_edges, model_errors)
        loop_label = "transistors (schematic)"
        if args.behavioural:
            loop_label = "behavioural " + ", ".join(args.behavioural)
        plots.model_against_loop(ctx.dir / "phase_error_model.csv", ctx.dir / f"phase_error_{tag}.csv",
                                 ctx.dir / f"model_vs_{tag}.png",
                                 f"loop bench, {ctx.corner}: {step * 1e12:.0f} ps phase step, N = {N}",
                                 loop_label)
    print(f"cpu time {cpu:.1f} s for the loop, {model_cpu:.1f} s for the model", flush=True)

    # figures
    spice.emit("band", code)
    spice.emit("preset_vctrl_v", vctrl)
    spice.emit("cpu_s", cpu)
    spice.emit("model_cpu_s", model_cpu)
    spice.emit("tstop_ns", tstop * 1e9)
    spice.emit("runs", runs)
    for name in ("locked", "settled", "static_phase_error_ps", "static_phase_error_signed_ps",
                 "phase_error_change_ps", "power_mw", "phase_error_spread_ps",
                 "initial_phase_error_ps", "vctrl_v", "vctrl_drift_mv", "fout_ghz"):
        spice.emit(name, result[name])
    if model_problem is not None:
        raise spice.SimulationError(model_problem)
    spice.emit("model_settle_ns", model_settle * 1e9)
    spice.emit("model_error_pct", measure.model_error_pct(model_errors, result["errors"],
                                                          result["errors"][0]))


if __name__ == "__main__":
    spice.main(main)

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

from moorclock import measure, plots, results, spice  # noqa: E402

CELLS = ["bias", "pfd", "cp", "lpf", "vco", "vco_regulator", "div4", "div456", "outmux", "outbuf"]
SETTLE_CELLS = ["bias", "pfd", "cp", "lpf"]
BEHAVIOURAL = spice.ROOT / "model" / "behavioural"
TOP = spice.BLOCKS / "pll.sp"

FREF = 250e6
PERIOD = 1 / FREF
N = 24
TARGET = N * FREF
SETTLED_CYCLES = 16
# settled: phase error within this band over the last SETTLED_CYCLES reference cycles,
# and a line fitted to them moving by less than SETTLED_CHANGE across them
SETTLED_SPREAD = 5e-12
SETTLED_CHANGE = 0.3e-12
TMAX = 3.0

# Start of the step. Every deck starts from its operating point with pd low
# and the ring kicked, and the step's fb edge is the first one at or after
# STEP_AFTER. Hold falls HOLD_LEAD before the earlier of the step's two edges.
# The regulated ring settles from the operating point with the regulator's
# own time constant: at tt it is within 0.05 % of its final frequency after
# 4 ns, at ss_hot within 0.2 % of the fitted oscillator only after 18 ns.
# A settling run has no regulator and keeps the short wait, because the
# pump's charge in hold moves fb with the reference phase, at ss_hot by more
# than the second align run can place when the hold lasts 24 ns.
STEP_AFTER = {"tt": 12e-9}
STEP_AFTER_SLOW = 24e-9
STEP_AFTER_SETTLE = 12e-9
HOLD_LEAD = 1e-9
REF_START = 0.1e-9
REF_RAMP = 20e-12
# the pump's bias voltage may still move by this much over 2 ns before the step
BIAS_SETTLED = 2e-3

# State of a transistor ring before hold release, over RING_WINDOW: its
# frequency against the fitted oscillator at the same band and vctrl, and
# vctrl against the lock point it started from. The pump still switches some
# charge in hold, and with the step's own reference vctrl moved by up to
# 1.3 mV at ss_hot, so the bound is 2 mV (at most 0.37 % of the ring's
# frequency at the largest Kvco/f of 1.85 /V), far under the 11 mV that a
# lone fb edge caused.
RING_WINDOW = 2e-9
RING_MATCH = 0.2
VCTRL_MATCH = 2e-3

# Run length from the model's settling, and the reruns that guard it. With
# 15 % or 40 ns past the model's settling, the transistor runs at tt and
# ss_hot read a third of the allowed change over their last 16 errors.
MODEL_TSTOP = 1.5e-6
MARGIN = 0.15
MARGIN_MIN = 40e-9
RERUNS = 2
RERUN_FACTOR = 1.5
# the model is rerun on the transistor run's measured step when they differ by more
STEP_MATCH = 0.05e-12

# The settling run has no ring at 6 GHz to follow, so its steps may reach
# 10 ps. The trapezoidal rule rings on the bench's stiff nodes at such steps
# (a control through 1 kOhm onto its wire load, the middle node of a driver's
# two inverters, poles under 1 ps) and stopped there with a time step too
# small, so the settling run takes Gear's second order, which damps them,
# and a charge tolerance of 1e-16 C, which keeps its steps short across the
# PFD's pulses. At tt it read the same lock as trapezoidal steps of 3 ps
# (static phase error 0.46 against 0.36 ps, model error 4.65 against 5.01 %)
# in half the CPU. The solver still stops now and then, at 20 ps and at
# 10 ps at ff_cold, so a stopped run is repeated at half the step.
SETTLE_TMAX = 10.0
SETTLE_OPTIONS = "method=gear maxord=2 chgtol=1e-16"
SETTLE_RETRIES = 2

# Reference frequency step in lock: the reference runs FREQUENCY_STEP
# faster from the step's own edge, which lands FREQUENCY_PHASE after its fb
# edge so that the loop starts within a picosecond of lock. The settling run
# takes it at FREQUENCY_STEP_AT, and --frequency-step at any corner.
FREQUENCY_STEP = 0.005
FREQUENCY_PHASE = 1e-12
FREQUENCY_STEP_AT = ("tt",)

# Ten reference cycles on transistors from the settling run's lock point,
# with fb leading by TEN_CYCLE_STEP.
TEN_CYCLES = 10
TEN_CYCLE_STEP = 100e-12
# vctrl is read just before the first PFD pulse and this long after its later edge
PULSE_READ = 0.3e-9

# Form of the loop bench at each corner. The whole transistor loop took 1530,
# 1831 and 1620 s of CPU at tt, ss_hot and ff_cold for one step, so at both
# signs it takes over 30 minutes at every corner, and the two-run form
# serves at each. The whole loop at tt alone would take a sixth of the
# sign-off's 10,000 s, so it runs by `make loop-whole`, with its results
# in doc/loop_corners.rst.
WHOLE_CPU = {"tt": 1530, "ss_hot": 1831, "ff_cold": 1620}
WHOLE_LIMIT = 1800
WHOLE_AT = ()
# CPU seconds per simulated ns of the transistor loop, for the time estimates
CPU_PER_NS = {"tt": 4.6, "ss_hot": 4.3, "ff_cold": 4.8}


def options():
    parser = argparse.ArgumentParser(prog="loop")
    parser.add_argument("--behavioural", default="",
                        help="blocks to replace by their behavioural stand-ins (comma list or 'all')")
    parser.add_argument("--tstop", type=float, default=250.0, help="run length in ns")
    parser.add_argument("--phase-error", type=float, default=200.0,
                        help="delay of the step's reference edge after its feedback edge, in ps "
                             "(negative: the reference first)")
    parser.add_argument("--form", choices=("auto", "whole", "two-run"), default="auto",
                        help="whole transistor loop, or the settling and ten-cycle runs")
    parser.add_argument("--lagging", choices=("auto", "settle", "whole", "none"), default="auto",
                        help="in the whole form, the opposite step on the settling run, on the same loop, or not at "
                             "all (auto: the settling run, or the same loop when blocks are behavioural)")
    parser.add_argument("--params", default="",
                        help="model parameters saved by an earlier run at this corner, instead of measuring them")
    parser.add_argument("--preset", default="",
                        help="band code and control voltage, as CODE,VOLTS, instead of a search")
    parser.add_argument("--tmax", type=float, default=TMAX, help="largest time step in ps")
    parser.add_argument("--limits", action="store_true",
                        help="print every figure against its row of signoff/moorclock.toml and fail on a miss")
    parser.add_argument("--frequency-step", choices=("auto", "yes", "no", "only"), default="auto",
                        help="the reference stepped by 0.5 %% in lock on the settling run (auto: at "
                             f"{', '.join(FREQUENCY_STEP_AT)}; only: that run alone)")
    args, _ = parser.parse_known_args()
    if args.behavioural == "all":
        # the regulator has no stand-in of its own; the vco's stands in for both
        args.behavioural = ",".join(cell for cell in CELLS if (BEHAVIOURAL / f"{cell}.sp").exists())
    args.behavioural = [name for name in args.behavioural.split(",") if name]
    unknown = set(args.behavioural) - set(CELLS)
    if unknown:
        parser.error(f"unknown blocks: {', '.join(sorted(unknown))}")
    if args.phase_error == 0:
        parser.error("the phase step must not be zero")
    if args.lagging == "auto":
        args.lagging = "whole" if args.behavioural else "settle"
    return args


def form(corner, requested="auto", behavioural=()):
    """The two-run form stands in for the transistor loop, so a loop with behavioural blocks runs whole."""
    if requested != "auto":
        return requested
    return "whole" if corner in WHOLE_AT or behavioural else "two-run"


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


def settle_netlist(ctx, params):
    """Bias, PFD, pump and filter as transistors, the ring and dividers as the oscillator fitted at this corner."""
    model = model_module()
    top = ctx.dir / "pll_settle.sp"
    top.write_text(model.settling_top(params, N))
    lines = [f'.include "{spice.BLOCKS / name}.sp"' for name in SETTLE_CELLS] + [f'.include "{top}"']
    path = ctx.dir / "cells_settle.spice"
    path.write_text(f"* The cells of the settling run at {ctx.corner}\n" + "\n".join(lines) + "\n")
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


def reference_source(first):
    """The reference source, its first rise centred on `first`."""
    return f"PULSE(0 {{vdd}} {first - REF_RAMP / 2:.6g} {REF_RAMP:g} {REF_RAMP:g} {PERIOD / 2 - REF_RAMP:.6g} {PERIOD:g})"


# The loop's operating point does not converge by itself, since the
# dividers' dynamic nodes float while their clock holds, and a three-stage
# ring has no stable point. These nodes are held while it is found: the
# filter at the lock point, the PFD reset, one ring node high (below vring at
# every corner, so the ring's input stage sees a clear high) and div456 in
# state 000 with div4's dynamic nodes set to match a low ck.
RING_KICK = 0.35
DIVIDER_START = {
    "xpll.xdiv4.q1": 0, "xpll.xdiv4.s1x": 1, "xpll.xdiv4.s1y": 1, "xpll.xdiv4.q1b": 1, "xpll.xdiv4.q2": 1,
    "xpll.xdiv4.s2x": 0, "xpll.xdiv4.s2y": 0, "xpll.xdiv456.ckb": 1, "xpll.xdiv456.ckd": 0,
    "fb": 0, "xpll.xdiv456.fb_b": 1,
    **{f"xpll.xdiv456.q{bit}": 0 for bit in range(3)},
    **{f"xpll.xdiv456.slave{bit}{side}": 1 for bit in range(3) for side in ("", "_p", "_n")},
}


def has_block(text, block, instance):
    """True when the flattened netlist `text` has a `block` subckt that holds `instance` on transistors."""
    if text is None:
        return False
    body = re.search(rf"^\s*\.subckt\s+{block}\s.*?^\s*\.ends", text, re.I | re.M | re.S)
    return body is not None and re.search(rf"^\s*{instance}\s", body.group(0), re.I | re.M) is not None


def deck(ctx, code, vctrl, tstop, ref_first=REF_START, release=None, tmax=TMAX, saves=(), osdi=None,
         netlist=None, reference=None):
    """The loop deck. The reference source rises first at `ref_first`; hold stays high unless `release` is given.

    `osdi` names a compiled model to load besides the kit's. A deck with it
    is a settling run, which takes SETTLE_OPTIONS and its static controls
    straight from their sources. `reference` is the reference source's
    text when it is not a plain clock from `ref_first`.
    """
    bits = [(code >> bit) & 1 for bit in (3, 2, 1, 0)]
    vdd = ctx["vdd"]
    statics = {"band3": bits[0], "band2": bits[1], "band1": bits[2], "band0": bits[3],
               "nsel1": 1, "nsel0": 0, "preset": 0, "sel": 0, "rstb": 1, "byp": 0}
    lines = [
        ".subckt loop_inverter in out vdd vss",
        "Nn out in vss vss nmos_lvt l=20n nfin=4",
        "Np out in vdd vdd pmos_lvt l=20n nfin=4",
        ".ends",
        "Vdd vdd 0 {vdd}",
        "Vbench bench 0 {vdd}",
    ]
    # Static controls through 1 kOhm, or straight from their sources in a
    # settling run: 1 kOhm on a node's own wire load is a 0.3 ps pole, on
    # which the trapezoidal rule rings at the settling run's longer steps.
    for name, level in statics.items():
        if osdi is None:
            lines.append(f"V{name} {name}_src 0 {vdd * level:.4g}")
            lines.append(f"R{name} {name}_src {name} 1k")
        else:
            lines.append(f"V{name} {name} 0 {vdd * level:.4g}")

    # start from the operating point
    # A run under uic starts every node without .ic at 0 V, so a capacitor to
    # vdd (Cib on ib_vco) starts its node at vdd. The run therefore starts at
    # the operating point with the supply up, pd low and hold high.
    lines += driven("pd", "0")
    if release is None:
        lines += driven("hold", "{vdd}")
    else:
        lines += driven("hold", f"PWL(0 {{vdd}} {release - 20e-12:.6g} {{vdd}} {release:.6g} 0)")
    lines += driven("ref", reference or reference_source(ref_first))
    held = {"xpll.vctrl": f"{vctrl:.6g}", "xpll.xlpf.zero": f"{vctrl:.6g}"}
    text = None if netlist is None else spice.flatten(netlist)
    if has_block(text, "pfd", "nnuq"):
        held.update({"xpll.xpfd.uq": "0", "xpll.xpfd.dq": "0"})
    if osdi is None and has_block(text, "vco", "nrpa"):
        held["xpll.xvco.a"] = f"{RING_KICK:g}"
    options = "method=trap" if osdi is None else SETTLE_OPTIONS
    if osdi is None and has_block(text, "div456", "nckbp"):
        held.update({node: f"{vdd * level:.4g}" for node, level in DIVIDER_START.items()})
        # At ff_cold the dividers' floating nodes leak too little for the
        # operating point to converge, so every node gets 1 GOhm to ground.
        # On vctrl that is under 0.4 nA, about 0.04 ps of static phase error.
        options += " rshunt=1e9"
    names = list(held)

    vectors = " ".join(dict.fromkeys(["v(ref)", "v(fb)", "v(xpll.vctrl)", "i(vdd)", *saves]))
    lines += [
        "Xpll vdd 0 ref byp pd band3 band2 band1 band0 nsel1 nsel0 hold preset sel rstb clk_out fb on_byp pll",
        "Cload clk_out 0 50f",
        *[".ic " + " ".join(f"v({name})={held[name]}" for name in names[first:first + 8])
          for first in range(0, len(names), 8)],
        f".options reltol=1e-3 {options}",
        f".save {vectors}",
        f".tran 1p {tstop:.6g} 0 {tmax:g}p",
    ]
    if osdi is not None:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    return "\n".join(lines)


def edges(t, v, level):
    return measure.crossings(t, v, level, "rise")


# ---- start of the step

def step_edge(fb_edges, after):
    """Index and time of the first feedback edge at or after `after`."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    later = np.nonzero(fb_edges >= after)[0]
    if later.size == 0:
        raise spice.SimulationError(f"no feedback edge after {after * 1e9:.2f} ns")
    return int(later[0]), float(fb_edges[later[0]])


def driver_delay(source_edges, pfd_edges):
    """Delay of the reference driver, from each source edge to the edge at the PFD input after it."""
    source_edges = np.asarray(source_edges, dtype=float)
    pfd_edges = np.asarray(pfd_edges, dtype=float)
    if source_edges.size == 0 or pfd_edges.size < source_edges.size:
        raise spice.SimulationError(f"{source_edges.size} reference source edges, {pfd_edges.size} at the PFD")
    pfd_edges = pfd_edges[:source_edges.size]
    delays = pfd_edges - source_edges
    if not np.all(np.isfinite(delays)) or np.any(delays <= 0) or np.any(delays > 200e-12):
        raise spice.SimulationError("reference edges at the PFD do not follow their source edges")
    if np.ptp(delays) > 1e-12:
        raise spice.SimulationError(f"reference driver delay varies by {np.ptp(delays) * 1e12:.2f} ps")
    return float(np.mean(delays))


def plan_step(fb_edges, step, after, delay, ref_start=REF_START, lead=HOLD_LEAD, period=PERIOD):
    """Reference source edges, the step's edges at the PFD and the hold release, from the feedback edges.

    The step's reference edge lands `step` after the first feedback edge at
    or after `after` (before it if `step` is negative). The reference runs
    on the same grid from the partner of the first feedback edge, and every
    pair must come within a quarter of a cycle of the step's phase. A lone fb
    edge would leave a DOWN pulse standing in the PFD until the first
    reference edge, and the pump in hold still leaks some of it into vctrl.
    """
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"the phase step {step} must be finite and not zero")
    if not abs(step) + lead < 0.75 * period:
        raise ValueError(f"a step of {step * 1e12:.0f} ps and a hold lead of {lead * 1e12:.0f} ps "
                         "do not fit one reference cycle")
    fb_edges = np.asarray(fb_edges, dtype=float)
    index, fb = step_edge(fb_edges, after)
    ref = fb + step
    planned = ref - period * np.arange(int(np.floor((ref - ref_start) / period)), -1, -1)
    planned = planned[planned > fb_edges[0] + step - period / 2]
    if planned.size == 0 or planned[0] > fb_edges[0] + period / 2:
        raise ValueError(f"the first fb edge at {fb_edges[0] * 1e9:.3f} ns has no reference edge to pair with")
    apart = np.abs(measure.phase_errors(planned, fb_edges) + step) > period / 4
    if np.any(apart):
        raise ValueError(f"the reference edge at {planned[np.argmax(apart)] * 1e9:.3f} ns is more than a quarter "
                         "cycle off the step's phase to its fb edge")
    release = min(fb, ref) - lead
    previous = max(fb_edges[index - 1] if index else -np.inf, ref - period)
    if release <= previous:
        raise ValueError("hold would fall before the PFD has reset from the cycle before the step")
    return {"source_first": float(planned[0] - delay), "fb": fb, "ref": ref, "release": release,
            "index": index}


def starts_at_step(errors, step, run):
    """Fail unless the first phase error is the step, so that cycle k means the same in both runs."""
    if not (np.isfinite(step) and step != 0):
        raise spice.SimulationError(f"{run} run: the step {step} must be finite and not zero")
    if len(errors) == 0 or not abs(errors[0] + step) <= 0.25 * abs(step):
        first = f"{errors[0] * 1e12:.1f} ps" if len(errors) else "no phase error"
        raise spice.SimulationError(f"{run} run starts at {first}, not at the step of {-step * 1e12:.1f} ps")


def from_step(ref_edges, step_ref, period=PERIOD):
    """Mask of the reference edges from the step's own edge on."""
    return np.asarray(ref_edges, dtype=float) > step_ref - period / 2


def pfd_reset_at(t, up, dn, time, vdd):
    """Fail unless both PFD outputs are low at `time`."""
    if np.interp(time, t, up) > vdd / 2 or np.interp(time, t, dn) > vdd / 2:
        raise spice.SimulationError(f"the PFD holds a pulse when hold falls at {time * 1e9:.3f} ns")


def step_after(corner, settle=False):
    return STEP_AFTER_SETTLE if settle else STEP_AFTER.get(corner, STEP_AFTER_SLOW)


def align(ctx, code, vctrl, netlist, name, tmax=TMAX, osdi=None, ref_first=REF_START):
    """Feedback edges, the reference driver's delay and the bias settling, from a run with hold high."""
    tstop = step_after(ctx.corner, osdi is not None) + PERIOD + 0.5e-9
    body = deck(ctx, code, vctrl, tstop, ref_first, tmax=tmax, saves=["v(xpll.ib_cp)"], osdi=osdi, netlist=netlist)
    out = ctx.run(name, body, tstop=tstop, vectors=["v(ref)", "v(fb)", "v(xpll.ib_cp)"], netlist=netlist)
    t, vdd = out["time"], ctx["vdd"]
    fb = edges(t, out["v(fb)"], vdd / 2)
    sources = ref_first + PERIOD * np.arange(int((tstop - ref_first) / PERIOD) + 1)
    ref = edges(t, out["v(ref)"], vdd / 2)
    sources = sources[sources < ref[-1]] if ref.size else sources
    delay = driver_delay(sources, ref)
    _, first = step_edge(fb, step_after(ctx.corner, osdi is not None))
    # over the 2 ns before the step's cycle, which holds no PFD edge of either sign's step
    bias = np.interp([first - 2.5e-9, first - 0.5e-9], t, out["v(xpll.ib_cp)"])
    moving = abs(float(bias[1] - bias[0]))
    return {"fb": fb, "delay": delay, "bias_moving": moving}


def start(ctx, code, vctrl, netlist, tag, step, tmax=TMAX, osdi=None):
    """The plan of the step for one loop deck, from two align runs.

    The pump switches charge into vctrl even in hold, by an amount that
    depends on the PFD's pulse widths, so the feedback edges move with the
    reference phase (by 104 to 166 ps at ss_hot between a reference of
    arbitrary phase and the step's). The second align run has the main run's
    reference, so the step is placed from its edges and the pump bias is
    judged there.
    """
    first = align(ctx, code, vctrl, netlist, f"align1_{tag}", tmax, osdi)
    previous = plan_step(first["fb"], step, step_after(ctx.corner, osdi is not None), first["delay"])
    found = align(ctx, code, vctrl, netlist, f"align2_{tag}", tmax, osdi, previous["source_first"])
    if found["bias_moving"] > BIAS_SETTLED:
        raise spice.SimulationError(f"{tag}: the pump bias still moves by {found['bias_moving'] * 1e3:.2f} mV "
                                    f"when hold falls")
    plan = plan_step(found["fb"], step, step_after(ctx.corner, osdi is not None), found["delay"])
    moved = plan["fb"] - previous["fb"]
    plan.update(delay=found["delay"], bias_moving=found["bias_moving"], moved=moved)
    second = f"{moved * 1e12:+.2f} ps with the step's reference"
    print(f"{tag}: step at the fb edge at {plan['fb'] * 1e9:.4f} ns ({second}), "
          f"reference driver delay {found['delay'] * 1e12:.2f} ps, pump bias within "
          f"{found['bias_moving'] * 1e3:.2f} mV, hold falls at {plan['release'] * 1e9:.3f} ns", flush=True)
    return plan


# ---- judging a run

def judge(ctx, out, step_ref=0.0, ring="v(clk_out)", ring_edges=N):
    t = out["time"]
    vdd = ctx["vdd"]
    ref_edges = edges(t, out["v(ref)"], vdd / 2)
    ref_edges = ref_edges[from_step(ref_edges, step_ref)]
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
    out_edges = edges(t, out[ring], vdd / 2)
    out_count = np.count_nonzero((out_edges > start) & (out_edges <= stop))
    inside = (t >= start) & (t <= stop)
    vctrl = out["v(xpll.vctrl)"][inside]
    power = supply_power(t, out["i(vdd)"], vdd, start, stop)
    drift = abs(np.mean(vctrl[-len(vctrl) // 4:]) - np.mean(vctrl[:len(vctrl) // 4]))
    spread = tail.max() - tail.min()
    change = measure.line_change(errors, SETTLED_CYCLES)
    settled = abs(change) < SETTLED_CHANGE
    locked = (settled and fb_count == SETTLED_CYCLES and out_count == ring_edges * SETTLED_CYCLES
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


def ring_state(t, ring, vctrl, vdd, release, fitted, lock_point, window=RING_WINDOW):
    """The ring against the fitted oscillator and vctrl against its lock point, over `window` before `release`.

    The frequency is taken over an even number of ring periods, because
    div4 loads alternate cycles differently. `fitted` gives the fitted
    oscillator's frequency at a control voltage.
    """
    t = np.asarray(t, dtype=float)
    start = release - window
    if not (t.size and t[0] <= start and t[-1] >= release):
        raise spice.SimulationError(f"the run does not cover the {window * 1e9:.1f} ns before hold release")
    rises = edges(t, ring, vdd / 2)
    rises = rises[(rises >= start) & (rises <= release)]
    periods = 2 * ((rises.size - 1) // 2)
    if periods < 4:
        raise spice.SimulationError(f"{rises.size} ring edges in the {window * 1e9:.1f} ns before hold release")
    frequency = periods / (rises[periods] - rises[0])
    inside = (t >= start) & (t <= release)
    level = float(np.mean(np.asarray(vctrl, dtype=float)[inside]))
    expected = float(fitted(level))
    if not (np.isfinite(expected) and expected > 0):
        raise spice.SimulationError(f"no fitted oscillator frequency at vctrl = {level:.4f} V")
    error = 100.0 * (frequency / expected - 1)
    offset = float(np.interp(release, t, vctrl)) - lock_point
    return {"ring_ghz": frequency / 1e9, "fitted_ghz": expected / 1e9, "freq_error_pct": abs(error),
            "freq_error_signed_pct": error, "vctrl_offset_mv": offset * 1e3}


def ring_problem(state, run, match=RING_MATCH, vctrl_match=VCTRL_MATCH):
    """Why the ring was not in its lock state at hold release, or None."""
    if not state["freq_error_pct"] <= match:
        return (f"{run}: ring at {state['ring_ghz']:.4f} GHz before hold release, "
                f"{state['freq_error_signed_pct']:+.3f} % off the fitted oscillator (limit {match:g} %)")
    if not abs(state["vctrl_offset_mv"]) <= vctrl_match * 1e3:
        return (f"{run}: vctrl {state['vctrl_offset_mv']:+.2f} mV off its lock point at hold release "
                f"(limit {vctrl_match * 1e3:g} mV)")
    return None


def supply_power(t, current, vdd, start, stop):
    """Mean power from the vdd source between `start` and `stop`, in W."""
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2 or not stop > start:
        raise spice.SimulationError(f"no supply current between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float(-np.trapezoid(current[inside], t[inside]) / (stop - start) * vdd)


def ten_cycle_judge(t, ref, fb, ck, vctrl, vdd, step_ref, cycles=TEN_CYCLES, ratio=N):
    """Counts and the first correction of the ten-cycle run.

    fb must make exactly one edge in each of `cycles` reference cycles from
    the step, and the ring exactly `ratio` edges in each of the `cycles` fb
    periods from the step's fb edge. The correction is right when vctrl
    moves across the first PFD pulse in the sign of the phase error (fb
    early, vctrl down). It is read from 10 ps before the pulse, not from
    hold release, because vctrl still drifts while hold is high (0.7 mV over
    the 4 ns before the step at ss_hot), by about the size of the pulse's own step.
    """
    ref_edges = edges(t, ref, vdd / 2)
    ref_edges = ref_edges[from_step(ref_edges, step_ref)][:cycles]
    if ref_edges.size < cycles:
        raise spice.SimulationError(f"{ref_edges.size} reference edges from the step, not {cycles}")
    fb_edges = edges(t, fb, vdd / 2)
    errors = measure.phase_errors(ref_edges, fb_edges)
    start = ref_edges[0] - PERIOD / 2
    window = fb_edges[(fb_edges >= start) & (fb_edges < start + cycles * PERIOD)]
    fb_ok = window.size == cycles
    first = ref_edges[0] + errors[0]
    later = fb_edges[fb_edges > first + PERIOD / 2]
    if later.size < cycles:
        raise spice.SimulationError(f"the run ends before fb edge {cycles} after the step")
    ck_edges = edges(t, ck, vdd / 2)
    bounds = np.concatenate(([first], later[:cycles]))
    counts = np.histogram(ck_edges, bins=bounds)[0]
    count_ok = bool(fb_ok and np.all(counts == ratio))
    before, after = min(ref_edges[0], first) - 10e-12, max(ref_edges[0], first) + PULSE_READ
    moved = float(np.interp(after, t, vctrl) - np.interp(before, t, vctrl))
    correction_ok = bool(moved * errors[0] > 0)
    return {"count_ok": count_ok, "correction_ok": correction_ok, "fb_count": int(window.size),
            "ring_count": int(counts.sum()), "ring_counts": counts, "vctrl_move_mv": moved * 1e3,
            "errors": errors, "ref_edges": ref_edges}


# ---- model

def model_module():
    try:
        return importlib.import_module("moorclock.model")
    except ModuleNotFoundError as error:
        if error.name != "moorclock.model":
            raise
        raise spice.SimulationError("model not built: moorclock/model.py is missing") from None


def model_params(ctx, saved=""):
    """The model's parameters measured at this corner, or why there are none."""
    try:
        if saved:
            params = model_module().Params.load(saved)
            if params.corner != ctx.corner:
                raise spice.SimulationError(f"{saved} holds parameters of {params.corner}, not {ctx.corner}")
            print(f"note: model parameters from {saved}, not measured in this run", flush=True)
            return params, None
        # the 16 codes and the preset band's curve at vmid, the pump and detector, the divider at N
        return model_module().measure_blocks(ctx, band_map=TARGET, ratios=(N,), settling=False), None
    except Exception as error:
        traceback.print_exc()
        problem = str(error) if isinstance(error, spice.SimulationError) else f"{type(error).__name__}: {error}"
        print(f"model parameters failed: {problem}", file=sys.stderr, flush=True)
        return None, problem


def model_step(ctx, params, code, vctrl, step, name=None, frequency=1.0):
    """Reference edges and phase errors of the model after the same phase step."""
    model = model_module()
    stepped = {} if frequency == 1.0 else {"frequency": frequency}
    trace = model.phase_step(ctx, params, code, vctrl, N, step, MODEL_TSTOP, name=name, hold_lead=HOLD_LEAD,
                             **stepped)
    ref_edges = np.asarray(trace["ref_edges"], dtype=float)
    errors = np.asarray(trace["errors"], dtype=float)
    if ref_edges.shape == errors.shape:
        keep = ref_edges < MODEL_TSTOP - 1e-9
        ref_edges, errors = ref_edges[keep], errors[keep]
    if ref_edges.ndim != 1 or ref_edges.shape != errors.shape or ref_edges.size <= SETTLED_CYCLES:
        raise spice.SimulationError(f"model run gave {ref_edges.shape} reference edges "
                                    f"and {errors.shape} phase errors")
    return ref_edges, errors


def model_or_problem(ctx, params, code, vctrl, step, name=None, frequency=1.0):
    """The model's trace, or why there is none.

    Any failure of the model, a slip in its code included, is kept and
    raised after the loop's own figures are printed, so the loop run is
    never lost to it.
    """
    try:
        ref_edges, errors = model_step(ctx, params, code, vctrl, step, name, frequency)
        if frequency == 1.0:
            starts_at_step(errors, step, "model")
    except Exception as error:
        traceback.print_exc()
        problem = str(error) if isinstance(error, spice.SimulationError) else f"{type(error).__name__}: {error}"
        print(f"model run failed: {problem}", file=sys.stderr, flush=True)
        return None, None, problem
    return ref_edges, errors, None


def run_length(first_ref, ref_edges, errors, minimum):
    """Loop run length from the time the model's phase error settles after the step."""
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


def worst_model_error(errors):
    """The larger of the leading and lagging model errors; both must be there."""
    missing = [side for side in ("leading", "lagging") if errors.get(side) is None]
    if missing:
        raise spice.SimulationError(f"no model comparison for the {' and '.join(missing)} step")
    return max(errors["leading"], errors["lagging"])


# ---- runs

# the settling run takes about this much less CPU per simulated ns than the transistor loop
SETTLE_SPEEDUP = 12.0


def estimate(ctx, simulated, settle=False):
    per_ns = CPU_PER_NS.get(ctx.corner, max(CPU_PER_NS.values()))
    if settle:
        per_ns /= SETTLE_SPEEDUP
    return simulated * 1e9 * per_ns


class Loop:
    """One loop run with the model on the same step, from its align run to its figures."""

    def __init__(self, ctx, args, params, code, vctrl, netlist, tag, description, tmax, ring, ring_edges,
                 settle=False):
        self.ctx, self.args, self.params = ctx, args, params
        self.code, self.vctrl, self.netlist, self.tag = code, vctrl, netlist, tag
        self.description, self.tmax, self.ring, self.ring_edges = description, tmax, ring, ring_edges
        self.settle = settle
        # reference frequency from the step's edge on, as a multiple of FREF
        self.frequency = 1.0

    def run(self, step):
        """The run at `step`; a settling run that stops on a time step too small is repeated at half the step."""
        tmax = self.tmax
        for attempt in range(SETTLE_RETRIES + 1):
            try:
                return self.run_at(step, tmax)
            except spice.SimulationError:
                stopped = sorted(log for log in self.ctx.dir.glob(f"*_{self.tag}.log")
                                 if "Timestep too small" in log.read_text())
                if not self.settle or attempt == SETTLE_RETRIES or not stopped:
                    raise
                # The stopped run's log keeps the solver's message under a new name. It is
                # not printed, since signoff reads such a line in a bench's output as a failed run.
                print(f"note: {self.tag} repeated at {tmax / 2:g} ps steps, the solver stopped at {tmax:g} ps "
                      f"(see {', '.join(log.name for log in stopped)})", flush=True)
                for log in stopped:
                    log.rename(log.with_suffix(f".stopped_{tmax:g}ps"))
                tmax /= 2

    def run_at(self, step, tmax):
        ctx = self.ctx
        before = spice.cpu_seconds()
        osdi = model_module().OSDI if self.settle else None
        plan = start(ctx, self.code, self.vctrl, self.netlist, self.tag, step, tmax, osdi)
        cpu_align = spice.cpu_seconds() - before

        # model on the planned step, for the run length
        before = spice.cpu_seconds()
        problem = None
        model_edges = model_errors = None
        if self.params is None:
            problem = "no model parameters"
        else:
            model_edges, model_errors, problem = model_or_problem(ctx, self.params, self.code, self.vctrl, step,
                                                                  f"model_{self.tag}", self.frequency)
        model_cpu = spice.cpu_seconds() - before
        tstop = self.args.tstop * 1e-9
        model_settle = None
        if problem is None:
            try:
                tstop, model_settle = run_length(plan["ref"], model_edges, model_errors, tstop)
            except spice.SimulationError as error:
                problem = str(error)
                print(f"model run failed: {problem}", file=sys.stderr, flush=True)

        def simulate(length):
            # ngspice echoes the end time to six digits, so stop on a 10 ps grid
            length = math.ceil(length / 10e-12) * 10e-12
            print(f"run loop_{self.tag}: {self.description}, {length * 1e9:.0f} ns, about "
                  f"{estimate(ctx, length, self.settle) / 60:.0f} min of CPU", flush=True)
            vectors = ["v(ref)", "v(fb)", "v(xpll.vctrl)", self.ring, "i(vdd)", "v(xpll.up)", "v(xpll.dn)"]
            if not self.settle:
                vectors = list(dict.fromkeys(vectors + ["v(xpll.ck)"]))
            reference = None
            if self.frequency != 1.0:
                points = model_module().stepped_clock(plan["source_first"], plan["ref"] - plan["delay"], length,
                                                      self.frequency, ctx["vdd"], REF_RAMP)
                reference = model_module().pwl(points)
            body = deck(ctx, self.code, self.vctrl, length, plan["source_first"], plan["release"], tmax,
                        saves=vectors[3:], osdi=osdi, netlist=self.netlist, reference=reference)
            out = ctx.run(f"loop_{self.tag}", body, tstop=length, vectors=vectors, netlist=self.netlist)
            pfd_reset_at(out["time"], out["v(xpll.up)"], out["v(xpll.dn)"], plan["release"], ctx["vdd"])
            return dict(judge(ctx, out, plan["ref"], self.ring, self.ring_edges), out=out)

        before = spice.cpu_seconds()
        wall = time.monotonic()
        result, runs, tstop = until_settled(simulate, tstop)
        cpu = spice.cpu_seconds() - before + cpu_align
        out = result["out"]
        ring, ring_miss = None, None
        if not self.settle:
            if self.params is None:
                ring_miss = f"loop_{self.tag}: no fitted oscillator to check the ring against"
            else:
                ring = ring_state(out["time"], out["v(xpll.ck)"], out["v(xpll.vctrl)"], ctx["vdd"], plan["release"],
                                  lambda level: self.params.frequency(self.code, level), self.vctrl)
                ring_miss = ring_problem(ring, f"loop_{self.tag}")
        with open(ctx.dir / f"loop_{self.tag}.log", "a") as log:
            log.write(f"\nloop cpu time {cpu:.1f} s on one thread over {runs} runs and the align run, "
                      f"wall {time.monotonic() - wall:.1f} s\n")

        # the model on the step that the PFD saw
        measured = -float(result["errors"][0])
        before = spice.cpu_seconds()
        if problem is None and self.frequency == 1.0:
            try:
                starts_at_step(result["errors"], step, self.tag)
            except spice.SimulationError as error:
                problem = str(error)
        if problem is None and self.frequency == 1.0 and abs(measured - step) > STEP_MATCH:
            print(f"the PFD saw a step of {measured * 1e12:.2f} ps, the model ran {step * 1e12:.2f} ps: "
                  "model rerun on the measured step", flush=True)
            model_edges, model_errors, problem = model_or_problem(ctx, self.params, self.code, self.vctrl,
                                                                  measured, f"model_{self.tag}_measured")
        model_cpu += spice.cpu_seconds() - before

        write_phase_errors(ctx.dir / f"phase_error_{self.tag}.csv", result["ref_edges"], result["errors"])
        grid = np.linspace(out["time"][0], out["time"][-1], 2001)
        np.savetxt(ctx.dir / f"vctrl_{self.tag}.csv",
                   np.column_stack([grid, np.interp(grid, out["time"], out["v(xpll.vctrl)"])]),
                   delimiter=",", header="time_s,vctrl_v", comments="")
        error_pct = None
        if problem is None:
            # the whole transistor run keeps the model trace's old name, which the committed plots read
            model_csv = ctx.dir / ("phase_error_model.csv" if self.tag == "transistor"
                                   else f"phase_error_model_{self.tag}.csv")
            write_phase_errors(model_csv, model_edges, model_errors)
            title = (f"{step * 1e12:.0f} ps phase step" if self.frequency == 1.0
                     else f"reference frequency step of {(self.frequency - 1) * 100:+.2g} %")
            plots.model_against_loop(model_csv, ctx.dir / f"phase_error_{self.tag}.csv",
                                     ctx.dir / f"model_vs_{self.tag}.png",
                                     f"loop bench, {ctx.corner}: {title}, N = {N}", self.description)
            # a phase step is judged against its size, a frequency step against the loop's peak error
            scale = result["errors"][0] if self.frequency == 1.0 else np.max(np.abs(result["errors"]))
            error_pct = measure.model_error_pct(model_errors, result["errors"], scale)
            result["model_peak_ps"] = float(np.max(np.abs(model_errors))) * 1e12
            result["peak_ps"] = float(np.max(np.abs(result["errors"]))) * 1e12
        result.update(cpu=cpu, model_cpu=model_cpu, runs=runs, tstop=tstop, model_settle=model_settle,
                      problem=problem, model_error_pct=error_pct, measured_step=measured, plan=plan,
                      run_name=f"loop_{self.tag}", what=self.description, ring=ring, ring_problem=ring_miss)
        return result


def ten_cycle(ctx, code, vctrl, netlist, fitted, tmax=TMAX, step=TEN_CYCLE_STEP):
    """Ten reference cycles on transistors from a lock point, the first edge `step` off.

    `fitted` gives the fitted oscillator's frequency in this band at a
    control voltage, against which the ring is checked before hold release.
    """
    before = spice.cpu_seconds()
    plan = start(ctx, code, vctrl, netlist, "ten_cycle", step, tmax)
    tstop = plan["fb"] + (TEN_CYCLES + 0.5) * PERIOD
    tstop = math.ceil(tstop / 10e-12) * 10e-12
    print(f"run loop_ten_cycle: every block as transistors from the lock point, {tstop * 1e9:.0f} ns, about "
          f"{estimate(ctx, tstop) / 60:.0f} min of CPU", flush=True)
    vectors = ["v(ref)", "v(fb)", "v(xpll.ck)", "v(xpll.vctrl)", "v(xpll.up)", "v(xpll.dn)", "i(vdd)"]
    out = ctx.run("loop_ten_cycle", deck(ctx, code, vctrl, tstop, plan["source_first"], plan["release"], tmax,
                                         saves=vectors, netlist=netlist),
                  tstop=tstop, vectors=vectors, netlist=netlist)
    t, vdd = out["time"], ctx["vdd"]
    pfd_reset_at(t, out["v(xpll.up)"], out["v(xpll.dn)"], plan["release"], vdd)
    result = ten_cycle_judge(t, out["v(ref)"], out["v(fb)"], out["v(xpll.ck)"], out["v(xpll.vctrl)"], vdd,
                             plan["ref"])
    result["ring"] = ring_state(t, out["v(xpll.ck)"], out["v(xpll.vctrl)"], vdd, plan["release"], fitted, vctrl)
    result["ring_problem"] = ring_problem(result["ring"], "loop_ten_cycle")
    # every block's supply power in lock at 6 GHz, from the first to the tenth reference edge
    ref_edges = result["ref_edges"]
    result["power_mw"] = supply_power(t, out["i(vdd)"], vdd, ref_edges[0], ref_edges[-1]) * 1e3
    result["cpu"] = spice.cpu_seconds() - before
    return result


EMITTED = {}


def emit(name, value, fmt="{:.6g}"):
    spice.emit(name, value, fmt)
    EMITTED[name] = float(value)


def limit_misses(figures, rows, corner, bench="loop"):
    """One line for each row of `bench` at `corner`, and the number of rows whose figure misses its limit.

    A figure that this run did not print is listed, and a stretch row is
    shown without counting as a miss.
    """
    lines, misses = [], 0
    for row in rows:
        bench_name, _, name = row.get("figure", "").partition(".")
        if bench_name != bench or ("corners" in row and corner not in row["corners"]):
            continue
        bounds = [f"{key} {row[key]:g}" for key in ("min", "max") if key in row]
        if name not in figures:
            lines.append(f"limit {row['name']}: {row['figure']} not printed by this run ({', '.join(bounds)})")
            continue
        value = figures[name]
        met = (value >= row.get("min", -np.inf)) and (value <= row.get("max", np.inf))
        verdict = "met" if met else ("missed, stretch goal" if row.get("stretch") else "MISSED")
        misses += 0 if met or row.get("stretch") else 1
        lines.append(f"limit {row['name']}: {row['figure']} = {value:.4g} {row.get('unit', '')}".rstrip()
                     + f", {', '.join(bounds)}: {verdict}")
    return lines, misses


def frequency_run(settle):
    """The settling run with the reference stepped by FREQUENCY_STEP in lock, and the model on the same step."""
    settle.tag, settle.frequency = "settle_frequency_step", 1 + FREQUENCY_STEP
    try:
        return settle.run(FREQUENCY_PHASE)
    finally:
        settle.frequency = 1.0


def emit_frequency_run(result):
    """Figures of the frequency step; its problem, if any, is returned for the bench to raise."""
    emit("cpu_frequency_step_s", result["cpu"])
    emit("tstop_frequency_step_ns", result["tstop"] * 1e9)
    figures = {"locked_frequency_step": result["locked"],
               "static_phase_error_frequency_step_ps": result["static_phase_error_ps"],
               "frequency_step_peak_ps": result["peak_ps"] if "peak_ps" in result else None}
    if result["model_error_pct"] is not None:
        figures["frequency_step_model_peak_ps"] = result["model_peak_ps"]
        figures["model_error_frequency_step_pct"] = result["model_error_pct"]
    figures = {name: value for name, value in figures.items() if value is not None}
    emit_run(figures, list(figures), result["run_name"],
             f"{result['what']}, reference {FREQUENCY_STEP * 100:+.1f} % in lock, the model on the same step")
    return result["problem"]


def emit_run(result, figures, run, what):
    """Figures of one run, each after a note naming the run."""
    for name in figures:
        print(f"note: {name} from run {run} ({what})", flush=True)
        emit(name, result[name])


def main():
    args = options()
    ctx = spice.Context("loop", CELLS)
    step = args.phase_error * 1e-12
    leading, lagging = abs(step), -abs(step)
    chosen = form(ctx.corner, args.form, args.behavioural)
    print(f"loop form at {ctx.corner}: {chosen} (whole transistor loop at one step: "
          f"{WHOLE_CPU.get(ctx.corner, 'not measured')} s of CPU, limit {WHOLE_LIMIT} s)", flush=True)

    # model parameters and the preset
    if not args.params:
        print(f"measuring the model's block parameters at {ctx.corner} (vco, cp, div and bias runs), "
              "about 4 min of CPU", flush=True)
    before = spice.cpu_seconds()
    params, params_problem = model_params(ctx, args.params)
    params_cpu = spice.cpu_seconds() - before
    if args.preset:
        code, vctrl = int(args.preset.split(",")[0]), float(args.preset.split(",")[1])
    else:
        code, vctrl = preset(ctx, args.behavioural, params)
    print(f"preset band {code}, vctrl {vctrl:.4f} V", flush=True)
    emit("band", code)
    emit("preset_vctrl_v", vctrl)

    tag = "transistor" if not args.behavioural else "with_" + "_".join(args.behavioural)
    whole = Loop(ctx, args, params, code, vctrl, loop_netlist(ctx, args.behavioural, tag), tag,
                 "transistors (schematic)" if not args.behavioural else "behavioural " + ", ".join(args.behavioural),
                 args.tmax, "v(clk_out)", N)
    stepped = (args.frequency_step in ("yes", "only")
               or (args.frequency_step == "auto" and ctx.corner in FREQUENCY_STEP_AT and chosen == "two-run"))
    settle = None
    if params is not None and (chosen == "two-run" or args.lagging == "settle" or stepped):
        settle = Loop(ctx, args, params, code, vctrl, settle_netlist(ctx, params), "settle",
                      "transistor PFD, pump, filter and bias, behavioural oscillator and dividers",
                      SETTLE_TMAX, "v(xpll.ck)", N, settle=True)
    if settle is None and (chosen == "two-run" or args.lagging == "settle" or stepped):
        raise spice.SimulationError(f"no settling run without the model parameters: {params_problem}")

    if args.frequency_step == "only":
        problem = emit_frequency_run(frequency_run(settle))
        if problem:
            raise spice.SimulationError(f"frequency step: {problem}")
        return

    runs = {}
    if chosen == "whole":
        runs["leading"] = whole.run(leading)
        if args.lagging == "whole":
            whole.tag = f"{tag}_lagging"
            runs["lagging"] = whole.run(lagging)
        elif args.lagging == "settle":
            settle.tag = "settle_lagging"
            runs["lagging"] = settle.run(lagging)
    else:
        settle.tag = "settle_leading"
        runs["leading"] = settle.run(leading)
        settle.tag = "settle_lagging"
        runs["lagging"] = settle.run(lagging)
    frequency = frequency_run(settle) if stepped else None

    # figures
    cpu = {side: result["cpu"] for side, result in runs.items()}
    model_cpu = params_cpu + sum(result["model_cpu"] for result in runs.values())
    emit("params_cpu_s", params_cpu)
    emit("model_cpu_s", model_cpu)
    for side, result in runs.items():
        if result["ring"] is not None:
            emit_run({f"freq_error_{side}_pct": result["ring"]["freq_error_pct"],
                      f"vctrl_offset_{side}_mv": result["ring"]["vctrl_offset_mv"]},
                     [f"freq_error_{side}_pct", f"vctrl_offset_{side}_mv"], result["run_name"],
                     "ring against the fitted oscillator and vctrl against its lock point before hold release")
        emit(f"cpu_{side}_s", cpu[side])
        emit(f"tstop_{side}_ns", result["tstop"] * 1e9)
        emit(f"step_{side}_ps", result["measured_step"] * 1e12)
        emit_run({f"locked_{side}": result["locked"],
                  f"static_phase_error_{side}_ps": result["static_phase_error_ps"],
                  f"static_phase_error_signed_{side}_ps": result["static_phase_error_signed_ps"],
                  f"phase_error_change_{side}_ps": result["phase_error_change_ps"],
                  f"vctrl_{side}_v": result["vctrl_v"]},
                 [f"locked_{side}", f"static_phase_error_{side}_ps", f"static_phase_error_signed_{side}_ps",
                  f"phase_error_change_{side}_ps", f"vctrl_{side}_v"], result["run_name"], result["what"])

    lead = runs["leading"]
    if chosen == "whole":
        emit("cpu_s", sum(cpu.values()) + (frequency["cpu"] if frequency else 0.0))
        emit_run(lead, ["locked", "settled", "static_phase_error_ps", "power_mw", "fout_ghz", "vctrl_drift_mv"],
                 lead["run_name"], lead["what"])
    else:
        ten = ten_cycle(ctx, code, lead["vctrl_v"], whole.netlist, lambda level: params.frequency(code, level),
                        args.tmax)
        emit("cpu_s", sum(cpu.values()) + ten["cpu"] + (frequency["cpu"] if frequency else 0.0))
        print(f"note: ten-cycle run from band {code}, vctrl {lead['vctrl_v']:.4f} V (the lock point of run "
              f"{lead['run_name']}), fb {TEN_CYCLE_STEP * 1e12:.0f} ps early at the first reference edge", flush=True)
        emit("ten_cycle_cpu_s", ten["cpu"])
        emit_run({"ten_cycle_freq_error_pct": ten["ring"]["freq_error_pct"],
                  "ten_cycle_vctrl_offset_mv": ten["ring"]["vctrl_offset_mv"]},
                 ["ten_cycle_freq_error_pct", "ten_cycle_vctrl_offset_mv"], "loop_ten_cycle",
                 "ring against the fitted oscillator and vctrl against its lock point before hold release")
        emit_run({"ten_cycle_count_ok": float(ten["count_ok"]), "ten_cycle_correction_ok": float(ten["correction_ok"]),
                  "ten_cycle_fb_edges": ten["fb_count"], "ten_cycle_ring_edges": ten["ring_count"],
                  "ten_cycle_vctrl_move_mv": ten["vctrl_move_mv"],
                  "ten_cycle_first_error_ps": ten["errors"][0] * 1e12,
                  "ten_cycle_last_error_ps": ten["errors"][-1] * 1e12},
                 ["ten_cycle_count_ok", "ten_cycle_correction_ok", "ten_cycle_fb_edges", "ten_cycle_ring_edges",
                  "ten_cycle_vctrl_move_mv", "ten_cycle_first_error_ps", "ten_cycle_last_error_ps"],
                 "loop_ten_cycle", "every block as transistors, started in lock")
        locked = (all(result["locked"] for result in runs.values()) and ten["count_ok"] and ten["correction_ok"]
                  and ten["ring_problem"] is None)
        worst = max(runs.values(), key=lambda result: result["static_phase_error_ps"])
        print("note: locked from runs " + ", ".join(r["run_name"] for r in runs.values())
              + " and loop_ten_cycle, all of which must pass", flush=True)
        emit("locked", float(locked))
        emit_run(worst, ["static_phase_error_ps"], worst["run_name"], worst["what"])
        emit_run(ten, ["power_mw"], "loop_ten_cycle", "every block as transistors, started in lock at 6 GHz")

    problems = {side: result["problem"] for side, result in runs.items() if result["problem"]}
    for side, result in runs.items():
        if result["ring_problem"]:
            problems[f"{side} ring"] = result["ring_problem"]
    if chosen != "whole" and ten["ring_problem"]:
        problems["ten-cycle ring"] = ten["ring_problem"]
    if frequency is not None and emit_frequency_run(frequency):
        problems["frequency step"] = frequency["problem"]
    if params_problem:
        problems["parameters"] = params_problem
    errors = {}
    for side, result in runs.items():
        if result["model_error_pct"] is not None:
            print(f"note: model_error_{side}_pct compares the model with run {result['run_name']} "
                  f"({result['what']}) on a {result['measured_step'] * 1e12:.1f} ps step", flush=True)
            emit(f"model_error_{side}_pct", result["model_error_pct"])
            errors[side] = result["model_error_pct"]
    if "lagging" not in runs:
        print("note: model_error_pct is the worse of both steps, and the lagging step was not run", flush=True)
    elif not problems:
        emit("model_error_pct", worst_model_error(errors))

    # each figure against its row
    misses = 0
    if args.limits:
        lines, misses = limit_misses(EMITTED, results.load_rows(), ctx.corner)
        for line in lines:
            print(line, flush=True)
    if problems:
        raise spice.SimulationError("; ".join(f"{side}: {problem}" for side, problem in problems.items()))
    if misses:
        raise spice.SimulationError(f"{misses} figure{'s' if misses > 1 else ''} of the loop bench miss their limits")


if __name__ == "__main__":
    spice.main(main)

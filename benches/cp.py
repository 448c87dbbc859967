#!/usr/bin/env python3
"""Charge pump testbench: current mismatch, zero-charge offset, edge timing and reference spur."""

import csv
import importlib.util
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

CELLS = ["cp", "bias", "pfd", "lpf", "vco", "vco_regulator", "div4", "outmux"]
FREF = 250e6
PERIOD = 1 / FREF
ICP = 40e-6
PS = 1e-12
EDGE = 20 * PS

MISMATCH_SWEEP = np.round(np.linspace(0.2, 0.45, 11), 4)
OFFSET_VCTRL = (0.2, 0.325, 0.45)
DELAYS = (-20 * PS, 0.0, 20 * PS)
TIMING_VCTRL = 0.325
TIMING_PULSE = 300 * PS
SPUR_CYCLES = 3
BAND_TRIES = 4

# Detector gain, vctrl held at vmid. The slope near lock comes from +-1 ps,
# the wide one from +-20 ps. Successive cycles at one delay repeat their
# charge within 0.1 aC, so each delay gets one cycle.
VMID = 0.325
GAIN_NEAR = 1 * PS
GAIN_FAR = 20 * PS
GAIN_DELAYS = (-GAIN_FAR, -GAIN_NEAR, 0.0, GAIN_NEAR, GAIN_FAR)
TARGET_HZ = 6e9
PROBE_VCTRL = (0.2, 0.45)

# Time steps. Between edges the pump is quiet and the step may grow to 50 ps;
# around every rising clock edge a row of breakpoints 1 ps apart holds the
# step at 1 ps, because a long step into an edge ends in "timestep too small".
# Falling clock edges only precharge the flip-flops and get a shorter row.
# Without it the offset run at ff_cold stopped with "timestep too small" at
# the first falling edge.
FIRST_EDGE = 1e-9
MAX_STEP = 50 * PS
FINE_STEP = 1 * PS
FINE_WINDOW = (-20 * PS, 160 * PS)
FALL_WINDOW = (-20 * PS, 60 * PS)

# The charge and timing runs place their rows 2 ps apart. Against rows 1 ps
# apart the detector gain moved by less than 0.1 % and every edge time by
# 0.03 ps at most (tt), and the runs took half to two thirds of the steps.
ROW_STEP = 2 * PS

# The spur run carries the running ring. At ff_cold its edges stopped the run
# with "timestep too small" at 3.3 and 2 ps steps (50 and 83 a cycle), so the
# step is capped at 1.5 ps, which ran to the end there. The cap already holds
# the step short at every clock edge, so this run takes no breakpoint rows,
# which had doubled its steps.
RING_STEP = 1.5 * PS

# Both PFD flip-flops start cleared. With both clocks low nothing sets their
# keeper latches, and at ss_cold the operating point left them at mid-rail.
# They then regenerate in a few ps, inside one 50 ps step, and the run stops.
PFD_CLEARED = ".ic v(xpfd.uq)=0 v(xpfd.dq)=0\n"

SUPPORT = """
.subckt benchinv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n nfin=2
.ends

.subckt benchbuf in out vdd vss
Xa in mid vdd vss benchinv
Xb mid out vdd vss benchinv
Cmid mid vss {cwire}
.ends

* the PFD's output stage, as the driver of a pump alone
.subckt benchdrv z x xb vdd vss
Nt1 o vdd z vss nmos_lvt l=20n nfin=2
Nt2 o vss z vdd pmos_lvt l=20n nfin=2
Nx1 x o vss vss nmos_lvt l=20n nfin=4
Nx2 x o vdd vdd pmos_lvt l=20n nfin=4
Ni1 i z vss vss nmos_lvt l=20n nfin=2
Ni2 i z vdd vdd pmos_lvt l=20n nfin=2
Nb1 xb i vss vss nmos_lvt l=20n nfin=4
Nb2 xb i vdd vdd pmos_lvt l=20n nfin=4
Nk1 x xb vss vss nmos_lvt l=20n nfin=1
Nk2 x xb vdd vdd pmos_lvt l=20n nfin=1
Nk3 xb x vss vss nmos_lvt l=20n nfin=1
Nk4 xb x vdd vdd pmos_lvt l=20n nfin=1
Co o vss {cwire}
Ci i vss {cwire}
.ends

Vdd vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
.options method=trap
"""


def bias(tag="", vco_input=True):
    """The bias block, with the vco's input diode on its other sink unless the real vco sits there."""
    diode = f"Nvcoin{tag} ib_vco{tag} ib_vco{tag} vdd vdd pmos_lvt l=40n nfin=10\n" if vco_input else ""
    # Since the vmid buffer sinks, the operating point at ff_cold does not
    # converge from the default start. A nodeset at vmid's value only guides
    # Newton and leaves the solution as it is.
    return f"""
Xbias{tag} vdd 0 lo ib_cp{tag} ib_vco{tag} vmid{tag} bias
{diode}Cib_cp{tag} ib_cp{tag} 0 {{cwire}}
Cib_vco{tag} ib_vco{tag} 0 {{cwire}}
Cvmid{tag} vmid{tag} 0 {{cwire}}
.nodeset v(vmid{tag})={{0.4643*vdd}}
"""


def pwl(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def clock(rises, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return pwl(points)


def breakpoints(rises, falls=(), step=FINE_STEP):
    rows = [(edge, FINE_WINDOW) for edge in rises] + [(edge, FALL_WINDOW) for edge in falls]
    times = sorted({round(edge + offset, 15) for edge, window in rows
                    for offset in np.arange(window[0], window[1], step)})
    return "Vfine fine 0 PWL(0 0 " + pwl((t, 0.0) for t in times) + ")\nRfine fine 0 1meg"


def pfd_pump_deck(ref_rises, fb_rises, vctrl, tstop, vdd, extra="", step=FINE_STEP):
    """Bias, buffered ref and fb clocks, the PFD and the pump into a vctrl source, and the transient.

    `vctrl` is the source's value, `extra` lines go ahead of the breakpoints,
    `step` is the spacing of the breakpoint rows. Both flip-flops of the PFD
    start cleared.
    """
    return SUPPORT + bias() + f"""
Vref refsrc 0 PWL({clock(ref_rises, vdd)})
Vfb fbsrc 0 PWL({clock(fb_rises, vdd)})
Xrefbuf refsrc ref vdd 0 benchbuf
Xfbbuf fbsrc fb vdd 0 benchbuf
Vctrl vctrl 0 {vctrl}
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb lo ib_cp vctrl cp
Cref ref 0 {{cwire}}
Cfb fb 0 {{cwire}}
Cup up 0 {{cwire}}
Cupb upb 0 {{cwire}}
Cdn dn 0 {{cwire}}
Cdnb dnb 0 {{cwire}}
{PFD_CLEARED}{extra}{breakpoints(ref_rises + fb_rises, [rise + PERIOD / 2 for rise in ref_rises], step)}
.tran 1p {tstop:.6e} 0 {MAX_STEP:.3g}
"""


def charge(t, i, start, stop):
    """Integral of i over [start, stop], with the ends interpolated."""
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.interp(times, t, i)
    return float(np.trapezoid(values, times))


def first_after(times, start, what):
    later = times[times > start]
    if later.size == 0:
        raise spice.SimulationError(f"no {what} after {start * 1e9:.3f} ns")
    return float(later[0])


def mismatch(ctx):
    """UP and DOWN currents with their switches held on, vctrl swept."""
    start, stop = MISMATCH_SWEEP[0], MISMATCH_SWEEP[-1]
    step = MISMATCH_SWEEP[1] - MISMATCH_SWEEP[0]
    body = SUPPORT + bias("_u") + bias("_d") + f"""
Vsweep sweep 0 0.325
Vup vctrl_u sweep 0
Vdn vctrl_d sweep 0
Xup vdd 0 hi lo lo hi lo ib_cp_u vctrl_u cp
Xdn vdd 0 lo hi hi lo lo ib_cp_d vctrl_d cp
.dc Vsweep {start} {stop + step / 2} {step}
"""
    out = ctx.run("mismatch", body, vectors=["i(vup)", "i(vdn)"])
    vctrl = out["v-sweep"]
    if vctrl.size != MISMATCH_SWEEP.size or not np.allclose(vctrl, MISMATCH_SWEEP):
        raise spice.SimulationError("mismatch sweep did not cover 0.2 to 0.45 V")
    up, down = out["i(vup)"], -out["i(vdn)"]
    if np.any(up < 0.5 * ICP) or np.any(down < 0.5 * ICP):
        raise spice.SimulationError("a pump current is below half its nominal value")
    pct = measure.mismatch_pct(up, down)
    with open(ctx.dir / "mismatch.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl", "i_up", "i_dn", "pct"])
        for row in zip(vctrl, up, down, pct):
            writer.writerow([f"{row[0]:.4f}", f"{row[1]:.6e}", f"{row[2]:.6e}", f"{row[3]:.4f}"])
    return vctrl, up, down, pct


def charge_cycles(ctx, name, plan, vectors=()):
    """Net charge into vctrl in each cycle of `plan`, a list of (vctrl, delay of fb after ref).

    A delay of None marks a settling cycle with fb aligned, which starts every
    control voltage. Charge is counted from a quarter period before each
    reference edge to the same point of the next cycle.
    """
    ref_rises = [FIRST_EDGE + k * PERIOD for k in range(len(plan))]
    fb_rises = [rise + (delay or 0.0) for rise, (_, delay) in zip(ref_rises, plan)]
    windows = [(rise - PERIOD / 4, rise + 3 * PERIOD / 4) for rise in ref_rises]
    tstop = windows[-1][1]

    level = [(0.0, plan[0][0])]
    for (start, _), (vctrl, delay) in zip(windows, plan):
        if delay is None and vctrl != level[-1][1]:
            level += [(start, level[-1][1]), (start + 100 * PS, vctrl)]

    source = f"PWL({pwl(level)})" if len(level) > 1 else level[0][1]
    body = pfd_pump_deck(ref_rises, fb_rises, source, tstop, ctx["vdd"], step=ROW_STEP)
    out = ctx.run(name, body, tstop=tstop, vectors=["i(vctrl)", *vectors])
    charges = np.array([charge(out["time"], out["i(vctrl)"], *window) for window in windows])
    return ref_rises, charges, out


def offsets(ctx):
    """Delay of fb after ref that gives zero net charge, at each control voltage.

    The cycles at vmid are the detector gain's, and their delays and charges
    are returned with the offsets and the UP/DOWN overlap.
    """
    vdd = ctx["vdd"]
    plan = []
    for vctrl in OFFSET_VCTRL:
        plan.append((vctrl, None))
        plan += [(vctrl, delay) for delay in (GAIN_DELAYS if vctrl == VMID else DELAYS)]
    ref_rises, charges, out = charge_cycles(ctx, "offset", plan, ["v(up)", "v(dn)"])
    t = out["time"]

    # overlap of UP and DOWN in the aligned settling cycles, after the first,
    # which starts from the operating point
    overlap = []
    for index, (rise, (_, delay)) in enumerate(zip(ref_rises, plan)):
        if delay is None and index > 0:
            edges = [first_after(measure.crossings(t, out[name], vdd / 2, edge), rise, f"{name} {edge}")
                     for name in ("v(up)", "v(dn)") for edge in ("rise", "fall")]
            overlap.append(min(edges[1], edges[3]) - max(edges[0], edges[2]))

    rows, zeros = [], []
    for vctrl in OFFSET_VCTRL:
        cycles = [(delay, q) for (v, delay), q in zip(plan, charges) if v == vctrl and delay is not None]
        rows += [(vctrl, delay, q) for delay, q in cycles]
        delays, values = np.array(cycles).T
        zeros.append(measure.zero_crossing(delays, values))
        if vctrl == VMID:
            at_vmid = (delays, values)

    with open(ctx.dir / "offset.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vctrl", "delay_s", "charge_c"])
        for row in rows:
            writer.writerow([f"{row[0]:.4f}", f"{row[1]:.4e}", f"{row[2]:.6e}"])
    return np.array(zeros), float(np.mean(overlap)), at_vmid


def timing(ctx, dc_current):
    """Turn-on and turn-off of the UP and DOWN currents, each pump driven alone.

    Two copies of the pump, one with UP and one with DOWN switching, take the
    same pulse through identical copies of the PFD's output stage, so their
    input edges coincide.
    """
    vdd = ctx["vdd"]
    start = FIRST_EDGE
    stop = start + TIMING_PULSE
    tstop = stop + 400 * PS
    pulse = pwl([(0.0, vdd), (start, vdd), (start + EDGE, 0.0), (stop, 0.0), (stop + EDGE, vdd)])
    body = SUPPORT + bias("_u") + bias("_d") + f"""
Vz zsrc 0 PWL({pulse})
Xzbuf zsrc z vdd 0 benchbuf
Xdrvu z xu xbu vdd 0 benchdrv
Xdrvd z xd xbd vdd 0 benchdrv
Vup vctrl_u 0 {TIMING_VCTRL}
Vdn vctrl_d 0 {TIMING_VCTRL}
Xup vdd 0 xu xbu lo hi lo ib_cp_u vctrl_u cp
Xdn vdd 0 lo hi xd xbd lo ib_cp_d vctrl_d cp
Cz z 0 {{cwire}}
Cxu xu 0 {{cwire}}
Cxbu xbu 0 {{cwire}}
Cxd xd 0 {{cwire}}
Cxbd xbd 0 {{cwire}}
{breakpoints([start, stop], step=ROW_STEP)}
.tran 1p {tstop:.6e} 0 {MAX_STEP:.3g}
"""
    out = ctx.run("timing", body, tstop=tstop,
                  vectors=["i(vup)", "i(vdn)", "v(xu)", "v(xd)"])
    t = out["time"]
    edges = {}
    for name, current, drive in (("up", out["i(vup)"], out["v(xu)"]),
                                 ("dn", -out["i(vdn)"], out["v(xd)"])):
        on_input = first_after(measure.crossings(t, drive, vdd / 2, "rise"), start - EDGE, "input rise")
        off_input = first_after(measure.crossings(t, drive, vdd / 2, "fall"), on_input, "input fall")
        plateau = (t > off_input - 60 * PS) & (t < off_input - 10 * PS)
        full = float(np.mean(current[plateau]))
        # the pulse must reach the DC current of this corner, whatever the bias sets it to
        if not 0.9 * dc_current[name] < full < 1.1 * dc_current[name]:
            raise spice.SimulationError(f"{name} current reaches {full * 1e6:.1f} uA in a 300 ps pulse, "
                                        f"against {dc_current[name] * 1e6:.1f} uA at DC")
        on = first_after(measure.crossings(t, current, full / 2, "rise"), on_input - 20 * PS, f"{name} turn-on")
        off = first_after(measure.crossings(t, current, full / 2, "fall"), off_input - 20 * PS, f"{name} turn-off")
        settled = first_after(measure.crossings(t, current, 0.9 * full, "rise"), on_input - 20 * PS, f"{name} 90 %")
        edges[name] = (on - on_input, off - off_input, settled - on_input)
    return edges


def charge_slope(delays, charges, span):
    """Least-squares slope of charge against delay over the cycles within +-span, in A.

    The cycles must reach both ends of the span, so a short sweep cannot pass
    for a narrow one.
    """
    delays = np.asarray(delays, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if delays.ndim != 1 or delays.shape != charges.shape:
        raise ValueError("one charge is needed for every delay")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(charges))):
        raise ValueError("delays and charges must be finite")
    if not (np.isfinite(span) and span > 0):
        raise ValueError(f"span {span} must be positive")
    inside = np.abs(delays) <= span * (1 + 1e-6)
    near, q = delays[inside], charges[inside]
    if near.size < 2 or near.min() > -span * (1 - 1e-6) or near.max() < span * (1 - 1e-6):
        raise ValueError(f"the cycles do not reach both ends of +-{span / PS:g} ps")
    return float(np.polyfit(near, q, 1)[0])


def gain_figures(delays, charges, dc_current):
    """Detector gain near lock and over +-20 ps, the pump's DC current and their ratio."""
    dc = 0.5 * (dc_current["up"] + dc_current["dn"])
    if not (np.isfinite(dc) and dc > 0):
        raise ValueError(f"pump DC current {dc:.3g} A at vmid")
    gain = charge_slope(delays, charges, GAIN_NEAR)
    return {"gain_a": gain, "gain_20ps_a": charge_slope(delays, charges, GAIN_FAR),
            "dc_a": dc, "ratio": gain / dc}


def detector_gain(ctx, dc_current=None):
    """Net charge per reference cycle against the lead of ref over fb, the real PFD driving the pump.

    vctrl is held at vmid, and a positive gain puts charge into vctrl when
    ref leads. `dc_current` holds the UP and DOWN DC currents at vmid when the
    caller has them, otherwise the mismatch run gives them.
    """
    plan = [(VMID, None)] + [(VMID, delay) for delay in GAIN_DELAYS]
    _, charges, _ = charge_cycles(ctx, "gain", plan)
    if dc_current is None:
        vctrl, up, down, _ = mismatch(ctx)
        dc_current = {"up": float(np.interp(VMID, vctrl, up)), "dn": float(np.interp(VMID, vctrl, down))}
    return gain_figures(np.array(GAIN_DELAYS), charges[1:], dc_current)


def nearest_band(predicted, measure_codes, target):
    """The band whose frequency at vmid is nearest `target`, measuring only codes around it.

    `predicted` holds a rough frequency for every code, and measure_codes(codes)
    returns the measured frequency of each. The frequency must change in one
    direction with the code, so a band nearer the target than both of its
    measured neighbours, or at an end of the bank, is the nearest of all.
    """
    predicted = np.asarray(predicted, dtype=float)
    if predicted.ndim != 1 or predicted.size < 2 or not np.all(np.isfinite(predicted)):
        raise ValueError("need a finite predicted frequency for every code")
    last = predicted.size - 1
    falling = predicted[-1] < predicted[0]
    centre = int(np.argmin(np.abs(predicted - target)))
    for _ in range(BAND_TRIES):
        codes = [code for code in (centre - 1, centre, centre + 1) if 0 <= code <= last]
        measured = measure_codes(codes)
        freq = np.array([measured[code] for code in codes], dtype=float)
        if not np.all(np.isfinite(freq)):
            raise ValueError(f"codes {codes}: no finite frequency")
        steps = np.diff(freq)
        if np.any(steps >= 0 if falling else steps <= 0):
            raise ValueError(f"codes {codes}: frequency does not change in one direction with the code")
        best = codes[int(np.argmin(np.abs(freq - target)))]
        if best == centre or best in (0, last):
            return best
        centre = best
    raise ValueError(f"no nearest band after {BAND_TRIES} tries")


def probed_period(probed, code, vctrl):
    """Period of a code at a control voltage, from probed periods of codes 0 and 15 at both ends of the range.

    The period is taken as linear in the code and the frequency as linear in
    vctrl, as the vco bench's sweep takes them.
    """
    low, high = PROBE_VCTRL
    if not low <= vctrl <= high or not 0 <= code <= 15:
        raise ValueError(f"code {code} at {vctrl} V lies outside the probe")
    ends = [probed[(0, end)] + code / 15 * (probed[(15, end)] - probed[(0, end)]) for end in (low, high)]
    if not all(np.isfinite(period) and period > 0 for period in ends):
        raise ValueError(f"probed periods {ends} are not positive")
    share = (vctrl - low) / (high - low)
    return 1 / (1 / ends[0] + share * (1 / ends[1] - 1 / ends[0]))


def sweep_periods(probed, codes, vctrls):
    """The periods that size a sweep of codes and vctrls, at its lowest and highest of each."""
    return {(code, vctrl): probed_period(probed, code, vctrl)
            for code in (min(codes), max(codes)) for vctrl in (min(vctrls), max(vctrls))}


def kvco_at_target(ctx):
    """Band and vctrl giving 6 GHz at this corner, and the local gain there.

    One probe of the vco bench gives the periods of codes 0 and 15 at both
    ends of the control range, which place 6 GHz to within a band and size
    every later sweep, so the sweeps run no probe of their own. Only the
    codes around the guess are then measured.
    """
    path = Path(__file__).resolve().parent / "vco.py"
    spec = importlib.util.spec_from_file_location("vco_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)

    sink = module.ib_vco_sink(ctx)
    probed = module.probe(ctx, [0, 15], PROBE_VCTRL, sink)
    predicted = 1 / np.array([probed_period(probed, code, VMID) for code in range(16)])

    def measure_codes(codes):
        rows = module.sweep(ctx, codes, [VMID], sink=sink, periods=sweep_periods(probed, codes, [VMID]))
        return {row[0]: row[2] for row in rows}

    try:
        code = nearest_band(predicted, measure_codes, TARGET_HZ)
    except ValueError as error:
        raise spice.SimulationError(f"band search: {error}") from error

    vctrls = np.round(np.linspace(0.2, 0.45, 6), 4)
    rows = module.sweep(ctx, [code], vctrls, sink=sink, periods=sweep_periods(probed, [code], vctrls))
    freq = np.array([row[2] for row in rows])
    if np.any(np.diff(freq) <= 0):
        raise spice.SimulationError(f"band {code}: frequency does not rise with vctrl")
    if not freq[0] <= TARGET_HZ <= freq[-1]:
        raise spice.SimulationError(f"band {code} spans {freq[0] / 1e9:.3f} to {freq[-1] / 1e9:.3f} GHz, "
                                    f"not {TARGET_HZ / 1e9:g} GHz")
    vctrl = float(np.interp(TARGET_HZ, freq, vctrls))
    k = int(np.clip(np.searchsorted(vctrls, vctrl) - 1, 0, len(vctrls) - 2))
    gain = (freq[k + 1] - freq[k]) / (vctrls[k + 1] - vctrls[k])
    return code, vctrl, float(gain)


def spur(ctx, code, vctrl, delay):
    """Fundamental ripple on vctrl with the real filter and the vco in band `code`, fb set for zero charge."""
    vdd = ctx["vdd"]
    band = " ".join("hi" if (code >> bit) & 1 else "lo" for bit in (3, 2, 1, 0))
    cycles = SPUR_CYCLES + 1
    ref_rises = [FIRST_EDGE + k * PERIOD for k in range(cycles)]
    fb_rises = [rise + delay for rise in ref_rises]
    start = ref_rises[1] - PERIOD / 4
    tstop = start + SPUR_CYCLES * PERIOD
    body = SUPPORT + bias(vco_input=False) + f"""
Vref refsrc 0 PWL({clock(ref_rises, vdd)})
Vfb fbsrc 0 PWL({clock(fb_rises, vdd)})
Xrefbuf refsrc ref vdd 0 benchbuf
Xfbbuf fbsrc fb vdd 0 benchbuf
Xpfd vdd 0 ref fb up upb dn dnb pfd
Xcp vdd 0 up upb dn dnb lo ib_cp vctrl cp
Xlpf vdd 0 vctrl vmid lo lpf
Xvco vdd 0 lo vctrl ib_vco {band} ck vco
Cck ck 0 {{cwire}}
Cref ref 0 {{cwire}}
Cfb fb 0 {{cwire}}
Cup up 0 {{cwire}}
Cupb upb 0 {{cwire}}
Cdn dn 0 {{cwire}}
Cdnb dnb 0 {{cwire}}
Cvctrl vctrl 0 {{cwire}}
.ic v(vctrl)={vctrl:.5f} v(xlpf.zero)={vctrl:.5f} v(xvco.a)=0
{PFD_CLEARED}.tran 1p {tstop:.6e} 0 {RING_STEP:.3g}
"""
    out = ctx.run("spur", body, tstop=tstop, vectors=["v(vctrl)"])
    t, v = out["time"], out["v(vctrl)"]

    # Take out the straight line between the window's ends, so a slow drift
    # from any residual net charge does not count as ripple.
    v0, v1 = np.interp([start, tstop], t, v)
    flat = v - (v0 + (v1 - v0) * (t - start) / (tstop - start))
    ripple = measure.tone_amplitude(t, flat, FREF, start, SPUR_CYCLES)
    with open(ctx.dir / "ripple.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "vctrl"])
        for row in zip(t[t >= start], v[t >= start]):
            writer.writerow([f"{row[0]:.6e}", f"{row[1]:.6f}"])
    return ripple, float(v1 - v0)


def main():
    ctx = spice.Context("cp", CELLS)

    vctrl, up, down, pct = mismatch(ctx)
    spice.emit("mismatch_pct", float(np.max(np.abs(pct))))
    spice.emit("i_up_ua", float(np.mean(up)) * 1e6)
    spice.emit("i_dn_ua", float(np.mean(down)) * 1e6)

    at_vmid = {"up": float(np.interp(VMID, vctrl, up)), "dn": float(np.interp(VMID, vctrl, down))}
    edges = timing(ctx, {"up": float(np.mean(up)), "dn": float(np.mean(down))})
    spice.emit("timing_mismatch_ps", max(abs(edges["up"][0] - edges["dn"][0]),
                                         abs(edges["up"][1] - edges["dn"][1])) / PS)
    for name in ("up", "dn"):
        spice.emit(f"{name}_turn_on_ps", edges[name][0] / PS)
        spice.emit(f"{name}_turn_off_ps", edges[name][1] / PS)
        spice.emit(f"{name}_settle_90_ps", edges[name][2] / PS)

    zeros, overlap, cycles = offsets(ctx)
    spice.emit("phase_offset_ps", float(np.max(np.abs(zeros))) / PS)
    for v, zero in zip(OFFSET_VCTRL, zeros):
        spice.emit(f"phase_offset_{int(round(v * 1000))}mv_ps", zero / PS)
    spice.emit("overlap_ps", overlap / PS)

    gain = gain_figures(*cycles, at_vmid)
    spice.emit("detector_gain_ua", gain["gain_a"] * 1e6)
    spice.emit("detector_gain_20ps_ua", gain["gain_20ps_a"] * 1e6)
    spice.emit("detector_gain_ratio", gain["ratio"])
    print(f"note: pump runs done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    code, lock, kvco = kvco_at_target(ctx)
    spice.emit("band_6ghz", code)
    spice.emit("vctrl_6ghz", lock)
    spice.emit("kvco_ghz_per_v", kvco / 1e9)
    print(f"note: band map done, {spice.cpu_seconds():.0f} s of CPU", flush=True)

    delay = float(np.interp(lock, OFFSET_VCTRL, zeros))
    ripple, drift = spur(ctx, code, lock, delay)
    spice.emit("ripple_uv", ripple * 1e6)
    spice.emit("drift_uv", drift * 1e6)
    spice.emit("ref_spur_dbc", measure.spur_dbc(ripple, FREF, kvco))


if __name__ == "__main__":
    spice.main(main)

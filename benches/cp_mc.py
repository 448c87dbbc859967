#!/usr/bin/env python3
"""Charge pump mismatch testbench: UP/DOWN current spread under random threshold offsets, and the static phase error it gives."""

import csv
import importlib.util
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

CELLS = ["cp", "bias", "pfd", "lpf"]
SEEDS = range(1, 21)
SWEEP = np.round(np.linspace(0.2, 0.45, 11), 4)
ICP = 40e-6
PS = 1e-12

# pulse run, fb aligned and then 20 ps either side of ref
# The charge is taken as linear over each 20 ps step. It bends the other
# way, so a small mismatch reads about 10 % long, which errs high.
PULSE_VCTRL = 0.325
PULSE_DELAY = 20 * PS
PULSE_GRID = 0.25 * PS

# Above the ring's gain in any band, so the spur estimate errs high.
KVCO = 35e9


def load_cp_bench():
    path = Path(__file__).resolve().parent / "cp.py"
    spec = importlib.util.spec_from_file_location("cp_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


cp = load_cp_bench()


def run_seed(ctx, netlist, seed, name=None):
    """UP and DOWN currents of one pump drawn with this seed, vctrl swept.

    One pump serves both currents, so each sees its own devices' offsets: the
    outer sweep of vmode turns UP on (vmode high) and then DOWN on (vmode low).
    """
    vdd = ctx["vdd"]
    start, stop = SWEEP[0], SWEEP[-1]
    step = SWEEP[1] - SWEEP[0]
    body = f"""
.option seed={seed}
Vdd vdd 0 {{vdd}}
Vlo lo 0 0
Vmode mode 0 {vdd}
Emodeb modeb 0 vdd mode 1
Vsweep vctrl 0 0.325
Xbias vdd 0 lo ib_cp ib_vco vmid bias
Nvcoin ib_vco ib_vco vdd vdd pmos_lvt l=40n nfin=10
Xcp vdd 0 mode modeb modeb mode lo ib_cp vctrl cp
Cib_cp ib_cp 0 {{cwire}}
Cib_vco ib_vco 0 {{cwire}}
Cvmid vmid 0 {{cwire}}
.dc Vsweep {start} {stop + step / 2} {step} Vmode 0 {vdd} {vdd}
"""
    out = ctx.run(name or f"seed{seed}", body, vectors=["i(vsweep)"], netlist=netlist)
    current = out["i(vsweep)"]
    points = SWEEP.size
    if current.size != 2 * points or not np.allclose(out["v-sweep"][:points], SWEEP):
        raise spice.SimulationError(f"seed {seed}: sweep did not cover 0.2 to 0.45 V in both modes")
    down, up = -current[:points], current[points:]
    # The bias block draws its own offsets, so the pump current itself may
    # move a long way and still count. Only a pump that has stopped is an error.
    if np.any(up < 0.01 * ICP) or np.any(down < 0.01 * ICP):
        raise spice.SimulationError(f"seed {seed}: a pump current is below 1 % of nominal")
    return up, down


def gate_overlap(t, up, down, level, start):
    """Time both UP and DOWN are high in their first pulses after `start`."""
    edges = []
    for wave in (up, down):
        rises = measure.crossings(t, wave, level, "rise")
        rises = rises[rises > start]
        if rises.size == 0:
            raise ValueError(f"no pulse after {start * 1e9:.3f} ns")
        falls = measure.crossings(t, wave, level, "fall")
        falls = falls[falls > rises[0]]
        if falls.size == 0:
            raise ValueError(f"a pulse that starts at {rises[0] * 1e9:.3f} ns never ends")
        edges.append((rises[0], falls[0]))
    return float(min(edges[0][1], edges[1][1]) - max(edges[0][0], edges[1][0]))


def _delays(delays):
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise ValueError("need at least two finite delays")
    if np.any(np.diff(delays) <= 0):
        raise ValueError("delays must rise strictly")
    return delays


def at_delay(delays, rows, delay):
    """Rows measured at `delays`, linear in the delay between them and beyond the ends."""
    delays = _delays(delays)
    rows = np.asarray(rows, dtype=float)
    if rows.shape[0] != delays.size or not np.all(np.isfinite(rows)):
        raise ValueError("one finite row is needed at every delay")
    k = int(np.clip(np.searchsorted(delays, delay) - 1, 0, delays.size - 2))
    weight = (delay - delays[k]) / (delays[k + 1] - delays[k])
    return rows[k] + weight * (rows[k + 1] - rows[k])


def balance_delay(delays, up_charge, down_charge, up_scale, down_scale):
    """Delay of fb after ref at which the scaled UP and DOWN charges cancel.

    The charges of one cycle are measured at each delay with the nominal pump,
    and a seed scales them by its own UP and DOWN currents over the nominal
    ones. A stronger DOWN current gives a positive delay (fb late).
    """
    delays = _delays(delays)
    up_charge = np.asarray(up_charge, dtype=float)
    down_charge = np.asarray(down_charge, dtype=float)
    if up_charge.shape != delays.shape or down_charge.shape != delays.shape:
        raise ValueError("one UP and one DOWN charge are needed at every delay")
    for scale in (up_scale, down_scale):
        if not (np.isfinite(scale) and scale > 0):
            raise ValueError(f"current scale {scale} must be positive")
    net = up_scale * up_charge - down_scale * down_charge
    if not np.all(np.isfinite(net)):
        raise ValueError("charges must be finite")
    if np.any(np.diff(net) <= 0):
        raise ValueError("net charge does not rise with the delay of fb")
    k = int(np.clip(np.searchsorted(net, 0.0) - 1, 0, delays.size - 2))
    return float(delays[k] - net[k] * (delays[k + 1] - delays[k]) / (net[k + 1] - net[k]))


def worst_index(values):
    """Index of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return int(np.argmax(np.abs(values)))


def spread_bound(values):
    """Far end of mean plus or minus three sigma over signed values, |mean| + 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    return float(abs(values.mean()) + 3 * values.std(ddof=1))


def pulses(ctx):
    """UP and DOWN charge of one cycle against the delay of fb, the real PFD driving the pump.

    The first cycle starts from the operating point and only settles the
    pump. The UP and DOWN charges are the channel currents of the two output
    cascodes, and the rest of the current into vctrl is kept apart, since a
    seed's offsets scale only the former.
    """
    vdd = ctx["vdd"]
    delays = (0.0, 0.0, PULSE_DELAY, -PULSE_DELAY)
    ref_rises = [cp.FIRST_EDGE + k * cp.PERIOD for k in range(len(delays))]
    fb_rises = [rise + delay for rise, delay in zip(ref_rises, delays)]
    tstop = ref_rises[-1] + 0.75 * cp.PERIOD
    extra = ".save all @n.xcp.npco[ids] @n.xcp.nnco[ids]\n"
    body = cp.pfd_pump_deck(ref_rises, fb_rises, PULSE_VCTRL, tstop, vdd, extra)
    out = ctx.run("pulses", body, tstop=tstop,
                  vectors=["i(vctrl)", "@n.xcp.npco[ids]", "@n.xcp.nnco[ids]", "v(up)", "v(dn)"])
    t = out["time"]
    up = -out["@n.xcp.npco[ids]"]
    down = out["@n.xcp.nnco[ids]"]
    rest = out["i(vctrl)"] - up + down
    overlap = gate_overlap(t, out["v(up)"], out["v(dn)"], vdd / 2, ref_rises[1] - cp.PERIOD / 4)
    if overlap <= 0:
        raise spice.SimulationError(f"UP and DOWN do not overlap with fb aligned ({overlap / PS:.1f} ps)")

    # cycles in rising delay, the settling cycle left out
    tau = np.arange(-cp.PERIOD / 4, 0.75 * cp.PERIOD + PULSE_GRID / 2, PULSE_GRID)
    order = [3, 1, 2]
    waves = {name: np.array([np.interp(ref_rises[k] + tau, t, current) for k in order])
             for name, current in (("up", up), ("down", down), ("rest", rest))}
    return {
        "delays": np.array([delays[k] for k in order]),
        "tau": tau,
        "waves": waves,
        "up_charge": np.trapezoid(waves["up"], tau, axis=1),
        "down_charge": np.trapezoid(waves["down"], tau, axis=1),
        "overlap": overlap,
    }


def filter_impedance(ctx):
    """Magnitude of the impedance at vctrl at the reference frequency: filter, idle pump and wire."""
    body = cp.SUPPORT + cp.bias() + f"""
Xcp vdd 0 lo hi lo hi lo ib_cp vctrl cp
Xlpf vdd 0 vctrl vmid lo lpf
Cvctrl vctrl 0 {{cwire}}
* Holds vctrl near the pulse run's level against leakage. At the reference
* it is 1800 times the filter's impedance.
Rhold hold vctrl 1meg
Vhold hold 0 {PULSE_VCTRL}
Iac 0 vctrl DC 0 AC 1
.ac lin 3 {0.9 * cp.FREF:.6g} {1.1 * cp.FREF:.6g}
"""
    out = ctx.run("filter", body, vectors=["vm(vctrl)"])
    frequency, magnitude = out["frequency"], out["vm(vctrl)"]
    if frequency.size != 3 or not np.isclose(frequency[1], cp.FREF):
        raise spice.SimulationError("the filter run did not reach the reference frequency")
    return float(magnitude[1])


def spur_estimate(pulse, up_scale, down_scale, delay, impedance):
    """Ripple on vctrl and reference spur of a pump with these current scales, locked at `delay`.

    The cycle's current is the measured one at that delay, its UP and DOWN
    parts scaled, and its fundamental drives the filter's impedance.
    """
    waves = pulse["waves"]
    current = (up_scale * at_delay(pulse["delays"], waves["up"], delay)
               - down_scale * at_delay(pulse["delays"], waves["down"], delay)
               + at_delay(pulse["delays"], waves["rest"], delay))
    tau = pulse["tau"]
    fundamental = measure.tone_amplitude(tau, current, cp.FREF, tau[0], 1)
    ripple = fundamental * impedance
    return ripple, measure.spur_dbc(ripple, cp.FREF, KVCO)


def main():
    ctx = spice.Context("cp_mc", CELLS)
    netlist = ctx.mismatch_netlist()

    # ngspice keeps the first seed option it reads, so the header's own seed
    # would override the one each deck sets; run from a copy without it
    header = ctx.dir / "header_mc.spice"
    header.write_text(re.sub(r"^\s*\.options?\s+seed\s*=.*$", "", ctx.header.read_text(),
                             flags=re.M | re.I))
    ctx.header = header

    pulse = pulses(ctx)
    spice.emit("overlap_ps", pulse["overlap"] / PS)
    nominal_up, nominal_down = run_seed(ctx, ctx.netlist, 0, "nominal")

    rows, worst, middle, level, errors, points = [], [], [], [], [], []
    for seed in SEEDS:
        up, down = run_seed(ctx, netlist, seed)
        pct = measure.mismatch_pct(up, down)
        spe = np.array([balance_delay(pulse["delays"], pulse["up_charge"], pulse["down_charge"], *scale)
                        for scale in zip(up / nominal_up, down / nominal_down)])
        worst.append(measure.worst(pct))
        pick = worst_index(spe)
        errors.append(float(spe[pick]))
        points.append((up[pick] / nominal_up[pick], down[pick] / nominal_down[pick]))
        middle.append(float(np.interp(0.325, SWEEP, pct)))
        level.append(float(np.mean(up + down) / 2))
        rows += [(seed, *row) for row in zip(SWEEP, up, down, pct, spe)]

    # a seed that does not change the draw would give equal sweeps
    if len({round(value, 9) for value in worst}) < len(worst):
        raise spice.SimulationError("two seeds gave the same mismatch; the seed does not reach agauss")

    with open(ctx.dir / "mismatch_mc.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["seed", "vctrl", "i_up", "i_dn", "pct", "spe_ps"])
        for seed, v, u, d, p, e in rows:
            writer.writerow([seed, f"{v:.4f}", f"{u:.6e}", f"{d:.6e}", f"{p:.4f}", f"{e / PS:.4f}"])

    # Each seed counts with its sign, at the vctrl where its magnitude is
    # largest. The figures are the far end of mean plus or minus three sigma.
    spice.emit("mismatch_3sigma_pct", spread_bound(worst))
    spice.emit("spe_3sigma_ps", spread_bound(errors) / PS)
    spice.emit("spe_mean_ps", float(np.mean(errors)) / PS)
    spice.emit("spe_sigma_ps", float(np.std(errors, ddof=1)) / PS)
    spice.emit("spe_nominal_ps", balance_delay(pulse["delays"], pulse["up_charge"],
                                               pulse["down_charge"], 1.0, 1.0) / PS)
    spice.emit("mismatch_mid_mean_pct", float(np.mean(middle)))
    spice.emit("mismatch_mid_sigma_pct", float(np.std(middle, ddof=1)))
    spice.emit("mismatch_worst_seed_pct", float(np.max(np.abs(worst))))
    spice.emit("current_low_seeds", sum(value < 0.5 * ICP for value in level))

    index = worst_index(errors)
    if abs(errors[index]) > PULSE_DELAY:
        print(f"note: seed {SEEDS[index]} balances at {errors[index] / PS:.1f} ps, "
              f"beyond the pulse run's {PULSE_DELAY / PS:.0f} ps, so its charge is extrapolated", flush=True)
    ripple, spur = spur_estimate(pulse, *points[index], errors[index], filter_impedance(ctx))
    spice.emit("spe_worst_seed", SEEDS[index], "{:d}")
    spice.emit("ripple_worst_uv", ripple * 1e6)
    spice.emit("ref_spur_worst_dbc", spur)


if __name__ == "__main__":
    spice.main(main)

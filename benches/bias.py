#!/usr/bin/env python3
"""Bias generator testbench: sink currents, vmid, its settling and restart after power-down."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

VMID_RATIO = 0.4643
PIN_NOMINAL = 0.35
PIN_SWEEP = (0.25, 0.5, 0.01)
SETTLE_BAND = 5e-3
STARTUP_WINDOW = 100e-9

# pd timing of the transient: high, low for the settling, high again, low
PD_FALL_1 = 10e-9
PD_RISE_2 = 810e-9
PD_FALL_2 = 860e-9
TSTOP = 1010e-9
EDGE = 20e-12

# pd through two kit inverters on their own supply, so the block's power is
# measured alone
DRIVER = """
Vdrv vdrv 0 {vdd}
Npdi1 pdn pdsrc 0 0 nmos_lvt l=20n nfin=1
Npdi2 pdn pdsrc vdrv vdrv pmos_lvt l=20n nfin=1
Npdi3 pd pdn 0 0 nmos_lvt l=20n nfin=2
Npdi4 pd pdn vdrv vdrv pmos_lvt l=20n nfin=2
Cpdn pdn 0 {cwire}
Cpd pd 0 {cwire}
"""


def pin_sweep(ctx, pin, other):
    """Sink current of one pin swept from vdd - 0.25 to vdd - 0.5 V, the other pin held."""
    start, stop, step = PIN_SWEEP
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 0
{DRIVER}
Vsweep vdd {pin} {PIN_NOMINAL}
Vhold vdd {other} {PIN_NOMINAL}
Cpin {pin} 0 {{cwire}}
Cother {other} 0 {{cwire}}
Cvmid vmid 0 {{cwire}}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.dc Vsweep {start} {stop + step / 2} {step}
"""
    out = ctx.run(f"sweep_{pin}", body, vectors=["i(vsweep)", "i(vdd)"])
    offset = out["v-sweep"]
    current = out["i(vsweep)"]
    if offset.size < 10 or not np.isclose(offset[0], start) or not np.isclose(offset[-1], stop):
        raise spice.SimulationError(f"sweep of {pin} did not cover {start} to {stop} V")
    nominal = int(np.argmin(np.abs(offset - PIN_NOMINAL)))
    reference = current[nominal]
    if reference <= 0:
        raise spice.SimulationError(f"{pin} sinks no current ({reference} A)")
    change = 100.0 * (current.max() - current.min()) / reference
    supply = -out["i(vdd)"][nominal]
    return reference, change, supply


# vmid loads: the lumped 7.3 pF through 10 kOhm, and the filter itself behind a
# 1 kOhm preset gate, whose vctrl node the band search sees
LUMPED = """
Rload vmid vload {10k*rscale}
Cload vload 0 {7.3p*cscale}
.ic v(vload)=0
"""
FILTER = """
Rgate vmid vload 1k
C2 vload 0 {0.56p*cscale}
R1 vload vfilter {8.5k*rscale}
C1 vfilter 0 {6.75p*cscale}
.ic v(vload)=0 v(vfilter)=0
"""


def startup(ctx, name, load):
    """pd released twice with vmid loaded by `load` and the sinks by PMOS diodes."""
    pwl = (f"0 {{vdd}} {PD_FALL_1} {{vdd}} {PD_FALL_1 + EDGE} 0 {PD_RISE_2} 0 "
           f"{PD_RISE_2 + EDGE} {{vdd}} {PD_FALL_2} {{vdd}} {PD_FALL_2 + EDGE} 0")
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 PWL({pwl})
{DRIVER}
Npcp dcp dcp vdd vdd pmos_lvt l=20n nfin=2
Vicp dcp ib_cp 0
Npvco dvco dvco vdd vdd pmos_lvt l=20n nfin=3
Vivco dvco ib_vco 0
Cdcp dcp 0 {{cwire}}
Cdvco dvco 0 {{cwire}}
Cicp ib_cp 0 {{cwire}}
Civco ib_vco 0 {{cwire}}
Cvmid vmid 0 {{cwire}}
{load}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.options method=trap
.tran 10p {TSTOP} 0 50p
"""
    return ctx.run(name, body, tstop=TSTOP, vectors=["v(pd)", "v(vmid)", "v(vload)", "i(vicp)"])


def settle_time(time, value, start, end):
    """Time after `start` at which `value` enters the band around its final value for good."""
    window = (time >= start) & (time <= end)
    t, v = time[window], value[window]
    tail = t >= end - 20e-9
    final = float(np.mean(v[tail]))
    if np.ptp(v[tail]) > 0.2 * SETTLE_BAND:
        raise spice.SimulationError(f"the load still moves at {end * 1e9:.0f} ns, no final value")
    outside = np.nonzero(np.abs(v - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if t[last] > end - 50e-9:
        raise spice.SimulationError("the load did not settle within the window")
    return float(t[last + 1] - start), final


def restart(time, current, reference, high_from, fall, end):
    """Delay from pd falling until the sink stays above half its DC current, and whether pd turned it off.

    The delay is infinite when the current is below half at the end of the window.
    """
    threshold = 0.5 * reference
    during_pd = current[(time >= high_from) & (time <= fall)]
    if during_pd.size == 0:
        raise spice.SimulationError("no samples while pd is high")
    was_off = float(np.max(during_pd)) < 0.1 * reference
    window = (time >= fall) & (time <= end)
    t, i = time[window], current[window]
    if i[-1] < threshold:
        return np.inf, was_off
    edges = measure.crossings(t, i, threshold, "both")
    delay = float(edges[-1] - fall) if edges.size else 0.0
    return delay, was_off


def main():
    ctx = spice.Context("bias", ["bias"])
    vdd = ctx["vdd"]

    icp, icp_change, supply = pin_sweep(ctx, "ib_cp", "ib_vco")
    ivco, ivco_change, _ = pin_sweep(ctx, "ib_vco", "ib_cp")
    spice.emit("icp_ref_ua", icp * 1e6)
    spice.emit("icp_ref_change_pct", icp_change)
    spice.emit("ivco_ref_ua", ivco * 1e6)
    spice.emit("ivco_ref_change_pct", ivco_change)

    wave = startup(ctx, "startup", LUMPED)
    time = wave["time"]
    half = 0.5 * vdd
    falls = measure.crossings(time, wave["v(pd)"], half, "fall")
    rises = measure.crossings(time, wave["v(pd)"], half, "rise")
    if falls.size != 2 or rises.size != 1:
        raise spice.SimulationError(f"pd made {falls.size} falls and {rises.size} rises, not 2 and 1")

    settle, vmid = settle_time(time, wave["v(vload)"], falls[0], rises[0])
    spice.emit("vmid_v", vmid, "{:.5g}")
    spice.emit("vmid_error_mv", 1e3 * (vmid - VMID_RATIO * vdd))
    spice.emit("vmid_settle_ns", settle * 1e9)

    filtered = startup(ctx, "startup_filter", FILTER)
    edges = measure.crossings(filtered["time"], filtered["v(pd)"], half, "both")
    if edges.size != 3:
        raise spice.SimulationError(f"pd made {edges.size} edges in startup_filter, not 3")
    settle_vctrl, _ = settle_time(filtered["time"], filtered["v(vload)"], edges[0], edges[1])
    spice.emit("vctrl_settle_ns", settle_vctrl * 1e9)

    # the first pd pulse is the initial operating point, the second a real power-down
    first, off_first = restart(time, wave["i(vicp)"], icp, 0.0, falls[0], rises[0])
    second, off_second = restart(time, wave["i(vicp)"], icp, rises[0] + 10e-9, falls[1], TSTOP)
    started = off_first and off_second and max(first, second) <= STARTUP_WINDOW
    if np.isfinite(max(first, second)):
        spice.emit("startup_ns", max(first, second) * 1e9)
    spice.emit("startup_ok", 1 if started else 0, "{:d}")

    spice.emit("power_uw", vdd * supply * 1e6)


if __name__ == "__main__":
    spice.main(main)

#!/usr/bin/env python3
"""Bias generator testbench: sink currents, vmid, the filter's preset settling and restart after power-down."""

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

# pd timing of the transient: high, low for the settling, high again, low.
# Every settling window is 400 ns, twice the 200 ns limit on the filter's
# settling, so a node that settles within the limit still does so 50 ns
# before its window ends, as settle_time requires.
PD_FALL_1 = 10e-9
PD_RISE_2 = 410e-9
PD_FALL_2 = 460e-9
TSTOP = 610e-9
EDGE = 20e-12

# relock: bias running with preset open, then preset closes on a filter
# left at either end of the control range
PULL_FROM = (0.45, 0.2)
PRESET_RISE = 150e-9
PULL_STOP = 550e-9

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

# preset through the same kind of driver, and the filter with its wire loads
# and the ring's V-to-I gate on vctrl
FILTER = """
Npri1 prn prsrc 0 0 nmos_lvt l=20n nfin=1
Npri2 prn prsrc vdrv vdrv pmos_lvt l=20n nfin=1
Npri3 preset prn 0 0 nmos_lvt l=20n nfin=2
Npri4 preset prn vdrv vdrv pmos_lvt l=20n nfin=2
Cprn prn 0 {cwire}
Cpreset preset 0 {cwire}
Xlpf vdd 0 vctrl vmid preset lpf
Nvcoload 0 vctrl 0 0 nmos_lvt l=40n nfin=4
Cvctrl vctrl 0 {cwire}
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


# the sinks into PMOS diodes, as the pump and the ring take them
SINKS = """
Npcp dcp dcp vdd vdd pmos_lvt l=20n nfin=2
Vicp dcp ib_cp 0
Npvco dvco dvco vdd vdd pmos_lvt l=20n nfin=3
Vivco dvco ib_vco 0
Cdcp dcp 0 {cwire}
Cdvco dvco 0 {cwire}
Cicp ib_cp 0 {cwire}
Civco ib_vco 0 {cwire}
Cvmid vmid 0 {cwire}
"""


def startup(ctx):
    """pd released twice with preset closed on a discharged filter, as at power-up."""
    pwl = (f"0 {{vdd}} {PD_FALL_1} {{vdd}} {PD_FALL_1 + EDGE} 0 {PD_RISE_2} 0 "
           f"{PD_RISE_2 + EDGE} {{vdd}} {PD_FALL_2} {{vdd}} {PD_FALL_2 + EDGE} 0")
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 PWL({pwl})
Vprsrc prsrc 0 {{vdd}}
{DRIVER}
{FILTER}
{SINKS}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.ic v(vctrl)=0 v(xlpf.zero)=0
.options method=trap
.tran 10p {TSTOP} 0 50p
"""
    return ctx.run("startup", body, tstop=TSTOP,
                   vectors=["v(pd)", "v(vmid)", "v(vctrl)", "v(xlpf.zero)", "i(vicp)"])


def pull(ctx, level):
    """Filter at `level` on both nodes, preset closing on it after the bias has settled."""
    name = f"pull_{int(round(level * 1000))}mv"
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 PWL(0 {{vdd}} {PD_FALL_1} {{vdd}} {PD_FALL_1 + EDGE} 0)
Vprsrc prsrc 0 PWL(0 0 {PRESET_RISE} 0 {PRESET_RISE + EDGE} {{vdd}})
{DRIVER}
{FILTER}
{SINKS}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.ic v(vctrl)={level} v(xlpf.zero)={level}
.options method=trap
.tran 10p {PULL_STOP} 0 50p
"""
    return ctx.run(name, body, tstop=PULL_STOP,
                   vectors=["v(pd)", "v(preset)", "v(vmid)", "v(vctrl)", "v(xlpf.zero)"])


def settle_time(time, value, start, end, final=None):
    """Time after `start` at which `value` enters the band around `final` for good.

    `final` defaults to the mean of the last 20 ns, which must itself be flat.
    """
    window = (time >= start) & (time <= end)
    t, v = time[window], value[window]
    if t.size < 2:
        raise spice.SimulationError(f"no samples from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    tail = t >= end - 20e-9
    if np.ptp(v[tail]) > 0.2 * SETTLE_BAND:
        raise spice.SimulationError(f"the node still moves at {end * 1e9:.0f} ns, no final value")
    if final is None:
        final = float(np.mean(v[tail]))
    outside = np.nonzero(np.abs(v - final) > SETTLE_BAND)[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if t[last] > end - 50e-9:
        raise spice.SimulationError("the node did not settle within the window")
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
    ctx = spice.Context("bias", ["bias", "lpf"])
    vdd = ctx["vdd"]

    icp, icp_change, supply = pin_sweep(ctx, "ib_cp", "ib_vco")
    ivco, ivco_change, _ = pin_sweep(ctx, "ib_vco", "ib_cp")
    spice.emit("icp_ref_ua", icp * 1e6)
    spice.emit("icp_ref_change_pct", icp_change)
    spice.emit("ivco_ref_ua", ivco * 1e6)
    spice.emit("ivco_ref_change_pct", ivco_change)

    wave = startup(ctx)
    time = wave["time"]
    half = 0.5 * vdd
    falls = measure.crossings(time, wave["v(pd)"], half, "fall")
    rises = measure.crossings(time, wave["v(pd)"], half, "rise")
    if falls.size != 2 or rises.size != 1:
        raise spice.SimulationError(f"pd made {falls.size} falls and {rises.size} rises, not 2 and 1")

    # the window ends just before pd rises, because vmid falls as soon as it does
    powered = rises[0] - 0.5e-9
    settle, vmid = settle_time(time, wave["v(vmid)"], falls[0], powered)
    spice.emit("vmid_v", vmid, "{:.5g}")
    spice.emit("vmid_error_mv", 1e3 * (vmid - VMID_RATIO * vdd))
    spice.emit("vmid_settle_ns", settle * 1e9)
    cold = [settle_time(time, wave[node], falls[0], powered, vmid)[0] for node in ("v(vctrl)", "v(xlpf.zero)")]
    spice.emit("cold_settle_ns", max(cold) * 1e9)

    worst = 0.0
    for level in PULL_FROM:
        pulled = pull(ctx, level)
        ptime = pulled["time"]
        closes = measure.crossings(ptime, pulled["v(preset)"], half, "rise")
        if closes.size != 1:
            raise spice.SimulationError(f"preset made {closes.size} rising edges from {level} V, not 1")
        before = (ptime > closes[0] - 21e-9) & (ptime < closes[0] - 1e-9)
        if np.ptp(pulled["v(vmid)"][before]) > 0.2 * SETTLE_BAND:
            raise spice.SimulationError(f"vmid still moves when preset closes from {level} V")
        _, target = settle_time(ptime, pulled["v(vmid)"], closes[0], PULL_STOP)
        for node, label in (("v(vctrl)", "vctrl"), ("v(xlpf.zero)", "zero")):
            settled, _ = settle_time(ptime, pulled[node], closes[0], PULL_STOP, target)
            spice.emit(f"settle_{label}_{int(round(level * 1000))}mv_ns", settled * 1e9)
            worst = max(worst, settled)
    spice.emit("filter_settle_ns", worst * 1e9)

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

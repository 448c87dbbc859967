#!/usr/bin/env python3
"""Divider testbench, the highest input frequency that every N counts exactly against the ring's."""

import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, spice

CELLS = ["div4", "div456", "vco", "vco_regulator", "bias"]

# nsel1, nsel0 for each overall ratio
SELECT = {16: ("0", "0"), 20: ("0", "vdd"), 24: ("vdd", "0")}

STEPS_PER_CYCLE = 50
MAX_STEP = 2e-12
RETRIES = 2
RAMP = 100e-12
CLOCK_DELAY = 200e-12
START_CYCLES = 16
TAIL_CYCLES = 2
COUNTED_OUTPUTS = 3

# Frequency search, as ratios to the ring's highest frequency. The climb
# must end in a miscount within its steps (35.5 times the ring at most),
# and the bisection splits the last step to 2.8 %.
SEARCH_LOW = 0.5
RISE = 1.25
RISE_STEPS = 16
BISECT_STEPS = 3

RING_SETTLE = 0.6e-9
RING_CYCLES = 24
POWER_INPUT = 6.0e9
POWER_N = 24
POWER_START = 8
POWER_OUTPUTS = 1

# Below the ring's slowest band at every corner; the TSPC stages must hold
# their floating nodes through its half period.
LOW_INPUT = 1.0e9
LOW_N = 24
LOW_START = 2
LOW_COUNTED = 3


def chain(supply):
    """The chain on its own supply, with its loads and the wire on its interface nets."""
    return "\n".join([
        f"Xdiv4 {supply} 0 ck ck4 div4",
        f"Xdiv456 {supply} 0 ck4 nsel1 nsel0 fb div456",
        "Cck ck 0 {cwire}",
        "Cck4 ck4 0 {cwire}",
        "Cfb fb 0 {cwire}",
        "Cnsel1 nsel1 0 {cwire}",
        "Cnsel0 nsel0 0 {cwire}",

        # mux input on ck, PFD flip-flop input and the logic's clock pin on fb
        "Nmuxn muxin ck 0 0 nmos_lvt l=20n nfin=2",
        "Nmuxp muxin ck vdd vdd pmos_lvt l=20n nfin=2",
        "Cpfd fb 0 1f",
        "Nfbn fbin fb 0 0 nmos_lvt l=20n nfin=1",
        "Nfbp fbin fb vdd vdd pmos_lvt l=20n nfin=1",
    ])


def selection(n):
    high, low = SELECT[n]
    return f"Rnsel1 nsel1 {high} 1k\nRnsel0 nsel0 {low} 1k"


def supplies():
    # The chain has no reset and its flip-flops make the operating point
    # metastable, so every deck starts it from a supply ramp.
    return "\n".join([
        f"Vdd vdd 0 PWL(0 0 {RAMP:.3g} {{vdd}})",
        f"Vdiv vdiv 0 PWL(0 0 {RAMP:.3g} {{vdd}})",
    ])


def driven(freq, n, cycles, step, state=None):
    """Deck of the chain clocked at freq through two inverters like the ring's output buffer.

    With a state, the supplies are steady and the run starts from that
    state without an operating point, because the bench's operating point
    fails to converge at the cold corners.
    """
    period = 1.0 / freq
    tstop = float(f"{CLOCK_DELAY + cycles * period:.6g}")
    body = "\n".join([
        supplies() if state is None else "Vdd vdd 0 {vdd}\nVdiv vdiv 0 {vdd}",
        # a sine from its minimum, so the source adds no breakpoints
        f"Vin in 0 SIN({{vdd/2}} {{vdd/2}} {freq:.6g} {CLOCK_DELAY:.4g} 0 -90)",
        "Nd1n ckb in 0 0 nmos_lvt l=20n nfin=4",
        "Nd1p ckb in vdd vdd pmos_lvt l=20n nfin=4",
        "Nd2n ck ckb 0 0 nmos_lvt l=20n nfin=4",
        "Nd2p ck ckb vdd vdd pmos_lvt l=20n nfin=4",
        "Cckb ckb 0 {cwire}",
        chain("vdiv"),
        selection(n),
        ".options method=trap minbreak=1e-14",
        f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}" + ("" if state is None else " uic"),
    ])
    if state is not None:
        body += "\n" + forced_state(*state)
    return body, tstop


def run_driven(ctx, name, freq, n, cycles, vectors, state=None, measures=""):
    """Run a driven deck, again at half the step each time ngspice gives up.

    With steps of a few ps ngspice gives up on the bench's driver now and
    then (timestep too small at node ckb, seen at ff_cold, ss_cold and
    ff_hot_low), so the step starts at 2 ps at most and is halved up to twice.
    """
    step = min(1.0 / (freq * STEPS_PER_CYCLE), MAX_STEP)
    for attempt in range(RETRIES + 1):
        body, tstop = driven(freq, n, cycles, step, state)
        try:
            return ctx.run(name, body + measures, tstop=tstop, vectors=vectors)
        except spice.SimulationError as error:
            if attempt == RETRIES or "Timestep too small" not in ctx.dir.joinpath(f"{name}.log").read_text():
                raise
            print(f"note: {name} repeated at half the step, the solver stopped on the first (see its log)", flush=True)
            step /= 2


def counts_exactly(ctx, freq, n, log):
    cycles = START_CYCLES + COUNTED_OUTPUTS * n + TAIL_CYCLES
    name = f"count_n{n}_{freq / 1e9:.3f}ghz"
    out = run_driven(ctx, name, freq, n, cycles, ["v(fb)", "v(ck)"])
    t, vdd = out["time"], ctx["vdd"]
    start = CLOCK_DELAY + START_CYCLES / freq
    ok, count = measure.count_check(t, out["v(fb)"], vdd, freq, n, start, COUNTED_OUTPUTS)
    if not ok:
        # A miscount only counts against the chain if the driver still gave
        # it every edge at full swing.
        edges, _ = measure.full_swing_edges(t, out["v(ck)"], vdd)
        due = COUNTED_OUTPUTS * n
        delivered = np.count_nonzero((edges >= start) & (edges < start + due / freq))
        if delivered != due:
            raise spice.SimulationError(
                f"the bench driver gave {delivered} of {due} full-swing edges at {freq / 1e9:.3f} GHz, "
                "so a miscount there says nothing about the chain")
    log.append((n, freq, count, COUNTED_OUTPUTS, int(ok)))
    print(f"note: N = {n} at {freq / 1e9:.3f} GHz, {count} of {COUNTED_OUTPUTS} edges, "
          f"{'pass' if ok else 'fail'}", flush=True)
    return ok


def search(ctx, ring):
    """Highest tested frequency that every N counts exactly, and the lowest one above it that fails.

    N = 16, the shortest run, climbs from the ring's frequency until it
    miscounts and then bisects the last step in log frequency. N = 20 and 24
    are checked at the result. Should one of them fail there, all three
    bisect again between the bottom of the search and that point.
    """
    log = []

    def passes(freq, ratios):
        return all(counts_exactly(ctx, freq, n, log) for n in ratios)

    def bisect(low, high, ratios, steps):
        for _ in range(steps):
            middle = np.sqrt(low * high)
            if passes(middle, ratios):
                low = middle
            else:
                high = middle
        return low, high

    bottom = SEARCH_LOW * ring
    low = high = None
    for step in range(RISE_STEPS + 1):
        freq = ring * RISE ** step
        if not passes(freq, [16]):
            high = freq
            break
        low = freq
    if high is None:
        raise spice.SimulationError(
            f"N = 16 still counts exactly at {low / 1e9:.3f} GHz, {RISE ** RISE_STEPS:.1f} times the ring, "
            "so the chain's limit was not found")
    if low is None:
        if not passes(bottom, [16]):
            raise spice.SimulationError(f"the chain miscounts at {bottom / 1e9:.3f} GHz, the bottom of the search")
        low = bottom
    low, high = bisect(low, high, [16], BISECT_STEPS)

    if passes(low, [20, 24]):
        return low, high, log
    high = low
    if not passes(bottom, list(SELECT)):
        raise spice.SimulationError(f"the chain miscounts at {bottom / 1e9:.3f} GHz, the bottom of the search")
    low, high = bisect(bottom, high, list(SELECT), BISECT_STEPS + 3)
    return low, high, log


def ring_fmax(ctx):
    """The vco at band code 0000 and vctrl at the supply, loaded by the real chain at N = 24.

    ck4 must also count exactly a quarter of the ring's cycles here, which
    shows the chain on the ring's own edges.
    """
    tstop = float(f"{RING_SETTLE + RING_CYCLES / 8e9:.6g}")
    body = "\n".join([
        # vco and bias start from their operating point, the chain from its ramp
        "Vdd vdd 0 {vdd}",
        f"Vdiv vdiv 0 PWL(0 0 {RAMP:.3g} {{vdd}})",
        "Vpd pd 0 0",
        "Xbias vdd 0 pd ib_cp ib_vco vmid bias",
        "Npump ib_cp ib_cp vdd vdd pmos_lvt l=40n nfin=8",
        "Xvco vdd 0 pd vdd ib_vco 0 0 0 0 ck vco",
        "Cib_cp ib_cp 0 {cwire}",
        "Cib_vco ib_vco 0 {cwire}",
        "Cvmid vmid 0 {cwire}",
        "Cpd pd 0 {cwire}",
        chain("vdiv"),
        selection(POWER_N),
        ".ic v(xvco.a)=0",
        ".options method=trap minbreak=1e-14",
        f".tran 1p {tstop:.6g} 0 1p",
    ])
    out = ctx.run("ring", body, tstop=tstop, vectors=["v(ck)", "v(ck4)"])
    t, ck, vdd = out["time"], out["v(ck)"], ctx["vdd"]
    settled = t >= RING_SETTLE
    early = settled & (t < 0.5 * (RING_SETTLE + tstop))
    first = measure.frequency(t[early], ck[early], vdd / 2)
    freq = measure.frequency(t[settled], ck[settled], vdd / 2)
    if abs(first / freq - 1) > 0.01:
        raise spice.SimulationError(
            f"ring not settled: {first / 1e9:.3f} GHz then {freq / 1e9:.3f} GHz")

    outputs = int((tstop - RING_SETTLE) * freq - TAIL_CYCLES) // 4
    ok, count = measure.count_check(t, out["v(ck4)"], vdd, freq, 4, RING_SETTLE, outputs)
    if not ok:
        raise spice.SimulationError(
            f"div4 miscounts on the ring at {freq / 1e9:.3f} GHz: {count} ck4 edges where {outputs} were due")
    return freq


def forced_state(q2, q1, q0):
    """.ic lines that start div456 in state q2 q1 q0 with the ring input and ck4 low.

    The run starts from these values with every other node at 0 V (uic), so
    each node that could clock a stage or flip a latch on its way up is set
    here too: the driver, the TSPC outputs and precharged nodes, the clock
    phases and the slave keepers.
    """
    def level(value):
        return "{vdd}" if value else "0"

    lines = [".ic v(ckb)={vdd} v(ck)=0 v(ck4)=0 v(xdiv456.ckb)={vdd} v(xdiv456.ckd)=0",
             ".ic v(xdiv4.q1)=0 v(xdiv4.s1x)={vdd} v(xdiv4.s1y)={vdd}",
             ".ic v(xdiv4.q1b)={vdd} v(xdiv4.q2)={vdd} v(xdiv4.s2x)=0 v(xdiv4.s2y)=0",
             f".ic v(fb)={level(q1)} v(xdiv456.fb_b)={level(not q1)}"]
    for bit, value in enumerate((q0, q1, q2)):
        slave = level(not value)
        lines.append(f".ic v(xdiv456.q{bit})={level(value)} v(xdiv456.slave{bit})={slave} "
                     f"v(xdiv456.slave{bit}_p)={slave} v(xdiv456.slave{bit}_n)={slave}")
    return "\n".join(lines)


def power(ctx):
    """Supply power of div4 and div456 at a 6 GHz input and N = 24.

    The run starts div456 in state 101, the lock-up state of a plain
    three-bit Johnson counter, from a steady supply, so the count in the
    window also shows that the counter leaves it.
    """
    period = 1.0 / POWER_INPUT
    cycles = POWER_START + POWER_OUTPUTS * POWER_N + TAIL_CYCLES
    start = CLOCK_DELAY + POWER_START * period
    measures = (f"\n.meas tran div_current avg i(vdiv) from={start:.6g} "
                f"to={start + POWER_OUTPUTS * POWER_N * period:.6g}")
    state = ["v(xdiv456.q2)", "v(xdiv456.q1)", "v(xdiv456.q0)"]
    out = run_driven(ctx, "power", POWER_INPUT, POWER_N, cycles, ["v(fb)"] + state,
                     state=(1, 0, 1), measures=measures)
    t = out["time"]
    held = [out[name][np.searchsorted(t, CLOCK_DELAY)] > 0.5 * ctx["vdd"] for name in state]
    if held != [True, False, True]:
        raise spice.SimulationError(f"div456 did not hold the forced state 101 until the clock starts: {held}")
    ok, _ = measure.count_check(t, out["v(fb)"], ctx["vdd"], POWER_INPUT, POWER_N, start, POWER_OUTPUTS)
    if not ok:
        raise spice.SimulationError("the chain miscounts at 6 GHz and N = 24 after starting in state 101")
    return -out["values"]["div_current"] * ctx["vdd"]


def low_frequency(ctx):
    """ck4 at a slow input counts exactly a quarter of the input cycles."""
    period = 1.0 / LOW_INPUT
    cycles = LOW_START + 4 * LOW_COUNTED + TAIL_CYCLES
    out = run_driven(ctx, "low_frequency", LOW_INPUT, LOW_N, cycles, ["v(ck4)"])
    start = CLOCK_DELAY + LOW_START * period
    ok, count = measure.count_check(out["time"], out["v(ck4)"], ctx["vdd"], LOW_INPUT, 4, start, LOW_COUNTED)
    if not ok:
        raise spice.SimulationError(
            f"div4 miscounts at {LOW_INPUT / 1e9:g} GHz: {count} ck4 edges where {LOW_COUNTED} were due")


def main():
    ctx = spice.Context("div", CELLS)
    for stale in ctx.dir.glob("count_n*"):
        stale.unlink()
    ring = ring_fmax(ctx)
    fmax, fail, log = search(ctx, ring)
    div_power = power(ctx)
    low_frequency(ctx)

    with open(ctx.dir / "counts.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["n", "freq_hz", "edges", "expected", "pass"])
        for n, freq, count, expected, ok in log:
            writer.writerow([n, f"{freq:.6e}", count, expected, ok])

    spice.emit("fmax_margin_pct", 100.0 * (fmax / ring - 1.0))
    spice.emit("fmax_ghz", fmax / 1e9)
    spice.emit("ring_fmax_ghz", ring / 1e9)
    spice.emit("div_power_uw", div_power * 1e6)
    spice.emit("fail_ghz", fail / 1e9)
    print(f"note: ck4 also counted exactly on the ring and at {LOW_INPUT / 1e9:g} GHz", flush=True)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"note: ngspice CPU time {cpu:.1f} s", flush=True)


if __name__ == "__main__":
    spice.main(main)

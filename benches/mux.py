"""Output mux and buffer through switches between the ring and the bypass clock."""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from moorclock import measure, spice  # noqa: E402

RING_HZ = 6e9
BYPASS_HZ = 1e9
RING_PERIOD = 1 / RING_HZ
BYPASS_PERIOD = 1 / BYPASS_HZ
NS = 1e-9
PS = 1e-12
EDGE = 15 * PS

# 83 steps a cycle of the ring clock and seven on each source edge
MAX_STEP = 2 * PS

# Bypass source edges rise at k ns + 0.145 ns and fall half a period later.
# Both land inside the ring's low half, so that any overlap of the two clocks
# at the gates shows on clk_out as a short pulse.
BYPASS_PHASE = 0.145 * NS

# Sequence, in ns at the sources. The bypass clock stops low after its fall at
# 19.645 ns and restarts with a rise at 28.145 ns.
RESET_END = 0.6
STEADY = (2.0, 5.0)
BYPASS_STOP = 19.6
BYPASS_RESTART = 28.145
TSTOP = 35.5 * NS
SEL_STEPS = [(5.3, 1), (10.69, 0), (14.3, 1), (20.5, 0), (26.0, 1), (32.18, 0)]
RSTB_PULSE = (23.5, 23.8)

# Switches, each counted in cycles of the clock that takes over. The first
# bypass-to-ring switch comes just after a bypass falling edge, which is the
# slowest phase for the bypass synchronizer.
SWITCHES = [
    ("reset_release", RESET_END, "ring"),
    ("ring_to_bypass", 5.3, "bypass"),
    ("bypass_to_ring", 10.69, "ring"),
    ("ring_to_bypass_again", 14.3, "bypass"),
    ("after_rstb", RSTB_PULSE[1], "ring"),
    ("after_restart", BYPASS_RESTART - 0.1, "bypass"),
    ("bypass_to_ring_mid", 32.18, "ring"),
]

# on_byp expected just before each later event
ON_BYP = [(5.2, 0), (10.5, 1), (14.2, 0), (19.5, 1), (23.4, 1), (25.9, 0), (27.9, 0),
          (32.0, 1), (35.4, 0)]


def bypass_pwl(vdd):
    points = [(0.0, 0.0)]
    k = 0
    while True:
        rise = k * BYPASS_PERIOD + BYPASS_PHASE
        if rise > TSTOP:
            break
        stopped = BYPASS_STOP * NS < rise < BYPASS_RESTART * NS - 1 * PS
        if not stopped:
            fall = rise + BYPASS_PERIOD / 2
            points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        k += 1
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def step_pwl(steps, start, vdd):
    """PWL of the inverted level, because the bench drives each logic input through an inverter."""
    level = 1 - start
    points = [(0.0, level * vdd)]
    for time_ns, value in steps:
        t = time_ns * NS
        points += [(t - EDGE, level * vdd), (t, (1 - value) * vdd)]
        level = 1 - value
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(vdd):
    sel = step_pwl(SEL_STEPS, 0, vdd)
    rstb = step_pwl([(RESET_END, 1), (RSTB_PULSE[0], 0), (RSTB_PULSE[1], 1)], 0, vdd)
    return f"""
.options method=trap

* Supplies ramp from zero. At ff the operating point of the latches fails to
* converge from a cold start, while a power-up settles in a few steps.
Vdut vdut 0 PWL(0 0 100p {{vdd}})
Vsrc vsrc 0 PWL(0 0 100p {{vdd}})

* ring and bypass clocks through two inverters each
Vring ring_s 0 PULSE(0 {{vdd}} 20p {EDGE} {EDGE} {RING_PERIOD / 2 - EDGE:.6e} {RING_PERIOD:.6e})
Rring ring_s ring_r 1k
Nring1_n ring_1 ring_r 0 0 nmos_lvt l=20n nfin=2
Nring1_p ring_1 ring_r vsrc vsrc pmos_lvt l=20n nfin=2
Nring2_n ck ring_1 0 0 nmos_lvt l=20n nfin=4
Nring2_p ck ring_1 vsrc vsrc pmos_lvt l=20n nfin=4
Vbyp byp_s 0 PWL({bypass_pwl(vdd)})
Rbyp byp_s byp_r 1k
Nbyp1_n byp_1 byp_r 0 0 nmos_lvt l=20n nfin=2
Nbyp1_p byp_1 byp_r vsrc vsrc pmos_lvt l=20n nfin=2
Nbyp2_n byp byp_1 0 0 nmos_lvt l=20n nfin=4
Nbyp2_p byp byp_1 vsrc vsrc pmos_lvt l=20n nfin=4

* sel and rstb as the logic drives them
Vsel sel_s 0 PWL({sel})
Nsel_n sel sel_s 0 0 nmos_lvt l=20n nfin=2
Nsel_p sel sel_s vsrc vsrc pmos_lvt l=20n nfin=2
Vrstb rstb_s 0 PWL({rstb})
Nrstb_n rstb rstb_s 0 0 nmos_lvt l=20n nfin=2
Nrstb_p rstb rstb_s vsrc vsrc pmos_lvt l=20n nfin=2

* mux and buffer
Xmux vdut 0 ck byp sel rstb ckm on_byp outmux
Xbuf vdut 0 ckm clk_out outbuf

* loads: the logic's input on on_byp, the clock tree on clk_out
Nlogic_n on_byp_l on_byp 0 0 nmos_lvt l=20n nfin=1
Nlogic_p on_byp_l on_byp vsrc vsrc pmos_lvt l=20n nfin=1
Ctree clk_out 0 50f

* wire load on nets between blocks
Cw_ck ck 0 {{cwire}}
Cw_byp byp 0 {{cwire}}
Cw_sel sel 0 {{cwire}}
Cw_rstb rstb 0 {{cwire}}
Cw_ckm ckm 0 {{cwire}}
Cw_on_byp on_byp 0 {{cwire}}
Cw_clk_out clk_out 0 {{cwire}}
Cw_on_byp_l on_byp_l 0 {{cwire}}

.tran {MAX_STEP:.3g} {TSTOP:.6e} 0 {MAX_STEP:.3g}
"""


def first_full_pulse(t, out, clock, level, start, period):
    """Cycles of `clock` from `start` to the rise that launches the first full pulse on `out`.

    A full pulse is a high pulse on `out` within 20 % of the clock's own high
    time. It is traced back to the latest clock rise before it.
    """
    rises = measure.crossings(t, out, level, "rise")
    falls = measure.crossings(t, out, level, "fall")
    clock_rises = measure.crossings(t, clock, level, "rise")
    high = period / 2
    for rise in rises[rises > start]:
        after = falls[falls > rise]
        if after.size == 0:
            break
        width = after[0] - rise
        if abs(width - high) > 0.2 * high:
            continue
        source = clock_rises[(clock_rises > start) & (clock_rises < rise)]
        if source.size == 0:
            continue
        return int(source.size), rise
    raise spice.SimulationError(
        f"clk_out shows no full pulse of the new clock after {start / NS:.3f} ns")


def main():
    ctx = spice.Context("mux", ["outmux", "outbuf"])
    vdd = ctx["vdd"]
    half = vdd / 2
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    result = ctx.run("switch", deck(vdd), tstop=TSTOP,
                     vectors=["v(ck)", "v(byp)", "v(sel)", "v(rstb)", "v(ckm)", "v(clk_out)",
                              "v(on_byp)", "i(vdut)"])
    t = result["time"]
    ck, byp, out, on_byp = result["v(ck)"], result["v(byp)"], result["v(clk_out)"], result["v(on_byp)"]

    # pulses and duty
    active = t > RESET_END * NS
    shortest = measure.min_pulse(t[active], out[active], half)
    window = (t >= STEADY[0] * NS) & (t <= STEADY[1] * NS)
    rises = measure.crossings(t[window], out[window], half, "rise")
    falls = measure.crossings(t[window], out[window], half, "fall")
    if rises.size < 10:
        raise spice.SimulationError(f"only {rises.size} output cycles in the steady window")
    highs = [falls[falls > r][0] - r for r in rises[:-1] if np.any(falls > r)]
    duty = 100 * np.mean(highs) / RING_PERIOD

    # switch counts
    counts = {}
    for name, start_ns, new in SWITCHES:
        clock, period = (ck, RING_PERIOD) if new == "ring" else (byp, BYPASS_PERIOD)
        counts[name], _ = first_full_pulse(t, out, clock, half, start_ns * NS, period)

    # mux held while the bypass clock is stopped and sel asks for the ring
    held = (t > (BYPASS_STOP + 0.3) * NS) & (t < RSTB_PULSE[0] * NS)
    held_edges = measure.crossings(t[held], out[held], half, "both").size

    # on_byp against the side that drives ckm
    errors = 0
    for time_ns, expected in ON_BYP:
        level = np.interp(time_ns * NS, t, on_byp)
        errors += int((level > half) != bool(expected))

    # supply power of mux and buffer with the ring selected
    span = (t >= STEADY[0] * NS) & (t <= STEADY[1] * NS)
    current = -result["i(vdut)"][span]
    power = vdd * np.trapezoid(current, t[span]) / (t[span][-1] - t[span][0])

    with open(ctx.dir / "clk_out_edges.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["edge", "time_ns", "width_ps"])
        edges = sorted([(x, "rise") for x in measure.crossings(t, out, half, "rise")]
                       + [(x, "fall") for x in measure.crossings(t, out, half, "fall")])
        for index, (time, edge) in enumerate(edges):
            width = (edges[index + 1][0] - time) / PS if index + 1 < len(edges) else float("nan")
            writer.writerow([edge, f"{time / NS:.5f}", f"{width:.2f}"])

    spice.emit("min_pulse_ps", shortest / PS)
    spice.emit("switch_cycles", max(counts.values()))
    for name, value in counts.items():
        spice.emit(f"cycles_{name}", value)
    spice.emit("duty_pct", duty)
    spice.emit("power_uw", power * 1e6)
    spice.emit("held_edges", held_edges)
    spice.emit("on_byp_errors", errors)
    spice.emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before)


if __name__ == "__main__":
    spice.main(main)

#!/usr/bin/env python3
"""Ring regulator testbench: output level, loop gain, supply rejection, headroom, noise and start-up."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from moorclock import measure, noise, spice

CELL = "vco_regulator"
VCTRL_ENDS = (0.2, 0.45)
VCTRL_STARTUP = 0.325
RING_LOAD_OHM = 700
IB_VCO = 10e-6
DEAD_VRING = 0.2

# loop gain and supply rejection
AC_SWEEP = "dec 20 1e5 1e10"
LOOP_GAIN_AT = 10e6
REJECTION_AT = (1e6, 10e6, 50e6, 125e6)
SAME_OP = 1e-3
SAME_VRING = 20e-6
SAME_GAIN_DB = 0.5

# noise
NOISE_BAND = (1e6, 125e6)
# A dec sweep ends on its last point below the stop frequency, which is
# 100 MHz for a stop of 125 MHz at 10 a decade. We stop at 130 MHz to get
# the point at 126 MHz and interpolate the band edge.
NOISE_SWEEP = "dec 10 1e6 130e6 1"
NOISE_SUM = 0.02
LARGEST = 5

# start-up
PD_FALL = 2e-9
PD_EDGE = 100e-12
PD_SOURCE_OHM = 1e3
SETTLE_BAND = 1e-3
STARTUP_NOTE_AT = 200e-9

# The ring's frequency error is read from vring, relative, per volt. Its
# largest sensitivity over the CI corners, 6.7 % per 10 mV, is at ff_cold in
# band 15 between vctrl = 0.2 and 0.283 V (tt 6.5, ss_hot 5.3 % per 10 mV).
# It is the vco bench's tuning table from the sign-off run of commit a4a9463
# over this bench's vring at the table's four levels of vctrl, from
# operating points at that commit.
RING_SENSITIVITY = 6.7

# The filters settle with up to 2 us once the bypass ends, and a ring still
# moving at 4 us fails rather than reads settled. A 500 ps step gave the same
# vring as 100 ps within 0.015 mV at ff_cold.
TSTOP = 4e-6
MAX_STEP = 500e-12
FINAL_WINDOW = 400e-9

# mismatch, at the top of the control range where the pass device has least room
SEEDS = range(1, 21)
MC_VCTRL = 0.45

PASS = "@n.x1.npass"


# ---- measurement helpers

def _spectrum(freq, values, what, kind=float):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=kind)
    if freq.ndim != 1 or values.shape != freq.shape or freq.size < 2:
        raise spice.SimulationError(f"{what}: frequency and values differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise spice.SimulationError(f"{what}: a value is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise spice.SimulationError(f"{what}: frequencies must be positive and rising")
    return freq, values


def crossover(freq, loop):
    """First frequency at which |T| falls through 0 dB, and the phase margin there in degrees."""
    freq, loop = _spectrum(freq, loop, "loop gain", complex)
    if np.any(loop == 0):
        raise spice.SimulationError("loop gain: T is zero at some frequency")
    gain = 20 * np.log10(np.abs(loop))
    if gain[0] <= 0:
        raise spice.SimulationError(f"loop gain: T is below 0 dB already at {freq[0]:.3g} Hz")
    falls = np.nonzero((gain[:-1] > 0) & (gain[1:] <= 0))[0]
    if falls.size == 0:
        raise spice.SimulationError(f"loop gain: T stays above 0 dB up to {freq[-1]:.3g} Hz")

    # T can start on the negative real axis, where np.angle gives +180 or
    # -180 by the sign of a tiny imaginary part. The unwrapped phase is
    # shifted to start in (-270, 90] degrees so that both read the same.
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.ceil((phase[0] - 90) / 360)

    k = falls[0]
    logf = np.log10(freq[k:k + 2])
    share = gain[k] / (gain[k] - gain[k + 1])
    log_cross = logf[0] + share * (logf[1] - logf[0])
    phase_cross = phase[k] + share * (phase[k + 1] - phase[k])
    return float(10 ** log_cross), float(180 + phase_cross)


def db_at(freq, response, at):
    """Magnitude of a response in dB at `at`, interpolated in log frequency."""
    freq, response = _spectrum(freq, response, "response", complex)
    if not freq[0] <= at <= freq[-1]:
        raise spice.SimulationError(f"response: {at:.3g} Hz is outside the sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude == 0):
        raise spice.SimulationError("response: magnitude is zero at some frequency")
    return float(np.interp(np.log10(at), np.log10(freq), 20 * np.log10(magnitude)))


def rms_density(freq, density, band=NOISE_BAND):
    """Rms average of a noise density over `band`, in the density's own unit (V/rtHz)."""
    freq, density = _spectrum(freq, density, "noise")
    low, high = band
    if not 0 < low < high:
        raise spice.SimulationError(f"noise: band {low:.3g} to {high:.3g} Hz is empty")
    if np.any(density < 0):
        raise spice.SimulationError("noise: density is negative")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise spice.SimulationError(f"noise: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the band")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate(([low], freq[inside], [high]))
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid) / (high - low)))


class Unsettled(spice.SimulationError):
    pass


def ring_error(vring, settled, sensitivity=RING_SENSITIVITY):
    """The ring's frequency error, relative, for vring against its settled value."""
    vring = np.asarray(vring, dtype=float)
    if not (np.isfinite(settled) and np.all(np.isfinite(vring))):
        raise spice.SimulationError("ring error: vring or its settled value is not finite")
    return sensitivity * (vring - settled)


def settle_time(time, error, start, band=SETTLE_BAND, window=FINAL_WINDOW):
    """Time after `start` at which a relative error enters +-band for good.

    The run must end settled: inside the band over the last `window`, and at
    its end no further out than at the window's start unless within a
    quarter of the band. Otherwise Unsettled is raised.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.ndim != 1 or error.shape != time.shape or time.size < 2:
        raise spice.SimulationError("settling: time and error differ in shape or hold fewer than two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(error))):
        raise spice.SimulationError("settling: a value is not finite")
    if np.any(np.diff(time) <= 0):
        raise spice.SimulationError("settling: time does not rise")
    if not band > 0:
        raise spice.SimulationError(f"settling: band {band} is not positive")
    end = time[-1]
    if not time[0] <= start < end - window:
        raise spice.SimulationError(f"settling: start {start * 1e9:.3g} ns leaves no room before the final window")

    tail = np.abs(error[time >= end - window])
    if np.any(tail > band):
        raise Unsettled(f"the ring is still {100 * tail.max():.3f} % from its settled frequency in the last "
                        f"{window * 1e9:g} ns of {end * 1e9:g} ns, outside {100 * band:g} %")
    if tail[-1] > max(tail[0], band / 4):
        raise Unsettled(f"the ring moves away from its settled frequency at the end of the run "
                        f"({100 * tail[0]:.4f} to {100 * tail[-1]:.4f} %)")

    after = time >= start
    t, e = time[after], error[after]
    outside = np.abs(e) > band
    if not outside.any():
        return 0.0
    k = np.nonzero(outside)[0][-1]
    edge = np.sign(e[k]) * band
    entry = t[k] + (edge - e[k]) * (t[k + 1] - t[k]) / (e[k + 1] - e[k])
    return float(entry - start)


# ---- decks

def vector(out, name, deck):
    if name not in out:
        raise spice.SimulationError(f"{deck}: no vector {name}")
    values = np.asarray(out[name], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise spice.SimulationError(f"{deck}: vector {name} holds a value that is not finite")
    return values


def complex_vector(out, name, deck):
    return vector(out, f"real({name})", deck) + 1j * vector(out, f"imag({name})", deck)


def regulator(vctrl, sense="vring", supply="{vdd}"):
    # The operating point can land at the dead state with vref and vring near
    # 0, so the solver is steered to the live one. The start-up run covers the
    # dead state.
    return f"""
Vdd vdd 0 {supply}
Vctrl vctrl 0 {vctrl}
Iib ib_vco 0 {IB_VCO:g}
Vpd pd 0 0
X1 vdd 0 pd vctrl ib_vco vring {sense} {CELL}
Rload vring 0 {RING_LOAD_OHM}
.nodeset v(x1.vref)=0.35 v(vring)=0.5
"""


def operating_point(ctx, vctrl, name, netlist=None, seed=None):
    body = regulator(vctrl) + f".save all {PASS}[vdssat] {PASS}[ids]\n.op\n"
    if seed is not None:
        body = f".option seed={seed}\n" + body
    out = ctx.run(f"op_{name}", body, vectors=["v(vring)", "i(vdd)", f"{PASS}[vdssat]", f"{PASS}[ids]"],
                  netlist=netlist)
    point = {key: float(vector(out, key, f"op_{name}")[0])
             for key in ("v(vring)", "i(vdd)", f"{PASS}[vdssat]", f"{PASS}[ids]")}
    if point["v(vring)"] < DEAD_VRING:
        raise spice.SimulationError(f"op_{name}: vring is {point['v(vring)']:.3f} V at vctrl {vctrl} V, "
                                    f"the dead state (below {DEAD_VRING} V)")
    return point


def check_same_op(out, point, deck):
    current = vector(out, f"real({PASS}[ids])", deck)[0]
    reference = point[f"{PASS}[ids]"]
    if abs(current - reference) > SAME_OP * abs(reference):
        raise spice.SimulationError(f"{deck}: Npass carries {current * 1e3:.4g} mA, not the "
                                    f"{reference * 1e3:.4g} mA of the operating point run")


# bias devices: tails, cascodes, mirrors, bleeds, the reference's fixed current, its mirror, the cascode-bias replica
BIAS_DEVICES = ("nbp1a", "nbc1", "nt1a", "nb1a", "nb2a", "nsba", "nt2a", "nc2", "npcb", "nrtb", "nfixa", "nmira")


def bias_margins(devices, voltages, saturation, names=BIAS_DEVICES):
    """Margin of |vds| over |vdsat| of each named device, in V.

    `devices` maps a device to its (drain, gate, source, ...) nodes, `voltages`
    a node to its voltage and `saturation` a device to its vdsat.
    """
    margins = {}
    for name in names:
        if name not in devices:
            raise spice.SimulationError(f"bias margin: no device {name} in the netlist")
        drain, source = devices[name][0], devices[name][2]
        for node in (drain, source):
            if node not in voltages:
                raise spice.SimulationError(f"bias margin: no voltage for node {node} of {name}")
        if name not in saturation:
            raise spice.SimulationError(f"bias margin: no vdsat for {name}")
        values = (voltages[drain], voltages[source], saturation[name])
        if not all(np.isfinite(value) for value in values):
            raise spice.SimulationError(f"bias margin: {name} has a value that is not finite")
        margins[name] = abs(voltages[drain] - voltages[source]) - abs(saturation[name])
    return margins


def least_margin(ends):
    """(margin, device, end) of the least margin over {end: {device: margin}}."""
    rows = [(margin, device, end) for end, margins in ends.items() for device, margin in margins.items()]
    if not rows:
        raise spice.SimulationError("bias margin: no margins")
    return min(rows, key=lambda row: row[0])


def bias_margin(ctx, vctrl, name, point):
    """Margins of the bias devices at one control voltage, from an operating point of their own."""
    ports, devices, _ = noise.parse_subckt(spice.flatten(ctx.netlist), CELL)
    body = regulator(vctrl)
    wiring = re.search(rf"^X1\s+(.*)\s+{CELL}\s*$", body, re.M).group(1).split()
    if len(wiring) != len(ports):
        raise spice.SimulationError(f"bias margin: X1 gives {len(wiring)} nodes to {len(ports)} ports")
    top = dict(zip(ports, wiring))
    nets = {node: top.get(node, f"x1.{node}") for device in BIAS_DEVICES if device in devices
            for node in devices[device][0][:3]}
    probes = sorted({f"v({net})" for net in nets.values() if net != "0"})
    saved = [f"@n.x1.{device}[vdssat]" for device in BIAS_DEVICES if device in devices]

    deck = f"margins_{name}"
    out = ctx.run(deck, body + ".save all " + " ".join(saved) + "\n.op\n", vectors=["v(vring)"] + probes + saved)
    vring = vector(out, "v(vring)", deck)[0]
    if abs(vring - point["v(vring)"]) > SAME_OP * abs(point["v(vring)"]):
        raise spice.SimulationError(f"{deck}: vring is {vring:.4f} V, not the {point['v(vring)']:.4f} V "
                                    f"of the operating point run")
    voltages = {node: 0.0 if net == "0" else vector(out, f"v({net})", deck)[0] for node, net in nets.items()}
    saturation = {device: vector(out, f"@n.x1.{device}[vdssat]", deck)[0]
                  for device in BIAS_DEVICES if device in devices}
    margins = bias_margins({device: nodes for device, (nodes, _) in devices.items()}, voltages, saturation)
    print(f"note: bias margin at vctrl {vctrl} V (mV): "
          + ", ".join(f"{device} {1e3 * margin:.1f}" for device, margin in margins.items()), flush=True)
    return margins


def loop_gain(ctx, vctrl, name, point):
    # vsense carries the amplifier's input and the reference's supply, so the
    # break opens both paths back from vring. A T that is negative at low
    # frequency means a path was left closed, and is printed.
    body = regulator(vctrl, sense="vsense") + f"""
Vbreak vsense vring 0 ac 1
.save all {PASS}[ids]
.ac {AC_SWEEP}
"""
    deck = f"loop_{name}"
    out = ctx.run(deck, body, vectors=["real(v(vring))", "imag(v(vring))", "real(v(vsense))",
                                       "imag(v(vsense))", f"real({PASS}[ids])"])
    check_same_op(out, point, deck)
    freq = vector(out, "frequency", deck)
    loop = -complex_vector(out, "v(vring)", deck) / complex_vector(out, "v(vsense)", deck)
    if loop[0].real < 0:
        print(f"note: {deck}: T is negative at {freq[0]:.3g} Hz ({20 * np.log10(abs(loop[0])):.1f} dB), "
              f"a path back from vring is still closed", flush=True)
    return freq, loop


def supply_response(ctx, vctrl, name, point):
    body = regulator(vctrl, supply="{vdd} ac 1") + f".save all {PASS}[ids]\n.ac {AC_SWEEP}\n"
    deck = f"rejection_{name}"
    out = ctx.run(deck, body, vectors=["real(v(vring))", "imag(v(vring))", f"real({PASS}[ids])"])
    check_same_op(out, point, deck)
    return vector(out, "frequency", deck), complex_vector(out, "v(vring)", deck)


def noise_sources(ctx):
    """Names of every noisy device in the deck, as ngspice names its noise vectors."""
    devices = noise.subckt_devices(ctx.netlist, CELL)
    names = {f"n.x1.{device}": device for device in devices if device.startswith("n")}
    names.update({f"r.x1.{device}": device for device in devices if device.startswith("r")})
    names["rload"] = "rload"
    return names


def vring_noise(ctx, vctrl, name, sources, supply):
    body = regulator(vctrl, supply="{vdd} ac 1") + f".noise v(vring) Vdd {NOISE_SWEEP}\n"
    deck = f"noise_{name}"

    # KLU must not be set for this deck, as it breaks .noise
    wanted = ["onoise_spectrum", "inoise_spectrum"] + [f"onoise_{source}" for source in sources]
    out = ctx.run(deck, body, vectors=[f"noise1.{vector_name}" for vector_name in wanted])
    freq = vector(out, "frequency", deck)
    total = vector(out, "noise1.onoise_spectrum", deck)
    referred = vector(out, "noise1.inoise_spectrum", deck)

    # same operating point as the supply run
    if np.any(referred <= 0):
        raise spice.SimulationError(f"{deck}: input-referred noise is zero")
    expected = np.array([db_at(*supply, at) for at in freq])
    if np.max(np.abs(20 * np.log10(total / referred) - expected)) > SAME_GAIN_DB:
        raise spice.SimulationError(f"{deck}: the supply gain differs from rejection_{name}, "
                                    f"so the noise run found another operating point")

    parts = {local: vector(out, f"noise1.onoise_{source}", deck) for source, local in sources.items()}
    summed = np.sqrt(sum(part ** 2 for part in parts.values()))
    if np.any(np.abs(summed - total) > NOISE_SUM * total):
        raise spice.SimulationError(f"{deck}: the devices' noise does not add up to onoise_spectrum")
    return rms_density(freq, total), {local: rms_density(freq, part) for local, part in parts.items()}


def has_node(ctx, node):
    """True if a device of the regulator's subcircuit connects to `node`."""
    body = re.search(rf"^\s*\.subckt\s+{CELL}\s.*?^\s*\.ends", spice.flatten(ctx.netlist), re.I | re.M | re.S)
    if body is None:
        raise spice.SimulationError(f"the netlist has no subckt {CELL}")
    return re.search(rf"^\s*[a-z]\w*\s(?:[^$\n]*\s)?{node}(?:\s|$)", body.group(0), re.I | re.M) is not None


def startup(ctx, vdd):
    """Time from pd falling until the ring is within SETTLE_BAND of its settled frequency.

    The settled frequency is that of vring at the operating point with pd low.
    The ring's error at the end of the bypass and at STARTUP_NOTE_AT is printed.
    """
    settled = operating_point(ctx, VCTRL_STARTUP, f"{int(round(VCTRL_STARTUP * 1000))}mv")["v(vring)"]
    bypass = has_node(ctx, "byp")
    probes = ["v(pd)", "v(vring)"] + (["v(x1.byp)"] if bypass else [])
    pwl = f"0 {{vdd}} {PD_FALL:g} {{vdd}} {PD_FALL + PD_EDGE:g} 0"
    body = f"""
Vdd vdd 0 {{vdd}}
Vctrl vctrl 0 {VCTRL_STARTUP}
Iib ib_vco 0 {IB_VCO:g}
Vpdsrc pdsrc 0 PWL({pwl})
Rpd pdsrc pd {PD_SOURCE_OHM:g}
X1 vdd 0 pd vctrl ib_vco vring vring {CELL}
Rload vring 0 {RING_LOAD_OHM}
.tran 10p {TSTOP:g} 0 {MAX_STEP:g}
"""
    out = ctx.run("startup", body, tstop=TSTOP, vectors=probes)
    time = vector(out, "time", "startup")
    falls = measure.crossings(time, vector(out, "v(pd)", "startup"), 0.5 * vdd, "fall")
    if falls.size != 1:
        raise spice.SimulationError(f"startup: pd made {falls.size} falling edges, not 1")
    vring = vector(out, "v(vring)", "startup")
    error = ring_error(vring, settled)

    # error at the end of the bypass and at the note's time
    moments = []
    if bypass:
        ends = measure.crossings(time, vector(out, "v(x1.byp)", "startup"), 0.5 * vdd, "fall")
        ends = ends[ends > falls[0]]
        if ends.size == 0:
            raise spice.SimulationError("startup: the bypass never ends (byp stays high)")
        moments.append((f"at the end of the bypass, {(ends[0] - falls[0]) * 1e9:.1f} ns after pd falls", ends[0]))
    else:
        print(f"note: startup: {CELL} has no node byp, so the end of the bypass is not read", flush=True)
    moments.append((f"{STARTUP_NOTE_AT * 1e9:g} ns after pd falls", falls[0] + STARTUP_NOTE_AT))
    for what, at in moments:
        print(f"note: startup: the ring is {100 * np.interp(at, time, error):+.4f} % from its settled "
              f"frequency {what}", flush=True)
    print(f"note: startup: vring ends {1e3 * (vring[-1] - settled):+.4f} mV from its operating point "
          f"({settled:.4f} V at vctrl {VCTRL_STARTUP} V), {100 * error[-1]:+.4f} % of the ring's frequency "
          f"at {RING_SENSITIVITY:g} % per 10 mV", flush=True)
    return settle_time(time, error, falls[0])


def three_sigma_low(values):
    """Mean less three sample standard deviations."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3 or not np.all(np.isfinite(values)):
        raise spice.SimulationError("three sigma: needs at least three finite values")
    return float(values.mean() - 3 * values.std(ddof=1))


def mismatch_main(ctx, vdd):
    shifts, margins = mismatch(ctx, vdd)
    print(f"note: mismatch over {shifts.size} seeds at vctrl {MC_VCTRL} V: vring shifts by "
          f"{1e3 * shifts.mean():+.2f} mV on average with {1e3 * np.std(shifts, ddof=1):.2f} mV sigma; "
          f"pass margin {1e3 * margins.mean():.1f} mV on average with {1e3 * np.std(margins, ddof=1):.2f} mV sigma",
          flush=True)
    spice.emit("vring_mc_mean_mv", 1e3 * shifts.mean())
    spice.emit("vring_mc_sigma_mv", 1e3 * np.std(shifts, ddof=1))
    spice.emit("vring_mc_worst_mv", 1e3 * shifts[np.argmax(np.abs(shifts))])
    spice.emit("headroom_mc_worst_mv", 1e3 * margins.min())

    # Twenty seeds reach about two sigma at their worst, and which seed is
    # worst changes with any edit, so the row takes the mean less three sigma
    # of the margins, the 0.13 % point if the spread is normal.
    spice.emit("headroom_mc_3sigma_mv", 1e3 * three_sigma_low(margins))


def merged_units(ctx, point, vctrl=VCTRL_ENDS[-1]):
    """Fail unless the netlist with its units apart gives the operating point of the merged one."""
    apart = operating_point(ctx, vctrl, "op_units_apart", netlist=ctx.source_netlist)
    shift = apart["v(vring)"] - point["v(vring)"]
    if abs(shift) > SAME_VRING:
        raise spice.SimulationError(f"op_units_apart: vring is {1e6 * shift:+.1f} uV off the merged netlist's, "
                                    f"so merging the repeated units changed the circuit")
    print(f"note: repeated units apart, vring {1e6 * shift:+.2f} uV off the merged netlist", flush=True)


def main():
    ctx = spice.Context("regulator", [CELL])
    vdd = ctx["vdd"]
    if "--mismatch" in sys.argv:
        mismatch_main(ctx, vdd)
        return
    sources = noise_sources(ctx)

    ends = {}
    for vctrl in VCTRL_ENDS:
        name = f"{int(round(vctrl * 1000))}mv"
        point = operating_point(ctx, vctrl, name)
        supply = supply_response(ctx, vctrl, name, point)
        density, parts = vring_noise(ctx, vctrl, name, sources, supply)
        ends[vctrl] = {"point": point, "loop": loop_gain(ctx, vctrl, name, point), "supply": supply,
                       "noise": density, "parts": parts, "margins": bias_margin(ctx, vctrl, name, point)}

    merged_units(ctx, ends[VCTRL_ENDS[-1]]["point"])

    # level and tuning span
    low, high = (ends[vctrl]["point"]["v(vring)"] for vctrl in VCTRL_ENDS)
    spice.emit("vring_low_v", low, "{:.5g}")
    spice.emit("vring_high_v", high, "{:.5g}")
    spice.emit("vring_span_mv", 1e3 * (high - low))

    # loop gain
    gains, crossings, margins = [], [], []
    for end in ends.values():
        freq, loop = end["loop"]
        gains.append(db_at(freq, loop, LOOP_GAIN_AT))
        cross, margin = crossover(freq, loop)
        crossings.append(cross)
        margins.append(margin)
    spice.emit("loop_gain_10mhz_db", min(gains))
    spice.emit("crossover_mhz", min(crossings) / 1e6)
    spice.emit("phase_margin_deg", min(margins))

    # supply rejection
    for at in REJECTION_AT:
        worst = max(db_at(*end["supply"], at) for end in ends.values())
        spice.emit(f"rejection_db_{at / 1e6:g}mhz", -worst)

    # headroom and own current
    headroom = min(vdd - end["point"]["v(vring)"] - abs(end["point"][f"{PASS}[vdssat]"]) for end in ends.values())
    spice.emit("headroom_mv", 1e3 * headroom)
    own = max(-end["point"]["i(vdd)"] - end["point"]["v(vring)"] / RING_LOAD_OHM for end in ends.values())
    spice.emit("own_current_ua", 1e6 * own)

    # bias devices
    least, device, end = least_margin({vctrl: ends[vctrl]["margins"] for vctrl in VCTRL_ENDS})
    spice.emit("bias_margin_min_mv", 1e3 * least)
    print(f"note: least bias margin: {device} at vctrl {end} V", flush=True)

    # noise
    worse = max(VCTRL_ENDS, key=lambda vctrl: ends[vctrl]["noise"])
    spice.emit("noise_vring_nv", 1e9 * ends[worse]["noise"])
    parts = sorted(ends[worse]["parts"].items(), key=lambda item: item[1], reverse=True)[:LARGEST]
    print(f"note: largest noise at vctrl {worse} V (nV/rtHz over the band): "
          + ", ".join(f"{local} {1e9 * value:.3g}" for local, value in parts), flush=True)

    # start-up
    # A ring that has not settled by the end of the run leaves its figure out,
    # so its row fails, and the figures above still stand.
    try:
        spice.emit("startup_ns", 1e9 * startup(ctx, vdd))
    except Unsettled as error:
        print(f"FAILED startup_ns: {error}", file=sys.stderr, flush=True)


def mismatch(ctx, vdd):
    """vring's shift from its nominal and the pass device's margin over the seeds, in V."""
    nominal = operating_point(ctx, MC_VCTRL, "mc_nominal")
    netlist = ctx.mismatch_netlist()

    # ngspice keeps the first seed option it reads, so the header's own seed
    # would override the one each deck sets; run from a copy without it
    header = ctx.dir / "header_mc.spice"
    header.write_text(re.sub(r"^\s*\.options?\s+seed\s*=.*$", "", ctx.header.read_text(), flags=re.M | re.I))
    ctx.header = header

    shifts, margins = [], []
    for seed in SEEDS:
        point = operating_point(ctx, MC_VCTRL, f"mc_seed{seed}", netlist=netlist, seed=seed)
        shifts.append(point["v(vring)"] - nominal["v(vring)"])
        margins.append(vdd - point["v(vring)"] - abs(point[f"{PASS}[vdssat]"]))
    if len(set(shifts)) < 2:
        raise spice.SimulationError("mismatch: every seed gave the same vring; the seed does not reach agauss")
    return np.array(shifts), np.array(margins)


if __name__ == "__main__":
    spice.main(main)

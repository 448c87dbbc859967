"""Jitter budget of the loop from device noise (.noise), the ring's impulse sensitivity function and the loop's transfer functions.

Every figure here is an estimate from simulated sensitivities and device
noise. ngspice's devices are silent in a transient, so the ring's noise comes
from .noise at instants across its cycle, weighted by the impulse sensitivity
function measured with small charge kicks ("A general theory of phase noise in
electrical oscillators", Hajimiri and Lee, the sections on the impulse
sensitivity function and on cyclostationary noise sources; "Jitter and phase
noise in ring oscillators", Hajimiri, Limotyrakis and Lee, the section on the
ISF of ring oscillators and its normalisation by the maximum charge swing).
"""

import dataclasses
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy import integrate

from moorclock import corners, measure, model, spice

BOLTZMANN = 1.380649e-23
BAND = (1e6, 125e6)
GRID = np.geomspace(BAND[0], BAND[1], 841)
PS = 1e-12

# ring kicks
RING_NODES = ("a", "b", "c")
KICK_NODE = "a"
KICKS = 24
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
# Kicks are this many cycles apart. The fraction is the golden ratio's, so the
# kicks fall at phases spread evenly over the cycle whatever the exact period.
KICK_SPACING = 8.618
KICK_SKIP = 1.5
KICK_GUARD = 0.05
MIN_FIT_EDGES = 5
MIN_KICKS = 20
OUTLIER_SPREAD = 8
SETTLE = 3e-9
# The phase step of a kick comes from fits over several edges, so 100 steps a
# cycle moved the ring's jitter by at most 1 % against 200 at tt, at half the
# CPU. q_max is read at single instants and moved by up to 7 %, which only the
# printed Gamma carries.
STEPS_A_CYCLE = 100
INSTANTS = 16

# .noise sweeps
NOISE_START = 1e3
NOISE_STOP = 2e8
NOISE_POINTS = 5
SOURCE_SINK = 10e-6

# supply tone
TONE_VOLTS = 10e-3
TONE_HZ = 10e6
# the header ring follows its supply within a few ns, so one tone period after 10 ns is fitted
TONE_SETTLE = 10e-9
TONE_STEPS_A_CYCLE = 50
TONE_MAX_STEP = 2.5e-12
RETRIES = 2

# dividers and PFD
EDGE_STEPS = 4

# noise source of each heading outside the ring, on the text before any comma
SUPPLY_SOURCES = {
    "first stage": "regulator",
    "second stage": "regulator",
    "tail bias": "regulator",
    "cascode bias": "regulator",
    "pass device": "regulator",
    "start-up": "regulator",
    "power-down": "regulator",
    "bypass timer": "regulator",
    "reference": "reference",
    "v-to-i": "reference",
    "fixed-reference filter": "reference",
    "bias": "reference",
    # The buffer runs from vdd and its input is held at each instant, so
    # nothing of it reaches vring. ring_sources checks that it stays so.
    "output buffer": None,
}
# a left-out heading may carry at most this share of the vring noise
LEFT_OUT_SHARE = 0.01
CONTRIBUTORS = 5


# ---- loop transfer functions

@dataclasses.dataclass
class Loop:
    """The charge-pump loop at one lock point: detector gain in A, Kvco in Hz/V, R1, C1 and C2."""
    detector_gain: float
    kvco: float
    n: int
    r1: float
    c1: float
    c2: float

    def __post_init__(self):
        for name in ("detector_gain", "kvco", "n", "r1", "c1", "c2"):
            value = float(getattr(self, name))
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"loop {name} must be positive and finite, not {value}")

    def impedance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        total = self.c1 + self.c2
        pole = self.r1 * self.c1 * self.c2 / total
        return (1 + s * self.r1 * self.c1) / (s * total * (1 + s * pole))

    def gain(self, freq):
        """G = Kd/(2 pi) Z 2 pi Kvco/(N s), at the divider output."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.detector_gain / (2 * np.pi) * self.impedance(freq) * 2 * np.pi * self.kvco / (self.n * s)

    def low_pass(self, freq):
        """Output phase over phase at the PFD input, N G/(1+G)."""
        g = self.gain(freq)
        return self.n * g / (1 + g)

    def high_pass(self, freq):
        """Output phase over the ring's free-running phase, 1/(1+G)."""
        return 1 / (1 + self.gain(freq))

    def pump(self, freq):
        """Output phase over pump current at vctrl, 2 pi/Kd N G/(1+G)."""
        return 2 * np.pi / self.detector_gain * self.low_pass(freq)

    def tuning(self, freq):
        """Output phase over a voltage at the ring's control input, (2 pi Kvco/s)/(1+G)."""
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return 2 * np.pi * self.kvco / s * self.high_pass(freq)

    def resistor(self, freq):
        """Output phase over a voltage in series with R1.

        The voltage reaches vctrl through C1/(C1 + C2 + s R1 C1 C2), while the
        pump is off, and then takes the tuning path.
        """
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r1 * self.c1 * self.c2)
        return divider * self.tuning(freq)


def integrated(freq, psd, band=BAND):
    """Integral of a single-sided PSD over the band, on the samples inside it."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or psd.shape != freq.shape or freq.size < 2:
        raise ValueError("a spectrum needs one value at each of two or more frequencies")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise ValueError("a noise spectrum must be finite and not negative")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must rise strictly")
    if freq[0] > band[0] * (1 + 1e-9) or freq[-1] < band[1] * (1 - 1e-9):
        raise ValueError(f"the spectrum covers {freq[0]:g} to {freq[-1]:g} Hz, not the band {band}")
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    return float(integrate.trapezoid(psd[inside], freq[inside]))


def jitter_seconds(freq, phase_psd, carrier, band=BAND):
    """rms jitter of a carrier whose single-sided phase PSD (rad^2/Hz) is given."""
    return math.sqrt(integrated(freq, phase_psd, band)) / (2 * np.pi * carrier)


def sampled_phase_psd(edge_jitter, rate):
    """Single-sided phase PSD (rad^2/Hz at the edge rate) of white edge jitter sampled once a cycle."""
    sigma = 2 * np.pi * rate * edge_jitter
    return 2 * sigma ** 2 / rate


def tone_jitter(deviation_hz, tone_hz, loop, carrier):
    """rms jitter of the output for a sinusoidal frequency deviation of the ring."""
    peak = deviation_hz / tone_hz * abs(loop.high_pass(tone_hz))
    return peak / math.sqrt(2) / (2 * np.pi * carrier)


# ---- impulse sensitivity function

def kick_responses(edges, kicks, skip=KICK_SKIP, guard=KICK_GUARD):
    """Phase of each kick in its cycle (rad) and the shift it gives the edges after it (s).

    Parabolas are fitted to the edges between kicks, skipping `skip` cycles
    after each kick while the swing recovers. The shift is the step between
    the fit after a kick and the fit before it, both taken at the kick, so a
    slow drift of the period (the regulator settling) drops out.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size == 0:
        raise ValueError("edges and kicks must be non-empty lists of times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(kicks))):
        raise ValueError("an edge or kick time is not finite")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise ValueError("edge and kick times must rise")
    period = float(np.median(np.diff(edges)))
    bounds = np.concatenate(([edges[0] - period], kicks, [edges[-1] + period]))
    phases, shifts, residuals = [], [], []
    for k, kick in enumerate(kicks):
        first = bounds[k] + (skip * period if k else 0.0)
        before = edges[(edges >= first) & (edges < kick - guard * period)]
        after = edges[(edges > kick + skip * period) & (edges < bounds[k + 2] - guard * period)]
        if before.size < MIN_FIT_EDGES or after.size < MIN_FIT_EDGES:
            raise ValueError(f"kick {k} at {kick:.4e} s has {before.size} edges before and {after.size} after it, "
                             f"{MIN_FIT_EDGES} are needed on each side")
        index_before = np.round((before - before[-1]) / period)
        index_after = np.round((after - before[-1]) / period)
        line_before = np.polyfit(index_before, before, 2)
        line_after = np.polyfit(index_after, after, 2)
        at = (kick - before[-1]) / (line_before[1] + line_before[0])
        shifts.append(np.polyval(line_after, at) - np.polyval(line_before, at))
        phases.append(2 * np.pi * (at % 1.0))
        fit = np.concatenate((before - np.polyval(line_before, index_before),
                              after - np.polyval(line_after, index_after)))
        residuals.append(float(np.sqrt(np.mean(fit ** 2))))
    return np.array(phases), np.array(shifts), period, np.array(residuals)


def isf_samples(edges, kicks, charge, spread=OUTLIER_SPREAD):
    """Phase (rad) and sensitivity (rad/C) at each kick: the phase advance per charge injected.

    A kick whose fits leave residuals `spread` times the median is dropped,
    because an edge there has moved for another reason.
    """
    if not (math.isfinite(charge) and charge != 0):
        raise ValueError("the kick charge must be finite and non-zero")
    phases, shifts, period, residuals = kick_responses(edges, kicks)
    keep = residuals <= spread * max(float(np.median(residuals)), 1e-16)
    if np.count_nonzero(keep) < MIN_KICKS:
        raise ValueError(f"only {np.count_nonzero(keep)} kicks have clean fits, {MIN_KICKS} are needed")
    return phases[keep], -2 * np.pi * shifts[keep] / period / charge, period, residuals[keep]


def _periodic(phases, values):
    phases = np.asarray(phases, dtype=float) % (2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or values.shape != phases.shape or phases.size < 4:
        raise ValueError("a periodic function needs four or more samples, one value each")
    order = np.argsort(phases)
    return phases[order], values[order]


def periodic_mean(phases, values):
    """Mean over one cycle of a function sampled at scattered phases (trapezoids, wrapped)."""
    x, y = _periodic(phases, values)
    x = np.concatenate((x, [x[0] + 2 * np.pi]))
    y = np.concatenate((y, [y[0]]))
    return float(integrate.trapezoid(y, x) / (2 * np.pi))


def periodic_interp(phases, values, at):
    x, y = _periodic(phases, values)
    return np.interp(np.asarray(at, dtype=float) % (2 * np.pi), x, y, period=2 * np.pi)


def isf_moments(phases, values):
    """dc and rms of a sampled ISF, over one cycle."""
    dc = periodic_mean(phases, values)
    rms = math.sqrt(periodic_mean(phases, np.asarray(values, dtype=float) ** 2))
    return dc, rms


def ring_phase_psd(freq, isf_phases, isf_values, instant_phases, white, flicker, nodes=len(RING_NODES)):
    """Free-running phase PSD (rad^2/Hz) of the ring from its devices' noise currents.

    `isf_values` is the phase advance per charge (rad/C) on one node, and
    `white[device]` (A^2/Hz at each instant) and `flicker[device]` (A^2/Hz,
    instants by frequencies) are the noise currents into that node at
    `instant_phases`. Each device is an independent source modulated over the
    cycle: white noise takes the rms of its effective ISF, flicker noise its dc
    value. The other stages are alike, so the sum counts `nodes` times.
    """
    freq = np.asarray(freq, dtype=float)
    weight = periodic_interp(isf_phases, isf_values, instant_phases)
    omega = 2 * np.pi * freq
    thermal = nodes * sum(np.mean(weight ** 2 * np.asarray(w)) for w in white.values()) / omega ** 2
    slow = np.zeros_like(freq)
    for spectrum in flicker.values():
        spectrum = np.asarray(spectrum, dtype=float)
        if spectrum.shape != (weight.size, freq.size):
            raise ValueError("flicker spectra must be instants by frequencies")
        slow += np.mean(weight[:, None] * np.sqrt(spectrum), axis=0) ** 2
    return thermal, nodes * slow / omega ** 2


def edge_jitter(noise_current, transition, drive_current):
    """rms timing error of one switching edge: white noise charge over the transition, over the drive current."""
    if not (noise_current >= 0 and transition > 0 and drive_current != 0):
        raise ValueError("edge jitter needs a noise current, a transition time and a drive current")
    return math.sqrt(noise_current * transition / 2) / abs(drive_current)


# ---- ngspice output

def read_raw(path):
    """Real vectors of an ngspice ASCII raw file, by name."""
    path = Path(path)
    if not path.exists():
        raise spice.SimulationError(f"no noise output at {path}")
    lines = path.read_text().splitlines()
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise ValueError(f"{path}: no Variables section")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no variable or point count") from None
    if "complex" in header.get("flags", "") or count < 1 or points < 1:
        raise ValueError(f"{path}: not a real plot with data")
    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) < 2:
            raise ValueError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1].lower())
    if len(names) != count or lines[index + 1 + count].strip() != "Values:":
        raise ValueError(f"{path}: variable list does not match its count")
    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise ValueError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: point indices out of order or values not finite")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def device_spectra(vectors):
    """Each device's total and flicker output noise (V^2/Hz) from a noise plot's vectors.

    A device's total is the onoise vector whose name no other onoise vector
    extends by "_"; its flicker part is the generator named 1overf. The
    totals must add up to onoise_spectrum.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise ValueError("the noise plot lacks frequency or onoise_spectrum")
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    devices = {}
    for name in totals:
        device = name[len("onoise_"):]
        flicker = vectors.get(f"{name}_1overf", np.zeros_like(vectors[name]))
        devices[device] = (vectors[name], flicker)
    # generator vectors whose device has no total of its own
    for name in names:
        if name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            if device not in devices:
                raise ValueError(f"the noise plot has a flicker generator for {device} but no total")
    summed = sum(total for total, _ in devices.values())
    reference = vectors["onoise_spectrum"]
    if not devices or np.any(np.abs(summed - reference) > 0.02 * reference + 1e-40):
        raise ValueError("the devices' noise does not add up to the output noise")
    return devices


# ---- netlist

def parse_subckt(text, name):
    """Ports, devices {instance: (nodes, section)} and X lines [(instance, nodes, subckt)] of one subcircuit."""
    match = re.search(rf"^\s*\.subckt\s+{name}\b(.*?)$(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not match:
        return None
    ports = [port.lower() for port in match.group(1).split() if "=" not in port and port.lower() != "params:"]
    devices, instances = {}, []
    section, fresh = "", True
    for line in match.group(2).splitlines():
        line = line.strip()
        if not line:
            fresh = True
        elif line.startswith("*"):
            if fresh:
                section = line.lstrip("* ").strip()
            fresh = False
        else:
            fresh = False
            fields = line.split("$")[0].split()
            if fields[0][0] in "Nn":
                devices[fields[0].lower()] = ([node.lower() for node in fields[1:5]], section)
            elif fields[0][0] in "RrCc":
                devices[fields[0].lower()] = ([node.lower() for node in fields[1:3]], section)
            elif fields[0][0] in "Xx":
                words = [word.lower() for word in fields[1:] if "=" not in word and word.lower() != "params:"]
                instances.append((fields[0].lower(), words[:-1], words[-1]))
    return ports, devices, instances


def subckt_devices(netlist, name):
    """Devices of a subcircuit: {instance: (nodes, section)}, where the section is the heading above it."""
    parsed = parse_subckt(spice.flatten(netlist), name)
    if parsed is None:
        raise spice.SimulationError(f"{netlist}: no {name} subcircuit")
    return parsed[1]


def block_devices(netlist, name):
    """Devices of a subcircuit and of the subcircuits it instantiates, one level down.

    A nested device is named by its path (xreg.npass) and keeps the heading
    of its own subcircuit. Its ports take the instance's nodes and its inner
    nodes the instance's prefix, so no inner node can pass for a ring node.
    """
    text = spice.flatten(netlist)
    parsed = parse_subckt(text, name)
    if parsed is None:
        raise spice.SimulationError(f"{netlist}: no {name} subcircuit")
    _, devices, instances = parsed
    devices = dict(devices)
    for instance, nodes, subckt in instances:
        inner = parse_subckt(text, subckt)
        if inner is None:
            raise spice.SimulationError(f"{netlist}: {name} instantiates {subckt} ({instance}), which it lacks")
        ports, children, _ = inner
        if len(ports) != len(nodes):
            raise spice.SimulationError(f"{netlist}: {instance} gives {len(nodes)} nodes to {subckt}'s "
                                        f"{len(ports)} ports")
        mapping = {"0": "0", **dict(zip(ports, nodes))}
        for device, (child_nodes, section) in children.items():
            devices[f"{instance}.{device}"] = ([mapping.get(node, f"{instance}.{node}") for node in child_nodes],
                                               section)
    return devices


def device_kind(device):
    """The SPICE letter of a device, nested or not (xreg.npass gives n)."""
    return device.rsplit(".", 1)[-1][0]


def ring_devices(devices):
    """The devices whose drain or source sits on a ring node, or on a node tied to one by a capacitor (the bank)."""
    missing = [node for node in RING_NODES if not any(node in nodes for nodes, _ in devices.values())]
    if missing:
        raise spice.SimulationError(f"the vco block has no ring node {', '.join(missing)}")
    banked = set(RING_NODES)
    for device, (nodes, _) in devices.items():
        if device_kind(device) == "c" and set(nodes) & set(RING_NODES):
            banked |= set(nodes) - {"vss", "0"}
    return {device for device, (nodes, _) in devices.items()
            if device_kind(device) == "n" and (nodes[0] in banked or nodes[2] in banked)}


def local_name(device, instance="xvco"):
    """A flattened device's path inside the instance (n.xvco.xreg.npass gives xreg.npass), or None outside it."""
    parts = device.split(".")
    return ".".join(parts[2:]) if len(parts) >= 3 and parts[1] == instance else None


def known_device(device, devices, instance="xvco"):
    """local_name of a device in a .noise plot; one inside the instance that the netlist lacks fails."""
    local = local_name(device, instance)
    if local is not None and local not in devices:
        raise spice.SimulationError(f"the .noise output has {device}, which the parse of the {instance} "
                                    f"block does not know")
    return local


def supply_group(section):
    """The noise source a heading outside the ring belongs to, or None for one left out."""
    key = section.split(",")[0].strip().lower()
    if key not in SUPPLY_SOURCES:
        raise spice.SimulationError(f"the heading {section!r} is in neither the regulator nor the reference "
                                    f"source, add it to SUPPLY_SOURCES")
    return SUPPLY_SOURCES[key]


def noisy(device):
    return device_kind(device) in "nr"


# ---- runs

def run_deck(ctx, name, body, control, tstop=None):
    """One ngspice run of `body` with `control` lines; returns its log. Fails on any error line."""
    deck = ctx.dir / f"{name}.sp"
    log = ctx.dir / f"{name}.log"
    if log.exists():
        log.unlink()
    lines = [f"* moorclock noise {name}", f'.include "{ctx.header}"', f'.include "{ctx.netlist}"',
             body.strip(), ".control", "set num_threads=1", f"pre_osdi {corners.OSDI}"]
    lines += list(control)
    if tstop is not None:
        lines += ["let moorclock_tend = time[length(time)-1]", 'echo "moorclock_tend = $&moorclock_tend"']
    lines += [".endc", ".end", ""]
    deck.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ctx.dir, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    log.write_text(text)
    fatal = [line for line in text.splitlines()
             if re.search(r"^\s*(Error|error)\b|Timestep too small|simulation\(s\) aborted|"
                          r"doAnalyses|no such vector|Too many iterations", line)]
    if fatal:
        raise spice.SimulationError(f"{name}: {fatal[0].strip()} (see {log})")
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    if tstop is not None:
        tend = spice.read_values(text).get("moorclock_tend")
        if tend is None or tend < tstop * (1 - 1e-6):
            raise spice.SimulationError(f"{name}: transient stopped at {tend} s, before {tstop} s (see {log})")
    return text


@dataclasses.dataclass
class Point:
    """The ring's operating point at one N: band, lock vctrl and the loop there."""
    n: int
    band: int
    vctrl: float
    frequency: float
    loop: Loop


def operating_points(params, table):
    """At each N, the lock point of the band the search keeps (count nearest 64) and its loop."""
    points = []
    for n in model.RATIOS:
        rows = [row for row in table if row["n"] == n]
        if not rows:
            raise ValueError(f"no lock point at N = {n}")
        row = min(rows, key=lambda row: abs(row["count"] - model.WINDOW))
        loop = Loop(detector_gain=row["gain"], kvco=row["kvco_hz_per_v"], n=n, r1=params.r1, c1=params.c1, c2=params.c2)
        points.append(Point(n=n, band=row["band"], vctrl=row["vctrl"], frequency=n * model.FREF, loop=loop))
    return points


def ring_deck(ctx, point, supply=None, extra=(), loads=False):
    vdd = ctx["vdd"]
    lines = ["Vdd vdd 0 {vdd}",
             f"Vvco vddvco 0 {supply or '{vdd}'}",
             "Vpd pd 0 0",
             f"Vctrl vctrl 0 {point.vctrl:.6g} ac 1"]
    lines += [f"Vband{bit} band{bit} 0 {vdd * ((point.band >> bit) & 1):.6g}" for bit in range(4)]

    # The ring takes no current from ib_vco, whose diode only needs a sink.
    lines += [f"Iib ib_vco 0 {SOURCE_SINK:g}",
              "Xvco vddvco 0 pd vctrl ib_vco band3 band2 band1 band0 ck vco"]
    lines += model.bench_module("vco").loads(ctx) if loads else ["Cck ck 0 {cwire}"]
    return "\n".join(lines + list(extra))


def kick_times(point):
    period = 1.0 / point.frequency
    first = SETTLE + KICK_SPACING * period
    return first + KICK_SPACING * period * np.arange(KICKS)


def ring_kicks(ctx, point, steps=STEPS_A_CYCLE):
    """One transient with KICKS charge kicks into the ring's kick node; edges, waveforms and kick times."""
    period = 1.0 / point.frequency
    kicks = kick_times(point)
    tstop = float(f"{kicks[-1] + KICK_SPACING * period:.4e}")
    pulse = ["0 0"]
    for kick in kicks:
        pulse += [f"{kick - KICK_WIDTH / 2:.6e} 0", f"{kick:.6e} {2 * KICK_CHARGE / KICK_WIDTH:.6e}",
                  f"{kick + KICK_WIDTH / 2:.6e} 0"]
    node = f"xvco.{KICK_NODE}"
    vectors = [f"v(xvco.{ring})" for ring in RING_NODES] + ["v(xvco.vring)"]
    name = f"isf_n{point.n}"
    data = ctx.dir / f"{name}.dat"

    # A run that stops with "timestep too small" (seen at ff_cold, N = 16, at
    # ib_vco while the ring starts) is repeated with twice the steps a cycle,
    # and the stopped run's log is kept under a name of its own.
    for attempt in range(RETRIES + 1):
        body = ring_deck(ctx, point, extra=[
            f"Ikick 0 {node} PWL({' '.join(pulse)})",
            f".ic v({node})=0",
            ".options method=trap",
            f".tran {period / steps:.4g} {tstop:.6g} 0 {period / steps:.4g}"])
        if data.exists():
            data.unlink()
        try:
            run_deck(ctx, name, body, ["run", "set wr_singlescale", "set wr_vecnames",
                                       f"wrdata {data} " + " ".join(vectors)], tstop=tstop)
            break
        except spice.SimulationError as error:
            if attempt == RETRIES or "Timestep too small" not in str(error):
                raise
            stopped = ctx.dir / f"{name}_stopped_{steps}.log"
            (ctx.dir / f"{name}.log").replace(stopped)
            print(f"note: {name} repeated at {2 * steps} steps a cycle, the solver stopped on {steps} "
                  f"(see {stopped.name})", flush=True)
            steps *= 2
    wave = spice.read_wrdata(data)
    t = wave["time"]
    settled = (t > SETTLE / 2) & (t < kicks[0] - period)
    swing = wave[f"v({node})"][settled]
    level = 0.5 * (swing.min() + swing.max())
    edges = measure.crossings(t, wave[f"v({node})"], level, "rise")
    edges = edges[edges > SETTLE / 2]
    return {"time": t, "wave": wave, "edges": edges, "kicks": kicks, "level": level,
            "swing": float(swing.max() - swing.min())}


def node_capacitance(run, period):
    """Capacitance of the kick node: the charge over the step it makes against the cycle before."""
    t, v = run["time"], run["wave"][f"v(xvco.{KICK_NODE})"]
    steps = []
    for kick in run["kicks"]:
        after = kick + KICK_WIDTH
        steps.append(np.interp(after, t, v) - np.interp(after - period, t, v))
    steps = np.abs(np.array(steps))
    if np.median(steps) <= 0:
        raise spice.SimulationError("the kicks leave no step on the node")
    return KICK_CHARGE / float(np.median(steps))


def instants(run, point):
    """Node voltages at INSTANTS times spread over the last settled cycle before the first kick."""
    period = 1.0 / point.frequency
    edges = run["edges"][run["edges"] < run["kicks"][0] - 2 * period]
    if edges.size < 2:
        raise spice.SimulationError("no whole settled cycle before the first kick")
    start, cycle = edges[-2], edges[-1] - edges[-2]
    times = start + cycle * np.arange(INSTANTS) / INSTANTS
    values = {ring: np.interp(times, run["time"], run["wave"][f"v(xvco.{ring})"]) for ring in RING_NODES + ("vring",)}
    return 2 * np.pi * np.arange(INSTANTS) / INSTANTS, values


def frozen_noise(ctx, point, values):
    """.noise with the ring's nodes held at each instant: current noise into the kick node, and vring."""
    sources = [f"V{ring} xvco.{ring} 0 {values[ring][0]:.6g}" for ring in RING_NODES]
    body = ring_deck(ctx, point, extra=sources + [
        f"Hsense sense 0 V{KICK_NODE} 1",
        f".nodeset v(xvco.vring)={float(np.mean(values['vring'])):.6g}"])
    # the summary count of 1 keeps every device's own spectrum
    sweep = f"dec {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g} 1"
    control = ["set sqrnoise", "set filetype=ascii"]
    plots = 0
    files = []
    for k in range(INSTANTS):
        control += [f"alter v{ring} dc = {values[ring][k]:.6g}" for ring in RING_NODES]
        for output, tag in (("v(sense)", "node"), ("v(xvco.vring)", "supply")):
            plots += 2
            path = ctx.dir / f"noise_n{point.n}_{k}_{tag}.raw"
            if path.exists():
                path.unlink()
            files.append(path)
            control += [f"noise {output} vctrl {sweep}", f"setplot noise{plots - 1}", f"write {path}"]
    run_deck(ctx, f"noise_n{point.n}", body, control)
    return [(read_raw(files[2 * k]), read_raw(files[2 * k + 1])) for k in range(INSTANTS)]


def on_grid(freq, values, grid=GRID):
    """A spectrum moved onto the integration grid, linear in log-log."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=float)
    if freq[0] > grid[0] * (1 + 1e-9) or freq[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError("the noise sweep does not cover the band")
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(values, 1e-300))))


def clean_kicks(ctx, point):
    """The kick run and its ISF samples, repeated once at twice the steps a cycle when too few fits are clean.

    At 100 steps a cycle the solver's own error can spoil a few edge fits
    (ss_hot, N = 16, left 19 clean kicks of 24).
    """
    run = ring_kicks(ctx, point)
    try:
        return run, isf_samples(run["edges"], run["kicks"], KICK_CHARGE)
    except ValueError as error:
        kept = ctx.dir / f"isf_n{point.n}_unclean.log"
        (ctx.dir / f"isf_n{point.n}.log").replace(kept)
        print(f"note: isf_n{point.n} repeated at {2 * STEPS_A_CYCLE} steps a cycle, {error} "
              f"(see {kept.name})", flush=True)
    run = ring_kicks(ctx, point, steps=2 * STEPS_A_CYCLE)
    return run, isf_samples(run["edges"], run["kicks"], KICK_CHARGE)


def ring_sources(ctx, point, devices):
    """Ring thermal and flicker, regulator and reference phase PSDs at the output, and the ISF figures.

    The third result holds each vring device's own phase PSD at the output,
    for the list of the largest contributors.
    """
    run, (phases, values, period, residuals) = clean_kicks(ctx, point)
    capacitance = node_capacitance(run, period)
    q_max = capacitance * run["swing"]
    dc, rms = isf_moments(phases, values * q_max)
    with open(ctx.dir / f"isf_n{point.n}.csv", "w") as handle:
        handle.write("phase_rad,gamma\n")
        for phase, value in sorted(zip(phases, values * q_max)):
            handle.write(f"{phase:.5f},{value:.5f}\n")

    instant_phases, voltages = instants(run, point)
    plots = frozen_noise(ctx, point, voltages)
    ring = ring_devices(devices)
    white, flicker = {}, {}
    referred = {}
    for k, (node, rail) in enumerate(plots):
        freq = node["frequency"]
        for device, (total, slow) in device_spectra(node).items():
            # the supply's noise reaches the node through the ring's devices too, and counts at vring
            if known_device(device, devices) not in ring:
                continue
            white.setdefault(device, np.zeros(INSTANTS))[k] = on_grid(freq, np.maximum(total - slow, 0))[-1]
            flicker.setdefault(device, np.zeros((INSTANTS, GRID.size)))[k] = on_grid(freq, slow)
        gain = rail["onoise_spectrum"][0] / rail["inoise_spectrum"][0]
        for device, (total, _) in device_spectra(rail).items():
            local = known_device(device, devices)
            if local is None or local in ring:
                continue
            referred.setdefault(local, np.zeros(GRID.size))
            referred[local] += on_grid(rail["frequency"], total) / gain / INSTANTS
    thermal, slow = ring_phase_psd(GRID, phases, values, instant_phases, white, flicker)
    high = np.abs(point.loop.high_pass(GRID)) ** 2
    tuning = np.abs(point.loop.tuning(GRID)) ** 2
    psd = {"ring_thermal": thermal * high, "ring_flicker": slow * high}
    contributors, left_out = {}, {}
    for local, spectrum in referred.items():
        group = supply_group(devices[local][1])
        if group is None:
            left_out[local] = spectrum
            continue
        contributors[local] = spectrum * tuning
        psd[group] = psd.get(group, 0) + contributors[local]

    # a left-out heading that starts to load vring must fail rather than vanish
    vring_power = integrated(GRID, sum(referred.values())) if referred else 0.0
    if left_out and integrated(GRID, sum(left_out.values())) > LEFT_OUT_SHARE * vring_power:
        largest = max(left_out, key=lambda local: integrated(GRID, left_out[local]))
        raise spice.SimulationError(f"N = {point.n}: devices under a left-out heading carry over "
                                    f"{100 * LEFT_OUT_SHARE:g} % of the vring noise (largest {largest}, "
                                    f"under {devices[largest][1]!r})")
    figures = {"gamma_rms": rms, "gamma_dc": dc, "q_max_fc": q_max * 1e15, "kick_share": KICK_CHARGE / q_max,
               "fit_residual_fs": float(np.median(residuals)) * 1e15, "period_ps": period / PS,
               "vring_v": float(np.mean(voltages["vring"]))}
    return psd, figures, contributors


def pump_noise(ctx, point, vctrl):
    """Noise current (A^2/Hz) of the pump and of the bias, into vctrl held at the lock point with both switches on."""
    cp = model.bench_module("cp")
    body = cp.SUPPORT + cp.bias() + "\n".join([
        f"Vctrl vctrl 0 {vctrl:.6g} ac 1",
        "Xcp vdd 0 hi lo hi lo lo ib_cp vctrl cp",
        "Hsense sense 0 Vctrl 1"])
    path = ctx.dir / f"pump_noise_n{point.n}.raw"
    if path.exists():
        path.unlink()
    run_deck(ctx, f"pump_noise_n{point.n}", body,
             ["set sqrnoise", "set filetype=ascii", f"noise v(sense) vctrl dec {NOISE_POINTS} {BAND[0] / 10:g} {NOISE_STOP:g} 1",
              "setplot noise1", f"write {path}"])
    plot = read_raw(path)
    groups = {"pump": np.zeros(GRID.size), "bias": np.zeros(GRID.size)}
    for device, (total, _) in device_spectra(plot).items():
        groups["pump" if ".xcp." in device else "bias"] += on_grid(plot["frequency"], total)
    return groups


def supply_tone(ctx, point):
    """Peak frequency deviation of the ring for a TONE_VOLTS tone at TONE_HZ on its supply."""
    period = 1.0 / point.frequency
    tstop = TONE_SETTLE + 1 / TONE_HZ
    supply = f"SIN({{vdd}} {TONE_VOLTS:g} {TONE_HZ:g})"
    step = min(period / TONE_STEPS_A_CYCLE, TONE_MAX_STEP)
    name = f"tone_n{point.n}"
    data = ctx.dir / f"{name}.dat"

    # A run that stops with "timestep too small" (seen at the vco's pd
    # inverter, whose supply carries the tone) is repeated at half the step.
    for attempt in range(RETRIES + 1):
        body = ring_deck(ctx, point, supply=supply, extra=[
            f".ic v(xvco.{KICK_NODE})=0", ".options method=trap", f".tran {step:.4g} {tstop:.6g} 0 {step:.4g}"])
        if data.exists():
            data.unlink()
        try:
            run_deck(ctx, name, body, ["run", "set wr_singlescale", "set wr_vecnames",
                                       f"wrdata {data} v(xvco.{KICK_NODE})"], tstop=tstop)
            break
        except spice.SimulationError as error:
            if attempt == RETRIES or "Timestep too small" not in str(error):
                raise
            print(f"note: {name} repeated at half the step, the solver stopped on the first (see its log)", flush=True)
            step /= 2
    wave = spice.read_wrdata(data)
    t, v = wave["time"], wave[f"v(xvco.{KICK_NODE})"]
    late = t > tstop / 2
    level = 0.5 * (v[late].min() + v[late].max())
    edges = measure.crossings(t, v, level, "rise")
    return tone_deviation(edges, TONE_HZ, tstop - 1 / TONE_HZ, tstop)


def tone_deviation(edges, tone_hz, start, stop):
    """Mean frequency and the amplitude of its component at tone_hz, from edges over whole tone cycles."""
    edges = np.asarray(edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise ValueError("too few edges to read the frequency's tone")
    middle = 0.5 * (edges[1:] + edges[:-1])
    freq = 1.0 / np.diff(edges)
    omega = 2 * np.pi * tone_hz
    columns = np.column_stack([np.ones_like(middle), middle - middle[0], np.cos(omega * middle),
                               np.sin(omega * middle)])
    fit, *_ = np.linalg.lstsq(columns, freq, rcond=None)
    return float(fit[0]), float(math.hypot(fit[2], fit[3]))


def block_nodes(netlist, name, ports):
    """Top-level names of every node of one instance: its ports mapped, its own nodes prefixed."""
    devices = subckt_devices(netlist, name)
    text = spice.flatten(netlist)
    header = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.I | re.M).group(1).lower().split()
    if len(header) != len(ports):
        raise ValueError(f"{name} has ports {header}, {len(ports)} given")
    mapping = dict(zip(header, ports))
    nodes = {node for nodes, _ in devices.values() for node in nodes}
    inner = sorted(node for node in nodes if node not in mapping and node != "0")
    return mapping, inner


def frozen_edge(ctx, name, body, forced, output, drive_source):
    """White noise current (A^2/Hz) and current into `output` with every node in `forced` held at its value."""
    held = sorted((node, value) for node, value in forced.items() if node != output)
    lines = [body] + [f"Vf{k} {node} 0 {value:.6g}" for k, (node, value) in enumerate(held)]
    lines += [f"Vsense {output} 0 {forced_output(forced, output):.6g}", "Hsense sense 0 Vsense 1"]
    path = ctx.dir / f"{name}.raw"
    if path.exists():
        path.unlink()
    text = run_deck(ctx, name, "\n".join(lines),
                    ["set sqrnoise", "set filetype=ascii", "op", "let drive = i(vsense)",
                     'echo "moorclock_drive = $&drive"', f"noise v(sense) {drive_source} dec {EDGE_STEPS} 1e8 1e10 1",
                     "setplot noise1", f"write {path}"])
    drive = spice.read_values(text).get("moorclock_drive")
    if drive is None:
        raise spice.SimulationError(f"{name}: no drive current printed")
    plot = read_raw(path)
    white = sum(np.maximum(total - slow, 0) for total, slow in device_spectra(plot).values())
    return float(white[-1]), drive


def forced_output(forced, output):
    if output not in forced:
        raise ValueError(f"no value for the output node {output}")
    return forced[output]


def switching_stages(t, waves, start, stop, level):
    """How many nodes cross `level` between start and stop (each node once)."""
    count = 0
    for wave in waves.values():
        crossings = measure.crossings(t, wave, level, "both")
        count += int(np.any((crossings > start) & (crossings <= stop)))
    return count


def edge_estimate(ctx, name, t, waves, body, clock, output, drive_source, vdd):
    """Jitter of the output's first rising edge after settling, from .noise at its switching point.

    Every node that switches between the clock edge before it and the output
    edge counts as one stage, and each stage is taken to add as much as the
    output stage.
    """
    rises = measure.crossings(t, waves[output], vdd / 2, "rise")
    rises = rises[rises > t[-1] / 2]
    if rises.size == 0:
        raise spice.SimulationError(f"{name}: {output} does not rise in the second half of the run")
    edge = float(rises[0])
    clocks = measure.crossings(t, waves[clock], vdd / 2, "rise")
    clocks = clocks[clocks < edge]
    if clocks.size == 0:
        raise spice.SimulationError(f"{name}: no {clock} edge before the {output} edge")
    forced = {node: float(np.interp(edge, t, wave)) for node, wave in waves.items()}
    slope = float(np.interp(edge, t, np.gradient(waves[output], t)))
    white, drive = frozen_edge(ctx, name, body, forced, output, drive_source)
    stages = switching_stages(t, waves, clocks[-1], edge, vdd / 2)
    transition = vdd / abs(slope)
    return edge_jitter(white, transition, drive) * math.sqrt(max(stages, 1)), stages


def saved_waves(path, nodes, absent, short):
    """A run's saved vectors and the node waveforms an edge estimate needs; a missing run or node fails."""
    if not path.exists():
        raise spice.SimulationError(absent)
    out = spice.read_wrdata(path)
    missing = [node for node in nodes if f"v({node})" not in out]
    if missing:
        raise spice.SimulationError(f"{short} {', '.join(missing[:3])}")
    return out, {node: out[f"v({node})"] for node in nodes}


def divider_jitter(ctx, n=model.RATIOS[-1]):
    """Edge jitter of the feedback divider's output, at N and its own target frequency.

    The waveforms come from the model's divider-delay run at N in the same
    folder, which saves every node of the chain, so the deck is not run twice.
    """
    div = model.bench_module("div")
    vdd = ctx["vdd"]
    nodes = model.divider_nodes(ctx)
    out, waves = saved_waves(ctx.dir / f"divdelay_n{n}.dat", nodes,
                             f"no divider-delay run at N = {n} in {ctx.dir} to take the edge from",
                             f"run divdelay_n{n} saved no")
    body = "\n".join(["Vdd vdd 0 {vdd}", "Vdiv vdiv 0 {vdd} ac 1", div.chain("vdiv"), div.selection(n)])
    return edge_estimate(ctx, f"edge_div_n{n}_noise", out["time"], waves, body, "ck", "fb", "vdiv", vdd)


def pfd_jitter(ctx):
    """Edge jitter of the PFD's UP output driving the pump, from a reference edge at lock.

    The waveforms come from the model's overlap run in the same folder (the
    PFD driving the pump with aligned inputs at 0.325 V), which saves every
    PFD node, so the deck is not run twice.
    """
    cp = model.bench_module("cp")
    vdd = ctx["vdd"]
    nodes = model.pfd_nodes(ctx)
    out, waves = saved_waves(ctx.dir / "overlap.dat", nodes,
                             f"no overlap run in {ctx.dir} to take the PFD's switching point from",
                             "the overlap run saved no")
    static = cp.SUPPORT.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 {vdd} ac 1") + cp.bias() + "\n".join([
        "Vctrl vctrl 0 0.325", "Xpfd vdd 0 ref fb up upb dn dnb pfd", "Xcp vdd 0 up upb dn dnb lo ib_cp vctrl cp"])
    return edge_estimate(ctx, "edge_pfd_noise", out["time"], waves, static, "ref", "up", "vdd", vdd)


# ---- budget

SOURCES = ("ring_thermal", "ring_flicker", "regulator", "reference", "pump", "bias", "filter", "dividers")
# Names in the datasheet's jitter table and the phase-noise plot. The
# regulator's reference is named as such, so that no reader takes it for ref.
LABELS = {
    "ring_thermal": "ring, thermal",
    "ring_flicker": "ring, flicker",
    "regulator": "regulator (amplifier and pass device)",
    "reference": "regulator reference and V-to-I",
    "pump": "pump",
    "bias": "bias",
    "filter": "R1",
    "dividers": "dividers and PFD",
}


def budget(ctx, params, table):
    """Output jitter by source at every N; emits the worst N's figures. Returns the spectra by N."""
    start = spice.cpu_seconds()
    devices = block_devices(ctx.netlist, "vco")
    if not any("vring" in nodes for nodes, _ in devices.values()):
        raise spice.SimulationError("the vco block has no vring node (xvco.vring), which the regulator and "
                                    "reference sources are read at")
    ring = ring_devices(devices)

    # every heading outside the ring is checked here, before the long runs
    groups = {device: supply_group(section) for device, (_, section) in devices.items()
              if noisy(device) and device not in ring}
    if any(device.rsplit(".", 1)[-1] == "npass" for device in devices) and "regulator" not in groups.values():
        headings = ", ".join(key for key, group in SUPPLY_SOURCES.items() if group == "regulator")
        raise spice.SimulationError(f"the vco block has Npass but no device under a regulator heading ({headings})")
    points = operating_points(params, table)
    kelvin = ctx["temp"] + 273.15

    # edges of the dividers and the PFD (both PFD edges count)
    divider, divider_stages = divider_jitter(ctx)
    pfd, pfd_stages = pfd_jitter(ctx)
    edge = math.sqrt(divider ** 2 + 2 * pfd ** 2)
    print(f"note: divider edge {divider / PS * 1e3:.1f} fs ({divider_stages} stages), PFD edge "
          f"{pfd / PS * 1e3:.1f} fs ({pfd_stages} stages), from .noise at each output's switching point with "
          f"every node held, runs divdelay_n24 and overlap", flush=True)

    # supply tone on the ring at N = 24
    tone_point = points[-1]
    mean, deviation = supply_tone(ctx, tone_point)
    pushing = 100 * deviation / mean
    print(f"note: a {TONE_VOLTS * 1e3:g} mV tone at {TONE_HZ / 1e6:g} MHz on the ring's supply moves it by "
          f"{pushing:.4f} % (run tone_n{tone_point.n}, band {tone_point.band}, {tone_point.vctrl:.3f} V)", flush=True)

    results = {}
    for point in points:
        loop = point.loop
        psd, figures, contributors = ring_sources(ctx, point, devices)
        pump = pump_noise(ctx, point, point.vctrl)
        duty = params.overlap / model.PERIOD
        for group in ("pump", "bias"):
            psd[group] = pump[group] * duty * np.abs(loop.pump(GRID)) ** 2
        psd["filter"] = 4 * BOLTZMANN * kelvin * loop.r1 * np.abs(loop.resistor(GRID)) ** 2
        psd["dividers"] = sampled_phase_psd(edge, model.FREF) * np.abs(loop.low_pass(GRID)) ** 2
        jitter = {source: jitter_seconds(GRID, psd[source], point.frequency) for source in psd}
        total = jitter_seconds(GRID, sum(psd.values()), point.frequency)
        determined = tone_jitter(deviation / mean * point.frequency, TONE_HZ, loop, point.frequency)
        results[point.n] = dict(point=point, psd=psd, jitter=jitter, total=total, supply=determined, figures=figures,
                                contributors=contributors)
        print(f"note: N = {point.n}, band {point.band}, lock at {point.vctrl:.3f} V, Kvco "
              f"{loop.kvco / 1e9:.2f} GHz/V, detector gain {loop.detector_gain * 1e6:.1f} uA: ISF Gamma_rms {figures['gamma_rms']:.3f}, "
              f"Gamma_dc {figures['gamma_dc']:.3f} (q_max {figures['q_max_fc']:.1f} fC, kick "
              f"{100 * figures['kick_share']:.1f} % of it, fit residual {figures['fit_residual_fs']:.1f} fs, "
              f"vring {figures['vring_v']:.3f} V), runs isf_n{point.n} and noise_n{point.n}", flush=True)
        print(f"note: N = {point.n} jitter " + ", ".join(f"{source} {value / PS:.3f} ps"
                                                         for source, value in jitter.items())
              + f", total {total / PS:.3f} ps, supply tone {determined / PS:.3f} ps", flush=True)
        write_spectra(ctx.dir / f"phase_noise_n{point.n}.csv", psd, point)

    worst = max(results, key=lambda n: results[n]["total"])
    print(f"note: jitter figures are estimates from simulated sensitivities and device noise (.noise at the "
          f"ring's instants and the blocks' bias points, ISF from {KICKS} charge kicks), integrated from "
          f"{BAND[0] / 1e6:g} to {BAND[1] / 1e6:g} MHz at the worst N = {worst}", flush=True)
    for source in SOURCES:
        if source in results[worst]["jitter"]:
            spice.emit(f"jitter_{source}_ps", results[worst]["jitter"][source] / PS, "{:.4g}")
        else:
            print(f"note: no {source} source in this design", flush=True)
    spice.emit("jitter_rms_ps", results[worst]["total"] / PS, "{:.4g}")
    print_contributors(results[worst])
    print("note: supply ripple is deterministic jitter, apart from the random figure, from a transient with the "
          "tone on the ring's supply", flush=True)
    spice.emit("ring_tone_deviation_pct", pushing, "{:.4g}")
    spice.emit("jitter_supply_det_ps", max(result["supply"] for result in results.values()) / PS, "{:.4g}")
    spice.emit("noise_cpu_s", spice.cpu_seconds() - start, "{:.0f}")
    return results


def print_contributors(result, count=CONTRIBUTORS):
    """The devices that load vring most at one N, with their jitter and share of the vring sources' variance."""
    contributors = result["contributors"]
    power = {local: integrated(GRID, spectrum) for local, spectrum in contributors.items()}
    total = sum(power.values())
    if total <= 0:
        return
    point = result["point"]
    largest = sorted(power, key=power.get, reverse=True)[:count]
    parts = [f"{local} {jitter_seconds(GRID, contributors[local], point.frequency) / PS:.3f} ps "
             f"({100 * power[local] / total:.1f} %)" for local in largest]
    print(f"note: N = {point.n} largest vring contributors, by jitter and share of the regulator and reference "
          f"variance: " + ", ".join(parts), flush=True)


def write_spectra(path, psd, point):
    """Output phase noise L(f) in dBc/Hz by source, single sideband."""
    sources = list(psd)
    with open(path, "w") as handle:
        handle.write(f"# N = {point.n}, band {point.band}, vctrl {point.vctrl:.4f} V\n")
        handle.write("freq_hz," + ",".join(sources) + ",total\n")
        total = sum(psd.values())
        for k, freq in enumerate(GRID[::8]):
            values = [psd[source][8 * k] for source in sources] + [total[8 * k]]
            handle.write(f"{freq:.6e}," + ",".join(f"{10 * math.log10(max(v / 2, 1e-30)):.2f}" for v in values) + "\n")


def plot(source, target, title):
    """Phase noise by source from a phase_noise_nN.csv."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with open(source) as handle:
        rows = [line.strip().split(",") for line in handle if not line.startswith("#")]
    names, data = rows[0], np.array(rows[1:], dtype=float)
    fig, axis = plt.subplots(figsize=(5.6, 3.6), dpi=80)
    for column, name in enumerate(names[1:], start=1):
        style = "k-" if name == "total" else "-"
        axis.semilogx(data[:, 0], data[:, column], style, linewidth=1.6 if name == "total" else 1.0,
                      label=LABELS.get(name, name))
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=8)
    axis.set_ylim(bottom=max(float(np.min(data[:, 1:])), float(np.max(data[:, -1])) - 60))
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="noise")
    parser.add_argument("spectra", help="phase_noise_nN.csv from the model bench's run folder")
    parser.add_argument("--out", required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    plot(args.spectra, args.out, args.title)


if __name__ == "__main__":
    main()

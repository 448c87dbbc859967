"""Behavioural loop model: block parameters, deck builder and runs."""

import dataclasses
import importlib.util
import json
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from moorclock import measure, spice

ROOT = spice.ROOT
BENCHES = ROOT / "benches"
OSDI = ROOT / "build" / "model" / "vco_phase.osdi"
LOGIC = ROOT / "build" / "logic" / "moorclock_cosim.so"
LPF = spice.BLOCKS / "lpf.sp"

FREF = 250e6
PERIOD = 1.0 / FREF
RATIOS = (16, 20, 24)
NSEL = {16: (0, 0), 20: (0, 1), 24: (1, 0)}
VCTRL_LOW, VCTRL_HIGH = 0.2, 0.45
WINDOW = 64
PS = 1e-12

CONTROLS = ("band3", "band2", "band1", "band0", "nsel1", "nsel0", "hold", "preset", "sel", "rstb", "pd")
LOGIC_INPUTS = ("ref", "fb", "rst_n", "on_byp", "reg_we", "reg_addr2", "reg_addr1", "reg_addr0") + tuple(
    f"reg_wdata{bit}" for bit in range(7, -1, -1))
LOGIC_OUTPUTS = tuple(f"reg_rdata{bit}" for bit in range(7, -1, -1)) + CONTROLS
STATUS_BITS = ("locked", "cal_done", "cal_fail", "ref_lost", "lock_lost", "on_bypass")
STATUS_ADDR = 2
STATUS_SETTLE = 0.1e-9

# Steps. The oscillator holds the step to EDGE_STEP around every fb edge by
# itself, so the PFD sees fb within that of its true time. Between edges the
# step may grow to MAX_STEP, or to CK_STEP when the ring's own clock drives
# the output mux, because a 6 GHz edge needs 20 ps or less.
EDGE_STEP = 0.5 * PS
MAX_STEP = 50 * PS
CK_STEP = 20 * PS
DIGITAL_DELAY = 1 * PS
FLOP_DELAY = 1 * PS
CURRENT_RAMP = 10 * PS
# A reference edge rises in REF_EDGE, so the PFD's bridge sees it within
# half of that from its mid point.
REF_EDGE = 1 * PS
CONTROL_EDGE = 10 * PS
SOURCE_OHMS = 1e3
PRESET_OHMS = 1e3

# short block runs
DIV_START_CYCLES = 16
OVERLAP_CYCLES = 3
OVERLAP_VCTRL = 0.325
# vmid settles within 5 mV in about 50 ns at tt and by 210 ns to the microvolt
BIAS_WINDOW = 400e-9
BIAS_POINTS = 48
CHARGE_TAIL = 300 * PS


@dataclasses.dataclass
class Params:
    corner: str
    vdd: float
    vctrl: list
    band_map: list
    pump_vctrl: list
    i_up: list
    i_dn: list
    up_on: float
    up_off: float
    dn_on: float
    dn_off: float
    overlap: float
    divider_delay: dict
    vmid_time: list
    vmid_value: list
    r1: float
    c1: float
    c2: float
    sources: dict = dataclasses.field(default_factory=dict)
    # cp bench detector_gain(): gain_a, gain_20ps_a, dc_a and ratio, or empty when not measured
    detector: dict = dataclasses.field(default_factory=dict)
    # codes with a whole curve; the others were measured at vmid alone and are flat
    curves: list = dataclasses.field(default_factory=lambda: list(range(16)))

    def save(self, path):
        Path(path).write_text(json.dumps(dataclasses.asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["divider_delay"] = {int(n): value for n, value in data["divider_delay"].items()}
        return cls(**data)

    def frequency(self, code, vctrl):
        """The band map's frequency, piecewise linear in vctrl and held at the ends."""
        return table(self.vctrl, self.band_map[code], vctrl)

    def kvco(self, code, vctrl):
        """Slope of the band map at vctrl, from the segment that holds it."""
        grid = np.asarray(self.vctrl)
        freqs = np.asarray(self.band_map[code])
        k = int(np.clip(np.searchsorted(grid, vctrl, side="right") - 1, 0, grid.size - 2))
        return float((freqs[k + 1] - freqs[k]) / (grid[k + 1] - grid[k]))

    def icp(self, vctrl):
        """Mean of the UP and DOWN DC currents at vctrl."""
        return 0.5 * (table(self.pump_vctrl, self.i_up, vctrl) + table(self.pump_vctrl, self.i_dn, vctrl))

    def pump_scale(self):
        """Factor on both pump currents in the deck, so the model's PFD has the measured small-signal gain.

        A parameter set without the detector gain drives the pump at its DC
        current, as an ideal PFD would.
        """
        if not self.detector:
            return 1.0
        ratio = float(self.detector["ratio"])
        if not (np.isfinite(ratio) and 0.5 < ratio < 4):
            raise ValueError(f"detector gain ratio {ratio} is not a plausible one")
        return ratio

    def gain(self, vctrl):
        """Small-signal detector gain at vctrl in A, the DC current times the measured ratio."""
        if not self.detector:
            raise ValueError(f"no detector gain was measured at {self.corner}")
        return self.icp(vctrl) * self.pump_scale()

    def vmid(self):
        return float(self.vmid_value[-1])


def table(x_points, y_points, x):
    """Piecewise linear table, held at its end values outside the points."""
    xs = np.asarray(x_points, dtype=float)
    ys = np.asarray(y_points, dtype=float)
    if xs.ndim != 1 or xs.size < 2 or ys.shape != xs.shape:
        raise ValueError("a table needs at least two points and one value for each")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise ValueError("table holds a value that is not finite")
    if np.any(np.diff(xs) <= 0):
        raise ValueError("table points must rise strictly")
    return np.interp(x, xs, ys)


def search_count(params, code, target, window=WINDOW):
    """fb edges of a band at vmid over a search window, without quantisation."""
    return window * float(params.frequency(code, params.vmid())) / target


def logic_build(library=LOGIC):
    """TOL and WAIT of the logic library, from the build folder that holds the same file."""
    library = Path(library)
    if not library.exists():
        raise ValueError(f"no logic library at {library}")
    data = library.read_bytes()
    for folder in sorted(library.parent.glob("tol*_wait*")):
        match = re.fullmatch(r"tol(\d+)_wait(\d+)", folder.name)
        built = folder / library.name
        if match and built.exists() and built.read_bytes() == data:
            return int(match.group(1)), int(match.group(2))
    raise ValueError(f"{library} matches no tolN_waitM build beside it")


# ---- block parameters

def bench_module(name):
    path = BENCHES / f"{name}.py"
    spec = importlib.util.spec_from_file_location(f"{name}_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_value(text, params):
    """Value of a SPICE number or brace expression, with names taken from `params`."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    names = {key.lower(): value for key, value in params.items()}

    def name(match):
        key = match.group(0).lower()
        if key not in names:
            raise ValueError(f"unknown name {match.group(0)!r} in {text!r}")
        return repr(float(names[key]))

    # names first, because a number's suffix looks like a name
    expression = re.sub(r"(?<![\d.])[A-Za-z_]\w*", name, text[1:-1])
    expression = re.sub(r"(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?(?:meg|[tgkmunpf])?",
                        lambda match: repr(spice_number(match.group(0))), expression, flags=re.I)
    if re.search(r"[^0-9eE+\-*/(). ]", expression):
        raise ValueError(f"cannot evaluate {text!r}")
    return float(eval(expression, {"__builtins__": {}}, {}))


def filter_values(params, path=LPF):
    """R1, C1 and C2 of the lpf subcircuit, with the corner's rscale and cscale."""
    text = spice.flatten(path)
    body = re.search(r"^\s*\.subckt\s+lpf\b(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"{path}: no lpf subcircuit")
    known = dict(params)
    for match in re.finditer(r"^\s*\.param\s+(.*)$", text, re.I | re.M):
        for name, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1)):
            known[name] = spice_value(value, known)
    values = {}
    for name in ("R1", "C1", "C2"):
        line = re.search(rf"^\s*{name}\s+\S+\s+\S+\s+(\{{[^}}]*\}}|\S+)", body.group(1), re.I | re.M)
        if not line:
            raise ValueError(f"{path}: no {name} in the lpf subcircuit")
        values[name.lower()] = spice_value(line.group(1), known)
        if not values[name.lower()] > 0:
            raise ValueError(f"{path}: {name} is not positive")
    return values


def divider_delay(t, ck, fb, level):
    """Mean delay from each fb rising edge back to the ck rising edge before it."""
    ck_edges = measure.crossings(t, ck, level, "rise")
    fb_edges = measure.crossings(t, fb, level, "rise")
    fb_edges = fb_edges[fb_edges > ck_edges[0]] if ck_edges.size else fb_edges[:0]
    if fb_edges.size == 0:
        raise ValueError("no fb edge after a ck edge")
    before = ck_edges[np.searchsorted(ck_edges, fb_edges) - 1]
    return float(np.mean(fb_edges - before))


def charge_width(t, current, drive, vdd, tail=CHARGE_TAIL):
    """Half-current width of one pump pulse, and the width at full current that carries its charge.

    The pulse is the first one after `drive` rises. Its charge is counted
    from 50 ps before the drive rises to `tail` after it falls, over the
    current before the pulse, and its full current is the mean of the 50 ps
    before the drive falls.
    """
    t, current = measure._check(t, current)
    rises = measure.crossings(t, drive, vdd / 2, "rise")
    if rises.size == 0:
        raise ValueError("the drive never rises")
    falls = measure.crossings(t, drive, vdd / 2, "fall")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or falls[0] + tail > t[-1]:
        raise ValueError("the drive does not fall in time to count the tail")
    start, stop = rises[0], falls[0]
    before = t < start - 20 * PS
    plateau = (t > stop - 60 * PS) & (t < stop - 10 * PS)
    if not before.any() or not plateau.any():
        raise ValueError("no samples before the pulse or on its plateau")
    base = float(np.median(current[before]))
    full = float(np.mean(current[plateau])) - base
    if not full > 0:
        raise ValueError("the pulse carries no current")
    on = measure.crossings(t, current - base, full / 2, "rise")
    off = measure.crossings(t, current - base, full / 2, "fall")
    on, off = on[on > start - 20 * PS], off[off > stop - 20 * PS]
    if on.size == 0 or off.size == 0:
        raise ValueError("the current does not cross half its plateau")
    inside = (t >= start - 50 * PS) & (t <= stop + tail)
    charge = float(np.trapezoid(current[inside] - base, t[inside]))
    return float(off[0] - on[0]), charge / full


PFD_PORTS = ("vdd", "0", "ref", "fb", "up", "upb", "dn", "dnb")


def divider_nodes(ctx):
    """Every node of the divider chain in the div bench's driven deck, ck and fb included.

    The divider-delay runs save them all, because the noise budget takes the
    divider's switching point from the run at N = 24.
    """
    from moorclock import noise

    _, inner4 = noise.block_nodes(ctx.netlist, "div4", ["vdiv", "0", "ck", "ck4"])
    _, inner6 = noise.block_nodes(ctx.netlist, "div456", ["vdiv", "0", "ck4", "nsel1", "nsel0", "fb"])
    return ([f"xdiv4.{node}" for node in inner4] + [f"xdiv456.{node}" for node in inner6]
            + ["ck", "ck4", "fb"])


def pfd_nodes(ctx):
    """Every node of the PFD in the pump bench's deck, its own and its ports."""
    from moorclock import noise

    _, inner = noise.block_nodes(ctx.netlist, "pfd", list(PFD_PORTS))
    return [f"xpfd.{node}" for node in inner] + [port for port in PFD_PORTS[2:]]


def pfd_overlap(ctx, cp):
    """UP and DOWN overlap of the PFD driving the pump, with ref and fb aligned.

    The run (overlap) saves every PFD node, because the noise budget takes
    the PFD's switching point from it.
    """
    vdd = ctx["vdd"]
    rises = [cp.FIRST_EDGE + k * PERIOD for k in range(OVERLAP_CYCLES)]
    tstop = rises[-1] + PERIOD / 2
    # Breakpoint rows 2 ps apart, as the pump bench's charge cycles take them.
    # Against 1 ps the overlap moved by 0.02 ps at tt, for half the CPU.
    body = cp.pfd_pump_deck(rises, rises, OVERLAP_VCTRL, tstop, vdd, step=cp.ROW_STEP)
    saves = ["v(up)", "v(dn)"] + [f"v({node})" for node in pfd_nodes(ctx) if node not in ("up", "dn")]
    out = ctx.run("overlap", body, tstop=tstop, vectors=saves)
    t = out["time"]
    overlaps = []
    for rise in rises[1:]:
        edges = [cp.first_after(measure.crossings(t, out[name], vdd / 2, edge), rise - 20 * PS, f"{name} {edge}")
                 for name in ("v(up)", "v(dn)") for edge in ("rise", "fall")]
        overlaps.append(min(edges[1], edges[3]) - max(edges[0], edges[2]))
    return float(np.mean(overlaps))


def vmid_settling(t, pd, vmid, vdd):
    """vmid against the time since pd first fell, thinned to a table."""
    falls = measure.crossings(t, pd, vdd / 2, "fall")
    if falls.size == 0:
        raise ValueError("pd never falls in the bias run")
    start = falls[0]
    if t[-1] < start + BIAS_WINDOW:
        raise ValueError("the bias run ends before the settling window")
    since = np.concatenate(([0.0], np.geomspace(0.1e-9, BIAS_WINDOW, BIAS_POINTS - 1)))
    return since, np.interp(start + since, t, vmid)


FULL_MAP = "full"
SEARCH_MAP = "search"
# The logic counts whole fb edges, so a band up to one count past its
# tolerance can still be kept. A whole curve is measured for two counts past it.
SEARCH_SLACK = 2


def vmid_point(ctx, bias):
    """vmid from an operating point of the bias block with pd low, for callers that skip its settling."""
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 0
Vprsrc prsrc 0 {{vdd}}
{bias.DRIVER}
{bias.FILTER}
{bias.SINKS}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.nodeset v(vmid)={{{bias.VMID_RATIO}*vdd}}
.op
"""
    out = ctx.run("vmid", body, vectors=["v(vmid)"])
    vmid = float(out["v(vmid)"][0])
    if not 0.2 < vmid < 0.45:
        raise spice.SimulationError(f"vmid operating point at {vmid:.4f} V, outside the control range")
    return vmid


def bias_startup(ctx, bias, window=BIAS_WINDOW):
    """pd falling once with preset closed on a discharged filter, as the bias bench's start-up, `window` long."""
    tstop = float(f"{bias.PD_FALL_1 + window + 10e-9:.6g}")
    body = f"""
Vdd vdd 0 {{vdd}}
Vpdsrc pdsrc 0 PWL(0 {{vdd}} {bias.PD_FALL_1} {{vdd}} {bias.PD_FALL_1 + bias.EDGE} 0)
Vprsrc prsrc 0 {{vdd}}
{bias.DRIVER}
{bias.FILTER}
{bias.SINKS}
Xbias vdd 0 pd ib_cp ib_vco vmid bias
.ic v(vctrl)=0 v(xlpf.zero)=0
.options method=trap
.tran 10p {tstop} 0 50p
"""
    return ctx.run("startup", body, tstop=tstop, vectors=["v(pd)", "v(vmid)"])


def nearest_band(frequencies, target):
    """The code whose frequency is nearest `target`."""
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] - target))


def searchable_codes(middle, ratios, tolerance, slack=SEARCH_SLACK):
    """Codes whose search count at vmid lies within `tolerance` plus `slack` of the window at some N."""
    if not (np.isfinite(tolerance) and tolerance >= 0):
        raise ValueError(f"tolerance {tolerance!r} must be a count of zero or more")
    middle = np.asarray(middle, dtype=float)
    if middle.ndim != 1 or middle.size == 0 or not np.all(np.isfinite(middle) & (middle > 0)):
        raise ValueError("the vmid frequencies must be positive and finite")
    counts = np.array([WINDOW * middle / (n * FREF) for n in ratios])
    if counts.size == 0:
        raise ValueError("no divider ratio to search at")
    near = np.min(np.abs(counts - WINDOW), axis=0) <= tolerance + slack
    return [int(code) for code in np.nonzero(near)[0]]


def sweep_periods(probed, low, high, codes, levels):
    """Periods at the end codes and levels of a sweep, from a probe of codes `low` and `high` at the grid's ends.

    The period is linear in code, as the sweep takes it, and the frequency
    linear in vctrl between the probed levels.
    """
    ends = sorted({vctrl for _, vctrl in probed})
    if len(ends) != 2 or any((code, vctrl) not in probed for code in (low, high) for vctrl in ends):
        raise ValueError(f"the probe must hold codes {low} and {high} at two control levels")

    def period(code, vctrl):
        share = 0.0 if high == low else (code - low) / (high - low)
        slow, fast = (1.0 / (probed[(low, v)] + share * (probed[(high, v)] - probed[(low, v)])) for v in ends)
        return 1.0 / (slow + (vctrl - ends[0]) / (ends[1] - ends[0]) * (fast - slow))

    return {(code, vctrl): period(code, vctrl) for code in (min(codes), max(codes))
            for vctrl in (min(levels), max(levels))}


def middle_levels(grid, vmid):
    """The two grid levels around vmid, or the two nearest it at either end."""
    grid = [float(v) for v in grid]
    above = int(np.clip(np.searchsorted(grid, vmid), 1, len(grid) - 1))
    return grid[above - 1:above + 1]


def search_map(ctx, vco, vmid, grid, tolerance, ratios):
    """Every code at the two levels around vmid, and the rest of the grid for the codes the search can keep.

    The end codes get their whole curves too, so the map keeps its lowest
    and highest frequency. The other codes hold their end values outside
    the two levels. One probe sizes both sweeps.
    """
    lower, upper = middle_levels(grid, vmid)
    sink = vco.ib_vco_sink(ctx)
    probed = vco.probe(ctx, range(16), [grid[0], grid[-1]], sink)
    rows = vco.sweep(ctx, range(16), [lower, upper], name="tuning", sink=sink,
                     periods=sweep_periods(probed, 0, 15, range(16), [lower, upper]))
    freq = {(int(code), float(vctrl)): float(f) for code, vctrl, f, *_ in rows}
    middle = [float(np.interp(vmid, [lower, upper], [freq[(code, lower)], freq[(code, upper)]])) for code in range(16)]
    curves = sorted(set(searchable_codes(middle, ratios, tolerance)) | {0, 15})
    others = [v for v in grid if v not in (lower, upper)]
    if others:
        rows += vco.sweep(ctx, curves, others, name="curves", sink=sink,
                          periods=sweep_periods(probed, 0, 15, curves, others))
    rows = [(int(code), float(vctrl), float(f)) for code, vctrl, f, *_ in rows if code in curves]
    rows += [(code, vctrl, freq[(code, lower if vctrl <= lower else upper)])
             for code in range(16) if code not in curves for vctrl in grid]
    note = (f"vco bench sweep() of every code at {lower:g} and {upper:g} V around vmid ({vmid:.4f} V) and of "
            f"codes {', '.join(map(str, curves))} over the rest of the grid, runs probe, tuning_* and curves_*; "
            f"the other bands hold their values outside those two levels")
    return rows, curves, note


def band_map_rows(ctx, vco, vmid, band_map, tolerance=None, ratios=RATIOS):
    """Band map rows, the codes with whole curves and the source note.

    `band_map` is FULL_MAP for every code over the vco bench's grid,
    SEARCH_MAP for the whole curves of the codes that the search can keep
    with `tolerance` at one of `ratios` (search_map()), or a frequency in Hz
    for every code at vmid and the whole curve of the code nearest that
    frequency there. With a frequency the codes without a whole curve are
    flat at their vmid frequency, so the model's search reads them right and
    a loop closed on one of them does not lock.
    """
    grid = [float(v) for v in vco.VCTRL]
    if band_map == FULL_MAP:
        rows = vco.tuning(ctx, range(16), grid)
        curves = list(range(16))
        note = "vco bench tuning() of every code over the grid, runs probe and tuning_*"
    elif band_map == SEARCH_MAP:
        if tolerance is None:
            raise ValueError("a band map of the codes the search can keep needs the logic's tolerance")
        rows, curves, note = search_map(ctx, vco, vmid, grid, tolerance, ratios)
    else:
        target = float(band_map)
        if not target > 0:
            raise ValueError(f"band map target {band_map!r} is neither {FULL_MAP!r} nor a frequency")
        middle = [0.0] * 16
        for code, _, freq in vco.tuning(ctx, range(16), [round(vmid, 4)]):
            middle[int(code)] = float(freq)
        code = nearest_band(middle, target)
        rows = [(other, vctrl, middle[other]) for other in range(16) if other != code for vctrl in grid]
        rows += vco.tuning(ctx, [code], grid)
        curves = [code]
        note = (f"vco bench tuning() of every code at vmid ({vmid:.4f} V) and of band {code}, nearest "
                f"{target / 1e9:g} GHz there, over the grid; the other bands are flat at their vmid frequency")
    table = [[0.0] * len(grid) for _ in range(16)]
    for code, vctrl, freq in rows:
        table[int(code)][grid.index(float(vctrl))] = float(freq)
    if any(freq <= 0 for row in table for freq in row):
        raise spice.SimulationError("the band map has a missing point")
    return grid, table, curves, note


def measured_rows(params):
    """(code, vctrl, freq) of the measured points of a full or search band map.

    These are every grid level of a code with a whole curve and the two
    levels around vmid of the others.
    """
    middle = middle_levels(params.vctrl, params.vmid())
    return [(code, float(v), float(f)) for code in range(16) for v, f in zip(params.vctrl, params.band_map[code])
            if code in params.curves or float(v) in middle]


def measure_blocks(ctx, band_map=FULL_MAP, ratios=RATIOS, detector=True, settling=True, tolerance=None):
    """Model parameters from short block runs at the context's corner.

    The defaults measure what the logic bench uses. Other callers ask only
    for what their runs use:

    - model bench: the codes the search can keep with the logic's tolerance,
      over the grid, and every code around vmid, N = 16, 20 and 24, the
      detector gain and vmid's settling:
      ``measure_blocks(ctx, band_map=SEARCH_MAP, tolerance=TOL)``;
    - loop bench (a phase step at N = 24 from a preset band):
      ``measure_blocks(ctx, band_map=6e9, ratios=(24,), settling=False)``,
      which sweeps the 16 codes at vmid and the curve of the band nearest
      6 GHz there;
    - logic bench (cold starts and searches at every N from power-up, bands
      other than the search's choice, a shifted band map):
      ``measure_blocks(ctx)``, since its cases reach any band at any N.

    Without vmid's settling, vmid is an operating point and stands settled
    from time zero. Without the detector gain the model's pump runs at its
    DC current. The divider delay is measured at each N in `ratios`, and a
    deck at any other N fails.
    """
    vdd = ctx["vdd"]
    ratios = tuple(sorted({int(n) for n in ratios}))
    if not ratios or any(n not in NSEL for n in ratios):
        raise ValueError(f"divider ratios must be among {sorted(NSEL)}, not {ratios}")
    sources = {}

    # vmid after pd falls, with preset closed on a discharged filter
    bias = bench_module("bias")
    if settling:
        wave = bias_startup(ctx, bias)
        since, vmid = vmid_settling(wave["time"], wave["v(pd)"], wave["v(vmid)"], vdd)
        sources["vmid"] = f"bias bench start-up deck, pd falling once, {BIAS_WINDOW * 1e9:.0f} ns, run startup"
    else:
        level = vmid_point(ctx, bias)
        since, vmid = np.array([0.0, BIAS_WINDOW]), np.array([level, level])
        sources["vmid"] = "bias block operating point with pd low, run vmid (settled from time zero)"

    # band map
    vco = bench_module("vco")
    grid, table, curves, sources["band_map"] = band_map_rows(ctx, vco, float(vmid[-1]), band_map, tolerance, ratios)

    # pump current, edges, the PFD overlap and the detector gain
    cp = bench_module("cp")
    pump_vctrl, i_up, i_dn, _ = cp.mismatch(ctx)
    edges = {side: list(times) for side, times in
             cp.timing(ctx, {"up": float(np.mean(i_up)), "dn": float(np.mean(i_dn))}).items()}
    overlap = pfd_overlap(ctx, cp)
    sources["pump"] = "cp bench mismatch() and timing(), runs mismatch and timing"
    gain = {}
    if detector:
        dc = {"up": float(np.interp(cp.VMID, pump_vctrl, i_up)), "dn": float(np.interp(cp.VMID, pump_vctrl, i_dn))}
        gain = {key: float(value) for key, value in cp.detector_gain(ctx, dc_current=dc).items()}
        missing = {"gain_a", "gain_20ps_a", "dc_a", "ratio"} - set(gain)
        if missing:
            raise spice.SimulationError(f"detector gain lacks {', '.join(sorted(missing))}")
        if not all(np.isfinite(value) and value > 0 for value in gain.values()):
            raise spice.SimulationError(f"detector gain is not positive and finite: {gain}")
        sources["detector"] = "cp bench detector_gain(), the PFD driving the pump at vmid, run gain"
    else:
        sources["detector"] = "not measured, the pump runs at its DC current"

    # The pump's edges are not symmetric about their half-current points, so
    # each side's edges move apart (or together) by its excess charge width.
    wave = spice.read_wrdata(ctx.dir / "timing.dat")
    excess = {}
    for side, current, drive in (("up", wave["i(vup)"], wave["v(xu)"]), ("dn", -wave["i(vdn)"], wave["v(xd)"])):
        half_width, width = charge_width(wave["time"], current, drive, vdd)
        excess[side] = width - half_width
        edges[side][0] -= excess[side] / 2
        edges[side][1] += excess[side] / 2
    sources["edge_charge"] = "excess charge width of each pump pulse in run timing: " + ", ".join(
        f"{side} {value / PS:.2f} ps" for side, value in excess.items())
    sources["overlap"] = "PFD and pump with aligned inputs, run overlap"

    # Divider delay at each N, on its own target frequency. The chain repeats
    # every N cycles, so one fb edge after the start gives the delay (two gave
    # the same to 0.0001 ps at tt).
    div = bench_module("div")
    delays = {}
    for n in ratios:
        freq = n * FREF
        out = div.run_driven(ctx, f"divdelay_n{n}", freq, n, DIV_START_CYCLES + n + 2,
                             [f"v({node})" for node in divider_nodes(ctx)])
        start = out["time"] >= div.CLOCK_DELAY + DIV_START_CYCLES / freq
        delays[n] = divider_delay(out["time"][start], out["v(ck)"][start], out["v(fb)"][start], vdd / 2)
    sources["divider_delay"] = "div bench run_driven(), runs " + ", ".join(f"divdelay_n{n}" for n in ratios)

    values = filter_values(ctx.params)
    sources["filter"] = f"R1, C1 and C2 read from {LPF.relative_to(ROOT)}"

    params = Params(corner=ctx.corner, vdd=vdd, vctrl=grid, band_map=table,
                    pump_vctrl=[float(v) for v in pump_vctrl], i_up=[float(i) for i in i_up],
                    i_dn=[float(i) for i in i_dn],
                    up_on=edges["up"][0], up_off=edges["up"][1], dn_on=edges["dn"][0], dn_off=edges["dn"][1],
                    overlap=overlap, divider_delay=delays,
                    vmid_time=[float(x) for x in since], vmid_value=[float(v) for v in vmid],
                    sources=sources, detector=gain, curves=curves, **values)
    params.save(ctx.dir / "model_params.json")
    return params


def print_params(params, run_dir):
    """The main block parameters as figures, each after the run it comes from."""
    print(f"note: block parameters at {params.corner} from runs in {run_dir}, written to model_params.json",
          flush=True)
    middle = [params.frequency(code, params.vmid()) for code in range(16)]
    print(f"note: {params.sources['band_map']}", flush=True)
    spice.emit("model_fmin_ghz", min(min(row) for row in params.band_map) / 1e9)
    spice.emit("model_fmax_ghz", max(max(row) for row in params.band_map) / 1e9)
    spice.emit("model_band0_vmid_ghz", middle[0] / 1e9)
    spice.emit("model_band15_vmid_ghz", middle[15] / 1e9)
    print(f"note: {params.sources['pump']}; {params.sources['overlap']}", flush=True)
    spice.emit("model_i_up_ua", float(np.mean(params.i_up)) * 1e6)
    spice.emit("model_i_dn_ua", float(np.mean(params.i_dn)) * 1e6)
    print(f"note: {params.sources['detector']}; the model's pump currents are scaled by the ratio", flush=True)
    if params.detector:
        spice.emit("model_detector_gain_ua", params.detector["gain_a"] * 1e6)
        spice.emit("model_detector_gain_20ps_ua", params.detector["gain_20ps_a"] * 1e6)
        spice.emit("model_detector_dc_ua", params.detector["dc_a"] * 1e6)
        spice.emit("model_detector_ratio", params.detector["ratio"], "{:.4g}")
    print(f"note: {params.sources['edge_charge']}", flush=True)
    for name in ("up_on", "up_off", "dn_on", "dn_off", "overlap"):
        spice.emit(f"model_{name}_ps", getattr(params, name) / PS)
    print(f"note: {params.sources['divider_delay']}", flush=True)
    for n in sorted(params.divider_delay):
        spice.emit(f"model_div_delay_n{n}_ps", params.divider_delay[n] / PS)
    print(f"note: {params.sources['vmid']}", flush=True)
    spice.emit("model_vmid_v", params.vmid(), "{:.5g}")
    spice.emit("model_vmid_settle_ns", settle_time(params.vmid_time, params.vmid_value, 5e-3) * 1e9)
    print(f"note: {params.sources['filter']}", flush=True)
    spice.emit("model_r1_kohm", params.r1 / 1e3)
    spice.emit("model_c1_pf", params.c1 / 1e-12)
    spice.emit("model_c2_pf", params.c2 / 1e-12)


def settle_time(t, v, band):
    """First time after which v stays within `band` of its last value, which must come in the first 90 % of the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape:
        raise ValueError("settling needs matching time and value arrays")
    outside = np.nonzero(np.abs(v - v[-1]) > band)[0]
    if outside.size == 0:
        return float(t[0])
    settled = float(t[outside[-1] + 1])
    if settled > t[0] + 0.9 * (t[-1] - t[0]):
        raise ValueError("the value does not settle within the record")
    return settled


# ---- deck

def pwl(points):
    return "PWL(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def steps(initial, changes, edge=CONTROL_EDGE):
    """PWL points of a level that starts at `initial` and takes each (time, value) of `changes`."""
    points = [(0.0, initial)]
    for time, value in sorted(changes):
        if time <= points[-1][0]:
            raise ValueError(f"level changes at {time} s overlap the previous one")
        points += [(time, points[-1][1]), (time + edge, value)]
    return points


def clock(first, stop, period=PERIOD, vdd=1.0, edge=REF_EDGE):
    """PWL of a clock whose rising edges (at the middle of the ramp) start at `first`."""
    points = [(0.0, 0.0)]
    rise = first
    while rise < stop:
        fall = rise + period / 2
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd), (fall - edge / 2, vdd), (fall + edge / 2, 0.0)]
        rise += period
    if points[1][0] <= 0:
        raise ValueError("the first clock edge must come after time zero")
    return points


def register_writes(writes, vdd, hold_addr=STATUS_ADDR, period=PERIOD):
    """Sources of the register port for (time, addr, data) writes.

    Each write sets the address and data half a reference period before its
    time and holds them, with reg_we, for one period; the address then goes
    back to `hold_addr`. Give write times on reference rising edges.
    """
    changes = {name: [] for name in ("reg_we", "reg_addr2", "reg_addr1", "reg_addr0")
               + tuple(f"reg_wdata{bit}" for bit in range(8))}
    initial = {name: 0.0 for name in changes}
    for bit in range(3):
        initial[f"reg_addr{bit}"] = vdd * ((hold_addr >> bit) & 1)
    last = -1.0
    for time, addr, data in sorted(writes):
        start, stop = time - period / 2, time + period / 2
        if start <= last:
            raise ValueError("register writes must be at least one reference period apart")
        changes["reg_we"] += [(start, vdd), (stop, 0.0)]
        for bit in range(3):
            level = vdd * ((addr >> bit) & 1)
            changes[f"reg_addr{bit}"] += [(start, level), (stop, initial[f"reg_addr{bit}"])]
        for bit in range(8):
            changes[f"reg_wdata{bit}"] += [(start, vdd * ((data >> bit) & 1)), (stop, 0.0)]
        last = stop + CONTROL_EDGE
    return {name: pwl(steps(initial[name], changes[name])) for name in changes}


def control_levels(code, n, vdd, hold=0, preset=0, sel=0, rstb=1, pd=0):
    levels = {f"band{bit}": (code >> bit) & 1 for bit in range(4)}
    levels["nsel1"], levels["nsel0"] = NSEL[n]
    levels.update(hold=hold, preset=preset, sel=sel, rstb=rstb, pd=pd)
    return {name: f"{vdd * level:.6g}" for name, level in levels.items()}


def flop_delays():
    # d_dff adds its own rise and fall delays (1 ns by default) to the clock and reset delays
    return (f"clk_delay={FLOP_DELAY:g} set_delay={FLOP_DELAY:g} reset_delay={FLOP_DELAY:g} "
            f"rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g} ic=0")


def oscillator_model(params):
    values = [f"v{k}={v:.6g}" for k, v in enumerate(params.vctrl)]
    for code, row in enumerate(params.band_map):
        values += [f"f{code}_{k}={freq:.9g}" for k, freq in enumerate(row)]
    return values


def deck(params, tstop, n=24, logic=False, controls=None, sources=None, initial=None,
         output=True, logic_library=LOGIC, saves=()):
    """Text of one model deck.

    `controls` maps control names to source text (used without the logic);
    `sources` gives ref, byp, fscale, rst_n and the register port.
    `initial` gives node voltages at the start, as {"vctrl": volts, "zero": volts};
    {"age": 0} starts the bias at time zero.
    """
    vdd = params.vdd
    sources = dict(sources or {})
    lines = [f".param vdd={vdd:.6g}",
             "Vdd vdd 0 {vdd}",
             f"Vref ref_src 0 {sources.pop('ref', '0')}",
             f"Rref ref_src ref {SOURCE_OHMS:g}",
             f"Vbyp byp_src 0 {sources.pop('byp', '0')}",
             f"Rbyp byp_src byp {SOURCE_OHMS:g}",
             f"Vfscale fscale 0 {sources.pop('fscale', '1')}"]

    # controls from sources, or from the logic
    if logic:
        register = {name: "0" for name in LOGIC_INPUTS[4:]}
        for bit in range(3):
            register[f"reg_addr{bit}"] = f"{vdd * ((STATUS_ADDR >> bit) & 1):.6g}"
        register["rst_n"] = f"{vdd:.6g}"
        for name in list(register):
            if name in sources:
                register[name] = sources.pop(name)
        lines += [f"V{name} {name} 0 {value}" for name, value in register.items()]
        if not Path(logic_library).exists():
            raise spice.SimulationError(f"no logic library at {logic_library} (make build-logic)")
        # the logic's digital nodes have their own names, because a digital
        # node with two drivers resolves to unknown without any message
        inputs = " ".join(f"logic_{name}" for name in LOGIC_INPUTS)
        outputs = " ".join(f"logic_{name}" for name in LOGIC_OUTPUTS)
        lines += [f"Alogic_in [{' '.join(LOGIC_INPUTS)}] [{inputs}] bridge_in",
                  f"Alogic [{inputs}] [{outputs}] logic",
                  f"Alogic_out [{outputs}] [{' '.join(LOGIC_OUTPUTS)}] bridge_out",
                  f'.model logic d_cosim(simulation="{logic_library}" delay={DIGITAL_DELAY:g})']
    else:
        controls = controls or {}
        missing = [name for name in CONTROLS if name not in controls]
        if missing:
            raise ValueError(f"no source for {', '.join(missing)}")
        lines += [f"V{name} {name} 0 {controls[name]}" for name in CONTROLS]
    if sources:
        raise ValueError(f"unknown sources: {', '.join(sorted(sources))}")

    # oscillator and divider
    if n not in params.divider_delay:
        raise ValueError(f"no divider delay measured at N = {n}")
    model = " ".join(oscillator_model(params))
    lines += ["Nvco vdd vctrl band3 band2 band1 band0 nsel1 nsel0 pd fscale ck fb vco_phase_model",
              f".model vco_phase_model vco_phase delay={params.divider_delay[n]:.6g} "
              f"edge_step={EDGE_STEP:.3g} {model}"]

    # PFD, reset after the measured overlap
    reset = max(params.overlap - FLOP_DELAY - DIGITAL_DELAY, DIGITAL_DELAY)
    lines += ["Apfd_in [ref fb hold] [d_ref d_fb d_hold] bridge_in",
              "Apfd_high d_high pullup",
              "Apfd_up d_high d_ref null d_reset d_up null pfd_flop",
              "Apfd_dn d_high d_fb null d_reset d_dn null pfd_flop",
              "Apfd_reset [d_up d_dn] d_reset pfd_reset",
              "Apfd_out [d_up d_dn] [pfd_up pfd_dn] bridge_out",
              ".model pullup d_pullup(load=0)",
              f".model pfd_flop d_dff({flop_delays()})",
              f".model pfd_reset d_and(rise_delay={reset:.6g} fall_delay={DIGITAL_DELAY:g})"]

    # pump: each side's current follows its PFD output by the measured turn-on and turn-off
    offsets = {"up_on": params.up_on, "up_off": params.up_off, "dn_on": params.dn_on, "dn_off": params.dn_off}
    base = min(offsets.values()) - CURRENT_RAMP / 2 - DIGITAL_DELAY
    delay = {name: value - base - CURRENT_RAMP / 2 for name, value in offsets.items()}

    # The transistor PFD's pulses widen by more than the phase difference near
    # lock, so both currents are scaled by the measured gain over the DC current.
    # A common factor keeps the charge balance, and the static phase error with it.
    scale = params.pump_scale()
    up_table = ", ".join(f"{v:.6g}, {scale * i:.6g}" for v, i in zip(params.pump_vctrl, params.i_up))
    dn_table = ", ".join(f"{v:.6g}, {scale * i:.6g}" for v, i in zip(params.pump_vctrl, params.i_dn))
    lines += ["Apump_hold d_hold d_run pump_invert",
              "Apump_up [d_up d_run] d_up_gated pump_gate",
              "Apump_dn [d_dn d_run] d_dn_gated pump_gate",
              "Apump_up_edges d_up_gated d_up_on pump_up_edges",
              "Apump_dn_edges d_dn_gated d_dn_on pump_dn_edges",
              "Apump_out [d_up_on d_dn_on] [up_on dn_on] pump_switch",
              f"Bup vdd vctrl I=v(up_on)*pwl(v(vctrl), {up_table})",
              f"Bdn vctrl 0 I=v(dn_on)*pwl(v(vctrl), {dn_table})",
              f".model pump_invert d_inverter(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model pump_gate d_and(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model pump_up_edges d_buffer(rise_delay={delay['up_on']:.6g} fall_delay={delay['up_off']:.6g})",
              f".model pump_dn_edges d_buffer(rise_delay={delay['dn_on']:.6g} fall_delay={delay['dn_off']:.6g})",
              f".model pump_switch dac_bridge(out_low=0 out_high=1 t_rise={CURRENT_RAMP:g} t_fall={CURRENT_RAMP:g})"]

    # filter, with preset on both nodes
    lines += [f"R1 vctrl zero {params.r1:.6g}",
              f"C1 zero 0 {params.c1:.6g}",
              f"C2 vctrl 0 {params.c2:.6g}",
              "Spreset_vctrl vctrl vmid preset 0 preset_switch",
              "Spreset_zero zero vmid preset 0 preset_switch",
              f".model preset_switch sw(vt={vdd / 2:.6g} vh=0 ron={PRESET_OHMS:g} roff=1e15)"]

    # vmid replays the bias run against the time since pd fell (age, in us).
    # The age integrator leaks towards 100 us, so the operating point is
    # defined and a run without .ic on age starts with vmid settled.
    vmid_table = ", ".join(f"{t * 1e6:.6g}, {v:.6g}" for t, v in zip(params.vmid_time, params.vmid_value))
    lines += [f"Bage 0 age I=v(pd) < {vdd / 2:.6g} ? 1e-6*(1-v(age)/100) : -1e-3*v(age)",
              "Cage age 0 1p",
              f"Bvmid vmid 0 V=pwl(v(age), {vmid_table})"]

    # Output mux. A side asks to start only while the other side's enable is
    # low, and the request reaches its own enable through two flops on that
    # side's falling edge. Without the output clock the ring side is clocked by
    # fb instead of ck to keep the step long, and it then switches in fb cycles.
    ring_clock = "ck" if output else "fb"
    lines += [f"Amux_in [{ring_clock} byp sel rstb] [d_ring_clock d_byp d_sel d_rstb] bridge_in",
              "Amux_clear d_rstb d_clear mux_invert",
              "Amux_ckn d_ring_clock d_ckn mux_invert",
              "Amux_bypn d_byp d_bypn mux_invert",
              "Amux_ring_request [d_sel d_byp_en] d_ring_request mux_nor",
              "Amux_r1 d_ring_request d_ckn null d_clear d_ring_sync null mux_flop",
              "Amux_r2 d_ring_sync d_ckn null d_clear d_ring_en null mux_flop",
              "Amux_ring_off d_ring_en d_ring_off mux_invert",
              "Amux_byp_request [d_sel d_ring_off] d_byp_request mux_and",
              "Amux_b1 d_byp_request d_bypn null d_clear d_byp_sync null mux_flop",
              "Amux_b2 d_byp_sync d_bypn null d_clear d_byp_en null mux_flop",
              "Amux_flag d_byp_en d_on_byp mux_buffer",
              "Amux_flag_out [d_on_byp] [on_byp] bridge_out",
              f".model mux_invert d_inverter(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model mux_and d_and(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model mux_nor d_nor(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model mux_or d_or(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model mux_buffer d_buffer(rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model mux_flop d_dff({flop_delays()})"]
    if output:
        lines += ["Amux_rg [d_ring_clock d_ring_en] d_ring_out mux_and",
                  "Amux_bg [d_byp d_byp_en] d_byp_out mux_and",
                  "Amux_or [d_ring_out d_byp_out] d_clk_out mux_or",
                  "Amux_out [d_clk_out] [clk_out] bridge_out"]

    lines += [f".model bridge_in adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
              f"rise_delay={DIGITAL_DELAY:g} fall_delay={DIGITAL_DELAY:g})",
              f".model bridge_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={CONTROL_EDGE:g} "
              f"t_fall={CONTROL_EDGE:g})"]

    if initial:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()))
    step = CK_STEP if output else MAX_STEP
    lines += [".options method=trap",
              f".tran {EDGE_STEP:.3g} {tstop:.9g} 0 {step:.3g}"]
    return "\n".join(lines) + "\n"


# ---- runner

def require_built():
    """Fail unless the compiled oscillator and the logic library are there."""
    for path, rule in ((OSDI, "make build-model"), (LOGIC, "make build-logic")):
        if not path.exists():
            raise spice.SimulationError(f"{path} is missing ({rule})")


def simulate(run_dir, name, body, tstop, vectors):
    """Run one model deck with ngspice and return its vectors.

    The run fails on any error line, a time-step failure, a d_cosim library
    that did not load, or a transient that stopped before `tstop`.
    """
    if not OSDI.exists():
        raise spice.SimulationError(f"no oscillator model at {OSDI} (make build-model)")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_path, data, log = (run_dir / f"{name}{suffix}" for suffix in (".sp", ".dat", ".log"))
    for stale in (data, log):
        if stale.exists():
            stale.unlink()
    lines = [f"* moorclock model {name}", body.strip(), ".control", "set num_threads=1",
             f"pre_osdi {OSDI}", "run", "set wr_singlescale", "set wr_vecnames",
             f"wrdata {data} " + " ".join(vectors),
             "let moorclock_tend = time[length(time)-1]",
             'echo "moorclock_tend = $&moorclock_tend"', ".endc", ".end", ""]
    deck_path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=run_dir, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise spice.SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    fatal = [line for line in text.splitlines()
             if re.search(r"^\s*(Error|error)\b|Timestep too small|simulation\(s\) aborted|"
                          r"doAnalyses: TRAN|d_cosim failed|cannot open|failed to load|"
                          r"Unable to find definition|below limit|above limit|unrecognized parameter|"
                          r"Model issue|mismatched XSPICE|simulated event is in the past|"
                          r"impossible delay|queue overflow", line, re.I)]
    if fatal:
        raise spice.SimulationError(f"{name}: {fatal[0].strip()} (see {log})")
    values = spice.read_values(text)
    tend = values.get("moorclock_tend")
    if tend is None or tend < tstop * (1 - 1e-6):
        raise spice.SimulationError(f"{name}: transient stopped at {tend} s, before {tstop} s (see {log})")
    if not data.exists():
        raise spice.SimulationError(f"{name}: no data written (see {log})")
    out = spice.read_wrdata(data)
    out["log"] = text
    return out


def rising_edges(t, v, vdd):
    return measure.crossings(t, v, vdd / 2, "rise")


def first_feedback_edge(run_dir, params, name, body_args, tstop, after=0.0):
    """The first fb edge at or after `after`, and every fb edge of the run."""
    out = simulate(run_dir, name, deck(params, tstop, **body_args), tstop, ["v(fb)"])
    fb = rising_edges(out["time"], out["v(fb)"], params.vdd)
    later = fb[fb >= after]
    if later.size == 0:
        raise spice.SimulationError(f"{name}: no feedback edge between {after * 1e9:.1f} "
                                    f"and {tstop * 1e9:.1f} ns")
    return float(later[0]), fb


def stepped_clock(first, change, stop, ratio, vdd=1.0, edge=REF_EDGE):
    """PWL points of a clock at FREF from `first`, and at `ratio` times FREF from its edge at `change` on."""
    cycles = (change - first) / PERIOD
    if not (np.isfinite(ratio) and ratio > 0 and abs(cycles - round(cycles)) < 1e-6 and cycles >= 0):
        raise ValueError(f"a clock from {first} s cannot change its frequency by {ratio} at {change} s")
    return clock(first, change - PERIOD / 4, vdd=vdd, edge=edge) + clock(change, stop, PERIOD / ratio, vdd, edge)[1:]


def phase_step(ctx, params, code, vctrl, n, phase_error_s, tstop_s, name=None, fscale=None, hold_lead=1e-9,
               frequency=1.0):
    """Loop from a preset band and vctrl, with a reference edge phase_error_s after an fb edge.

    With `frequency` other than 1 the reference steps to that many times
    FREF at the step's own edge. A negative phase_error_s puts the reference edge first. The reference
    runs before the step with the pump held off, and hold falls `hold_lead`
    before the earlier edge of the step, so the pump starts on the step's
    own pulse with the PFD reset. The controls come from sources (no logic).
    Returns the reference edges, the phase errors at the PFD (fb minus ref,
    one per reference edge), both from the step's reference edge on, the
    vctrl trace, the feedback edges and the hold release.
    """
    name = name or f"phase_step_n{n}_band{code}"
    vdd = params.vdd
    step = phase_error_s
    if not (np.isfinite(step) and step != 0 and abs(step) + hold_lead < 0.75 * PERIOD):
        raise ValueError(f"a phase step of {step} s does not fit a reference cycle with hold")
    controls = control_levels(code, n, vdd, hold=1)
    args = {"n": n, "controls": controls, "initial": {"vctrl": vctrl, "zero": vctrl}, "output": False}

    # The lagging input may not have an edge of its own before the step, or
    # the PFD still holds that pulse when hold falls.
    earliest = hold_lead + max(0.0, -step) + 0.2e-9
    first_fb, fb_edges = first_feedback_edge(ctx.dir, params, f"{name}_align", args, earliest + 2 * PERIOD,
                                             after=earliest)
    step_ref = first_fb + step
    paired = step_ref - PERIOD * np.arange(np.count_nonzero(fb_edges < first_fb - PERIOD / 2) + 1)[::-1]
    first_ref = paired[0] if step > 0 else step_ref - PERIOD * np.floor((step_ref - REF_EDGE) / PERIOD)
    if first_ref <= REF_EDGE:
        raise spice.SimulationError(f"{name}: the reference would start before time zero")
    release = min(first_fb, step_ref) - hold_lead
    controls["hold"] = pwl(steps(vdd, [(release - CONTROL_EDGE / 2, 0.0)]))

    if frequency == 1.0:
        sources = {"ref": pwl(clock(first_ref, tstop_s, vdd=vdd))}
    else:
        sources = {"ref": pwl(stepped_clock(first_ref, step_ref, tstop_s, frequency, vdd=vdd))}
    if fscale is not None:
        sources["fscale"] = fscale
    out = simulate(ctx.dir, name, deck(params, tstop_s, sources=sources, **args), tstop_s,
                   ["v(ref)", "v(fb)", "v(vctrl)", "v(pfd_up)", "v(pfd_dn)"])
    t = out["time"]
    if levels(t, out["v(pfd_up)"], vdd, [release])[0] or levels(t, out["v(pfd_dn)"], vdd, [release])[0]:
        raise spice.SimulationError(f"{name}: the PFD holds a pulse when hold falls at {release * 1e9:.3f} ns")
    ref_edges = rising_edges(t, out["v(ref)"], vdd)
    fb_edges = rising_edges(t, out["v(fb)"], vdd)
    errors = measure.phase_errors(ref_edges, fb_edges)
    keep = ref_edges > step_ref - PERIOD / 2
    return {"ref_edges": ref_edges[keep], "errors": errors[keep], "fb_edges": fb_edges,
            "time": t, "vctrl": out["v(vctrl)"], "first_fb": first_fb, "release": release}


def settling_top(params, n, top=spice.BLOCKS / "pll.sp", ring=spice.BLOCKS / "vco_regulator.sp", sharpness=200.0):
    """The pll subcircuit with the ring, both dividers and the output path replaced by the compiled oscillator.

    The oscillator takes its band table and divider delay from `params`. The
    bias block keeps the ring's own diode on ib_vco, and the output ports,
    left without a driver, are tied low through 1 Mohm. ck loses its wire
    load, so its edges do not set the time step.
    """
    replaced = ("xvco", "xdiv4", "xdiv456", "xoutmux", "xoutbuf", "cw_ck", "cw_ck4", "cw_ckm")
    lines, found = [], set()
    for line in Path(top).read_text().splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word in replaced:
            found.add(word)
            continue
        if word == ".ends":
            diode = [text for text in Path(ring).read_text().splitlines() if text.split()[:1] == ["Nib"]]
            if len(diode) != 1:
                raise ValueError(f"{ring}: no single ib_vco diode Nib")
            lines += ["",
                      "* ring and dividers as the compiled oscillator",
                      "Nring vdd vctrl band3 band2 band1 band0 nsel1 nsel0 pd fscale ck fb settle_ring",
                      "Vfscale fscale vss 1",
                      diode[0],
                      "Rclk_out clk_out vss 1meg",
                      "Ron_byp on_byp vss 1meg"]
        lines.append(line)
    missing = set(replaced) - found
    if missing:
        raise ValueError(f"{top}: no {', '.join(sorted(missing))} to replace")
    # The transistor PFD switches well above vdd/2 on a slow edge, and fb at
    # the model's own sharpness takes 280 ps from 10 to 90 %, which read as a
    # 70 ps static phase error. At 200 the edge takes 7 ps, like the divider's.
    lines.append(f".model settle_ring vco_phase delay={params.divider_delay[n]:.6g} edge_step={EDGE_STEP:.3g} "
                 f"sharpness={sharpness:g} " + " ".join(oscillator_model(params)))
    return "\n".join(lines) + "\n"


# ---- general runs

REF_START = 10e-9
RESET_START = 2 * PS
RESET_RELEASE = REF_START + 4.5 * PERIOD
BYPASS_PERIOD = 2e-9


def ref_edge_after(time, first=REF_START, period=PERIOD):
    """The first reference rising edge at or after `time`."""
    return first + np.ceil((time - first) / period - 1e-9) * period


def run(ctx, params, name, tstop, n=24, logic=True, sources=None, writes=(), controls=None,
        initial=None, output=True, saves=()):
    """One model run with the logic in the deck (or controls from sources), for any case.

    `sources` may give ref, byp, fscale, rst_n and any register port bit as
    source text; by default ref runs from REF_START, byp at BYPASS_PERIOD and
    rst_n rises at RESET_RELEASE. `writes` are (time, addr, data) register
    writes on reference edges; between writes reg_addr is held at 2 so that
    reg_rdata shows STATUS. The result holds the waveforms of the controls,
    reg_rdata, ref, fb, vctrl, clk_out and on_byp, and STATUS's bits by name.
    """
    vdd = params.vdd
    given = dict(sources or {})
    merged = {"ref": pwl(clock(REF_START, tstop, vdd=vdd)),
              "byp": pwl(clock(BYPASS_PERIOD / 2, tstop, BYPASS_PERIOD, vdd=vdd, edge=CONTROL_EDGE))}
    if logic:
        # d_cosim runs the logic only on an input event, so rst_n starts high
        # and falls 2 ps in to apply the reset at power-up. A later fall lets
        # the unreset outputs run the ring and leave the mux's ring side with
        # a stale request, which shows as a runt when the ring restarts.
        merged["rst_n"] = pwl(steps(vdd, [(RESET_START, 0.0), (RESET_RELEASE, vdd)]))
        merged.update(register_writes(writes, vdd))
    elif writes:
        raise ValueError("register writes need the logic in the deck")
    merged.update(given)
    library = None
    if logic:
        if not LOGIC.exists():
            raise spice.SimulationError(f"no logic library at {LOGIC} (make build-logic)")
        # a private copy, so a rebuild during the run cannot touch the loaded library
        Path(ctx.dir).mkdir(parents=True, exist_ok=True)
        library = Path(ctx.dir).resolve() / f"{name}_logic.so"
        library.write_bytes(LOGIC.read_bytes())
    body = deck(params, tstop, n=n, logic=logic, controls=controls, sources=merged, initial=initial,
                output=output, logic_library=library or LOGIC)
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(on_byp)"] + [f"v({name})" for name in CONTROLS]
    if output:
        vectors.append("v(clk_out)")
    if logic:
        vectors += [f"v(reg_rdata{bit})" for bit in range(8)] + [f"v(reg_addr{bit})" for bit in range(3)]
    vectors += [vector for vector in saves if vector not in vectors]
    out = simulate(ctx.dir, name, body, tstop, vectors)
    if logic:
        out.update(status_bits(out, vdd))
    return out


def status_bits(out, vdd):
    """STATUS's bits from reg_rdata, each held at its last value while reg_addr is not 2."""
    t = out["time"]
    addr = sum((out[f"v(reg_addr{bit})"] > vdd / 2).astype(int) << bit for bit in range(3))
    valid = addr == STATUS_ADDR

    # reg_rdata follows the address through the logic's bridges, so a read
    # counts only from STATUS_SETTLE after the address came back
    last_other = np.where(~valid, t, -np.inf)
    last_other = np.maximum.accumulate(last_other)
    valid &= t - last_other >= STATUS_SETTLE
    if not valid.any():
        raise ValueError("reg_addr never shows STATUS")
    index = np.where(valid, np.arange(t.size), 0)
    index = np.maximum.accumulate(index)
    first = int(np.argmax(valid))
    index[:first] = first
    return {name: out[f"v(reg_rdata{bit})"][index] for bit, name in enumerate(STATUS_BITS)}


def levels(t, v, vdd, at):
    """Logic level (0 or 1) of v at each time in `at`."""
    return (np.interp(at, t, v) > vdd / 2).astype(int)


def band_at(out, vdd, time):
    t = out["time"]
    return int(sum(levels(t, out[f"v(band{bit})"], vdd, [time])[0] << bit for bit in range(4)))


# ---- cold start

# the lock row's 4 us and a little over, so a late lock still shows its time
COLD_TSTOP = 4.5e-6
SETTLED_CYCLES = 16
SETTLED_ERROR = 5 * PS


def flag_time(t, flag, vdd, after):
    """First rising edge of a flag after `after`, or None."""
    edges = measure.crossings(t, flag, vdd / 2, "rise")
    edges = edges[edges > after]
    return float(edges[0]) if edges.size else None


def settled_at(ref_edges, fb_edges, errors, time, cycles=SETTLED_CYCLES, limit=SETTLED_ERROR):
    """Whether the loop is settled at `time`: over the last `cycles` reference
    edges before it every phase error is within `limit` and fb made exactly one
    edge a cycle. Returns (settled, worst error, fb edges counted)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    errors = np.asarray(errors, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.shape != errors.shape:
        raise ValueError("one phase error is needed for each reference edge")
    before = np.nonzero(ref_edges <= time)[0]
    if before.size < cycles + 1:
        raise ValueError(f"fewer than {cycles + 1} reference edges before {time} s")
    pick = before[-cycles:]
    worst = float(errors[pick][np.argmax(np.abs(errors[pick]))])
    start, stop = ref_edges[pick[0]] - PERIOD / 2, ref_edges[pick[-1]] + PERIOD / 2
    count = int(np.count_nonzero((fb_edges >= start) & (fb_edges < stop)))
    return bool(abs(worst) <= limit and count == cycles), worst, count


def cold_start(ctx, params, n, tstop=COLD_TSTOP, name=None, sources=None):
    """Reset release to the lock flag at N, with the logic in the deck.

    N = 16 is the reset value of nsel; any other N is written to CTRL on the
    first reference edge after reset release, which restarts the sequence.
    The power-up starts with an empty filter and the bias off.
    """
    name = name or f"cold_start_n{n}"
    vdd = params.vdd
    writes = []
    if n != 16:
        nsel = {16: 0, 20: 1, 24: 2}[n]
        writes.append((ref_edge_after(RESET_RELEASE + PERIOD / 2), 0, 1 | (nsel << 1)))
    out = run(ctx, params, name, tstop, n=n, logic=True, writes=writes, sources=sources,
              initial={"vctrl": 0.0, "zero": 0.0, "age": 0.0}, output=False)
    t = out["time"]
    ref_edges = rising_edges(t, out["v(ref)"], vdd)
    fb_edges = rising_edges(t, out["v(fb)"], vdd)
    errors = measure.phase_errors(ref_edges, fb_edges)
    lock = flag_time(t, out["locked"], vdd, RESET_RELEASE)
    result = {"name": name, "n": n, "release": RESET_RELEASE, "lock_time": lock,
              "ref_edges": ref_edges, "fb_edges": fb_edges, "errors": errors,
              "cal_fail": int(levels(t, out["cal_fail"], vdd, [t[-1]])[0]),
              "cal_done": int(levels(t, out["cal_done"], vdd, [t[-1]])[0]),
              "band": band_at(out, vdd, t[-1]), "wave": out}
    if lock is not None:
        settled, worst, count = settled_at(ref_edges, fb_edges, errors, lock)
        result.update(settled=settled, worst_error=worst, fb_count=count, band=band_at(out, vdd, lock))
    return result

"""Open-loop gain of the charge-pump loop, lock points and band steps from the ring's tuning table."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

from moorclock import corners

FREF = 250e6
RATIOS = (16, 20, 24)
VMID = 0.325
VMID_RATIO = 0.4643
WINDOW = 64
LPF = corners.ROOT / "blocks" / "lpf.sp"
SUFFIX = {"": 1.0, "k": 1e3, "meg": 1e6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def _positive(**values):
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{name} must be positive and finite, not {value!r}")


def open_loop(freq_hz, gain_a, kvco_hz_per_v, n, r1_ohm, c1_f, c2_f):
    """G(j 2 pi f) = Kd/(2 pi) * Z * 2 pi Kvco / (N s), with Kd the detector gain in A (charge per cycle per cycle of phase)."""
    _positive(freq_hz=freq_hz, gain_a=gain_a, kvco_hz_per_v=kvco_hz_per_v, n=n,
              r1_ohm=r1_ohm, c1_f=c1_f, c2_f=c2_f)
    s = 2j * math.pi * freq_hz
    zero = r1_ohm * c1_f
    pole = r1_ohm * c1_f * c2_f / (c1_f + c2_f)
    impedance = (1 + s * zero) / (s * (c1_f + c2_f) * (1 + s * pole))
    return gain_a / (2 * math.pi) * impedance * 2 * math.pi * kvco_hz_per_v / (n * s)


def crossover(gain_a, kvco_hz_per_v, n, r1_ohm, c1_f, c2_f):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    _positive(gain_a=gain_a, kvco_hz_per_v=kvco_hz_per_v, n=n, r1_ohm=r1_ohm, c1_f=c1_f, c2_f=c2_f)
    gain = gain_a * kvco_hz_per_v / n
    total = c1_f + c2_f
    zero = r1_ohm * c1_f
    pole = zero * c2_f / total

    # |G| = 1 as a cubic in w^2, which has exactly one positive root
    roots = np.roots([(total * pole) ** 2, total ** 2, -(gain * zero) ** 2, -gain ** 2])
    real = [root.real for root in roots if abs(root.imag) <= 1e-9 * abs(root) and root.real > 0]
    if len(real) != 1:
        raise ValueError(f"no single unity-gain point (roots {roots})")
    omega = math.sqrt(real[0])
    margin = math.degrees(math.atan(omega * zero) - math.atan(omega * pole))
    return omega / (2 * math.pi), margin


def read_tuning(path):
    """Rows of (band, vctrl, freq_hz) from the vco bench's tuning.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"band", "vctrl", "freq_hz"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = []
        for line, record in enumerate(reader, start=2):
            try:
                rows.append((int(record["band"]), float(record["vctrl"]), float(record["freq_hz"])))
            except (TypeError, ValueError):
                raise ValueError(f"{path}, line {line}: unreadable row {record}") from None
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def curves(rows):
    """Each band's (vctrl, freq) arrays, in rising vctrl."""
    table = {}
    for band, vctrl, freq in rows:
        if not (math.isfinite(vctrl) and math.isfinite(freq) and freq > 0):
            raise ValueError(f"band {band}: bad point ({vctrl}, {freq})")
        table.setdefault(int(band), []).append((float(vctrl), float(freq)))
    out = {}
    for band, points in table.items():
        points.sort()
        vctrl = np.array([p[0] for p in points])
        freq = np.array([p[1] for p in points])
        if vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
            raise ValueError(f"band {band}: needs two or more distinct control voltages")
        if np.any(np.diff(freq) <= 0):
            raise ValueError(f"band {band}: frequency does not rise with vctrl")
        out[band] = (vctrl, freq)
    if not out:
        raise ValueError("empty tuning table")
    return out


def lock_points(rows, target_hz, vmin=0.2, vmax=0.45):
    """Lock vctrl and local Kvco of every band that reaches target_hz inside vmin..vmax.

    The gain is the slope of the table segment that holds the lock point.
    """
    _positive(target_hz=target_hz)
    points = []
    for band, (vctrl, freq) in sorted(curves(rows).items()):
        inside = (vctrl >= vmin - 1e-9) & (vctrl <= vmax + 1e-9)
        v, f = vctrl[inside], freq[inside]
        if v.size < 2 or not f[0] <= target_hz <= f[-1]:
            continue
        k = int(np.clip(np.searchsorted(f, target_hz) - 1, 0, f.size - 2))
        lock = float(v[k] + (target_hz - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))
        gain = float((f[k + 1] - f[k]) / (v[k + 1] - v[k]))
        points.append({"band": band, "vctrl": lock, "kvco_hz_per_v": gain})
    return points


def frequency_at(rows, vctrl=VMID):
    """Each band's frequency at vctrl, interpolated in its table."""
    out = {}
    for band, (v, f) in curves(rows).items():
        if not v[0] <= vctrl <= v[-1]:
            raise ValueError(f"band {band}: table does not cover {vctrl} V")
        out[band] = float(np.interp(vctrl, v, f))
    return out


def bracket(rows, target_hz, vctrl=VMID):
    """The faster and the slower band next to target_hz at vctrl, as the band search ends on them.

    Either is None when the target lies outside the bank at vctrl.
    """
    at = frequency_at(rows, vctrl)
    faster = [band for band, freq in at.items() if freq >= target_hz]
    slower = [band for band, freq in at.items() if freq < target_hz]
    fast = min(faster, key=lambda band: at[band]) if faster else None
    slow = max(slower, key=lambda band: at[band]) if slower else None
    return fast, slow


def search_count(rows, band, target_hz, vctrl=VMID, window=WINDOW):
    """Feedback edges of `band` at vctrl over a window of reference cycles, without quantisation."""
    return window * frequency_at(rows, vctrl)[band] / target_hz


def band_steps(rows, targets, vctrl=VMID):
    """(target, faster band, slower band, step in %) for the pair around each target at vctrl.

    The step is taken over the pair's mean, so half of it in counts is the
    farthest the nearer band can sit from the target's count. A target beyond
    the end of the bank has no pair and is left out (see edge_offsets).
    """
    at = frequency_at(rows, vctrl)
    steps = []
    for target in targets:
        fast, slow = bracket(rows, target, vctrl)
        if fast is not None and slow is not None:
            step = 100.0 * (at[fast] - at[slow]) / (0.5 * (at[fast] + at[slow]))
            steps.append((target, fast, slow, step))
    return steps


def edge_offsets(rows, targets, vctrl=VMID, window=WINDOW):
    """(target, band, counts from the window) for each target beyond the end of the bank at vctrl.

    The search can only keep the end band there, so its own offset counts
    instead of half a step.
    """
    offsets = []
    for target in targets:
        pair = [band for band in bracket(rows, target, vctrl) if band is not None]
        if len(pair) == 1:
            offsets.append((target, pair[0], abs(search_count(rows, pair[0], target, vctrl, window) - window)))
    return offsets


def tolerance_counts(steps_pct, edge_counts=(), window=WINDOW):
    """Calibration tolerance: the largest half step (or end-band offset) in counts, rounded up, plus one."""
    steps = [float(step) for step in steps_pct]
    edges = [float(count) for count in edge_counts]
    if not steps or not all(math.isfinite(value) and value > 0 for value in steps + edges):
        raise ValueError(f"no usable band steps: {steps_pct}, {edge_counts}")
    return math.ceil(max([window * max(steps) / 200.0] + edges)) + 1


def read_filter(path=LPF):
    """Nominal R1, C1 and C2 of the filter netlist, before rscale and cscale."""
    text = Path(path).read_text()
    values = {}
    for name, kind in (("R1", "rscale"), ("C1", "cscale"), ("C2", "cscale")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{\s*([\d.]+)(meg|[kmunpf]?)\s*\*\s*{kind}\s*\}}",
                          text, re.M | re.I)
        if not match:
            raise ValueError(f"{path}: no {name} scaled by {kind}")
        values[name] = float(match.group(1)) * SUFFIX[match.group(2).lower()]
    return values["R1"], values["C1"], values["C2"]


def corner_table(rows, gain_a, rscale, cscale, filter_values, ratios=RATIOS, fref=FREF, vmid=VMID):
    """Crossover and margin for every N and every band that reaches N fref.

    `searched` marks the bands that the search can end on (the pair around
    the target at vmid).
    """
    r1, c1, c2 = filter_values
    table = []
    for n in ratios:
        target = n * fref
        pair = set(bracket(rows, target, vmid)) - {None}
        for point in lock_points(rows, target):
            unity, margin = crossover(gain_a, point["kvco_hz_per_v"], n, r1 * rscale, c1 * cscale, c2 * cscale)
            table.append(dict(point, n=n, searched=point["band"] in pair,
                              count=search_count(rows, point["band"], target, vmid),
                              unity_hz=unity, margin_deg=margin))
    return table


def extremes(table, searched_only=True):
    """Lowest and highest unity gain and lowest margin over the table's rows."""
    rows = [row for row in table if row["searched"] or not searched_only]
    if not rows:
        raise ValueError("no lock point to judge")
    return (min(row["unity_hz"] for row in rows), max(row["unity_hz"] for row in rows),
            min(row["margin_deg"] for row in rows))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="loopgain")
    parser.add_argument("--tuning", required=True, help="tuning.csv of the vco bench")
    parser.add_argument("--gain-ua", type=float, required=True,
                        help="detector gain at this corner (cp bench detector_gain), not the DC current")
    parser.add_argument("--corner", required=True, help="corner of both runs, for rscale and cscale")
    parser.add_argument("--filter", default=str(LPF), help="filter netlist")
    parser.add_argument("--vmid", type=float, default=None, help="search level, 0.4643 vdd by default")
    args = parser.parse_args(argv)

    corner = corners.corner(args.corner)
    params = corner["params"]
    vmid = args.vmid if args.vmid is not None else VMID_RATIO * corner["vdd"]
    rows = read_tuning(args.tuning)
    table = corner_table(rows, args.gain_ua * 1e-6, params["rscale"], params["cscale"], read_filter(args.filter),
                         vmid=vmid)
    print(f"search at vmid = {vmid:.4f} V, detector gain {args.gain_ua:.1f} uA")
    print(f"{'N':>3} {'band':>4} {'vctrl':>6} {'kvco_ghz_v':>10} {'count':>6} {'search':>6} "
          f"{'unity_mhz':>9} {'margin_deg':>10}")
    for row in table:
        print(f"{row['n']:>3} {row['band']:>4} {row['vctrl']:>6.3f} {row['kvco_hz_per_v'] / 1e9:>10.3f} "
              f"{row['count']:>6.1f} {'yes' if row['searched'] else 'no':>6} "
              f"{row['unity_hz'] / 1e6:>9.2f} {row['margin_deg']:>10.1f}")
    for label, only in (("searched", True), ("reaching", False)):
        low, high, margin = extremes(table, only)
        print(f"{label}: unity {low / 1e6:.2f} to {high / 1e6:.2f} MHz, margin at least {margin:.1f} deg")
    targets = [n * FREF for n in RATIOS]
    steps = band_steps(rows, targets, vmid)
    edges = edge_offsets(rows, targets, vmid)
    for target, fast, slow, step in steps:
        print(f"step at {target / 1e9:g} GHz: bands {fast} and {slow}, {step:.2f} %, "
              f"half step {WINDOW * step / 200:.2f} counts")
    for target, band, offset in edges:
        print(f"end of bank at {target / 1e9:g} GHz: band {band} alone, {offset:.2f} counts off")
    tolerance = tolerance_counts([step for *_, step in steps], [offset for *_, offset in edges])
    print(f"tolerance = {tolerance} counts")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)

"""Measurements on simulated waveforms."""

import numpy as np


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time runs backwards")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which `v` crosses `level`, linearly interpolated.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise ValueError(f"unknown edge {edge!r}")
    if not np.isfinite(level):
        raise ValueError(f"level {level} is not finite")
    t, v = _check(t, v)
    above = v >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    v0, v1 = v[change], v[change + 1]
    t0, t1 = t[change], t[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(t, v, level, start=0.0, edge="rise"):
    """Mean period from the crossings after `start`."""
    # Both edges together would give half the period.
    if edge == "both":
        raise ValueError("a period is measured between edges of one kind")
    times = crossings(t, v, level, edge)
    times = times[times >= start]
    if times.size < 2:
        raise ValueError(f"fewer than two {edge} crossings of {level} after {start}")
    return (times[-1] - times[0]) / (times.size - 1)


def frequency(t, v, level, start=0.0):
    return 1.0 / period(t, v, level, start)


def mismatch_pct(up, down):
    """UP/DOWN current mismatch at each point, percent of their mean magnitude."""
    up = np.abs(np.asarray(up, dtype=float))
    down = np.abs(np.asarray(down, dtype=float))
    if up.shape != down.shape or up.size == 0:
        raise ValueError("UP and DOWN sweeps differ in length or are empty")
    mean = 0.5 * (up + down)
    if np.any(mean <= 0) or not np.all(np.isfinite(mean)):
        raise ValueError("pump current is zero or not finite")
    return 100.0 * (up - down) / mean


def worst(values):
    """The entry of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values))])


def zero_crossing(x, y):
    """The x at which y first changes sign, linearly interpolated."""
    x, y = _check(x, y)
    if np.any(np.diff(x) <= 0):
        raise ValueError("x must rise strictly")
    sign = np.sign(y)
    hit = np.nonzero(sign == 0)[0]
    change = np.nonzero(sign[1:] * sign[:-1] < 0)[0]
    if hit.size == 0 and change.size == 0:
        raise ValueError("y never changes sign over the sweep")
    if change.size == 0 or (hit.size and hit[0] <= change[0]):
        return float(x[hit[0]])
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def tone_amplitude(t, v, freq, start, cycles):
    """Peak amplitude of the component of `v` at `freq`, over whole cycles.

    The waveform is taken as piecewise linear between its samples and
    projected exactly on exp(-j 2 pi freq t) over `cycles` periods from `start`.
    """
    t, v = _check(t, v)
    if not (np.isfinite(freq) and freq > 0):
        raise ValueError(f"frequency {freq} must be positive")
    if not (cycles >= 1 and cycles == int(cycles)):
        raise ValueError(f"cycles {cycles} must be a whole number, at least 1")
    stop = start + cycles / freq
    slack = 1e-12 * (t[-1] - t[0])
    if not np.isfinite(start) or start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"window {start}..{stop} lies outside the waveform {t[0]}..{t[-1]}")

    # Integrate on the samples themselves, so that a pulse narrower than any
    # resampling grid still counts in full.
    inside = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    sample = np.concatenate((np.interp([start], t, v), v[inside], np.interp([stop], t, v)))
    keep = np.diff(grid) > 0
    t0, t1 = grid[:-1][keep], grid[1:][keep]
    v0, v1 = sample[:-1][keep], sample[1:][keep]
    omega = 2 * np.pi * freq
    e0 = np.exp(-1j * omega * (t0 - start))
    e1 = np.exp(-1j * omega * (t1 - start))
    slope = (v1 - v0) / (t1 - t0)
    integral = np.sum((v0 * e0 - v1 * e1) / (1j * omega) + slope * (e1 - e0) / omega**2)
    return float(2 * abs(integral) / (stop - start))


def spur_dbc(ripple_volts, fref, kvco):
    """Reference spur from a control-line ripple of peak `ripple_volts`.

    Narrow-band FM: a tone of peak A on vctrl gives a modulation index
    beta = Kvco A / fref, and each sideband sits at beta / 2 of the carrier.
    """
    if not all(np.isfinite(value) for value in (ripple_volts, fref, kvco)):
        raise ValueError("ripple, reference frequency and gain must be finite")
    if ripple_volts < 0 or fref <= 0 or kvco <= 0:
        raise ValueError("ripple, reference frequency and gain must be positive")
    if ripple_volts == 0:
        return -np.inf
    return float(20 * np.log10(kvco * ripple_volts / (2 * fref)))


def pulse_widths(t, v, level):
    """Widths of every whole high and low pulse between crossings of `level`."""
    times = crossings(t, v, level, "both")
    return np.diff(times)


def min_pulse(t, v, level):
    widths = pulse_widths(t, v, level)
    if widths.size == 0:
        raise ValueError("no whole pulse in the waveform")
    return float(widths.min())


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference edge time, each reference edge paired with the nearest feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0 or fb_edges.size < 2:
        raise ValueError("need reference edges and at least two feedback edges")
    if not (np.all(np.isfinite(ref_edges)) and np.all(np.isfinite(fb_edges))):
        raise ValueError("edge times must be finite")
    if np.any(np.diff(fb_edges) <= 0) or np.any(np.diff(ref_edges) <= 0):
        raise ValueError("edge times must rise strictly")
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    before, after = fb_edges[index - 1], fb_edges[index]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def full_swing_edges(t, v, vdd):
    """Times of full-swing rising edges at vdd/2, and of every rising crossing of vdd/2.

    An edge counts only if the signal came from below 20 % and goes on above
    80 % of the supply. A runt shows up as a crossing with no edge.
    """
    mid = crossings(t, v, 0.5 * vdd, "rise")
    low = crossings(t, v, 0.2 * vdd, "fall")
    high = crossings(t, v, 0.8 * vdd, "rise")
    edges = []
    for time in mid:
        before = low[low < time]
        after = high[high > time]
        if before.size == 0 or after.size == 0:
            continue
        # no other mid crossing between the low point and the high point
        between = mid[(mid > before[-1]) & (mid < after[0])]
        if between.size == 1:
            edges.append(time)
    return np.array(edges), mid


def count_check(t, fb, vdd, freq, n, start, outputs):
    """True if fb shows exactly `outputs` clean edges, N input cycles apart, in the window."""
    if freq <= 0 or n < 1 or outputs < 1:
        raise ValueError("frequency, ratio and output count must be positive")
    period = 1.0 / freq
    stop = start + outputs * n * period
    edges, mid = full_swing_edges(t, fb, vdd)
    inside = edges[(edges >= start) & (edges < stop)]
    mids = mid[(mid >= start) & (mid < stop)]
    if inside.size != outputs or mids.size != inside.size:
        return False, inside.size
    spacing = np.diff(inside) / period
    return bool(np.all(np.abs(spacing - n) < 0.25)), outputs


def _trace(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def line_change(values, count):
    """Change across the last `count` values of the straight line fitted to them.

    This is the slope per sample times (count - 1), in the unit of `values`.
    """
    values = _trace(values, "values")
    if count != int(count) or count < 2:
        raise ValueError(f"count {count} must be a whole number, at least 2")
    count = int(count)
    if values.size < count:
        raise ValueError(f"{values.size} values, fewer than the {count} to fit")
    slope = np.polyfit(np.arange(count), values[-count:], 1)[0]
    return float(slope * (count - 1))


def settle_index(values, count, limit):
    """Index of the value at which the trace settles for good, or None.

    A window of `count` values is settled when its fitted line changes by
    less than `limit` across it. The answer is the last value of the first
    window from which every later window is settled as well, so a fit that
    happens to lie flat across an overshoot does not count.
    """
    values = _trace(values, "values")
    if not (np.isfinite(limit) and limit > 0):
        raise ValueError(f"limit {limit} must be positive")
    if values.size < count:
        raise ValueError(f"{values.size} values, fewer than the {count} of one window")
    changes = np.array([line_change(values[:end + 1], count)
                        for end in range(count - 1, values.size)])
    if abs(changes[-1]) >= limit:
        return None
    moving = np.nonzero(np.abs(changes) >= limit)[0]
    first = moving[-1] + 1 if moving.size else 0
    return int(first + count - 1)


def model_error_pct(model_errors, loop_errors, step):
    """Largest model minus loop phase error, cycle by cycle, as a percentage of the step.

    Both traces start at the reference edge of the step. Only the cycles that
    both traces hold are compared.
    """
    model_errors = _trace(model_errors, "model phase errors")
    loop_errors = _trace(loop_errors, "loop phase errors")
    if not (np.isfinite(step) and step != 0):
        raise ValueError(f"step {step} must be finite and non-zero")
    cycles = min(model_errors.size, loop_errors.size)
    difference = np.abs(model_errors[:cycles] - loop_errors[:cycles])
    return float(100.0 * difference.max() / abs(step))

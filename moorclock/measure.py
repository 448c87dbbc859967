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
    if hit.size:
        return float(x[hit[0]])
    change = np.nonzero(sign[1:] != sign[:-1])[0]
    if change.size == 0:
        raise ValueError("y never changes sign over the sweep")
    k = change[0]
    return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def tone_amplitude(t, v, freq, start, cycles):
    """Peak amplitude of the component of `v` at `freq`, over whole cycles.

    The signal is resampled uniformly over exactly `cycles` periods from
    `start` and projected on a sine and a cosine.
    """
    t, v = _check(t, v)
    stop = start + cycles / freq
    if start < t[0] or stop > t[-1] * (1 + 1e-12):
        raise ValueError(f"window {start}..{stop} lies outside the waveform {t[0]}..{t[-1]}")
    points = max(64 * int(cycles), 256)
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    sample = np.interp(grid, t, v)
    phase = 2 * np.pi * freq * grid
    a = 2 * np.mean(sample * np.cos(phase))
    b = 2 * np.mean(sample * np.sin(phase))
    return float(np.hypot(a, b))


def spur_dbc(ripple_volts, fref, kvco):
    """Reference spur from a control-line ripple of peak `ripple_volts`.

    Narrow-band FM: a tone of peak A on vctrl gives a modulation index
    beta = Kvco A / fref, and each sideband sits at beta / 2 of the carrier.
    """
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

import numpy as np
import pytest

from moorclock.measure import count_check, full_swing_edges

VDD = 0.7


def square(freq, duty, stop, points_per_cycle=200, delay=0.0):
    t = np.linspace(0, stop, int(stop * freq * points_per_cycle) + 1)
    phase = ((t - delay) * freq) % 1.0
    v = np.where((phase < duty) & (t >= delay), VDD, 0.0)
    return t, v


def test_full_swing_edges_at_the_right_times():
    t, v = square(1e9, 0.5, 4.6e-9)
    edges, mids = full_swing_edges(t, v, VDD)
    assert edges.size == mids.size == 4
    assert np.allclose(edges, [1e-9, 2e-9, 3e-9, 4e-9], atol=5e-12)
    assert np.allclose(np.diff(edges), 1e-9, rtol=1e-3)


def test_runt_is_a_crossing_but_not_an_edge():
    t = np.linspace(0, 4e-9, 4001)
    v = np.zeros_like(t)
    v[t < 0.2e-9] = VDD
    v[(t > 0.5e-9) & (t < 1.0e-9)] = VDD
    v[(t > 2.0e-9) & (t < 2.1e-9)] = 0.45
    v[(t > 3.0e-9) & (t < 3.5e-9)] = VDD
    edges, mids = full_swing_edges(t, v, VDD)
    assert edges.size == 2 and mids.size == 3


def test_count_check_passes_the_right_ratio_and_fails_others():
    freq = 4e9
    n = 16
    t, fb = square(freq / n, 0.5, 30e-9)
    assert count_check(t, fb, VDD, freq, n, 1e-9, 3) == (True, 3)
    assert count_check(t, fb, VDD, freq, 8, 1e-9, 3)[0] is False
    assert count_check(t, fb, VDD, freq, 32, 1e-9, 3)[0] is False


def test_count_check_refuses_bad_input():
    t, fb = square(1e9, 0.5, 5e-9)
    with pytest.raises(ValueError):
        count_check(t, fb, VDD, 0.0, 4, 0.0, 3)
    with pytest.raises(ValueError):
        count_check(t[:-1], fb, VDD, 1e9, 4, 0.0, 3)

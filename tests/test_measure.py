import math

import numpy as np
import pytest

from moorclock import measure

VDD = 0.7
HALF = VDD / 2


def edges_wave(edges, high_first=False, stop=None, ramp=2e-12):
    """Piecewise-linear logic wave whose edges cross VDD/2 exactly at `edges`."""
    level = VDD if high_first else 0.0
    t = [0.0]
    v = [level]
    for edge in edges:
        t += [edge - ramp / 2, edge + ramp / 2]
        v += [level, VDD - level]
        level = VDD - level
    t.append(stop if stop is not None else edges[-1] + 1e-9)
    v.append(level)
    return np.array(t), np.array(v)


def pulse_train(period, high_from, high_to, cycles):
    """Pulse train that is high from `high_from` to `high_to` in every period."""
    edges = []
    for k in range(cycles):
        edges += [k * period + high_from, k * period + high_to]
    return edges_wave(edges, stop=cycles * period)


# Garbled waveforms
GOOD_T = np.linspace(0, 1e-9, 11)
GOOD_V = np.where(np.arange(11) % 4 < 2, 0.0, VDD)
GARBLED = {
    "empty": ([], []),
    "one point": ([0.0], [0.0]),
    "lengths differ": (GOOD_T, GOOD_V[:-1]),
    "two-dimensional": (np.vstack([GOOD_T, GOOD_T]), np.vstack([GOOD_V, GOOD_V])),
    "nan in time": (np.where(np.arange(11) == 5, np.nan, GOOD_T), GOOD_V),
    "nan in signal": (GOOD_T, np.where(np.arange(11) == 5, np.nan, GOOD_V)),
    "inf in signal": (GOOD_T, np.where(np.arange(11) == 5, np.inf, GOOD_V)),
    "time backwards": (GOOD_T[[0, 1, 2, 4, 3, 5, 6, 7, 8, 9, 10]], GOOD_V),
}


# crossings

def test_crossings_rise_and_fall_of_asymmetric_train():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 4)
    rises = measure.crossings(t, v, HALF, "rise")
    falls = measure.crossings(t, v, HALF, "fall")
    assert np.allclose(rises, 0.2e-9 + np.arange(4) * 1e-9, rtol=0, atol=1e-18)
    assert np.allclose(falls, 0.5e-9 + np.arange(4) * 1e-9, rtol=0, atol=1e-18)
    both = measure.crossings(t, v, HALF, "both")
    assert np.allclose(both, np.sort(np.concatenate([rises, falls])), rtol=0, atol=1e-18)


def test_crossings_interpolate_on_the_right_side_of_the_edge():
    t = np.array([0.0, 10e-12, 20e-12, 30e-12])
    v = np.array([0.0, 0.0, 0.4, 0.4])
    assert measure.crossings(t, v, 0.1, "rise") == pytest.approx([12.5e-12], abs=1e-18)
    t, v = t, 0.4 - v
    assert measure.crossings(t, v, 0.1, "fall") == pytest.approx([17.5e-12], abs=1e-18)
    assert measure.crossings(t, v, 0.1, "rise").size == 0


def test_crossings_default_edge_is_rise():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 2)
    assert np.array_equal(measure.crossings(t, v, HALF), measure.crossings(t, v, HALF, "rise"))


def test_crossings_without_a_crossing_are_empty():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 2)
    assert measure.crossings(t, v, 2 * VDD, "both").size == 0


@pytest.mark.parametrize("edge", ["rising", "Rise", "up", ""])
def test_crossings_unknown_edge_fails(edge):
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, HALF, edge)


def test_crossings_level_not_finite_fails():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, np.nan)


@pytest.mark.parametrize("case", GARBLED)
def test_crossings_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.crossings(t, v, HALF)


# period and frequency

def test_period_of_one_gigahertz_train():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 6)
    assert measure.period(t, v, HALF) == pytest.approx(1e-9, rel=1e-9)
    assert measure.period(t, v, HALF, edge="fall") == pytest.approx(1e-9, rel=1e-9)


def test_period_counts_only_crossings_after_start():
    edges = [0.0e-9 + 0.1e-9, 1.0e-9, 2.1e-9, 3.0e-9, 3.1e-9, 3.5e-9, 4.1e-9, 4.5e-9]
    t, v = edges_wave(edges)
    # Rises at 0.1, 2.1, 3.1 and 4.1 ns: a slow first cycle, then 1 ns.
    assert measure.period(t, v, HALF) == pytest.approx(4e-9 / 3, rel=1e-9)
    assert measure.period(t, v, HALF, start=2e-9) == pytest.approx(1e-9, rel=1e-9)


def test_period_both_edges_fails():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 4)
    with pytest.raises(ValueError):
        measure.period(t, v, HALF, edge="both")


def test_period_needs_two_crossings():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 4)
    with pytest.raises(ValueError):
        measure.period(t, v, 2 * VDD)
    with pytest.raises(ValueError):
        measure.period(t, v, HALF, start=3.3e-9)
    with pytest.raises(ValueError):
        measure.period(t, v, HALF, edge="rising")


@pytest.mark.parametrize("case", GARBLED)
def test_period_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.period(t, v, HALF)


def test_frequency_of_reference_and_ring():
    t, v = pulse_train(4e-9, 1e-9, 3e-9, 5)
    assert measure.frequency(t, v, HALF) == pytest.approx(250e6, rel=1e-9)
    t, v = pulse_train(1 / 5e9, 30e-12, 130e-12, 20)
    assert measure.frequency(t, v, HALF) == pytest.approx(5e9, rel=1e-9)


def test_frequency_uses_start():
    t, v = edges_wave([0.1e-9, 1.0e-9, 2.1e-9, 3.0e-9, 3.1e-9, 3.5e-9, 4.1e-9, 4.5e-9])
    assert measure.frequency(t, v, HALF, start=2e-9) == pytest.approx(1e9, rel=1e-9)


@pytest.mark.parametrize("case", GARBLED)
def test_frequency_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.frequency(t, v, HALF)


def test_frequency_without_crossings_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.frequency(t, np.full(11, 0.3), HALF)


# mismatch_pct

def test_mismatch_sign_follows_up_minus_down():
    up = [41e-6, 40e-6, 39e-6]
    down = [40e-6, 40e-6, 40e-6]
    expected = [100 / 40.5, 0.0, -100 / 39.5]
    assert measure.mismatch_pct(up, down) == pytest.approx(expected, rel=1e-12, abs=1e-12)
    assert measure.mismatch_pct(down, up) == pytest.approx([-x for x in expected], rel=1e-12, abs=1e-12)


def test_mismatch_takes_magnitudes_of_signed_currents():
    assert measure.mismatch_pct([-41e-6], [40e-6]) == pytest.approx([100 / 40.5], rel=1e-12)
    assert measure.mismatch_pct([41e-6], [-40e-6]) == pytest.approx([100 / 40.5], rel=1e-12)


@pytest.mark.parametrize("up, down", [
    ([], []),
    ([40e-6, 40e-6], [40e-6]),
    ([40e-6, np.nan], [40e-6, 40e-6]),
    ([40e-6, 40e-6], [40e-6, np.inf]),
    ([0.0, 40e-6], [0.0, 40e-6]),
])
def test_mismatch_garbled_input_fails(up, down):
    with pytest.raises(ValueError):
        measure.mismatch_pct(up, down)


# worst

@pytest.mark.parametrize("values, expected", [
    ([1, -3, 2], -3),
    ([2, -3, 1], -3),
    ([-5, 1, 4], -5),
    ([4, 1, -5], -5),
    ([5, -1, -4], 5),
    ([-4, -1, 5], 5),
    ([0.5], 0.5),
])
def test_worst_keeps_sign_of_largest_magnitude(values, expected):
    assert measure.worst(values) == expected
    assert measure.worst(values[::-1]) == expected


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0]])
def test_worst_garbled_input_fails(values):
    with pytest.raises(ValueError):
        measure.worst(values)


# zero_crossing

def test_zero_crossing_rising_and_falling():
    x = np.linspace(0.2, 0.45, 26)
    assert measure.zero_crossing(x, x - 0.3137) == pytest.approx(0.3137, abs=1e-12)
    assert measure.zero_crossing(x, 0.3137 - x) == pytest.approx(0.3137, abs=1e-12)


def test_zero_crossing_takes_the_first_change():
    x = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert measure.zero_crossing(x, [-1.0, 1.0, 2.0, -2.0, -3.0]) == pytest.approx(0.5)
    assert measure.zero_crossing(x, [3.0, 1.0, -1.0, 1.0, -3.0]) == pytest.approx(1.5)


def test_zero_crossing_on_a_sample():
    assert measure.zero_crossing([0.0, 1.0, 2.0], [-1.0, 0.0, 1.0]) == 1.0


def test_zero_crossing_exact_zero_after_a_change():
    assert measure.zero_crossing([0.0, 1.0, 2.0, 3.0], [-1.0, 3.0, 0.0, 2.0]) == pytest.approx(0.25)


@pytest.mark.parametrize("x, y", [
    ([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]),
    ([0.0, 1.0, 2.0], [-1.0, -2.0, -0.5]),
    ([0.0, 1.0, 1.0], [-1.0, 1.0, 2.0]),
    ([2.0, 1.0, 0.0], [-1.0, 1.0, 2.0]),
    ([0.0, 1.0, 2.0], [-1.0, np.nan, 2.0]),
    ([0.0, 1.0, 2.0], [-1.0, 1.0]),
    ([], []),
])
def test_zero_crossing_garbled_input_fails(x, y):
    with pytest.raises(ValueError):
        measure.zero_crossing(x, y)


# tone_amplitude and spur_dbc

FREF = 250e6


def ripple(amplitude, harmonic=0.0, phase=0.3, points_per_cycle=1000, cycles=12):
    t = np.linspace(0, cycles / FREF, cycles * points_per_cycle + 1)
    v = (0.325 + amplitude * np.sin(2 * np.pi * FREF * t + phase)
         + harmonic * np.cos(4 * np.pi * FREF * t))
    return t, v


def test_tone_amplitude_of_known_ripple():
    t, v = ripple(0.8e-3, harmonic=0.5e-3)
    assert measure.tone_amplitude(t, v, FREF, 2 / FREF, 8) == pytest.approx(0.8e-3, rel=1e-4)
    assert measure.tone_amplitude(t, v, 2 * FREF, 2 / FREF, 8) == pytest.approx(0.5e-3, rel=1e-4)


def test_tone_amplitude_scales_with_ripple_and_ignores_phase():
    t, v = ripple(1.6e-3, phase=1.9)
    assert measure.tone_amplitude(t, v, FREF, 0.0, 10) == pytest.approx(1.6e-3, rel=1e-4)


def test_tone_amplitude_of_narrow_pulses():
    # 10 mV pulses, 30 ps wide at half height, once per reference period. The
    # fundamental is 2 h / pi sin(pi w / T); 1 ps edges change it by 1e-7.
    period = 1 / FREF
    edges = []
    for k in range(6):
        edges += [k * period + 1.0e-9, k * period + 1.03e-9]
    t, v = edges_wave(edges, stop=6 * period, ramp=1e-12)
    v = v / VDD * 10e-3
    expected = 2 * 10e-3 / math.pi * math.sin(math.pi * 30e-12 / period)
    assert measure.tone_amplitude(t, v, FREF, 0.0, 5) == pytest.approx(expected, rel=1e-4)


def test_tone_amplitude_window_outside_fails():
    t, v = ripple(0.8e-3, cycles=4)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, FREF, -1e-9, 2)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, FREF, 1 / FREF, 4)


@pytest.mark.parametrize("freq, cycles", [(0.0, 2), (-FREF, 2), (np.nan, 2), (FREF, 0), (FREF, 1.5)])
def test_tone_amplitude_bad_request_fails(freq, cycles):
    t, v = ripple(0.8e-3, cycles=4)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, freq, 0.0, cycles)


@pytest.mark.parametrize("case", GARBLED)
def test_tone_amplitude_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 1e10, 0.0, 1)


def test_spur_of_budgeted_ripple():
    assert measure.spur_dbc(0.8e-3, FREF, 4.8e9) == pytest.approx(-42.29, abs=0.01)


def test_spur_rises_with_ripple_and_gain_and_falls_with_reference():
    base = measure.spur_dbc(0.8e-3, FREF, 4.8e9)
    assert measure.spur_dbc(1.6e-3, FREF, 4.8e9) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.spur_dbc(0.8e-3, FREF, 9.6e9) - base == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert measure.spur_dbc(0.8e-3, 2 * FREF, 4.8e9) - base == pytest.approx(-20 * math.log10(2), abs=1e-9)


def test_spur_of_measured_ripple():
    t, v = ripple(0.8e-3)
    amplitude = measure.tone_amplitude(t, v, FREF, 2 / FREF, 8)
    assert measure.spur_dbc(amplitude, FREF, 4.8e9) == pytest.approx(-42.29, abs=0.01)


def test_spur_of_no_ripple_is_minus_infinity():
    assert measure.spur_dbc(0.0, FREF, 4.8e9) == -math.inf


@pytest.mark.parametrize("ripple_volts, fref, kvco", [
    (-0.8e-3, FREF, 4.8e9),
    (0.8e-3, 0.0, 4.8e9),
    (0.8e-3, FREF, -4.8e9),
    (np.nan, FREF, 4.8e9),
    (0.8e-3, np.nan, 4.8e9),
    (0.8e-3, FREF, np.inf),
])
def test_spur_garbled_input_fails(ripple_volts, fref, kvco):
    with pytest.raises(ValueError):
        measure.spur_dbc(ripple_volts, fref, kvco)


# pulse_widths and min_pulse

def test_pulse_widths_alternate_high_and_low():
    t, v = pulse_train(1e-9, 0.2e-9, 0.5e-9, 3)
    widths = measure.pulse_widths(t, v, HALF)
    assert widths == pytest.approx([0.3e-9, 0.7e-9, 0.3e-9, 0.7e-9, 0.3e-9], abs=1e-18)


def test_pulse_widths_skip_partial_pulses_at_the_ends():
    t, v = edges_wave([10e-12, 210e-12, 260e-12], high_first=True, stop=270e-12)
    assert measure.pulse_widths(t, v, HALF) == pytest.approx([200e-12, 50e-12], abs=1e-18)


def runt_wave(runt_index, runt_high):
    """Eight 100 ps pulses with one 40 ps runt, high or low, at `runt_index`."""
    widths = [100e-12] * 8
    widths[runt_index] = 40e-12
    edges = list(np.cumsum([50e-12] + widths))
    return edges_wave(edges, high_first=(runt_index % 2 == 0) != runt_high)


@pytest.mark.parametrize("runt_index", [0, 3, 4, 7])
@pytest.mark.parametrize("runt_high", [True, False])
def test_min_pulse_finds_runt_anywhere(runt_index, runt_high):
    t, v = runt_wave(runt_index, runt_high)
    level_during_runt = np.interp(50e-12 + 100e-12 * runt_index + 20e-12, t, v)
    assert (level_during_runt > HALF) == runt_high
    assert measure.min_pulse(t, v, HALF) == pytest.approx(40e-12, abs=1e-18)


def test_min_pulse_ignores_short_partial_pulse():
    t, v = edges_wave([5e-12, 105e-12, 205e-12], high_first=True, stop=210e-12)
    assert measure.min_pulse(t, v, HALF) == pytest.approx(100e-12, abs=1e-18)


def test_min_pulse_needs_a_whole_pulse():
    t, v = edges_wave([100e-12])
    with pytest.raises(ValueError):
        measure.min_pulse(t, v, HALF)
    with pytest.raises(ValueError):
        measure.min_pulse(t, np.zeros_like(t), HALF)


@pytest.mark.parametrize("case", GARBLED)
def test_min_pulse_garbled_input_fails(case):
    t, v = GARBLED[case]
    with pytest.raises(ValueError):
        measure.min_pulse(t, v, HALF)
    with pytest.raises(ValueError):
        measure.pulse_widths(t, v, HALF)


# line_change

def test_line_change_of_a_known_slope():
    values = 3e-12 * np.arange(20)
    assert measure.line_change(values, 16) == pytest.approx(45e-12, rel=1e-9)
    assert measure.line_change(2 * values, 16) == pytest.approx(90e-12, rel=1e-9)
    assert measure.line_change(-values, 16) == pytest.approx(-45e-12, rel=1e-9)


def test_line_change_fits_the_last_values_only():
    values = np.concatenate([np.linspace(0, 1e-9, 30), np.full(16, 2e-12)])
    assert measure.line_change(values, 16) == pytest.approx(0, abs=1e-21)


def test_line_change_averages_alternating_ripple():
    values = 1e-12 * np.arange(16) / 15 + 0.2e-12 * (-1) ** np.arange(16)
    assert measure.line_change(values, 16) == pytest.approx(1e-12, abs=0.1e-12)


@pytest.mark.parametrize("values, count", [
    ([], 16),
    (np.ones(15), 16),
    (np.ones(20), 1),
    (np.ones(20), 2.5),
    (np.where(np.arange(20) == 18, np.nan, 0.0), 16),
    (np.ones((2, 20)), 16),
    (["a"] * 20, 16),
])
def test_line_change_garbled_or_short_input_fails(values, count):
    with pytest.raises(ValueError):
        measure.line_change(values, count)


# settle_index

RAMP_STOP = 40


def ramp_then_flat(step=10e-12):
    index = np.arange(100)
    return step * np.minimum(index, RAMP_STOP)


def test_settle_index_after_a_ramp():
    assert measure.settle_index(ramp_then_flat(), 16, 0.3e-12) == RAMP_STOP + 15


def test_settle_index_is_not_fooled_by_a_flat_fit_across_a_peak():
    index = np.arange(100)
    hump = 10e-12 * np.maximum(20 - np.abs(index - 20.5), 0)
    assert measure.line_change(hump[:29], 16) == pytest.approx(0, abs=1e-21)
    assert measure.settle_index(hump, 16, 0.3e-12) == 41 + 15


def test_settle_index_of_a_trace_still_moving_is_none():
    values = 1e-12 * np.arange(60) / 15
    assert measure.settle_index(values, 16, 0.3e-12) is None
    assert measure.settle_index(values, 16, 2e-12) == 15


@pytest.mark.parametrize("values, limit", [
    ([], 0.3e-12),
    (np.zeros(10), 0.3e-12),
    (np.zeros(40), 0.0),
    (np.zeros(40), np.nan),
    (np.where(np.arange(40) == 3, np.inf, 0.0), 0.3e-12),
])
def test_settle_index_garbled_input_fails(values, limit):
    with pytest.raises(ValueError):
        measure.settle_index(values, 16, limit)


# model_error_pct

STEP = -200e-12
DECAY = STEP * np.exp(-np.arange(80) / 14)


def test_model_error_of_identical_traces_is_zero():
    assert measure.model_error_pct(DECAY, DECAY.copy(), STEP) == 0.0


def test_model_error_of_a_known_offset():
    assert measure.model_error_pct(DECAY + 10e-12, DECAY, STEP) == pytest.approx(5.0, rel=1e-9)
    assert measure.model_error_pct(DECAY, DECAY + 20e-12, -STEP) == pytest.approx(10.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [(3e-12, -7e-12), (-7e-12, 3e-12)])
def test_model_error_picks_the_largest_difference_in_either_order(first, second):
    model = DECAY.copy()
    model[2] += first
    model[5] += second
    assert measure.model_error_pct(model, DECAY, STEP) == pytest.approx(3.5, rel=1e-9)
    assert measure.model_error_pct(DECAY, model, STEP) == pytest.approx(3.5, rel=1e-9)


def test_model_error_compares_only_the_cycles_both_traces_have():
    longer = np.concatenate([DECAY + 4e-12, np.full(20, 1e-9)])
    assert measure.model_error_pct(longer, DECAY, STEP) == pytest.approx(2.0, rel=1e-9)
    assert measure.model_error_pct(DECAY, longer, STEP) == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("model, loop, step", [
    ([], DECAY, STEP),
    (DECAY, [], STEP),
    (np.where(np.arange(80) == 7, np.nan, DECAY), DECAY, STEP),
    (DECAY, np.vstack([DECAY, DECAY]), STEP),
    (DECAY, DECAY, 0.0),
    (DECAY, DECAY, np.nan),
])
def test_model_error_garbled_input_fails(model, loop, step):
    with pytest.raises(ValueError):
        measure.model_error_pct(model, loop, step)

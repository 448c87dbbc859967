import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cp_mc_bench", ROOT / "benches" / "cp_mc.py")
cp_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp_mc)

PS = 1e-12
CURRENT = 40e-6
WIDTH = 40 * PS
DELAYS = np.array([-20, 0, 20]) * PS


def ideal_charges():
    """A pump whose pulses are the PFD's 40 ps overlap plus the lead of their own edge."""
    up = CURRENT * (WIDTH + np.maximum(DELAYS, 0))
    down = CURRENT * (WIDTH + np.maximum(-DELAYS, 0))
    return up, down


# balance_delay

def test_stronger_up_locks_with_fb_early():
    up, down = ideal_charges()
    assert cp_mc.balance_delay(DELAYS, up, down, 1.1, 1.0) == pytest.approx(-4 * PS, abs=1e-16)


def test_stronger_down_locks_with_fb_late():
    up, down = ideal_charges()
    assert cp_mc.balance_delay(DELAYS, up, down, 1.0, 1.1) == pytest.approx(4 * PS, abs=1e-16)


def test_only_the_ratio_of_the_scales_counts():
    up, down = ideal_charges()
    assert cp_mc.balance_delay(DELAYS, up, down, 0.5, 0.5) == pytest.approx(0.0, abs=1e-16)


def test_balance_beyond_the_measured_delays_is_extrapolated():
    up, down = ideal_charges()
    assert cp_mc.balance_delay(DELAYS, up, down, 2.0, 1.0) == pytest.approx(-40 * PS, abs=1e-16)
    assert cp_mc.balance_delay(DELAYS, up, down, 1.0, 2.0) == pytest.approx(40 * PS, abs=1e-16)


@pytest.mark.parametrize("change", ["nan charge", "zero scale", "delays fall", "short row", "swapped"])
def test_garbled_charges_fail(change):
    up, down = ideal_charges()
    delays, up_scale = DELAYS, 1.0
    if change == "nan charge":
        up = np.where(DELAYS == 0, np.nan, up)
    elif change == "zero scale":
        up_scale = 0.0
    elif change == "delays fall":
        delays = DELAYS[::-1]
    elif change == "short row":
        up = up[:-1]
    else:
        up, down = down, up
    with pytest.raises(ValueError):
        cp_mc.balance_delay(delays, up, down, up_scale, 1.0)


# worst_index

@pytest.mark.parametrize("values, index", [([1.0, -3.0, 2.0], 1), ([2.0, -3.0, 1.0], 1),
                                           ([-1.0, 3.0, -2.0], 1), ([3.0, 1.0, -2.0], 0),
                                           ([-2.0, 1.0, 3.0], 2)])
def test_worst_index_picks_the_largest_magnitude_in_any_order(values, index):
    assert cp_mc.worst_index(values) == index


@pytest.mark.parametrize("values", [[], [1.0, np.inf], [[1.0, 2.0]]])
def test_worst_index_of_garbled_values_fails(values):
    with pytest.raises(ValueError):
        cp_mc.worst_index(values)


# spread_bound

@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [3.0, 1.0, 2.0], [-1.0, -2.0, -3.0]])
def test_bound_is_mean_magnitude_plus_three_sigma(values):
    assert cp_mc.spread_bound(values) == pytest.approx(5.0)


def test_bound_keeps_the_sign_of_each_value():
    assert cp_mc.spread_bound([-3.0, 3.0]) == pytest.approx(3 * np.sqrt(18.0))


@pytest.mark.parametrize("values", [[], [1.0], [1.0, np.nan], [[1.0, 2.0], [3.0, 4.0]]])
def test_bound_of_garbled_values_fails(values):
    with pytest.raises(ValueError):
        cp_mc.spread_bound(values)


# gate_overlap

def pulse(rise, fall, stop=3e-9, ramp=2 * PS):
    t = np.array([0.0, rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2, stop])
    v = np.array([0.0, 0.0, 0.7, 0.7, 0.0, 0.0])
    return t, v


def overlap_of(up, down, start=0.5e-9):
    t = np.union1d(up[0], down[0])
    return cp_mc.gate_overlap(t, np.interp(t, *up), np.interp(t, *down), 0.35, start)


def test_overlap_of_staggered_pulses_in_both_orders():
    early, late = pulse(1.00e-9, 1.05e-9), pulse(1.01e-9, 1.06e-9)
    assert overlap_of(early, late) == pytest.approx(40 * PS, abs=1e-16)
    assert overlap_of(late, early) == pytest.approx(40 * PS, abs=1e-16)


def test_overlap_of_a_pulse_inside_the_other():
    assert overlap_of(pulse(1.00e-9, 1.06e-9), pulse(1.02e-9, 1.05e-9)) == pytest.approx(30 * PS, abs=1e-16)


def test_overlap_without_a_pulse_after_the_start_fails():
    with pytest.raises(ValueError):
        overlap_of(pulse(1.00e-9, 1.05e-9), pulse(1.01e-9, 1.06e-9), start=2e-9)


def test_overlap_of_a_pulse_that_never_ends_fails():
    stuck = (np.array([0.0, 1.0e-9, 1.002e-9, 3e-9]), np.array([0.0, 0.0, 0.7, 0.7]))
    with pytest.raises(ValueError):
        overlap_of(pulse(1.00e-9, 1.05e-9), stuck)


# at_delay and spur_estimate

def test_rows_are_linear_in_the_delay_and_beyond():
    rows = np.array([[0.0, 1.0], [2.0, 3.0], [6.0, 7.0]])
    assert np.allclose(cp_mc.at_delay(DELAYS, rows, 10 * PS), [4.0, 5.0])
    assert np.allclose(cp_mc.at_delay(DELAYS, rows, -30 * PS), [-1.0, 0.0])


def synthetic_pulse(up=0.0, down=0.0, rest=0.0):
    tau = np.linspace(-1e-9, 3e-9, 4001)
    tone = np.sin(2 * np.pi * 250e6 * tau)
    waves = {name: np.array([amplitude * tone] * 3)
             for name, amplitude in (("up", up), ("down", down), ("rest", rest))}
    return {"delays": DELAYS, "tau": tau, "waves": waves}


def test_ripple_is_the_fundamental_through_the_impedance():
    ripple, spur = cp_mc.spur_estimate(synthetic_pulse(rest=1e-8), 1.0, 1.0, 0.0, 500.0)
    assert ripple == pytest.approx(5e-6, rel=1e-4)
    assert spur == pytest.approx(20 * np.log10(cp_mc.KVCO * 5e-6 / 500e6), abs=1e-3)


def test_up_and_down_parts_scale_with_their_currents():
    ripple, _ = cp_mc.spur_estimate(synthetic_pulse(up=1e-8, down=1e-8), 3.0, 1.0, 0.0, 500.0)
    assert ripple == pytest.approx(1e-5, rel=1e-4)

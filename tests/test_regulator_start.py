import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from moorclock import spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "regulator.py"
SPEC = importlib.util.spec_from_file_location("regulator_bench_start", PATH)
regulator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(regulator)

TAU = 20e-9
START = 2e-9
SETTLED = 0.45
TIME = np.linspace(0, 1e-6, 100001)
WINDOW = 100e-9


def approach(first, settled=SETTLED, tau=TAU):
    late = np.clip(TIME - START, 0, None)
    return np.where(TIME < START, first, settled + (first - settled) * np.exp(-late / tau))


# ---- frequency error from vring

def test_error_is_vring_off_its_settled_value_times_the_sensitivity():
    assert regulator.ring_error(0.451, 0.45) == pytest.approx(1e-3 * regulator.RING_SENSITIVITY)
    assert regulator.ring_error(0.449, 0.45) == pytest.approx(-1e-3 * regulator.RING_SENSITIVITY)
    assert regulator.ring_error(0.451, 0.45, sensitivity=3.0) == pytest.approx(3e-3)


def test_error_refuses_a_value_that_is_not_finite():
    with pytest.raises(spice.SimulationError):
        regulator.ring_error(np.array([0.45, np.nan]), 0.45)
    with pytest.raises(spice.SimulationError):
        regulator.ring_error(0.45, np.inf)


# ---- settling

@pytest.mark.parametrize("first", [0.44, 0.46, 0.0])
def test_exponential_settling_crosses_the_band_when_computed_by_hand(first):
    # error = 6.7 * (first - 0.45) * exp(-t / tau), inside 0.1 % at tau * ln(6.7 * |first - 0.45| / 1e-3)
    error = regulator.ring_error(approach(first), SETTLED)
    took = regulator.settle_time(TIME, error, START, window=WINDOW)
    expected = TAU * math.log(regulator.RING_SENSITIVITY * abs(first - SETTLED) / 1e-3)
    assert took == pytest.approx(expected, abs=0.05e-9)


def test_a_wider_band_or_a_smaller_sensitivity_settles_sooner():
    error = regulator.ring_error(approach(0.44), SETTLED)
    narrow = regulator.settle_time(TIME, error, START, window=WINDOW)
    wide = regulator.settle_time(TIME, error, START, band=2e-3, window=WINDOW)
    assert narrow - wide == pytest.approx(TAU * math.log(2), abs=0.05e-9)
    half = regulator.ring_error(approach(0.44), SETTLED, sensitivity=regulator.RING_SENSITIVITY / 2)
    assert narrow - regulator.settle_time(TIME, half, START, window=WINDOW) == pytest.approx(TAU * math.log(2),
                                                                                          abs=0.05e-9)


def test_settled_from_the_start():
    assert regulator.settle_time(TIME, np.zeros(TIME.size), START, window=WINDOW) == 0.0


def test_a_late_excursion_counts():
    # inside the band by 90 ns, then 0.2 % out for 10 ns around 500 ns
    error = regulator.ring_error(approach(0.44), SETTLED) + np.where(np.abs(TIME - 500e-9) < 5e-9, 2e-3, 0.0)
    took = regulator.settle_time(TIME, error, START, window=WINDOW)
    assert took == pytest.approx(505e-9 - START, abs=0.02e-9)


def test_a_ring_still_outside_the_band_at_the_end_fails():
    # a 2 us tail from 1 mV low is still 0.4 % out at 1 us
    error = regulator.ring_error(approach(0.449, tau=2e-6), SETTLED)
    with pytest.raises(regulator.Unsettled):
        regulator.settle_time(TIME, error, START, window=WINDOW)


def test_a_ring_drifting_away_inside_the_band_fails():
    # settled by 100 ns, then walks out to 0.09 % by the end
    drift = 0.9e-3 * np.clip((TIME - 200e-9) / 800e-9, 0, None)
    error = regulator.ring_error(approach(0.44), SETTLED) + drift
    with pytest.raises(regulator.Unsettled):
        regulator.settle_time(TIME, error, START, window=WINDOW)


def test_a_small_wobble_at_the_end_is_settled():
    wobble = 0.2e-3 * np.sin(2 * np.pi * TIME / 150e-9)
    error = regulator.ring_error(approach(0.44), SETTLED) + wobble
    assert regulator.settle_time(TIME, error, START, window=WINDOW) > 0


@pytest.mark.parametrize("time, error, start", [
    (TIME, np.where(TIME > 300e-9, np.nan, 0.0), START),
    (TIME[::-1], np.zeros(TIME.size), START),
    (TIME, np.zeros(TIME.size - 1), START),
    (TIME, np.zeros(TIME.size), 950e-9),
    (TIME[:1], np.zeros(1), 0.0),
])
def test_settling_rejects_garbled_input(time, error, start):
    with pytest.raises(spice.SimulationError):
        regulator.settle_time(time, error, start, window=WINDOW)


# ---- the bypass node

def test_the_bypass_node_is_found_on_a_device_and_not_in_a_comment(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_regulator vdd vss pd vctrl ib_vco vring vsense\n"
                       "Nbyp vbn byp vbf vss nmos_lvt l=20n nfin=8 $ bypass switch\n"
                       ".ends\n")
    context = type("Context", (), {"netlist": netlist})()
    assert regulator.has_node(context, "byp")
    netlist.write_text(".subckt vco_regulator vdd vss pd vctrl ib_vco vring vsense\n"
                       "* byp is gone\n"
                       "Nbyp vbn bypx vbf vss nmos_lvt l=20n nfin=8 $ byp switch\n"
                       ".ends\n")
    assert not regulator.has_node(context, "byp")
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(spice.SimulationError):
        regulator.has_node(context, "byp")


# ---- three-sigma margin

def test_three_sigma_of_a_known_mean_and_sigma():
    spread = np.array([-1.5, -0.5, 0.0, 0.5, 1.5])
    spread = spread / spread.std(ddof=1)
    margins = 0.1 + 0.02 * spread
    assert regulator.three_sigma_low(margins) == pytest.approx(0.1 - 3 * 0.02, abs=1e-12)
    assert regulator.three_sigma_low(margins[::-1]) == pytest.approx(0.04, abs=1e-12)


def test_three_sigma_can_be_negative_while_every_seed_passes():
    margins = np.array([0.06, 0.14, 0.15, 0.16, 0.24])
    assert margins.min() > 0
    assert regulator.three_sigma_low(margins) < 0


@pytest.mark.parametrize("margins", [[0.1, 0.2], [0.1, np.nan, 0.2], [[0.1, 0.2], [0.1, 0.2]], []])
def test_three_sigma_refuses_too_few_or_garbled_values(margins):
    with pytest.raises(spice.SimulationError):
        regulator.three_sigma_low(margins)

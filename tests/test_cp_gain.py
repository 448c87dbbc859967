import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)

PS = 1e-12
DELAYS = np.array(cp.GAIN_DELAYS)
DC = {"up": 40e-6, "dn": 41e-6}


def kinked(near, far, offset=-40e-18):
    """Charge of a detector with slope `near` within +-1 ps and `far` beyond, plus a constant."""
    inner = near * np.clip(DELAYS, -PS, PS)
    outer = far * (DELAYS - np.clip(DELAYS, -PS, PS))
    return offset + inner + outer


# charge_slope

def test_straight_line_gives_its_slope_at_both_spans():
    charges = 40.6e-6 * DELAYS + 3e-18
    assert cp.charge_slope(DELAYS, charges, PS) == pytest.approx(40.6e-6, rel=1e-9)
    assert cp.charge_slope(DELAYS, charges, 20 * PS) == pytest.approx(40.6e-6, rel=1e-9)


def test_near_slope_sees_only_the_cycles_within_one_ps():
    charges = kinked(65e-6, 50e-6)
    assert cp.charge_slope(DELAYS, charges, PS) == pytest.approx(65e-6, rel=1e-9)
    # least squares over -20, -1, 0, 1, 20 ps of the kinked line
    expected = (2 * 65e-6 * PS ** 2 + 2 * 20 * PS * (65e-6 * PS + 50e-6 * 19 * PS)) / (2 * PS ** 2 + 2 * (20 * PS) ** 2)
    assert cp.charge_slope(DELAYS, charges, 20 * PS) == pytest.approx(expected, rel=1e-9)


def test_order_of_the_cycles_does_not_matter():
    charges = kinked(65e-6, 50e-6)
    order = np.array([3, 0, 4, 2, 1])
    assert cp.charge_slope(DELAYS[order], charges[order], PS) == pytest.approx(65e-6, rel=1e-9)


def test_repeated_cycles_average():
    delays = np.concatenate([DELAYS, DELAYS])
    charges = np.concatenate([kinked(60e-6, 50e-6, 1e-18), kinked(70e-6, 50e-6, -1e-18)])
    assert cp.charge_slope(delays, charges, PS) == pytest.approx(65e-6, rel=1e-9)


def test_charge_out_of_vctrl_when_ref_leads_gives_a_negative_slope():
    assert cp.charge_slope(DELAYS, -kinked(65e-6, 50e-6), PS) == pytest.approx(-65e-6, rel=1e-9)


@pytest.mark.parametrize("change", ["nan", "short", "one side", "narrow", "zero span", "matrix"])
def test_garbled_cycles_fail(change):
    delays, charges, span = DELAYS, kinked(65e-6, 50e-6), 20 * PS
    if change == "nan":
        charges = np.where(DELAYS == 0, np.nan, charges)
    elif change == "short":
        charges = charges[:-1]
    elif change == "one side":
        delays, charges, span = DELAYS[DELAYS <= 0], charges[DELAYS <= 0], PS
    elif change == "narrow":
        delays, charges = DELAYS[np.abs(DELAYS) <= PS], charges[np.abs(DELAYS) <= PS]
    elif change == "zero span":
        span = 0.0
    else:
        delays, charges = np.vstack([DELAYS, DELAYS]), np.vstack([charges, charges])
    with pytest.raises(ValueError):
        cp.charge_slope(delays, charges, span)


# gain_figures

def test_figures_and_ratio():
    figures = cp.gain_figures(DELAYS, kinked(65e-6, 50e-6), DC)
    assert set(figures) == {"gain_a", "gain_20ps_a", "dc_a", "ratio"}
    assert figures["gain_a"] == pytest.approx(65e-6, rel=1e-9)
    assert figures["dc_a"] == pytest.approx(40.5e-6, rel=1e-12)
    assert figures["ratio"] == pytest.approx(65 / 40.5, rel=1e-9)
    assert figures["gain_20ps_a"] < figures["gain_a"]


@pytest.mark.parametrize("current", [{"up": 0.0, "dn": 0.0}, {"up": np.nan, "dn": 40e-6},
                                     {"up": -40e-6, "dn": -40e-6}])
def test_missing_dc_current_fails(current):
    with pytest.raises(ValueError):
        cp.gain_figures(DELAYS, kinked(65e-6, 50e-6), current)


def test_missing_dc_key_fails():
    with pytest.raises(KeyError):
        cp.gain_figures(DELAYS, kinked(65e-6, 50e-6), {"up": 40e-6})

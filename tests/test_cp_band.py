import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("cp_bench", ROOT / "benches" / "cp.py")
cp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cp)

# a tt band map at vmid, GHz, and its guess from the two end periods
BANDS = np.array([8.603, 7.601, 6.724, 6.014, 5.413, 4.927, 4.513, 4.167,
                  3.855, 3.597, 3.367, 3.169, 2.986, 2.827, 2.683, 2.554]) * 1e9
GUESS = 1 / (1 / BANDS[0] + np.arange(16) / 15 * (1 / BANDS[15] - 1 / BANDS[0]))


class Bench:
    def __init__(self, bands):
        self.bands = bands
        self.runs = []

    def __call__(self, codes):
        self.runs.append(list(codes))
        return {code: self.bands[code] for code in codes}


def test_tt_map_gives_band_3_from_one_run():
    bench = Bench(BANDS)
    assert cp.nearest_band(GUESS, bench, 6e9) == 3
    assert bench.runs == [[2, 3, 4]]


def test_a_guess_one_band_off_moves_and_measures_again():
    bench = Bench(BANDS)
    assert cp.nearest_band(0.9 * GUESS, bench, 6e9) == 3
    assert bench.runs == [[1, 2, 3], [2, 3, 4]]


def test_nearest_of_two_close_bands_in_both_orders():
    bench = Bench(BANDS)
    assert cp.nearest_band(GUESS, bench, 6.36e9) == 3
    assert cp.nearest_band(GUESS, bench, 6.38e9) == 2


def test_ends_of_the_bank():
    assert cp.nearest_band(GUESS, Bench(BANDS), 9e9) == 0
    assert cp.nearest_band(GUESS, Bench(BANDS), 2e9) == 15


def test_rising_bank_is_accepted():
    bench = Bench(BANDS[::-1])
    assert cp.nearest_band(GUESS[::-1], bench, 6e9) == 12


@pytest.mark.parametrize("change", ["bump", "nan", "missing", "guess nan", "wanders"])
def test_garbled_band_maps_fail(change):
    bands, guess = BANDS.copy(), GUESS
    if change == "bump":
        bands[4] = 6.9e9
    elif change == "nan":
        bands[3] = np.nan
    elif change == "guess nan":
        guess = np.where(np.arange(16) == 5, np.nan, GUESS)
    elif change == "missing":
        with pytest.raises(KeyError):
            cp.nearest_band(GUESS, lambda codes: {code: BANDS[code] for code in codes[:-1]}, 6e9)
        return
    else:
        # a bench whose target always sits at the last code it is asked for
        def wandering(codes):
            return {code: 6e9 * 1.1 ** (max(codes) - code) for code in codes}
        with pytest.raises(ValueError, match="tries"):
            cp.nearest_band(GUESS, wandering, 6e9)
        return
    with pytest.raises(ValueError):
        cp.nearest_band(guess, Bench(bands), 6e9)


# periods of codes 0 and 15 at 0.2 and 0.45 V, s
PROBED = {(0, 0.2): 200e-12, (15, 0.2): 500e-12, (0, 0.45): 100e-12, (15, 0.45): 250e-12}


def test_probed_period_at_the_probe_and_between():
    assert cp.probed_period(PROBED, 0, 0.2) == pytest.approx(200e-12)
    assert cp.probed_period(PROBED, 15, 0.45) == pytest.approx(250e-12)
    # linear in the code at each end of the range
    assert cp.probed_period(PROBED, 5, 0.2) == pytest.approx(300e-12)
    # frequency linear in vctrl: 5 and 10 GHz at code 0 give 7.5 GHz midway
    assert cp.probed_period(PROBED, 0, 0.325) == pytest.approx(1 / 7.5e9)


def test_sweep_periods_cover_the_ends_of_codes_and_levels():
    periods = cp.sweep_periods(PROBED, [4, 2, 3], [0.45, 0.2, 0.3])
    assert set(periods) == {(2, 0.2), (2, 0.45), (4, 0.2), (4, 0.45)}
    assert periods[(4, 0.2)] > periods[(2, 0.2)] > periods[(2, 0.45)]


@pytest.mark.parametrize("case", ["outside", "missing", "negative"])
def test_probed_period_rejects_bad_input(case):
    probed = dict(PROBED)
    if case == "outside":
        with pytest.raises(ValueError):
            cp.probed_period(probed, 0, 0.5)
        return
    if case == "missing":
        del probed[(15, 0.45)]
        with pytest.raises(KeyError):
            cp.probed_period(probed, 3, 0.3)
        return
    probed[(15, 0.2)] = -1e-9
    with pytest.raises(ValueError):
        cp.probed_period(probed, 15, 0.2)

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from moorclock import spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "regulator.py"
SPEC = importlib.util.spec_from_file_location("regulator_bench", PATH)
regulator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(regulator)

FREQ = np.geomspace(1e4, 1e10, 601)


def single_pole(gain, pole, freq=FREQ):
    return gain / (1 + 1j * freq / pole)


# ---- crossover and phase margin

def test_single_pole_crossover():
    cross, margin = regulator.crossover(FREQ, single_pole(100, 1e6))
    expected = 1e6 * math.sqrt(100 ** 2 - 1)
    assert cross == pytest.approx(expected, rel=1e-3)
    assert margin == pytest.approx(180 - math.degrees(math.atan(expected / 1e6)), abs=0.05)


def test_two_pole_crossover():
    gain, low, high = 1000, 1e5, 1e8
    loop = single_pole(gain, low) / (1 + 1j * FREQ / high)

    # |T| = 1 as a quadratic in f squared
    a, b, c = 1 / (low * high) ** 2, 1 / low ** 2 + 1 / high ** 2, 1 - gain ** 2
    expected = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin_expected = 180 - math.degrees(math.atan(expected / low) + math.atan(expected / high))

    cross, margin = regulator.crossover(FREQ, loop)
    assert cross == pytest.approx(expected, rel=2e-3)
    assert margin == pytest.approx(margin_expected, abs=0.2)
    assert 40 < margin < 60


def test_swapped_sign_gives_negative_margin():
    _, margin = regulator.crossover(FREQ, single_pole(100, 1e6))
    _, swapped = regulator.crossover(FREQ, -single_pole(100, 1e6))
    assert swapped == pytest.approx(margin - 180, abs=0.05)


def test_loop_starting_on_negative_axis_reads_the_same_on_either_side():
    # a right-half-plane pole: phase rises from -180 towards -90
    loop = -100 / (1 - 1j * FREQ / 1e6)
    cross, margin = regulator.crossover(FREQ, loop)
    expected = math.degrees(math.atan(cross / 1e6))
    assert margin == pytest.approx(expected, abs=0.05)

    # turned by 1 degree, the first point lands just above +180
    turned = loop * np.exp(-1j * math.radians(1.0))
    assert np.angle(turned[0]) > 0
    _, margin_turned = regulator.crossover(FREQ, turned)
    assert margin_turned == pytest.approx(margin - 1.0, abs=0.05)


@pytest.mark.parametrize("freq, loop", [
    (FREQ[:-1], single_pole(100, 1e6)),
    (FREQ[::-1], single_pole(100, 1e6)),
    (FREQ, np.where(FREQ > 1e7, np.nan, single_pole(100, 1e6))),
    (FREQ, single_pole(0.5, 1e6)),
    (FREQ, single_pole(1e9, 1e6)),
    (FREQ[:1], single_pole(100, 1e6, FREQ[:1])),
])
def test_crossover_rejects_bad_input(freq, loop):
    with pytest.raises(spice.SimulationError):
        regulator.crossover(freq, loop)


def test_db_at():
    assert regulator.db_at(FREQ, single_pole(100, 1e6), 1e8) == pytest.approx(0.0, abs=0.01)
    assert regulator.db_at(FREQ, np.full(FREQ.size, 0.01), 3e7) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(spice.SimulationError):
        regulator.db_at(FREQ, single_pole(100, 1e6), 2e10)


# ---- rms density

def test_flat_density():
    freq = np.geomspace(1e5, 1e9, 41)
    assert regulator.rms_density(freq, np.full(freq.size, 5e-9)) == pytest.approx(5e-9, rel=1e-9)


def test_flicker_density():
    # density squared k/f: power k ln(high/low) over the band
    freq = np.geomspace(1e5, 1e9, 401)
    k = 1e-9
    low, high = regulator.NOISE_BAND
    expected = math.sqrt(k * math.log(high / low) / (high - low))
    assert regulator.rms_density(freq, np.sqrt(k / freq)) == pytest.approx(expected, rel=1e-3)


def test_density_band_edges_between_points():
    # a point at 126 MHz, none at 125 MHz, as the bench's noise sweep gives
    freq = 1e6 * 10 ** (np.arange(22) / 10)
    assert freq[-2] < 125e6 < freq[-1]
    assert regulator.rms_density(freq, np.full(freq.size, 2e-9)) == pytest.approx(2e-9, rel=1e-9)


@pytest.mark.parametrize("freq, density, band", [
    (np.geomspace(1e6, 1e8, 21), np.full(21, 1e-9), (1e6, 125e6)),
    (np.geomspace(1e5, 1e9, 41), np.full(40, 1e-9), (1e6, 125e6)),
    (np.geomspace(1e5, 1e9, 41), np.where(np.arange(41) == 20, np.nan, 1e-9), (1e6, 125e6)),
    (np.geomspace(1e5, 1e9, 41), np.full(41, -1e-9), (1e6, 125e6)),
    (np.geomspace(1e5, 1e9, 41), np.full(41, 1e-9), (125e6, 1e6)),
])
def test_density_rejects_bad_input(freq, density, band):
    with pytest.raises(spice.SimulationError):
        regulator.rms_density(freq, density, band)

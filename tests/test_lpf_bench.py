import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("lpf_bench", Path(__file__).resolve().parent.parent / "benches" / "lpf.py")
lpf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lpf)


def impedance(freq, r1, c1, c2):
    s = 2j * np.pi * freq
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def test_known_filter():
    freq = np.logspace(4, 10, 601)
    zero, pole, lead = lpf.phase_lead(freq, impedance(freq, 5.75e3, 10e-12, 0.83e-12))
    assert zero == pytest.approx(1 / (2 * math.pi * 5.75e3 * 10e-12), rel=0.03)
    assert pole / zero == pytest.approx(1 + 10 / 0.83, rel=0.02)
    ratio = 1 + 10 / 0.83
    assert lead == pytest.approx(math.degrees(math.atan(math.sqrt(ratio)) - math.atan(1 / math.sqrt(ratio))), abs=0.2)


def test_a_tenfold_shunt_capacitor_loses_most_of_the_lead():
    freq = np.logspace(4, 10, 601)
    _, _, good = lpf.phase_lead(freq, impedance(freq, 5.75e3, 10e-12, 0.83e-12))
    _, _, slipped = lpf.phase_lead(freq, impedance(freq, 5.75e3, 10e-12, 8.3e-12))
    assert good > 55 and slipped < 25


def test_an_integrator_alone_or_garbled_input_raises():
    freq = np.logspace(4, 10, 601)
    with pytest.raises(ValueError):
        lpf.phase_lead(freq, 1 / (2j * np.pi * freq * 1e-12))
    with pytest.raises(ValueError):
        lpf.phase_lead(freq[:5], impedance(freq[:5], 5.75e3, 10e-12, 0.83e-12))
    garbled = impedance(freq, 5.75e3, 10e-12, 0.83e-12)
    garbled[3] = np.nan
    with pytest.raises(ValueError):
        lpf.phase_lead(freq, garbled)

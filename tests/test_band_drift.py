import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

VCTRL = np.round(np.linspace(0.2, 0.45, 6), 4)


def curve(low_hz, high_hz):
    return np.column_stack([VCTRL, np.linspace(low_hz, high_hz, VCTRL.size), np.zeros(VCTRL.size)])


def write_table(path, curves):
    lines = ["band,vctrl,freq_hz,power_w,duty"]
    for code, points in curves.items():
        lines += [f"{code},{v:.4f},{f:.6e},0,0.5" for v, f, _ in points]
    path.write_text("\n".join(lines) + "\n")
    return path


# shortfall

def test_shortfall_above_and_below_the_band():
    band = curve(5.0e9, 5.5e9)
    assert vco.shortfall_pct(band, 6.0e9) == pytest.approx(100 * 0.5 / 6.0)
    assert vco.shortfall_pct(band, 4.0e9) == pytest.approx(100 * 1.0 / 4.0)


def test_shortfall_inside_the_band_is_negative_margin():
    band = curve(5.4e9, 6.3e9)
    assert vco.shortfall_pct(band, 6.0e9) == pytest.approx(-100 * 0.3 / 6.0)


# calibration

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_calibration_takes_the_band_nearest_at_mid_control(order):
    bands = {0: curve(5.8e9, 6.6e9), 1: curve(5.0e9, 5.8e9)}
    table = {code: bands[code] for code in order}
    # band 0 reads 6.16 GHz and band 1 5.36 GHz at 0.325 V
    assert vco.calibrated_band(table, 6.0e9) == 0
    assert vco.calibrated_band(table, 5.5e9) == 1


def test_calibration_needs_the_control_point_inside_the_sweep():
    narrow = np.column_stack([[0.2, 0.3], [5e9, 6e9], [0, 0]])
    with pytest.raises(ValueError):
        vco.calibrated_band({0: narrow}, 6e9)


# drift, both ways

def test_drift_between_a_slow_and_a_fast_table():
    slow = {0: curve(5.4e9, 6.6e9), 1: curve(4.6e9, 5.6e9)}
    fast = {0: curve(6.5e9, 7.9e9), 1: curve(5.5e9, 6.7e9)}
    target = [6.0e9]
    (_, code, short), = vco.drift(slow, fast, target)
    assert code == 0 and short == pytest.approx(100 * 0.5 / 6.0)
    (_, code, short), = vco.drift(fast, slow, target)
    assert code == 1 and short == pytest.approx(100 * 0.4 / 6.0)


def test_drift_fails_on_a_band_missing_from_the_other_table():
    with pytest.raises(ValueError):
        vco.drift({3: curve(5.5e9, 6.5e9)}, {2: curve(5.5e9, 6.5e9)}, [6e9])


# tables

def test_read_tuning_round_trip(tmp_path):
    path = write_table(tmp_path / "tuning.csv", {0: curve(5.4e9, 6.6e9), 1: curve(4.6e9, 5.6e9)})
    curves = vco.read_tuning(path)
    assert sorted(curves) == [0, 1]
    assert curves[1][:, 1].max() == pytest.approx(5.6e9)


def test_read_tuning_refuses_empty_missing_and_falling_tables(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("band,vctrl,freq_hz,power_w,duty\n")
    with pytest.raises(ValueError):
        vco.read_tuning(empty)
    with pytest.raises(FileNotFoundError):
        vco.read_tuning(tmp_path / "absent.csv")
    falling = write_table(tmp_path / "falling.csv", {0: curve(6.6e9, 5.4e9)})
    with pytest.raises(ValueError):
        vco.read_tuning(falling)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band,vctrl,freq_hz\n0,0.2,fast\n")
    with pytest.raises(ValueError):
        vco.read_tuning(garbled)

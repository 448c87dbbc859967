import importlib.util
import math
from pathlib import Path

import pytest

from moorclock import spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "regulator.py"
SPEC = importlib.util.spec_from_file_location("regulator_margins", PATH)
regulator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(regulator)

DEVICES = {"ntail": ["tail", "vbias", "vss", "vss"], "pload": ["out", "vbias", "vdd", "vdd"]}
VOLTAGES = {"tail": 0.25, "vbias": 0.4, "vss": 0.0, "out": 0.45, "vdd": 0.7}
NAMES = ("ntail", "pload")


def test_known_margins():
    margins = regulator.bias_margins(DEVICES, VOLTAGES, {"ntail": 0.1, "pload": 0.08}, NAMES)
    assert margins["ntail"] == pytest.approx(0.15)
    assert margins["pload"] == pytest.approx(0.25 - 0.08)


def test_pmos_signs():
    # A PMOS reads a negative vds and may report vdsat with either sign
    for vdsat in (0.08, -0.08):
        margins = regulator.bias_margins(DEVICES, VOLTAGES, {"ntail": 0.1, "pload": vdsat}, NAMES)
        assert margins["pload"] == pytest.approx(0.17)


def test_triode_is_negative():
    margins = regulator.bias_margins(DEVICES, dict(VOLTAGES, tail=0.05), {"ntail": 0.2, "pload": 0.08}, NAMES)
    assert margins["ntail"] == pytest.approx(-0.15)


def test_least_in_both_orders():
    low = {"ntail": 0.12, "pload": 0.04}
    high = {"ntail": 0.03, "pload": 0.2}
    assert regulator.least_margin({0.2: low, 0.45: high}) == (0.03, "ntail", 0.45)
    assert regulator.least_margin({0.45: high, 0.2: low}) == (0.03, "ntail", 0.45)
    assert regulator.least_margin({0.2: high, 0.45: low}) == (0.03, "ntail", 0.2)


def test_missing_device_fails():
    with pytest.raises(spice.SimulationError, match="no device nmir"):
        regulator.bias_margins(DEVICES, VOLTAGES, {"ntail": 0.1, "pload": 0.08}, NAMES + ("nmir",))


def test_missing_vdsat_or_node_fails():
    with pytest.raises(spice.SimulationError, match="no vdsat"):
        regulator.bias_margins(DEVICES, VOLTAGES, {"ntail": 0.1}, NAMES)
    voltages = dict(VOLTAGES)
    del voltages["tail"]
    with pytest.raises(spice.SimulationError, match="no voltage"):
        regulator.bias_margins(DEVICES, voltages, {"ntail": 0.1, "pload": 0.08}, NAMES)


def test_value_not_finite_fails():
    with pytest.raises(spice.SimulationError, match="not finite"):
        regulator.bias_margins(DEVICES, VOLTAGES, {"ntail": math.nan, "pload": 0.08}, NAMES)
    with pytest.raises(spice.SimulationError, match="no margins"):
        regulator.least_margin({})


def test_every_listed_device_is_in_the_regulator():
    text = spice.flatten(Path(__file__).resolve().parent.parent / "blocks" / "vco_regulator.sp")
    _, devices, _ = regulator.noise.parse_subckt(text, regulator.CELL)
    assert set(regulator.BIAS_DEVICES) <= set(devices)

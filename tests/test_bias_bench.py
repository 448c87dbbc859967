import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from moorclock import spice

PATH = Path(__file__).resolve().parent.parent / "benches" / "bias.py"
SPEC = importlib.util.spec_from_file_location("bias_bench", PATH)
bias = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bias)

TAU = 20e-9
START = 100e-9
END = 600e-9
TIME = np.linspace(0, END, 60001)


def decay(start_level, final):
    """The node sits at start_level until START, then decays to final with TAU."""
    late = np.clip(TIME - START, 0, None)
    return np.where(TIME < START, start_level, final + (start_level - final) * np.exp(-late / TAU))


@pytest.mark.parametrize("start_level", [0.45, 0.2])
def test_settle_known_answer_both_directions(start_level):
    settled, final = bias.settle_time(TIME, decay(start_level, 0.325), START, END)
    assert final == pytest.approx(0.325, abs=1e-6)
    assert settled == pytest.approx(TAU * math.log(abs(start_level - 0.325) / bias.SETTLE_BAND), abs=0.1e-9)


def test_settle_against_given_final():
    # 3 mV off the given final the node is inside the band sooner
    wave = decay(0.45, 0.328)
    own, _ = bias.settle_time(TIME, wave, START, END)
    given, final = bias.settle_time(TIME, wave, START, END, final=0.325)
    assert final == 0.325
    assert given == pytest.approx(TAU * math.log(0.122 / 0.002), abs=0.1e-9)
    assert own == pytest.approx(TAU * math.log(0.122 / 0.005), abs=0.1e-9)
    with pytest.raises(spice.SimulationError):
        bias.settle_time(TIME, wave, START, END, final=0.335)


def test_settle_rejects_moving_or_missing_node():
    slow = 0.325 + 0.125 * np.exp(-np.clip(TIME - START, 0, None) / 200e-9)
    with pytest.raises(spice.SimulationError):
        bias.settle_time(TIME, slow, START, END)
    with pytest.raises(spice.SimulationError):
        bias.settle_time(TIME, decay(0.45, 0.325), END + 1e-9, END + 2e-9)

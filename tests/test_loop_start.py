import importlib.util

import numpy as np
import pytest

from moorclock import results, spice

SPEC = importlib.util.spec_from_file_location("loop_bench", spice.ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 0.7
RELEASE = 12e-9


def ring(frequency, stop=14e-9, skew=0.0, ramp=2e-12):
    """A ring clock from breakpoints; `skew` lengthens every other period by that share and shortens the rest."""
    period = 1 / frequency
    rises = [0.1e-9]
    while rises[-1] < stop:
        rises.append(rises[-1] + period * (1 + (skew if len(rises) % 2 else -skew)))
    t, v = [0.0], [0.0]
    for rise, after in zip(rises[:-1], rises[1:]):
        fall = (rise + after) / 2
        t += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        v += [0.0, VDD, VDD, 0.0]
    return np.array(t), np.array(v)


def fitted(level):
    return 6e9 + 7e9 * (level - 0.34)


# ring against the fitted oscillator

@pytest.mark.parametrize("shift", [0.05, -0.05, 0.3])
def test_ring_error_has_the_right_size_and_sign(shift):
    t, ck = ring(6e9 * (1 + shift / 100))
    state = loop.ring_state(t, ck, np.full(t.size, 0.34), VDD, RELEASE, fitted, 0.34)
    assert state["freq_error_signed_pct"] == pytest.approx(shift, abs=0.005)
    assert state["freq_error_pct"] == pytest.approx(abs(shift), abs=0.005)


def test_ring_is_compared_at_its_own_vctrl():
    t, ck = ring(fitted(0.3410))
    state = loop.ring_state(t, ck, np.full(t.size, 0.3410), VDD, RELEASE, fitted, 0.34)
    assert state["freq_error_pct"] < 0.005
    assert state["vctrl_offset_mv"] == pytest.approx(1.0, abs=1e-6)


def test_alternating_periods_average_out():
    t, ck = ring(6e9, skew=0.005)
    state = loop.ring_state(t, ck, np.full(t.size, 0.34), VDD, RELEASE, fitted, 0.34)
    assert state["freq_error_pct"] < 0.01


def test_vctrl_offset_is_read_at_hold_release():
    t, ck = ring(6e9)
    vctrl = 0.34 - 2e-3 * (t > RELEASE - 0.5e-9)
    state = loop.ring_state(t, ck, vctrl, VDD, RELEASE, fitted, 0.34)
    assert state["vctrl_offset_mv"] == pytest.approx(-2.0, abs=0.01)


def test_ring_state_fails_on_missing_input():
    t, ck = ring(6e9, stop=11e-9)
    with pytest.raises(spice.SimulationError):
        loop.ring_state(t, ck, np.full(t.size, 0.34), VDD, RELEASE, fitted, 0.34)
    t, ck = ring(6e9)
    with pytest.raises(spice.SimulationError):
        loop.ring_state(t, np.zeros(t.size), np.full(t.size, 0.34), VDD, RELEASE, fitted, 0.34)
    with pytest.raises(spice.SimulationError):
        loop.ring_state(t, ck, np.full(t.size, 0.34), VDD, RELEASE, lambda level: float("nan"), 0.34)


@pytest.mark.parametrize("error, offset, reason", [
    (0.1, 1.5, None), (0.25, 0.0, "off the fitted oscillator"), (0.1, -2.5, "off its lock point"),
    (float("nan"), 0.0, "off the fitted oscillator")])
def test_ring_problem_names_the_miss(error, offset, reason):
    state = {"ring_ghz": 6.0, "fitted_ghz": 6.0, "freq_error_pct": abs(error), "freq_error_signed_pct": error,
             "vctrl_offset_mv": offset}
    problem = loop.ring_problem(state, "loop_ten_cycle")
    if reason is None:
        assert problem is None
    else:
        assert reason in problem and "loop_ten_cycle" in problem and "\n" not in problem


# deck start

def test_transistor_deck_starts_from_its_operating_point(tmp_path):
    class Ctx(dict):
        pass
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{spice.BLOCKS / cell}.sp"\n' for cell in loop.CELLS)
                       + f'.include "{loop.TOP}"\n')
    text = loop.deck(Ctx(vdd=0.7), 3, 0.3389, 20e-9, netlist=netlist)
    tran = [line for line in text.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and "uic" not in tran[0]
    assert "Vdd vdd 0 {vdd}" in text and "Vpd pd_src 0 0" in text
    assert "rshunt=1e9" in text
    held = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    for node in ("v(xpll.vctrl)=0.3389", "v(xpll.xlpf.zero)=0.3389", "v(xpll.xpfd.uq)=0", "v(xpll.xpfd.dq)=0",
                 f"v(xpll.xvco.a)={loop.RING_KICK:g}", "v(xpll.xdiv456.q2)=0", "v(xpll.xdiv4.s1y)=0.7"):
        assert node in held


# figures against their rows

ROWS = [
    {"name": "spe", "figure": "loop.static_phase_error_ps", "max": 8, "unit": "ps"},
    {"name": "agreement", "figure": "loop.model_error_pct", "max": 20, "unit": "%"},
    {"name": "lock_typical", "figure": "loop.locked", "min": 1, "corners": ["tt"]},
    {"name": "stretch", "figure": "loop.model_error_pct", "max": 10, "stretch": True},
    {"name": "other", "figure": "vco.fmax_ghz", "min": 8},
]


@pytest.mark.parametrize("spe, model, misses", [(0.5, 25.0, 1), (25.0, 0.5, 1), (0.5, 5.0, 0), (9.0, 21.0, 2)])
def test_each_figure_is_held_against_its_own_row(spe, model, misses):
    lines, counted = loop.limit_misses({"static_phase_error_ps": spe, "model_error_pct": model, "locked": 1.0},
                                       ROWS, "tt")
    assert counted == misses
    assert sum("MISSED" in line for line in lines) == misses
    assert not any("vco." in line for line in lines)


def test_rows_of_other_corners_and_unprinted_figures():
    lines, counted = loop.limit_misses({"static_phase_error_ps": 0.5, "locked": 0.0}, ROWS, "ss_hot")
    assert counted == 0 and not any("lock_typical" in line for line in lines)
    assert any("loop.model_error_pct not printed" in line for line in lines)
    lines, counted = loop.limit_misses({"locked": 0.0}, ROWS, "tt")
    assert counted == 1


def test_the_configuration_holds_the_loop_rows():
    names = {row["name"] for row in results.load_rows() if row.get("figure", "").startswith("loop.")}
    assert {"static_phase_error", "model_agreement", "ten_cycle_frequency"} <= names



# reference frequency step

def test_stepped_clock_changes_its_period_at_the_step_edge():
    from moorclock import model
    points = model.stepped_clock(1e-9, 9e-9, 21e-9, 1.005, vdd=VDD)
    t = np.array([time for time, _ in points])
    v = np.array([level for _, level in points])
    rises = np.array([(t[k] + t[k + 1]) / 2 for k in range(t.size - 1) if v[k] == 0 and v[k + 1] == VDD])
    assert rises[0] == pytest.approx(1e-9) and np.any(np.isclose(rises, 9e-9, rtol=0, atol=1e-15))
    periods = np.diff(rises)
    assert periods[:2] == pytest.approx(4e-9) and periods[2:] == pytest.approx(4e-9 / 1.005)
    with pytest.raises(ValueError):
        model.stepped_clock(1e-9, 9.5e-9, 21e-9, 1.005)
    with pytest.raises(ValueError):
        model.stepped_clock(1e-9, 9e-9, 21e-9, 0.0)

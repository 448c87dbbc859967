import importlib.util
import sys
import types

import numpy as np
import pytest

import moorclock
from moorclock import plots, spice

SPEC = importlib.util.spec_from_file_location("loop_bench", spice.ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

VDD = 0.7
CTX = {"vdd": VDD}
PERIOD = 1 / loop.FREF
FIRST_REF = 10e-9
CYCLES = 60
RAMP = 2e-12


def clock(rises, high):
    """Breakpoints of a clock that rises at `rises` and stays high for `high`."""
    t, v = [0.0], [0.0]
    for rise in rises:
        t += [rise - RAMP / 2, rise + RAMP / 2, rise + high - RAMP / 2, rise + high + RAMP / 2]
        v += [0.0, VDD, VDD, 0.0]
    return np.array(t), np.array(v)


def loop_run(errors):
    """Waveforms of a loop whose feedback edges sit `errors` after the reference edges."""
    ref = FIRST_REF + PERIOD * np.arange(CYCLES)
    stop = ref[-1] + PERIOD / 2
    out_period = PERIOD / loop.N
    signals = {
        "v(ref)": clock(ref, PERIOD / 2),
        "v(fb)": clock(ref + np.asarray(errors), PERIOD / 2),
        "v(clk_out)": clock(np.arange(out_period / 4, stop - out_period, out_period), out_period / 2),
    }
    grid = np.unique(np.concatenate([t for t, _ in signals.values()] + [[stop]]))
    out = {"time": grid}
    for name, (t, v) in signals.items():
        out[name] = np.interp(grid, np.append(t, stop), np.append(v, v[-1]))
    out["v(xpll.vctrl)"] = np.full(grid.size, 0.325)
    out["i(vdd)"] = np.full(grid.size, -1e-3)
    return out


def settling(offset, tail_slope=0.0):
    cycle = np.arange(CYCLES)
    errors = -200e-12 * np.exp(-cycle / 3.0) + offset
    return errors + tail_slope * np.maximum(cycle - (CYCLES - loop.SETTLED_CYCLES), 0)


# judge

@pytest.mark.parametrize("offset", [-1.5e-12, 1.5e-12])
def test_judge_locks_and_keeps_the_sign(offset):
    result = loop.judge(CTX, loop_run(settling(offset)))
    assert result["locked"] == 1.0 and result["settled"] == 1.0
    assert result["static_phase_error_signed_ps"] == pytest.approx(offset * 1e12, abs=0.01)
    assert result["static_phase_error_ps"] == pytest.approx(1.5, abs=0.01)
    assert result["initial_phase_error_ps"] == pytest.approx(-200 + offset * 1e12, abs=0.01)
    assert result["fout_ghz"] == pytest.approx(6.0, rel=1e-3)
    assert result["power_mw"] == pytest.approx(0.7, rel=1e-3)


def test_judge_calls_a_moving_tail_not_locked():
    # 0.05 ps a cycle moves 0.75 ps across the window yet stays far inside the 5 ps spread
    result = loop.judge(CTX, loop_run(settling(-1e-12, 0.05e-12)))
    assert result["phase_error_change_ps"] == pytest.approx(0.75, rel=0.02)
    assert result["phase_error_spread_ps"] < 5
    assert result["settled"] == 0.0 and result["locked"] == 0.0


def test_judge_allows_a_small_tail_movement():
    result = loop.judge(CTX, loop_run(settling(-1e-12, 0.01e-12)))
    assert result["phase_error_change_ps"] == pytest.approx(0.15, rel=0.02)
    assert result["locked"] == 1.0


def test_judge_needs_the_whole_window():
    out = loop_run(settling(0.0))
    cut = out["time"] < FIRST_REF + 10 * PERIOD
    with pytest.raises(spice.SimulationError):
        loop.judge(CTX, {name: values[cut] for name, values in out.items()})


# reruns

def fake_loop(settles_from):
    lengths = []

    def simulate(length):
        lengths.append(length)
        return {"settled": 1.0 if length >= settles_from else 0.0, "phase_error_change_ps": 1.0}
    return simulate, lengths


@pytest.mark.parametrize("settles_from, runs", [(0.0, 1), (300e-9, 2), (500e-9, 3)])
def test_until_settled_runs_longer_until_settled(settles_from, runs):
    simulate, lengths = fake_loop(settles_from)
    result, count, tstop = loop.until_settled(simulate, 250e-9)
    assert result["settled"] == 1.0
    assert count == runs and len(lengths) == runs
    assert lengths == pytest.approx([250e-9 * loop.RERUN_FACTOR**k for k in range(runs)])
    assert tstop == lengths[-1]


def test_until_settled_gives_up_after_its_reruns():
    simulate, lengths = fake_loop(np.inf)
    result, count, _ = loop.until_settled(simulate, 250e-9)
    assert result["settled"] == 0.0
    assert count == loop.RERUNS + 1 == len(lengths)


# run length from the model

def model_trace(settle_cycle):
    cycle = np.arange(300)
    edges = 5e-9 + PERIOD * cycle
    return edges, -200e-12 + 10e-12 * np.minimum(cycle, settle_cycle - loop.SETTLED_CYCLES + 1)


def test_run_length_adds_the_margin_to_the_model_settling():
    edges, errors = model_trace(80)
    tstop, settle = loop.run_length(FIRST_REF, edges, errors, 250e-9)
    assert settle == pytest.approx(80 * PERIOD)
    assert tstop == pytest.approx(FIRST_REF + (1 + loop.MARGIN) * 80 * PERIOD)


def test_run_length_keeps_the_minimum_and_the_least_margin():
    edges, errors = model_trace(20)
    assert loop.run_length(FIRST_REF, edges, errors, 250e-9)[0] == 250e-9
    assert loop.run_length(FIRST_REF, edges, errors, 10e-9)[0] == pytest.approx(
        FIRST_REF + 20 * PERIOD + loop.MARGIN_MIN)


def test_run_length_fails_when_the_model_never_settles():
    edges = 5e-9 + PERIOD * np.arange(100)
    with pytest.raises(spice.SimulationError):
        loop.run_length(FIRST_REF, edges, 1e-12 * np.arange(100), 250e-9)


# model run

def with_model(monkeypatch, module):
    monkeypatch.setitem(sys.modules, "moorclock.model", module)
    if module is None:
        monkeypatch.delattr(moorclock, "model", raising=False)
    else:
        monkeypatch.setattr(moorclock, "model", module, raising=False)


def test_missing_model_fails_clearly(monkeypatch):
    with_model(monkeypatch, None)
    with pytest.raises(spice.SimulationError, match="model not built"):
        loop.model_step(CTX, "fitted", 3, 0.325, 200e-12)


def test_missing_model_parameters_are_the_problem(monkeypatch):
    with_model(monkeypatch, None)
    params, problem = loop.model_params(CTX)
    assert params is None and "model not built" in problem


def fake_model(count_edges, count_errors):
    def phase_step(ctx, params, code, vctrl, n, phase_error_s, tstop_s):
        assert (params, code, n, phase_error_s) == ("fitted", 3, 24, 200e-12)
        return {"ref_edges": PERIOD * np.arange(count_edges), "errors": np.full(count_errors, -1e-12)}
    return types.SimpleNamespace(measure_blocks=lambda ctx: "fitted", phase_step=phase_step)


def test_model_step_returns_the_model_trace(monkeypatch):
    with_model(monkeypatch, fake_model(40, 40))
    edges, errors = loop.model_step(CTX, "fitted", 3, 0.325, 200e-12)
    assert edges.shape == errors.shape == (40,)


@pytest.mark.parametrize("count_edges, count_errors", [(40, 39), (10, 10), (0, 0)])
def test_model_step_rejects_a_garbled_trace(monkeypatch, count_edges, count_errors):
    with_model(monkeypatch, fake_model(count_edges, count_errors))
    with pytest.raises(spice.SimulationError):
        loop.model_step(CTX, "fitted", 3, 0.325, 200e-12)


@pytest.mark.parametrize("first, good", [(-200e-12, True), (-180e-12, True),
                                         (200e-12, False), (-100e-12, False)])
def test_starts_at_step(first, good):
    errors = np.array([first, 0.0])
    if good:
        loop.starts_at_step(errors, 200e-12, "model")
    else:
        with pytest.raises(spice.SimulationError):
            loop.starts_at_step(errors, 200e-12, "model")


# plot

def test_model_plot_is_written(tmp_path):
    for name in ("model", "loop"):
        loop.write_phase_errors(tmp_path / f"{name}.csv", PERIOD * np.arange(30), settling(0.0)[:30])
    target = tmp_path / "model_vs_loop.png"
    plots.model_against_loop(tmp_path / "model.csv", tmp_path / "loop.csv", target, "test")
    assert target.stat().st_size > 1000


def test_model_plot_fails_on_an_empty_trace(tmp_path):
    (tmp_path / "model.csv").write_text("ref_edge_s,phase_error_s\n")
    loop.write_phase_errors(tmp_path / "loop.csv", PERIOD * np.arange(30), settling(0.0)[:30])
    with pytest.raises(ValueError):
        plots.model_against_loop(tmp_path / "model.csv", tmp_path / "loop.csv", tmp_path / "x.png", "test")


def test_a_broken_model_is_kept_as_the_problem(monkeypatch):
    def phase_step(*args):
        raise TypeError("startup() takes 1 positional argument")
    with_model(monkeypatch, types.SimpleNamespace(measure_blocks=lambda ctx: None, phase_step=phase_step))
    edges, errors, problem = loop.model_or_problem(CTX, "fitted", 3, 0.325, 200e-12)
    assert edges is None and errors is None
    assert problem.startswith("TypeError")


def test_a_model_off_the_step_is_a_problem(monkeypatch):
    with_model(monkeypatch, fake_model(40, 40))
    assert "not at the step" in loop.model_or_problem(CTX, "fitted", 3, 0.325, 200e-12)[2]


def test_preset_from_the_measured_band_map():
    grid = [0.2, 0.325, 0.45]
    band_map = [[f * 1e9 for f in (9.0, 10.0, 11.0)]] * 16
    band_map = [list(row) for row in band_map]
    band_map[2] = [6.6e9, 7.0e9, 7.4e9]
    band_map[3] = [5.6e9, 6.0e9, 6.4e9]
    band_map[4] = [5.8e9, 6.2e9, 6.6e9]
    params = types.SimpleNamespace(vctrl=grid, band_map=band_map)
    code, vctrl = loop.preset(CTX, [], params)
    assert code == 3 and vctrl == pytest.approx(0.325)
    band_map[3] = [4.0e9, 4.5e9, 5.0e9]
    code, vctrl = loop.preset(CTX, [], params)
    assert code == 4 and vctrl == pytest.approx(0.2 + 0.125 * 0.2 / 0.4)
    params.band_map = [[1e9, 2e9, 3e9]] * 16
    with pytest.raises(spice.SimulationError):
        loop.preset(CTX, [], params)

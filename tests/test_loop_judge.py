import importlib.util
import sys
import types
from pathlib import Path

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
    def phase_step(ctx, params, code, vctrl, n, phase_error_s, tstop_s, name=None, hold_lead=None):
        assert (params, code, n, phase_error_s, hold_lead) == ("fitted", 3, 24, 200e-12, loop.HOLD_LEAD)
        return {"ref_edges": PERIOD * np.arange(count_edges), "errors": np.full(count_errors, -1e-12)}
    return types.SimpleNamespace(measure_blocks=lambda ctx, **options: "fitted", phase_step=phase_step)


def test_model_step_returns_the_model_trace(monkeypatch):
    with_model(monkeypatch, fake_model(40, 40))
    edges, errors = loop.model_step(CTX, "fitted", 3, 0.325, 200e-12)
    assert edges.shape == errors.shape == (40,)


@pytest.mark.parametrize("count_edges, count_errors", [(40, 39), (10, 10), (0, 0)])
def test_model_step_rejects_a_garbled_trace(monkeypatch, count_edges, count_errors):
    with_model(monkeypatch, fake_model(count_edges, count_errors))
    with pytest.raises(spice.SimulationError):
        loop.model_step(CTX, "fitted", 3, 0.325, 200e-12)


@pytest.mark.parametrize("step, first, good", [
    (200e-12, -200e-12, True), (200e-12, -180e-12, True), (200e-12, 200e-12, False), (200e-12, -100e-12, False),
    (-200e-12, 200e-12, True), (-200e-12, 220e-12, True), (-200e-12, -200e-12, False), (-200e-12, 100e-12, False),
])
def test_starts_at_step(step, first, good):
    errors = np.array([first, 0.0])
    if good:
        loop.starts_at_step(errors, step, "model")
    else:
        with pytest.raises(spice.SimulationError):
            loop.starts_at_step(errors, step, "model")


@pytest.mark.parametrize("errors, step", [([], 200e-12), ([0.0], 0.0), ([np.nan], 200e-12), ([-200e-12], np.nan)])
def test_starts_at_step_fails_on_garbled_input(errors, step):
    with pytest.raises(spice.SimulationError):
        loop.starts_at_step(np.array(errors), step, "loop")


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


# start of the step

FB = 4.4e-9 + PERIOD * np.arange(4)


@pytest.mark.parametrize("step", [200e-12, -200e-12, 30e-12, -1.5e-9])
def test_plan_puts_the_reference_edge_a_step_from_the_feedback_edge(step):
    plan = loop.plan_step(FB, step, 8e-9, 16e-12)
    assert plan["index"] == 1 and plan["fb"] == FB[1]
    assert plan["ref"] == pytest.approx(FB[1] + step)
    assert plan["release"] == pytest.approx(min(FB[1], FB[1] + step) - loop.HOLD_LEAD)
    # the source leads its PFD edge by the driver delay, on the reference grid
    cycles = (plan["ref"] - (plan["source_first"] + 16e-12)) / PERIOD
    assert cycles == pytest.approx(round(cycles), abs=1e-6)


@pytest.mark.parametrize("step", [200e-12, -200e-12])
def test_the_reference_starts_with_the_partner_of_the_first_feedback_edge(step):
    plan = loop.plan_step(FB, step, 8e-9, 16e-12)
    assert plan["source_first"] + 16e-12 == pytest.approx(FB[0] + step)


def test_a_leading_reference_starts_before_the_first_feedback_edge():
    plan = loop.plan_step(FB, -200e-12, 8e-9, 16e-12)
    assert loop.REF_START <= plan["source_first"] + 16e-12 < FB[0]


def test_a_ring_that_started_a_little_slow_keeps_every_pair():
    slow = FB + np.array([0.0, 150e-12, 0.0, 0.0])
    plan = loop.plan_step(slow, 100e-12, 12e-9, 16e-12)
    assert plan["source_first"] + 16e-12 == pytest.approx(FB[0] + 100e-12)


@pytest.mark.parametrize("step", [100e-12, -100e-12])
def test_a_pair_far_off_the_step_fails(step):
    slow = FB + np.array([0.0, 1.2e-9, 0.0, 0.0])
    with pytest.raises(ValueError):
        loop.plan_step(slow, step, 12e-9, 16e-12)


def test_a_first_feedback_edge_without_a_partner_fails():
    early = 0.3e-9 + PERIOD * np.arange(4)
    with pytest.raises(ValueError):
        loop.plan_step(early, -250e-12, 8e-9, 16e-12)
    assert loop.plan_step(early, -150e-12, 8e-9, 16e-12)["source_first"] + 16e-12 == pytest.approx(0.15e-9)


@pytest.mark.parametrize("step", [0.0, np.nan, 3.5e-9, -3.5e-9])
def test_plan_rejects_a_step_that_does_not_fit(step):
    with pytest.raises(ValueError):
        loop.plan_step(FB, step, 8e-9, 16e-12)


def test_plan_fails_without_a_feedback_edge_after_the_clear_time():
    with pytest.raises(spice.SimulationError):
        loop.plan_step(FB, 200e-12, 30e-9, 16e-12)
    with pytest.raises(spice.SimulationError):
        loop.plan_step([], 200e-12, 8e-9, 16e-12)


def test_plan_fails_when_hold_would_fall_inside_the_cycle_before():
    crowded = np.array([4.4e-9, 8.0e-9, 8.5e-9])
    with pytest.raises(ValueError):
        loop.plan_step(crowded, 200e-12, 8.2e-9, 16e-12)


def test_driver_delay_is_the_mean_delay():
    sources = 1e-9 + PERIOD * np.arange(3)
    assert loop.driver_delay(sources, sources + 16e-12) == pytest.approx(16e-12)
    assert loop.driver_delay(sources, np.append(sources + 16e-12, 20e-9)) == pytest.approx(16e-12)


@pytest.mark.parametrize("shift", [[-16e-12] * 3, [16e-12, 16e-12, 19e-12], [300e-12] * 3])
def test_driver_delay_rejects_edges_that_do_not_follow(shift):
    sources = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(spice.SimulationError):
        loop.driver_delay(sources, sources + np.array(shift))


def test_driver_delay_needs_an_edge_for_every_source_edge():
    sources = 1e-9 + PERIOD * np.arange(3)
    with pytest.raises(spice.SimulationError):
        loop.driver_delay(sources, sources[:2] + 16e-12)
    with pytest.raises(spice.SimulationError):
        loop.driver_delay([], [])


def test_pfd_reset_at_release():
    t = np.array([0.0, 1e-9, 1.01e-9, 2e-9, 2.01e-9, 3e-9])
    low, pulse = np.zeros(6), np.array([0, 0, VDD, VDD, 0, 0])
    loop.pfd_reset_at(t, low, low, 2.5e-9, VDD)
    for up, dn in ((pulse, low), (low, pulse)):
        with pytest.raises(spice.SimulationError):
            loop.pfd_reset_at(t, up, dn, 1.5e-9, VDD)


def test_judge_starts_at_the_step_edge():
    errors = np.concatenate([[30e-12] * 3, settling(1e-12)])
    out = loop_run(np.pad(errors, (0, 0))[:CYCLES])
    result = loop.judge(CTX, out, step_ref=FIRST_REF + 3 * PERIOD)
    assert result["initial_phase_error_ps"] == pytest.approx(-199, abs=0.01)


# ten-cycle run

def ten_cycle_run(error, ring_edges=None, vctrl_move=1e-3):
    """Waveforms of ten cycles whose fb edges sit `error` after the reference edges."""
    ref = FIRST_REF + PERIOD * np.arange(12)
    fb = ref + error
    stop = ref[-1] + PERIOD / 2
    out_period = PERIOD / loop.N
    ck_rises = fb[0] - 30e-12 + out_period * np.arange(1, int((stop - fb[0]) / out_period))
    if ring_edges is not None:
        ck_rises = np.delete(ck_rises, ring_edges)
    signals = [clock(ref, PERIOD / 2), clock(fb, PERIOD / 2), clock(ck_rises, out_period / 2)]
    dense = np.arange(FIRST_REF - 2e-9, FIRST_REF + 1e-9, 5e-12)
    grid = np.unique(np.concatenate([t for t, _ in signals] + [dense, [stop]]))
    waves = [np.interp(grid, np.append(t, stop), np.append(v, v[-1])) for t, v in signals]
    # vctrl moves the other way from hold release on, which the check must not read
    kick = -2 * vctrl_move * (grid > FIRST_REF - loop.HOLD_LEAD)
    vctrl = 0.3 + kick + vctrl_move * (grid > FIRST_REF + max(error, 0) + 0.1e-9)
    return grid, waves, vctrl, None


@pytest.mark.parametrize("error, move, right", [(-50e-12, -1e-3, True), (-50e-12, 1e-3, False),
                                               (50e-12, 1e-3, True), (50e-12, -1e-3, False)])
def test_ten_cycles_check_the_sign_of_the_correction(error, move, right):
    t, (ref, fb, ck), vctrl, release = ten_cycle_run(error, vctrl_move=move)
    result = loop.ten_cycle_judge(t, ref, fb, ck, vctrl, VDD, FIRST_REF)
    assert result["count_ok"] and result["fb_count"] == 10 and result["ring_count"] == 240
    assert result["correction_ok"] == right
    assert result["vctrl_move_mv"] == pytest.approx(move * 1e3)
    assert result["errors"][0] == pytest.approx(error)
    assert len(result["ref_edges"]) == 10 and result["ref_edges"][0] == pytest.approx(FIRST_REF, abs=5e-12)


def test_ten_cycles_catch_a_missing_ring_edge():
    t, (ref, fb, ck), vctrl, release = ten_cycle_run(-50e-12, ring_edges=[100])
    result = loop.ten_cycle_judge(t, ref, fb, ck, vctrl, VDD, FIRST_REF)
    assert not result["count_ok"] and result["ring_count"] == 239


def test_ten_cycles_catch_a_missing_fb_edge():
    t, (ref, fb, ck), vctrl, release = ten_cycle_run(-50e-12)
    fb = np.where((t > FIRST_REF + 4.5 * PERIOD) & (t < FIRST_REF + 5.5 * PERIOD), 0.0, fb)
    result = loop.ten_cycle_judge(t, ref, fb, ck, vctrl, VDD, FIRST_REF)
    assert not result["count_ok"]


def test_ten_cycles_need_the_whole_run():
    t, (ref, fb, ck), vctrl, release = ten_cycle_run(-50e-12)
    cut = t < FIRST_REF + 8 * PERIOD
    with pytest.raises(spice.SimulationError):
        loop.ten_cycle_judge(t[cut], ref[cut], fb[cut], ck[cut], vctrl[cut], VDD, FIRST_REF)


# figures

@pytest.mark.parametrize("errors, worst", [({"leading": 7.0, "lagging": 9.0}, 9.0),
                                           ({"leading": 9.0, "lagging": 7.0}, 9.0)])
def test_model_error_is_the_worse_step(errors, worst):
    assert loop.worst_model_error(errors) == worst


@pytest.mark.parametrize("errors", [{"leading": 7.0}, {"lagging": 7.0}, {"leading": None, "lagging": 3.0}, {}])
def test_model_error_needs_both_steps(errors):
    with pytest.raises(spice.SimulationError):
        loop.worst_model_error(errors)


@pytest.mark.parametrize("corner, requested, chosen", [("tt", "auto", "two-run"), ("ss_hot", "auto", "two-run"),
                                                       ("ff_cold", "auto", "two-run"), ("ss_hot", "whole", "whole"),
                                                       ("tt", "whole", "whole")])
def test_form_at_each_corner(corner, requested, chosen):
    assert loop.form(corner, requested) == chosen


def test_behavioural_blocks_run_the_whole_loop():
    assert loop.form("tt", "auto", ["vco"]) == "whole"


def test_settling_deck_drives_statics_straight_and_damps_stiff_nodes():
    class Ctx(dict):
        pass
    ctx = Ctx(vdd=0.7)
    settle = loop.deck(ctx, 3, 0.32, 10e-9, osdi="ring.osdi")
    whole = loop.deck(ctx, 3, 0.32, 10e-9)
    assert "Rpreset" not in settle and "Vpreset preset 0 0" in settle
    assert "method=gear" in settle and "chgtol=1e-16" in settle
    assert "Rpreset preset_src preset 1k" in whole and "method=trap" in whole


# settling run netlist

def fitted_params():
    grid = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]
    band_map = [[(8.0 - 0.3 * code) * 1e9 + 8e9 * (v - 0.2) for v in grid] for code in range(16)]
    return moorclock.model.Params(corner="tt", vdd=VDD, vctrl=grid, band_map=band_map, pump_vctrl=[0.2, 0.45],
                                  i_up=[40e-6] * 2, i_dn=[40e-6] * 2, up_on=0, up_off=0, dn_on=0, dn_off=0,
                                  overlap=40e-12, divider_delay={16: 60e-12, 20: 65e-12, 24: 71e-12},
                                  vmid_time=[0.0, 1e-9], vmid_value=[0.3, 0.325], r1=8.5e3, c1=6.75e-12,
                                  c2=0.56e-12)


def test_settling_netlist_swaps_the_ring_and_dividers(tmp_path):
    import moorclock.model  # noqa: F401
    ctx = types.SimpleNamespace(dir=tmp_path, corner="tt")
    cells = loop.settle_netlist(ctx, fitted_params()).read_text()
    top = (tmp_path / "pll_settle.sp").read_text()
    assert all(f'{name}.sp"' in cells for name in ("bias", "pfd", "cp", "lpf"))
    assert not any(f'{name}.sp"' in cells for name in ("vco", "div4", "div456", "outmux", "outbuf"))
    instances = [line.split()[0].lower() for line in top.splitlines() if line.startswith(("X", "N"))]
    assert "xvco" not in instances and "xdiv456" not in instances and "xoutmux" not in instances
    assert "nring" in instances and "nib" in instances
    assert "delay=7.1e-11" in top and "f3_0=7.1e+09" in top


def test_settling_netlist_fails_on_a_top_without_the_ring(tmp_path):
    import moorclock.model
    top = tmp_path / "pll.sp"
    top.write_text("\n".join(line for line in (spice.BLOCKS / "pll.sp").read_text().splitlines()
                             if not line.startswith("Xvco")) + "\n")
    with pytest.raises(ValueError):
        moorclock.model.settling_top(fitted_params(), 24, top=top)


def test_a_behavioural_loop_runs_whole():
    assert loop.form("ss_hot", "auto", ["vco"]) == "whole"


def test_supply_power_is_the_mean_over_the_window():
    t = np.linspace(0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -2e-3)
    assert loop.supply_power(t, current, 0.7, 5e-9, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)


def test_supply_power_needs_a_window():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(spice.SimulationError):
        loop.supply_power(t, -np.ones_like(t), 0.7, 20e-9, 30e-9)


# settling run retried at half the step

class RetryContext:
    def __init__(self, folder):
        self.dir = Path(folder)


def settling_loop(tmp_path, settle=True):
    return loop.Loop(RetryContext(tmp_path), None, None, 3, 0.32, None, "settle_leading", "settle",
                     loop.SETTLE_TMAX, "v(xpll.ck)", loop.N, settle=settle)


def test_a_stopped_settling_run_is_repeated_at_half_the_step(tmp_path, monkeypatch):
    steps = []

    def run_at(self, step, tmax):
        steps.append(tmax)
        if len(steps) == 1:
            (tmp_path / "loop_settle_leading.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 8e-09")
            raise spice.SimulationError("loop_settle_leading: ngspice exited 1")
        return {"tmax": tmax}

    monkeypatch.setattr(loop.Loop, "run_at", run_at)
    assert settling_loop(tmp_path).run(200e-12) == {"tmax": loop.SETTLE_TMAX / 2}
    assert steps == [loop.SETTLE_TMAX, loop.SETTLE_TMAX / 2]
    assert not (tmp_path / "loop_settle_leading.log").exists()
    assert (tmp_path / f"loop_settle_leading.stopped_{loop.SETTLE_TMAX:g}ps").exists()


def test_other_failures_and_transistor_runs_are_not_repeated(tmp_path, monkeypatch):
    def run_at(self, step, tmax):
        raise spice.SimulationError("no band reaches 6 GHz")

    monkeypatch.setattr(loop.Loop, "run_at", run_at)
    with pytest.raises(spice.SimulationError, match="6 GHz"):
        settling_loop(tmp_path).run(200e-12)
    (tmp_path / "loop_transistor.log").write_text("Timestep too small")
    with pytest.raises(spice.SimulationError):
        settling_loop(tmp_path, settle=False).run(200e-12)


def test_the_retries_run_out(tmp_path, monkeypatch):
    steps = []

    def run_at(self, step, tmax):
        steps.append(tmax)
        (tmp_path / "loop_settle_leading.log").write_text("Timestep too small")
        raise spice.SimulationError("stopped")

    monkeypatch.setattr(loop.Loop, "run_at", run_at)
    with pytest.raises(spice.SimulationError):
        settling_loop(tmp_path).run(200e-12)
    assert len(steps) == loop.SETTLE_RETRIES + 1

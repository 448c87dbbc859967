import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

from moorclock import spice  # noqa: E402

VDD = 0.7


def square(t, freq, duty, start=0.0):
    phase = ((t - start) * freq) % 1.0
    return np.where(phase < duty, VDD, 0.0)


# the outmux's ring-clock inverters, as the bench copies them onto ck
MUX_CLOCK = ("Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2 $ first\nNckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2\n"
             "Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=3\nNckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3\n")


class FakeContext:
    """Stands in for spice.Context: records each deck and answers with a square wave on ck."""

    def __init__(self, folder, waves=None, failures=0, message="Timestep too small; time = 1e-09"):
        self.dir = Path(folder)
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text("".join(f".subckt {cell} vdd vss\n{MUX_CLOCK if cell == 'outmux' else ''}.ends\n"
                                        for cell in vco.CELLS))
        self.waves = waves or []
        self.failures = failures
        self.message = message
        self.steps = []
        self.op = {}

    def __getitem__(self, key):
        return {"vdd": VDD}[key]

    def run(self, name, body, tstop=None, vectors=()):
        if re.search(r"^\.op$", body, re.M):
            return self.op
        self.steps.append(float(re.search(r"^\.tran \S+ \S+ 0 (\S+)", body, re.M).group(1)))
        if len(self.steps) <= self.failures:
            (self.dir / f"{name}.log").write_text(self.message + "\n")
            raise spice.SimulationError(f"{name}: stopped")
        t = np.arange(0.0, tstop, 0.05e-12)
        ck = np.zeros_like(t)
        for (begin, end, freq, duty) in self.waves:
            inside = (t >= begin) & (t < end)
            ck[inside] = square(t[inside], freq, duty, begin)
        return {"time": t, "v(ck)": ck, "i(vvco)": np.full_like(t, -1e-3)}


def one_step(code=3, vctrl=0.3, start=0.0, settle=0.5e-9, window=1.5e-9):
    return {"code": code, "vctrl": vctrl, "start": start, "window": start + settle,
            "stop": start + settle + window}


# measurement

def test_frequency_duty_and_power_of_a_known_wave(tmp_path):
    step = one_step()
    ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, 5.0e9, 0.4)])
    (code, vctrl, freq, power, duty), = vco.run_steps(ctx, "known", [step], 2e-9, 2e-12, 10e-6)
    assert (code, vctrl) == (3, 0.3)
    assert freq == pytest.approx(5.0e9, rel=1e-3)
    assert duty == pytest.approx(0.4, abs=0.005)
    assert power == pytest.approx(1e-3 * VDD, rel=1e-6)


def test_two_steps_keep_their_own_frequencies_in_either_order(tmp_path):
    for first, second in ((4.0e9, 6.0e9), (6.0e9, 4.0e9)):
        steps = [one_step(0, 0.2, 0.0), one_step(0, 0.45, 2e-9)]
        ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, first, 0.5), (2e-9, 4e-9, second, 0.5)])
        rows = vco.run_steps(ctx, "pair", steps, 4e-9, 2e-12, 10e-6)
        assert [row[2] for row in rows] == pytest.approx([first, second], rel=1e-3)


def test_a_window_without_three_cycles_fails(tmp_path):
    step = one_step(window=0.5e-9)
    ctx = FakeContext(tmp_path, waves=[(0.0, 1e-9, 3.0e9, 0.5)])
    with pytest.raises(spice.SimulationError):
        vco.run_steps(ctx, "short", [step], 1e-9, 2e-12, 10e-6)


# step and retries

def test_the_step_is_capped_for_the_load_edges(tmp_path):
    ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, 5.0e9, 0.5)])
    vco.run_steps(ctx, "slow", [one_step()], 2e-9, 6e-12, 10e-6)
    vco.run_steps(ctx, "fast", [one_step()], 2e-9, 1.5e-12, 10e-6)
    assert ctx.steps == pytest.approx([vco.MAX_STEP, 1.5e-12])


def test_a_failed_run_is_repeated_at_half_the_step(tmp_path):
    ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, 5.0e9, 0.5)], failures=2)
    vco.run_steps(ctx, "retried", [one_step()], 2e-9, 2e-12, 10e-6)
    assert ctx.steps == pytest.approx([2e-12, 1e-12, 0.5e-12])


def test_the_run_fails_when_the_retries_run_out(tmp_path):
    ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, 5.0e9, 0.5)], failures=vco.RETRIES + 1)
    with pytest.raises(spice.SimulationError):
        vco.run_steps(ctx, "exhausted", [one_step()], 2e-9, 2e-12, 10e-6)
    assert len(ctx.steps) == vco.RETRIES + 1


def test_other_failures_are_not_retried(tmp_path):
    ctx = FakeContext(tmp_path, waves=[(0.0, 2e-9, 5.0e9, 0.5)], failures=1, message="Error: no such model")
    with pytest.raises(spice.SimulationError):
        vco.run_steps(ctx, "broken", [one_step()], 2e-9, 2e-12, 10e-6)
    assert len(ctx.steps) == 1


# ib_vco sink

def test_sink_current_comes_from_the_bias_operating_point(tmp_path):
    ctx = FakeContext(tmp_path)
    ctx.op = {"i(vsink)": np.array([10.14e-6])}
    assert vco.ib_vco_sink(ctx) == pytest.approx(10.14e-6)


@pytest.mark.parametrize("value", [-10e-6, 0.0, float("nan"), 5e-3])
def test_sink_current_out_of_range_fails(tmp_path, value):
    ctx = FakeContext(tmp_path)
    ctx.op = {"i(vsink)": np.array([value])}
    with pytest.raises(spice.SimulationError):
        vco.ib_vco_sink(ctx)


def test_missing_sink_vector_fails(tmp_path):
    ctx = FakeContext(tmp_path)
    with pytest.raises(KeyError):
        vco.ib_vco_sink(ctx)


# probe and schedule

def test_the_probe_visits_each_corner_once_and_never_lowers_vctrl():
    order = vco.probe_points(range(16), vco.VCTRL)
    assert order == [(0, 0.2), (15, 0.2), (15, 0.45), (0, 0.45)]
    assert vco.probe_points([3], vco.VCTRL) == [(3, 0.2), (3, 0.45)]
    assert vco.probe_points(range(16), [0.325]) == [(0, 0.325), (15, 0.325)]
    assert vco.probe_points([7], [0.325]) == [(7, 0.325)]
    for codes, vctrls in ((range(16), vco.VCTRL), ([3, 9], [0.45, 0.2])):
        order = vco.probe_points(codes, vctrls)
        assert all(b[1] >= a[1] for a, b in zip(order, order[1:]))


def test_probe_windows_run_from_the_fastest_to_the_slowest_band():
    assert vco.probe_window(15) == pytest.approx(vco.PROBE_WINDOW[0])
    assert vco.probe_window(0) == pytest.approx(vco.PROBE_WINDOW[1])
    assert vco.probe_window(5) < vco.probe_window(10)


def test_the_probe_reads_every_corner_from_one_run(tmp_path):
    # code 0 runs at 8 GHz and code 15 at 2 GHz, whatever vctrl
    order = vco.probe_points(range(16), [0.2, 0.45])
    settles = [vco.PROBE_SETTLE, vco.CODE_SETTLE, vco.PROBE_STEP_SETTLE, vco.CODE_SETTLE]
    waves, t = [], 0.0
    for (code, _), settle in zip(order, settles):
        stop = t + settle + vco.probe_window(code)
        waves.append((t, stop, 8e9 if code == 0 else 2e9, 0.5))
        t = stop
    ctx = FakeContext(tmp_path, waves=waves)
    periods = vco.probe(ctx, range(16), [0.2, 0.45], 10e-6)
    assert len(ctx.steps) == 1
    assert periods == pytest.approx({(0, 0.2): 125e-12, (15, 0.2): 500e-12, (15, 0.45): 500e-12,
                                     (0, 0.45): 125e-12}, rel=1e-3)


def test_windows_follow_each_point_and_settling_the_slow_period():
    points = [(2, 0.2, 200e-12, 200e-12), (2, 0.45, 200e-12, 150e-12), (3, 0.45, 250e-12)]
    steps, stop = vco.serial(points, lambda period: 4.5 * period)
    windows = [step["stop"] - step["window"] for step in steps]
    settles = [step["window"] - step["start"] for step in steps]
    assert windows == pytest.approx([900e-12, 675e-12, 1125e-12])
    assert settles == pytest.approx([vco.START_SETTLE, vco.STEP_SETTLE + vco.STEP_TAU * np.log(0.25 / vco.STEP_UNIT),
                                    vco.CODE_SETTLE])
    assert stop == pytest.approx(steps[-1]["stop"])
    _, longer = vco.serial(points, lambda period: 4.5 * period, step_settle=vco.STEP_SETTLE + 1e-9)
    assert longer - stop == pytest.approx(1e-9)


def test_a_band_change_settles_as_the_run_asks():
    points = [(2, 0.2, 200e-12), (3, 0.2, 250e-12)]
    steps, _ = vco.serial(points, lambda period: 4.5 * period, code_settle=1e-9)
    assert steps[1]["window"] - steps[1]["start"] == pytest.approx(1e-9)
    steps, _ = vco.serial(points, lambda period: 4.5 * period)
    assert steps[1]["window"] - steps[1]["start"] == pytest.approx(vco.CODE_SETTLE)


def test_a_step_of_vctrl_with_a_band_change_takes_the_step_settling():
    points = [(2, 0.2, 200e-12), (3, 0.325, 250e-12), (4, 0.325, 250e-12)]
    steps, _ = vco.serial(points, lambda period: 4.5 * period, step_settle=10e-9, code_settle=1e-9)
    settles = [step["window"] - step["start"] for step in steps]
    assert settles[1:] == pytest.approx([10e-9 + vco.STEP_TAU * np.log(0.125 / vco.STEP_UNIT), 1e-9])


def test_a_unit_step_of_vctrl_takes_the_step_settling_alone():
    points = [(2, 0.2, 200e-12), (2, 0.25, 200e-12), (2, 0.3, 200e-12)]
    steps, _ = vco.serial(points, lambda period: 4.5 * period, step_settle=10e-9)
    assert [step["window"] - step["start"] for step in steps[1:]] == pytest.approx([10e-9, 10e-9])

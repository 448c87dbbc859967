import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench_step", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

from moorclock import measure, spice  # noqa: E402

CARRIER = 5e9
DOWN = vco.SUPPLY_SETTLE + vco.SUPPLY_WINDOW
UP = DOWN + vco.SUPPLY_AFTER + vco.SUPPLY_WINDOW / 2
STOP = UP + vco.SUPPLY_AFTER + vco.SUPPLY_WINDOW


def stepped_edges(changes, stop=STOP, carrier=CARRIER, alternate=0.0, drift=0.0):
    """Rising edges of a clock whose frequency changes by each (time, relative change) from then on."""
    t = np.linspace(0.0, stop, int(stop * carrier * 40))
    freq = carrier * (1 + drift * t)
    for at, change in changes:
        freq = np.where(t >= at, freq * (1 + change), freq)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))))
    rises = measure.crossings(t, np.sin(2 * np.pi * phase - 0.1), 0.0, "rise")
    if alternate:
        rises = rises + alternate * (-1.0) ** np.arange(rises.size)
    return rises


# ---- frequency of a window

def test_fitted_frequency_of_even_edges_with_alternating_cycles():
    rises = np.arange(101) / CARRIER + 0.3e-12 * (-1.0) ** np.arange(101)
    assert vco.fitted_frequency(rises) == pytest.approx(CARRIER, rel=1e-9)
    assert vco.fitted_frequency(rises[:-1]) == pytest.approx(CARRIER, rel=1e-9)
    assert vco.fitted_frequency(rises[::2]) == pytest.approx(CARRIER / 2, rel=1e-9)


@pytest.mark.parametrize("rises", [np.arange(4) / CARRIER, -np.arange(11) / CARRIER])
def test_fitted_frequency_refuses_short_or_backward_edges(rises):
    with pytest.raises(ValueError):
        vco.fitted_frequency(rises)


# ---- step errors

@pytest.mark.parametrize("down, up", [(-1.2e-3, 0.8e-3), (0.8e-3, -1.2e-3), (-0.3e-3, -0.5e-3)])
def test_step_errors_of_known_frequency_changes(down, up):
    # each change lands 40 ns after its edge, so the window 200 ns later holds it all
    rises = stepped_edges([(DOWN + 40e-9, down), (UP + 40e-9, up)], alternate=0.2e-12)
    (first, moved), (second, _) = vco.step_error(rises, DOWN), vco.step_error(rises, UP)
    assert first == pytest.approx(down, abs=2e-7)
    assert second == pytest.approx(up, abs=2e-7)
    assert moved == pytest.approx(0.0, abs=2e-7)


def test_the_window_is_centred_200_ns_after_the_edge():
    # half the change lands at the window's centre, so the fit reads about half
    rises = stepped_edges([(DOWN + vco.SUPPLY_AFTER, -1e-3)])
    assert vco.step_error(rises, DOWN)[0] == pytest.approx(-0.5e-3, abs=0.02e-3)
    rises = stepped_edges([(DOWN + vco.SUPPLY_AFTER + vco.SUPPLY_WINDOW / 2 + 1e-9, -1e-3)])
    assert vco.step_error(rises, DOWN)[0] == pytest.approx(0.0, abs=2e-7)


def test_the_move_before_the_edge_is_read_with_its_sign():
    # 1e-4 per 10 ns, and the halves' centres are 10 ns apart
    for drift in (1e-4 / 10e-9, -1e-4 / 10e-9):
        _, moved = vco.step_error(stepped_edges([], drift=drift), DOWN)
        assert moved == pytest.approx(np.sign(drift) * 1e-4, rel=0.05)


def test_the_worst_step_is_the_largest_magnitude_in_either_order():
    rises = stepped_edges([(DOWN + 40e-9, -1.1e-3), (UP + 40e-9, 0.6e-3)])
    cases = {(0.45, -0.035): 100 * vco.step_error(rises, DOWN)[0], (0.45, 0.035): 100 * vco.step_error(rises, UP)[0]}
    assert vco.worst_step(cases) == pytest.approx(0.11, abs=2e-5)
    assert vco.worst_step(dict(reversed(list(cases.items())))) == pytest.approx(0.11, abs=2e-5)
    assert vco.worst_step({"a": 0.05, "b": -0.07, "c": 0.06}) == pytest.approx(0.07)
    assert vco.worst_step({"a": -0.05, "b": 0.07, "c": -0.06}) == pytest.approx(0.07)


@pytest.mark.parametrize("errors", [{}, {"a": 0.01, "b": np.nan}])
def test_the_worst_step_refuses_no_or_garbled_errors(errors):
    with pytest.raises(spice.SimulationError):
        vco.worst_step(errors)


def test_a_stopped_ring_fails():
    rises = stepped_edges([])
    with pytest.raises(spice.SimulationError, match="stopped"):
        vco.step_error(rises[rises < DOWN + 100e-9], DOWN)
    with pytest.raises(spice.SimulationError, match="stopped"):
        vco.step_error(rises[rises > DOWN - 5e-9], DOWN)


@pytest.mark.parametrize("rises", [
    np.array([1e-9, np.nan, 3e-9]),
    np.arange(2000)[::-1] / CARRIER,
    np.zeros(1),
])
def test_garbled_edges_fail(rises):
    with pytest.raises(spice.SimulationError):
        vco.step_error(rises, DOWN)


# ---- the run

MUX = (".subckt outmux vdd vss ck byp sel rstb ckm on_byp\n"
       "Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2\n"
       "Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2\n"
       "Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=3\n"
       "Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3\n"
       ".ends\n")


class FakeRing:
    """Stands in for the simulator: a clock that moves by each of `changes` 40 ns after the supply's edges.

    A step above `stops_above` fails as ngspice does, with "Timestep too small" in the log.
    """

    def __init__(self, folder, changes, stops_above=np.inf, drift=0.0):
        self.dir = Path(folder)
        self.netlist = self.dir / "cells.spice"
        self.netlist.write_text(".subckt div4 vdd vss ck ck4\n.ends\n" + MUX)
        self.params = {"vdd": 0.7}
        self.changes = changes
        self.stops_above = stops_above
        self.drift = drift
        self.steps = []
        self.decks = []

    def __getitem__(self, key):
        return self.params[key]

    def run(self, name, body, tstop=None, vectors=()):
        step = float(re.search(r"^\.tran \S+ \S+ 0 (\S+)$", body, re.M).group(1))
        self.steps.append(step)
        self.decks.append(body)
        if step > self.stops_above:
            (self.dir / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-10\n")
            raise spice.SimulationError(f"{name}: Timestep too small")
        (self.dir / f"{name}.log").write_text("")
        source = re.search(r"^Vvco vddvco 0 PWL\((.*)\)$", body, re.M).group(1).split()
        edges = [float(value) for value in source[2::4]]
        rises = stepped_edges([(edge + 40e-9, change) for edge, change in zip(edges, self.changes)], stop=tstop,
                              drift=self.drift)

        # a clock whose rising edges cross half the supply exactly at rises
        falls = rises + 0.5 / CARRIER
        tiny = 1e-15
        time = np.column_stack([rises - tiny, rises + tiny, falls - tiny, falls + tiny]).ravel()
        ck = np.tile([0.0, 0.7, 0.7, 0.0], rises.size)
        return {"time": np.append(time, max(tstop, time[-1] + tiny)), "v(ck)": np.append(ck, 0.0)}


def test_the_run_steps_the_supply_down_and_back_up_and_reads_both(tmp_path):
    ring = FakeRing(tmp_path, [-1.0e-3, 0.9e-3])
    cases, max_step = vco.supply_step_run(ring, "supply_step_450mv", 5, 0.45, 10e-6)
    assert [step for step, _, _ in cases] == [-vco.SUPPLY_STEP, vco.SUPPLY_STEP]
    assert [error for _, error, _ in cases] == pytest.approx([-1.0e-3, 0.9e-3], abs=2e-7)
    assert max_step == vco.SUPPLY_MAX_STEPS[0]
    source = re.search(r"^Vvco vddvco 0 PWL\((.*)\)$", ring.decks[0], re.M).group(1).split()
    times, values = [float(v) for v in source[0::2]], [float(v) for v in source[1::2]]
    assert values == pytest.approx([0.7, 0.7, 0.665, 0.665, 0.7])
    assert times[1] == pytest.approx(DOWN)
    assert times[2] - times[1] == pytest.approx(vco.SUPPLY_EDGE)
    assert times[3] == pytest.approx(UP)


def test_a_run_that_stops_is_repeated_at_a_finer_step(tmp_path):
    ring = FakeRing(tmp_path, [-1.0e-3, 0.9e-3], stops_above=4e-12)
    cases, max_step = vco.supply_step_run(ring, "supply_step_200mv", 5, 0.2, 10e-6)
    assert ring.steps == list(vco.SUPPLY_MAX_STEPS[:2])
    assert max_step == vco.SUPPLY_MAX_STEPS[1]
    assert [error for _, error, _ in cases] == pytest.approx([-1.0e-3, 0.9e-3], abs=2e-7)


def test_a_run_that_stops_at_every_step_fails(tmp_path):
    ring = FakeRing(tmp_path, [-1.0e-3, 0.9e-3], stops_above=1e-13)
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        vco.supply_step_run(ring, "supply_step_200mv", 5, 0.2, 10e-6)
    assert ring.steps == list(vco.SUPPLY_MAX_STEPS)


def test_a_ring_still_moving_before_the_step_down_fails_after_a_longer_settle(tmp_path):
    # 0.01 % in 10 ns, three times the limit, at every settle
    ring = FakeRing(tmp_path, [-1.0e-3, 0.9e-3], drift=1e-4 / 10e-9)
    with pytest.raises(vco.Unsettled):
        vco.supply_step_run(ring, "supply_step_200mv", 5, 0.2, 10e-6)
    assert len(ring.decks) == vco.SETTLE_RETRIES


def test_both_ends_are_run_and_each_step_reported(monkeypatch):
    changes = {0.2: [(-0.035, -0.4e-3, 0.0), (0.035, 0.3e-3, 2e-5)],
               0.45: [(-0.035, -1.1e-3, 0.0), (0.035, 0.9e-3, 0.0)]}
    calls = []

    def fake_run(ctx, name, code, vctrl, sink, max_steps):
        calls.append((name, code, vctrl, max_steps))
        return changes[vctrl], max_steps[1]

    monkeypatch.setattr(vco, "supply_step_run", fake_run)
    curves = {code: np.array([[0.2, 5.6e9 / 1.1 ** code, 0], [0.45, 7.0e9 / 1.1 ** code, 0]]) for code in range(16)}
    found = vco.supply_step(None, curves, 10e-6)
    assert found == pytest.approx({(0.2, -0.035): -0.04, (0.2, 0.035): 0.03, (0.45, -0.035): -0.11,
                                   (0.45, 0.035): 0.09})
    assert {call[1] for call in calls} == {vco.lock_point(curves, vco.PUSH_TARGET)[0]}
    assert [call[2] for call in calls] == list(vco.PUSH_VCTRL)

    # a step that stopped the first run is not tried again
    assert [call[3] for call in calls] == [vco.SUPPLY_MAX_STEPS, vco.SUPPLY_MAX_STEPS[1:]]
    assert vco.worst_step(found) == pytest.approx(0.11)

import importlib.util
from pathlib import Path

import pytest

from moorclock import spice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("div_bench", ROOT / "benches" / "div.py")
div = importlib.util.module_from_spec(spec)
spec.loader.exec_module(div)

RING = 10e9
STEP = div.RISE ** (1 / 2 ** div.BISECT_STEPS)


def chain_with_limits(monkeypatch, limits):
    """A stand-in chain that counts exactly below a limit for each N."""
    tested = []

    def counts_exactly(ctx, freq, n, log):
        tested.append((n, freq))
        ok = freq <= limits[n]
        log.append((n, freq, 3 if ok else 2, 3, int(ok)))
        return ok

    monkeypatch.setattr(div, "counts_exactly", counts_exactly)
    return tested


def test_search_brackets_the_limit_to_the_last_step(monkeypatch):
    chain_with_limits(monkeypatch, {16: 50e9, 20: 50e9, 24: 50e9})
    fmax, fail, _ = div.search(None, RING)
    assert fmax <= 50e9 < fail
    assert fail / fmax == pytest.approx(STEP, rel=1e-9)


@pytest.mark.parametrize("slow", [20, 24])
def test_search_takes_the_slowest_ratio(monkeypatch, slow):
    limits = {16: 50e9, 20: 50e9, 24: 50e9}
    limits[slow] = 30e9
    chain_with_limits(monkeypatch, limits)
    fmax, fail, _ = div.search(None, RING)
    assert fmax <= 30e9 < fail
    assert fail < 50e9


def test_search_below_the_ring(monkeypatch):
    chain_with_limits(monkeypatch, {16: 8e9, 20: 8e9, 24: 8e9})
    fmax, fail, _ = div.search(None, RING)
    assert div.SEARCH_LOW * RING <= fmax <= 8e9 < fail <= RING


def test_search_without_a_miscount_fails(monkeypatch):
    tested = chain_with_limits(monkeypatch, {16: 1e15, 20: 1e15, 24: 1e15})
    with pytest.raises(spice.SimulationError, match="not found"):
        div.search(None, RING)
    assert len(tested) == div.RISE_STEPS + 1


def test_search_fails_when_the_bottom_miscounts(monkeypatch):
    chain_with_limits(monkeypatch, {16: 1e9, 20: 1e9, 24: 1e9})
    with pytest.raises(spice.SimulationError, match="bottom"):
        div.search(None, RING)

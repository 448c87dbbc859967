"""Tests of the logic bench's own checks, scales and sources."""

import re

import numpy as np
import pytest

from moorclock import model

logic = model.bench_module("logic")

PS = 1e-12
NS = 1e-9
VDD = 0.7
GRID = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]


def square(edges, stop, points=20000):
    """0/VDD waveform that starts low and toggles at each time in `edges`, with 1 ps ramps."""
    t = np.linspace(0.0, stop, points)
    level = np.zeros_like(t)
    for k, edge in enumerate(edges):
        ramp = np.clip((t - edge) / PS + 0.5, 0.0, 1.0)
        level = level + (ramp if k % 2 == 0 else -ramp)
    return t, VDD * level


def params():
    # band b runs at 9.6 / (1 + 0.1 b) GHz at vmid, 4 GHz/V around it
    vmid = 0.325
    band_map = [[9.6e9 / (1 + 0.1 * code) + 4e9 * (v - vmid) for v in GRID] for code in range(16)]
    return model.Params(corner="test", vdd=VDD, vctrl=GRID, band_map=band_map, pump_vctrl=GRID,
                        i_up=[40e-6] * 6, i_dn=[40e-6] * 6, up_on=30 * PS, up_off=4 * PS, dn_on=30 * PS,
                        dn_off=4 * PS, overlap=40 * PS, divider_delay={16: 70 * PS, 20: 70 * PS, 24: 70 * PS},
                        vmid_time=[0.0, 1e-7], vmid_value=[0.0, vmid], r1=8.5e3, c1=6.75e-12, c2=0.56e-12)


# ---- levels and edges

def test_first_level_finds_the_rise_and_never():
    t, v = square([2 * NS, 3 * NS, 6 * NS], 8 * NS)
    assert logic.first_level(t, v, VDD / 2, 0.0, 8 * NS) == pytest.approx(2 * NS, abs=2 * PS)
    assert logic.first_level(t, v, VDD / 2, 3.5 * NS, 8 * NS) == pytest.approx(6 * NS, abs=2 * PS)
    assert logic.first_level(t, v, VDD / 2, 3.5 * NS, 5.5 * NS) is None
    assert logic.first_level(t, v, VDD / 2, 2.5 * NS, 8 * NS) == pytest.approx(2.5 * NS)
    assert logic.first_level(t, v, VDD / 2, 0.0, 8 * NS, high=False) == pytest.approx(0.0)
    assert logic.first_level(t, v, VDD / 2, 2.5 * NS, 8 * NS, high=False) == pytest.approx(3 * NS, abs=2 * PS)


def test_first_edge_takes_the_kind_asked():
    t, v = square([2 * NS, 3 * NS, 6 * NS, 7 * NS], 8 * NS)
    assert logic.first_edge(t, v, VDD / 2, "rise", 0.0) == pytest.approx(2 * NS, abs=2 * PS)
    assert logic.first_edge(t, v, VDD / 2, "fall", 0.0) == pytest.approx(3 * NS, abs=2 * PS)
    assert logic.first_edge(t, v, VDD / 2, "rise", 2.5 * NS) == pytest.approx(6 * NS, abs=2 * PS)
    assert logic.first_edge(t, v, VDD / 2, "rise", 2.5 * NS, 5 * NS) is None


@pytest.mark.parametrize("t, v", [([0.0, 1.0], [0.0]), ([0.0, 1.0], [0.0, np.nan]), ([1.0, 0.0], [0.0, 1.0]),
                                  ([0.0], [0.0])])
def test_level_queries_reject_garbled_traces(t, v):
    with pytest.raises(logic.CheckError):
        logic.first_level(t, v, VDD / 2, 0.0, 0.5)


def test_level_queries_reject_a_window_outside_the_record():
    t, v = square([2 * NS], 4 * NS)
    with pytest.raises(logic.CheckError):
        logic.first_level(t, v, VDD / 2, 1 * NS, 5 * NS)
    with pytest.raises(logic.CheckError):
        logic.first_level(t, v, VDD / 2, 3 * NS, 2 * NS)


# ---- pulses

def test_shortest_pulse_finds_a_runt():
    edges = [0.5 * NS + k * 83 * PS for k in range(12)]
    edges += [edges[-1] + 40 * PS, edges[-1] + 123 * PS, edges[-1] + 206 * PS]
    t, v = square(edges, 2 * NS, 200000)
    assert logic.shortest_pulse(t, v, VDD / 2, 0.0, 2 * NS) == pytest.approx(40 * PS, abs=0.5 * PS)
    # the runt lies outside this window
    assert logic.shortest_pulse(t, v, VDD / 2, 0.0, edges[11] + 1 * PS) == pytest.approx(83 * PS, abs=0.5 * PS)


def test_shortest_pulse_ignores_the_parts_cut_by_the_record():
    t, v = square([0.1 * NS, 1.1 * NS, 1.13 * NS], 1.15 * NS, 100000)
    assert logic.shortest_pulse(t, v, VDD / 2, 0.0, 1.15 * NS) == pytest.approx(30 * PS, abs=0.5 * PS)
    t, v = square([0.01 * NS, 1.0 * NS], 1.5 * NS, 100000)
    assert logic.shortest_pulse(t, v, VDD / 2, 0.0, 1.5 * NS) == pytest.approx(0.99 * NS, abs=1 * PS)


def test_shortest_pulse_needs_a_whole_pulse():
    t, v = square([1 * NS], 2 * NS)
    with pytest.raises(logic.CheckError):
        logic.shortest_pulse(t, v, VDD / 2, 0.0, 2 * NS)
    with pytest.raises(logic.CheckError):
        logic.shortest_pulse(t, np.full_like(t, np.nan), VDD / 2, 0.0, 2 * NS)


# ---- order

def test_order_failures_in_order_and_swapped():
    assert logic.order_failures([("a", 1.0 * NS), ("b", 2.0 * NS), ("c", 2.0 * NS)]) == []
    swapped = logic.order_failures([("a", 2.0 * NS), ("b", 1.0 * NS)])
    assert len(swapped) == 1 and swapped[0].startswith("b at 1.000 ns came before a")
    assert logic.order_failures([("a", 1.0 * NS), ("b", None), ("c", 3.0 * NS)]) == ["b never happened"]
    assert len(logic.order_failures([("a", 3.0 * NS), ("b", None), ("c", 1.0 * NS)])) == 2


def test_edge_ratio_counts_inside_the_window():
    ref = np.arange(100) * 4 * NS
    fast = np.arange(101) * 4 * NS * 100 / 101
    assert logic.edge_ratio(fast, ref, 0.0, 400 * NS) == pytest.approx(1.01)
    assert logic.edge_ratio(ref, fast, 0.0, 400 * NS) == pytest.approx(100 / 101)
    with pytest.raises(logic.CheckError):
        logic.edge_ratio(fast, ref, 0.0, 3 * NS)


# ---- cycles between edges

def test_edge_index_counts_whole_edges_and_the_fraction():
    edges = np.arange(11) * 1 * NS
    assert logic.edge_index(edges, 2.5 * NS) == pytest.approx(2.5)
    assert logic.edge_index(edges, 10 * NS) == pytest.approx(10.0)
    assert logic.cycles_between(edges, 1.2 * NS, 6.2 * NS) == pytest.approx(5.0)
    # a clock that slows counts its own cycles, not cycles of its first period
    slowing = np.array([0.0, 1.0, 3.0, 6.0, 10.0]) * NS
    assert logic.edge_index(slowing, 2.0 * NS) == pytest.approx(1.5)
    assert logic.cycles_between(slowing, 0.5 * NS, 8.0 * NS) == pytest.approx(3.5 - 0.5)
    assert logic.cycles_between(slowing, 8.0 * NS, 0.5 * NS) == pytest.approx(-3.0)


@pytest.mark.parametrize("edges, time", [([1 * NS], 1 * NS), ([0.0, np.nan, 2 * NS], 1 * NS),
                                         ([2 * NS, 1 * NS, 3 * NS], 2 * NS), ([0.0, 1 * NS], 1.5 * NS),
                                         ([0.0, 1 * NS], -0.5 * NS)])
def test_edge_index_rejects_garbled_edges_and_times_outside(edges, time):
    with pytest.raises(logic.CheckError):
        logic.edge_index(edges, time)


# ---- band search

def test_search_trials_follow_the_bits_and_count_the_neighbour():
    # 153.6 / (1 + 0.1 b) counts: 64.0 at band 14, which is not above the target
    counts = [153.6 / (1 + 0.1 * code) for code in range(16)]
    assert logic.search_trials(counts) == [8, 12, 14, 13, 14]
    assert logic.search_trials([70.0] * 16) == [8, 12, 14, 15]
    assert logic.search_trials([60.0] * 16) == [8, 4, 2, 1, 0]
    # above the target at 8, 10 and 11, not at 12
    counts = [100.0 - 3 * code for code in range(16)]
    assert logic.search_trials(counts) == [8, 12, 10, 11, 12]


@pytest.mark.parametrize("counts", [[64.0] * 15, [64.0] * 15 + [np.nan]])
def test_search_trials_reject_garbled_counts(counts):
    with pytest.raises(logic.CheckError):
        logic.search_trials(counts)


def test_ratios_take_the_slowest_and_fastest_trial_and_the_map():
    bench = object.__new__(logic.Bench)
    bench.params = params()
    bench.locked_bands = {}
    slowest, trial, fastest = bench.ratios()
    # the band kept at N = 20 is 9, so the drift scale is the largest the bench drives
    drift = 1.01 * 5e9 / min(bench.params.band_map[9])
    assert fastest == pytest.approx(drift * max(bench.params.band_map[0]) / 4e9)
    # band 8 is the fastest trial at N = 16, and the slowest at N = 24 on the too-slow scale
    assert trial == pytest.approx(9.6 / 1.8 / 4.0)
    assert slowest == pytest.approx(9.6 / 1.8 / 6.0 * logic.too_slow_scale(bench.params, 24))


# ---- codes and scales

def test_kept_codes_pick_the_nearest_in_either_order():
    assert logic.kept_codes([75.0, 61.0]) == [1]
    assert logic.kept_codes([61.0, 75.0]) == [0]
    assert logic.kept_codes([67.0, 62.0, 58.0]) == [0, 1]
    assert logic.kept_codes([70.0, 60.0], slack=0) == [1]
    assert logic.kept_codes([10.0, 20.0, 30.0]) == [2]


@pytest.mark.parametrize("counts", [[], [np.nan, 64.0], [[64.0]]])
def test_kept_codes_reject_garbled_counts(counts):
    with pytest.raises(logic.CheckError):
        logic.kept_codes(counts)


def test_expected_counts_follow_the_band_map_and_scale():
    p = params()
    counts = logic.expected_counts(p, 24)
    assert counts[0] == pytest.approx(64 * 9.6 / 6.0)
    assert counts[6] == pytest.approx(64 * 6.0 / 6.0)
    assert logic.expected_counts(p, 24, 0.5)[6] == pytest.approx(32.0)
    assert logic.kept_codes(counts) == [6]


def test_straddle_and_half_step():
    counts = [80.0, 70.0, 60.0, 50.0]
    assert logic.straddle(counts) == 1
    up, down = logic.half_step_scales(counts)
    assert up == pytest.approx(1 + (70 / 60 - 1) / 2)
    assert down == pytest.approx(1 - (70 / 60 - 1) / 2)
    with pytest.raises(logic.CheckError):
        logic.straddle([50.0, 40.0])
    with pytest.raises(logic.CheckError):
        logic.straddle([90.0, 80.0])


def test_midway_scale_puts_two_codes_equally_far():
    counts = [80.0, 70.0, 60.0, 50.0]
    scale, code = logic.midway_scale(counts)
    assert code == 1
    assert 70 * scale - 64 == pytest.approx(64 - 60 * scale)
    assert scale == pytest.approx(128 / 130)


def test_drift_and_too_slow_scales():
    p = params()
    slowest = min(p.band_map[6])
    assert logic.drift_scale(p, 6, 24) == pytest.approx(1.01 * 6e9 / slowest)
    assert logic.drift_scale(p, 6, 24, fast=-0.01) == pytest.approx(0.99 * 6e9 / slowest)
    fastest = max(p.band_map[0])
    assert logic.too_slow_scale(p, 24) == pytest.approx(0.9 * 6e9 / fastest)
    assert logic.too_slow_scale(p, 24) * fastest < 6e9
    p.band_map[6] = [0.0] * 6
    with pytest.raises(logic.CheckError):
        logic.drift_scale(p, 6, 24)


# ---- sources

def pwl_points(text):
    numbers = [float(x) for x in re.findall(r"[-+0-9.e]+", text[4:-1])]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_clock_edges_stop_high_or_low():
    edges = logic.clock_edges(10 * NS, 22 * NS, 4 * NS)
    assert [level for _, level in edges] == [1, 0, 1, 0, 1, 0]
    assert [time for time, _ in edges] == pytest.approx([10 * NS, 12 * NS, 14 * NS, 16 * NS, 18 * NS, 20 * NS])
    high = logic.clock_edges(10 * NS, 19 * NS, 4 * NS)
    assert high[-1][1] == 1 and high[-1][0] == pytest.approx(18 * NS)


def test_edge_wave_levels_and_timing():
    points = pwl_points(logic.edge_wave([(2 * NS, 1), (5 * NS, 0)], VDD, 1 * PS))
    t = [p[0] for p in points]
    v = [p[1] for p in points]
    assert np.interp(1.9 * NS, t, v) == 0.0
    assert np.interp(2 * NS, t, v) == pytest.approx(VDD / 2)
    assert np.interp(3 * NS, t, v) == pytest.approx(VDD)
    assert np.interp(5 * NS, t, v) == pytest.approx(VDD / 2)
    assert np.interp(6 * NS, t, v) == 0.0
    with pytest.raises(logic.CheckError):
        logic.edge_wave([(2 * NS, 1), (3 * NS, 1)], VDD)
    with pytest.raises(logic.CheckError):
        logic.edge_wave([(2 * NS, 1), (2 * NS, 0)], VDD)


def level_at(sources, name, time):
    points = pwl_points(sources[name])
    return np.interp(time, [p[0] for p in points], [p[1] for p in points])


def test_register_port_writes_and_reads():
    write = 30 * NS
    sources = logic.register_port(VDD, writes=[(write, 0, 0x23)], reads=[(50 * NS, 54 * NS, 1)])
    # STATUS between accesses
    assert [level_at(sources, f"reg_addr{bit}", 20 * NS) for bit in range(3)] == [0, VDD, 0]
    # the write: CTRL, reg_we and the data around the edge
    assert level_at(sources, "reg_we", write) == pytest.approx(VDD)
    assert [level_at(sources, f"reg_addr{bit}", write) for bit in range(3)] == [0, 0, 0]
    data = sum(int(level_at(sources, f"reg_wdata{bit}", write) > VDD / 2) << bit for bit in range(8))
    assert data == 0x23
    assert level_at(sources, "reg_we", write + 3 * NS) == 0
    # the read: BAND, no reg_we
    assert [level_at(sources, f"reg_addr{bit}", 52 * NS) for bit in range(3)] == [VDD, 0, 0]
    assert level_at(sources, "reg_we", 52 * NS) == 0
    assert [level_at(sources, f"reg_addr{bit}", 56 * NS) for bit in range(3)] == [0, VDD, 0]


def test_register_port_rejects_overlaps():
    with pytest.raises(logic.CheckError):
        logic.register_port(VDD, writes=[(30 * NS, 0, 1)], reads=[(31 * NS, 33 * NS, 1)])
    with pytest.raises(logic.CheckError):
        logic.register_port(VDD, reads=[(30 * NS, 30 * NS, 1)])


def test_case_counts_failed_checks():
    case = logic.Case("example", "group")
    assert case.check(True, "fine")
    assert not case.check(False, "first")
    case.check(0, "second")
    assert case.failures == ["first", "second"]


# ---- rules checked through every run

def trace(signals, stop=200 * NS):
    """A Trace whose signals start low and toggle at the given times (ns)."""
    t = np.linspace(0.0, stop, 40001)
    out = {"time": t}
    names = ["ref", "fb", "pd", "on_byp", "rstb", "preset", "hold", "sel"] + [f"band{bit}" for bit in range(4)]
    for name in names:
        out[f"v({name})"] = square([edge * NS for edge in signals.get(name, [])], stop, 40001)[1]
    for name in model.STATUS_BITS:
        out[name] = square([edge * NS for edge in signals.get(name, [])], stop, 40001)[1]
    return logic.Trace(out, VDD)


def monitor_failures(signals, ref_stop=None):
    case = logic.Case("monitors", "test")
    logic.Bench.monitors(None, case, trace(signals), ref_stop)
    return case.failures


def test_monitors_pass_a_clean_sequence():
    signals = {"preset": [1, 150], "hold": [1, 150], "band3": [60], "rstb": [1], "on_byp": [5, 160],
               "locked": [155], "sel": [1, 157], "pd": [1, 50]}
    assert monitor_failures(signals) == []


def test_monitors_catch_pd_while_the_ring_drives():
    signals = {"rstb": [1], "pd": [100]}
    assert len(monitor_failures(signals)) == 1
    # pd with rstb falling on the same edge passes, and so does pd with on_byp high
    assert monitor_failures({"rstb": [1, 100], "pd": [100]}) == []
    assert monitor_failures({"rstb": [1], "on_byp": [90], "pd": [100]}) == []


def test_monitors_catch_a_band_move_and_an_early_switch():
    failures = monitor_failures({"preset": [1, 150], "hold": [1, 150], "band0": [170]})
    assert len(failures) == 1 and "band moved" in failures[0]
    failures = monitor_failures({"sel": [1, 150], "locked": [155]})
    assert len(failures) == 1 and "while unlocked" in failures[0]


def test_monitors_allow_ref_lost_only_after_the_stop():
    assert len(monitor_failures({"ref_lost": [120]})) == 1
    assert len(monitor_failures({"ref_lost": [120]}, ref_stop=130 * NS)) == 1
    assert monitor_failures({"ref_lost": [120]}, ref_stop=110 * NS) == []

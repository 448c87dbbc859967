import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
vco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(vco)

from moorclock import corners, measure, spice  # noqa: E402

VCTRL = np.array([0.2, vco.CALIBRATION_VCTRL, 0.45])


def fm_edges(carrier, tones, stop, drift=0.0):
    """Rising edges of a clock whose frequency is carrier (1 + drift t) plus sinusoids at each (tone, deviation)."""
    t = np.linspace(0.0, stop, int(stop * carrier * 40))
    freq = carrier * (1 + drift * t)
    for tone, deviation in tones:
        freq = freq + deviation * np.sin(2 * np.pi * tone * t + 0.3)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(t))))
    return measure.crossings(t, np.sin(2 * np.pi * phase - 0.1), 0.0, "rise")


# pushing fit

def test_cycle_frequencies_of_even_edges():
    middles, freq = vco.cycle_frequencies([0.0, 0.2e-9, 0.4e-9, 0.6e-9])
    assert freq == pytest.approx([5e9] * 3)
    assert middles == pytest.approx([0.1e-9, 0.3e-9, 0.5e-9])


@pytest.mark.parametrize("rises", [[0.0, 1e-10], [0.0, 2e-10, 1e-10], [0.0, 1e-10, np.nan]])
def test_cycle_frequencies_refuse_short_or_garbled_edges(rises):
    with pytest.raises(ValueError):
        vco.cycle_frequencies(rises)


def test_a_known_tone_on_a_drifting_carrier():
    # 0.03 % of 5 GHz at 10 MHz, with the carrier drifting 0.1 % over the window
    rises = fm_edges(5e9, [(10e6, 1.5e6)], 101e-9, drift=1e-3 / 101e-9)
    middles, freq = vco.cycle_frequencies(rises)
    carrier, (amplitude,), residual = vco.tone_fit(middles, freq, [10e6])
    assert amplitude / carrier == pytest.approx(3e-4, rel=0.02)
    assert carrier == pytest.approx(5e9 * 1.0005, rel=1e-4)
    assert vco.bend(middles, residual) / carrier < vco.PUSH_SETTLED


@pytest.mark.parametrize("order", [(50e6, 125e6), (125e6, 50e6)])
def test_two_tones_keep_their_own_amplitudes_in_either_order(order):
    deviation = {50e6: 4e6, 125e6: 1e6}
    rises = fm_edges(5e9, [(tone, deviation[tone]) for tone in order], 40e-9)
    middles, freq = vco.cycle_frequencies(rises)
    _, amplitudes, _ = vco.tone_fit(middles, freq, list(order))
    assert amplitudes == pytest.approx([deviation[tone] for tone in order], rel=0.02)


@pytest.mark.parametrize("order", [(10e6, 50e6, 125e6), (125e6, 10e6, 50e6)])
def test_the_three_tones_of_the_pushing_run_keep_their_own_amplitudes(order):
    # unequal deviations on a drifting carrier, with a product of the 10 and 50 MHz tones
    deviation = {10e6: 1.5e6, 50e6: 4e6, 125e6: 0.5e6}
    tones = [(tone, deviation[tone]) for tone in order] + [(60e6, 0.2e6)]
    rises = fm_edges(5e9, tones, vco.PUSH_WINDOW, drift=1e-3 / vco.PUSH_WINDOW)
    middles, freq = vco.cycle_frequencies(rises)
    _, amplitudes, residual = vco.tone_fit(middles, freq, list(order))
    assert amplitudes == pytest.approx([deviation[tone] for tone in order], rel=0.02)
    assert vco.bend(middles, residual) / 5e9 < vco.PUSH_SETTLED


@pytest.mark.parametrize("harmonic", [2, 3])
def test_harmonics_of_the_tone_do_not_count(harmonic):
    rises = fm_edges(5e9, [(10e6, 1e6), (harmonic * 10e6, 0.5e6)], 101e-9)
    middles, freq = vco.cycle_frequencies(rises)
    _, (amplitude,), _ = vco.tone_fit(middles, freq, [10e6])
    assert amplitude == pytest.approx(1e6, rel=0.02)


def test_a_settling_carrier_bends_away_from_the_line():
    t = np.linspace(0, 100e-9, 500)
    freq = 5e9 * (1 - 0.01 * np.exp(-t / 20e-9))
    _, _, residual = vco.tone_fit(t, freq, [10e6])
    assert vco.bend(t, residual) / 5e9 > vco.PUSH_SETTLED


def test_the_fit_needs_a_whole_period_and_finite_values():
    t = np.linspace(0, 50e-9, 250)
    with pytest.raises(ValueError):
        vco.tone_fit(t, np.full_like(t, 5e9), [10e6])
    t = np.linspace(0, 100e-9, 500)
    freq = np.full_like(t, 5e9)
    freq[7] = np.nan
    with pytest.raises(ValueError):
        vco.tone_fit(t, freq, [10e6])
    with pytest.raises(ValueError):
        vco.tone_fit(t, freq[:-1], [10e6])


# drift

def band(low_hz, high_hz):
    return np.column_stack([VCTRL, [low_hz, 0.5 * (low_hz + high_hz), high_hz], np.zeros(3)])


def test_end_margins_have_their_own_signs():
    assert vco.end_margin(4.8e9, 5e9, 0.2) == pytest.approx(4.0)
    assert vco.end_margin(5.3e9, 5e9, 0.2) == pytest.approx(-6.0)
    assert vco.end_margin(5.3e9, 5e9, 0.45) == pytest.approx(6.0)
    assert vco.end_margin(4.8e9, 5e9, 0.45) == pytest.approx(-4.0)


@pytest.mark.parametrize("freq, end", [(float("nan"), 0.2), (-5e9, 0.45), (0.0, 0.2), (5e9, 0.325)])
def test_end_margin_refuses_garbled_input(freq, end):
    with pytest.raises(ValueError):
        vco.end_margin(freq, 5e9, end)


def test_an_end_outside_the_band_binds_outright():
    # band 4 held where it spans 5.3 to 5.9 GHz: 5 GHz lies 6 % below it
    found = {(4, 0.2): 5.3e9}
    assert vco.held_margin(found, 4, 5e9) == pytest.approx((-6.0, -6.0))
    found = {(4, 0.45): 4.7e9}
    assert vco.held_margin(found, 4, 5e9) == pytest.approx((-6.0, -6.0))


def test_the_other_end_is_bounded_by_slower_and_faster_codes():
    # bottom end 2 % inside; band 5 (slower) reads 5.2 GHz at mid, so band 4's top is at least 4 % above
    found = {(4, 0.2): 4.9e9, (5, 0.325): 5.2e9}
    assert vco.other_end_bound(found, 4, 5e9, 0.2) == pytest.approx(4.0)
    assert vco.held_margin(found, 4, 5e9) == pytest.approx((2.0, 2.0))
    # top end 2 % inside; band 3 (faster) reads 4.8 GHz at mid, so band 4's bottom is at least 4 % below
    found = {(4, 0.45): 5.1e9, (3, 0.325): 4.8e9}
    assert vco.other_end_bound(found, 4, 5e9, 0.45) == pytest.approx(4.0)
    assert vco.held_margin(found, 4, 5e9) == pytest.approx((2.0, 2.0))


def test_a_faster_code_does_not_bound_the_top_nor_a_slower_the_bottom():
    assert vco.other_end_bound({(4, 0.2): 4.9e9, (3, 0.325): 5.5e9}, 4, 5e9, 0.2) == pytest.approx(-2.0)
    assert vco.other_end_bound({(4, 0.45): 5.1e9, (5, 0.325): 4.5e9}, 4, 5e9, 0.45) == pytest.approx(-2.0)
    assert vco.other_end_bound({}, 4, 5e9, 0.45) == -np.inf


def test_an_unproven_end_leaves_a_range_and_both_ends_give_the_least():
    found = {(4, 0.2): 4.6e9, (4, 0.325): 5.1e9}
    least, most = vco.held_margin(found, 4, 5e9)
    assert (least, most) == pytest.approx((2.0, 8.0))
    found[(4, 0.45)] = 5.15e9
    assert vco.held_margin(found, 4, 5e9) == pytest.approx((3.0, 3.0))
    with pytest.raises(ValueError):
        vco.held_margin({(4, 0.325): 5.1e9}, 4, 5e9)


def test_binding_end_from_the_points_taken():
    # band 4 of the guess reads 5.51 GHz at mid, band 1 6.94 GHz
    guess = {code: band(7e9 / 1.08 ** code, 8e9 / 1.08 ** code) for code in range(16)}
    # a slower code at mid already above the target: the target lies low in band 4
    assert vco.binding_end({(5, 0.325): 5.2e9}, 4, 5e9, guess) == 0.2
    # a faster code at mid already below it: the target lies high in band 4
    assert vco.binding_end({(3, 0.325): 4.8e9}, 4, 5e9, guess) == 0.45
    # neither: the guessed band map decides
    assert vco.binding_end({(3, 0.325): 5.2e9}, 4, 5e9, guess) == 0.2
    assert vco.binding_end({}, 1, 7.2e9, guess) == 0.45


def mid_points(freqs, **ends):
    found = {(code, vco.CALIBRATION_VCTRL): f for code, f in freqs.items()}
    found.update(ends)
    return found


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_least_margin_is_the_outside_case_in_either_order(order):
    # 6 GHz: band 4 at "a" (6.1 GHz at mid), band 3 at "b" (6.05 GHz at mid)
    tables = {"a": mid_points({3: 6.7e9, 4: 6.1e9, 5: 5.5e9}),
              "b": mid_points({2: 6.6e9, 3: 6.05e9, 4: 5.5e9})}
    tables["a"][(3, 0.2)] = 6.3e9
    tables["b"][(4, 0.45)] = 5.8e9
    found = {name: tables[name] for name in order}
    figure, cases = vco.least_drift_margin(found, [6e9])
    assert figure == pytest.approx(-100 * 0.3 / 6)
    worst = min(cases, key=lambda case: case[-1])
    assert worst[1:4] == (3, "b", "a")


def test_the_drift_figure_fails_on_a_missing_case_or_an_unproven_end():
    # 6 GHz: band 4 at "a", band 3 at "b"
    tables = {"a": mid_points({3: 6.7e9, 4: 6.1e9, 5: 5.5e9}),
              "b": mid_points({2: 6.6e9, 3: 6.05e9, 4: 5.5e9})}
    tables["a"][(3, 0.2)] = 5.4e9
    with pytest.raises(ValueError):
        vco.least_drift_margin(tables, [6e9])
    # band 3 is 10 % inside at "a"; band 4's top is 10 % inside at "b", but its
    # bottom is known only to lie below 5.5 GHz, 8.3 % inside, so it may bind
    tables["b"][(4, 0.45)] = 6.6e9
    with pytest.raises(ValueError):
        vco.least_drift_margin(tables, [6e9])
    tables["b"][(4, 0.2)] = 5.3e9
    figure, _ = vco.least_drift_margin(tables, [6e9])
    assert figure == pytest.approx(10.0)


def test_calibration_waits_for_its_bracket():
    assert vco.calibration(mid_points({3: 6.2e9}), 6e9) is None
    assert vco.calibration(mid_points({3: 6.2e9, 4: 5.6e9}), 6e9) == 3
    assert vco.calibration({(3, 0.2): 6.0e9}, 6e9) is None


def test_straddling_codes_on_either_side():
    curves = {code: band(f * 0.9, f * 1.1) for code, f in enumerate([7e9, 6.2e9, 5.5e9, 4.9e9])}
    assert vco.straddling(curves, 6.0e9) == [1, 2]
    assert vco.straddling(curves, 6.5e9) == [0, 1]
    assert vco.straddling(curves, 8e9) == [0]


def test_neighbours_needed_before_the_nearest_code_is_known():
    table = {5: band(5.0e9, 6.0e9), 6: band(4.5e9, 5.4e9)}
    assert vco.unmeasured_neighbours(table, 5.2e9) == set()
    assert vco.unmeasured_neighbours(table, 5.8e9) == {4}
    assert vco.unmeasured_neighbours(table, 4.5e9) == {7}
    assert vco.unmeasured_neighbours({0: band(5e9, 6e9)}, 6.5e9) == set()


def test_extreme_header_keeps_process_and_passives(tmp_path):
    entry = corners.corner("ss_hot")
    header = tmp_path / "header.spice"
    header.write_text(corners.header("ss_hot"))

    class Bench:
        corner = "ss_hot"
        params = spice.read_params(header.read_text())
    Bench.header = header

    text = vco.extreme_header(Bench, 0.735, -40)
    params = spice.read_params(text)
    assert params["vdd"] == 0.735 and params["temp"] == -40
    assert params["rscale"] == entry["params"]["rscale"] and params["cscale"] == entry["params"]["cscale"]
    assert "7nm_SS.pm" in text

    Bench.params = dict(Bench.params, cscale=1.0)
    with pytest.raises(spice.SimulationError):
        vco.extreme_header(Bench, 0.735, -40)


# headroom

def test_headroom_of_known_waves():
    t = np.linspace(0, 1e-9, 101)
    out = {"time": t, vco.VRING: 0.45 + 0.01 * np.sin(2 * np.pi * 5e9 * t), vco.VDSAT: np.full_like(t, -0.1)}
    assert vco.headroom_mv(out, 0.665, 0.0, 1e-9) == pytest.approx(115.0, abs=0.05)


def test_headroom_fails_on_a_missing_or_garbled_value():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(spice.SimulationError):
        vco.headroom_mv({"time": t, vco.VRING: np.full_like(t, 0.45)}, 0.665, 0.0, 1e-9)
    garbled = np.full_like(t, 0.1)
    garbled[50] = np.nan
    with pytest.raises(spice.SimulationError):
        vco.headroom_mv({"time": t, vco.VRING: np.full_like(t, 0.45), vco.VDSAT: garbled}, 0.665, 0.0, 1e-9)
    with pytest.raises(spice.SimulationError):
        vco.headroom_mv({"time": t, vco.VRING: t, vco.VDSAT: t}, 0.665, 2e-9, 3e-9)


class Netlist:
    def __init__(self, folder, text):
        self.netlist = Path(folder) / "cells.spice"
        self.netlist.write_text(text)


def test_the_pass_device_is_found_only_inside_the_vco(tmp_path):
    inside = ".subckt vco vdd vss\nNpass vring vgp vdd vdd pmos_lvt l=40n nfin=96\n.ends\n"
    elsewhere = ".subckt vco vdd vss\nNhead vring en vdd vdd pmos_lvt l=40n nfin=22\n.ends\n" \
                ".subckt other vdd\nNpass a b vdd vdd pmos_lvt l=20n nfin=2\n.ends\n"
    assert vco.has_pass_device(Netlist(tmp_path, inside))
    assert not vco.has_pass_device(Netlist(tmp_path, elsewhere))


def test_headroom_without_a_pass_device_fails_before_any_run(tmp_path):
    bench = Netlist(tmp_path, ".subckt vco vdd vss\nNhead vring en vdd vdd pmos_lvt l=40n nfin=22\n.ends\n")
    with pytest.raises(spice.SimulationError, match="Npass"):
        vco.regulator_headroom(bench, {})


# loads

MUX = (".subckt outmux vdd vss ck byp sel rstb ckm on_byp\n"
       "Nckn_n ckn ck vss vss nmos_lvt l=20n nfin=2 $ light load\n"
       "Nckn_p ckn ck vdd vdd pmos_lvt l=20n nfin=2\n"
       "Nckp_n ckp ckn vss vss nmos_lvt l=20n nfin=3\n"
       "Nckp_p ckp ckn vdd vdd pmos_lvt l=20n nfin=3\n"
       "Nr1_tm_p r1_m ckn req_r vdd pmos_lvt l=20n nfin=1\n"
       "Nbypn_n bypn byp vss vss nmos_lvt l=20n nfin=2\n"
       ".ends\n")


def test_loads_carry_the_mux_clock_inverters_and_the_divider(tmp_path):
    bench = Netlist(tmp_path, ".subckt div4 vdd vss ck ck4\n.ends\n" + MUX)
    lines = vco.loads(bench)
    assert "Xdiv4 vload 0 ck ck4 div4" in lines and "Xmux vload 0 ck mux_ck_side" in lines
    side = lines[lines.index(".subckt mux_ck_side vdd vss ck"):lines.index(".ends") + 1]
    devices = [line.split()[0] for line in side if line.startswith("N")]
    assert devices == ["Nckn_n", "Nckn_p", "Nckp_n", "Nckp_p"]
    assert any(line.startswith("Cckp ckp vss") for line in side)
    assert not any("$" in line for line in side)


def test_a_mux_without_the_clock_inverters_fails(tmp_path):
    bench = Netlist(tmp_path, ".subckt div4 vdd vss ck ck4\n.ends\n"
                    + MUX.replace("Nckp_p ckp ckn", "Nckp_p ckx ckn"))
    with pytest.raises(spice.SimulationError, match="ckn to ckp"):
        vco.loads(bench)


def test_loads_need_the_divider(tmp_path):
    with pytest.raises(spice.SimulationError, match="div4"):
        vco.loads(Netlist(tmp_path, MUX))


def test_load_edges_are_gentle(tmp_path):
    bench = Netlist(tmp_path, ".subckt div4 vdd vss ck ck4\n.ends\n" + MUX)
    ramp = next(line for line in vco.loads(bench) if line.startswith("Vload"))
    times = [float(value) for value in ramp.split("PWL(")[1].split()[0::2]]
    assert times[-1] - times[-2] >= 100e-12
    assert vco.EDGE >= 100e-12


# drift schedule

class Extreme:
    def __init__(self, name):
        self.extreme = name


def ring(extreme_scale, bend=0.0):
    """A made-up ring: 13 % between bands, 16 %/V of fine tuning with a bend, scaled per extreme."""
    def freq(extreme, code, vctrl):
        offset = vctrl - vco.CALIBRATION_VCTRL
        return 8.0e9 * extreme_scale[extreme] / 1.13 ** code * (1 + 1.6 * offset + bend * offset ** 2)
    return freq


def full_figure(freq, names):
    """The drift figure from every code at mid control and both ends, at every extreme."""
    least = np.inf
    for calibrated in names:
        for target in vco.TARGETS:
            table = {code: np.array([[vco.CALIBRATION_VCTRL, freq(calibrated, code, vco.CALIBRATION_VCTRL), 0]])
                     for code in range(16)}
            code = vco.calibrated_band(table, target)
            for held in names:
                if held != calibrated:
                    ends = [freq(held, code, end) for end in vco.DRIFT_VCTRL]
                    least = min(least, 100 * min(target - ends[0], ends[1] - target) / target)
    return least


@pytest.mark.parametrize("spread, bend", [(1.0, 0.0), (1.02, 3.0), (1.08, -3.0), (1.35, 0.0)])
def test_drift_measures_few_points_and_gets_the_full_figure(monkeypatch, spread, bend):
    names = [vco.extreme_name(vdd, temp) for vdd, temp in vco.EXTREMES]
    scale = dict(zip(names, [1.0, 1.0 / spread, spread, 1.02]))
    freq = ring(scale, bend)
    calls = []

    def fake_run(ctx, name, points, sink, guess, slack):
        calls.extend((ctx.extreme, code, vctrl) for code, vctrl in points)
        return {(code, vctrl): freq(ctx.extreme, code, vctrl) for code, vctrl in points}

    monkeypatch.setattr(vco, "at_extreme", lambda ctx, vdd, temp: Extreme(vco.extreme_name(vdd, temp)))
    monkeypatch.setattr(vco, "ib_vco_sink", lambda ctx: 10e-6)
    monkeypatch.setattr(vco, "drift_run", fake_run)
    nominal = {code: np.array([[v, freq(names[0], code, v), 0.0] for v in vco.VCTRL]) for code in range(16)}

    found = vco.drift_points(None, nominal)
    figure, cases = vco.least_drift_margin(found)
    assert figure == pytest.approx(full_figure(freq, names), abs=1e-9)
    assert len(calls) == len(set(calls))
    assert len(calls) < 16 * 3 * 4 / 3


def test_alternating_cycles_do_not_count():
    rises = fm_edges(5e9, [(10e6, 1e6)], 101e-9)
    periods = np.diff(rises) * (1 + 0.003 * (-1.0) ** np.arange(rises.size - 1))
    rises = np.concatenate(([rises[0]], rises[0] + np.cumsum(periods)))
    middles, freq = vco.cycle_frequencies(rises)
    _, (amplitude,), _ = vco.tone_fit(middles, freq, [10e6])
    assert amplitude == pytest.approx(1e6, rel=0.01)


def test_whole_mux_loads_ck_with_the_outmux_itself(tmp_path, monkeypatch):
    monkeypatch.setattr(vco, "WHOLE_MUX", True)
    bench = Netlist(tmp_path, ".subckt div4 vdd vss ck ck4\n.ends\n" + MUX)
    lines = vco.loads(bench)
    assert "Xmux vload 0 ck 0 0 rstb ckm on_byp outmux" in lines
    assert not any("mux_ck_side" in line for line in lines)

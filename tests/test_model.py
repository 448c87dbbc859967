"""Tests of the behavioural model's measurements, tables and oscillator."""

from types import SimpleNamespace

import numpy as np
import pytest

from moorclock import loopgain, model, spice

PS = 1e-12
VDD = 0.7
GRID = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45]


def params(i_up=40e-6, i_dn=40e-6, up_on=30 * PS, up_off=4 * PS, dn_on=30 * PS, dn_off=4 * PS, ratio=None):
    # band b runs at (8 - 0.3 b) GHz at 0.2 V and rises by 8 GHz/V
    band_map = [[(8.0 - 0.3 * code) * 1e9 + 8e9 * (v - 0.2) for v in GRID] for code in range(16)]
    pump = list(np.linspace(0.2, 0.45, 11))
    dc = 0.5 * (i_up + i_dn)
    detector = {} if ratio is None else {"gain_a": ratio * dc, "gain_20ps_a": ratio * dc, "dc_a": dc, "ratio": ratio}
    return model.Params(corner="test", vdd=VDD, vctrl=GRID, band_map=band_map, pump_vctrl=pump,
                        i_up=[i_up] * 11, i_dn=[i_dn] * 11, up_on=up_on, up_off=up_off, dn_on=dn_on,
                        dn_off=dn_off, overlap=40 * PS, divider_delay={16: 70 * PS, 20: 70 * PS, 24: 70 * PS},
                        vmid_time=[0.0, 50e-9, 100e-9], vmid_value=[0.0, 0.3, 0.325],
                        r1=8.5e3, c1=6.75e-12, c2=0.56e-12, detector=detector)


# ---- tables and values

def test_table_interpolates_and_holds_its_ends():
    assert model.table([0.2, 0.45], [1.0, 6.0], 0.3) == pytest.approx(3.0)
    assert model.table([0.2, 0.45], [1.0, 6.0], 0.1) == pytest.approx(1.0)
    assert model.table([0.2, 0.45], [1.0, 6.0], 0.6) == pytest.approx(6.0)


@pytest.mark.parametrize("xs, ys", [([0.2], [1.0]), ([0.3, 0.2], [1.0, 2.0]), ([0.2, 0.3], [1.0]),
                                    ([0.2, np.nan], [1.0, 2.0])])
def test_table_rejects_garbled_points(xs, ys):
    with pytest.raises(ValueError):
        model.table(xs, ys, 0.25)


def test_params_frequency_and_local_gain():
    p = params()
    assert p.frequency(0, 0.325) == pytest.approx(9.0e9)
    assert p.kvco(3, 0.31) == pytest.approx(8e9)
    assert p.icp(0.3) == pytest.approx(40e-6)


def test_detector_gain_scales_the_dc_current():
    p = params(i_up=39e-6, i_dn=41e-6, ratio=1.6)
    assert p.pump_scale() == pytest.approx(1.6)
    assert p.gain(0.3) == pytest.approx(64e-6)
    ideal = params()
    assert ideal.pump_scale() == 1.0
    with pytest.raises(ValueError):
        ideal.gain(0.3)
    for ratio in (0.0, -1.6, float("nan"), 16.0):
        with pytest.raises(ValueError):
            params(ratio=ratio).pump_scale()


def test_deck_pump_carries_the_gain():
    def currents(p):
        line = next(line for line in model.deck(p, 1e-9, controls=model.control_levels(8, 24, VDD)).splitlines()
                    if line.startswith("Bup"))
        values = [float(x) for x in line.split("pwl(v(vctrl),")[1].rstrip(")").split(",")]
        return values[1::2]

    assert currents(params(ratio=1.6)) == pytest.approx([64e-6] * 11)
    assert currents(params()) == pytest.approx([40e-6] * 11)


def test_params_round_trip(tmp_path):
    p = params()
    p.save(tmp_path / "p.json")
    back = model.Params.load(tmp_path / "p.json")
    assert back.divider_delay[24] == pytest.approx(70 * PS)
    assert back.band_map == p.band_map
    gained = params(ratio=1.6)
    gained.save(tmp_path / "g.json")
    assert model.Params.load(tmp_path / "g.json").gain(0.3) == pytest.approx(64e-6)


def test_spice_values():
    assert model.spice_value("{8.5k*rscale}", {"rscale": 1.2}) == pytest.approx(10.2e3)
    assert model.spice_value("{0.56p*cscale}", {"cscale": 0.8}) == pytest.approx(0.448e-12)
    assert model.spice_value("2meg", {}) == pytest.approx(2e6)
    assert model.spice_value("6.75p", {}) == pytest.approx(6.75e-12)
    with pytest.raises(ValueError):
        model.spice_value("{8.5k*spread}", {"rscale": 1.0})
    with pytest.raises(ValueError):
        model.spice_number("p8")


def test_filter_values_read_the_subcircuit(tmp_path):
    path = tmp_path / "lpf.sp"
    path.write_text(".subckt lpf vdd vss vctrl vmid preset\n.param r1nom=9k\n"
                    "R1 vctrl zero {r1nom*rscale}\nC1 zero vss {6p*cscale}\nC2 vctrl vss {0.5p*cscale}\n.ends\n")
    values = model.filter_values({"rscale": 1.2, "cscale": 0.8}, path)
    assert values["r1"] == pytest.approx(10.8e3)
    assert values["c1"] == pytest.approx(4.8e-12)
    assert values["c2"] == pytest.approx(0.4e-12)
    path.write_text(".subckt lpf vdd vss vctrl vmid preset\nR1 vctrl zero 8k\nC1 zero vss 6p\n.ends\n")
    with pytest.raises(ValueError):
        model.filter_values({}, path)


# ---- block measurements

def square(t, edges, width):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = VDD
    return v


def test_divider_delay_known_answer():
    t = np.arange(0, 20e-9, 1 * PS)
    ck = square(t, np.arange(0.1e-9, 20e-9, 0.25e-9), 0.125e-9)
    fb = square(t, np.arange(0.1e-9, 20e-9, 4e-9) + 70 * PS, 2e-9)
    assert model.divider_delay(t, ck, fb, VDD / 2) == pytest.approx(70 * PS, abs=1.5 * PS)
    late = square(t, np.arange(0.1e-9, 20e-9, 4e-9) + 140 * PS, 2e-9)
    assert model.divider_delay(t, ck, late, VDD / 2) == pytest.approx(140 * PS, abs=1.5 * PS)
    with pytest.raises(ValueError):
        model.divider_delay(t, ck, np.zeros_like(t), VDD / 2)


def pump_pulse(tau):
    t = np.arange(0, 2e-9, 0.1 * PS)
    drive = np.where((t >= 1.0e-9) & (t < 1.3e-9), VDD, 0.0)
    rise = np.clip((t - 1.02e-9) / 20e-12, 0, 1)
    fall = np.where(t < 1.31e-9, 1.0, np.exp(-(t - 1.31e-9) / tau))
    return t, 40e-6 * rise * fall + 1e-9, drive


def test_charge_width_known_answer():
    for tau in (10 * PS, 20 * PS):
        t, current, drive = pump_pulse(tau)
        half_width, width = model.charge_width(t, current, drive, VDD)
        assert half_width == pytest.approx(280 * PS + tau * np.log(2), abs=0.1 * PS)
        assert width == pytest.approx(280 * PS + tau, abs=0.1 * PS)


def test_charge_width_rejects_garbled_pulses():
    t, current, drive = pump_pulse(10 * PS)
    with pytest.raises(ValueError):
        model.charge_width(t, np.zeros_like(t), drive, VDD)
    with pytest.raises(ValueError):
        model.charge_width(t, current, np.where(t >= 1.0e-9, VDD, 0.0), VDD)
    with pytest.raises(ValueError):
        model.charge_width(t, current[:-1], drive, VDD)


def test_vmid_settling_starts_at_the_pd_fall():
    t = np.linspace(0, 1e-6, 20001)
    pd = np.where(t < 10e-9, VDD, 0.0)
    vmid = np.where(t < 10e-9, 0.0, 0.325 * (1 - np.exp(-(t - 10e-9) / 20e-9)))
    since, value = model.vmid_settling(t, pd, vmid, VDD)
    assert since[0] == 0.0 and value[0] == pytest.approx(0.0, abs=1e-3)
    assert np.interp(20e-9, since, value) == pytest.approx(0.325 * (1 - np.exp(-1)), rel=0.02)
    with pytest.raises(ValueError):
        model.vmid_settling(t, np.zeros_like(t), vmid, VDD)


def test_settle_time():
    t = np.linspace(0, 100e-9, 1001)
    v = 0.325 * (1 - np.exp(-t / 10e-9))
    assert model.settle_time(t, v, 5e-3) == pytest.approx(10e-9 * np.log(0.325 / 5e-3), abs=0.2e-9)
    with pytest.raises(ValueError):
        model.settle_time(t, t / t[-1], 5e-3)


# ---- lock flag and settling

def test_flag_time_takes_the_first_rise_after_release():
    t = np.linspace(0, 10e-6, 10001)
    flag = np.where((t > 1e-6) & (t < 1.2e-6) | (t > 3e-6), VDD, 0.0)
    assert model.flag_time(t, flag, VDD, 0.5e-6) == pytest.approx(1e-6, abs=20e-9)
    assert model.flag_time(t, flag, VDD, 2e-6) == pytest.approx(3e-6, abs=20e-9)
    assert model.flag_time(t, np.zeros_like(t), VDD, 0.0) is None


def settle_case(errors):
    ref = 10e-9 + 4e-9 * np.arange(len(errors))
    return ref, ref + np.asarray(errors), np.asarray(errors)


def test_settled_at_known_answers():
    ref, fb, errors = settle_case([-200 * PS] * 4 + [2 * PS] * 20)
    ok, worst, count = model.settled_at(ref, fb, errors, ref[-1])
    assert ok and count == 16 and worst == pytest.approx(2 * PS)

    # one late cycle inside the window, with its sign kept
    bad = errors.copy()
    bad[-5] = -6 * PS
    ok, worst, _ = model.settled_at(ref, ref + bad, bad, ref[-1])
    assert not ok and worst == pytest.approx(-6 * PS)

    # the flag too early, while the step still shows
    ok, worst, _ = model.settled_at(ref, fb, errors, ref[17])
    assert not ok and worst == pytest.approx(-200 * PS)

    # an extra fb edge in the window means the frequency is wrong
    extra = np.sort(np.append(fb, ref[-3] + 2e-9))
    ok, _, count = model.settled_at(ref, extra, errors, ref[-1])
    assert not ok and count == 17

    with pytest.raises(ValueError):
        model.settled_at(ref[:10], fb[:10], errors[:10], ref[9])
    with pytest.raises(ValueError):
        model.settled_at(ref, fb, errors[:-1], ref[-1])


def test_status_bits_hold_through_other_addresses():
    t = np.linspace(0, 10e-9, 1001)
    addr1 = np.where((t > 4e-9) & (t < 6e-9), 0.0, VDD)
    bit0 = np.where((t > 4e-9) & (t < 6.05e-9), VDD, 0.0)
    out = {"time": t, "v(reg_addr0)": np.zeros_like(t), "v(reg_addr1)": addr1, "v(reg_addr2)": np.zeros_like(t)}
    for bit in range(8):
        out[f"v(reg_rdata{bit})"] = bit0 if bit == 0 else np.zeros_like(t)
    status = model.status_bits(out, VDD)
    assert np.max(status["locked"]) == 0.0
    out["v(reg_addr1)"] = np.zeros_like(t)
    with pytest.raises(ValueError):
        model.status_bits(out, VDD)


def test_register_writes_cover_one_reference_edge():
    sources = model.register_writes([(30e-9, 0, 0b101)], VDD)

    def level(name, time):
        values = [float(x) for x in sources[name][4:-1].split()]
        return np.interp(time, values[0::2], values[1::2])

    assert level("reg_we", 30e-9) == pytest.approx(VDD)
    assert level("reg_we", 26e-9) == 0.0 and level("reg_we", 34.1e-9) == 0.0
    assert level("reg_addr1", 30e-9) == 0.0 and level("reg_addr1", 40e-9) == pytest.approx(VDD)
    assert [level(f"reg_wdata{bit}", 30e-9) for bit in range(3)] == pytest.approx([VDD, 0.0, VDD])
    with pytest.raises(ValueError):
        model.register_writes([(30e-9, 0, 1), (32e-9, 0, 3)], VDD)


def test_clock_edges_sit_at_the_ramp_middle():
    points = model.clock(10e-9, 20e-9, vdd=VDD)
    t = np.array([p[0] for p in points])
    v = np.array([p[1] for p in points])
    rises = model.measure.crossings(t, v, VDD / 2, "rise")
    assert rises == pytest.approx([10e-9, 14e-9, 18e-9], abs=1e-15)
    with pytest.raises(ValueError):
        model.clock(0.0, 10e-9)


# ---- the compiled model

def run_dir(tmp_path):
    return SimpleNamespace(dir=tmp_path)


def test_oscillator_gives_the_table_frequency(tmp_path):
    p = params()
    code, vctrl, n = 5, 0.33, 20
    controls = model.control_levels(code, n, VDD, hold=1)
    body = model.deck(p, 40e-9, n=n, controls=controls, initial={"vctrl": vctrl, "zero": vctrl}, output=True)
    out = model.simulate(tmp_path, "oscillator", body, 40e-9, ["v(ck)", "v(fb)", "v(vctrl)"])
    t = out["time"]
    expected = p.frequency(code, vctrl)
    ck = model.measure.frequency(t, out["v(ck)"], VDD / 2, start=2e-9)
    fb = model.measure.frequency(t, out["v(fb)"], VDD / 2, start=2e-9)
    assert ck == pytest.approx(expected, rel=1e-3)
    assert fb == pytest.approx(expected / n, rel=1e-3)


def expected_offset(p):
    """Phase error at which the UP and DOWN charges of one cycle balance."""
    down = p.i_dn[0] * (p.overlap + p.dn_off - p.dn_on)
    return down / p.i_up[0] - (p.overlap + p.up_off - p.up_on)


@pytest.mark.parametrize("case", [dict(i_up=39e-6, i_dn=41e-6), dict(i_up=41e-6, i_dn=39e-6),
                                  dict(up_on=34 * PS), dict(dn_off=8 * PS),
                                  dict(i_up=39e-6, i_dn=41e-6, ratio=1.6)])
def test_loop_settles_at_the_charge_balance(tmp_path, case):
    p = params(**case)
    code = 8
    target = 24 * model.FREF
    vctrl = 0.2 + (target - p.frequency(code, 0.2)) / 8e9
    result = model.phase_step(run_dir(tmp_path), p, code, vctrl, 24, 100 * PS, 600e-9)
    assert result["errors"][0] == pytest.approx(-100 * PS, abs=1 * PS)
    tail = result["errors"][-16:]
    assert np.ptp(tail) < 0.5 * PS
    assert np.mean(tail) == pytest.approx(expected_offset(p), abs=0.5 * PS)


def test_pfd_overlap_is_the_measured_one(tmp_path):
    p = params()
    p.overlap = 55 * PS
    code, n, vctrl = 8, 24, 0.25
    controls = model.control_levels(code, n, VDD)
    sources = {"ref": model.pwl(model.clock(2.1e-9, 60e-9, vdd=VDD))}
    out = model.run(run_dir(tmp_path), p, "overlap", 60e-9, n=n, logic=False, controls=controls, sources=sources,
                    initial={"vctrl": vctrl, "zero": vctrl}, output=False, saves=["v(pfd_up)", "v(pfd_dn)"])
    t = out["time"]
    edges = {f"{side}_{edge}": model.measure.crossings(t, out[f"v(pfd_{side})"], VDD / 2, edge)[-3:]
             for side in ("up", "dn") for edge in ("rise", "fall")}
    overlap = np.minimum(edges["up_fall"], edges["dn_fall"]) - np.maximum(edges["up_rise"], edges["dn_rise"])
    assert overlap == pytest.approx([55 * PS] * 3, abs=1 * PS)


def test_logic_build_is_read_from_the_matching_folder(tmp_path):
    for folder, content in (("tol7_wait100", b"seven"), ("tol8_wait75", b"eight")):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "logic.so").write_bytes(content)
    (tmp_path / "logic.so").write_bytes(b"eight")
    assert model.logic_build(tmp_path / "logic.so") == (8, 75)
    (tmp_path / "logic.so").write_bytes(b"other")
    with pytest.raises(ValueError):
        model.logic_build(tmp_path / "logic.so")


def test_missing_logic_library_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        model.deck(params(), 1e-6, logic=True, logic_library=tmp_path / "none.so")


def test_logic_library_that_does_not_load_fails(tmp_path):
    broken = tmp_path / "broken.so"
    broken.write_text("not a library\n")
    body = model.deck(params(), 5e-9, logic=True, output=False, logic_library=broken,
                      sources={"ref": model.pwl(model.clock(1e-9, 5e-9, vdd=VDD))})
    with pytest.raises(spice.SimulationError, match="d_cosim|open"):
        model.simulate(tmp_path, "broken", body, 5e-9, ["v(fb)"])


def test_unfinished_deck_fails(tmp_path):
    body = model.deck(params(), 5e-9, controls=model.control_levels(8, 24, VDD), output=False)
    with pytest.raises(spice.SimulationError):
        model.simulate(tmp_path, "short", body, 10e-9, ["v(fb)"])
    with pytest.raises(spice.SimulationError):
        model.simulate(tmp_path, "garbled", body.replace("Nvco", "Xvco"), 5e-9, ["v(fb)"])


def test_first_cycle_charge_follows_the_detector_gain(tmp_path):
    # one cycle of the step moves vctrl by the charge over the filter, so the
    # gained pump must move it 1.6 times as far
    code = 8
    target = 24 * model.FREF
    moved = {}
    for ratio in (None, 1.6):
        p = params(ratio=ratio)
        vctrl = 0.2 + (target - p.frequency(code, 0.2)) / 8e9
        result = model.phase_step(run_dir(tmp_path / str(ratio)), p, code, vctrl, 24, -100 * PS, 30e-9)
        first = result["ref_edges"][0]
        at = first + 0.9 * model.PERIOD
        moved[ratio] = float(np.interp(at, result["time"], result["vctrl"]) - vctrl)
    assert moved[None] > 0
    assert moved[1.6] / moved[None] == pytest.approx(1.6, rel=0.05)


def test_vmid_only_band_map_is_flat_off_the_curve():
    vco = SimpleNamespace(VCTRL=np.array(GRID), calls=[])

    def tuning(ctx, codes, vctrls):
        vco.calls.append((list(codes), list(vctrls)))
        return [(code, v, (8.0 - 0.3 * code) * 1e9 + 8e9 * (v - 0.2)) for code in codes for v in vctrls]

    vco.tuning = tuning
    grid, table, curves, _ = model.band_map_rows(None, vco, 0.325, 6e9)
    # 6 GHz sits nearest band 10 at 0.325 V (7 GHz - 3 GHz + 1 GHz = 5.0 + 1.0)
    assert curves == [10]
    assert table[10] == pytest.approx([(5.0e9 + 8e9 * (v - 0.2)) for v in GRID])
    assert table[3] == pytest.approx([8.0e9 - 0.9e9 + 1.0e9] * len(GRID))
    assert vco.calls == [(list(range(16)), [0.325]), ([10], GRID)]
    with pytest.raises(ValueError):
        model.band_map_rows(None, vco, 0.325, "half")


def test_loop_table_uses_the_detector_gain():
    bench = model.bench_module("model")
    p = params(ratio=1.6)
    rows = bench.loop_table(p, tolerance=8)
    assert rows
    for row in rows:
        assert row["gain"] == pytest.approx(1.6 * row["icp"])
        unity, _ = loopgain.crossover(row["gain"], row["kvco_hz_per_v"], row["n"], p.r1, p.c1, p.c2)
        assert row["unity_hz"] == pytest.approx(unity)
    dc = bench.loop_table(params(ratio=1.0), tolerance=8)
    assert rows[0]["unity_hz"] > 1.3 * dc[0]["unity_hz"]
    with pytest.raises(ValueError):
        bench.loop_table(params(), tolerance=8)


# ---- band map of the codes the search can keep

def test_searchable_codes_known_answer():
    # at N = 16 the window reads 64 at 4 GHz, and 8 + 2 counts are 0.625 GHz
    middle = [4.0e9, 4.5e9, 4.6e9, 3.4e9, 3.3e9, 4.7e9]
    assert model.searchable_codes(middle, (16,), 8) == [0, 1, 2, 3]
    assert model.searchable_codes(middle, (16,), 8, slack=0) == [0, 1]
    assert model.searchable_codes(middle[::-1], (16,), 8) == [2, 3, 4, 5]
    # a band near 6 GHz counts at N = 24 only
    assert model.searchable_codes([6.0e9, 4.0e9], (16, 24), 8) == [0, 1]
    assert model.searchable_codes([6.0e9, 4.0e9], (16,), 8) == [1]


@pytest.mark.parametrize("middle, ratios, tolerance", [
    ([4e9, -1e9], (16,), 8), ([4e9, float("nan")], (16,), 8), ([], (16,), 8),
    ([4e9], (), 8), ([4e9], (16,), float("nan")), ([4e9], (16,), -1)])
def test_searchable_codes_rejects_garbled_input(middle, ratios, tolerance):
    with pytest.raises(ValueError):
        model.searchable_codes(middle, ratios, tolerance)


def test_sweep_periods_follow_the_probe():
    probed = {(0, 0.2): 100 * PS, (15, 0.2): 400 * PS, (0, 0.45): 80 * PS, (15, 0.45): 200 * PS}
    ends = model.sweep_periods(probed, 0, 15, [0, 15], [0.2, 0.45])
    assert ends == pytest.approx(probed)
    middle = model.sweep_periods(probed, 0, 15, range(16), [0.325, 0.45])
    # code 15 runs at 2.5 GHz and 5 GHz at the ends, so 3.75 GHz half way
    assert middle[(15, 0.325)] == pytest.approx(1 / 3.75e9)
    assert middle[(0, 0.45)] == pytest.approx(80 * PS)
    # code 5 of 0 to 15 is a third of the way in period
    assert model.sweep_periods(probed, 0, 15, [5, 15], [0.2])[(5, 0.2)] == pytest.approx(200 * PS)
    with pytest.raises(ValueError):
        model.sweep_periods({key: value for key, value in probed.items() if key != (15, 0.45)}, 0, 15,
                            range(16), [0.2, 0.45])


def fake_vco():
    vco = SimpleNamespace(VCTRL=np.array(GRID), calls=[], probes=[])

    def freq(code, v):
        return (8.0 - 0.3 * code) * 1e9 + 8e9 * (v - 0.2)

    def sweep(ctx, codes, vctrls, name="tuning", sink=None, periods=None):
        vco.calls.append((list(codes), [float(v) for v in vctrls], name, sorted(periods)))
        return [(code, v, freq(code, v), 1e-3, 0.5) for code in codes for v in vctrls]

    def probe(ctx, codes, vctrls, sink):
        vco.probes.append((list(codes), list(vctrls)))
        return {(code, v): 1 / freq(code, v) for code in (min(codes), max(codes)) for v in (min(vctrls), max(vctrls))}

    vco.sweep, vco.probe, vco.ib_vco_sink = sweep, probe, lambda ctx: 10e-6
    return vco


def test_search_map_measures_whole_curves_of_the_searchable_codes():
    vco = fake_vco()
    grid, table, curves, _ = model.band_map_rows(None, vco, 0.325, model.SEARCH_MAP, tolerance=8)
    # at 0.325 V band b runs at (9 - 0.3 b) GHz: bands 7 to 15 lie within 10 counts of 6, 5 or 4 GHz
    assert curves == [0] + list(range(7, 16))
    assert vco.probes == [(list(range(16)), [0.2, 0.45])]
    assert [call[:3] for call in vco.calls] == [(list(range(16)), [0.3, 0.35], "tuning"),
                                                (curves, [0.2, 0.25, 0.4, 0.45], "curves")]
    assert vco.calls[0][3] == [(0, 0.3), (0, 0.35), (15, 0.3), (15, 0.35)]
    for code in curves:
        assert table[code] == pytest.approx([(8.0 - 0.3 * code) * 1e9 + 8e9 * (v - 0.2) for v in GRID])
    # band 3 runs at 7.9 GHz at 0.3 V and 8.3 GHz at 0.35 V, held outside them
    assert table[3] == pytest.approx([7.9e9] * 3 + [8.3e9] * 3)
    p = params()
    p.band_map, p.curves = table, curves
    rows = model.measured_rows(p)
    assert [v for code, v, _ in rows if code == 3] == pytest.approx([0.3, 0.35])
    assert [f for code, _, f in rows if code == 3] == pytest.approx([7.9e9, 8.3e9])
    assert len([row for row in rows if row[0] == 9]) == len(GRID)
    assert model.measured_rows(params()) == [(code, v, f) for code in range(16) for v, f in zip(GRID, params().band_map[code])]
    # a narrower tolerance keeps fewer curves, the end codes always
    _, _, fewer, _ = model.band_map_rows(None, fake_vco(), 0.325, model.SEARCH_MAP, tolerance=2)
    assert fewer[0] == 0 and fewer[-1] == 15 and len(fewer) < len(curves)
    with pytest.raises(ValueError):
        model.band_map_rows(None, fake_vco(), 0.325, model.SEARCH_MAP)

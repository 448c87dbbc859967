import math

import pytest

from moorclock import loopgain

# C1 = 8 C2 puts the pole 9 times above the zero. At w = 1 / sqrt(tz tp)
# |G| = 3 Icp Kvco / (N (C1 + C2) w^2) and the margin is atan 3 - atan 1/3.
HAND = dict(gain_a=84.375e-6, kvco_hz_per_v=1e9, n=20, r1_ohm=10e3, c1_f=8e-12, c2_f=1e-12)
HAND_UNITY = 3.75e7 / (2 * math.pi)
HAND_MARGIN = math.degrees(math.atan(3) - math.atan(1 / 3))


def ramp_rows(bands, vctrls=(0.2, 0.25, 0.3, 0.35, 0.4, 0.45)):
    """Linear tuning curves, band: (frequency at 0.2 V, gain in Hz/V)."""
    return [(band, v, start + gain * (v - 0.2)) for band, (start, gain) in bands.items() for v in vctrls]


def test_crossover_hand_case():
    unity, margin = loopgain.crossover(**HAND)
    assert unity == pytest.approx(HAND_UNITY, rel=1e-6)
    assert margin == pytest.approx(HAND_MARGIN, abs=1e-4)
    assert abs(loopgain.open_loop(unity, **HAND)) == pytest.approx(1.0, rel=1e-6)


def test_crossover_follows_pump_current():
    # zero and pole far apart, so |G| is Icp R1 Kvco / (N w) near 1 MHz
    wide = dict(kvco_hz_per_v=1e9, n=20, r1_ohm=10e3, c1_f=1000e-12, c2_f=1e-12)
    icp = 2 * math.pi * 1e6 * 20 / (10e3 * 1e9)
    low, _ = loopgain.crossover(gain_a=icp, **wide)
    high, _ = loopgain.crossover(gain_a=2 * icp, **wide)
    assert low == pytest.approx(1e6, rel=0.01)
    assert high / low == pytest.approx(2.0, rel=0.01)
    assert loopgain.crossover(**dict(wide, gain_a=icp, n=40))[0] == pytest.approx(low / 2, rel=0.01)


def test_scaled_filter_keeps_margin_at_its_own_crossover():
    # R1 / k, C1 k and C2 k move the crossover but not the zero or the pole
    base = loopgain.crossover(**HAND)
    scaled = loopgain.crossover(**dict(HAND, r1_ohm=5e3, c1_f=16e-12, c2_f=2e-12))
    assert scaled[0] < base[0]
    assert scaled[1] != pytest.approx(base[1], abs=1.0)


@pytest.mark.parametrize("name,value", [("gain_a", 0.0), ("kvco_hz_per_v", -1e9), ("n", float("nan")),
                                        ("r1_ohm", float("inf")), ("c2_f", "abc")])
def test_crossover_rejects_bad_input(name, value):
    with pytest.raises(ValueError):
        loopgain.crossover(**dict(HAND, **{name: value}))


def test_lock_points_known_answer():
    rows = ramp_rows({0: (5.5e9, 4e9), 1: (4.8e9, 4e9), 2: (4.0e9, 6e9), 3: (3.0e9, 4e9)})
    points = loopgain.lock_points(rows, 5.0e9)
    assert [p["band"] for p in points] == [1, 2]
    assert points[0]["vctrl"] == pytest.approx(0.25)
    assert points[0]["kvco_hz_per_v"] == pytest.approx(4e9)
    assert points[1]["vctrl"] == pytest.approx(0.2 + 1e9 / 6e9)
    assert points[1]["kvco_hz_per_v"] == pytest.approx(6e9)


def test_lock_points_takes_local_slope():
    rows = [(0, 0.2, 4.0e9), (0, 0.3, 4.2e9), (0, 0.4, 4.8e9)]
    point, = loopgain.lock_points(rows, 4.5e9, vmax=0.4)
    assert point["vctrl"] == pytest.approx(0.35)
    assert point["kvco_hz_per_v"] == pytest.approx(6e9)
    assert loopgain.lock_points(list(reversed(rows)), 4.5e9, vmax=0.4) == [point]


def test_lock_points_respects_control_range():
    rows = ramp_rows({0: (4.0e9, 4e9)})
    assert loopgain.lock_points(rows, 5.1e9) == []
    assert loopgain.lock_points(rows, 3.9e9) == []
    assert loopgain.lock_points(rows, 4.9e9)[0]["vctrl"] == pytest.approx(0.425)
    assert loopgain.lock_points(rows, 4.9e9, vmax=0.4) == []
    assert loopgain.lock_points(rows, 4.5e9, vmin=0.3)[0]["vctrl"] == pytest.approx(0.325)
    assert loopgain.lock_points(rows, 4.1e9, vmin=0.3) == []


def test_lock_points_rejects_falling_curve():
    with pytest.raises(ValueError):
        loopgain.lock_points([(0, 0.2, 5e9), (0, 0.3, 4.9e9)], 4.95e9)


def test_bracket_and_steps():
    # at 0.325 V: band 0 at 5.5 GHz, band 1 at 4.5 GHz, band 2 at 3.7 GHz
    rows = ramp_rows({0: (5.0e9, 4e9), 1: (4.0e9, 4e9), 2: (3.2e9, 4e9)})
    assert loopgain.bracket(rows, 5.0e9) == (0, 1)
    assert loopgain.bracket(list(reversed(rows)), 5.0e9) == (0, 1)
    assert loopgain.bracket(rows, 4.0e9) == (1, 2)
    assert loopgain.bracket(rows, 6.0e9) == (None, 0)
    steps = loopgain.band_steps(rows, [5.0e9, 4.0e9])
    assert steps[0][1:3] == (0, 1)
    assert steps[0][3] == pytest.approx(100 * 1.0 / 5.0)
    assert steps[1][3] == pytest.approx(100 * 0.8 / 4.1)
    assert loopgain.search_count(rows, 1, 5.0e9) == pytest.approx(64 * 4.5 / 5.0)
    assert loopgain.band_steps(rows, [6.0e9]) == []
    edge, = loopgain.edge_offsets(rows, [6.0e9, 5.0e9])
    assert edge[1] == 0 and edge[2] == pytest.approx(64 - 64 * 5.5 / 6.0)


def test_tolerance_counts():
    # half of 15.8 % is 5.06 counts, so 6 plus one
    assert loopgain.tolerance_counts([15.8, 9.0]) == 7
    assert loopgain.tolerance_counts([9.0, 15.8]) == 7
    assert loopgain.tolerance_counts([12.5]) == 5
    assert loopgain.tolerance_counts([12.5], [5.2]) == 7
    assert loopgain.tolerance_counts([12.5], [1.0]) == 5
    with pytest.raises(ValueError):
        loopgain.tolerance_counts([])
    with pytest.raises(ValueError):
        loopgain.tolerance_counts([10.0, float("nan")])


def test_extremes_both_orders():
    table = [{"searched": True, "unity_hz": 8e6, "margin_deg": 60.0},
             {"searched": True, "unity_hz": 12e6, "margin_deg": 50.0},
             {"searched": False, "unity_hz": 4e6, "margin_deg": 40.0}]
    assert loopgain.extremes(table) == (8e6, 12e6, 50.0)
    assert loopgain.extremes(list(reversed(table))) == (8e6, 12e6, 50.0)
    assert loopgain.extremes(table, searched_only=False) == (4e6, 12e6, 40.0)
    with pytest.raises(ValueError):
        loopgain.extremes(table[2:])


def test_read_tuning(tmp_path):
    good = tmp_path / "tuning.csv"
    good.write_text("band,vctrl,freq_hz,power_w,duty\n0,0.2000,5.0e+09,1e-4,0.5\n0,0.4500,6.0e+09,1e-4,0.5\n")
    assert loopgain.read_tuning(good) == [(0, 0.2, 5.0e9), (0, 0.45, 6.0e9)]
    renamed = tmp_path / "renamed.csv"
    renamed.write_text("code,vctrl,freq\n0,0.2,5e9\n")
    with pytest.raises(ValueError):
        loopgain.read_tuning(renamed)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("band,vctrl,freq_hz\n0,0.2,five\n")
    with pytest.raises(ValueError):
        loopgain.read_tuning(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("band,vctrl,freq_hz\n")
    with pytest.raises(ValueError):
        loopgain.read_tuning(empty)
    with pytest.raises(OSError):
        loopgain.read_tuning(tmp_path / "missing.csv")


def test_read_filter(tmp_path):
    deck = tmp_path / "lpf.sp"
    deck.write_text("R1 vctrl zero {4.7k*rscale}\nC1 zero vss {12p*cscale}\nC2 vctrl vss {1000f*cscale}\n")
    assert loopgain.read_filter(deck) == pytest.approx((4.7e3, 12e-12, 1e-12))
    deck.write_text("R1 vctrl zero 4.7k\nC1 zero vss {12p*cscale}\nC2 vctrl vss {1p*cscale}\n")
    with pytest.raises(ValueError):
        loopgain.read_filter(deck)

"""Tests of the jitter budget's transfer functions, integration, ISF extraction and noise readers."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from moorclock import loopgain, noise, spice

CASES = Path(__file__).parent / "cases" / "noise"
LOOP = dict(detector_gain=40e-6, kvco=7e9, n=24, r1=4.25e3, c1=13.5e-12, c2=1.12e-12)


# ---- transfer functions and integration

def test_loop_gain_matches_loopgain():
    loop = noise.Loop(**LOOP)
    for freq in (1e6, 1e7, 1e8):
        expected = loopgain.open_loop(freq, 40e-6, 7e9, 24, 4.25e3, 13.5e-12, 1.12e-12)
        assert loop.gain(freq) == pytest.approx(expected, rel=1e-9)


def test_loop_limits():
    loop = noise.Loop(**LOOP)
    # far inside the band the output follows N times the input, far outside the ring's own noise passes
    assert abs(loop.low_pass(1e3)) == pytest.approx(24, rel=1e-3)
    assert abs(loop.high_pass(1e10)) == pytest.approx(1, rel=1e-3)
    assert abs(loop.high_pass(1e3)) < 1e-3
    # pump current is input phase times Icp/(2 pi)
    assert abs(loop.pump(1e3)) == pytest.approx(24 * 2 * math.pi / 40e-6, rel=1e-3)
    # well above the pole, R1's voltage reaches vctrl divided by s R1 C2
    freq = 5e9
    divider = abs(loop.resistor(freq) / loop.tuning(freq))
    assert divider == pytest.approx(1 / (2 * math.pi * freq * 4.25e3 * 1.12e-12), rel=1e-2)


@pytest.mark.parametrize("name", ["detector_gain", "kvco", "r1"])
def test_loop_rejects_bad_values(name):
    with pytest.raises(ValueError):
        noise.Loop(**dict(LOOP, **{name: 0.0}))


def test_white_noise_through_a_single_pole():
    # A S0 / (1 + (f/fc)^2) integrates to S0 fc (atan(f2/fc) - atan(f1/fc))
    s0, corner = 3e-12, 20e6
    psd = s0 / (1 + (noise.GRID / corner) ** 2)
    exact = s0 * corner * (math.atan(125e6 / corner) - math.atan(1e6 / corner))
    assert noise.integrated(noise.GRID, psd) == pytest.approx(exact, rel=1e-4)

    # a carrier's jitter is the rms phase over 2 pi f0, never its square
    carrier = 6e9
    assert noise.jitter_seconds(noise.GRID, psd, carrier) == pytest.approx(
        math.sqrt(exact) / (2 * math.pi * carrier), rel=1e-4)


def test_white_noise_through_the_loop_high_pass():
    # 1/(1+G) -> 1 far above the crossover, so a flat ring phase noise above 1 GHz integrates to S0 times the band
    loop = noise.Loop(**dict(LOOP, detector_gain=1e-9))
    psd = 1e-15 * np.abs(loop.high_pass(noise.GRID)) ** 2
    assert noise.integrated(noise.GRID, psd) == pytest.approx(1e-15 * (125e6 - 1e6), rel=1e-3)


def test_integration_needs_the_whole_band():
    freq = np.geomspace(2e6, 125e6, 100)
    with pytest.raises(ValueError):
        noise.integrated(freq, np.ones_like(freq))
    with pytest.raises(ValueError):
        noise.integrated(noise.GRID, -np.ones_like(noise.GRID))


def test_sampled_edge_jitter_keeps_its_variance():
    # white edge jitter sampled at the rate integrates to its own variance over 0..rate/2
    rate, sigma = 250e6, 1e-12
    psd = noise.sampled_phase_psd(sigma, rate)
    assert psd * rate / 2 == pytest.approx((2 * math.pi * rate * sigma) ** 2, rel=1e-12)


def test_tone_jitter_far_above_the_loop():
    # 0.03 % of 6 GHz at 10 MHz: 0.18 rad peak, 3.38 ps rms when the loop passes it whole
    loop = noise.Loop(**dict(LOOP, detector_gain=1e-12))
    jitter = noise.tone_jitter(1.8e6, 10e6, loop, 6e9)
    assert jitter == pytest.approx(0.18 / math.sqrt(2) / (2 * math.pi * 6e9), rel=1e-3)


def test_edge_jitter_of_one_transition():
    # 1e-22 A^2/Hz over 10 ps is 5e-34 C^2, or 22.4 aC rms, against 100 uA gives 0.224 fs
    assert noise.edge_jitter(1e-22, 10e-12, -100e-6) == pytest.approx(math.sqrt(5e-34) / 100e-6, rel=1e-12)


# ---- impulse sensitivity function

def synthetic_edges(isf, charge=1e-15, q_max=30e-15, period=200e-12, kicks=30, spacing=8.618, drift=0.0):
    """Rising edges of a ring kicked `kicks` times, each edge after a kick moved by the ISF's phase step."""
    kick_times = 1e-9 + spacing * period * (1 + np.arange(kicks))
    edges, shift, t, k = [], 0.0, 0.0, 0
    count = int((kick_times[-1] + spacing * period) / period)
    for index in range(count):
        t = index * period + drift * index ** 2
        while k < kicks and kick_times[k] < t + shift:
            phase = 2 * np.pi * (((kick_times[k] - shift) % period) / period)
            shift -= isf(phase) * charge / q_max * period / (2 * np.pi)
            k += 1
        edges.append(t + shift)
    return np.array(edges), kick_times


def test_isf_of_a_sinusoid():
    dc, amplitude, q_max = 0.3, 1.0, 30e-15
    edges, kicks = synthetic_edges(lambda x: dc + amplitude * np.sin(x), q_max=q_max)
    phases, values, period, _ = noise.isf_samples(edges, kicks, 1e-15)
    assert period == pytest.approx(200e-12, rel=1e-3)
    gamma = values * q_max
    assert np.allclose(gamma, dc + amplitude * np.sin(phases), atol=1e-6)
    mean, rms = noise.isf_moments(phases, gamma)
    # 30 scattered samples of a sinusoid: dc within 2 % of its amplitude, rms within 3 %
    assert mean == pytest.approx(dc, abs=0.02)
    assert rms == pytest.approx(math.sqrt(dc ** 2 + amplitude ** 2 / 2), rel=0.03)


def test_isf_sign_and_drift():
    # a kick that only advances edges reads positive, with the period drifting as a regulator settles
    edges, kicks = synthetic_edges(lambda x: 1.0 + 0 * x, drift=2e-16)
    phases, values, _, _ = noise.isf_samples(edges, kicks, 1e-15)
    assert np.all(values * 30e-15 == pytest.approx(1.0, rel=0.02))


def test_isf_needs_edges_around_every_kick():
    edges, kicks = synthetic_edges(lambda x: np.sin(x))
    with pytest.raises(ValueError):
        noise.isf_samples(edges[:len(edges) // 2], kicks, 1e-15)
    with pytest.raises(ValueError):
        noise.isf_samples(edges, kicks, 0.0)


def test_ring_phase_noise_weights():
    # one device with flat noise S over the cycle and an ISF g: thermal = nodes g_rms^2 S / w^2,
    # flicker = nodes g_dc^2 F / w^2
    phases = 2 * np.pi * np.arange(16) / 16
    g = 1e13 * (0.2 + np.sin(phases))
    freq = np.array([1e6, 1e7])
    white = {"n1": np.full(16, 4e-22)}
    flicker = {"n1": np.full((16, 2), 1e-20)}
    thermal, slow = noise.ring_phase_psd(freq, phases, g, phases, white, flicker)
    omega = 2 * np.pi * freq
    assert thermal == pytest.approx(3 * 1e26 * (0.04 + 0.5) * 4e-22 / omega ** 2, rel=1e-6)
    assert slow == pytest.approx(3 * 1e26 * 0.04 * 1e-20 / omega ** 2, rel=1e-6)


def test_independent_devices_add_in_power():
    # an NMOS noisy in one half cycle and a PMOS in the other, under an ISF of +1 and -1 there:
    # each keeps its own dc term of 1/2, so they add to 1/2 rather than cancel to 0
    phases = 2 * np.pi * np.arange(16) / 16
    half = (np.arange(16) < 8).astype(float)
    g = 2 * half - 1
    flicker = {"n": np.outer(half, [1.0]), "p": np.outer(1 - half, [1.0])}
    _, slow = noise.ring_phase_psd(np.array([1.0]), phases, g, phases, {}, flicker, nodes=1)
    assert slow[0] * (2 * np.pi) ** 2 == pytest.approx(0.5, rel=1e-12)


# ---- ngspice output

def test_read_raw_case():
    vectors = noise.read_raw(CASES / "two_devices.raw")
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    devices = noise.device_spectra(vectors)
    assert set(devices) == {"n.xvco.nrpa", "r.xbias.r1"}
    total, flicker = devices["n.xvco.nrpa"]
    assert total == pytest.approx([3e-22, 1.2e-22])
    assert flicker == pytest.approx([2e-22, 0.2e-22])
    assert devices["r.xbias.r1"][1] == pytest.approx([0.0, 0.0])


def test_missing_noise_output_raises(tmp_path):
    with pytest.raises(spice.SimulationError):
        noise.read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("case", ["truncated.raw", "not_a_number.raw", "no_values.raw", "complex.raw"])
def test_garbled_noise_output_raises(case):
    with pytest.raises(ValueError):
        noise.read_raw(CASES / case)


def test_devices_must_add_up():
    vectors = noise.read_raw(CASES / "two_devices.raw")
    vectors["onoise_spectrum"] = 2 * vectors["onoise_spectrum"]
    with pytest.raises(ValueError):
        noise.device_spectra(vectors)


def test_empty_noise_plot_is_not_zero():
    with pytest.raises(ValueError):
        noise.device_spectra({"frequency": np.array([1e6]), "onoise_spectrum": np.array([1e-20])})


# ---- netlist

def test_subckt_sections_and_ring(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text(".subckt vco vdd vss vctrl ck\n\n* ring\n* long devices\nNrpa b a vring vdd pmos_lvt l=80n nfin=1\n"
                    "Nrna b a vss vss nmos_lvt l=80n nfin=1\nNrpb c b vring vdd pmos_lvt l=80n nfin=1\n"
                    "Nrpc a c vring vdd pmos_lvt l=80n nfin=1\n\n* band bank\nCband0a a sw0a 8f\n"
                    "Nsw0a sw0a band0 vss vss nmos_lvt l=20n nfin=12\n\n* first stage\n"
                    "Nina d1 vring tail vss nmos_lvt l=80n nfin=1\n\n* pass device\n"
                    "Npass vring vgp vdd vdd pmos_lvt l=20n nfin=8\nCring vring vss 1p\n.ends\n")
    devices = noise.subckt_devices(path, "vco")
    assert devices["nrpa"] == (["b", "a", "vring", "vdd"], "ring")
    assert devices["nina"][1] == "first stage"
    assert noise.ring_devices(devices) == {"nrpa", "nrna", "nrpb", "nrpc", "nsw0a"}
    assert noise.local_name("n.xvco.nrpa") == "nrpa"
    assert noise.local_name("n.xcp.nptl1") is None
    assert noise.supply_group(devices["npass"][1]) == "regulator"
    assert noise.supply_group("reference") == "reference"


NESTED = """* vco with its regulator one level down
.subckt vco vdd vss pd vctrl ck

* regulated supply
Xsupply vdd vss pd vctrl vring vring ldo
Cvring vring vss 1f

* ring
Nrpa b a vring vdd pmos_lvt l=80n nfin=4
Nrna b a vss vss nmos_lvt l=80n nfin=4
Nrpb c b vring vdd pmos_lvt l=80n nfin=4
Nrnb c b vss vss nmos_lvt l=80n nfin=4
Nrpc a c vring vdd pmos_lvt l=80n nfin=4
Nrnc a c vss vss nmos_lvt l=80n nfin=4

* output buffer
Nbn ck c vss vss nmos_lvt l=20n nfin=2
.ends

.subckt ldo vdd vss pd vctrl vring vsense
* {pass_heading}
Npass vring gp vdd vdd pmos_lvt l=80n nfin=64

* first stage
Ni1 gp vsense t1 vss nmos_lvt l=80n nfin=8
Ni2 d2 vref t1 vss nmos_lvt l=80n nfin=8

* fixed-reference filter, 80 kHz
Rbf vbn vbf 100k

* reference
* Node a here is the regulator's own, not the ring's.
Nvn a vctrl vss vss nmos_slvt l=40n nfin=4
Nmir vref a vsense vdd pmos_lvt l=40n nfin=8
.ends
"""


def nested_netlist(tmp_path, pass_heading="pass device"):
    path = tmp_path / "vco.sp"
    path.write_text(NESTED.replace("{pass_heading}", pass_heading))
    return path


def test_nested_devices_keep_their_headings(tmp_path):
    devices = noise.block_devices(nested_netlist(tmp_path), "vco")
    assert devices["xsupply.npass"] == (["vring", "xsupply.gp", "vdd", "vdd"], "pass device")
    assert devices["xsupply.ni1"] == (["xsupply.gp", "vring", "xsupply.t1", "vss"], "first stage")
    assert devices["xsupply.rbf"][1] == "fixed-reference filter, 80 kHz"
    assert devices["nrpa"] == (["b", "a", "vring", "vdd"], "ring")

    # the regulator's inner node a must not pull Nvn into the ring
    ring = noise.ring_devices(devices)
    assert ring == {"nrpa", "nrna", "nrpb", "nrnb", "nrpc", "nrnc"}

    groups = {device: noise.supply_group(section) for device, (_, section) in devices.items()
              if noise.noisy(device) and device not in ring}
    assert groups == {"xsupply.npass": "regulator", "xsupply.ni1": "regulator", "xsupply.ni2": "regulator",
                      "xsupply.rbf": "reference", "xsupply.nvn": "reference", "xsupply.nmir": "reference",
                      "nbn": None}


def test_unknown_heading_raises(tmp_path):
    devices = noise.block_devices(nested_netlist(tmp_path, "pass transistor"), "vco")
    with pytest.raises(spice.SimulationError, match="pass transistor"):
        noise.supply_group(devices["xsupply.npass"][1])


def test_local_names_of_nested_devices(tmp_path):
    devices = noise.block_devices(nested_netlist(tmp_path), "vco")
    assert noise.local_name("n.xvco.xreg.npass") == "xreg.npass"
    assert noise.local_name("n.xvco.nrpa") == "nrpa"
    assert noise.local_name("n.xcp.nptl1") is None
    assert noise.local_name("rload") is None
    assert noise.known_device("n.xvco.xsupply.npass", devices) == "xsupply.npass"
    assert noise.known_device("r.xbias.r1", devices) is None
    with pytest.raises(spice.SimulationError, match="n.xvco.xsupply.nextra"):
        noise.known_device("n.xvco.xsupply.nextra", devices)


def test_missing_nested_subckt_raises(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text(NESTED.split(".subckt ldo")[0])
    with pytest.raises(spice.SimulationError, match="ldo"):
        noise.block_devices(path, "vco")


def test_ring_nodes_must_exist(tmp_path):
    path = tmp_path / "vco.sp"
    path.write_text(".subckt vco vdd vss\nNx x y vdd vdd pmos_lvt l=20n nfin=1\n.ends\n")
    with pytest.raises(spice.SimulationError):
        noise.ring_devices(noise.subckt_devices(path, "vco"))


def test_saved_waves_reads_the_nodes_and_fails_on_a_missing_run_or_node(tmp_path):
    path = tmp_path / "overlap.dat"
    path.write_text("time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    out, waves = noise.saved_waves(path, ["b", "a"], "no run", "saved no")
    assert list(waves) == ["b", "a"] and waves["b"][1] == 0.4 and out["time"][1] == 1e-12
    with pytest.raises(spice.SimulationError, match="saved no c"):
        noise.saved_waves(path, ["a", "c"], "no run", "saved no")
    with pytest.raises(spice.SimulationError, match="no run"):
        noise.saved_waves(tmp_path / "none.dat", ["a"], "no run", "saved no")


# ---- ISF run repeats

class RunFolder(dict):
    def __init__(self, folder):
        super().__init__(vdd=0.7)
        self.dir = folder


def stopping_run_deck(errors, steps):
    def run_deck(ctx, name, body, control, tstop=None):
        steps.append(float(re.search(r"^\.tran (\S+)", body, re.M).group(1)))
        (ctx.dir / f"{name}.log").write_text("run log\n")
        raise spice.SimulationError(errors[len(steps) - 1])
    return run_deck


def test_stopped_isf_run_is_repeated_at_twice_the_steps(tmp_path, monkeypatch):
    steps = []
    errors = ["isf_n16: doAnalyses: TRAN:  Timestep too small; time = 2.2e-09", "isf_n16: no such vector"]
    monkeypatch.setattr(noise, "run_deck", stopping_run_deck(errors, steps))
    point = noise.Point(n=16, band=8, vctrl=0.32, frequency=4e9, loop=None)
    with pytest.raises(spice.SimulationError, match="no such vector"):
        noise.ring_kicks(RunFolder(tmp_path), point)
    assert steps == pytest.approx([250e-12 / noise.STEPS_A_CYCLE, 125e-12 / noise.STEPS_A_CYCLE], rel=1e-3)
    assert (tmp_path / f"isf_n16_stopped_{noise.STEPS_A_CYCLE}.log").exists()


def test_isf_run_that_fails_otherwise_is_not_repeated(tmp_path, monkeypatch):
    steps = []
    monkeypatch.setattr(noise, "run_deck", stopping_run_deck(["isf_n16: Error: no such model"], steps))
    point = noise.Point(n=16, band=8, vctrl=0.32, frequency=4e9, loop=None)
    with pytest.raises(spice.SimulationError, match="no such model"):
        noise.ring_kicks(RunFolder(tmp_path), point)
    assert len(steps) == 1


def test_kick_run_with_too_few_clean_fits_is_repeated_at_twice_the_steps(tmp_path, monkeypatch):
    asked = []

    def ring_kicks(ctx, point, steps=noise.STEPS_A_CYCLE):
        asked.append(steps)
        (ctx.dir / f"isf_n{point.n}.log").write_text(f"run at {steps}\n")
        return {"edges": [steps], "kicks": [1.0]}

    def isf_samples(edges, kicks, charge):
        if edges[0] == noise.STEPS_A_CYCLE:
            raise ValueError("only 19 kicks have clean fits, 20 are needed")
        return "samples"

    monkeypatch.setattr(noise, "ring_kicks", ring_kicks)
    monkeypatch.setattr(noise, "isf_samples", isf_samples)
    point = noise.Point(n=16, band=8, vctrl=0.32, frequency=4e9, loop=None)
    run, samples = noise.clean_kicks(RunFolder(tmp_path), point)
    assert asked == [noise.STEPS_A_CYCLE, 2 * noise.STEPS_A_CYCLE] and samples == "samples"
    assert (tmp_path / "isf_n16_unclean.log").read_text() == f"run at {noise.STEPS_A_CYCLE}\n"


def test_kick_run_still_unclean_at_twice_the_steps_fails(tmp_path, monkeypatch):
    def ring_kicks(ctx, point, steps=noise.STEPS_A_CYCLE):
        (ctx.dir / f"isf_n{point.n}.log").write_text("run\n")
        return {"edges": [steps], "kicks": [1.0]}

    def isf_samples(edges, kicks, charge):
        raise ValueError("only 12 kicks have clean fits, 20 are needed")

    monkeypatch.setattr(noise, "ring_kicks", ring_kicks)
    monkeypatch.setattr(noise, "isf_samples", isf_samples)
    point = noise.Point(n=16, band=8, vctrl=0.32, frequency=4e9, loop=None)
    with pytest.raises(ValueError, match="only 12 kicks"):
        noise.clean_kicks(RunFolder(tmp_path), point)


def test_clean_kick_run_is_not_repeated(tmp_path, monkeypatch):
    asked = []

    def ring_kicks(ctx, point, steps=noise.STEPS_A_CYCLE):
        asked.append(steps)
        return {"edges": [steps], "kicks": [1.0]}

    monkeypatch.setattr(noise, "ring_kicks", ring_kicks)
    monkeypatch.setattr(noise, "isf_samples", lambda edges, kicks, charge: "samples")
    point = noise.Point(n=16, band=8, vctrl=0.32, frequency=4e9, loop=None)
    assert noise.clean_kicks(RunFolder(tmp_path), point)[1] == "samples" and asked == [noise.STEPS_A_CYCLE]

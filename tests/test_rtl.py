import shutil

import pytest

from moorclock import rtl


# figure

def test_figure_reads_one_line():
    assert rtl.figure("unknown: pd\nreset_unknowns = 3\nreset_tb done\n", "reset_unknowns") == 3


@pytest.mark.parametrize("text", ["", "reset_unknowns = x\n", "reset_unknowns = 1\nreset_unknowns = 0\n",
                                  "reset_unknowns = 2.5\n"])
def test_figure_rejects_missing_or_garbled(text):
    with pytest.raises(rtl.RtlError):
        rtl.figure(text, "reset_unknowns")


# Icarus runs

def test_reset_leaves_no_unknown_output(tmp_path):
    assert rtl.reset_unknowns(tmp_path) == 0


def test_reset_test_counts_a_flop_without_reset(tmp_path):
    # pd without reset is unknown in reset with the clocks stopped and running, and
    # stays unknown after release while the clocks are stopped; the running start
    # assigns it within 100 cycles.
    copy = tmp_path / "rtl"
    shutil.copytree(rtl.RTL, copy)
    seq = copy / "moorclock_seq.sv"
    text = seq.read_text()
    assert text.count("            pd       <= 1'b1;\n") == 1
    seq.write_text(text.replace("            pd       <= 1'b1;\n", ""))
    assert rtl.reset_unknowns(tmp_path / "run", rtl=copy) == 3


def test_compile_failure_raises(tmp_path):
    with pytest.raises(rtl.RtlError):
        rtl.simulate(tmp_path / "missing_tb.sv", tmp_path)


def test_ctrl_bench_passes(tmp_path):
    result = rtl.ctrl_bench(tmp_path)
    assert result["failures"] == 0
    assert result["cases"] >= 8
    assert 400 < result["cold_start_cycles"] < 1200


# d_cosim library

def test_library_loads_in_ngspice(tmp_path):
    values = rtl.cosim_smoke(tmp_path)
    assert values["pd_toggled"]
    assert values["preset_after"] > 0.6


def test_smoke_run_rejects_a_broken_library(tmp_path):
    broken = tmp_path / "broken.so"
    broken.write_text("not a library")
    with pytest.raises(rtl.RtlError):
        rtl.cosim_smoke(tmp_path / "run", broken)


def test_ctrl_command_fails_on_a_failed_case(tmp_path, monkeypatch, capsys):
    result = {"failures": 2, "cases": 30, "cold_start_cycles": 600,
              "log": "FAIL at 1.0 ns: 1 % drift: lock_lost not set\nfailures = 2\n"}
    monkeypatch.setattr(rtl, "ctrl_bench", lambda folder: result)
    assert rtl.main(["ctrl", "--dir", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "1 % drift: lock_lost not set" in error and "2 of 30 cases failed" in error


def test_ctrl_command_passes_with_no_failure(tmp_path, monkeypatch):
    result = {"failures": 0, "cases": 30, "cold_start_cycles": 600, "log": "failures = 0\n"}
    monkeypatch.setattr(rtl, "ctrl_bench", lambda folder: result)
    assert rtl.main(["ctrl", "--dir", str(tmp_path)]) == 0

import pytest

from moorclock import cputime


def write(folder, bench, corner, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "command.log").write_text(text)


def test_runs_read_every_bench_and_corner(tmp_path):
    write(tmp_path, "cp", "tt", "offset = 1\nbench_cpu_s = 360.2\n")
    write(tmp_path, "cp", "ss_hot", "bench_cpu_s = 318.7\n")
    write(tmp_path, "logic", "tt", "bench_cpu_s = 900\n")
    assert cputime.runs(tmp_path) == {("cp", "ss_hot"): 318.7, ("cp", "tt"): 360.2, ("logic", "tt"): 900.0}


def test_table_adds_benches_and_faults(tmp_path):
    spec = {("cp", "tt"): 300.0, ("cp", "ff_cold"): 100.0, ("mux", "tt"): 50.0}
    faults = {"mux_slip": {("mux", "tt"): 60.0}, "logic_slip": {}}
    header, body, total = cputime.table(spec, faults)
    assert header == ["Run", "tt", "ss_hot", "ff_cold", "Total"]
    assert body[0] == ["cp", "300", "", "100", "400"]
    assert body[2] == ["fault mux_slip (mux bench)", "60", "", "", "60"]
    assert body[3] == ["fault logic_slip (own command)", "", "", "", "0"]
    assert total == 510.0 and body[-1][-1] == "510"


@pytest.mark.parametrize("text", ["", "bench_cpu_s = \n", "bench_cpu_s = 1\nbench_cpu_s = 2\n"])
def test_a_run_without_one_figure_fails(tmp_path, text):
    write(tmp_path, "cp", "tt", text)
    with pytest.raises(cputime.CpuError):
        cputime.runs(tmp_path)


def test_no_runs_and_unknown_corners_fail(tmp_path):
    with pytest.raises(cputime.CpuError):
        cputime.runs(tmp_path)
    with pytest.raises(cputime.CpuError):
        cputime.table({("cp", "nokit_corner"): 1.0}, {})


def test_fault_runs_keep_a_command_fault_and_fail_an_empty_one(tmp_path):
    write(tmp_path / "pump_slip" / "run", "cp", "tt", "bench_cpu_s = 300\n")
    (tmp_path / "logic_slip").mkdir()
    (tmp_path / "logic_slip" / "command.log").write_text("failures = 5\n")
    assert cputime.fault_runs(tmp_path) == {"logic_slip": {}, "pump_slip": {("cp", "tt"): 300.0}}
    (tmp_path / "broken_slip").mkdir()
    with pytest.raises(cputime.CpuError):
        cputime.fault_runs(tmp_path)


def test_logs_outside_a_spec_folder_are_not_bench_runs(tmp_path):
    (tmp_path / "other").mkdir()
    (tmp_path / "other" / "command.log").write_text("bench_cpu_s = 5\n")
    with pytest.raises(cputime.CpuError):
        cputime.runs(tmp_path)


def test_garbled_figure_names_its_log(tmp_path):
    write(tmp_path, "cp", "tt", "bench_cpu_s = 1.2.3\n")
    with pytest.raises(cputime.CpuError, match=r"command.log: bench_cpu_s = 1.2.3 is not a number"):
        cputime.runs(tmp_path)


@pytest.mark.parametrize("make", ["nothing", "file", "empty"])
def test_command_line_without_runs_fails_with_one_line(tmp_path, capsys, make):
    folder = tmp_path / "signoff"
    if make == "file":
        folder.write_text("")
    elif make == "empty":
        (folder / "spec").mkdir(parents=True)
    out = tmp_path / "cpu_time.rst"
    out.write_text(".. cpu table: start\nold\n.. cpu table: end\n")
    assert cputime.main([str(folder), "--run", "run X", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith(f"cputime: {folder / 'spec'}: ") and error.count("\n") == 1
    assert out.read_text() == ".. cpu table: start\nold\n.. cpu table: end\n"


def config(folder, benches=("cp",), faults=()):
    path = folder / "config.toml"
    path.write_text("".join(f'[[bench]]\nname = "{name}"\n' for name in benches)
                    + "".join(f'[[fault]]\nname = "{name}"\n' for name in faults))
    return str(path)


def test_command_line_writes_the_table(tmp_path, capsys):
    write(tmp_path, "cp", "tt", "bench_cpu_s = 360.2\n")
    out = tmp_path / "cpu_time.rst"
    out.write_text(".. cpu table: start\nold\n.. cpu table: end\n")
    assert cputime.main([str(tmp_path), "--run", "run X", "--out", str(out), "--config", config(tmp_path)]) == 0
    assert "   * - cp\n     - 360\n" in out.read_text() and "\nold\n" not in out.read_text()
    assert capsys.readouterr().out == "whole sign-off: 360 s of CPU\n"


@pytest.mark.parametrize("benches, faults, lacking", [
    (("cp", "mux"), (), "bench mux"),
    (("mux", "cp"), (), "bench mux"),
    (("cp",), ("cp_slip",), "fault cp_slip"),
])
def test_a_configured_bench_or_fault_without_a_run_fails(tmp_path, capsys, benches, faults, lacking):
    write(tmp_path, "cp", "tt", "bench_cpu_s = 360.2\n")
    out = tmp_path / "cpu_time.rst"
    out.write_text(".. cpu table: start\nold\n.. cpu table: end\n")
    path = config(tmp_path, benches, faults)
    assert cputime.main([str(tmp_path), "--run", "run X", "--out", str(out), "--config", path]) == 1
    error = capsys.readouterr().err
    assert f"no run of {lacking} of {path}" in error and error.count("\n") == 1
    assert "old" in out.read_text()

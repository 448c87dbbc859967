import os
import re
import shutil
import subprocess
import sys
import warnings

import numpy as np
import pytest

from moorclock import corners, spice

LOG = """\
Circuit: * moorclock cp dc

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 8
iup                 =  4.012300e-05
  Idn = -3.9871e-05
tpd                 =  1.234000e-11 targ=  3.123400e-09 trig=  3.111000e-09
vmid = failed
* gain = 7
Index   v-sweep         v(out)
0	0.000000e+00	1.000000e-01
Note: Simulation executed from .control section
"""


# read_values

def test_read_values_takes_name_equals_number():
    values = spice.read_values(LOG)
    assert values["iup"] == pytest.approx(4.0123e-5, rel=1e-12)
    assert values["idn"] == pytest.approx(-3.9871e-5, rel=1e-12)
    assert values["tpd"] == pytest.approx(1.234e-11, rel=1e-12)


def test_read_values_ignores_other_lines():
    values = spice.read_values(LOG)
    assert set(values) == {"iup", "idn", "tpd"}


def test_read_values_of_empty_text():
    assert spice.read_values("") == {}


@pytest.mark.parametrize("line", ["x = 3.3V", "x = 1.5e", "x = 1.2.3"])
def test_read_values_ignores_garbled_number(line):
    assert "x" not in spice.read_values(line)


# read_params

def test_read_params_reads_param_and_temp():
    text = "* corner\n.param vdd=0.665\n.param  cwire = 1.5e-16\n.temp -40\n.option seed=1\n"
    assert spice.read_params(text) == {"vdd": 0.665, "cwire": 1.5e-16, "temp": -40.0}


def test_read_params_of_corner_header():
    params = spice.read_params(corners.header("ss_hot"))
    assert params["vdd"] == pytest.approx(0.665)
    assert params["temp"] == pytest.approx(125)
    assert params["rscale"] == pytest.approx(1.2)
    assert params["sigma_vt"] == pytest.approx(0.015)


def test_read_params_without_temp():
    assert spice.read_params(".param vdd=0.7\n") == {"vdd": 0.7}


# flatten_with_mismatch

BLOCK = """\
* inverter and load
.subckt inv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2
Np out in vdd vdd pmos_lvt l=20n
+ nfin=2 $ second line
nm2 out in vss vss nmos_lvt l=20n nfin=1 $ lower case name
cl out vss {1f*cscale}
xload out vdd vss load
.ends
.subckt load a vdd vss
Nload vss a vss vss nmos_lvt l=20n nfin=1
.ends
"""


def write_netlist(tmp_path):
    block = tmp_path / "inv.sp"
    block.write_text(BLOCK)
    top = tmp_path / "cells.spice"
    top.write_text(f'* cells\n.include "{block}"\n.INCLUDE {block}\n')
    return top


def device_lines(text):
    statements = re.split(r"\n(?!\+)", text)
    return [statement for statement in statements if re.match(r"^\s*[Nn]\w*\s", statement)]


def test_mismatch_added_once_to_every_device(tmp_path):
    text = spice.flatten_with_mismatch(write_netlist(tmp_path))
    devices = device_lines(text)
    assert len(devices) == 8
    for statement in devices:
        assert statement.count("delvtrand=") == 1
        body = statement.split(" $ ")[0]
        assert body.rstrip().endswith("delvtrand={agauss(0,sigma_vt,1)}")


def test_mismatch_keeps_comment_and_continuation(tmp_path):
    text = spice.flatten_with_mismatch(write_netlist(tmp_path))
    assert "+ nfin=2 delvtrand={agauss(0,sigma_vt,1)} $ second line" in text
    assert "nfin=1 delvtrand={agauss(0,sigma_vt,1)} $ lower case name" in text


def test_mismatch_leaves_other_lines_alone(tmp_path):
    text = spice.flatten_with_mismatch(write_netlist(tmp_path))
    for line in BLOCK.splitlines():
        if not re.match(r"^\s*[Nn]|^\+", line):
            assert text.count(line + "\n") == 2 * BLOCK.count(line + "\n"), line
    assert ".include" not in text.lower()


def test_mismatch_survives_semicolon_comment(tmp_path):
    block = tmp_path / "mirror.sp"
    block.write_text("Nm out g 0 0 nmos_lvt l=20n nfin=1 ; mirror output\n")
    top = tmp_path / "cells.spice"
    top.write_text(f'.include "{block}"\n')
    text = spice.flatten_with_mismatch(top)
    assert re.search(r"^Nm [^;]*delvtrand=", text, re.M)


# emit

def test_emit_prints_name_equals_value(capsys):
    spice.emit("cp.mismatch_pct", 1.23456789)
    out = capsys.readouterr().out
    assert out == "cp.mismatch_pct = 1.23457\n"


def test_emit_output_reads_back(capsys):
    spice.emit("spur_dbc", -42.2934)
    assert spice.read_values(capsys.readouterr().out) == {"spur_dbc": pytest.approx(-42.2934)}


@pytest.mark.parametrize("value", [None, np.nan, np.inf, -np.inf])
def test_emit_refuses_missing_value(value, capsys):
    with pytest.raises(spice.SimulationError):
        spice.emit("cp.mismatch_pct", value)
    assert capsys.readouterr().out == ""


# read_wrdata

def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0.0 0.1 0.2\n 1e-12 0.3 0.4\n")
    data = spice.read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"] == pytest.approx([0.2, 0.4])


@pytest.mark.parametrize("text", ["", " time v(a)\n"])
def test_read_wrdata_without_rows_fails(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        with pytest.raises(spice.SimulationError):
            spice.read_wrdata(path)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_wrdata(tmp_path / "absent.dat")


# progress of long runs

FAKE_NGSPICE = """\
import sys, time
for value in sys.argv[2:]:
    sys.stdout.write(" Reference value : " + value + "\\r")
    sys.stdout.flush()
    time.sleep(0.05)
sys.stdout.write("\\nNo. of Data Rows : 3\\nmoorclock_tend = 3e-09\\n")
sys.stderr.write("warning: from stderr\\n")
sys.exit(int(sys.argv[1]))
"""


def fake_ngspice(tmp_path, code, *values):
    script = tmp_path / "fake_ngspice.py"
    script.write_text(FAKE_NGSPICE)
    return (sys.executable, str(script), str(code), *values)


def test_progress_line_in_nanoseconds():
    assert spice.progress("loop_transistor", 120.2e-9, 336e-9, 540) == "loop_transistor: 120 of 336 ns after 9 min"


def test_progress_line_in_microseconds():
    assert spice.progress("cold_n16", 12.4e-6, 20e-6, 3600) == "cold_n16: 12 of 20 us after 60 min"


def test_run_prints_the_time_reached(tmp_path, capsys):
    command = fake_ngspice(tmp_path, 0, "1.00000e-09", "2.00000e-09", "3.00000e-09")
    code, stdout, stderr = spice.run_ngspice("deck.sp", tmp_path, "loop_transistor", 3e-9, every=0, command=command)
    lines = capsys.readouterr().out.splitlines()
    reached = [int(re.fullmatch(r"loop_transistor: (\d) of 3 ns after 0 min", line).group(1)) for line in lines]
    assert reached and reached == sorted(reached) and reached[-1] == 3
    assert code == 0
    assert "\r" not in stdout
    assert spice.read_values(stdout) == {"moorclock_tend": pytest.approx(3e-9)}
    assert stderr == "warning: from stderr\n"


@pytest.mark.parametrize("tstop, every", [(3e-9, 3600), (None, 0)])
def test_short_run_prints_nothing(tmp_path, capsys, tstop, every):
    command = fake_ngspice(tmp_path, 0, "1.00000e-09", "3.00000e-09")
    spice.run_ngspice("deck.sp", tmp_path, "short", tstop, every=every, command=command)
    assert capsys.readouterr().out == ""


def test_garbled_reference_prints_nothing(tmp_path, capsys):
    command = fake_ngspice(tmp_path, 0, "nan", "1.2.3e-9x")
    spice.run_ngspice("deck.sp", tmp_path, "garbled", 3e-9, every=0, command=command)
    assert capsys.readouterr().out == ""


def test_run_returns_the_exit_code(tmp_path):
    code, _, _ = spice.run_ngspice("deck.sp", tmp_path, "failing", 3e-9, every=0,
                                   command=fake_ngspice(tmp_path, 3, "1.00000e-09"))
    assert code == 3


# bad corner or kit

def test_unknown_corner_reads_without_quotes_and_lists_the_corners():
    with pytest.raises(KeyError) as caught:
        corners.corner("foo")
    message = str(caught.value)
    assert message.startswith("unknown corner foo;")
    assert "'" not in message and '"' not in message
    for name in ["tt", "ss_hot", "ff_cold"] + [entry["name"] for entry in corners.CROSSINGS]:
        assert re.search(rf"\b{name}\b", message), name


def test_unknown_corner_stops_before_the_run_folder(tmp_path):
    folder = tmp_path / "div_foo"
    with pytest.raises(corners.UnknownCorner):
        spice.Context("div", ["div4"], argv=["--corner", "foo", "--dir", str(folder)])
    assert not folder.exists()


def test_run_folder_that_is_a_file_fails_before_any_run(tmp_path):
    taken = tmp_path / "div_tt"
    taken.write_text("notes\n")
    with pytest.raises(spice.RunFolderError, match=r"div_tt is a file, not a folder"):
        spice.Context("div", ["div4"], argv=["--corner", "tt", "--dir", str(taken)])
    assert taken.read_text() == "notes\n"


def test_run_folder_under_a_file_names_the_file(tmp_path):
    taken = tmp_path / "runs"
    taken.write_text("")
    with pytest.raises(spice.RunFolderError, match=rf"cannot be made: {re.escape(str(taken))} is a file"):
        spice.Context("div", ["div4"], argv=["--corner", "tt", "--dir", str(taken / "div" / "tt")])


def test_run_folder_that_cannot_be_made_fails(tmp_path, monkeypatch):
    def refuse(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied", str(self))
    monkeypatch.setattr(spice.Path, "mkdir", refuse)
    with pytest.raises(spice.RunFolderError, match="cannot be made: Permission denied"):
        spice.run_folder(tmp_path / "div" / "tt")


def test_run_folder_that_cannot_be_written_fails(tmp_path, monkeypatch):
    def refuse(self, *args, **kwargs):
        raise PermissionError(13, "Permission denied", str(self))
    monkeypatch.setattr(spice.Path, "write_text", refuse)
    with pytest.raises(spice.RunFolderError, match=r"cannot write .*header.spice \(Permission denied\)"):
        spice.Context("div", ["div4"], argv=["--corner", "tt", "--dir", str(tmp_path / "div")])


def test_bench_with_a_file_for_dir_exits_with_one_clear_line(tmp_path):
    taken = tmp_path / "lpf"
    taken.write_text("")
    result = run_python(["benches/lpf.py", "--corner", "tt", "--dir", str(taken)], tmp_path)
    assert result.returncode != 0
    assert result.stderr == f"bench error: --dir {taken.resolve()} is a file, not a folder\n"
    assert result.stdout == ""


def make_kit(root, processes=("TT", "SS", "FF"), osdi=True):
    models = root / "asap7" / "models" / "ngspice"
    models.mkdir(parents=True)
    for process in processes:
        (models / f"7nm_{process}.pm").write_text("* models\n")
    if osdi:
        (root / "asap7" / "models" / "osdi").mkdir()
        (root / "asap7" / "models" / "osdi" / "bsimcmg.osdi").write_text("")
    return root


def test_whole_kit_passes(tmp_path):
    corners.check_kit(make_kit(tmp_path / "pdk"))


@pytest.mark.parametrize("kit, missing", [
    (lambda root: root, "folder {root}"),
    (lambda root: (root.mkdir(), root)[1], "folder {root}/asap7"),
    (lambda root: make_kit(root, ("TT", "FF")), "file {root}/asap7/models/ngspice/7nm_SS.pm"),
    (lambda root: make_kit(root, osdi=False), "folder {root}/asap7/models/osdi"),
])
def test_missing_kit_names_pdk_root_and_what_is_missing(tmp_path, kit, missing):
    root = kit(tmp_path / "pdk")
    with pytest.raises(corners.MissingKit) as caught:
        corners.check_kit(root)
    message = str(caught.value)
    assert message.startswith(f"PDK_ROOT={root}")
    assert missing.format(root=root) + " is missing" in message


def run_python(args, tmp_path, pdk_root=None):
    env = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    env.pop("SIGNOFF_HEADER", None)
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run([sys.executable, *args], cwd=corners.ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def test_bench_with_unknown_corner_exits_with_one_clear_line(tmp_path):
    result = run_python(["benches/div.py", "--corner", "foo", "--dir", str(tmp_path / "div")], tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("bench error: unknown corner foo; the corners are tt, ss_hot, ff_cold")
    assert "'" not in result.stderr and "Traceback" not in result.stderr


@pytest.mark.parametrize("args", [["benches/div.py", "--corner", "tt", "--dir", "{tmp}/div"],
                                  ["-m", "moorclock.tables", "--out", "{tmp}/tables"]])
def test_bench_and_tables_without_kit_name_pdk_root(tmp_path, args):
    args = [arg.format(tmp=tmp_path) for arg in args]
    result = run_python(args, tmp_path, pdk_root=tmp_path / "nokit")
    assert result.returncode != 0
    assert f"PDK_ROOT={tmp_path / 'nokit'} does not hold the ASAP7 models: folder {tmp_path / 'nokit'} is missing" \
        in result.stderr
    assert "Traceback" not in result.stderr


@pytest.mark.skipif(shutil.which("make") is None, reason="no make")
def test_make_lists_the_benches_for_an_unknown_one():
    result = subprocess.run(["make", "-s", "-C", str(corners.ROOT), "bench-foo"], capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert "no bench named foo" in result.stdout
    for bench in ("vco", "div", "cp", "cp_mc", "mux", "bias", "model", "logic", "loop"):
        assert re.search(rf"\b{bench}\b", result.stdout.split("the benches are")[1]), bench


@pytest.mark.skipif(shutil.which("make") is None, reason="no make")
@pytest.mark.parametrize("goal", ["bench-vco", "loop-whole"])
def test_make_stops_on_an_unknown_corner_before_the_build(goal):
    result = subprocess.run(["make", "-s", "-C", str(corners.ROOT), goal, "CORNER=tt_hot"], capture_output=True,
                            text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and "unknown corner tt_hot; the corners are tt, ss_hot, ff_cold" in lines[0]


@pytest.mark.parametrize("body, seconds", [
    ("v1 a 0 1\n.tran 1p 336n 0 3p uic\n", 336e-9),
    (".TRAN 1p 3.36e-07\n", 3.36e-7),
    ("  .tran 0.5p 1220p 0 1p\n", 1.22e-9),
    (".tran 20p 2u\n", 2e-6),
    (".tran 10p 5\n", 5.0),
])
def test_stop_time_of_a_deck(body, seconds):
    assert spice.stop_time(body) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("body", ["v1 a 0 1\n.op\n", ".tran 1p {tstop}\n", ".tran 1p 336meg\n", "* .tran 1p 3n\n", ""])
def test_stop_time_of_a_deck_without_a_plain_tran(body):
    assert spice.stop_time(body) is None


def test_interrupted_run_stops_the_simulator(tmp_path, monkeypatch):
    started = []

    def interrupt(*args, **kwargs):
        raise KeyboardInterrupt

    real_popen = subprocess.Popen

    def popen(*args, **kwargs):
        started.append(real_popen(*args, **kwargs))
        return started[-1]

    monkeypatch.setattr(spice.subprocess, "Popen", popen)
    monkeypatch.setattr(spice, "progress", interrupt)
    command = fake_ngspice(tmp_path, 0, "1.00000e-09", *["2.00000e-09"] * 200)
    with pytest.raises(KeyboardInterrupt):
        spice.run_ngspice("deck.sp", tmp_path, "interrupted", 3e-9, every=0, command=command)
    assert started[0].poll() is not None


def test_main_prints_the_bench_cpu_after_the_figures(capsys):
    spice.main(lambda: spice.emit("figure", 1.0))
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "figure = 1"
    name, value = lines[-1].split(" = ")
    assert name == "bench_cpu_s" and float(value) >= 0


def test_main_fails_a_bench_that_raises_without_a_cpu_figure(capsys):
    def broken():
        raise spice.SimulationError("no run")
    with pytest.raises(SystemExit) as stop:
        spice.main(broken)
    assert stop.value.code == 1
    assert "bench_cpu_s" not in capsys.readouterr().out

import re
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

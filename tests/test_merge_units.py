from pathlib import Path

from moorclock import spice

UNITS = """.subckt amp vdd vss a b
* pair
Ni1a o1 a t vss nmos_rvt l=80n nfin=32 $ weak inversion
Ni1b o1 a t vss nmos_rvt l=80n nfin=32
Ni2a o2 b t vss nmos_rvt l=80n nfin=32
Ni1c o1 a t vss nmos_rvt l=80n nfin=32
Ct t vss {cwire}
.ends
"""


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("N")]


def test_units_merge_into_the_first():
    merged = spice.merge_units(UNITS)
    lines = devices(merged)
    assert [line[0] for line in lines] == ["Ni1a", "Ni2a"]
    assert "nfin=96" in lines[0] and "nfin=32" in lines[1]
    assert "$ weak inversion" in merged
    assert "Ct t vss {cwire}" in merged and "* pair" in merged


def test_units_that_differ_stay_apart():
    for change in ("l=40n nfin=32", "nfin=32 delvtrand=1m"):
        text = UNITS.replace("Ni1b o1 a t vss nmos_rvt l=80n nfin=32", f"Ni1b o1 a t vss nmos_rvt {change}")
        assert "Ni1b" in spice.merge_units(text)
    for swapped in ("Ni1b o1 a t vdd nmos_rvt l=80n nfin=32", "Ni1b o1 a t vss nmos_lvt l=80n nfin=32",
                    "Ni1b o1 a t vss nmos_rvt l=80n nfin={units}"):
        text = UNITS.replace("Ni1b o1 a t vss nmos_rvt l=80n nfin=32", swapped)
        assert "Ni1b" in spice.merge_units(text)


def test_units_of_two_subcircuits_stay_apart():
    text = UNITS + UNITS.replace("amp", "copy")
    assert [line[0] for line in devices(spice.merge_units(text))] == ["Ni1a", "Ni2a", "Ni1a", "Ni2a"]


def test_a_continued_statement_is_left_whole():
    text = UNITS.replace("Ni1b o1 a t vss nmos_rvt l=80n nfin=32", "Ni1b o1 a t vss nmos_rvt l=80n\n+ nfin=32")
    merged = spice.merge_units(text)
    assert "Ni1b o1 a t vss nmos_rvt l=80n\n+ nfin=32" in merged
    assert "nfin=64" in merged


def test_merged_netlist_keeps_block_names(tmp_path):
    block = tmp_path / "amp.sp"
    block.write_text(UNITS)
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{block}"\n')
    run = tmp_path / "run"
    run.mkdir()
    text = spice.merged_netlist(cells, run).read_text()
    copy = run / "merged" / "amp.sp"
    assert f'.include "{copy}"' in text
    assert Path(copy).stem == "amp"
    assert "nfin=96" in copy.read_text()

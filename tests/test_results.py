import shutil
from pathlib import Path

import pytest

from moorclock import results

CASES = Path(__file__).parent / "cases" / "results"
BENCHES = {"cp", "vco", "loop", "model"}

ROWS = [
    {"name": "pump_offset", "figure": "cp.phase_offset_ps", "max": 8, "unit": "ps"},
    {"name": "band_overlap", "figure": "vco.overlap_min_pct", "min": 5, "unit": "%"},
    {"name": "power", "figure": "loop.power_mw", "max": 20, "unit": "mW", "corners": ["tt"]},
    {"name": "cold_start", "figure": "model.lock_time_us", "max": 4, "unit": "us"},
    {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 4, "unit": "ps"},
]


def write_csv(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def every_corner(name, figures, unit):
    return [f"{name},{corner},{value},{unit},configured" for corner, value in zip(results.CORNERS, figures)]


def test_values_and_marks(tmp_path):
    path = write_csv(tmp_path, [
        *every_corner("pump_offset", (0.89, 9.5, 1.5), "ps"),
        *every_corner("band_overlap", (4.0, 6.7, 16), "%"),
        "power,tt,0.98,mW,configured",
        *every_corner("cold_start", (3.1, 2.5, 2.4), "us"),
    ])
    header, body = results.table(ROWS, results.read_values(path), {"jitter": "not built"}, BENCHES - {"model"} | {"x"})
    assert header[3:6] == ["tt", "ss_hot", "ff_cold"]
    rows = {cells[0]: cells for cells in body}
    assert rows["pump_offset"][3:6] == ["0.89", "9.5 (unmet)", "1.5"]
    assert rows["band_overlap"][3:6] == ["4 (unmet)", "6.7", "16"]
    assert rows["power"][3:6] == ["0.98", "", ""]
    assert rows["cold_start"][-1] == "model bench, model"
    assert rows["pump_offset"][-1] == "cp bench, schematic"
    assert rows["jitter"][3:6] == ["pending", "pending", "pending"]


@pytest.mark.parametrize("benches, pending, message", [
    (BENCHES, {"jitter": "unmet"}, "no figure for row jitter at tt, though its bench model is in the sign-off"),
    (BENCHES - {"model"}, {}, "no figure for row jitter at tt, and the row is not on the pending list"),
])
def test_row_without_figures_is_pending_only_when_its_bench_is_not_built(tmp_path, benches, pending, message):
    path = write_csv(tmp_path, every_corner("pump_offset", (0.89, 1.2, 1.5), "ps"))
    with pytest.raises(results.ResultsError, match=message):
        results.table([ROWS[0], ROWS[4]], results.read_values(path), pending, benches)


def test_corner_missing_from_a_pending_row_fails(tmp_path):
    path = write_csv(tmp_path, ["jitter,tt,2.67,ps,configured", "jitter,ff_cold,2.3,ps,configured"])
    with pytest.raises(results.ResultsError, match="no figure for row jitter at ss_hot"):
        results.table([ROWS[4]], results.read_values(path), {"jitter": "unmet"}, BENCHES - {"model"})


@pytest.mark.parametrize("order", [(1.2, 9.5), (9.5, 1.2)])
def test_row_printed_twice_shows_its_worse_value(order):
    row = {"name": "pump_offset", "figure": "cp.phase_offset_ps", "max": 8, "corners": ["tt"]}
    header, body = results.table([row], {("pump_offset", "tt"): list(order)}, {}, BENCHES)
    assert body[0][3] == "9.5 (unmet)"


@pytest.mark.parametrize("order", [(-7.1, 3.0), (3.0, -7.1)])
def test_worst_of_a_lower_limit_is_the_least(order):
    row = {"name": "band_drift", "figure": "vco.drift_margin_pct", "min": 0}
    assert results.worst(row, "tt", list(order)) == -7.1


@pytest.mark.parametrize("order", [(0.5, 1.9), (1.9, 0.5)])
def test_worst_of_a_window_is_the_one_nearer_its_edge(order):
    row = {"name": "window", "figure": "x.y", "min": 0, "max": 2}
    assert results.worst(row, "tt", list(order)) == 1.9


def test_limits_both_directions():
    low = {"min": 5}
    high = {"max": 8}
    assert results.met(low, 5.0) and not results.met(low, 4.99)
    assert results.met(high, 8.0) and not results.met(high, 8.01)
    assert results.limit_text({"min": 5, "unit": "%"}) == "at least 5 %"
    assert results.limit_text({"max": -32, "unit": "dBc"}) == "at most -32 dBc"


def test_garbled_value_fails(tmp_path):
    path = write_csv(tmp_path, ["pump_offset,tt,fast,ps,configured"])
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_file_and_columns_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "none.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("name,value\npump_offset,1\n")
    with pytest.raises(results.ResultsError):
        results.read_values(bad)
    empty = write_csv(tmp_path, [])
    with pytest.raises(results.ResultsError):
        results.read_values(empty)


def test_write_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("intro\n<!-- results table: start -->\nstale figures\n<!-- results table: end -->\ntail\n")
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("Title\n=====\n\n.. results table: start\nstale figures\n.. results table: end\n")
    row = dict(ROWS[0], corners=["tt"])
    header, body = results.table([row], {("pump_offset", "tt"): [0.89]}, {}, BENCHES)
    results.write(readme, header, body, "run X")
    results.write(sheet, header, body, "run X")
    text = readme.read_text()
    assert "stale figures" not in text and "| pump_offset | cp.phase_offset_ps | at most 8 ps | 0.89 |" in text
    assert text.endswith("tail\n") and "run X" in text
    assert "   * - pump_offset" in sheet.read_text()


def test_markers_missing_fail(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("no markers\n")
    with pytest.raises(results.ResultsError):
        results.write(readme, ["Row"], [], "run X")


def test_project_rows_load():
    names = [row["name"] for row in results.load_rows()]
    assert "pump_offset" in names and "cold_start" in names


def test_loop_rows_name_the_form_of_each_corner():
    every = {"name": "lock_corners", "figure": "loop.locked"}
    typical = {"name": "power", "figure": "loop.power_mw", "corners": ["tt"]}
    agreement = {"name": "model_agreement", "figure": "loop.model_error_pct"}
    error = {"name": "static_phase_error", "figure": "loop.static_phase_error_ps"}
    assert "settling run" in results.source(every) and "ten reference cycles" in results.source(every)
    assert "ten reference cycles" in results.source(typical) and "settling" not in results.source(typical)
    assert "fb lagging" in results.source(agreement) and "settling run" in results.source(agreement)
    assert "settling run" in results.source(error) and "ten reference" not in results.source(error)


# command line on the cases

def run_main(tmp_path, values, capsys):
    table = tmp_path / "table.md"
    shutil.copy(CASES / "table.md", table)
    code = results.main([str(CASES / values), "--run", "run X", "--out", str(table),
                         "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending")])
    return code, table.read_text(), capsys.readouterr()


def test_command_line_writes_the_table_with_pending_rows(tmp_path, capsys):
    code, text, output = run_main(tmp_path, "values.csv", capsys)
    assert code == 0 and output.err == ""
    assert "| band_drift | vco.drift_margin_pct | at least 0 % | -7.058 (unmet) | -8.7 (unmet) | -7.635 (unmet) |" in text
    assert "| logic_route | flow.route_violations | at most 0 | pending |  |  |" in text
    assert "| power | loop.power_mw | at most 20 mW | 1.218 |  |  |" in text
    assert "from run X" in text


@pytest.mark.parametrize("values, message", [
    ("missing_row.csv", "missing_row.csv: no figure for row band_drift at tt, though its bench vco is in the "
                        "sign-off configuration"),
    ("missing_corner.csv", "missing_corner.csv: no figure for row pump_offset at ss_hot, though its bench cp is in "
                           "the sign-off configuration"),
    ("garbled_value.csv", "garbled_value.csv: line 6, row band_drift at ss_hot: value '-8.7.1' is not a number"),
    ("binary.csv", "binary.csv: not a text file"),
    ("unknown_row.csv", "unknown_row.csv: row band_drfit is not a row of the sign-off configuration"),
    ("absent.csv", "absent.csv: no such file"),
])
def test_command_line_fails_with_one_line_and_writes_nothing(tmp_path, capsys, values, message):
    code, text, output = run_main(tmp_path, values, capsys)
    assert code == 1
    assert output.err.startswith("results: ") and output.err.endswith(message + "\n")
    assert output.err.count("\n") == 1 and output.out == ""
    assert text == (CASES / "table.md").read_text()


def test_command_line_writes_no_file_when_another_has_no_markers(tmp_path, capsys):
    table = tmp_path / "table.md"
    shutil.copy(CASES / "table.md", table)
    bare = tmp_path / "bare.rst"
    bare.write_text("no markers\n")
    code = results.main([str(CASES / "values.csv"), "--run", "run X", "--out", str(table), str(bare),
                         "--config", str(CASES / "config.toml"), "--pending", str(CASES / "pending")])
    assert code == 1
    assert "bare.rst: needs exactly one pair of results-table markers" in capsys.readouterr().err
    assert table.read_text() == (CASES / "table.md").read_text()

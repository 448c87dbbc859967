import pytest

from moorclock import results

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


def test_values_and_marks(tmp_path):
    path = write_csv(tmp_path, [
        "pump_offset,tt,0.89,ps,configured",
        "pump_offset,ss_hot,9.5,ps,configured",
        "band_overlap,tt,4.0,%,configured",
        "band_overlap,ff_cold,16,%,configured",
        "power,tt,0.98,mW,configured",
        "cold_start,tt,3.1,us,configured",
    ])
    header, body = results.table(ROWS, results.read_values(path), {"jitter": "not built"})
    assert header[3:6] == ["tt", "ss_hot", "ff_cold"]
    rows = {cells[0]: cells for cells in body}
    assert rows["pump_offset"][3:6] == ["0.89", "9.5 (unmet)", "not run"]
    assert rows["band_overlap"][3:6] == ["4 (unmet)", "not run", "16"]
    assert rows["power"][3:6] == ["0.98", "", ""]
    assert rows["cold_start"][-1] == "model bench, model"
    assert rows["pump_offset"][-1] == "cp bench, schematic"
    assert rows["jitter"][3:6] == ["pending", "pending", "pending"]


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
    header, body = results.table(ROWS[:1], {("pump_offset", "tt"): 0.89}, {})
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

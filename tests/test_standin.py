import pytest

from moorclock import standin

ROWS = [
    {"name": "pump_offset", "figure": "cp.phase_offset_ps", "max": 8, "about": "Pump offset"},
    {"name": "jitter", "figure": "model.jitter_rms_ps", "max": 4, "about": "Jitter"},
    {"name": "jitter_stretch", "figure": "model.jitter_rms_ps", "max": 3, "stretch": True},
]
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(tmp_path, lines):
    path = tmp_path / "table.md"
    path.write_text(HEADER + "\n".join(lines) + "\n")
    return path


def test_met_and_pending_rows_pass(tmp_path):
    path = table(tmp_path, ["| Pump offset | at most 8 | 0.9 | ps | tt | 0.9 | 3.5 | met |",
                            "| Jitter | at most 4 |  |  |  |  |  | not measured |",
                            "| jitter_stretch | at most 3 |  |  |  |  |  | not measured (stretch) |"])
    found = standin.statuses(path, ROWS)
    assert found["pump_offset"] == "met"
    assert standin.open_rows(found, ROWS, {"jitter": "not built"}) == []


def test_missed_row_not_pending_fails(tmp_path):
    path = table(tmp_path, ["| Pump offset | at most 8 | 9.5 | ps | ss_hot | 0.9 | 9.5 | missed |",
                            "| Jitter | at most 4 |  |  |  |  |  | not measured |",
                            "| jitter_stretch | at most 3 |  |  |  |  |  | not measured (stretch) |"])
    found = standin.statuses(path, ROWS)
    assert standin.open_rows(found, ROWS, {}) == ["jitter", "pump_offset"]
    assert standin.open_rows(found, ROWS, {"jitter": "x"}) == ["pump_offset"]


def test_missing_table_row_or_garbled_line_fails(tmp_path):
    with pytest.raises(standin.StandInError):
        standin.statuses(tmp_path / "none.md", ROWS)
    short = table(tmp_path, ["| Pump offset | at most 8 | 0.9 | ps | tt | 0.9 | 3.5 | met |"])
    with pytest.raises(standin.StandInError):
        standin.statuses(short, ROWS)
    garbled = table(tmp_path, ["| Pump offset | met |"])
    with pytest.raises(standin.StandInError):
        standin.statuses(garbled, ROWS)
    unknown = table(tmp_path, ["| Something else | at most 8 | 0.9 | ps | tt | 0.9 | 3.5 | met |"])
    with pytest.raises(standin.StandInError):
        standin.statuses(unknown, ROWS)


def fault_config(tmp_path):
    path = tmp_path / "config.toml"
    path.write_text('[[fault]]\nname = "slip"\npatch = "x.patch"\nfails = "spec:pump_offset"\n')
    return path


def test_fault_caught_and_not(tmp_path):
    config = fault_config(tmp_path)
    folder = tmp_path / "faults"
    (folder / "slip").mkdir(parents=True)
    log = folder / "slip" / "run.log"
    log.write_text("FAIL  spec\n        fail pump_offset: 15.1 ps (at most 8) at ss_hot\n")
    assert standin.uncaught_faults(folder, config) == []
    log.write_text("FAIL  spec\n        fail pending/jitter: nothing fails\n        note: pump_offset met\n")
    assert standin.uncaught_faults(folder, config) == ["slip (pump_offset)"]
    log.unlink()
    with pytest.raises(standin.StandInError):
        standin.uncaught_faults(folder, config)

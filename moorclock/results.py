"""Results tables for the README and the datasheet, written from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

from moorclock import corners

ROOT = corners.ROOT
CONFIG = ROOT / "signoff" / "moorclock.toml"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss_hot", "ff_cold")

# what each bench simulates, for the table's source column
SOURCES = {
    "model": "model",
    "logic": "logic in the model",
    "flow": "routed logic",
}
MARKERS = {
    ".md": ("<!-- results table: start -->", "<!-- results table: end -->"),
    ".rst": (".. results table: start", ".. results table: end"),
}


class ResultsError(ValueError):
    pass


def load_rows(config=CONFIG):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    rows = []
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += load_rows(ROOT / path)
    rows += data.get("spec", [])
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise ResultsError(f"{config}: a [[spec]] row has no name or figure")
    return rows


def read_values(path):
    """Figures by (row, corner) from values.csv; every value must parse."""
    path = Path(path)
    if not path.exists():
        raise ResultsError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise ResultsError(f"{path}: columns {reader.fieldnames}, need {sorted(needed)}")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ResultsError(f"{path}: row {line['row']} at {line['where']}: value {line['value']!r}")
            if not math.isfinite(value):
                raise ResultsError(f"{path}: row {line['row']} at {line['where']}: value {value}")
            values[(line["row"], line["where"])] = value
    if not values:
        raise ResultsError(f"{path}: no figures")
    return values


def read_pending(path=PENDING):
    """Pending keys of this design's rows (the part after 'moorclock:spec:' or 'stretch:')."""
    keys = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^(\S+)\s+(.*)$", line)
        if not match:
            continue
        key, reason = match.groups()
        for prefix in ("moorclock:spec:", "stretch:"):
            if key.startswith(prefix):
                keys[key[len(prefix):]] = reason
    return keys


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) or "printed"


def met(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


# The loop bench takes the two-run form at every corner (benches/loop.py,
# form()): a settling run on each step sign and ten reference cycles on the
# schematic, started in lock.
SETTLING_RUN = "the settling run (transistor bias, PFD, pump and filter, fitted oscillator and dividers)"
LOOP_SOURCES = {
    "loop.locked": f"{SETTLING_RUN} at both step signs, and ten reference cycles on the schematic started in lock",
    "loop.static_phase_error_ps": f"{SETTLING_RUN}, the worse step sign",
    "loop.power_mw": "ten reference cycles on the schematic, started in lock at 6 GHz",
    "loop.model_error_pct": f"model against {SETTLING_RUN}, the worse of fb leading and fb lagging",
}


def source(row):
    bench = row["figure"].split(".")[0]
    if row["figure"] in LOOP_SOURCES:
        return LOOP_SOURCES[row["figure"]]
    return SOURCES.get(bench, "schematic")


def table(rows, values, pending):
    """Header and body of the results table, one line of cells a row."""
    header = ["Row", "Figure", "Limit", *CORNERS, "Run"]
    body = []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        where = row.get("corners", list(CORNERS))
        cells = []
        for corner in CORNERS:
            if corner not in where:
                cells.append("")
                continue
            value = values.get((row["name"], corner))
            if value is None:
                cells.append("not run")
            else:
                mark = "" if met(row, value) else " (unmet)"
                cells.append(f"{value:.4g}{mark}")
        if all(cell in ("", "not run") for cell in cells) and row["name"] in pending:
            cells = ["pending" if cell == "not run" else cell for cell in cells]
        bench = row["figure"].split(".")[0]
        body.append([name, row["figure"], limit_text(row), *cells, f"{bench} bench, {source(row)}"])
    return header, body


def markdown(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cells) + " |" for cells in body]
    return "\n".join(lines)


def rst(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in cells[1:]]
    return "\n".join(lines)


def replace_between(text, start, end, block, path):
    pattern = re.compile(re.escape(start) + r".*?" + re.escape(end), re.S)
    if len(pattern.findall(text)) != 1:
        raise ResultsError(f"{path}: needs exactly one pair of results-table markers")
    return pattern.sub(lambda _: f"{start}\n{block}\n{end}", text)


def write(path, header, body, run):
    path = Path(path)
    start, end = MARKERS[path.suffix]
    if path.suffix == ".md":
        note = (f"Generated by `make results` (moorclock/results.py) from {run}; "
                "edit the generator, not this table.")
        block = f"{note}\n\n{markdown(header, body)}"
    else:
        note = (f"Generated by ``make results`` (moorclock/results.py) from {run}; "
                "edit the generator, not this table.")
        block = f"..\n\n{note}\n\n{rst(header, body)}\n"
    path.write_text(replace_between(path.read_text(), start, end, block, path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the table names it")
    parser.add_argument("--out", nargs="+", default=[str(ROOT / "README.md"), str(ROOT / "doc" / "datasheet.rst")])
    args = parser.parse_args(argv)
    header, body = table(load_rows(), read_values(args.values), read_pending())
    for path in args.out:
        write(path, header, body, args.run)


if __name__ == "__main__":
    main()

"""Results tables for the README and the datasheet, written from a sign-off run's spec/values.csv."""

import argparse
import csv
import math
import re
import sys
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


def load_config(config=CONFIG):
    """Every [[spec]] row, in order, and the names of every [[bench]], of the configuration and its includes."""
    rows, benches = [], set()
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ResultsError(f"{config}: {error}") from None
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        more_rows, more_benches = load_config(ROOT / path)
        rows += more_rows
        benches |= more_benches
    rows += data.get("spec", [])
    benches |= {bench["name"] for bench in data.get("bench", [])}
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise ResultsError(f"{config}: a [[spec]] row has no name or figure")
    return rows, benches


def load_rows(config=CONFIG):
    return load_config(config)[0]


def read_values(path):
    """Figures by (row, corner) from values.csv, a list each; every value must parse."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("utf-8")
    except UnicodeDecodeError:
        raise ResultsError(f"{path}: not a text file") from None
    if "\0" in text:
        raise ResultsError(f"{path}: not a text file")
    values = {}
    reader = csv.DictReader(text.splitlines())
    needed = {"row", "where", "value"}
    if reader.fieldnames is None or not needed <= set(reader.fieldnames):
        raise ResultsError(f"{path}: columns {reader.fieldnames}, need {sorted(needed)}")
    for line in reader:
        where = f"line {reader.line_num}, row {line['row']} at {line['where']}"
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ResultsError(f"{path}: {where}: value {line['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise ResultsError(f"{path}: {where}: value {value} is not finite")
        values.setdefault((line["row"], line["where"]), []).append(value)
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


def worst(row, corner, values):
    """The value with the least margin to the row's limits, as the sign-off judges a row printed more than once."""
    if "min" not in row and "max" not in row:
        if len(set(values)) > 1:
            raise ResultsError(f"row {row['name']} at {corner} has {len(values)} different values and no limit "
                               "to pick one by")
        return values[0]

    def margin(value):
        return min(value - row.get("min", -math.inf), row.get("max", math.inf) - value)
    return min(values, key=margin)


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


def table(rows, values, pending, benches):
    """Header and body of the results table, one line of cells a row.

    A row reads "pending" only when its bench is not in the sign-off
    configuration yet and the row is on the pending list. Any other row
    without a figure at one of its corners fails, because a measured figure
    must never turn into "pending" when a run was cut short.
    """
    header = ["Row", "Figure", "Limit", *CORNERS, "Run"]
    names = {row["name"] for row in rows}
    strangers = sorted({name for name, _ in values if name not in names})
    if strangers:
        raise ResultsError(f"row {strangers[0]} is not a row of the sign-off configuration")
    body = []
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        bench = row["figure"].split(".")[0]
        where = [corner for corner in CORNERS if corner in row.get("corners", CORNERS)]
        found = {corner: values[(row["name"], corner)] for corner in where if (row["name"], corner) in values}
        unbuilt = not found and bench not in benches and row["name"] in pending
        cells = []
        for corner in CORNERS:
            if corner not in where:
                cells.append("")
            elif unbuilt:
                cells.append("pending")
            elif corner not in found:
                raise ResultsError(missing(row, corner, bench, benches, pending))
            else:
                value = worst(row, corner, found[corner])
                mark = "" if met(row, value) else " (unmet)"
                cells.append(f"{value:.4g}{mark}")
        body.append([name, row["figure"], limit_text(row), *cells, f"{bench} bench, {source(row)}"])
    return header, body


def missing(row, corner, bench, benches, pending):
    text = f"no figure for row {row['name']} at {corner}"
    if bench in benches:
        return f"{text}, though its bench {bench} is in the sign-off configuration"
    if row["name"] not in pending:
        return f"{text}, and the row is not on the pending list"
    return f"{text}, though it has figures at other corners"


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


def written(path, header, body, run):
    """The text of `path` with its results table replaced."""
    path = Path(path)
    if path.suffix not in MARKERS:
        raise ResultsError(f"{path}: neither a .md nor a .rst file")
    start, end = MARKERS[path.suffix]
    if path.suffix == ".md":
        note = (f"Generated by `make results` (moorclock/results.py) from {run}; "
                "edit the generator, not this table.")
        block = f"{note}\n\n{markdown(header, body)}"
    else:
        note = (f"Generated by ``make results`` (moorclock/results.py) from {run}; "
                "edit the generator, not this table.")
        block = f"..\n\n{note}\n\n{rst(header, body)}\n"
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    return replace_between(text, start, end, block, path)


def write(path, header, body, run):
    Path(path).write_text(written(path, header, body, run))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--run", required=True, help="the run that made the figures, as the table names it")
    parser.add_argument("--out", nargs="+", default=[str(ROOT / "README.md"), str(ROOT / "doc" / "datasheet.rst")])
    parser.add_argument("--config", default=str(CONFIG), help="sign-off configuration with the rows and benches")
    parser.add_argument("--pending", default=str(PENDING), help="pending list")
    args = parser.parse_args(argv)

    # every input is read and every table made before any file is written
    try:
        rows, benches = load_config(args.config)
        values = read_values(args.values)
        try:
            header, body = table(rows, values, read_pending(args.pending), benches)
        except ResultsError as error:
            raise ResultsError(f"{args.values}: {error}") from None
        texts = {path: written(path, header, body, args.run) for path in args.out}
    except (ResultsError, OSError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        Path(path).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Stand-in for the judging that signoff cannot finish: every binding row of
signoff's own spec/table.md must read met or be pending, and every fault's run
must fail its own row.

signoff stops judging at the row bypass_switch_time, because it reads that
row's out_of_reach entries as file paths and the locked limits give them as
sentences, and it then counts no fault as caught. Its table.md still carries a
status for every row, and each fault's run.log the rows that fault failed.
"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from moorclock import results


class StandInError(ValueError):
    pass


def statuses(table_path, rows):
    """Status of every row of signoff's table.md, by row name."""
    path = Path(table_path)
    if not path.exists():
        raise StandInError(f"{path}: no such file")
    by_about = {row.get("about", row["name"]): row["name"] for row in rows}
    found = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise StandInError(f"{path}: unparsed line {line!r}")
        name = by_about.get(cells[0])
        if name is None:
            raise StandInError(f"{path}: row {cells[0]!r} is not in the configuration")
        found[name] = cells[7]
    missing = [row["name"] for row in rows if row["name"] not in found]
    if missing:
        raise StandInError(f"{path}: no status for {', '.join(missing)}")
    return found


def open_rows(found, rows, pending):
    """Binding rows that are not met and not on the pending list."""
    stretch = {row["name"] for row in rows if row.get("stretch")}
    return sorted(name for name, status in found.items()
                  if name not in stretch and not status.startswith("met") and name not in pending)


def uncaught_faults(folder, config=results.CONFIG):
    """Faults of the configuration whose run.log does not show their row failing."""
    with open(config, "rb") as handle:
        faults = tomllib.load(handle).get("fault", [])
    if not faults:
        raise StandInError(f"{config}: no [[fault]] entries")
    missed = []
    for fault in faults:
        row = fault["fails"].removeprefix("spec:")
        log = Path(folder) / fault["name"] / "run.log"
        if not log.exists():
            raise StandInError(f"{log}: no such file")
        if not re.search(rf"^\s+fail {re.escape(row)}: ", log.read_text(), re.M):
            missed.append(f"{fault['name']} ({row})")
    return missed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="standin")
    parser.add_argument("table", help="spec/table.md of a sign-off run")
    parser.add_argument("--faults", help="the faults folder of the same run")
    args = parser.parse_args(argv)
    rows = results.load_rows()
    try:
        found = statuses(args.table, rows)
        missed_faults = uncaught_faults(args.faults) if args.faults else []
    except StandInError as error:
        print(f"standin: {error}")
        return 1
    if args.faults:
        print(f"standin: {len(missed_faults)} faults whose run does not fail their row")
        for name in missed_faults:
            print(f"standin: fault {name} is not caught")
    unmet = open_rows(found, rows, results.read_pending())
    missed = sum(not status.startswith("met") for status in found.values())
    print(f"standin: {len(found)} rows read from {args.table}, {missed} not met, "
          f"{len(unmet)} of those neither stretch nor pending")
    for name in unmet:
        print(f"standin: row {name} reads {found[name]!r} and is not pending")
    return 1 if unmet or missed_faults else 0


if __name__ == "__main__":
    sys.exit(main())

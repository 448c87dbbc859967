"""Block benches at the crossings: one run, and the table of every run's figures."""

import argparse
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^[a-z_0-9]+ = \S+$")


def run(bench, corner, folder):
    """Run one bench at one crossing and write its figures and CPU time.

    A bench that fails still gets a figures file, which starts with "failed",
    so the table lists it and the next make retries it.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [sys.executable, str(ROOT / "benches" / f"{bench}.py"), "--corner", corner, "--dir", str(folder)]
    with open(folder / "stdout.txt", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}"
    figures = [line for line in (folder / "stdout.txt").read_text().splitlines() if FIGURE.match(line)]
    if result.returncode != 0:
        text = f"failed: exit {result.returncode}, see {folder / 'stdout.txt'}\n{cpu}\n"
    elif not figures:
        text = f"failed: no figures, see {folder / 'stdout.txt'}\n{cpu}\n"
    else:
        text = "\n".join(figures + [cpu]) + "\n"
    (folder / "figures.txt").write_text(text)


def rows(paths):
    """Rows of bench, corner, figure and value; a missing or failed run is one row."""
    out = []
    for path in paths:
        path = Path(path)
        corner, bench = path.parent.name, path.parent.parent.name
        lines = path.read_text().strip().splitlines() if path.exists() else ["missing"]
        if not lines or lines[0].startswith("failed") or lines[0] == "missing":
            reason = lines[0] if lines else "empty figures file"
            out.append((bench, corner, "run failed", reason))
            lines = [line for line in lines[1:] if line.startswith("cpu_s = ")]
        for line in lines:
            name, sign, value = line.partition(" = ")
            if not sign:
                out.append((bench, corner, "unparsed line", line.strip()))
                continue
            out.append((bench, corner, name.strip(), value.strip()))
    return out


def table(paths):
    """Print the table and return 1 when any run failed, is missing or has a line that does not parse."""
    found = rows(paths)
    titles = ("bench", "corner", "figure", "value")
    width = [max(len(row[index]) for row in found + [titles]) for index in range(4)]
    rule = "  ".join("=" * size for size in width)
    print(rule)
    print("  ".join(title.ljust(size) for title, size in zip(titles, width)))
    print(rule)
    for row in found:
        print("  ".join(cell.ljust(size) for cell, size in zip(row, width)).rstrip())
    print(rule)
    return 1 if any(row[2] in ("run failed", "unparsed line") for row in found) else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="moorclock.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run")
    one.add_argument("bench")
    one.add_argument("corner")
    one.add_argument("folder")
    every = commands.add_parser("table")
    every.add_argument("paths", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "run":
        run(args.bench, args.corner, args.folder)
        return 0
    return table(args.paths)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

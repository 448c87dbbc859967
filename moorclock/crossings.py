"""Table of the figures that the benches printed at the crossings."""

import sys
from pathlib import Path


def main(paths):
    rows = []
    for path in paths:
        path = Path(path)
        corner, bench = path.parent.name, path.parent.parent.name
        text = path.read_text().strip() if path.exists() else "missing"
        if text.startswith("failed") or text == "missing":
            rows.append((bench, corner, "run failed", text))
            continue
        for line in text.splitlines():
            name, _, value = line.partition(" = ")
            rows.append((bench, corner, name.strip(), value.strip()))
    width = [max(len(row[index]) for row in rows + [("bench", "corner", "figure", "value")]) for index in range(4)]
    rule = "  ".join("=" * size for size in width)
    print(rule)
    print("  ".join(title.ljust(size) for title, size in zip(("bench", "corner", "figure", "value"), width)))
    print(rule)
    for row in rows:
        print("  ".join(cell.ljust(size) for cell, size in zip(row, width)))
    print(rule)


if __name__ == "__main__":
    main(sys.argv[1:])

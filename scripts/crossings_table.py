#!/usr/bin/env python3
"""Print the crossings results of make crossings as a table for the design notes."""

import re
import sys
from pathlib import Path

CORNERS = ("ff_low_hot", "ss_low_hot", "ss_cold_bcs", "ff_hot_wcs")
ROW = re.compile(r"^row (\S+), (met|missed) on the (\w+): (\S+) ?([^(]*) \((.+)\) at (\S+)$")


def read(folder):
    rows = {}
    for log in sorted(folder.glob("*.log")):
        bench, corner = log.stem.rsplit(".", 1)
        found = 0
        for line in log.read_text().splitlines():
            if not line.startswith("row "):
                continue
            match = ROW.match(line)
            if not match:
                sys.exit(f"{log}: unparsed line: {line}")
            name, status, _, value, unit, limit, where = match.groups()
            if where != corner:
                sys.exit(f"{log}: row {name} at {where}, expected {corner}")
            entry = rows.setdefault(name, {"bench": bench, "unit": unit.strip(), "limit": limit, "values": {}})
            entry["values"][corner] = (float(value), status)
            found += 1
        if not found:
            sys.exit(f"{log}: no rows, the run did not finish")
    return rows


def cell(result):
    if result is None:
        return "not run"
    value, status = result
    text = f"{value:.4g}"
    return text if status == "met" else f"**{text} missed**"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
    rows = read(folder)
    if not rows:
        sys.exit(f"{folder}: no results")

    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for index, heading in enumerate(("Row", "Unit", "Limit", *CORNERS)):
        print(f"   {'*' if index == 0 else ' '} - {heading}")
    for name, entry in rows.items():
        print(f"   * - ``{name}``")
        print(f"     - {entry['unit'] or '-'}")
        print(f"     - {entry['limit']}")
        for corner in CORNERS:
            print(f"     - {cell(entry['values'].get(corner))}")

    missed = sum(status != "met" for entry in rows.values() for _, status in entry["values"].values())
    print(f"\n{len(rows)} rows, {missed} missed", file=sys.stderr)


if __name__ == "__main__":
    main()

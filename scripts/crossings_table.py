#!/usr/bin/env python3
"""Print the crossings results of make crossings as a table for the design notes."""

import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("ff_low_hot", "ss_low_hot", "ss_cold_bcs", "ff_hot_wcs")
ROW = re.compile(r"^row (\S+), (met|missed) on the (\w+): (\S+) ?([^(]*) \((.+)\) at ([a-z0-9_]+)(?:, .*)?$")
NO_VALUE = re.compile(r"^row (\S+), not measured: .* at (\S+), ")


def read(folder):
    rows = {}
    for log in sorted(folder.glob("*.log")):
        bench, corner = log.stem.rsplit(".", 1)
        found = 0
        for line in log.read_text().splitlines():
            if not line.startswith("row "):
                continue
            match = ROW.match(line)
            empty = NO_VALUE.match(line)
            if empty and not match:
                name, where = empty.groups()
                entry = rows.setdefault(name, {"bench": bench, "unit": "", "limit": "", "values": {}})
                entry["values"][corner] = (None, "no value")
                found += 1
                continue
            if not match:
                sys.exit(f"{log}: unparsed line: {line}")
            name, status, _, value, unit, limit, where = match.groups()
            if where != corner:
                sys.exit(f"{log}: row {name} at {where}, expected {corner}")
            entry = rows.setdefault(name, {"bench": bench, "unit": "", "limit": "", "values": {}})
            entry["unit"], entry["limit"] = unit.strip(), limit
            entry["values"][corner] = (float(value), status)
            found += 1
        if not found:
            sys.exit(f"{log}: no rows, the run did not finish")
    return rows


def scopes():
    """Corners that each row binds at, where it names them."""
    found = {}
    for path in ("signoff/lentriadc.toml", "signoff/lentriadc.limits.toml"):
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if "corners" in row:
                    found[row["name"]] = row["corners"]
    return found


def cell(result):
    if result is None:
        return "not run"
    value, status = result
    if value is None:
        return "**no value**"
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
    scope = scopes()
    for index, heading in enumerate(("Row", "Unit", "Limit", "Binds at", *CORNERS)):
        print(f"   {'*' if index == 0 else ' '} - {heading}")
    for name, entry in rows.items():
        print(f"   * - ``{name}``")
        print(f"     - {entry['unit'] or '-'}")
        print(f"     - {entry['limit']}")
        print(f"     - {', '.join(scope.get(name, ['every corner']))}")
        for corner in CORNERS:
            print(f"     - {cell(entry['values'].get(corner))}")

    missed = sum(status != "met" for entry in rows.values() for _, status in entry["values"].values())
    empty = sum(status == "no value" for entry in rows.values() for _, status in entry["values"].values())
    print(f"\n{len(rows)} rows, {missed - empty} missed, {empty} without a value", file=sys.stderr)
    if empty:
        sys.exit(1)


if __name__ == "__main__":
    main()

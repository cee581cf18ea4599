#!/usr/bin/env python3
"""CPU minutes of each bench in a signoff run folder, from the times of its run folders' files."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TimesError(Exception):
    pass


def run_span(folder):
    """Seconds from the first file written in a run folder to the last one."""
    stamps = [entry.stat().st_mtime for entry in folder.iterdir() if entry.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    return max(stamps) - min(stamps)


def run_folders(root):
    """Every folder that holds a command line of signoff's (NAME.log.cmd) and no run below it.

    A planted fault's folder holds the command that runs it and the run folders of its copy,
    so its own span would count its runs twice.
    """
    found = {path.parent for path in root.rglob("*.log.cmd")}
    return sorted(folder for folder in found
                  if not any(other != folder and folder in other.parents for other in found))


def bench_times(root):
    """{group: (runs, seconds)}, a group being the run folder's path less its corner or sample."""
    folders = run_folders(root)
    if not folders:
        raise TimesError(f"no run folder under {root}")
    totals = defaultdict(lambda: [0, 0.0])
    for folder in folders:
        group = folder.parent.relative_to(root).as_posix()
        totals[group][0] += 1
        totals[group][1] += run_span(folder)
    return {group: tuple(value) for group, value in totals.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="a signoff run folder, such as build/signoff/lentriadc")
    arguments = parser.parse_args()
    try:
        times = bench_times(arguments.root)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1

    # one ngspice run is one thread, so a run's span is its CPU time while a core is free for it
    total = 0.0
    print(f"{'bench':48} {'runs':>5} {'minutes':>8}")
    for group, (runs, seconds) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{group:48} {runs:5d} {seconds / 60:8.1f}")
        total += seconds
    print(f"{'all runs':48} {sum(runs for runs, _ in times.values()):5d} {total / 60:8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

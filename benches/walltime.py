#!/usr/bin/env python3
"""Wall time of each deck run under a signoff build folder, from its files' times.

A run's deck is written just before ngspice starts and its log is closed when ngspice ends, so
the difference of the two modification times is the run's wall time to within a second.
"""
import sys
from pathlib import Path


def runs(folder):
    for log in sorted(Path(folder).rglob("run.log")):
        deck = log.with_name("run.sp")
        if deck.is_file():
            yield log.parent, log.stat().st_mtime - deck.stat().st_mtime


def main(argv):
    if len(argv) != 2 or not Path(argv[1]).is_dir():
        print("usage: walltime.py SIGNOFF_BUILD_FOLDER", file=sys.stderr)
        return 2
    found = list(runs(argv[1]))
    if not found:
        print(f"walltime: no deck run under {argv[1]}", file=sys.stderr)
        return 1
    total = 0.0
    for folder, seconds in found:
        total += seconds
        print(f"walltime: {folder.relative_to(argv[1])} {seconds:.0f} s")
    print(f"walltime: {len(found)} runs, {total / 60:.1f} CPU-minutes in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

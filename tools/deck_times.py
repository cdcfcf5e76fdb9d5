"""Minutes each bench spent in a signoff run, from its run folders.

A run folder is written from its deck at the start and from its log and post output at
the end, so the span of its files' times is that run's wall time. Each ngspice run uses
one thread, so while no more runs than cores share the machine this is its CPU time too.
"""

import argparse
import sys
from pathlib import Path


def span_s(folder):
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder} holds too few files to time it")
    deck = folder / "run.sp"
    start = deck.stat().st_mtime if deck.is_file() else min(times)
    return max(times) - start


def bench_minutes(spec):
    """Minutes summed over the run folders of each bench under a run's spec folder."""
    totals = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = [path for path in bench.iterdir() if path.is_dir()]
        if not runs:
            raise ValueError(f"{bench} holds no run folder")
        totals[bench.name] = (len(runs), sum(span_s(run) for run in runs) / 60)
    return totals


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="+", type=Path, help="signoff output folders, such as build/signoff/tidetank")
    args = parser.parse_args(argv)
    grand = 0.0
    print("| configuration | bench | runs | minutes |")
    print("|---|---|---|---|")
    for run in args.runs:
        spec = run / "spec"
        if not spec.is_dir():
            print(f"{spec} is missing", file=sys.stderr)
            return 1
        for bench, (count, minutes) in bench_minutes(spec).items():
            print(f"| {run.name} | {bench} | {count} | {minutes:.1f} |")
            grand += minutes
    print(f"| total | | | {grand:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

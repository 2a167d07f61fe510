#!/usr/bin/env python3
# ============================================================================
# bench_cpu.py   Time of each bench run in a signoff folder
# ============================================================================
#
# Usage: python3 tools/bench_cpu.py build/signoff/donestep_adc
# Every run is one single-threaded process, so the time from a run's first
# file to its last is its CPU time, give or take the load of the machine.

import os
import sys

STARTS = ("run.sp", "command.log.cmd", "run.log.cmd")


def run_seconds(folder):
    names = os.listdir(folder)
    starts = [os.path.getmtime(os.path.join(folder, name)) for name in STARTS if name in names]
    if not starts:
        return None
    return max(os.path.getmtime(os.path.join(folder, name)) for name in names) - min(starts)


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_cpu.py SIGNOFF_FOLDER")
    spec = os.path.join(sys.argv[1], "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"bench_cpu: no spec folder in {sys.argv[1]}")
    rows = []
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        times = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                 if os.path.isdir(os.path.join(path, run))]
        times = [value for value in times if value is not None]
        if times:
            rows.append((bench, len(times), sum(times) / 60, max(times) / 60))
    if not rows:
        raise SystemExit(f"bench_cpu: no runs under {spec}")
    print("| Bench | Runs | CPU minutes | Longest run, minutes |")
    print("|---|---|---|---|")
    for bench, count, total, longest in sorted(rows, key=lambda row: -row[2]):
        print(f"| {bench} | {count} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(row[1] for row in rows)} | {sum(row[2] for row in rows):.1f} | |")


if __name__ == "__main__":
    main()

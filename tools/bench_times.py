#!/usr/bin/env python3
"""Print each bench's wall time after a `signoff run`, from its run folders' file times.

    bench_times.py build/signoff/NAME/report.json

A deck's run is timed from its deck (run.sp) being written to its log (run.log) last being written, and a
command's run (benches/steps.sh) from its cells (cells.spice) being written to its log (command.log) last
being written; a bench's time is the sum over its corners and samples, and the longest single run is
printed beside it. A missing
report or an empty run folder fails, so CI can't print nothing and pass.
"""
import os
import sys
from collections import defaultdict


def main(argv):
    if len(argv) != 2:
        print("usage: bench_times.py build/signoff/NAME/report.json", file=sys.stderr)
        return 2
    report = argv[1]
    if not os.path.isfile(report):
        print(f"bench_times: no report {report}", file=sys.stderr)
        return 1
    spec = os.path.join(os.path.dirname(report), "spec")
    total, longest, runs = defaultdict(float), defaultdict(float), defaultdict(int)
    for root, _dirs, files in os.walk(spec):
        if "run.sp" in files and "run.log" in files:
            start, end = "run.sp", "run.log"
        elif "cells.spice" in files and "command.log" in files:
            start, end = "cells.spice", "command.log"
        else:
            continue
        bench = os.path.relpath(root, spec).split(os.sep)[0]
        dt = os.path.getmtime(os.path.join(root, end)) - os.path.getmtime(os.path.join(root, start))
        total[bench] += max(dt, 0.0)
        longest[bench] = max(longest[bench], dt)
        runs[bench] += 1
    if not runs:
        print(f"bench_times: no run folders under {spec}", file=sys.stderr)
        return 1
    print(f"bench wall times ({os.path.basename(os.path.dirname(report))}, from run-folder file times):")
    for bench in sorted(total):
        print(f"  {bench:10s} {runs[bench]:3d} runs  {total[bench]:8.1f} s in all  longest {longest[bench]:7.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

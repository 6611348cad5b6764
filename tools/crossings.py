#!/usr/bin/env python3
"""Write docs/crossings.md from the `make crossings` runs (signoff sim over sweeps/crossings.toml).

    crossings.py CONFIG RUN_NAME FOLDER [FOLDER ...]

Each FOLDER is a `signoff sim --out` folder; its spec/values.csv holds one line per row and corner that
gave a figure. Every row of the benches that were run is listed at every crossing corner that the folder
ran (the folders of its spec/BENCH/CORNER runs): a corner with no figure for a row says so, as a miss. The
limits are the configuration's (the locked file's and the project's rows). A folder with no values.csv, or
a values.csv without its header, fails: a crossing that did not run is never an empty table.
"""
import csv
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import spec_rows  # noqa: E402

HEADER = ["row", "where", "value", "unit", "netlist"]


def read_values(folder):
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise SystemExit(f"crossings: no {path}")
    with open(path, newline="") as f:
        rows = list(csv.reader(f))
    if not rows or rows[0] != HEADER:
        raise SystemExit(f"crossings: {path} has no header {','.join(HEADER)}")
    values = {}
    for line in rows[1:]:
        if len(line) != len(HEADER):
            raise SystemExit(f"crossings: {path}: unparsed line {line}")
        row, where, value, unit, netlist = line
        try:
            values[(row, where)] = (float(value), unit, netlist)
        except ValueError:
            raise SystemExit(f"crossings: {path}: {value!r} is no number (row {row}, {where})")
    return values


def runs_of(folder):
    """(bench, corner) of every run folder under spec/, samples left out: a deck's (run.sp) or a command
    bench's (command.log: the chain, since it became three ngspice runs)."""
    spec = os.path.join(folder, "spec")
    out = set()
    for bench in sorted(os.listdir(spec)):
        if os.path.isdir(os.path.join(spec, bench)):
            for corner in sorted(os.listdir(os.path.join(spec, bench))):
                here = os.path.join(spec, bench, corner)
                ran = os.path.isfile(os.path.join(here, "run.sp")) or os.path.isfile(os.path.join(here, "command.log"))
                if ran and "_sample_" not in corner:
                    out.add((bench, corner))
    return out


def verdict(value, lo, hi, stretch):
    ok = (lo is None or value >= lo) and (hi is None or value <= hi)
    word = "met" if ok else "missed"
    return word + (" (stretch)" if stretch else "")


def limit_text(lo, hi):
    if lo is not None and hi is not None:
        return f"{lo} to {hi}"
    if lo is not None:
        return f">= {lo}"
    if hi is not None:
        return f"<= {hi}"
    return "no limit"


def at_suffix(spec):
    """The run folder's suffix that signoff gives a row's `at` values (at = {iload = 0}: "_iload_0")."""
    return "".join(f"_{k}_{v}" for k, v in spec.get("at", {}).items())


def table(config, folders):
    rows = spec_rows(config)
    suffixes = {at_suffix(r) for r in rows if r.get("at")}
    lines = ["| row | bench | crossing | figure | unit | limit | state |", "|---|---|---|---|---|---|---|"]
    for folder in folders:
        values = read_values(folder)
        runs = runs_of(folder)
        for spec in rows:
            bench = spec["figure"].split(".")[0]
            if spec.get("samples") and not spec.get("corners"):
                continue  # mismatch rows run at tt only
            suffix = at_suffix(spec)
            for (b, folder_corner) in sorted(runs):
                if b != bench:
                    continue
                # a row with `at` values reads the folders of those values, any other row the plain ones
                if suffix:
                    if not folder_corner.endswith(suffix):
                        continue
                    corner = folder_corner[: -len(suffix)]
                else:
                    if any(folder_corner.endswith(x) for x in suffixes):
                        continue
                    corner = folder_corner
                if spec.get("corners") and corner not in spec["corners"]:
                    continue
                where = corner
                if spec.get("at"):
                    where += " " + " ".join(f"{k}={v}" for k, v in spec["at"].items())
                lo, hi = spec.get("min"), spec.get("max")
                hit = [v for (r, w), v in values.items() if r == spec["name"] and (w == where or w.startswith(where + " "))]
                if not hit:
                    lines.append(f"| `{spec['name']}` | {bench} | {where} | - | {spec.get('unit', '')} | "
                                 f"{limit_text(lo, hi)} | no figure (the run gave none: see its run.log) |")
                    continue
                for value, unit, netlist in hit:
                    lines.append(f"| `{spec['name']}` | {bench} | {where} | {value:.5g} | {unit} | "
                                 f"{limit_text(lo, hi)} | {verdict(value, lo, hi, spec.get('stretch'))} on the {netlist} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        print("usage: crossings.py CONFIG RUN_NAME FOLDER [FOLDER ...]", file=sys.stderr)
        return 2
    config, run, folders = argv[1], argv[2], argv[3:]
    print("# Crossings\n")
    print("Each block's shortest bench, once, at the crossings that the specification's ranges allow beyond the "
          "three signed-off corners (sweeps/crossings.toml): slow and cold at VRECT 4.5 V (x_ss_cold_4v5), fast "
          "and hot at VRECT 3.0 V (x_ff_hot_3v0), slow transistors with resistors and capacitors low "
          "(x_ss_rc_low, -40 C, 3.0 V), fast transistors with them high (x_ff_rc_high, 85 C, 4.5 V); the chain "
          "at the first two. Written by tools/crossings.py from " + run + ". Misses are kept; what a miss "
          "led to is in docs/design-notes.md and signoff/pending.\n")
    print(table(config, folders))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Judge a `signoff sim` run against the open list, for make targets that run one bench (make chain-tt).

    sim_rows.py SIM_LOG PENDING STATUS [--name suwave] [--config signoff/suwave.toml]

SIM_LOG is what `signoff sim` printed, STATUS its exit code, PENDING the open list (signoff/pending).
signoff prints one line per row, "row NAME, met ...", "row NAME, missed ..." or "row NAME, not measured
...". This prints each row's state and exits 0 when every missed row stands on the open list as
NAME:spec:ROW (as `signoff run` ends SIGNOFF OPEN), and 1 when a row was not measured, a missed row is not
on the list, the log holds no row line, or signoff exited non-zero with no missed row to account for it
(the run itself failed). A stretch row (stretch = true in the configuration or the file it includes, read
with --config) gates nothing, as in `signoff run`: its miss is printed and not counted. It judges nothing
that signoff does not print: the limits and figures are signoff's; this only reads the list of what is
known to be open.
"""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet import spec_rows  # noqa: E402

ROW = re.compile(r"^row (\S+), (met|missed|not measured|measured)\b(.*)$")


def pending_keys(path):
    """The keys of the open list: the first word of each line that is not a comment."""
    keys = set()
    with open(path) as f:
        for line in f:
            s = line.strip()
            if s and not s.startswith("#"):
                keys.add(s.split()[0])
    return keys


def stretch_rows(config):
    """The names of the configuration's stretch rows (its own and its included file's)."""
    return {r["name"] for r in spec_rows(config) if r.get("stretch")}


def judge(log_text, keys, status, name="suwave", stretch=frozenset()):
    """(exit code, report lines) for a sim log, the open list's keys, signoff's exit status and the names
    of the stretch rows."""
    rows = []
    for line in log_text.splitlines():
        m = ROW.match(line.strip())
        if m:
            rows.append((m.group(1), m.group(2), m.group(3).strip()))
    if not rows:
        return 1, ["sim_rows: no 'row NAME, ...' line in the log: the run printed no row"]
    out, bad, missed = [], 0, 0
    for row, state, rest in rows:
        if state == "missed" and row in stretch:
            missed += 1
            out.append(f"  {row}: missed (a stretch row, which gates nothing) {rest}")
        elif state == "missed":
            missed += 1
            listed = f"{name}:spec:{row}" in keys
            out.append(f"  {row}: missed ({'on the open list' if listed else 'NOT on the open list'}) {rest}")
            bad += 0 if listed else 1
        elif state == "not measured":
            out.append(f"  {row}: not measured {rest}")
            bad += 1
        else:
            out.append(f"  {row}: {state} {rest}")
    if status != 0 and missed == 0:
        out.append(f"sim_rows: signoff exited {status} with no missed row: the run failed")
        bad += 1
    verdict = "every missed row is on the open list" if bad == 0 else f"{bad} row(s) or failures not accounted for"
    out.append(f"sim_rows: {len(rows)} rows, {missed} missed; {verdict}")
    return (0 if bad == 0 else 1), out


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log")
    ap.add_argument("pending")
    ap.add_argument("status", type=int)
    ap.add_argument("--name", default="suwave")
    ap.add_argument("--config", help="the configuration whose stretch rows gate nothing")
    a = ap.parse_args(argv)
    with open(a.log) as f:
        text = f.read()
    stretch = stretch_rows(a.config) if a.config else frozenset()
    code, lines = judge(text, pending_keys(a.pending), a.status, a.name, stretch)
    print("\n".join(lines))
    return code


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

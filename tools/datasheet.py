#!/usr/bin/env python3
"""Write the results table of README.md and docs/datasheet.md from a signoff run's spec/table.md.

    datasheet.py build/signoff RUN_NAME

The tables of both configurations (build/signoff/suwave, build/signoff/demod_core). RUN_NAME says which run
made the figures (for example "the CI run of commit abc1234"); each row's status says schematic or extracted. The table replaces the text between the
markers `<!-- results: begin -->` and `<!-- results: end -->` in both files. A missing table or marker fails.
"""
import csv
import json
import os
import re
import sys
import tomllib

BEGIN, END = "<!-- results: begin -->", "<!-- results: end -->"


def spec_rows(config):
    """The [[spec]] rows in the table's order: the included (locked) file's rows, then the configuration's own."""
    with open(config, "rb") as f:
        conf = tomllib.load(f)
    rows = []
    if "include" in conf:
        rows += spec_rows(conf["include"])
    return rows + conf.get("spec", [])


def spec_names(config):
    return [r["name"] for r in spec_rows(config)]


def rows_of(folder, config="signoff/suwave.toml"):
    with open(os.path.join(folder, "spec", "table.md")) as f:
        lines = [ln for ln in f.read().splitlines() if ln.startswith("|")]
    with open(os.path.join(folder, "report.json")) as f:
        report = json.load(f)
    names = spec_names(config)
    body = lines[2:]
    if len(body) != len(names):
        sys.exit(f"datasheet: {len(body)} table rows for {len(names)} rows in {config}")
    return names, body, report


def corner_names(config):
    with open(config, "rb") as f:
        conf = tomllib.load(f)
    names = corner_names(conf["include"]) if "include" in conf else []
    return names + [c["name"] for c in conf.get("corner", [])]


def measured(folder):
    """Each row's figures from spec/values.csv: {row: [(where, value)]}. A line that doesn't parse fails."""
    out = {}
    with open(os.path.join(folder, "spec", "values.csv"), newline="") as f:
        lines = list(csv.reader(f))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        sys.exit("datasheet: spec/values.csv has no header row,where,value")
    for line in lines[1:]:
        try:
            out.setdefault(line[0], []).append((line[1], float(line[2])))
        except (IndexError, ValueError):
            sys.exit(f"datasheet: unparsed line in spec/values.csv: {line}")
    return out


def partial_worst(spec, figures, corners):
    """For a row with no worst in the table: the worst of the corners that gave a figure, and the corners
    that gave none. A row with a lower limit is worst at its least figure, any other at its greatest."""
    pick = min if spec.get("min") is not None and spec.get("max") is None else max
    where, value = pick(figures, key=lambda wv: wv[1])
    wanted = spec.get("corners", corners)
    missing = [c for c in wanted if not any(w == c or w.startswith(c + " ") for w, _ in figures)]
    return f"{value:.5g}", where + (f"; no figure at {', '.join(missing)}" if missing else "")


# where a bench's figures come from, beside the status (schematic or extracted layout of the circuit)
FROM = {"model": "model vs transistors", "model_records": "model", "logic": "RTL (Icarus)",
        "flow": "routed logic (ORFS)"}


def source(spec):
    return FROM.get(spec["figure"].split(".")[0], "transistors")


def table(folder, run, config="signoff/suwave.toml"):
    names, body, report = rows_of(folder, config)
    specs = {r["name"]: r for r in spec_rows(config)}
    corners = corner_names(config)
    figures = measured(folder)
    out = [f"`{config}`: figures from {run} (signoff {report['version']}, verdict {report['verdict']}). "
           "The status says whether a figure comes from the schematic or from the extracted layout "
           "(demod_core is simulated from its extracted layout in every bench; every other block from its "
           "schematic); 'from' says whether from the transistors, the envelope model, the RTL or the "
           "routed logic.", "",
           "| row | limit | worst | unit | where | from | status |", "|---|---|---|---|---|---|---|"]
    for name, line in zip(names, body):
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        _about, limit, worst, unit, where, _least, _greatest, status = cells
        if not worst and figures.get(name):
            worst, where = partial_worst(specs[name], figures[name], corners)
        out.append(f"| `{name}` | {limit} | {worst or '-'} | {unit} | {where or '-'} | {source(specs[name])} | "
                   f"{status} |")
    return "\n".join(out)


def splice(path, text):
    with open(path) as f:
        s = f.read()
    if BEGIN not in s or END not in s:
        sys.exit(f"datasheet: {path} has no results markers")
    s = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), BEGIN + "\n" + text + "\n" + END, s, flags=re.S)
    with open(path, "w") as f:
        f.write(s)


CONFIGS = ("suwave", "demod_core")


def main(argv):
    if len(argv) != 3:
        print("usage: datasheet.py build/signoff RUN_NAME", file=sys.stderr)
        return 2
    text = "\n\n".join(table(os.path.join(argv[1], name), argv[2], f"signoff/{name}.toml") for name in CONFIGS)
    for path in ("README.md", "docs/datasheet.md"):
        splice(path, text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

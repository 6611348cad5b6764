#!/usr/bin/env python3
"""Write docs/dr3.md from the `make dr3` runs (signoff sim over sweeps/dr3.toml).

    dr3.py RUN_NAME LOAD=FOLDER [LOAD=FOLDER ...]

Each FOLDER is a `signoff sim --out` folder of the DR3 variants at one load (LOAD, e.g. "1 mA"); each of
its spec/BENCH/CORNER run folders holds the command bench's command.log, whose `name = value` lines are
the figures of benches/chain_dr3.sp and measure/chain.py. Every run is listed: a run whose log has no
bit_errors, or says that a measurement or a step failed, is listed as failed with the log's reason, never
left out or read as zero. Each variant is set against dr3_base (the chain's own pattern at 60 us) of the
same corner and load: "same" when the bit errors and the trim code are equal. A folder with no run fails.
"""
import os
import re
import sys

VARIANTS = ["dr3_base", "dr3_late", "dr3_ramp100", "dr3_late_ramp100"]
ABOUT = {
    "dr3_base": "field on in 1 us, pattern at 60 us (the chain's own)",
    "dr3_late": "field on in 1 us, pattern 150 us after READY",
    "dr3_ramp100": "field on in 100 us, pattern 20 us after READY",
    "dr3_late_ramp100": "field on in 100 us, pattern 150 us after READY",
}
FIGURES = ["bit_errors", "search_us", "trim_code", "gap_us", "vave_drift_mv", "vrect_err_pct", "latency_ns"]
CORNER_ORDER = ["tt", "ss_cold", "ff_hot"]
LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAIL = re.compile(r"measurement failed|failed!|\berror\b|exited with|no deck", re.I)


def read_run(path, wanted=None, comments=()):
    """Figures of one run's command.log (those named in wanted, FIGURES by default), the text after each
    comment line that starts with one of comments ("# TEXT: value"), and the reason the run failed (None
    if it did not)."""
    wanted = FIGURES if wanted is None else wanted
    log = os.path.join(path, "command.log")
    if not os.path.isfile(log):
        return {}, f"no command.log in {path}"
    figures, reason = {}, None
    with open(log, errors="replace") as f:
        for line in f:
            m = LINE.match(line)
            note = next((c for c in comments if line.startswith(f"# {c}:")), None)
            if note is not None:
                figures[note] = line.split(":", 1)[1].strip()
            elif m and m.group(1) in wanted:
                try:
                    figures[m.group(1)] = float(m.group(2))
                except ValueError:
                    reason = f"{m.group(1)} is no number: {m.group(2)!r}"
            elif reason is None and FAIL.search(line) and not line.lstrip().startswith(("*", "#")):
                reason = line.strip()
    if reason is None and "bit_errors" not in figures:
        reason = "the log has no bit_errors"
    head = os.path.join(path, "header.spice")
    if os.path.isfile(head):  # the run's wall time: signoff writes header.spice first, the log ends last
        figures["wall_s"] = os.path.getmtime(log) - os.path.getmtime(head)
    return figures, reason


def runs_of(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"dr3: no {spec}")
    out = {}
    for bench in sorted(os.listdir(spec)):
        if bench not in VARIANTS:
            continue
        for corner in sorted(os.listdir(os.path.join(spec, bench))):
            here = os.path.join(spec, bench, corner)
            if os.path.isdir(here) and "_sample_" not in corner:
                out[(bench, corner)] = read_run(here)
    if not out:
        raise SystemExit(f"dr3: no DR3 run under {spec}")
    return out


def fmt(v, key):
    if v is None:
        return "-"
    if key in ("bit_errors", "trim_code", "wall_s"):
        return f"{v:.0f}"
    return f"{v:.3g}" if key != "search_us" and key != "gap_us" else f"{v:.2f}"


def table(load, runs):
    corners = sorted({c for _, c in runs}, key=lambda c: (CORNER_ORDER.index(c) if c in CORNER_ORDER else 9, c))
    lines = [f"### {load}", "",
             "| variant | corner | bit errors | search (us) | trim code | READY to pattern (us) | VAVE drift (mV) "
             "| VRECT off vdd (%) | wall (s) | against dr3_base |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        base = runs.get(("dr3_base", corner))
        for bench in VARIANTS:
            if (bench, corner) not in runs:
                continue
            fig, reason = runs[(bench, corner)]
            cells = [fmt(fig.get(k), k) for k in ("bit_errors", "search_us", "trim_code", "gap_us",
                                                  "vave_drift_mv", "vrect_err_pct", "wall_s")]
            if reason is not None:
                against = f"failed: {reason}"
            elif bench == "dr3_base":
                against = "(reference)"
            elif base is None or base[1] is not None:
                against = "no reference (dr3_base did not run or failed)"
            else:
                same = (fig["bit_errors"] == base[0]["bit_errors"]
                        and fig.get("trim_code") == base[0].get("trim_code"))
                against = "same" if same else (f"differs: {fig['bit_errors']:.0f} against "
                                               f"{base[0]['bit_errors']:.0f} bits, code "
                                               f"{fmt(fig.get('trim_code'), 'trim_code')} against "
                                               f"{fmt(base[0].get('trim_code'), 'trim_code')}")
            lines.append(f"| {bench} | {corner} | " + " | ".join(cells) + f" | {against} |")
    verdicts = [ln.rsplit("|", 2)[1].strip() for ln in lines[4:] if "(reference)" not in ln]
    same = sum(v == "same" for v in verdicts)
    lines += ["", f"{same} of {len(verdicts)} variants decode the same as dr3_base at {load}."]
    return lines


def main(argv):
    if len(argv) < 3:
        print("usage: dr3.py RUN_NAME LOAD=FOLDER [LOAD=FOLDER ...]", file=sys.stderr)
        return 2
    out = ["# DR3: the chain's power-up variants",
           "",
           f"Generated by tools/dr3.py from {argv[1]} (`make dr3`: signoff sim sweeps/dr3.toml, "
           "benches/dr3.sh, benches/chain_dr3.sp, measure/chain.py); do not edit.",
           "",
           "Design review DR3: a variant with the 16-bit m = 10% pattern 150 us after READY, and with 1 us and "
           "100 us field ramps, decodes the same as the chain. Variants:",
           ""]
    out += [f"- `{v}`: {ABOUT[v]}" for v in VARIANTS]
    out += ["",
            "Bit errors, search time (VREG through 1.6 V to READY) and the trim code are measure/chain.py's, as "
            "for the chain; READY to pattern, VAVE's drift from READY to the pattern's start and VRECT's "
            "settled error before the pattern are the deck's; wall is the run's wall time (header.spice to "
            "the end of command.log), with two runs side by side. Transistors (the schematics, demod_core from "
            "its extracted layout), the search logic as event-driven gates behind its kit port cells, as in "
            "the chain.",
            ""]
    for arg in argv[2:]:
        if "=" not in arg:
            raise SystemExit(f"dr3: {arg!r} is not LOAD=FOLDER")
        load, folder = arg.split("=", 1)
        out += table(load, runs_of(folder)) + [""]
    sys.stdout.write("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

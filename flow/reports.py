"""Figures of the stock flow's run of sar, read from the flow's own reports and logs (flow/run.sh).

    python3 flow/reports.py REPORTS_DIR LOGS_DIR RESULTS_DIR

prints
    slack_slow_ns = X   worst of setup and hold slack at the slow corner (ss_100C_1v60), routed, RCX, derated
    slack_fast_ns = Y   the same at the fast corner (ff_n40C_1v95)
    violations = N      routing DRC violations after detailed routing plus antenna violations

from 6_corners.rpt (flow/corners.tcl, in the final report's session), 5_route_drc.rpt with the detailed
router's last count in 5_2_route.log, the antenna check's count in 5_2_route.log with drt_antennas.log, and
checks them against the final metrics (6_report.json) and the SDC that the final session read (6_1_fill.sdc).
Anything missing, garbled or inconsistent raises ReportError, and the script exits 1.
"""
import json
import math
import re
import sys
from pathlib import Path

# the locked rows' corners, by the flow's corner names (flow/config.mk)
CORNER_LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
# OpenSTA's worst slack where nothing is timed is about 1e30: a figure that large is no slack
NO_PATHS = 1e20
# the 5% derate of flow/constraint.sdc, as write_sdc writes it
DERATES = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")
# the final metrics print 6 digits, 6_corners.rpt 4: agreement to half its last digit and a bit
METRIC_TOL_NS = 6e-5


class ReportError(Exception):
    """A report is missing, garbled or disagrees with another."""


SLACK_LINE = re.compile(r"^corner (\S+) worst slack (max|min) (\S+)$")


def corner_slacks(text, corners=tuple(CORNER_LIBS)):
    """{corner: (setup, hold)} in ns from the head of 6_corners.rpt; each corner's two lines exactly once."""
    found = {}
    for line in text.splitlines():
        m = SLACK_LINE.match(line.strip())
        if not m:
            continue
        corner, side, value = m.groups()
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"6_corners.rpt: unreadable slack in {line.strip()!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATHS:
            raise ReportError(f"6_corners.rpt: no path timed at {corner} ({side}: {value})")
        if (corner, side) in found:
            raise ReportError(f"6_corners.rpt: {corner} {side} given twice")
        found[(corner, side)] = slack
    out = {}
    for corner in corners:
        for side in ("max", "min"):
            if (corner, side) not in found:
                raise ReportError(f"6_corners.rpt: no worst {side} slack at corner {corner}")
        out[corner] = (found[(corner, "max")], found[(corner, "min")])
    extra = {c for c, _ in found} - set(corners)
    if extra:
        raise ReportError(f"6_corners.rpt: corners {sorted(extra)} that the flow was not given")
    return out


DRT_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def drc_count(report, route_log):
    """Violations in the detailed router's last report (5_route_drc.rpt), equal to its log's last count."""
    counts = DRT_COUNT.findall(route_log)
    if not counts:
        raise ReportError("5_2_route.log: no violation count from the detailed router (DRT-0199)")
    n = 0
    for line in report.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            n += 1
        elif not line[0].isspace():
            # each violation is a 'violation type:' line and indented details (srcs, bbox)
            raise ReportError(f"5_route_drc.rpt: unread line {line!r}")
    if n != int(counts[-1]):
        raise ReportError(f"5_route_drc.rpt lists {n} violations, the router's log {counts[-1]}")
    return n


ANT_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
ANT_PINS = re.compile(r"\[INFO ANT-0001\] Found (\d+) pin violations\.")


def antenna_count(report, route_log):
    """Antenna violations of the last check after detailed routing: its pin count (at least its net count).

    The check's report (drt_antennas.log) is empty exactly when the log counts none.
    """
    nets, pins = ANT_NETS.findall(route_log), ANT_PINS.findall(route_log)
    if not nets or not pins:
        raise ReportError("5_2_route.log: no antenna check counts (ANT-0001, ANT-0002)")
    n = max(int(nets[-1]), int(pins[-1]))
    if (n > 0) != bool(report.strip()):
        raise ReportError(f"drt_antennas.log {'is empty' if n else 'lists violations'} "
                          f"while the log counts {n}")
    return n


def check_metrics(slacks, metrics):
    """The final metrics' worst setup and hold slack are the worst over the corners of 6_corners.rpt."""
    for key, index in (("finish__timing__setup__ws", 0), ("finish__timing__hold__ws", 1)):
        if key not in metrics:
            raise ReportError(f"6_report.json: no {key}")
        worst = min(s[index] for s in slacks.values())
        if abs(float(metrics[key]) - worst) > METRIC_TOL_NS:
            raise ReportError(f"6_report.json: {key} = {metrics[key]}, 6_corners.rpt's worst {worst}")


def check_session(sdc, final_log):
    """The final session read both corners' Liberty and an SDC with the 5% derate."""
    for line in DERATES:
        if line not in sdc:
            raise ReportError(f"6_1_fill.sdc: no '{line}'")
    for corner, lib in CORNER_LIBS.items():
        if not re.search(rf"^read_liberty -corner {corner} \S*/{re.escape(lib)}$", final_log, re.M):
            raise ReportError(f"6_report.log: corner {corner} did not read {lib}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise ReportError(f"cannot read {path}: {err.strerror}") from None


def figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    route_log = read(logs / "5_2_route.log")
    slacks = corner_slacks(read(reports / "6_corners.rpt"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as err:
        raise ReportError(f"6_report.json: {err}") from None
    check_metrics(slacks, metrics)
    check_session(read(results / "6_1_fill.sdc"), read(logs / "6_report.log"))
    violations = (drc_count(read(reports / "5_route_drc.rpt"), route_log)
                  + antenna_count(read(reports / "drt_antennas.log"), route_log))
    return {
        "slack_slow_ns": min(slacks["slow"]),
        "slack_fast_ns": min(slacks["fast"]),
        "violations": violations,
    }


def main(argv):
    if len(argv) != 4:
        print("usage: reports.py REPORTS_DIR LOGS_DIR RESULTS_DIR", file=sys.stderr)
        return 2
    try:
        found = figures(*argv[1:])
    except ReportError as err:
        print(f"flow/reports.py: {err}", file=sys.stderr)
        return 1
    print(f"slack_slow_ns = {found['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {found['slack_fast_ns']:.4f}")
    print(f"violations = {found['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

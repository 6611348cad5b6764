"""Known answers for flow/reports.py: per-corner worst slack, routing DRC and antenna counts, and the
cross-checks, on report excerpts in tests/cases/flow/ (route_drc.rpt is cut from a one-iteration detailed
route of this block; antennas.log is written by hand in the antenna check's layout)."""
import json
import shutil
from pathlib import Path

import pytest

from flow import reports
from flow.reports import ReportError

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def test_worst_of_setup_and_hold_per_corner_either_side():
    # slow: hold (0.2364) is the worse; fast: setup (-0.3125) is the worse
    slacks = reports.corner_slacks(text("corners.rpt"))
    assert slacks == {"slow": (19.5125, 0.2364), "fast": (-0.3125, 0.0891)}
    assert min(slacks["slow"]) == 0.2364
    assert min(slacks["fast"]) == -0.3125


def test_corners_garbled_missing_or_untimed_fail():
    for name in ("corners_garbled.rpt", "corners_short.rpt", "corners_nopaths.rpt"):
        with pytest.raises(ReportError):
            reports.corner_slacks(text(name))
    with pytest.raises(ReportError):
        reports.corner_slacks("")


def test_corner_given_twice_or_unknown_fails():
    with pytest.raises(ReportError, match="twice"):
        reports.corner_slacks(text("corners.rpt") + "corner fast worst slack min 0.5\n")
    with pytest.raises(ReportError, match="not given"):
        reports.corner_slacks(text("corners.rpt") + "corner typ worst slack min 0.5\n")


def test_drc_counts_violations_and_matches_the_routers_last_count():
    assert reports.drc_count(text("route_drc.rpt"), text("route_3.log")) == 3
    assert reports.drc_count("", text("route_clean.log")) == 0


def test_drc_disagreeing_garbled_or_uncounted_fails():
    # the report's 3 against the log's last 0; an empty report against the log's 3
    with pytest.raises(ReportError):
        reports.drc_count(text("route_drc.rpt"), text("route_clean.log"))
    with pytest.raises(ReportError):
        reports.drc_count("", text("route_3.log"))
    with pytest.raises(ReportError, match="unread"):
        reports.drc_count(text("route_drc_garbled.rpt"), text("route_3.log"))
    with pytest.raises(ReportError):
        reports.drc_count("", "")


def test_antenna_count_is_the_last_checks_pins():
    # two checks in the log: the last (1 net, 2 pins) counts, not the first (2 nets, 4 pins)
    assert reports.antenna_count(text("antennas.log"), text("route_antenna.log")) == 2
    assert reports.antenna_count("", text("route_clean.log")) == 0


def test_antenna_report_and_log_disagreeing_or_no_check_fails():
    with pytest.raises(ReportError):
        reports.antenna_count("", text("route_antenna.log"))
    with pytest.raises(ReportError):
        reports.antenna_count(text("antennas.log"), text("route_clean.log"))
    with pytest.raises(ReportError, match="antenna check"):
        reports.antenna_count("", text("route_noant.log"))


def test_metrics_must_be_the_worst_over_corners():
    slacks = reports.corner_slacks(text("corners.rpt"))
    metrics = json.loads(text("report.json"))
    reports.check_metrics(slacks, metrics)
    with pytest.raises(ReportError):
        reports.check_metrics(slacks, dict(metrics, finish__timing__hold__ws=2 * 0.0891474))
    with pytest.raises(ReportError):
        reports.check_metrics(slacks, {k: v for k, v in metrics.items() if k != "finish__timing__setup__ws"})


def test_session_needs_both_derates_and_the_named_corners():
    reports.check_session(text("final.sdc"), text("final_report.log"))
    with pytest.raises(ReportError, match="early"):
        reports.check_session(text("final_noderate.sdc"), text("final_report.log"))
    with pytest.raises(ReportError, match="slow"):
        reports.check_session(text("final.sdc"), text("final_report_swapped.log"))


def make_run(tmp_path, route_log="route_3.log", drc="route_drc.rpt", corners="corners.rpt"):
    run = {d: tmp_path / d for d in ("reports", "logs", "results")}
    for d in run.values():
        d.mkdir()
    shutil.copy(CASES / corners, run["reports"] / "6_corners.rpt")
    shutil.copy(CASES / drc, run["reports"] / "5_route_drc.rpt")
    (run["reports"] / "drt_antennas.log").write_text("")
    shutil.copy(CASES / route_log, run["logs"] / "5_2_route.log")
    shutil.copy(CASES / "report.json", run["logs"] / "6_report.json")
    shutil.copy(CASES / "final_report.log", run["logs"] / "6_report.log")
    shutil.copy(CASES / "final.sdc", run["results"] / "6_1_fill.sdc")
    return [str(run[d]) for d in ("reports", "logs", "results")]


def test_figures_of_a_whole_run(tmp_path, capsys):
    dirs = make_run(tmp_path)
    assert reports.figures(*dirs) == {"slack_slow_ns": 0.2364, "slack_fast_ns": -0.3125, "violations": 3}
    assert reports.main(["reports.py", *dirs]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["slack_slow_ns = 0.2364", "slack_fast_ns = -0.3125", "violations = 3"]


def test_a_missing_or_garbled_report_exits_nonzero(tmp_path):
    dirs = make_run(tmp_path)
    (Path(dirs[1]) / "6_report.json").write_text("{ not json")
    assert reports.main(["reports.py", *dirs]) == 1
    (Path(dirs[1]) / "6_report.json").unlink()
    assert reports.main(["reports.py", *dirs]) == 1
    assert reports.main(["reports.py", dirs[0]]) == 2

"""tools/dr3.py: the DR3 variants' table from signoff sim folders (known answers, a differing variant in
both orders, a failed run, a missing or garbled log)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "dr3.py")

LOG = """chain: ngspice -b icore.sp
icore_ua = 33.1
gap_us = {gap}
vrect_err_pct = 0.3
vave_drift_mv = {drift}
search_us = 35.480
trim_code = {code}
ripple_mv = 15.60
bit_errors = {errs}
latency_ns = 180.0
# bit_errors_runs and bit_errors_5pct not measured: the deck ran only the 16-bit m = 10% pattern (only_pat10 = 1)
"""


def run_folder(tmp_path, name, runs):
    """runs: {(bench, corner): log text or None (no command.log)}"""
    top = tmp_path / name
    for (bench, corner), text in runs.items():
        d = top / "spec" / bench / corner
        d.mkdir(parents=True)
        if text is not None:
            (d / "command.log").write_text(text)
    return str(top)


def run(*args):
    return subprocess.run([sys.executable, TOOL, "test run", *args], capture_output=True, text=True)


def row(out, bench, corner):
    hits = [ln for ln in out.splitlines() if ln.startswith(f"| {bench} | {corner} |")]
    assert len(hits) == 1, out
    return [c.strip() for c in hits[0].strip("|").split("|")]


def test_same_and_differing_in_both_orders(tmp_path):
    f = run_folder(tmp_path, "a", {
        ("dr3_base", "tt"): LOG.format(gap=20.1, drift=-5, code=9, errs=0),
        ("dr3_late", "tt"): LOG.format(gap=150.0, drift=-40, code=9, errs=0),
        ("dr3_base", "ss_cold"): LOG.format(gap=20.1, drift=-5, code=9, errs=0),
        ("dr3_late", "ss_cold"): LOG.format(gap=150.0, drift=-40, code=9, errs=3),
        ("dr3_base", "ff_hot"): LOG.format(gap=20.1, drift=-5, code=9, errs=2),
        ("dr3_late", "ff_hot"): LOG.format(gap=150.0, drift=-40, code=10, errs=0),
    })
    r = run(f"1 mA={f}")
    assert r.returncode == 0, r.stderr
    late_tt = row(r.stdout, "dr3_late", "tt")
    assert late_tt[2:5] == ["0", "35.48", "9"] and late_tt[5] == "150.00" and late_tt[-1] == "same"
    assert row(r.stdout, "dr3_late", "ss_cold")[-1].startswith("differs: 3 against 0 bits")  # more errors
    assert row(r.stdout, "dr3_late", "ff_hot")[-1].startswith("differs: 0 against 2 bits")   # fewer errors
    assert "code 10 against 9" in row(r.stdout, "dr3_late", "ff_hot")[-1]
    assert row(r.stdout, "dr3_base", "tt")[-1] == "(reference)"
    assert "1 of 3 variants decode the same as dr3_base at 1 mA." in r.stdout


def test_failed_and_missing_runs_are_listed_not_dropped(tmp_path):
    f = run_folder(tmp_path, "b", {
        ("dr3_base", "tt"): LOG.format(gap=20.1, drift=-5, code=9, errs=0),
        ("dr3_late", "tt"): "chain.py: measurement failed: READY never rises after VREG reached 1.6 V\n",
        ("dr3_ramp100", "tt"): None,
        ("dr3_late_ramp100", "tt"): LOG.format(gap=150.0, drift=-40, code="nan?", errs=0),
    })
    r = run(f"0 mA={f}")
    assert r.returncode == 0, r.stderr
    assert row(r.stdout, "dr3_late", "tt")[-1].startswith("failed: chain.py: measurement failed")
    assert row(r.stdout, "dr3_late", "tt")[2] == "-"          # no bit errors read as zero
    assert row(r.stdout, "dr3_ramp100", "tt")[-1].startswith("failed: no command.log")
    assert "is no number" in row(r.stdout, "dr3_late_ramp100", "tt")[-1]


def test_reference_failed_is_said(tmp_path):
    f = run_folder(tmp_path, "c", {
        ("dr3_base", "tt"): "chain: ngspice exited with 1 on main.sp\n",
        ("dr3_late", "tt"): LOG.format(gap=150.0, drift=-40, code=9, errs=0),
    })
    r = run(f"1 mA={f}")
    assert r.returncode == 0, r.stderr
    assert row(r.stdout, "dr3_late", "tt")[-1].startswith("no reference")


def test_empty_or_missing_folder_fails(tmp_path):
    assert run(f"1 mA={tmp_path / 'none'}").returncode != 0
    empty = tmp_path / "empty"
    (empty / "spec").mkdir(parents=True)
    assert run(f"1 mA={empty}").returncode != 0
    assert run("no-equals-sign").returncode != 0

"""tools/chain_mc.py: the mismatch samples' table from a signoff sim folder (known answers, the most errors
picked in both orders, a failed step, a missing or garbled log, a folder with no sample run)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "chain_mc.py")

LOG = """chain: ngspice -b drive.sp
drive_steps = 5
emf_v = {emf}
vrect_err_pct = 0.05
vave_ready_v = 0.801
search_us = 35.480
trim_code = {code}
ripple_mv = 15.60
bit_errors = {errs}
latency_ns = 502.0
# bits in error in the 16-bit m = 10% pattern, first bit 0: {bits}
"""


def run_folder(tmp_path, runs):
    """runs: {folder name under spec/chain_mc: log text or None (no command.log)}"""
    top = tmp_path / "out"
    for name, text in runs.items():
        d = top / "spec" / "chain_mc" / name
        d.mkdir(parents=True)
        if text is not None:
            (d / "command.log").write_text(text)
    return str(top)


def run(folder):
    return subprocess.run([sys.executable, TOOL, "test run", folder], capture_output=True, text=True)


def row(out, corner, n):
    hits = [ln for ln in out.splitlines() if ln.startswith(f"| {corner} | {n} |")]
    assert len(hits) == 1, out
    return [c.strip() for c in hits[0].strip("|").split("|")]


def summary(out, corner):
    hits = [ln for ln in out.splitlines() if ln.startswith(f"- {corner}:")]
    assert len(hits) == 1, out
    return hits[0]


def test_known_answers_and_the_most_errors_in_both_orders(tmp_path):
    f = run_folder(tmp_path, {
        "tt_pat10_only_1_sample_1": LOG.format(emf=0.5433, code=9, errs=0, bits="none"),
        "tt_pat10_only_1_sample_2": LOG.format(emf=0.5430, code=9, errs=1, bits="6"),
        # ss_cold: more errors first, then fewer; ff_hot: fewer first, then more
        "ss_cold_pat10_only_1_sample_1": LOG.format(emf=0.5073, code=10, errs=3, bits="1, 4, 7"),
        "ss_cold_pat10_only_1_sample_2": LOG.format(emf=0.5071, code=9, errs=1, bits="1"),
        "ff_hot_pat10_only_1_sample_1": LOG.format(emf=0.5532, code=9, errs=2, bits="6, 11"),
        "ff_hot_pat10_only_1_sample_2": LOG.format(emf=0.5534, code=8, errs=8, bits="0, 2, 3, 6, 8, 9, 10, 11"),
    })
    r = run(f)
    assert r.returncode == 0, r.stderr
    assert row(r.stdout, "tt", 1)[2:5] == ["0", "none", "9"] and row(r.stdout, "tt", 1)[-1] == "decodes"
    assert row(r.stdout, "tt", 2)[2:4] == ["1", "6"] and row(r.stdout, "tt", 2)[-1] == "bits lost"
    assert row(r.stdout, "ss_cold", 1)[6] == "0.507"
    assert "1 of 2 samples decode" in summary(r.stdout, "tt")
    assert "0 of 2 samples decode" in summary(r.stdout, "ss_cold")
    assert "ran 3;" in summary(r.stdout, "ss_cold")   # the first of two samples is the worse
    assert "ran 8;" in summary(r.stdout, "ff_hot")    # the second of two samples is the worse
    # corners in the order tt, ss_cold, ff_hot
    lines = r.stdout.splitlines()
    assert lines.index(summary(r.stdout, "tt")) < lines.index(summary(r.stdout, "ss_cold")) \
        < lines.index(summary(r.stdout, "ff_hot"))


def test_a_failed_step_and_a_missing_or_garbled_log_are_failures_not_zeros(tmp_path):
    f = run_folder(tmp_path, {
        "tt_sample_1": "drive bracket: emf 0.15 V to 0.65 V\nerror: drive: VRECT - vdd is -5.2 V at 0.15 V "
                       "and -4.5 V at 0.65 V of EMF, the same sign\n",
        "tt_sample_2": None,
        "tt_sample_3": LOG.format(emf=0.54, code=9, errs="abc", bits="none"),
        "tt_sample_4": LOG.format(emf=0.54, code=9, errs=0, bits="none"),
    })
    r = run(f)
    assert r.returncode == 0, r.stderr
    assert row(r.stdout, "tt", 1)[-1].startswith("failed: error: drive")
    assert row(r.stdout, "tt", 2)[-1].startswith("failed: no command.log")
    assert row(r.stdout, "tt", 3)[-1].startswith("failed: bit_errors is no number")
    assert "1 of 4 samples decode" in summary(r.stdout, "tt") and "runs that failed 3" in summary(r.stdout, "tt")


def test_no_sample_run_or_an_unknown_corner_fails(tmp_path):
    empty = run_folder(tmp_path, {"tt": LOG.format(emf=0.54, code=9, errs=0, bits="none")})
    r = run(empty)
    assert r.returncode != 0 and "no sample run" in r.stderr
    r = run(str(tmp_path / "nowhere"))
    assert r.returncode != 0 and "no " in r.stderr
    odd = tmp_path / "odd"
    (odd / "spec" / "chain_mc" / "nokit_corner_sample_1").mkdir(parents=True)
    r = run(str(odd))
    assert r.returncode != 0 and "names none of the corners" in r.stderr

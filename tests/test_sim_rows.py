"""tools/sim_rows.py: a signoff sim log judged against the open list (known answers, bad input)."""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import sim_rows  # noqa: E402

MET = "row bit_errors, met on the schematic: 0 bits (at most 0) at tt\n"
MISS = "row decode_runs, missed on the schematic: 1 bits (at most 0) at tt\n"
NOTM = "row search_time, not measured: 1 of 1 runs gave no value: at tt, READY never rises\n"
KEYS = {"suwave:spec:decode_runs", "dr3_variants"}


def test_all_met_passes():
    code, out = sim_rows.judge(MET, KEYS, 0)
    assert code == 0 and "0 missed" in out[-1]


def test_missed_row_on_the_list_passes_even_with_signoff_failing():
    code, out = sim_rows.judge(MET + MISS, KEYS, 1)
    assert code == 0
    assert any("decode_runs: missed (on the open list)" in ln for ln in out)


def test_missed_row_not_on_the_list_fails():
    code, out = sim_rows.judge(MISS.replace("decode_runs", "bit_errors_5pct"), KEYS, 1)
    assert code == 1
    assert any("NOT on the open list" in ln for ln in out)


def test_a_key_without_the_spec_prefix_does_not_count():
    # the open list's key for a row is suwave:spec:ROW; a bare row name (a cell's key) is not it
    code, _ = sim_rows.judge(MISS.replace("decode_runs", "dr3_variants"), KEYS, 1)
    assert code == 1


def test_not_measured_fails():
    code, _ = sim_rows.judge(MET + NOTM, KEYS, 1)
    assert code == 1


def test_signoff_failing_with_no_missed_row_fails():
    code, out = sim_rows.judge(MET, KEYS, 2)
    assert code == 1 and "the run failed" in out[-2]


def test_log_with_no_row_line_fails():
    code, _ = sim_rows.judge("chain tt: ngspice: something broke\n", KEYS, 0)
    assert code == 1


def test_command_line_reads_files(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text(MET + MISS)
    pend = tmp_path / "pending"
    pend.write_text("# comment\nsuwave:spec:decode_runs   1 bit at tt\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sim_rows.py"), str(log), str(pend), "1"],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "sim_rows.py"), str(tmp_path / "none"),
                        str(pend), "0"], capture_output=True, text=True)
    assert r.returncode != 0


def test_missed_stretch_row_gates_nothing_but_is_printed():
    stretch_miss = "row bit_errors_5pct, missed on the schematic: 7 bits (at most 0) at tt\n"
    code, out = sim_rows.judge(MET + stretch_miss, KEYS, 1, stretch={"bit_errors_5pct"})
    assert code == 0
    assert any("stretch row" in ln for ln in out)
    code, _ = sim_rows.judge(MET + stretch_miss, KEYS, 1)          # not known as stretch: not listed
    assert code == 1


def test_stretch_rows_are_read_from_the_configuration_and_its_include():
    names = sim_rows.stretch_rows(os.path.join(ROOT, "signoff", "suwave.toml"))
    assert {"bit_errors_5pct", "untrimmed_index"} <= names and "bit_errors" not in names

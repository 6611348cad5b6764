"""benches/logic.sh and tb/sar_tb.sv on bad input: a garbled or empty case list, a missing one, a compiler
that warns, a simulator that prints no figure. Each must fail (non-zero exit), never pass or print zero."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def sar_tb(tmp_path_factory):
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus Verilog is not on PATH"
    out = str(tmp_path_factory.mktemp("sar_tb") / "sar_tb.vvp")
    r = subprocess.run(["iverilog", "-g2012", "-o", out, "-s", "sar_tb", "rtl/sar.sv", "tb/sar_tb.sv"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


def run_tb(vvp, cases):
    r = subprocess.run(["vvp", "-n", vvp, "+cases=" + cases], cwd=ROOT, capture_output=True, text=True)
    m = re.findall(r"^failures = (\d+)$", r.stdout, re.M)
    return r, [int(x) for x in m]


def test_garbled_lines_each_counted_and_fatal(sar_tb):
    r, figs = run_tb(sar_tb, os.path.join(CASES, "sar_cases_garbled.txt"))
    assert r.returncode != 0
    assert figs == [11]                      # 11 bad lines after the one good case
    bad = re.findall(r"^FAIL cases line (\d+):", r.stdout, re.M)
    assert [int(x) for x in bad] == list(range(4, 15))
    assert "case ok_b05: search: READY after 38 clocks, final code 6" in r.stdout  # the good line still runs


def test_empty_list_fails(sar_tb):
    r, figs = run_tb(sar_tb, os.path.join(CASES, "sar_cases_empty.txt"))
    assert r.returncode != 0
    assert figs == [1]
    assert "no case in" in r.stdout


def test_missing_list_fails(sar_tb, tmp_path):
    r, figs = run_tb(sar_tb, str(tmp_path / "nokit_cases.txt"))
    assert r.returncode != 0
    assert figs == [1]
    assert "cannot open the case list" in r.stdout


def fake_tools(tmp_path, iverilog_body, vvp_body):
    """A PATH whose iverilog and vvp are stand-ins, ahead of the real ones."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for name, body in (("iverilog", iverilog_body), ("vvp", vvp_body)):
        p = bindir / name
        p.write_text("#!/usr/bin/env bash\n" + body + "\n")
        p.chmod(0o755)
    env = dict(os.environ, PATH=str(bindir) + os.pathsep + os.environ["PATH"], SIGNOFF_DIR=str(tmp_path / "run"))
    return env


def run_script(env):
    return subprocess.run(["bash", "benches/logic.sh"], cwd=ROOT, capture_output=True, text=True, env=env)


def test_script_fails_on_a_warning(tmp_path):
    env = fake_tools(tmp_path, 'echo "tb/sar_tb.sv:1: warning: implicit definition of wire x."; exit 0',
                     'echo "failures = 0"; echo "unknown_outputs = 0"')
    r = run_script(env)
    assert r.returncode != 0
    assert "warned" in r.stderr


def test_script_fails_on_a_compile_error(tmp_path):
    env = fake_tools(tmp_path, 'echo "tb/sar_tb.sv:1: syntax error"; exit 2', 'echo "failures = 0"')
    r = run_script(env)
    assert r.returncode != 0
    assert "iverilog exited with 2" in r.stderr


def test_script_fails_without_the_figure(tmp_path):
    env = fake_tools(tmp_path, "exit 0", 'echo "sar_tb: 0 cases"; exit 0')
    r = run_script(env)
    assert r.returncode != 0
    assert 'did not print "failures = N" exactly once' in r.stderr


def test_script_fails_on_a_twice_printed_figure(tmp_path):
    env = fake_tools(tmp_path, "exit 0", 'echo "failures = 0"; echo "failures = 3"')
    r = run_script(env)
    assert r.returncode != 0


def test_script_fails_when_the_simulator_fails(tmp_path):
    env = fake_tools(tmp_path, "exit 0", 'echo "failures = 0"; exit 1')
    r = run_script(env)
    assert r.returncode != 0
    assert "vvp exited with 1" in r.stderr

"""tools/crossings.py: the crossings table from signoff sim folders (known answers, misses, bad input)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "crossings.py")
CONFIG = os.path.join(ROOT, "tests", "cases", "crossings", "config.toml")


def folder(tmp_path, values, corners=("x_a", "x_b"), header="row,where,value,unit,netlist"):
    for c in corners:
        d = tmp_path / "spec" / "bench1" / c
        d.mkdir(parents=True)
        (d / "run.sp").write_text("* run\n")
    if values is not None:
        (tmp_path / "spec" / "values.csv").write_text(header + "\n" + "".join(v + "\n" for v in values))
    return str(tmp_path)


def run(*folders):
    return subprocess.run([sys.executable, TOOL, CONFIG, "test run", *folders], capture_output=True, text=True)


def rows(out):
    return [ln for ln in out.splitlines() if ln.startswith("| `")]


def test_met_and_missed_in_both_orders(tmp_path):
    f = folder(tmp_path, ["low_row,x_a,1.52,V,schematic", "low_row,x_b,1.48,V,schematic",
                          "high_row,x_a,120,us,schematic", "high_row,x_b,80,us,schematic",
                          "wish_row,x_a,3,,schematic", "wish_row,x_b,0,,schematic"])
    r = run(f)
    assert r.returncode == 0, r.stderr
    got = {(ln.split("|")[1].strip(), ln.split("|")[3].strip()): ln for ln in rows(r.stdout)}
    assert "| met on the schematic" in got[("`low_row`", "x_a")]
    assert "missed on the schematic" in got[("`low_row`", "x_b")]      # 1.48 < 1.5: a lower limit
    assert "missed on the schematic" in got[("`high_row`", "x_a")]     # 120 > 100: an upper limit
    assert "| met on the schematic" in got[("`high_row`", "x_b")]
    assert "missed (stretch)" in got[("`wish_row`", "x_a")]


def test_a_corner_without_a_figure_is_a_miss(tmp_path):
    f = folder(tmp_path, ["low_row,x_a,1.6,V,schematic"])
    r = run(f)
    assert r.returncode == 0, r.stderr
    line = [ln for ln in rows(r.stdout) if "`low_row`" in ln and "x_b" in ln]
    assert line and "no figure" in line[0]


def test_missing_values_fail(tmp_path):
    r = run(folder(tmp_path, None))
    assert r.returncode != 0 and "no " in r.stderr


@pytest.mark.parametrize("bad", ["row,where,value\nlow_row,x_a,1.6\n", "low_row,x_a,abc,V,schematic"])
def test_garbled_values_fail(tmp_path, bad):
    f = folder(tmp_path, [])
    (tmp_path / "spec" / "values.csv").write_text(bad if bad.startswith("row") else
                                                  "row,where,value,unit,netlist\n" + bad + "\n")
    r = run(f)
    assert r.returncode != 0


def test_command_bench_folders_and_rows_at_a_value(tmp_path):
    """A command bench's run folder holds command.log, not run.sp; a row with `at` reads the folders that
    signoff names with its value (x_a_iload_0), the other rows the plain ones, and neither the other's."""
    for c in ("x_a", "x_a_iload_0"):
        d = tmp_path / "spec" / "bench1" / c
        d.mkdir(parents=True)
        (d / "command.log").write_text("ran\n")
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nlow_row,x_a,1.6,V,schematic\nlight_row,x_a iload=0,1.4,V,schematic\n")
    r = run(str(tmp_path))
    assert r.returncode == 0, r.stderr
    got = {(ln.split("|")[1].strip(), ln.split("|")[3].strip()): ln for ln in rows(r.stdout)}
    assert "| met on the schematic" in got[("`low_row`", "x_a")]
    assert "missed on the schematic" in got[("`light_row`", "x_a iload=0")]
    assert ("`low_row`", "x_a_iload_0") not in got and ("`light_row`", "x_a") not in got

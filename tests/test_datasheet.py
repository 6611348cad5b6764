"""tools/datasheet.py: a row measured at some corners shows those figures and names the corner without one."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tools"))
import datasheet  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]


@pytest.mark.parametrize("figures", [[("tt", 7.0), ("ff_hot", 8.0)], [("ff_hot", 8.0), ("tt", 7.0)]])
def test_upper_limit_worst_is_greatest_either_order(figures):
    assert datasheet.partial_worst({"max": 0}, figures, CORNERS) == ("8", "ff_hot; no figure at ss_cold")


@pytest.mark.parametrize("figures", [[("tt", 1.62), ("ss_cold", 1.55)], [("ss_cold", 1.55), ("tt", 1.62)]])
def test_lower_limit_worst_is_least_either_order(figures):
    assert datasheet.partial_worst({"min": 1.5}, figures, CORNERS) == ("1.55", "ss_cold; no figure at ff_hot")


def test_row_condition_counts_as_its_corner():
    got = datasheet.partial_worst({"max": 0}, [("tt iload=0", 1.0), ("ss_cold iload=0", 2.0)], CORNERS)
    assert got == ("2", "ss_cold iload=0; no figure at ff_hot")


def test_row_with_fewer_corners():
    assert datasheet.partial_worst({"max": 2, "corners": ["tt"]}, [("tt", 1.0)], CORNERS) == ("1", "tt")


def test_garbled_values_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nbit_errors,tt,seven,bits,schematic\n")
    with pytest.raises(SystemExit):
        datasheet.measured(str(tmp_path))


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet.measured(str(tmp_path))

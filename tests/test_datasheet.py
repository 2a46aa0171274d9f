"""Datasheet table and residual plot readers."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
import datasheet_table  # noqa: E402
import plot_residual  # noqa: E402

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("numbers", [[0.41, 0.17], [0.17, 0.41]])
def test_worst_of_a_maximum_is_the_largest(numbers):
    assert datasheet_table.worst({"max": 1.5}, numbers) == 0.41


@pytest.mark.parametrize("numbers", [[36.2, 27.3], [27.3, 36.2]])
def test_worst_of_a_minimum_is_the_smallest(numbers):
    assert datasheet_table.worst({"min": 40.0}, numbers) == 27.3


@pytest.mark.parametrize("numbers", [[140.0, 20.0], [20.0, 140.0]])
def test_worst_of_a_window_is_farthest_from_its_middle(numbers):
    assert datasheet_table.worst({"min": 0.0, "max": 150.0}, numbers) == 140.0


def test_cell_takes_its_own_corner():
    found = datasheet_table.values(CASES / "datasheet_values.csv")["cc_residual"]
    row = {"min": 0.0, "max": 150.0}
    assert datasheet_table.cell(row, found, "tt") == "140 (worst of 2)"
    assert datasheet_table.cell(row, found, "ss_cold") == "160"
    assert datasheet_table.cell(row, found, "ff_hot") == ""


def test_missing_values_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.values(tmp_path / "values.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        datasheet_table.values(empty)


def test_residuals_by_corner_and_cp():
    found = plot_residual.residuals(CASES / "datasheet_values.csv")
    assert ("tt", 0.7, 140.0) in found and ("ss_cold", 0.7, 160.0) in found and len(found) == 3


def test_residual_without_cp_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\ncc_residual,tt,90.0,fF,schematic\n")
    with pytest.raises(SystemExit):
        plot_residual.residuals(garbled)

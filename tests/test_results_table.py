"""README results table on hand-made rows"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import results_table  # noqa: E402


def test_margin_of_a_window():
    row = {"min": 0.582, "max": 0.618}
    assert results_table.margin(row, 0.600) == pytest.approx(0.018)
    assert results_table.margin(row, 0.615) == pytest.approx(0.003)
    assert results_table.margin(row, 0.620) == pytest.approx(-0.002)


def test_margin_of_one_side():
    assert results_table.margin({"max": 1.95}, 1.8) == pytest.approx(0.15)
    assert results_table.margin({"min": 45}, 60) == pytest.approx(15)


def test_worst_is_the_least_margin():
    row = {"max": 50}
    values = [(40.2, "ss_cold"), (44.2, "ss_cold temp=125"), (33.0, "ff_hot")]
    assert results_table.worst(row, values) == (44.2, "ss_cold temp=125")


def test_missing_values_stop(tmp_path):
    with pytest.raises(SystemExit, match="values.csv: no such file"):
        results_table.read_values(tmp_path)

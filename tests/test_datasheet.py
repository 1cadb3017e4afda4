"""Datasheet run reading on synthetic folders"""

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet  # noqa: E402

NOISE_RUNS = {"tt_vdd_3.3": 2e-6, "ss_cold_vdd_3.3": 3e-6, "ff_hot_vdd_3.3": 1e-6}


def noise_folder(root):
    for name, density in NOISE_RUNS.items():
        run = root / "spec" / "noise" / name
        run.mkdir(parents=True)
        (run / "noise_density.txt").write_text("".join(f" {frequency:e}  {density:e}\n" for frequency in (10, 100, 1e3)))
    return root


def runs(root, capsys):
    _, corners = datasheet.specification()
    found = datasheet.Runs([root], corners)
    capsys.readouterr()
    return found


# Noise density

def test_noise_in_corner_order(tmp_path, capsys):
    found = datasheet.noise_densities(runs(noise_folder(tmp_path), capsys))
    assert [path.name for path, _, _ in found] == ["tt_vdd_3.3", "ss_cold_vdd_3.3", "ff_hot_vdd_3.3"]
    assert found[0][1] == [10, 100, 1e3]
    assert found[1][2] == pytest.approx([3000, 3000, 3000])


def test_noise_missing_file_stops(tmp_path, capsys):
    (noise_folder(tmp_path) / "spec/noise/ss_cold_vdd_3.3/noise_density.txt").unlink()
    with pytest.raises(datasheet.DatasheetError, match="holds no noise_density.txt"):
        datasheet.noise_densities(runs(tmp_path, capsys))


def test_noise_missing_run_stops(tmp_path, capsys):
    shutil.rmtree(noise_folder(tmp_path) / "spec/noise/ff_hot_vdd_3.3")
    with pytest.raises(datasheet.DatasheetError, match="no noise run at ff_hot"):
        datasheet.noise_densities(runs(tmp_path, capsys))


# Netlist of a bench

def cells_folder(root, name, blocks):
    run = root / name
    run.mkdir(parents=True)
    (run / "cells.spice").write_text("".join(f"* {block}, extracted by Magic\n.subckt {block}\n.ends\n" for block in blocks))
    return run


def test_netlist_names_every_extracted_block(tmp_path):
    run = cells_folder(tmp_path, "all", datasheet.ANALOG_BLOCKS)
    assert datasheet.netlist([run]) == "extracted blocks"


def test_netlist_names_some_extracted_blocks(tmp_path):
    run = cells_folder(tmp_path, "some", ["pregap_ota", "pregap_bias"])
    assert datasheet.netlist([run]) == "extracted bias, ota"


def test_netlist_names_schematics(tmp_path):
    run = cells_folder(tmp_path, "none", [])
    assert datasheet.netlist([run]) == "schematic"


def test_netlist_without_cells_stops(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="holds no cells.spice"):
        datasheet.netlist([tmp_path])

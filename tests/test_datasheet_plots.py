"""Readers of the datasheet's plot script."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots as plots  # noqa: E402


def test_wrdata_columns_are_read_in_order(tmp_path):
    path = tmp_path / "response.dat"
    path.write_text("1 -0.2 1 -0.3\n10 -0.5 10 -3.1\n100 -3.0 100 -31\n")
    frequency, gain, phase = plots.read_columns(path, 2)
    assert list(frequency) == [1, 10, 100]
    assert list(gain) == [-0.2, -0.5, -3.0]
    assert list(phase) == [-0.3, -3.1, -31]


@pytest.mark.parametrize("text", ["1 2 3\n4 5 6\n", "1 x 1 2\n2 3 2 4\n", ""])
def test_wrdata_with_the_wrong_shape_or_text_fails(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_columns(path, 2)


def test_missing_files_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.dat", 2)
    with pytest.raises(plots.PlotError):
        plots.read_csv(tmp_path / "absent.csv", ["m"])
    with pytest.raises(plots.PlotError):
        plots.chain_samples(tmp_path / "absent.csv")


def test_csv_columns_by_name_with_empty_cells(tmp_path):
    path = tmp_path / "thd.csv"
    path.write_text("m,thd_model_pct,thd_transistor_pct\n0.1,0.12,\n0.5,0.6,0.65\n")
    columns = plots.read_csv(path, ["m", "thd_transistor_pct"])
    assert list(columns["m"]) == [0.1, 0.5]
    assert np.isnan(columns["thd_transistor_pct"][0]) and columns["thd_transistor_pct"][1] == 0.65


@pytest.mark.parametrize("text", ["x,other\n0.1,2\n", "m\nabc\n", "m\n"])
def test_csv_without_the_column_or_with_text_fails(tmp_path, text):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_csv(path, ["m"])


def test_chain_samples_take_only_the_mismatch_rows(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nfc_calibrated,tt,250.7,Hz,x\n"
                    "fc_mismatch,tt sample 1,249.9,Hz,x\nfc_mismatch,tt sample 2,252.8,Hz,x\n"
                    "q,tt sample 1,0.71,,x\n")
    assert list(plots.chain_samples(path)) == [249.9, 252.8]
    path.write_text("row,where,value,unit,netlist\nfc_calibrated,tt,250.7,Hz,x\n")
    with pytest.raises(plots.PlotError):
        plots.chain_samples(path)


def test_settled_steps_drop_short_levels_only():
    time = np.array([0, 1e-3, 1.0000005e-3, 2e-3, 3e-3])
    code = np.array([32, 56, 40, 40, 36])
    kept_time, kept_code = plots.settled_steps(time, code)
    assert list(kept_code) == [32, 40, 36]
    assert list(kept_time) == [0, 1.0000005e-3, 3e-3]

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

SCRIPTS = pathlib.Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))
import ab_branches_table
from mismatch_table import SplitError

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "ab_branches"
ROOT_TWO = math.sqrt(2)


@pytest.fixture
def runs(tmp_path):
    return pathlib.Path(shutil.copytree(CASE, tmp_path / "runs"))


def run_log(folder, bench, number):
    return folder / bench / "spec" / bench / f"tt_sample_{number}" / "run.log"


def replace_in_log(folder, bench, number, old, new):
    log = run_log(folder, bench, number)
    text = log.read_text()
    assert old in text, f"{old!r} is not in {log}"
    log.write_text(text.replace(old, new))


# two samples a bench: copies +1.5 and -0.5 %, mirror gains 1.02 and 1.00, cores +2 and -2 %
def test_known_record():
    result = ab_branches_table.record(CASE)
    parts = {bench: (mean, deviation) for _, bench, mean, deviation in result["parts"]}
    assert parts["ab_splitter"] == pytest.approx((0.5, ROOT_TWO), rel=1e-6)
    # the output mirror subtracts: a gain of 1.02 is -2 % of difference
    assert parts["ab_mirror"] == pytest.approx((-1.0, ROOT_TWO), rel=1e-6)
    assert parts["ab_cores"] == pytest.approx((0.0, 2 * ROOT_TWO), abs=1e-6)
    assert result["root_sum"] == pytest.approx(math.sqrt(12), rel=1e-6)
    assert result["mean_sum"] == pytest.approx(-0.5, rel=1e-6)
    assert result["delta_mean"] == pytest.approx(1.0, rel=1e-6)
    assert result["delta_sigma"] == pytest.approx(2 * ROOT_TWO, rel=1e-6)
    assert result["offset_mean"] == pytest.approx(-0.1, rel=1e-6)
    assert result["offset_sigma"] == pytest.approx(0.2 * ROOT_TWO, rel=1e-6)
    assert result["single_core_pct"] == pytest.approx(100 * 0.01 * ROOT_TWO / 0.99, rel=1e-6)
    assert result["samples"] == {"ab_branches": 2, "ab_splitter": 2, "ab_mirror": 2, "ab_cores": 2}
    assert result["core"] == {"ab_branches": "schematic", "ab_cores": "schematic"}


def test_rendered_harmonic():
    text = ab_branches_table.render(ab_branches_table.record(CASE), "commit 1768c4e")
    # 3 sigma of 8.49 % gives 0.083 * 8.49 = 0.70 %, and with the mean of 1 % 0.79 %
    assert "Δ at 3σ is 8.49 %" in text
    assert "0.70 % at 3σ against 0.58 %" in text
    assert "0.79 % with the mean added" in text
    assert "lpf2_core is schematic in ab_branches and ab_cores" in text
    assert text.startswith(ab_branches_table.BEGIN) and text.rstrip().endswith(ab_branches_table.END)


# the same spread with the mean of the difference negative
def test_negative_mean(runs):
    replace_in_log(runs, "ab_branches", 1, "delta_pct = 3.0", "delta_pct = -3.0")
    replace_in_log(runs, "ab_branches", 2, "delta_pct = -1.0", "delta_pct = 1.0")
    result = ab_branches_table.record(runs)
    assert result["delta_mean"] == pytest.approx(-1.0, rel=1e-6)
    assert result["delta_sigma"] == pytest.approx(2 * ROOT_TWO, rel=1e-6)
    assert "0.79 % with the mean added" in ab_branches_table.render(result, "commit 1768c4e")


def test_extracted_core(runs):
    netlists = runs / "ab_cores" / "netlists"
    (netlists / "lpf2_core.schematic.spice").rename(netlists / "lpf2_core.extracted.spice")
    result = ab_branches_table.record(runs)
    assert result["core"] == {"ab_branches": "schematic", "ab_cores": "extracted"}
    text = ab_branches_table.render(result, "commit 1768c4e")
    assert "schematic in ab_branches and extracted in ab_cores" in text


def test_missing_sample(runs):
    run_log(runs, "ab_mirror", 2).unlink()
    with pytest.raises(SplitError):
        ab_branches_table.record(runs)


def test_missing_bench(runs):
    shutil.rmtree(runs / "ab_cores" / "spec")
    with pytest.raises(SplitError):
        ab_branches_table.record(runs)


# a figure renamed, garbled, not a number or of the wrong sign in one sample's log
@pytest.mark.parametrize("bench, sample, old, new, message", [
    ("ab_splitter", 1, "delta_copies_pct", "delta_copies", "delta_copies_pct"),
    ("ab_branches", 2, "delta_pct = -1.0000000000e+00", "delta_pct = -1.0e+0O", "not a number"),
    ("ab_cores", 1, "gain_core_p = 9.8000000000e-01", "gain_core_p = nan", None),
    ("ab_mirror", 1, "gain_mirror = 1.02", "gain_mirror = -1.02", "not positive"),
])
def test_bad_figure(runs, bench, sample, old, new, message):
    replace_in_log(runs, bench, sample, old, new)
    with pytest.raises(SplitError, match=message):
        ab_branches_table.record(runs)


def test_missing_core_netlist(runs):
    shutil.rmtree(runs / "ab_branches" / "netlists")
    with pytest.raises(SplitError, match="lpf2_core"):
        ab_branches_table.record(runs)


def test_write_between_markers(runs, tmp_path):
    document = tmp_path / "mismatch.rst"
    document.write_text(f"Title\n=====\n\n{ab_branches_table.BEGIN}\nstale table\n{ab_branches_table.END}\n\nAfter\n")
    command = [sys.executable, str(SCRIPTS / "ab_branches_table.py"), str(runs), "--write", str(document)]
    subprocess.run(command, check=True)
    text = document.read_text()
    assert "stale table" not in text and "Runs on commit 1768c4e" in text and text.endswith("\n\nAfter\n")


def test_command_fails_without_runs(tmp_path):
    command = [sys.executable, str(SCRIPTS / "ab_branches_table.py"), str(tmp_path / "absent")]
    completed = subprocess.run(command, capture_output=True, text=True)
    assert completed.returncode != 0 and "absent" in completed.stderr


def test_command_fails_without_markers(runs, tmp_path):
    document = tmp_path / "mismatch.rst"
    document.write_text("no markers\n")
    command = [sys.executable, str(SCRIPTS / "ab_branches_table.py"), str(runs), "--write", str(document)]
    assert subprocess.run(command, capture_output=True).returncode != 0
    assert document.read_text() == "no markers\n"

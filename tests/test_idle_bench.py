import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import idle_bench  # noqa: E402
from measure import MeasurementError  # noqa: E402
from model_bench import BenchError, inline, set_parameters  # noqa: E402


def write_supply(path, t, current):
    np.savetxt(path, np.column_stack([t, current]))


def two_levels(t_step, before, after):
    t = np.arange(0, 15e-3, 5e-6)
    return t, np.where(t < t_step, before, after)


# window currents

def test_each_window_reads_its_own_level(tmp_path):
    t, current = two_levels(12.5e-3, -0.2e-6, -0.35e-6)
    write_supply(tmp_path / "idle.dat", t, current)
    windows = {"idd": (11.5e-3, 12.0e-3), "idd_ab": (14.0e-3, 14.5e-3)}
    result = idle_bench.window_currents(tmp_path / "idle.dat", windows)
    assert result["idd"] == pytest.approx(0.2, rel=1e-6)
    assert result["idd_ab"] == pytest.approx(0.35, rel=1e-6)


def test_a_window_across_a_change_fails(tmp_path):
    t, current = two_levels(11.8e-3, -0.2e-6, -0.35e-6)
    write_supply(tmp_path / "idle.dat", t, current)
    with pytest.raises(MeasurementError, match="moves"):
        idle_bench.window_currents(tmp_path / "idle.dat", {"idd": (11.5e-3, 12.0e-3)})


def test_a_supply_that_takes_current_fails(tmp_path):
    t = np.arange(0, 15e-3, 5e-6)
    write_supply(tmp_path / "idle.dat", t, np.full_like(t, 0.2e-6))
    with pytest.raises(MeasurementError, match="not a load current"):
        idle_bench.window_currents(tmp_path / "idle.dat", {"idd": (11.5e-3, 12.0e-3)})


def test_a_record_that_ends_before_the_window_fails(tmp_path):
    t = np.arange(0, 11.9e-3, 5e-6)
    write_supply(tmp_path / "idle.dat", t, np.full_like(t, -0.2e-6))
    with pytest.raises(MeasurementError, match="not inside the record"):
        idle_bench.window_currents(tmp_path / "idle.dat", {"idd": (11.5e-3, 12.0e-3)})


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        idle_bench.window_currents(tmp_path / "idle.dat", {"idd": (11.5e-3, 12.0e-3)})


def test_an_ngspice_message_in_place_of_the_record_fails(tmp_path):
    (tmp_path / "idle.dat").write_text("Error: no such vector supply\n")
    with pytest.raises(MeasurementError, match="cannot read"):
        idle_bench.window_currents(tmp_path / "idle.dat", {"idd": (11.5e-3, 12.0e-3)})


# figures

def test_each_window_gets_the_logic_leakage_added():
    figures = idle_bench.combine({"idd": 0.2, "idd_ab": 0.3}, 0.05)
    assert figures == pytest.approx({"idd_analog_ua": 0.2, "idd_ab_analog_ua": 0.3, "idd_logic_ua": 0.05,
                                     "idd_ua": 0.25, "idd_ab_ua": 0.35})


@pytest.mark.parametrize("done, code5", [(0.0, 1.8), (0.01, 1.79)])
def test_a_copy_in_reset_passes(done, code5):
    idle_bench.check_reset({"done_v": done, "code5_v": code5}, 1.8)


@pytest.mark.parametrize("done, code5", [(1.8, 1.8), (0.0, 0.0), (0.9, 0.9), (float("nan"), 1.8)])
def test_a_copy_out_of_reset_fails(done, code5):
    with pytest.raises(BenchError, match="not in reset"):
        idle_bench.check_reset({"done_v": done, "code5_v": code5}, 1.8)


# decks and environment

def test_the_whole_ip_run_takes_its_stop_time():
    text = set_parameters(inline(ROOT / "benches" / "idle_ip.sp"), {"t_stop": 14.5e-3})
    assert ".param t_stop=0.0145" in text


def test_the_bench_without_signoff_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/idle_bench.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "idle_bench" in result.stderr

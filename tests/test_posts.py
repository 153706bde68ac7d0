import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests"))
from test_measure import search_record, section

sys.path.insert(0, str(ROOT / "benches"))
from measure import corner_hz as measure_corner

# script, its arguments, the record it reads and the number of vectors in it
POSTS = {
    "chain": (["benches/chain_post.py", "chain.dat", "10.8e-3"], "chain.dat", 2),
    "chain_ab": (["benches/chain_post.py", "chain.dat", "10.8e-3", "40.9e-3"], "chain.dat", 2),
    "chain_levels": (["benches/chain_post.py", "chain.dat", "10.8e-3", "75e-3", "40.9e-3"], "chain.dat", 2),
    "recal": (["benches/chain_post.py", "recal.dat", "26.4e-3"], "recal.dat", 2),
    "decisions": (["benches/decisions_post.py"], "decisions.dat", 4),
    "step": (["benches/step_post.py"], "step.dat", 1),
    "thd": (["benches/thd_post.py"], "thd.dat", 2),
}


def write_wrdata(path, t, *vectors):
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (t, vector)]))


def run_post(name, folder, vdd="1.8"):
    arguments, _, _ = POSTS[name]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


# records with a known answer

def tone_record(tone_start, t_end):
    t = np.arange(0, t_end, 5e-6)
    tones = sum(1.25e-9 * np.sin(2 * np.pi * f * (t - tone_start)) for f in (50, 150, 250, 350))
    x = 10e-9 + tones * (t >= tone_start)
    _, y, _ = signal.lsim(section(), x - 10e-9, t)
    return t, x, 10e-9 + y


def test_chain_post_reads_an_ideal_section(tmp_path):
    t, x, y = tone_record(10.8e-3, 41e-3)
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = figures(run_post("chain", tmp_path))
    assert result["fc_hz"] == pytest.approx(250, rel=2e-3)
    assert result["q"] == pytest.approx(0.7071, rel=2e-3)
    assert result["gain_db"] == pytest.approx(0, abs=0.02)


def test_chain_post_reads_both_modes_and_the_settling(tmp_path):
    t, x, y = tone_record(10.8e-3, 67e-3)
    _, y_ab, _ = signal.lsim(section(f0=240, q=0.75), 0.9 * (x - 10e-9), t)
    after = t >= 40.9e-3
    y[after] = y_ab[after] - 10e-9 * np.exp(-(t[after] - 40.9e-3) / 0.8e-3)
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = figures(run_post("chain_ab", tmp_path))
    assert result["fc_hz"] == pytest.approx(250, rel=2e-3)
    assert result["q"] == pytest.approx(0.7071, rel=2e-3)
    assert result["fc_ab_hz"] == pytest.approx(float(measure_corner(240, 0.75)), rel=2e-3)
    assert result["q_ab"] == pytest.approx(0.75, rel=2e-3)
    assert result["gain_ab_db"] == pytest.approx(20 * np.log10(0.9), abs=0.02)
    assert result["settle_ab_ms"] == pytest.approx(0.8 * np.log(10 / 0.15), rel=0.02)


def test_chain_post_reads_the_window_at_the_lower_level(tmp_path):
    t, x, y = tone_record(10.8e-3, 101.2e-3)
    _, y_low, _ = signal.lsim(section(f0=262, q=0.68), 0.95 * (x - 10e-9), t)
    _, y_ab, _ = signal.lsim(section(f0=240, q=0.75), 0.9 * (x - 10e-9), t)
    low = (t >= 40.9e-3) & (t < 75e-3)
    y[low] = 10e-9 + y_low[low] + 2e-9 * np.exp(-(t[low] - 40.9e-3) / 0.8e-3)
    class_ab = t >= 75e-3
    y[class_ab] = y_ab[class_ab]
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = figures(run_post("chain_levels", tmp_path))
    assert result["fc_hz"] == pytest.approx(250, rel=2e-3)
    assert result["fc_ab_hz"] == pytest.approx(float(measure_corner(240, 0.75)), rel=2e-3)
    assert result["fc_low_level_hz"] == pytest.approx(float(measure_corner(262, 0.68)), rel=2e-3)
    assert result["q_low_level"] == pytest.approx(0.68, rel=2e-3)
    assert result["gain_low_level_db"] == pytest.approx(20 * np.log10(0.95), abs=0.02)


@pytest.mark.parametrize("ab_rise, level_change", [("75e-3", "30e-3"), ("60e-3", "40.9e-3")])
def test_chain_post_with_overlapping_windows_fails(ab_rise, level_change, tmp_path):
    t, x, y = tone_record(10.8e-3, 101.2e-3)
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = subprocess.run([sys.executable, "benches/chain_post.py", "chain.dat", "10.8e-3", ab_rise, level_change],
                            cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True,
                            text=True, timeout=120)
    assert_fails(result)


def test_chain_post_with_ab_inside_the_class_a_window_fails(tmp_path):
    t, x, y = tone_record(10.8e-3, 67e-3)
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = subprocess.run([sys.executable, "benches/chain_post.py", "chain.dat", "10.8e-3", "30e-3"], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True,
                            timeout=120)
    assert_fails(result)


def test_decisions_post_reads_a_clean_search(tmp_path):
    t, step, code = search_record(45)
    write_wrdata(tmp_path / "decisions.dat", t, np.zeros_like(t), code, step, np.zeros_like(t))
    assert figures(run_post("decisions", tmp_path)) == {"final_code": 45, "decision_errors": 0}


def step_records(folder):
    t = np.arange(0, 20e-3, 5e-6)
    _, y, _ = signal.lsim(section(), 1e-9 * (t >= 8e-3), t)
    write_wrdata(folder / "step.dat", t, 10e-9 + y)
    _, y_ab, _ = signal.lsim(section(q=1.0), -1e-9 * (t >= 8e-3), t)
    write_wrdata(folder / "step_ab.dat", t, y_ab)


def test_step_post_reads_the_overshoot_of_each_mode(tmp_path):
    step_records(tmp_path)
    result = figures(run_post("step", tmp_path))
    assert result["overshoot_pct"] == pytest.approx(4.32, abs=0.05)
    assert result["overshoot_ab_pct"] == pytest.approx(16.3, abs=0.1)


def test_step_post_without_the_class_ab_record_fails(tmp_path):
    step_records(tmp_path)
    (tmp_path / "step_ab.dat").unlink()
    assert_fails(run_post("step", tmp_path))


def test_thd_post_reads_a_known_harmonic(tmp_path):
    t = np.arange(0, 80e-3 + 2.5e-6, 5e-6)
    iout = 10e-9 + 5e-9 * np.sin(2 * np.pi * 50 * t) + 0.05e-9 * np.sin(2 * np.pi * 100 * t)
    write_wrdata(tmp_path / "thd.dat", t, np.zeros_like(t), iout)
    result = figures(run_post("thd", tmp_path))
    assert result["thd_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["h2_pct"] == pytest.approx(1.0, rel=1e-3)
    assert result["h3_pct"] < 1e-4


@pytest.mark.parametrize("second, third", [(0.6, 0.2), (0.2, 0.6)])
def test_thd_post_keeps_the_second_and_third_apart(tmp_path, second, third):
    t = np.arange(0, 80e-3 + 2.5e-6, 5e-6)
    iout = (10e-9 + 5e-9 * np.sin(2 * np.pi * 50 * t) + 0.05e-9 * second * np.cos(2 * np.pi * 100 * t)
            - 0.05e-9 * third * np.sin(2 * np.pi * 150 * t))
    write_wrdata(tmp_path / "thd.dat", t, np.zeros_like(t), iout)
    result = figures(run_post("thd", tmp_path))
    assert result["h2_pct"] == pytest.approx(second, rel=1e-3)
    assert result["h3_pct"] == pytest.approx(third, rel=1e-3)
    assert result["thd_pct"] == pytest.approx(np.hypot(second, third), rel=1e-3)


# missing and garbled records

@pytest.mark.parametrize("name", POSTS)
def test_post_without_its_record_fails(name, tmp_path):
    result = run_post(name, tmp_path)
    assert_fails(result)
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("name", POSTS)
def test_post_with_a_text_record_fails(name, tmp_path):
    _, record, _ = POSTS[name]
    (tmp_path / record).write_text("Error: no such vector i(vsup)\nngspice-45 done\n")
    assert_fails(run_post(name, tmp_path))


@pytest.mark.parametrize("name", POSTS)
def test_post_with_a_record_of_the_wrong_width_fails(name, tmp_path):
    _, record, vectors = POSTS[name]
    t = np.arange(0, 80e-3, 5e-6)
    write_wrdata(tmp_path / record, t, *[np.zeros_like(t)] * (vectors + 1))
    result = run_post(name, tmp_path)
    assert_fails(result)
    assert "columns" in result.stderr


@pytest.mark.parametrize("name", POSTS)
def test_post_with_a_truncated_record_fails(name, tmp_path):
    _, record, vectors = POSTS[name]
    t = np.arange(0, 80e-3, 5e-6)
    write_wrdata(tmp_path / record, t, *[np.full_like(t, -1e-9)] * vectors)
    lines = (tmp_path / record).read_text().splitlines()
    (tmp_path / record).write_text("\n".join(lines[:len(lines) // 2]) + "\n" + lines[len(lines) // 2][:10] + "\n")
    assert_fails(run_post(name, tmp_path))


@pytest.mark.parametrize("name", POSTS)
def test_post_with_a_value_that_is_not_finite_fails(name, tmp_path):
    _, record, vectors = POSTS[name]
    t = np.arange(0, 80e-3, 5e-6)
    values = np.full_like(t, -1e-9)
    values[len(t) // 2:] = np.nan
    write_wrdata(tmp_path / record, t, *[values] * vectors)
    assert_fails(run_post(name, tmp_path))


def test_decisions_post_without_its_supply_voltage_fails(tmp_path):
    t, step, code = search_record(45)
    write_wrdata(tmp_path / "decisions.dat", t, np.zeros_like(t), code, step, np.zeros_like(t))
    result = run_post("decisions", tmp_path, vdd=None)
    assert_fails(result)
    assert "SIGNOFF_VDD" in result.stderr


@pytest.mark.parametrize("arguments", [[], ["chain.dat"], ["chain.dat", "soon"],
                                       ["chain.dat", "10.8e-3", "75e-3", "later"]])
def test_chain_post_with_bad_arguments_fails(arguments, tmp_path):
    t, x, y = tone_record(10.8e-3, 41e-3)
    write_wrdata(tmp_path / "chain.dat", t, x, y)
    result = subprocess.run([sys.executable, "benches/chain_post.py", *arguments], cwd=ROOT,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True, timeout=120)
    assert_fails(result)


# class AB distortion at two tones, each in its own record

def thd_ab_records(folder, h2=0.0, h3=0.0):
    t = np.arange(0, 80e-3 + 2.5e-6, 5e-6)
    for tone, scale in ((50, 1.0), (250, 2.0)):
        iout = 15e-9 * (np.sin(2 * np.pi * tone * t) + scale * h2 * np.sin(2 * np.pi * 2 * tone * t)
                        + scale * h3 * np.sin(2 * np.pi * 3 * tone * t))
        write_wrdata(folder / f"thd_ab_{tone}.dat", t, np.zeros_like(t), iout)


def run_thd_ab_post(folder):
    return subprocess.run([sys.executable, "benches/thd_ab_post.py"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True, timeout=120)


def test_thd_ab_post_reads_each_tone_from_its_own_record(tmp_path):
    thd_ab_records(tmp_path, h2=0.002, h3=0.004)
    result = figures(run_thd_ab_post(tmp_path))
    assert result["h2_pct"] == pytest.approx(0.2, rel=1e-3)
    assert result["h3_pct"] == pytest.approx(0.4, rel=1e-3)
    assert result["thd_pct"] == pytest.approx(np.hypot(0.2, 0.4), rel=1e-3)
    assert result["h2_250_pct"] == pytest.approx(0.4, rel=1e-3)
    assert result["h3_250_pct"] == pytest.approx(0.8, rel=1e-3)


def test_thd_ab_post_without_the_250_hz_record_fails(tmp_path):
    thd_ab_records(tmp_path)
    (tmp_path / "thd_ab_250.dat").unlink()
    assert_fails(run_thd_ab_post(tmp_path))


def test_thd_ab_post_with_a_garbled_50_hz_record_fails(tmp_path):
    thd_ab_records(tmp_path)
    (tmp_path / "thd_ab_50.dat").write_text("Error: no such vector i(vmout)\n")
    assert_fails(run_thd_ab_post(tmp_path))

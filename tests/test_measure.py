import os
import sys

import numpy as np
import pytest
from scipy import signal

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure
from measure import MeasurementError

TONES = [50, 150, 250, 350]
FS = 200e3
TONE_START = 7.5e-3
WINDOW = (17.5e-3, 37.5e-3)


def tones(t):
    return sum(1.25e-9 * np.sin(2 * np.pi * f * (t - TONE_START)) for f in TONES) * (t >= TONE_START)


def section(f0=250.0, q=1 / np.sqrt(2), extra_pole_hz=None):
    w0 = 2 * np.pi * f0
    num, den = [w0 * w0], [1, w0 / q, w0 * w0]
    if extra_pole_hz:
        wp = 2 * np.pi * extra_pole_hz
        num, den = np.polymul(num, [wp]), np.polymul(den, [1, wp])
    return signal.lti(num, den)


def run(system, t_end=37.5e-3, drive=tones):
    t = np.arange(0, t_end + 0.5 / FS, 1 / FS)
    x = drive(t)
    _, y, _ = signal.lsim(system, x, t)
    return t, x, y


def test_ideal_section_reads_its_own_corner_and_q():
    t, x, y = run(section())
    r = measure.response(t, x, y, TONES, *WINDOW, TONE_START)
    assert r["fc_hz"] == pytest.approx(250, rel=1e-3)
    assert r["q"] == pytest.approx(0.7071, rel=1e-3)
    assert r["gain_db"] == pytest.approx(0, abs=0.01)


def test_other_q_and_corner():
    t, x, y = run(section(f0=200, q=1.0))
    r = measure.response(t, x, y, TONES, *WINDOW, TONE_START)
    assert r["q"] == pytest.approx(1.0, rel=1e-3)
    assert r["f0_hz"] == pytest.approx(200, rel=1e-3)
    assert r["fc_hz"] == pytest.approx(measure.corner_hz(200, 1.0), rel=1e-3)
    assert measure.corner_hz(200, 1.0) == pytest.approx(254.2, rel=1e-3)


def test_parasitic_pole_at_ten_fc_moves_the_reading_little():
    system = section(extra_pole_hz=2500)
    t, x, y = run(system)
    r = measure.response(t, x, y, TONES, *WINDOW, TONE_START)
    f = np.linspace(200, 300, 20001)
    _, h = signal.freqresp(system, 2 * np.pi * f)
    true_fc = f[np.argmin(np.abs(np.abs(h) - 1 / np.sqrt(2)))]
    assert r["fc_hz"] == pytest.approx(true_fc, rel=5e-3)
    assert r["fc_hz"] < 250


def test_factor_of_two_in_gain():
    t, x, y = run(section())
    r = measure.response(t, x, 2 * y, TONES, *WINDOW, TONE_START)
    assert r["gain_db"] == pytest.approx(6.02, abs=0.01)
    r = measure.response(t, 2 * x, y, TONES, *WINDOW, TONE_START)
    assert r["gain_db"] == pytest.approx(-6.02, abs=0.01)


def test_inverted_output_fails():
    t, x, y = run(section())
    with pytest.raises(MeasurementError, match="inverted"):
        measure.response(t, x, -y, TONES, *WINDOW, TONE_START)


def test_missing_lead_in_fails():
    t, x, y = run(section())
    with pytest.raises(MeasurementError, match="before the window"):
        measure.response(t, x, y, TONES, 12e-3, 32e-3, TONE_START)


def test_window_outside_record_fails():
    t, x, y = run(section(), t_end=30e-3)
    with pytest.raises(MeasurementError, match="not inside"):
        measure.response(t, x, y, TONES, *WINDOW, TONE_START)


def test_garbled_waveform_fails():
    t, x, y = run(section())
    y[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.response(t, x, y, TONES, *WINDOW, TONE_START)
    with pytest.raises(MeasurementError):
        measure.response(t[::-1], x, y, TONES, *WINDOW, TONE_START)


def test_thd_of_a_clean_section_and_of_a_known_harmonic():
    def tone50(t):
        return 5e-9 * np.sin(2 * np.pi * 50 * (t - TONE_START)) * (t >= TONE_START)

    t, x, y = run(section(), drive=tone50)
    assert measure.thd_percent(t, y, 50, *WINDOW, TONE_START) < 0.01

    # The harmonics are added after the filter, so they are read against its
    # fundamental, which is 5 nA times the gain at 50 Hz.
    _, h = signal.freqresp(section(), [2 * np.pi * 50])
    gain_50hz = abs(h[0])
    distorted = y + 0.01 * 5e-9 * np.sin(2 * np.pi * 100 * t)
    assert measure.thd_percent(t, distorted, 50, *WINDOW, TONE_START) == pytest.approx(1.0 / gain_50hz, rel=1e-3)
    third = y + 0.02 * 5e-9 * np.cos(2 * np.pi * 150 * t)
    reading = measure.thd_percent(t, third, 50, *WINDOW, TONE_START)
    assert reading == pytest.approx(2.0 / gain_50hz, rel=1e-3)
    assert reading != pytest.approx(2.0 / gain_50hz * 1.03, rel=1e-3)
    assert reading != pytest.approx(2.0 / gain_50hz * 0.97, rel=1e-3)


def test_harmonics_in_order_against_the_fundamental():
    t = np.arange(0, 40e-3, 5e-6)
    tone = 4e-9 * np.sin(2 * np.pi * 50 * t)
    second = 0.03e-9 * np.sin(2 * np.pi * 100 * t + 1.0)
    third = 0.01e-9 * np.cos(2 * np.pi * 150 * t)
    harmonics = measure.harmonics_percent(t, 7e-9 + tone + second + third, 50, 15e-3, 35e-3, 0.0, harmonics=3)
    assert harmonics == pytest.approx([0.75, 0.25, 0.0], abs=1e-5)
    harmonics = measure.harmonics_percent(t, tone + second / 3 + 3 * third, 50, 15e-3, 35e-3, 0.0, harmonics=3)
    assert harmonics == pytest.approx([0.25, 0.75, 0.0], abs=1e-5)
    harmonics = measure.harmonics_percent(t, 2 * tone + second + third, 50, 15e-3, 35e-3, 0.0)
    assert harmonics[:2] == pytest.approx([0.375, 0.125], rel=1e-4)
    assert measure.thd_percent(t, tone + second + third, 50, 15e-3, 35e-3, 0.0) == pytest.approx(np.hypot(0.75, 0.25), rel=1e-4)


def test_harmonics_without_a_fundamental_or_a_record_fail():
    t = np.arange(0, 40e-3, 5e-6)
    with pytest.raises(MeasurementError, match="no fundamental"):
        measure.harmonics_percent(t, np.full_like(t, 1e-9), 50, 15e-3, 35e-3, 0.0)
    with pytest.raises(MeasurementError, match="not inside"):
        measure.harmonics_percent(t, np.sin(2 * np.pi * 50 * t), 50, 15e-3, 45e-3, 0.0)
    with pytest.raises(MeasurementError):
        measure.harmonics_percent(t[:10], np.zeros(10), 50, 0.0, 40e-6, 0.0)
    garbled = np.sin(2 * np.pi * 50 * t)
    garbled[100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.harmonics_percent(t, garbled, 50, 15e-3, 35e-3, 0.0)


def test_overshoot_of_butterworth_and_of_q_one():
    def step(t):
        return 1e-9 * (t >= 5e-3)

    t, _, y = run(section(), t_end=15e-3, drive=step)
    assert measure.overshoot_percent(t, y, 5e-3, 12e-3) == pytest.approx(4.32, abs=0.05)
    t, _, y = run(section(q=1.0), t_end=15e-3, drive=step)
    assert measure.overshoot_percent(t, y, 5e-3, 12e-3) == pytest.approx(16.3, abs=0.1)
    t, _, y = run(section(), t_end=15e-3, drive=lambda t: -step(t))
    assert measure.overshoot_percent(t, -y, 5e-3, 12e-3) == pytest.approx(4.32, abs=0.05)


def test_overshoot_without_a_step_fails():
    t = np.linspace(0, 10e-3, 1000)
    with pytest.raises(MeasurementError):
        measure.overshoot_percent(t, np.ones_like(t), 5e-3, 8e-3)


def test_wrdata_reader_rejects_missing_and_short_files(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.dat", 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(short, 2)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("0 1 0 2\nx y z w\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(garbled, 2)


def test_second_order_distortion_leaves_fc_in_place():
    t, x, y = run(section())
    clean = measure.response(t, x, y, TONES, *WINDOW, TONE_START)
    # 1% second harmonic at m = 0.5 for a full-scale tone of half of Idc
    full_scale = 5e-9
    bent = y + 0.04 * y * y / full_scale
    distorted = measure.response(t, x, bent, TONES, *WINDOW, TONE_START)
    assert distorted["fc_hz"] == pytest.approx(clean["fc_hz"], rel=2e-3)
    assert distorted["q"] == pytest.approx(clean["q"], rel=2e-3)


def search_record(target, wrong_trial=None, vdd=1.8, clock=1 / 32768):
    """Step and code of an ideal search, with one trial's code wrong if asked."""
    t = np.arange(0, 240 * clock, clock / 20)
    step = np.zeros_like(t)
    code = np.full_like(t, 32.0)
    start = 32 * clock
    decided = 0
    for trial, bit in enumerate(range(5, -1, -1)):
        rise = start + trial * 36 * clock
        step[(t >= rise) & (t < rise + 4 * clock)] = vdd
        value = measure.trial_code(target, bit) if trial != wrong_trial else measure.trial_code(target, bit) ^ 1
        code[(t >= rise - 34 * clock) & (t < rise + 6 * clock)] = value if trial else 32
        code[t >= rise + 6 * clock] = value
        decided = (target >> bit) << bit
    code[t >= start + 5 * 36 * clock + 6 * clock] = decided
    return t, step, code


def test_search_of_known_target_has_no_errors():
    t, step, code = search_record(45)
    errors, final = measure.search_errors(t, step, code, 45, 1.8, 1 / 32768)
    assert (errors, final) == (0, 45)


def test_search_counts_a_wrong_trial_and_a_wrong_target():
    t, step, code = search_record(45, wrong_trial=3)
    errors, _ = measure.search_errors(t, step, code, 45, 1.8, 1 / 32768)
    assert errors == 1
    t, step, code = search_record(45)
    errors, final = measure.search_errors(t, step, code, 44, 1.8, 1 / 32768)
    assert final == 45 and errors >= 1


def test_search_with_a_missing_trial_fails():
    t, step, code = search_record(45)
    step[t > 150 / 32768] = 0
    with pytest.raises(MeasurementError, match="trials found"):
        measure.search_errors(t, step, code, 45, 1.8, 1 / 32768)


def test_rising_edges_find_rises_only():
    t = np.linspace(0, 1, 1001)
    x = np.where((t > 0.25) & (t < 0.5), 1.0, 0.0) + np.where(t > 0.75, 1.0, 0.0)
    edges = measure.rising_edges(t, x, 0.5)
    assert edges == pytest.approx([0.2505, 0.7505], abs=1e-3)
    assert measure.rising_edges(t, 1 - x, 0.5) == pytest.approx([0.5005], abs=1e-3)


def test_supply_current_reads_the_load_current():
    t = np.linspace(0, 12.5e-3, 2501)
    i_source = np.full_like(t, -0.25e-6)
    assert measure.supply_current(t, i_source, 12e-3, 12.5e-3) == pytest.approx(0.25e-6, rel=1e-9)
    assert measure.supply_current(t, 2 * i_source, 12e-3, 12.5e-3) == pytest.approx(0.5e-6, rel=1e-9)


def test_supply_current_of_the_wrong_sign_fails():
    t = np.linspace(0, 12.5e-3, 2501)
    with pytest.raises(MeasurementError, match="not a load"):
        measure.supply_current(t, np.full_like(t, 0.25e-6), 12e-3, 12.5e-3)


def test_supply_current_still_settling_fails():
    t = np.linspace(0, 12.5e-3, 2501)
    falling = -0.25e-6 * (1 + np.exp(-(t - 11e-3) / 1e-3))
    with pytest.raises(MeasurementError, match="moves"):
        measure.supply_current(t, falling, 12e-3, 12.5e-3)


def test_supply_current_outside_the_record_fails():
    t = np.linspace(0, 10e-3, 2001)
    with pytest.raises(MeasurementError, match="not inside"):
        measure.supply_current(t, np.full_like(t, -1e-7), 12e-3, 12.5e-3)


def test_post_prints_figures_and_fails_on_a_measurement_error(capsys):
    assert measure.run_post("test_post", lambda folder: {"fc_hz": 249.75, "q": 0.7071}) == 0
    assert capsys.readouterr().out.splitlines() == ["fc_hz = 249.75", "q = 0.7071"]

    def broken(folder):
        raise MeasurementError("no tones")

    assert measure.run_post("test_post", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "test_post: no tones" in captured.err


# settling after a change of mode

def decay_record(amplitude, tau, change=2e-3, t_end=30e-3):
    t = np.arange(0, t_end, 5e-6)
    steady = 1e-9 + sum(1.25e-9 * np.sin(2 * np.pi * f * t) for f in TONES)
    return t, steady + amplitude * np.exp(-(t - change) / tau) * (t >= change)


@pytest.mark.parametrize("amplitude", [10e-9, -10e-9])
def test_settle_time_of_a_known_decay(amplitude):
    t, y = decay_record(amplitude, 0.5e-3)
    settle = measure.settle_time(t, y, 2e-3, TONES, 8e-3, 28e-3, 0.15e-9)
    assert settle == pytest.approx(0.5e-3 * np.log(10 / 0.15), rel=0.01)


def test_settle_time_follows_the_time_constant():
    slow = measure.settle_time(*decay_record(10e-9, 1.0e-3), 2e-3, TONES, 8e-3, 28e-3, 0.15e-9)
    fast = measure.settle_time(*decay_record(10e-9, 0.5e-3), 2e-3, TONES, 8e-3, 28e-3, 0.15e-9)
    assert slow == pytest.approx(2 * fast, rel=0.01)


def test_settle_time_without_a_transient_is_zero():
    t, y = decay_record(0.0, 0.5e-3)
    assert measure.settle_time(t, y, 2e-3, TONES, 8e-3, 28e-3, 0.15e-9) == 0.0


def test_settle_time_still_moving_in_the_window_fails():
    t, y = decay_record(10e-9, 3e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, y, 2e-3, TONES, 8e-3, 28e-3, 0.15e-9)


def test_settle_time_with_the_change_after_the_window_start_fails():
    t, y = decay_record(10e-9, 0.5e-3)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, y, 9e-3, TONES, 8e-3, 28e-3, 0.15e-9)

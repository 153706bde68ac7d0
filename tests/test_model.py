"""Behavioural model and the model bench's deck handling."""

import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import annlogfilter_model as model  # noqa: E402
import model_bench  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
IDEAL_CORE = {"c_nut": 5e-12, "loss": 0.0, "pole_hz": 1e9, "gain": 1.0}


def ideal_fc(io1, io2, c_nut):
    return math.sqrt(io1 * io2) / (2 * math.pi * c_nut)


# filter core

def test_ideal_section_is_butterworth_at_its_known_fc():
    io1, io2 = 5e-9, 10e-9
    figures = model.filter_figures(io1, io2, 2 * io1, 2 * io2, IDEAL_CORE)
    assert figures["fc_hz"] == pytest.approx(ideal_fc(io1, io2, 5e-12), rel=1e-3)
    assert figures["q"] == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-3)


def test_doubling_both_currents_doubles_fc():
    low = model.filter_figures(5e-9, 10e-9, 10e-9, 20e-9, IDEAL_CORE)["fc_hz"]
    high = model.filter_figures(10e-9, 20e-9, 20e-9, 40e-9, IDEAL_CORE)["fc_hz"]
    assert high / low == pytest.approx(2, rel=1e-3)


def test_q_follows_the_current_ratio():
    # Q = sqrt(Io1/Io2), so swapping the currents gives Q = sqrt(2), not 1/sqrt(2)
    figures = model.filter_figures(10e-9, 5e-9, 20e-9, 10e-9, IDEAL_CORE)
    assert figures["q"] == pytest.approx(math.sqrt(2), rel=1e-3)


def test_larger_sink_on_the_lossless_stage_lowers_q():
    ideal = model.filter_figures(5e-9, 10e-9, 10e-9, 20e-9, IDEAL_CORE)["q"]
    lossy = model.filter_figures(5e-9, 10e-9, 10.2e-9, 20e-9, IDEAL_CORE)["q"]
    assert lossy < ideal


def test_core_fit_recovers_known_parameters():
    known = {"c_nut": 4.8e-12, "loss": -0.02, "pole_hz": 6000.0, "gain": 0.97}
    io1, io2 = 5.4e-9, 10.8e-9
    response = model.core_transfer(model.TONES_HZ, io1, io2, 2 * io1, 2 * io2, known)
    fitted, worst = model.fit_core(model.TONES_HZ, response, io1, io2)
    assert worst < 1e-6
    for name, value in known.items():
        assert fitted[name] == pytest.approx(value, rel=1e-3, abs=1e-4)


def test_core_fit_refuses_a_short_or_broken_response():
    with pytest.raises(model.ModelError):
        model.fit_core([50, 150], [1, 1], 5e-9, 10e-9)
    with pytest.raises(model.ModelError):
        model.fit_core(model.TONES_HZ, [1, 0, 1, 1], 5e-9, 10e-9)
    with pytest.raises(model.ModelError):
        model.fit_core(model.TONES_HZ, [1, np.nan, 1, 1], 5e-9, 10e-9)


# replica and comparator

IDEAL_REPLICA_CURRENTS = {"ior": 26e-9, "ia": 52e-9, "ib": 208e-9, "isr": 52e-9, "ith": 130e-9}


def test_ideal_replica_crosses_half_way_after_tau_ln2():
    replica = {"c_nut": 4e-12, "delay_s": 0.0}
    tau = 4e-12 / 26e-9
    assert model.half_step_time(IDEAL_REPLICA_CURRENTS, replica) == pytest.approx(tau * math.log(2), rel=1e-9)


def test_more_replica_current_crosses_sooner():
    replica = {"c_nut": 4e-12, "delay_s": 5e-6}
    doubled = {name: 2 * value for name, value in IDEAL_REPLICA_CURRENTS.items()}
    slow = model.half_step_time(IDEAL_REPLICA_CURRENTS, replica)
    fast = model.half_step_time(doubled, replica)
    assert fast - 5e-6 == pytest.approx((slow - 5e-6) / 2, rel=1e-9)


def test_replica_fit_recovers_time_constant_and_delay():
    replica = {"c_nut": 4.3e-12, "delay_s": 6e-6}
    runs = []
    for scale in (0.8, 1.2):
        currents = {name: scale * value for name, value in IDEAL_REPLICA_CURRENTS.items()}
        runs.append((currents, model.half_step_time(currents, replica)))
    for order in (runs, runs[::-1]):
        fitted = model.fit_replica(order)
        assert fitted["c_nut"] == pytest.approx(4.3e-12, rel=1e-9)
        assert fitted["delay_s"] == pytest.approx(6e-6, rel=1e-6)


def test_replica_fit_refuses_a_time_that_grows_with_current():
    small = {name: 0.8 * value for name, value in IDEAL_REPLICA_CURRENTS.items()}
    large = {name: 1.2 * value for name, value in IDEAL_REPLICA_CURRENTS.items()}
    with pytest.raises(model.ModelError):
        model.fit_replica([(small, 100e-6), (large, 150e-6)])
    with pytest.raises(model.ModelError):
        model.fit_replica([(small, 100e-6)])


def test_threshold_outside_the_step_is_refused():
    with pytest.raises(model.ModelError):
        model.replica_crossing_factor(dict(IDEAL_REPLICA_CURRENTS, ith=250e-9))


def test_comparator_delay_passes_through_its_points():
    comparator = {"ith": [75e-9, 120e-9, 175e-9], "delay_s": [2.8e-6, 2.2e-6, 1.9e-6]}
    for ith, delay in zip(comparator["ith"], comparator["delay_s"]):
        assert model.comparator_delay(ith, comparator) == pytest.approx(delay, rel=1e-9)


# search

@pytest.mark.parametrize("target", [0, 1, 31, 32, 37, 62, 63])
def test_search_finds_the_last_code_that_does_not_trip(target):
    assert model.search(lambda code: code > target) == target


def test_search_with_the_sense_inverted_goes_elsewhere():
    assert model.search(lambda code: code <= 37) != 37


def synthetic_parameters(target_code):
    """A DAC and replica whose decision moves from keep to trip between target_code and the next code."""
    codes = [0, 21, 42, 63]
    ior = [20e-9 * (1 + 0.02 * code) for code in codes]
    parameters = {
        "logic": {"clock_period_s": 30.517578125e-6, "step_clocks": 4},
        "dac": {"codes": codes, "ior": ior},
        "replica": {"c_nut": 1.0, "delay_s": 5e-6},
        "comparator": {"ith": [75e-9, 120e-9, 175e-9], "delay_s": [2e-6, 2e-6, 2e-6]},
        "core": dict(IDEAL_CORE),
    }
    for name, ratio in (("io1", 0.2), ("io2", 0.4), ("ia", 2), ("ib", 8), ("ith", 5), ("is1", 0.4), ("is2", 0.8),
                        ("isr", 2)):
        parameters["dac"][name] = [ratio * value for value in ior]
    # place the decision half a code above target_code
    middle = 20e-9 * (1 + 0.02 * (target_code + 0.5))
    factor = math.log(2) / middle
    parameters["replica"]["c_nut"] = (4 * 30.517578125e-6 - 7e-6) / factor
    return model.check_parameters(parameters)


@pytest.mark.parametrize("target", [12, 33, 50])
def test_calibration_lands_on_the_known_code(target):
    parameters = synthetic_parameters(target)
    figures = model.calibrate(parameters)
    assert figures["code"] == target
    io = 20e-9 * (1 + 0.02 * target)
    assert figures["fc_hz"] == pytest.approx(ideal_fc(0.2 * io, 0.4 * io, 5e-12), rel=2e-3)


def test_a_replica_twice_as_slow_needs_twice_the_current():
    parameters = synthetic_parameters(12)
    parameters["replica"]["c_nut"] *= 1.5
    # 1.5 times the time constant needs 1.5 times Ior: 20 nA (1 + 0.02 code) = 1.5 * 20 nA (1 + 0.02 * 12.5)
    expected = math.floor((1.5 * (1 + 0.02 * 12.5) - 1) / 0.02)
    assert model.calibrate(parameters)["code"] == expected


# parameter file

def test_recorded_parameters_calibrate():
    """Parameters that the model bench wrote at tt; the bench gave code 33 and 251.0 Hz from them."""
    figures = model.calibrate(model.load_parameters(CASES / "tt_parameters.json"))
    assert figures["code"] == 33
    assert figures["fc_hz"] == pytest.approx(251.01, abs=0.05)


def test_command_line_prints_the_figures(capsys):
    assert model.main(["model", str(CASES / "tt_parameters.json")]) == 0
    printed = capsys.readouterr().out
    assert "code = 33" in printed and "fc_hz = 251.0" in printed


def test_missing_parameter_file_fails(tmp_path, capsys):
    assert model.main(["model", str(tmp_path / "absent.json")]) == 1
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"logic": {"clock_period_s": 3.05e-5,')
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def broken(edit):
    parameters = json.loads((CASES / "tt_parameters.json").read_text())
    edit(parameters)
    return parameters


@pytest.mark.parametrize("edit", [
    lambda p: p.pop("core"),
    lambda p: p["replica"].pop("delay_s"),
    lambda p: p["dac"]["io1"].pop(),
    lambda p: p["dac"].__setitem__("codes", [0, 0, 32, 48, 63]),
    lambda p: p["core"].__setitem__("c_nut", "4.9e-12"),
    lambda p: p["core"].__setitem__("c_nut", -4.9e-12),
    lambda p: p["comparator"].__setitem__("delay_s", [2e-6, float("nan"), 2e-6]),
    lambda p: p["logic"].__setitem__("step_clocks", True),
])
def test_broken_parameters_are_refused(edit):
    with pytest.raises(model.ModelError):
        model.check_parameters(broken(edit))


# model bench: decks and figures

def test_set_parameters_replaces_each_named_value():
    deck = ".param io1=5.2n io2=10.4n idc=10n\n.param code=32\n"
    changed = model_bench.set_parameters(deck, {"io2": 12e-9, "code": 33})
    assert ".param io1=5.2n io2=1.2e-08 idc=10n" in changed
    assert ".param code=33" in changed


def test_set_parameters_refuses_a_missing_or_repeated_name():
    with pytest.raises(model_bench.BenchError):
        model_bench.set_parameters(".param io1=5n\n", {"io2": 1e-9})
    with pytest.raises(model_bench.BenchError):
        model_bench.set_parameters(".param io1=5n\n.param io1=6n\n", {"io1": 1e-9})


def test_read_figures_takes_each_name_once():
    text = "t_half_us = 1.217e+02\nlevel_before = 5.2e-08 from= 3e-05 to= 5e-05\n"
    assert model_bench.read_figures(text, ["t_half_us", "level_before"]) == {"t_half_us": 121.7,
                                                                              "level_before": 5.2e-8}
    for bad in ("", "t_half_us = 1\nt_half_us = 2\n", "t_half_us = nan\n", "t_half_us = 1.2.3\n"):
        with pytest.raises(model_bench.BenchError):
            model_bench.read_figures(bad, ["t_half_us"])


def test_inline_writes_relative_includes_in_place(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.spice").write_text("r1 a b 1k\n.include deeper.spice\n")
    (tmp_path / "sub" / "deeper.spice").write_text("c1 a 0 1p $ROOT\n")
    (tmp_path / "deck.sp").write_text("title\n.include sub/part.spice\n.include /abs/kept.spice\n.end\n")
    text = model_bench.inline(tmp_path / "deck.sp")
    assert "title" not in text
    assert "r1 a b 1k" in text and f"c1 a 0 1p {ROOT}" in text
    assert ".include /abs/kept.spice" in text


def test_inline_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include absent.spice\n")
    with pytest.raises(model_bench.BenchError):
        model_bench.inline(tmp_path / "deck.sp")


def test_spice_numbers():
    assert model_bench.spice_number("75n") == pytest.approx(75e-9)
    assert model_bench.spice_number("1.5u") == pytest.approx(1.5e-6)
    assert model_bench.spice_number("2") == 2.0
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("12meg")

"""Large-signal model of the core and the THD record."""

import copy
import csv
import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import annlogfilter_model as model  # noqa: E402
import large_signal  # noqa: E402
import thd_record  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model" / "tt_parameters.json"

# device figures of the schematic core at tt, code 33, from model_thd_op.sp and model_thd_sinks.sp
SINK_NA = {
    "sink_is1": [3.7864, 6.4221, 8.1163, 9.1321, 9.7202, 10.0635, 10.2719, 10.4058, 10.497, 10.5627,
                 10.6126, 10.6522, 10.685, 10.7129, 10.7375, 10.7596, 10.7798, 10.7987, 10.8164, 10.8334,
                 10.8496, 10.8653, 10.8806, 10.8955, 10.9101, 10.9244, 10.9386, 10.9525, 10.9664, 10.98],
    "sink_is2": [7.5802, 12.8568, 16.2484, 18.2822, 19.4595, 20.1466, 20.564, 20.832, 21.0145, 21.1461,
                 21.2459, 21.3252, 21.3908, 21.4467, 21.4959, 21.5401, 21.5806, 21.6184, 21.6539, 21.6878,
                 21.7203, 21.7517, 21.7823, 21.8121, 21.8413, 21.87, 21.8983, 21.9263, 21.9539, 21.9813],
}
DEVICES = {
    "code": 33, "idc": 10.0743e-9,
    "nut_ground": 0.0391836, "nut_shift": 0.0373125, "nut_cascode": 0.0363506, "nut_mirror": 0.0561935,
    "lambda_ground": 0.117333, "lambda_shift": 0.262596,
    "c_mirror": 4.99448e-12, "c_input": 3.74473e-12, "c_shift_gate": 1.83248e-12,
    "v_x1": 0.170907, "v_x2": 0.145855,
    "sink_v": [k / 100 for k in range(1, 31)],
    **{key: [1e-9 * value for value in values] for key, values in SINK_NA.items()},
}


@pytest.fixture(scope="module")
def parameters():
    return model.load_parameters(PARAMETERS)


@pytest.fixture(scope="module")
def core(parameters):
    return large_signal.Core(parameters, large_signal.check_devices(DEVICES))


@pytest.fixture(scope="module")
def distortion(core):
    return {m: core.distortion(m) for m in (0.1, 0.5, 0.9)}


# the model

@pytest.mark.parametrize("tone_hz, known", [(50, 0.975), (250, 0.692)])
def test_small_tone_follows_the_linear_model(parameters, core, tone_hz, known):
    linear = large_signal.linear_response(parameters, DEVICES, tone_hz)
    response = core.response(tone_hz)
    assert abs(linear) == pytest.approx(known, abs=0.01)
    assert abs(response) == pytest.approx(abs(linear), rel=2e-3)
    assert math.degrees(abs(math.remainder(math.atan2(response.imag, response.real)
                                           - math.atan2(linear.imag, linear.real), 2 * math.pi))) < 0.2


def test_ideal_log_domain_core_stays_linear(parameters):
    ideal = large_signal.Core(parameters, large_signal.without(DEVICES, *large_signal.MECHANISMS))
    assert ideal.distortion(0.9)["thd_pct"] < 1e-4


def test_distortion_grows_with_m(distortion):
    thd = [distortion[m]["thd_pct"] for m in (0.1, 0.5, 0.9)]
    assert 0.01 < thd[0] < thd[1] < thd[2]
    # second order at small m: THD about in proportion to m, and h2 well above h3
    assert 4 < thd[1] / thd[0] < 6.5
    assert distortion[0.1]["h2_pct"] > 10 * distortion[0.1]["h3_pct"]


@pytest.mark.parametrize("kept", ["lags", "drains"])
def test_each_mechanism_distorts_on_its_own(parameters, distortion, kept):
    others = [name for name in large_signal.MECHANISMS if name != kept]
    alone = large_signal.Core(parameters, large_signal.without(DEVICES, *others)).distortion(0.5)["thd_pct"]
    assert 0.1 < alone < distortion[0.5]["thd_pct"] + 0.1


def test_an_index_outside_the_input_range_is_refused(core):
    for m in (0, 1, -0.2):
        with pytest.raises(large_signal.LargeSignalError):
            core.tone(m)


# device figures

def write_devices(tmp_path, devices):
    path = tmp_path / "large_signal.json"
    path.write_text(json.dumps(devices))
    return path


def test_device_figures_load(tmp_path):
    devices = large_signal.load_devices(write_devices(tmp_path, DEVICES))
    assert devices["code"] == 33
    assert devices["c_mirror"] == DEVICES["c_mirror"]


def test_missing_device_file_fails(tmp_path):
    with pytest.raises(large_signal.LargeSignalError):
        large_signal.load_devices(tmp_path / "absent.json")


def test_garbled_device_file_fails(tmp_path):
    path = tmp_path / "large_signal.json"
    path.write_text(json.dumps(DEVICES)[:-40])
    with pytest.raises(large_signal.LargeSignalError):
        large_signal.load_devices(path)


def broken(edit):
    devices = copy.deepcopy(DEVICES)
    edit(devices)
    return devices


@pytest.mark.parametrize("edit", [
    lambda d: d.pop("c_input"),
    lambda d: d.update(nut_ground=float("nan")),
    lambda d: d.update(nut_mirror=0.0),
    lambda d: d.update(lambda_shift=-0.1),
    lambda d: d.update(code=64),
    lambda d: d.update(code=33.0),
    lambda d: d.update(v_x1=0.4),
    lambda d: d["sink_v"].reverse(),
    lambda d: d["sink_is2"].pop(),
    lambda d: d.update(sink_is1="none"),
])
def test_broken_device_figures_are_refused(edit):
    with pytest.raises(large_signal.LargeSignalError):
        large_signal.check_devices(broken(edit))


def test_an_unknown_mechanism_is_refused():
    with pytest.raises(large_signal.LargeSignalError):
        large_signal.without(DEVICES, "heat")


# THD record

def write_run(folder, transistor_rows):
    folder.mkdir(exist_ok=True)
    (folder / thd_record.PARAMETERS_FILE).write_text(PARAMETERS.read_text())
    write_devices(folder, DEVICES)
    with open(folder / thd_record.TRANSISTOR_FILE, "w", newline="") as handle:
        handle.write("m,thd_pct,h2_pct,h3_pct\n")
        for row in transistor_rows:
            handle.write(row + "\n")
    return folder


def test_table_sets_model_and_transistors_side_by_side(tmp_path, capsys):
    run = write_run(tmp_path / "run", ["0.1,0.118,0.1179,0.0035", "0.5,0.638,0.629,0.103"])
    thd_record.table(run, indices=(0.1, 0.2))

    with open(run / "thd_vs_m.csv", newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["m", "thd_model_pct", "thd_transistor_pct"]
    assert [row[0] for row in rows[1:]] == ["0.1", "0.2"]
    assert float(rows[1][1]) > 0.01 and float(rows[2][1]) > float(rows[1][1])
    assert rows[1][2] == "0.118" and rows[2][2] == ""

    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == lines[2] == lines[-1] and set(lines[0]) == {"=", " "}
    assert lines[1].split("  ")[0] == "m"
    assert lines[3].startswith("0.1  ") and lines[3].endswith("0.118")
    assert lines[4].startswith("0.2  ") and not lines[4].endswith("0.118")


@pytest.mark.parametrize("rows", [
    [],
    ["0.1,0.118,0.1179"],
    ["0.1,0.118,0.1179,nan"],
    ["0.1,0.118,0.1179,x"],
    ["0.15,0.118,0.1179,0.0035"],
    ["0.1,0.118,0.1179,0.0035", "0.1,0.120,0.1190,0.0035"],
    ["0.1,-0.118,0.1179,0.0035"],
])
def test_garbled_transistor_record_fails(tmp_path, rows):
    run = write_run(tmp_path / "run", rows)
    with pytest.raises(thd_record.RecordError):
        thd_record.read_transistors(run / thd_record.TRANSISTOR_FILE)


def test_transistor_record_with_another_header_fails(tmp_path):
    path = tmp_path / "thd_transistor.csv"
    path.write_text("m,thd\n0.1,0.118\n")
    with pytest.raises(thd_record.RecordError):
        thd_record.read_transistors(path)


@pytest.mark.parametrize("missing", [thd_record.PARAMETERS_FILE, thd_record.DEVICES_FILE, thd_record.TRANSISTOR_FILE])
def test_table_fails_without_each_input(tmp_path, capsys, missing):
    run = write_run(tmp_path / "run", ["0.1,0.118,0.1179,0.0035"])
    (run / missing).unlink()
    assert thd_record.main(["table", str(run)]) == 1
    assert "thd_record:" in capsys.readouterr().err
    assert not (run / "thd_vs_m.csv").exists()

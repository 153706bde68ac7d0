"""The model's long records: mismatch draws, fc against iref and noise, on made-up runs."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import annlogfilter_model as model  # noqa: E402
import model_records as records  # noqa: E402
from mismatch_table import SplitError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model" / "tt_parameters.json"
IDEAL_CORE = {"c_nut": 5e-12, "loss": 0.0, "pole_hz": 1e9, "gain": 1.0}


def tt_parameters():
    return model.load_parameters(CASE)


def ideal_parameters():
    parameters = tt_parameters()
    parameters["core"] = dict(IDEAL_CORE)
    parameters["replica"]["delay_s"] = 0.0
    return parameters


# target code

def test_search_lands_on_the_integer_below_the_target():
    parameters = tt_parameters()
    target = model.target_code(parameters)
    assert math.floor(target) == model.calibrated_code(parameters) == 33
    assert 33 < target < 34


def test_a_longer_deadline_lowers_the_target():
    parameters = tt_parameters()
    slower = json.loads(json.dumps(parameters))
    slower["logic"]["step_clocks"] = 5
    assert model.target_code(slower) < model.target_code(parameters) - 5


def test_a_target_outside_the_codes_is_refused():
    parameters = tt_parameters()
    parameters["logic"]["clock_period_s"] = 1e-6
    with pytest.raises(model.ModelError):
        model.target_code(parameters)


# noise

FREQUENCY = np.logspace(math.log10(0.5), math.log10(2000), 73)


def test_white_density_gives_the_root_of_its_band():
    density = np.full(FREQUENCY.size, 2e-13)
    assert model.band_rms(FREQUENCY, density, 0.5, 250) == pytest.approx(2e-13 * math.sqrt(249.5), rel=1e-9)
    assert model.band_rms(FREQUENCY, 2 * density, 0.5, 250) == pytest.approx(
        2 * model.band_rms(FREQUENCY, density, 0.5, 250), rel=1e-12)


def test_flicker_density_gives_the_log_of_its_band():
    density = np.sqrt(1e-24 / FREQUENCY)
    assert model.band_rms(FREQUENCY, density, 0.5, 250) == pytest.approx(math.sqrt(1e-24 * math.log(500)), rel=1e-9)


def test_a_band_between_points_is_cut_on_the_power_law():
    density = np.sqrt(1e-24 * FREQUENCY)
    expected = math.sqrt(1e-24 * (123.4 ** 2 - 3.3 ** 2) / 2)
    assert model.band_rms(FREQUENCY, density, 3.3, 123.4) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density, band", [
    (FREQUENCY, np.full(FREQUENCY.size, 1e-13), (0.1, 250)),
    (FREQUENCY, np.full(FREQUENCY.size, 1e-13), (0.5, 5000)),
    (FREQUENCY, np.full(FREQUENCY.size, 1e-13), (250, 0.5)),
    (FREQUENCY[::-1], np.full(FREQUENCY.size, 1e-13), (0.5, 250)),
    (FREQUENCY, np.where(FREQUENCY > 10, np.nan, 1e-13), (0.5, 250)),
    (FREQUENCY, np.zeros(FREQUENCY.size), (0.5, 250)),
    (FREQUENCY[:1], np.full(1, 1e-13), (0.5, 0.5)),
])
def test_a_broken_density_or_band_is_refused(frequency, density, band):
    with pytest.raises(model.ModelError):
        model.band_rms(frequency, density, *band)


def test_ideal_section_passes_noise_below_fc_and_halves_its_power_at_fc():
    io1, io2 = 5e-9, 10e-9
    fc = math.sqrt(io1 * io2) / (2 * math.pi * IDEAL_CORE["c_nut"])
    shaped = model.output_noise_density([0.01, fc], [1e-12, 1e-12], io1, io2, 2 * io1, 2 * io2, IDEAL_CORE)
    assert shaped[0] == pytest.approx(1e-12, rel=1e-6)
    assert shaped[1] == pytest.approx(1e-12 / math.sqrt(2), rel=1e-6)


def test_last_point_of_a_dec_sweep():
    assert records.last_sweep_point(0.5, 250, 20) == pytest.approx(0.5 * 10 ** (53 / 20), rel=1e-12)
    assert records.last_sweep_point(1, 100, 10) == pytest.approx(100, rel=1e-12)
    with pytest.raises(SplitError):
        records.last_sweep_point(250, 0.5, 20)


def test_signal_and_dynamic_range():
    assert records.signal_rms(10e-9, 1.0) == pytest.approx(5e-9 / math.sqrt(2), rel=1e-12)
    assert records.signal_rms(10e-9, 0.5) == pytest.approx(2.5e-9 / math.sqrt(2), rel=1e-12)
    assert records.dynamic_range_db(1e-9, 1e-11) == pytest.approx(40, abs=1e-9)
    assert records.dynamic_range_db(1e-11, 1e-9) == pytest.approx(-40, abs=1e-9)
    with pytest.raises(SplitError):
        records.dynamic_range_db(1e-9, 0)


# statistics

def test_sigma_in_percent_of_the_mean():
    assert records.sigma_pct([99, 101]) == pytest.approx(math.sqrt(2), rel=1e-9)
    assert records.sigma_pct([198, 202]) == pytest.approx(math.sqrt(2), rel=1e-9)
    with pytest.raises(SplitError):
        records.sigma_pct([250])
    with pytest.raises(SplitError):
        records.sigma_pct([250, np.nan])


def test_fc_statistics_count_both_limits_and_both_ends():
    fc = [236.0, 250.0, 263.0, 249.0, 255.0]
    codes = [40, 33, 20, 34, 31]
    for order in (slice(None), slice(None, None, -1)):
        figures = records.fc_statistics(np.array(fc)[order], np.array(codes)[order])
        assert figures["outside"] == 2
        assert figures["outside_pct"] == pytest.approx(40)
        assert (figures["min"], figures["max"]) == (236.0, 263.0)
        assert (figures["code_min"], figures["code_max"]) == (20, 40)
        assert figures["mean"] == pytest.approx(250.6)
        assert figures["low_tail"] < 237 and figures["high_tail"] > 262


def test_limits_themselves_are_inside():
    figures = records.fc_statistics([237.5, 262.5], [30, 31])
    assert figures["outside"] == 0


def test_fc_statistics_refuse_a_short_or_unpaired_record():
    with pytest.raises(SplitError):
        records.fc_statistics([250.0], [33])
    with pytest.raises(SplitError):
        records.fc_statistics([250.0, 251.0], [33])


def test_sigma_interval_of_a_hundred_samples():
    low, high = records.sigma_interval_pct(1.69, 100)
    assert low == pytest.approx(1.48, abs=0.01)
    assert high == pytest.approx(1.96, abs=0.01)
    with pytest.raises(SplitError):
        records.sigma_interval_pct(1.69, 1)


# fc against iref

def sweep_rows(failing):
    rows = []
    for corner in ("tt", "cold_lowcap"):
        for iref in range(16, 25):
            fc = failing.get((corner, iref), 250.0)
            rows.append({"corner": corner, "iref_na": float(iref), "code": 33, "fc_hz": fc})
    return rows


def test_range_is_the_unbroken_run_around_20_na():
    # low fc below 18 nA at one corner, high fc above 23 nA at the other, and a lone pass at 16 nA
    failing = {("cold_lowcap", 17): 230.0, ("tt", 24): 270.0}
    rows = sweep_rows(failing)
    for order in (rows, rows[::-1]):
        assert records.iref_range(order) == (18.0, 23.0)


def test_range_is_none_when_20_na_fails():
    assert records.iref_range(sweep_rows({("cold_lowcap", 20): 262.6})) is None
    assert records.iref_range(sweep_rows({("tt", 20): 237.4})) is None


def test_range_refuses_a_missing_or_repeated_point():
    rows = [row for row in sweep_rows({}) if not (row["corner"] == "tt" and row["iref_na"] == 22.0)]
    with pytest.raises(SplitError):
        records.iref_range(rows)
    with pytest.raises(SplitError):
        records.iref_range(sweep_rows({}) + sweep_rows({})[:1])
    with pytest.raises(SplitError):
        records.iref_range([row for row in sweep_rows({}) if row["iref_na"] != 20.0])


def test_iref_table_states_the_range():
    text = records.render_iref(sweep_rows({("cold_lowcap", 17): 230.0, ("tt", 24): 270.0}), "commit 1234567")
    assert "from 18 to 23 nA" in text
    assert text.startswith(records.IREF_MARKERS[0]) and text.rstrip().endswith(records.IREF_MARKERS[1])


def test_sweep_file_has_one_row_a_point(tmp_path):
    rows = sweep_rows({("tt", 24): 270.0})
    records.write_sweep(tmp_path / "iref_sweep.csv", rows)
    lines = (tmp_path / "iref_sweep.csv").read_text().splitlines()
    assert lines[0] == "corner,iref_na,code,fc_hz"
    assert len(lines) == len(rows) + 1
    assert "tt,24,33,270.0000" in lines


def write_point(run, corner, iref, parameters):
    run.mkdir(parents=True)
    (run / "point.json").write_text(json.dumps({"corner": corner, "iref_a": iref}))
    (run / "model_parameters.json").write_text(json.dumps(parameters))


def test_sweep_reads_every_point_and_sorts_the_corners(tmp_path):
    runs = tmp_path / "parameters" / "spec" / "parameters"
    parameters = tt_parameters()
    write_point(runs / "hot_highcap_iref_20n", "hot_highcap", 20e-9, parameters)
    write_point(runs / "tt_iref_21n", "tt", 21e-9, parameters)
    write_point(runs / "tt_iref_20n", "tt", 20e-9, parameters)
    rows = records.sweep_table(records.read_sweep(tmp_path))
    assert [(row["corner"], row["iref_na"]) for row in rows] == [("tt", 20.0), ("tt", 21.0), ("hot_highcap", 20.0)]
    assert rows[0]["code"] == 33 and rows[0]["fc_hz"] == pytest.approx(251.01, abs=0.05)
    assert records.nominal_parameters(records.read_sweep(tmp_path)) == parameters


def test_sweep_refuses_a_run_without_its_files(tmp_path):
    runs = tmp_path / "parameters" / "spec" / "parameters"
    with pytest.raises(SplitError):
        records.read_sweep(tmp_path)
    (runs / "tt_iref_20n").mkdir(parents=True)
    with pytest.raises(SplitError):
        records.read_sweep(tmp_path)


def test_sweep_refuses_garbled_files(tmp_path):
    run = tmp_path / "parameters" / "spec" / "parameters" / "tt_iref_20n"
    write_point(run, "tt", 20e-9, tt_parameters())
    (run / "model_parameters.json").write_text('{"logic": {')
    with pytest.raises(SplitError):
        records.read_sweep(tmp_path)
    write_point(tmp_path / "other" / "parameters" / "spec" / "parameters" / "tt", "", 20e-9, tt_parameters())
    with pytest.raises(SplitError):
        records.read_sweep(tmp_path / "other")


def test_nominal_parameters_must_be_there_once():
    points = [{"corner": "tt", "iref_a": 21e-9, "parameters": {}}]
    with pytest.raises(SplitError):
        records.nominal_parameters(points)


# mismatch draws

def test_model_steps_of_an_ideal_core_and_replica():
    steps = records.model_steps(ideal_parameters())
    # fc follows the four core currents one for one, and t½ falls as 1/Ior
    assert steps["scale"] == pytest.approx(1.0, abs=0.01)
    assert steps["ior"] == pytest.approx(100 * (1 / 1.01 - 1), rel=1e-6)
    assert steps["io2"] > 1.5 and steps["is2"] < -1.5


def test_model_gains_of_an_ideal_replica_and_core():
    gains = records.model_gains(ideal_parameters())
    assert gains["replica"] == pytest.approx(1.0, rel=1e-9)
    assert gains["core"] == pytest.approx(-1.0, abs=0.01)


def test_perturbed_moves_only_the_named_lines():
    parameters = tt_parameters()
    gains = {"replica": 0.5, "core": -1.0}
    errors = {"replica": 0.01, "core": 0.02, "comparator": 1e-7,
              "dac": np.log([1.01, 1.02, 1.0, 1.0, 1.0, 1.03, 1.04, 1.05])}
    moved = records.perturbed(parameters, gains, errors, {"replica": True, "dac": ("io1", "is1", "is2")})
    assert moved["replica"]["c_nut"] == pytest.approx(parameters["replica"]["c_nut"] * 1.02, rel=1e-12)
    assert moved["core"] == parameters["core"]
    assert moved["comparator"] == parameters["comparator"]
    assert moved["dac"]["io1"][0] == pytest.approx(parameters["dac"]["io1"][0] * 1.01, rel=1e-12)
    assert moved["dac"]["io2"] == parameters["dac"]["io2"]
    # a sink follows its source's draw as well as its own, even with the source held
    assert moved["dac"]["is1"][2] == pytest.approx(parameters["dac"]["is1"][2] * 1.03 * 1.01, rel=1e-12)
    assert moved["dac"]["is2"][2] == pytest.approx(parameters["dac"]["is2"][2] * 1.04 * 1.02, rel=1e-12)
    assert parameters == tt_parameters()

    moved = records.perturbed(parameters, gains, errors, {"core": True, "comparator": True})
    assert moved["core"]["c_nut"] == pytest.approx(parameters["core"]["c_nut"] * 0.98, rel=1e-12)
    assert moved["comparator"]["delay_s"][1] == pytest.approx(parameters["comparator"]["delay_s"][1] + 1e-7)


def spreads():
    correlated = np.full((8, 8), 0.5e-5) + np.diag(np.full(8, 0.5e-5))
    return {"replica": 0.007, "core": 0.005, "comparator": 6e-8, "dac": correlated}


def test_draws_repeat_with_their_seed_and_keep_the_spreads():
    first = records.draw(spreads(), 20000, 3)
    again = records.draw(spreads(), 20000, 3)
    other = records.draw(spreads(), 20000, 4)
    assert np.array_equal(first["dac"], again["dac"]) and np.array_equal(first["replica"], again["replica"])
    assert not np.array_equal(first["replica"], other["replica"])
    assert np.std(first["replica"]) == pytest.approx(0.007, rel=0.03)
    assert np.std(first["comparator"]) == pytest.approx(6e-8, rel=0.03)
    assert np.corrcoef(first["dac"][:, 0], first["dac"][:, 1])[0, 1] == pytest.approx(0.5, abs=0.03)


def test_core_error_alone_moves_fc_by_itself_and_leaves_the_code():
    parameters = tt_parameters()
    gains = records.model_gains(parameters)
    errors = {"replica": np.zeros(2), "core": np.array([0.01, -0.01]), "comparator": np.zeros(2),
              "dac": np.zeros((2, 8))}
    run = records.run_draws(parameters, gains, errors, {"core": True})
    nominal = model.calibrate(parameters)
    assert list(run["code"]) == [33, 33]
    assert run["fc_hz"][0] / nominal["fc_hz"] == pytest.approx(1.01, abs=3e-4)
    assert run["fc_hz"][1] / nominal["fc_hz"] == pytest.approx(0.99, abs=3e-4)


def test_a_slower_replica_draws_a_higher_code():
    parameters = tt_parameters()
    gains = records.model_gains(parameters)
    errors = {"replica": np.array([0.03, -0.03]), "core": np.zeros(2), "comparator": np.zeros(2),
              "dac": np.zeros((2, 8))}
    run = records.run_draws(parameters, gains, errors, {"replica": True})
    assert run["code"][0] > 33 > run["code"][1]
    # the search raises the current until t½ is back, and fc follows the DAC's scale
    steps = records.model_steps(parameters)
    through = steps["scale"] / -steps["ior"]
    nominal = model.calibrate(parameters)["fc_hz"]
    assert run["exact_fc_hz"][0] / nominal - 1 == pytest.approx(0.03 * through, rel=0.05)
    assert run["exact_fc_hz"][1] / nominal - 1 == pytest.approx(-0.03 * through, rel=0.05)


def test_draw_file_holds_one_fc_a_line(tmp_path):
    records.write_column(tmp_path / "mismatch_fc.csv", "fc_hz", [249.5, 251.25])
    assert (tmp_path / "mismatch_fc.csv").read_text() == "fc_hz\n249.500000\n251.250000\n"


def write_samples(folder, bench, rows):
    for number, figures in enumerate(rows, start=1):
        run = folder / bench / "spec" / bench / f"tt_sample_{number}"
        run.mkdir(parents=True)
        lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
        lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
        (run / "run.log").write_text("\n".join(lines) + "\n")


DAC_SAMPLES = [
    {"ratio_io2": 2.02, "ratio_ior": 5.0, "ratio_ia": 2.0, "ratio_ib": 8.0, "ratio_ith": 5.05,
     "ratio_is1": 2.0, "ratio_is2": 2.0, "ratio_isr": 2.0},
    {"ratio_io2": 1.98, "ratio_ior": 5.0, "ratio_ia": 2.0, "ratio_ib": 8.0, "ratio_ith": 4.95,
     "ratio_is1": 2.0, "ratio_is2": 2.0, "ratio_isr": 2.0},
]


def test_split_runs_give_the_dac_covariance(tmp_path):
    write_samples(tmp_path, "dac_ratios", DAC_SAMPLES)
    found, sources = records.split_spreads(tmp_path)
    index = {name: number for number, name in enumerate(records.RATIOS)}
    variance = np.var(np.log([2.02 / 5, 1.98 / 5]), ddof=1)
    assert found["dac"][index["io2"], index["io2"]] == pytest.approx(variance, rel=1e-9)
    assert found["dac"][index["io2"], index["ith"]] == pytest.approx(
        np.cov(np.log([2.02 / 5, 1.98 / 5]), np.log([5.05, 4.95]))[0, 1], rel=1e-9)
    assert found["dac"][index["io1"], index["io1"]] == pytest.approx(0, abs=1e-15)
    assert sources["dac"] == 2
    # benches without runs fall back on the split's table
    assert found["replica"] == pytest.approx(0.00716) and sources["replica"] == 0


def test_no_split_runs_fall_back_on_the_table(tmp_path):
    found, sources = records.split_spreads(tmp_path / "absent")
    assert not any(sources.values())
    assert math.sqrt(found["dac"][0, 0]) == pytest.approx(0.00529)
    assert found["dac"][0, 1] == 0
    assert found["comparator"] == pytest.approx(67.6e-9)


def test_a_garbled_split_run_fails(tmp_path):
    write_samples(tmp_path, "dac_ratios", DAC_SAMPLES)
    (tmp_path / "dac_ratios" / "spec" / "dac_ratios" / "tt_sample_2" / "run.log").write_text("ratio_io2 = nan\n")
    with pytest.raises(SplitError):
        records.split_spreads(tmp_path)


# noise record

def noise_folder(tmp_path, code=33, spectrum=True):
    parameters = tt_parameters()
    run = tmp_path / "model_noise" / "spec" / "model_noise" / "tt"
    run.mkdir(parents=True)
    (run / "model_parameters.json").write_text(json.dumps(parameters))
    (run / "command.log").write_text(f"code = {code}\nidc_na = 10\noutput_noise_v = 5.8e-07\n"
                                     "input_noise_a = 6.4e-12\ngain_50 = 0.97\n")
    currents = model.dac_currents(model.dac_lines(parameters["dac"]), 33)
    shaped = model.output_noise_density(FREQUENCY, np.full(FREQUENCY.size, 1e-13), currents["io1"],
                                         currents["io2"], currents["is1"], currents["is2"], parameters["core"])
    if spectrum:
        rows = [f"{f:.10e} {100e3 * 2 * out:.10e} {f:.10e} {1e-13:.10e}" for f, out in zip(FREQUENCY, shaped)]
        (run / "noise_spectrum.txt").write_text("\n".join(rows) + "\n")
    bench = tmp_path / "noise" / "spec" / "noise" / "tt"
    bench.mkdir(parents=True)
    (bench / "run.log").write_text("code = 32\nfc_hz = 248\nnoise_rms = 5.9e-07\ndr_db = 55.4\n")
    return tmp_path, FREQUENCY, shaped


def test_noise_record_shapes_the_referred_density_by_the_model(tmp_path):
    folder, frequency, shaped = noise_folder(tmp_path)
    result = records.noise_record(folder)
    expected = model.band_rms(frequency, shaped, 0.5, 250)
    assert result["model"]["noise"] == pytest.approx(expected, rel=1e-9)
    # the transistor column was written at twice the model's density
    assert result["core"]["noise"] == pytest.approx(2 * expected, rel=1e-9)
    assert result["core"]["signal"] == pytest.approx(0.5 * 10e-9 / math.sqrt(2) * 0.97, rel=1e-9)
    assert result["model"]["dr_db"] - result["core"]["dr_db"] == pytest.approx(
        20 * math.log10(2 * result["model"]["signal"] / result["core"]["signal"]), abs=1e-9)
    assert result["model"]["swept_noise"] < result["model"]["noise"]
    assert result["bench"]["noise"] == pytest.approx(5.9e-12)
    assert result["bench"]["signal"] == pytest.approx(5.9e-12 * 10 ** (55.4 / 20), rel=1e-9)


def test_noise_record_refuses_another_code(tmp_path):
    with pytest.raises(SplitError):
        records.noise_record(noise_folder(tmp_path, code=32)[0])


def test_noise_record_refuses_a_missing_spectrum_or_figure(tmp_path):
    with pytest.raises(SplitError):
        records.noise_record(noise_folder(tmp_path / "first", spectrum=False)[0])
    folder = noise_folder(tmp_path / "second")[0]
    (folder / "noise" / "spec" / "noise" / "tt" / "run.log").write_text("code = 32\ndr_db = 55.4\n")
    with pytest.raises(SplitError):
        records.noise_record(folder)


def test_spectrum_file_holds_every_point(tmp_path):
    folder, frequency, _ = noise_folder(tmp_path)
    result = records.noise_record(folder)
    records.write_spectrum(tmp_path / "noise_spectrum.csv", result)
    lines = (tmp_path / "noise_spectrum.csv").read_text().splitlines()
    assert lines[0] == "frequency_hz,input_referred_a_per_rthz,model_a_per_rthz,transistor_a_per_rthz"
    assert len(lines) == frequency.size + 1
    first = [float(value) for value in lines[1].split(",")]
    assert first[0] == pytest.approx(0.5) and first[1] == pytest.approx(1e-13)
    assert first[3] == pytest.approx(2 * first[2], rel=1e-5)


# command line

def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), *arguments],
                          capture_output=True, text=True, timeout=120)


def test_unknown_record_fails():
    assert run_script("everything").returncode != 0


def test_record_of_a_missing_folder_fails(tmp_path):
    done = run_script("iref", str(tmp_path / "absent"))
    assert done.returncode != 0 and "no runs" in done.stderr


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin"}
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_records.py"), "bench-parameters"],
                          capture_output=True, text=True, timeout=120, env=environment, cwd=tmp_path)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr

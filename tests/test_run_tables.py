import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import chain_mismatch
import crossings_table
from mismatch_table import SplitError


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["Circuit: chain"] + [f"{name} = {value:.10e}" for name, value in figures.items()]
    path.write_text("\n".join(lines) + "\n")


def chain_folder(tmp_path, fc_values, codes=None):
    codes = codes or [32] * len(fc_values)
    for number, (fc, code) in enumerate(zip(fc_values, codes), start=1):
        run = tmp_path / "chain" / f"tt_sample_{number}"
        write_log(run / "post.log", {"fc_hz": fc, "q": 0.71, "gain_db": -0.2})
        write_log(run / "run.log", {"code": code, "cal_time_ms": 10.05})
    return tmp_path


# chain statistics

def test_chain_known_answer(tmp_path):
    samples = chain_mismatch.read_chain(chain_folder(tmp_path, [245.0, 255.0], [30, 34]))
    assert samples["fc_hz"].mean() == pytest.approx(250.0)
    assert samples["fc_hz"].std(ddof=1) == pytest.approx(7.0711, rel=1e-4)
    assert list(samples["code"]) == [30, 34]


def test_chain_sample_order_does_not_swap_figures(tmp_path):
    samples = chain_mismatch.read_chain(chain_folder(tmp_path, [255.0, 245.0], [34, 30]))
    assert list(samples["fc_hz"]) == [255.0, 245.0]
    assert list(samples["code"]) == [34, 30]


def test_chain_counts_samples_outside_the_limits(tmp_path):
    for values, outside in (([236.0, 250.0, 263.0], 2), ([263.0, 250.0, 236.0], 2),
                            ([240.0, 250.0, 260.0], 0)):
        folder = chain_folder(tmp_path / str(values), values)
        text = chain_mismatch.render(chain_mismatch.read_chain(folder), folder)
        assert f"Hz: {outside}." in text


def test_chain_sigma_in_percent(tmp_path):
    folder = chain_folder(tmp_path, [247.5, 252.5])
    text = chain_mismatch.render(chain_mismatch.read_chain(folder), folder)
    assert "σ of fc is 1.41% of its mean" in text


def test_chain_missing_sample_fails(tmp_path):
    folder = chain_folder(tmp_path, [245.0, 250.0, 255.0])
    for log in (folder / "chain" / "tt_sample_2").iterdir():
        log.unlink()
    (folder / "chain" / "tt_sample_2").rmdir()
    with pytest.raises(SplitError):
        chain_mismatch.read_chain(folder)


def test_chain_missing_figure_fails(tmp_path):
    folder = chain_folder(tmp_path, [245.0, 255.0])
    write_log(folder / "chain" / "tt_sample_1" / "post.log", {"q": 0.71, "gain_db": -0.2})
    with pytest.raises(SplitError):
        chain_mismatch.read_chain(folder)


def test_chain_garbled_figure_fails(tmp_path):
    folder = chain_folder(tmp_path, [245.0, 255.0])
    (folder / "chain" / "tt_sample_2" / "post.log").write_text("fc_hz = nan\nq = 0.7\ngain_db = 0\n")
    with pytest.raises(SplitError):
        chain_mismatch.read_chain(folder)


def test_chain_empty_folder_fails(tmp_path):
    with pytest.raises(SplitError):
        chain_mismatch.read_chain(tmp_path)


# crossings table

NOMINAL = {
    ("core", "fc_hz"): 250.0, ("core", "q"): 0.72, ("core", "leak_x_worst_pa"): 1.0,
    ("replica", "t_half_us"): 120.0, ("dac", "span_down_pct"): 37.0, ("dac", "span_up_pct"): 46.0,
    ("dac", "overshoot_pct"): 0.5, ("dac", "sink16_us"): 500.0,
    ("comparator", "clamp_overshoot_pct"): 0.6, ("comparator", "td_us"): 2.2,
    ("startup", "startup_ms"): 1.9,
}


def crossings_folder(tmp_path, changes=None):
    changes = changes or {}
    for corner in crossings_table.CORNERS:
        per_bench = {}
        for (bench, name), value in NOMINAL.items():
            per_bench.setdefault(bench, {})[name] = changes.get((corner, name), value)
        for bench, figures in per_bench.items():
            write_log(tmp_path / bench / corner / "run.log", figures)
    return tmp_path


def test_crossings_tracking_known_answer(tmp_path):
    folder = crossings_folder(tmp_path, {("fast_hot", "fc_hz"): 247.5, ("slow_cold", "t_half_us"): 121.2})
    cells, misses = crossings_table.collect(folder)
    assert cells["tt", "tracking_pct"] == pytest.approx(0.0)
    assert cells["fast_hot", "tracking_pct"] == pytest.approx(-1.0)
    assert cells["slow_cold", "tracking_pct"] == pytest.approx(1.0)
    assert misses == []


def test_crossings_flags_a_miss_above_and_below(tmp_path):
    folder = crossings_folder(tmp_path, {("sf_hot_low", "startup_ms"): 2.3,
                                         ("fs_cold_high", "span_down_pct"): 34.0})
    _, misses = crossings_table.collect(folder)
    assert len(misses) == 2
    assert any("sf_hot_low" in miss and "start-up" in miss for miss in misses)
    assert any("fs_cold_high" in miss and "span down" in miss for miss in misses)


def test_crossings_limits_are_inclusive_and_one_sided():
    assert crossings_table.within(0.6364, (0.6364, 0.7778))
    assert not crossings_table.within(0.6363, (0.6364, 0.7778))
    assert not crossings_table.within(0.7779, (0.6364, 0.7778))
    assert crossings_table.within(-5.0, (None, 8.0))
    assert not crossings_table.within(8.1, (None, 8.0))
    assert crossings_table.within(1e9, None)


def test_crossings_missing_run_fails(tmp_path):
    folder = crossings_folder(tmp_path)
    (folder / "startup" / "fs_hot_high" / "run.log").unlink()
    with pytest.raises(SplitError):
        crossings_table.collect(folder)


def test_crossings_garbled_figure_fails(tmp_path):
    folder = crossings_folder(tmp_path)
    (folder / "core" / "sf_cold_low" / "run.log").write_text("fc_hz = lots\nq = 0.7\n")
    with pytest.raises(SplitError):
        crossings_table.collect(folder)

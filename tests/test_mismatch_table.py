import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import mismatch_table
import sensitivity_benches
from mismatch_table import SplitError

ROOT_TWO = math.sqrt(2)

# two samples a bench, each figure 1% above and 1% below its mean where it moves
SAMPLES = {
    "replica": [{"t_half_us": 121.2}, {"t_half_us": 118.8}],
    "core": [{"fc_hz": 252.5, "q": 0.70}, {"fc_hz": 247.5, "q": 0.71}],
    "dac_ratios": [
        {"ratio_io2": 2.02, "ratio_ior": 5.0, "ratio_ia": 2.0, "ratio_ib": 8.08, "ratio_ith": 5.05,
         "ratio_is1": 2.02, "ratio_is2": 2.0, "ratio_isr": 2.02, "lsb_pct": 1.2},
        {"ratio_io2": 1.98, "ratio_ior": 5.0, "ratio_ia": 2.0, "ratio_ib": 7.92, "ratio_ith": 4.95,
         "ratio_is1": 1.98, "ratio_is2": 2.0, "ratio_isr": 1.98, "lsb_pct": 1.2},
    ],
    "comparator_trip": [{"td_us": 3.2, "trip_pct": 1.3}, {"td_us": 0.8, "trip_pct": 0.3}],
}

# 1% steps: scale 1, Io1 and Io2 0.5 each, sinks +1 and -2 on the core, t_half -1 for Ior, +3 for isr
NOMINAL = {
    "core": ("fc_hz", 250.0), "core_scale": ("fc_hz", 252.5),
    "core_io1": ("fc_hz", 251.25), "core_io2": ("fc_hz", 251.25),
    "core_is1": ("fc_hz", 252.5), "core_is2": ("fc_hz", 245.0),
    "replica": ("t_half_us", 120.0), "replica_ior": ("t_half_us", 118.8),
    "replica_isr": ("t_half_us", 123.6), "replica_ith": ("t_half_us", 122.88),
    "replica_ia": ("t_half_us", 119.4), "replica_ib": ("t_half_us", 117.72),
}


def log_text(figures):
    lines = ["Circuit: replica", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def make_runs(folder, revision="51b41d7\n"):
    for bench, rows in SAMPLES.items():
        for number, figures in enumerate(rows, start=1):
            run = folder / bench / "spec" / bench / f"tt_sample_{number}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(log_text(figures))
    for bench, (name, value) in NOMINAL.items():
        run = folder / "sensitivity" / "spec" / bench / "tt"
        run.mkdir(parents=True)
        (run / "run.log").write_text(log_text({name: value}))
    (folder / "revision").write_text(revision)
    return folder


def sample_log(folder, bench, number):
    return folder / bench / "spec" / bench / f"tt_sample_{number}" / "run.log"


def test_known_split(tmp_path):
    result = mismatch_table.split(make_runs(tmp_path))
    sigma = result["sigma"]
    assert result["common"] == pytest.approx(1.0, rel=1e-9)
    assert result["through_replica"] == pytest.approx(1.0, rel=1e-9)
    assert result["gain"]["ith"] == pytest.approx(2.4, rel=1e-9)
    assert result["gain"]["ib"] == pytest.approx(-1.9, rel=1e-9)
    assert result["gain"]["ia"] == pytest.approx(-0.5, rel=1e-9)
    assert sigma["replica"] == pytest.approx(ROOT_TWO, rel=1e-6)
    assert sigma["filter"] == pytest.approx(ROOT_TWO, rel=1e-6)
    # Ith and Ib both 1% up: 2.4 - 1.9
    assert sigma["threshold"] == pytest.approx(0.5 * ROOT_TWO, rel=1e-6)
    # is1, is2 (with Io2) and isr all 1% up: 1 - 2 + 3
    assert sigma["sinks"] == pytest.approx(2 * ROOT_TWO, rel=1e-6)
    # Io2/Ior 1% up at 0.5
    assert sigma["copies"] == pytest.approx(0.5 * ROOT_TWO, rel=1e-6)
    # td 1.2 us about a t_half of 120 us
    assert sigma["comparator"] == pytest.approx(ROOT_TWO, rel=1e-6)
    assert sigma["quantisation"] == pytest.approx(1.2 / math.sqrt(12), rel=1e-9)
    assert result["root_sum"] == pytest.approx(math.sqrt(sum(v * v for v in sigma.values())), rel=1e-9)


def test_sinks_of_opposite_sign_cancel_in_their_line(tmp_path):
    make_runs(tmp_path)
    for number, isr in [(1, 1.98), (2, 2.02)]:
        figures = dict(SAMPLES["dac_ratios"][number - 1], ratio_isr=isr)
        sample_log(tmp_path, "dac_ratios", number).write_text(log_text(figures))
    sigma = mismatch_table.split(tmp_path)["sigma"]
    assert sigma["sinks"] == pytest.approx(4 * ROOT_TWO, rel=1e-6)


def test_last_value_printed_is_taken(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("td_us = 1.0\ntd_us = 2.0\n")
    assert mismatch_table.read_figures(log, ["td_us"]) == {"td_us": 2.0}
    log.write_text("td_us = 2.0\ntd_us = 1.0\n")
    assert mismatch_table.read_figures(log, ["td_us"]) == {"td_us": 1.0}


@pytest.mark.parametrize("text", ["t_half_us = 1.2.3e\n", "t_half_us = nan\n", "half_us = 120\n", ""])
def test_garbled_or_missing_figure_fails(tmp_path, text):
    make_runs(tmp_path)
    sample_log(tmp_path, "replica", 2).write_text(text)
    with pytest.raises(SplitError):
        mismatch_table.split(tmp_path)


def test_missing_sample_fails(tmp_path):
    make_runs(tmp_path)
    sample_log(tmp_path, "core", 1).unlink()
    with pytest.raises(SplitError):
        mismatch_table.split(tmp_path)


def test_gap_in_samples_fails(tmp_path):
    make_runs(tmp_path)
    sample_log(tmp_path, "comparator_trip", 2).parent.rename(sample_log(tmp_path, "comparator_trip", 3).parent)
    with pytest.raises(SplitError):
        mismatch_table.split(tmp_path)


def test_missing_sensitivity_run_fails(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "sensitivity" / "spec" / "replica_ith" / "tt" / "run.log").unlink()
    with pytest.raises(SplitError):
        mismatch_table.split(tmp_path)


def test_missing_bench_fails_through_main(tmp_path, monkeypatch):
    make_runs(tmp_path)
    for log in (tmp_path / "replica").rglob("run.log"):
        log.unlink()
    monkeypatch.setattr(sys, "argv", ["mismatch_table.py", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        mismatch_table.main()
    assert stop.value.code not in (0, None)


def test_revision_notes_uncommitted_circuits(tmp_path):
    make_runs(tmp_path, revision="51b41d7\n M circuits/dac6.spice\n")
    assert mismatch_table.read_revision(tmp_path) == \
        "commit 51b41d7 plus uncommitted changes (circuits/dac6.spice)"
    (tmp_path / "revision").write_text("not a commit\n")
    with pytest.raises(SplitError):
        mismatch_table.read_revision(tmp_path)


def test_table_goes_between_markers(tmp_path):
    make_runs(tmp_path)
    block = mismatch_table.render(mismatch_table.split(tmp_path), "commit 51b41d7")
    document = tmp_path / "mismatch.rst"
    document.write_text(f"Title\n=====\n\nbefore\n\n{mismatch_table.BEGIN}\nstale table\n{mismatch_table.END}\n\nafter\n")
    mismatch_table.write_between_markers(document, block)
    text = document.read_text()
    assert text.startswith("Title\n=====\n\nbefore\n\n" + mismatch_table.BEGIN)
    assert text.endswith(mismatch_table.END + "\n\nafter\n")
    assert "stale table" not in text and "commit 51b41d7" in text
    mismatch_table.write_between_markers(document, block)
    assert document.read_text() == text


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "mismatch.rst"
    document.write_text("Title\n=====\n")
    with pytest.raises(SplitError):
        mismatch_table.write_between_markers(document, "block\n")


def test_perturbed_line_and_include():
    text = "title\n.include ../circuits/core.spice\nix1 x1 0 {2*io1}\nib1 vdd b1 {io1}\n"
    copy = sensitivity_benches.perturb(text, [("ix1 x1 0 {2*io1}", "ix1 x1 0 {1.01*2*io1}")])
    assert "ix1 x1 0 {1.01*2*io1}\n" in copy and "ib1 vdd b1 {io1}\n" in copy
    assert f".include {sensitivity_benches.ROOT / 'circuits' / 'core.spice'}\n" in copy


def test_perturbation_of_a_missing_line_fails():
    with pytest.raises(ValueError):
        sensitivity_benches.perturb("title\nix1 x1 0 {2*io1}\n", [("ix2 x2 0 {2*io2}", "ix2 x2 0 {1.01*2*io2}")])
    with pytest.raises(ValueError):
        sensitivity_benches.perturb("title\nix1 x1 0 {2*io1}\nix1 x1 0 {2*io1}\n",
                                    [("ix1 x1 0 {2*io1}", "ix1 x1 0 {1.01*2*io1}")])


#!/usr/bin/env python3
"""The datasheet's plots, from the runs of make datasheet-plots."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ["tt", "slow_cold", "fast_hot", "cold_lowcap", "hot_highcap"]
CLOCK_PERIOD_S = 30.517578125e-6
LOW_HZ, HIGH_HZ = 237.5, 262.5


class PlotError(RuntimeError):
    pass


# readers

def read_columns(path, columns):
    """Every other column of an ngspice wrdata file, after the first time or frequency column."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise PlotError(f"{path}: {data.shape[1]} columns and {data.shape[0]} rows, {2 * columns} columns expected")
    return [data[:, 0]] + [data[:, 2 * index + 1] for index in range(columns)]


def read_csv(path, names):
    """Named columns of a CSV file with a header row, as floats; an empty cell reads as nan."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not rows or any(name not in rows[0] for name in names):
        raise PlotError(f"{path}: needs the columns {', '.join(names)}")
    columns = {}
    for name in names:
        try:
            columns[name] = np.array([float(row[name]) if row[name].strip() else np.nan for row in rows])
        except (ValueError, AttributeError):
            raise PlotError(f"{path}: column {name} holds something that is not a number") from None
    return columns


def chain_samples(values_csv):
    """fc of every mismatch sample in a sign-off values table."""
    try:
        with open(values_csv, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise PlotError(f"cannot read {values_csv}: {error}") from None
    samples = [float(row["value"]) for row in rows
               if row.get("row") == "fc_mismatch" and re.fullmatch(r"tt sample \d+", row.get("where", ""))]
    if len(samples) < 2:
        raise PlotError(f"{values_csv}: fewer than two fc_mismatch samples")
    return np.array(samples)


def response_record(folder, corner):
    runs = sorted((folder / f"response_{corner}" / "spec" / "response").glob(f"{corner}_code_*"))
    if len(runs) != 1:
        raise PlotError(f"{folder}: {len(runs)} response runs at {corner}, one expected")
    code = int(float(runs[0].name.removeprefix(f"{corner}_code_")))
    frequency, gain_db, _ = read_columns(runs[0] / "response.dat", 2)
    return code, frequency, gain_db


def settled_steps(time, value, shortest=1e-6):
    """A stepped record without the levels held for less than shortest, such as a code read
    while its bits switch a few nanoseconds apart."""
    changes = np.concatenate([[0], np.nonzero(np.diff(value))[0] + 1])
    ends = np.concatenate([time[changes[1:]], [time[-1]]])
    kept = [index for index, end in zip(changes, ends) if end - time[index] >= shortest or index == changes[-1]]
    return time[kept], value[kept]


# plots

def figure(width=6.0, height=3.4):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, which="both", linewidth=0.3)
    return plt, fig, axes


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def plot_response(folder, path):
    plt, fig, axes = figure()
    for corner in CORNERS:
        code, frequency, gain_db = response_record(folder, corner)
        axes.semilogx(frequency, gain_db, label=f"{corner} (code {code})")
    axes.axvline(250, color="grey", linewidth=0.8)
    axes.set_xlim(1, 1e4)
    axes.set_ylim(-60, 3)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("current gain (dB)")
    axes.set_title("Calibrated response, extracted core", fontsize=10)
    axes.legend(fontsize=7)
    save(plt, fig, path)


def plot_calibration(folder, path):
    time, code, done = read_columns(folder / "chain" / "spec" / "chain" / "tt" / "calibration.dat", 2)
    finished = np.nonzero(done > 0.5)[0]
    if not finished.size:
        raise PlotError("the chain run at tt never asserted done")
    done_at = time[finished[0]]
    end = time[-1]
    time, code = settled_steps(time, code)
    plt, fig, axes = figure()
    axes.step(1e3 * np.append(time, end), np.append(code, code[-1]), where="post", label="code")
    axes.axvline(1e3 * done_at, color="grey", linewidth=0.8, label="done")
    axes.set_xlim(0, 12)
    axes.set_ylim(0, 64)
    axes.set_xlabel("time from supply ramp (ms)")
    axes.set_ylabel("code")
    axes.set_title("Calibration at tt, whole chain with the extracted core", fontsize=10)
    axes.legend(fontsize=7)
    save(plt, fig, path)


def plot_mismatch(transistor_csv, model_csv, path):
    transistors = chain_samples(transistor_csv)
    model = read_csv(model_csv, ["fc_hz"])["fc_hz"]
    plt, fig, axes = figure()
    bins = np.linspace(230, 270, 81)
    axes.hist(model, bins=bins, density=True, alpha=0.5, label=f"model, {model.size} draws")
    axes.hist(transistors, bins=bins, density=True, alpha=0.6, label=f"transistors, {transistors.size} samples")
    for limit in (LOW_HZ, HIGH_HZ):
        axes.axvline(limit, color="grey", linewidth=0.8)
    axes.set_xlabel("calibrated fc at tt (Hz)")
    axes.set_ylabel("density (1/Hz)")
    axes.set_title("Calibrated fc over mismatch", fontsize=10)
    axes.legend(fontsize=7)
    save(plt, fig, path)


def plot_thd(thd_csv, path):
    columns = read_csv(thd_csv, ["m", "thd_model_pct", "thd_transistor_pct"])
    plt, fig, axes = figure()
    axes.plot(columns["m"], columns["thd_model_pct"], marker="o", label="model")
    measured = ~np.isnan(columns["thd_transistor_pct"])
    axes.plot(columns["m"][measured], columns["thd_transistor_pct"][measured], "s", label="schematic core")
    axes.set_xlabel("modulation index m")
    axes.set_ylabel("THD at 50 Hz (%)")
    axes.set_title("Distortion against modulation index, tt", fontsize=10)
    axes.legend(fontsize=7)
    save(plt, fig, path)


def plot_noise(noise_csv, path, columns):
    frequency_name, model_name, transistor_name = columns
    data = read_csv(noise_csv, list(columns))
    plt, fig, axes = figure()
    axes.loglog(data[frequency_name], data[model_name], label="model")
    measured = ~np.isnan(data[transistor_name])
    if measured.any():
        axes.loglog(data[frequency_name][measured], data[transistor_name][measured], "--", label="transistors, .noise")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (A/√Hz)")
    axes.set_title("Output noise at tt, estimate from .noise", fontsize=10)
    axes.legend(fontsize=7)
    save(plt, fig, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--datasheet", type=Path, required=True, help="folder of the response and chain runs")
    parser.add_argument("--records", type=Path, required=True, help="folder of make model-records")
    parser.add_argument("--thd", type=Path, required=True, help="folder of make model-thd")
    parser.add_argument("--mismatch", type=Path, required=True, help="folder of make mismatch")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    options = parser.parse_args(argv)
    try:
        plot_response(options.datasheet, options.out / "datasheet_response.png")
        plot_calibration(options.datasheet, options.out / "datasheet_calibration.png")
        plot_mismatch(options.mismatch / "whole" / "spec" / "values.csv", options.records / "mismatch_fc.csv",
                      options.out / "datasheet_mismatch.png")
        plot_thd(options.thd / "thd_vs_m.csv", options.out / "datasheet_thd.png")
        plot_noise(options.records / "noise_spectrum.csv", options.out / "datasheet_noise.png", NOISE_COLUMNS)
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


NOISE_COLUMNS = ("frequency_hz", "model_a_per_rthz", "transistor_a_per_rthz")

if __name__ == "__main__":
    sys.exit(main())

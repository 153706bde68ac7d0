#!/usr/bin/env python3
"""THD against the modulation index at the calibrated code: the large-signal model beside the transistors."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import annlogfilter_model as model  # noqa: E402
import large_signal  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasurementError, phasors, read_wrdata, thd_percent  # noqa: E402

INDICES = tuple(k / 10 for k in range(1, 10))
TRANSISTOR_INDICES = (0.1, 0.5, 0.9)
TONE_HZ = 50.0
WINDOW_S = (20e-3, 80e-3)
SINK_MILLIVOLTS = tuple(range(10, 301, 10))
NODE_FIGURES = ("idc", "nut_ground", "nut_shift", "nut_cascode", "nut_mirror", "lambda_ground", "lambda_shift",
                "c_mirror", "c_input", "c_shift_gate", "v_x1", "v_x2")

PARAMETERS_FILE = "model_parameters.json"
DEVICES_FILE = "large_signal.json"
TRANSISTOR_FILE = "thd_transistor.csv"
TABLE_FILE = "thd_vs_m.csv"
TRANSISTOR_COLUMNS = ["m", "thd_pct", "h2_pct", "h3_pct"]
TABLE_COLUMNS = ["m", "thd_model_pct", "thd_transistor_pct"]


class RecordError(RuntimeError):
    pass


# block runs

def device_figures(runner, code):
    """Operating point of the core and its DAC sinks at the code, in A, V and F."""
    figures = runner.run("thd_op", "model_thd_op.sp", NODE_FIGURES, {"code": code})
    devices = {"code": code}
    for name, value in figures.items():
        scale = 1e-9 if name == "idc" else 1e-12 if name.startswith("c_") else 1.0
        devices[name] = scale * value

    names = [f"is{stage}_{millivolts}" for millivolts in SINK_MILLIVOLTS for stage in (1, 2)]
    sinks = runner.run("thd_sinks", "model_thd_sinks.sp", names, {"code": code})
    devices["sink_v"] = [1e-3 * millivolts for millivolts in SINK_MILLIVOLTS]
    for stage in (1, 2):
        devices[f"sink_is{stage}"] = [1e-9 * sinks[f"is{stage}_{millivolts}"] for millivolts in SINK_MILLIVOLTS]
    return large_signal.check_devices(devices)


def transistor_distortion(runner, code, m):
    """THD, h2 and h3 of the core's output, 50 Hz at m*Idc, the last 60 ms of 80 ms."""
    label = f"thd_m{round(100 * m)}"
    runner.run(label, "model_thd.sp", ["idc"], {"code": code, "m": m, "tone": TONE_HZ, "stop": WINDOW_S[1]})
    written = runner.folder / "thd.dat"
    if not written.is_file():
        raise RecordError(f"{label}: ngspice wrote no thd.dat")
    record = runner.folder / f"{label}.dat"
    written.replace(record)
    try:
        t, _, output = read_wrdata(record, 2)
        thd = thd_percent(t, output, TONE_HZ, *WINDOW_S, 0.0)
        amplitudes = [abs(value) for value in phasors(t, output, [TONE_HZ, 2 * TONE_HZ, 3 * TONE_HZ], *WINDOW_S, 0.0)]
    except MeasurementError as error:
        raise RecordError(f"{label}: {error}") from None
    return {"m": m, "thd_pct": thd, "h2_pct": 100 * amplitudes[1] / amplitudes[0],
            "h3_pct": 100 * amplitudes[2] / amplitudes[0]}


def simulate(folder, header, netlist):
    runner = model_bench.Runner(folder, header, netlist)
    parameters, worst = model_bench.block_parameters(runner)
    code = model.calibrated_code(parameters)
    (folder / PARAMETERS_FILE).write_text(json.dumps(parameters, indent=1))
    (folder / DEVICES_FILE).write_text(json.dumps(device_figures(runner, code), indent=1))

    rows = [transistor_distortion(runner, code, m) for m in TRANSISTOR_INDICES]
    with open(folder / TRANSISTOR_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, TRANSISTOR_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.6g}" for name, value in row.items()})

    print(f"# core fit residual {worst:.3g}")
    print(f"code = {code}")
    for row in rows:
        for name in ("thd", "h2", "h3"):
            print(f"{name}_pct_m{round(100 * row['m'])} = {row[name + '_pct']:.6g}")


# table

def read_transistors(path):
    """THD in percent for each modulation index of a transistor record."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if not rows or rows[0] != TRANSISTOR_COLUMNS:
        raise RecordError(f"{path}: the header must read {','.join(TRANSISTOR_COLUMNS)}")
    if len(rows) < 2:
        raise RecordError(f"{path} holds no run")

    thd = {}
    for number, row in enumerate(rows[1:], start=2):
        try:
            values = [float(cell) for cell in row]
        except ValueError:
            raise RecordError(f"{path}, line {number}: {row!r} is not a row of numbers") from None
        if len(values) != len(TRANSISTOR_COLUMNS) or not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}, line {number}: {len(TRANSISTOR_COLUMNS)} finite numbers are needed")
        m = round(values[0], 6)
        if m not in INDICES:
            raise RecordError(f"{path}, line {number}: m = {values[0]:g} is not one of the table's")
        if m in thd:
            raise RecordError(f"{path}, line {number}: m = {m:g} appears twice")
        if min(values[1:]) < 0:
            raise RecordError(f"{path}, line {number}: a distortion is negative")
        thd[m] = values[1]
    return thd


def rst_table(rows):
    heading = ("m", "THD, model (%)", "THD, schematic (%)")
    cells = [(f"{m:.1f}", f"{model_thd:.3f}", "" if transistor is None else f"{transistor:.3f}")
             for m, model_thd, transistor in rows]
    widths = [max(len(text) for text in column) for column in zip(heading, *cells)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(heading, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in cells]
    return "\n".join(lines + [rule])


def table(folder, indices=INDICES):
    parameters = model.load_parameters(folder / PARAMETERS_FILE)
    devices = large_signal.load_devices(folder / DEVICES_FILE)
    transistors = read_transistors(folder / TRANSISTOR_FILE)
    core = large_signal.Core(parameters, devices)
    rows = [(m, core.distortion(m)["thd_pct"], transistors.get(m)) for m in indices]

    with open(folder / TABLE_FILE, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TABLE_COLUMNS)
        for m, model_thd, transistor in rows:
            writer.writerow([f"{m:.1f}", f"{model_thd:.6g}", "" if transistor is None else f"{transistor:.6g}"])
    print(rst_table(rows))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    steps.add_parser("simulate", help="block runs and transistor runs, as a command bench in $SIGNOFF_DIR")
    step = steps.add_parser("table", help="model against the transistors from a run folder")
    step.add_argument("run", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "simulate":
            paths = model_bench.environment()
            simulate(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])
        else:
            table(arguments.run)
    except (RecordError, model_bench.BenchError, model.ModelError) as error:
        print(f"thd_record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

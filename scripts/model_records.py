#!/usr/bin/env python3
"""Records of the behavioural model that are too long for CI: mismatch draws, fc against iref, noise."""

import csv
import json
import math
import os
import sys
from multiprocessing import Pool
from pathlib import Path

# The draws run thousands of small fits in two processes, and numpy's BLAS would
# start a thread on every core for each of them.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))

import annlogfilter_model as model  # noqa: E402
import model_bench  # noqa: E402
from chain_mismatch import read_chain  # noqa: E402
from measure import MeasurementError, read_wrdata  # noqa: E402
import mismatch_table  # noqa: E402
from mismatch_table import SplitError, read_figures, read_revision, read_samples, table, table_main  # noqa: E402
from scipy.stats import chi2  # noqa: E402

LOW_HZ, HIGH_HZ = 237.5, 262.5
NOMINAL_IREF_A = 20e-9
CORNER_ORDER = ("tt", "cold_lowcap", "hot_highcap", "slow_cold", "fast_hot")
DRAWS = 10000
SEED = 250
WORKERS = 2

NOISE_LOAD_OHM = 100e3
NOISE_BAND_HZ = (0.5, 250.0)
NOISE_POINTS_PER_DECADE = 20
SIGNAL_HZ = 50.0
MODULATION_INDEX = 0.5

# DAC currents against Ior as the mismatch split takes them, with the core's sinks
# against their own source as the DAC testbench prints them
RATIOS = ("io1", "io2", "ith", "ib", "ia", "is1", "is2", "isr")

# σ of the mismatch split's table (schematic, 100 samples at tt), for a split folder without its runs
SPLIT_TABLE = {
    "ratio_pct": {"io1": 0.529, "io2": 0.378, "ith": 0.208, "ib": 0.217, "ia": 0.260,
                  "is1": 0.554, "is2": 0.388, "isr": 0.277},
    "replica_pct": 0.716,
    "core_pct": 0.554,
    "comparator_s": 0.0676e-6,
}

# line, label, what it moves
LINES = [
    ("threshold", "threshold path: Ith, Ib and Ia against Ior", {"dac": ("ith", "ib", "ia")}),
    ("comparator", "comparator delay", {"comparator": True}),
    ("replica", "replica loop, t½ at fixed Ior", {"replica": True}),
    ("copies", "Io1 and Io2 against Ior", {"dac": ("io1", "io2")}),
    ("sinks", "2·Io sinks is1, is2 and isr against Ior", {"dac": ("is1", "is2", "isr")}),
    ("filter", "filter loops, fc at fixed bias", {"core": True}),
]
EVERY_LINE = {"dac": RATIOS, "comparator": True, "replica": True, "core": True}
DAC_LINES = {"dac": RATIOS}

PARAMETER_MARKERS = (".. begin model parameters", ".. end model parameters")
MISMATCH_MARKERS = (".. begin model mismatch", ".. end model mismatch")
IREF_MARKERS = (".. begin model iref", ".. end model iref")
NOISE_MARKERS = (".. begin model noise", ".. end model noise")


# command benches

def bench_point():
    """Model parameters from the block runs at this corner and at SIGNOFF_IREF, saved in the run folder."""
    paths = model_bench.environment()
    runner = model_bench.Runner(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])
    iref = model_bench.spice_number(os.environ.get("SIGNOFF_IREF") or "20n")
    parameters, worst = model_bench.block_parameters(runner, iref)
    (runner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
    point = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "iref_a": iref}
    (runner.folder / "point.json").write_text(json.dumps(point))
    return runner, parameters, iref, worst


def bench_parameters():
    try:
        _, parameters, iref, worst = bench_point()
        figures = model.calibrate(parameters)
    except (model_bench.BenchError, model.ModelError, MeasurementError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"iref_na = {1e9 * iref:.6g}")
    print(f"code = {figures['code']}")
    print(f"fc_hz = {figures['fc_hz']:.6g}")
    print(f"q = {figures['q']:.6g}")
    print(f"core_fit_residual = {worst:.3g}")
    return 0


def bench_noise():
    try:
        runner, parameters, iref, _ = bench_point()
        code = model.calibrated_code(parameters)
        figures = runner.run("noise", "model_noise.sp", ["idc_na", "output_noise_v", "input_noise_a", "gain_50"],
                             {"code": code, "iref": iref})
    except (model_bench.BenchError, model.ModelError, MeasurementError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


# reading the runs

def read_json(path):
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise SplitError(f"{path}: {error.strerror or error}") from None
    except json.JSONDecodeError as error:
        raise SplitError(f"{path}: not JSON ({error})") from None


def read_parameters(path):
    try:
        return model.load_parameters(path)
    except model.ModelError as error:
        raise SplitError(str(error)) from None


def read_sweep(folder):
    """Every corner and iref of the parameters run: corner, iref in A and the model parameters."""
    runs = folder / "parameters" / "spec" / "parameters"
    points = []
    for run in sorted(path for path in runs.glob("*") if path.is_dir()):
        point = read_json(run / "point.json")
        corner, iref = point.get("corner"), point.get("iref_a")
        if not isinstance(corner, str) or not corner or not isinstance(iref, (int, float)) or not iref > 0:
            raise SplitError(f"{run / 'point.json'}: no corner and iref")
        points.append({"corner": corner, "iref_a": float(iref),
                       "parameters": read_parameters(run / "model_parameters.json")})
    if not points:
        raise SplitError(f"{runs}: no runs")
    return points


def nominal_parameters(points, corner="tt"):
    found = [point["parameters"] for point in points
             if point["corner"] == corner and math.isclose(point["iref_a"], NOMINAL_IREF_A, rel_tol=1e-6)]
    if len(found) != 1:
        raise SplitError(f"the parameters run holds {len(found)} runs at {corner} and 20 nA, not one")
    return found[0]


def split_spreads(folder):
    """σ of each block figure from the mismatch split's runs, or from its table where a run is not there.

    The DAC ratios come as the covariance of their logarithms, so that the ratios keep
    the correlation that they have through Ior."""
    def present(bench):
        return (folder / bench / "spec" / bench).is_dir()

    spreads, sources = {}, {}
    if present("dac_ratios"):
        names = ["ratio_io2", "ratio_ior", "ratio_ia", "ratio_ib", "ratio_ith", "ratio_is1", "ratio_is2", "ratio_isr"]
        samples = read_samples(folder, "dac_ratios", names)
        against_ior = {
            "io1": 1 / samples["ratio_ior"], "io2": samples["ratio_io2"] / samples["ratio_ior"],
            "ith": samples["ratio_ith"], "ib": samples["ratio_ib"], "ia": samples["ratio_ia"],
            "is1": samples["ratio_is1"], "is2": samples["ratio_is2"], "isr": samples["ratio_isr"],
        }
        logs = np.array([np.log(against_ior[name]) for name in RATIOS])
        spreads["dac"] = np.cov(logs, ddof=1)
        sources["dac"] = len(samples["ratio_ior"])
    else:
        spreads["dac"] = np.diag([(SPLIT_TABLE["ratio_pct"][name] / 100) ** 2 for name in RATIOS])
        sources["dac"] = 0

    if present("replica"):
        t_half = read_samples(folder, "replica", ["t_half_us"])["t_half_us"]
        spreads["replica"], sources["replica"] = np.std(t_half, ddof=1) / np.mean(t_half), len(t_half)
    else:
        spreads["replica"], sources["replica"] = SPLIT_TABLE["replica_pct"] / 100, 0

    if present("core"):
        fc = read_samples(folder, "core", ["fc_hz"])["fc_hz"]
        spreads["core"], sources["core"] = np.std(fc, ddof=1) / np.mean(fc), len(fc)
    else:
        spreads["core"], sources["core"] = SPLIT_TABLE["core_pct"] / 100, 0

    if present("comparator_trip"):
        delay = read_samples(folder, "comparator_trip", ["td_us"])["td_us"]
        spreads["comparator"], sources["comparator"] = 1e-6 * np.std(delay, ddof=1), len(delay)
    else:
        spreads["comparator"], sources["comparator"] = SPLIT_TABLE["comparator_s"], 0
    return spreads, sources


def read_transistor_chain(folder):
    """fc and code of the whole chain's mismatch run, or None where the split folder lacks it."""
    runs = folder / "whole" / "spec"
    if not (runs / "chain").is_dir():
        return None
    samples = read_chain(runs)
    return fc_statistics(samples["fc_hz"], samples["code"])


def read_split(folder):
    """The mismatch split's lines and 1 % steps, or None where the split folder lacks its runs."""
    if not (folder / "sensitivity").is_dir():
        return None
    return mismatch_table.split(folder)


# statistics

def sigma_pct(values):
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise SplitError("a spread needs two or more finite values")
    return 100 * float(np.std(values, ddof=1) / np.mean(values))


def fc_statistics(fc, codes):
    fc = np.asarray(fc, dtype=float)
    codes = np.asarray(codes)
    if fc.size < 2 or fc.shape != codes.shape or not np.all(np.isfinite(fc)):
        raise SplitError("fc statistics need two or more finite values, each with its code")
    outside = (fc < LOW_HZ) | (fc > HIGH_HZ)
    return {
        "count": int(fc.size),
        "mean": float(np.mean(fc)),
        "sigma_pct": sigma_pct(fc),
        "low_tail": float(np.percentile(fc, 0.1)),
        "high_tail": float(np.percentile(fc, 99.9)),
        "min": float(np.min(fc)),
        "max": float(np.max(fc)),
        "outside_pct": 100 * float(np.mean(outside)),
        "outside": int(np.sum(outside)),
        "code_min": int(np.min(codes)),
        "code_max": int(np.max(codes)),
    }


# mismatch draws

def model_gains(parameters):
    """How the model's t½ and core fc follow their own C·nUT, at the search's target code.

    t½ moves by the share of its time constant in t½, and fc by about -1 per % of C·nUT
    less what the output pole and the extra loss take."""
    lines = model.dac_lines(parameters["dac"])
    currents = model.dac_currents(lines, model.target_code(parameters))
    replica = parameters["replica"]
    t_half = model.half_step_time(currents, replica)
    replica_share = replica["c_nut"] * model.replica_crossing_factor(currents) / t_half

    step = 0.01
    fc = []
    for scale in (1 - step, 1 + step):
        core = dict(parameters["core"], c_nut=parameters["core"]["c_nut"] * scale)
        fc.append(model.filter_figures(currents["io1"], currents["io2"], currents["is1"], currents["is2"],
                                       core)["fc_hz"])
    core_gain = math.log(fc[1] / fc[0]) / math.log((1 + step) / (1 - step))
    return {"replica": replica_share, "core": core_gain}


def model_steps(parameters):
    """Change of fc or t½ in % for a 1 % step of currents at the target code, as the split's
    sensitivity testbenches step them."""
    lines = model.dac_lines(parameters["dac"])
    currents = model.dac_currents(lines, model.target_code(parameters))

    def fc(values):
        return model.filter_figures(values["io1"], values["io2"], values["is1"], values["is2"],
                                    parameters["core"])["fc_hz"]

    def t_half(values):
        return model.half_step_time(values, parameters["replica"])

    steps = {
        "scale": (fc, ("io1", "io2", "is1", "is2")), "io1": (fc, ("io1",)), "io2": (fc, ("io2",)),
        "is1": (fc, ("is1",)), "is2": (fc, ("is2",)), "isr": (t_half, ("isr",)), "ith": (t_half, ("ith",)),
        "ib": (t_half, ("ib",)), "ia": (t_half, ("ia",)), "ior": (t_half, ("ior", "ia", "ib", "isr", "ith")),
    }
    changes = {}
    for key, (figure, names) in steps.items():
        stepped = dict(currents)
        for name in names:
            stepped[name] *= 1.01
        changes[key] = 100 * (figure(stepped) / figure(currents) - 1)
    return changes


def sigma_interval_pct(sigma, count, confidence=0.95):
    """Two-sided interval of the true σ around one from count normal samples."""
    if count < 2 or not sigma > 0:
        raise SplitError("an interval of σ needs two or more samples and a positive σ")
    tail = (1 - confidence) / 2
    degrees = count - 1
    return (sigma * math.sqrt(degrees / chi2.ppf(1 - tail, degrees)),
            sigma * math.sqrt(degrees / chi2.ppf(tail, degrees)))


def draw(spreads, count, seed):
    """Fixed-seed draws: relative errors of t½ and of the core's fc, an added comparator
    delay in s, and the logarithms of the DAC ratios."""
    generator = np.random.default_rng(seed)
    return {
        "replica": spreads["replica"] * generator.standard_normal(count),
        "core": spreads["core"] * generator.standard_normal(count),
        "comparator": spreads["comparator"] * generator.standard_normal(count),
        "dac": generator.multivariate_normal(np.zeros(len(RATIOS)), spreads["dac"], count, method="eigh"),
    }


def perturbed(parameters, gains, errors, moves):
    """The parameter table with one draw's errors applied to the lines that `moves` names."""
    table_copy = json.loads(json.dumps(parameters))
    if moves.get("replica"):
        table_copy["replica"]["c_nut"] *= 1 + errors["replica"] / gains["replica"]
    if moves.get("core"):
        table_copy["core"]["c_nut"] *= 1 + errors["core"] / gains["core"]
    if moves.get("comparator"):
        table_copy["comparator"]["delay_s"] = [delay + errors["comparator"]
                                               for delay in table_copy["comparator"]["delay_s"]]
    moved = moves.get("dac", ())
    if moved:
        factor = dict(zip(RATIOS, np.exp(errors["dac"])))
        # a sink follows its source as well as its own ratio
        factor["is1"] *= factor["io1"]
        factor["is2"] *= factor["io2"]
        for name in moved:
            table_copy["dac"][name] = [value * factor[name] for value in table_copy["dac"][name]]
    return table_copy


def evaluate(parameters):
    """Code and fc of the search, and fc at the target code without the search's quantisation."""
    figures = model.calibrate(parameters)
    lines = model.dac_lines(parameters["dac"])
    currents = model.dac_currents(lines, model.target_code(parameters))
    exact = model.filter_figures(currents["io1"], currents["io2"], currents["is1"], currents["is2"],
                                 parameters["core"])
    return figures["code"], figures["fc_hz"], exact["fc_hz"]


def run_draws(parameters, gains, errors, moves, pool=None):
    count = len(errors["replica"])
    tables = [perturbed(parameters, gains, {name: values[index] for name, values in errors.items()}, moves)
              for index in range(count)]
    results = pool.map(evaluate, tables, chunksize=250) if pool else [evaluate(entry) for entry in tables]
    codes, fc, exact = (np.array(column) for column in zip(*results))
    return {"code": codes, "fc_hz": fc, "exact_fc_hz": exact}


def mismatch_record(folder, split_folder, count=DRAWS, seed=SEED, workers=WORKERS):
    parameters = nominal_parameters(read_sweep(folder))
    spreads, sources = split_spreads(split_folder)
    gains = model_gains(parameters)
    errors = draw(spreads, count, seed)
    nominal = model.calibrate(parameters)

    runs = {}
    with Pool(workers) as pool:
        for key, _, moves in LINES + [("dac", "", DAC_LINES), ("every", "", EVERY_LINE)]:
            runs[key] = run_draws(parameters, gains, errors, moves, pool)
    every = runs["every"]
    return {
        "nominal": nominal,
        "statistics": fc_statistics(every["fc_hz"], every["code"]),
        "line_sigma": {key: sigma_pct(run["fc_hz"]) for key, run in runs.items()},
        "line_exact_sigma": {key: sigma_pct(run["exact_fc_hz"]) for key, run in runs.items()},
        "fc_hz": every["fc_hz"],
        "spreads": spreads,
        "sources": sources,
        "gains": gains,
        "count": count,
        "seed": seed,
        "steps": model_steps(parameters),
        "transistors": read_transistor_chain(split_folder),
        "split": read_split(split_folder),
    }


def write_column(path, name, values, form="{:.6f}"):
    with open(path, "w", newline="") as handle:
        handle.write(name + "\n")
        for value in values:
            handle.write(form.format(value) + "\n")


STEPS = [
    ("scale", "Io1, Io2 and their sinks", "fc"),
    ("io1", "Io1, sink held", "fc"),
    ("io2", "Io2, sink held", "fc"),
    ("is1", "sink on x1, Io1 held", "fc"),
    ("is2", "sink on x2, Io2 held", "fc"),
    ("isr", "sink on xr alone", "t½"),
    ("ith", "Ith", "t½"),
    ("ib", "Ib, Ia held", "t½"),
    ("ia", "Ia, Ib held", "t½"),
    ("ior", "Ior with every replica current", "t½"),
]


def render_mismatch(result, revision, split_folder):
    begin, end = MISMATCH_MARKERS
    stats, transistors, split_result = result["statistics"], result["transistors"], result["split"]
    out = [begin, "", f"Model parameters from the parameters run at tt and 20 nA, on {revision}.", ""]

    def column(figures):
        if figures is None:
            return ["not in the split folder"] * 9
        tails = figures["count"] >= 1000
        return [f"{figures['count']}", f"{figures['mean']:.2f}", f"{figures['sigma_pct']:.2f}",
                f"{figures['low_tail']:.2f}" if tails else "too few samples",
                f"{figures['high_tail']:.2f}" if tails else "too few samples",
                f"{figures['min']:.2f}", f"{figures['max']:.2f}",
                f"{figures['outside_pct']:.2f} ({figures['outside']})",
                f"{figures['code_min']} to {figures['code_max']}"]

    labels = ["samples", "mean fc (Hz)", "σ of fc (% of mean)", "0.1 percentile (Hz)", "99.9 percentile (Hz)",
              "min (Hz)", "max (Hz)", "outside 237.5 to 262.5 Hz (%, count)", "codes"]
    rows = [list(row) for row in zip(labels, column(stats), column(transistors))]
    out += table(["figure", "model, mismatch draws", "transistors, whole chain"], rows)
    if transistors is not None:
        low, high = sigma_interval_pct(transistors["sigma_pct"], transistors["count"])
        out += ["", f"With {transistors['count']} samples, the whole chain's σ of "
                    f"{transistors['sigma_pct']:.2f} % has a 95 % interval of {low:.2f} to {high:.2f} %."]
    out += [""]

    line_sigma, exact_sigma = result["line_sigma"], result["line_exact_sigma"]

    def split_sigma(key):
        return f"{split_result['sigma'][key]:.2f}" if split_result else "not in the split folder"

    rows = [[label, f"{exact_sigma[key]:.2f}", f"{line_sigma[key]:.2f}", split_sigma(key)]
            for key, label, _ in LINES]
    root_sum = math.sqrt(sum(exact_sigma[key] ** 2 for key, _, _ in LINES))
    rows.append(["root sum of the lines above", f"{root_sum:.2f}", "", ""])
    rows.append(["three DAC lines drawn together", f"{exact_sigma['dac']:.2f}", f"{line_sigma['dac']:.2f}",
                 f"{split_result['dac_together']:.2f}" if split_result else "not in the split folder"])
    rows.append(["every line drawn together", f"{exact_sigma['every']:.2f}", f"{line_sigma['every']:.2f}", ""])
    quantisation = math.sqrt(max(line_sigma["every"] ** 2 - exact_sigma["every"] ** 2, 0.0))
    rows.append(["quantisation left by the search", "", f"{quantisation:.2f}", split_sigma("quantisation")])
    out += table(["line", "model, target code", "model, after the search", "split, schematic"], rows)
    out += ["", "σ in % of fc. The target code is the real code at which the comparator trips exactly at "
                "the fourth clock, so the first model column leaves out the search's quantisation.", ""]

    steps = result["steps"]
    rows = [[label, figure, f"{steps[key]:+.3f}",
             f"{split_result['gain'][key]:+.3f}" if split_result else "not in the split folder"]
            for key, label, figure in STEPS]
    out += table(["1 % step of", "figure", "model (%)", "split, schematic (%)"], rows)
    out += [""]

    sources, spreads, gains = result["sources"], result["spreads"], result["gains"]

    def origin(key):
        return f"{sources[key]} samples of the split" if sources[key] else "the split's table"

    rows = [
        ["replica C·nUT", f"t½ at fixed Ior, {100 * spreads['replica']:.3f} %",
         f"t½ moves {gains['replica']:.3f} % per %", origin("replica")],
        ["core C·nUT", f"fc at fixed bias, {100 * spreads['core']:.3f} %",
         f"fc moves {gains['core']:+.3f} % per %", origin("core")],
        ["comparator delay", f"td, {1e9 * spreads['comparator']:.1f} ns", "added at every Ith",
         origin("comparator")],
        ["DAC outputs", "eight ratios against Ior",
         "jointly, with their covariance" if sources["dac"] else "independently", origin("dac")],
    ]
    out += table(["parameter", "σ drawn", "applied", "from"], rows)
    out += ["", f"{result['count']} draws with seed {result['seed']}. The split folder is {split_folder}, "
                "and the transistor columns are its block runs and its whole-chain run of 100 samples. "
                f"The model's own calibration at tt is code {result['nominal']['code']} and "
                f"{result['nominal']['fc_hz']:.2f} Hz.", "", end]
    return "\n".join(out) + "\n"


def build_mismatch(folder):
    split = folder / "split"
    result = mismatch_record(folder, split)
    write_column(folder / "mismatch_fc.csv", "fc_hz", result["fc_hz"])
    return render_mismatch(result, read_revision(folder), split.resolve())


# fc against iref

def sweep_table(points):
    """Code and fc of the model's calibration at each corner and iref, sorted by corner and iref."""
    rows = []
    for point in points:
        figures = model.calibrate(point["parameters"])
        rows.append({"corner": point["corner"], "iref_na": 1e9 * point["iref_a"],
                     "code": figures["code"], "fc_hz": figures["fc_hz"]})

    def order(row):
        rank = CORNER_ORDER.index(row["corner"]) if row["corner"] in CORNER_ORDER else len(CORNER_ORDER)
        return rank, row["corner"], row["iref_na"]

    return sorted(rows, key=order)


def iref_range(rows, nominal_na=1e9 * NOMINAL_IREF_A):
    """The lowest and highest iref of the unbroken run of points around the nominal where every corner
    stays within 237.5 to 262.5 Hz, or None when the nominal itself fails."""
    corners = sorted({row["corner"] for row in rows})
    irefs = sorted({round(row["iref_na"], 6) for row in rows})
    fc = {(row["corner"], round(row["iref_na"], 6)): row["fc_hz"] for row in rows}
    if len(fc) != len(rows):
        raise SplitError("the iref sweep holds a corner and iref twice")
    missing = [f"{corner} at {iref:g} nA" for corner in corners for iref in irefs if (corner, iref) not in fc]
    if missing:
        raise SplitError(f"the iref sweep lacks {', '.join(missing)}")
    nominal = round(nominal_na, 6)
    if nominal not in irefs:
        raise SplitError(f"the iref sweep has no point at {nominal_na:g} nA")

    def passes(iref):
        return all(LOW_HZ <= fc[(corner, iref)] <= HIGH_HZ for corner in corners)

    if not passes(nominal):
        return None
    start = stop = irefs.index(nominal)
    while start > 0 and passes(irefs[start - 1]):
        start -= 1
    while stop < len(irefs) - 1 and passes(irefs[stop + 1]):
        stop += 1
    return irefs[start], irefs[stop]


def write_sweep(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "iref_na", "code", "fc_hz"])
        for row in rows:
            writer.writerow([row["corner"], f"{row['iref_na']:.4g}", row["code"], f"{row['fc_hz']:.4f}"])


def render_iref(rows, revision):
    begin, end = IREF_MARKERS
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    irefs = sorted({row["iref_na"] for row in rows})
    found = {(row["corner"], row["iref_na"]): row for row in rows}
    out = [begin, "", f"Model parameters from the parameters run on {revision}.", ""]

    header = ["iref (nA)"] + [f"{corner}: code, fc (Hz)" for corner in corners] + ["every corner in limits"]
    body = []
    for iref in irefs:
        cells = [f"{iref:g}"]
        inside = True
        for corner in corners:
            row = found[(corner, iref)]
            cells.append(f"{row['code']}, {row['fc_hz']:.1f}")
            inside = inside and LOW_HZ <= row["fc_hz"] <= HIGH_HZ
        body.append(cells + ["yes" if inside else "no"])
    out += table(header, body)

    span = iref_range(rows)
    step = min(np.diff(irefs)) if len(irefs) > 1 else 0
    if span is None:
        out += ["", "At 20 nA the model's fc leaves 237.5 to 262.5 Hz at one of these corners, "
                    "so the sweep gives no iref range."]
    else:
        named = ", ".join(corners[:-1]) + " and " + corners[-1] if len(corners) > 1 else corners[0]
        out += ["", f"The model's calibrated fc stays within 237.5 to 262.5 Hz at {named} "
                    f"for iref from {span[0]:g} to {span[1]:g} nA, in steps of {step:g} nA."]
    out += ["", end]
    return "\n".join(out) + "\n"


def build_iref(folder):
    rows = sweep_table(read_sweep(folder))
    write_sweep(folder / "iref_sweep.csv", rows)
    return render_iref(rows, read_revision(folder))


# parameters at the nominal iref

def parameter_rows(parameters):
    """The model's figures at its calibrated code, for the parameter table."""
    lines = model.dac_lines(parameters["dac"])
    figures = model.calibrate(parameters)
    currents = model.dac_currents(lines, figures["code"])
    core, replica = parameters["core"], parameters["replica"]
    delay = model.comparator_delay(currents["ith"], parameters["comparator"])
    return [
        ("calibrated code", f"{figures['code']}"),
        ("fc (Hz)", f"{figures['fc_hz']:.1f}"),
        ("Q", f"{figures['q']:.3f}"),
        ("Io1 at the code (nA)", f"{1e9 * currents['io1']:.2f}"),
        ("Io1 step per LSB (% of Io1 at the code)", f"{100 * lines['io1'][1] / currents['io1']:.2f}"),
        ("core C·nUT (pF·V)", f"{1e12 * core['c_nut']:.3f}"),
        ("core extra stage-2 loss (of Io2)", f"{core['loss']:+.4f}"),
        ("core output pole (kHz)", f"{1e-3 * core['pole_hz']:.2f}"),
        ("core gain", f"{core['gain']:.4f}"),
        ("replica C·nUT (pF·V)", f"{1e12 * replica['c_nut']:.3f}"),
        ("replica fixed delay (µs)", f"{1e6 * replica['delay_s']:.2f}"),
        ("t½ at the code (µs)", f"{1e6 * model.half_step_time(currents, replica):.1f}"),
        ("comparator delay at Ith (µs)", f"{1e6 * delay:.2f}"),
    ]


def render_parameters(points, revision):
    begin, end = PARAMETER_MARKERS
    nominal = [point for point in points if math.isclose(point["iref_a"], NOMINAL_IREF_A, rel_tol=1e-6)]
    if not nominal:
        raise SplitError("the parameters run has no point at 20 nA")

    def order(point):
        corner = point["corner"]
        return CORNER_ORDER.index(corner) if corner in CORNER_ORDER else len(CORNER_ORDER), corner

    nominal.sort(key=order)
    columns = [dict(parameter_rows(point["parameters"])) for point in nominal]
    labels = [label for label, _ in parameter_rows(nominal[0]["parameters"])]
    rows = [[label] + [column[label] for column in columns] for label in labels]
    out = [begin, "", f"Parameters run at 20 nA, on {revision}.", ""]
    out += table(["figure"] + [point["corner"] for point in nominal], rows)
    out += ["", end]
    return "\n".join(out) + "\n"


def build_parameters(folder):
    return render_parameters(read_sweep(folder), read_revision(folder))


# noise

def signal_rms(idc, gain):
    """rms output of a tone at the modulation index, from the DC input current and the gain at the tone."""
    return MODULATION_INDEX * idc / math.sqrt(2) * gain


def dynamic_range_db(signal, noise):
    if not (signal > 0 and noise > 0):
        raise SplitError("a dynamic range needs a positive signal and noise")
    return 20 * math.log10(signal / noise)


def last_sweep_point(start_hz, stop_hz, per_decade):
    """Highest frequency of an ngspice dec sweep, which stops at its last point at or below stop."""
    if not 0 < start_hz < stop_hz or per_decade < 1:
        raise SplitError("a dec sweep needs 0 < start < stop and one or more points a decade")
    steps = math.floor(per_decade * math.log10(stop_hz / start_hz) + 1e-9)
    return start_hz * 10 ** (steps / per_decade)


def read_noise_run(run):
    """The model's noise bench: its parameters, printed figures and the .noise spectrum."""
    parameters = read_parameters(run / "model_parameters.json")
    figures = read_figures(run / "command.log", ["code", "idc_na", "output_noise_v", "input_noise_a", "gain_50"])
    try:
        frequency, output, referred = read_wrdata(run / "noise_spectrum.txt", 2)
    except MeasurementError as error:
        raise SplitError(str(error)) from None
    return parameters, figures, frequency, output / NOISE_LOAD_OHM, referred


def noise_record(folder):
    parameters, figures, frequency, transistor_density, referred = read_noise_run(
        folder / "model_noise" / "spec" / "model_noise" / "tt")
    code = int(figures["code"])
    if code != model.calibrated_code(parameters):
        raise SplitError(f"the noise run's code {code} is not the model's calibrated code")
    currents = model.dac_currents(model.dac_lines(parameters["dac"]), code)
    bias = (currents["io1"], currents["io2"], currents["is1"], currents["is2"])
    model_density = model.output_noise_density(frequency, referred, *bias, parameters["core"])

    low, high = NOISE_BAND_HZ
    swept = last_sweep_point(low, high, NOISE_POINTS_PER_DECADE)
    idc = 1e-9 * figures["idc_na"]
    model_gain = float(np.abs(model.core_transfer(SIGNAL_HZ, *bias, parameters["core"])))
    signals = {"model": signal_rms(idc, model_gain), "core": signal_rms(idc, figures["gain_50"])}
    densities = {"model": model_density, "core": transistor_density}
    result = {}
    for key, density in densities.items():
        try:
            noise = {stop: model.band_rms(frequency, density, low, stop) for stop in (high, swept)}
        except model.ModelError as error:
            raise SplitError(f"noise spectrum: {error}") from None
        result[key] = {"signal": signals[key], "noise": noise[high], "swept_noise": noise[swept],
                       "dr_db": dynamic_range_db(signals[key], noise[high]),
                       "swept_dr_db": dynamic_range_db(signals[key], noise[swept])}

    bench = read_figures(folder / "noise" / "spec" / "noise" / "tt" / "run.log",
                         ["code", "fc_hz", "noise_rms", "dr_db"])
    bench_noise = bench["noise_rms"] / NOISE_LOAD_OHM
    result.update({
        "code": code,
        "idc": idc,
        "swept_hz": swept,
        "ngspice_noise": figures["output_noise_v"] / NOISE_LOAD_OHM,
        "frequency": frequency,
        "referred": referred,
        "model_density": model_density,
        "transistor_density": transistor_density,
        "bench": {"code": int(bench["code"]), "fc_hz": bench["fc_hz"], "noise": bench_noise,
                  "dr_db": bench["dr_db"], "signal": bench_noise * 10 ** (bench["dr_db"] / 20)},
    })
    return result


def write_spectrum(path, result):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "input_referred_a_per_rthz", "model_a_per_rthz", "transistor_a_per_rthz"])
        for row in zip(result["frequency"], result["referred"], result["model_density"],
                       result["transistor_density"]):
            writer.writerow([f"{value:.6e}" for value in row])


def render_noise(result, revision):
    begin, end = NOISE_MARKERS
    model_figures, core, bench = result["model"], result["core"], result["bench"]
    swept = f"{result['swept_hz']:.0f}"
    out = [begin, "", f"Runs on {revision}.", ""]
    rows = [
        ["code", f"{result['code']}", f"{result['code']}", f"{bench['code']}"],
        ["signal at 50 Hz, m = 0.5 (nA rms)", f"{1e9 * model_figures['signal']:.3f}",
         f"{1e9 * core['signal']:.3f}", f"{1e9 * bench['signal']:.3f}"],
        ["output noise, 0.5 to 250 Hz (pA rms)", f"{1e12 * model_figures['noise']:.2f}",
         f"{1e12 * core['noise']:.2f}", f"{1e12 * bench['noise']:.2f}"],
        ["dynamic range, 0.5 to 250 Hz (dB)", f"{model_figures['dr_db']:.1f}", f"{core['dr_db']:.1f}",
         f"{bench['dr_db']:.1f}"],
        [f"output noise, 0.5 to {swept} Hz (pA rms)", f"{1e12 * model_figures['swept_noise']:.2f}",
         f"{1e12 * core['swept_noise']:.2f}", "not printed"],
    ]
    out += table(["figure", "model", "transistors, core testbench", "transistors, noise testbench"], rows)
    out += ["", f"Idc is {1e9 * result['idc']:.2f} nA at the core testbench's operating point, and the "
                f"noise testbench's corner is {bench['fc_hz']:.1f} Hz. ngspice's own total of the core "
                f"testbench's output noise, from a sweep that ends at {swept} Hz, is "
                f"{1e12 * result['ngspice_noise']:.2f} pA rms.", "", end]
    return "\n".join(out) + "\n"


def build_noise(folder):
    result = noise_record(folder)
    write_spectrum(folder / "noise_spectrum.csv", result)
    return render_noise(result, read_revision(folder))


RECORDS = {
    "parameters": (build_parameters, PARAMETER_MARKERS, "the model's parameters at 20 nA at each corner"),
    "mismatch": (build_mismatch, MISMATCH_MARKERS, "fc over mismatch draws of the model"),
    "iref": (build_iref, IREF_MARKERS, "the model's calibrated fc against iref at the corners"),
    "noise": (build_noise, NOISE_MARKERS, "output noise and dynamic range of the model"),
}
BENCHES = {"bench-parameters": bench_parameters, "bench-noise": bench_noise}


def main():
    choices = sorted(RECORDS) + sorted(BENCHES)
    if len(sys.argv) < 2 or sys.argv[1] not in choices:
        sys.exit(f"usage: model_records.py {{{','.join(choices)}}} ...")
    name = sys.argv.pop(1)
    if name in BENCHES:
        return BENCHES[name]()
    build, (begin, end), description = RECORDS[name]

    def guarded(folder):
        try:
            return build(folder)
        except (model.ModelError, MeasurementError) as error:
            raise SplitError(str(error)) from None

    table_main(description, "run folder of make model-records", guarded, begin, end)
    return 0


if __name__ == "__main__":
    sys.exit(main())

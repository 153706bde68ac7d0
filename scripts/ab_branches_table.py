#!/usr/bin/env python3
"""Class-AB branch gain difference and its parts, from the runs of make ab-branches."""

import math

import numpy as np

from mismatch_table import SplitError, read_revision, read_samples, table, table_main

BEGIN = ".. begin ab branches table"
END = ".. end ab branches table"

# second harmonic at the 15 nA full scale for each unit of branch gain difference
HARMONIC_PER_DELTA = 0.083
BUDGET_DELTA_3SIGMA_PCT = 7.0

FIGURES = {
    "ab_branches": ["gain", "delta_pct", "offset_na"],
    "ab_splitter": ["gain_p", "gain_n", "delta_copies_pct"],
    "ab_mirror": ["gain_mirror"],
    "ab_cores": ["gain_core_p", "gain_core_n", "delta_cores_pct"],
}

# benches that place lpf2_core, whose netlist kind the record names
CORE_BENCHES = ["ab_branches", "ab_cores"]


def sigma(values):
    return float(np.std(values, ddof=1))


def core_netlist(folder, bench):
    """Whether a run simulated the schematic or the extracted core."""
    netlists = folder / bench / "netlists"
    if (netlists / "lpf2_core.schematic.spice").is_file():
        return "schematic"
    if any(netlists.glob("lpf2_core.*")):
        return "extracted"
    raise SplitError(f"{netlists}: no lpf2_core netlist")


def record(folder):
    runs = {bench: read_samples(folder, bench, names) for bench, names in FIGURES.items()}
    for bench, figures in runs.items():
        for name, values in figures.items():
            if name.startswith("gain") and not np.all(values > 0):
                raise SplitError(f"{bench}: {name} is not positive in every sample")

    # Each part as it enters the difference: the copy of Ip and the first core add, the output
    # mirror and the second core subtract.
    parts = [
        ("copies of Ip and In (splitter and its pMOS mirrors)", "ab_splitter",
         runs["ab_splitter"]["delta_copies_pct"]),
        ("output mirror", "ab_mirror", 100 * (1 - runs["ab_mirror"]["gain_mirror"])),
        ("the two cores' DC gains", "ab_cores", runs["ab_cores"]["delta_cores_pct"]),
    ]
    part_rows = [(label, bench, float(np.mean(values)), sigma(values)) for label, bench, values in parts]
    root_sum = math.sqrt(sum(deviation ** 2 for _, _, _, deviation in part_rows))
    mean_sum = sum(mean for _, _, mean, _ in part_rows)

    delta = runs["ab_branches"]["delta_pct"]
    single_core = runs["ab_cores"]["gain_core_p"]
    return {
        "parts": part_rows,
        "root_sum": root_sum,
        "mean_sum": mean_sum,
        "delta_mean": float(np.mean(delta)),
        "delta_sigma": sigma(delta),
        "offset_mean": float(np.mean(runs["ab_branches"]["offset_na"])),
        "offset_sigma": sigma(runs["ab_branches"]["offset_na"]),
        "single_core_pct": 100 * sigma(single_core) / float(np.mean(single_core)),
        "gains": [(bench, name, float(np.mean(runs[bench][name])), sigma(runs[bench][name]))
                  for bench, name in [("ab_branches", "gain"), ("ab_splitter", "gain_p"),
                                      ("ab_splitter", "gain_n"), ("ab_mirror", "gain_mirror"),
                                      ("ab_cores", "gain_core_p"), ("ab_cores", "gain_core_n")]],
        "samples": {bench: len(next(iter(figures.values()))) for bench, figures in runs.items()},
        "core": {bench: core_netlist(folder, bench) for bench in CORE_BENCHES},
    }


def render(result, revision):
    out = [BEGIN, ""]
    samples = ", ".join(f"{bench} {count}" for bench, count in result["samples"].items())
    kinds = sorted(set(result["core"].values()))
    if len(kinds) == 1:
        cores = f"lpf2_core is {kinds[0]} in " + " and ".join(result["core"])
    else:
        cores = "lpf2_core is " + " and ".join(f"{kind} in {bench}" for bench, kind in result["core"].items())
    out += [f"Runs on {revision}, at tt, with mismatch samples {samples}. {cores}, and every "
            "other block is schematic.", ""]

    rows = [[label, bench, f"{mean:+.3f}", f"{deviation:.3f}", f"{3 * deviation:.2f}"]
            for label, bench, mean, deviation in result["parts"]]
    rows.append(["root sum of the parts", "", f"{result['mean_sum']:+.3f}", f"{result['root_sum']:.3f}",
                 f"{3 * result['root_sum']:.2f}"])
    rows.append(["Δ of the analog top", "ab_branches", f"{result['delta_mean']:+.3f}",
                 f"{result['delta_sigma']:.3f}", f"{3 * result['delta_sigma']:.2f}"])
    out += table(["part of Δ", "bench", "mean (%)", "σ (%)", "3σ (%)"], rows)
    out += ["", "The mean of the root-sum line is the sum of the parts' means.", ""]

    three_sigma = 3 * result["delta_sigma"]
    worst = abs(result["delta_mean"]) + three_sigma
    out += [f"Δ at 3σ is {three_sigma:.2f} % against the {BUDGET_DELTA_3SIGMA_PCT:.0f} % that the THD "
            f"budget takes, so the second harmonic at full scale is "
            f"{HARMONIC_PER_DELTA * three_sigma:.2f} % at 3σ against "
            f"{HARMONIC_PER_DELTA * BUDGET_DELTA_3SIGMA_PCT:.2f} %, and "
            f"{HARMONIC_PER_DELTA * worst:.2f} % with the mean added. "
            f"The output at rest is {result['offset_mean']:+.3f} nA with σ = "
            f"{result['offset_sigma']:.3f} nA. The first core's gain alone has σ = "
            f"{result['single_core_pct']:.2f} %, and √2 times that is "
            f"{math.sqrt(2) * result['single_core_pct']:.2f} %.", ""]

    rows = [[bench, name, f"{mean:.4f}", f"{deviation:.4f}", f"{100 * deviation / mean:.3f}"]
            for bench, name, mean, deviation in result["gains"]]
    out += table(["bench", "gain", "mean", "σ", "σ (%)"], rows)
    out += ["", "The runs, with OUT the folder of make ab-branches:", "", "::", ""]
    out += [f"    signoff sim benches/blocks.toml {bench} --corner tt --samples 100 -j 2 --out OUT/{bench}"
            for bench in FIGURES]
    out += ["", END]
    return "\n".join(out) + "\n"


def main():
    table_main(__doc__, "run folder of make ab-branches",
               lambda folder: render(record(folder), read_revision(folder)), BEGIN, END)


if __name__ == "__main__":
    main()

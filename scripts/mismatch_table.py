#!/usr/bin/env python3
"""Mismatch split of the calibrated corner frequency, from the block runs of make mismatch-split."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from sensitivity_benches import NOMINAL, PERTURBED

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)")
BEGIN = ".. begin mismatch tables"
END = ".. end mismatch tables"
STEP = 0.01

DAC_RATIOS = ["ratio_io2", "ratio_ior", "ratio_ia", "ratio_ib", "ratio_ith",
              "ratio_is1", "ratio_is2", "ratio_isr"]

BENCHES = ["replica", "core", "dac_ratios", "comparator_trip"]
COMMANDS = [
    f"signoff sim benches/blocks.toml {bench} --corner tt --samples 100 -j 2 --out OUT/{bench}"
    for bench in BENCHES
] + [
    "signoff sim OUT/perturbed/blocks.toml " + " ".join(NOMINAL + list(PERTURBED))
    + " --corner tt -j 2 --out OUT/sensitivity",
]


class SplitError(Exception):
    pass


def read_figures(log, names):
    """The last value printed under each name in one ngspice log."""
    if not log.is_file():
        raise SplitError(f"{log}: missing")
    printed = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise SplitError(f"{log}: no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise SplitError(f"{log}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise SplitError(f"{log}: {name} = {printed[name]}")
        figures[name] = value
    return figures


def read_samples(folder, bench, names):
    """Figures of every mismatch sample of one bench, as arrays in sample order."""
    runs = folder / bench / "spec" / bench
    logs = {}
    for run in runs.glob("tt_sample_*"):
        number = run.name.removeprefix("tt_sample_")
        if not number.isdigit():
            raise SplitError(f"{run}: unexpected run folder")
        logs[int(number)] = run / "run.log"
    if len(logs) < 2:
        raise SplitError(f"{runs}: fewer than two samples")
    if sorted(logs) != list(range(1, len(logs) + 1)):
        raise SplitError(f"{runs}: samples missing from the sequence")
    rows = [read_figures(logs[number], names) for number in sorted(logs)]
    return {name: np.array([row[name] for row in rows]) for name in names}


def read_nominal(folder, bench, name):
    return read_figures(folder / "sensitivity" / "spec" / bench / "tt" / "run.log", [name])[name]


def sensitivity(folder, base, perturbed, name):
    """Relative change of a figure for a 1% step, in % for each %."""
    return (read_nominal(folder, perturbed, name) / read_nominal(folder, base, name) - 1) / STEP


def relative(values):
    return values / values.mean() - 1


def sigma_pct(values):
    return 100 * float(np.std(values, ddof=1))


def split(folder):
    replica = read_samples(folder, "replica", ["t_half_us"])
    core = read_samples(folder, "core", ["fc_hz", "q"])
    dac = read_samples(folder, "dac_ratios", DAC_RATIOS + ["lsb_pct"])
    comparator = read_samples(folder, "comparator_trip", ["td_us", "trip_pct"])

    gain = {}
    for current in ["scale", "io1", "io2", "is1", "is2"]:
        gain[current] = sensitivity(folder, "core", f"core_{current}", "fc_hz")
    for current in ["ior", "isr", "ith", "ia", "ib"]:
        gain[current] = sensitivity(folder, "replica", f"replica_{current}", "t_half_us")
    if gain["ior"] >= 0:
        raise SplitError("t_half does not fall as Ior rises")

    # A relative error e in t_half at fixed Ior makes the search move Ior by -e/gain[ior], and
    # the core's fc follows the DAC's scale.
    common = gain["scale"]
    through_replica = common / -gain["ior"]

    t_half = replica["t_half_us"].mean()
    io1_per_ior = 1 / dac["ratio_ior"]
    io2_per_ior = dac["ratio_io2"] / dac["ratio_ior"]
    is1_per_ior = dac["ratio_is1"] * io1_per_ior
    is2_per_ior = dac["ratio_is2"] * io2_per_ior
    lsb = dac["lsb_pct"].mean()

    lines = {
        "threshold": through_replica * (gain["ith"] * relative(dac["ratio_ith"])
                                        + gain["ia"] * relative(dac["ratio_ia"])
                                        + gain["ib"] * relative(dac["ratio_ib"])),
        "comparator": through_replica * (comparator["td_us"] - comparator["td_us"].mean()) / t_half,
        "replica": through_replica * relative(replica["t_half_us"]),
        "copies": gain["io1"] * relative(io1_per_ior) + gain["io2"] * relative(io2_per_ior),
        "sinks": (gain["is1"] * relative(is1_per_ior) + gain["is2"] * relative(is2_per_ior)
                  + through_replica * gain["isr"] * relative(dac["ratio_isr"])),
        "filter": relative(core["fc_hz"]),
    }
    sigma = {line: sigma_pct(values) for line, values in lines.items()}
    sigma["quantisation"] = common * lsb / math.sqrt(12)
    dac_together = sigma_pct(lines["threshold"] + lines["copies"] + lines["sinks"])

    return {
        "sigma": sigma,
        "root_sum": math.sqrt(sum(value ** 2 for value in sigma.values())),
        "dac_together": dac_together,
        "dac_root_sum": math.sqrt(sum(sigma[line] ** 2 for line in ["threshold", "copies", "sinks"])),
        "gain": gain,
        "common": common,
        "through_replica": through_replica,
        "samples": {"replica": len(replica["t_half_us"]), "core": len(core["fc_hz"]),
                    "dac_ratios": len(dac["lsb_pct"]), "comparator_trip": len(comparator["td_us"])},
        "figures": [
            ("replica", "t½ (µs)", t_half, np.std(replica["t_half_us"], ddof=1)),
            ("core", "fc (Hz)", core["fc_hz"].mean(), np.std(core["fc_hz"], ddof=1)),
            ("core", "Q", core["q"].mean(), np.std(core["q"], ddof=1)),
            ("dac_ratios", "Io1/Ior", io1_per_ior.mean(), np.std(io1_per_ior, ddof=1)),
            ("dac_ratios", "Io2/Ior", io2_per_ior.mean(), np.std(io2_per_ior, ddof=1)),
        ] + [
            ("dac_ratios", label, dac[name].mean(), np.std(dac[name], ddof=1))
            for name, label in [("ratio_ith", "Ith/Ior"), ("ratio_ib", "Ib/Ior"), ("ratio_ia", "Ia/Ior"),
                                ("ratio_is1", "is1/Io1"), ("ratio_is2", "is2/Io2"), ("ratio_isr", "isr/Ior")]
        ] + [
            ("dac_ratios", "LSB at code 28 (% of Io1)", lsb, np.std(dac["lsb_pct"], ddof=1)),
            ("comparator_trip", "td (µs)", comparator["td_us"].mean(), np.std(comparator["td_us"], ddof=1)),
            ("comparator_trip", "trip above Ith (% of Ith)", comparator["trip_pct"].mean(),
             np.std(comparator["trip_pct"], ddof=1)),
        ],
    }


def read_revision(folder):
    path = folder / "revision"
    if not path.is_file():
        raise SplitError(f"{path}: missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40}", lines[0]):
        raise SplitError(f"{path}: no commit on its first line")
    changed = [line.split()[-1] for line in lines[1:]]
    text = f"commit {lines[0]}"
    if changed:
        text += " plus uncommitted changes (" + ", ".join(changed) + ")"
    return text


def table(header, rows):
    """An RST simple table."""
    cells = [header] + rows
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


LINES = [
    ("threshold", "threshold path: Ith, Ib and Ia against Ior", "dac_ratios, sensitivity", "1.3"),
    ("comparator", "comparator trip against Ith", "comparator_trip", "in the threshold path"),
    ("replica", "replica loop, t½ at fixed Ior", "replica, sensitivity", "1.3"),
    ("copies", "Io1 and Io2 against Ior", "dac_ratios, sensitivity", "0.6"),
    ("sinks", "2·Io sinks is1, is2 and isr against Ior", "dac_ratios, sensitivity", "not given"),
    ("filter", "filter loops, fc at fixed bias", "core", "1.3"),
    ("quantisation", "quantisation left by the search", "dac_ratios", "0.8 over corners"),
]

SENSITIVITIES = [
    ("scale", "Io1, Io2 and their sinks", "core_scale", "fc", ""),
    ("io1", "Io1, sink held", "core_io1", "fc", ""),
    ("io2", "Io2, sink held", "core_io2", "fc", ""),
    ("is1", "sink on x1, Io1 held", "core_is1", "fc", ""),
    ("is2", "sink on x2, Io2 held", "core_is2", "fc", ""),
    ("isr", "sink on xr alone", "replica_isr", "t½", ""),
    ("ith", "Ith (crossing level)", "replica_ith", "t½", "2.4"),
    ("ib", "Ib, Ia held", "replica_ib", "t½", "-1.9"),
    ("ia", "Ia, Ib held", "replica_ia", "t½", "-0.5"),
    ("ior", "Ior with every replica current", "replica_ior", "t½", ""),
]


def render(result, revision):
    sigma = result["sigma"]
    out = [BEGIN, "", f"Runs on {revision}.", ""]

    rows = []
    for key, label, runs, plan in LINES:
        rows.append([label, f"{sigma[key]:.2f}", f"{3 * sigma[key]:.2f}", plan, runs])
    rows.append(["root sum", f"{result['root_sum']:.2f}", f"{3 * result['root_sum']:.2f}", "2.3", ""])
    out += table(["line", "σ (% of fc)", "3σ (%)", "plan, 3σ (%)", "runs"], rows)
    out += ["", f"The three DAC lines taken sample by sample give σ = {result['dac_together']:.2f} % "
                f"against their root sum of {result['dac_root_sum']:.2f} %.", ""]

    rows = [[block, label, f"{mean:.4g}", f"{deviation:.3g}", f"{100 * deviation / abs(mean):.3f}"]
            for block, label, mean, deviation in result["figures"]]
    out += table(["bench", "figure", "mean", "σ", "σ (%)"], rows)
    out += [""]

    rows = []
    for key, label, bench, figure, plan in SENSITIVITIES:
        rows.append([label, bench, figure, f"{result['gain'][key]:+.3f}", plan])
    out += table(["1 % step of", "bench", "figure", "change (%)", "plan"], rows)
    out += ["", f"An error in t½ at fixed Ior reaches the calibrated fc {result['through_replica']:.3f} "
                "times over.", ""]

    samples = ", ".join(f"{bench} {count}" for bench, count in result["samples"].items())
    out += [f"Samples: {samples}. The runs, with OUT the folder of make mismatch-split:", "", "::", ""]
    out += ["    " + command for command in COMMANDS]
    out += ["", END]
    return "\n".join(out) + "\n"


def write_between_markers(path, block, begin=BEGIN, end=END):
    text = path.read_text()
    start = text.find(begin)
    stop = text.find(end)
    if start < 0 or stop < start:
        raise SplitError(f"{path}: no '{begin}' ... '{end}' markers")
    path.write_text(text[:start] + block + text[stop + len(end) + 1:])


def table_main(description, folder_help, build, begin=BEGIN, end=END):
    """Command line of a table script: build the block from a run folder, then print it or
    write it into a document between its markers."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", type=pathlib.Path, help=folder_help)
    parser.add_argument("--write", type=pathlib.Path, help="document to update between its markers")
    args = parser.parse_args()
    try:
        block = build(args.folder)
        if args.write:
            write_between_markers(args.write, block, begin, end)
        else:
            sys.stdout.write(block)
    except SplitError as error:
        sys.exit(f"{parser.prog}: {error}")


def main():
    table_main(__doc__, "run folder of make mismatch-split",
               lambda folder: render(split(folder), read_revision(folder)))


if __name__ == "__main__":
    main()

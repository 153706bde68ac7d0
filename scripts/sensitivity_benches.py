#!/usr/bin/env python3
"""Copies of the core and replica testbenches with one bias current 1% larger."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "benches" / "blocks.toml"

# Each edit must match exactly one line of the testbench, so a changed testbench stops the
# run here rather than giving a sensitivity of zero.
PERTURBED = {
    "core_scale": ("benches/core.sp", [
        ("ib1 vdd b1 {io1}", "ib1 vdd b1 {1.01*io1}"),
        ("ib2 vdd b2 {io2}", "ib2 vdd b2 {1.01*io2}"),
        ("ix1 x1 0 {2*io1}", "ix1 x1 0 {1.01*2*io1}"),
        ("ix2 x2 0 {2*io2}", "ix2 x2 0 {1.01*2*io2}"),
    ]),
    "core_io1": ("benches/core.sp", [
        ("ib1 vdd b1 {io1}", "ib1 vdd b1 {1.01*io1}"),
    ]),
    "core_io2": ("benches/core.sp", [
        ("ib2 vdd b2 {io2}", "ib2 vdd b2 {1.01*io2}"),
    ]),
    "core_is1": ("benches/core.sp", [
        ("ix1 x1 0 {2*io1}", "ix1 x1 0 {1.01*2*io1}"),
    ]),
    "core_is2": ("benches/core.sp", [
        ("ix2 x2 0 {2*io2}", "ix2 x2 0 {1.01*2*io2}"),
    ]),
    "replica_ior": ("benches/replica.sp", [
        (".param ior=26n", ".param ior=26.26n"),
    ]),
    "replica_isr": ("benches/replica.sp", [
        ("ixr xr 0 {2*ior}", "ixr xr 0 {1.01*2*ior}"),
    ]),
    "replica_ith": ("benches/replica.sp", [
        ("meas tran t_cross when ir=4.25 rise=1", "meas tran t_cross when ir=4.2925 rise=1"),
    ]),
    # Ia and Ib each 1% larger with the other held, so Ib - Ia moves against Ia
    "replica_ia": ("benches/replica.sp", [
        ("iia vdd ia {0.5*ior}", "iia vdd ia {1.01*0.5*ior}"),
        ("iiab vdd iab {7.5*ior}", "iiab vdd iab {7.5*ior - 0.005*ior}"),
    ]),
    "replica_ib": ("benches/replica.sp", [
        ("iiab vdd iab {7.5*ior}", "iiab vdd iab {7.5*ior + 0.08*ior}"),
    ]),
}

NOMINAL = ["core", "replica"]


def perturb(text, edits):
    lines = text.splitlines()
    for old, new in edits:
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise ValueError(f"expected one line '{old}', found {len(found)}")
        lines[found[0]] = new
    # includes are relative to the testbench folder, which the copy leaves
    for index, line in enumerate(lines):
        if line.lower().startswith(".include ../"):
            lines[index] = ".include " + str(ROOT / line.split(None, 1)[1][3:])
    return "\n".join(lines) + "\n"


def write(folder):
    folder.mkdir(parents=True, exist_ok=True)
    config = [CONFIG.read_text()]
    for name, (deck, edits) in PERTURBED.items():
        copy = folder / f"{name}.sp"
        copy.write_text(perturb((ROOT / deck).read_text(), edits))
        config.append(f'\n[[bench]]\nname = "{name}"\ndeck = "{copy}"\n')
    (folder / "blocks.toml").write_text("".join(config))
    return NOMINAL + list(PERTURBED)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=pathlib.Path, help="where the copies and their configuration go")
    args = parser.parse_args()
    try:
        names = write(args.folder.resolve())
    except (OSError, ValueError) as error:
        sys.exit(f"sensitivity_benches: {error}")
    print(" ".join(names))


if __name__ == "__main__":
    main()

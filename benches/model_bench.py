#!/usr/bin/env python3
"""Model bench: block runs at the corner, the model's calibration, and the whole chain beside it."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import annlogfilter_model as model  # noqa: E402
from chain_post import figures as chain_figures  # noqa: E402
from measure import MeasurementError  # noqa: E402

BENCHES = ROOT / "benches"
CLOCK_PERIOD_S = 30.517578125e-6
STEP_CLOCKS = 4
TONE_START_S = 10.8e-3
CLASS_A_STOP_S = 40.9e-3
DAC_CODES = (0, 16, 32, 48, 63)
REPLICA_CODES = (16, 48)
CORE_BIAS = {"io1": 5.2e-9, "io2": 10.4e-9}
CORE_FREQUENCIES = (50, 150, 250, 350)
IREF = 20e-9
FAILURE = re.compile(r"^\s*(error|fatal)\b|aborted|timestep too small|undefined parameter|unable to open",
                     re.IGNORECASE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


class BenchError(RuntimeError):
    pass


# decks

def inline(path, depth=0):
    """A deck's text after its title, with every relative .include written out in place."""
    if depth > 8:
        raise BenchError(f"{path}: includes nest too deep")
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    body = lines[1:] if depth == 0 else lines

    def expand(match):
        target = match.group(1).strip("\"'")
        if target.startswith("/") or target.startswith("$"):
            return match.group(0)
        return inline((path.parent / target).resolve(), depth + 1)

    text = INCLUDE.sub(expand, "\n".join(body) + "\n")
    return text.replace("$ROOT", str(ROOT))


def set_parameters(text, values):
    """The deck with each named .param value replaced; every name must be there exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\s){name}=\S+", re.MULTILINE | re.IGNORECASE)
        if len(pattern.findall(text)) != 1:
            raise BenchError(f"parameter {name} is not set once in the deck")
        text = pattern.sub(lambda match: f"{match.group(1)}{name}={value:.9g}", text)
    return text


def read_figures(text, names):
    """Named figures printed by ngspice; every one must be there and finite."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"figure {name} was printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"figure {name} reads {found[0]!r}") from None
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is not finite")
        figures[name] = value
    return figures


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, label, deck, names, values=None, timeout=1800):
        text = inline(BENCHES / deck)
        if values:
            text = set_parameters(text, values)
        path = self.folder / f"{label}.sp"
        path.write_text(f"* {label}\n.include {self.header}\n.include {self.netlist}\n{text}")
        try:
            run = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True,
                                 text=True, timeout=timeout)
        except FileNotFoundError:
            raise BenchError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise BenchError(f"{label}: ngspice ran past {timeout} s") from None
        output = run.stdout + run.stderr
        (self.folder / f"{label}.log").write_text(output)
        errors = [line for line in output.splitlines() if FAILURE.search(line)]
        if run.returncode != 0 or errors:
            raise BenchError(f"{label}: ngspice failed ({run.returncode}): {' | '.join(errors[:3])}")
        return read_figures(output, names)


# block runs

def dac_parameters(runner, iref=IREF):
    names = [f"{name}_{code}" for code in DAC_CODES for name in model.DAC_OUTPUTS]
    figures = runner.run("dac", "model_dac.sp", names, {"iref": iref})
    dac = {"codes": list(DAC_CODES)}
    for name in model.DAC_OUTPUTS:
        dac[name] = [1e-9 * figures[f"{name}_{code}"] for code in DAC_CODES]
    return dac


def core_parameters(runner, lines, code, iref=IREF):
    """Core parameters at the DAC's currents for the code, fitted to the core's response there."""
    names = [f"h_{part}_{frequency}" for frequency in CORE_FREQUENCIES for part in ("real", "imag")]
    figures = runner.run("core", "model_core.sp", names, {"code": code, "iref": iref})
    # the output current leaves the core, so the bench reads it inverted
    response = [-(figures[f"h_real_{frequency}"] + 1j * figures[f"h_imag_{frequency}"])
                for frequency in CORE_FREQUENCIES]
    currents = model.dac_currents(lines, code)
    return model.fit_core(CORE_FREQUENCIES, response, currents["io1"], currents["io2"],
                          currents["is1"], currents["is2"])


def replica_parameters(runner, lines, node_level, iref=IREF):
    runs = []
    for code in REPLICA_CODES:
        figures = runner.run(f"replica_{code}", "model_replica.sp", ["t_half_us"],
                             {"code": code, "v_node": node_level, "iref": iref})
        runs.append((model.dac_currents(lines, code), 1e-6 * figures["t_half_us"]))
    return model.fit_replica(runs)


def comparator_parameters(runner):
    figures = runner.run("comparator", "comparator.sp", ["td_low_us", "td_us", "td_high_us", "v_rest"])
    comparator = {"ith": comparator_thresholds(),
                  "delay_s": [1e-6 * figures[name] for name in ("td_low_us", "td_us", "td_high_us")]}
    return comparator, figures["v_rest"]


def comparator_thresholds():
    """Ith of the comparator testbench's three comparators, from its .param line."""
    text = (BENCHES / "comparator.sp").read_text()
    found = re.search(r"^\.param\s+ith_low=(\S+)\s+ith_nom=(\S+)\s+ith_high=(\S+)", text, re.MULTILINE)
    if not found:
        raise BenchError("comparator.sp: no .param line with ith_low, ith_nom and ith_high")
    return [spice_number(value) for value in found.groups()]


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnumk]?)", text.strip(), re.IGNORECASE)
    if not found:
        raise BenchError(f"{text!r} is not a number")
    return float(found.group(1)) * scales.get(found.group(2).lower(), 1.0)


def block_parameters(runner, iref=IREF):
    """Every model parameter at the corner; the core is run at the code that the model's search picks."""
    comparator, node_level = comparator_parameters(runner)
    dac = dac_parameters(runner, iref)
    lines = model.dac_lines(dac)
    parameters = {
        "logic": {"clock_period_s": CLOCK_PERIOD_S, "step_clocks": STEP_CLOCKS},
        "dac": dac,
        "replica": replica_parameters(runner, lines, node_level, iref),
        "comparator": comparator,
    }
    code = model.calibrated_code(parameters)
    parameters["core"], worst = core_parameters(runner, lines, code, iref)
    return model.check_parameters(parameters), worst


# whole chain

def chain(runner):
    figures = runner.run("chain", "chain.sp", ["code", "cal_time_ms"], {"t_stop": CLASS_A_STOP_S}, timeout=3600)
    try:
        figures.update(chain_figures(str(runner.folder), "chain.dat", TONE_START_S))
    except MeasurementError as error:
        raise BenchError(f"chain: {error}") from None
    return figures


def environment():
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value:
            raise BenchError(f"{name} is not set")
        values[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{values[name]} is missing")
    return values


def main():
    try:
        paths = environment()
        runner = Runner(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])
        parameters, worst = block_parameters(runner)
        (runner.folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1))
        predicted = model.calibrate(parameters)
        measured = chain(runner)
    except (BenchError, model.ModelError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1

    core, replica = parameters["core"], parameters["replica"]
    print(f"# core: C*nUT {1e12 * core['c_nut']:.4g} pF*V, extra loss {core['loss']:.4g}, "
          f"pole {core['pole_hz']:.4g} Hz, gain {core['gain']:.4g}, worst fit residual {worst:.3g}")
    print(f"# replica: C*nUT {1e12 * replica['c_nut']:.4g} pF*V, fixed delay {1e6 * replica['delay_s']:.3g} us")
    print(f"fc_hz = {predicted['fc_hz']:.6g}")
    print(f"code = {predicted['code']}")
    print(f"q = {predicted['q']:.6g}")
    print(f"gain_db = {predicted['gain_db']:.6g}")
    print(f"chain_fc_hz = {measured['fc_hz']:.6g}")
    print(f"chain_code = {measured['code']:.0f}")
    print(f"chain_q = {measured['q']:.6g}")
    print(f"fc_error_pct = {100 * abs(predicted['fc_hz'] / measured['fc_hz'] - 1):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

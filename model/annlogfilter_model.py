#!/usr/bin/env python3
"""Behavioural model of annlogfilter: filter core, DAC, replica, comparator and search."""

import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import corner_hz, fit_lowpass  # noqa: E402

TONES_HZ = (50.0, 150.0, 250.0, 350.0)
BITS = 6
DAC_OUTPUTS = ("io1", "io2", "ior", "ia", "ib", "ith", "is1", "is2", "isr")


class ModelError(ValueError):
    pass


# parameter file

def _number(value, where, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where}: {value!r} is not a finite number")
    if positive and value <= 0:
        raise ModelError(f"{where}: {value!r} must be positive")
    return float(value)


def _numbers(values, where, length=None, positive=True):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise ModelError(f"{where}: a list of {length or 'several'} numbers is needed")
    return [_number(value, f"{where}[{index}]", positive) for index, value in enumerate(values)]


def _section(parameters, name, keys):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise ModelError(f"parameter section {name} is missing")
    missing = [key for key in keys if key not in section]
    if missing:
        raise ModelError(f"parameter section {name} lacks {', '.join(missing)}")
    return section


def check_parameters(parameters):
    """Every parameter that the model reads, present and in range; returns a clean copy."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a table")
    clean = {}

    logic = _section(parameters, "logic", ["clock_period_s", "step_clocks"])
    clean["logic"] = {
        "clock_period_s": _number(logic["clock_period_s"], "logic.clock_period_s"),
        "step_clocks": int(_number(logic["step_clocks"], "logic.step_clocks")),
    }

    dac = _section(parameters, "dac", ("codes",) + DAC_OUTPUTS)
    codes = _numbers(dac["codes"], "dac.codes", positive=False)
    if len(codes) < 2 or len(set(codes)) != len(codes) or min(codes) < 0 or max(codes) > 2 ** BITS - 1:
        raise ModelError("dac.codes must be two or more distinct codes from 0 to 63")
    clean["dac"] = {"codes": codes}
    for name in DAC_OUTPUTS:
        clean["dac"][name] = _numbers(dac[name], f"dac.{name}", len(codes))

    core = _section(parameters, "core", ["c_nut", "loss", "pole_hz", "gain"])
    clean["core"] = {
        "c_nut": _number(core["c_nut"], "core.c_nut"),
        "loss": _number(core["loss"], "core.loss", positive=False),
        "pole_hz": _number(core["pole_hz"], "core.pole_hz"),
        "gain": _number(core["gain"], "core.gain"),
    }

    replica = _section(parameters, "replica", ["c_nut", "delay_s"])
    clean["replica"] = {
        "c_nut": _number(replica["c_nut"], "replica.c_nut"),
        "delay_s": _number(replica["delay_s"], "replica.delay_s", positive=False),
    }

    comparator = _section(parameters, "comparator", ["ith", "delay_s"])
    ith = _numbers(comparator["ith"], "comparator.ith")
    clean["comparator"] = {
        "ith": ith,
        "delay_s": _numbers(comparator["delay_s"], "comparator.delay_s", len(ith)),
    }
    if len(set(ith)) != len(ith):
        raise ModelError("comparator.ith holds a threshold twice")
    return clean


def read_json(path, error=None):
    """A JSON file's contents; a missing or garbled file raises error (ModelError by default)."""
    error = error or ModelError
    try:
        text = Path(path).read_text()
    except OSError as reason:
        raise error(f"cannot read {path}: {reason}") from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as reason:
        raise error(f"{path} is not JSON: {reason}") from None


def load_parameters(path):
    return check_parameters(read_json(path))


# DAC: every output is an offset plus a slope per LSB

def dac_lines(dac):
    codes = np.asarray(dac["codes"])
    return {name: tuple(np.polyfit(codes, np.asarray(dac[name]), 1)[::-1]) for name in DAC_OUTPUTS}


def dac_currents(lines, code):
    return {name: offset + slope * code for name, (offset, slope) in lines.items()}


# filter core
#
# With the states as currents, nUT = n*kT/q and K = C*nUT:
#   K dI1/dt   = Io1 (Iin - Iout) - L1 I1,   L1 = Is1 - 2 Io1
#   K dIout/dt = Io2 I1 - L2 Iout,           L2 = Is2 - Io2 + loss*Io2
# so H(s) = Io1 Io2 / ((K s + L1)(K s + L2) + Io1 Io2), times the gain of the output
# copy and one parasitic pole. With ideal sinks and no extra loss, w0 = sqrt(Io1 Io2)/K
# and Q = sqrt(Io1/Io2). The extra loss stands for what the sinks draw at the nodes'
# real levels against the DAC testbench's. A loss on the first stage would only trade
# against the gain in the response, so it is carried by the second.

def core_transfer(frequency_hz, io1, io2, is1, is2, core):
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    k = core["c_nut"]
    loss1 = is1 - 2 * io1
    loss2 = is2 - io2 + core["loss"] * io2
    second_order = io1 * io2 / ((k * s + loss1) * (k * s + loss2) + io1 * io2)
    return core["gain"] * second_order / (1 + s / (2 * np.pi * core["pole_hz"]))


def fit_core(frequency_hz, response, io1, io2, is1=None, is2=None):
    """Core parameters from its complex current gain at a fixed bias."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency_hz.size < 3 or frequency_hz.shape != response.shape or not np.all(np.isfinite(response)):
        raise ModelError("the core fit needs three or more finite points")
    if np.any(np.abs(response) <= 0):
        raise ModelError("the core response holds a zero")
    is1 = 2 * io1 if is1 is None else is1
    is2 = 2 * io2 if is2 is None else is2
    k_start = math.sqrt(io1 * io2) / (2 * math.pi * 250.0)

    def parameters(x):
        return {"c_nut": k_start * x[0], "loss": x[1], "pole_hz": 1e3 * x[2], "gain": x[3]}

    def residual(x):
        error = np.log(core_transfer(frequency_hz, io1, io2, is1, is2, parameters(x)) / response)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [1.0, 0.0, 2.0, 1.0], bounds=([0.1, -0.5, 0.05, 0.5], [10, 0.5, 1e3, 2]),
                        x_scale="jac", xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not fit.success:
        raise ModelError("the core fit did not converge")
    return parameters(fit.x), float(np.max(np.abs(fit.fun)))


def filter_figures(io1, io2, is1, is2, core):
    """fc, Q and gain as the chain measures them: a second-order fit to the four tones."""
    magnitude = np.abs(core_transfer(TONES_HZ, io1, io2, is1, is2, core))
    gain, f0, q = fit_lowpass(TONES_HZ, magnitude)
    return {"fc_hz": float(corner_hz(f0, q)), "q": q, "gain_db": 20 * math.log10(gain)}


# replica
#
# K_r dIr/dt = Ior Iin - (Isr - Ior) Ir. Iin steps from Ia to Ib, so Ir moves from
# Ior Ia/(Isr - Ior) towards Ior Ib/(Isr - Ior) with tau = K_r/(Isr - Ior), and the
# comparator's Ith is crossed tau*ln((final - start)/(final - Ith)) after the step,
# plus the replica's fixed delay.

def replica_crossing_factor(currents):
    loss = currents["isr"] - currents["ior"]
    if loss <= 0:
        raise ModelError("the replica's sink does not exceed Ior, so it has no loss")
    start = currents["ior"] * currents["ia"] / loss
    final = currents["ior"] * currents["ib"] / loss
    if not start < currents["ith"] < final:
        raise ModelError("Ith lies outside the replica's step")
    return math.log((final - start) / (final - currents["ith"])) / loss


def half_step_time(currents, replica):
    return replica["c_nut"] * replica_crossing_factor(currents) + replica["delay_s"]


def fit_replica(runs):
    """K_r and the fixed delay from crossing times at two or more sets of currents."""
    if len(runs) < 2:
        raise ModelError("the replica fit needs two runs")
    factors = np.array([replica_crossing_factor(currents) for currents, _ in runs])
    times = np.array([_number(time, "replica crossing time") for _, time in runs])
    if np.ptp(factors) <= 0:
        raise ModelError("the replica runs have equal currents")
    slope, intercept = np.polyfit(factors, times, 1)
    if slope <= 0:
        raise ModelError("the replica's crossing time falls with its time constant")
    return {"c_nut": float(slope), "delay_s": float(intercept)}


# comparator: delay against Ith, a parabola through the measured points

def comparator_delay(ith, comparator):
    points = np.asarray(comparator["ith"])
    delays = np.asarray(comparator["delay_s"])
    order = min(2, points.size - 1)
    return float(np.polyval(np.polyfit(points, delays, order), ith))


# search, as the logic runs it

def crossed(code, lines, parameters):
    """True when the comparator has tripped by the Nth clock after the step."""
    currents = dac_currents(lines, code)
    logic = parameters["logic"]
    t_half = half_step_time(currents, parameters["replica"])
    delay = comparator_delay(currents["ith"], parameters["comparator"])
    return t_half + delay < logic["step_clocks"] * logic["clock_period_s"]


def search(decide):
    """Six trials from the top bit; a trial that trips clears its bit."""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if not decide(trial):
            code = trial
    return code


def calibrated_code(parameters):
    lines = dac_lines(parameters["dac"])
    return search(lambda trial: crossed(trial, lines, parameters))


def target_code(parameters):
    """The code, as a real number, at which the comparator trips exactly at the Nth clock.

    The search settles on the integer at or below it, so this is the code without the
    search's quantisation."""
    lines = dac_lines(parameters["dac"])
    logic = parameters["logic"]
    deadline = logic["step_clocks"] * logic["clock_period_s"]

    def margin(code):
        currents = dac_currents(lines, code)
        return (half_step_time(currents, parameters["replica"])
                + comparator_delay(currents["ith"], parameters["comparator"]) - deadline)

    low, high = 0, 2 ** BITS - 1
    if margin(low) < 0 or margin(high) >= 0:
        raise ModelError("the comparator's trip at the Nth clock lies outside the DAC's codes")
    return float(brentq(margin, low, high, xtol=1e-9))


def calibrate(parameters):
    lines = dac_lines(parameters["dac"])
    code = calibrated_code(parameters)
    currents = dac_currents(lines, code)
    figures = filter_figures(currents["io1"], currents["io2"], currents["is1"], currents["is2"], parameters["core"])
    figures["code"] = code
    return figures


# noise
#
# ngspice has no periodic noise analysis, so the model takes the input-referred density
# of a .noise run at the quiescent point and shapes it by its own |H|. A log-domain core
# is companding, and its noise rises with the signal, so this is a small-signal estimate.

def output_noise_density(frequency_hz, input_density, io1, io2, is1, is2, core):
    magnitude = np.abs(core_transfer(frequency_hz, io1, io2, is1, is2, core))
    return np.asarray(input_density, dtype=float) * magnitude


def band_rms(frequency_hz, density, low_hz, high_hz):
    """rms of a noise density over a band, a power law between points as ngspice integrates."""
    frequency = np.asarray(frequency_hz, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.ndim != 1 or frequency.shape != power.shape or frequency.size < 2:
        raise ModelError("a noise density needs two or more points at as many frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power))) or np.any(power <= 0):
        raise ModelError("a noise density must be positive and finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("the frequencies of a noise density must be positive and rising")
    slack = 1e-6
    if not frequency[0] * (1 - slack) <= low_hz < high_hz <= frequency[-1] * (1 + slack):
        raise ModelError(f"the band {low_hz:g} to {high_hz:g} Hz is not inside {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz")

    # band edges on the log-log line between their neighbours
    low_hz, high_hz = max(low_hz, frequency[0]), min(high_hz, frequency[-1])
    inside = (frequency > low_hz) & (frequency < high_hz)
    edges = np.exp(np.interp(np.log([low_hz, high_hz]), np.log(frequency), np.log(power)))
    points = np.concatenate([[low_hz], frequency[inside], [high_hz]])
    values = np.concatenate([[edges[0]], power[inside], [edges[1]]])

    ratio = points[1:] / points[:-1]
    rise = np.log(values[1:] / values[:-1]) / np.log(ratio) + 1
    flat = np.abs(rise) < 1e-9
    pieces = values[:-1] * points[:-1] * np.where(
        flat, np.log(ratio), (ratio ** np.where(flat, 1.0, rise) - 1) / np.where(flat, 1.0, rise))
    return float(np.sqrt(np.sum(pieces)))


def main(argv):
    if len(argv) != 2:
        print("usage: annlogfilter_model.py PARAMETERS.json", file=sys.stderr)
        return 2
    try:
        figures = calibrate(load_parameters(argv[1]))
    except ModelError as error:
        print(f"annlogfilter_model: {error}", file=sys.stderr)
        return 1
    for name in ("code", "fc_hz", "q", "gain_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Large-signal model of the filter core at its calibrated code: distortion against the modulation index."""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import annlogfilter_model as model  # noqa: E402
from measure import MeasurementError, phasors, thd_percent  # noqa: E402

TONE_HZ = 50.0
CYCLES = 8
READ_CYCLES = 3
POINTS_PER_CYCLE = 400
MECHANISMS = ("lags", "drains", "slopes")

POSITIVE = ("idc", "nut_ground", "nut_shift", "nut_cascode", "nut_mirror", "v_x1", "v_x2")
NOT_NEGATIVE = ("lambda_ground", "lambda_shift", "c_mirror", "c_input", "c_shift_gate")
SINKS = ("sink_is1", "sink_is2")


class LargeSignalError(model.ModelError):
    pass


# device figures

def _figure(value, key, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LargeSignalError(f"{key}: {value!r} is not a finite number")
    if value < 0 or (positive and value == 0):
        raise LargeSignalError(f"{key}: {value!r} must be {'positive' if positive else 'zero or more'}")
    return float(value)


def _figures(values, key, length=None):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise LargeSignalError(f"{key}: a list of {length or 'several'} numbers is needed")
    return [_figure(value, f"{key}[{index}]") for index, value in enumerate(values)]


def check_devices(devices):
    """Every device figure that the model reads, present and in range; returns a clean copy."""
    if not isinstance(devices, dict):
        raise LargeSignalError("device figures must be a table")
    missing = [key for key in ("code",) + POSITIVE + NOT_NEGATIVE + ("sink_v",) + SINKS if key not in devices]
    if missing:
        raise LargeSignalError(f"device figures lack {', '.join(missing)}")

    code = devices["code"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 2 ** model.BITS:
        raise LargeSignalError(f"code: {code!r} is not a code from 0 to 63")
    clean = {"code": code}
    clean.update({key: _figure(devices[key], key) for key in POSITIVE})
    clean.update({key: _figure(devices[key], key, positive=False) for key in NOT_NEGATIVE})

    clean["sink_v"] = _figures(devices["sink_v"], "sink_v")
    if len(clean["sink_v"]) < 4 or np.any(np.diff(clean["sink_v"]) <= 0):
        raise LargeSignalError("sink_v must hold four or more rising voltages")
    for key in SINKS:
        clean[key] = _figures(devices[key], key, len(clean["sink_v"]))
    for key in ("v_x1", "v_x2"):
        if not clean["sink_v"][0] < clean[key] < clean["sink_v"][-1]:
            raise LargeSignalError(f"{key} = {clean[key]:g} V lies outside the sink sweep")
    return clean


def load_devices(path):
    return check_devices(model.read_json(path, LargeSignalError))


def without(devices, *mechanisms):
    """The device figures with the named mechanisms taken out, as in an ideal log-domain core."""
    unknown = set(mechanisms) - set(MECHANISMS)
    if unknown:
        raise LargeSignalError(f"no mechanism named {', '.join(sorted(unknown))}")
    ideal = dict(devices)
    if "lags" in mechanisms:
        ideal.update(c_mirror=0.0, c_input=0.0, c_shift_gate=0.0)
    if "drains" in mechanisms:
        ideal.update(lambda_ground=0.0, lambda_shift=0.0)
        for key, level in (("sink_is1", devices["v_x1"]), ("sink_is2", devices["v_x2"])):
            at_rest = float(np.interp(level, devices["sink_v"], devices[key]))
            ideal[key] = [at_rest] * len(devices["sink_v"])
    if "slopes" in mechanisms:
        ideal["nut_shift"] = devices["nut_ground"]
    return ideal


# filter core
#
# The linear model, with K = C*nUT and the output gain*Iout behind one pole
#   K dI1/dt   = Io1 (Iin - Iout) - L1 I1
#   K dIout/dt = Io2 I1 - L2 Iout
#
# The same stages as the devices see them, each integrating on its x node
#   K dI1/dt   = I1 (I21 + Io1 - Is1(Vx1))
#   K dIout/dt = Iout (I22 + Io2 - Is2(Vx2))
# The shift units I21 and I22 follow their gate-source and drain-source voltages, and the
# sinks follow the x node levels. I21 takes its gate from the input node, whose diode carries
# Id = Iin + Im - Iout times the drain factor of xmf2. Two log nodes lag the currents that
# their own diodes carry, the mirror gate fb and the input node
#   Kfb dIm/dt       = Im (I1 - Im)                     Kfb = Cfb nUTp
#   Kin d(ln Id)/dt  = S - Id + Csg nUT d(ln I1)/dt     Kin = (Cin + Csg) nUT
# where S is the input node's sum and Csg the gate of xm21, which rides on x1.
#
# The linear model was fitted to the core's response, so it already holds every first-order
# effect of the devices, the lags at their rest time constants included. We add only what is
# left, the device rates less their value and slope at rest, and each lag less the same lag
# with its time constant held at rest.

class Core:
    def __init__(self, parameters, devices):
        currents = model.dac_currents(model.dac_lines(parameters["dac"]), devices["code"])
        core = parameters["core"]
        self.devices = devices
        self.k = core["c_nut"]
        self.gain = core["gain"]
        self.pole_hz = core["pole_hz"]
        self.io1 = currents["io1"]
        self.io2 = currents["io2"]
        self.loss1 = currents["is1"] - 2 * self.io1
        self.loss2 = currents["is2"] - self.io2 + core["loss"] * self.io2
        self.idc = devices["idc"]
        self.sink1 = CubicSpline(devices["sink_v"], devices["sink_is1"])
        self.sink2 = CubicSpline(devices["sink_v"], devices["sink_is2"])
        self.nut_input = 1 / (1 / devices["nut_ground"] + devices["lambda_ground"])
        self.k_mirror = devices["c_mirror"] * devices["nut_mirror"]
        self.k_input = (devices["c_input"] + devices["c_shift_gate"]) * self.nut_input

        # rest point at Idc, where the node levels are those of the operating point
        self.iout_rest = self.io1 * self.idc / (self.io1 + self.loss1 * self.loss2 / self.io2)
        self.i1_rest = self.loss2 * self.iout_rest / self.io2
        if self.i1_rest <= 0 or self.iout_rest <= 0:
            raise LargeSignalError("the linear core has no positive rest point")
        self.diode_rest = self.idc + self.i1_rest - self.iout_rest
        self.shift1_rest = float(self.sink1(devices["v_x1"])) - self.io1
        self.shift2_rest = float(self.sink2(devices["v_x2"])) - self.io2
        if self.diode_rest <= 0 or self.shift1_rest <= 0 or self.shift2_rest <= 0:
            raise LargeSignalError("a loop device carries no current at rest")

        # value and slope of the device rates at rest
        self.rest = np.array([self.i1_rest, self.iout_rest, self.idc])
        self.rates_at_rest = np.array(self.device_rates(*self.rest)[0])
        columns = []
        for index in range(3):
            step = np.zeros(3)
            step[index] = 1e-4 * self.rest[index]
            columns.append((np.array(self.device_rates(*(self.rest + step))[0])
                            - np.array(self.device_rates(*(self.rest - step))[0])) / (2 * step[index]))
        self.first_order = np.column_stack(columns)

    def linear_rates(self, i1, iout, iin):
        return (self.io1 * (iin - iout) - self.loss1 * i1,
                self.io2 * i1 - self.loss2 * iout)

    def device_rates(self, i1, iout, iin, mirror_excess=0.0, diode_excess=0.0):
        """K dI1/dt and K dIout/dt from the core's devices, and the input node's sum."""
        d = self.devices

        # node levels from rest, with b1 - x1 and b2 - x2 held by the Io diodes
        cascode1 = -d["nut_cascode"] * math.log(i1 / self.i1_rest)
        cascode_out = -d["nut_cascode"] * math.log(iout / self.iout_rest)
        x1 = d["nut_ground"] * (math.log(i1 / self.i1_rest) - d["lambda_ground"] * cascode1)
        x2 = d["nut_ground"] * (math.log(iout / self.iout_rest) - d["lambda_ground"] * cascode_out)

        # xmf2 has its drain on the input node, so Iout returns through a drain factor
        diode = self.diode_rest
        for _ in range(4):
            node = self.nut_input * math.log(diode / self.diode_rest)
            returned = iout * math.exp(d["lambda_ground"] * (node - cascode_out))
            total = iin + i1 + mirror_excess - returned
            diode = total + diode_excess
            if diode <= 0:
                raise LargeSignalError("the input diode's current fell to zero")
        node = self.nut_input * math.log(diode / self.diode_rest)

        # shift units, drains held by their cascodes and sources on x1 and x2
        shift1 = self.shift1_rest * math.exp((node - x1) / d["nut_shift"] - d["lambda_shift"] * x1)
        shift2 = self.shift2_rest * math.exp((x1 - x2) / d["nut_shift"] - d["lambda_shift"] * x2)

        sink1 = float(self.sink1(d["v_x1"] + x1))
        sink2 = float(self.sink2(d["v_x2"] + x2))
        return (i1 * (shift1 + self.io1 - sink1), iout * (shift2 + self.io2 - sink2)), total

    def derivatives(self, state, iin):
        """Time derivatives of the state: I1, Iout, the output, and each lag free and held at rest."""
        i1, iout, output, mirror, mirror_held, diode, diode_held = state
        rates, total = self.device_rates(i1, iout, iin, mirror - mirror_held, diode - diode_held)
        beyond = np.array(rates) - self.rates_at_rest - self.first_order @ (np.array([i1, iout, iin]) - self.rest)
        linear = self.linear_rates(i1, iout, iin)
        di1_dt = (linear[0] + beyond[0]) / self.k
        diout_dt = (linear[1] + beyond[1]) / self.k
        changes = [di1_dt, diout_dt, 2 * math.pi * self.pole_hz * (self.gain * iout - output)]

        if self.k_mirror > 0:
            changes += [mirror * (i1 - mirror) / self.k_mirror, self.i1_rest * (i1 - mirror_held) / self.k_mirror]
        else:
            changes += [0.0, 0.0]

        if self.k_input > 0:
            gate = self.devices["c_shift_gate"] * self.devices["nut_ground"] * di1_dt
            changes += [diode * (total - diode + gate / i1) / self.k_input,
                        self.diode_rest * (total - diode_held + gate / self.i1_rest) / self.k_input]
        else:
            changes += [0.0, 0.0]
        return changes

    def tone(self, m, tone_hz=TONE_HZ, cycles=CYCLES):
        """Time, input and output over the run of a tone of m*Idc from rest."""
        if not 0 < m < 1:
            raise LargeSignalError(f"modulation index {m!r} must lie between 0 and 1")
        omega = 2 * math.pi * tone_hz

        # A trial step of the solver can reach states that no device can carry. Those return
        # NaN rather than raising, so the solver rejects the step and takes a shorter one.
        def changes(t, state):
            try:
                if min(state[0], state[1], state[3], state[5]) <= 0:
                    raise LargeSignalError("a state current is not positive")
                return self.derivatives(state, self.idc * (1 + m * math.sin(omega * t)))
            except (LargeSignalError, ValueError):
                return [math.nan] * len(state)

        stop = cycles / tone_hz
        rest = [self.i1_rest, self.iout_rest, self.gain * self.iout_rest,
                self.i1_rest, self.i1_rest, self.diode_rest, self.diode_rest]
        solution = solve_ivp(changes, (0, stop), rest, method="DOP853", rtol=1e-10, atol=1e-12 * self.idc,
                             dense_output=True, first_step=1e-6, max_step=0.02 / tone_hz)
        if not solution.success:
            raise LargeSignalError(f"the integration failed at m = {m:g}: {solution.message}")
        t = np.linspace(0, stop, cycles * POINTS_PER_CYCLE + 1)
        output = solution.sol(t)[2]
        if not np.all(np.isfinite(output)):
            raise LargeSignalError(f"the output is not finite at m = {m:g}")
        return t, self.idc * (1 + m * np.sin(omega * t)), output

    def read_window(self, tone_hz, cycles):
        stop = cycles / tone_hz
        return stop - READ_CYCLES / tone_hz, stop

    def distortion(self, m, tone_hz=TONE_HZ, cycles=CYCLES):
        """THD, h2 and h3 in percent of the output's fundamental."""
        t, _, output = self.tone(m, tone_hz, cycles)
        start, stop = self.read_window(tone_hz, cycles)
        try:
            thd = thd_percent(t, output, tone_hz, start, stop, 0.0)
            amplitudes = np.abs(phasors(t, output, [tone_hz, 2 * tone_hz, 3 * tone_hz], start, stop, 0.0))
        except MeasurementError as error:
            raise LargeSignalError(f"m = {m:g}: {error}") from None
        return {"thd_pct": thd, "h2_pct": 100 * amplitudes[1] / amplitudes[0],
                "h3_pct": 100 * amplitudes[2] / amplitudes[0]}

    def response(self, tone_hz, m=0.01, cycles=CYCLES):
        """Current gain at one frequency, from a small tone."""
        t, iin, output = self.tone(m, tone_hz, cycles)
        start, stop = self.read_window(tone_hz, cycles)
        try:
            return complex(phasors(t, output, [tone_hz], start, stop, 0.0)[0]
                           / phasors(t, iin, [tone_hz], start, stop, 0.0)[0])
        except MeasurementError as error:
            raise LargeSignalError(f"{tone_hz:g} Hz: {error}") from None


def linear_response(parameters, devices, tone_hz):
    """The linear model's gain at the same code, for comparison."""
    currents = model.dac_currents(model.dac_lines(parameters["dac"]), devices["code"])
    return complex(model.core_transfer(tone_hz, currents["io1"], currents["io2"], currents["is1"],
                                       currents["is2"], parameters["core"]))


def main(argv):
    if len(argv) < 3:
        print("usage: large_signal.py PARAMETERS.json DEVICES.json [M ...]", file=sys.stderr)
        return 2
    try:
        indices = [float(value) for value in argv[3:]] or [0.5]
    except ValueError:
        print("large_signal: a modulation index is not a number", file=sys.stderr)
        return 2
    try:
        core = Core(model.load_parameters(argv[1]), load_devices(argv[2]))
        for m in indices:
            figures = core.distortion(m)
            print(f"m = {m:g}: thd {figures['thd_pct']:.4f} %, h2 {figures['h2_pct']:.4f} %, "
                  f"h3 {figures['h3_pct']:.4f} %")
    except model.ModelError as error:
        print(f"large_signal: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

#!/usr/bin/env python3
"""Idle bench: supply current of the whole IP after calibration, plus the leakage of its logic as kit cells."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure import MeasurementError, read_wrdata, supply_current  # noqa: E402
from model_bench import BenchError, Runner, environment  # noqa: E402

# Settled windows on the IP's supply after the clock has stopped, each giving
# NAME_analog_ua and NAME_ua, class A first and class AB after ab rises. The
# whole-IP run ends with the last window.
WINDOWS_S = {"idd": (11.5e-3, 12.0e-3), "idd_ab": (16.5e-3, 17.0e-3)}
AB_RISE_S = 12.1e-3
LOGIC_WINDOW_S = (100e-6, 250e-6)


def window_currents(path, windows):
    """Mean current delivered by the supply over each named window of a one-vector wrdata record, in uA."""
    t, supply = read_wrdata(path, 1)
    return {name: 1e6 * supply_current(t, supply, start, stop) for name, (start, stop) in windows.items()}


def check_reset(figures, vdd):
    """The kit-cell copy must sit in its reset state: done low and the code at 100000."""
    if not figures["done_v"] < 0.1 * vdd:
        raise BenchError(f"the logic copy is not in reset: done at {figures['done_v']:.3g} V")
    if not figures["code5_v"] > 0.9 * vdd:
        raise BenchError(f"the logic copy is not in reset: code5 at {figures['code5_v']:.3g} V")


def supply_voltage():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def combine(analog, logic_ua):
    """Each window's analog current, the logic's leakage, and their sums, as printed figures."""
    figures = {f"{name}_analog_ua": value for name, value in analog.items()}
    figures["idd_logic_ua"] = logic_ua
    figures.update({f"{name}_ua": value + logic_ua for name, value in analog.items()})
    return figures


def main():
    try:
        vdd = supply_voltage()
        paths = environment()
        runner = Runner(paths["SIGNOFF_DIR"], paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"])

        stop = max(window[1] for window in WINDOWS_S.values())
        timing = runner.run("idle_ip", "idle_ip.sp", ["cal_time_ms"], {"t_stop": stop, "t_ab": AB_RISE_S},
                            timeout=3600)
        analog = window_currents(runner.folder / "idle_ip.dat", WINDOWS_S)

        check_reset(runner.run("idle_logic", "idle_logic.sp", ["done_v", "code5_v"]), vdd)
        logic = window_currents(runner.folder / "idle_logic.dat", {"logic": LOGIC_WINDOW_S})["logic"]
    except (BenchError, MeasurementError) as error:
        print(f"idle_bench: {error}", file=sys.stderr)
        return 1

    print(f"cal_time_ms = {timing['cal_time_ms']:.6g}")
    for name, value in combine(analog, logic).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

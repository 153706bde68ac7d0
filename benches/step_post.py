"""Overshoot of the step bench, in class A and in class AB."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import overshoot_percent, read_wrdata, run_post

STEP_S = 8e-3
SETTLED_S = 14e-3


def figures(folder):
    result = {}
    for record, name in (("step.dat", "overshoot_pct"), ("step_ab.dat", "overshoot_ab_pct")):
        t, iout = read_wrdata(os.path.join(folder, record), 1)
        result[name] = overshoot_percent(t, iout, STEP_S, SETTLED_S)
    return result


if __name__ == "__main__":
    sys.exit(run_post("step_post", figures))

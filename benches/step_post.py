"""Overshoot of the step bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import overshoot_percent, read_wrdata, run_post

STEP_S = 8e-3
SETTLED_S = 14e-3


def figures(folder):
    t, iout = read_wrdata(os.path.join(folder, "step.dat"), 1)
    return {"overshoot_pct": overshoot_percent(t, iout, STEP_S, SETTLED_S)}


if __name__ == "__main__":
    sys.exit(run_post("step_post", figures))

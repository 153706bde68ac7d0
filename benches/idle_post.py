"""Idle supply current of the idle bench, after the clock has stopped."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_wrdata, run_post, supply_current

WINDOW_S = (11.5e-3, 12.0e-3)


def figures(folder):
    t, i_supply = read_wrdata(os.path.join(folder, "idle.dat"), 1)
    return {"idd_ua": supply_current(t, i_supply, *WINDOW_S) * 1e6}


if __name__ == "__main__":
    sys.exit(run_post("idle_post", figures))

"""Decisions of the search logic in ngspice against the ideal search."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import read_wrdata, run_post, search_errors

TARGET = 45
CLOCK_PERIOD_S = 1 / 32768


def figures(folder):
    if "SIGNOFF_VDD" not in os.environ:
        raise ValueError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    t, _, code, step, _ = read_wrdata(os.path.join(folder, "decisions.dat"), 4)
    errors, final = search_errors(t, step, code, TARGET, vdd, CLOCK_PERIOD_S)
    return {"final_code": final, "decision_errors": errors}


if __name__ == "__main__":
    sys.exit(run_post("decisions_post", figures))

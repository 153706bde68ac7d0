"""Overshoot of the step bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasurementError, overshoot_percent, read_wrdata

STEP_S = 8e-3
SETTLED_S = 14e-3


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, iout = read_wrdata(os.path.join(folder, "step.dat"), 1)
        value = overshoot_percent(t, iout, STEP_S, SETTLED_S)
    except MeasurementError as error:
        print(f"step_post: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

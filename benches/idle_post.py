"""Idle supply current of the idle bench, after the clock has stopped."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasurementError, read_wrdata, supply_current

WINDOW_S = (11.5e-3, 12.0e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, i_supply = read_wrdata(os.path.join(folder, "idle.dat"), 1)
        value = supply_current(t, i_supply, *WINDOW_S)
    except MeasurementError as error:
        print(f"idle_post: {error}", file=sys.stderr)
        return 1
    print(f"idd_ua = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

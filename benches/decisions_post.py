"""Decisions of the search logic in ngspice against the ideal search."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasurementError, read_wrdata, search_errors

TARGET = 45
CLOCK_PERIOD_S = 1 / 32768


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        t, _, code, step, _ = read_wrdata(os.path.join(folder, "decisions.dat"), 4)
        errors, final = search_errors(t, step, code, TARGET, vdd, CLOCK_PERIOD_S)
    except MeasurementError as error:
        print(f"decisions_post: {error}", file=sys.stderr)
        return 1
    print(f"final_code = {final}")
    print(f"decision_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Distortion of the thd bench: 50 Hz, the last three of four cycles."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasurementError, read_wrdata, thd_percent

TONE_HZ = 50
TONE_START_S = 0.0
WINDOW_S = (20e-3, 80e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, _, iout = read_wrdata(os.path.join(folder, "thd.dat"), 2)
        value = thd_percent(t, iout, TONE_HZ, *WINDOW_S, TONE_START_S)
    except MeasurementError as error:
        print(f"thd_post: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

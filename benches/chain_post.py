"""Figures of the chain bench from its tone record."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasurementError, read_wrdata, response

TONES_HZ = [50, 150, 250, 350]
TONE_START_S = 7.5e-3
WINDOW_S = (17.5e-3, 37.5e-3)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        t, iin, iout = read_wrdata(os.path.join(folder, "chain.dat"), 2)
        figures = response(t, iin, iout, TONES_HZ, *WINDOW_S, TONE_START_S)
    except MeasurementError as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    for name in ("fc_hz", "q", "gain_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

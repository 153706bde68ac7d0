"""fc, Q and gain of a chain run from its tone record.

Usage: chain_post.py RECORD TONE_START_S. The window is the 20 ms that begins
10 ms after the tones start.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LEAD_IN_S, MeasurementError, read_wrdata, response

TONES_HZ = [50, 150, 250, 350]
WINDOW_LENGTH_S = 20e-3


def main(argv):
    if len(argv) != 3:
        print("usage: chain_post.py RECORD TONE_START_S", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tone_start = float(argv[2])
        start = tone_start + LEAD_IN_S
        t, iin, iout = read_wrdata(os.path.join(folder, argv[1]), 2)
        figures = response(t, iin, iout, TONES_HZ, start, start + WINDOW_LENGTH_S, tone_start)
    except (MeasurementError, ValueError) as error:
        print(f"chain_post: {error}", file=sys.stderr)
        return 1
    for name in ("fc_hz", "q", "gain_db"):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

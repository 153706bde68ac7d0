"""fc, Q and gain of a chain run from its tone record.

Usage: chain_post.py RECORD TONE_START_S. The window is the 20 ms that begins
10 ms after the tones start.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LEAD_IN_S, read_wrdata, response, run_post

TONES_HZ = [50, 150, 250, 350]
WINDOW_LENGTH_S = 20e-3


def figures(folder, record, tone_start):
    start = float(tone_start) + LEAD_IN_S
    t, iin, iout = read_wrdata(os.path.join(folder, record), 2)
    result = response(t, iin, iout, TONES_HZ, start, start + WINDOW_LENGTH_S, float(tone_start))
    return {name: result[name] for name in ("fc_hz", "q", "gain_db")}


def main(argv):
    if len(argv) != 3:
        print("usage: chain_post.py RECORD TONE_START_S", file=sys.stderr)
        return 2
    return run_post("chain_post", lambda folder: figures(folder, argv[1], argv[2]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

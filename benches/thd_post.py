"""Distortion of the thd bench: 50 Hz, the last three of four cycles."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import distortion, read_wrdata, run_post

TONE_HZ = 50
TONE_START_S = 0.0
WINDOW_S = (20e-3, 80e-3)


def figures(folder):
    t, _, iout = read_wrdata(os.path.join(folder, "thd.dat"), 2)
    return distortion(t, iout, TONE_HZ, *WINDOW_S, TONE_START_S)


if __name__ == "__main__":
    sys.exit(run_post("thd_post", figures))

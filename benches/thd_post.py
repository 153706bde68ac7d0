"""Distortion of the thd bench: 50 Hz, the last three of four cycles."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import harmonics_percent, read_wrdata, run_post

TONE_HZ = 50
TONE_START_S = 0.0
WINDOW_S = (20e-3, 80e-3)


def figures(folder):
    t, _, iout = read_wrdata(os.path.join(folder, "thd.dat"), 2)
    harmonics = harmonics_percent(t, iout, TONE_HZ, *WINDOW_S, TONE_START_S)
    return {"thd_pct": float(np.sqrt(np.sum(harmonics ** 2))), "h2_pct": float(harmonics[0]),
            "h3_pct": float(harmonics[1])}


if __name__ == "__main__":
    sys.exit(run_post("thd_post", figures))

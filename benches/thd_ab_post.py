"""Distortion of the thd_ab bench: 15 nA peak at 50 Hz and at 250 Hz, the last three 50 Hz cycles."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import distortion, read_wrdata, run_post

TONE_START_S = 0.0
WINDOW_S = (20e-3, 80e-3)


def figures(folder):
    result = {}
    for tone_hz, suffix in ((50, ""), (250, "_250")):
        t, _, iout = read_wrdata(os.path.join(folder, f"thd_ab_{tone_hz}.dat"), 2)
        for name, value in distortion(t, iout, tone_hz, *WINDOW_S, TONE_START_S).items():
            result[name.replace("_pct", f"{suffix}_pct")] = value
    return result


if __name__ == "__main__":
    sys.exit(run_post("thd_ab_post", figures))

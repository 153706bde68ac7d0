"""fc, Q and gain of a chain run from its tone record, in class A and, where ab rises, in class AB.

Usage: chain_post.py RECORD TONE_START_S [AB_RISE_S [LEVEL_CHANGE_S]]. The class-A
window is the 20 ms that begins 10 ms after the tones start, the class-AB window the
20 ms that begins 6 ms after ab rises, and the class-A window at the lower next-stage
level the 20 ms that begins 8 ms after the level changes, before ab rises.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import LEAD_IN_S, read_wrdata, response, run_post, settle_time

TONES_HZ = [50, 150, 250, 350]
WINDOW_LENGTH_S = 20e-3
AB_LEAD_IN_S = 6e-3
LEVEL_LEAD_IN_S = 8e-3

# 1% of the class-AB full scale of 15 nA peak
SETTLE_BAND_A = 0.15e-9


def figures(folder, record, tone_start, ab_rise=None, level_change=None):
    tone_start = float(tone_start)
    start = tone_start + LEAD_IN_S
    t, iin, iout = read_wrdata(os.path.join(folder, record), 2)
    result = response(t, iin, iout, TONES_HZ, start, start + WINDOW_LENGTH_S, tone_start)
    out = {name: result[name] for name in ("fc_hz", "q", "gain_db")}
    if ab_rise is None:
        return out

    ab_rise = float(ab_rise)
    if ab_rise < start + WINDOW_LENGTH_S:
        raise ValueError("ab rises inside the class-A window")
    if level_change is not None:
        level_change = float(level_change)
        level_start = level_change + LEVEL_LEAD_IN_S
        if level_change < start + WINDOW_LENGTH_S or ab_rise < level_start + WINDOW_LENGTH_S:
            raise ValueError("the window at the lower level overlaps another window")
        result = response(t, iin, iout, TONES_HZ, level_start, level_start + WINDOW_LENGTH_S, tone_start)
        out.update(fc_low_level_hz=result["fc_hz"], q_low_level=result["q"], gain_low_level_db=result["gain_db"])
    ab_start = ab_rise + AB_LEAD_IN_S
    ab_stop = ab_start + WINDOW_LENGTH_S
    result = response(t, iin, iout, TONES_HZ, ab_start, ab_stop, tone_start)
    out.update(fc_ab_hz=result["fc_hz"], q_ab=result["q"], gain_ab_db=result["gain_db"])
    out["settle_ab_ms"] = 1e3 * settle_time(t, iout, ab_rise, TONES_HZ, ab_start, ab_stop, SETTLE_BAND_A)
    return out


def main(argv):
    if len(argv) not in (3, 4, 5):
        print("usage: chain_post.py RECORD TONE_START_S [AB_RISE_S [LEVEL_CHANGE_S]]", file=sys.stderr)
        return 2
    return run_post("chain_post", lambda folder: figures(folder, *argv[1:]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Tone, response and distortion measurements on simulated waveforms."""
import numpy as np
from scipy.optimize import least_squares

LEAD_IN_S = 10e-3


class MeasurementError(ValueError):
    pass


def _check(t, x):
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    if t.ndim != 1 or t.shape != x.shape or t.size < 16:
        raise MeasurementError("time and signal must be 1-D arrays of equal length, 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(x))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")
    return t, x


def _window(t, x, start, stop):
    if start < t[0] or stop > t[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s is not inside the record {t[0]:g} to {t[-1]:g} s")
    keep = (t >= start) & (t <= stop)
    return t[keep], x[keep]


def phasors(t, x, freqs, start, stop, tone_start):
    """Complex amplitude of each tone, fitted with a DC term over [start, stop].

    Every tone must have run for LEAD_IN_S before the window, so that the
    start-up transient of the filter has died away.
    """
    t, x = _check(t, x)
    if start - tone_start < LEAD_IN_S - 1e-9:
        raise MeasurementError(f"tones start {1e3*(start - tone_start):.2f} ms before the window, {1e3*LEAD_IN_S:g} ms needed")
    coef = _tone_fit(t, x, freqs, start, stop)
    return np.array([coef[1 + 2 * k] - 1j * coef[2 + 2 * k] for k in range(len(freqs))])


def _tones(t, freqs):
    columns = [np.ones_like(t)]
    for f in freqs:
        columns += [np.cos(2 * np.pi * f * t), np.sin(2 * np.pi * f * t)]
    return np.column_stack(columns)


def _tone_fit(t, x, freqs, start, stop):
    """Least-squares DC term and cosine and sine of each tone over [start, stop]."""
    tw, xw = _window(t, x, start, stop)
    coef, *_ = np.linalg.lstsq(_tones(tw, freqs), xw, rcond=None)
    return coef


def lowpass_magnitude(f, gain, f0, q):
    s = 1j * np.asarray(f, dtype=float) / f0
    return np.abs(gain / (s * s + s / q + 1))


def fit_lowpass(freqs, mags):
    """Gain, natural frequency and Q of a second-order low-pass fitted to magnitudes."""
    freqs = np.asarray(freqs, dtype=float)
    mags = np.asarray(mags, dtype=float)
    if freqs.size < 3 or freqs.shape != mags.shape or np.any(mags <= 0) or not np.all(np.isfinite(mags)):
        raise MeasurementError("a fit needs three or more positive, finite magnitudes")

    def residual(p):
        return np.log(lowpass_magnitude(freqs, p[0], p[1], p[2])) - np.log(mags)

    start = [mags[0], float(np.median(freqs)), 0.7]
    fit = least_squares(residual, start, bounds=([0, freqs.min() / 20, 0.05], [np.inf, freqs.max() * 20, 20]))
    if not fit.success:
        raise MeasurementError("the low-pass fit did not converge")
    return tuple(float(v) for v in fit.x)


def corner_hz(f0, q):
    """-3 dB frequency of a second-order low-pass with unit DC gain."""
    a = 2 - 1 / q ** 2
    return f0 * np.sqrt(a / 2 + np.sqrt(a * a / 4 + 1))


def response(t, x_in, y_out, freqs, start, stop, tone_start):
    """fc, Q and passband gain from tones read at the input and the output."""
    h = phasors(t, y_out, freqs, start, stop, tone_start) / phasors(t, x_in, freqs, start, stop, tone_start)
    lowest = int(np.argmin(freqs))
    if abs(np.angle(h[lowest])) > np.pi / 2:
        raise MeasurementError(f"the output is inverted at {freqs[lowest]:g} Hz")
    gain, f0, q = fit_lowpass(freqs, np.abs(h))
    return {"fc_hz": corner_hz(f0, q), "q": q, "gain_db": 20 * np.log10(gain), "f0_hz": f0}


def settle_time(t, x, change, freqs, start, stop, band):
    """Time from change until x stays within band of its steady state, in seconds.

    The steady state is a DC term and the tones, fitted over [start, stop]. The
    output must have settled before start, or the window would hold the transient.
    """
    t, x = _check(t, x)
    if not change < start:
        raise MeasurementError("the change must come before the window")
    coef = _tone_fit(t, x, freqs, start, stop)
    after = (t >= change) & (t <= stop)
    ta = t[after]
    steady = _tones(ta, freqs) @ coef
    outside = np.nonzero(np.abs(x[after] - steady) > band)[0]
    if outside.size == 0:
        return 0.0
    last = ta[outside[-1]]
    if last >= start:
        raise MeasurementError(f"the output leaves its band at {last:g} s, inside the window")
    return float(ta[outside[-1] + 1] - change)


def harmonics_percent(t, x, f, start, stop, tone_start, harmonics=9):
    """Amplitudes of harmonics 2 to harmonics + 1 of a tone, in percent of the fundamental."""
    amps = np.abs(phasors(t, x, [f * k for k in range(1, harmonics + 2)], start, stop, tone_start))
    if amps[0] <= 1e-6 * np.max(np.abs(x)):
        raise MeasurementError("no fundamental")
    return 100 * amps[1:] / amps[0]


def thd_percent(t, x, f, start, stop, tone_start, harmonics=9):
    """Total harmonic distortion of a tone, harmonics 2 to harmonics + 1."""
    return float(np.sqrt(np.sum(harmonics_percent(t, x, f, start, stop, tone_start, harmonics) ** 2)))


def distortion(t, x, f, start, stop, tone_start):
    """THD with the second and third harmonics, each in percent of the fundamental."""
    harmonics = harmonics_percent(t, x, f, start, stop, tone_start)
    return {"thd_pct": float(np.sqrt(np.sum(harmonics ** 2))), "h2_pct": float(harmonics[0]),
            "h3_pct": float(harmonics[1])}


def overshoot_percent(t, y, step_time, settle_start):
    """Overshoot of a step response in percent of the step, from the level before step_time."""
    t, y = _check(t, y)
    before = y[(t < step_time) & (t >= step_time - 1e-3)]
    after = y[t >= settle_start]
    if before.size < 2 or after.size < 2:
        raise MeasurementError("record lacks the level before the step or the settled level")
    low, high = np.mean(before), np.mean(after)
    if abs(high - low) <= 0:
        raise MeasurementError("no step")
    span = y[(t >= step_time) & (t < settle_start)]
    peak = np.max(span) if high > low else np.min(span)
    return 100 * float((peak - high) / (high - low))


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file (time, value pairs); the first time column is returned first."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
    return [data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)]


def rising_edges(t, x, threshold):
    """Times at which x rises through threshold, interpolated between samples."""
    t, x = _check(t, x)
    above = x > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (threshold - x[index]) * (t[index + 1] - t[index]) / (x[index + 1] - x[index])


def values_before(t, x, times, lead):
    """x at lead seconds before each of times; every sample time must lie inside the record."""
    t, x = _check(t, x)
    at = np.asarray(times, dtype=float) - lead
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasurementError("a sample time lies outside the record")
    return np.interp(at, t, x)


def trial_code(target, bit):
    """Code driven during the trial of one bit of a successive-approximation search."""
    return ((target >> (bit + 1)) << (bit + 1)) | (1 << bit)


def search_errors(t, step, code, target, vdd, clock_period):
    """Trials whose code differs from the ideal search for target, and the final code.

    The code is read half a clock before each rising edge of step, which shows
    the decisions of every earlier trial, and once more after the last trial.
    """
    edges = rising_edges(t, step, vdd / 2)
    if edges.size != 6:
        raise MeasurementError(f"{edges.size} trials found, 6 expected")
    read = np.round(values_before(t, code, edges, clock_period / 2)).astype(int)
    final = int(np.round(values_before(t, code, [t[-1]], 0)[0]))
    expected = [trial_code(target, bit) for bit in range(5, -1, -1)]
    errors = sum(int(got != want) for got, want in zip(read, expected)) + int(final != target)
    return errors, final


def supply_current(t, i_source, start, stop, settled_percent=2.0):
    """Mean current drawn from a supply between start and stop, in amperes.

    ngspice gives a source's current flowing into its positive terminal, so a
    load reads negative; the result is the current delivered to the load. The
    mean of each half of the window must agree within settled_percent, so a
    supply that is still settling is not read as idle.
    """
    t, i_source = _check(t, i_source)
    tw, iw = _window(t, i_source, start, stop)
    if tw.size < 4:
        raise MeasurementError("too few points in the window")
    delivered = -iw
    middle = 0.5 * (start + stop)
    first = np.trapezoid(delivered[tw <= middle], tw[tw <= middle]) / (tw[tw <= middle][-1] - tw[0])
    second = np.trapezoid(delivered[tw >= middle], tw[tw >= middle]) / (tw[-1] - tw[tw >= middle][0])
    mean = float(np.trapezoid(delivered, tw) / (tw[-1] - tw[0]))
    if mean <= 0:
        raise MeasurementError(f"the supply delivers {mean:g} A, not a load current")
    if abs(first - second) > settled_percent / 100 * mean:
        raise MeasurementError(f"supply current moves from {first:g} to {second:g} A across the window")
    return mean


def run_post(label, compute):
    """Print the figures that compute(run folder) returns, or its error; the exit status for a post script."""
    import os
    import sys
    try:
        figures = compute(os.environ.get("SIGNOFF_DIR", "."))
    except (MeasurementError, ValueError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0

#!/usr/bin/env python3
# =============================================================================
# loopmeas.py          spur and step-response figures of a loop run
# =============================================================================
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lockmeas import MeasureError, lock_time, phase_errors, read_waveforms, rising_edges  # noqa: E402,F401


# -----------------------------------------------------------------------------
# Lock from release
# -----------------------------------------------------------------------------
def falling_edge(time, value, level):
    """Time of the last downward crossing of level, by linear interpolation."""
    above = value[:-1] >= level
    below = value[1:] < level
    index = np.nonzero(above & below)[0]
    if len(index) == 0:
        raise MeasureError("the signal never falls through its threshold")
    i = index[-1]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def lock_from_release(reference, feedback, release, end, hold_min):
    """Seconds from release to lock, judged on the fb edges in [release, end)
    with lockmeas' rule (within 100 ps from there on, held hold_min or more).
    None when the loop does not lock in that window."""
    picked = feedback[(feedback > release) & (feedback < end)]
    if len(picked) < 2:
        raise MeasureError("too few feedback edges between release and the window's end")
    errors = phase_errors(reference, picked)
    locked = lock_time(picked, errors, end, hold_min=hold_min)
    return None if locked is None else locked - release


# -----------------------------------------------------------------------------
# Oscillator counts
# -----------------------------------------------------------------------------
def cycle_counts(oscillator, feedback):
    """Oscillator rising edges in each feedback period (fb[i], fb[i + 1]]."""
    if len(feedback) < 2:
        raise MeasureError("too few feedback edges to count over")
    if len(oscillator) == 0 or oscillator[0] > feedback[0] or oscillator[-1] < feedback[-1]:
        raise MeasureError("the oscillator edges do not span the feedback edges")
    after = np.searchsorted(oscillator, feedback, side="right")
    return np.diff(after)


# -----------------------------------------------------------------------------
# Reference spur
# -----------------------------------------------------------------------------
def reference_window(time, value, start, periods, reference_hz, step):
    """value resampled on a uniform grid over a whole number of reference
    periods from start."""
    stop = start + periods / reference_hz
    if start < time[0] or stop > time[-1] + step / 2:
        raise MeasureError("the window runs outside the waveform")
    count = int(round((stop - start) / step))
    grid = start + np.arange(count) * step
    return grid, np.interp(grid, time, value)


def spur_dbc(time, value, start, periods, reference_hz=50e6, step=10e-12):
    """Worse of the two reference sidebands of the strongest tone, in dBc.

    The window holds a whole number of reference periods, so the carrier (a
    multiple of the reference in lock) and both sidebands fall on bins, and a
    Hann window keeps the carrier's skirt off the sidebands."""
    if periods < 4:
        raise MeasureError("the spur window needs at least four reference periods")
    _, samples = reference_window(time, value, start, periods, reference_hz, step)
    count = len(samples)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(count)))
    carrier = int(np.argmax(spectrum[periods:])) + periods
    if carrier + periods >= len(spectrum):
        raise MeasureError("the carrier sits too close to the sampling limit")
    lower = spectrum[carrier - periods]
    upper = spectrum[carrier + periods]
    worst = max(lower, upper)
    if worst <= 0:
        return -math.inf, carrier
    return 20 * math.log10(worst / spectrum[carrier]), carrier


def reference_tone(time, value, start, periods, reference_hz=50e6, step=10e-12):
    """Peak amplitude of value's component at the reference frequency, and its
    peak-to-peak swing, over a whole number of reference periods."""
    if periods < 1:
        raise MeasureError("the window needs at least one reference period")
    grid, samples = reference_window(time, value, start, periods, reference_hz, step)
    count = len(samples)
    tone = 2 * abs(np.sum(samples * np.exp(-2j * np.pi * reference_hz * (grid - start)))) / count
    return float(tone), float(np.ptp(samples))


# -----------------------------------------------------------------------------
# Step response
# -----------------------------------------------------------------------------
def period_average(time, value, edges):
    """Mean of value over each interval between consecutive edges."""
    if len(edges) < 2:
        raise MeasureError("too few edges to average over")
    grid = np.union1d(time, edges)
    level = np.interp(grid, time, value)
    area = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (level[1:] + level[:-1]) / 2)))
    at_edges = np.interp(edges, grid, area)
    return (edges[:-1] + edges[1:]) / 2, np.diff(at_edges) / np.diff(edges)


def step_start(feedback, after, oscillator_period):
    """The fb edge that opens the first feedback period longer than the one
    before by more than a quarter of an oscillator period."""
    periods = np.diff(feedback)
    for i in range(1, len(periods)):
        if feedback[i] >= after and periods[i] - periods[i - 1] > oscillator_period / 4:
            return feedback[i]
    raise MeasureError("no longer feedback period after the ratio write")


def trajectory_error(time, measured, model_time, model):
    """Largest difference of the two trajectories, as a share of the measured
    trajectory's peak. Both start from zero at the step."""
    peak = np.max(np.abs(measured))
    if not np.isfinite(peak) or peak <= 0:
        raise MeasureError("the measured trajectory has no response")
    if time[0] < model_time[0] or time[-1] > model_time[-1]:
        raise MeasureError("the model trajectory does not span the measured one")
    difference = np.abs(measured - np.interp(time, model_time, model))
    return float(np.max(difference) / peak)

#!/usr/bin/env python3
# =============================================================================
# lockmeas.py          lock time and phase error from a loop run
# =============================================================================
"""Reads the reference and feedback waveforms that the lock deck writes with
wrdata (columns time, v(ref), v(fb)) and prints lock_us, held_us and
phase_error0_ns as 'name = number' lines."""

import argparse
import math
import os
import sys

import numpy as np

from wavefile import MeasureError, read_table  # noqa: F401

# The hold holds the loop bench's 16-period spur window with four periods
# to spare and outlasts the loop's slowest time constant, about 0.3 us.
TOLERANCE_S = 100e-12
HOLD_MIN_S = 0.4e-6


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------
def read_waveforms(path, names=("v(ref)", "v(fb)")):
    time, columns = read_table(path, names)
    return time, [columns[name.lower()] for name in names]


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def rising_edges(time, value, level):
    """Times at which value crosses level upwards, by linear interpolation."""
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.nonzero(below & above)[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def phase_errors(reference, feedback):
    """Each feedback edge against its nearest reference edge: fb minus ref, in s."""
    if len(reference) < 2 or len(feedback) < 1:
        raise MeasureError("too few reference or feedback edges")
    nearest = np.searchsorted(reference, feedback)
    nearest = np.clip(nearest, 1, len(reference) - 1)
    before = reference[nearest - 1]
    after = reference[nearest]
    paired = np.where(feedback - before <= after - feedback, before, after)
    return feedback - paired


def lock_time(feedback, errors, end, tolerance=TOLERANCE_S, hold_min=HOLD_MIN_S):
    """Time of the feedback edge from which every later edge stays within
    tolerance to the end of the run. None when the loop never settles or
    holds for less than hold_min."""
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if first >= len(feedback):
        return None
    start = feedback[first]
    if end - start < hold_min:
        return None
    return start


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def measure(path, vdd):
    time, (ref, fb) = read_waveforms(path)
    level = vdd / 2
    reference = rising_edges(time, ref, level)
    feedback = rising_edges(time, fb, level)
    errors = phase_errors(reference, feedback)
    locked = lock_time(feedback, errors, time[-1])
    return {
        "lock_us": math.nan if locked is None else locked * 1e6,
        "held_us": 0.0 if locked is None else (time[-1] - locked) * 1e6,
        "phase_error0_ns": errors[0] * 1e9,
        "final_error_ps": float(np.max(np.abs(errors[-10:]))) * 1e12,
        "feedback_edges": float(len(feedback)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    parser.add_argument("file", nargs="?", default=os.path.join(folder, "edges.txt"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("lockmeas: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        figures = measure(args.file, float(args.vdd))
    except MeasureError as error:
        print(f"lockmeas: {error}", file=sys.stderr)
        return 2
    if math.isnan(figures["lock_us"]):
        print(f"lockmeas: the loop did not hold lock for {HOLD_MIN_S * 1e6:.1f} us before the end of the run",
              file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# =============================================================================
# quadmeas.py          I/Q spacing and duty from the quadrature bench
# =============================================================================
import argparse
import os
import sys

import numpy as np

from wavefile import MeasureError, read_table  # noqa: F401

PERIODS = 10
FOUT_MHZ = 500.0


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------
def read_waveforms(path, names=("v(iq_i)", "v(iq_q)")):
    time, columns = read_table(path, names)
    return time, [columns[name.lower()] for name in names]


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Times at which value crosses level in one direction, interpolated."""
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def following(edges, after):
    """For each time in after, the first edge at or later than it."""
    index = np.searchsorted(edges, after)
    if np.any(index >= len(edges)):
        raise MeasureError("an I edge has no Q edge after it")
    return edges[index]


# -----------------------------------------------------------------------------
# Figures over the last whole periods before end
# -----------------------------------------------------------------------------
def measure(path, vdd, periods=PERIODS, end=None):
    """Spacing, duty and frequency over the last whole I periods of a file,
    or of the part of it before end (seconds)."""
    time, (clock_i, clock_q) = read_waveforms(path)
    if end is not None:
        if end > time[-1]:
            raise MeasureError(f"{path}: window end {end:.4g} s lies past the file's end")
        keep = time <= end
        time, clock_i, clock_q = time[keep], clock_i[keep], clock_q[keep]
    level = vdd / 2
    rise_i = crossings(time, clock_i, level, True)
    fall_i = crossings(time, clock_i, level, False)
    rise_q = crossings(time, clock_q, level, True)
    fall_q = crossings(time, clock_q, level, False)

    # the last whole periods that end one I period before the window does, so
    # that every edge they need lies inside it
    if len(rise_i) < periods + 2:
        raise MeasureError(f"{path}: fewer than {periods + 2} rising edges of I")
    start = rise_i[-(periods + 2):-2]
    period = rise_i[-(periods + 1):-1] - start
    if np.any(period <= 0):
        raise MeasureError(f"{path}: rising edges of I out of order")
    if np.max(period) > 1.5 * np.min(period):
        raise MeasureError(f"{path}: I period varies by more than half over the window")
    fall_i_next = following(fall_i, start)
    rise_q_next = following(rise_q, start)
    fall_q_next = following(fall_q, fall_i_next)
    # Q rises a quarter period after I, so each Q edge must come before the next I edge
    if np.any(rise_q_next >= start + period) or np.any(fall_q_next >= fall_i_next + period):
        raise MeasureError(f"{path}: a Q edge is missing from an I period")

    rise_q_after = following(rise_q, start + period)
    rise_error = 360 * ((rise_q_next - start) / period - 0.25)
    fall_error = 360 * ((fall_q_next - fall_i_next) / period - 0.25)
    duty_i = 100 * (fall_i_next - start) / period
    duty_q = 100 * (fall_q_next - rise_q_next) / (rise_q_after - rise_q_next)

    # Terms of the spacing error
    # The XOR nulls the mean of the two edges' spacings. Each period's own mean
    # departs from it by the rotation pattern, and half the I-Q high-time
    # difference adds to one edge and takes from the other.
    spacing = (rise_error + fall_error) / 2
    mean = float(np.mean(spacing))
    fout = float(1e-6 / np.mean(period))

    return {
        "iq_error_deg": float(max(np.max(np.abs(rise_error)), np.max(np.abs(fall_error)))),
        "iq_rise_deg": float(np.mean(rise_error)),
        "iq_fall_deg": float(np.mean(fall_error)),
        "iq_mean_deg": mean,
        "iq_pattern_deg": float(np.max(np.abs(spacing - mean))),
        "iq_half_high_deg": float(np.mean((rise_error - fall_error) / 2)),
        "duty_error_pct": float(max(np.max(np.abs(duty_i - 50)), np.max(np.abs(duty_q - 50)))),
        "duty_i_pct": float(np.mean(duty_i)),
        "duty_q_pct": float(np.mean(duty_q)),
        "fout_mhz": fout,
        "fout_error_pct": 100 * abs(fout / FOUT_MHZ - 1),
    }


# -----------------------------------------------------------------------------
# Windows that the deck names
# -----------------------------------------------------------------------------
def read_windows(path):
    """Window ends in seconds by name, from lines of 'name seconds'."""
    windows = {}
    if not os.path.exists(path):
        return windows
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            try:
                name, value = words
                windows[name] = float(value)
            except ValueError:
                raise MeasureError(f"{path}: cannot read line {line.strip()!r}") from None
    return windows


def null_estimate(path, vdd, before_end):
    """Mean spacing at the code before the tracking turned, and the midpoint
    between it and the final code's, where the comparator changes its mind."""
    final = measure(path, vdd)["iq_mean_deg"]
    before = measure(path, vdd, end=before_end)["iq_mean_deg"]
    return before, (final + before) / 2


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
CASES = (
    ("quad_trimmed.txt", "", True, "turn"),
    ("quad_untrimmed.txt", "_untrimmed", True, None),
    ("quad_drift.txt", "_drift", False, "drift_turn"),
)
SHORT = ("iq_error_deg", "iq_mean_deg", "duty_error_pct")
DRIFT = ("iq_error_deg", "iq_mean_deg", "iq_pattern_deg", "iq_half_high_deg",
         "duty_error_pct", "fout_mhz", "fout_error_pct")


def start_bound(windows, path):
    """Largest untrimmed mean spacing that the deck's first wait covers: its
    start bound less the reset's push."""
    if "start" not in windows or "push" not in windows:
        raise MeasureError(f"{path}: no start and push bound for the first wait")
    return windows["start"] - windows["push"]


def report(folder, vdd):
    lines = []
    windows_path = os.path.join(folder, "quad_windows.txt")
    windows = read_windows(windows_path)
    bound = start_bound(windows, windows_path)
    for name, suffix, required, turn in CASES:
        path = os.path.join(folder, name)
        if not required and not os.path.exists(path):
            continue
        figures = measure(path, vdd)
        if suffix == "_untrimmed":
            # the first decision's wait holds only for an error inside its bound
            if abs(figures["iq_mean_deg"]) > bound:
                raise MeasureError(f"{path}: untrimmed mean {figures['iq_mean_deg']:.3g} deg "
                                   f"lies outside the first wait's {bound:.3g} deg")
            figures = {key: figures[key] for key in SHORT}
        elif suffix == "_drift":
            figures = {key: figures[key] for key in DRIFT}
        if turn is not None and turn in windows:
            before, null = null_estimate(path, vdd, windows[turn])
            figures["iq_mean_before_deg"] = before
            figures["iq_null_deg"] = null
        for key, value in figures.items():
            stem, unit = key.rsplit("_", 1)
            lines.append(f"{stem}{suffix}_{unit} = {value:.6g}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="I/Q spacing and duty from the quadrature bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("quadmeas: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        lines = report(args.folder, float(args.vdd))
    except MeasureError as error:
        print(f"quadmeas: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())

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
# Figures over the last whole periods of a file
# -----------------------------------------------------------------------------
def measure(path, vdd, periods=PERIODS):
    time, (clock_i, clock_q) = read_waveforms(path)
    level = vdd / 2
    rise_i = crossings(time, clock_i, level, True)
    fall_i = crossings(time, clock_i, level, False)
    rise_q = crossings(time, clock_q, level, True)
    fall_q = crossings(time, clock_q, level, False)

    # the last whole periods that end one I period before the file does, so
    # that every edge they need lies inside the file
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

    return {
        "iq_error_deg": float(max(np.max(np.abs(rise_error)), np.max(np.abs(fall_error)))),
        "iq_rise_deg": float(np.mean(rise_error)),
        "iq_fall_deg": float(np.mean(fall_error)),
        "duty_error_pct": float(max(np.max(np.abs(duty_i - 50)), np.max(np.abs(duty_q - 50)))),
        "duty_i_pct": float(np.mean(duty_i)),
        "duty_q_pct": float(np.mean(duty_q)),
        "fout_mhz": float(1e-6 / np.mean(period)),
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
CASES = (
    ("quad_trimmed.txt", "", True),
    ("quad_untrimmed.txt", "_untrimmed", True),
    ("quad_drift.txt", "_drift", False),
)


def report(folder, vdd):
    lines = []
    for name, suffix, required in CASES:
        path = os.path.join(folder, name)
        if not required and not os.path.exists(path):
            continue
        figures = measure(path, vdd)
        if suffix:
            figures = {key: figures[key] for key in ("iq_error_deg", "duty_error_pct")}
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

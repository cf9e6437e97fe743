#!/usr/bin/env python3
# =============================================================================
# div2meas.py          I and Q high times of every period
# =============================================================================
import argparse
import os
import sys

import numpy as np

from quadmeas import crossings, following
from wavefile import MeasureError, read_table

PERIODS = 10
FILE = "div2_spines.txt"


# -----------------------------------------------------------------------------
# High times over the last whole periods of a file
# -----------------------------------------------------------------------------
def measure(path, vdd, periods=PERIODS, names=("v(iq_i)", "v(iq_q)")):
    time, columns = read_table(path, names)
    clock_i, clock_q = (columns[name] for name in names)
    for name, value in (("I", clock_i), ("Q", clock_q)):
        if np.min(value) > 0.1 * vdd or np.max(value) < 0.9 * vdd:
            raise MeasureError(f"{path}: {name} does not swing from rail to rail")

    level = vdd / 2
    rise_i = crossings(time, clock_i, level, True)
    fall_i = crossings(time, clock_i, level, False)
    rise_q = crossings(time, clock_q, level, True)
    fall_q = crossings(time, clock_q, level, False)

    # the last whole periods that end one I period before the file does
    if len(rise_i) < periods + 2:
        raise MeasureError(f"{path}: fewer than {periods + 2} rising edges of I")
    start = rise_i[-(periods + 2):-2]
    period = rise_i[-(periods + 1):-1] - start
    if np.any(period <= 0) or np.max(period) > 1.5 * np.min(period):
        raise MeasureError(f"{path}: I period varies by more than half over the window")

    # each Q edge a quarter period after its I edge, inside the same period
    fall_i_next = following(fall_i, start)
    rise_q_next = following(rise_q, start)
    fall_q_next = following(fall_q, rise_q_next)
    if (np.any(fall_i_next >= start + period) or np.any(rise_q_next >= fall_i_next)
            or np.any(fall_q_next >= start + period + (rise_q_next - start))):
        raise MeasureError(f"{path}: an edge of I or Q is missing from a period")

    high_i = fall_i_next - start
    high_q = fall_q_next - rise_q_next
    difference = high_i - high_q
    return {
        "iq_high_abs_ps": float(np.max(np.abs(difference)) * 1e12),
        "iq_high_mean_ps": float(np.mean(difference) * 1e12),
        "iq_high_spread_ps": float(np.ptp(difference) * 1e12),
        "iq_periods": len(difference),
        "duty_i_pct": float(100 * np.mean(high_i / period)),
        "duty_q_pct": float(100 * np.mean(high_q / period)),
        "fout_mhz": float(1e-6 / np.mean(period)),
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="I and Q high times at the spines and at p0, p90")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--start", type=float, default=os.environ.get("SIGNOFF_START", 0))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("div2meas: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2

    # The reset case writes no spine file.
    if float(args.start) > 0.5:
        return 0
    # at the spine ends, and at the divide-by-2's own outputs
    try:
        path = os.path.join(args.folder, FILE)
        figures = measure(path, float(args.vdd))
        cell = measure(path, float(args.vdd), names=("v(p0)", "v(p90)"))
        figures.update((f"cell_{key}", value) for key, value in cell.items())
    except MeasureError as error:
        print(f"div2meas: {error}", file=sys.stderr)
        return 2
    print("\n".join(f"{key} = {value:.6g}" for key, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

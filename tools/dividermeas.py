#!/usr/bin/env python3
# =============================================================================
# dividermeas.py       divider counts and hand-over margins from a run
# =============================================================================
"""Reads the waveform files of the divider deck (run_low.txt, run_high.txt,
run_ring.txt) and prints ratio_errors, overspeed_errors, set_margin_ps,
clear_margin_ps and the figures of each run, the shortest sel pulse among
them, as 'name = number' lines."""

import argparse
import os
import re
import sys

import numpy as np

from wavefile import MeasureError, read_table  # noqa: F401

COLUMNS = ("v(p0)", "v(p90)", "v(p180)", "v(p270)", "v(s0)", "v(s1)", "v(s2)", "v(s3)",
           "v(sel)", "v(fb)", "v(k0)", "v(k1)", "v(k2)", "v(k3)")
PHASES = ("v(p0)", "v(p90)", "v(p180)", "v(p270)")
RUNS = (("low", 1), ("high", 2), ("ring", 4))
SOURCES = ("low", "high")
EVERY_K = frozenset(range(9))
MIN_PERIODS = 4


# -----------------------------------------------------------------------------
# Waveform file
# -----------------------------------------------------------------------------
def read_waveforms(path, names=COLUMNS, optional=()):
    return read_table(path, names, optional)


# -----------------------------------------------------------------------------
# Edges and levels
# -----------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    if rising:
        index = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    else:
        index = np.nonzero((value[:-1] >= level) & (value[1:] < level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(time, value, when):
    return float(np.interp(when, time, value))


def ratio_code(time, bits, when, level):
    return sum(1 << index for index, bit in enumerate(bits) if value_at(time, bit, when) > level)


def last_before(edges, when):
    index = np.searchsorted(edges, when, side="right") - 1
    return edges[index] if index >= 0 else None


def first_after(edges, when):
    index = np.searchsorted(edges, when, side="right")
    return edges[index] if index < len(edges) else None


# -----------------------------------------------------------------------------
# One run
# -----------------------------------------------------------------------------
def source_edges(time, waves, level, fb_edges):
    """For each fb edge, the rise of the selected phase that started it: the
    phase of the line that was high at the last sel rise before the edge."""
    phase_rise = [crossings(time, waves[name], level, True) for name in PHASES]
    sel_rise = crossings(time, waves["v(sel)"], level, True)
    sources = []
    for edge in fb_edges:
        clock = last_before(sel_rise, edge)
        high = [] if clock is None else [index for index in range(4)
                                         if value_at(time, waves[f"v(s{index})"], clock) > level]
        sources.append(last_before(phase_rise[high[0]], clock) if len(high) == 1 else None)
    return sources, np.sort(np.concatenate(phase_rise))


def feedback_periods(time, waves, level, fb_edges, p0_rises):
    """Each feedback period against 16 + k/2, k read at its opening edge. The
    count is the number of phase rises, one each half oscillator period,
    between the phase edges that started the two fb edges, so that unequal
    phase spacing cannot pass for a wrong count. A write that lands within
    three oscillator periods before the edge or half a period after it may
    take either value."""
    bits = [waves[f"v(k{index})"] for index in range(4)]
    sources, rises = source_edges(time, waves, level, fb_edges)
    if len(p0_rises) < 2:
        raise MeasureError("fewer than two p0 edges in the run")
    run_tosc = float(np.median(np.diff(p0_rises))) / 2
    periods = []
    for number, (start, end) in enumerate(zip(fb_edges[:-1], fb_edges[1:])):
        # A glitch on fb can close a period too short to hold two p0 rises,
        # which is a wrong count, so the run's own period stands in.
        inside = p0_rises[(p0_rises >= start) & (p0_rises <= end)]
        if len(inside) < 2:
            codes = {ratio_code(time, bits, start, level)}
            periods.append({"start": start, "k": max(codes), "codes": codes, "halves": -1,
                            "length": (end - start) / run_tosc, "tosc": run_tosc, "good": False})
            continue
        tosc = float(np.mean(np.diff(inside))) / 2
        codes = {ratio_code(time, bits, when, level)
                 for when in (start - 3 * tosc, start, start + tosc / 2)}
        first, last = sources[number], sources[number + 1]
        if first is None or last is None:
            halves = -1
        else:
            halves = int(np.sum((rises > first + tosc / 8) & (rises <= last + tosc / 8)))
        good = any(halves == 32 + code for code in codes if code <= 8)
        periods.append({"start": start, "k": max(codes), "codes": codes, "halves": halves,
                        "length": (end - start) / tosc, "tosc": tosc, "good": good})
    return periods


def handovers(time, waves, level, start, tosc):
    """Each rise of a select line after start, judged against its own phase
    and the line before it. A hand-over whose window closes after the end of
    the run is left out."""
    phase = [waves[name] for name in PHASES]
    line = [waves[f"v(s{index})"] for index in range(4)]
    phase_rise = [crossings(time, wave, level, True) for wave in phase]
    phase_fall = [crossings(time, wave, level, False) for wave in phase]
    line_fall = [crossings(time, wave, level, False) for wave in line]
    result = []
    for new in range(4):
        old = (new - 1) % 4
        for made in crossings(time, line[new], level, True):
            if made < start:
                continue
            if value_at(time, phase[new], made) > level:
                opened = last_before(phase_rise[new], made)
            else:
                opened = first_after(phase_rise[new], made)
            if opened is None:
                raise MeasureError(f"no edge of phase {new} near the hand-over at {made:.4e} s")
            closed = first_after(phase_fall[old], opened)
            if closed is None:
                continue
            selected = value_at(time, line[old], made) > level
            if selected:
                # an old line that never falls is held to the end of the run
                broken = first_after(line_fall[old], made)
                broken = time[-1] if broken is None else broken
            else:
                broken = last_before(line_fall[old], made)
                broken = time[0] if broken is None else broken
            item = {
                "time": made,
                "line": new,
                "from_selected": selected,
                "set_margin": made - opened,
                "clear_margin": closed - broken,
                "overlap": broken - made,
            }
            item["good"] = (item["from_selected"] and item["set_margin"] > 0
                            and item["clear_margin"] > 0 and item["overlap"] > 0)
            result.append(item)
    return sorted(result, key=lambda item: item["time"])


def sel_pulses(time, sel, level, start):
    """Lengths of the whole sel pulses, high or low, after start."""
    edges = np.sort(np.concatenate([crossings(time, sel, level, True),
                                    crossings(time, sel, level, False)]))
    return np.diff(edges[edges >= start])


def glitches(time, sel, level, start, tosc):
    """sel pulses, high or low, shorter than a quarter oscillator period."""
    return int(np.sum(sel_pulses(time, sel, level, start) < tosc / 4))


def shortest_pulse_pct(time, sel, level, start, tosc):
    """The shortest sel pulse, high or low, in percent of the oscillator
    period. A glitch-free hand-over leaves none much under 100. None with
    fewer than two edges."""
    pulses = sel_pulses(time, sel, level, start)
    return 100 * float(np.min(pulses)) / tosc if len(pulses) else None


def oscillator_mhz(time, osc, level):
    """Frequency at the duty trim's input over the second half of the run,
    which stands even where the chain has no clock. 0 when not recorded."""
    if osc is None:
        return 0.0
    rises = crossings(time, osc, level, True)
    rises = rises[rises > time[-1] / 2]
    return 1e-6 / float(np.median(np.diff(rises))) if len(rises) > 2 else 0.0


def measure_run(path, vdd):
    """Errors and margins of one run. Each period short of MIN_PERIODS counts
    as an error, so a chain that stops counting fails. judged holds each k
    read alone at a period's opening edge. Margins are None without a
    hand-over."""
    time, waves = read_waveforms(path, optional=("v(osc)",))
    level = vdd / 2
    fb_edges = crossings(time, waves["v(fb)"], level, True)
    p0_rises = crossings(time, waves["v(p0)"], level, True)
    periods = feedback_periods(time, waves, level, fb_edges, p0_rises) if len(fb_edges) > 1 else []
    if periods:
        tosc = float(np.median([period["tosc"] for period in periods]))
    elif len(p0_rises) > 1:
        tosc = float(np.median(np.diff(p0_rises))) / 2
    else:
        tosc = None
    start = fb_edges[0] if len(fb_edges) else time[-1]
    moves = handovers(time, waves, level, start, tosc) if tosc else []
    short = glitches(time, waves["v(sel)"], level, start, tosc) if tosc else 0
    pulse = shortest_pulse_pct(time, waves["v(sel)"], level, start, tosc) if tosc else None

    judged = {period["k"] for period in periods if len(period["codes"]) == 1}
    missing = max(0, MIN_PERIODS - len(periods))
    errors = (sum(not period["good"] for period in periods)
              + sum(not move["good"] for move in moves) + short + missing)

    def least(key):
        return min(move[key] for move in moves) * 1e12 if moves else None

    return {
        "errors": errors,
        "judged": judged,
        "periods": len(periods),
        "missing": missing,
        "handovers": len(moves),
        "glitches": short,
        "f_mhz": 1e-6 / tosc if tosc else 0.0,
        "osc_mhz": oscillator_mhz(time, waves.get("v(osc)"), level),
        "set_margin_ps": least("set_margin"),
        "clear_margin_ps": least("clear_margin"),
        "overlap_ps": least("overlap"),
        "sel_pulse_pct": pulse,
        "worst_period": max((abs(period["length"] - 16 - period["k"] / 2) for period in periods), default=0.0),
    }


# -----------------------------------------------------------------------------
# Report
# -----------------------------------------------------------------------------
def runs_made(folder):
    """The mask of the runs that the deck made, from its 'runs = N' line."""
    path = os.path.join(folder, "run.log")
    try:
        with open(path) as stream:
            found = re.findall(r"^runs = (\d+)\s*$", stream.read(), re.M)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if len(found) != 1:
        raise MeasureError(f"{path}: no single 'runs = N' line")
    return int(found[0])


def measure(folder, vdd, mask=7, made=None):
    """The source runs share the k sweep, so every k must be judged in one
    of them, and each k that none judged counts as a ratio error. made is
    the mask of the runs that the deck made. The deck leaves out the
    1000 MHz run only when the 800 MHz run has stopped counting, and the
    margins are then not given."""
    made = mask if made is None else made
    left_out = mask & ~made
    if made & ~mask or left_out not in (0, 2):
        raise MeasureError(f"the deck made runs {made}, not the runs {mask} asked for")
    runs = {}
    for name, bit in RUNS:
        if made & bit:
            runs[name] = measure_run(os.path.join(folder, f"run_{name}.txt"), vdd)
    if not runs:
        raise MeasureError("no run selected")

    figures = {}
    sources = [runs[name] for name in SOURCES if name in runs]
    if sources:
        judged = set().union(*(run["judged"] for run in sources))
        figures["unjudged_k"] = len(EVERY_K - judged)
        figures["ratio_errors"] = sum(run["errors"] for run in sources) + figures["unjudged_k"]
    if "ring" in runs:
        figures["overspeed_errors"] = runs["ring"]["errors"]
    if left_out and not figures.get("ratio_errors"):
        raise MeasureError("the 1000 MHz run was left out, but the 800 MHz run counted")
    for key in ("set_margin_ps", "clear_margin_ps"):
        values = [run[key] for run in runs.values()]
        if left_out:
            print(f"dividermeas: {key} not measured, the 1000 MHz run was left out", file=sys.stderr)
        elif None in values:
            print(f"dividermeas: {key} not measured, a run has no hand-over", file=sys.stderr)
        else:
            figures[key] = min(values)
    for name, run in runs.items():
        for key in ("errors", "periods", "missing", "handovers", "glitches", "f_mhz", "osc_mhz",
                    "set_margin_ps", "clear_margin_ps", "overlap_ps", "sel_pulse_pct",
                    "worst_period"):
            if run[key] is not None:
                figures[f"{name}_{key}"] = run[key]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--cases", type=float, default=os.environ.get("SIGNOFF_CASES", 7))
    args = parser.parse_args(argv)
    if args.vdd is None:
        print("dividermeas: no supply voltage (SIGNOFF_VDD or --vdd)", file=sys.stderr)
        return 2
    try:
        figures = measure(args.folder, float(args.vdd), int(round(float(args.cases))), runs_made(args.folder))
    except MeasureError as error:
        print(f"dividermeas: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# =============================================================================
# startup.py           start-up from reset: search, acquisition, lock
# =============================================================================
import math
import pathlib
import re

import numpy as np

from loop import F_REF, T_REF, Loop, Tuning

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "atilt_ctrl.sv"
SEQUENCER_COUNTS = ("BIAS_CYCLES", "SETTLE_CYCLES", "COUNT_CYCLES", "CHOICE_COUNT_CYCLES",
                    "TRIM_STEPS", "TRIM_WAIT_CYCLES", "LOCK_WINDOW_CYCLES", "LOCK_WINDOWS", "LOCK_TIMEOUT_CYCLES")
BINARY_STEPS = 3
CHOICE_STEPS = 2
BAND_START = 8
RELEASE_PHASES = (0.25, 0.75)


class SequencerError(Exception):
    pass


# -----------------------------------------------------------------------------
# Sequencer counts from the RTL
# -----------------------------------------------------------------------------
def read_rtl(path=RTL):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise SequencerError(f"cannot read {path}: {error}") from None
    counts = {}
    for name in SEQUENCER_COUNTS:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if len(found) != 1:
            raise SequencerError(f"{path}: parameter {name} found {len(found)} times")
        counts[name] = int(found[0])
        if counts[name] <= 0:
            raise SequencerError(f"{path}: {name} is not positive")
    return counts


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
def tuning_for(params, band, table=None):
    table = params["band_table_hz"] if table is None else table
    return Tuning(params["vctl_points_v"], table[band])


def vmid_freqs(params):
    """The vmid column as read, or else interpolated from the band table."""
    if "vmid_freqs_hz" in params:
        return np.asarray(params["vmid_freqs_hz"], dtype=float)
    return np.array([tuning_for(params, band).freq(params["vmid_v"]) for band in range(16)])


def q2_count(f_osc, ratio, cycles):
    """q2 edges in a window of reference cycles; q2 runs at twice fb."""
    return math.floor(2 * f_osc / ratio * cycles * T_REF + 1e-9)


def search(freqs, ratio, counts):
    """The RTL's band search: three binary steps from band 8 on short counts,
    then the fourth band and the neighbour across the target on long counts,
    keeping the nearer. Returns the chosen band, the band it was compared with
    and their count difference."""
    short = counts["COUNT_CYCLES"]
    long = counts["CHOICE_COUNT_CYCLES"]
    code = BAND_START
    result = 0
    for step in range(BINARY_STEPS):
        fast = q2_count(freqs[code], ratio, short) > 2 * short
        result = code if fast else result
        code = result | (8 >> (step + 1))
    target = 2 * long
    known = code
    known_count = q2_count(freqs[code], ratio, long)
    if known_count > target:
        code = min(code + 1, 15)
    else:
        code = result
    count = q2_count(freqs[code], ratio, long)
    chosen = known if abs(count - target) >= abs(known_count - target) else code
    other = code if chosen == known else known
    return chosen, other, abs(count - known_count)


def candidate_bands(freqs, ratio, counts):
    """The searched band, and its rival when their distances from the target
    differ by at most one count, since the count's phase can flip them."""
    chosen, other, _ = search(freqs, ratio, counts)
    long = counts["CHOICE_COUNT_CYCLES"]
    distance = [abs(q2_count(freqs[band], ratio, long) - 2 * long) for band in (chosen, other)]
    bands = {chosen}
    if abs(distance[0] - distance[1]) <= 1:
        bands.add(other)
    return sorted(bands)


def search_band(params, ratio, rtl=None):
    counts = read_rtl() if rtl is None else rtl
    return search(vmid_freqs(params), ratio, counts)[0]


# -----------------------------------------------------------------------------
# Acquisition and lock detection on the chosen band
# -----------------------------------------------------------------------------
class CountingLoop(Loop):
    """The loop with a running count of oscillator cycles, for q2 counts."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.fb_count = 0

    def step(self):
        kind = super().step()
        if kind == "fb":
            self.fb_count += 1
        return kind

    def q2_edges(self):
        return math.floor(2 * (self.fb_count + self.cycles / self.ratio) + 1e-9)


def cycles_to_lock(params, tuning, ratio, counts, release_phase):
    """Reference cycles from release to the lock flag, or None at time-out."""
    window = counts["LOCK_WINDOW_CYCLES"]
    target = 2 * window
    loop = CountingLoop(params, tuning, ratio, params["vmid_v"], ref_offset_s=release_phase * T_REF)
    loop.record()
    # windows open and close on reference falling edges, as the counter does
    first_edge = loop.next_ref + T_REF / 2

    def count_over(start_cycle, length):
        loop.advance_to(first_edge + start_cycle * T_REF)
        start = loop.q2_edges()
        loop.advance_to(first_edge + (start_cycle + length) * T_REF)
        return loop.q2_edges() - start

    cycle = 0
    while True:
        if cycle + window > counts["LOCK_TIMEOUT_CYCLES"]:
            return None
        exact = count_over(cycle, window) == target
        cycle += window
        if exact:
            break

    cycle += counts["TRIM_STEPS"] * counts["TRIM_WAIT_CYCLES"]
    exact_windows = 0
    while exact_windows < counts["LOCK_WINDOWS"]:
        if cycle + window > counts["LOCK_TIMEOUT_CYCLES"]:
            return None
        exact_windows = exact_windows + 1 if count_over(cycle, window) == target else 0
        cycle += window
    return cycle


def lock_time(params, ratio, rtl):
    """Seconds from reset to the lock flag, the worst over release phases.
    Infinite when the chosen band cannot lock before the time-out."""
    counts = rtl
    bias_wait = counts["BIAS_CYCLES"] * T_REF
    # The sequencer's wait is fixed, so a slower bias is charged as extra wait;
    # the bench prints the bias start-up next to the lock time for that reason.
    start = max(bias_wait, math.ceil(params["bias_startup_s"] / T_REF) * T_REF)
    search_time = (BINARY_STEPS * (counts["SETTLE_CYCLES"] + counts["COUNT_CYCLES"])
                   + CHOICE_STEPS * (counts["SETTLE_CYCLES"] + counts["CHOICE_COUNT_CYCLES"])) * T_REF
    band = search(vmid_freqs(params), ratio, counts)[0]
    tuning = tuning_for(params, band)
    worst = 0
    for phase in RELEASE_PHASES:
        cycles = cycles_to_lock(params, tuning, ratio, counts, phase)
        if cycles is None:
            return math.inf
        worst = max(worst, cycles)
    return start + search_time + worst * T_REF

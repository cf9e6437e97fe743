# =============================================================================
# test_dividermeas.py  divider counts and hand-over margins, known answers
# =============================================================================
import pathlib
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import dividermeas  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8
TOSC = 1e-9
STEP = 2e-12
RAMP = 20e-12


def ramp(time, edge):
    return np.clip((time - edge) / RAMP + 0.5, 0, 1)


def pulses(time, intervals):
    value = np.zeros_like(time)
    for start, end in intervals:
        value = value + ramp(time, start) - ramp(time, end)
    return VDD * value


def phase(time, index, skew=0.0):
    """Phase m rises at m T/2 + n 2T and stays high for T. skew delays p90
    and p270."""
    starts = np.arange(phase_edge(index, 0, skew), time[-1] + 2 * TOSC, 2 * TOSC)
    return pulses(time, [(start, start + TOSC) for start in starts])


def phase_edge(index, cycle, skew=0.0):
    return index * TOSC / 2 + cycle * 2 * TOSC + (skew if index % 2 else 0.0)


def divider(rotations, delays, codes, first=10e-9, lead=300e-12, skew=0.0):
    """Edges of an ideal chain. sel follows the selected phase, fb rises lead
    after every eighth sel rise, and period j rotates rotations[j] times, in
    its first cycles, each hand-over with its own (set delay, overlap)."""
    line, clock, count = 0, phase_edge(0, int(np.ceil(first / (2 * TOSC)))), 0
    fb_edges, moves, pending, selected = [], [], iter(delays), [(0.0, 0)]
    while len(fb_edges) <= len(rotations):
        if count % 8 == 0:
            fb_edges.append(clock + lead)
        cycle = count % 8
        period = len(fb_edges) - 1
        count += 1
        # k = 8 also rotates in the cycle that raised fb
        due = period < len(rotations) and (1 <= cycle <= rotations[period]
                                           or cycle == 0 and rotations[period] == 8)
        if due:
            new = (line + 1) % 4
            edge = clock + TOSC / 2 + (skew if new % 2 else -skew)
            delay, overlap = next(pending)
            moves.append((new, edge, delay, overlap))
            selected.append((edge, new))
            line, clock = new, edge + 2 * TOSC
        else:
            clock += 2 * TOSC
    end = fb_edges[-1] + 6 * TOSC
    time = np.arange(0, end, STEP)
    lines = [[] for _ in range(4)]
    owner, since = 0, 0.0
    for new, edge, delay, overlap in moves:
        made = edge + delay
        lines[owner].append((since, made + overlap))
        owner, since = new, made
    lines[owner].append((since, end + 1e-9))
    waves = {name: phase(time, index, skew) for index, name in enumerate(dividermeas.PHASES)}
    for index in range(4):
        waves[f"v(s{index})"] = pulses(time, lines[index])
    sel = np.zeros_like(time)
    for (start, index), (stop, _) in zip(selected, selected[1:] + [(end + 1e-9, 0)]):
        inside = (time >= start) & (time < stop)
        sel[inside] = waves[dividermeas.PHASES[index]][inside]
    waves["v(sel)"] = sel
    waves["v(fb)"] = pulses(time, [(edge, edge + 4 * TOSC) for edge in fb_edges])
    writes = [0.0] + [(a + b) / 2 for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    levels = list(codes) + [codes[-1]]
    for bit in range(4):
        waves[f"v(k{bit})"] = pulses(time, [(start, stop) for start, stop, code in
                                            zip(writes, writes[1:] + [end + 1e-9], levels)
                                            if (code >> bit) & 1])
    return time, waves


def write(path, time, waves):
    names = list(dividermeas.COLUMNS)
    with open(path, "w") as stream:
        stream.write("time " + " ".join(names) + "\n")
        for row in zip(time, *(waves[name] for name in names)):
            stream.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    return path


def steady(tmp_path, delays, rotations=None, skew=0.0):
    """Feedback periods at k = 1, one hand-over in each unless rotations
    says otherwise, each hand-over with its own set delay and overlap."""
    rotations = rotations or [1] * len(delays)
    time, waves = divider(rotations, delays, [1] * len(rotations), skew=skew)
    return write(tmp_path / "run_ring.txt", time, waves)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_margins_of_a_known_handover(tmp_path):
    # set 150 ps after the phase, old line 60 ps later: clear margin 500 - 210 ps
    path = steady(tmp_path, [(150e-12, 60e-12)] * 5)
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 0
    assert run["periods"] == 5
    assert run["handovers"] == 5
    assert run["set_margin_ps"] == pytest.approx(150, abs=1)
    assert run["clear_margin_ps"] == pytest.approx(290, abs=1)
    assert run["overlap_ps"] == pytest.approx(60, abs=1)
    assert run["f_mhz"] == pytest.approx(1000, rel=1e-3)
    assert run["osc_mhz"] == 0.0


def test_oscillator_read_without_a_chain(tmp_path):
    # a 1.25 GHz clock at the trim input, nothing downstream: the ring's
    # frequency still stands, and the stopped chain fails
    time = np.arange(0, 40e-9, STEP)
    waves = {name: np.zeros_like(time) for name in dividermeas.COLUMNS}
    starts = np.arange(0, 40e-9, 0.8e-9)
    waves["v(osc)"] = pulses(time, [(start, start + 0.4e-9) for start in starts])
    path = tmp_path / "run_ring.txt"
    names = ["v(osc)"] + list(dividermeas.COLUMNS)
    with open(path, "w") as stream:
        stream.write("time " + " ".join(names) + "\n")
        for row in zip(time, *(waves[name] for name in names)):
            stream.write(" ".join(f"{value:.7e}" for value in row) + "\n")
    run = dividermeas.measure_run(path, VDD)
    assert run["osc_mhz"] == pytest.approx(1250, rel=1e-3)
    assert run["errors"] == dividermeas.MIN_PERIODS


def test_extra_rotation_is_an_error(tmp_path):
    # the third period rotates twice at k = 1, so it is 17 periods long
    path = steady(tmp_path, [(150e-12, 60e-12)] * 6, rotations=[1, 1, 2, 1, 1])
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 1
    assert run["worst_period"] == pytest.approx(0.5, abs=0.01)


def test_glitch_on_fb_is_a_wrong_count(tmp_path):
    # a 0.4 ns fb pulse 1 ns before the fourth edge closes a period too
    # short to hold two p0 rises
    time, waves = divider([1] * 5, [(150e-12, 60e-12)] * 5, [1] * 5)
    fb = waves["v(fb)"]
    edges = dividermeas.crossings(time, fb, VDD / 2, True)
    glitch = edges[3] - 1.0e-9
    fb[(time >= glitch) & (time < glitch + 0.4e-9)] = VDD
    run = dividermeas.measure_run(write(tmp_path / "run_ring.txt", time, waves), VDD)
    assert run["errors"] >= 2


def test_uneven_phases_are_not_a_wrong_count(tmp_path):
    # p90 and p270 late by 0.3 T: periods alternate 16.8 and 16.2, counts right
    path = steady(tmp_path, [(100e-12, 30e-12)] * 5, skew=0.3 * TOSC)
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 0
    assert run["worst_period"] == pytest.approx(0.3, abs=0.01)
    assert run["clear_margin_ps"] == pytest.approx(200 - 130, abs=1)


def test_select_line_before_its_phase_is_an_error(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12), (-40e-12, 60e-12), (150e-12, 60e-12),
                             (150e-12, 60e-12), (150e-12, 60e-12)])
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 1
    assert run["set_margin_ps"] == pytest.approx(-40, abs=1)


def test_old_line_past_its_phase_is_an_error(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12), (150e-12, 60e-12), (400e-12, 160e-12),
                             (150e-12, 60e-12), (150e-12, 60e-12)])
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 1
    assert run["clear_margin_ps"] == pytest.approx(-60, abs=1)


def test_break_before_make_is_an_error(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12), (150e-12, -50e-12), (150e-12, 60e-12),
                             (150e-12, 60e-12), (150e-12, 60e-12)])
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 1
    assert run["overlap_ps"] == pytest.approx(-50, abs=1)


def test_old_line_cleared_a_cycle_early_is_an_error(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12), (150e-12, -1.5 * TOSC), (150e-12, 60e-12),
                             (150e-12, 60e-12), (150e-12, 60e-12)])
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] == 1
    assert run["overlap_ps"] == pytest.approx(-1500, abs=1)


def test_sel_pulses_of_a_clean_chain_are_one_period(tmp_path):
    # every pulse lasts one oscillator period, a rotation's high one and a half
    run = dividermeas.measure_run(steady(tmp_path, [(150e-12, 60e-12)] * 5), VDD)
    assert run["sel_pulse_pct"] == pytest.approx(100, abs=1)


# -----------------------------------------------------------------------------
# Worst-case picks, both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margins_in_either_order(tmp_path, order):
    pair = [(150e-12, 60e-12), (230e-12, 90e-12)]
    delays = [pair[order[0]], pair[order[1]], pair[order[0]], pair[order[1]]]
    run = dividermeas.measure_run(steady(tmp_path, delays), VDD)
    assert run["set_margin_ps"] == pytest.approx(150, abs=1)
    assert run["clear_margin_ps"] == pytest.approx(500 - 230 - 90, abs=1)
    assert run["overlap_ps"] == pytest.approx(60, abs=1)


@pytest.mark.parametrize("widths", [(60e-12, 200e-12), (200e-12, 60e-12)])
def test_shortest_sel_pulse_in_either_order(tmp_path, widths):
    # two dips in late high pulses of sel, 60 and 200 ps, in either order
    time, waves = divider([1] * 5, [(150e-12, 60e-12)] * 5, [1] * 5)
    sel = waves["v(sel)"]
    rises = dividermeas.crossings(time, sel, VDD / 2, True)
    for when, width in zip(rises[-4:-2], widths):
        dip = when + 0.3 * TOSC
        sel[(time >= dip) & (time < dip + width)] = 0
    run = dividermeas.measure_run(write(tmp_path / "run_ring.txt", time, waves), VDD)
    assert run["sel_pulse_pct"] == pytest.approx(6, abs=0.5)


@pytest.mark.parametrize("swap", [False, True])
def test_least_margin_over_runs_in_either_order(tmp_path, swap):
    slow, fast = (230e-12, 90e-12), (150e-12, 60e-12)
    first, second = (fast, slow) if swap else (slow, fast)
    for name, delay in (("low", first), ("high", second), ("ring", fast)):
        folder = tmp_path / name
        folder.mkdir()
        (tmp_path / f"run_{name}.txt").write_bytes(steady(folder, [delay] * 5).read_bytes())
    runs = {name: dividermeas.measure_run(tmp_path / f"run_{name}.txt", VDD)
            for name in ("low", "high", "ring")}
    least = min(run["clear_margin_ps"] for run in runs.values())
    assert least == pytest.approx(500 - 230 - 90, abs=1)


# -----------------------------------------------------------------------------
# Coverage, missing and garbled inputs
# -----------------------------------------------------------------------------
def sweep(folder, name, codes):
    """A source run whose periods take codes in turn, each rotating k times."""
    folder.mkdir(exist_ok=True)
    delays = [(150e-12, 60e-12)] * sum(codes)
    time, waves = divider(list(codes), delays, list(codes))
    return write(folder / f"run_{name}.txt", time, waves)


def test_k_shared_between_the_source_runs(tmp_path):
    sweep(tmp_path, "low", [1, 3, 5, 7])
    sweep(tmp_path, "high", [0, 2, 4, 6, 8])
    figures = dividermeas.measure(tmp_path, VDD, mask=3)
    assert figures["unjudged_k"] == 0
    assert figures["ratio_errors"] == 0
    assert figures["low_periods"] == 4
    assert figures["high_periods"] == 5
    assert figures["set_margin_ps"] == pytest.approx(150, abs=1)


@pytest.mark.parametrize("short", ["low", "high"])
def test_k_missing_from_either_source_run_is_an_error(tmp_path, short):
    # one run repeats a code in its last period, so its last k is never judged
    codes = {"low": [1, 3, 5, 7], "high": [0, 2, 4, 6, 8]}
    codes[short][-1] = codes[short][-2]
    for name in ("low", "high"):
        sweep(tmp_path, name, codes[name])
    figures = dividermeas.measure(tmp_path, VDD, mask=3)
    assert figures["unjudged_k"] == 1
    assert figures["ratio_errors"] == 1


def test_run_short_of_periods_is_an_error(tmp_path):
    sweep(tmp_path, "low", [1, 3, 5])
    sweep(tmp_path, "high", [0, 2, 4, 6, 8, 7])
    figures = dividermeas.measure(tmp_path, VDD, mask=3)
    assert figures["unjudged_k"] == 0
    assert figures["low_missing"] == 1
    assert figures["ratio_errors"] == 1


def test_every_k_in_one_run_alone(tmp_path):
    # five periods, all at k = 1: k = 0 and 2 to 8 were never judged
    steady(tmp_path, [(150e-12, 60e-12)] * 5).rename(tmp_path / "run_high.txt")
    figures = dividermeas.measure(tmp_path, VDD, mask=2)
    assert figures["unjudged_k"] == 8
    assert figures["ratio_errors"] == 8


def test_stopped_chain_counts_errors_and_has_no_margin(tmp_path):
    time = np.arange(0, 40e-9, STEP)
    waves = {name: np.zeros_like(time) for name in dividermeas.COLUMNS}
    waves["v(p0)"] = phase(time, 0)
    run = dividermeas.measure_run(write(tmp_path / "run_ring.txt", time, waves), VDD)
    assert run["errors"] == dividermeas.MIN_PERIODS
    assert run["clear_margin_ps"] is None


def stopped(folder, name):
    time = np.arange(0, 40e-9, STEP)
    waves = {key: np.zeros_like(time) for key in dividermeas.COLUMNS}
    waves["v(p0)"] = phase(time, 0)
    return write(folder / f"run_{name}.txt", time, waves)


def test_high_run_left_out_after_a_stopped_low_run_fails_without_margins(tmp_path):
    stopped(tmp_path, "low")
    steady(tmp_path, [(150e-12, 60e-12)] * 5)
    figures = dividermeas.measure(tmp_path, VDD, mask=7, made=5)
    assert figures["ratio_errors"] >= dividermeas.MIN_PERIODS
    assert figures["overspeed_errors"] == 0
    assert "set_margin_ps" not in figures and "clear_margin_ps" not in figures


def test_high_run_left_out_after_a_counting_low_run_fails(tmp_path):
    sweep(tmp_path, "low", list(range(9)))
    with pytest.raises(dividermeas.MeasureError, match="left out"):
        dividermeas.measure(tmp_path, VDD, mask=3, made=1)


@pytest.mark.parametrize("made", [3, 6, 15])
def test_runs_other_than_asked_fail(tmp_path, made):
    with pytest.raises(dividermeas.MeasureError, match="not the runs"):
        dividermeas.measure(tmp_path, VDD, mask=5, made=made)


def test_runs_made_read_from_the_log(tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 9001\nruns = 5\nNote: done\n")
    assert dividermeas.runs_made(tmp_path) == 5


@pytest.mark.parametrize("text", [None, "runs = 7\nruns = 5\n", "runs = seven\n"])
def test_runs_made_missing_or_garbled_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    with pytest.raises(dividermeas.MeasureError):
        dividermeas.runs_made(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(dividermeas.MeasureError, match="cannot read"):
        dividermeas.measure(tmp_path, VDD, mask=7)


def test_file_cut_mid_line_fails(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12)] * 5)
    text = path.read_text()
    path.write_text(text[: len(text) // 3])
    with pytest.raises(dividermeas.MeasureError, match="wrong width"):
        dividermeas.measure_run(path, VDD)


def test_run_cut_short_counts_errors(tmp_path):
    path = steady(tmp_path, [(150e-12, 60e-12)] * 5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 3]) + "\n")
    run = dividermeas.measure_run(path, VDD)
    assert run["errors"] >= dividermeas.MIN_PERIODS - 1


def test_garbled_file_fails():
    with pytest.raises(dividermeas.MeasureError, match="not all numbers"):
        dividermeas.read_waveforms(CASES / "divider_garbled.txt")


# -----------------------------------------------------------------------------
# Source-run deck cut from the run deck
# -----------------------------------------------------------------------------
CUT = pathlib.Path(__file__).resolve().parents[1] / "tools" / "chaincut.awk"
RUN_DECK = """* run at tt
.include models.spice
xdiv8 vddd 0 sel rst q1 q2 fb div8
vdda  vdda  0 {vdd}
xring vddr  0 vctl iosc b0 b1 b2 b3 oscr ring
rring oscr  osc 1
.control
tran 1p 1n
.endc
.param vdd=1.8
.end
"""


def cut(folder, text):
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["awk", "-f", str(CUT), "run.sp"], cwd=folder)
    chain = folder / "chain.sp"
    return result.returncode, chain.read_text() if chain.exists() else None


def test_cut_keeps_header_chain_and_trailer(tmp_path):
    code, chain = cut(tmp_path, RUN_DECK)
    assert code == 0
    assert chain.splitlines() == ["* run at tt", ".include models.spice", "xdiv8 vddd 0 sel rst q1 q2 fb div8",
                                  ".param vdd=1.8"]


@pytest.mark.parametrize("missing", ["rring ", "vdda ", ".endc"])
def test_cut_without_an_end_writes_nothing(tmp_path, missing):
    text = "\n".join(line for line in RUN_DECK.splitlines() if not line.startswith(missing)) + "\n"
    code, chain = cut(tmp_path, text)
    assert code != 0 and chain is None

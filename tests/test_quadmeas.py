# =============================================================================
# test_quadmeas.py     I/Q spacing and duty against known answers
# =============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import quadmeas  # noqa: E402

VDD = 1.8
PERIOD = 2e-9
STEP = 5e-12
RAMP = 40e-12
CYCLES = 14


def clock(time, rises, falls):
    """A clock with linear ramps through mid-supply at the given edge times."""
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
        value = value + VDD * (up - down)
    return value


def write(path, i_rise_shift=0.0, i_fall_shift=0.0, q_rise_shift=0.0, q_fall_shift=0.0,
          cycles=CYCLES, swap=False, end=None):
    """I and Q at 500 MHz, each edge moved by its own shift in seconds."""
    start = 1e-9 + np.arange(cycles) * PERIOD
    i_rise = start + i_rise_shift
    i_fall = start + PERIOD / 2 + i_fall_shift
    q_rise = start + PERIOD / 4 + q_rise_shift
    q_fall = start + 3 * PERIOD / 4 + q_fall_shift
    stop = end if end is not None else start[-1] + PERIOD + 0.2e-9
    time = np.arange(0, stop, STEP)
    clock_i = clock(time, i_rise, i_fall)
    clock_q = clock(time, q_rise, q_fall)
    if swap:
        clock_i, clock_q = clock_q, clock_i
    with open(path, "w") as stream:
        stream.write(" time v(iq_i) v(iq_q)\n")
        for row in zip(time, clock_i, clock_q):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def degrees(seconds):
    return 360 * seconds / PERIOD


# -----------------------------------------------------------------------------
# Known skews on each edge
# -----------------------------------------------------------------------------
def test_ideal_quadrature_reads_zero(tmp_path):
    figures = quadmeas.measure(write(tmp_path / "w.txt"), VDD)
    assert figures["iq_error_deg"] == pytest.approx(0, abs=0.02)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["fout_mhz"] == pytest.approx(500, rel=1e-4)


def test_late_q_rising_edge_only(tmp_path):
    # Q rises 10 ps late: rising spacing +1.8 deg, falling spacing unchanged,
    # Q high 10 ps short
    figures = quadmeas.measure(write(tmp_path / "w.txt", q_rise_shift=10e-12), VDD)
    assert figures["iq_rise_deg"] == pytest.approx(degrees(10e-12), abs=0.02)
    assert figures["iq_fall_deg"] == pytest.approx(0, abs=0.02)
    assert figures["iq_error_deg"] == pytest.approx(1.8, abs=0.02)
    assert figures["duty_q_pct"] == pytest.approx(50 - 0.5, abs=0.01)


def test_early_q_falling_edge_only(tmp_path):
    figures = quadmeas.measure(write(tmp_path / "w.txt", q_fall_shift=-25e-12), VDD)
    assert figures["iq_fall_deg"] == pytest.approx(-4.5, abs=0.02)
    assert figures["iq_rise_deg"] == pytest.approx(0, abs=0.02)
    assert figures["iq_error_deg"] == pytest.approx(4.5, abs=0.02)


def test_late_i_edges_give_negative_spacing(tmp_path):
    # I late on both edges shortens both spacings by the same amount
    figures = quadmeas.measure(write(tmp_path / "w.txt", i_rise_shift=5e-12, i_fall_shift=5e-12), VDD)
    assert figures["iq_rise_deg"] == pytest.approx(-0.9, abs=0.02)
    assert figures["iq_fall_deg"] == pytest.approx(-0.9, abs=0.02)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.01)


def test_swapped_i_and_q_read_as_a_half_period_error(tmp_path):
    # with the wires swapped, Q leads I by 90 deg, so Q rises 270 deg after I
    figures = quadmeas.measure(write(tmp_path / "w.txt", swap=True), VDD)
    assert figures["iq_rise_deg"] == pytest.approx(180, abs=0.05)
    assert figures["iq_error_deg"] == pytest.approx(180, abs=0.05)


def test_duty_of_i_from_its_falling_edge(tmp_path):
    figures = quadmeas.measure(write(tmp_path / "w.txt", i_fall_shift=30e-12), VDD)
    assert figures["duty_i_pct"] == pytest.approx(51.5, abs=0.01)
    assert figures["duty_error_pct"] == pytest.approx(1.5, abs=0.01)


# -----------------------------------------------------------------------------
# Worst-case picks over unequal values, both orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall", [(6e-12, -14e-12), (-14e-12, 6e-12)])
def test_spacing_error_is_the_worse_edge(tmp_path, rise, fall):
    figures = quadmeas.measure(write(tmp_path / "w.txt", q_rise_shift=rise, q_fall_shift=fall), VDD)
    assert figures["iq_error_deg"] == pytest.approx(degrees(14e-12), abs=0.02)


@pytest.mark.parametrize("i_fall, q_fall", [(12e-12, -24e-12), (-24e-12, 12e-12)])
def test_duty_error_is_the_worse_clock(tmp_path, i_fall, q_fall):
    figures = quadmeas.measure(write(tmp_path / "w.txt", i_fall_shift=i_fall, q_fall_shift=q_fall), VDD)
    assert figures["duty_error_pct"] == pytest.approx(1.2, abs=0.01)


def test_worst_cycle_not_the_mean(tmp_path):
    # one Q rising edge 20 ps late in an otherwise ideal run
    path = write(tmp_path / "w.txt")
    time, (clock_i, clock_q) = quadmeas.read_waveforms(path)
    edge = 1e-9 + 9 * PERIOD + PERIOD / 4
    late = clock(time, [edge + 20e-12], [edge + PERIOD / 2])
    ideal = clock(time, [edge], [edge + PERIOD / 2])
    clock_q = clock_q - ideal + late
    with open(path, "w") as stream:
        stream.write(" time v(iq_i) v(iq_q)\n")
        for row in zip(time, clock_i, clock_q):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    figures = quadmeas.measure(path, VDD)
    assert figures["iq_error_deg"] == pytest.approx(3.6, abs=0.02)
    assert figures["iq_rise_deg"] == pytest.approx(0.36, abs=0.02)


# -----------------------------------------------------------------------------
# Terms of the spacing error
# -----------------------------------------------------------------------------
# A 10 ps move of one edge puts 0.9 deg on the mean spacing and 0.9 deg on
# half the high-time difference, with signs set by which edge moved.
@pytest.mark.parametrize("edge, mean, half", [
    ("i_rise_shift", -0.9, -0.9),
    ("i_fall_shift", -0.9, 0.9),
    ("q_rise_shift", 0.9, 0.9),
    ("q_fall_shift", 0.9, -0.9),
])
def test_mean_and_half_high_time_of_each_edge(tmp_path, edge, mean, half):
    figures = quadmeas.measure(write(tmp_path / "w.txt", **{edge: 10e-12}), VDD)
    assert figures["iq_mean_deg"] == pytest.approx(mean, abs=0.02)
    assert figures["iq_half_high_deg"] == pytest.approx(half, abs=0.02)
    assert figures["iq_pattern_deg"] == pytest.approx(0, abs=0.02)


def rewrite_q(path, shifts):
    """Move single Q rising edges of a written file by seconds per period."""
    time, (clock_i, clock_q) = quadmeas.read_waveforms(path)
    for index, shift in shifts.items():
        edge = 1e-9 + index * PERIOD + PERIOD / 4
        clock_q = clock_q - clock(time, [edge], [edge + PERIOD / 2])
        clock_q = clock_q + clock(time, [edge + shift], [edge + PERIOD / 2])
    with open(path, "w") as stream:
        stream.write(" time v(iq_i) v(iq_q)\n")
        for row in zip(time, clock_i, clock_q):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


@pytest.mark.parametrize("shifts", [{4: 20e-12, 8: -8e-12}, {4: -8e-12, 8: 20e-12},
                                    {4: -20e-12, 8: 8e-12}])
def test_pattern_is_the_worst_period_over_the_mean(tmp_path, shifts):
    # periods 4 and 8 fall inside the last ten whole periods of fourteen
    path = rewrite_q(write(tmp_path / "w.txt"), shifts)
    figures = quadmeas.measure(path, VDD)
    spacing = {index: degrees(shift) / 2 for index, shift in shifts.items()}
    mean = sum(spacing.values()) / quadmeas.PERIODS
    worst = max(abs(value - mean) for value in spacing.values())
    assert figures["iq_mean_deg"] == pytest.approx(mean, abs=0.01)
    assert figures["iq_pattern_deg"] == pytest.approx(worst, abs=0.02)
    assert figures["iq_pattern_deg"] > 1.5


def test_output_frequency_error(tmp_path):
    figures = quadmeas.measure(write(tmp_path / "w.txt"), VDD)
    assert figures["fout_error_pct"] == pytest.approx(0, abs=0.01)


def test_window_before_a_named_end(tmp_path):
    # Q rises 10 ps late for the first eight periods, on time after them
    path = rewrite_q(write(tmp_path / "w.txt", cycles=22), {index: 10e-12 for index in range(8)})
    end = 1e-9 + 8 * PERIOD
    before = quadmeas.measure(path, VDD, periods=6, end=end)
    assert before["iq_mean_deg"] == pytest.approx(0.9, abs=0.02)
    assert quadmeas.measure(path, VDD)["iq_mean_deg"] == pytest.approx(0, abs=0.02)
    (tmp_path / "quad_windows.txt").write_text(f"turn {end:.6e}\n")
    windows = quadmeas.read_windows(tmp_path / "quad_windows.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.null_estimate(path, VDD, windows["turn"])


def test_null_midway_between_the_last_two_codes(tmp_path):
    path = rewrite_q(write(tmp_path / "w.txt", cycles=26), {index: 10e-12 for index in range(12)})
    before, null = quadmeas.null_estimate(path, VDD, 1e-9 + 12 * PERIOD)
    assert before == pytest.approx(0.9, abs=0.02)
    assert null == pytest.approx(0.45, abs=0.02)


# -----------------------------------------------------------------------------
# Missing and garbled input must fail
# -----------------------------------------------------------------------------
def test_truncated_waveform_fails(tmp_path):
    path = write(tmp_path / "w.txt", cycles=6)
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(path, VDD)


def test_file_cut_mid_row_fails(tmp_path):
    path = write(tmp_path / "w.txt")
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(path, VDD)


def test_stopped_q_fails(tmp_path):
    path = write(tmp_path / "w.txt", q_rise_shift=0.0)
    time, (clock_i, _) = quadmeas.read_waveforms(path)
    with open(path, "w") as stream:
        stream.write(" time v(iq_i) v(iq_q)\n")
        for row in zip(time, clock_i, np.zeros_like(time)):
            stream.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(path, VDD)


def test_window_end_past_the_file_fails(tmp_path):
    path = write(tmp_path / "w.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(path, VDD, end=1e-6)


def test_window_too_early_fails(tmp_path):
    path = write(tmp_path / "w.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(path, VDD, end=10e-9)


def test_garbled_windows_file_fails(tmp_path):
    (tmp_path / "quad_windows.txt").write_text("turn 3.1e-7 extra\n")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.read_windows(tmp_path / "quad_windows.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.measure(tmp_path / "absent.txt", VDD)


def test_report_needs_both_cases(tmp_path):
    (tmp_path / "quad_windows.txt").write_text("start 34\npush 30\n")
    write(tmp_path / "quad_trimmed.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.report(str(tmp_path), VDD)
    write(tmp_path / "quad_untrimmed.txt", q_rise_shift=10e-12)
    lines = quadmeas.report(str(tmp_path), VDD)
    assert "iq_error_untrimmed_deg = 1.8" in lines
    assert "iq_mean_untrimmed_deg = 0.9" in lines
    assert not any("drift" in line for line in lines)


# -----------------------------------------------------------------------------
# First wait's bound on the untrimmed error
# -----------------------------------------------------------------------------
# Both Q edges 20 ps late put 3.6 deg on the mean, 50 ps late 9 deg.
@pytest.mark.parametrize("shift, passes", [(20e-12, True), (-20e-12, True),
                                           (50e-12, False), (-50e-12, False)])
def test_untrimmed_mean_inside_the_start_bound(tmp_path, shift, passes):
    (tmp_path / "quad_windows.txt").write_text("start 34\npush 30\n")
    write(tmp_path / "quad_trimmed.txt")
    write(tmp_path / "quad_untrimmed.txt", q_rise_shift=shift, q_fall_shift=shift)
    if passes:
        lines = quadmeas.report(str(tmp_path), VDD)
        assert f"iq_mean_untrimmed_deg = {degrees(shift):.6g}" in lines
    else:
        with pytest.raises(quadmeas.MeasureError):
            quadmeas.report(str(tmp_path), VDD)


def test_bound_is_start_less_push(tmp_path):
    # 3.6 deg passes a bound of 4 and fails one of 3
    write(tmp_path / "quad_trimmed.txt")
    write(tmp_path / "quad_untrimmed.txt", q_rise_shift=20e-12, q_fall_shift=20e-12)
    (tmp_path / "quad_windows.txt").write_text("start 34\npush 31\n")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.report(str(tmp_path), VDD)
    (tmp_path / "quad_windows.txt").write_text("push 30\nstart 34\n")
    quadmeas.report(str(tmp_path), VDD)


@pytest.mark.parametrize("text", ["start 34\n", "push 30\n", ""])
def test_report_without_start_bound_fails(tmp_path, text):
    (tmp_path / "quad_windows.txt").write_text(text)
    write(tmp_path / "quad_trimmed.txt")
    write(tmp_path / "quad_untrimmed.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.report(str(tmp_path), VDD)


def test_report_without_windows_file_fails(tmp_path):
    write(tmp_path / "quad_trimmed.txt")
    write(tmp_path / "quad_untrimmed.txt")
    with pytest.raises(quadmeas.MeasureError):
        quadmeas.report(str(tmp_path), VDD)

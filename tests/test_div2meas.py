# =============================================================================
# test_div2meas.py     I and Q high times per period, known answers
# =============================================================================
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import div2meas  # noqa: E402
from wavefile import MeasureError  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 2e-9
STEP = 5e-12
RAMP = 40e-12
CYCLES = 14


def clock(time, rises, falls):
    value = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / RAMP + 0.5, 0, 1)
        down = np.clip((time - fall) / RAMP + 0.5, 0, 1)
        value = value + VDD * (up - down)
    return value


def write(path, i_high=None, q_high=None, cycles=CYCLES, q_offset=PERIOD / 4):
    """I and Q at 500 MHz with the high time of each cycle given in seconds."""
    start = 1e-9 + np.arange(cycles) * PERIOD
    i_high = np.full(cycles, PERIOD / 2) if i_high is None else np.asarray(i_high)
    q_high = np.full(cycles, PERIOD / 2) if q_high is None else np.asarray(q_high)
    time = np.arange(0, start[-1] + PERIOD + 0.2e-9, STEP)
    clock_i = clock(time, start, start + i_high)
    clock_q = clock(time, start + q_offset, start + q_offset + q_high)
    np.savetxt(path, np.column_stack([time, clock_i, clock_q]),
               header="time v(iq_i) v(iq_q)", comments="")
    return path


def high_times(extra, where=()):
    value = np.full(CYCLES, PERIOD / 2)
    for index in where:
        value[index] += extra
    return value


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_equal_high_times_read_zero(tmp_path):
    figures = div2meas.measure(write(tmp_path / "w.txt"), VDD)
    assert figures["iq_high_abs_ps"] == pytest.approx(0, abs=0.05)
    assert figures["iq_periods"] == div2meas.PERIODS
    assert figures["fout_mhz"] == pytest.approx(500, rel=1e-4)
    assert figures["duty_i_pct"] == pytest.approx(50, abs=0.01)


def test_duty_of_each_clock(tmp_path):
    path = write(tmp_path / "w.txt", i_high=high_times(-40e-12, range(CYCLES)),
                 q_high=high_times(20e-12, range(CYCLES)))
    figures = div2meas.measure(path, VDD)
    assert figures["duty_i_pct"] == pytest.approx(48, abs=0.01)
    assert figures["duty_q_pct"] == pytest.approx(51, abs=0.01)


@pytest.mark.parametrize("sign", [1, -1])
def test_constant_difference_in_both_orders(tmp_path, sign):
    path = write(tmp_path / "w.txt", i_high=high_times(sign * 4e-12, range(CYCLES)))
    figures = div2meas.measure(path, VDD)
    assert figures["iq_high_abs_ps"] == pytest.approx(4, abs=0.05)
    assert figures["iq_high_mean_ps"] == pytest.approx(sign * 4, abs=0.05)


def test_longer_q_reads_negative(tmp_path):
    path = write(tmp_path / "w.txt", q_high=high_times(3e-12, range(CYCLES)))
    assert div2meas.measure(path, VDD)["iq_high_mean_ps"] == pytest.approx(-3, abs=0.05)


@pytest.mark.parametrize("first, second", [(2e-12, -5e-12), (-5e-12, 2e-12)])
def test_worst_period_not_the_mean(tmp_path, first, second):
    extra_i = high_times(first, [5])
    extra_q = high_times(-second, [8])
    path = write(tmp_path / "w.txt", i_high=extra_i, q_high=extra_q)
    figures = div2meas.measure(path, VDD)
    assert figures["iq_high_abs_ps"] == pytest.approx(5, abs=0.05)
    assert figures["iq_high_mean_ps"] == pytest.approx((first + second) * 1e12 / 10, abs=0.05)
    assert figures["iq_high_spread_ps"] == pytest.approx(7, abs=0.05)


def test_periods_outside_the_window_are_left_out(tmp_path):
    path = write(tmp_path / "w.txt", i_high=high_times(20e-12, [0, 1]))
    assert div2meas.measure(path, VDD)["iq_high_abs_ps"] == pytest.approx(0, abs=0.05)


def test_spine_and_cell_figures_read_their_own_columns(tmp_path, capsys):
    # I longer by 4 ps at the spines, shorter by 2 ps at p0 against p90
    spines = np.loadtxt(write(tmp_path / "s.txt", i_high=high_times(4e-12, range(CYCLES))), skiprows=1)
    cell = np.loadtxt(write(tmp_path / "c.txt", i_high=high_times(-2e-12, range(CYCLES))), skiprows=1)
    np.savetxt(tmp_path / div2meas.FILE, np.column_stack([spines, cell[:, 1:]]),
               header="time v(iq_i) v(iq_q) v(p0) v(p90)", comments="")
    assert div2meas.main([str(tmp_path), "--vdd", "1.8"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["iq_high_mean_ps"]) == pytest.approx(4, abs=0.05)
    assert float(figures["cell_iq_high_mean_ps"]) == pytest.approx(-2, abs=0.05)
    assert float(figures["cell_iq_high_abs_ps"]) == pytest.approx(2, abs=0.05)


# -----------------------------------------------------------------------------
# Inputs that must fail
# -----------------------------------------------------------------------------
def test_q_leading_i_fails(tmp_path):
    path = write(tmp_path / "w.txt", q_offset=-PERIOD / 4)
    with pytest.raises(MeasureError):
        div2meas.measure(path, VDD)


def test_too_few_periods_fail(tmp_path):
    path = write(tmp_path / "w.txt", cycles=div2meas.PERIODS)
    with pytest.raises(MeasureError):
        div2meas.measure(path, VDD)


def test_stopped_q_fails(tmp_path):
    path = write(tmp_path / "w.txt", q_high=np.full(CYCLES, PERIOD))
    with pytest.raises(MeasureError):
        div2meas.measure(path, VDD)


def test_missing_file_fails(tmp_path):
    assert div2meas.main([str(tmp_path), "--vdd", "1.8"]) != 0


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        div2meas.measure(CASES / "div2_garbled.txt", VDD)


def test_reset_case_needs_no_file(tmp_path):
    assert div2meas.main([str(tmp_path), "--vdd", "1.8", "--start", "1"]) == 0

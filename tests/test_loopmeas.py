# =============================================================================
# test_loopmeas.py     spur, lock window and trajectory error, known answers
# =============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import loopmeas  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8
FREF = 50e6
CARRIER = 450e6
STEP = 20e-12


def modulated_clock(beta, periods=8, carrier=CARRIER, start=0.0):
    """Clock with finite edges at the carrier, phase-modulated by beta rad at
    the reference: its first sidebands are beta/2 of the carrier."""
    time = start + np.arange(0, periods / FREF + STEP, STEP)
    phase = 2 * np.pi * carrier * time + beta * np.sin(2 * np.pi * FREF * time)
    return time, VDD / 2 * (1 + np.tanh(4 * np.sin(phase)))


# -----------------------------------------------------------------------------
# Spur: known sidebands, factor of 2, worst side in both orders
# -----------------------------------------------------------------------------
def test_phase_modulation_gives_known_spur():
    time, clock = modulated_clock(0.02)
    spur, carrier = loopmeas.spur_dbc(time, clock, 0.0, 8)
    assert carrier == 72
    assert spur == pytest.approx(20 * math.log10(0.01), abs=0.5)


def test_twice_the_modulation_is_six_db_more():
    time, clock = modulated_clock(0.01)
    low, _ = loopmeas.spur_dbc(time, clock, 0.0, 8)
    time, clock = modulated_clock(0.02)
    high, _ = loopmeas.spur_dbc(time, clock, 0.0, 8)
    assert high - low == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("lower, upper", [(0.02, 0.005), (0.005, 0.02)])
def test_worse_sideband_is_reported(lower, upper):
    time = np.arange(0, 8 / FREF, STEP)
    wave = (np.sin(2 * np.pi * CARRIER * time)
            + lower * np.sin(2 * np.pi * (CARRIER - FREF) * time)
            + upper * np.sin(2 * np.pi * (CARRIER + FREF) * time))
    spur, _ = loopmeas.spur_dbc(time, wave, 0.0, 8)
    assert spur == pytest.approx(20 * math.log10(0.02), abs=0.2)


def test_clean_clock_has_no_spur():
    time, clock = modulated_clock(0.0)
    spur, _ = loopmeas.spur_dbc(time, clock, 0.0, 8)
    assert spur < -80


def test_spur_window_outside_the_run_fails():
    time, clock = modulated_clock(0.02, periods=6)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.spur_dbc(time, clock, 0.0, 8)


# -----------------------------------------------------------------------------
# Lock from release, inside the window before the ratio write
# -----------------------------------------------------------------------------
def edges_with_error(errors, first=1e-6):
    reference = first + np.arange(len(errors)) / FREF
    return reference, reference + np.asarray(errors)


def test_lock_counts_from_release():
    errors = np.concatenate((np.full(20, 2e-9), np.zeros(100)))
    reference, feedback = edges_with_error(errors)
    release = 0.9e-6
    locked = loopmeas.lock_from_release(reference, feedback, release, feedback[-1] + 1e-9)
    assert locked == pytest.approx(feedback[20] - release, abs=1e-12)


def test_step_after_the_window_does_not_spoil_lock():
    errors = np.concatenate((np.full(10, 2e-9), np.zeros(80), np.full(20, 1.5e-9)))
    reference, feedback = edges_with_error(errors)
    end = feedback[90] - 1e-9
    locked = loopmeas.lock_from_release(reference, feedback, 0.0, end)
    assert locked == pytest.approx(feedback[10], abs=1e-12)
    assert loopmeas.lock_from_release(reference, feedback, 0.0, feedback[-1] + 1e-9) is None


def test_release_never_seen_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.falling_edge(time, np.full(100, VDD), VDD / 2)


def test_release_is_the_last_fall():
    time = np.array([0, 1, 2, 3, 4, 5]) * 1e-9
    hold = np.array([0, VDD, VDD, 0, 0, 0])
    assert loopmeas.falling_edge(time, hold, VDD / 2) == pytest.approx(2.5e-9)


# -----------------------------------------------------------------------------
# Step response: period averages, the step's start, trajectory error
# -----------------------------------------------------------------------------
def test_period_average_of_a_ramp():
    time = np.linspace(0, 100e-9, 1001)
    edges = np.array([0, 20, 40, 60]) * 1e-9
    middle, average = loopmeas.period_average(time, 2 * time / 100e-9, edges)
    assert np.allclose(middle, [10e-9, 30e-9, 50e-9])
    assert np.allclose(average, [0.2, 0.6, 1.0])


def test_step_start_finds_the_longer_period():
    period = 1 / 900e6
    feedback = np.cumsum(np.concatenate((np.full(30, 18 * period), np.full(10, 19 * period))))
    assert loopmeas.step_start(feedback, 0.0, period) == pytest.approx(feedback[29])


def test_no_step_fails():
    period = 1 / 900e6
    feedback = np.cumsum(np.full(40, 18 * period))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.step_start(feedback, 0.0, period)


def test_equal_trajectories_have_no_error():
    time = np.linspace(0, 2e-6, 200)
    wave = np.exp(-time / 400e-9) * np.sin(time / 200e-9)
    assert loopmeas.trajectory_error(time, wave, time, wave) == pytest.approx(0, abs=1e-12)


def test_half_size_model_is_fifty_percent_off():
    time = np.linspace(0, 2e-6, 200)
    wave = np.exp(-time / 400e-9) * np.sin(time / 200e-9)
    assert loopmeas.trajectory_error(time, wave, time, wave / 2) == pytest.approx(0.5, rel=1e-6)
    assert loopmeas.trajectory_error(time, wave, time, 2 * wave) == pytest.approx(1.0, rel=1e-6)


def test_opposite_sign_is_twice_the_peak():
    time = np.linspace(0, 2e-6, 200)
    wave = np.exp(-time / 400e-9) * np.sin(time / 200e-9)
    assert loopmeas.trajectory_error(time, wave, time, -wave) == pytest.approx(2.0, rel=1e-6)


def test_short_model_trajectory_fails():
    time = np.linspace(0, 2e-6, 200)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.trajectory_error(time, np.sin(time / 1e-7), time[:100], np.sin(time[:100] / 1e-7))


def test_flat_measured_trajectory_fails():
    time = np.linspace(0, 2e-6, 200)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.trajectory_error(time, np.zeros(200), time, np.zeros(200))


# -----------------------------------------------------------------------------
# Register writes of the loop bench
# -----------------------------------------------------------------------------
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import loopbench  # noqa: E402


def pwl_level(line, time):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return float(np.interp(time, values[0::2], values[1::2]))


def test_write_sets_address_and_data_for_one_period():
    writes = [(100e-9, 3, 0b10100101)]
    lines = {line.split()[1]: line for line in loopbench.host_sources(VDD, writes, 50e-9).splitlines()}
    sample = 100e-9 + 10e-9
    assert pwl_level(lines["cfg_we"], sample) == VDD
    assert [pwl_level(lines[f"cfg_addr{b}"], sample) for b in range(3)] == [VDD, VDD, 0]
    assert [pwl_level(lines[f"cfg_wdata{b}"], sample) for b in range(8)] == \
        [VDD, 0, VDD, 0, 0, VDD, 0, VDD]
    assert pwl_level(lines["cfg_we"], sample + 20e-9) == 0
    assert pwl_level(lines["rst_n"], 40e-9) == 0 and pwl_level(lines["rst_n"], 60e-9) == VDD


@pytest.mark.parametrize("order", [1, -1])
def test_back_to_back_writes_keep_each_value(order):
    writes = [(100e-9, 0, 4), (120e-9, 1, 9)][::order]
    lines = {line.split()[1]: line for line in loopbench.host_sources(VDD, writes, 50e-9).splitlines()}
    assert pwl_level(lines["cfg_wdata2"], 110e-9) == VDD
    assert pwl_level(lines["cfg_wdata0"], 130e-9) == VDD
    assert pwl_level(lines["cfg_wdata2"], 130e-9) == 0
    assert pwl_level(lines["cfg_we"], 120e-9 + 1e-9) == VDD


def test_writes_in_one_period_fail():
    with pytest.raises(loopbench.LoopError):
        loopbench.host_sources(VDD, [(100e-9, 0, 4), (110e-9, 1, 9)], 50e-9)


def test_register_map_of_the_logic():
    addresses, overrides = loopbench.register_map()
    assert len(set(addresses.values())) == 4
    assert overrides != 0


def test_register_map_without_an_address_fails(tmp_path):
    text = (pathlib.Path(loopbench.RTL).read_text()).replace("ADDR_TRIM ", "ADDR_TRIMMED ")
    path = tmp_path / "atilt_ctrl.sv"
    path.write_text(text)
    with pytest.raises(loopbench.LoopError):
        loopbench.register_map(path)


def test_ratio_write_lands_after_lock_window():
    addresses, overrides = loopbench.register_map()
    writes = loopbench.register_writes(addresses, overrides, 5)
    assert writes[-1][1] == addresses["RATIO"] and writes[-1][2] == 6
    assert writes[0][2] == 4
    assert writes[-1][0] >= loopbench.T_WRITE


# -----------------------------------------------------------------------------
# Count and correction of the transistor run
# -----------------------------------------------------------------------------
def test_counts_follow_the_ratio():
    period = 1 / 900e6
    oscillator = 0.3e-9 + np.arange(-1, 200) * period
    feedback = 0.1e-9 + np.arange(10) * 18 * period
    assert list(loopmeas.cycle_counts(oscillator, feedback)) == [18] * 9
    feedback = 0.1e-9 + np.cumsum(np.concatenate(([0], np.full(5, 18), [19], np.full(3, 18)))) * period
    assert list(loopmeas.cycle_counts(oscillator, feedback)) == [18] * 5 + [19] + [18] * 3


def test_counts_need_the_whole_span():
    period = 1 / 900e6
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.cycle_counts(np.arange(50) * period, np.arange(5) * 18 * period)


@pytest.mark.parametrize("sign", [1, -1])
def test_right_correction_either_way(sign):
    errors = sign * 1e-9 * np.exp(-np.arange(10) / 3)
    assert loopmeas.correction_sign(errors) == 1


def test_frequency_error_pulled_in_through_zero():
    # fb late but the oscillator fast: the error crosses zero and levels off
    errors = np.array([236, 165, 88, 21, -29, -62, -88, -106, -117, -123, -124]) * 1e-12
    assert loopmeas.correction_sign(errors) == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_wrong_correction_either_way(sign):
    growing = sign * 1e-10 * np.exp(np.arange(10) / 3)
    assert loopmeas.correction_sign(growing) == -1
    drifting = sign * 1e-10 * (1 + np.arange(10))
    assert loopmeas.correction_sign(drifting) == -1


def test_no_error_to_correct_fails():
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction_sign(np.zeros(10))
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.correction_sign(np.array([1e-9, 0.5e-9]))

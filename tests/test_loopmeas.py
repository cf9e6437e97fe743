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
# Ground difference at the reference
# -----------------------------------------------------------------------------
def ground_bounce(reference_mv, carrier_mv, periods=16):
    time = np.arange(0, periods / FREF + STEP, STEP)
    wave = (reference_mv * np.sin(2 * np.pi * FREF * time + 0.3)
            + carrier_mv * np.sin(2 * np.pi * CARRIER * time)) * 1e-3
    return time, wave


def test_reference_tone_of_a_known_bounce():
    time, wave = ground_bounce(2.0, 5.0)
    tone, swing = loopmeas.reference_tone(time, wave, 0.0, 16)
    assert tone * 1e3 == pytest.approx(2.0, rel=0.01)
    assert swing * 1e3 == pytest.approx(14.0, rel=0.05)


def test_twice_the_bounce_is_twice_the_tone():
    time, wave = ground_bounce(1.0, 0.0)
    low, _ = loopmeas.reference_tone(time, wave, 0.0, 16)
    time, wave = ground_bounce(2.0, 0.0)
    high, _ = loopmeas.reference_tone(time, wave, 0.0, 16)
    assert high / low == pytest.approx(2.0, rel=0.01)


def test_tone_window_outside_the_run_fails():
    time, wave = ground_bounce(1.0, 0.0, periods=4)
    with pytest.raises(loopmeas.MeasureError):
        loopmeas.reference_tone(time, wave, 0.0, 16)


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
    locked = loopmeas.lock_from_release(reference, feedback, release, feedback[-1] + 1e-9, 1e-6)
    assert locked == pytest.approx(feedback[20] - release, abs=1e-12)


def test_step_after_the_window_does_not_spoil_lock():
    errors = np.concatenate((np.full(10, 2e-9), np.zeros(80), np.full(20, 1.5e-9)))
    reference, feedback = edges_with_error(errors)
    end = feedback[90] - 1e-9
    locked = loopmeas.lock_from_release(reference, feedback, 0.0, end, 1e-6)
    assert locked == pytest.approx(feedback[10], abs=1e-12)
    assert loopmeas.lock_from_release(reference, feedback, 0.0, feedback[-1] + 1e-9, 1e-6) is None


@pytest.mark.parametrize("hold, locked", [(0.39e-6, True), (1e-6, False)])
def test_lock_needs_the_given_hold(hold, locked):
    # 30 edges in tolerance before the window's end hold lock for 0.6 us
    errors = np.concatenate((np.full(10, 2e-9), np.zeros(30)))
    reference, feedback = edges_with_error(errors)
    found = loopmeas.lock_from_release(reference, feedback, 0.0, feedback[-1] + 1e-9, hold)
    if locked:
        assert found == pytest.approx(feedback[10], abs=1e-12)
    else:
        assert found is None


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
# Register map of the logic and the loop bench's host
# -----------------------------------------------------------------------------
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import loopbench  # noqa: E402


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


def test_host_matches_the_logic():
    addresses, overrides = loopbench.register_map()
    loopbench.check_host(addresses, overrides)


@pytest.mark.parametrize("old, new", [("ADDR_BAND  = 3'd1", "ADDR_BAND  = 3'd2"),
                                      ("8'b0000_0011", "8'b0000_0001")])
def test_host_out_of_step_with_the_logic_fails(tmp_path, old, new):
    text = pathlib.Path(loopbench.HOST).read_text()
    assert old in text
    path = tmp_path / "digital.sv"
    path.write_text(text.replace(old, new))
    addresses, overrides = loopbench.register_map()
    with pytest.raises(loopbench.LoopError):
        loopbench.check_host(addresses, overrides, path)


# -----------------------------------------------------------------------------
# Counts and spur window of the whole run
# -----------------------------------------------------------------------------
def divided_run(before, after, period=1 / 900e6, write=3e-6):
    """Oscillator and fb edges of a divider that counts 'before' cycles a
    feedback period up to the step and 'after' cycles from it on."""
    lengths = np.concatenate((np.full(40, before), np.full(20, after)))
    feedback = 1e-6 + np.concatenate(([0], np.cumsum(lengths))) * period
    oscillator = 1e-6 - 0.3 * period + np.arange(-2, int(np.sum(lengths)) + 3) * period
    return {"fb": feedback, "osc": oscillator, "write": write}, feedback[40]


def test_counts_follow_the_step():
    run, t_k = divided_run(18, 19)
    assert loopbench.count_errors(run, t_k, run["fb"][0]) == 0


@pytest.mark.parametrize("before, after, wrong", [(18, 18, 20), (19, 19, 40), (19, 18, 60)])
def test_wrong_counts_are_each_counted(before, after, wrong):
    run, t_k = divided_run(before, after)
    assert loopbench.count_errors(run, t_k, run["fb"][0]) == wrong


def test_counts_without_oscillator_edges_fail():
    run, t_k = divided_run(18, 19)
    run["osc"] = run["osc"][:50]
    with pytest.raises(loopmeas.MeasureError):
        loopbench.count_errors(run, t_k, run["fb"][0])


def test_spur_window_ends_at_the_last_edge_before_the_write():
    reference = 1e-6 + np.arange(100) / FREF
    run = {"ref": reference, "write": reference[60] + 10e-9}
    start = loopbench.spur_window(run, reference[10])
    assert start == pytest.approx(reference[60] - loopbench.SPUR_PERIODS / FREF)


def test_spur_window_before_lock_fails():
    reference = 1e-6 + np.arange(100) / FREF
    run = {"ref": reference, "write": reference[60] + 10e-9}
    with pytest.raises(loopbench.LoopError):
        loopbench.spur_window(run, reference[50])


def test_spur_window_without_enough_edges_fails():
    reference = 1e-6 + np.arange(10) / FREF
    with pytest.raises(loopbench.LoopError):
        loopbench.spur_window({"ref": reference, "write": reference[-1] + 10e-9}, None)


# -----------------------------------------------------------------------------
# Ring start before the release
# -----------------------------------------------------------------------------
def starting_ring(first_hz, second_hz, release=40e-9, window=loopbench.DRIFT_WINDOW_S):
    """Ring edges at first_hz up to one window before the release and at
    second_hz from there, with i_osc 2 mV higher in the second window."""
    split = release - window
    early = np.arange(0.1e-9, split, 1 / first_hz)
    late = early[-1] + np.arange(1, int(2 * window * second_hz)) / second_hz
    time = np.arange(0, release + 5e-9, 1e-11)
    return {"osc": np.concatenate((early, late)), "release": release, "time": time,
            "i_osc": np.where(time < split, 0.5, 0.502)}


@pytest.mark.parametrize("first, second", [(900e6, 909e6), (909e6, 900e6)])
def test_start_drift_known_answer(first, second):
    drift, i_osc = loopbench.start_drift(starting_ring(first, second))
    assert drift == pytest.approx(100 * (second - first) / second, abs=0.05)
    assert i_osc == pytest.approx(0.002, abs=1e-6)


def test_settled_ring_has_no_drift():
    drift, i_osc = loopbench.start_drift(starting_ring(900e6, 900e6))
    assert abs(drift) < 0.05
    assert i_osc == pytest.approx(0.002, abs=1e-6)


def test_release_too_early_for_the_start_fails():
    run = starting_ring(900e6, 900e6)
    run["release"] = 20e-9
    with pytest.raises(loopbench.LoopError):
        loopbench.start_drift(run)


def test_ring_stopped_before_the_release_fails():
    run = starting_ring(900e6, 900e6)
    run["osc"] = run["osc"][:5]
    with pytest.raises(loopbench.LoopError):
        loopbench.start_drift(run)


# -----------------------------------------------------------------------------
# Oscillator counts over feedback periods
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


# -----------------------------------------------------------------------------
# Band curves from the single-band deck, run only as the search asks
# -----------------------------------------------------------------------------
def fake_runs(monkeypatch, tmp_path, curve, garble=None):
    """Replaces the simulator with a log whose eight-period times give the
    curve of each band; garble names a band whose log loses its last line."""
    ran = []

    def run(workdir, name, text):
        band = int(name[len("band"):])
        ran.append(band)
        lines = [f"tcycle{point}             =  {8 / freq:.6e} targ=  5.199357e-08 trig=  4.090702e-08"
                 for point, freq in enumerate(curve(band))]
        for name, levels in ring_levels(band).items():
            lines += [f"{name}{point}               =  {level:.6e} from=  4.000000e-08 to=  6.300000e-08"
                      for point, level in enumerate(levels)]
        if band == garble:
            lines = lines[:-1]
        return None, "\n".join(lines) + "\n"

    monkeypatch.setattr(loopbench.blocks, "run", run)
    for name, file in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        (tmp_path / file).write_text("")
        monkeypatch.setenv(name, str(tmp_path / file))
    return ran


def ring_levels(band):
    # rail rises 0.1 V and the servo falls 0.05 V per 0.4 V of vctl
    volts = np.array(loopbench.blocks.VCTL_POINTS)
    return {"rail": 0.7 + 0.25 * (volts - 0.85) + 0.001 * band,
            "servo": 0.95 - 0.125 * (volts - 0.85),
            "avg": np.full(len(volts), 0.9)}


def regular_curve(band):
    # 1200 MHz at band 0 and vmid, 4 % slower a band, 10 % per 0.4 V
    middle = 1200e6 * 0.96 ** band
    return middle * (1 + 0.25 * (np.array(loopbench.blocks.VCTL_POINTS) - 0.85))


def test_band_curve_known_answer(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, regular_curve)
    curves = loopbench.BandCurves(tmp_path, 0.85)
    assert curves[3] == pytest.approx(1200e6 * 0.96 ** 3, rel=1e-6)
    assert curves.tuning(3).freq(1.05) == pytest.approx(1200e6 * 0.96 ** 3 * 1.05, rel=1e-6)


def test_ring_levels_between_points(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, regular_curve)
    levels = loopbench.BandCurves(tmp_path, 0.85).ring_levels(3, 0.95)
    assert levels["rail"] == pytest.approx(0.7 + 0.025 + 0.003, abs=1e-6)
    assert levels["servo"] == pytest.approx(0.95 - 0.0125, abs=1e-6)
    assert levels["avg"] == pytest.approx(0.9, abs=1e-6)


def test_missing_ring_level_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, regular_curve)
    first = loopbench.blocks.run

    def no_servo(workdir, name, text):
        folder, log = first(workdir, name, text)
        return folder, "\n".join(line for line in log.splitlines() if not line.startswith("servo2")) + "\n"

    monkeypatch.setattr(loopbench.blocks, "run", no_servo)
    with pytest.raises(loopbench.blocks.BenchError):
        loopbench.BandCurves(tmp_path, 0.85).ring_levels(3, 0.95)


def test_search_runs_only_the_bands_it_visits(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, regular_curve)
    curves = loopbench.BandCurves(tmp_path, 0.85)
    counts = loopbench.startup.read_rtl()
    band = loopbench.startup.search(curves, 18, counts)[0]
    # 900 MHz lies nearest band 7 at vmid on this table (899.6 MHz)
    assert band == 7
    assert len(set(ran)) == len(ran) <= 5


def test_missing_band_figure_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, regular_curve, garble=8)
    with pytest.raises(loopbench.blocks.BenchError):
        loopbench.BandCurves(tmp_path, 0.85)[8]


def test_falling_band_curve_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, tmp_path, lambda band: regular_curve(band)[::-1])
    with pytest.raises(loopbench.blocks.BenchError):
        loopbench.BandCurves(tmp_path, 0.85)[8]


def test_band_stopped_on_its_time_step_runs_again(monkeypatch, tmp_path):
    ran = fake_runs(monkeypatch, tmp_path, regular_curve)
    first = loopbench.blocks.run

    def stalls_once(workdir, name, text):
        if name == "band8":
            return None, "doAnalyses: TRAN:  Timestep too small; time = 1.39e-07\n"
        return first(workdir, name.split("_")[0], text)

    monkeypatch.setattr(loopbench.blocks, "run", stalls_once)
    curves = loopbench.BandCurves(tmp_path, 0.85)
    assert curves[8] == pytest.approx(1200e6 * 0.96 ** 8, rel=1e-6)
    assert curves.steps[8] == loopbench.BAND_STEPS_S[1]
    assert ran == [8]


# -----------------------------------------------------------------------------
# Response window from the model's step response
# -----------------------------------------------------------------------------
def step_response(tau, peak_at=0.14e-6, vctl_peak_at=0.26e-6, sign=1.0):
    """Phase error held each reference period, rising to its peak and then
    decaying with tau, and a vctl that peaks at vctl_peak_at."""
    time = np.arange(0, 1.04e-6, 0.5e-9)
    held = np.floor(time / 20e-9) * 20e-9
    rise = np.clip(held / peak_at, 0, 1)
    error = sign * 3e-9 * rise * np.exp(-np.clip(held - peak_at, 0, None) / tau)
    vctl = 0.25 * np.exp(-((time - vctl_peak_at) / 0.2e-6) ** 2)
    return time, error, vctl


def test_window_ends_its_taus_past_the_peak():
    window, tau = loopbench.response_window(*step_response(0.232e-6))
    assert tau == pytest.approx(0.232e-6, rel=0.02)
    assert window == pytest.approx(0.44e-6, abs=1e-12)


def test_twice_the_time_constant_widens_the_window():
    short, _ = loopbench.response_window(*step_response(0.15e-6, vctl_peak_at=0.2e-6))
    long, _ = loopbench.response_window(*step_response(0.3e-6, vctl_peak_at=0.2e-6))
    assert short == pytest.approx(0.34e-6, abs=1e-12)
    assert long == pytest.approx(0.52e-6, abs=1e-12)


def test_window_of_negative_error_is_the_same():
    up, _ = loopbench.response_window(*step_response(0.24e-6))
    down, _ = loopbench.response_window(*step_response(0.24e-6, sign=-1.0))
    assert up == down


def test_late_vctl_peak_sets_the_window():
    window, _ = loopbench.response_window(*step_response(0.1e-6, vctl_peak_at=0.4e-6))
    assert window == pytest.approx(0.44e-6, abs=1e-12)


def test_window_over_its_bound_fails():
    with pytest.raises(loopbench.LoopError):
        loopbench.response_window(*step_response(0.7e-6))


@pytest.mark.parametrize("garble", ["flat", "nan", "short"])
def test_garbled_model_response_fails(garble):
    time, error, vctl = step_response(0.24e-6)
    if garble == "flat":
        error = np.full_like(error, 1e-9)
    elif garble == "nan":
        error[100] = np.nan
    else:
        time = time[:-1]
    with pytest.raises(loopbench.LoopError):
        loopbench.response_window(time, error, vctl)


def test_phase_points_split_the_run():
    time = np.arange(0, 1e-6, 20e-12)
    points = loopbench.phase_points(time, [0.0, 40e-9, 0.3e-6, 1e-6])
    assert points == [2000, 13000, 35000]

# =============================================================================
# test_model.py        phase-domain model against known answers
# =============================================================================
import json
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import blocks  # noqa: E402
import loop  # noqa: E402
import startup  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
FILTER = {"icp_eff_a": 30e-6, "r_ohm": 33e3, "c1_f": 10e-12, "c2_f": 0.53e-12}


def closed_form(icp, r, c1, kvco, ratio):
    """Crossover and margin of Icp (1 + s R C1) / (s C1) Kvco / (N s) with
    the half-period delay: |G| = a sqrt(1 + w^2 tau^2) / w^2, a = Icp Kvco / (N C1)."""
    a = icp * kvco / (ratio * c1)
    tau = r * c1
    omega = math.sqrt((a**2 * tau**2 + math.sqrt(a**4 * tau**4 + 4 * a**2)) / 2)
    pm = math.degrees(math.atan(omega * tau) - omega * loop.T_REF / 2)
    return omega / (2 * math.pi), pm


# -----------------------------------------------------------------------------
# Crossover and margin
# -----------------------------------------------------------------------------
def test_crossover_matches_closed_form():
    params = dict(FILTER, c2_f=1e-20)
    fc, pm = loop.crossover(params, 18, 200e6)
    fc_ref, pm_ref = closed_form(30e-6, 33e3, 10e-12, 200e6, 18)
    assert fc == pytest.approx(fc_ref, rel=1e-6)
    assert pm == pytest.approx(pm_ref, abs=1e-3)
    assert 1.5e6 < fc < 3e6


def test_halved_pump_moves_crossover_by_derived_factor():
    params = dict(FILTER, c2_f=1e-20)
    half = dict(params, icp_eff_a=15e-6)
    ratio = loop.crossover(half, 18, 200e6)[0] / loop.crossover(params, 18, 200e6)[0]
    derived = closed_form(15e-6, 33e3, 10e-12, 200e6, 18)[0] / closed_form(30e-6, 33e3, 10e-12, 200e6, 18)[0]
    assert ratio == pytest.approx(derived, rel=1e-6)
    # above the zero |G| falls as 1/f, so halving the pump comes near halving fc
    assert 0.5 < ratio < 0.6


def test_shunt_capacitor_and_delay_cost_margin():
    without = loop.crossover(dict(FILTER, c2_f=1e-20), 18, 200e6)[1]
    with_c2 = loop.crossover(FILTER, 18, 200e6)[1]
    assert with_c2 < without - 3


def test_gain_scales_with_ratio():
    low = loop.crossover(FILTER, 16, 200e6)[0]
    high = loop.crossover(FILTER, 20, 200e6)[0]
    assert high < low


def test_oscillator_lag_costs_its_phase():
    fc, pm = loop.crossover(FILTER, 18, 200e6)
    fc_lag, pm_lag = loop.crossover(dict(FILTER, vco_lag_s=10e-9), 18, 200e6)
    assert fc_lag == pytest.approx(fc, rel=0.02)
    assert pm - pm_lag == pytest.approx(math.degrees(math.atan(2 * math.pi * fc_lag * 10e-9)), abs=0.2)


def test_non_positive_gain_fails():
    with pytest.raises(ValueError):
        loop.crossover(FILTER, 18, -1e6)


# -----------------------------------------------------------------------------
# Ratio step in the time domain
# -----------------------------------------------------------------------------
def test_ratio_step_settles_where_gain_says():
    t = np.linspace(0, 8e-6, 801)
    result = loop.ratio_step(FILTER, 18, 19, 200e6, t)
    assert result["vctl_v"][0] == pytest.approx(0.85, abs=1e-3)
    assert result["vctl_v"][-1] == pytest.approx(0.85 + 50e6 / 200e6, abs=2e-3)
    assert abs(result["phase_error_s"][-1]) < 5e-12


def test_ratio_step_with_lag_settles_at_same_vctl():
    t = np.linspace(0, 8e-6, 801)
    result = loop.ratio_step(dict(FILTER, vco_lag_s=10e-9), 18, 19, 200e6, t)
    assert result["vctl_v"][-1] == pytest.approx(0.85 + 50e6 / 200e6, abs=2e-3)


def test_lagged_vctl_matches_integration():
    from scipy.integrate import solve_ivp

    params = dict(FILTER, vco_lag_s=5e-9)
    model = loop.Loop(params, loop.Tuning.linear(900e6, 0.85, 200e6), 18, 0.85)
    model.diff = 0.05
    model.vosc = 0.80
    model.up = True
    tau_vco = params["vco_lag_s"]
    solution = solve_ivp(lambda t, y: [(model.vctl_after(t) - y[0]) / tau_vco], (0, 20e-9), [0.80],
                         rtol=1e-10, atol=1e-12, dense_output=True)
    for dt in (1e-9, 5e-9, 20e-9):
        assert model.vosc_after(dt) == pytest.approx(solution.sol(dt)[0], abs=1e-6)


def test_ratio_step_up_makes_fb_late():
    t = np.linspace(0, 1e-6, 101)
    up = loop.ratio_step(FILTER, 18, 19, 200e6, t)
    down = loop.ratio_step(FILTER, 19, 18, 200e6, t)
    assert up["phase_error_s"].max() > 1e-9
    assert down["phase_error_s"].min() < -1e-9
    assert up["vctl_v"][50] > up["vctl_v"][0]
    assert down["vctl_v"][50] < down["vctl_v"][0]


def test_ratio_step_peak_error_follows_pump():
    t = np.linspace(0, 3e-6, 301)
    strong = loop.ratio_step(FILTER, 18, 19, 200e6, t)["phase_error_s"].max()
    weak = loop.ratio_step(dict(FILTER, icp_eff_a=15e-6), 18, 19, 200e6, t)["phase_error_s"].max()
    assert weak > 1.3 * strong


# -----------------------------------------------------------------------------
# Oscillator lag
# -----------------------------------------------------------------------------
def test_step_delay_of_first_order_lag():
    times = np.arange(0, 200e-9, 1e-9)
    freqs = 800e6 + 40e6 * np.where(times >= 100e-9, 1 - np.exp(-(times - 100e-9) / 8e-9), 0)
    assert blocks.step_delay(times, freqs, 100e-9, 90e-9) == pytest.approx(8e-9, rel=0.05)


def test_step_delay_on_drifting_ring():
    times = np.arange(0, 200e-9, 1e-9)
    drift = -0.5e6 * times / 1e-9 * 0.1
    freqs = 800e6 + drift + 40e6 * np.where(times >= 100e-9, 1 - np.exp(-(times - 100e-9) / 5e-9), 0)
    assert blocks.step_delay(times, freqs, 100e-9, 40e-9) == pytest.approx(5e-9, rel=0.1)


def test_step_delay_of_pure_delay():
    times = np.arange(0, 200e-9, 0.5e-9)
    freqs = np.where(times >= 104e-9, 840e6, 800e6)
    assert blocks.step_delay(times, freqs, 100e-9) == pytest.approx(4e-9, abs=0.6e-9)


def test_step_delay_too_long_for_window_fails():
    times = np.arange(0, 200e-9, 1e-9)
    freqs = 800e6 + 40e6 * np.where(times >= 100e-9, 1 - np.exp(-(times - 100e-9) / 20e-9), 0)
    with pytest.raises(blocks.BenchError):
        blocks.step_delay(times, freqs, 100e-9)


def test_step_delay_without_step_fails():
    times = np.arange(0, 200e-9, 1e-9)
    with pytest.raises(blocks.BenchError):
        blocks.step_delay(times, np.full_like(times, 800e6), 100e-9)


def test_bias_settle_time_of_exponential():
    time = np.linspace(0, 20e-6, 20001)
    tail = 200e-6 * np.where(time > 20e-9, 1 - np.exp(-(time - 20e-9) / 1e-6), 0)
    assert blocks.settle_time(time, tail, 20e-9) == pytest.approx(1e-6 * math.log(100), rel=0.01)


def test_bias_without_start_fails():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(blocks.BenchError):
        blocks.settle_time(time, np.zeros_like(time), 20e-9)


# -----------------------------------------------------------------------------
# Band and vctl sweep
# -----------------------------------------------------------------------------
def sweep_of(freqs, points):
    """Crossings of a ring that runs freqs[band][point] in each window of the
    sweep plan, with the plan that made them."""
    plan, stop = blocks.sweep_plan(points, lambda band, volts: 0.9 * freqs[band][points.index(volts)])
    edges = []
    for band, volts, start, end in plan:
        period = 1 / freqs[band][points.index(volts)]
        edges.extend(np.arange(start + 0.3e-9, end, period))
    return np.array(edges), plan


def test_sweep_reads_each_window_in_both_directions():
    points = list(blocks.VCTL_POINTS)
    freqs = np.array([[1000e6 / (1 + band / 13) * (1 + 0.2 * point) for point in range(5)] for band in range(16)])
    crossings, plan = sweep_of(freqs, points)
    table = blocks.sweep_table(crossings, plan, points)
    assert table == pytest.approx(freqs, rel=1e-6)
    assert table[15, 0] < table[0, 0] and table[0, 4] > table[0, 0]


def test_sweep_window_without_edges_reads_zero():
    points = [0.45, 0.85, 1.25]
    freqs = np.full((16, 3), 800e6)
    crossings, plan = sweep_of(freqs, points)
    band, volts, start, end = plan[20]
    kept = crossings[(crossings < start) | (crossings > end)]
    table = blocks.sweep_table(kept, plan, points)
    assert table[band, points.index(volts)] == 0
    assert np.count_nonzero(table) == 47


def test_segment_plan_reads_only_listed_bands_and_waits_for_large_steps():
    estimate = lambda band, volts: 1e9
    plan, stop = blocks.segment_plan([(0.45, [2, 5]), (1.25, [5, 2])], estimate, 30e-9)
    assert [(band, volts) for band, volts, _, _ in plan] == [(2, 0.45), (5, 0.45), (5, 1.25), (2, 1.25)]
    window = blocks.BAND_SETTLE_S + blocks.BAND_READ_S
    assert plan[2][2] - plan[1][3] == pytest.approx(60e-9)
    small, _ = blocks.segment_plan([(0.45, [2]), (0.85, [2])], estimate, 30e-9)
    assert small[1][2] - small[0][3] == pytest.approx(30e-9)
    assert stop == pytest.approx(blocks.START_S + 4 * window + 60e-9)


def test_sweep_table_leaves_unread_entries_nan():
    points = [0.45, 0.85, 1.25]
    freqs = np.full((16, 3), 800e6)
    plan, _ = blocks.segment_plan([(0.45, [3]), (0.85, list(range(16)))], lambda band, volts: 720e6)
    edges = []
    for band, volts, start, end in plan:
        edges.extend(np.arange(start + 0.3e-9, end, 1 / freqs[band][points.index(volts)]))
    table = blocks.sweep_table(np.array(edges), plan, points)
    assert table[3, 0] == pytest.approx(800e6, rel=1e-6)
    assert np.all(table[:, 1] == pytest.approx(800e6, rel=1e-6))
    assert np.isnan(table[4, 0]) and np.all(np.isnan(table[:, 2]))


def test_sweep_plan_reads_only_given_bands_in_both_directions():
    plan, _ = blocks.sweep_plan([0.45, 0.65, 0.85], lambda band, volts: 800e6, bands={5, 2, 9})
    assert [band for band, _, _, _ in plan] == [2, 5, 9, 9, 5, 2, 2, 5, 9]
    assert [volts for _, volts, _, _ in plan] == [0.45] * 3 + [0.65] * 3 + [0.85] * 3


def test_halted_read_leaves_slower_bands_at_zero():
    plan, _ = blocks.segment_plan([(0.45, [4]), (0.85, list(range(16)))], lambda band, volts: 800e6)
    points = [0.45, 0.85]
    table = np.full((16, 2), np.nan)
    table[4, 0] = 700e6
    table[:7, 1] = np.linspace(1000e6, 700e6, 7)
    checked = blocks.checked_reads(table.copy(), plan, points, 7, "case")
    assert checked[4, 0] == 700e6 and checked[6, 1] == 700e6
    assert np.all(checked[7:, 1] == 0) and np.all(np.isnan(checked[:4, 0]))


def test_halted_read_missing_a_band_before_the_halt_fails():
    plan, _ = blocks.segment_plan([(0.85, list(range(16)))], lambda band, volts: 800e6)
    table = np.full((16, 1), np.nan)
    table[:5, 0] = 900e6
    table[3, 0] = 0.0
    with pytest.raises(blocks.BenchError):
        blocks.checked_reads(table, plan, [0.85], 4, "case")
    with pytest.raises(blocks.BenchError):
        blocks.checked_reads(table, plan, [0.85], 8, "case")


def test_halt_control_reads_each_window_and_stops_on_the_second_slow_band():
    plan, stop = blocks.segment_plan([(0.45, [2]), (0.85, [0, 1, 2])], lambda band, volts: 800e6)
    text = blocks.halt_control(plan, 1, stop, 1.8)
    assert "let reads[2] =" in text and "let reads[3] =" not in text
    assert f"let slowest = {1 / (0.99 * 800e6):.6e}" in text
    assert sum(line.startswith("tran ") for line in text.splitlines()) == 1
    assert "if below > 1" in text and "echo halt_window" in text


def test_vmid_column_as_read_is_used_for_the_search():
    table = np.array([[600e6, 640e6, 700e6, 740e6, 800e6]] * 16)
    params = {"band_table_hz": table, "vctl_points_v": np.array(blocks.VCTL_POINTS), "vmid_v": 0.80}
    assert startup.vmid_freqs(params)[0] == pytest.approx(685e6)
    column = np.linspace(1000e6, 500e6, 16)
    assert np.all(startup.vmid_freqs(dict(params, vmid_freqs_hz=column)) == column)


def test_chosen_band_without_its_row_fails():
    column = np.linspace(1100e6, 500e6, 16)
    table = np.full((16, 5), np.nan)
    params = {"band_table_hz": table, "vctl_points_v": np.array(blocks.VCTL_POINTS), "vmid_v": 0.85,
              "vmid_freqs_hz": column, "drift": {temp: {"table_hz": np.column_stack([column] * 3)}
                                                 for temp in blocks.TEMP_ENDS}}
    with pytest.raises(blocks.BenchError):
        bench.gain_cases(params, COUNTS)


def test_unread_entries_round_trip_as_nan(tmp_path):
    table = np.array([[600e6, np.nan], [700e6, 710e6]])
    record = {"band_table_hz": np.where(np.isfinite(table), table, None).tolist(), "drift": {}}
    (tmp_path / "params.json").write_text(json.dumps(record))
    loaded = blocks.load(tmp_path / "params.json")["band_table_hz"]
    assert np.isnan(loaded[0, 1]) and loaded[1, 1] == 710e6


def test_lag_guide_stays_below_ring_and_slows_with_band():
    params = {"lag_band8_hz": np.array([600e6, 700e6])}
    guide = blocks.lag_guide(params)
    f8 = 600e6 + 100e6 * 0.4 / 0.7
    assert guide(8, 0.85) == pytest.approx(0.85 * f8)
    assert guide(0, 0.45) == pytest.approx(0.85 * 600e6 * (1 + 8 / 13))
    assert guide(15, 0.45) < guide(8, 0.45) < guide(0, 0.45)
    assert guide(8, 1.15) > guide(8, 0.45)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
COUNTS = {"COUNT_CYCLES": 32, "CHOICE_COUNT_CYCLES": 64}


def falling_bands(top_hz=1300e6, step=0.96):
    return np.array([top_hz * step**band for band in range(16)])


@pytest.mark.parametrize("ratio", [16, 17.5, 18, 20])
def test_search_ends_on_nearest_band(ratio):
    freqs = falling_bands()
    chosen, _, _ = startup.search(freqs, ratio, COUNTS)
    counts = [abs(startup.q2_count(f, ratio, 64) - 128) for f in freqs]
    assert counts[chosen] == min(counts)


def test_search_tie_keeps_band_of_fourth_step():
    freqs = falling_bands()
    chosen, other, _ = startup.search(freqs, 18, COUNTS)
    assert chosen != other
    assert abs(chosen - other) == 1


# -----------------------------------------------------------------------------
# Worst picks
# -----------------------------------------------------------------------------
def drift_params(cold_scale, hot_scale):
    base = falling_bands(1250e6)
    table = np.stack([base * 0.93, base, base * 1.07], axis=1)
    return {"drift": {-40: {"table_hz": table * cold_scale}, 125: {"table_hz": table * hot_scale}}}


def test_drift_margin_worst_in_both_orders():
    warm = min(case[-1] for case in bench.drift_cases(drift_params(1.0, 1.03), COUNTS))
    cold = min(case[-1] for case in bench.drift_cases(drift_params(1.03, 1.0), COUNTS))
    assert warm == pytest.approx(cold, abs=1e-9)
    assert warm < min(case[-1] for case in bench.drift_cases(drift_params(1.0, 1.0), COUNTS))


def test_drift_margin_on_unread_band_fails():
    params = drift_params(1.0, 1.03)
    params["drift"][125]["table_hz"][:, 0] = np.nan
    with pytest.raises(blocks.BenchError):
        bench.drift_cases(params, COUNTS)


def test_searched_bands_cover_every_ratio():
    freqs = falling_bands()
    bands = bench.searched_bands(freqs, COUNTS)
    for ratio in bench.RATIOS:
        assert set(startup.candidate_bands(freqs, ratio, COUNTS)) <= bands
    assert min(bands) > 0 and len(bands) < 16


def test_drift_beyond_reach_is_negative():
    worst = min(case[-1] for case in bench.drift_cases(drift_params(1.0, 1.12), COUNTS))
    assert worst < 0


# -----------------------------------------------------------------------------
# Garbled or missing input
# -----------------------------------------------------------------------------
def test_band_table_reads_good_file():
    table = blocks.parse_band_table((CASES / "band_table_tt.txt").read_text())
    assert table.shape == (16, 5)
    assert np.all(table > 1e8)


@pytest.mark.parametrize("name", ["model_band_garbled.txt", "model_band_missing.txt"])
def test_band_table_garbled_or_short_fails(name):
    with pytest.raises(blocks.BenchError):
        blocks.parse_band_table((CASES / name).read_text())


def test_band_twice_fails():
    text = (CASES / "band_table_tt.txt").read_text()
    with pytest.raises(blocks.BenchError):
        blocks.parse_band_table(text + "band 3 f_mhz 1 2 3 4 5\n")


def test_missing_figure_fails():
    with pytest.raises(blocks.BenchError):
        blocks.figures("q_lead_m10_fc = 1.0\nq_lead_m05_fc = garbled\n", ["q_lead_m10_fc", "q_lead_m05_fc"], "pump")


def test_rtl_missing_or_without_count_fails(tmp_path):
    with pytest.raises(startup.SequencerError):
        startup.read_rtl(tmp_path / "nothing.sv")
    partial = tmp_path / "partial.sv"
    partial.write_text("module m #(parameter int BIAS_CYCLES = 30) ();\nendmodule\n")
    with pytest.raises(startup.SequencerError):
        startup.read_rtl(partial)

# =============================================================================
# test_lockmeas.py     lock time measurement against known answers
# =============================================================================
import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import lockmeas  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 1.8
PERIOD = 20e-9
STEP = 20e-12


def square(time, edges, high, ramp=100e-12):
    """A clock whose rising edges cross mid-supply at the given times, with
    linear 100 ps ramps so that interpolation between samples is exact."""
    value = np.zeros_like(time)
    for edge in edges:
        rise = np.clip((time - edge) / ramp + 0.5, 0, 1)
        fall = np.clip((time - edge - high) / ramp + 0.5, 0, 1)
        value = value + VDD * (rise - fall)
    return value


def write(path, time, ref, fb):
    with open(path, "w") as stream:
        stream.write("time v(ref) v(fb)\n")
        for row in zip(time, ref, fb):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def run(tmp_path, errors, end=5e-6, ref_high=PERIOD / 2, fb_high=PERIOD / 2):
    reference = np.arange(1, len(errors) + 1) * PERIOD + 3e-9
    feedback = reference + np.asarray(errors)
    time = np.arange(0, end, STEP)
    path = write(tmp_path / "edges.txt", time, square(time, reference, ref_high), square(time, feedback, fb_high))
    return lockmeas.measure(path, VDD), reference


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
def test_decaying_error_locks_at_known_edge(tmp_path):
    # 2 ns decaying with 300 ns: the error is under 100 ps from the edge at
    # t = 300 ns * ln(20) = 899 ns on, so the 45th edge (index 44) is first
    count = 240
    reference = np.arange(1, count + 1) * PERIOD + 3e-9
    errors = 2e-9 * np.exp(-reference / 300e-9)
    figures, _ = run(tmp_path, errors)
    first = np.nonzero(np.abs(errors) <= 100e-12)[0][0]
    assert first == 44
    assert figures["lock_us"] == pytest.approx(reference[first] * 1e6 + errors[first] * 1e6, abs=0.002)
    assert figures["phase_error0_ns"] == pytest.approx(errors[0] * 1e9, abs=0.03)


def test_lock_time_scales_with_decay(tmp_path):
    count = 240
    reference = np.arange(1, count + 1) * PERIOD + 3e-9
    slow, _ = run(tmp_path, 2e-9 * np.exp(-reference / 600e-9))
    fast, _ = run(tmp_path, 2e-9 * np.exp(-reference / 300e-9))
    assert slow["lock_us"] / fast["lock_us"] == pytest.approx(2.0, rel=0.05)


def test_sign_follows_the_late_edge(tmp_path):
    late, _ = run(tmp_path, [2.5e-9] * 10 + [0.0] * 230)
    early, _ = run(tmp_path, [-2.5e-9] * 10 + [0.0] * 230)
    assert late["phase_error0_ns"] == pytest.approx(2.5, abs=0.03)
    assert early["phase_error0_ns"] == pytest.approx(-2.5, abs=0.03)


def test_falling_edges_are_not_counted(tmp_path):
    # fb high time differs from ref, so only rising edges line up
    figures, reference = run(tmp_path, [0.0] * 240, fb_high=6e-9)
    assert figures["lock_us"] == pytest.approx(reference[0] * 1e6, abs=0.001)
    assert figures["feedback_edges"] == 240


# -----------------------------------------------------------------------------
# Worst pick: the last edge outside the window sets lock, in either order
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(1e-9, 150e-12), (150e-12, 1e-9)])
def test_last_violation_sets_lock(first, second):
    feedback = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[10], errors[30] = first, second
    assert lockmeas.lock_time(feedback, errors, 5e-6) == feedback[31]


@pytest.mark.parametrize("violation, locked", [(85, False), (75, True)])
def test_hold_decides_lock(violation, locked):
    # the edges after the violation hold for 0.3 us and 0.5 us
    feedback = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[violation] = 1e-9
    found = lockmeas.lock_time(feedback, errors, feedback[-1] + PERIOD)
    assert found == (feedback[violation + 1] if locked else None)


def test_never_settled(tmp_path):
    figures, _ = run(tmp_path, np.linspace(-3e-9, 3e-9, 240))
    assert math.isnan(figures["lock_us"])


# -----------------------------------------------------------------------------
# Bad input must fail
# -----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    assert lockmeas.main([str(tmp_path / "none.txt"), "--vdd", "1.8"]) == 2


def test_garbled_file_fails():
    assert lockmeas.main([str(CASES / "lock_garbled.txt"), "--vdd", "1.8"]) == 2


def test_repeated_time_points_are_merged(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n1e-9 0.9 0\n1e-9 1.2 0\n2e-9 1.8 1.8\n")
    time, (ref, _) = lockmeas.read_waveforms(path)
    assert list(time) == [0, 1e-9, 2e-9]
    assert ref[1] == 1.2


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n2e-9 0.9 0\n1e-9 1.2 0\n3e-9 1.8 1.8\n")
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.read_waveforms(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "edges.txt"
    path.write_text("time v(ref)\n0 0\n1e-9 1.8\n2e-9 0\n")
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.read_waveforms(path)


def test_no_edges_fails(tmp_path):
    time = np.arange(0, 1e-6, STEP)
    path = write(tmp_path / "edges.txt", time, np.zeros_like(time), np.zeros_like(time))
    with pytest.raises(lockmeas.MeasureError):
        lockmeas.measure(path, VDD)


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert lockmeas.main([str(tmp_path / "edges.txt")]) == 2

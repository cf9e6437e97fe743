# =============================================================================
# test_logic_plant.py  behavioural plant against known answers
# =============================================================================
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import plant as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
HELD = {"en": 1, "div_rst": 0, "hold": 1, "band": 0, "trim": 32, "k": 0, "cmp_clk": 0}


def flat_table(mhz):
    return model.BandTable({band: [mhz] * 5 for band in range(model.BANDS)})


def run(plant, outputs, duration):
    events = []
    while plant.time < duration:
        edge, level = plant.reference.next_edge()
        events += plant.advance(edge, level, outputs)
    return events


def edges(events, signal, level):
    return [time for time, name, value in events if name == signal and value == level]


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------
def test_table_known_answer():
    table = model.read_band_table(CASES / "logic_band_table.txt")
    assert table.frequency(3, 0.75) == pytest.approx(1040.4495e6, abs=1e3)
    assert table.frequency(3, 0.2) == pytest.approx(976.749e6, abs=1e3)
    assert table.reach(7) == pytest.approx((1200e6 * 0.96 ** 7 * 0.92, 1200e6 * 0.96 ** 7 * 1.08), rel=1e-5)


@pytest.mark.parametrize("name", ["logic_band_garbled.txt", "logic_band_short.txt"])
def test_table_garbled_fails(name):
    with pytest.raises(ValueError):
        model.read_band_table(CASES / name)


def test_table_missing_fails(tmp_path):
    with pytest.raises(OSError):
        model.read_band_table(tmp_path / "band_table_nokit.txt")


@pytest.mark.parametrize("target, band", [(910e6, 7), (935e6, 6)])
def test_nearest_band_either_side(target, band):
    # band 7 lies at 901.8 MHz and band 6 at 939.4 MHz, so the nearest is
    # below the target in one case and above it in the other
    table = model.read_band_table(CASES / "logic_band_table.txt")
    assert table.nearest(target, counts=1000) == {band}


# -----------------------------------------------------------------------------
# Reference and dividers
# -----------------------------------------------------------------------------
def test_reference_duty_and_seed():
    first = model.Reference(duty=0.45)
    assert [first.next_edge() for _ in range(4)] == [
        (5e-9, 1), (pytest.approx(14e-9), 0), (pytest.approx(25e-9), 1), (pytest.approx(34e-9), 0)]
    jittered = [model.Reference(jitter_rms=30e-12, seed=5).next_edge() for _ in range(2)]
    assert jittered[0] == jittered[1]
    assert jittered[0][0] != 5e-9


@pytest.mark.parametrize("k, mhz, fall, q2_falls", [
    (0, 800, 10e-9, (5e-9, 15e-9)),
    (4, 900, 100e-9 / 9, (50e-9 / 9, 140e-9 / 9)),
])
def test_divider_edges(k, mhz, fall, q2_falls):
    plant = model.Plant(flat_table(mhz), bias_start=0.0)
    events = run(plant, dict(HELD, k=k), 200e-9)
    rises = edges(events, "fb", 1)
    assert len(rises) >= 5
    first = rises[2]
    assert rises[3] - first == pytest.approx(20e-9, abs=1e-13)
    assert min(time for time in edges(events, "fb", 0) if time > first) - first == pytest.approx(fall, abs=1e-13)
    q2 = sorted(time - first for time in edges(events, "q2", 0) if first < time < rises[3])
    assert q2 == pytest.approx(list(q2_falls), abs=1e-13)


def test_divider_reset_stops_edges():
    plant = model.Plant(flat_table(800), bias_start=0.0)
    run(plant, HELD, 100e-9)
    reset = plant.time
    events = run(plant, dict(HELD, div_rst=1), 300e-9)
    assert all(time == reset and value == 0 for time, _, value in events)


# -----------------------------------------------------------------------------
# Loop and sensor
# -----------------------------------------------------------------------------
def test_loop_locks_within_reach():
    table = model.read_band_table(CASES / "logic_band_table.txt")
    plant = model.Plant(table, bias_start=0.0)
    run(plant, dict(HELD, band=7, k=4), 200e-9)
    run(plant, dict(HELD, band=7, k=4, hold=0), 10e-6)
    assert plant.v2 == pytest.approx(0.85 + (900 / (1200 * 0.96 ** 7) - 1) / 0.2, abs=2e-3)
    last = plant.feedback_edges[-1]
    assert min(abs(last - edge) for edge in (5e-9 + 20e-9 * n for n in range(501))) < 10e-12


def test_loop_cannot_lock_out_of_reach():
    table = model.read_band_table(CASES / "logic_band_table.txt")
    plant = model.Plant(table, bias_start=0.0)
    run(plant, dict(HELD, band=0, k=4, hold=0), 10e-6)
    assert plant.v2 == pytest.approx(0.45)
    period = plant.feedback_edges[-1] - plant.feedback_edges[-2]
    assert period == pytest.approx(18 / 1104e6, rel=1e-3)


@pytest.mark.parametrize("trim, offset, late", [(40, 0.0, 1), (24, 0.0, 0), (32, 1.0, 1), (32, -1.0, 0)])
def test_sensor_sign(trim, offset, late):
    plant = model.Plant(flat_table(800), sensor_offset_deg=offset)
    run(plant, dict(HELD, trim=trim), 200e-9)
    edge, level = plant.reference.next_edge()
    events = plant.advance(edge, level, dict(HELD, trim=trim, cmp_clk=1))
    assert plant.iq_late == late
    assert [name for _, name, _ in events].count("iq_late") == late

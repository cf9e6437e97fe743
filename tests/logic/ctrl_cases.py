# =============================================================================
# ctrl_cases.py        control logic cases closed around the plant
# =============================================================================
import pathlib
import sys

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.utils import get_sim_time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import plant as model  # noqa: E402

CASES = ROOT / "tests" / "cases"
OUTPUTS = ("en", "div_rst", "hold", "band", "trim", "k", "cmp_clk", "lock", "lol", "cal_fail",
           "cfg_rdata")

RATIO, BAND, TRIM, CTRL, STATUS = range(5)
STATE_FAIL = 8

LOCK_LIMIT = 15e-6
TERMINAL_GUARD = 3e-9
PHASE_LIMIT = 1e-9
RELEASE_AT = 100e-9
SETTLE_AFTER_LOCK = 2e-6
LOCK_WINDOW = 32 * model.REFERENCE_PERIOD
RELOCK_FAIL_LIMIT = 40e-6

OUT_OF_REACH = 0.15
OUT_OF_REACH_MIN = 0.10
JUST_OUT_OF_REACH = 0.003
SLOWED_BEYOND_REACH = 0.05
SLOWDOWN_SCALE = 0.9
SLOWDOWN_TIME = LOCK_WINDOW
SLOWDOWN_SPACING = 100e-6


def band_table(corner):
    return model.read_band_table(CASES / f"band_table_{corner}.txt")


def target_frequency(k):
    return (16 + k / 2) / model.REFERENCE_PERIOD


# Table scales
# The scale comes from the table, so that a case keeps its margin to the
# band's reach whatever range the ring bench gives.
def scale_above(table, target, margin):
    """Every band's bottom the margin above the target."""
    bottom = min(table.reach(band)[0] for band in range(model.BANDS))
    return (1 + margin) * target / bottom


def scale_below(table, target, margin):
    """Every band's top the margin below the target."""
    top = max(table.reach(band)[1] for band in range(model.BANDS))
    return target / ((1 + margin) * top)


def reach_margin(table, target):
    """Smallest relative distance from the target to any band's reach, negative
    when a band reaches it."""
    margins = []
    for band in range(model.BANDS):
        low, high = table.reach(band)
        margins.append(max(low / target - 1, 1 - high / target))
    return min(margins)


# -----------------------------------------------------------------------------
# Bench around the plant
# -----------------------------------------------------------------------------
class Bench:
    def __init__(self, dut, plant):
        self.dut = dut
        self.plant = plant
        self.base = get_sim_time("ps")
        self.outputs = {}
        self.changes = {name: [] for name in OUTPUTS}
        self.writes = []
        self.address = STATUS
        self.released = False
        self.released_at = None
        self.reference_edges = []

    def now(self):
        return (get_sim_time("ps") - self.base) * 1e-12

    async def wait_until(self, time):
        delay = self.base + round(time * 1e12) - get_sim_time("ps")
        await Timer(max(delay, 1), unit="ps")

    async def begin(self):
        for name in ("clk_ref", "fb", "q2", "iq_late", "cfg_we", "cfg_addr", "cfg_wdata", "rst_n"):
            getattr(self.dut, name).value = 0
        await Timer(1, unit="ps")
        await ReadOnly()
        self.observe()

    def write(self, address, data):
        self.writes.append((address, data))

    def observe(self):
        time = self.now()
        for name in OUTPUTS:
            value = int(getattr(self.dut, name).value)
            if self.outputs.get(name) != value:
                self.changes[name].append((time, value))
                self.outputs[name] = value

    async def run(self, duration, until=None):
        stop = self.plant.time + duration
        while self.plant.time < stop:
            edge, level = self.plant.reference.next_edge()
            events = sorted(self.plant.advance(edge, level, self.outputs), key=lambda event: event[0])
            for time, signal, value in events:
                await self.wait_until(time)
                getattr(self.dut, signal).value = value
            await self.wait_until(edge)
            self.dut.clk_ref.value = level
            if level:
                self.reference_edges.append(edge)
            else:
                self.falling_edge(edge)
            await ReadOnly()
            self.observe()
            if until is not None and until(self.outputs):
                return True
        return False

    def falling_edge(self, time):
        if not self.released:
            if time >= RELEASE_AT:
                self.dut.rst_n.value = 1
                self.released = True
                self.released_at = time
            return
        if self.writes:
            address, data = self.writes.pop(0)
            self.dut.cfg_we.value = 1
            self.dut.cfg_addr.value = address
            self.dut.cfg_wdata.value = data
        else:
            self.dut.cfg_we.value = 0
            self.dut.cfg_addr.value = self.address
            self.dut.cfg_wdata.value = 0

    # History
    def value_at(self, name, time):
        value = None
        for when, level in self.changes[name]:
            if when > time:
                break
            value = level
        return value

    def rises(self, name, after=0.0):
        return [when for when, level in self.changes[name] if level and when > after]

    def first_rise(self, name, after=0.0):
        times = self.rises(name, after)
        return times[0] if times else None

    def falls(self, name, after=0.0):
        return [when for when, level in self.changes[name] if not level and when > after]

    def reference_cycles(self, start, end):
        """Reference rising edges after start and up to end."""
        return sum(1 for edge in self.reference_edges if start < edge <= end + 1e-12)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def null_code(plant):
    return 32 - plant.sensor_offset(plant.time) / plant.sensor_gain_deg


def phase_errors(bench, count=10):
    """Time from each of the last reference rising edges to the nearest fb
    edge. The final edge is left out because its fb edge may come later."""
    feedback = bench.plant.feedback_edges
    errors = []
    for edge in bench.reference_edges[-count - 1:-1]:
        if feedback:
            errors.append(min(abs(edge - time) for time in feedback[-3 * count:]))
    return errors


def check_terminal_counts(bench, problems):
    feedback = bench.plant.feedback_edges
    for when, _ in bench.changes["k"][1:]:
        close = [edge for edge in feedback if abs(edge - when) < TERMINAL_GUARD]
        if close:
            problems.append(f"k changed at {when * 1e9:.2f} ns, within 3 ns of a terminal count")


def check_locked(bench, k, problems, since=0.0, expect_bands=None):
    plant = bench.plant
    lock_time = bench.first_rise("lock", since)
    if lock_time is None:
        problems.append("no lock")
        return None
    if since == 0.0 and lock_time - RELEASE_AT > LOCK_LIMIT:
        problems.append(f"lock at {lock_time * 1e6:.2f} us after reset, limit 15 us")
    if bench.rises("cal_fail", since):
        problems.append("cal_fail asserted")
    if bench.value_at("k", lock_time) != k:
        problems.append(f"k is {bench.value_at('k', lock_time)} in lock, expected {k}")
    band = bench.value_at("band", lock_time)
    target = plant.target_frequency(k)
    table = plant.table.scaled(plant.frequency_scale)
    wanted = expect_bands if expect_bands is not None else table.nearest(target)
    if band not in wanted:
        problems.append(f"band {band} chosen, expected one of {sorted(wanted)}")
    low, high = table.reach(band)
    if not low <= target <= high:
        problems.append(f"band {band} cannot reach {target / 1e6:.1f} MHz")
    errors = phase_errors(bench)
    if not errors or max(errors) > PHASE_LIMIT:
        problems.append("plant not phase-locked while lock is asserted")
    check_terminal_counts(bench, problems)
    return lock_time


def check_trim(bench, problems, time=None, tolerance=1.0):
    time = bench.plant.time if time is None else time
    code = bench.value_at("trim", time)
    wanted = null_code(bench.plant)
    if abs(code - wanted) > tolerance:
        problems.append(f"trim {code} at {time * 1e6:.2f} us, null at {wanted:.2f}")


def report(dut, problems):
    for problem in problems:
        dut._log.error(problem)
    assert not problems, "; ".join(problems)


async def start(dut, table, k, duration=LOCK_LIMIT + RELEASE_AT, until=None, **options):
    plant = model.Plant(table, **options)
    bench = Bench(dut, plant)
    await bench.begin()
    bench.write(RATIO, k)
    await bench.run(duration, until=until)
    return bench


def locked(outputs):
    return outputs["lock"] == 1


# -----------------------------------------------------------------------------
# Start-up at every ratio and corner
# -----------------------------------------------------------------------------
@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], k=list(range(9)))
async def startup(dut, corner, k):
    bench = await start(dut, band_table(corner), k, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    lock_time = check_locked(bench, k, problems)
    if lock_time is not None:
        check_trim(bench, problems, lock_time)
        dut._log.info(f"{corner} k={k}: band {bench.value_at('band', lock_time)}, "
                      f"lock {lock_time * 1e6:.2f} us after reset")
    report(dut, problems)


# -----------------------------------------------------------------------------
# Band search edges
# -----------------------------------------------------------------------------
@cocotb.test()
async def target_between_bands(dut):
    tt = band_table("tt")
    middle = 0.5 * (tt.frequency(6, 0.85) + tt.frequency(7, 0.85))
    table = tt.scaled(900e6 / middle)
    bench = await start(dut, table, 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    check_locked(bench, 4, problems, expect_bands={6, 7})
    report(dut, problems)


@cocotb.test()
async def target_in_band_0(dut):
    tt = band_table("tt")
    table = tt.scaled(1000e6 / tt.frequency(0, 0.85))
    bench = await start(dut, table, 8, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    check_locked(bench, 8, problems, expect_bands={0})
    report(dut, problems)


@cocotb.test()
async def target_in_band_15(dut):
    tt = band_table("tt")
    table = tt.scaled(800e6 / tt.frequency(15, 0.85))
    bench = await start(dut, table, 0, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    check_locked(bench, 0, problems, expect_bands={15})
    report(dut, problems)


# -----------------------------------------------------------------------------
# Calibration that cannot succeed
# -----------------------------------------------------------------------------
def failed_state(bench, band, problems):
    if bench.outputs["band"] != band:
        problems.append(f"band {bench.outputs['band']}, expected {band}")
    if bench.outputs["cfg_rdata"] >> 4 != STATE_FAIL:
        problems.append(f"state {bench.outputs['cfg_rdata'] >> 4}, expected {STATE_FAIL}")
    if bench.outputs["hold"]:
        problems.append("loop left in hold")
    if bench.outputs["lock"]:
        problems.append("lock asserted with cal_fail")
    if (bench.outputs["cfg_rdata"] >> 3) & 1:
        problems.append("trim limit flagged, though the trim could null")


async def unreachable(dut, scaling, k, band):
    tt = band_table("tt")
    target = target_frequency(k)
    table = tt.scaled(scaling(tt, target, OUT_OF_REACH))
    problems = []
    if reach_margin(table, target) < OUT_OF_REACH_MIN:
        problems.append(f"target only {100 * reach_margin(table, target):.2f} % beyond reach")
    bench = await start(dut, table, k, until=lambda outputs: outputs["cal_fail"] == 1)
    await bench.run(SETTLE_AFTER_LOCK)
    fail_time = bench.first_rise("cal_fail")
    if fail_time is None:
        problems.append("no cal_fail")
    elif fail_time - RELEASE_AT > LOCK_LIMIT:
        problems.append(f"cal_fail only at {fail_time * 1e6:.2f} us")
    if bench.rises("lock"):
        problems.append("lock asserted")
    failed_state(bench, band, problems)
    report(dut, problems)


@cocotb.test()
async def no_band_fast_enough(dut):
    await unreachable(dut, scale_below, 8, 0)


@cocotb.test()
async def no_band_slow_enough(dut):
    await unreachable(dut, scale_above, 0, 15)


# A target just beyond the end band is missed by less than the lock windows
# resolve, so the loop locks railed, slips and loses lock again. The search
# then comes back to the same band, which must end in cal_fail.
async def just_out_of_reach(dut, scaling, k, band):
    tt = band_table("tt")
    target = target_frequency(k)
    table = tt.scaled(scaling(tt, target, JUST_OUT_OF_REACH))
    limit = int(dut.RELOCK_LIMIT.value)
    problems = []
    if not 0 < reach_margin(table, target) < 0.01:
        problems.append(f"target {100 * reach_margin(table, target):.2f} % beyond reach, "
                        "expected a fraction of a percent")
    bench = await start(dut, table, k, duration=2 * RELOCK_FAIL_LIMIT,
                        until=lambda outputs: outputs["cal_fail"] == 1)
    await bench.run(SETTLE_AFTER_LOCK)
    fail_time = bench.first_rise("cal_fail")
    if fail_time is None:
        problems.append("no cal_fail")
    elif fail_time - RELEASE_AT > RELOCK_FAIL_LIMIT:
        problems.append(f"cal_fail only at {fail_time * 1e6:.2f} us, limit 40 us")
    locks = bench.rises("lock")
    if len(locks) != limit:
        problems.append(f"lock asserted {len(locks)} times, expected {limit} before cal_fail")
    bands = sorted({bench.value_at("band", when) for when in locks})
    if bands and bands != [band]:
        problems.append(f"locks on bands {bands}, expected {band}")
    if locks and fail_time is not None and bench.first_rise("hold", locks[-1]) is None:
        problems.append("no new search after the last loss of lock")
    failed_state(bench, band, problems)
    if fail_time is not None:
        dut._log.info(f"{100 * reach_margin(table, target):.2f} % beyond reach: locks at "
                      + ", ".join(f"{when * 1e6:.2f}" for when in locks)
                      + f" us, cal_fail at {fail_time * 1e6:.2f} us")
    report(dut, problems)


@cocotb.test()
async def just_too_fast_at_band_15(dut):
    await just_out_of_reach(dut, scale_above, 0, 15)


@cocotb.test()
async def just_too_slow_at_band_0(dut):
    await just_out_of_reach(dut, scale_below, 8, 0)


def trim_range(dut):
    return int(dut.TRIM_MIN.value), int(dut.TRIM_MAX.value)


def check_trim_range(dut, bench, problems):
    low, high = trim_range(dut)
    codes = [level for _, level in bench.changes["trim"]]
    if any(not low <= code <= high for code in codes):
        problems.append(f"trim left {low} to {high}: {sorted(set(codes))}")


async def trim_limit(dut, offset, limit):
    bench = await start(dut, band_table("tt"), 2, until=locked, sensor_offset_deg=offset)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    code = trim_range(dut)[limit]
    if bench.first_rise("cal_fail") is None:
        problems.append("no cal_fail")
    if bench.first_rise("lock") is None:
        problems.append("no lock, though the loop can lock")
    if bench.outputs["trim"] != code:
        problems.append(f"trim {bench.outputs['trim']}, expected {code}")
    if not (bench.outputs["cfg_rdata"] >> 3) & 1:
        problems.append("trim limit not flagged in STATUS")
    check_trim_range(dut, bench, problems)
    report(dut, problems)


@cocotb.test()
async def trim_at_low_limit(dut):
    await trim_limit(dut, 30.0, 0)


@cocotb.test()
async def trim_at_high_limit(dut):
    await trim_limit(dut, -30.0, 1)


# -----------------------------------------------------------------------------
# Ratio change and loss of lock
# -----------------------------------------------------------------------------
@cocotb.test()
async def ratio_write_16_to_20(dut):
    bench = await start(dut, band_table("tt"), 0, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    first = check_locked(bench, 0, problems)
    written = bench.plant.time
    bench.write(RATIO, 8)
    await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1 and outputs["k"] == 8)
    await bench.run(SETTLE_AFTER_LOCK)
    if first is not None:
        if bench.first_rise("hold", written) is None:
            problems.append("no new search after the write")
        check_locked(bench, 8, problems, since=written)
        if bench.rises("lol"):
            problems.append("lol asserted by a ratio write")
    report(dut, problems)


@cocotb.test()
async def loss_of_lock(dut):
    bench = await start(dut, band_table("tt"), 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    first = check_locked(bench, 4, problems)
    band = bench.outputs["band"]
    disturbed = bench.plant.time
    target = bench.plant.target_frequency(4)
    bench.plant.frequency_scale = target / ((1 + SLOWED_BEYOND_REACH) * bench.plant.table.reach(band)[1])
    await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1 and outputs["lol"] == 1)
    await bench.run(SETTLE_AFTER_LOCK)
    if first is not None:
        if bench.first_rise("lol", disturbed) is None:
            problems.append("no lol after the ring slowed 5 % beyond the band's reach")
        elif bench.first_rise("hold", disturbed) is None:
            problems.append("no new search after loss of lock")
        else:
            check_locked(bench, 4, problems, since=disturbed)
            if bench.outputs["band"] >= band:
                problems.append(f"band {bench.outputs['band']} after the new search, expected below {band}")
    report(dut, problems)


# A brief slowing of the ring in lock costs lock once, and the search comes
# back to the same band. Lock held for RELOCK_CLEAR_WINDOWS windows forgives
# that loss, so a second one, later, must not end in cal_fail.
@cocotb.test()
async def relock_after_glitches(dut):
    clear = int(dut.RELOCK_CLEAR_WINDOWS.value) * LOCK_WINDOW * 1.1
    bench = await start(dut, band_table("tt"), 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    first = check_locked(bench, 4, problems)
    band = bench.outputs["band"]
    for glitch in range(2):
        if first is None:
            break
        glitched = bench.plant.time
        bench.plant.frequency_scale = 0.9
        await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 0)
        bench.plant.frequency_scale = 1.0
        await bench.run(LOCK_LIMIT, until=locked)
        if bench.first_rise("hold", glitched) is None:
            problems.append(f"no new search after glitch {glitch + 1}")
        if check_locked(bench, 4, problems, since=glitched, expect_bands={band}) is None:
            break
        await bench.run(clear if glitch == 0 else SETTLE_AFTER_LOCK)
    if bench.rises("cal_fail"):
        problems.append("cal_fail after losses of lock forgiven by a long lock")
    if bench.outputs["lock"] != 1:
        problems.append("lock not held after the second glitch")
    report(dut, problems)


# Two short slowdowns 100 us apart leave too few held windows between them to
# clear the first loss, so both searches come back to the same band. The
# second time, its neighbour across the target is tried. At k = 4 on the tt
# table that is band 6, the slower one, although the losing windows count low.
async def slowdown(bench, scale, duration):
    bench.plant.frequency_scale = scale
    await bench.run(duration)
    bench.plant.frequency_scale = 1.0


async def close_slowdowns(dut, table, problems):
    """Locks at k = 4 on band 5 and slows the ring twice. Returns the bench,
    the first band and the time of the second slowdown."""
    bench = await start(dut, table, 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    band = bench.outputs["band"]
    if check_locked(bench, 4, problems, expect_bands={5}) is None:
        return bench, band, None
    begun = bench.plant.time
    for number in range(2):
        await bench.run(begun + number * SLOWDOWN_SPACING - bench.plant.time)
        disturbed = bench.plant.time
        if bench.outputs["lock"] != 1:
            problems.append(f"lock not held before slowdown {number + 1}")
            return bench, band, None
        await slowdown(bench, SLOWDOWN_SCALE, SLOWDOWN_TIME)
        await bench.run(RELOCK_FAIL_LIMIT, until=lambda outputs: outputs["lock"] or outputs["cal_fail"])
        if not [when for when, level in bench.changes["lock"] if not level and when > disturbed]:
            problems.append(f"lock not lost by slowdown {number + 1}")
        if bench.first_rise("hold", disturbed) is None:
            problems.append(f"no new search after slowdown {number + 1}")
        if number == 0 and check_locked(bench, 4, problems, since=disturbed, expect_bands={band}) is None:
            return bench, band, None
    return bench, band, disturbed


def across_target(table, band, k):
    return band + 1 if table.frequency(band, 0.85) > target_frequency(k) else band - 1


def log_locks(dut, bench):
    dut._log.info("locks at " + ", ".join(f"{when * 1e6:.2f} us on band {bench.value_at('band', when)}"
                                         for when in bench.rises("lock")))


@cocotb.test()
async def relock_after_close_slowdowns(dut):
    problems = []
    table = band_table("tt")
    bench, band, disturbed = await close_slowdowns(dut, table, problems)
    if disturbed is not None:
        check_locked(bench, 4, problems, since=disturbed, expect_bands={across_target(table, band, 4)})
        await bench.run(SETTLE_AFTER_LOCK)
        if bench.outputs["lock"] != 1:
            problems.append("lock not held after the second slowdown")
    fail_time = bench.first_rise("cal_fail")
    if fail_time is not None:
        problems.append(f"cal_fail at {fail_time * 1e6:.2f} us")
    log_locks(dut, bench)
    report(dut, problems)


# The same with band 6 moved down until the target lies just above its reach.
# The step leaves the loop railed, so it must end in cal_fail on band 6.
@cocotb.test()
async def relock_step_out_of_reach(dut):
    tt = band_table("tt")
    target = target_frequency(4)
    neighbour = across_target(tt, 5, 4)
    frequencies = dict(tt.frequencies)
    factor = target / ((1 + JUST_OUT_OF_REACH) * tt.reach(neighbour)[1])
    frequencies[neighbour] = [value * factor for value in frequencies[neighbour]]
    problems = []
    bench, band, disturbed = await close_slowdowns(dut, model.BandTable(frequencies), problems)
    if disturbed is not None:
        await bench.run(SETTLE_AFTER_LOCK)
        fail_time = bench.first_rise("cal_fail", disturbed)
        if fail_time is None:
            problems.append("no cal_fail")
        elif fail_time - disturbed > RELOCK_FAIL_LIMIT:
            problems.append(f"cal_fail {(fail_time - disturbed) * 1e6:.2f} us after the second slowdown")
        else:
            dut._log.info(f"cal_fail {(fail_time - disturbed) * 1e6:.2f} us after the second slowdown")
        failed_state(bench, neighbour, problems)
    log_locks(dut, bench)
    report(dut, problems)


# -----------------------------------------------------------------------------
# Reference duty error and jitter
# -----------------------------------------------------------------------------
# The first two cases put the falling reference edge on the q2 edge that is not
# counted (fb falls 8 + k/2 oscillator periods after it rises, for k up to 4),
# so a counter on the wrong edge misses lock.
async def reference_error(dut, duty, k, seed):
    reference = model.Reference(duty=duty, jitter_rms=30e-12, seed=seed)
    bench = await start(dut, band_table("tt"), k, until=locked, reference=reference)
    await bench.run(20e-6)
    problems = []
    lock_time = check_locked(bench, k, problems)
    if lock_time is not None:
        if bench.rises("lol") or bench.outputs["lock"] != 1:
            problems.append("lock lost with duty error and jitter")
    report(dut, problems)


@cocotb.test()
async def reference_jitter_k0(dut):
    await reference_error(dut, 0.5, 0, 11)


@cocotb.test()
async def reference_duty_56_jitter_k4(dut):
    await reference_error(dut, 10 / 18, 4, 12)


@cocotb.test()
async def reference_duty_45_jitter_k8(dut):
    await reference_error(dut, 0.45, 8, 13)


# -----------------------------------------------------------------------------
# Trim tracking while the part warms
# -----------------------------------------------------------------------------
@cocotb.test()
async def trim_tracking_warming(dut):
    bench = await start(dut, band_table("tt"), 6, until=locked, sensor_offset_deg=2.0,
                        comparator_noise_deg=0.1, seed=21)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    lock_time = check_locked(bench, 6, problems)
    if lock_time is not None:
        start_time = bench.plant.time
        rate = -0.25e6
        bench.plant.sensor_offset = lambda time: 2.0 + rate * max(time - start_time, 0.0)
        await bench.run(30e-6)
        check_trim(bench, problems, tolerance=2.0)
        codes = [level for when, level in bench.changes["trim"] if when >= start_time]
        steps = [abs(after - before) for before, after in zip(codes, codes[1:])]
        if any(step != 1 for step in steps):
            problems.append("trim moved by more than one code while locked")
        if len(codes) < 10:
            problems.append(f"trim moved only {len(codes)} times over a 7.5 degree drift")
        if bench.rises("lol") or bench.outputs["lock"] != 1:
            problems.append("lock lost while the trim tracked")
        check_trim_range(dut, bench, problems)
    report(dut, problems)


# -----------------------------------------------------------------------------
# Register overrides
# -----------------------------------------------------------------------------
@cocotb.test()
async def band_and_trim_override(dut):
    table = band_table("tt")
    plant = model.Plant(table)
    bench = Bench(dut, plant)
    await bench.begin()
    band = min(table.nearest(plant.target_frequency(4)))
    bench.write(RATIO, 4)
    bench.write(BAND, band)
    bench.write(TRIM, 40)
    bench.write(CTRL, 0b011)
    await bench.run(LOCK_LIMIT, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    first = check_locked(bench, 4, problems, expect_bands={band})

    # ratio step 18 to 19 on the same band, as the transistor loop run makes it
    stepped = bench.plant.time
    bench.write(RATIO, 6)
    await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1 and outputs["k"] == 6)
    await bench.run(SETTLE_AFTER_LOCK)
    if first is not None:
        check_locked(bench, 6, problems, since=stepped, expect_bands={band})
    if bench.rises("hold", 2 * RELEASE_AT):
        problems.append("hold asserted with the band overridden")
    if bench.rises("cmp_clk"):
        problems.append("comparator clocked with the trim overridden")
    if bench.outputs["trim"] != 40:
        problems.append(f"trim {bench.outputs['trim']}, expected the override 40")
    report(dut, problems)


# -----------------------------------------------------------------------------
# Bias enable
# -----------------------------------------------------------------------------
# en must be low through reset and rise on the first reference edge after it,
# so that the bias's bypass runs from there. A power-down or a CTRL restart
# takes it low for at least BIAS_OFF_CYCLES and back through the same flop,
# which opens a new bypass, and the bias wait runs again from that rise.
def check_bias_wait(dut, bench, rise, problems):
    release = None
    for when, level in bench.changes["div_rst"]:
        if when > rise and not level:
            release = when
            break
    if release is None:
        problems.append(f"div_rst not released after en rose at {rise * 1e6:.3f} us")
        return
    cycles = bench.reference_cycles(rise, release)
    if cycles < int(dut.BIAS_CYCLES.value):
        problems.append(f"div_rst released {cycles} reference cycles after en rose, "
                        f"expected at least {int(dut.BIAS_CYCLES.value)}")
    if bench.value_at("div_rst", rise) != 1:
        problems.append(f"div_rst not asserted when en rose at {rise * 1e6:.3f} us")


def check_bias_off(dut, bench, since, problems, short=False):
    """One fall of en after since, back up after at least BIAS_OFF_CYCLES,
    with the sequencer held in the bias wait meanwhile."""
    falls = bench.falls("en", since)
    rises = bench.rises("en", since)
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        problems.append(f"en fell {len(falls)} and rose {len(rises)} times, once each expected")
        return None
    low = bench.reference_cycles(falls[0], rises[0])
    wanted = int(dut.BIAS_OFF_CYCLES.value)
    if low < wanted or (short and low != wanted):
        problems.append(f"en low for {low} reference cycles, expected "
                        f"{'exactly' if short else 'at least'} {wanted}")
    if bench.value_at("div_rst", falls[0]) != 1 or bench.value_at("hold", falls[0]) != 1:
        problems.append("div_rst and hold not asserted as en fell")
    if bench.value_at("lock", falls[0]) != 0:
        problems.append("lock still asserted with en low")
    check_bias_wait(dut, bench, rises[0], problems)
    return rises[0]


@cocotb.test()
async def en_in_reset_and_after(dut):
    bench = await start(dut, band_table("tt"), 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    if bench.changes["en"][0][1] != 0:
        problems.append("en high at the start of reset")
    rises = bench.rises("en")
    if len(rises) != 1 or bench.falls("en", rises[0] if rises else 0.0):
        problems.append(f"en rose {len(rises)} times, or fell again, without a power-down")
    if rises and bench.released_at is not None:
        first = [edge for edge in bench.reference_edges if edge > bench.released_at]
        if rises[0] < bench.released_at:
            problems.append(f"en rose at {rises[0] * 1e9:.2f} ns, during reset")
        elif not first or abs(rises[0] - first[0]) > 1e-12:
            problems.append(f"en rose at {rises[0] * 1e9:.2f} ns, not on the first reference "
                            f"edge after reset at {first[0] * 1e9:.2f} ns")
        check_bias_wait(dut, bench, rises[0], problems)
    check_locked(bench, 4, problems)
    report(dut, problems)


@cocotb.test()
async def restart_opens_bypass(dut):
    bench = await start(dut, band_table("tt"), 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []
    restarted = bench.plant.time
    bench.write(CTRL, 0x80)
    await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1 and outputs["en"] == 1
                    and bench.plant.time > restarted + 1e-6)
    await bench.run(SETTLE_AFTER_LOCK)
    rise = check_bias_off(dut, bench, restarted, problems, short=True)
    if rise is not None:
        if bench.falls("en", restarted)[0] - restarted > 2 * model.REFERENCE_PERIOD:
            problems.append("en did not fall at the restart write")
        lock_time = check_locked(bench, 4, problems, since=rise)
        if lock_time is not None and lock_time - rise > LOCK_LIMIT:
            problems.append("no lock within 15 us of en after the restart")
    report(dut, problems)


@cocotb.test()
async def power_down_opens_bypass(dut):
    bench = await start(dut, band_table("tt"), 4, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    problems = []

    # long power-down, en back on the edge after the write
    down = bench.plant.time
    bench.write(CTRL, 0x10)
    await bench.run(2e-6)
    up = bench.plant.time
    if bench.outputs["en"] or not bench.outputs["div_rst"] or bench.outputs["lock"]:
        problems.append("en high, div_rst low or lock asserted in power-down")
    bench.write(CTRL, 0x00)
    await bench.run(LOCK_LIMIT, until=locked)
    await bench.run(SETTLE_AFTER_LOCK)
    rise = check_bias_off(dut, bench, down, problems)
    if rise is not None:
        if bench.reference_cycles(up, rise) > 3:
            problems.append("en did not rise on the edge after the power-down was cleared")
        check_locked(bench, 4, problems, since=rise)

    # one-cycle power-down, en still low for the whole off time
    pulse = bench.plant.time
    bench.write(CTRL, 0x10)
    bench.write(CTRL, 0x00)
    await bench.run(LOCK_LIMIT, until=lambda outputs: outputs["lock"] == 1 and outputs["en"] == 1
                    and bench.plant.time > pulse + 1e-6)
    await bench.run(SETTLE_AFTER_LOCK)
    rise = check_bias_off(dut, bench, pulse, problems, short=True)
    if rise is not None:
        check_locked(bench, 4, problems, since=rise)
    report(dut, problems)

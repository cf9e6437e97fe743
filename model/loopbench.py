#!/usr/bin/env python3
# =============================================================================
# loopbench.py         loop bench: transistor loop against the model
# =============================================================================
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import loop  # noqa: E402
import loopmeas  # noqa: E402
import startup  # noqa: E402

BENCHES = ROOT / "benches" / "loop"
DECK = BENCHES / "transistor.sp"
BAND_DECK = BENCHES / "band.sp"

# Bands run at the loop deck's own 20 ps step, 50 steps a period at 1 GHz.
# A band whose transient stops on a time step too small is run again at 16 ps,
# the ring bench's step. At 16 ps every band at ss, 125 C stopped so, each at
# the corner of the vctl step to 1.05 V.
BAND_STEPS_S = (20e-12, 16e-12)
HOST = BENCHES / "digital.sv"
RTL = ROOT / "rtl" / "atilt_ctrl.sv"

RATIO_FROM = 18
RATIO_TO = 19
TRIM_CODE = 32

T_REF = loop.T_REF
SPUR_PERIODS = 16

# The response window holds both peaks (phase error at 0.12 to 0.16 us, vctl
# at 0.25 to 0.29 us) and the phase error's decay after them. An error of up
# to 50 % in the decay's time constant makes its largest difference 0.7 to
# 1.22 time constants past the peak, so the window ends WINDOW_TAUS of the
# model's own time constant past the model's peak, and at least two periods
# past the vctl peak. The time constant is 0.18 us at ff and 0.33 us at ss,
# and the window 0.36 and 0.58 us.
WINDOW_TAUS = 1.25
WINDOW_LONGEST = 1.0e-6
DECAY_FIT = (0.7, 0.25)

# The ring starts at its running tail rail, duty servo and output average,
# read at the preset vctl from its band's deck, so no gate charge kicks i_osc
# at the start and the ring runs settled within a few cycles. The logic
# releases the divider at 40 ns. The first fb edge comes 1.4 to 1.8 ns after
# div_rst falls at tt, depending on the ring's phase at release, so fb starts
# 0.5 to 1.1 ns late there. The error is printed.
T_RELEASE = 40e-9
DRIFT_WINDOW_S = 12e-9
FB_LATENCY = 1.8e-9
PHASE_OFFSET = 1.0e-9
LOGIC_DELAY = 200e-12

# The host writes the ratio once lock has held for HOLD_S and ends the run
# the response window and TAIL_PERIODS later. A loop that never holds lock
# is written at WRITE_MAX_S. The hold holds the spur window with four periods
# to spare and outlasts the loop's slowest time constant (about 0.3 us), and
# lock is judged on LOCK_HOLD_S of it, which leaves the host's edge placement
# a margin. The first longer feedback period starts 2.5 reference periods
# after the write, and 1.5 more leave the window's last fb and reference
# edges inside the run.
HOLD_S = 0.4e-6
LOCK_HOLD_S = 0.39e-6
WRITE_MAX_S = 2.8e-6
TAIL_PERIODS = 4
HOST_TOLERANCE_S = 80e-12


class LoopError(Exception):
    pass


# -----------------------------------------------------------------------------
# Register map, read from the logic and checked against the host
# -----------------------------------------------------------------------------
def register_map(path=RTL):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None

    addresses = {}
    for name in ("RATIO", "BAND", "TRIM", "CTRL"):
        found = re.findall(rf"localparam\s+logic\s*\[\d+:0\]\s*ADDR_{name}\s*=\s*\d+'d(\d+)\s*;", text)
        if len(found) != 1:
            raise LoopError(f"{path}: address ADDR_{name} found {len(found)} times")
        addresses[name] = int(found[0])

    overrides = 0
    for flag in ("band_override", "trim_override"):
        found = re.findall(rf"\b{flag}\s*<=\s*cfg_wdata\[(\d+)\]", text)
        if len(found) != 1:
            raise LoopError(f"{path}: the CTRL bit of {flag} found {len(found)} times")
        overrides |= 1 << int(found[0])
    return addresses, overrides


def check_host(addresses, overrides, path=HOST):
    """The host's own copy of the addresses and override bits must match the
    logic's, or its preset writes would land elsewhere."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None
    for name, address in addresses.items():
        found = re.findall(rf"localparam\s+logic\s*\[2:0\]\s*ADDR_{name}\s*=\s*3'd(\d+)\s*;", text)
        if found != [str(address)]:
            raise LoopError(f"{path}: ADDR_{name} is not {address}, as in the logic")
    found = re.findall(r"localparam\s+logic\s*\[7:0\]\s*OVERRIDES\s*=\s*8'b([01_]+)\s*;", text)
    if len(found) != 1 or int(found[0].replace("_", ""), 2) != overrides:
        raise LoopError(f"{path}: OVERRIDES does not set the logic's override bits {overrides:#04x}")


# -----------------------------------------------------------------------------
# Blocks at the bench's corner
# -----------------------------------------------------------------------------
def measure_blocks(workdir):
    """What the model's ratio step takes from the blocks (filter, pump and
    the ring's lag), as blocks.measure gives it, and vmid for the search."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise blocks.BenchError("SIGNOFF_VDD must be set")
    params = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd_v": vdd}
    params.update(blocks.measure_filter(workdir))
    params.update(blocks.measure_bias(workdir))
    params.update(blocks.measure_pump(workdir))
    params.update(blocks.measure_lag(workdir, vdd))
    params["vctl_points_v"] = np.array(blocks.VCTL_POINTS)
    return params


def point_measures(log, band, name):
    """The band deck's measures 'nameP = value ...', one a vctl point, each
    positive."""
    values = []
    for point in range(len(blocks.VCTL_POINTS)):
        found = re.findall(rf"^\s*{name}{point}\s*=\s*({blocks.NUMBER})\s", log, re.M)
        if len(found) != 1 or not float(found[0]) > 0:
            raise blocks.BenchError(f"band {band}: no single positive {name}{point}")
        values.append(float(found[0]))
    return values


def eight_periods(log, band):
    return point_measures(log, band, "tcycle")


# The ring's tail rail, duty servo and output average, as the band deck
# names them
RING_LEVELS = ("rail", "servo", "avg")


class BandCurves:
    """Tuning curves of single bands, each simulated when the search first
    asks for it, so only the bands that the logic's search visits are run.
    Indexing gives the band's frequency at vmid, as the search reads it."""

    def __init__(self, workdir, vmid):
        self.workdir = pathlib.Path(workdir)
        self.vmid = vmid
        self.curves = {}
        self.levels = {}
        self.steps = {}

    def curve(self, band):
        if not 0 <= band < blocks.BANDS:
            raise blocks.BenchError(f"band {band} does not exist")
        if band not in self.curves:
            lines = BAND_DECK.read_text().splitlines()
            for attempt, step in enumerate(BAND_STEPS_S):
                body = (f".param bcode = {band}\n.param tmax = {step:.3g}\n"
                        + "\n".join(lines[1:]) + "\n")
                name = f"band{band}" + (f"_step{attempt}" if attempt else "")
                _, log = blocks.run(self.workdir, name, blocks.compose(lines[0], body))
                if not re.search(r"^doAnalyses: TRAN:\s+Timestep too small", log, re.M):
                    break
            freqs = np.array([8 / cycle for cycle in eight_periods(log, band)])
            self.steps[band] = step
            if np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
                raise blocks.BenchError(f"band {band}: the frequency does not rise with vctl")
            self.levels[band] = {name: np.array(point_measures(log, band, name)) for name in RING_LEVELS}
            self.curves[band] = freqs
        return self.curves[band]

    def ring_levels(self, band, vctl):
        """Running levels of the band's ring at vctl, between the points."""
        self.curve(band)
        return {name: float(np.interp(vctl, blocks.VCTL_POINTS, values))
                for name, values in self.levels[band].items()}

    def tuning(self, band):
        return loop.Tuning(blocks.VCTL_POINTS, self.curve(band))

    def __getitem__(self, band):
        return self.tuning(band).freq(self.vmid)


# -----------------------------------------------------------------------------
# Whole transistor run
# -----------------------------------------------------------------------------
def host_parameters(band, window):
    ns = 1e9
    return {
        "BAND": band,
        "TRIM": TRIM_CODE,
        "K_FROM": 2 * (RATIO_FROM - 16),
        "K_TO": 2 * (RATIO_TO - 16),
        "RELEASE_NS": f"{T_RELEASE * ns:.4f}",
        "REF_NS": f"{T_REF * ns:.4f}",
        "TOLERANCE_NS": f"{HOST_TOLERANCE_S * ns:.4f}",
        "HOLD_NS": f"{HOLD_S * ns:.4f}",
        "WRITE_MAX_NS": f"{WRITE_MAX_S * ns:.4f}",
        "RESPONSE_NS": f"{(window + TAIL_PERIODS * T_REF) * ns:.4f}",
    }


def compile_host(workdir, band, window):
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "digital.vvp"
    overrides = [f"-Ploop_digital.{key}={value}" for key, value in host_parameters(band, window).items()]
    result = subprocess.run(["iverilog", "-g2012", "-s", "loop_digital", *overrides, "-o", str(vvp),
                             str(HOST), str(RTL)], capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed on the logic and host:\n{result.stderr}")


def run_transistor(workdir, band, vpreset, levels, window):
    """Writes the deck with the corner's models and cells and its parameters
    into workdir, and runs it. levels holds the ring's running rail, servo
    and avg voltages at vpreset. Returns the table's path and the run's CPU
    seconds."""
    compile_host(workdir, band, window)
    parameters = {
        "bcode": band,
        "tcode": TRIM_CODE,
        "kcode": 2 * (RATIO_FROM - 16),
        "vlock": vpreset,
        "railic": levels["rail"],
        "servoic": levels["servo"],
        "avgic": levels["avg"],
        "tref": T_RELEASE + LOGIC_DELAY + FB_LATENCY - PHASE_OFFSET,
        "logic_delay": LOGIC_DELAY,
        "tstop": WRITE_MAX_S + window + (TAIL_PERIODS + 2) * T_REF,
    }
    text = "".join(f".param {key} = {value:.9g}\n" for key, value in parameters.items())
    (workdir / "loop_params.spice").write_text(text)
    (workdir / ".spiceinit").write_text(blocks.SPICE_INIT)

    lines = DECK.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    (workdir / "transistor.sp").write_text(blocks.compose(lines[0], body + "\n"))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(workdir / "transistor.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "transistor.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    text = (workdir / "transistor.log").read_text()
    if result.returncode != 0 or any(blocks.ERROR_LINE.match(line) for line in text.splitlines()):
        raise LoopError(f"ngspice failed on {DECK.name} (see {workdir / 'transistor.log'})")
    return workdir / "transistor.txt", cpu


def read_run(path, vdd):
    names = ("v(ref)", "v(fb)", "v(xdut.vctl)", "v(clk_i)", "v(xdut.osc)", "v(div_rst)", "v(written)",
             "v(xdut.vss_ring)", "v(xdut.vss_bias)", "v(en)", "v(xdut.i_osc)")
    time, waves = loopmeas.read_waveforms(path, names)
    level = vdd / 2
    written = loopmeas.rising_edges(time, waves[6], level)
    if len(written) != 1:
        raise LoopError(f"the host wrote the ratio {len(written)} times, once expected")
    return {
        "time": time,
        "ref": loopmeas.rising_edges(time, waves[0], level),
        "fb": loopmeas.rising_edges(time, waves[1], level),
        "vctl": waves[2],
        "clock": waves[3],
        "osc": loopmeas.rising_edges(time, waves[4], level),
        "release": loopmeas.falling_edge(time, waves[5], level),
        "write": float(written[0]),
        "ground": waves[7] - waves[8],
        "en": waves[9],
        "i_osc": waves[10],
    }


def start_drift(run, window=DRIFT_WINDOW_S):
    """The ring's frequency change over the last two windows before the
    release, as a share of the later one, and i_osc's change over them."""
    release, osc, time = run["release"], run["osc"], run["time"]
    if release < 2 * window + 2e-9:
        raise LoopError("the release comes too early to read the ring's start")
    spans = [(release - 2 * window, release - window), (release - window, release)]
    freqs, levels = [], []
    for start, stop in spans:
        edges = osc[(osc >= start) & (osc < stop)]
        if len(edges) < 4:
            raise LoopError("the ring does not run before the release")
        freqs.append((len(edges) - 1) / (edges[-1] - edges[0]))
        levels.append(float(np.mean(run["i_osc"][(time >= start) & (time < stop)])))
    return 100 * (freqs[1] - freqs[0]) / freqs[1], levels[1] - levels[0]


PHASES = ("start", "lock", "hold", "response")


def phase_points(time, marks):
    """Time points of the run between consecutive marks."""
    return [int(np.sum((time >= start) & (time < stop))) for start, stop in zip(marks[:-1], marks[1:])]


def count_errors(run, t_k, start):
    """Feedback periods from start on without exactly RATIO_FROM oscillator
    rising edges before the step and RATIO_TO from it on."""
    feedback = run["fb"][run["fb"] >= start]
    counts = loopmeas.cycle_counts(run["osc"], feedback)
    expected = np.where(feedback[:-1] < t_k - T_REF / 4, RATIO_FROM, RATIO_TO)
    return int(np.sum(counts != expected))


def spur_window(run, locked_at):
    """Start of the last SPUR_PERIODS reference periods before the write,
    which must lie inside the held lock."""
    before = run["ref"][run["ref"] < run["write"]]
    if len(before) < SPUR_PERIODS + 1:
        raise LoopError("too few reference edges before the ratio write for the spur window")
    start = before[-1] - SPUR_PERIODS * T_REF
    if locked_at is not None and start < locked_at:
        raise LoopError("the spur window starts before lock")
    return start


# -----------------------------------------------------------------------------
# Step response against the model
# -----------------------------------------------------------------------------
def response_window(time, phase_error, vctl, period=T_REF):
    """Window after the step, in whole reference periods: WINDOW_TAUS decay
    time constants past the phase error's peak, and two periods past vctl's
    peak. The time constant is fitted to the log of the phase error while it
    falls from DECAY_FIT[0] to DECAY_FIT[1] of its peak."""
    time, error, vctl = (np.asarray(values, dtype=float) for values in (time, phase_error, vctl))
    if not (len(time) == len(error) == len(vctl) and len(time) > 2
            and np.all(np.isfinite(error)) and np.all(np.isfinite(vctl))):
        raise LoopError("the model's step response is missing or not finite")
    size = np.abs(error)
    top = int(np.argmax(size))
    peak = size[top]
    after = np.arange(len(time)) > top
    fallen = np.nonzero(after & (size < DECAY_FIT[1] * peak))[0]
    if not peak > 0 or len(fallen) == 0:
        raise LoopError("the model's phase error does not decay after its peak")
    span = after & (np.arange(len(time)) < fallen[0]) & (size <= DECAY_FIT[0] * peak)
    if np.sum(span) < 3:
        raise LoopError("too few points in the model's phase-error decay")
    slope = np.polyfit(time[span], np.log(size[span]), 1)[0]
    if not slope < 0:
        raise LoopError("the model's phase error does not decay after its peak")
    tau = -1 / slope

    vctl_peak = time[int(np.argmax(np.abs(vctl - vctl[0])))]
    end = max(time[top] + WINDOW_TAUS * tau, vctl_peak + 2 * period)
    window = math.ceil(end / period - 1e-9) * period
    if window > WINDOW_LONGEST:
        raise LoopError(f"the model's response needs a {window * 1e6:.2f} us window, over "
                        f"{WINDOW_LONGEST * 1e6:.2f} us")
    return window, tau


def model_window(params, tuning, kvco):
    grid = np.arange(0.0, WINDOW_LONGEST + 2 * T_REF, T_REF / 40)
    response = loop.ratio_step(params, RATIO_FROM, RATIO_TO, kvco, grid, tuning=tuning)
    return response_window(grid, response["phase_error_s"], response["vctl_v"])


def measured_step(run, t_write, oscillator_period, window):
    reference, feedback = run["ref"], run["fb"]
    t_k = loopmeas.step_start(feedback, t_write, oscillator_period)
    end = t_k + window
    if feedback[-1] < end:
        raise LoopError("the run ends before the step response window does")

    before = feedback[(feedback < t_k) & (feedback > t_k - 10 * T_REF)]
    static = float(np.mean(loopmeas.phase_errors(reference, before)))
    after = feedback[(feedback > t_k) & (feedback <= end)]
    errors = loopmeas.phase_errors(reference, after)
    paired = after - errors
    error_time = np.maximum(after, paired) - t_k

    edges = reference[(reference > t_k - T_REF / 2 - 5 * T_REF) & (reference <= end)]
    middle, average = loopmeas.period_average(run["time"], run["vctl"], edges)
    base = float(np.mean(average[:5]))
    keep = edges[:-1] >= t_k - T_REF / 2
    return {
        "t_k": t_k,
        "error_time": error_time,
        "error": errors - static,
        "edges": edges[5:] - t_k,
        "vctl": average[keep] - base,
        "vctl_before_v": base,
    }


def model_step(params, tuning, kvco, measured, window):
    grid = np.arange(-T_REF, window + 2 * T_REF, T_REF / 40)
    response = loop.ratio_step(params, RATIO_FROM, RATIO_TO, kvco, grid, tuning=tuning)
    held = np.interp(measured["error_time"] + T_REF / 2, grid, response["phase_error_s"])
    before = loopmeas.period_average(grid, response["vctl_v"], np.array([-T_REF, 0.0]))[1][0]
    _, average = loopmeas.period_average(grid, response["vctl_v"], measured["edges"])
    return held, average - before


def compare(measured, model_error, model_vctl):
    error_part = loopmeas.trajectory_error(measured["error_time"], measured["error"],
                                           measured["error_time"], model_error)
    vctl_part = loopmeas.trajectory_error(np.arange(len(model_vctl)), measured["vctl"],
                                          np.arange(len(model_vctl)), model_vctl)
    return 100 * error_part, 100 * vctl_part


def write_comparison(path, measured, model_error, model_vctl):
    with open(path, "w") as table:
        table.write("t_us phase_error_ps model_phase_error_ps\n")
        for time, value, model in zip(measured["error_time"], measured["error"], model_error):
            table.write(f"{time * 1e6:9.4f} {value * 1e12:10.2f} {model * 1e12:10.2f}\n")
        table.write("\nt_us vctl_mv model_vctl_mv\n")
        middles = (measured["edges"][:-1] + measured["edges"][1:]) / 2
        for time, value, model in zip(middles, measured["vctl"], model_vctl):
            table.write(f"{time * 1e6:9.4f} {value * 1e3:10.3f} {model * 1e3:10.3f}\n")


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/loop"))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("loop bench: SIGNOFF_VDD is not set", file=sys.stderr)
        return 1

    # blocks, band and preset
    try:
        rtl = startup.read_rtl(RTL)
        addresses, overrides = register_map()
        check_host(addresses, overrides)
        params = measure_blocks(workdir / "blocks")
        curves = BandCurves(workdir / "blocks", params["vmid_v"])
        band = startup.search(curves, RATIO_FROM, rtl)[0]
        tuning = curves.tuning(band)
        v_from = tuning.vctl_for(RATIO_FROM * loop.F_REF)
        levels = curves.ring_levels(band, v_from)
        v_to = tuning.vctl_for(RATIO_TO * loop.F_REF)
        kvco = (RATIO_TO - RATIO_FROM) * loop.F_REF / (v_to - v_from)
        window, tau = model_window(params, tuning, kvco)
    except (blocks.BenchError, startup.SequencerError, LoopError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    print(f"band = {band}")
    print(f"bands_run = {len(curves.curves)}")
    for visited, freqs in sorted(curves.curves.items()):
        print(f"band {visited} f_mhz " + " ".join(f"{value * 1e-6:.2f}" for value in freqs)
              + f" step_ps {curves.steps[visited] * 1e12:.0f}")
    print(f"kvco_mhz_per_v = {kvco * 1e-6:.2f}")
    print(f"vctl_model_18_v = {v_from:.4f}")
    print(f"vctl_model_19_v = {v_to:.4f}")
    for name, value in levels.items():
        print(f"{name}_start_v = {value:.4f}")
    print(f"model_decay_us = {tau * 1e6:.4f}")
    print(f"window_us = {window * 1e6:.4f}")

    # whole run: preset, lock, ratio write and response
    try:
        table, transistor_cpu = run_transistor(workdir / "transistor", band, v_from, levels, window)
        run = read_run(table, vdd)
        release, write = run["release"], run["write"]
        drift_pct, i_osc_drift = start_drift(run)
        first = run["fb"][run["fb"] > release]
        locked = loopmeas.lock_from_release(run["ref"], run["fb"], release, write, LOCK_HOLD_S)
        en_rise = loopmeas.rising_edges(run["time"], run["en"], vdd / 2)
        if len(en_rise) != 1 or en_rise[0] > release:
            raise LoopError(f"en rose {len(en_rise)} times, once before the release expected")
        locked_at = None if locked is None else release + locked

        start = spur_window(run, locked_at)
        spur, carrier = loopmeas.spur_dbc(run["time"], run["clock"], start, SPUR_PERIODS)
        if carrier != SPUR_PERIODS * RATIO_FROM // 2:
            raise LoopError(f"clk_i is not in lock in the spur window (carrier at bin {carrier})")
        ground_tone, ground_swing = loopmeas.reference_tone(run["time"], run["ground"], start, SPUR_PERIODS)

        measured = measured_step(run, write, T_REF / RATIO_FROM, window)
        model_error, model_vctl = model_step(params, tuning, kvco, measured, window)
        error_pct, vctl_pct = compare(measured, model_error, model_vctl)
        write_comparison(workdir / "step_comparison.txt", measured, model_error, model_vctl)
        miscounts = count_errors(run, measured["t_k"], first[min(2, len(first) - 1)])
    except (loopmeas.MeasureError, LoopError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    print(f"en_rise_ns = {en_rise[0] * 1e9:.4f}")
    print(f"en_low_v = {float(np.min(run['en'][run['time'] < release])):.4f}")
    print(f"release_us = {release * 1e6:.4f}")
    print(f"ring_drift_pct = {drift_pct:.3f}")
    print(f"i_osc_drift_mv = {i_osc_drift * 1e3:.3f}")
    print(f"phase_error0_ns = {loopmeas.phase_errors(run['ref'], first[:1])[0] * 1e9:.4f}")
    print(f"write_us = {write * 1e6:.4f}")
    print(f"end_us = {run['time'][-1] * 1e6:.4f}")
    print(f"vctl_18_v = {measured['vctl_before_v']:.4f}")
    print(f"count_errors = {miscounts}")
    print(f"ground_ref_mv = {ground_tone * 1e3:.4f}")
    print(f"ground_pp_mv = {ground_swing * 1e3:.3f}")
    print(f"step_peak_ps = {np.max(np.abs(measured['error'])) * 1e12:.2f}")
    print(f"model_step_peak_ps = {np.max(np.abs(model_error)) * 1e12:.2f}")
    print(f"phase_error_diff_pct = {error_pct:.3f}")
    print(f"vctl_diff_pct = {vctl_pct:.3f}")

    # transistor run by phase, its CPU shared by time points
    marks = [0.0, release, locked_at if locked_at is not None else release, write, run["time"][-1]]
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    for name, (start, stop), points in zip(PHASES, zip(marks[:-1], marks[1:]), phase_points(run["time"], marks)):
        print(f"phase {name:8s} {start * 1e6:7.4f} to {stop * 1e6:7.4f} us  points {points:6d}"
              f"  cpu_s {transistor_cpu * points / len(run['time']):6.1f}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")

    # lock stands only on a divider that counts right
    if locked is None:
        print(f"loop bench: the loop did not hold lock for {LOCK_HOLD_S * 1e6:.2f} us before the ratio write",
              file=sys.stderr)
    elif miscounts:
        print("loop bench: the divider miscounted during the run", file=sys.stderr)
    else:
        print(f"lock_us = {locked * 1e6:.4f}")
    print(f"spur_dbc = {spur:.2f}")
    print(f"model_error_pct = {max(error_pct, vctl_pct):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

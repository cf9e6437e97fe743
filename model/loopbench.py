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
SETTLE_DECK = BENCHES / "settle.sp"
TRANSISTOR_DECK = BENCHES / "transistor.sp"
DIGITAL = [BENCHES / "digital.sv", BENCHES / "divider.sv"]
RTL = ROOT / "rtl" / "atilt_ctrl.sv"

RATIO_FROM = 18
RATIO_TO = 19
TRIM_CODE = 32

T_REF = loop.T_REF
T_FIRST_EDGE = 6e-9
RESET_CYCLES = 3
T_WRITE = 3.4e-6
T_RESPONSE = 1.5e-6
T_TAIL = 3 * T_REF
SPUR_PERIODS = 8

# Transistor run from lock, with fb about 0.6 ns late at the first edge. The
# divider's first fb edge comes about 1.8 ns after div_rst falls at tt, so
# the error seen at other corners differs and is printed. Count and
# correction are judged on the first ten cycles, and the spur on the last
# eight of thirty, once the start has settled.
T_RELEASE = 40e-9
FB_LATENCY = 1.8e-9
PHASE_OFFSET = 0.6e-9
JUDGED_CYCLES = 10
TRANSISTOR_CYCLES = 30

DECK_WIDTHS = {"cfg_addr": 3, "cfg_wdata": 8, "cfg_rdata": 8}


class LoopError(Exception):
    pass


# -----------------------------------------------------------------------------
# Register map, read from the logic
# -----------------------------------------------------------------------------
def register_map(path=RTL):
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from None

    for port, width in DECK_WIDTHS.items():
        found = re.search(rf"logic\s*\[(\d+):0\]\s*{port}\b", text)
        if not found or int(found[1]) + 1 != width:
            raise LoopError(f"{path}: {port} is not {width} bits wide, as the loop deck expects")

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


def register_writes(addresses, overrides, band):
    """(time, address, data) of each write, set up on a reference falling edge
    so the logic takes it on the next rising edge."""
    falling = T_FIRST_EDGE + T_REF / 2
    start = falling + (RESET_CYCLES + 1) * T_REF
    writes = [
        ("RATIO", 2 * (RATIO_FROM - 16)),
        ("BAND", band),
        ("TRIM", TRIM_CODE),
        ("CTRL", overrides),
    ]
    timed = [(start + i * T_REF, addresses[name], data) for i, (name, data) in enumerate(writes)]
    step = falling + math.ceil((T_WRITE - falling) / T_REF) * T_REF
    timed.append((step, addresses["RATIO"], 2 * (RATIO_TO - 16)))
    return timed


def host_sources(vdd, writes, reset_end, ramp=100e-12):
    """rst_n and register-port sources for the deck, one PWL a line."""
    bits = [("cfg_we", lambda address, data: 1)]
    bits += [(f"cfg_addr{b}", lambda address, data, b=b: (address >> b) & 1)
             for b in range(DECK_WIDTHS["cfg_addr"])]
    bits += [(f"cfg_wdata{b}", lambda address, data, b=b: (data >> b) & 1)
             for b in range(DECK_WIDTHS["cfg_wdata"])]

    slots = sorted((round(time * 1e12), address, data) for time, address, data in writes)
    period = round(T_REF * 1e12)
    for (first, _, _), (second, _, _) in zip(slots, slots[1:]):
        if second - first < period:
            raise LoopError("two register writes share a reference period")

    lines = [f"vrst_n rst_n 0 pwl(0 {vdd} 1e-11 {vdd} {10e-12 + ramp:.6e} 0 "
             f"{reset_end:.6e} 0 {reset_end + ramp:.6e} {vdd})"]
    for node, bit in bits:
        points, level = [(0.0, 0)], 0
        bounds = sorted({t for start, _, _ in slots for t in (start, start + period)})
        for bound in bounds:
            new = 0
            for start, address, data in slots:
                if start <= bound < start + period:
                    new = bit(address, data)
            if new != level:
                points += [(bound * 1e-12, level), (bound * 1e-12 + ramp, new)]
                level = new
        text = " ".join(f"{time:.6e} {vdd * value:g}" for time, value in points)
        lines.append(f"v{node} {node} 0 pwl({text})")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def run_ngspice(workdir, deck, name, parameters, extra=None):
    """Writes the deck with the corner's models and cells, its parameters and
    any extra files into workdir, and runs it."""
    workdir.mkdir(parents=True, exist_ok=True)
    text = "".join(f".param {key} = {value:.9g}\n" for key, value in parameters.items())
    (workdir / "loop_params.spice").write_text(text)
    for file_name, content in (extra or {}).items():
        (workdir / file_name).write_text(content)
    (workdir / ".spiceinit").write_text(blocks.SPICE_INIT)

    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    (workdir / f"{name}.sp").write_text(blocks.compose(lines[0], body + "\n"))
    with open(workdir / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (workdir / f"{name}.log").read_text()
    if result.returncode != 0 or any(blocks.ERROR_LINE.match(line) for line in text.splitlines()):
        raise LoopError(f"ngspice failed on {deck.name} (see {workdir / (name + '.log')})")
    return workdir / f"{name}.txt"


def run_settle(workdir, vdd, table_hz, writes):
    workdir.mkdir(parents=True, exist_ok=True)
    vvp = workdir / "digital.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(vvp)] + [str(path) for path in DIGITAL + [RTL]],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"iverilog failed on the logic and divider:\n{result.stderr}")

    low = blocks.VCTL_POINTS[0]
    high = blocks.VCTL_POINTS[-1]
    slope_low = (table_hz[1] - table_hz[0]) / (blocks.VCTL_POINTS[1] - low)
    slope_high = (table_hz[-1] - table_hz[-2]) / (high - blocks.VCTL_POINTS[-2])
    parameters = {f"f_{i}": freq for i, freq in enumerate(table_hz)}
    parameters.update({
        "f_lo": table_hz[0] - slope_low * low,
        "f_hi": table_hz[-1] + slope_high * (vdd - high),
        "tref": T_FIRST_EDGE,
        "logic_delay": 200e-12,
        "tstop": writes[-1][0] + T_RESPONSE + T_TAIL + 2 * T_REF,
    })
    host = host_sources(vdd, writes, T_FIRST_EDGE + RESET_CYCLES * T_REF)
    return run_ngspice(workdir, SETTLE_DECK, "settle", parameters, {"loop_host.spice": host})


def run_transistor(workdir, band, vlock):
    parameters = {
        "bcode": band,
        "tcode": TRIM_CODE,
        "kcode": 2 * (RATIO_FROM - 16),
        "vlock": vlock,
        "trel": T_RELEASE,
        "tref": T_RELEASE + FB_LATENCY - PHASE_OFFSET - 100e-12,
    }
    parameters["tstop"] = parameters["tref"] + (TRANSISTOR_CYCLES + 0.5) * T_REF
    return run_ngspice(workdir, TRANSISTOR_DECK, "transistor", parameters)


def read_settle(path, vdd):
    names = ("v(ref)", "v(fb)", "v(vctl)", "v(hold)", "v(lock)")
    time, waves = loopmeas.read_waveforms(path, names)
    level = vdd / 2
    return {
        "time": time,
        "ref": loopmeas.rising_edges(time, waves[0], level),
        "fb": loopmeas.rising_edges(time, waves[1], level),
        "vctl": waves[2],
        "hold": waves[3],
        "lock": waves[4],
    }


def transistor_figures(path, vdd, vlock):
    """Count, correction and spur of the run on transistors alone."""
    names = ("v(ref)", "v(fb)", "v(xdut.vctl)", "v(clk_i)", "v(xdut.osc)")
    time, (ref, fb, vctl, clock, osc) = loopmeas.read_waveforms(path, names)
    level = vdd / 2
    reference = loopmeas.rising_edges(time, ref, level)
    feedback = loopmeas.rising_edges(time, fb, level)
    feedback = feedback[feedback > reference[0] - T_REF / 2]
    if len(feedback) < TRANSISTOR_CYCLES:
        raise LoopError(f"the transistor run has {len(feedback)} fb edges, {TRANSISTOR_CYCLES} expected")
    judged = feedback[:JUDGED_CYCLES + 1]
    counts = loopmeas.cycle_counts(loopmeas.rising_edges(time, osc, level), judged)
    errors = loopmeas.phase_errors(reference, judged)
    end = reference[-1]
    spur, carrier = loopmeas.spur_dbc(time, clock, end - SPUR_PERIODS * T_REF, SPUR_PERIODS)
    if carrier != SPUR_PERIODS * RATIO_FROM // 2:
        raise LoopError(f"clk_i is not in lock in the spur window (carrier at bin {carrier})")
    return {
        "count_errors": int(np.sum(counts != RATIO_FROM)),
        "first_error_ns": errors[0] * 1e9,
        "last_error_ns": errors[-1] * 1e9,
        "vctl_move_mv": (float(np.interp(judged[-1], time, vctl)) - vlock) * 1e3,
        "spur_error_ns": float(np.max(np.abs(loopmeas.phase_errors(reference, feedback[-SPUR_PERIODS:])))) * 1e9,
        "correction": loopmeas.correction_sign(errors),
        "spur_dbc": spur,
        "carrier_mhz": carrier / (SPUR_PERIODS * T_REF) * 1e-6,
    }


# -----------------------------------------------------------------------------
# Step response against the model
# -----------------------------------------------------------------------------
def measured_step(run, t_write, oscillator_period):
    reference, feedback = run["ref"], run["fb"]
    t_k = loopmeas.step_start(feedback, t_write, oscillator_period)
    end = t_k + T_RESPONSE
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


def model_step(params, tuning, kvco, measured):
    grid = np.arange(-T_REF, T_RESPONSE + 2 * T_REF, T_REF / 40)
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

    # blocks, band and the settling run with the logic
    try:
        rtl = startup.read_rtl(RTL)
        addresses, overrides = register_map()
        params = blocks.measure(workdir / "blocks")
        band = startup.search_band(params, RATIO_FROM, rtl)
        tuning = startup.tuning_for(params, band)
        v_from = tuning.vctl_for(RATIO_FROM * loop.F_REF)
        v_to = tuning.vctl_for(RATIO_TO * loop.F_REF)
        kvco = (RATIO_TO - RATIO_FROM) * loop.F_REF / (v_to - v_from)

        writes = register_writes(addresses, overrides, band)
        settle = read_settle(run_settle(workdir / "settle", vdd, params["band_table_hz"][band], writes), vdd)
    except (blocks.BenchError, startup.SequencerError, LoopError, loopmeas.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    t_write = writes[-1][0]
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {kvco * 1e-6:.2f}")
    print(f"vctl_model_18_v = {v_from:.4f}")
    print(f"vctl_model_19_v = {v_to:.4f}")

    # lock from preset up to the ratio write, then the step against the model
    try:
        before = settle["time"] < t_write
        release = loopmeas.falling_edge(settle["time"][before], settle["hold"][before], vdd / 2)
        first = settle["fb"][settle["fb"] > release]
        locked = loopmeas.lock_from_release(settle["ref"], settle["fb"], release, t_write)
        logic_lock = float(np.interp(t_write, settle["time"], settle["lock"]) > vdd / 2)

        measured = measured_step(settle, t_write, T_REF / RATIO_FROM)
        model_error, model_vctl = model_step(params, tuning, kvco, measured)
        error_pct, vctl_pct = compare(measured, model_error, model_vctl)
        write_comparison(workdir / "step_comparison.txt", measured, model_error, model_vctl)
    except (loopmeas.MeasureError, LoopError, ValueError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    print(f"release_us = {release * 1e6:.4f}")
    print(f"phase_error0_ns = {loopmeas.phase_errors(settle['ref'], first[:1])[0] * 1e9:.4f}")
    print(f"logic_lock = {logic_lock:g}")
    print(f"vctl_18_v = {measured['vctl_before_v']:.4f}")
    print(f"step_peak_ps = {np.max(np.abs(measured['error'])) * 1e12:.2f}")
    print(f"model_step_peak_ps = {np.max(np.abs(model_error)) * 1e12:.2f}")
    print(f"phase_error_diff_pct = {error_pct:.3f}")
    print(f"vctl_diff_pct = {vctl_pct:.3f}")

    # ten reference cycles on transistors alone, from the settled vctl
    try:
        path = run_transistor(workdir / "transistor", band, measured["vctl_before_v"])
        alone = transistor_figures(path, vdd, measured["vctl_before_v"])
    except (LoopError, loopmeas.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1
    for name in ("count_errors", "first_error_ns", "last_error_ns", "vctl_move_mv", "correction",
                 "carrier_mhz", "spur_error_ns"):
        print(f"transistor_{name} = {alone[name]:.6g}")

    usage = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime + children.ru_utime + children.ru_stime:.1f}")

    # lock stands only when the transistors count right and correct the right way
    if locked is None:
        print("loop bench: the settling run did not hold lock for 1 us before the ratio write", file=sys.stderr)
    elif alone["count_errors"] or alone["correction"] != 1:
        print("loop bench: the transistor run miscounts or corrects the wrong way", file=sys.stderr)
    else:
        print(f"lock_us = {locked * 1e6:.4f}")
    print(f"spur_dbc = {alone['spur_dbc']:.2f}")
    print(f"model_error_pct = {max(error_pct, vctl_pct):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

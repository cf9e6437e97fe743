# =============================================================================
# blocks.py            block measurements that feed the model
# =============================================================================
import json
import math
import os
import pathlib
import re
import resource
import subprocess

import numpy as np
from scipy.optimize import least_squares

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
RING_DECK = ROOT / "benches" / "ring.sp"

VCTL_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
BANDS = 16
TEMP_ENDS = (-40, 125)

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")
BAND_LINE = re.compile(r"^band\s")
BAND_ROW = re.compile(rf"^band\s+(\d+)\s+f_mhz((?:\s+{NUMBER}){{5}})\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)", re.IGNORECASE)


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Running decks
# -----------------------------------------------------------------------------
def compose(title, body):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"{path} does not exist")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def deck_file(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines:
        raise BenchError(f"{path} is empty")
    return compose(lines[0], "\n".join(lines[1:]) + "\n")


def run(workdir, name, text):
    folder = pathlib.Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    with open(pathlib.Path(workdir) / "deck_cpu.txt", "a") as record:
        record.write(f"{name:12s} {cpu:7.1f} s\n")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {folder}/{name}.log)")
    bad = [line for line in log.splitlines() if ERROR_LINE.match(line)]
    if bad:
        raise BenchError(f"{name}: ngspice reported '{bad[0].strip()}'")
    return folder, log


def figures(log, names, source):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source}: no line '{missing[0]} = number'")
    values = {name: found[name] for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
    return values


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------
def parse_band_table(text, source="band table"):
    """Reads 'band B f_mhz f0 f1 f2 f3 f4' lines into a 16 x 5 array in Hz.
    A garbled band line, a band twice, a band missing or a frequency that is
    not positive fails."""
    table = {}
    for line in text.splitlines():
        if not BAND_LINE.match(line):
            continue
        match = BAND_ROW.match(line.strip())
        if not match:
            raise BenchError(f"{source}: garbled line '{line.strip()}'")
        band = int(match.group(1))
        if band in table:
            raise BenchError(f"{source}: band {band} twice")
        table[band] = [float(value) * 1e6 for value in match.group(2).split()]
    missing = [band for band in range(BANDS) if band not in table]
    if missing or len(table) != BANDS:
        raise BenchError(f"{source}: band {missing[0] if missing else len(table)} missing or extra")
    array = np.array([table[band] for band in range(BANDS)])
    if not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise BenchError(f"{source}: a frequency is not a positive number")
    return array


def local_gains(table):
    """Oscillator gain in Hz per volt on each 0.2 V segment of every band."""
    return np.diff(table, axis=1) / np.diff(VCTL_POINTS)


# -----------------------------------------------------------------------------
# Pump, filter and bias
# -----------------------------------------------------------------------------
def measure_pump(workdir):
    _, log = run(workdir, "pump", deck_file(DECKS / "pump.sp"))
    names = ["q_lead_m10_fc", "q_lead_m05_fc", "q_lead_000_fc", "q_lead_p05_fc", "q_lead_p10_fc"]
    charge = figures(log, names, "pump")
    # lead is the fb lag in ns, positive pumps up
    up = (charge["q_lead_p10_fc"] - charge["q_lead_p05_fc"]) / 0.5e-9 * 1e-15
    down = (charge["q_lead_m05_fc"] - charge["q_lead_m10_fc"]) / 0.5e-9 * 1e-15
    centre = (charge["q_lead_p05_fc"] - charge["q_lead_m05_fc"]) / 1e-9 * 1e-15
    return {
        "icp_eff_a": centre,
        "icp_up_a": up,
        "icp_down_a": down,
        "q_aligned_c": charge["q_lead_000_fc"] * 1e-15,
    }


def filter_impedance(r, c1, c2, omega):
    s = 1j * omega
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def load_table(path, label, what, columns, rows):
    """A wrdata table of at least the given columns and rows."""
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{label}: cannot read {what}: {error}") from None
    if data.ndim != 2 or data.shape[1] < columns or len(data) < rows:
        raise BenchError(f"{label}: {what} too short or garbled")
    return data


def measure_filter(workdir):
    folder, _ = run(workdir, "lpf", deck_file(DECKS / "lpf.sp"))
    data = load_table(folder / "lpf_z", "lpf", "the impedance table", 4, 20)
    omega = 2 * math.pi * data[:, 0]
    z = data[:, 1] + 1j * data[:, 3]

    def residual(x):
        model = filter_impedance(x[0] * 1e3, x[1] * 1e-12, x[2] * 1e-12, omega)
        error = (model - z) / np.abs(z)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, [33.0, 10.0, 0.5], bounds=([1, 0.1, 0.01], [1e3, 1e3, 100]))
    r, c1, c2 = fit.x[0] * 1e3, fit.x[1] * 1e-12, fit.x[2] * 1e-12
    error = np.abs(filter_impedance(r, c1, c2, omega) - z) / np.abs(z)
    return {"r_ohm": r, "c1_f": c1, "c2_f": c2, "lpf_fit_error_pct": 100 * float(np.max(error))}


BIAS_ENABLE_S = 20e-9
BIAS_SETTLE = 0.01


def settle_time(time, value, start, tolerance=BIAS_SETTLE):
    """Time after start at which value enters, for good, a band of
    +-tolerance about its mean over the last 5 % of the run."""
    final = value[time >= 0.95 * time[-1]].mean()
    if not final > 0:
        raise BenchError(f"bias: no start-up, final tail current {final:.3g} A")
    outside = np.nonzero(np.abs(value - final) > tolerance * final)[0]
    if len(outside) == 0 or time[outside[-1]] < start:
        return 0.0
    if outside[-1] + 1 >= len(time):
        raise BenchError("bias: the tail current has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)


def measure_bias(workdir):
    folder, _ = run(workdir, "bias", deck_file(DECKS / "bias.sp"))
    data = load_table(folder / "bias_start", "bias", "the start-up run", 4, 100)
    time, tail, vmid = data[:, 0], -data[:, 1], data[:, 3]
    return {"vmid_v": float(vmid[-1]), "i_tail_a": float(tail[-1]),
            "bias_startup_s": settle_time(time, tail, BIAS_ENABLE_S)}


# -----------------------------------------------------------------------------
# Oscillator lag behind vctl
# -----------------------------------------------------------------------------
LAG_STEPS_S = (60e-9, 180e-9)
LAG_WINDOW_S = 40e-9
LAG_VCTL_V = (0.50, 1.20)
LAG_LEVELS_V = (0.45, 1.15)


def step_delay(times, freqs, t_step, window=LAG_WINDOW_S):
    """Mean delay of a step response, the integral of (1 - y) over a window
    after the step, with y the frequency normalised to its level before the
    step and in the last quarter of the window. It sets the phase lag at low
    frequency, omega times the delay. The ring drifts slowly (a few % a
    microsecond) after its start, so that drift, fitted before the step, is
    taken out, and the window is kept short against it."""
    early = (times > t_step - 20e-9) & (times < t_step)
    late = (times > t_step + 0.75 * window) & (times < t_step + window)
    if np.count_nonzero(early) < 5 or np.count_nonzero(late) < 3:
        raise BenchError("lag: too few ring periods before or after the step")
    slope, _ = np.polyfit(times[early] - t_step, freqs[early], 1)
    level = freqs - slope * (times - t_step)
    f0, f1 = level[early].mean(), level[late].mean()
    if not f1 - f0 > 0.005 * f0:
        raise BenchError(f"lag: the ring moved from {f0 / 1e6:.1f} to {f1 / 1e6:.1f} MHz, too little to read a lag")
    keep = (times >= t_step) & (times < t_step + window)
    samples = np.concatenate([[t_step], times[keep], [t_step + window]])
    settled = np.concatenate([[0.0], (level[keep] - f0) / (f1 - f0), [1.0]])
    delay = float(np.sum(np.diff(samples) * (1 - 0.5 * (settled[1:] + settled[:-1]))))
    if delay > window / 6:
        raise BenchError(f"lag: {delay * 1e9:.1f} ns is too long to read in a {window * 1e9:.0f} ns window")
    return delay


def measure_lag(workdir, vdd):
    folder, _ = run(workdir, "lag", deck_file(DECKS / "lag.sp"))
    crossings = rising_edges(folder / "lag_osc", vdd)
    periods = np.diff(crossings)
    middle = crossings[:-1] + periods / 2
    delays = [step_delay(middle, 1 / periods, step) for step in LAG_STEPS_S]
    band8 = [float(np.mean(1 / periods[(middle > step - 20e-9) & (middle < step)])) for step in LAG_STEPS_S]
    return {"vco_lag_s": max(delays), "vco_lag_vctl_v": np.array(LAG_VCTL_V), "vco_lag_by_vctl_s": np.array(delays),
            "lag_band8_hz": np.array(band8)}


def lag_at(params, vctl):
    """The ring's lag at a vctl, between the two measured steps."""
    return float(np.interp(vctl, params["vco_lag_vctl_v"], params["vco_lag_by_vctl_s"]))


# -----------------------------------------------------------------------------
# Ring at the corner, from the project's ring deck
# -----------------------------------------------------------------------------
def measure_ring(workdir):
    if not RING_DECK.is_file():
        raise BenchError(f"{RING_DECK} does not exist")
    _, log = run(workdir, "ring", deck_file(RING_DECK))
    return parse_band_table(log, "ring deck")


# -----------------------------------------------------------------------------
# Ring swept in one transient a temperature
# -----------------------------------------------------------------------------
START_S = 40e-9
VCTL_SETTLE_S = 20e-9
VCTL_SETTLE_LAGS = 5
BAND_READ_S = 4e-9
BAND_SETTLE_S = 3e-9
STEP_S = 20e-12
EDGE_S = 100e-12
# Lowest target (ratio 16), and the 1 % below it that a band must read to
# count as slower than every target. A one-period reading near the target
# can err by a few tenths of a percent.
LOWEST_TARGET_HZ = 800e6
HALT_BELOW_HZ = 0.99 * LOWEST_TARGET_HZ
END_POINTS = (0, None, -1)


def sweep_plan(points, estimate, vctl_wait=VCTL_SETTLE_S, bands=None):
    """The bands (every band by default) at each vctl of points, stepped up
    and then down."""
    up = list(range(BANDS)) if bands is None else sorted(bands)
    segments = [(volts, up if index % 2 == 0 else up[::-1]) for index, volts in enumerate(points)]
    return segment_plan(segments, estimate, vctl_wait)


def segment_plan(segments, estimate, vctl_wait=VCTL_SETTLE_S):
    """The bands of each (vctl, bands) segment in turn. A band switch settles
    within 3 ns. vctl steps get a wait of their own, five times the ring's lag
    behind vctl (lag.sp), after which the lag deck's steps are within 0.03 %
    of their final frequency, and a step of more than 0.45 V waits twice as
    long. Each band is read over at least four periods of the frequency that
    estimate(band, vctl) expects. The supplies are steady from the operating
    point, as in the ring deck, because a ring supply ramp against a steady
    bias displaces the filtered tail gate for microseconds."""
    plan = []
    t = START_S
    for index, (volts, bands) in enumerate(segments):
        if index:
            step = abs(volts - segments[index - 1][0])
            t += vctl_wait * (2 if step > 0.45 else 1)
        for band in bands:
            length = BAND_SETTLE_S + max(BAND_READ_S, 4 / estimate(band, volts))
            plan.append((band, volts, t, t + length))
            t += length
    return plan, t


def halt_control(plan, first, stop, vdd):
    """Control lines that run a plan's transient and halt it at the end of
    the second window from first on whose first period reads below
    HALT_BELOW_HZ, and print the index of that window from first on as
    halt_window (the number of windows when none halts). The windows from
    first on must hold bands in rising order, slowest last."""
    windows = plan[first:]
    lines = [f"let reads = vector({len(windows)})", f"let ends = vector({len(windows)})"]
    for index, (_, _, start, end) in enumerate(windows):
        lines.append(f"let reads[{index}] = {start + BAND_SETTLE_S:.6e}")
        lines.append(f"let ends[{index}] = {end:.6e}")
    count = len(windows)
    lines += [f"let half = {vdd / 2:.6g}",
              f"let slowest = {1 / HALT_BELOW_HZ:.6e}",
              "let below = 0",
              "let window = 0",
              "let t = ends[0]"]
    if count > 1:
        lines.append("stop when time = $&t")
    lines += [f"tran {STEP_S:.3g} {stop:.5e} 0 {STEP_S:.3g}",
              f"while window < {count}",
              "  let t = reads[window]",
              "  meas tran period trig v(osc) val=$&half td=$&t rise=1 targ v(osc) val=$&half td=$&t rise=2",
              "  if period > slowest",
              "    let below = below + 1",
              "  end",
              "  if below > 1",
              "    break",
              "  end",
              "  let window = window + 1",
              f"  if window < {count}",
              f"    if window < {count - 1}",
              "      let t = ends[window]",
              "      stop when time = $&t",
              "    end",
              "    resume",
              "  end",
              "end",
              "echo halt_window = $&window"]
    return "\n".join(lines) + "\n"


def sweep_deck(plans, vdd, vctl_wait, halt=None):
    """One transient for each (temperature, plan, stop) of plans, the band
    code and vctl rewritten before each. With halt, the first window of a
    vmid segment that ends the single plan, that transient stops once two
    bands have read below the lowest target (halt_control)."""
    if halt is not None and len(plans) != 1:
        raise BenchError("sweep: a halted read must be the only plan of its deck")
    def pwl(plan, values):
        points = [f"0 {values[0]:.6g}"]
        for index in range(1, len(values)):
            if values[index] != values[index - 1]:
                step = abs(plan[index][1] - plan[index - 1][1])
                wait = vctl_wait * (2 if step > 0.45 else 1) if step else 0
                start = plan[index][2] - wait
                points.append(f"{start:.5e} {values[index - 1]:.6g} {start + EDGE_S:.5e} {values[index]:.6g}")
        points.append(f"1 {values[-1]:.6g}")
        return " ".join(points)

    body = f"""vddo  vddo  0 {{vdd}}
vdda  vdda  0 {{vdd}}
vddt  vddt  0 {{vdd}}
xbias vdda 0 vdda icp iosc vmid bias
xdcp  icp icp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1
xring vddo 0 vctl iosc b0 b1 b2 b3 osc ring
xtrim vddt 0 osc tlow tlow tlow tlow tlow thigh clk clkb dtrim
vtlow  tlow  0 0
vthigh thigh 0 {{vdd}}
cwire osc  0 5f
cclk  clk  0 20f
cclkb clkb 0 20f
vctl  vctl 0 pwl(0 0.45 1 0.45)
vb0   b0 0 pwl(0 0 1 0)
vb1   b1 0 pwl(0 0 1 0)
vb2   b2 0 pwl(0 0 1 0)
vb3   b3 0 pwl(0 0 1 0)
.options klu

.control
"""
    for temp, plan, stop in plans:
        tag = temp_tag(temp)
        bits = [[vdd * ((band >> bit) & 1) for band, _, _, _ in plan] for bit in range(4)]
        setup = f"option temp={temp}\n"
        setup += f"alter @vctl[pwl] = [ {pwl(plan, [volts for _, volts, _, _ in plan])} ]\n"
        for bit in range(4):
            setup += f"alter @vb{bit}[pwl] = [ {pwl(plan, bits[bit])} ]\n"
        body += setup
        if halt is None:
            body += f"tran {STEP_S:.3g} {stop:.5e} 0 {STEP_S:.3g}\n"
        else:
            body += halt_control(plan, halt, stop, vdd)
        body += f"""wrdata osc_{tag} v(osc)
destroy all
"""
    body += ".endc\n.end\n"
    return compose("ring at the corner and the temperature ends, band and vctl stepped", body)


def temp_tag(temp):
    return f"t{temp:g}".replace("-", "m")


def rising_edges(path, vdd):
    data = load_table(path, "drift", path, 2, 100)
    time, volts = data[:, 0], data[:, 1]
    half = vdd / 2
    above = volts > half
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (half - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def window_frequency(crossings, start, stop):
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    # fewer than two edges in four expected periods is a ring that has stopped
    if len(inside) < 2:
        return 0.0
    return (len(inside) - 1) / (inside[-1] - inside[0])


def sweep_table(crossings, plan, points):
    """Frequency of every band at each vctl of points, from one run. An entry
    that the plan does not read is nan."""
    table = np.full((BANDS, len(points)), np.nan)
    for band, volts, start, stop in plan:
        table[band, points.index(volts)] = window_frequency(crossings, start + BAND_SETTLE_S, stop)
    return table


def measure_sweep(workdir, temp, vmid, vdd, lag_s, guide, needed=None):
    """Every band at vmid at the bench's temperature and at both temperature
    ends, and the rows at the five vctl points and end entries that the model
    needs, from the ring fed by the bias cell. guide(band, vctl) is a
    frequency estimate at or below the ring's, which sets the windows at the
    bench's temperature. The windows at the ends come from the bench's own
    vmid column, scaled along vctl as the guide is and less 10 % for the
    temperature change. needed(freqs) gives the bands that a search on the
    vmid frequencies freqs can choose, and None means every band. Returns
    the band table (nan in rows that no search chooses), the vmid column and
    the end tables."""
    vctl_wait = max(VCTL_SETTLE_S, VCTL_SETTLE_LAGS * lag_s)
    everything = list(range(BANDS))

    def bands_for(freqs):
        return everything if needed is None else sorted(needed(freqs))

    # vmid column at the bench's temperature
    column = read_ends(workdir, ("vmid", temp, [(vmid, everything)]), [vmid], vdd, vctl_wait, guide)["table_hz"][:, 0]

    def estimate(band, volts):
        if not column[band] > 0:
            return 0.9 * guide(band, volts)
        return 0.9 * max(column[band] * guide(band, volts) / guide(band, vmid), 1e8)

    # the other ends, each end's 0.45 and 1.25 V entries only for the bands
    # that a search at the other end chooses
    points = [VCTL_POINTS[0], vmid, VCTL_POINTS[-1]]
    drift = {}
    ends = [end for end in TEMP_ENDS if end != temp]
    if len(ends) == 1:
        end = ends[0]
        bands = bands_for(column)
        drift[end] = read_ends(workdir, ("drift", end, [(points[0], bands), (points[2], bands[::-1]), (vmid, everything)]),
                               points, vdd, vctl_wait, estimate)
    elif ends:
        cold, hot = ends
        drift[cold] = read_ends(workdir, ("drift", cold, [(vmid, everything)]), points, vdd, vctl_wait, estimate)
        bands = bands_for(drift[cold]["table_hz"][:, 1])
        drift[hot] = read_ends(workdir, ("drift_hot", hot, [(points[0], bands), (points[2], bands[::-1]), (vmid, everything)]),
                               points, vdd, vctl_wait, estimate)
        bands = bands_for(drift[hot]["table_hz"][:, 1])
        more = read_ends(workdir, ("drift_cold", cold, [(points[0], bands), (points[2], bands[::-1])]),
                         points, vdd, vctl_wait, estimate, halted=False)
        merged = drift[cold]["table_hz"]
        for column_index in (0, 2):
            merged[bands, column_index] = more["table_hz"][bands, column_index]

    # rows at the bench's temperature for every band that a search on any
    # vmid column chooses, which holds the bands whose end entries the other
    # end's search needs
    rows = set(bands_for(column))
    for entry in drift.values():
        rows.update(bands_for(entry["table_hz"][:, 1]))
    plan, stop = sweep_plan(list(VCTL_POINTS), guide, vctl_wait, rows)
    folder, _ = run(workdir, "sweep", sweep_deck([(temp, plan, stop)], vdd, vctl_wait))
    table = sweep_table(rising_edges(folder / f"osc_{temp_tag(temp)}", vdd), plan, list(VCTL_POINTS))
    if not np.all(table[sorted(rows)] > 0):
        raise BenchError("sweep: a band stopped or was read without two edges")
    if temp in TEMP_ENDS:
        drift[temp] = {"table_hz": np.column_stack([table[:, 0], column, table[:, -1]])}
    return table, column, drift


def read_ends(workdir, case, points, vdd, vctl_wait, estimate, halted=True):
    """One run of the segments of case (name, temperature, segments), as a
    table over points with nan where nothing was read. When halted, the last
    segment holds every band at one vctl in rising order, and the run stops
    once two bands have read below the lowest target (halt_control). Its
    bands after that are left at 0 Hz, slower than every target, so that no
    search chooses them."""
    name, end, segments = case
    plan, stop = segment_plan(segments, estimate, vctl_wait)
    first = len(plan) - len(segments[-1][1]) if halted else None
    folder, log = run(workdir, name, sweep_deck([(end, plan, stop)], vdd, vctl_wait, first))
    table = sweep_table(rising_edges(folder / f"osc_{temp_tag(end)}", vdd), plan, points)
    last = len(plan) - 1
    if halted:
        last = first + int(figures(log, ["halt_window"], name)["halt_window"])
    return {"table_hz": checked_reads(table, plan, points, last, f"{name} at {end} C")}


def checked_reads(table, plan, points, last, source):
    """The table with the entries of windows after last set to 0 Hz, once
    every window up to last has read a frequency."""
    for band, volts, _, _ in plan[:last + 1]:
        if not table[band, points.index(volts)] > 0:
            raise BenchError(f"{source}: band {band} stopped or was read without two edges")
    for band, volts, _, _ in plan[last + 1:]:
        table[band, points.index(volts)] = 0.0
    return table


def lag_guide(params):
    """A frequency at or below the ring's for every band and vctl at the
    bench's corner, from band 8 in the lag deck: band b's period taken as
    (1 + b/13) times band 0's, and 15 % spare."""
    low, high = params["lag_band8_hz"]
    v_low, v_high = LAG_LEVELS_V

    def guide(band, volts):
        f8 = low + (high - low) * (volts - v_low) / (v_high - v_low)
        return 0.85 * f8 * (1 + 8 / 13) / (1 + band / 13)
    return guide


# -----------------------------------------------------------------------------
# Everything, at the bench's corner
# -----------------------------------------------------------------------------
def measure(workdir, needed=None):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be set")

    params = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd_v": vdd, "temp_c": temp}
    params.update(measure_filter(workdir))
    params.update(measure_bias(workdir))
    params.update(measure_pump(workdir))
    params.update(measure_lag(workdir, vdd))
    table, column, drift = measure_sweep(workdir, temp, params["vmid_v"], vdd, params["vco_lag_s"], lag_guide(params),
                                         needed)
    params["band_table_hz"] = table
    params["vmid_freqs_hz"] = column
    params["kvco_hz_per_v"] = local_gains(table)
    params["vctl_points_v"] = np.array(VCTL_POINTS)
    params["drift"] = drift
    return params


def load(path):
    """Parameters as the model bench recorded them in model_params.json."""
    record = json.loads(pathlib.Path(path).read_text())
    params = {key: (np.array(value, dtype=float) if isinstance(value, list) else value) for key, value in record.items()
              if key != "drift"}
    params["drift"] = {int(temp): {"table_hz": np.array(entry["table_hz"], dtype=float)}
                       for temp, entry in record["drift"].items()}
    return params

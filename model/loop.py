# =============================================================================
# loop.py              loop gain, crossover and ratio-step response
# =============================================================================
import math

import numpy as np
from scipy.optimize import brentq

F_REF = 50e6
T_REF = 1 / F_REF


# -----------------------------------------------------------------------------
# Open-loop gain
# -----------------------------------------------------------------------------
def impedance(params, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(params, ratio, kvco_hz_per_v, s):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco) / (N s) exp(-s Tref/2)

    The detector gives Icp / 2 pi per radian of reference phase, which
    cancels the 2 pi of an oscillator gain taken in Hz per volt."""
    gain = params["icp_eff_a"] / (2 * math.pi) * kvco_hz_per_v * 2 * math.pi / ratio
    lag = 1 / (1 + s * params.get("vco_lag_s", 0.0))
    return gain * impedance(params, s) * lag / s * np.exp(-s * T_REF / 2)


def phase_deg(params, omega):
    """Unwrapped phase of G(j omega), so the margin never jumps by 360."""
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    tau_zero = r * c1
    tau_pole = r * c1 * c2 / (c1 + c2)
    phase = (-math.pi + math.atan(omega * tau_zero) - math.atan(omega * tau_pole)
             - math.atan(omega * params.get("vco_lag_s", 0.0)) - omega * T_REF / 2)
    return math.degrees(phase)


def crossover(params, ratio, kvco_hz_per_v):
    """Open-loop unity-gain frequency in Hz and the phase margin there."""
    if kvco_hz_per_v <= 0:
        raise ValueError(f"oscillator gain {kvco_hz_per_v} Hz/V is not positive")

    def excess(log_f):
        omega = 2 * math.pi * 10**log_f
        return math.log10(abs(open_loop(params, ratio, kvco_hz_per_v, 1j * omega)))

    # |G| falls monotonically, so one sign change lies between 1 Hz and 10 GHz
    fc_hz = 10 ** brentq(excess, 0.0, 10.0, xtol=1e-10)
    pm_deg = 180 + phase_deg(params, 2 * math.pi * fc_hz)
    return fc_hz, pm_deg


# -----------------------------------------------------------------------------
# Time-domain loop: tri-state detector, pump and filter, event by event
# -----------------------------------------------------------------------------
class Tuning:
    """Oscillator frequency against vctl, linear or piecewise linear."""

    def __init__(self, points_v, freqs_hz):
        self.points = np.asarray(points_v, dtype=float)
        self.freqs = np.asarray(freqs_hz, dtype=float)
        if len(self.points) < 2 or np.any(np.diff(self.points) <= 0):
            raise ValueError("tuning points must rise")
        self.slopes = np.diff(self.freqs) / np.diff(self.points)

    @classmethod
    def linear(cls, f0_hz, v0, kvco_hz_per_v):
        return cls([v0 - 10, v0 + 10], [f0_hz - 10 * kvco_hz_per_v, f0_hz + 10 * kvco_hz_per_v])

    def segment(self, v):
        return int(np.clip(np.searchsorted(self.points, v) - 1, 0, len(self.slopes) - 1))

    def freq(self, v):
        index = np.clip(np.searchsorted(self.points, v) - 1, 0, len(self.slopes) - 1)
        return self.freqs[index] + self.slopes[index] * (v - self.points[index])

    def vctl_for(self, f_hz):
        """vctl at which the tuning gives f_hz, extrapolated past the ends."""
        index = int(np.clip(np.searchsorted(self.freqs, f_hz) - 1, 0, len(self.slopes) - 1))
        return self.points[index] + (f_hz - self.freqs[index]) / self.slopes[index]


class Loop:
    """Detector, pump, filter and oscillator, advanced exactly between
    detector events. The pump current is constant between events, so the
    filter voltages have a closed form, and so has the oscillator's lagged
    control voltage. The oscillator phase is its integral through the tuning
    curve."""

    def __init__(self, params, tuning, ratio, vctl, ref_offset_s=0.0):
        self.icp = params["icp_eff_a"]
        self.r = params["r_ohm"]
        self.c1 = params["c1_f"]
        self.c2 = params["c2_f"]
        self.ctot = self.c1 + self.c2
        self.tau = self.r * self.c1 * self.c2 / self.ctot
        self.lag = params.get("vco_lag_s", 0.0)
        # equal time constants would make the lag's closed form singular
        if abs(self.lag - self.tau) < 1e-3 * self.tau:
            self.lag = self.tau * 1.001
        self.tuning = tuning
        self.ratio = ratio
        self.t = 0.0
        self.charge = self.ctot * vctl
        self.diff = 0.0
        self.vosc = vctl
        self.cycles = 0.0
        self.up = False
        self.down = False
        self.next_ref = ref_offset_s if ref_offset_s > 0 else ref_offset_s + T_REF
        self.ref_edges = []
        self.fb_edges = []
        self.history = []

    def current(self):
        return self.icp * (int(self.up) - int(self.down))

    def vctl_after(self, dt):
        current = self.current()
        diff_end = current * self.tau / self.c2
        diff = diff_end + (self.diff - diff_end) * np.exp(-dt / self.tau)
        return (self.charge + current * dt) / self.ctot + self.c1 / self.ctot * diff

    def vosc_after(self, dt):
        """vctl as the oscillator sees it, through its first-order lag. Over
        one event vctl is A + B t + D exp(-t / tau)."""
        if self.lag <= 0:
            return self.vctl_after(dt)
        current = self.current()
        diff_end = current * self.tau / self.c2
        a = self.charge / self.ctot + self.c1 / self.ctot * diff_end
        b = current / self.ctot
        d = self.c1 / self.ctot * (self.diff - diff_end)
        k = d * self.tau / (self.tau - self.lag)
        e = self.vosc - (a - b * self.lag + k)
        return a + b * (dt - self.lag) + k * np.exp(-dt / self.tau) + e * np.exp(-dt / self.lag)

    def cycles_after(self, dt, steps=16):
        """Oscillator cycles gained in dt, by Simpson's rule on f(vctl)."""
        if dt <= 0:
            return 0.0
        grid = np.linspace(0, dt, 2 * steps + 1)
        freqs = self.tuning.freq(self.vosc_after(grid))
        weights = np.ones_like(grid)
        weights[1:-1:2] = 4
        weights[2:-1:2] = 2
        return float(np.sum(weights * freqs) * dt / (6 * steps))

    def advance(self, dt):
        current = self.current()
        self.cycles += self.cycles_after(dt)
        self.vosc = float(self.vosc_after(dt))
        diff_end = current * self.tau / self.c2
        self.diff = diff_end + (self.diff - diff_end) * math.exp(-dt / self.tau)
        self.charge += current * dt
        self.t += dt

    def vctl(self):
        return self.charge / self.ctot + self.c1 / self.ctot * self.diff

    def record(self):
        self.history.append((self.t, self.charge, self.diff, self.current()))

    def step(self):
        """Moves to the next reference or feedback edge and updates the
        detector."""
        to_ref = self.next_ref - self.t
        needed = self.ratio - self.cycles
        if self.cycles_after(to_ref) < needed:
            self.advance(to_ref)
            self.ref_edges.append(self.t)
            self.next_ref += T_REF
            if self.down:
                self.down = False
            else:
                self.up = True
            self.record()
            return "ref"

        dt = brentq(lambda x: self.cycles_after(x) - needed, 0.0, to_ref, xtol=1e-15)
        self.advance(dt)
        self.cycles = 0.0
        self.fb_edges.append(self.t)
        if self.up:
            self.up = False
        else:
            self.down = True
        self.record()
        return "fb"

    def run_until(self, t_end):
        while self.t < t_end:
            self.step()

    def advance_to(self, t_end):
        """Handles every edge before t_end, then stops exactly at t_end."""
        while True:
            to_ref = self.next_ref - self.t
            horizon = min(to_ref, t_end - self.t)
            if self.cycles_after(horizon) >= self.ratio - self.cycles or to_ref <= t_end - self.t:
                self.step()
                continue
            self.advance(t_end - self.t)
            return

    def errors(self):
        """Detector error of each edge pair, fb time less ref time."""
        count = min(len(self.ref_edges), len(self.fb_edges))
        ref = np.array(self.ref_edges[:count])
        fb = np.array(self.fb_edges[:count])
        return np.maximum(ref, fb), fb - ref

    def vctl_at(self, times):
        """vctl on any time grid from the recorded events."""
        starts = np.array([entry[0] for entry in self.history])
        values = []
        for time in times:
            index = np.searchsorted(starts, time, side="right") - 1
            if index < 0:
                values.append(np.nan)
                continue
            start, charge, diff, current = self.history[index]
            dt = time - start
            diff_end = current * self.tau / self.c2
            diff_now = diff_end + (diff - diff_end) * math.exp(-dt / self.tau)
            values.append((charge + current * dt) / self.ctot + self.c1 / self.ctot * diff_now)
        return np.array(values)


def settled_loop(params, tuning, ratio, vctl_start, settle_s):
    loop = Loop(params, tuning, ratio, vctl_start)
    loop.record()
    loop.run_until(settle_s)
    return loop


# -----------------------------------------------------------------------------
# Ratio step
# -----------------------------------------------------------------------------
def ratio_step(params, n_from, n_to, kvco_hz_per_v, t, tuning=None, settle_s=1e-6):
    """Response to a ratio step applied at t = 0, at a feedback boundary, from
    lock at n_from. Returns t, the detector error phase_error_s (fb edge less
    ref edge, held between reference cycles) and vctl_v on the grid t."""
    t = np.asarray(t, dtype=float)
    f_from = n_from * F_REF
    if tuning is None:
        tuning = Tuning.linear(f_from, 0.85, kvco_hz_per_v)
    v_lock = tuning.vctl_for(f_from)

    # lock at n_from, then step at the first fb edge after settling
    loop = settled_loop(params, tuning, n_from, v_lock, settle_s)
    while loop.step() != "fb":
        pass
    t_step = loop.t
    loop.ratio = n_to
    loop.run_until(t_step + max(t[-1], 0) + 2 * T_REF)

    pair_times, errors = loop.errors()
    after = pair_times >= t_step
    pair_times = pair_times[after] - t_step
    errors = errors[after]
    index = np.searchsorted(pair_times, t, side="right") - 1
    phase_error = np.where(index >= 0, errors[np.clip(index, 0, None)], 0.0)
    return {
        "t": t,
        "phase_error_s": phase_error,
        "vctl_v": loop.vctl_at(t + t_step),
    }

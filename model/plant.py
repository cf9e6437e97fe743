# =============================================================================
# plant.py             behavioural loop that the control logic drives
# =============================================================================
import math
import pathlib
import random

VCTL_POINTS = (0.45, 0.65, 0.85, 1.05, 1.25)
BANDS = 16
REFERENCE_PERIOD = 20e-9


# -----------------------------------------------------------------------------
# Band table
# -----------------------------------------------------------------------------
class BandTable:
    def __init__(self, frequencies):
        if sorted(frequencies) != list(range(BANDS)):
            raise ValueError("band table must hold bands 0 to 15 exactly once")
        self.frequencies = {band: tuple(values) for band, values in frequencies.items()}

    def scaled(self, factor):
        return BandTable({band: [value * factor for value in values]
                          for band, values in self.frequencies.items()})

    def frequency(self, band, vctl):
        """Oscillator frequency in Hz, linear between the table's points and
        flat outside the control window."""
        values = self.frequencies[band]
        if vctl <= VCTL_POINTS[0]:
            return values[0] * 1e6
        if vctl >= VCTL_POINTS[-1]:
            return values[-1] * 1e6
        for index in range(len(VCTL_POINTS) - 1):
            low, high = VCTL_POINTS[index], VCTL_POINTS[index + 1]
            if vctl <= high:
                share = (vctl - low) / (high - low)
                return (values[index] + share * (values[index + 1] - values[index])) * 1e6
        raise AssertionError("unreachable")

    def reach(self, band):
        values = self.frequencies[band]
        return values[0] * 1e6, values[-1] * 1e6

    def nearest(self, target, counts=64):
        """Bands whose vmid frequency lies within one count of a counts-long
        window of the nearest band's."""
        error = {band: abs(self.frequency(band, 0.85) - target) for band in self.frequencies}
        best = min(error.values())
        return {band for band, value in error.items() if value <= best + target / counts}


def read_band_table(path):
    """Reads lines 'band B f_mhz f0 f1 f2 f3 f4'; '#' starts a comment."""
    text = pathlib.Path(path).read_text()
    frequencies = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 3 + len(VCTL_POINTS) or words[0] != "band" or words[2] != "f_mhz":
            raise ValueError(f"{path}:{number}: expected 'band B f_mhz' and five frequencies")
        band = int(words[1])
        if not 0 <= band < BANDS or band in frequencies:
            raise ValueError(f"{path}:{number}: band {band} out of range or repeated")
        values = [float(word) for word in words[3:]]
        if any(not math.isfinite(value) or value <= 0 for value in values):
            raise ValueError(f"{path}:{number}: frequencies must be positive")
        if any(high <= low for low, high in zip(values, values[1:])):
            raise ValueError(f"{path}:{number}: frequency must rise with vctl")
        frequencies[band] = values
    if len(frequencies) != BANDS:
        raise ValueError(f"{path}: {len(frequencies)} bands, expected {BANDS}")
    return BandTable(frequencies)


# -----------------------------------------------------------------------------
# Reference clock
# -----------------------------------------------------------------------------
class Reference:
    """50 MHz reference with a duty error and Gaussian edge jitter from a
    fixed seed. Rising edges sit at offset + n * period."""

    def __init__(self, duty=0.5, jitter_rms=0.0, seed=1, offset=5e-9, period=REFERENCE_PERIOD):
        self.duty = duty
        self.jitter_rms = jitter_rms
        self.offset = offset
        self.period = period
        self.random = random.Random(seed)
        self.cycle = 0
        self.level = 0

    def next_edge(self):
        """Returns (time, level) of the next edge and moves past it."""
        nominal = self.offset + self.cycle * self.period
        if self.level:
            nominal += self.duty * self.period
            self.cycle += 1
        jitter = self.random.gauss(0.0, self.jitter_rms) if self.jitter_rms else 0.0
        self.level ^= 1
        return nominal + jitter, self.level


# -----------------------------------------------------------------------------
# Loop, ring, dividers and sensor
# -----------------------------------------------------------------------------
class Plant:
    """Phase-domain loop around one band of the ring.

    advance() integrates from the present time to the next reference edge with
    the logic's outputs held, and returns the fb, q2 and iq_late edges that
    fall in that interval as (time, signal, level)."""

    def __init__(self, table, reference=None, icp=40e-6, resistance=33e3, c1=10e-12, c2=0.53e-12,
                 vmid=0.85, hold_tau=30e-9, bias_start=0.3e-6, sensor_gain_deg=0.54,
                 sensor_offset_deg=0.0, sensor_tau=30e-9, comparator_noise_deg=0.0, seed=1,
                 step=1e-9):
        self.table = table
        self.reference = reference or Reference()
        self.icp = icp
        self.resistance = resistance
        self.c1 = c1
        self.c2 = c2
        self.vmid = vmid
        self.hold_tau = hold_tau
        self.bias_start = bias_start
        self.sensor_gain_deg = sensor_gain_deg
        self.sensor_offset = (lambda time: sensor_offset_deg)
        self.sensor_tau = sensor_tau
        self.comparator_noise_deg = comparator_noise_deg
        self.random = random.Random(seed)
        self.step = step
        self.frequency_scale = 1.0

        self.time = 0.0
        self.v1 = vmid
        self.v2 = vmid
        self.phase = 0.0
        self.up = False
        self.down = False
        self.enabled_at = None
        self.divider_running = False
        self.thresholds = []
        self.feedback_edges = []
        self.sensor_level = None
        self.cmp_clk = 0
        self.iq_late = 0
        self.fb = 0
        self.q2 = 0

    # Oscillator
    def frequency(self, band, vctl):
        if self.enabled_at is None or self.time < self.enabled_at + self.bias_start:
            return 0.0
        return self.table.frequency(band, vctl) * self.frequency_scale

    def spacing_error_deg(self, trim):
        """I/Q spacing error, positive when Q lags I by more than 90 degrees."""
        return self.sensor_gain_deg * (trim - 32) + self.sensor_offset(self.time)

    # Divider
    def start_feedback_cycle(self, start, k):
        lengths = [2.0 + (0.5 if index < k else 0.0) for index in range(8)]
        edges = [start]
        for length in lengths:
            edges.append(edges[-1] + length)
        self.thresholds = [
            (edges[2], (("q2", 0),), False),
            (edges[4], (("fb", 0), ("q2", 1)), False),
            (edges[6], (("q2", 0),), False),
            (edges[8], (("fb", 1), ("q2", 1)), True),
        ]

    # Filter
    # vctl is held inside the window, as by the pump's compliance, so that the
    # loop locks only where the target lies within the band's reach.
    def integrate(self, duration, current, hold):
        if duration <= 0:
            return
        if hold:
            decay = math.exp(-duration / self.hold_tau)
            self.v1 = self.vmid + (self.v1 - self.vmid) * decay
            self.v2 = self.vmid + (self.v2 - self.vmid) * decay
            return
        total = self.c1 + self.c2
        common = (self.c1 * self.v1 + self.c2 * self.v2) / total + current * duration / total
        difference = self.v2 - self.v1
        final = current * self.resistance * self.c1 / total
        tau = self.resistance * self.c1 * self.c2 / total
        difference = final + (difference - final) * math.exp(-duration / tau)
        self.v2 = min(max(common + difference * self.c1 / total, VCTL_POINTS[0]), VCTL_POINTS[-1])
        self.v1 = min(max(common - difference * self.c2 / total, VCTL_POINTS[0]), VCTL_POINTS[-1])

    def pump_current(self, hold):
        if hold:
            return 0.0
        return self.icp * (int(self.up) - int(self.down))

    # Detector
    def reference_rising(self):
        if self.down:
            self.down = False
        else:
            self.up = True

    def feedback_rising(self):
        if self.up:
            self.up = False
        else:
            self.down = True

    # One interval between reference edges
    def advance(self, end, edge_level, outputs):
        events = []
        hold = bool(outputs["hold"])
        band = int(outputs["band"])
        trim = int(outputs["trim"])
        k = int(outputs["k"])

        if outputs["en"] and self.enabled_at is None:
            self.enabled_at = self.time
        if not outputs["en"]:
            self.enabled_at = None

        # Divider reset and release
        if outputs["div_rst"]:
            self.divider_running = False
            self.thresholds = []
            for signal in ("fb", "q2"):
                if getattr(self, signal):
                    setattr(self, signal, 0)
                    events.append((self.time, signal, 0))
        elif not self.divider_running:
            self.divider_running = True
            self.thresholds = [(self.phase + 1.0, (("fb", 1), ("q2", 1)), True)]

        # Sensor decision on the rising edge of cmp_clk
        target = self.spacing_error_deg(trim)
        if self.sensor_level is None:
            self.sensor_level = target
        if outputs["cmp_clk"] and not self.cmp_clk:
            noise = self.random.gauss(0.0, self.comparator_noise_deg) if self.comparator_noise_deg else 0.0
            late = int(self.sensor_level + noise > 0)
            if late != self.iq_late:
                self.iq_late = late
                events.append((self.time + 1e-9, "iq_late", late))
        self.cmp_clk = int(outputs["cmp_clk"])

        # Integration with divider edges
        while self.time < end:
            duration = min(self.step, end - self.time)
            current = self.pump_current(hold)
            start = (self.v1, self.v2)
            frequency0 = self.frequency(band, self.v2)
            self.integrate(duration, current, hold)
            frequency1 = self.frequency(band, self.v2)
            average = 0.5 * (frequency0 + frequency1)
            advance = average * duration

            crossing = None
            if self.divider_running and self.thresholds and average > 0:
                threshold, changes, detector = self.thresholds[0]
                if self.phase + advance >= threshold:
                    crossing = (max(threshold - self.phase, 0.0) / average, threshold, changes, detector)

            if crossing is None:
                self.phase += advance
                self.time += duration
            else:
                elapsed, threshold, changes, detector = crossing
                self.v1, self.v2 = start
                self.integrate(elapsed, current, hold)
                self.phase = threshold
                self.time += elapsed
                self.thresholds.pop(0)
                for signal, level in changes:
                    setattr(self, signal, level)
                    events.append((self.time, signal, level))
                if detector:
                    self.feedback_edges.append(self.time)
                    self.feedback_rising()
                    self.start_feedback_cycle(threshold, k)

            decay = math.exp(-(duration if crossing is None else crossing[0]) / self.sensor_tau)
            self.sensor_level = target + (self.sensor_level - target) * decay

        self.time = end
        if edge_level:
            self.reference_rising()
        return events

    # Figures for the checks
    def target_frequency(self, k):
        return (16 + k / 2) / self.reference.period

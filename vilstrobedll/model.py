"""Sampled z-domain model of the core and peripheral loops, fitted to the block benches of one corner."""
import dataclasses
import json
import math

import numpy as np

POSITIONS = 192
PHASES = 12
UNITS = 16
CYCLES_PER_UPDATE = 8
# the PFD takes its enable on a rising input edge and arms on the next falling one, so the enabling
# cycle and the one after it pump nothing
ARMING_CYCLES = 2


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class LoopParameters:
    """Fitted quantities of one corner, in SI units.

    band_delay maps each band to (vctrl samples, line delay samples) with the delay rising in vctrl.
    interpolator_edges holds the measured output edge of positions 0 to 32 (two intervals, the first
    even and the second odd) at the interpolator bench's own frequency, interpolator_hz. detector_flip is
    the separation of fb after the reference at which the decision turns from early to late.
    path_delay is added from the mixed phase to fb; the fit gives it the replica's delay and leaves out
    mixer and converter, which moves where the code locks but not how it gets there. output_offset is
    ckout less fb. quarter_above tells whether the quarter flag is set above v_quarter or below it.
    tap_high is the high time of the line's taps at fin_hz, half the period when None; the core locks
    the line to the period less it, and at another input frequency it keeps its share of the period.
    """

    fin_hz: float
    band_delay: dict
    pump_up: float
    pump_down: float
    capacitance: float
    offset_charge: float
    v_lo: float
    v_hi: float
    v_quarter: float
    v_preset: float
    v_min: float
    v_max: float
    interpolator_edges: list
    interpolator_hz: float
    detector_flip: float
    path_delay: float
    output_offset: float
    noise_rms: float = 1e-12
    leakage_current: float = 0.0
    quarter_above: bool = True
    tap_high: float = None

    def __post_init__(self):
        self.band_delay = {int(band): (np.asarray(v, float), np.asarray(d, float))
                           for band, (v, d) in self.band_delay.items()}
        self.interpolator_edges = [float(t) for t in self.interpolator_edges]
        self.check()
        from scipy.interpolate import PchipInterpolator
        self._curves = {band: PchipInterpolator(v, d) for band, (v, d) in self.band_delay.items()}

    def check(self):
        if sorted(self.band_delay) != [0, 1, 2, 3]:
            raise ModelError(f"band delays for bands {sorted(self.band_delay)}, expected 0 to 3")
        for band, (vctrl, delay) in self.band_delay.items():
            if vctrl.size < 2 or vctrl.shape != delay.shape:
                raise ModelError(f"band {band}: need matching vctrl and delay samples")
            if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(delay) <= 0):
                raise ModelError(f"band {band}: delay must rise with vctrl")
            if np.any(~np.isfinite(delay)) or np.any(delay <= 0):
                raise ModelError(f"band {band}: delay samples must be positive")
        for name in ("fin_hz", "pump_up", "pump_down", "capacitance", "interpolator_hz"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be positive, got {value}")
        if not self.v_min < self.v_max:
            raise ModelError(f"pump compliance {self.v_min} to {self.v_max} V is empty")
        if not self.v_lo < self.v_quarter < self.v_hi:
            raise ModelError(f"window thresholds out of order: lo {self.v_lo}, quarter {self.v_quarter}, "
                             f"hi {self.v_hi}")
        edges = np.asarray(self.interpolator_edges)
        # a non-monotonic step is the interpolator bench's to judge, and the model takes it as measured
        if edges.size != 2 * UNITS + 1 or not np.all(np.isfinite(edges)) \
                or not edges[0] < edges[UNITS] < edges[2 * UNITS]:
            raise ModelError("interpolator edges must be 33 times spanning two rising intervals")
        if not (math.isfinite(self.noise_rms) and self.noise_rms >= 0):
            raise ModelError(f"noise_rms must be zero or positive, got {self.noise_rms}")
        if self.tap_high is not None and not (math.isfinite(self.tap_high)
                                              and 0 < self.tap_high * self.fin_hz < 1):
            raise ModelError(f"tap_high must lie inside the period, got {self.tap_high}")

    def to_json(self):
        values = {field.name: getattr(self, field.name) for field in dataclasses.fields(self)}
        values["band_delay"] = {str(band): [v.tolist(), d.tolist()] for band, (v, d) in self.band_delay.items()}
        return json.dumps(values)

    @classmethod
    def from_json(cls, text):
        values = json.loads(text)
        values["band_delay"] = {int(band): tuple(pair) for band, pair in values["band_delay"].items()}
        return cls(**values)

    def delay(self, vctrl, band):
        """Line delay D(v, b): monotone cubic between samples, straight beyond them."""
        samples, delays = self.band_delay[band]
        v = np.asarray(vctrl, float)
        inside = self._curves[band](np.clip(v, samples[0], samples[-1]))
        low_slope = (delays[1] - delays[0]) / (samples[1] - samples[0])
        high_slope = (delays[-1] - delays[-2]) / (samples[-1] - samples[-2])
        result = inside + np.where(v < samples[0], (v - samples[0]) * low_slope, 0.0)
        result = result + np.where(v > samples[-1], (v - samples[-1]) * high_slope, 0.0)
        return float(result) if np.ndim(result) == 0 else result

    def kdl(self, vctrl, band, dv=1e-3):
        return (self.delay(vctrl + dv, band) - self.delay(vctrl - dv, band)) / (2 * dv)

    def high_time(self, fin_hz=None):
        """High time of the taps at fin_hz (the fitted frequency when None)."""
        period = 1.0 / (fin_hz or self.fin_hz)
        if self.tap_high is None:
            return period / 2
        # the share is rounded so that half the fitted period stays exactly half at every frequency
        return round(self.tap_high * self.fin_hz, 9) * period

    def lock_vctrl(self, band, fin_hz=None):
        """vctrl at which band b settles, or None outside the compliance range.

        The pump takes back the offset charge and leakage of each cycle, so the line settles at
        D = T - tCH + q/I rather than at T - tCH, with tCH the taps' high time and I the pump side
        that opposes q.
        """
        period = 1.0 / (fin_hz or self.fin_hz)
        charge = self.offset_charge + self.leakage_current * period
        current = self.pump_down if charge > 0 else self.pump_up
        target = period - self.high_time(fin_hz) + charge / current
        low, high = self.v_min, self.v_max
        if not self.delay(low, band) <= target <= self.delay(high, band):
            return None
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.delay(middle, band) < target:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def beta(self, band, fin_hz=None):
        """Core gain per cycle Icp K_DL / C at the lock point of a band."""
        vctrl = self.lock_vctrl(band, fin_hz)
        if vctrl is None:
            raise ModelError(f"band {band} does not settle inside the compliance range")
        current = 0.5 * (self.pump_up + self.pump_down)
        return current * self.kdl(vctrl, band) / self.capacitance

    def step_fractions(self):
        """Share of an interval reached at each remainder 0 to 16, for even and for odd intervals."""
        edges = np.asarray(self.interpolator_edges)
        even = (edges[:UNITS + 1] - edges[0]) / (edges[UNITS] - edges[0])
        odd = (edges[UNITS:] - edges[UNITS]) / (edges[2 * UNITS] - edges[UNITS])
        return even, odd


def nominal_parameters(fin_hz=800e6):
    """Typical values for the logic bench: one fit of the model bench at tt on the schematic.

    Every value below comes from the run signoff sim signoff/vilstrobedll.toml model --corner tt on
    the re-ranged line (quarter set towards slow), rounded to the digits shown.
    """
    # delay-line sweep, line delay of each band at the seven window points
    vctrl = [0.5625, 0.5962, 0.6469, 0.7312, 0.8156, 0.8662, 0.9000]
    band_delay = {
        0: (vctrl, [377.2e-12, 384.0e-12, 410.0e-12, 453.2e-12, 525.2e-12, 579.5e-12, 615.8e-12]),
        1: (vctrl, [493.6e-12, 512.8e-12, 545.4e-12, 610.1e-12, 713.3e-12, 783.9e-12, 852.0e-12]),
        2: (vctrl, [660.9e-12, 687.6e-12, 732.4e-12, 832.1e-12, 967.7e-12, 1076.3e-12, 1160.7e-12]),
        3: (vctrl, [904.2e-12, 940.3e-12, 1011.6e-12, 1147.6e-12, 1338.6e-12, 1484.3e-12, 1597.0e-12]),
    }

    # interpolator bench at 800 MHz, output edges of positions 0 to 32
    edges = [0.0, 7.08, 12.18, 18.51, 25.28, 32.12, 39.12, 45.96, 52.58, 59.04, 65.36, 71.71, 77.91, 84.01,
             90.09, 96.28, 104.51, 111.26, 116.34, 122.67, 129.45, 136.29, 143.23, 150.09, 156.73, 163.2,
             169.53, 175.8, 182.03, 188.14, 194.24, 200.45, 208.62]

    return LoopParameters(
        fin_hz=fin_hz,
        band_delay=band_delay,
        # pump deck and the core's ac run
        pump_up=262.57e-6,
        pump_down=260.69e-6,
        capacitance=1.2463e-12,
        # pfd and pump at zero phase error
        offset_charge=1.536e-15,
        # window deck
        v_lo=0.5598,
        v_hi=0.8958,
        v_quarter=0.8118,
        quarter_above=True,
        # loop filter preset and pump compliance
        v_preset=0.5308,
        v_min=0.12,
        v_max=1.65,
        interpolator_edges=[e * 1e-12 for e in edges],
        interpolator_hz=800e6,
        # detector runs and output deck
        detector_flip=2.51e-12,
        path_delay=219.05e-12,
        output_offset=2.51e-12,
        noise_rms=1e-12,
    )


class Loop:
    """The analog side of the closed loop, advanced one control period (8 input cycles) at a time.

    vctrl, fin_hz, reference_delay and noise_rms may be set between periods. reference_delay is the
    delay of the detector's reference pair after the input, so a reference step adds to it.
    """

    def __init__(self, parameters, seed=1):
        self.parameters = parameters
        self.rng = np.random.default_rng(seed)
        self.fin_hz = parameters.fin_hz
        self.noise_rms = parameters.noise_rms
        self.reference_delay = 0.0
        self.vctrl = parameters.v_preset
        self.band = 0
        self.enabled_cycles = 0
        self.pfd_en = False
        self.cycles = 0

    @property
    def period(self):
        return 1.0 / self.fin_hz

    @property
    def armed(self):
        return self.enabled_cycles >= ARMING_CYCLES

    @armed.setter
    def armed(self, value):
        self.enabled_cycles = ARMING_CYCLES if value else 0

    @property
    def tap_high(self):
        return self.parameters.high_time(self.fin_hz)

    def line_delay(self, band=None):
        return self.parameters.delay(self.vctrl, self.band if band is None else band)

    # core

    def core_cycle(self, preset, pfd_en):
        p = self.parameters
        if preset:
            self.vctrl = p.v_preset
            return
        if pfd_en and self.armed:
            # the PFD pairs edges so that a line between T and 2T locks at 2T - tCH
            error = (self.period - self.tap_high) - math.fmod(self.line_delay(), self.period)
            current = p.pump_up if error > 0 else p.pump_down
            self.vctrl += (current / p.capacitance) * error + p.offset_charge / p.capacitance
        self.vctrl += p.leakage_current * self.period / p.capacitance
        self.vctrl = min(max(self.vctrl, p.v_min), p.v_max)

    def window(self):
        p = self.parameters
        quarter = self.vctrl > p.v_quarter if p.quarter_above else self.vctrl < p.v_quarter
        return self.vctrl > p.v_hi, self.vctrl < p.v_lo, quarter

    # peripheral

    def line_phase(self, index):
        """Edge of line phase index (0 to 12) after the input edge, phase 12 being phase 0 a period on.

        Phases 6 to 11 are the taps' falling edges, which start from the taps' high time.
        """
        delay = self.line_delay()
        return (0.0, self.tap_high, self.period)[index // 6] + (index % 6) * delay / 6

    def mixer_phase(self, sel_even, sel_odd, therm):
        """Mixer output phase from the selects and thermometer as the muxes and DAC receive them."""
        even = [2 * k for k in range(6) if sel_even >> k & 1]
        odd = [2 * k + 1 for k in range(6) if sel_odd >> k & 1]
        weight = bin(therm & 0xFFFF).count("1")
        if not even and not odd:
            raise ModelError("neither mux has a select")
        if len(even) == 1 and len(odd) == 1 and (odd[0] - even[0]) % PHASES in (1, PHASES - 1):
            interval = even[0] if (odd[0] - even[0]) % PHASES == 1 else odd[0]
            remainder = weight if interval % 2 == 0 else UNITS - weight
            fractions = self.parameters.step_fractions()[interval % 2]
            start = self.line_phase(interval)
            return start + fractions[remainder] * (self.line_phase(interval + 1) - start)
        # anything else mixes the selected phases by current, as a circular mean
        vectors = []
        for phases, share in ((even, UNITS - weight), (odd, weight)):
            for index in phases:
                angle = 2 * math.pi * self.line_phase(index) / self.period
                vectors.append(share / len(phases) * np.exp(1j * angle))
        total = sum(vectors)
        if abs(total) < 1e-9:
            raise ModelError("the selected phases cancel at the mixer")
        return (np.angle(total) / (2 * math.pi)) % 1.0 * self.period

    def output_phase(self, sel_even, sel_odd, therm, at="fb"):
        """fb (or ckout) edge after the input edge, folded into one period."""
        phase = self.mixer_phase(sel_even, sel_odd, therm) + self.parameters.path_delay
        if at == "ckout":
            phase += self.parameters.output_offset
        elif at != "fb":
            raise ModelError(f"no output {at}")
        return phase % self.period

    def decision(self, phase):
        t_flip = -self.parameters.detector_flip
        noise = self.rng.normal(0.0, self.noise_rms) if self.noise_rms > 0 else 0.0
        error = phase - self.reference_delay + t_flip + noise
        error = (error + self.period / 2) % self.period - self.period / 2
        return error > 0

    # one control period

    def control_period(self, band, preset, pfd_en, sel_even, sel_odd, therm):
        """Advance 8 input cycles with the logic outputs held, returning (late, hi, lo, quarter).

        The flags are those the sampling flops hold at the next clk_ctrl edge. The window comparators
        decide on the clk_ctrl edge that starts the period, so they show vctrl as it was then, and late
        is the detector's decision on this period's code.
        """
        if band not in (0, 1, 2, 3):
            raise ModelError(f"band {band} outside 0 to 3")
        hi, lo, quarter = self.window()
        self.band = band
        for cycle in range(CYCLES_PER_UPDATE):
            enabled = bool(pfd_en) and not preset
            self.core_cycle(bool(preset), enabled)
            self.enabled_cycles = self.enabled_cycles + 1 if enabled else 0
            self.cycles += 1
        phase = self.output_phase(sel_even, sel_odd, therm)
        late = self.decision(phase)
        return bool(late), bool(hi), bool(lo), bool(quarter)


# comparison with the transistor loop

def _trace_arrays(trace):
    if isinstance(trace, np.ndarray) and trace.dtype.names:
        time = np.asarray(trace["time_ps"], float) * 1e-12
        position = np.asarray(trace["position"], int)
        cash = np.asarray(trace["cash"], int)
    else:
        time, position, cash = (np.asarray(column) for column in zip(*trace))
        time, position, cash = time.astype(float), position.astype(int), cash.astype(int)
    if time.size == 0 or np.any(np.diff(time) <= 0):
        raise ModelError("a trace needs records at rising times")
    return time, position, cash


def _wrap(difference):
    return (np.asarray(difference) + POSITIONS // 2) % POSITIONS - POSITIONS // 2


def relock_and_shift(trace, step_time, window=16, coin_span=3, hold=8):
    """Relock time (s) and code shift (steps) of a trace of (time s, position, cash) records.

    Relock is the time from the step until the position stays within one coin span of its final
    value with no further cash change. The code shift is the mean position over the last window
    records less the mean over the window records before the step.
    """
    time, position, cash = _trace_arrays(trace)
    before = np.flatnonzero(time < step_time)
    after = np.flatnonzero(time >= step_time)
    if before.size < window or after.size < max(window, hold):
        raise ModelError(f"need {window} records before the step and {max(window, hold)} after it")
    reference = position[before[-1]]
    unwrapped = reference + _wrap(position - reference)
    shift = float(np.mean(unwrapped[after[-window:]]) - np.mean(unwrapped[before[-window:]]))
    final = float(np.mean(unwrapped[after[-window:]]))
    held = (np.abs(unwrapped - final) <= coin_span) & (cash == cash[after[-1]])
    first = after[-1]
    while first > after[0] and held[first - 1]:
        first -= 1
    if not held[after[-1]] or after[-1] - first + 1 < hold:
        raise ModelError("the trace does not hold its final code for a window before its end")
    return float(time[first] - step_time), shift


def model_error_pct(model_trace, transistor_trace, step_time, window=16):
    """The larger of the relative differences in relock time and in code shift, in percent.

    Each trace is the structured array of measure.read_trace (time in ps) or a sequence of
    (time s, position, cash) records; step_time is in seconds. window is the number of records in
    each mean of the code shift.
    """
    model_relock, model_shift = relock_and_shift(model_trace, step_time, window=window)
    transistor_relock, transistor_shift = relock_and_shift(transistor_trace, step_time, window=window)
    if transistor_relock <= 0 or transistor_shift == 0:
        raise ModelError("the transistor trace shows no relock to compare with")
    relock_error = abs(model_relock - transistor_relock) / transistor_relock
    shift_error = abs(model_shift - transistor_shift) / abs(transistor_shift)
    return 100.0 * max(relock_error, shift_error)

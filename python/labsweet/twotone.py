# ---------------------------------------------------------------------------
# twotone.py  Two-tone IM3, tone gain and tone power
# ---------------------------------------------------------------------------
"""Two-tone analysis of a transient waveform.

The ngspice time grid is not uniform, so the waveform is first interpolated
with a cubic spline onto a uniform grid spanning [t0, t0 + window), the end
point excluded. The window must hold an integer number of periods of the tone
spacing and put both tones on FFT bins. The FFT is then taken with a
rectangular window, and amplitudes are read from single bins.

IM3 is quoted in dBc against the weaker of the two tones at the same node,
and the worse (higher) of the two products is reported. The tone gain is the
smaller of the two per-tone gains.

The largest time step inside the window must not exceed 1/16 of the period of
the upper IM3 product (28 ps for tones at 2.0 and 2.1 GHz), otherwise the
spline error rises towards the IM3 floor and the analysis is refused.

The power delivered into a port at each tone is Re(V I*)/2, from the phasors
of the port voltage and of the current into the port (the current in the
source resistor). It cannot exceed the power available from the source. The
squared voltage over a resistance is the delivered power only where the port
is that resistance.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from .waveform import check_scale, check_span

F1                    = 2.0e9
F2                    = 2.1e9
BIN_TOLERANCE         = 1e-6
OVERSAMPLING          = 64
MIN_POINTS_PER_PERIOD = 16
MAX_SAMPLES           = 1 << 22
SPLINE_MARGIN         = 8


# ------------------------------------------------------------------ results
@dataclass(frozen=True)
class ToneAmplitudes:
    f1: float
    f2: float
    tone_f1: float
    tone_f2: float
    product_2f1_f2: float
    product_2f2_f1: float

    @property
    def reference(self) -> float:
        return min(self.tone_f1, self.tone_f2)

    @property
    def product_low(self) -> float:
        return self.product_2f1_f2 if self.f1 < self.f2 else self.product_2f2_f1

    @property
    def product_high(self) -> float:
        return self.product_2f2_f1 if self.f1 < self.f2 else self.product_2f1_f2

    @property
    def im3_low_dbc(self) -> float:
        return ratio_db(self.product_low, self.reference)

    @property
    def im3_high_dbc(self) -> float:
        return ratio_db(self.product_high, self.reference)

    @property
    def im3_dbc(self) -> float:
        return max(self.im3_low_dbc, self.im3_high_dbc)


@dataclass(frozen=True)
class TwoToneResult:
    input: ToneAmplitudes
    output: ToneAmplitudes
    rload: float

    @property
    def im3_dbc(self) -> float:
        return self.output.im3_dbc

    @property
    def im3_low_dbc(self) -> float:
        return self.output.im3_low_dbc

    @property
    def im3_high_dbc(self) -> float:
        return self.output.im3_high_dbc

    @property
    def tone_gain_db(self) -> float:
        return tone_gain_db(self.input, self.output)

    @property
    def pin_dbm(self) -> float:
        return mean_tone_power_dbm(self.input, self.rload)

    @property
    def pout_dbm(self) -> float:
        return mean_tone_power_dbm(self.output, self.rload)


@dataclass(frozen=True)
class TonePower:
    f1: float
    f2: float
    tone_f1: float
    tone_f2: float

    @property
    def tone_f1_dbm(self) -> float:
        return watts_to_dbm(self.tone_f1)

    @property
    def tone_f2_dbm(self) -> float:
        return watts_to_dbm(self.tone_f2)


# ------------------------------------------------------------------ window checks
def coherent_bins(f1: float, f2: float, window: float) -> tuple[int, int]:
    if not (f1 > 0 and f2 > 0 and window > 0):
        raise ValueError("tone frequencies and window must be positive")
    if f1 == f2:
        raise ValueError(f"tones must differ (both at {f1:.6g} Hz)")
    if 2 * min(f1, f2) <= max(f1, f2):
        raise ValueError(f"lower IM3 product 2*{min(f1, f2):.6g} - {max(f1, f2):.6g} Hz is not positive")

    spacing = abs(f2 - f1)
    periods = spacing * window
    if round(periods) < 1 or abs(periods - round(periods)) > BIN_TOLERANCE:
        raise ValueError(
            f"window {window:.6g} s holds {periods:.6g} periods of the {spacing:.6g} Hz "
            f"tone spacing; it must be a whole multiple of {1 / spacing:.6g} s"
        )

    bins = []
    for frequency in (f1, f2):
        cycles = frequency * window
        if abs(cycles - round(cycles)) > BIN_TOLERANCE:
            raise ValueError(
                f"tone {frequency:.6g} Hz is not on an FFT bin of a {window:.6g} s "
                f"window ({cycles:.6g} cycles)"
            )
        bins.append(int(round(cycles)))
    return bins[0], bins[1]


# ------------------------------------------------------------------ resampling
def resample_uniform(
    time: np.ndarray, values: np.ndarray, t0: float, window: float, samples: int
) -> np.ndarray:
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1:
        raise ValueError(f"time and values differ in shape ({time.shape} against {values.shape})")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds NaN or infinite values")
    check_scale(time, label="time")
    check_span(time, t0, t0 + window)
    if samples < 4:
        raise ValueError(f"{samples} samples are too few")

    first = max(int(np.searchsorted(time, t0, side="right")) - 1 - SPLINE_MARGIN, 0)
    last = min(int(np.searchsorted(time, t0 + window, side="left")) + 1 + SPLINE_MARGIN, len(time))
    if last - first < 4:
        raise ValueError("fewer than 4 time points cover the window")
    spline = CubicSpline(time[first:last], values[first:last])
    grid = t0 + window * np.arange(samples) / samples
    return spline(grid)


def default_samples(time: np.ndarray, t0: float, window: float, top: float) -> int:
    inside = (time >= t0) & (time <= t0 + window)
    steps = np.diff(time[inside])
    native = math.ceil(window / np.median(steps)) if len(steps) else 0
    samples = max(math.ceil(window * OVERSAMPLING * top), native)
    return min(samples + samples % 2, MAX_SAMPLES)


def check_step(time: np.ndarray, t0: float, window: float, top: float) -> None:
    first = max(int(np.searchsorted(time, t0, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, t0 + window, side="left")) + 1, len(time))
    largest = float(np.max(np.diff(time[first:last])))
    limit = 1 / (MIN_POINTS_PER_PERIOD * top)
    if largest > limit:
        raise ValueError(
            f"time step up to {largest:.4g} s in the window is too coarse for "
            f"{top:.6g} Hz; limit the transient step to {limit:.4g} s"
        )


# ------------------------------------------------------------------ spectrum
def tone_phasors(
    time: np.ndarray,
    values: np.ndarray,
    t0: float,
    window: float,
    f1: float = F1,
    f2: float = F2,
    samples: int | None = None,
) -> np.ndarray:
    """Peak phasors at f1, f2, 2*f1 - f2 and 2*f2 - f1, in that order."""
    bin1, bin2 = coherent_bins(f1, f2, window)
    time = np.asarray(time, dtype=float)
    check_scale(time, label="time")
    check_span(time, t0, t0 + window)
    top = 2 * max(f1, f2) - min(f1, f2)
    check_step(time, t0, window, top)
    if samples is None:
        samples = default_samples(time, t0, window, top)

    bins = (bin1, bin2, 2 * bin1 - bin2, 2 * bin2 - bin1)
    if max(bins) >= samples // 2:
        raise ValueError(f"{samples} samples put {top:.6g} Hz above the Nyquist bin")

    uniform = resample_uniform(time, values, t0, window, samples)
    spectrum = np.fft.rfft(uniform) * 2 / samples
    return spectrum[list(bins)]


def tone_amplitudes(
    time: np.ndarray,
    values: np.ndarray,
    t0: float,
    window: float,
    f1: float = F1,
    f2: float = F2,
    samples: int | None = None,
) -> ToneAmplitudes:
    phasors = tone_phasors(time, values, t0, window, f1, f2, samples)
    return ToneAmplitudes(f1, f2, *(float(abs(phasor)) for phasor in phasors))


def delivered_tone_power(
    time: np.ndarray,
    voltage: np.ndarray,
    current: np.ndarray,
    t0: float,
    window: float,
    f1: float = F1,
    f2: float = F2,
    samples: int | None = None,
) -> TonePower:
    """Average power per tone into a port, from its voltage and the current into it."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != time.shape or current.shape != time.shape:
        raise ValueError(
            f"time, voltage and current differ in shape ({time.shape}, {voltage.shape}, {current.shape})"
        )
    volts = tone_phasors(time, voltage, t0, window, f1, f2, samples)
    amperes = tone_phasors(time, current, t0, window, f1, f2, samples)
    power = 0.5 * np.real(volts[:2] * np.conj(amperes[:2]))
    return TonePower(f1, f2, float(power[0]), float(power[1]))


def analyze_two_tone(
    time: np.ndarray,
    v_in: np.ndarray,
    v_out: np.ndarray,
    t0: float,
    window: float,
    f1: float = F1,
    f2: float = F2,
    rload: float = 50.0,
    samples: int | None = None,
) -> TwoToneResult:
    if not rload > 0:
        raise ValueError(f"resistance must be positive, got {rload}")
    return TwoToneResult(
        input=tone_amplitudes(time, v_in, t0, window, f1, f2, samples),
        output=tone_amplitudes(time, v_out, t0, window, f1, f2, samples),
        rload=rload,
    )


# ------------------------------------------------------------------ figures
def ratio_db(amplitude: float, reference: float) -> float:
    if not reference > 0:
        raise ValueError("reference tone amplitude is zero")
    if amplitude <= 0:
        return -math.inf
    return 20 * math.log10(amplitude / reference)


def tone_gain_db(tones_in: ToneAmplitudes, tones_out: ToneAmplitudes) -> float:
    return min(
        ratio_db(tones_out.tone_f1, tones_in.tone_f1),
        ratio_db(tones_out.tone_f2, tones_in.tone_f2),
    )


def watts_to_dbm(power: float) -> float:
    if not power > 0:
        raise ValueError(f"tone power {power:.4g} W is not positive, so no power flows into the port")
    return 10 * math.log10(power / 1e-3)


def available_power_dbm(emf: float, resistance: float = 50.0) -> float:
    """Power available from a source of peak EMF behind a resistance."""
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    return watts_to_dbm(emf**2 / (8 * resistance))


def tone_power_dbm(amplitude: float, resistance: float = 50.0) -> float:
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    power = amplitude**2 / (2 * resistance)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf


def mean_tone_power_dbm(tones: ToneAmplitudes, resistance: float = 50.0) -> float:
    if not resistance > 0:
        raise ValueError(f"resistance must be positive, got {resistance}")
    power = (tones.tone_f1**2 + tones.tone_f2**2) / (4 * resistance)
    return 10 * math.log10(power / 1e-3) if power > 0 else -math.inf

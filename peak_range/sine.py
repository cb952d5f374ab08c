"""The sine bench's numbers: amplitude distortion by coherent FFT, the ladder, DLDR and DFDR (row 4).

The bench (peak_range.benches.run_sine, benches/sine.sp) finds the 1 kHz span
in one ngspice launch, gives Vo, the band noise, the small-signal
transconductance G at 1 kHz and the held source's current at A = 0, then
steps the sine amplitude A over a fixed ladder and writes each waveform on a
fixed grid. Here numpy reads, per rung, the distortion referred to the input,
and interpolates the amplitudes of DLDR and DFDR on the ladder. G is compared
with G X_in, X_in the FFT bin of v(IN) - Vo, never with G A: G is the response
to a cosine and the input is a sine. SI units throughout.
"""

from __future__ import annotations

import math
import numbers
from typing import NamedTuple

import numpy as np

F_SINE_HZ = 1e3
PERIODS = 8                  # the FFT's window, whole periods
SETTLE_PERIODS = 2           # simulated before the window
POINTS_PER_PERIOD = 1024
LADDER_RUNGS = 16
LADDER_FIRST_V, LADDER_LAST_V = 0.5e-3, 40e-3
DISTORTION_2PCT = 0.02
GRID_TOLERANCE = 1e-3  # of a step: wrdata keeps numdgt digits


class SineError(ValueError):
    """Missing or garbled input to the sine bench's numbers."""


def _real(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(float(value)):
        raise SineError(f"{name} must be a finite real number, got {value!r}")
    return float(value)


def _positive(name: str, value) -> float:
    number = _real(name, value)
    if number <= 0:
        raise SineError(f"{name} must be above zero, got {value!r}")
    return number


def _count(name: str, value, least: int) -> int:
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise SineError(f"{name} must be a whole number of at least {least}, got {value!r}")
    return int(value)


def _samples(name: str, values, count: int) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise SineError(f"{name} must be one column of samples, got shape {array.shape}")
    if len(array) != count:
        raise SineError(f"{name} holds {len(array)} samples; the FFT's window needs exactly {count}")
    if not np.all(np.isfinite(array)):
        raise SineError(f"{name} holds a sample that is not finite")
    return array


def distortion_of(i_a, vin_v, vo_v, g_s, amplitude_v, dc0_a, periods: int = PERIODS,
                  points_per_period: int = POINTS_PER_PERIOD) -> float:
    """Amplitude distortion referred to the input, from one window of whole periods.

    i_a: the current into the held source; vin_v: v(IN), on the same fixed grid;
    g_s: the complex transconductance at the sine's frequency from .ac (current
    into the held source over v(IN)); dc0_a: the held source's current at A = 0.
    With X the FFT of i_a over N samples and X_in the fundamental's bin of
    vin_v - vo_v, it is
    sqrt(H_0^2 + (|X_1 - G X_in|^2 + sum_k>=2 |X_k|^2) (2/N)^2 / 2) / (|G| A / sqrt 2),
    H_0 = X_0/N - dc0_a, the sum over the harmonic bins below Nyquist.
    """
    periods = _count("periods", periods, 1)
    points_per_period = _count("points_per_period", points_per_period, 3)  # the fundamental below Nyquist
    count = periods * points_per_period
    current = _samples("i_a", i_a, count)
    vin = _samples("vin_v", vin_v, count)
    vo = _real("vo_v", vo_v)
    if not isinstance(g_s, numbers.Complex) or isinstance(g_s, bool):
        raise SineError(f"g_s must be a complex number, got {g_s!r}")
    g = complex(g_s)
    if not (math.isfinite(g.real) and math.isfinite(g.imag)) or g == 0:
        raise SineError(f"g_s must be finite and not zero, got {g_s!r}")
    amplitude = _positive("amplitude_v", amplitude_v)
    dc0 = _real("dc0_a", dc0_a)

    x = np.fft.fft(current)
    x_in = np.fft.fft(vin - vo)[periods]
    h0_a = x[0].real / count - dc0
    departure = abs(x[periods] - g * x_in) ** 2
    harmonics = x[np.arange(2 * periods, (count + 1) // 2, periods)]  # 2f, 3f, ... below Nyquist
    rest = departure + float(np.sum(np.abs(harmonics) ** 2))
    rms_a = math.sqrt(h0_a ** 2 + rest * (2 / count) ** 2 / 2)
    return rms_a / (abs(g) * amplitude / math.sqrt(2))


def ladder_v() -> np.ndarray:
    """The sine amplitudes of one run: 16 from 0.5 to 40 mV peak, logarithmic."""
    return np.logspace(math.log10(LADDER_FIRST_V), math.log10(LADDER_LAST_V), LADDER_RUNGS)


class Crossing(NamedTuple):
    amplitude_v: float
    note: str  # empty where the crossing lies on the ladder


def _ladder(amplitudes, values, name: str) -> tuple[np.ndarray, np.ndarray]:
    a = np.asarray(amplitudes, dtype=float)
    v = np.asarray(values, dtype=float)
    if a.ndim != 1 or a.shape != v.shape or len(a) < 2:
        raise SineError(f"a ladder needs matching amplitude and {name} columns of two rungs or more")
    if not (np.all(np.isfinite(a)) and np.all(a > 0) and np.all(np.isfinite(v)) and np.all(v > 0)):
        raise SineError(f"a ladder's amplitudes and {name} must be finite and above zero (log-log)")
    if np.any(np.diff(a) <= 0):
        raise SineError("a ladder's amplitudes must rise")
    return a, v


def _crossing(a: np.ndarray, v: np.ndarray, target: float) -> tuple[float, str]:
    """Where v first reaches target going up the ladder, in log-log: (amplitude, "inside" | "below" | "above")."""
    reached = np.flatnonzero(v >= target)
    if not len(reached):
        return float(a[-1]), "above"
    k = int(reached[0])
    if k == 0:
        return float(a[0]), "inside" if v[0] == target else "below"
    x0, x1 = math.log(a[k - 1]), math.log(a[k])
    y0, y1 = math.log(v[k - 1]), math.log(v[k])
    return float(math.exp(x0 + (math.log(target) - y0) * (x1 - x0) / (y1 - y0))), "inside"


def two_percent_amplitude_v(amplitudes, distortions) -> Crossing:
    """The amplitude where the distortion first reaches 2%; off the ladder, the ladder's end and a note."""
    a, d = _ladder(amplitudes, distortions, "distortions")
    amplitude, where = _crossing(a, d, DISTORTION_2PCT)
    if where == "below":
        return Crossing(amplitude, f"distortion is {d[0] * 100:.4g}% at the ladder's first rung "
                                   f"({a[0] * 1e3:.4g} mV), past 2%; a2pct_mv is read there")
    if where == "above":
        return Crossing(amplitude, f"distortion is {d[-1] * 100:.4g}% at the ladder's last rung "
                                   f"({a[-1] * 1e3:.4g} mV), under 2%; a2pct_mv is read there")
    return Crossing(amplitude, "")


def dfdr_amplitude_v(amplitudes, distortions, vn_v) -> Crossing:
    """The amplitude where the input-referred distortion rms, dist A/sqrt 2, first equals the noise vn_v."""
    a, d = _ladder(amplitudes, distortions, "distortions")
    vn = _positive("vn_v", vn_v)
    rms = d * a / math.sqrt(2)
    amplitude, where = _crossing(a, rms, vn)
    if where == "below":
        return Crossing(amplitude, f"the distortion rms is {rms[0] * 1e6:.4g} uV at the ladder's first rung "
                                   f"({a[0] * 1e3:.4g} mV), past the noise's {vn * 1e6:.4g} uV; "
                                   "dfdr_db is read there")
    if where == "above":
        return Crossing(amplitude, f"the distortion rms is {rms[-1] * 1e6:.4g} uV at the ladder's last rung "
                                   f"({a[-1] * 1e3:.4g} mV), under the noise's {vn * 1e6:.4g} uV; "
                                   "dfdr_db is read there")
    return Crossing(amplitude, "")


def dynamic_range_db(amplitude_v, vn_v) -> float:
    """10 log10((A^2/2) / vn^2): the sine's power over the noise's."""
    amplitude = _positive("amplitude_v", amplitude_v)
    vn = _positive("vn_v", vn_v)
    return 10 * math.log10((amplitude ** 2 / 2) / vn ** 2)


def waveform_window(data, f_hz: float = F_SINE_HZ, settle_periods: int = SETTLE_PERIODS, periods: int = PERIODS,
                    points_per_period: int = POINTS_PER_PERIOD) -> tuple[np.ndarray, np.ndarray]:
    """(i_a, vin_v) of the window from a table of time, i(vhold), v(in) on the linearized grid.

    The table holds every grid point from 0 to the end, both ends included; the
    window is the last `periods` periods without the end point (which repeats
    the window's first phase). A table off that grid is refused, not resampled.
    """
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 3:
        raise SineError(f"expected three columns (time, i(vhold), v(in)), found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise SineError("a value is not finite")
    rows = (settle_periods + periods) * points_per_period + 1
    if data.shape[0] != rows:
        raise SineError(f"{data.shape[0]} time points where the fixed grid has {rows} (linearize before wrdata)")
    step_s = 1 / (f_hz * points_per_period)
    grid_s = np.arange(rows) * step_s
    if np.max(np.abs(data[:, 0] - grid_s)) > GRID_TOLERANCE * step_s:
        raise SineError(f"the time points are not the fixed grid of {step_s:.6g} s")
    window = slice(settle_periods * points_per_period, (settle_periods + periods) * points_per_period)
    return data[window, 1], data[window, 2]

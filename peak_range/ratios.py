"""Performance ratios and the two dynamic ranges.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section VI: SNR, DNR and SDR (Equations 10 to 12), the distortion-free dynamic
range, SNR where DNR = 1 (Equation 13), and the distortion-limited dynamic
range, SNR where SDR = SDR_min (Equation 14). 2% amplitude distortion is
SDR_min = 1/0.02^2 = 2500.

The noise is the sinh law's total, kT/(2 kappa C) with kT = q Ut; in unity
feedback the output noise is the input-referred noise. SI units throughout.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable

from peak_range.distortion import (
    DISTRIBUTIONS,
    SINE_AMPLITUDE_PER_SIGMA,
    UNIFORM_HALF_SPAN_PER_SIGMA,
    mean_square_distortion_v2,
)
from peak_range.noise import total_output_noise_v2
from peak_range.inputs import positive as _positive
from peak_range.inputs import real as _real
from peak_range.inputs import steps as _steps
# root finder, also reached as ratios.find_root
from peak_range.roots import RootNotBracketed, RootNotConverged, bisection, find_root  # noqa: F401

SDR_MIN_2PCT = 1.0 / 0.02**2

# The search for sigma runs over kappa sigma/Ut from 1e-6 to 10, in log space.
SEARCH_LO_UT_PER_KAPPA = 1e-6
SEARCH_HI_UT_PER_KAPPA = 10.0


def _not_negative(name: str, value) -> float:
    number = _real(name, value)
    if number < 0.0:
        raise ValueError(f"{name} must not be negative, got {value!r}")
    return number


def snr(sigma_v: float, noise_v2: float) -> float:
    """Signal-to-noise ratio sigma^2 / V^2_in,n (Equation 10)."""
    return _positive("sigma_v", sigma_v) ** 2 / _positive("noise_v2", noise_v2)


def dnr(distortion_v2: float, noise_v2: float) -> float:
    """Distortion-to-noise ratio V^2_in,d / V^2_in,n (Equation 11)."""
    return _not_negative("distortion_v2", distortion_v2) / _positive("noise_v2", noise_v2)


def sdr(sigma_v: float, distortion_v2: float) -> float:
    """Signal-to-distortion ratio sigma^2 / V^2_in,d (Equation 12)."""
    return _positive("sigma_v", sigma_v) ** 2 / _positive("distortion_v2", distortion_v2)


def to_db(ratio: float) -> float:
    """A power ratio in dB, 10 log10(ratio)."""
    return 10.0 * math.log10(_positive("ratio", ratio))


@dataclass(frozen=True)
class RangeResult:
    """A dynamic range and the input that sets it.

    sigma_v is the input's rms at the limit; amplitude_v its peak (sqrt(2)
    sigma for the sine, sqrt(3) sigma for the uniform, None for the normal,
    which has none); ratio the SNR there, db the same in dB; steps the
    bisection steps taken.
    """

    kind: str
    sigma_v: float
    amplitude_v: float | None
    ratio: float
    db: float
    steps: int


def _amplitude_v(kind: str, sigma_v: float) -> float | None:
    if kind == "sine":
        return SINE_AMPLITUDE_PER_SIGMA * sigma_v
    if kind == "uniform":
        return UNIFORM_HALF_SPAN_PER_SIGMA * sigma_v
    return None


def _validated(kind, kappa, c_f, ut_v, max_steps) -> tuple[float, float, float, int]:
    if not isinstance(kind, str) or kind not in DISTRIBUTIONS:
        raise ValueError(f"unknown input distribution {kind!r}; known: {', '.join(DISTRIBUTIONS)}")
    kappa = _real("kappa", kappa)
    if not 0.0 < kappa <= 1.0:
        raise ValueError(f"kappa must lie in (0, 1], got {kappa!r}")
    return kappa, _positive("c_f", c_f), _positive("ut_v", ut_v), _steps(max_steps)


def _range_at(kind: str, kappa: float, c_f: float, ut_v: float, max_steps: int,
              log_gap: Callable[[float, float], float]) -> RangeResult:
    """Solve log_gap(sigma, noise) = 0 for sigma, then SNR there.

    The search variable is log(sigma / (0.1 of the bracket's bottom)), which
    stays above 2.3 over the bracket, so that rel_tol is a relative step in
    sigma wherever the root lies.
    """
    noise_v2 = total_output_noise_v2(kappa, c_f, ut_v=ut_v)
    origin_v = 0.1 * SEARCH_LO_UT_PER_KAPPA * ut_v / kappa
    x, steps = bisection(
        lambda x: log_gap(origin_v * math.exp(x), noise_v2),
        math.log(SEARCH_LO_UT_PER_KAPPA * ut_v / kappa / origin_v),
        math.log(SEARCH_HI_UT_PER_KAPPA * ut_v / kappa / origin_v),
        max_steps, 1e-10,
    )
    sigma_v = origin_v * math.exp(x)
    ratio = snr(sigma_v, noise_v2)
    return RangeResult(kind=kind, sigma_v=sigma_v, amplitude_v=_amplitude_v(kind, sigma_v),
                       ratio=ratio, db=to_db(ratio), steps=steps)


def dfdr(kind: str, kappa: float, c_f: float, ut_v: float, max_steps: int = 200) -> RangeResult:
    """Distortion-free dynamic range: SNR at the sigma where DNR = 1 (Equation 13)."""
    kappa, c_f, ut_v, max_steps = _validated(kind, kappa, c_f, ut_v, max_steps)

    def log_dnr(sigma_v: float, noise_v2: float) -> float:
        return math.log(dnr(mean_square_distortion_v2(sigma_v, kind, kappa, ut_v), noise_v2))

    return _range_at(kind, kappa, c_f, ut_v, max_steps, log_dnr)


def dldr(kind: str, kappa: float, c_f: float, ut_v: float, sdr_min: float = SDR_MIN_2PCT,
         max_steps: int = 200) -> RangeResult:
    """Distortion-limited dynamic range: SNR at the sigma where SDR = sdr_min (Equation 14)."""
    kappa, c_f, ut_v, max_steps = _validated(kind, kappa, c_f, ut_v, max_steps)
    log_sdr_min = math.log(_positive("sdr_min", sdr_min))

    def log_sdr_gap(sigma_v: float, noise_v2: float) -> float:
        distortion_v2 = mean_square_distortion_v2(sigma_v, kind, kappa, ut_v)
        return math.log(sdr(sigma_v, distortion_v2)) - log_sdr_min

    return _range_at(kind, kappa, c_f, ut_v, max_steps, log_sdr_gap)

"""Shot noise of the self-biased transconductor in unity feedback.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section IV: each device carries the shot noise 2 q I (Equation 4); the two
are independent, so the output current noise is 2 q Isum, seen through
Gout = kappa Isum / Ut and the integrating capacitor C (Equation 5). Its
integral over all frequencies is kT/(2 kappa C) (Equation 6), whatever Isum.

SI units throughout: amperes, volts, farads, hertz, kelvin.
"""

from __future__ import annotations

import math
import numbers

from peak_range.physics import BOLTZMANN_J_PER_K, ELECTRON_CHARGE_C
from peak_range.inputs import kappa as _kappa
from peak_range.inputs import positive as _positive
from peak_range.inputs import real as _real


def _thermal_energy_j(temp_k, ut_v) -> float:
    """kT from exactly one of a temperature or a thermal voltage (kT = q Ut)."""
    if (temp_k is None) == (ut_v is None):
        raise ValueError("give exactly one of temp_k or ut_v")
    if temp_k is not None:
        return BOLTZMANN_J_PER_K * _positive("temp_k", temp_k)
    return ELECTRON_CHARGE_C * _positive("ut_v", ut_v)


def shot_noise_a2_hz(current_a: float) -> float:
    """One-sided shot-noise density 2 q I in A^2/Hz (Equation 4)."""
    current = _real("current_a", current_a)
    if current < 0.0:
        raise ValueError(f"current_a must not be negative, got {current_a!r}")
    return 2.0 * ELECTRON_CHARGE_C * current


def output_noise_psd_v2_hz(freq_hz: float, isum_a: float, kappa: float, c_f: float,
                           ut_v: float) -> float:
    """Output voltage noise density in V^2/Hz at freq_hz (Equation 5).

    S_I = 2 q Isum over Gout^2, rolled off by the pole at Gout/(2 pi C),
    with Gout = kappa Isum / Ut.
    """
    freq = _real("freq_hz", freq_hz)
    if freq < 0.0:
        raise ValueError(f"freq_hz must not be negative, got {freq_hz!r}")
    isum = _positive("isum_a", isum_a)
    kappa = _kappa(kappa)
    c = _positive("c_f", c_f)
    ut = _positive("ut_v", ut_v)
    g_out_s = kappa * isum / ut
    omega = 2.0 * math.pi * freq
    return shot_noise_a2_hz(isum) / g_out_s**2 / (1.0 + (omega * c / g_out_s) ** 2)


def total_output_noise_v2(kappa: float, c_f: float, temp_k: float | None = None,
                          ut_v: float | None = None) -> float:
    """Mean-square output noise kT/(2 kappa C) in V^2 (Equation 6).

    Give exactly one of temp_k or ut_v; with ut_v, kT = q Ut.
    """
    kappa = _kappa(kappa)
    c = _positive("c_f", c_f)
    kt_j = _thermal_energy_j(temp_k, ut_v)
    return kt_j / (2.0 * kappa * c)


def band_noise_v2(f1_hz: float, f2_hz: float, fc_hz: float, kappa: float, c_f: float,
                  temp_k: float | None = None, ut_v: float | None = None) -> float:
    """Output noise in V^2 from f1_hz to f2_hz, the integral of Equation 5 over that band.

    kT/(2 kappa C) (2/pi) (atan(f2/fc) - atan(f1/fc)), fc = Gout/(2 pi C) the
    corner frequency. f2_hz may be math.inf (the whole band above f1).
    """
    f1 = _real("f1_hz", f1_hz)
    if f1 < 0.0:
        raise ValueError(f"f1_hz must not be negative, got {f1_hz!r}")
    if isinstance(f2_hz, bool) or not isinstance(f2_hz, numbers.Real) or math.isnan(f2_hz):
        raise ValueError(f"f2_hz must be a real number, got {f2_hz!r}")
    f2 = float(f2_hz)
    if f2 <= f1:
        raise ValueError(f"f2_hz must be above f1_hz, got f1 {f1_hz!r} and f2 {f2_hz!r}")
    fc = _positive("fc_hz", fc_hz)
    total_v2 = total_output_noise_v2(kappa, c_f, temp_k=temp_k, ut_v=ut_v)
    return total_v2 * (2.0 / math.pi) * (math.atan(f2 / fc) - math.atan(f1 / fc))

"""The distortion integral of Equation 9 as a power series, derived in sympy.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators:
Section V, Equation 9, the input-referred distortion of the sinh law,

    V^2_in,d = (Ut/kappa)^2 E[(u - sinh u)^2],   u = kappa Vin / Ut,

and Section III with Table I, the three inputs of rms sigma: uniform on
+-sqrt(3) sigma, sine of amplitude sqrt(2) sigma (the arcsine density) and
normal. With x = kappa sigma/Ut and z = Vin/sigma,

    (kappa/Ut)^2 V^2_in,d = sum_n a_n E[z^n] x^n,

where a_n are the coefficients of the series of (u - sinh u)^2 in u (sympy's
own sinh, expanded) and E[z^n] the moments of the unit-rms input, each
integrated in sympy from its density. Nothing here comes from the numeric
code in peak_range.distortion: tests/test_series.py checks one against the
other.

The series starts at x^6 and has only even powers; all its coefficients are
exact rationals.
"""

from __future__ import annotations

import functools
import math
import numbers

import sympy as sp

KINDS = ("uniform", "sine", "normal")

# 2% amplitude distortion: SDR_min = 1/0.02^2 (Section VI, Equation 14).
SDR_MIN_2PCT = sp.Rational(1, 50) ** -2

x = sp.Symbol("x", positive=True)  # kappa sigma / Ut
_u = sp.Symbol("u", real=True)  # kappa Vin / Ut
_v = sp.Symbol("v", real=True)  # Vin
_sigma = sp.Symbol("sigma", positive=True)
_k = sp.Symbol("k", positive=True, integer=True)  # half the moment's order


def _kind(kind) -> str:
    if not isinstance(kind, str) or kind not in KINDS:
        raise ValueError(f"unknown input distribution {kind!r}; known: {', '.join(KINDS)}")
    return kind


def _terms(terms) -> int:
    if isinstance(terms, bool) or not isinstance(terms, numbers.Integral) or terms < 1:
        raise ValueError(f"terms must be a whole number >= 1, got {terms!r}")
    return int(terms)


def _positive(name: str, value, allow_zero: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, got {value!r}")
    number = float(value)
    if not math.isfinite(number) or number < 0.0 or (number == 0.0 and not allow_zero):
        raise ValueError(f"{name} must be {'at or ' if allow_zero else ''}above zero, got {value!r}")
    return number


def density(kind: str) -> tuple[sp.Expr, sp.Expr, sp.Expr]:
    """Table I density of the input in v with rms sigma, and its support (f, lo, hi)."""
    kind = _kind(kind)
    if kind == "uniform":
        half_span = sp.sqrt(3) * _sigma
        return 1 / (2 * half_span), -half_span, half_span
    if kind == "sine":
        amplitude = sp.sqrt(2) * _sigma
        return 1 / (sp.pi * sp.sqrt(amplitude**2 - _v**2)), -amplitude, amplitude
    return sp.exp(-_v**2 / (2 * _sigma**2)) / (_sigma * sp.sqrt(2 * sp.pi)), -sp.oo, sp.oo


@functools.lru_cache(maxsize=None)
def _even_moment_in_k(kind: str) -> sp.Expr:
    """E[z^(2k)] of the unit-rms input as an expression in k.

    One symbolic integral per kind, of v^(2k) against the density, in place
    of one integral per order: the sine's arcsine density takes sympy
    seconds per order, and its general form under a second.
    """
    f, lo, hi = density(kind)
    raw = sp.integrate(_v ** (2 * _k) * f, (_v, lo, hi))
    return sp.simplify(sp.hyperexpand(raw / _sigma ** (2 * _k)))


def moment(kind: str, order: int) -> sp.Rational:
    """E[z^order] of the unit-rms input, z = Vin/sigma, exact.

    Odd orders are 0: each density is an even function of v, which is
    checked here rather than assumed.
    """
    kind = _kind(kind)
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 0:
        raise ValueError(f"order must be a whole number >= 0, got {order!r}")
    return _moment(kind, int(order))


# The caches sit behind the checks: lru_cache would take 2.0 or True for 2 or 1.
@functools.lru_cache(maxsize=None)
def _moment(kind: str, order: int) -> sp.Rational:
    if order == 0:
        f, lo, hi = density(kind)
        total = sp.simplify(sp.integrate(f, (_v, lo, hi)))
        if total != 1:
            raise ArithmeticError(f"the {kind} density integrates to {total}, not 1")
        return sp.Integer(1)
    if order % 2:
        f, lo, hi = density(kind)
        symmetric_support = lo == -hi or sp.simplify(lo + hi) == 0
        if sp.simplify(f.subs(_v, -_v) - f) != 0 or not symmetric_support:
            raise ArithmeticError(f"the {kind} density is not even in v")
        return sp.Integer(0)
    value = sp.simplify(sp.hyperexpand(_even_moment_in_k(kind).subs(_k, order // 2)))
    if not value.is_Rational:
        raise ArithmeticError(f"E[z^{order}] of the {kind} input came out as {value}, not a rational")
    return value


def sinh_defect_series(terms: int) -> sp.Expr:
    """The first `terms` nonzero terms of (u - sinh u)^2 in u, from u^6 up."""
    return _sinh_defect_series(_terms(terms))


@functools.lru_cache(maxsize=None)
def _sinh_defect_series(terms: int) -> sp.Expr:
    # The k-th nonzero term is u^(2k + 4); the series stops below u^(2 terms + 5).
    polynomial = sp.expand(sp.series((_u - sp.sinh(_u)) ** 2, _u, 0, 2 * terms + 5).removeO())
    powers = sorted(p for (p,) in sp.Poly(polynomial, _u).monoms())
    expected = [2 * k + 4 for k in range(1, terms + 1)]
    if powers != expected:
        raise ArithmeticError(f"(u - sinh u)^2 has powers {powers}, expected {expected}")
    return polynomial


def distortion_series(kind: str, terms: int) -> sp.Expr:
    """(kappa/Ut)^2 V^2_in,d as a polynomial in x = kappa sigma/Ut, `terms` terms from x^6."""
    return _distortion_series(_kind(kind), _terms(terms))


@functools.lru_cache(maxsize=None)
def _distortion_series(kind: str, terms: int) -> sp.Expr:
    polynomial = sp.Poly(_sinh_defect_series(terms), _u)
    return sp.Add(*(coefficient * _moment(kind, power) * x**power
                    for (power,), coefficient in polynomial.terms()))


@functools.lru_cache(maxsize=None)
def _float_terms(kind: str, terms: int) -> tuple[tuple[int, float], ...]:
    polynomial = sp.Poly(_distortion_series(kind, terms), x)
    return tuple((power, float(coefficient)) for (power,), coefficient in polynomial.terms())


def series_mean_square_distortion_v2(sigma_v: float, kind: str, kappa: float, ut_v: float,
                                     terms: int = 4) -> float:
    """Equation 9 in V^2 from the first `terms` terms of the series.

    Holds only where the series does: tests/test_series.py states the range.
    """
    sigma = _positive("sigma_v", sigma_v, allow_zero=True)
    kind = _kind(kind)
    terms = _terms(terms)
    kappa = _positive("kappa", kappa)
    ut = _positive("ut_v", ut_v)
    scale_v = ut / kappa
    ratio = sigma / scale_v
    return scale_v**2 * sum(c * ratio**p for p, c in _float_terms(kind, terms))


def leading_sine_amplitude_2pct_v(kappa: float, ut_v: float) -> float:
    """Peak of the sine whose SDR is 2500 (2% amplitude distortion), leading term only.

    SDR = sigma^2/V^2_in,d = x^2/(c x^6) = 1/(c x^4) with c = 5/72, so
    x = (c SDR_min)^(-1/4) and A = sqrt(2) x Ut/kappa. In u_A = kappa A/Ut,
    SDR = 57.6/u_A^4: 14.30 mV at kappa 0.7 and Ut 25.7 mV.
    """
    kappa = _positive("kappa", kappa)
    ut = _positive("ut_v", ut_v)
    leading = sp.Poly(distortion_series("sine", 1), x).coeff_monomial(x**6)
    x_2pct = (leading * SDR_MIN_2PCT) ** sp.Rational(-1, 4)
    amplitude_in_ut_per_kappa = sp.sqrt(2) * x_2pct
    return float(amplitude_in_ut_per_kappa) * ut / kappa

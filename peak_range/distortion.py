"""Mean-square distortion of the transconductor, referred to its input.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators:
Section III gives the three inputs (uniform, sine, normal, each of rms sigma);
Section V the distortion, the mean square of Vin - g(Vin)/g'o over the input's
density (Equation 8), and for the symmetric sinh law about 0 (Equation 9)

    V^2_in,d = (Ut/kappa)^2 E[(u - sinh u)^2],   u = kappa Vin / Ut.

The uniform input spans +-sqrt(3) sigma, the sine has amplitude sqrt(2) sigma
and the arcsine density, the normal is Gaussian. SI units throughout.
"""

from __future__ import annotations

import bisect
import math
import numbers

import numpy as np
from scipy import integrate, interpolate

from peak_range import roots
from peak_range.inputs import kappa as _kappa
from peak_range.inputs import positive as _positive
from peak_range.inputs import real as _real

DISTRIBUTIONS = ("uniform", "sine", "normal")

UNIFORM_HALF_SPAN_PER_SIGMA = math.sqrt(3.0)
SINE_AMPLITUDE_PER_SIGMA = math.sqrt(2.0)
# A table must reach this many sigma of a normal input each side of the bias point.
NORMAL_TABLE_REACH_SIGMAS = 6.0
# The sinh-law integral of a normal input runs to this many sigma (the tail
# beyond carries less than 1e-30 of the weight), further when the sinh growth
# moves the integrand's peak out (see _normal_limit_u).
NORMAL_LIMIT_SIGMAS = 12.0
# Below this |u| the series of sinh u - u is used: the direct difference loses
# digits as u^2 falls, the series loses none.
SERIES_BELOW_U = 0.1
# Above this |u| the normal integrand is formed from logarithms, so that
# sinh^2 u does not overflow before the Gaussian weight brings it back down.
LOG_FORM_ABOVE_U = 30.0
MIN_TABLE_POINTS = 5

_QUAD_EPSREL = 1e-11
_QUAD_LIMIT = 400


def _kind(kind) -> str:
    if not isinstance(kind, str) or kind not in DISTRIBUTIONS:
        raise ValueError(f"unknown input distribution {kind!r}; known: {', '.join(DISTRIBUTIONS)}")
    return kind


def _reach_v(kind: str, sigma_v: float) -> float:
    """How far the input goes each side of its mean (the table must cover this)."""
    if kind == "uniform":
        return UNIFORM_HALF_SPAN_PER_SIGMA * sigma_v
    if kind == "sine":
        return SINE_AMPLITUDE_PER_SIGMA * sigma_v
    return NORMAL_TABLE_REACH_SIGMAS * sigma_v


def density(kind: str, v_v, sigma_v: float):
    """Probability density of the input at v_v (1/V), zero mean, rms sigma_v.

    uniform: 1/(2a) on |v| <= a, a = sqrt(3) sigma.
    sine: 1/(pi sqrt(A^2 - v^2)) on |v| < A, A = sqrt(2) sigma (zero at and beyond A).
    normal: exp(-v^2/(2 sigma^2))/(sigma sqrt(2 pi)).
    v_v may be a number or an array; the answer has the same shape.
    """
    kind = _kind(kind)
    sigma = _positive("sigma_v", sigma_v)
    scalar = isinstance(v_v, numbers.Real) and not isinstance(v_v, bool)
    if isinstance(v_v, bool):
        raise ValueError(f"v_v must be a real number or an array, got {v_v!r}")
    try:
        v = np.asarray(v_v, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError(f"v_v must be a real number or an array, got {v_v!r}") from exc
    if not np.all(np.isfinite(v)):
        raise ValueError("v_v must be finite")
    if kind == "uniform":
        a = UNIFORM_HALF_SPAN_PER_SIGMA * sigma
        f = np.where(np.abs(v) <= a, 0.5 / a, 0.0)
    elif kind == "sine":
        amp = SINE_AMPLITUDE_PER_SIGMA * sigma
        inside = np.abs(v) < amp
        f = np.zeros_like(v)
        f[inside] = 1.0 / (math.pi * np.sqrt(amp**2 - v[inside] ** 2))
    else:
        f = np.exp(-0.5 * (v / sigma) ** 2) / (sigma * math.sqrt(2.0 * math.pi))
    return float(f) if scalar else f


def moment(kind: str, sigma_v: float, order: int) -> float:
    """E[v^order] of the input in closed form (V^order); odd orders are 0.

    uniform: a^n/(n+1); sine: A^n C(n, n/2)/2^n; normal: sigma^n (n-1)!!.
    """
    kind = _kind(kind)
    sigma = _positive("sigma_v", sigma_v)
    if isinstance(order, bool) or not isinstance(order, numbers.Integral) or order < 0:
        raise ValueError(f"order must be a whole number >= 0, got {order!r}")
    n = int(order)
    if n % 2:
        return 0.0
    if kind == "uniform":
        return (UNIFORM_HALF_SPAN_PER_SIGMA * sigma) ** n / (n + 1)
    if kind == "sine":
        return (SINE_AMPLITUDE_PER_SIGMA * sigma) ** n * math.comb(n, n // 2) / 2**n
    double_factorial = math.prod(range(n - 1, 0, -2))
    return sigma**n * double_factorial


def _sinh_excess(u: float) -> float:
    """sinh u - u, free of cancellation at small u."""
    if abs(u) < SERIES_BELOW_U:
        # sum of u^(2k+1)/(2k+1)! from k = 1, nested; the next term is below 1e-18 of the sum.
        u2 = u * u
        return u * u2 / 6.0 * (1.0 + u2 / 20.0 * (1.0 + u2 / 42.0 * (1.0 + u2 / 72.0
                                * (1.0 + u2 / 110.0 * (1.0 + u2 / 156.0)))))
    return math.sinh(u) - u


def _excess_sq(u: float) -> float:
    return _sinh_excess(u) ** 2


def _normal_limit_u(s: float) -> float:
    # e^(2u) times the Gaussian in u of rms s peaks at u = 2 s^2 and is Gaussian
    # there with rms s; past 12 s beyond that peak nothing is left.
    return s * (NORMAL_LIMIT_SIGMAS + 2.0 * s)


def _normal_weighted_excess_sq(u: float, s: float) -> float:
    """(sinh u - u)^2 times the normal density of rms s, for u >= 0."""
    log_pdf = -0.5 * (u / s) ** 2 - math.log(s * math.sqrt(2.0 * math.pi))
    if u <= LOG_FORM_ABOVE_U:
        return _excess_sq(u) * math.exp(log_pdf)
    # sinh u - u = (e^u / 2)(1 - e^(-2u) - 2 u e^(-u))
    log_excess = u - math.log(2.0) + math.log1p(-math.exp(-2.0 * u) - 2.0 * u * math.exp(-u))
    return math.exp(2.0 * log_excess + log_pdf)


def _quad(func, lo: float, hi: float, points=None, epsabs: float = 0.0) -> float:
    # each break point opens a subinterval, and the limit counts them
    limit = _QUAD_LIMIT if points is None else _QUAD_LIMIT + len(points)
    value, _ = integrate.quad(func, lo, hi, epsabs=epsabs, epsrel=_QUAD_EPSREL,
                              limit=limit, points=points)
    return value


def _mean_excess_sq(kind: str, s: float) -> float:
    """E[(u - sinh u)^2] for an input of rms s in units of Ut/kappa."""
    if kind == "uniform":
        half_span = UNIFORM_HALF_SPAN_PER_SIGMA * s
        return _quad(_excess_sq, 0.0, half_span) / half_span
    if kind == "sine":
        # u = A sin(theta): the arcsine density becomes uniform in theta, and
        # its endpoint singularity goes.
        amp = SINE_AMPLITUDE_PER_SIGMA * s
        return 2.0 / math.pi * _quad(lambda theta: _excess_sq(amp * math.sin(theta)), 0.0, math.pi / 2.0)
    limit_u = _normal_limit_u(s)
    peak_u = 2.0 * s * s
    points = [peak_u] if 0.0 < peak_u < limit_u else None
    return 2.0 * _quad(lambda u: _normal_weighted_excess_sq(u, s), 0.0, limit_u, points=points)


def mean_square_distortion_v2(sigma_v: float, kind: str, kappa: float, ut_v: float) -> float:
    """Input-referred mean-square distortion of the sinh law about 0, in V^2 (Equation 9)."""
    sigma = _positive("sigma_v", sigma_v)
    kind = _kind(kind)
    kappa = _kappa(kappa)
    ut = _positive("ut_v", ut_v)
    scale_v = ut / kappa
    try:
        mean_u2 = _mean_excess_sq(kind, sigma / scale_v)
    except OverflowError as exc:
        raise ValueError(f"sigma_v {sigma_v!r} is too large: sinh overflows "
                         f"(kappa sigma/Ut = {sigma / scale_v:.3g})") from exc
    distortion_v2 = scale_v**2 * mean_u2
    if not math.isfinite(distortion_v2):
        raise ValueError(f"sigma_v {sigma_v!r} is too large: the distortion overflows")
    return distortion_v2


def amplitude_distortion(sigma_v: float, kind: str, kappa: float, ut_v: float) -> float:
    """rms distortion over rms input, sqrt(V^2_in,d)/sigma (2% is SDR 2500)."""
    return math.sqrt(mean_square_distortion_v2(sigma_v, kind, kappa, ut_v)) / sigma_v


def _table(vin_v, g_a) -> tuple[np.ndarray, np.ndarray]:
    try:
        vin = np.asarray(vin_v, dtype=float)
        g = np.asarray(g_a, dtype=float)
    except (TypeError, ValueError) as exc:
        raise ValueError("vin_v and g_a must be arrays of numbers") from exc
    if vin.ndim != 1 or g.ndim != 1:
        raise ValueError(f"vin_v and g_a must be one-dimensional, got shapes {vin.shape} and {g.shape}")
    if vin.size == 0 or g.size == 0:
        raise ValueError("the transfer table is empty")
    if vin.size != g.size:
        raise ValueError(f"vin_v and g_a differ in length: {vin.size} against {g.size}")
    if vin.size < MIN_TABLE_POINTS:
        raise ValueError(f"the transfer table needs at least {MIN_TABLE_POINTS} points, got {vin.size}")
    if not (np.all(np.isfinite(vin)) and np.all(np.isfinite(g))):
        raise ValueError("the transfer table holds a NaN or infinite value")
    if not np.all(np.diff(vin) > 0.0):
        raise ValueError("vin_v must be strictly increasing")
    return vin, g


def _scalar_spline(spline: interpolate.CubicSpline):
    """The spline at one point, in plain floats.

    The quadrature calls it hundreds of thousands of times a root; the
    spline's own call spends most of its time on array handling.
    """
    knots = spline.x.tolist()
    pieces = spline.c.T.tolist()
    last = len(knots) - 2

    def g_at(x: float) -> float:
        i = min(max(bisect.bisect_right(knots, x) - 1, 0), last)
        c3, c2, c1, c0 = pieces[i]
        dx = x - knots[i]
        return ((c3 * dx + c2) * dx + c1) * dx + c0

    return g_at


def mean_square_distortion_table_v2(sigma_v: float, kind: str, vin_v, g_a,
                                    vin_o_v: float = 0.0, remove_mean: bool = False) -> float:
    """Mean-square distortion in V^2 of a tabulated transfer g(Vin) (Equation 8).

    The input is centred on the bias point vin_o_v; v is its excursion and
    g is taken from its value at the bias point, as the dc bench does. A
    not-a-knot cubic spline through the table gives g between its points and
    g'o, its slope at the bias point. The integrand is (v - (g(vin_o + v) -
    g(vin_o))/g'o)^2 over the input's density; a normal input is integrated
    over what the table holds, up to 12 sigma each side.
    """
    sigma = _positive("sigma_v", sigma_v)
    kind = _kind(kind)
    vin, g = _table(vin_v, g_a)
    vin_o = _real("vin_o_v", vin_o_v)
    if not vin[0] <= vin_o <= vin[-1]:
        raise ValueError(f"the bias point {vin_o!r} V is outside the table "
                         f"[{vin[0]!r}, {vin[-1]!r}] V")
    reach = _reach_v(kind, sigma)
    if vin_o - reach < vin[0] or vin_o + reach > vin[-1]:
        raise ValueError(f"a {kind} input of rms {sigma!r} V reaches {reach!r} V each side of "
                         f"{vin_o!r} V, beyond the table [{vin[0]!r}, {vin[-1]!r}] V")
    spline = interpolate.CubicSpline(vin, g)
    slope = float(spline(vin_o, 1))
    g_scale = (float(np.max(g)) - float(np.min(g))) / (vin[-1] - vin[0])
    if not math.isfinite(slope) or slope == 0.0 or abs(slope) <= 1e-9 * g_scale:
        raise ValueError(f"the slope g'o at the bias point {vin_o!r} V is zero")
    g_o = float(spline(vin_o))
    g_at = _scalar_spline(spline)

    def residual(v: float) -> float:
        return v - (g_at(vin_o + v) - g_o) / slope

    def residual_sq(v: float) -> float:
        return residual(v) ** 2

    if remove_mean:  # the DC part of the residual taken out (printed beside Equation 8's figure, not judged)
        mean_v = _table_mean(kind, sigma, residual, vin, vin_o)

        def residual_sq(v: float) -> float:  # the centred square, integrated below as before
            return (residual(v) - mean_v) ** 2

    # The residual of a linear table is rounding alone; stop there.
    return _table_expectation(kind, sigma, residual_sq, vin, vin_o, epsabs=1e-16 * sigma**2)


def _table_mean(kind: str, sigma: float, func, vin, vin_o: float) -> float:
    """The mean of func(v) over the input's density, as mean_square_distortion_table_v2 integrates."""
    # a residual's mean is a small part of sigma; stop at rounding
    return _table_expectation(kind, sigma, func, vin, vin_o, epsabs=1e-12 * sigma)


def _table_expectation(kind: str, sigma: float, func, vin, vin_o: float, epsabs: float) -> float:
    """E[func(v)] over the input's density, func built on the spline through the table.

    The quadrature breaks at the spline's knots, where the integrand changes
    form: a measured table's noise bends the spline there, and one interval
    across many knots ends in roundoff short of the tolerance.
    """
    knots_v = np.asarray(vin, dtype=float) - vin_o
    if kind == "uniform":
        half_span = UNIFORM_HALF_SPAN_PER_SIGMA * sigma
        inside = knots_v[np.abs(knots_v) < half_span]
        return _quad(func, -half_span, half_span, points=list(inside), epsabs=epsabs) / (2.0 * half_span)
    if kind == "sine":
        amp = SINE_AMPLITUDE_PER_SIGMA * sigma
        phases = np.arcsin(knots_v[np.abs(knots_v) < amp] / amp)
        return _quad(lambda theta: func(amp * math.sin(theta)), -math.pi / 2.0, math.pi / 2.0,
                     points=list(phases), epsabs=epsabs) / math.pi
    lo = max(-NORMAL_LIMIT_SIGMAS * sigma, vin[0] - vin_o)
    hi = min(NORMAL_LIMIT_SIGMAS * sigma, vin[-1] - vin_o)
    inside = knots_v[(knots_v > lo) & (knots_v < hi)]
    norm = 1.0 / (sigma * math.sqrt(2.0 * math.pi))
    return _quad(lambda v: func(v) * norm * math.exp(-0.5 * (v / sigma) ** 2), lo, hi,
                 points=[0.0, *inside], epsabs=epsabs)


def two_percent_sigma_table(kind: str, vin_v, g_a, vin_o_v: float = 0.0, remove_mean: bool = False,
                            sdr_min: float = 2500.0, max_steps: int = 80) -> tuple[float, str]:
    """(The input rms whose amplitude distortion through a tabulated g is 2%, a note) for one input kind.

    SDR = sigma^2 / distortion = sdr_min (2500 is 2%), by the bounded root finder of peak_range.roots over
    sigma from 0.1 mV to the largest the table holds for that input (its reach inside the table). Where
    the table's largest input still distorts less, that sigma is given with a note (a lower bound).
    """
    vin, g = _table(vin_v, g_a)
    vin_o = _real("vin_o_v", vin_o_v)
    room = min(vin_o - vin[0], vin[-1] - vin_o)
    sigma_max = 0.99 * room / _reach_v(_kind(kind), 1.0)

    def gap(sigma):
        distortion_v2 = mean_square_distortion_table_v2(sigma, kind, vin, g, vin_o, remove_mean)
        # SDR, as peak_range.ratios.sdr forms it
        return sigma**2 / _positive("distortion_v2", distortion_v2) - sdr_min

    if gap(sigma_max) > 0:
        return sigma_max, f"2% is not reached by the table's largest {kind} input: {sigma_max * 1e3:.4g} mV rms is a lower bound"
    return roots.find_root(gap, 1e-4, sigma_max, max_steps=max_steps), ""


# unequal-kappa law

# Fixed quadrature for the sizing's many calls: the integrands below are smooth
# (polynomial times exponentials), so 96 points hold them to better than 1e-9
# against the adaptive quadrature (tests/test_distortion.py).
_NODES = 96
_SINE_PHASES = (np.arange(2 * _NODES) + 0.5) * math.pi / _NODES          # uniform phases over a period
_LEGENDRE_X, _LEGENDRE_W = np.polynomial.legendre.leggauss(_NODES)        # on [-1, 1]
_HERMITE_X, _HERMITE_W = np.polynomial.hermite_e.hermegauss(_NODES)       # weight exp(-x^2/2)


def unequal_residual_v(v_v, kappa_n: float, kappa_p: float, ut_v: float):
    """v - g(v)/g'o for g(v) = Ib (exp(kappa_n v/Ut) - exp(-kappa_p v/Ut)), the output held at Vo.

    The sign of g is the pair's current into MN less MP's (inverting, so its
    slope g'o = Ib (kappa_n + kappa_p)/Ut is positive); Ib cancels.
    """
    x = np.asarray(v_v, dtype=float) / ut_v
    shaped = (np.expm1(kappa_n * x) - np.expm1(-kappa_p * x)) * ut_v / (kappa_n + kappa_p)
    return np.asarray(v_v, dtype=float) - shaped


def mean_square_distortion_unequal_v2(sigma_v: float, kind: str, kappa_n: float, kappa_p: float,
                                      ut_v: float) -> float:
    """Equation 8 of the reference paper through the unequal-kappa law, DC part included, in V^2.

    kappa_n = kappa_p gives Equation 9's sinh law; unequal kappas add the
    even-order term that the symmetric law lacks.
    """
    sigma = _positive("sigma_v", sigma_v)
    kind = _kind(kind)
    kappa_n, kappa_p, ut = _kappa(kappa_n), _kappa(kappa_p), _positive("ut_v", ut_v)
    if kind == "sine":
        values = unequal_residual_v(SINE_AMPLITUDE_PER_SIGMA * sigma * np.sin(_SINE_PHASES), kappa_n, kappa_p, ut)
        mean = float(np.mean(values ** 2))
    elif kind == "uniform":
        half = UNIFORM_HALF_SPAN_PER_SIGMA * sigma
        values = unequal_residual_v(half * _LEGENDRE_X, kappa_n, kappa_p, ut)
        mean = float(np.sum(_LEGENDRE_W * values ** 2) / 2.0)
    else:
        values = unequal_residual_v(sigma * _HERMITE_X, kappa_n, kappa_p, ut)
        mean = float(np.sum(_HERMITE_W * values ** 2) / math.sqrt(2.0 * math.pi))
    if not math.isfinite(mean):
        raise ValueError(f"sigma_v {sigma_v!r} is too large: the distortion overflows")
    return mean

"""The series of the distortion integral against scipy quadrature: the proof.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section V, Equation 9; the three inputs of Section III, each of rms sigma.
peak_range.series derives the series in sympy; peak_range.distortion
integrates Equation 9 numerically. Neither reads the other.

Range: x = kappa sigma/Ut from 0.01 to 0.5, 20 points log-spaced, for the
uniform, sine and normal inputs, with 4 terms (x^6 to x^12).

Tolerance, relative: twice the first omitted term (x^14) over the 4-term sum,
plus 1e-10 for the quadrature (its epsrel is 1e-11). Every term is positive,
so the truncated sum lies below the integral. Over the range the tolerance is
at most 2.0e-4 (normal input at x = 0.5); up to x = 0.3 it is at most 3.8e-6,
and the flat check there is 1e-5.

The series is not the truth at large x: at x = 1.5 the 2-term series misses
by more than 1%, and the 4-term one by more than the proof's 2.5e-4 ceiling.
"""

import ast
import inspect

import numpy as np
import pytest
import sympy as sp

from peak_range import distortion, ratios, series

KAPPA = 0.7
UT_V = 0.0257
SCALE_V = UT_V / KAPPA          # Ut/kappa = 36.7 mV

PROOF_X = np.geomspace(0.01, 0.5, 20)
PROOF_TERMS = 4
QUADRATURE_REL = 1e-10
PROOF_CEILING_REL = 2.5e-4
FLAT_X_MAX = 0.3
FLAT_REL = 1e-5
LARGE_X = 1.5


def relative_miss(x, kind, terms):
    sigma_v = x * SCALE_V
    quadrature_v2 = distortion.mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V)
    series_v2 = series.series_mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V, terms)
    return series_v2 / quadrature_v2 - 1.0


def truncation_tolerance(x, kind, terms):
    """Twice the first omitted term over the truncated sum, plus the quadrature's share."""
    kept = float(series.distortion_series(kind, terms).subs(series.x, x))
    with_next = float(series.distortion_series(kind, terms + 1).subs(series.x, x))
    return 2.0 * (with_next - kept) / kept + QUADRATURE_REL


# The proof.

@pytest.mark.parametrize("kind", series.KINDS)
def test_series_matches_quadrature_over_the_proof_range(kind):
    for x in PROOF_X:
        tolerance = truncation_tolerance(x, kind, PROOF_TERMS)
        assert tolerance <= PROOF_CEILING_REL
        miss = relative_miss(x, kind, PROOF_TERMS)
        assert abs(miss) <= tolerance, f"{kind} x={x:.4g}: miss {miss:.3g}, tolerance {tolerance:.3g}"
        # Truncating positive terms can only fall short.
        assert miss <= QUADRATURE_REL, f"{kind} x={x:.4g}: series above quadrature by {miss:.3g}"


@pytest.mark.parametrize("kind", series.KINDS)
def test_series_within_flat_tolerance_up_to_x_0_3(kind):
    for x in PROOF_X[PROOF_X <= FLAT_X_MAX]:
        assert abs(relative_miss(x, kind, PROOF_TERMS)) <= FLAT_REL


@pytest.mark.parametrize("kind", series.KINDS)
def test_series_is_not_the_truth_at_large_x(kind):
    # Quadrature at x = 1.5 against 2 terms: uniform 10%, sine 6%, normal 63% short.
    assert abs(relative_miss(LARGE_X, kind, 2)) > 0.01
    # 4 terms: uniform 2.1e-3, sine 6.7e-4, normal 0.23 short, past the proof's ceiling.
    assert abs(relative_miss(LARGE_X, kind, PROOF_TERMS)) > PROOF_CEILING_REL


# Hand values.

@pytest.mark.parametrize("kind,leading", [
    ("uniform", sp.Rational(3, 28)),    # E[z^6]/36 = (27/7)/36
    ("sine", sp.Rational(5, 72)),       # (8 * 5/16)/36 = (5/2)/36
    ("normal", sp.Rational(5, 12)),     # 15/36
])
def test_leading_coefficient_by_hand(kind, leading):
    polynomial = sp.Poly(series.distortion_series(kind, PROOF_TERMS), series.x)
    assert min(power for (power,) in polynomial.monoms()) == 6
    coefficient = polynomial.coeff_monomial(series.x**6)
    assert isinstance(coefficient, sp.Rational)
    assert coefficient == leading


@pytest.mark.parametrize("kind", series.KINDS)
def test_coefficients_are_exact_rationals_in_even_powers(kind):
    polynomial = sp.Poly(series.distortion_series(kind, 6), series.x)
    assert sorted(power for (power,) in polynomial.monoms()) == [6, 8, 10, 12, 14, 16]
    assert all(isinstance(c, sp.Rational) and c > 0 for c in polynomial.coeffs())


def test_sinh_series_by_hand():
    # (u^3/6 + u^5/120)^2 = u^6/36 + u^8/360 + ...
    u = sp.Symbol("u", real=True)
    polynomial = series.sinh_defect_series(2)
    assert sp.expand(polynomial.subs(polynomial.free_symbols.pop(), u)
                     - (u**6 / 36 + u**8 / 360)) == 0


@pytest.mark.parametrize("kind,order,value", [
    ("uniform", 2, 1), ("uniform", 4, sp.Rational(9, 5)), ("uniform", 6, sp.Rational(27, 7)),
    ("sine", 2, 1), ("sine", 4, sp.Rational(3, 2)), ("sine", 6, sp.Rational(5, 2)),
    ("normal", 2, 1), ("normal", 4, 3), ("normal", 6, 15),
    ("normal", 3, 0), ("sine", 0, 1),
])
def test_moments_by_hand(kind, order, value):
    assert series.moment(kind, order) == value


def test_leading_term_2pct_sine_amplitude():
    # SDR = 57.6/u_A^4 = 2500: u_A = 0.3896, A = 0.3896 * 25.7 mV / 0.7 = 14.30 mV.
    amplitude_v = series.leading_sine_amplitude_2pct_v(KAPPA, UT_V)
    assert amplitude_v == pytest.approx(14.30e-3, abs=0.05e-3)
    u_a = KAPPA * amplitude_v / UT_V
    assert 57.6 / u_a**4 == pytest.approx(2500.0, rel=1e-12)
    assert float(series.SDR_MIN_2PCT) == ratios.SDR_MIN_2PCT


def test_series_does_not_import_the_numeric_code():
    tree = ast.parse(inspect.getsource(series))
    imported = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            imported.add(node.module or "")
            imported |= {alias.name for alias in node.names}
    assert not imported & {"peak_range", "peak_range.distortion", "distortion",
                           "peak_range.ratios", "ratios", "numpy", "scipy"}


# Bad input.

def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="unknown input distribution"):
        series.distortion_series("triangle", 2)
    with pytest.raises(ValueError, match="unknown input distribution"):
        series.series_mean_square_distortion_v2(0.01, "cosine", KAPPA, UT_V)


@pytest.mark.parametrize("terms", [0, -1, 2.0, True, "4"])
def test_terms_below_one_or_not_whole_raise(terms):
    with pytest.raises(ValueError, match="terms"):
        series.distortion_series("sine", terms)
    with pytest.raises(ValueError, match="terms"):
        series.series_mean_square_distortion_v2(0.01, "sine", KAPPA, UT_V, terms)


@pytest.mark.parametrize("name,args", [
    ("sigma_v", (-0.01, "sine", KAPPA, UT_V)),
    ("kappa", (0.01, "sine", 0.0, UT_V)),
    ("ut_v", (0.01, "sine", KAPPA, float("nan"))),
])
def test_bad_numbers_raise(name, args):
    with pytest.raises(ValueError, match=name):
        series.series_mean_square_distortion_v2(*args)

"""Input-referred distortion of the transconductor.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators:
Section III (the three inputs, each of rms sigma), Section V (Equations 8 and
9). Hand calculations are in the comments; u = kappa v / Ut throughout.
"""

import math
import warnings

import numpy as np
import pytest
from scipy import integrate, interpolate, special

from peak_range import distortion as d

KAPPA = 0.7
UT_V = 0.0257
SCALE_V = UT_V / KAPPA          # Ut/kappa = 36.7 mV
IB_A = 1e-9

# the dc bench's sweep: 0.25 mV steps over +-200 mV
TABLE_VIN_V = np.arange(-800, 801) * 0.25e-3
TABLE_SINH_A = 2.0 * IB_A * np.sinh(TABLE_VIN_V / SCALE_V)


# The three inputs.

@pytest.mark.parametrize("kind,order,per_sigma", [
    ("uniform", 2, 1.0),
    ("uniform", 4, 9.0 / 5.0),      # a^4/5 with a^2 = 3 sigma^2
    ("sine", 2, 1.0),
    ("sine", 4, 3.0 / 2.0),         # A^4 * 3/8 with A^2 = 2 sigma^2
    ("sine", 6, 5.0 / 2.0),         # A^6 * 5/16
    ("normal", 2, 1.0),
    ("normal", 4, 3.0),
    ("normal", 6, 15.0),
])
def test_moments_by_hand(kind, order, per_sigma):
    sigma_v = 0.01
    assert d.moment(kind, sigma_v, order) == pytest.approx(per_sigma * sigma_v**order, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_odd_moments_are_zero_and_the_zeroth_is_one(kind):
    assert d.moment(kind, 0.01, 0) == 1.0
    for order in (1, 3, 5, 7):
        assert d.moment(kind, 0.01, order) == 0.0


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_density_integrates_to_the_moments(kind):
    # The density by quadrature against the closed-form moments (sine in theta).
    sigma_v = 0.01
    if kind == "sine":
        amp_v = math.sqrt(2.0) * sigma_v

        def mean(power):
            # v = A sin(theta), f(v) dv = dtheta / pi
            return integrate.quad(lambda th: (amp_v * math.sin(th)) ** power / math.pi,
                                  -math.pi / 2, math.pi / 2)[0]
        # and the density itself at a point: 1/(pi sqrt(A^2 - v^2))
        assert d.density("sine", 0.5 * amp_v, sigma_v) == pytest.approx(
            1.0 / (math.pi * amp_v * math.sqrt(0.75)), rel=1e-12)
    else:
        reach_v = math.sqrt(3.0) * sigma_v if kind == "uniform" else 14.0 * sigma_v

        def mean(power):
            return integrate.quad(lambda v: v**power * d.density(kind, v, sigma_v), -reach_v, reach_v,
                                  epsabs=0.0, epsrel=1e-11)[0]
    assert mean(0) == pytest.approx(1.0, rel=1e-9)
    for order in (2, 4, 6):
        assert mean(order) == pytest.approx(d.moment(kind, sigma_v, order), rel=1e-9, abs=0)


def test_density_outside_the_range_is_zero():
    sigma_v = 0.01
    assert d.density("uniform", 1.0001 * math.sqrt(3.0) * sigma_v, sigma_v) == 0.0
    assert d.density("uniform", 0.9999 * math.sqrt(3.0) * sigma_v, sigma_v) == pytest.approx(
        1.0 / (2.0 * math.sqrt(3.0) * sigma_v))
    assert d.density("sine", math.sqrt(2.0) * sigma_v, sigma_v) == 0.0
    values = d.density("normal", np.array([-0.01, 0.0, 0.01]), sigma_v)
    assert values.shape == (3,)
    assert values[1] == pytest.approx(1.0 / (sigma_v * math.sqrt(2.0 * math.pi)))


# Equation 9, the sinh law.

def _closed_form_mean_excess_sq(kind, s):
    """E[(u - sinh u)^2] = E[u^2] - 2 E[u sinh u] + E[sinh^2 u], each in closed form.

    normal: E[u sinh u] = s^2 e^(s^2/2) (Stein), E[sinh^2 u] = (e^(2 s^2) - 1)/2.
    uniform, a = sqrt(3) s: (a cosh a - sinh a)/a and (sinh(2a)/(2a) - 1)/2.
    sine, A = sqrt(2) s: A I1(A) and (I0(2A) - 1)/2.
    These cancel at small s, so they serve as a check only from s = 0.5 up.
    """
    if kind == "normal":
        return s * s - 2.0 * s * s * math.exp(s * s / 2.0) + (math.exp(2.0 * s * s) - 1.0) / 2.0
    if kind == "uniform":
        a = math.sqrt(3.0) * s
        return s * s - 2.0 * (a * math.cosh(a) - math.sinh(a)) / a + (math.sinh(2 * a) / (2 * a) - 1.0) / 2.0
    amp = math.sqrt(2.0) * s
    return s * s - 2.0 * amp * special.i1(amp) + (special.i0(2.0 * amp) - 1.0) / 2.0


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
@pytest.mark.parametrize("s", [0.5, 1.0, 2.0, 5.0])
def test_sinh_form_matches_the_closed_form(kind, s):
    # A second calculation, by Bessel functions and exponentials instead of quadrature.
    sigma_v = s * SCALE_V
    expected = SCALE_V**2 * _closed_form_mean_excess_sq(kind, s)
    assert d.mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("u", [d.LOG_FORM_ABOVE_U * (1 + 1e-9), 31.0, 40.0])
def test_normal_integrand_joins_its_log_form_at_u_30(u):
    # Past |u| = 30 the normal input's integrand is built from logarithms, so that sinh^2 u does not
    # overflow first; just past the join, and beyond, it must be the direct form:
    # (sinh u - u)^2 exp(-u^2/(2 s^2))/(s sqrt(2 pi)), here s = 6 (the Gaussian's peak weight at 2 s^2 = 72).
    s = 6.0
    direct = (math.sinh(u) - u) ** 2 * math.exp(-0.5 * (u / s) ** 2) / (s * math.sqrt(2.0 * math.pi))
    assert d._normal_weighted_excess_sq(u, s) == pytest.approx(direct, rel=1e-12, abs=0)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_sinh_form_is_accurate_where_the_integrand_is_tiny(kind):
    # At kappa sigma/Ut = 1e-3, against the series (u - sinh u)^2 = u^6/36 + u^8/360
    # + (1/14400 + 1/15120) u^10 + ...; the next term is 1e-12 of the first.
    s = 1e-3
    sigma_v = s * SCALE_V

    def m(order):
        return d.moment(kind, s, order)

    expected = SCALE_V**2 * (m(6) / 36.0 + m(8) / 360.0 + m(10) * (1.0 / 14400 + 1.0 / 15120))
    assert d.mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V) == pytest.approx(expected, rel=1e-8, abs=0)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_leading_term_at_small_sigma(kind):
    # (u - sinh u)^2 ~ u^6/36, so V^2_d ~ (Ut/kappa)^2 E[u^6]/36 at kappa sigma/Ut = 0.02.
    s = 0.02
    sigma_v = s * SCALE_V
    leading = SCALE_V**2 * d.moment(kind, s, 6) / 36.0
    assert d.mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V) == pytest.approx(leading, rel=0.01, abs=0)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_distortion_grows_with_sigma(kind):
    sweep_v = np.geomspace(0.1e-3, 100e-3, 31)
    values = [d.mean_square_distortion_v2(float(s), kind, KAPPA, UT_V) for s in sweep_v]
    assert all(b > a for a, b in zip(values, values[1:]))
    amplitudes = [d.amplitude_distortion(float(s), kind, KAPPA, UT_V) for s in sweep_v]
    assert all(b > a for a, b in zip(amplitudes, amplitudes[1:]))


@pytest.mark.parametrize("sigma_v", [2e-3, 5e-3, 10e-3, 20e-3])
def test_normal_input_distorts_more_than_uniform(sigma_v):
    # Its tails reach where sinh bends most: E[u^6] is 15 s^6 against 27/7 s^6.
    normal = d.mean_square_distortion_v2(sigma_v, "normal", KAPPA, UT_V)
    uniform = d.mean_square_distortion_v2(sigma_v, "uniform", KAPPA, UT_V)
    assert normal > uniform
    # and the sine, held inside sqrt(2) sigma, least (E[u^6] = 5/2 s^6).
    sine = d.mean_square_distortion_v2(sigma_v, "sine", KAPPA, UT_V)
    assert sine < uniform


def test_amplitude_distortion_is_rms_over_rms():
    sigma_v = 10e-3
    v2 = d.mean_square_distortion_v2(sigma_v, "sine", KAPPA, UT_V)
    assert d.amplitude_distortion(sigma_v, "sine", KAPPA, UT_V) == pytest.approx(math.sqrt(v2) / sigma_v,
                                                                         rel=1e-14, abs=0)


def test_distortion_scales_with_ut_over_kappa():
    # Equation 9 depends on sigma only through kappa sigma/Ut, times (Ut/kappa)^2.
    a = d.mean_square_distortion_v2(10e-3, "normal", 0.7, 0.0257)
    b = d.mean_square_distortion_v2(5e-3, "normal", 0.7, 0.0257 / 2)
    assert b == pytest.approx(a / 4, rel=1e-10, abs=0)


# Equation 8, a tabulated transfer.

@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
@pytest.mark.parametrize("sigma_v", [5e-3, 10e-3, 20e-3])
def test_table_of_the_sinh_law_agrees_with_the_sinh_form(kind, sigma_v):
    # A second calculation: spline interpolation and its slope against Equation 9.
    table = d.mean_square_distortion_table_v2(sigma_v, kind, TABLE_VIN_V, TABLE_SINH_A)
    sinh_form = d.mean_square_distortion_v2(sigma_v, kind, KAPPA, UT_V)
    assert table == pytest.approx(sinh_form, rel=5e-3)


def test_table_is_indifferent_to_sign_offset_and_bias_point():
    # The transconductor is inverting, the bench's g is taken about Vo, and Vo is not 0.
    vin_o_v = 0.45
    vin_v = vin_o_v + TABLE_VIN_V
    g_a = 3e-9 - 2.0 * IB_A * np.sinh((vin_v - vin_o_v) / SCALE_V)
    shifted = d.mean_square_distortion_table_v2(10e-3, "sine", vin_v, g_a, vin_o_v=vin_o_v)
    centred = d.mean_square_distortion_table_v2(10e-3, "sine", TABLE_VIN_V, TABLE_SINH_A)
    assert shifted == pytest.approx(centred, rel=1e-6, abs=0)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
def test_linear_table_does_not_distort(kind):
    sigma_v = 10e-3
    g_a = 1e-9 + 5e-8 * TABLE_VIN_V
    assert d.mean_square_distortion_table_v2(sigma_v, kind, TABLE_VIN_V, g_a) < 1e-12 * sigma_v**2


def test_table_sees_even_order_distortion():
    # An exponential (one device alone) has a square term that sinh does not:
    # g = e^u - 1, g/g'o = u + u^2/2 + ..., so V^2_d ~ (Ut/kappa)^2 E[u^4]/4 at small u.
    sigma_v = 1e-3
    s = sigma_v / SCALE_V
    g_a = IB_A * np.expm1(TABLE_VIN_V / SCALE_V)
    leading = SCALE_V**2 * d.moment("sine", s, 4) / 4.0
    assert d.mean_square_distortion_table_v2(sigma_v, "sine", TABLE_VIN_V, g_a) == pytest.approx(leading, rel=0.02)


@pytest.mark.parametrize("kind", d.DISTRIBUTIONS)
@pytest.mark.parametrize("remove_mean", [False, True])
def test_a_table_of_six_digits_integrates_without_a_warning(kind, remove_mean):
    # A measured table's last digit bends the spline at each knot, as the dc bench's does.
    exact_a = IB_A * np.expm1(TABLE_VIN_V / SCALE_V)
    rounded_a = np.array([float(f"{x:.5e}") for x in exact_a])
    with warnings.catch_warnings():
        warnings.simplefilter("error", integrate.IntegrationWarning)
        sigma_v, note = d.two_percent_sigma_table(kind, TABLE_VIN_V, rounded_a, remove_mean=remove_mean)
    exact_v, _ = d.two_percent_sigma_table(kind, TABLE_VIN_V, exact_a, remove_mean=remove_mean)
    assert note == ""
    assert sigma_v == pytest.approx(exact_v, rel=1e-4, abs=0)


def test_scalar_spline_is_the_spline():
    spline = interpolate.CubicSpline(TABLE_VIN_V, TABLE_SINH_A)
    g_at = d._scalar_spline(spline)
    # the ends, a knot, and points between knots
    points_v = [TABLE_VIN_V[0], TABLE_VIN_V[-1], TABLE_VIN_V[400], 1.3e-4, -0.1234567, 0.1999]
    for v in points_v:
        assert g_at(v) == pytest.approx(float(spline(v)), rel=1e-13, abs=1e-24)


# Bad input.

@pytest.mark.parametrize("sigma_v", [0.0, -1e-3, math.nan, math.inf])
def test_bad_sigma_is_refused(sigma_v):
    with pytest.raises(ValueError, match="sigma_v"):
        d.mean_square_distortion_v2(sigma_v, "sine", KAPPA, UT_V)
    with pytest.raises(ValueError, match="sigma_v"):
        d.mean_square_distortion_table_v2(sigma_v, "sine", TABLE_VIN_V, TABLE_SINH_A)
    with pytest.raises(ValueError, match="sigma_v"):
        d.moment("sine", sigma_v, 2)
    with pytest.raises(ValueError, match="sigma_v"):
        d.density("sine", 0.0, sigma_v)


def test_unknown_distribution_is_refused():
    for call in (lambda: d.mean_square_distortion_v2(1e-3, "triangle", KAPPA, UT_V),
                 lambda: d.mean_square_distortion_table_v2(1e-3, "triangle", TABLE_VIN_V, TABLE_SINH_A),
                 lambda: d.moment("triangle", 1e-3, 2),
                 lambda: d.density("triangle", 0.0, 1e-3),
                 lambda: d.amplitude_distortion(1e-3, None, KAPPA, UT_V)):
        with pytest.raises(ValueError, match="unknown input distribution"):
            call()


def test_kappa_limits():
    assert d.mean_square_distortion_v2(1e-3, "sine", 1.0, UT_V) > 0
    for kappa in (1.0000001, 0.0, -0.5, math.nan):
        with pytest.raises(ValueError, match="kappa"):
            d.mean_square_distortion_v2(1e-3, "sine", kappa, UT_V)


@pytest.mark.parametrize("ut_v", [0.0, -0.0257, math.inf])
def test_bad_ut_is_refused(ut_v):
    with pytest.raises(ValueError, match="ut_v"):
        d.mean_square_distortion_v2(1e-3, "sine", KAPPA, ut_v)


def test_overflowing_sigma_is_refused_not_infinite():
    # kappa sigma/Ut = 30 for a normal input: E[sinh^2] ~ e^1800 / 2 overflows.
    with pytest.raises(ValueError, match="too large"):
        d.mean_square_distortion_v2(30 * SCALE_V, "normal", KAPPA, UT_V)


@pytest.mark.parametrize("order", [-1, 2.0, True])
def test_bad_moment_order_is_refused(order):
    with pytest.raises(ValueError, match="order"):
        d.moment("normal", 1e-3, order)


def test_density_of_nan_is_refused():
    with pytest.raises(ValueError, match="v_v"):
        d.density("normal", math.nan, 1e-3)


def _table_refused(match, vin_v, g_a, sigma_v=1e-3, kind="sine", vin_o_v=0.0):
    with pytest.raises(ValueError, match=match):
        d.mean_square_distortion_table_v2(sigma_v, kind, vin_v, g_a, vin_o_v=vin_o_v)


def test_empty_table_is_refused():
    _table_refused("empty", [], [])


def test_four_points_are_refused_five_accepted():
    vin_v = np.linspace(-0.01, 0.01, 5)
    assert d.mean_square_distortion_table_v2(1e-3, "sine", vin_v, 2.0 * vin_v) >= 0.0
    _table_refused("at least 5", vin_v[:4], 2.0 * vin_v[:4])


def test_unequal_lengths_are_refused():
    _table_refused("differ in length", TABLE_VIN_V, TABLE_SINH_A[:-1])


def test_table_not_increasing_is_refused():
    vin_v = TABLE_VIN_V.copy()
    vin_v[[400, 401]] = vin_v[[401, 400]]
    _table_refused("strictly increasing", vin_v, TABLE_SINH_A)
    repeated = TABLE_VIN_V.copy()
    repeated[401] = repeated[400]
    _table_refused("strictly increasing", repeated, TABLE_SINH_A)
    _table_refused("strictly increasing", TABLE_VIN_V[::-1], TABLE_SINH_A[::-1])


def test_nan_in_the_table_is_refused():
    g_a = TABLE_SINH_A.copy()
    g_a[10] = math.nan
    _table_refused("NaN", TABLE_VIN_V, g_a)
    vin_v = TABLE_VIN_V.copy()
    vin_v[-1] = math.nan
    _table_refused("NaN", vin_v, TABLE_SINH_A)


def test_two_dimensional_table_is_refused():
    _table_refused("one-dimensional", np.vstack([TABLE_VIN_V, TABLE_VIN_V]),
                   np.vstack([TABLE_SINH_A, TABLE_SINH_A]))


def test_bias_point_outside_the_table_is_refused():
    _table_refused("outside the table", TABLE_VIN_V, TABLE_SINH_A, vin_o_v=0.2001)
    _table_refused("outside the table", TABLE_VIN_V, TABLE_SINH_A, vin_o_v=-0.2001)


def test_zero_slope_at_the_bias_point_is_refused():
    _table_refused("slope", TABLE_VIN_V, np.full_like(TABLE_VIN_V, 1e-9))
    _table_refused("slope", TABLE_VIN_V, 1e-6 * (TABLE_VIN_V / 0.1) ** 3)


@pytest.mark.parametrize("kind,reach_per_sigma", [
    ("uniform", math.sqrt(3.0)),
    ("sine", math.sqrt(2.0)),
    ("normal", 6.0),
])
def test_input_reaching_past_the_table_is_refused(kind, reach_per_sigma):
    edge_v = 0.2
    inside = edge_v / reach_per_sigma * (1.0 - 1e-9)
    assert d.mean_square_distortion_table_v2(inside, kind, TABLE_VIN_V, TABLE_SINH_A) > 0.0
    beyond = edge_v / reach_per_sigma * (1.0 + 1e-9)
    _table_refused("beyond the table", TABLE_VIN_V, TABLE_SINH_A, sigma_v=beyond, kind=kind)
    # and off centre, against the nearer edge.
    _table_refused("beyond the table", TABLE_VIN_V, TABLE_SINH_A, sigma_v=0.5 * inside, kind=kind,
                   vin_o_v=0.2 - 0.49 * edge_v)

"""Noise of the self-biased integrator in unity feedback.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section IV, Equations 4 to 6. Hand calculations are in the comments.
"""

import math

import pytest
from scipy import integrate

from peak_range import noise
from peak_range.physics import BOLTZMANN_J_PER_K, ELECTRON_CHARGE_C, ut

KAPPA = 0.7
C_F = 1e-12
TEMP_K = 300.0


def test_total_noise_hand_value():
    # kT/(2 kappa C) = 1.380649e-23 * 300 / (2 * 0.7 * 1e-12) = 2.9585e-9 V^2
    assert noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K) == pytest.approx(2.958e-9, rel=5e-4)


def test_total_noise_from_ut_equals_from_temperature():
    # kT = q Ut, so the two ways in give one answer.
    by_temp = noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K)
    by_ut = noise.total_output_noise_v2(KAPPA, C_F, ut_v=ut(TEMP_K))
    assert by_ut == pytest.approx(by_temp, rel=1e-12, abs=0)


def test_shot_noise_hand_value():
    # 2 q I = 2 * 1.602e-19 * 1e-9 = 3.204e-28 A^2/Hz
    assert noise.shot_noise_a2_hz(1e-9) == pytest.approx(3.204e-28, rel=5e-4, abs=0)
    assert noise.shot_noise_a2_hz(0.0) == 0.0


def _integrated_psd_v2(isum_a, kappa, c_f, ut_v):
    """Equation 5 integrated over 0 to infinity by quadrature.

    f = fc t/(1 - t) maps t in [0, 1) onto [0, infinity); the integrand in t
    is bounded. Stopping at t = 1 - 1e-12 leaves out 6e-13 of the total.
    """
    fc_hz = kappa * isum_a / ut_v / (2.0 * math.pi * c_f)

    def integrand(t):
        f_hz = fc_hz * t / (1.0 - t)
        df_dt = fc_hz / (1.0 - t) ** 2
        return noise.output_noise_psd_v2_hz(f_hz, isum_a, kappa, c_f, ut_v) * df_dt

    value, _ = integrate.quad(integrand, 0.0, 1.0 - 1e-12, epsabs=0.0, epsrel=1e-10)
    return value


@pytest.mark.parametrize("isum_a", [1e-9, 10e-9])
def test_integral_of_the_spectrum_is_the_total(isum_a):
    # A second calculation: Equation 5 by quadrature against Equation 6 in closed form.
    ut_v = ut(TEMP_K)
    by_quad = _integrated_psd_v2(isum_a, KAPPA, C_F, ut_v)
    closed = noise.total_output_noise_v2(KAPPA, C_F, ut_v=ut_v)
    assert by_quad == pytest.approx(closed, rel=1e-4, abs=0)


def test_spectrum_at_low_frequency_is_shot_noise_over_gout_squared():
    # At f = 0: 2 q Isum / (kappa Isum/Ut)^2 = 2 q Ut^2/(kappa^2 Isum).
    isum_a, ut_v = 2e-9, 0.0257
    expected = 2.0 * ELECTRON_CHARGE_C * ut_v**2 / (KAPPA**2 * isum_a)
    assert noise.output_noise_psd_v2_hz(0.0, isum_a, KAPPA, C_F, ut_v) == pytest.approx(expected, rel=1e-12, abs=0)
    # and half of it at the corner frequency Gout/(2 pi C).
    fc_hz = KAPPA * isum_a / ut_v / (2.0 * math.pi * C_F)
    assert noise.output_noise_psd_v2_hz(fc_hz, isum_a, KAPPA, C_F, ut_v) == pytest.approx(expected / 2, rel=1e-12,
                                                                                          abs=0)


def test_band_over_everything_is_the_total():
    total = noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K)
    band = noise.band_noise_v2(0.0, math.inf, 1e3, KAPPA, C_F, temp_k=TEMP_K)
    assert band == pytest.approx(total, rel=1e-12, abs=0)


def test_band_six_decades_each_side_of_fc_is_nearly_the_total():
    # Missing: (2/pi)(atan(1e-6) + pi/2 - atan(1e6)) = (2/pi)(2e-6) = 1.27e-6 of the total.
    fc_hz = 1e3
    total = noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K)
    band = noise.band_noise_v2(fc_hz / 1e6, fc_hz * 1e6, fc_hz, KAPPA, C_F, temp_k=TEMP_K)
    assert band < total
    assert band == pytest.approx(total, rel=1e-5, abs=0)


def test_band_below_fc_is_half_the_total():
    # (2/pi) atan(1) = 1/2
    total = noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K)
    assert noise.band_noise_v2(0.0, 1e3, 1e3, KAPPA, C_F, temp_k=TEMP_K) == pytest.approx(total / 2, rel=1e-12, abs=0)


def test_band_matches_the_spectrum_integrated_over_the_band():
    # The architecture's band formula against Equation 5 by quadrature, 1 Hz to 100 kHz.
    isum_a, ut_v = 1e-9, ut(TEMP_K)
    fc_hz = KAPPA * isum_a / ut_v / (2.0 * math.pi * C_F)
    by_quad, _ = integrate.quad(lambda f: noise.output_noise_psd_v2_hz(f, isum_a, KAPPA, C_F, ut_v),
                                1.0, 1e5, points=[fc_hz], epsabs=0.0, epsrel=1e-10, limit=200)
    assert noise.band_noise_v2(1.0, 1e5, fc_hz, KAPPA, C_F, ut_v=ut_v) == pytest.approx(by_quad, rel=1e-8, abs=0)


# Designer's checks.

def test_noise_falls_as_kappa_rises():
    # Section IV: the level goes as 1/(2 kappa); a better gate efficiency is quieter.
    at_half = noise.total_output_noise_v2(0.5, C_F, temp_k=TEMP_K)
    at_point_eight = noise.total_output_noise_v2(0.8, C_F, temp_k=TEMP_K)
    assert at_point_eight < at_half
    assert at_half / at_point_eight == pytest.approx(0.8 / 0.5, rel=1e-12)


def test_kappa_one_half_is_equipartition():
    # Section IV: at kappa = 0.5, kT/(2 kappa C) is the resistor network's kT/C.
    kt_over_c = BOLTZMANN_J_PER_K * TEMP_K / C_F
    assert noise.total_output_noise_v2(0.5, C_F, temp_k=TEMP_K) == pytest.approx(kt_over_c, rel=1e-12, abs=0)
    # above 0.5 the integrator is quieter than kT/C, below it noisier.
    assert noise.total_output_noise_v2(0.7, C_F, temp_k=TEMP_K) < kt_over_c
    assert noise.total_output_noise_v2(0.3, C_F, temp_k=TEMP_K) > kt_over_c


def test_doubling_c_halves_the_noise():
    single = noise.total_output_noise_v2(KAPPA, 1e-12, temp_k=TEMP_K)
    double = noise.total_output_noise_v2(KAPPA, 2e-12, temp_k=TEMP_K)
    assert double == pytest.approx(single / 2, rel=1e-12, abs=0)


def test_noise_does_not_depend_on_isum():
    # More current means more shot noise but a wider band; the total stays.
    ut_v = ut(TEMP_K)
    at_1na = _integrated_psd_v2(1e-9, KAPPA, C_F, ut_v)
    at_10na = _integrated_psd_v2(10e-9, KAPPA, C_F, ut_v)
    assert at_10na == pytest.approx(at_1na, rel=1e-6, abs=0)
    # while the density below fc falls tenfold.
    low_1na = noise.output_noise_psd_v2_hz(1.0, 1e-9, KAPPA, C_F, ut_v)
    low_10na = noise.output_noise_psd_v2_hz(1.0, 10e-9, KAPPA, C_F, ut_v)
    assert low_10na == pytest.approx(low_1na / 10, rel=1e-3, abs=0)


# Bad input, each just past its limit.

def test_kappa_one_is_accepted_just_above_is_refused():
    assert noise.total_output_noise_v2(1.0, C_F, temp_k=TEMP_K) > 0
    with pytest.raises(ValueError, match="kappa"):
        noise.total_output_noise_v2(1.0000001, C_F, temp_k=TEMP_K)


@pytest.mark.parametrize("kappa", [0.0, -0.1, math.nan, math.inf])
def test_bad_kappa_is_refused(kappa):
    with pytest.raises(ValueError, match="kappa"):
        noise.total_output_noise_v2(kappa, C_F, temp_k=TEMP_K)
    with pytest.raises(ValueError, match="kappa"):
        noise.output_noise_psd_v2_hz(1e3, 1e-9, kappa, C_F, 0.0257)


@pytest.mark.parametrize("c_f", [0.0, -1e-12, math.nan, math.inf])
def test_bad_capacitance_is_refused(c_f):
    with pytest.raises(ValueError, match="c_f"):
        noise.total_output_noise_v2(KAPPA, c_f, temp_k=TEMP_K)
    with pytest.raises(ValueError, match="c_f"):
        noise.output_noise_psd_v2_hz(1e3, 1e-9, KAPPA, c_f, 0.0257)
    with pytest.raises(ValueError, match="c_f"):
        noise.band_noise_v2(1.0, 1e5, 1e3, KAPPA, c_f, temp_k=TEMP_K)


def test_temperature_and_ut_both_or_neither_are_refused():
    with pytest.raises(ValueError, match="exactly one"):
        noise.total_output_noise_v2(KAPPA, C_F)
    with pytest.raises(ValueError, match="exactly one"):
        noise.total_output_noise_v2(KAPPA, C_F, temp_k=TEMP_K, ut_v=0.0257)
    with pytest.raises(ValueError, match="exactly one"):
        noise.band_noise_v2(1.0, 1e5, 1e3, KAPPA, C_F)


@pytest.mark.parametrize("temp_k", [0.0, -1.0, math.nan, math.inf])
def test_bad_temperature_is_refused(temp_k):
    with pytest.raises(ValueError, match="temp_k"):
        noise.total_output_noise_v2(KAPPA, C_F, temp_k=temp_k)


@pytest.mark.parametrize("ut_v", [0.0, -0.0257, math.nan])
def test_bad_ut_is_refused(ut_v):
    with pytest.raises(ValueError, match="ut_v"):
        noise.total_output_noise_v2(KAPPA, C_F, ut_v=ut_v)
    with pytest.raises(ValueError, match="ut_v"):
        noise.output_noise_psd_v2_hz(1e3, 1e-9, KAPPA, C_F, ut_v)


def test_negative_current_is_refused():
    with pytest.raises(ValueError, match="current_a"):
        noise.shot_noise_a2_hz(-1e-15)
    with pytest.raises(ValueError, match="current_a"):
        noise.shot_noise_a2_hz(math.nan)


@pytest.mark.parametrize("isum_a", [0.0, -1e-9, math.inf])
def test_bad_isum_is_refused(isum_a):
    with pytest.raises(ValueError, match="isum_a"):
        noise.output_noise_psd_v2_hz(1e3, isum_a, KAPPA, C_F, 0.0257)


@pytest.mark.parametrize("freq_hz", [-1e-9, math.nan, math.inf])
def test_bad_frequency_is_refused(freq_hz):
    with pytest.raises(ValueError, match="freq_hz"):
        noise.output_noise_psd_v2_hz(freq_hz, 1e-9, KAPPA, C_F, 0.0257)


@pytest.mark.parametrize("f1_hz,f2_hz", [(100.0, 100.0), (100.0, 99.999), (1e5, 1.0), (1.0, -math.inf)])
def test_band_upside_down_is_refused(f1_hz, f2_hz):
    with pytest.raises(ValueError, match="f2_hz must be above"):
        noise.band_noise_v2(f1_hz, f2_hz, 1e3, KAPPA, C_F, temp_k=TEMP_K)


@pytest.mark.parametrize("f1_hz,f2_hz,fc_hz,name", [
    (-1e-9, 1e5, 1e3, "f1_hz"),
    (math.nan, 1e5, 1e3, "f1_hz"),
    (math.inf, math.inf, 1e3, "f1_hz"),
    (1.0, math.nan, 1e3, "f2_hz"),
    (1.0, 1e5, 0.0, "fc_hz"),
    (1.0, 1e5, math.inf, "fc_hz"),
])
def test_bad_band_is_refused(f1_hz, f2_hz, fc_hz, name):
    with pytest.raises(ValueError, match=name):
        noise.band_noise_v2(f1_hz, f2_hz, fc_hz, KAPPA, C_F, temp_k=TEMP_K)


@pytest.mark.parametrize("bad", ["1e-12", None, True])
def test_non_numbers_are_refused(bad):
    with pytest.raises(ValueError, match="c_f"):
        noise.total_output_noise_v2(KAPPA, bad, temp_k=TEMP_K)

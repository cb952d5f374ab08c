"""Tests of peak_range/laws.py against hand calculations.

References: "Dynamic Range of Subthreshold Transconductance-C Integrators",
Section II (Equations 2 and 3) and Section IV (the effective transconductance
at the output node), and the unequal-device forms of the laws.
"""

from __future__ import annotations

import math

import numpy as np
import pytest

from peak_range import laws
from peak_range.laws import Device, Pair, Rails
from peak_range.physics import ut

UT_V = ut(300.0)          # 25.852 mV
KAPPA = 0.7
IB_A = 1e-9
W_M = 1e-6
L_M = 4e-6
I0_A = 1e-15


def device(i0_a=I0_A, kappa=KAPPA, w_m=W_M, l_m=L_M) -> Device:
    return Device(i0_a=i0_a, kappa=kappa, w_m=w_m, l_m=l_m)


def equal_pair(kappa=KAPPA) -> Pair:
    return Pair(mn=device(kappa=kappa), mp=device(kappa=kappa))


# ---- Section II, Equations 2 and 3 -----------------------------------------

def test_iout_and_isum_at_kappa_vin_of_one_ut():
    vin_v = UT_V / KAPPA
    # By hand: 2 sinh(1) = 2.3504024, 2 cosh(1) = 3.0861613.
    assert laws.iout_symmetric(vin_v, IB_A, KAPPA, UT_V) / IB_A == pytest.approx(-2.3504024, abs=1e-7)
    assert laws.isum_symmetric(vin_v, IB_A, KAPPA, UT_V) / IB_A == pytest.approx(3.0861613, abs=1e-7)


def test_inverting_sign_and_zero_at_bias():
    assert laws.iout_symmetric(0.0, IB_A, KAPPA, UT_V) == 0.0
    assert laws.isum_symmetric(0.0, IB_A, KAPPA, UT_V) == pytest.approx(2 * IB_A, rel=1e-15, abs=0)
    # A rising IN turns MN on and pulls OUT down.
    assert laws.iout_symmetric(0.01, IB_A, KAPPA, UT_V) < 0
    assert laws.iout_symmetric(-0.01, IB_A, KAPPA, UT_V) > 0


def test_laws_accept_arrays():
    vin_v = np.linspace(-0.1, 0.1, 7)
    assert laws.iout_symmetric(vin_v, IB_A, KAPPA, UT_V).shape == (7,)
    assert laws.isum_symmetric(vin_v, IB_A, KAPPA, UT_V).shape == (7,)
    assert laws.iout_unequal(vin_v, IB_A, 0.75, 0.65, UT_V).shape == (7,)
    assert laws.isum_unequal(vin_v, IB_A, 0.75, 0.65, UT_V).shape == (7,)


def test_translinear_product_holds_at_every_input():
    # In Ip = Ib^2 whatever the input: (Isum - Iout)(Isum + Iout) = 4 In Ip.
    vin_v = np.linspace(-10, 10, 401) * UT_V / KAPPA
    iout = laws.iout_symmetric(vin_v, IB_A, KAPPA, UT_V)
    isum = laws.isum_symmetric(vin_v, IB_A, KAPPA, UT_V)
    # cosh(10)^2 is 1.2e8, so rounding alone leaves about 1e-8 of 4 Ib^2.
    np.testing.assert_allclose((isum ** 2 - iout ** 2) / (4 * IB_A ** 2), 1.0, rtol=1e-6)


def test_output_current_grows_without_bound():
    # By hand: sinh(6)/sinh(3) = 201.71/10.018 = 20.1; a saturating law stays near 1.
    at_3 = abs(laws.iout_symmetric(3 * UT_V / KAPPA, IB_A, KAPPA, UT_V))
    at_6 = abs(laws.iout_symmetric(6 * UT_V / KAPPA, IB_A, KAPPA, UT_V))
    assert at_6 / at_3 > 15


# ---- The device law with its body ------------------------------------------

def test_nfet_law_by_hand():
    dev = device(kappa=0.5)
    # kappa Vgb = Ut, Vsb = 0, Vds = Ut ln 2: I = I0 (W/L) e (1 - 1/2).
    i_a = laws.nfet_current_a(dev, vg=2 * UT_V, vd=UT_V * math.log(2), vs=0.0, vb=0.0, ut_v=UT_V)
    assert i_a == pytest.approx(I0_A * (W_M / L_M) * math.e / 2, rel=1e-12, abs=0)


def test_nfet_body_term_by_hand():
    dev = device(kappa=0.5)
    # Source and gate raised by Ut over the body: exp((0.5 Ut - Ut)/Ut) = e^-0.5, saturated.
    i_a = laws.nfet_current_a(dev, vg=UT_V, vd=1.0, vs=UT_V, vb=0.0, ut_v=UT_V)
    assert i_a == pytest.approx(I0_A * (W_M / L_M) * math.exp(-0.5), rel=1e-12, abs=0)


def test_source_tied_saturated_nfet_is_equation_1():
    dev = device()
    vgs_v = 0.2
    i_a = laws.nfet_current_a(dev, vg=0.3 + vgs_v, vd=1.3, vs=0.3, vb=0.3, ut_v=UT_V)
    assert i_a == pytest.approx(I0_A * (W_M / L_M) * math.exp(KAPPA * vgs_v / UT_V), rel=1e-12, abs=0)


def test_reverse_vds_keeps_its_sign():
    dev = device()
    forward = laws.nfet_current_a(dev, vg=0.3, vd=0.01, vs=0.0, vb=0.0, ut_v=UT_V)
    reverse = laws.nfet_current_a(dev, vg=0.3, vd=-0.01, vs=0.0, vb=0.0, ut_v=UT_V)
    assert forward > 0 > reverse
    assert laws.nfet_current_a(dev, vg=0.3, vd=0.0, vs=0.0, vb=0.0, ut_v=UT_V) == 0.0
    assert laws.pfet_current_a(dev, vg=0.7, vd=1.01, vs=1.0, vb=1.0, ut_v=UT_V) < 0


def test_pfet_is_the_nfet_on_mirrored_voltages():
    dev = device()
    v = dict(vg=0.35, vd=0.5, vs=1.0, vb=1.1)
    p_a = laws.pfet_current_a(dev, ut_v=UT_V, **v)
    n_a = laws.nfet_current_a(dev, ut_v=UT_V, **{k: -x for k, x in v.items()})
    assert p_a == pytest.approx(n_a, rel=1e-15, abs=0)
    # By hand: Vbg 0.75, Vbs 0.1, Vsd 0.5.
    hand = I0_A * (W_M / L_M) * math.exp((KAPPA * 0.75 - 0.1) / UT_V) * (1 - math.exp(-0.5 / UT_V))
    assert p_a == pytest.approx(hand, rel=1e-12, abs=0)


# ---- The symmetric law is the special case of the general one ---------------

def test_equal_saturated_devices_give_the_symmetric_law():
    pair = equal_pair()
    r = laws.rails("source", 1.0)
    bias = laws.self_bias_point(pair, r, UT_V)
    # An even count leaves v = 0 out, where a relative test means nothing.
    v_v = np.linspace(-5, 5, 200) * UT_V / KAPPA
    np.testing.assert_allclose(laws.iout_about_bias(v_v, pair, r, UT_V, bias),
                               laws.iout_symmetric(v_v, bias.ib_a, KAPPA, UT_V), rtol=1e-9)


def test_iout_unequal_with_equal_kappas_is_the_symmetric_law():
    v_v = np.linspace(-10, 10, 201) * UT_V / KAPPA
    np.testing.assert_allclose(laws.iout_unequal(v_v, IB_A, KAPPA, KAPPA, UT_V),
                               laws.iout_symmetric(v_v, IB_A, KAPPA, UT_V), rtol=1e-12, atol=1e-12 * IB_A)
    np.testing.assert_allclose(laws.isum_unequal(v_v, IB_A, KAPPA, KAPPA, UT_V),
                               laws.isum_symmetric(v_v, IB_A, KAPPA, UT_V), rtol=1e-12)


def test_iout_about_bias_is_the_unequal_closed_form():
    pair = Pair(mn=device(i0_a=3e-15, kappa=0.75), mp=device(i0_a=1e-15, kappa=0.6))
    r = laws.rails("fixed_well", 0.6)
    bias = laws.self_bias_point(pair, r, UT_V)
    v_v = np.linspace(-0.1, 0.1, 40)
    np.testing.assert_allclose(laws.iout_about_bias(v_v, pair, r, UT_V, bias),
                               laws.iout_unequal(v_v, bias.ib_a, 0.75, 0.6, UT_V), rtol=1e-9)


# ---- The even-order term of unequal kappas (finding 4) ----------------------

def fitted_coefficients(pair: Pair) -> tuple[float, float, laws.BiasPoint]:
    r = laws.rails("source", 1.0)
    bias = laws.self_bias_point(pair, r, UT_V)
    x = np.linspace(-0.2, 0.2, 81)          # v in units of Ut
    iout = laws.iout_about_bias(x * UT_V, pair, r, UT_V, bias)
    c4, c3, c2, c1, c0 = np.polyfit(x, iout, 4)
    return c1 / UT_V, c2 / UT_V ** 2, bias


def test_unequal_kappas_give_the_hand_derived_second_order_term():
    c1, c2, bias = fitted_coefficients(Pair(mn=device(kappa=0.75), mp=device(kappa=0.65)))
    # By hand: c2 = -Ib (0.75^2 - 0.65^2)/(2 Ut^2) = -0.07 Ib/Ut^2.
    assert c2 == pytest.approx(laws.second_order_coefficient(bias.ib_a, 0.75, 0.65, UT_V), rel=0.01)
    assert c2 == pytest.approx(-0.07 * bias.ib_a / UT_V ** 2, rel=0.01)
    # Ratio to the first order: (0.75 - 0.65)/(2 Ut) = 0.05/Ut.
    assert c2 / c1 == pytest.approx(0.05 / UT_V, rel=0.01)
    assert c1 == pytest.approx(-bias.gm_s, rel=1e-6, abs=0)


def test_equal_kappas_give_no_second_order_term():
    c1, c2, bias = fitted_coefficients(equal_pair())
    assert abs(c2 * UT_V) < 1e-6 * abs(c1)
    assert laws.second_order_coefficient(bias.ib_a, KAPPA, KAPPA, UT_V) == 0.0


# ---- g_out and gm (finding 10; Section IV) ------------------------------------

CASES = [
    ("source", 2 * UT_V, equal_pair()),
    ("source", 0.3, Pair(mn=device(i0_a=4e-15, kappa=0.75), mp=device(kappa=0.6))),
    ("fixed_well", 0.08, Pair(mn=device(kappa=0.78), mp=device(i0_a=2e-14, kappa=0.55))),
    ("fixed_well", 1.0, equal_pair()),
    ("centred", 0.05, Pair(mn=device(i0_a=1e-16, kappa=0.72), mp=device(kappa=0.5))),
]


@pytest.mark.parametrize("tie, span_v, pair", CASES)
def test_g_out_matches_a_central_difference(tie, span_v, pair):
    r = laws.rails(tie, span_v)
    bias = laws.self_bias_point(pair, r, UT_V)
    h_v = 1e-5
    slope = (laws.net_current_leaving_out_a(bias.vo_v + h_v, pair, r, UT_V)
             - laws.net_current_leaving_out_a(bias.vo_v - h_v, pair, r, UT_V)) / (2 * h_v)
    assert bias.g_out_s == pytest.approx(slope, rel=1e-6, abs=0)


@pytest.mark.parametrize("tie, span_v, pair", CASES)
def test_gm_matches_a_central_difference(tie, span_v, pair):
    r = laws.rails(tie, span_v)
    bias = laws.self_bias_point(pair, r, UT_V)
    h_v = 1e-5
    slope = (laws.iout_about_bias(h_v, pair, r, UT_V, bias)
             - laws.iout_about_bias(-h_v, pair, r, UT_V, bias)) / (2 * h_v)
    # The transconductor is inverting: gm_s = -dIout/dV(IN).
    assert bias.gm_s == pytest.approx(-slope, rel=1e-6, abs=0)
    # gm = Ib (kappa_n + kappa_p)/Ut at any Vds, since the drain factor holds still.
    assert bias.gm_s == pytest.approx(bias.ib_a * (pair.mn.kappa + pair.mp.kappa) / UT_V, rel=1e-12, abs=0)


def test_g_out_of_equal_saturated_source_tied_pair_is_kappa_isum_over_ut():
    bias = laws.self_bias_point(equal_pair(), laws.rails("source", 1.0), UT_V)
    assert bias.g_out_s == pytest.approx(KAPPA * bias.isum_a / UT_V, rel=0.01)


def test_g_out_at_a_span_of_2_ut_shows_the_linear_region_term():
    # Equal devices: Vo = Ut, each Vds = Ut, a = exp(-1), Isat = Ib/(1 - a).
    # Each device gives Isat/Ut (kappa (1 - a) + a) = Ib/Ut (kappa + a/(1 - a)),
    # so g_out = Isum/Ut (kappa + 1/(e - 1)) and, against kappa Isum/Ut,
    # 1 + 1/(kappa (e - 1)) = 1 + 0.581977/0.7 = 1.831395.
    bias = laws.self_bias_point(equal_pair(), laws.rails("source", 2 * UT_V), UT_V)
    assert bias.vo_v == pytest.approx(UT_V, rel=1e-9)
    ratio = bias.g_out_s / (KAPPA * bias.isum_a / UT_V)
    assert ratio > 1.01
    assert ratio == pytest.approx(1.831395, rel=1e-6)


# ---- The self-bias point ------------------------------------------------------

@pytest.mark.parametrize("tie, vo_v, vsb_v", [("source", 0.2, 0.0), ("centred", 0.5, 0.3)])
def test_bias_point_of_equal_devices_is_mid_span(tie, vo_v, vsb_v):
    # Span 0.4 V. Each device at Vo mid span has Vds 0.2 V and its body Vsb below its source:
    # Ib = I0 (W/L) exp((kappa Vgs + (kappa - 1) Vsb)/Ut) (1 - exp(-0.2/Ut)), Vgs 0.2 V.
    # Source tie: 0.25 fA e^5.4154 (1 - e^-7.7364) = 56.18 fA; centred: VN 0.3 V, so
    # 0.25 fA e^(0.05/Ut) (1 - e^-7.7364) = 1.729 fA.
    r = laws.rails(tie, 0.4)
    bias = laws.self_bias_point(equal_pair(), r, UT_V)
    assert bias.vo_v == pytest.approx(vo_v, rel=0, abs=1e-12)
    ib_a = I0_A * (W_M / L_M) * math.exp((KAPPA * 0.2 - (1 - KAPPA) * vsb_v) / UT_V) * -math.expm1(-0.2 / UT_V)
    assert ib_a == pytest.approx({"source": 56.18e-15, "centred": 1.729e-15}[tie], rel=1e-3, abs=0)
    assert bias.ib_a == pytest.approx(ib_a, rel=1e-9, abs=0)
    assert bias.isum_a == pytest.approx(2 * ib_a, rel=1e-9, abs=0)
    assert (bias.kappa_n, bias.kappa_p) == (KAPPA, KAPPA)


def test_stronger_nfet_moves_vo_toward_vn():
    # Saturated, source-tied, equal kappas: I0n e^(k (Vo - VN)/Ut) = I0p e^(k (VP - Vo)/Ut),
    # so Vo = (VN + VP)/2 + Ut ln(I0p/I0n)/(2 kappa). At I0n = 10 I0p:
    # -25.852 mV * 2.302585/1.4 = -42.52 mV from mid span: Vo moves toward the
    # stronger device's rail, away from the weaker one's.
    r = laws.rails("source", 1.0)
    bias = laws.self_bias_point(Pair(mn=device(i0_a=10 * I0_A), mp=device()), r, UT_V)
    assert bias.vo_v < 0.5
    assert bias.vo_v - 0.5 == pytest.approx(-UT_V * math.log(10) / (2 * KAPPA), rel=1e-6)
    assert bias.vo_v - 0.5 == pytest.approx(-0.04252, abs=1e-5)


def test_stronger_pfet_moves_vo_toward_vp():
    r = laws.rails("source", 1.0)
    bias = laws.self_bias_point(Pair(mn=device(), mp=device(i0_a=10 * I0_A)), r, UT_V)
    assert bias.vo_v > 0.5
    assert bias.vo_v - 0.5 == pytest.approx(UT_V * math.log(10) / (2 * KAPPA), rel=1e-6)


@pytest.mark.parametrize("tie", laws.TIES)
@pytest.mark.parametrize("span_v", [1e-3, 2 * UT_V, 0.3, 1.0, 1.8])
@pytest.mark.parametrize("i0_ratio", [1e-6, 1.0, 1e6])
def test_vo_lies_strictly_between_the_rails(tie, span_v, i0_ratio):
    r = laws.rails(tie, span_v)
    pair = Pair(mn=device(i0_a=I0_A * i0_ratio, kappa=0.75), mp=device(kappa=0.6))
    bias = laws.self_bias_point(pair, r, UT_V)
    assert r.vn < bias.vo_v < r.vp
    assert bias.ib_a > 0 and bias.g_out_s > 0 and bias.gm_s > 0


@pytest.mark.parametrize("vn, vp", [(0.5, 0.5), (0.6, 0.4)])
def test_rails_that_cannot_bracket_raise(vn, vp):
    # Built by hand past rails(): VP at or below VN leaves no bracket.
    with pytest.raises(ValueError, match="does not bracket"):
        laws.self_bias_point(equal_pair(), Rails(vn=vn, vp=vp, vnw=1.0, vsub=0.0), UT_V)


@pytest.mark.parametrize("ut_v", [0.0, -UT_V, math.nan])
def test_bias_point_rejects_bad_ut(ut_v):
    with pytest.raises(ValueError):
        laws.self_bias_point(equal_pair(), laws.rails("source", 0.5), ut_v)


def test_iout_about_bias_finds_its_own_bias_point():
    # Centred tie, span 0.4 V: VN 0.3, VP 0.7, VNW 1.0, both bodies at Vsb 0.3 V; equal I0.
    # Saturated: kn Vo - 0.3 = kp (1 - Vo) - 0.3, so Vo = kp/(kn + kp) = 0.65/1.4 = 0.4642857 V.
    # MN's drain term (1 - e^-6.355) outweighs MP's (1 - e^-9.118): Vo rises by
    # Ut (e^-6.355 - e^-9.118)/(kn + kp) = 25.852 mV * 1.628e-3/1.4 = 3.01e-5 V, to 0.4643158 V.
    pair = Pair(mn=device(kappa=0.75), mp=device(kappa=0.65))
    r = laws.rails("centred", 0.4)
    bias = laws.self_bias_point(pair, r, UT_V)
    assert bias.vo_v == pytest.approx(0.4643158, rel=0, abs=1e-6)
    # Called without a bias point, it finds this one: no output current at v = 0, and
    # the inverting sign either side.
    assert abs(laws.iout_about_bias(0.0, pair, r, UT_V)) < 1e-9 * bias.ib_a
    assert laws.iout_about_bias(0.01, pair, r, UT_V) < 0 < laws.iout_about_bias(-0.01, pair, r, UT_V)
    # Held at another point (mid span, 0.5 V) the same call gives Ip - In far from 0: the bias
    # point it is given is the one it uses.
    mid = laws.BiasPoint(vo_v=0.5, ib_a=bias.ib_a, isum_a=bias.isum_a, g_out_s=bias.g_out_s, gm_s=bias.gm_s,
                         kappa_n=0.75, kappa_p=0.65)
    assert laws.iout_about_bias(0.0, pair, r, UT_V, mid) < -bias.ib_a


def test_net_current_of_the_centred_tie_by_hand():
    # Centred tie, span 0.1 V: VN 0.45, VP 0.55, VNW 1.0, VSUB 0. IN = OUT = 0.47 V, equal devices.
    # MN: Vgb 0.47, Vsb 0.45, Vds 0.02: exp((0.7 * 0.47 - 0.45)/Ut) (1 - exp(-0.02/Ut)).
    # MP: Vbg 0.53, Vbs 0.45, Vsd 0.08: exp((0.7 * 0.53 - 0.45)/Ut) (1 - exp(-0.08/Ut)).
    # MN's Vds is measured from VN, not from ground: at Vds 0.02 V = 0.77 Ut its drain term is 0.54.
    r = laws.rails("centred", 0.1)
    i0_w_over_l_a = I0_A * W_M / L_M
    i_n = i0_w_over_l_a * math.exp((KAPPA * 0.47 - 0.45) / UT_V) * -math.expm1(-0.02 / UT_V)
    i_p = i0_w_over_l_a * math.exp((KAPPA * 0.53 - 0.45) / UT_V) * -math.expm1(-0.08 / UT_V)
    net_a = laws.net_current_leaving_out_a(0.47, equal_pair(), r, UT_V)
    assert net_a == pytest.approx(i_n - i_p, rel=1e-12, abs=0)
    assert net_a < 0  # OUT below mid span: MP wins and pulls it up


# ---- Rails of the three ties ------------------------------------------------

def test_source_tie_by_hand():
    assert laws.rails("source", 0.4) == Rails(vn=0.0, vp=0.4, vnw=0.4, vsub=0.0)


def test_fixed_well_tie_by_hand():
    assert laws.rails("fixed_well", 0.4) == Rails(vn=0.0, vp=0.4, vnw=1.0, vsub=0.0)
    assert laws.rails("fixed_well", 0.4, vdd_v=0.9).vnw == 0.9


def test_centred_tie_by_hand():
    r = laws.rails("centred", 0.4)
    assert (r.vn, r.vp, r.vnw, r.vsub) == pytest.approx((0.3, 0.7, 1.0, 0.0), abs=1e-15)
    assert r.span_v == pytest.approx(0.4, abs=1e-15)


def test_span_at_its_limits():
    assert laws.rails("source", 1.8).vp == 1.8
    assert laws.rails("source", 1e-9).vp == 1e-9


@pytest.mark.parametrize("tie, span_v, vdd_v", [
    ("floating", 0.4, 1.0),
    ("source", 0.0, 1.0),
    ("source", -1e-9, 1.0),
    ("source", 1.81, 1.0),
    ("source", 1.8 + 1e-9, 1.0),
    ("source", math.nan, 1.0),
    ("source", math.inf, 1.0),
    ("fixed_well", 0.4, math.nan),
    ("centred", 0.4, math.inf),
    ("centred", 0.4, 0.0),
    ("source", "0.4", 1.0),
])
def test_bad_rails_raise(tie, span_v, vdd_v):
    with pytest.raises(ValueError):
        laws.rails(tie, span_v, vdd_v)


def test_hand_built_rails_must_be_finite():
    with pytest.raises(ValueError):
        Rails(vn=0.0, vp=math.nan, vnw=1.0, vsub=0.0)


# ---- Device validation ------------------------------------------------------

def test_kappa_of_exactly_one_is_accepted():
    assert device(kappa=1.0).kappa == 1.0
    assert device(kappa=1e-9).kappa == 1e-9


@pytest.mark.parametrize("field, value", [
    ("kappa", 0.0),
    ("kappa", -1e-9),
    ("kappa", 1.01),
    ("kappa", 1.0 + 1e-9),
    ("kappa", math.nan),
    ("i0_a", -1e-15),
    ("i0_a", 0.0),
    ("i0_a", math.inf),
    ("w_m", 0.0),
    ("w_m", -1e-12),
    ("w_m", math.nan),
    ("l_m", 0.0),
    ("l_m", -1e-12),
    ("l_m", math.inf),
    ("l_m", None),
])
def test_bad_device_raises(field, value):
    with pytest.raises(ValueError):
        device(**{field: value})


@pytest.mark.parametrize("span_v,vnw_v", [(0.3, 1.0), (0.55, 1.0), (0.775, 0.85), (1.0, 0.7), (1.2, 0.9)])
def test_the_well_knee_by_hand(span_v, vnw_v):
    # vdd 1.0 V, knee 0.55 V, drop 0.3 V: halfway from the knee to vdd the well is 0.15 V down
    r = laws.rails("well_knee", span_v, 1.0)
    assert (r.vn, r.vp, r.vsub) == (0.0, span_v, 0.0)
    assert r.vnw == pytest.approx(vnw_v, rel=0, abs=1e-12)


def test_the_well_knee_is_continuous_and_never_forward_biases_mp_past_its_drop():
    spans = np.linspace(0.01, laws.SPAN_MAX_V, 1791)
    wells = np.array([laws.knee_well_v(s, 1.0) for s in spans])
    assert np.max(np.abs(np.diff(wells))) <= 1e-3 * (1 + 1e-9)  # no step: slope at most 1 on a 1 mV grid
    assert np.max(spans - wells) == pytest.approx(laws.KNEE_DROP_V, rel=0, abs=1e-12)
    assert not any(laws.forward_biased(laws.rails("well_knee", s), laws.forward_bias_allowed_v("well_knee"))
                   for s in spans)


def test_a_forward_bias_past_the_ties_own_is_refused():
    assert laws.forward_bias_allowed_v("fixed_well") == 0.0
    assert laws.forward_biased(laws.rails("fixed_well", 1.01), laws.forward_bias_allowed_v("fixed_well"))
    assert not laws.forward_biased(laws.rails("fixed_well", 1.0), 0.0)
    assert laws.forward_biased(laws.Rails(vn=0.0, vp=1.0, vnw=0.69, vsub=0.0), laws.KNEE_DROP_V)
    assert not laws.forward_biased(laws.Rails(vn=0.0, vp=1.0, vnw=0.71, vsub=0.0), laws.KNEE_DROP_V)
    with pytest.raises(ValueError, match="knee span"):
        laws.knee_well_v(0.3, 0.5)
    with pytest.raises(ValueError, match="unknown body tie"):
        laws.forward_bias_allowed_v("nokit")

"""The sizing's bias-point solve, sizing.solve_spans, against the laws on one exponential law.

Each device table here is built by hand from the weak-inversion law of
peak_range.laws (architecture, section 1), with voltages to the source:

    I = I0 (W/L) exp((kappa Vgs + (kappa - 1) Vsb)/Ut) (1 - exp(-Vds/Ut)),

stored as the characterisation stores it: ln I at Vds 0.5 V on a Vgs grid at
each reverse body bias, times the drain factor I(Vds)/I(0.5 V). ln I is linear
in Vgs and in Vsb, so the table's interpolation is exact there; the drain
factor is tabulated every 10 uV, so it is read within 2e-8. The same law goes
to laws.self_bias_point, which solves it apart (brentq on the full law, g_out
from the law's own derivatives). The two must agree.

The centred tie puts VN above 0 and both bodies at a reverse bias; the small
spans put the devices in their linear region, where the drain factor moves the
bias point. Issue 9, item 10: mutants of solve_spans that changed nothing
while VN = 0 or while both devices were saturated.
"""

import math

import numpy as np
import pytest

from peak_range import characterise, laws, physics, sizing

UT_V = physics.ut(physics.kelvin(27.0))
W_M = 1e-6
L_M = 4e-6
VGS_AXIS_V = np.arange(-0.5, 2.0 + 1e-9, 5e-3)
VDS_AXIS_V = np.linspace(0.0, 2.0, 200001)
VSB_AXIS_V = np.array(characterise.VSB_V)
# Vo from the table against the laws: the drain factor read within 2e-8 moves Vo by under 1e-9 V.
VO_TOL_V = 1e-8
I_REL = 1e-6
# g_out: the sizing's central difference (1e-4 of the span) on the tabulated drain factor, 1e-5 here.
G_REL = 1e-4


def exponential_table(dev: laws.Device) -> sizing.DeviceTable:
    """A device table of the laws' weak-inversion law, as the characterisation tabulates a sweep."""
    sat = -math.expm1(-characterise.VDS_SAT_V / UT_V)
    log_i = (math.log(dev.i0_a * dev.squares * sat)
             + (dev.kappa * VGS_AXIS_V[None, :] + (dev.kappa - 1.0) * VSB_AXIS_V[:, None]) / UT_V)
    drain_factor = -np.expm1(-VDS_AXIS_V / UT_V) / sat
    return sizing.DeviceTable(VGS_AXIS_V, VSB_AXIS_V, log_i, VDS_AXIS_V, drain_factor, 0.0, 0.0)


def pair(i0n_a: float, i0p_a: float) -> laws.Pair:
    return laws.Pair(mn=laws.Device(i0n_a, 0.75, W_M, L_M), mp=laws.Device(i0p_a, 0.6, W_M, L_M))


# For each tie, two pairs whose I0 ratio differs a hundredfold, the pfet the stronger in the second.
# The fixed well holds MP's body at 1.0 V, which costs it up to e^-14 at small spans: its pfets
# carry 1e4 and 1e6 times MN's I0, so that Vo stays inside the solve's grid (over span/400 from a rail).
PAIRS = {
    "source": (pair(1e-14, 1e-15), pair(1e-15, 1e-14)),
    "fixed_well": (pair(1e-15, 1e-11), pair(1e-15, 1e-9)),
    "centred": (pair(1e-14, 1e-15), pair(1e-15, 1e-14)),
    "well_knee": (pair(1e-15, 1e-11), pair(1e-15, 1e-9)),
}
# 0.06 V is 2.3 Ut: both devices well inside their linear region. 1.0 V is the centred tie's
# largest span at a 1.0 V supply (its rails reach VDD and 0).
SPANS_V = np.array([0.06, 0.12, 0.3, 0.6, 1.0])


def solve_both(devices: laws.Pair, tie: str):
    vo, i_n, g = sizing.solve_spans(exponential_table(devices.mn), exponential_table(devices.mp), tie, SPANS_V,
                                    UT_V)
    biases = [laws.self_bias_point(devices, laws.rails(tie, float(span), sizing.VDD_V), UT_V) for span in SPANS_V]
    return vo, i_n, g, biases


@pytest.mark.parametrize("which", [0, 1], ids=["weaker_mp", "stronger_mp"])
@pytest.mark.parametrize("tie", laws.TIES)
def test_bias_point_is_the_laws_at_every_span(tie, which):
    vo, i_n, g, biases = solve_both(PAIRS[tie][which], tie)
    for k, bias in enumerate(biases):
        assert vo[k] == pytest.approx(bias.vo_v, rel=0, abs=VO_TOL_V), (tie, SPANS_V[k])
        # In = Ip = Ib at the bias point.
        assert i_n[k] == pytest.approx(bias.ib_a, rel=I_REL, abs=0), (tie, SPANS_V[k])
        assert g[k] == pytest.approx(bias.g_out_s, rel=G_REL, abs=0), (tie, SPANS_V[k])


def test_a_stronger_pfet_raises_vo_in_both_orders():
    # Raising MP's I0 a hundredfold against MN's must move Vo up at every span and tie.
    for tie in laws.TIES:
        vo_n, _, _, _ = solve_both(PAIRS[tie][0], tie)
        vo_p, _, _, _ = solve_both(PAIRS[tie][1], tie)
        assert np.all(vo_p > vo_n + 1e-3), tie


def test_centred_tie_by_hand_at_a_saturated_span():
    # Centred tie, span 0.6 V: VN 0.2, VP 0.8, VNW 1.0, VSUB 0; both bodies at Vsb 0.2 V.
    # Saturated, MN: kn (Vo - 0.2) - (1 - kn) 0.2; MP: kp (0.8 - Vo) - (1 - kp) 0.2. Equal currents:
    # Ut ln(I0n/I0p) + kn Vo - 0.2 = kp (1 - Vo) - 0.2, so Vo = (kp - Ut ln(I0n/I0p))/(kn + kp)
    # = (0.6 - 0.025864 * 2.302585)/1.35 = 0.400329 V at 27 C, I0n = 10 I0p (the drain terms,
    # e^-7.7 and e^-15.5, move it by under 1e-5 V).
    vo, _, _, _ = solve_both(pair(1e-14, 1e-15), "centred")
    hand_v = (0.6 - UT_V * math.log(10.0)) / 1.35
    assert hand_v == pytest.approx(0.400329, rel=0, abs=1e-6)
    assert vo[3] == pytest.approx(hand_v, rel=0, abs=3e-5)


def test_equal_devices_sit_mid_span_with_the_linear_region_g_out():
    # Equal devices, source tie, span 2 Ut: Vo = Ut, and g_out/(kappa Isum/Ut) = 1 + 1/(kappa (e - 1))
    # (tests/test_laws.py, the same hand calculation): 1.831395 at kappa 0.7.
    dev = laws.Device(1e-15, 0.7, W_M, L_M)
    table = exponential_table(dev)
    spans = np.array([2 * UT_V])
    vo, i_n, g = sizing.solve_spans(table, table, "source", spans, UT_V)
    assert vo[0] == pytest.approx(UT_V, rel=0, abs=VO_TOL_V)
    assert g[0] / (0.7 * 2 * i_n[0] / UT_V) == pytest.approx(1.831395, rel=G_REL, abs=0)


def test_no_bracket_gives_nan():
    # An nfet so strong that In - Ip > 0 at the first grid point: no crossing from below, so no point.
    strong = laws.Device(1e-3, 0.75, W_M, L_M)
    weak = laws.Device(1e-20, 0.6, W_M, L_M)
    vo, i_n, g = sizing.solve_spans(exponential_table(strong), exponential_table(weak), "source",
                                    np.array([0.3]), UT_V)
    assert np.isnan(vo[0]) and np.isnan(i_n[0]) and np.isnan(g[0])

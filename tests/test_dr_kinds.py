"""The six dynamic ranges of the sizing (Equations 13 and 14 of the reference paper) through the unequal law.

With equal kappas the unequal-kappa law is the paper's sinh law, so each of
the six must give the sigma and the ratio that peak_range.ratios gives with its
own adaptive quadrature; with unequal kappas the fixed quadrature must agree
with a second method, the tabulated transfer of peak_range.distortion.
"""

import math

import numpy as np
import pytest

from peak_range import distortion, laws, noise, ratios, sizing

UT_V = 0.025852
KAPPA = 0.7
C_F = 1e-12


@pytest.mark.parametrize("dr_kind", sizing.DR_KINDS)
def test_equal_kappas_give_the_papers_ranges(dr_kind):
    limit, kind = dr_kind.split("-")
    noise_v2 = noise.total_output_noise_v2(KAPPA, C_F, ut_v=UT_V)
    db, sigma_v, note = sizing.dynamic_range_db(dr_kind, KAPPA, KAPPA, UT_V, noise_v2)
    reference = (ratios.dldr if limit == "dldr" else ratios.dfdr)(kind, KAPPA, C_F, UT_V)
    assert note == ""
    assert sigma_v == pytest.approx(reference.sigma_v, rel=1e-6, abs=0)
    assert db == pytest.approx(reference.db, abs=1e-4)


def test_the_six_kinds_are_all_there_and_an_unknown_one_lists_them():
    assert set(sizing.DR_KINDS) == {f"{a}-{b}" for a in ("dldr", "dfdr") for b in ("uniform", "sine", "normal")}
    with pytest.raises(sizing.SizingError) as caught:
        sizing.dynamic_range_db("dldr-triangle", KAPPA, KAPPA, UT_V, 1e-9)
    assert all(kind in str(caught.value) for kind in sizing.DR_KINDS)


@pytest.mark.parametrize("kind", ["uniform", "sine", "normal"])
@pytest.mark.parametrize("sigma_v", [0.004, 0.02])
def test_unequal_kappas_against_the_tabulated_transfer(kind, sigma_v):
    # A second method: the unequal law tabulated every 0.1 mV over +-0.3 V, through the table form of
    # Equation 8 (cubic spline and adaptive quadrature).
    kn, kp = 0.72, 0.60
    v = np.arange(-0.3, 0.3 + 1e-12, 1e-4)
    g = -laws.iout_unequal(v, 1e-10, kn, kp, UT_V)
    by_table = distortion.mean_square_distortion_table_v2(sigma_v, kind, v, g)
    fixed = distortion.mean_square_distortion_unequal_v2(sigma_v, kind, kn, kp, UT_V)
    assert fixed == pytest.approx(by_table, rel=1e-4, abs=0)


def test_the_even_order_term_of_unequal_kappas_costs_range():
    # Design review, finding 4: at equal noise, unequal kappas give a smaller DLDR than equal ones.
    equal = sizing.dynamic_range_db("dldr-sine", 0.66, 0.66, UT_V, 1e-9)[0]
    unequal = sizing.dynamic_range_db("dldr-sine", 0.72, 0.60, UT_V, 1e-9)[0]
    assert unequal < equal - 1.0


def test_a_limit_outside_the_search_is_written_as_the_bound_with_a_note():
    # Noise so high (1000 V^2) that distortion never reaches it below 150 mV rms: the input is the bound.
    db, sigma_v, note = sizing.dynamic_range_db("dfdr-sine", KAPPA, KAPPA, UT_V, 1e3)
    assert sigma_v == sizing.DR_SEARCH_SIGMA_V[1] and "lower bound" in note
    assert db == pytest.approx(10 * math.log10(sigma_v ** 2 / 1e3), abs=1e-12)

"""Second simulation of the characterisation: the pair's Isum and gm from the fits against ngspice.

Runs ngspice (one launch a span, a fraction of a second each) at tt 27 C on
the design record's pair. The 1.0 V span misses the 10% bar: it stays here
as a listed miss (docs/misses.md), not swapped for a passing span. The
0.25 V span missed too until gmin was set to 1e-16 S in the check's deck.
"""

import pytest

from peak_range import pair_check

MISSES = {
    1.0: "listed miss: at a 1.0 V span Vgs is 0.47 V, out of weak inversion; the exponential "
         "extrapolates Isum 6.1 times too high (design MN 1/8, MP 2/8 um)",
}


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    work = tmp_path_factory.mktemp("pair_check")
    return {r["span_v"]: r for r in pair_check.compare("data/kappa_i0.csv", "design/gmc_integrator.json",
                                                        str(work))}


@pytest.mark.parametrize("span_v", [
    pytest.param(span, marks=pytest.mark.xfail(strict=True, reason=MISSES[span])) if span in MISSES else span
    for span in pair_check.SPANS_V])
def test_isum_and_gm_within_10_percent(results, span_v):
    r = results[span_v]
    assert abs(r["isum_error_pct"]) <= pair_check.LIMIT_PCT, r
    assert abs(r["gm_error_pct"]) <= pair_check.LIMIT_PCT, r


def test_the_check_is_sharp_enough_to_catch_a_factor_of_2(results):
    # A factor of 2 in I0 moves Isum by far more than 10%: the bar would catch it.
    r = results[0.5]
    assert abs(2 * r["isum_pred_a"] / r["isum_sim_a"] - 1) * 100 > pair_check.LIMIT_PCT

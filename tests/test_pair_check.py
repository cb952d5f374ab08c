"""Second simulation of the characterisation: the pair's Isum and gm from the fits against ngspice.

Runs ngspice (one launch a span, a fraction of a second each) at tt 27 C on
the design record's pair. The 1.0 V span misses the 10% bar with the block
(MN 0.42/20 um, MP 4/16 um x 2, well knee) and the fits with each finger's
junctions: it stays here as a listed miss (docs/misses.md), not swapped for a
passing span. The 0.5 V span missed with MP 4/4 um x 2 on the fixed well
(gm 12.4% high); it is met with the block (gm 8.7%, Isum 5.4% high).
"""

import json
import math

import pytest

from peak_range import pair_check, physics, tables

pytestmark = pytest.mark.ngspice

MISSES = {
    1.0: "listed miss: at a 1.0 V span the devices leave weak inversion; the exponential extrapolates Isum "
         "10.1 times and gm 21.6 times too high (design MN 0.42/20, MP 4/16 um x 2, well knee)",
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


def test_a_doubled_i0_fails_the_check(results):
    # The check's prediction at 0.5 V (within 10% of ngspice above), made again from the table with
    # I0 doubled. Both devices doubled: Vo stays and both currents double, so Isum doubles exactly and
    # misses ngspice by at least 2 * 0.9 - 1 = 80%. MN's alone doubled: Vo falls by
    # Ut ln 2/(kn + kp) and Ib rises by 2^(kp/(kn + kp)) = 1.4036 at kn 0.7741, kp 0.7413 (saturated
    # law), a miss of at least 1.4036 * 0.9 - 1 = 26%.
    rows = tables.load_kappa_i0("data/kappa_i0.csv")
    with open("design/gmc_integrator.json", encoding="utf-8") as stream:
        design = json.load(stream)
    r = results[0.5]
    bias = pair_check.predict(rows, design, 0.5)
    assert bias.isum_a == pytest.approx(r["isum_pred_a"], rel=1e-12, abs=0)
    both = pair_check.predict([dict(row, i0_a=2 * row["i0_a"]) for row in rows], design, 0.5)
    assert both.isum_a == pytest.approx(2 * bias.isum_a, rel=1e-9, abs=0)
    assert both.vo_v == pytest.approx(bias.vo_v, rel=0, abs=1e-12)
    assert abs(both.isum_a / r["isum_sim_a"] - 1) * 100 > pair_check.LIMIT_PCT
    mn_only = pair_check.predict([dict(row, i0_a=2 * row["i0_a"]) if row["device"] == "nfet" else row
                                  for row in rows], design, 0.5)
    kn, kp = bias.kappa_n, bias.kappa_p
    assert mn_only.isum_a / bias.isum_a == pytest.approx(2 ** (kp / (kn + kp)), rel=1e-3, abs=0)
    ut_v = physics.ut(physics.kelvin(pair_check.TEMP_C))
    assert mn_only.vo_v - bias.vo_v == pytest.approx(-ut_v * math.log(2) / (kn + kp), rel=1e-3, abs=0)
    assert abs(mn_only.isum_a / r["isum_sim_a"] - 1) * 100 > pair_check.LIMIT_PCT

"""The check of the Verilog-A view: the noise hand calculations, the limits and the worst picks, and the check
itself at the corners where it misses (strict xfails, listed in docs/misses.md) and at tt_27c, where it meets."""

import math
import os

import numpy as np
import pytest

from peak_range import characterise as ch, physics, vacheck, vamodel

CORNER = "tt_27c"


# ---- The band integral and the shot-noise hand calculation ---------------------------------------

def test_the_band_integral_is_exact_for_power_laws():
    f = np.logspace(0, 5, 101)
    assert vacheck.band_integral(f, np.full_like(f, 3e-20)) == pytest.approx(3e-20 * (1e5 - 1), rel=1e-12)
    assert vacheck.band_integral(f, 2e-18 / f) == pytest.approx(2e-18 * math.log(1e5), rel=1e-12)
    assert vacheck.band_integral(f, 5e-16 / f ** 2) == pytest.approx(5e-16 * (1 - 1e-5), rel=1e-12)


def test_the_band_integral_refuses_garbage():
    with pytest.raises(vacheck.CheckError):
        vacheck.band_integral([1.0, 10.0], [1e-20, 0.0])
    with pytest.raises(vacheck.CheckError):
        vacheck.band_integral([10.0, 1.0], [1e-20, 1e-20])


def test_the_shot_noise_hand_calculation_replaces_the_channel_terms():
    # A flat transfer of 1e8 V/A: the output is the body resistors' 1e-12 V^2/Hz, two clamped channel terms
    # far under shot noise, replaced by 2 q Isum (1e8)^2.
    f = np.logspace(0, 5, 51)
    gain = 1e8
    other, n, p = 1e-12, 1e-16, 2e-17
    spectra = {"freq_hz": f, "onoise_v": np.sqrt(np.full_like(f, other + n + p)),
               "inoise_a": np.sqrt(np.full_like(f, other + n + p)) / gain,
               "n_v": np.sqrt(np.full_like(f, n)), "p_v": np.sqrt(np.full_like(f, p))}
    isum_a = 1e-12
    want = (other + 2 * physics.ELECTRON_CHARGE_C * isum_a * gain ** 2) * (1e5 - 1)
    assert vacheck.shot_noise_v2(spectra, isum_a) == pytest.approx(want, rel=1e-9)
    assert vacheck.channel_density(spectra, "n") == pytest.approx(n / gain ** 2, rel=1e-9)


# ---- The clamp's own hand calculation -------------------------------------------------------

def test_the_clamp_hand_calculation_by_hand():
    # 4kT m ((beta gs + gds)^2 - theta^2 (gs + gds)^2) / max(Id / m / Vdseff, 1e-9 S), one finger's gs and gds
    op = {"id": 2e-11, "gm": 6e-10, "gmbs": 2e-10, "gds": 4e-12, "vdseff": 0.035}
    temp_k = 300.15
    gs, gds = 4e-10, 2e-12
    want = 4 * physics.BOLTZMANN_J_PER_K * temp_k * 2 * ((0.69 * gs + gds) ** 2 - 0.34 ** 2 * (gs + gds) ** 2) / 1e-9
    assert vacheck.clamp_density(op, 2, 0.69, 0.34, temp_k) == pytest.approx(want, rel=1e-12)
    assert vacheck.clamped(op, 2)
    # past the clamp: Id / m / Vdseff = 2.86e-9 S
    big = dict(op, id=2e-10)
    want_big = want * 1e-9 / (1e-10 / 0.035)
    assert vacheck.clamp_density(big, 2, 0.69, 0.34, temp_k) == pytest.approx(want_big, rel=1e-12)
    assert not vacheck.clamped(big, 2)
    # theta is held to 0.9 beta
    assert vacheck.clamp_density(op, 2, 0.3, 0.34, temp_k) == pytest.approx(
        4 * physics.BOLTZMANN_J_PER_K * temp_k * 2 * ((0.3 * gs + gds) ** 2 - 0.27 ** 2 * (gs + gds) ** 2) / 1e-9,
        rel=1e-12)


@pytest.fixture(scope="module")
def floor_run(tmp_path_factory):
    """The transistor netlist's check deck at tt_27c, at the floor span (0.2624 V) and the 1 kHz span."""
    work = tmp_path_factory.mktemp("floor")
    design = vamodel.read_design()
    head = vamodel.header(str(work), CORNER)
    cells = vamodel.transistor_netlist(str(work), design)
    fingers = {side: design[f"m{side}"]["fingers"] for side in vamodel.DEVICE_INSTANCES}
    return vacheck.run_check_deck(str(work / "t"), head, cells, {"floor": 0.2624, "khz": 0.5959}, "well_knee",
                                  CORNER, True, fingers)


@pytest.mark.ngspice
def test_the_clamp_hand_calculation_is_the_kits_noise(floor_run):
    # Both devices are clamped at tt_27c's floor; each one's .noise channel term within 1% of the hand
    # calculation (a factor of 2 in m, 4kT or the floor would miss by 100%), and under shot noise.
    fig = floor_run["floor"]
    assert fig["clamped"] == ["n", "p"] and fig["under_shot"]
    for side, c in fig["channel"].items():
        assert c["noise"] == pytest.approx(c["clamp"], rel=0.01, abs=0), side
        assert c["noise"] < 2 * physics.ELECTRON_CHARGE_C * abs(fig["ops"][side]["id"]) / 10
    assert fig["reference_v2"] == fig["shot_v2"] > 10 * fig["noise_v2"]


@pytest.mark.ngspice
def test_above_the_clamp_the_reference_is_the_kits_noise(floor_run):
    fig = floor_run["khz"]
    assert fig["clamped"] == [] and not fig["under_shot"]
    assert fig["reference_v2"] == fig["noise_v2"]
    for side, c in fig["channel"].items():
        assert c["noise"] == pytest.approx(c["clamp"], rel=0.01, abs=0), side


@pytest.mark.parametrize("factor,want", [(0.99, True), (1.01, False)])
def test_the_shot_reference_needs_the_clamp_under_shot_noise(factor, want):
    # one device clamped: the shot-noise reference only while the two channel terms lie under 2 q Isum
    shot = 2 * physics.ELECTRON_CHARGE_C * 1e-11
    assert vacheck.under_shot(["p"], factor * shot, 1e-11) is want
    # no device clamped: the kit's .noise, however low
    assert vacheck.under_shot([], 0.1 * shot, 1e-11) is False


# ---- The table's marks and its worst picks ----------------------------------------------------

def figures(fc_hz, noise_v2, a2pct_v, reference_v2=None):
    fig = {"fc_hz": fc_hz, "noise_v2": noise_v2, "a2pct_v": a2pct_v, "vo_v": 0.3, "isum_a": 2e-10, "notes": []}
    if reference_v2 is not None:
        fig.update({"reference_v2": reference_v2, "under_shot": True})
    return fig


def test_the_table_marks_each_figure_at_its_limits():
    # just inside and just past each limit: 4.99% and 5.01% in fc and a2pct, 0.49 and 0.51 dB in noise
    result = {"corner": CORNER, "spans_v": {"floor": 0.2, "khz": 0.5},
              "transistor": {"floor": figures(100.0, 1e-12, 0.010, reference_v2=1e-9),
                             "khz": figures(1000.0, 1e-9, 0.010)},
              "model": {"floor": figures(104.99, 1e-9 * 10 ** 0.049, 0.010 * 0.9501),
                        "khz": figures(1050.1, 1e-9 * 10 ** -0.051, 0.010 * 1.0499)}}
    lines = vacheck.compare(result)
    assert [(r["fc_met"], r["noise_met"], r["a2_met"]) for r in lines] == [(True, True, True), (False, False, True)]
    # the floor's noise is held against the shot-noise reference, not the clamped .noise
    assert lines[0]["noise_kind"] == "shot" and lines[0]["noise_db"] == pytest.approx(0.49, rel=1e-9)
    assert lines[0]["a2_pct"] == pytest.approx(-4.99, rel=1e-9, abs=0)
    assert lines[1]["noise_db"] == pytest.approx(-0.51, rel=1e-9, abs=0)
    text = vacheck.table_text(lines)
    assert text.count("MISSED") == 2 + 1
    assert "worst fc: +5.01% (tt_27c, 1 kHz span)" in text
    assert "va-check: 4 of 6 figures met, 2 MISSED" in text
    assert vacheck.missed_count(lines) == 2


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_is_the_greatest_in_size_in_either_order(order):
    lines = [{"corner": "a", "span": "floor", "fc_pct": -3.0}, {"corner": "b", "span": "khz", "fc_pct": 2.0}]
    picked = vacheck.worst([lines[k] for k in order], "fc_pct")
    assert picked["corner"] == "a"
    with pytest.raises(vacheck.CheckError):
        vacheck.worst([], "fc_pct")


def test_a_missing_showmod_line_fails():
    with pytest.raises(vacheck.CheckError, match="no rnoib for MP"):
        vacheck.read_showmod("showmod n\n rnoia 0.912\n rnoib 0.26\nshowmod p\n rnoia 0.69\n")


# ---- The check at the corners ----------------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return vamodel.compile_osdi(str(tmp_path_factory.mktemp("osdi") / "gmc_integrator.osdi"))


@pytest.fixture(scope="module")
def checked(osdi, tmp_path_factory):
    work = tmp_path_factory.mktemp("va_check")
    corners = ("tt_27c", "tt_m20c", "ss_m20c", "sf_27c", "fs_m20c", "fs_85c")
    lines, _notes, _results = vacheck.check(osdi, str(work), corners=corners, jobs=len(corners))
    return {(line["corner"], line["span"]): line for line in lines}


@pytest.mark.ngspice
def test_tt_27c_meets_all_fifteen(checked):
    for span in vacheck.SPANS:
        line = checked[("tt_27c", span)]
        assert line["fc_met"] and line["noise_met"] and line["a2_met"], span


MISSES = [("tt_m20c", "s08", "noise_met", "noise +0.51 dB at 0.8 V: the kit's channel noise falls faster past the "
           "1 kHz span than the r^2 weight moves the view's"),
          ("sf_27c", "s08", "noise_met", "noise +0.51 dB at 0.8 V, as at tt_m20c"),
          ("fs_m20c", "top", "noise_met", "noise -0.58 dB at 1.0 V: past weak inversion the view's gm-based part "
           "falls under the kit's"),
          ("fs_85c", "s08", "noise_met", "noise -0.58 dB at 0.8 V, as at fs_m20c's 1.0 V"),
          ("ss_m20c", "s04", "a2_met", "a2pct +5.5% at 0.4 V: cold weak inversion near the floor's edge of the "
           "series, where its curvature is least certain"),
          ("fs_m20c", "floor", "a2_met", "a2pct -5.3% at the floor, as at ss_m20c's 0.4 V")]


@pytest.mark.ngspice
@pytest.mark.parametrize("corner,span,figure,reason", MISSES, ids=[f"{c}-{s}-{f}" for c, s, f, _ in MISSES])
def test_a_listed_miss(checked, corner, span, figure, reason, request):
    request.applymarker(pytest.mark.xfail(strict=True, reason=f"listed miss: {corner}, {reason}"))
    assert checked[(corner, span)][figure]

"""The sizing: its choice of worst corner and best design, misses at the band's edge, bad input."""

import json
import math
import os
import re

import pytest

from peak_range.layout import primitives

from peak_range import characterise, distortion, laws, ratios, sizing, spec
from peak_range.sizing import CornerFigures

FIRST_SIZES = {"tie": "fixed_well", "ln": 4.0, "lp": 8.0, "wn": 1.0, "wp": 0.42}




@pytest.fixture(scope="module")
def tables(characterised):
    data = os.path.join(os.path.dirname(characterised), "data")
    return (sizing.load_tables(characterised, os.path.join(data, "device_caps.csv")),
            sizing.load_flicker(os.path.join(data, "flicker.csv")))


@pytest.fixture(scope="module")
def first_figures(tables):
    return sizing.evaluate(FIRST_SIZES, tables[0], tables[1], sizing.mim_side_for_um(1e-12))


def figure(corner, fc_top=30e3, fc_floor=100.0, a2=12e-3, dldr=40.0):
    return CornerFigures(corner, fc_top, fc_floor, 0.3, 4.0, 0.5, 1e3, 1e-8, 1e-12, 1e-10, a2,
                         2e-9, 1e-11, dldr, 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_margins_take_the_worst_corner_in_both_orders(order):
    figures = [figure("a", fc_top=25e3), figure("b", fc_top=21e3)][::order]
    m = sizing.margins(figures, (200.0, 20e3), 38.0, 1000.0)
    assert m["fc_top"] == pytest.approx(math.log10(21e3 / 20e3))
    figures = [figure("a", fc_floor=150.0), figure("b", fc_floor=250.0)][::order]
    m = sizing.margins(figures, (200.0, 20e3), 38.0, 1000.0)
    assert m["fc_floor"] == pytest.approx(math.log10(200.0 / 250.0))


@pytest.mark.parametrize("order", [1, -1])
def test_with_none_qualifying_the_best_design_is_the_largest_worst_margin_in_both_orders(order):
    # rows the sizing does not compute bind at their limits alone
    score = sizing.score_of
    scored = [({"name": "x"}, [], score({"a": -0.2, "b": 0.5})), ({"name": "y"}, [], score({"a": 0.1, "b": 0.2}))]
    assert sizing.pick_best(scored[::order])[0]["name"] == "y"
    # Equal rows met and worst margins: the larger next margin wins.
    scored = [({"name": "x"}, [], score({"a": -0.5, "b": -0.1, "c": 0.3})),
              ({"name": "y"}, [], score({"a": -0.5, "b": -0.05, "c": 0.1}))]
    assert sizing.pick_best(scored[::order])[0]["name"] == "y"
    # More rows met wins over a slightly larger margin of the row out of reach; neither top has its 10%.
    scored = [({"name": "x"}, [], score({"fc_floor": -0.48, "fc_top": -0.07})),
              ({"name": "y"}, [], score({"fc_floor": -0.49, "fc_top": 0.02}))]
    assert sizing.pick_best(scored[::order])[0]["name"] == "y"
    assert sizing.score_of({"a": 0.3, "b": -0.1, "c": 0.0}) == (0, 2, -0.1, 0.0, 0.3)
    with pytest.raises(sizing.SizingError):
        sizing.pick_best([])


def test_a_margin_just_past_a_limit_is_a_miss_in_the_score():
    # each a margin under 1e-6 decade, which rounds to -0.0
    top, linear, noise = (spec.row(name).limit for name in ("tuning_top", "linear_input", "noise_1khz"))
    band = (spec.row("tuning_floor").limit, top)
    met = sizing.margins([figure("a", fc_top=top, a2=linear * 1e-3)], band, 38.0, 1000.0)
    assert sizing.rows_met(met) == 5 and sizing.score_of(met)[:2] == (0, 5)  # met, short of the margins
    just_past = sizing.margins([figure("a", fc_top=top - 0.01)], band, 38.0, 1000.0)
    assert sizing.rows_met(just_past) == 4 and sizing.score_of(just_past)[:2] == (0, 4)
    just_past = sizing.margins([figure("a", a2=(linear - 1e-5) * 1e-3)], band, 38.0, 1000.0)
    assert sizing.rows_met(just_past) == 4
    assert sizing.rows_met({"noise": math.log10(noise / (noise + 1e-5))}) == 0
    assert sizing.rows_met({"noise": math.log10(noise / noise)}) == 1


@pytest.mark.ngspice
def test_a_band_just_past_the_reach_is_a_miss_at_the_corners_that_miss(first_figures):
    worst = min(first_figures, key=lambda f: f.fc_top_hz)
    lines = sizing.report(first_figures, (200.0, worst.fc_top_hz * 1.001), 38.0, 900.0)
    missed = [line.split()[0] for line in lines[1:-1] if line.split()[2] == "MISSED"]
    assert missed == [worst.corner]
    lines = sizing.report(first_figures, (200.0, worst.fc_top_hz * 0.999), 38.0, 900.0)
    assert all(line.split()[2] == "met" for line in lines[1:-1])


@pytest.mark.ngspice
def test_first_sizes_meet_the_top_at_tt_and_the_floor_rises_with_temperature(first_figures):
    by = {f.corner: f for f in first_figures}
    assert by["tt_27c"].fc_top_hz > 20e3
    assert by["tt_m20c"].fc_floor_hz < by["tt_27c"].fc_floor_hz < by["tt_85c"].fc_floor_hz
    for f in first_figures:
        assert f.floor_headroom_ut >= sizing.HEADROOM_UT


def test_2pct_sine_input_against_a_second_calculation():
    # Symmetric law: the quadrature of peak_range.ratios gives 14.26 mV at kappa 0.7, Ut 25.7 mV.
    assert sizing.a2pct_unequal_v(0.7, 0.7, 0.0257) == pytest.approx(
        ratios.dldr("sine", 0.7, 1e-12, 0.0257).amplitude_v, rel=1e-4)
    # Unequal kappas: the table form of Equation 8 at the amplitude found gives SDR 2500.
    import numpy as np
    a = sizing.a2pct_unequal_v(0.72, 0.60, 0.02586)
    v = np.arange(-0.2, 0.2 + 1e-12, 0.25e-3)
    g = -laws.iout_unequal(v, 1e-10, 0.72, 0.60, 0.02586)
    sdr = ratios.sdr(a / math.sqrt(2), distortion.mean_square_distortion_table_v2(a / math.sqrt(2), "sine", v, g))
    assert sdr == pytest.approx(2500, rel=1e-4)
    # the even-order term of unequal kappas costs linear range
    assert a < sizing.a2pct_unequal_v(0.66, 0.66, 0.02586)


def test_mim_side_and_corner_capacitance_by_hand():
    # 1 pF at tt: 2 fF/um2 (W + 0.15 um)^2 >= 1 pF needs W >= 22.2107 um, 22.215 on the 5 nm grid
    # (1.00039 pF); 22.210 would give 0.99994 pF. The high corner (parameters_cap_high.spice):
    # ca 2.23 fF/um2, dw 0.245 um.
    assert sizing.mim_side_for_um(1e-12) == pytest.approx(22.215)
    assert primitives.mim_capacitance_f(22.21, 22.21) < 1e-12 < primitives.mim_capacitance_f(22.215, 22.215)
    assert primitives.mim_capacitance_f(22.2, 22.2, "high") == pytest.approx(2.23e-15 * 22.445 ** 2, rel=1e-9, abs=0)
    assert primitives.mim_capacitance_f(22.2, 22.2, "low") < primitives.mim_capacitance_f(22.2, 22.2, "high")


def c_case(kind, dr_db, flicker_share=0.0):
    """A corner figure whose DR of this kind is dr_db at 1 pF, its noise split into shot and flicker."""
    ut = 0.0257
    _, sigma, _ = sizing.dynamic_range_db(kind, 0.72, 0.66, ut, 1e-9)
    noise = sigma ** 2 / 10 ** (dr_db / 10)
    f = figure("a")
    f.kappa_n, f.kappa_p = 0.72, 0.66
    f.noise_shot_v2, f.noise_flicker_v2 = noise * (1 - flicker_share), noise * flicker_share
    return f, ut


@pytest.mark.parametrize("kind", ["dldr-sine", "dldr-normal", "dldr-uniform"])
def test_c_needed_for_an_unreachable_dldr_by_hand(kind):
    # 3 dB short at 1 pF with shot noise alone: a DLDR's input is fixed by distortion, so 10 dB a decade
    # of C asks 10^0.3 = 1.995 pF (the reference paper, Section VI).
    f, ut = c_case(kind, 35.0)
    assert sizing.c_needed_f(1e-12, 38.0, kind, f, ut) == pytest.approx(1.995e-12, rel=1e-3, abs=0)


def test_c_needed_for_a_dfdr_follows_its_own_slope():
    # A DFDR's input grows with the noise: its slope in C is less than 10 dB a decade, so 3 dB asks more
    # than 2 pF (about 6.7 dB a decade for the odd term, 5 for the even one of unequal kappas).
    ut = 0.0257
    dr_db, _, _ = sizing.dynamic_range_db("dfdr-sine", 0.72, 0.66, ut, 1e-9)
    f = figure("a")
    f.kappa_n, f.kappa_p, f.noise_shot_v2, f.noise_flicker_v2 = 0.72, 0.66, 1e-9, 0.0
    needed = sizing.c_needed_f(1e-12, dr_db + 3.0, "dfdr-sine", f, ut)
    assert 10 ** (3 / 6.67) * 1e-12 <= needed * 1.001 and needed <= 10 ** (3 / 5.0) * 1e-12 * 1.001


def test_no_c_reaches_a_dr_that_flicker_noise_sets():
    # Flicker noise does not fall with C: with half the noise flicker, 3 dB + more cannot be bought.
    f, ut = c_case("dldr-sine", 35.0, flicker_share=0.6)
    assert sizing.c_needed_f(1e-12, 38.0, "dldr-sine", f, ut) is None


@pytest.mark.parametrize("args,message", [
    (["--band", "0:20k"], "positive"),
    (["--band=-200:20k"], "positive"),
    (["--band", "20k:200"], "upside down"),
    (["--band", "200-20k"], "LOW:HIGH"),
    (["--c", "0"], "C must be positive"),
    (["--c=-1p"], "C must be positive"),
    (["--c", "onepico"], "cannot read"),
    (["--kit", "nokit"], "unknown kit"),
    (["--dr-kind", "dfdr-triangle"], "unknown dynamic-range kind"),
    (["--fc", "0"], "--fc must be positive"),
    (["--fc=-1k"], "--fc must be positive"),
    (["--fc", "onek"], "cannot read"),
    (["--fc", "1k", "--band", "200:20k"], "not allowed with"),
])
def test_bad_input_fails_clearly_and_writes_nothing(tmp_path, capsys, args, message):
    out = tmp_path / "design.json"
    try:
        code = sizing.main(args + ["--out", str(out), "--process-data", str(tmp_path)])
    except SystemExit as stop:  # argparse's own refusals
        code = stop.code
    assert code == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.ngspice
@pytest.mark.parametrize("order", [1, -1])
def test_size_writes_the_best_design_even_when_it_misses(characterised, first_figures, tmp_path, order):
    # Two candidates, the first sizes with the fixed well and with the source tie, and a band whose top
    # only the fixed well's fastest corner reaches (just under its greatest fc_top): both miss that row at
    # every other corner. size() must still write the better one: the fixed well, whose floor the source
    # tie cannot match at 85 C, whichever is listed first.
    fastest = max(first_figures, key=lambda f: f.fc_top_hz)
    band = (200.0, 0.999 * fastest.fc_top_hz)
    space = [FIRST_SIZES, dict(FIRST_SIZES, tie="source")][::order]
    out = tmp_path / "design" / "gmc_integrator.json"
    result = sizing.size(band, 1e-12, 38.0, "dldr-sine", str(out), characterised, 2, space=space,
                         command="peak-range size (test)")
    record = json.loads(out.read_text())
    assert record["body_tie"] == "fixed_well"
    assert (record["mn"]["finger_w_um"], record["mn"]["l_um"]) == (FIRST_SIZES["wn"], FIRST_SIZES["ln"])
    assert (record["mp"]["finger_w_um"], record["mp"]["l_um"]) == (FIRST_SIZES["wp"], FIRST_SIZES["lp"])
    assert record["generator"] == "peak-range size (test)"
    assert record["prediction"]["band_hz"] == [200.0, band[1]]
    assert record["prediction"]["worst_margin_decades"] < 0
    assert result["searched"] == 2
    # The report names the miss: fc_top MISSED at every corner but the fastest.
    lines = sizing.report(result["figures"], band, 38.0, result["area_um2"])
    assert [line.split()[2] for line in lines[1:-1]] == [
        "met" if c == fastest.corner else "MISSED" for c, _, _ in characterise.CORNERS]


@pytest.mark.ngspice
def test_a_top_that_no_corner_reaches_fails_and_writes_nothing(characterised, first_figures, tmp_path):
    # Just past the greatest fc_top of the one candidate: bad input, nothing written. Just under: written.
    fastest = max(f.fc_top_hz for f in first_figures)
    out = tmp_path / "design.json"
    with pytest.raises(sizing.SizingError, match="no corner of any"):
        sizing.size((200.0, 1.001 * fastest), 1e-12, 38.0, "dldr-sine", str(out), characterised, 1,
                    space=[FIRST_SIZES])
    assert not out.exists()
    with pytest.raises(sizing.SizingError, match="no corner of any"):
        sizing.size((1.001 * fastest, 1.001 * fastest), 1e-12, 38.0, "dldr-sine", str(out), characterised, 1,
                    space=[FIRST_SIZES], read_fc_hz=1.001 * fastest)
    sizing.size((0.999 * fastest, 0.999 * fastest), 1e-12, 38.0, "dldr-sine", str(out), characterised, 1,
                space=[FIRST_SIZES], read_fc_hz=0.999 * fastest)
    assert out.exists()


@pytest.mark.ngspice
def test_size_with_no_candidate_fails_and_writes_nothing(characterised, tmp_path):
    out = tmp_path / "design.json"
    with pytest.raises(sizing.SizingError, match="no candidate"):
        sizing.size((200.0, 20e3), 1e-12, 38.0, "dldr-sine", str(out), characterised, 1, space=[])
    assert not out.exists()


@pytest.mark.ngspice
def test_fc_top_against_a_second_simulation(first_figures, tmp_path):
    # ngspice on the pair and the kit's MiM in unity feedback, tt 27 C, span 1.0 V, fixed well:
    # fc where |v(OUT)| falls 3 dB. The sizing's table model must agree within 10%.
    from peak_range import spice
    models = spice.write_models(str(tmp_path), "tt")
    deck = f"""* fc of the first sizes, tt 27 C, span 1.0 V
.include "{models}"
.temp 27
.option gmin={spice.GMIN_S:g}
vp vp 0 1.0
vn vn 0 0
vnw vnw 0 1.0
xmn out out vn 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1
xmp out out vp vnw sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
xci out 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
iac 0 out dc 0 ac 1
.control
set num_threads=1
ac dec 20 1m 10meg
let mag = abs(v(out))
let ref = mag[0]
meas ac fc_hz when mag = ref/sqrt(2) fall=1
.endc
.end
"""
    run = spice.run(deck, str(tmp_path), "fc")
    measured = run.value("fc_hz")
    predicted = next(f for f in first_figures if f.corner == "tt_27c").fc_top_hz
    assert predicted == pytest.approx(measured, rel=0.10), (predicted, measured)


@pytest.mark.parametrize("edit,message", [
    (lambda d: d["mp"].update(l_um=3.0), "not on the characterisation grid"),
    (lambda d: d["mn"].update(fingers=0), "fingers"),
    (lambda d: d.update(body_tie="floating"), "unknown body tie"),
])
def test_a_candidate_record_off_the_search_fails_and_writes_nothing(tmp_path, capsys, edit, message):
    record = json.loads(open("docs/attempts/tie_fixed_well/design.json", encoding="utf-8").read())
    edit(record)
    path = tmp_path / "candidate.json"
    path.write_text(json.dumps(record))
    out = tmp_path / "design.json"
    assert sizing.main(["--candidate", str(path), "--out", str(out), "--process-data", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_a_candidate_record_is_one_candidate_of_its_own_sizes():
    assert sizing.candidate_of("docs/attempts/tie_centred/design.json") == {
        "tie": "centred", "ln": 1.0, "lp": 4.0, "wn": 2.0, "wp": 2.0, "fn": 1, "fp": 1}


def test_one_fc_is_a_band_of_one_and_just_past_it_is_upside_down():
    sizing.check_inputs((1e3, 1e3), 1e-12, 38.0, "dldr-sine", "sky130A")
    with pytest.raises(sizing.SizingError, match="upside down"):
        sizing.check_inputs((1000.001, 1e3), 1e-12, 38.0, "dldr-sine", "sky130A")
    sizing.check_inputs((1e3, 1e3), 1e-18, 38.0, "dfdr-normal", "sky130A")  # a C just above 0 is taken
    for kind in sizing.DR_KINDS:
        sizing.check_inputs((200.0, 20e3), 1e-12, 38.0, kind, "sky130A")


def test_fc_reads_rows_2_to_4_at_its_own_span():
    class Args:
        fc, band = "1.5k", "200:20k"
    assert sizing.parse_band(Args) == ((1500.0, 1500.0), 1500.0)
    Args.fc = None
    assert sizing.parse_band(Args) == ((200.0, 20e3), 1e3)


@pytest.mark.ngspice
def test_a_candidate_sized_for_one_fc_reads_at_that_fc(tables):
    figures = sizing.evaluate(FIRST_SIZES, tables[0], tables[1], sizing.mim_side_for_um(1e-12), 3e3, "dfdr-normal")
    for f in figures:
        if f.fc_floor_hz < 3e3 < f.fc_top_hz:
            assert abs(f.fc_used_hz / 3e3 - 1) <= sizing.FC_1KHZ_TOL
            assert f.read_fc_hz == 3e3 and f.headroom_fc_ut >= sizing.HEADROOM_UT
    dldr = sizing.evaluate(FIRST_SIZES, tables[0], tables[1], sizing.mim_side_for_um(1e-12), 3e3, "dldr-normal")
    # At one corner and span the DFDR lies above the DLDR exactly where the DLDR is under 10 log10(2500)
    # = 33.98 dB: there the distortion at 2% is still under the noise, so distortion reaches the noise later.
    pairs = [(a.dr_db, b.dr_db) for a, b in zip(figures, dldr) if a.dr_db is not None and b.dr_db is not None]
    assert pairs and any(b < 33.98 for _, b in pairs) and any(b > 33.98 for _, b in pairs)
    assert all((a > b) == (b < 10 * math.log10(2500)) for a, b in pairs)


@pytest.mark.ngspice
def test_a_floor_out_of_reach_still_writes_the_best_design_and_names_its_c(characterised, tables, tmp_path):
    # 180 Hz at 1 pF: every candidate's floor lies above it at fs_85c, and that row is out of reach, so the
    # best design is written and the MiM that reaches 180 Hz named; at that side the floor is 180 Hz or under
    # at every corner, and two grid steps smaller it is not.
    space = [FIRST_SIZES, dict(FIRST_SIZES, tie="source"), dict(FIRST_SIZES, tie="centred", wp=4.0, fp=2)]
    out = tmp_path / "design.json"
    result = sizing.size((180.0, 180.0), 1e-12, 38.0, "dldr-sine", str(out), characterised, 2, space=space,
                         read_fc_hz=180.0)
    record = json.loads(out.read_text())
    assert record["prediction"]["band_hz"] == [180.0, 180.0] and not result["margins"]["fc_floor"] >= 0
    found = result["floor_c"]
    assert found is not None and found.side_um > sizing.mim_side_for_um(1e-12)
    assert found.c_typ_f == pytest.approx(primitives.mim_capacitance_f(found.side_um, found.side_um), rel=1e-12)
    candidate = sizing.candidate_of(str(out))
    at_side = sizing.evaluate(candidate, tables[0], tables[1], found.side_um, 180.0)
    assert all(f.fc_floor_hz <= 180.0 * (1 + 1e-9) for f in at_side)
    smaller = sizing.evaluate(candidate, tables[0], tables[1], found.side_um - 2 * 0.005, 180.0)
    assert any(f.fc_floor_hz > 180.0 for f in smaller)
    assert found.top_reached == all(f.fc_top_hz >= 180.0 for f in at_side)
    assert found.least_top_hz == pytest.approx(min(f.fc_top_hz for f in at_side), rel=1e-6)
    line = sizing.floor_c_line(found, 1e-12, max(f.fc_floor_hz for f in result["figures"]))
    assert f"a MiM of C = {found.c_typ_f:.3g} F" in line and "the top then reaches 180 Hz" in line
    # a floor met already names no C
    assert sizing.floor_c(at_side, 180.0, 180.0, found.side_um) is None


def test_floor_c_takes_the_worst_corner_in_both_orders():
    mim_um = sizing.mim_side_for_um(1e-12)
    low, high = figure("tt_27c", fc_floor=150.0, fc_top=40e3), figure("ss_27c", fc_floor=300.0, fc_top=40e3)
    for f in (low, high):  # Ctot of the MiM alone
        f.ctot_f = primitives.mim_capacitance_f(mim_um, mim_um, characterise.PASSIVE[f.corner])
    for order in (1, -1):
        found = sizing.floor_c([low, high][::order], 200.0, 20e3, mim_um)
        assert found.corner == "ss_27c" and found.top_reached
        assert found.least_top_hz == pytest.approx(min(
            40e3 * f.ctot_f / primitives.mim_capacitance_f(found.side_um, found.side_um,
                                                            characterise.PASSIVE[f.corner]) for f in (low, high)),
            rel=1e-12)
        # the MiM at ss_27c's passive corner grows by 300/200 of Ctot, less the devices (none here)
        need = primitives.mim_capacitance_f(mim_um, mim_um, "high") * 1.5
        assert primitives.mim_capacitance_f(found.side_um, found.side_um, "high") >= need
        assert primitives.mim_capacitance_f(found.side_um - 0.005, found.side_um - 0.005, "high") < need
    # a top that the larger MiM brings under the band's top: 25 kHz over 1.5 is 16.7 kHz
    high.fc_top_hz = 25e3
    assert not sizing.floor_c([low, high], 200.0, 20e3, mim_um).top_reached
    missing = figure("ff_27c", fc_floor=None)
    assert sizing.floor_c([low, high, missing], 200.0, 20e3, mim_um) is None
    assert sizing.floor_c([low], 200.0, 20e3, mim_um) is None  # met already


def test_the_progress_line_comes_at_a_fixed_count_of_steps():
    for jobs, lines in ((1, 1), (19, 19), (20, 20), (21, 20), (300, 20)):
        said = []
        progress = sizing._Progress(said.append, 15, 13608, 3402, jobs)
        for k in range(jobs):
            progress.finished(evaluated=13608 if k == jobs - 1 else 0, drawn=3402 if k == 0 else 0)
        assert len(said) == lines, jobs
        assert said[-1] == ("peak-range size: 13608 of 13608 candidates evaluated at all 15 corners, 3402 of 3402 "
                            "layouts drawn")
    quiet = sizing._Progress(None, 15, 10, 1, 5)
    for _ in range(5):
        quiet.finished(evaluated=2)
    assert quiet.evaluated == 10


@pytest.mark.ngspice
@pytest.mark.parametrize("quiet", [False, True])
def test_size_prints_its_progress_on_stderr_and_nothing_with_quiet(characterised, tmp_path, capsys, quiet):
    out = tmp_path / "design.json"
    argv = ["--fc", "180", "--candidate", "design/gmc_integrator.json", "--process-data",
            os.path.dirname(characterised), "--out", str(out), "--jobs", "2"] + (["--quiet"] if quiet else [])
    assert sizing.main(argv) == 0
    captured = capsys.readouterr()
    assert out.exists()
    assert "floor 180 Hz is not reached at C = 1e-12 F" in captured.out and "a MiM of C = " in captured.out
    if quiet:
        assert captured.err == ""
        return
    lines = captured.err.splitlines()
    assert 0 < len(lines) <= sizing.PROGRESS_STEPS
    assert all(re.fullmatch(r"peak-range size: [01] of 1 candidates evaluated at all 15 corners, [01] of 1 layouts "
                            r"drawn", line) for line in lines)
    assert lines[-1].startswith("peak-range size: 1 of 1 candidates") and lines[-1].endswith("1 of 1 layouts drawn")

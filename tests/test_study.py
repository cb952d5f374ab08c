"""The body-tie study: its committed table regenerates, one figure by hand, bad records and tables fail."""

import json
import math
import shutil

import pytest

from peak_range import pair_check, physics, spans, spec, study, tables
from peak_range.layout import gmc_integrator

def makefile_attempts() -> list[str]:
    """The study's attempts as the Makefile lists them (its ATTEMPTS), the one list `make study` uses."""
    text = open("Makefile", encoding="utf-8").read().replace("\\\n", " ")
    line = next(line for line in text.splitlines() if line.startswith("ATTEMPTS :="))
    return line.split(":=", 1)[1].split()


ATTEMPTS = makefile_attempts()


def test_make_study_regenerates_the_committed_table():
    with open("docs/study.md", encoding="utf-8") as stream:
        assert stream.read() == study.table(ATTEMPTS) + "\n"
    for attempt in ATTEMPTS:
        with open(f"{attempt}/report.md", encoding="utf-8") as stream:
            assert stream.read() == study.attempt_report(attempt) + "\n"


def test_isum_at_the_1khz_span_against_a_hand_calculation():
    # gm = 2 pi fc Ctot and Isum = 2 gm Ut/(kappa_n + kappa_p) in weak inversion (Section II of the
    # reference paper, with unequal kappas), kappas from data/kappa_i0.csv at tt 27 C: the fixed-well
    # attempt's MN 1/8 um at Vsb 0 and MP 2/8 um at Vsb = 1.0 V - span. Ctot: the MiM at tt
    # (1.000314 pF, ngspice) and the devices' cgg + cdd of data/device_caps.csv.
    row = next(r for r in study.read_measured("docs/attempts/tie_fixed_well") if r["corner"] == "tt_27c")
    table = tables.load_kappa_i0("data/kappa_i0.csv")
    kn, _ = pair_check.fitted(table, "tt_27c", "nfet", 1.0, 8.0, 0.0)
    kp, _ = pair_check.fitted(table, "tt_27c", "pfet", 2.0, 8.0, 1.0 - row["span_1khz_v"])
    caps = {}
    with open("data/device_caps.csv", encoding="utf-8") as stream:
        lines = [line.strip().split(",") for line in stream if not line.startswith("#")]
    head = lines[0]
    for cells in lines[1:]:
        r = dict(zip(head, cells))
        if r["corner"] == "tt_27c":
            caps[(r["device"], float(r["w_um"]), float(r["l_um"]))] = float(r["cgg_f"]) + float(r["cdd_f"])
    mim_f = 1.000314e-12
    devices_f = caps[("nfet", 1.0, 8.0)] + caps[("pfet", 2.0, 8.0)]
    ut_v = physics.ut(physics.kelvin(27))

    def within_the_bar(ctot_f, kappa_sum):
        isum_a = 2 * (2 * math.pi * row["fc_used_hz"] * ctot_f) * ut_v / kappa_sum
        return abs(isum_a / row["isum_1khz_a"] - 1) <= 0.10

    assert within_the_bar(mim_f + devices_f, kn + kp)
    # The same calculation on a perturbed input must fail the bar: the MiM doubled or halved
    # (a factor of 2 in C), or the kappas' sum taken as a difference (a swapped sign).
    assert not within_the_bar(2 * mim_f + devices_f, kn + kp)
    assert not within_the_bar(mim_f / 2 + devices_f, kn + kp)
    assert not within_the_bar(mim_f + devices_f, kn - kp)


# The study reads its floor span and 1 kHz span from its grid of measured spans through
# peak_range.spans. Neighbours of unequal height
# either side of each crossing, so that reading the wrong neighbour, or a sum for a difference, shows.

def test_the_studys_floor_span_is_linear_between_its_two_grid_neighbours():
    # Headroom 1, 3, 6, 10 Ut at 0.1 to 0.4 V: 4 Ut is first reached between 0.2 V (3 Ut) and
    # 0.3 V (6 Ut), at 0.2 + 0.1 (4 - 3)/(6 - 3) = 0.233333 V.
    found = spans.headroom_floor([0.1, 0.2, 0.3, 0.4], [1.0, 3.0, 6.0, 10.0])
    assert found.span_v == pytest.approx(0.233333, rel=0, abs=1e-6)
    assert found.bracket_v == (0.2, 0.3)
    # Exactly 4 Ut at a grid span is that span; a hair under it moves the crossing past it.
    assert spans.headroom_floor([0.1, 0.2, 0.3, 0.4], [1.0, 3.0, 4.0, 10.0]).span_v == pytest.approx(0.3, abs=1e-12)
    past = spans.headroom_floor([0.1, 0.2, 0.3, 0.4], [1.0, 3.0, 3.999, 10.0])
    assert past.bracket_v == (0.3, 0.4)
    assert past.span_v == pytest.approx(0.3 + 0.1 * 0.001 / 6.001, rel=1e-12, abs=0)


def test_the_studys_1khz_span_is_log_fc_between_its_two_grid_neighbours():
    # fc 300, 600, 1500, 4000 Hz at 0.2 to 0.5 V, the floor at 0.2 V: 1 kHz lies between 0.3 V and
    # 0.4 V, at 0.3 + 0.1 ln(1000/600)/ln(1500/600) = 0.3 + 0.1 * 0.510826/0.916291 = 0.355749 V.
    found = spans.span_for_fc([0.2, 0.3, 0.4, 0.5], [300.0, 600.0, 1500.0, 4000.0], 0.2, 300.0)
    assert found.span_v == pytest.approx(0.355749, rel=0, abs=1e-6)
    assert found.bracket_v == (0.3, 0.4)


def record():
    with open("design/gmc_integrator.json", encoding="utf-8") as stream:
        return json.load(stream)


@pytest.mark.parametrize("edit,message", [
    (lambda d: d.update(body_tie="floating"), "unknown body tie"),
    (lambda d: d["mn"].pop("finger_w_um"), "no 'finger_w_um'"),
    (lambda d: d["mp"].update(finger_w_um=0.3), "model bins"),
    (lambda d: d["mn"].update(l_um=120.0), "model bins"),
    (lambda d: d["mp"].update(l_um=0.3), "model bins"),
    (lambda d: d["mn"].update(fingers=0), "fingers"),
    (lambda d: d["mn"].update(finger_w_um="wide"), "number"),
])
def test_bad_design_record_fails_clearly(edit, message):
    d = record()
    edit(d)
    with pytest.raises(ValueError, match=message):
        gmc_integrator.check_design(d)


@pytest.mark.parametrize("order", [1, -1])
def test_the_studys_best_attempt_meets_the_most_rows(order):
    # the study's own ranking on the schematic; the block is the pick of peak_range.attempt_sim on
    # signoff's figures, and the two agree: both meet the top and row 3, and its floor misses least
    assert study.best_attempt(ATTEMPTS[::order]) == "docs/attempts/pick_knee_mp16_x2"
    # without the block, the sizing's own pick: it meets the same rows, and its floor misses more
    without = [a for a in ATTEMPTS if not a.endswith("pick_knee_mp16_x2")]
    assert study.best_attempt(without[::order]) == "docs/attempts/sizing_default"


def copy_attempt(tmp_path):
    target = tmp_path / "attempt"
    shutil.copytree("docs/attempts/tie_fixed_well", target)
    return target


def test_measured_table_with_a_missing_corner_or_garbled_cell_fails(tmp_path):
    target = copy_attempt(tmp_path)
    path = target / "measured.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(line for line in lines if not line.startswith("fs_85c")) + "\n")
    with pytest.raises(study.StudyError, match="corners"):
        study.read_measured(str(target))
    path.write_text("\n".join(lines).replace("tt_27c,", "tt_27c,x", 1) + "\n")
    with pytest.raises(study.StudyError, match="not a number"):
        study.read_measured(str(target))
    path.unlink()
    with pytest.raises(study.StudyError, match="no measured table"):
        study.read_measured(str(target))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_least_for_a_min_row_and_greatest_for_a_max_row(order):
    rows = [{"corner": "a", "fc_top_hz": 30e3, "fc_floor_hz": 150.0},
            {"corner": "b", "fc_top_hz": 21e3, "fc_floor_hz": 250.0}][::order]
    assert study.worst(rows, "fc_top_hz") == (21e3, "b")
    assert study.worst(rows, "fc_floor_hz") == (250.0, "b")
    assert study.met("fc_floor_hz", 200.0) and not study.met("fc_floor_hz", 200.001)
    assert study.met("fc_top_hz", 20e3) and not study.met("fc_top_hz", 19999.9)


def test_sized_netlist_needs_each_device():
    netlist = ".subckt gmc_integrator IN OUT VP VN VNW VSUB\nXMP OUT IN VP VNW p L=8 W=0.42 nf=1 m=1\n.ends\n"
    with pytest.raises(study.StudyError, match="lacks"):
        study.sized_netlist(netlist, record())
    with pytest.raises(study.StudyError, match="unknown body tie"):
        study.rails_lines("floating", 0.5)


@pytest.mark.parametrize("order", [1, -1])
def test_the_measured_score_ranks_rows_met_then_the_least_margin(order):
    def rows(top, floor, a2):
        return [{"corner": "a", "fc_top_hz": top, "fc_floor_hz": floor, "a2pct_mv": a2}]
    # Meets row 3 by a hair and misses the floor by a decade, against meeting neither row 3 nor the floor
    # but missing the floor by less: more rows met wins.
    x, y = study.measured_score(rows(30e3, 2000.0, 10.01)), study.measured_score(rows(30e3, 400.0, 9.0))
    assert x[0] == 2 and y[0] == 1
    assert sorted([x, y][::order])[-1] == x
    # Equal rows met: the smaller miss of the floor wins.
    a, b = study.measured_score(rows(30e3, 2000.0, 12.0)), study.measured_score(rows(30e3, 20000.0, 15.0))
    assert sorted([a, b][::order])[-1] == a
    assert a[1] == pytest.approx(-1.0, rel=1e-9, abs=0)


def test_a_worst_figure_just_past_its_limit_is_a_miss_in_the_score():
    # each a margin under 1e-6 decade, which rounds to -0.0
    top, floor, linear = (spec.row(name).limit for name in ("tuning_top", "tuning_floor", "linear_input"))

    def rows(top_hz, floor_hz, a2_mv):
        return [{"corner": "a", "fc_top_hz": top_hz, "fc_floor_hz": floor_hz, "a2pct_mv": a2_mv},
                {"corner": "b", "fc_top_hz": 10 * top, "fc_floor_hz": floor / 10, "a2pct_mv": 10 * linear}]
    assert study.measured_score(rows(top, floor, linear))[0] == 3
    assert study.measured_score(rows(top - 0.01, floor, linear))[0] == 2
    assert study.measured_score(rows(top, floor + 2e-4, linear))[0] == 2
    assert study.measured_score(rows(top, floor, linear - 1e-5))[0] == 2

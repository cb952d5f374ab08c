"""The body-tie study: its committed table regenerates, one figure by hand, bad records and tables fail."""

import json
import math
import shutil

import pytest

from peak_range import characterise, pair_check, physics, study
from peak_range.layout import gmc_integrator

ATTEMPTS = ["docs/attempts/tie_source", "docs/attempts/tie_fixed_well", "docs/attempts/tie_centred"]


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
    table = characterise.load_kappa_i0("data/kappa_i0.csv")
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
    ctot = 1.000314e-12 + caps[("nfet", 1.0, 8.0)] + caps[("pfet", 2.0, 8.0)]
    gm = 2 * math.pi * row["fc_used_hz"] * ctot
    isum = 2 * gm * physics.ut(physics.kelvin(27)) / (kn + kp)
    assert isum == pytest.approx(row["isum_1khz_a"], rel=0.10)
    # A factor of 2 would show: the bar is sharp enough.
    assert abs(2 * isum / row["isum_1khz_a"] - 1) > 0.10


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


def test_the_block_is_the_studys_winner():
    d = record()
    winner = study.read_record("docs/attempts/tie_fixed_well")
    for key in ("body_tie", "mn", "mp", "ci", "generator"):
        assert d[key] == winner[key]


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

"""Short tests of the project's layout check, peak_range/layout/check.py.

Each case writes a small GDS to tmp_path with tests/cases/guard_ring_cases.py
(drawn apart from the project's primitives) and runs check.check() or
check.main() on it.
"""

from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import guard_ring_cases as cases  # noqa: E402

from peak_range.layout import check  # noqa: E402

PASS_LINE = "check-layout PASS"
FAIL_HEAD = "check-layout FAIL"


def run_check(path: Path) -> tuple[list[str], bool]:
    lines, passed = check.check(str(path))
    # The verdict line and the flag must agree.
    assert lines[-1] == PASS_LINE if passed else lines[-1].startswith(FAIL_HEAD)
    return lines, passed


def mos_lines(lines: list[str]) -> list[str]:
    return [line for line in lines if not line.startswith("check-layout")]


def assert_fails(path: Path, reason: str, n_mos: int = 1) -> list[str]:
    lines, passed = run_check(path)
    assert not passed, "\n".join(lines)
    assert len(mos_lines(lines)) == n_mos, "\n".join(lines)
    assert any(reason in line for line in mos_lines(lines)), "\n".join(lines)
    return lines


def test_clean_nfet_and_pfet_rings_pass(tmp_path):
    lines, passed = run_check(cases.write_clean_pair(tmp_path / "clean.gds"))
    assert passed, "\n".join(lines)
    nfet_line, pfet_line = mos_lines(lines)
    assert nfet_line.startswith("nfet") and "in p+ ring" in nfet_line and nfet_line.endswith("on VSUB")
    assert pfet_line.startswith("pfet") and "in n+ ring" in pfet_line and pfet_line.endswith("on VNW")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ring_with_one_dbu_gap_fails(tmp_path, kind):
    assert_fails(cases.write_single(tmp_path / "gap.gds", kind, fault="gap"), "open (no hole)")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ring_whose_corners_only_kiss_fails(tmp_path, kind):
    # The four sides stay apart, so no tap piece is even round the diff.
    want = cases.RING_KIND_OF_MOS[kind]
    assert_fails(cases.write_single(tmp_path / "kiss.gds", kind, fault="kiss"), f"no closed {want} ring")


def read_tap(path: Path) -> db.Region:
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cells()[0]
    # Copy the shapes: a Region made from a shape iterator reads the layout
    # lazily, and this layout is gone once we return.
    tap = db.Region()
    tap.insert(top.begin_shapes_rec(layout.layer(*cases.TAP)))
    return tap


def test_gap_case_is_one_dbu(tmp_path):
    tap = read_tap(cases.write_single(tmp_path / "gap.gds", "nfet", fault="gap"))
    assert tap.merged().holes().is_empty()
    assert not tap.sized(1).merged().holes().is_empty()


def test_kiss_case_touches_at_points(tmp_path):
    tap = read_tap(cases.write_single(tmp_path / "kiss.gds", "nfet", fault="kiss"))
    assert tap.merged(True, 0).count() == 4
    assert not tap.merged(False, 0).holes().is_empty()  # maximum coherence closes it


@pytest.mark.parametrize("kind, ring_kind, label", [
    ("nfet", "n+", "VSUB"),
    ("pfet", "p+", "VNW"),
])
def test_ring_of_wrong_type_fails(tmp_path, kind, ring_kind, label):
    # The label is the wanted net, so only the ring's type is wrong.
    path = cases.write_single(tmp_path / "wrong_type.gds", kind, ring_kind=ring_kind, label=label)
    assert_fails(path, "wrong type")


@pytest.mark.parametrize("kind, label", [("nfet", "VNW"), ("pfet", "VSUB")])
def test_ring_on_wrong_net_fails(tmp_path, kind, label):
    assert_fails(cases.write_single(tmp_path / "wrong_net.gds", kind, label=label), f"is on {label}")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_ring_on_unlabelled_net_fails(tmp_path, kind):
    assert_fails(cases.write_single(tmp_path / "no_label.gds", kind, label=None), "no label")


def test_ring_on_net_of_two_labels_fails(tmp_path):
    lines = assert_fails(cases.write_shorted_nets(tmp_path / "shorted.gds"), "labels VNW, VSUB", n_mos=2)
    assert all("labels VNW, VSUB" in line for line in mos_lines(lines)), "\n".join(lines)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_two_labels_on_one_ring_fails(tmp_path, kind):
    extra = "VNW" if kind == "nfet" else "VSUB"
    assert_fails(cases.write_single(tmp_path / "two_labels.gds", kind, extra_labels=(extra,)),
                 "labels VNW, VSUB")


@pytest.mark.parametrize("ringed", ["left", "right"])
def test_two_nfets_only_one_ringed_fails(tmp_path, ringed):
    lines, passed = run_check(cases.write_one_of_two_ringed(tmp_path / f"one_{ringed}.gds", ringed))
    assert not passed, "\n".join(lines)
    left, right = mos_lines(lines)  # the check sorts MOS by x
    good, bad = (left, right) if ringed == "left" else (right, left)
    assert "in p+ ring" in good and "no proper ring" in bad, "\n".join(lines)
    assert lines[-1] == f"{FAIL_HEAD}: 1 of 2 MOS not in a proper guard ring"


def test_pfet_ring_in_other_nwell_fails(tmp_path):
    assert_fails(cases.write_pfet_ring_other_well(tmp_path / "other_well.gds"), "own n-well")


def test_no_mos_fails(tmp_path):
    lines, passed = run_check(cases.write_no_mos(tmp_path / "no_mos.gds"))
    assert not passed and lines == [f"{FAIL_HEAD}: no MOS in top cell TOP"]


def test_empty_top_cell_fails(tmp_path):
    layout, _top = cases.new_layout()
    lines, passed = run_check(cases.write(layout, tmp_path / "empty_top.gds"))
    assert not passed and lines == [f"{FAIL_HEAD}: no MOS in top cell TOP"]


BAD_INPUTS = {
    "missing": lambda path: path,
    "random_bytes": cases.write_random_bytes,
    "header_then_garbage": cases.write_header_then_garbage,
    "text": cases.write_text,
    "empty": cases.write_empty,
    "two_tops": cases.write_two_tops,
}


@pytest.mark.parametrize("name", sorted(BAD_INPUTS))
def test_bad_input_is_an_error(tmp_path, capsys, name):
    path = BAD_INPUTS[name](tmp_path / f"{name}.gds")
    status = check.main([str(path)])
    out_lines = capsys.readouterr().out.splitlines()
    assert status == check.EXIT_ERROR, out_lines
    assert out_lines and out_lines[-1].startswith(FAIL_HEAD), out_lines


def test_main_exit_codes(tmp_path, capsys):
    assert check.main([str(cases.write_clean_pair(tmp_path / "clean.gds"))]) == check.EXIT_PASS == 0
    assert capsys.readouterr().out.splitlines()[-1] == PASS_LINE
    assert check.main([str(cases.write_single(tmp_path / "gap.gds", "nfet", fault="gap"))]) == check.EXIT_FAIL == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith(FAIL_HEAD)

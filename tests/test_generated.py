"""check-generated: the committed tables of data/ against a copy with one change, compared by value."""

import os
import shutil

import pytest

from peak_range import generated

DATA = os.path.join(os.path.dirname(os.path.dirname(__file__)), "data")
TABLES = ("kappa_i0.csv", "device_caps.csv", "flicker.csv", "drain.csv", "threshold_moves.csv")


def copies(tmp_path, name):
    committed, remade = tmp_path / "committed", tmp_path / "remade"
    for folder in (committed, remade):
        folder.mkdir(exist_ok=True)
        shutil.copy(os.path.join(DATA, name), folder / name)
    return committed / name, remade / name


def edit(path, change):
    lines = path.read_text().split("\n")
    change(lines)
    path.write_text("\n".join(lines))


def set_cell(path, line, column, value):
    """Line numbers count from 1, as an editor shows them."""
    def change(lines):
        header = next(text for text in lines if not text.startswith("#")).split(",")
        cells = lines[line - 1].split(",")
        cells[header.index(column)] = value(cells[header.index(column)])
        lines[line - 1] = ",".join(cells)
    edit(path, change)


def against(committed, remade):
    return generated.compare(str(committed), str(remade))


@pytest.mark.parametrize("name", TABLES)
def test_a_copy_matches(tmp_path, name):
    assert against(*copies(tmp_path, name)) is None


@pytest.mark.parametrize("factor", [1 + 2e-5, 1 - 2e-5])
def test_a_cell_2e_5_apart_fails_and_is_named(tmp_path, factor):
    committed, remade = copies(tmp_path, "kappa_i0.csv")
    # line 4 is row 1: tt_m20c nfet 0.42/0.35 at Vsb -0.4 V, kappa 0.696794
    set_cell(remade, 4, "kappa", lambda text: f"{float(text) * factor:.7g}")
    why = against(committed, remade)
    assert why is not None and why.startswith("row 1 (line 4), column kappa: 0.696794 committed")


@pytest.mark.parametrize("factor", [1 + 5e-6, 1 - 5e-6])
def test_a_cell_5e_6_apart_matches(tmp_path, factor):
    committed, remade = copies(tmp_path, "kappa_i0.csv")
    set_cell(remade, 4, "kappa", lambda text: f"{float(text) * factor:.7g}")
    assert remade.read_text() != committed.read_text()
    assert against(committed, remade) is None


def test_a_missing_row_fails(tmp_path):
    committed, remade = copies(tmp_path, "drain.csv")
    edit(remade, lambda lines: lines.pop(10))
    assert against(committed, remade) == "1080 rows committed, 1079 remade"


def test_an_extra_column_fails(tmp_path):
    committed, remade = copies(tmp_path, "drain.csv")
    edit(remade, lambda lines: lines.__setitem__(slice(None), [
        text if text.startswith("#") or not text else text + (",id_2v_over_id_sat" if "corner" in text else ",1.5")
        for text in lines]))
    assert against(committed, remade).endswith("(column id_2v_over_id_sat)")


def test_an_extra_cell_in_one_row_fails(tmp_path):
    committed, remade = copies(tmp_path, "drain.csv")
    edit(remade, lambda lines: lines.__setitem__(5, lines[5] + ",1.5"))
    assert against(committed, remade) == "row 3 (line 6): 10 cells remade, the header has 9"


@pytest.mark.parametrize("cell", ["0.7599S1", "nan", "inf", ""])
def test_an_unparsable_cell_fails(tmp_path, cell):
    committed, remade = copies(tmp_path, "kappa_i0.csv")
    set_cell(remade, 4, "kappa", lambda text: cell)
    assert against(committed, remade) == f"row 1 (line 4), column kappa: {cell!r} remade is not a finite number"


def test_an_unparsable_committed_cell_fails(tmp_path):
    committed, remade = copies(tmp_path, "kappa_i0.csv")
    set_cell(committed, 4, "kappa", lambda text: "0.7599S1")
    set_cell(remade, 4, "kappa", lambda text: "0.7599S1")
    assert "'0.7599S1' committed is not a finite number" in against(committed, remade)


def test_text_is_compared_exactly(tmp_path):
    committed, remade = copies(tmp_path, "threshold_moves.csv")
    set_cell(remade, 5, "sense", lambda text: "slower")
    assert against(committed, remade) == "row 2 (line 5), column sense: as tt committed, slower remade"


@pytest.mark.parametrize("line", [1, 2])
def test_the_comment_lines_are_compared_as_text(tmp_path, line):
    # Both lines are fixed: what the table holds, and the generator that writes it.
    committed, remade = copies(tmp_path, "flicker.csv")
    edit(remade, lambda lines: lines.__setitem__(line - 1, lines[line - 1] + " again"))
    assert against(committed, remade).startswith(f"comment line {line}: ")
    edit(remade, lambda lines: lines.pop(line - 1))
    assert against(committed, remade) is not None


def test_every_zero_floor_names_a_column_of_its_table():
    for (table, column), (floor, unit) in generated.ZERO_FLOORS.items():
        assert table in TABLES and floor > 0 and unit
        with open(os.path.join(DATA, table), encoding="utf-8") as stream:
            header = next(line for line in stream if not line.startswith("#")).rstrip("\n").split(",")
        assert column in header


def test_a_column_that_can_be_zero_has_its_floor(tmp_path):
    # device_caps.csv line 4: cgd_f 1.34163e-19 F; below the 1e-21 F floor a change is held absolute.
    committed, remade = copies(tmp_path, "device_caps.csv")
    set_cell(committed, 4, "cgd_f", lambda text: "2e-22")
    set_cell(remade, 4, "cgd_f", lambda text: "-7e-22")
    assert against(committed, remade) is None
    set_cell(remade, 4, "cgd_f", lambda text: "1.3e-21")
    assert against(committed, remade).startswith("row 1 (line 4), column cgd_f: 2e-22 committed, 1.3e-21 remade")


def test_a_column_without_a_floor_holds_its_small_values_relative(tmp_path):
    # flicker.csv line 4: flicker_a2_hz_at_1hz 1.49979e-27 A2/Hz; 2e-5 apart fails however small.
    committed, remade = copies(tmp_path, "flicker.csv")
    set_cell(committed, 4, "flicker_a2_hz_at_1hz", lambda text: "7.5e-30")
    set_cell(remade, 4, "flicker_a2_hz_at_1hz", lambda text: "7.50015e-30")
    assert against(committed, remade).startswith("row 1 (line 4), column flicker_a2_hz_at_1hz: ")
    set_cell(remade, 4, "flicker_a2_hz_at_1hz", lambda text: "0")
    assert against(committed, remade) is not None


def test_an_exact_zero_matches_itself(tmp_path):
    committed, remade = copies(tmp_path, "flicker.csv")
    set_cell(committed, 4, "flicker_a2_hz_at_1hz", lambda text: "0")
    set_cell(remade, 4, "flicker_a2_hz_at_1hz", lambda text: "-0")
    assert against(committed, remade) is None


def test_a_missing_or_empty_table_fails(tmp_path):
    committed, remade = copies(tmp_path, "drain.csv")
    assert generated.compare(str(committed), str(tmp_path / "none.csv")) == f"no file {tmp_path / 'none.csv'}"
    committed.write_text("")
    assert generated.compare(str(committed), str(remade)).startswith("0 comment lines committed, 2 remade")


def test_main_prints_a_line_a_table(tmp_path, capsys):
    committed, remade = copies(tmp_path, "drain.csv")
    copies(tmp_path, "flicker.csv")
    set_cell(remade, 4, "id_1v_over_id_sat", lambda text: "1.3")
    folders = [str(committed.parent), str(remade.parent)]
    assert generated.main(folders + ["flicker.csv"]) == 0
    assert capsys.readouterr().out.splitlines() == ["match flicker.csv", "check-generated PASS"]
    assert generated.main(folders + ["flicker.csv", "drain.csv"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[1].startswith("DIFFERS drain.csv: row 1 (line 4), column id_1v_over_id_sat: 1.27774 committed, 1.3")
    assert out[2] == "check-generated FAIL: 1 of 2 tables differ"
    assert generated.main(folders + ["none.csv"]) == 1
    assert generated.main(folders) == 2


VIEWS = os.path.join(os.path.dirname(os.path.dirname(__file__)), "views")
PARAMS = "gmc_integrator_params.csv"


def view_copies(tmp_path):
    committed, remade = tmp_path / "committed", tmp_path / "remade"
    for folder in (committed, remade):
        folder.mkdir(exist_ok=True)
        shutil.copy(os.path.join(VIEWS, PARAMS), folder / PARAMS)
    return committed / PARAMS, remade / PARAMS


def test_the_view_parameters_match_a_copy(tmp_path):
    assert against(*view_copies(tmp_path)) is None


@pytest.mark.parametrize("shift,matches", [(5e-10, True), (2e-9, False)])
def test_a_chebyshev_term_near_zero_has_its_floor(tmp_path, shift, matches):
    # line 5 is tt_27c; a term set to 1e-12 in both copies, then moved by parts of the 1e-9 floor in ln I
    committed, remade = view_copies(tmp_path)
    set_cell(committed, 5, "cheb_n_0_32", lambda text: "1e-12")
    set_cell(remade, 5, "cheb_n_0_32", lambda text: f"{1e-12 + shift:.10g}")
    assert (against(committed, remade) is None) is matches


@pytest.mark.parametrize("factor", [1 + 2e-5, 1 - 2e-5])
def test_a_noise_factor_2e_5_apart_fails(tmp_path, factor):
    committed, remade = view_copies(tmp_path)
    set_cell(remade, 5, "noise_factor", lambda text: f"{float(text) * factor:.10g}")
    why = against(committed, remade)
    assert why is not None and why.startswith("row 2 (line 5), column noise_factor")

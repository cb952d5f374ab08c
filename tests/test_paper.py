"""The reference paper's figures, recomputed, and the command that prints them.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section VI. The documented figures (tests/fixtures/paper_figures.toml) are
checked for presence and citation only, never as pass marks. The pass marks
here are the first-order slopes that follow from the equations: with the
leading term of Equation 9, DNR = 1 puts x^6 in proportion to kappa/C, so
DFDR goes as (C/kappa)^(2/3), 20/3 dB/dec; SDR depends on x alone, so DLDR
goes as C/kappa, 10 dB/dec.
"""

import math

import pytest

from peak_range import cli, paper

TITLE = "Dynamic Range of Subthreshold Transconductance-C Integrators"
FIRST_ORDER_DFDR_DB_PER_DEC = 20.0 / 3.0
FIRST_ORDER_DLDR_DB_PER_DEC = 10.0
DFDR_SLOPE_TOL_DB = 0.2
DLDR_SLOPE_TOL_DB = 0.1


@pytest.fixture(scope="module")
def rows():
    return paper.table()


def test_fixture_has_every_figure_with_its_citation():
    fixture = paper.load_fixture()
    assert {f.id for f in fixture.figures} == set(paper.FIGURE_UNITS)
    for figure in fixture.figures:
        assert figure.title == TITLE
        assert figure.section == "VI"
        assert figure.quote
        assert math.isfinite(figure.value)
    cond = fixture.conditions
    assert (cond.c_f, cond.kappa, cond.ut_v, cond.amplitude_distortion) == (1e-12, 0.7, 0.0257, 0.02)
    assert (cond.title, cond.section) == (TITLE, "VI")
    assert cond.sdr_min == pytest.approx(2500.0)


def test_fixture_says_it_is_copied_not_generated():
    header = paper.FIXTURE_PATH.read_text().split("[conditions]")[0]
    assert "Copied by hand from the reference paper, not" in header
    assert "generated" in header


def test_missing_fixture_fails_clearly(tmp_path):
    with pytest.raises(paper.PaperFixtureError, match="fixture of the paper's figures is missing"):
        paper.load_fixture(tmp_path / "absent.toml")


def test_garbled_fixture_fails_clearly(tmp_path):
    garbled = tmp_path / "paper_figures.toml"
    garbled.write_text("[conditions\nc_f = = 1e-12\n")
    with pytest.raises(paper.PaperFixtureError, match="not valid TOML"):
        paper.load_fixture(garbled)
    with pytest.raises(paper.PaperFixtureError):
        paper.table(garbled)


@pytest.mark.parametrize("old,new,message", [
    ('id = "dldr_slope_kappa"', 'id = "dldr_slope_kapa"', "unknown figure"),
    ('section = "VI" }\nquote = "and a -10', 'page = "VI" }\nquote = "and a -10', "section"),
    ("value = 41.6", 'value = "41.6"', "finite number"),
    ("kappa = 0.7\n", "", "'kappa'"),
])
def test_incomplete_fixture_fails_clearly(tmp_path, old, new, message):
    text = paper.FIXTURE_PATH.read_text()
    assert old in text
    broken = tmp_path / "paper_figures.toml"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(paper.PaperFixtureError, match=message):
        paper.load_fixture(broken)


def test_fixture_missing_a_figure_fails_clearly(tmp_path):
    text = paper.FIXTURE_PATH.read_text()
    head, _, _ = text.partition('[[figure]]\nid = "dldr_slope_kappa"')
    broken = tmp_path / "paper_figures.toml"
    broken.write_text(head)
    with pytest.raises(paper.PaperFixtureError, match="figures missing: dldr_slope_kappa"):
        paper.load_fixture(broken)


def test_table_has_a_row_for_each_documented_figure(rows):
    for figure in paper.load_fixture().figures:
        matching = [row for row in rows if row.figure.startswith(figure.what + " (")]
        assert matching, f"no row for {figure.id}"
        for row in matching:
            assert row.documented == figure.value
            assert row.unit == figure.unit
            assert math.isfinite(row.recomputed)


def slopes(rows, what):
    found = [row.recomputed for row in rows if row.figure.startswith(what + " (")]
    assert len(found) == 3    # one for each input
    return found


@pytest.mark.parametrize("what,first_order,tol_db", [
    ("DFDR slope against C", FIRST_ORDER_DFDR_DB_PER_DEC, DFDR_SLOPE_TOL_DB),
    ("DFDR slope against kappa", -FIRST_ORDER_DFDR_DB_PER_DEC, DFDR_SLOPE_TOL_DB),
    ("DLDR slope against C", FIRST_ORDER_DLDR_DB_PER_DEC, DLDR_SLOPE_TOL_DB),
    ("DLDR slope against kappa", -FIRST_ORDER_DLDR_DB_PER_DEC, DLDR_SLOPE_TOL_DB),
])
def test_recomputed_slopes_match_first_order(rows, what, first_order, tol_db):
    for slope in slopes(rows, what):
        assert slope == pytest.approx(first_order, abs=tol_db)


def test_cli_paper_prints_both_columns(capsys):
    assert cli.main(["paper"]) == 0
    out = capsys.readouterr().out
    assert "documented" in out and "recomputed" in out
    assert TITLE in out
    line = next(l for l in out.splitlines() if l.startswith("DFDR, lowest of the three inputs"))
    documented, recomputed = line.split()[-4:-2]
    assert float(documented) == 39.0
    assert math.isfinite(float(recomputed))


def test_cli_routes_size_and_characterise(tmp_path, capsys):
    # Bad input reaches each command's own check: a clear error, exit 2.
    assert cli.main(["size", "--c", "0", "--out", str(tmp_path / "d.json")]) == 2
    assert "C must be positive" in capsys.readouterr().err
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["characterise", "--jobs", "many"])
    assert exit_info.value.code == 2


def test_cli_unknown_command_exits_2():
    with pytest.raises(SystemExit) as exit_info:
        cli.main(["bogus"])
    assert exit_info.value.code == 2

"""The pick rule: binding rows with their margins, the least worst floor, the fallback, the front.

No ngspice here: the figures are made up, and size() runs on a stub evaluator.
"""

import csv
import json
import math

import pytest

from peak_range import sizing, spec
from peak_range.sizing import CornerFigures

CORNERS = ("tt_27c", "fs_85c")  # tt_27c holds the noise row
DR_DB = spec.row("dldr_sine").limit
NOISE_V = spec.row("noise_1khz").limit * 1e-6
FIGURE_GEOMETRY = {"tie": "well_knee", "wn": 0.42, "fn": 1, "ln": 20.0, "wp": 4.0, "fp": 4, "lp": 20.0}


def figures(floors=(100.0, 3000.0), fc_top=30e3, a2=12e-3, dldr=40.0, noise_v=45e-6):
    """One figure a corner; the floors in CORNERS' order, the rest alike at both."""
    return [CornerFigures(c, fc_top, floor, 0.3, 4.0, 0.5, 1e3, 1e-8, 1e-12, 1e-10, a2, noise_v ** 2, 0.0, dldr,
                          1e-12) for c, floor in zip(CORNERS, floors)]


def scored(name, figs, area_um2=1000.0):
    return ({"name": name}, figs, sizing.score_of(sizing.margins(figs, sizing.BAND_HZ, DR_DB, area_um2)))


def picked(items, order):
    return sizing.pick_best(items[::order])[0]["name"]


def test_the_margins_are_the_tools_measured_errors():
    needed = sizing.NEEDED_MARGINS
    assert 10 ** needed["a2pct"].decades == pytest.approx(1.09, rel=1e-12, abs=0)
    assert 10 ** needed["fc_top"].decades == pytest.approx(1.10, rel=1e-12, abs=0)
    # DLDR: 20 log10(1.09) = 0.749 dB of the 2% input, then 0.73 dB of noise; noise 0.73 dB of rms.
    assert needed["dr"].decades * 10 == pytest.approx(0.7485 + 0.73, rel=0, abs=1e-4)
    assert needed["noise"].decades * 20 == pytest.approx(0.73, rel=1e-12, abs=0)
    assert needed["area"].decades == 0.0
    assert all(m.reason for m in needed.values())
    # every row the sizing computes binds with a margin or is out of reach
    rows = sizing.margins(figures(), sizing.BAND_HZ, DR_DB, 1000.0)
    assert set(rows) == {"fc_top", "fc_floor", "a2pct", "dr", "noise", "area"}
    assert set(rows) == set(needed) | sizing.OUT_OF_REACH


def test_the_out_of_reach_row_is_the_specifications():
    assert spec.out_of_reach() == ("tuning_floor",)
    assert sizing.OUT_OF_REACH == {"fc_floor"}
    assert len(spec.row("tuning_floor").out_of_reach) == 3 and spec.row("tuning_top").out_of_reach == ()


@pytest.mark.parametrize("value", ["'docs/a.txt'", "[]", "['docs/a.txt', 3]", "['']"])
def test_a_garbled_out_of_reach_fails(tmp_path, value):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname='a'\nprocess='tt'\ntemp=27\nvdd=1.0\n"
                    f"[[spec]]\nname='r'\nfigure='f'\nmax=1.0\nout_of_reach={value}\n")
    with pytest.raises(spec.SpecError, match="out_of_reach"):
        spec.rows(str(path))


def test_the_noise_row_binds_only_where_the_sizing_predicts_it():
    away = [CornerFigures(c, 30e3, 100.0, 0.3, 4.0, 0.5, 1e3, 1e-8, 1e-12, 1e-10, 12e-3, 2e-9, 0.0, 40.0, 1e-12,
                          read_fc_hz=3e3) for c in CORNERS]
    assert "noise" not in sizing.margins(away, sizing.BAND_HZ, DR_DB, 1000.0)
    assert "noise" not in sizing.margins(figures()[1:], sizing.BAND_HZ, DR_DB, 1000.0)
    missing = figures()
    missing[0].noise_shot_v2 = None
    assert sizing.margins(missing, sizing.BAND_HZ, DR_DB, 1000.0)["noise"] == sizing.MISSED_MARGIN_DECADES


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_is_the_least_worst_floor_of_those_that_qualify_in_both_orders(order):
    low = scored("low", figures(floors=(120.0, 3000.0), a2=11e-3))
    high = scored("high", figures(floors=(120.0, 4000.0), a2=20e-3, dldr=45.0))
    # meets every row, the floor too, but row 3 only at its limit: it does not qualify
    thin = scored("thin", figures(floors=(120.0, 150.0), a2=10.5e-3))
    assert [s[2][0] for s in (low, high, thin)] == [1, 1, 0]
    assert sizing.rows_met(sizing.margins(thin[1], sizing.BAND_HZ, DR_DB, 1000.0)) == 6
    assert picked([low, high, thin], order) == "low"
    assert picked([high, thin], order) == "high"


@pytest.mark.parametrize("order", [1, -1])
def test_equal_floors_go_to_the_largest_least_margin_past_need_in_both_orders(order):
    tight = scored("tight", figures(a2=11e-3))                  # 0.9% past the 2% input's need
    loose = scored("loose", figures(a2=12e-3, fc_top=23e3))     # 4.5% past the top's need
    assert picked([tight, loose], order) == "loose"


def at_need(row, short):
    """Figures that meet every binding row with room but row, which sits at its need, or 1e-9 short of it."""
    less, more = (1 - 1e-9, 1 + 1e-9) if short else (1.0, 1.0)
    need = 10 ** sizing.NEEDED_MARGINS[row].decades
    if row == "fc_top":
        return figures(fc_top=sizing.BAND_HZ[1] * need * less), 1000.0
    if row == "a2pct":
        return figures(a2=sizing.A2PCT_MIN_V * need * less), 1000.0
    if row == "dr":
        return figures(dldr=(DR_DB + 10 * sizing.NEEDED_MARGINS["dr"].decades) * less), 1000.0
    if row == "noise":
        return figures(noise_v=NOISE_V / need * more), 1000.0
    return figures(), sizing.AREA_MAX_UM2 * more


@pytest.mark.parametrize("row", ["fc_top", "a2pct", "dr", "noise", "area"])
def test_a_row_1e_9_short_of_its_margin_does_not_qualify_and_one_at_it_does(row):
    for short, expected in ((False, True), (True, False)):
        figs, area = at_need(row, short)
        by_row = sizing.margins(figs, sizing.BAND_HZ, DR_DB, area)
        assert sizing.qualifies(by_row) is expected, (row, short, by_row)
        assert (sizing.score_of(by_row)[0] == 1) is expected


def test_a_front_with_a_single_point():
    best = scored("best", figures(floors=(100.0, 3000.0), a2=12e-3))
    worse = scored("worse", figures(floors=(100.0, 4000.0), a2=11e-3))
    hotter = scored("hotter", figures(floors=(100.0, 5000.0), a2=11.5e-3))
    noisy = scored("noisy", figures(floors=(100.0, 1000.0), a2=13e-3, dldr=39.0))  # DLDR short of its margin
    narrow = scored("narrow", figures(floors=(100.0, 500.0), a2=9.9e-3))           # row 3 missed
    items = [worse, noisy, best, narrow, hotter]
    areas = {sizing.geometry(FIGURE_GEOMETRY): 1000.0}
    for order in (1, -1):
        pick = sizing.pick_best(items[::order])[0]
        points = sizing.front([(dict(FIGURE_GEOMETRY, **c), f, s) for c, f, s in items[::order]], areas,
                              sizing.BAND_HZ, DR_DB)
        assert [p.candidate["name"] for p in points] == ["best"] and pick["name"] == "best"
        assert (points[0].floor_hz, points[0].floor_corner) == (3000.0, "fs_85c")
        assert points[0].a2pct_v == 12e-3 and points[0].a2pct_margin_pct == pytest.approx(20.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_front_keeps_the_trade_drops_the_dominated_and_marks_the_pick(order):
    items = [scored(name, figures(floors=(100.0, floor), a2=a2)) for name, floor, a2 in (
        ("thin", 2000.0, 10.5e-3),     # row 3 at its limit, not its margin: on the front, not the pick
        ("knee", 3000.0, 11.5e-3),
        ("twin", 3000.0, 11.2e-3),     # the same floor with less input: not dominated
        ("over", 3500.0, 11.0e-3),     # knee has both a lower floor and more input
        ("wide", 4000.0, 13e-3))]
    items = [(dict(FIGURE_GEOMETRY, **c), f, s) for c, f, s in items][::order]
    pick = sizing.pick_best(items)[0]
    points = sizing.front(items, {sizing.geometry(FIGURE_GEOMETRY): 1000.0}, sizing.BAND_HZ, DR_DB, pick)
    assert [p.candidate["name"] for p in points] == ["thin", "knee", "twin", "wide"]
    assert [p.candidate["name"] for p in points if p.picked] == ["knee"] == [pick["name"]]
    lines = sizing.front_lines(points)
    assert lines[0].startswith("front: 4 candidates") and [line[0] for line in lines[2:]] == [" ", "*", " ", " "]


# ---- size() on a stub evaluator ------------------------------------------

def candidate(name, wn):
    return dict(FIGURE_GEOMETRY, wn=wn, name=name)


def stub_sizing(monkeypatch, tmp_path, table):
    """size() and main() on made-up figures: table maps a candidate's name to its figures; one area."""
    monkeypatch.setattr(sizing, "load_tables", lambda work, caps_csv: {})
    monkeypatch.setattr(sizing, "load_flicker", lambda path: {})
    monkeypatch.setattr(sizing, "layout_area_um2", lambda record: 1500.0)
    monkeypatch.setattr(sizing, "evaluate_many", lambda cands, *args, corners=None, **kwargs: [
        [f for f in table[c["name"]] if corners is None or f.corner in corners] for c in cands])
    folder = tmp_path / "process_data"
    (folder / "runs").mkdir(parents=True)
    (folder / "data").mkdir()
    for name in ("device_caps.csv", "flicker.csv"):
        (folder / "data" / name).write_text("")
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_every_candidate_missing_the_out_of_reach_row_still_writes_the_best(monkeypatch, tmp_path, capsys, order):
    # Each hot floor misses 200 Hz; two meet every binding row with its margin, one of them with the lower
    # floor; a third meets the floor at one more corner but misses row 3's margin.
    table = {"cool": figures(floors=(250.0, 3000.0), a2=11e-3), "warm": figures(floors=(250.0, 5000.0), a2=14e-3),
             "thin": figures(floors=(150.0, 2000.0), a2=10.2e-3)}
    space = [candidate("cool", 0.42), candidate("warm", 1.0), candidate("thin", 2.0)][::order]
    monkeypatch.setattr(sizing, "search_space", lambda ties: space)
    folder = stub_sizing(monkeypatch, tmp_path, table)
    out, front_csv, all_csv = tmp_path / "design.json", tmp_path / "front.csv", tmp_path / "all.csv"
    assert sizing.main(["--out", str(out), "--process-data", str(folder), "--jobs", "1", "--front", str(front_csv),
                        "--all", str(all_csv)]) == 0
    record = json.loads(out.read_text())
    assert record["mn"]["finger_w_um"] == 0.42 and record["prediction"]["qualifies"] is True
    assert record["prediction"]["out_of_reach"] == ["tuning_floor"]
    assert record["prediction"]["qualifying_candidates"] == 2
    printed = capsys.readouterr().out
    assert "pick: 2 of 3 candidates meet every binding row with its margin" in printed
    lines = front_csv.read_text().splitlines()
    assert lines[0].startswith("# The front of `peak-range size --out ")
    front = list(csv.DictReader(lines[1:]))
    assert [(row["wn"], row["picked"]) for row in front] == [("2", "0"), ("0.42", "1"), ("1", "0")]
    ordered = list(csv.DictReader(all_csv.read_text().splitlines()[1:]))
    assert [(row["wn"], row["qualifies"]) for row in ordered] == [("0.42", "1"), ("1", "1"), ("2", "0")]


@pytest.mark.parametrize("order", [1, -1])
def test_with_none_qualifying_size_falls_back_to_rows_met_and_says_so(monkeypatch, tmp_path, capsys, order):
    # Every DLDR is short of its margin. "most" meets five rows, missing the floor by a decade; "close" has
    # the larger least margin but meets four, missing row 3 by 1%.
    table = {"most": figures(floors=(100.0, 2000.0), dldr=38.5),
             "close": figures(floors=(100.0, 250.0), a2=9.9e-3, dldr=38.5)}
    space = [candidate("most", 0.42), candidate("close", 1.0)][::order]
    monkeypatch.setattr(sizing, "search_space", lambda ties: space)
    folder = stub_sizing(monkeypatch, tmp_path, table)
    out = tmp_path / "design.json"
    assert sizing.main(["--out", str(out), "--process-data", str(folder), "--jobs", "1"]) == 0
    record = json.loads(out.read_text())
    assert record["mn"]["finger_w_um"] == 0.42
    assert record["prediction"]["qualifies"] is False and record["prediction"]["rows_met"] == 5
    printed = capsys.readouterr().out
    assert "pick: no candidate of 2 meets every binding row with its margin at every corner; fell back" in printed
    assert "front: no candidate meets every binding row" in printed
    assert math.isclose(record["prediction"]["worst_margin_decades"], math.log10(200.0 / 2000.0))

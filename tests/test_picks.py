"""Least and greatest picks: unequal values in both orders, and a NaN first or last must raise, naming the item."""

import math

import pytest

from peak_range import picks, sizing, study
from peak_range.sizing import CornerFigures

ITEMS = [("a", 3.0), ("b", 1.0), ("c", 2.0)]


def value(item):
    return item[1]


def name(item):
    return item[0]


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_values_in_both_orders(order):
    items = ITEMS[::order]
    assert picks.least(items, key=value, name=name) == ("b", 1.0)
    assert picks.greatest(items, key=value, name=name) == ("a", 3.0)


def test_equal_values_go_to_the_first_listed():
    items = [("x", 1.0), ("y", 1.0)]
    assert picks.least(items, key=value, name=name)[0] == "x"
    assert picks.greatest(items, key=value, name=name)[0] == "x"


@pytest.mark.parametrize("pick", [picks.least, picks.greatest])
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, None])
def test_a_value_that_is_not_finite_raises_naming_the_item(pick, where, bad):
    items = [("odd", bad)] + ITEMS if where == "first" else ITEMS + [("odd", bad)]
    with pytest.raises(picks.PickError, match="dldr_db of odd"):
        pick(items, key=value, name=name, what="dldr_db")


def test_a_score_tuple_with_a_nan_raises_and_nothing_is_picked_from_none():
    scored = [("x", (2, -0.1, 0.3)), ("y", (2, math.nan, 0.3))]
    with pytest.raises(picks.PickError, match="of y"):
        picks.greatest(scored, key=value, name=name)
    assert picks.greatest(scored[:1], key=value, name=name)[0] == "x"
    with pytest.raises(picks.PickError, match="no value"):
        picks.least([])


def figure(corner, fc_top=30e3, dldr=40.0):
    return CornerFigures(corner, fc_top, 100.0, 0.3, 4.0, 0.5, 1e3, 1e-8, 1e-12, 1e-10, 12e-3,
                         2e-9, 1e-11, dldr, 1e-12)


@pytest.mark.parametrize("where", [0, -1])
def test_the_sizing_refuses_a_nan_figure_naming_its_corner(where):
    figures = [figure("a"), figure("b")]
    figures.insert(len(figures) if where == -1 else 0, figure("odd", fc_top=math.nan))
    with pytest.raises(picks.PickError, match="odd"):
        sizing.margins(figures, (200.0, 20e3), 38.0, 1000.0)


def test_a_missed_figure_is_a_miss_not_a_nan():
    # No bias point at 1.0 V: fc_top is None and named in missed; its margin ranks below any figure.
    odd = figure("odd", fc_top=None)
    odd.missed.append("fc_top_hz")
    m = sizing.margins([figure("a"), odd], (200.0, 20e3), 38.0, 1000.0)
    assert m["fc_top"] == sizing.MISSED_MARGIN_DECADES
    line = next(line for line in sizing.report([figure("a"), odd], (200.0, 20e3), 38.0, 900.0)
                if line.startswith("odd"))
    assert line.split()[1:3] == ["missing", "MISSED"]


@pytest.mark.parametrize("where", [0, -1])
def test_the_best_design_refuses_a_nan_score(where):
    scored = [({"name": "x"}, [], sizing.score_of({"a": 0.1})), ({"name": "y"}, [], sizing.score_of({"a": 0.2}))]
    scored.insert(len(scored) if where == -1 else 0, ({"name": "odd"}, [], (1, math.nan)))
    with pytest.raises(picks.PickError, match="odd"):
        sizing.pick_best(scored)


@pytest.mark.parametrize("where", [0, -1])
def test_the_studys_worst_refuses_a_nan(where):
    rows = [{"corner": "a", "fc_top_hz": 30e3}, {"corner": "b", "fc_top_hz": 21e3}]
    rows.insert(len(rows) if where == -1 else 0, {"corner": "odd", "fc_top_hz": math.nan})
    with pytest.raises(picks.PickError, match="fc_top_hz of odd"):
        study.worst(rows, "fc_top_hz")

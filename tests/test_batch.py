"""The batched bias point (peak_range.batch) and evaluation (sizing.evaluate_corner) against the scalar
ones of peak_range.sizing, their reference."""

import concurrent.futures
import csv
import math
import os
import random

import numpy as np
import pytest

from peak_range import batch, characterise, laws, physics, sizing, tables

CORNERS = [corner for corner, _, _ in characterise.CORNERS]
CASE = os.path.join(os.path.dirname(__file__), "cases", "sizing_space_200.csv")
VO_TOL_V = 1e-6
REL = 1e-6
SPAN_TOL_V = 1e-5
FIGURE_REL = 1e-3
C_MIM_UM = sizing.mim_side_for_um(1e-12)


@pytest.fixture(scope="module")
def tables_and_flicker(characterised):
    data = os.path.join(os.path.dirname(characterised), "data")
    return (sizing.load_tables(characterised, os.path.join(data, "device_caps.csv")),
            sizing.load_flicker(os.path.join(data, "flicker.csv")))


def fifty_candidates() -> list[dict]:
    return random.Random(50).sample(sizing.search_space(), 50)


def ut_of(corner: str) -> float:
    return physics.ut(physics.kelvin(next(t for c, _, t in characterise.CORNERS if c == corner)))


@pytest.mark.parametrize("tie", laws.TIES)
def test_rails_arrays_equal_the_laws_at_every_grid_span(tie):
    grid = sizing.span_grid()
    arrays = batch.rails(tie, grid)
    for k, span in enumerate(grid):
        r = laws.rails(tie, float(span))
        assert (arrays[0][k], arrays[1][k], arrays[2][k], arrays[3][k]) == (r.vn, r.vp, r.vnw, r.vsub), span
    # the knee's own spans and vdd, either side
    for span in (0.5499, 0.55, 0.5501, 0.9999, 1.0, 1.0001):
        r = laws.rails(tie, span)
        assert tuple(a[0] for a in batch.rails(tie, [span])) == (r.vn, r.vp, r.vnw, r.vsub)


def test_rails_refuse_what_the_laws_refuse():
    batch.rails("source", [laws.SPAN_MAX_V])
    for bad in ([laws.SPAN_MAX_V + 1e-9], [0.0], [math.nan]):
        with pytest.raises(ValueError):
            batch.rails("source", bad)
    with pytest.raises(ValueError, match="unknown body tie"):
        batch.rails("floating", [0.5])


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
def test_the_batched_bias_point_against_the_scalar_one(tables_and_flicker, corner):
    # 50 candidates, each with its own tie, at every span of the grid inside the tables
    table, _ = tables_and_flicker
    ut = ut_of(corner)
    grid = sizing.span_grid()
    by_tie = {}
    for candidate in fifty_candidates():
        by_tie.setdefault(candidate["tie"], []).append(candidate)
    solved = 0
    for tie, group in by_tie.items():
        pairs = [sizing.corner_devices(c, table, corner, C_MIM_UM)[:2] for c in group]
        inside, _ = sizing.spans_inside(tie, grid, *pairs[0])
        spans_v = grid[inside]
        vo, i_n, g = batch.solve_spans(batch.PairStack.of(pairs), tie, spans_v, ut)
        assert vo.shape == (len(group), len(spans_v))
        for k, (n, p) in enumerate(pairs):
            vo_s, i_s, g_s = sizing.solve_spans(n, p, tie, spans_v, ut)
            assert np.array_equal(np.isnan(vo[k]), np.isnan(vo_s)), (tie, group[k])
            good = ~np.isnan(vo_s)
            solved += int(good.sum())
            assert np.max(np.abs(vo[k][good] - vo_s[good]), initial=0.0) <= VO_TOL_V
            assert np.max(np.abs(i_n[k][good] / i_s[good] - 1), initial=0.0) <= REL
            assert np.max(np.abs(g[k][good] / g_s[good] - 1), initial=0.0) <= REL
    assert solved > 1000


FIELDS = [name for name in sizing.CornerFigures.__dataclass_fields__ if name not in ("corner", "notes", "missed")]


def assert_same_figures(new: sizing.CornerFigures, old: sizing.CornerFigures, what: str) -> None:
    assert (new.corner, new.notes, new.missed) == (old.corner, old.notes, old.missed), what
    for name in FIELDS:
        a, b = getattr(new, name), getattr(old, name)
        if name in ("floor_span_v", "span_fc_v"):
            assert (a is None) == (b is None) and (a is None or abs(a - b) <= SPAN_TOL_V), (what, name, a, b)
        else:
            assert (a is None) == (b is None) and (a is None or a == pytest.approx(b, rel=FIGURE_REL, abs=0)), \
                (what, name, a, b)


@pytest.mark.ngspice
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("read_fc_hz,count", [(1e3, 50), (180.0, 15)])
def test_the_batched_corner_against_the_scalar_evaluate(tables_and_flicker, corner, read_fc_hz, count):
    # floor and read spans within 1e-5 V, every figure within 0.1%, the same notes and missed lists; at
    # 180 Hz the floor lies above the read fc at the hot corners
    table, flicker = tables_and_flicker
    candidates = fifty_candidates()[:count]
    new = sizing.evaluate_corner(candidates, table, flicker, C_MIM_UM, corner, read_fc_hz)
    notes = 0
    for candidate, figures in zip(candidates, new):
        (old,) = sizing.evaluate(candidate, table, flicker, C_MIM_UM, read_fc_hz, corners=[corner])
        assert_same_figures(figures, old, f"{candidate} at {corner}")
        notes += len(old.notes)
    assert notes > 0


@pytest.mark.ngspice
def test_another_dr_kind_and_a_missing_table(tables_and_flicker):
    table, flicker = tables_and_flicker
    candidates = fifty_candidates()[:10]
    for figures, candidate in zip(sizing.evaluate_corner(candidates, table, flicker, C_MIM_UM, "ss_m20c",
                                                        dr_kind="dfdr-normal"), candidates):
        (old,) = sizing.evaluate(candidate, table, flicker, C_MIM_UM, dr_kind="dfdr-normal", corners=["ss_m20c"])
        assert_same_figures(figures, old, str(candidate))
    off_grid = dict(candidates[0], wn=0.7)
    with pytest.raises(sizing.SizingError, match="no table"):
        sizing.evaluate_corner([off_grid], table, flicker, C_MIM_UM, "tt_27c")
    with pytest.raises(sizing.SizingError, match="unknown corner"):
        sizing.evaluate_corner(candidates, table, flicker, C_MIM_UM, "tt_28c")


def read_case(path: str) -> list[dict]:
    with open(path, encoding="utf-8") as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    if not rows:
        raise ValueError(f"{path}: no candidates")
    return [{"tie": r["tie"], "ln": float(r["ln"]), "lp": float(r["lp"]), "wn": float(r["wn"]), "fn": int(r["fn"]),
             "wp": float(r["wp"]), "fp": int(r["fp"])} for r in rows]


def test_a_garbled_case_fails(tmp_path):
    path = tmp_path / "case.csv"
    path.write_text("# nothing\n")
    with pytest.raises(ValueError, match="no candidates"):
        read_case(str(path))
    path.write_text("tie,ln,lp,wn,fn,wp,fp\nsource,1,1,1,one,1,1\n")
    with pytest.raises(ValueError):
        read_case(str(path))


_SCALAR: dict = {}


def _scalar_figures(candidate):
    return sizing.evaluate(candidate, _SCALAR["tables"], _SCALAR["flicker"], C_MIM_UM)


def ranked(figures_of: list, candidates: list[dict]) -> list[tuple]:
    scored = [(c, f, sizing.score_of(sizing.margins(f, sizing.BAND_HZ, sizing.DR_DB, 1000.0)))
              for c, f in zip(candidates, figures_of)]
    return sorted(range(len(scored)), key=lambda k: scored[k][2], reverse=True), scored


@pytest.mark.ngspice
def test_the_ten_best_of_a_fixed_case_in_the_same_order(tables_and_flicker):
    # 200 candidates of every tie, each at an area of 1000 um2; the scalar evaluate in 4 processes
    table, flicker = tables_and_flicker
    candidates = read_case(CASE)
    assert len(candidates) == 200 and {c["tie"] for c in candidates} == set(laws.TIES)
    by_corner = [sizing.evaluate_corner(candidates, table, flicker, C_MIM_UM, corner) for corner in CORNERS]
    new = [[by_corner[k][i] for k in range(len(CORNERS))] for i in range(len(candidates))]
    _SCALAR.update(tables=table, flicker=flicker)
    with concurrent.futures.ProcessPoolExecutor(max_workers=4) as pool:
        old = list(pool.map(_scalar_figures, candidates, chunksize=10))
    order_new, scored_new = ranked(new, candidates)
    order_old, scored_old = ranked(old, candidates)
    assert order_new[:10] == order_old[:10]
    assert sum(1 for k in order_new[:10] if scored_new[k][2][0] == 1) >= 3  # both the rule and its fallback
    for k in order_new[:10]:
        assert scored_new[k][2] == pytest.approx(scored_old[k][2], rel=0, abs=2e-6)
        for a, b in zip(new[k], old[k]):
            assert_same_figures(a, b, str(candidates[k]))


def test_a_stack_of_tables_on_other_axes_is_refused():
    axis = np.linspace(-0.3, 1.8, 421)
    vsb = np.array(characterise.VSB_V)
    vds = np.linspace(0.0, 1.8, 181)

    def table(vgs):
        return sizing.DeviceTable(vgs, vsb, np.tile(axis, (len(vsb), 1)), vds, np.ones_like(vds), 0.0, 0.0)
    one = table(axis)
    batch.PairStack.of([(one, one)])
    with pytest.raises(ValueError, match="axes"):
        batch.PairStack.of([(one, one), (one, table(axis + 1e-3))])
    with pytest.raises(ValueError, match="at least one"):
        batch.PairStack.of([])
    with pytest.raises(ValueError, match="shape"):
        batch.solve_spans(batch.PairStack.of([(one, one)]), "source", np.ones((2, 3)) * 0.5, 0.025)


@pytest.mark.ngspice
def test_a_span_just_past_the_tables_is_refused(tables_and_flicker):
    # fixed well: MP's Vsb is 1.0 V - span, and the sweeps go down to -0.4 V, so 1.4 V is the last span
    table, _ = tables_and_flicker
    pairs = batch.PairStack.of([sizing.corner_devices(fifty_candidates()[0], table, "tt_27c", C_MIM_UM)[:2]])
    vo, _, _ = batch.solve_spans(pairs, "fixed_well", [1.4], ut_of("tt_27c"))
    assert vo.shape == (1, 1)
    with pytest.raises(tables.OutsideAxes, match="Vsb"):
        batch.solve_spans(pairs, "fixed_well", [1.41], ut_of("tt_27c"))

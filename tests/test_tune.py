"""The filter-bank tuning (peak_range.tune).

The fc list reader, the flags and the spans are tested on device tables built
by hand from one weak-inversion law, the same for MN and MP, with the source
tie: both bodies at their sources, so by symmetry Vo = span/2, the headroom is
span/(2 Ut) and the floor span is 8 Ut. With

    I(v) = A exp(kappa v/Ut) (1 - exp(-v/Ut))      (Vgs = Vds = v, diode-connected)

g_out is 2 dI/dv at v = span/2 and fc = g_out/(2 pi C), C the MiM alone (the
tables' cgg and cdd are 0). These closed forms are the second calculation.
The ngspice tests characterise into a tmp folder and bisect the span on the
schematic's own netlist (xschem, as `make netlist` writes it).
"""

import dataclasses
import math
import os
import re
import subprocess

import numpy as np
import pytest

from peak_range import batch, characterise, laws, physics, sizing, spans, spice, tune
from peak_range.layout import primitives

BANK = "tests/cases/bank_100.txt"
DESIGN = "design/gmc_integrator.json"
SCHEMATIC = "xschem/gmc_integrator.sch"

A_A = 7e-14        # I0 W/L of both devices: the floor near 10 Hz, the top past 40 kHz at every corner
KAPPA = 0.7
CI_UM = 22.215
# The characterisation's axes reach 1.8 V (characterise.VG, VD); the drain factor every 10 uV is read within 1e-8.
VGS_AXIS_V = np.arange(-0.3, 1.8 + 1e-9, 5e-3)
VDS_AXIS_V = np.linspace(0.0, 1.8, 180001)
VSB_AXIS_V = np.array(characterise.VSB_V)
LAW_DESIGN = tune.Design("source", 1.0, 1.0, 1, 1.0, 1.0, 1, CI_UM, CI_UM)
FLOOR_SPAN_TOL_V = sizing.FLOOR_SPAN_TOL_V


def ut_of(corner: str) -> float:
    temp_c = next(t for c, _p, t in characterise.CORNERS if c == corner)
    return physics.ut(physics.kelvin(temp_c))


def law_table(ut_v: float) -> sizing.DeviceTable:
    """The law above as the characterisation stores it: ln I at Vds 0.5 V, times I(Vds)/I(0.5 V); no body effect."""
    sat = -math.expm1(-characterise.VDS_SAT_V / ut_v)
    log_i = np.tile(math.log(A_A * sat) + KAPPA * VGS_AXIS_V / ut_v, (len(VSB_AXIS_V), 1))
    drain_factor = -np.expm1(-VDS_AXIS_V / ut_v) / sat
    return sizing.DeviceTable(VGS_AXIS_V, VSB_AXIS_V, log_i, VDS_AXIS_V, drain_factor, 0.0, 0.0, "law")


@pytest.fixture(scope="module")
def law_tables():
    out = {}
    for corner, _process, _temp in characterise.CORNERS:
        table = law_table(ut_of(corner))
        out[(corner, "nfet", 1.0, 1.0)] = table
        out[(corner, "pfet", 1.0, 1.0)] = table
    return out


def ctot_f(corner: str) -> float:
    return primitives.mim_capacitance_f(CI_UM, CI_UM, characterise.PASSIVE[corner])


def law_isum_a(span_v: float, ut_v: float) -> float:
    v = span_v / 2
    return 2 * A_A * math.exp(KAPPA * v / ut_v) * -math.expm1(-v / ut_v)


def law_fc_hz(span_v: float, corner: str) -> float:
    ut_v = ut_of(corner)
    v = span_v / 2
    di_dv = A_A * math.exp(KAPPA * v / ut_v) * (KAPPA * -math.expm1(-v / ut_v) + math.exp(-v / ut_v)) / ut_v
    return 2 * di_dv / (2 * math.pi * ctot_f(corner))


@pytest.fixture(autouse=True)
def private_cache(tmp_path, monkeypatch):
    # Never the user's cache: any process data a test asks for goes to a tmp folder.
    cache = tmp_path / "cache"
    monkeypatch.setenv("PEAK_RANGE_CACHE", str(cache))
    return cache


def write(tmp_path, name: str, text: str) -> str:
    path = tmp_path / name
    path.write_text(text, encoding="utf-8")
    return str(path)


# ---- The fc list reader ---------------------------------------------------

def test_reader_takes_si_prefixes_and_skips_comment_lines(tmp_path):
    path = write(tmp_path, "fc.txt", "# a bank\n200\n1.5k\n  # an indented comment\n2e3\n 20k   # the top\n1M\n"
                                     "0.001\n")
    assert tune.read_fc_list(path) == pytest.approx([200.0, 1500.0, 2000.0, 20e3, 1e6, 1e-3], rel=1e-15, abs=0)


@pytest.mark.parametrize("text,line,message", [
    ("200\n\n300\n", 2, "blank line"),
    ("200\n   \n", 2, "blank line"),
    ("200\n300\nabc\n", 3, "cannot read 'abc'"),
    ("200\n1.5kHz\n", 2, "cannot read '1.5kHz'"),
    ("200 300\n", 1, "cannot read '200 300'"),
    (".\n", 1, "cannot read '.'"),
    ("1.2.3\n", 1, "cannot read '1.2.3'"),
    ("1e400\n", 1, "cannot read '1e400'"),
    ("200\n0\n", 2, "fc 0 Hz must be above 0 Hz"),
    ("200\n-200\n", 2, "fc -200 Hz must be above 0 Hz"),
    ("-0.001\n", 1, "fc -0.001 Hz must be above 0 Hz"),   # just past 0, on the wrong side
    ("200\n300\n\n", 3, "blank line"),                    # a blank last line
])
def test_reader_names_the_file_and_line_of_a_bad_line(tmp_path, text, line, message):
    path = write(tmp_path, "fc.txt", text)
    with pytest.raises(tune.TuneError) as error:
        tune.read_fc_list(path)
    assert f"{path}, line {line}: " in str(error.value)
    assert message in str(error.value)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "# one\n  # two\n"])
def test_reader_refuses_a_file_with_no_channel(tmp_path, text):
    path = write(tmp_path, "fc.txt", text)
    with pytest.raises(tune.TuneError, match=re.escape(f"{path}: no channel")):
        tune.read_fc_list(path)


def test_reader_refuses_a_missing_file_and_one_not_text(tmp_path):
    with pytest.raises(tune.TuneError, match=re.escape(f"no fc list at {tmp_path / 'none.txt'}")):
        tune.read_fc_list(str(tmp_path / "none.txt"))
    path = tmp_path / "binary.txt"
    path.write_bytes(b"200\n\xff\xfe\n")
    with pytest.raises(tune.TuneError, match=re.escape(f"fc list {path} is not UTF-8")):
        tune.read_fc_list(str(path))


def test_the_bank_case_is_100_channels_log_spaced_from_200_hz_to_20_khz():
    fcs = np.array(tune.read_fc_list(BANK))
    assert len(fcs) == 100
    assert (fcs[0], fcs[-1]) == (200.0, 20e3)
    steps = fcs[1:] / fcs[:-1]
    # Written to 6 digits: each ratio is 100^(1/99) within 1e-5.
    assert steps == pytest.approx(np.full(99, 100 ** (1 / 99)), rel=1e-5, abs=0)


# ---- The flags and the spans, on the hand-made law --------------------------

def test_floor_and_top_against_the_closed_form(law_tables):
    result = tune.tune(LAW_DESIGN, law_tables, [1e3])
    for r in result:
        ut_v = ut_of(r.corner)
        # The first span with 4 Ut on each device is 8 Ut; the sizing keeps the end of a 0.1 mV bracket.
        assert 8 * ut_v <= r.floor_span_v <= 8 * ut_v + FLOOR_SPAN_TOL_V + 1e-12, r.corner
        assert r.fc_floor_hz == pytest.approx(law_fc_hz(r.floor_span_v, r.corner), rel=1e-5, abs=0)
        assert r.fc_top_hz == pytest.approx(law_fc_hz(1.0, r.corner), rel=1e-5, abs=0)


def test_a_channel_just_below_the_floor_and_just_above_the_top_is_flagged(law_tables):
    first = {r.corner: r for r in tune.tune(LAW_DESIGN, law_tables, [1e3])}
    for corner, _process, temp_c in characterise.CORNERS:
        f = first[corner]
        inside = math.sqrt(f.fc_floor_hz * f.fc_top_hz)
        fcs = [f.fc_floor_hz * (1 - 1e-9), f.fc_floor_hz, f.fc_floor_hz * (1 + 1e-9), inside,
               f.fc_top_hz * (1 - 1e-9), f.fc_top_hz, f.fc_top_hz * (1 + 1e-9)]
        r = tune.tune_corner(LAW_DESIGN, law_tables, corner, temp_c, fcs)
        assert [c.flag for c in r.channels] == ["below_floor", "", "", "", "", "", "above_top"], corner
        for c in (r.channels[0], r.channels[-1]):
            assert (c.span_v, c.isum_a, c.headroom_ut) == (None, None, None)
        ut_v = ut_of(corner)
        for c in r.channels[1:-1]:
            assert f.floor_span_v <= c.span_v <= 1.0
            # fc within 0.5% of the channel's, by the closed form at the tool's span
            assert law_fc_hz(c.span_v, corner) == pytest.approx(c.fc_hz, rel=sizing.FC_1KHZ_TOL + 1e-5, abs=0)
            assert c.isum_a == pytest.approx(law_isum_a(c.span_v, ut_v), rel=1e-6, abs=0)
            assert c.headroom_ut == pytest.approx(c.span_v / (2 * ut_v), rel=1e-6, abs=0)
            assert c.headroom_ut >= tune.HEADROOM_UT
        assert r.channels[1].span_v == f.floor_span_v     # the floor's own fc: the floor span
        assert r.channels[5].span_v == pytest.approx(1.0, rel=0, abs=1e-12)  # the top's own fc: the 1.0 V span


def test_log_spaced_channels_give_rising_spans_at_every_corner(law_tables):
    fcs = tune.read_fc_list(BANK)
    for r in tune.tune(LAW_DESIGN, law_tables, fcs):
        assert all(not c.flag for c in r.channels), r.corner
        span_v = np.array([c.span_v for c in r.channels])
        assert np.all(np.diff(span_v) > 0), r.corner


# ---- The tuning in arrays against the tuning a channel at a time ---------------

def scalar_tune_corner(design, tables, corner, temp_c, fcs, solves=None):
    """The tuning a channel at a time (spans.span_for_fc, sizing.refine_1khz on solve_at): the reference of
    tune.tune_corner. solves, a list, gets each channel's count of bisection solves."""
    ut = physics.ut(physics.kelvin(temp_c))
    tie = design.tie
    n = tables[(corner, "nfet", design.wn_um, design.ln_um)].fingers(design.fn)
    p = tables[(corner, "pfet", design.wp_um, design.lp_um)].fingers(design.fp)
    ctot = tune.node_capacitance_f(design, n, p, corner)
    grid = sizing.span_grid()
    grid = grid[grid <= tune.TOP_SPAN_V]
    inside, left_out = sizing.spans_inside(tie, grid, n, p)
    notes = [left_out] if left_out else []
    span_v = grid[inside]
    vo, _i_n, g = sizing.solve_spans(n, p, tie, span_v, ut)
    fc = g / (2 * math.pi * ctot)
    vn_a, vp_a, _, _ = sizing.rails_arrays(tie, span_v)
    headroom = np.minimum(vo - vn_a, vp_a - vo) / ut
    fc_top = float(fc[-1])

    def solve(span):
        return sizing.solve_at(n, p, tie, span, ut, ctot)

    crossing = spans.headroom_floor(span_v, headroom, tune.HEADROOM_UT)
    if crossing.note:
        notes.append(crossing.note)
    floor = sizing.refine_floor(solve, crossing, lambda s: sizing.solve_many(n, p, tie, s, ut, ctot))
    if floor.fc_hz is None or floor.headroom_ut < tune.HEADROOM_UT:
        return tune.CornerTuning(corner, None, None, fc_top, [tune.Channel(f, flag="below_floor") for f in fcs],
                                 notes, ctot)
    channels = []
    for fc_hz in fcs:
        if fc_hz < floor.fc_hz or fc_hz > fc_top:
            channels.append(tune.Channel(fc_hz, flag="below_floor" if fc_hz < floor.fc_hz else "above_top"))
            continue
        count = [0]

        def counted(span):
            count[0] += 1
            return solve(span)
        first = spans.span_for_fc(span_v, fc, floor.span_v, floor.fc_hz, fc_hz)
        point, note = sizing.refine_1khz(counted, first, floor, target_hz=fc_hz)
        if solves is not None:
            solves.append(count[0] - (first.span_v != floor.span_v))
        if note or point.fc_hz is None or abs(point.fc_hz / fc_hz - 1) > tune.FC_TOL:
            channels.append(tune.Channel(fc_hz, flag="not_converged",
                                         note=note or f"fc {point.fc_hz} Hz at {point.span_v:.6g} V"))
            continue
        channels.append(tune.Channel(fc_hz, point.span_v, 2 * point.i_n_a, point.headroom_ut, point.fc_hz))
    return tune.CornerTuning(corner, floor.span_v, floor.fc_hz, fc_top, channels, notes, ctot)


def assert_same_tuning(vector, scalar):
    # batch.solve_spans against sizing.solve_spans: Vo within 1e-6 V, In and g_out within a relative 1e-6
    where = vector.corner
    assert vector.notes == scalar.notes, where
    assert abs(vector.floor_span_v - scalar.floor_span_v) <= 1e-5, where
    assert vector.fc_floor_hz == pytest.approx(scalar.fc_floor_hz, rel=1e-5, abs=0), where
    assert vector.fc_top_hz == pytest.approx(scalar.fc_top_hz, rel=1e-5, abs=0), where
    assert len(vector.channels) == len(scalar.channels)
    for k, (a, b) in enumerate(zip(vector.channels, scalar.channels), start=1):
        assert (a.fc_hz, a.flag, a.note) == (b.fc_hz, b.flag, b.note), (where, k)
        if b.span_v is None:
            assert (a.span_v, a.isum_a, a.headroom_ut) == (None, None, None), (where, k)
            continue
        assert abs(a.span_v - b.span_v) <= 1e-5, (where, k, a.span_v, b.span_v)
        assert a.isum_a == pytest.approx(b.isum_a, rel=1e-6, abs=0), (where, k)
        assert a.fc_model_hz == pytest.approx(b.fc_model_hz, rel=1e-6, abs=0), (where, k)
        assert a.headroom_ut == pytest.approx(b.headroom_ut, rel=1e-6, abs=0), (where, k)


def rippled_table(ut_v: float, ripple: float = 0.04, period_v: float = 0.02) -> sizing.DeviceTable:
    """law_table with ln I rippled in Vgs, still rising: fc is no longer log-linear between grid spans, so that
    the first span misses 0.5% and the refinement takes several bisection steps."""
    table = law_table(ut_v)
    wave = ripple * np.sin(2 * math.pi * VGS_AXIS_V / period_v)
    return dataclasses.replace(table, log_i=table.log_i + wave[None, :], name="rippled law")


@pytest.mark.parametrize("tie,corner", [("source", "ss_m20c"), ("fixed_well", "ff_85c")])
def test_the_array_tuning_gives_the_scalar_spans(tie, corner):
    # every fourth channel of the bank: the scalar path takes about 5 ms a bisection step
    design = dataclasses.replace(LAW_DESIGN, tie=tie)
    fcs = tune.read_fc_list(BANK)[::4]
    solves = []
    for corner, _process, temp_c in [c for c in characterise.CORNERS if c[0] == corner]:
        table = rippled_table(ut_of(corner))
        tables = {(corner, "nfet", 1.0, 1.0): table, (corner, "pfet", 1.0, 1.0): table}
        top = tune.tune_corner(design, tables, corner, temp_c, [1e3]).fc_top_hz
        floor = tune.tune_corner(design, tables, corner, temp_c, [1e3]).fc_floor_hz
        # the bank, the floor's and top's own fc and just past each, and channels in the floor's bracket
        edges = [floor * (1 - 1e-9), floor, floor * (1 + 1e-9), floor * 1.01, top * (1 - 1e-9), top,
                 top * (1 + 1e-9)]
        bank = fcs + edges + fcs[::-3]
        assert_same_tuning(tune.tune_corner(design, tables, corner, temp_c, bank),
                           scalar_tune_corner(design, tables, corner, temp_c, bank, solves))
    # the rippled law takes the refinement past one solve ahead (four steps) for some channels
    assert max(solves) > tune.TREE_DEPTH and min(solves) == 0


def test_the_crossings_in_arrays_are_span_for_fcs():
    span_v = np.round(np.arange(1, 101) * 0.01, 9)
    fc = 10 ** (5 * span_v)
    fc[[40, 41, 60]] = [np.nan, -1.0, np.nan]           # no bias point, fc below 0: never read
    fc[70:73] = [fc[69] * 1.5, fc[69] * 0.9, fc[69] * 2]  # a bump: the first crossing counts
    floor_v, fc_floor = 0.2537, 10 ** (5 * 0.2537)
    targets = [fc_floor * 0.5, fc_floor, fc_floor * (1 + 1e-9), fc[25], fc[25] * (1 + 1e-12), fc[39] * 1.1,
               fc[69] * 1.2, fc[69] * 1.6, fc[69] * 1.9, fc[-1], fc[-1] * (1 + 1e-9), 1e300]
    first, lo, hi = spans.span_for_fcs(span_v, fc, floor_v, fc_floor, np.array(targets))
    for k, target in enumerate(targets):
        want = spans.span_for_fc(span_v, fc, floor_v, fc_floor, target)
        assert first[k] == pytest.approx(want.span_v, rel=0, abs=1e-12), k
        assert (lo[k], hi[k]) == pytest.approx(want.bracket_v, rel=0, abs=1e-15), k


def made_up_solve(gaps_v=((0.52, 0.53), (0.6061, 0.6062)), jump_v=0.7):
    """A pair solved by formula: fc 10^(4 span) Hz rippled by 2% every 30 mV (the grid's first span misses
    0.5%), no bias point inside gaps_v, and fc 4% up past jump_v, so that a target inside the jump is never met."""
    def fc_of(span):
        return 10 ** (4 * span + 0.01 * math.sin(2 * math.pi * span / 0.03)) * (1.04 if span > jump_v else 1.0)

    def found(span):
        return not any(lo <= span <= hi for lo, hi in gaps_v)

    def one(span):
        if not found(span):
            return sizing.SpanPoint(span, None, None, None, None, None)
        return sizing.SpanPoint(span, span / 2, 1e-9 * span, 2 * math.pi * fc_of(span), fc_of(span), span * 10)

    def many(spans_v):
        points = [one(float(span)) for span in spans_v]
        arrays = [np.array([np.nan if getattr(q, name) is None else getattr(q, name) for q in points])
                  for name in ("vo_v", "i_n_a", "g_out_s", "fc_hz", "headroom_ut")]
        return batch.Points(np.array(spans_v, dtype=float), *arrays, np.array([q.fc_hz is not None for q in points]))
    return one, many


def test_the_refinement_stops_each_channel_where_refine_1khz_stops():
    one, many = made_up_solve()
    floor = one(0.3)
    grid_v = np.round(np.arange(31, 101) * 0.01, 9)
    grid_fc = np.array([np.nan if one(s).fc_hz is None else one(s).fc_hz for s in grid_v])
    # the floor's fc; met at the first span, or after steps; a gap at the first span (0.525 V) and at the third
    # (0.61 V); inside the jump; near the top
    targets = [floor.fc_hz, 10 ** (4 * 0.31) * 1.0001, 10 ** (4 * 0.45), 10 ** (4 * 0.455), 10 ** (4 * 0.525),
               10 ** (4 * 0.61), 10 ** (4 * 0.7) * 1.02, 10 ** (4 * 0.7) * 1.0449, 10 ** (4 * 0.9), 10 ** (4 * 0.999)]
    refinement = tune.Refinement(np.array(targets), floor)
    wants = []
    for k, target in enumerate(targets):
        crossing = spans.span_for_fc(grid_v, grid_fc, floor.span_v, floor.fc_hz, target)
        wants.append(sizing.refine_1khz(one, crossing, floor, target_hz=target))
        refinement.start(k, crossing.span_v, *crossing.bracket_v)
    refinement.finish(many)
    notes = [refinement.notes[k] for k in range(len(targets))]
    assert notes == [note for _point, note in wants]
    # a gap in the bracket, and a jump over the target (40 steps), each as refine_1khz says it
    assert notes[4] == "no bias point at 0.525 V inside the 1 kHz bracket"
    assert notes[5] == "no bias point at 0.6062 V inside the 1 kHz bracket"
    assert [k for k, note in enumerate(notes) if note.startswith("fc not within 0.5%")] == [7]
    for k, (point, _note) in enumerate(wants):
        assert refinement.points[k] == point, k


def test_the_csv_through_main(tmp_path, monkeypatch, law_tables, capsys, private_cache):
    monkeypatch.setattr(tune, "load_process_tables", lambda progress=None: law_tables)
    top_tt = law_fc_hz(1.0, "tt_27c")
    fc_list = write(tmp_path, "fc.txt", f"1\n1k  # inside\n{top_tt * 1.001:.9g}\n")
    out = tmp_path / "bank.csv"
    design = write(tmp_path, "design.json", design_text(lambda d: (d["mn"].update(finger_w_um=1.0, l_um=1.0),
                                                                    d["mp"].update(finger_w_um=1.0, l_um=1.0,
                                                                                   fingers=1),
                                                                    d.update(body_tie="source"))))
    assert tune.main([design, "--fc-list", fc_list, "--out", str(out)]) == 0
    lines = out.read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith(f"# Made by `peak-range tune {design} --fc-list {fc_list} --out {out}`")
    assert lines[1].split(",") == tune.columns()
    assert tune.columns()[:6] == ["channel", "fc_hz", "tt_m20c_span_v", "tt_m20c_isum_a", "tt_m20c_headroom_ut",
                                  "tt_m20c_flag"]
    rows = [dict(zip(lines[1].split(","), line.split(","))) for line in lines[2:]]
    assert [r["channel"] for r in rows] == ["1", "2", "3"]
    assert [r["tt_27c_flag"] for r in rows] == ["below_floor", "", "above_top"]
    assert rows[0]["tt_27c_span_v"] == rows[0]["tt_27c_isum_a"] == rows[0]["tt_27c_headroom_ut"] == ""
    assert float(rows[1]["tt_27c_span_v"]) > 0
    printed = capsys.readouterr().out
    assert "tt_27c" in printed and "1 below_floor" in printed and "1 above_top" in printed
    assert not private_cache.exists()


def law_design_file(tmp_path) -> str:
    return write(tmp_path, "design.json", design_text(lambda d: (d["mn"].update(finger_w_um=1.0, l_um=1.0),
                                                                 d["mp"].update(finger_w_um=1.0, l_um=1.0, fingers=1),
                                                                 d.update(body_tie="source"))))


@pytest.mark.parametrize("quiet", [False, True])
def test_main_prints_its_progress_on_stderr_and_none_with_quiet(tmp_path, monkeypatch, law_tables, capsys, quiet):
    def tables(progress=None):
        progress("peak-range: characterising 15 corners")   # what the process data prints on first use
        return law_tables
    monkeypatch.setattr(tune, "load_process_tables", tables)
    fc_list = write(tmp_path, "fc.txt", "1k\n2k\n")
    out = tmp_path / "bank.csv"
    argv = [law_design_file(tmp_path), "--fc-list", fc_list, "--out", str(out)] + (["--quiet"] if quiet else [])
    assert tune.main(argv) == 0
    captured = capsys.readouterr()
    progress = ["peak-range: characterising 15 corners"] + [f"peak-range tune: {done} of 15 corners tuned"
                                                           for done in (5, 10, 15)]
    assert captured.err.splitlines() == ([] if quiet else progress)
    assert "15 corners tuned" not in captured.out
    assert out.is_file()


@pytest.mark.parametrize("count,shown", [(4, [4]), (5, [5]), (6, [5, 6]), (11, [5, 10, 11]), (15, [5, 10, 15])])
def test_the_progress_comes_every_five_corners_and_at_the_last(law_tables, count, shown):
    said = []
    tune.tune(LAW_DESIGN, law_tables, [1e3], characterise.CORNERS[:count], progress=lambda d, t: said.append((d, t)))
    assert said == [(done, count) for done in shown]


def test_the_process_data_is_read_with_the_callers_progress(monkeypatch):
    from peak_range import process_data
    seen = []

    def folder(jobs=None, progress=None, root=None):
        seen.append(progress)
        raise process_data.ProcessDataError("stop here")
    monkeypatch.setattr(process_data, "folder", folder)
    def quiet(text):
        pass
    with pytest.raises(process_data.ProcessDataError):
        tune.load_process_tables(quiet)
    assert seen == [quiet]


def design_text(edit=None) -> str:
    import json
    record = json.loads(open(DESIGN, encoding="utf-8").read())
    if edit:
        edit(record)
    return json.dumps(record)


@pytest.mark.parametrize("case,message", [
    ("fc_missing", "no fc list at"),
    ("fc_garbled", ", line 2: cannot read 'two hundred'"),
    ("fc_zero", ", line 2: fc 0 Hz must be above 0 Hz"),
    ("fc_negative", ", line 1: fc -1k Hz must be above 0 Hz"),
    ("fc_blank", ", line 2: blank line"),
    ("fc_empty", ": no channel"),
    ("design_missing", "no design record at"),
    ("design_garbled", "is not JSON"),
    ("design_nokit", "unknown kit 'nokit'"),
    ("design_off_grid", "mp l_um 3 um is not on the characterisation grid"),
    ("kit_nokit", "unknown kit 'nokit'"),
])
def test_bad_input_writes_nothing_and_exits_2(tmp_path, monkeypatch, capsys, private_cache, case, message):
    def no_tables(progress=None):
        raise AssertionError("the process data was read before the input was checked")
    monkeypatch.setattr(tune, "load_process_tables", no_tables)
    fc_text = {"fc_garbled": "200\ntwo hundred\n", "fc_zero": "200\n0\n", "fc_negative": "-1k\n",
               "fc_blank": "200\n\n", "fc_empty": ""}.get(case, "200\n")
    fc_list = str(tmp_path / "none.txt") if case == "fc_missing" else write(tmp_path, "fc.txt", fc_text)
    design_body = {"design_garbled": "{ not json", "design_nokit": design_text(lambda d: d.update(kit="nokit")),
                   "design_off_grid": design_text(lambda d: d["mp"].update(l_um=3.0))}.get(case, design_text())
    design = str(tmp_path / "none.json") if case == "design_missing" else write(tmp_path, "design.json", design_body)
    out = tmp_path / "bank.csv"
    argv = [design, "--fc-list", fc_list, "--out", str(out)] + (["--kit", "nokit"] if case == "kit_nokit" else [])
    assert tune.main(argv) == 2
    err = capsys.readouterr().err
    assert message in err
    if case.startswith("fc_"):
        assert fc_list in err
    if case.startswith("design_"):
        assert design in err
    assert not out.exists()
    assert not (tmp_path / "bank.csv.partial").exists()
    assert not private_cache.exists()


def test_the_bench_refuses_a_count_or_corner_it_cannot_use(tmp_path):
    out = tmp_path / "bank.csv"
    for count in (0, -1, 2.5, True):
        with pytest.raises(tune.TuneError, match="whole count of channels a corner"):
            tune.bench(DESIGN, BANK, "none.spice", str(tmp_path), str(out), per_corner=count, tables={})
    with pytest.raises(tune.TuneError, match="unknown corner 'nokit_27c'"):
        tune.bench(DESIGN, BANK, "none.spice", str(tmp_path), str(out), corners=("nokit_27c",), tables={})
    assert not out.exists()


# ---- The bench's picks and misses, on made-up reports ------------------------

def bench_row(corner, channel, diff_mv, tool_flag="", spice_flag=""):
    tool = None if tool_flag else 0.5
    spice = None if spice_flag else (None if tool is None else tool - diff_mv * 1e-3)
    return {"corner": corner, "channel": channel, "fc_hz": 1e3, "tool_span_v": tool, "tool_flag": tool_flag,
            "spice_span_v": spice, "spice_fc_hz": None if spice is None else 1e3, "spice_flag": spice_flag,
            "diff_mv": None if tool is None or spice is None else diff_mv}


def bench_report(rows, corners=("tt_27c", "fs_85c")):
    return {"rows": rows, "bench_corners": list(corners)}


def test_a_corner_where_nothing_is_compared_is_a_miss():
    rows = [bench_row("tt_27c", 50, 1.0), bench_row("fs_85c", 1, None, "below_floor", "below_floor"),
            bench_row("fs_85c", 100, None, "below_floor", "below_floor")]
    misses = tune.bench_misses(bench_report(rows))
    assert misses == [{"corner": "fs_85c", "channel": None,
                       "reason": "nothing compared at fs_85c: 2 channels picked, none tuned by both"}]
    misses = tune.bench_misses(bench_report(rows[:1]))
    assert [(m["corner"], m["channel"]) for m in misses] == [("fs_85c", None)]
    assert misses[0]["reason"].startswith("nothing compared at fs_85c: no channel of the bank lies between")
    assert tune.bench_misses(bench_report(rows[:1] + [bench_row("fs_85c", 99, -2.0)])) == []


def test_a_flag_disagreement_is_a_miss():
    rows = [bench_row("tt_27c", 50, 1.0), bench_row("tt_27c", 1, None, "", "below_floor"),
            bench_row("fs_85c", 99, 0.5)]
    misses = tune.bench_misses(bench_report(rows))
    assert misses == [{"corner": "tt_27c", "channel": 1, "reason": "flags differ: tool tuned, ngspice below_floor"}]


@pytest.mark.parametrize("diff_mv, missed", [(5.01, True), (-5.01, True), (4.99, False), (-4.99, False)])
def test_a_span_difference_just_past_5_mv_is_a_miss(diff_mv, missed):
    rows = [bench_row("tt_27c", 50, diff_mv), bench_row("fs_85c", 99, 0.5)]
    misses = tune.bench_misses(bench_report(rows))
    assert [m["channel"] for m in misses] == ([50] if missed else [])
    if missed:
        assert misses[0]["reason"] == f"spans differ by {diff_mv:+.3f} mV, past 5 mV"


def corner_tuning(corner, floor_hz, top_hz):
    return tune.CornerTuning(corner, None if floor_hz is None else 0.3, floor_hz, top_hz, [])


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_at_each_corner_lies_above_that_corners_own_floor(order):
    fcs = tune.read_fc_list(BANK)
    result = [corner_tuning("tt_27c", 3.1, 266e3), corner_tuning("tt_85c", 5000.0, 420e3),
              corner_tuning("ss_m20c", 0.04, 10e3)][::order]
    picks = tune.bench_picks(fcs, result, ("tt_27c", "tt_85c", "ss_m20c"), 5)
    # indices round(k 99/4): 0, 24.75, 49.5 (to even), 74.25, 99
    assert picks["tt_27c"] == [1, 26, 51, 75, 100]
    assert [fcs[k - 1] for k in picks["tt_85c"]][0] > 5000.0
    assert picks["tt_85c"][0] == next(k for k, f in enumerate(fcs, start=1) if f > 5000.0)
    assert picks["tt_85c"][-1] == 100 and len(picks["tt_85c"]) == 5
    assert picks["ss_m20c"][0] == 1 and fcs[picks["ss_m20c"][-1] - 1] < 10e3 < fcs[picks["ss_m20c"][-1]]


def test_the_pick_takes_only_channels_strictly_between_floor_and_top():
    fcs = [100.0, 200.0, 300.0, 400.0, 500.0]
    assert tune.pick_channels(fcs, 200.0, 500.0, 5) == [3, 4]
    assert tune.pick_channels(fcs, 99.0, 501.0, 3) == [1, 3, 5]
    assert tune.pick_channels(fcs, 99.0, 501.0, 1) == [3]
    assert tune.pick_channels(fcs, 33e3, 566e3, 5) == []       # a floor above the whole bank
    assert tune.pick_channels(fcs, None, 566e3, 5) == []
    with pytest.raises(tune.TuneError, match="whole count"):
        tune.pick_channels(fcs, 99.0, 501.0, 0)


def made_up_report(rows, corners=("tt_27c",)):
    return {"rows": rows, "result": [corner_tuning(corner, 3.1, 266e3) for corner in corners],
            "measured": {corner: {"lo_fc_hz": 3.0, "hi_fc_hz": 260e3} for corner in corners},
            "picks": {corner: [row["channel"] for row in rows if row["corner"] == corner] for corner in corners},
            "load_cpu_s": 4.0, "tune_cpu_s": 1.2, "spice_cpu_s": 36.0, "spice_wall_s": 40.0, "channels": 100,
            "corners": 15, "launches": len(corners), "pairs": len(rows), "steps": 30, "bench_corners": list(corners)}


def test_the_cpu_lines_against_a_hand_computed_ratio():
    # tool 1.2 s for 100 x 15 = 1500 channel-corners, 0.8 ms each; ngspice 36 s for 12, 3000 ms each.
    # Ratio as run 36/1.2 = 30; a channel-corner 3000/0.8 = 3750.
    report = made_up_report([bench_row("tt_27c", k, 0.1) for k in range(1, 13)])
    lines = tune.bench_lines(report)
    assert lines[-3].startswith("tool CPU: 1.20 s for the bank (100 channels x 15 corners, 0 tuned; 0.80 ms a "
                                "channel-corner)")
    assert lines[-2].startswith("ngspice CPU: 36.00 s for 12 channel-corners, 12 of them bisected")
    assert "3000.0 ms a channel-corner" in lines[-2]
    assert lines[-1] == "CPU ratio ngspice / tool: 30 as run (12 channel-corners against 1500); 3.75e+03 a channel-corner"


def test_bench_main_fails_on_a_corner_that_compares_nothing(monkeypatch, capsys):
    rows = [bench_row("tt_27c", 50, 1.0), bench_row("fs_85c", 1, None, "below_floor", "below_floor")]
    monkeypatch.setattr(tune, "bench", lambda *args, **kwargs: made_up_report(rows, ("tt_27c", "fs_85c")))
    assert tune.bench_main([DESIGN, "--fc-list", BANK]) == 1
    out = capsys.readouterr().out
    assert "MISSED fs_85c: nothing compared at fs_85c: 1 channel picked, none tuned by both" in out
    monkeypatch.setattr(tune, "bench", lambda *args, **kwargs: made_up_report(rows[:1]))
    assert tune.bench_main([DESIGN, "--fc-list", BANK]) == 0


def test_ctot_against_a_hand_sum_of_the_table_values():
    # tt_27c, device_caps.csv: nfet 1/1 cgg 2.968e-15 cdd 1.65742e-18, pfet 1/1 cgg 2.1742e-15 cdd 1.99275e-19;
    # the MiM 22.215 um square at typ 1.00038645e-12 F. Sum 1.005530506695e-12 F.
    assert primitives.mim_capacitance_f(CI_UM, CI_UM, characterise.PASSIVE["tt_27c"]) == pytest.approx(
        1.00038645e-12, rel=1e-9, abs=0)
    law = law_table(ut_of("tt_27c"))
    tables = {("tt_27c", "nfet", 1.0, 1.0): dataclasses.replace(law, cgg_f=2.968e-15, cdd_f=1.65742e-18),
              ("tt_27c", "pfet", 1.0, 1.0): dataclasses.replace(law, cgg_f=2.1742e-15, cdd_f=1.99275e-19)}
    r = tune.tune_corner(LAW_DESIGN, tables, "tt_27c", 27.0, [1e3])
    hand_f = 1.005530506695e-12
    assert r.ctot_f == pytest.approx(hand_f, rel=1e-12, abs=0)
    # fc at the 1.0 V span: the law's g_out over 2 pi times that sum
    assert r.fc_top_hz == pytest.approx(law_fc_hz(1.0, "tt_27c") * ctot_f("tt_27c") / hand_f, rel=1e-5, abs=0)


@pytest.mark.parametrize("tie", laws.TIES)
def test_the_decks_rails_are_the_ties(tie):
    lines = tune.rail_lines(tie)
    for span_v in (0.1, 0.37, 0.9):
        rails = laws.rails(tie, span_v, 1.0)
        for name, (a, b, c) in lines.items():
            bent = c * max(span_v - laws.KNEE_SPAN_V, 0.0)
            assert a + b * span_v + bent == pytest.approx(getattr(rails, name), rel=0, abs=1e-15)


def deck_rails(tie: str) -> dict[str, str]:
    """The rails' expressions in the bisection deck as rendered: {rail: text after `alter vRAIL dc =`}."""
    deck = tune.bisection_deck("m", "n", tie, "tt_27c", "tt", 27.0, 0.2, 1.0, [(1, 200.0)])
    found = {}
    for name in ("vn", "vp", "vnw"):
        texts = set(re.findall(rf"^\s*alter v{name} dc = (.+)$", deck, re.M))
        assert len(texts) == 1, (name, texts)
        found[name] = texts.pop()
    return found


def evaluate(text: str, span_v: float) -> float:
    """A rail's expression at a span: numbers, span, + - * and parentheses, and ngspice's gt (1 or 0)."""
    assert re.fullmatch(r"[0-9eE.+\-*() ]*", text.replace("span", "").replace(" gt ", " ")), text
    return float(eval(text.replace(" gt ", " > "), {"__builtins__": {}}, {"span": span_v}))


@pytest.mark.parametrize("tie", laws.TIES)
def test_the_rendered_rails_are_the_laws_at_200_spans(tie):
    found = deck_rails(tie)
    if tie == "well_knee":
        assert f"(span gt {laws.KNEE_SPAN_V!r})" in found["vnw"]
    for span_v in np.linspace(0.01, 1.0, 200):
        rails = laws.rails(tie, float(span_v), 1.0)
        for name, text in found.items():
            assert evaluate(text, float(span_v)) == pytest.approx(getattr(rails, name), rel=0, abs=1e-12), \
                (name, span_v)


@pytest.mark.ngspice
def test_ngspice_reads_the_knees_rails_as_written(tmp_path):
    # ngspice's own reading of the rendered expressions, on both sides of the knee and at its corner
    found = deck_rails("well_knee")
    spans_v = (0.4, laws.KNEE_SPAN_V, 0.8, 1.0)
    steps = "\n".join(f"""let span = {span_v!r}
alter vvn dc = {found['vn']}
alter vvp dc = {found['vp']}
alter vvnw dc = {found['vnw']}
op
let vnw_{k} = v(vnw)
print vnw_{k}
let vp_{k} = v(vp)
print vp_{k}
destroy
setplot const""" for k, span_v in enumerate(spans_v))
    deck = f"""* the tuning deck's rails alone
vvn vn 0 dc 0
vvp vp 0 dc 1
vvnw vnw 0 dc 1
rvn vn 0 1k
rvp vp 0 1k
rvnw vnw 0 1k
.control
set num_threads=1
set numdgt=15
setplot const
{steps}
.endc
.end
"""
    run = spice.run(deck, str(tmp_path), "rails")
    for k, span_v in enumerate(spans_v):
        rails = laws.rails("well_knee", span_v, 1.0)
        assert run.value(f"vnw_{k}") == pytest.approx(rails.vnw, rel=0, abs=1e-12), span_v
        assert run.value(f"vp_{k}") == pytest.approx(rails.vp, rel=0, abs=1e-12), span_v


def bent_well(kink_v: float, power: float = 1.0):
    """laws.rails with the knee's well bent at another span, or curved past it."""
    rails = laws.rails

    def bent(tie, span_v, vdd_v=1.0):
        r = rails(tie, span_v, vdd_v)
        if tie != "well_knee" or span_v <= kink_v:
            return dataclasses.replace(r, vnw=vdd_v)
        return dataclasses.replace(r, vnw=vdd_v - 0.6 * (span_v - kink_v) ** power)
    return bent


@pytest.mark.parametrize("kink_v,power", [(0.56, 1.0), (0.54, 1.0), (0.55, 1.01), (0.55 + 1e-11, 1.0)])
def test_rails_of_another_shape_are_refused(monkeypatch, kink_v, power):
    # past the knee's own span either way, bent at it and curved, or bent 1e-11 V late (6e-12 V off, past 1e-12 V)
    monkeypatch.setattr(laws, "rails", bent_well(kink_v, power))
    with pytest.raises(tune.TuneError, match="vnw is neither linear in the span nor bent once"):
        tune.rail_lines("well_knee")
    with pytest.raises(tune.TuneError, match="neither linear"):
        tune.bisection_deck("m", "n", "well_knee", "tt_27c", "tt", 27.0, 0.2, 1.0, [(1, 200.0)])


@pytest.mark.parametrize("kink_v", [laws.KNEE_SPAN_V, laws.KNEE_SPAN_V + 1e-13])
def test_the_knees_own_shape_is_taken(monkeypatch, kink_v):
    # bent 1e-13 V late is 6e-14 V off, inside 1e-12 V
    monkeypatch.setattr(laws, "rails", bent_well(kink_v))
    assert tune.rail_lines("well_knee")["vnw"] == pytest.approx((1.0, 0.0, -0.6), rel=0, abs=1e-12)


def test_a_tie_with_the_substrate_off_0_v_is_refused(monkeypatch):
    rails = laws.rails
    monkeypatch.setattr(laws, "rails", lambda tie, span_v, vdd_v=1.0: dataclasses.replace(rails(tie, span_v, vdd_v),
                                                                                         vsub=0.1))
    with pytest.raises(tune.TuneError, match="puts VSUB off 0 V"):
        tune.rail_lines("fixed_well")


def test_the_deck_runs_one_thread_with_gmin_and_plain_names():
    deck = tune.bisection_deck("models.spice", "netlist.spice", "fixed_well", "tt_27c", "tt", 27.0, 0.2, 1.0,
                               [(1, 200.0), (100, 20e3)])
    assert "set num_threads=1" in deck
    assert ".option gmin=1e-16" in deck
    assert deck.count("while step < 30") == 2
    names = re.findall(r'^\s*echo "(\S+) = ', deck, re.M)
    assert names == ["lo_fc_hz", "hi_fc_hz", "ch1_span_v", "ch1_fc_hz", "ch1_flag", "ch100_span_v", "ch100_fc_hz",
                     "ch100_flag"]
    assert all(re.fullmatch(r"[A-Za-z_@][\w.]*", name) for name in names)
    with pytest.raises(tune.TuneError, match="whole count of steps"):
        tune.bisection_deck("m", "n", "fixed_well", "tt_27c", "tt", 27.0, 0.2, 1.0, [(1, 200.0)], steps=0)


# ---- Against ngspice, on the characterisation and the schematic --------------



@pytest.fixture(scope="module")
def schematic_netlist(tmp_path_factory):
    # The schematic's netlist as `make netlist` writes it (xschem with the kit's xschemrc).
    folder = tmp_path_factory.mktemp("netlist")
    (folder / "home").mkdir()
    rcfile = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "xschem", "xschemrc")
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", rcfile, "--tcl",
                    "set lvs_netlist 1; set top_is_subckt 1", "-o", str(folder), "-N", "gmc_integrator.spice",
                    SCHEMATIC], check=True, capture_output=True, env=dict(os.environ, HOME=str(folder / "home")))
    return (folder / "gmc_integrator.spice").read_text(encoding="utf-8")


@pytest.fixture(scope="module")
def characterised_tables(characterised):
    # The session's characterisation (tests/conftest.py), read as the tuning reads it.
    return sizing.load_tables(characterised, os.path.join(os.path.dirname(characterised), "data", "device_caps.csv"))


@pytest.mark.ngspice
def test_the_blocks_bank_rises_and_flags_only_its_ends(characterised_tables):
    fcs = tune.read_fc_list(BANK)
    for r in tune.tune(tune.read_design(DESIGN), characterised_tables, fcs):
        tuned = [k for k, c in enumerate(r.channels) if not c.flag]
        spans_v = np.array([r.channels[k].span_v for k in tuned])
        assert np.all(np.diff(spans_v) > 0), r.corner
        below = [k for k, c in enumerate(r.channels) if c.flag == "below_floor"]
        above = [k for k, c in enumerate(r.channels) if c.flag == "above_top"]
        assert not [c for c in r.channels if c.flag == "not_converged"], r.corner
        if tuned:
            assert all(k < tuned[0] for k in below) and all(k > tuned[-1] for k in above), r.corner


@pytest.mark.ngspice
def test_the_blocks_bank_in_arrays_gives_the_scalar_spans_at_every_corner(characterised_tables):
    design = tune.read_design(DESIGN)
    fcs = tune.read_fc_list(BANK)
    for corner, _process, temp_c in characterise.CORNERS:
        assert_same_tuning(tune.tune_corner(design, characterised_tables, corner, temp_c, fcs),
                           scalar_tune_corner(design, characterised_tables, corner, temp_c, fcs))


@pytest.mark.ngspice
def test_a_channels_span_against_ngspices_bisection_at_tt_27c(characterised_tables, schematic_netlist, tmp_path):
    from peak_range.layout import gmc_integrator as block
    number = 50
    fc_hz = tune.read_fc_list(BANK)[number - 1]
    corner, process, temp_c = next(c for c in characterise.CORNERS if c[0] == "tt_27c")
    tool = tune.tune_corner(tune.read_design(DESIGN), characterised_tables, corner, temp_c, [fc_hz])
    assert tool.channels[0].flag == ""
    measured = tune.bisect_corner(block.read_design(DESIGN), schematic_netlist, corner, process, temp_c,
                                  tool.floor_span_v, [(number, fc_hz)], str(tmp_path))
    span_v, fc_sim_hz, flag = measured["channels"][number]
    assert flag == ""
    assert fc_sim_hz == pytest.approx(fc_hz, rel=1e-3, abs=0)   # the bisection reached the channel's fc
    assert abs(tool.channels[0].span_v - span_v) <= 5e-3, (tool.channels[0].span_v, span_v)

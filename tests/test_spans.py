"""The floor span and the 1 kHz span from hand-made tables of fc and headroom against span.

Hand values: between (s0, f0) and (s1, f1) the 1 kHz span is s0 + (s1 - s0) ln(1000/f0)/ln(f1/f0)
(log fc, linear in span); the floor span s0 + (s1 - s0)(4 - h0)/(h1 - h0).
"""

import math

import numpy as np
import pytest

from peak_range import physics, sizing, spans, study

SPANS_V = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]


def test_a_dip_below_the_floor_is_not_the_answer():
    # fc is above 1 kHz at the two smallest spans, below the floor (0.3 V); the answer comes from above it.
    fc = [3000.0, 1200.0, 300.0, 500.0, 800.0, 1600.0]
    found = spans.span_for_fc(SPANS_V, fc, 0.3, 300.0)
    assert found.span_v == pytest.approx(0.5 + 0.1 * math.log(1000 / 800) / math.log(2), rel=1e-12)
    assert found.span_v == pytest.approx(0.532193, abs=1e-6)
    assert found.bracket_v == (0.5, 0.6)
    assert found.note == ""


def test_a_crossing_between_grid_points_is_interpolated_in_log_fc():
    found = spans.span_for_fc([0.2, 0.3, 0.4], [400.0, 700.0, 1400.0], 0.2, 400.0)
    # 0.3 + 0.1 ln(1000/700)/ln 2 = 0.351457; not the next grid point (0.4), nor linear in fc (0.342857).
    assert found.span_v == pytest.approx(0.351457, abs=1e-6)
    assert found.bracket_v == (0.3, 0.4)


def test_a_floor_between_grid_points_starts_the_walk():
    # The floor at 0.25 V (600 Hz) and 1100 Hz at 0.3 V: the crossing lies between the floor and 0.3 V.
    found = spans.span_for_fc([0.2, 0.3, 0.4], [400.0, 1100.0, 1800.0], 0.25, 600.0)
    assert found.span_v == pytest.approx(0.25 + 0.05 * math.log(1000 / 600) / math.log(1100 / 600), rel=1e-12)
    assert found.bracket_v == (0.25, 0.3)


def test_the_floor_above_1khz_is_the_floor_span_with_a_note():
    found = spans.span_for_fc(SPANS_V, [900.0, 1500.0, 2000.0, 3000.0, 4000.0, 5000.0], 0.2, 1500.0)
    assert found.span_v == 0.2 and found.bracket_v == (0.2, 0.2)
    assert "floor 1500 Hz above 1000 Hz" in found.note


def test_1khz_never_reached_is_the_last_span_with_a_note():
    found = spans.span_for_fc(SPANS_V, [100.0, 200.0, 300.0, 400.0, 500.0, 900.0], 0.2, 200.0)
    assert found.span_v == 0.6
    assert "not reached by 0.6 V" in found.note


def test_a_span_without_fc_is_never_a_crossing():
    # No bias point at 0.4 V: the walk goes from 0.3 V to 0.5 V and says it skipped one.
    found = spans.span_for_fc(SPANS_V, [100.0, 200.0, 600.0, math.nan, 1200.0, 1500.0], 0.3, 600.0)
    assert found.span_v == pytest.approx(0.3 + 0.2 * math.log(1000 / 600) / math.log(2), rel=1e-12)
    assert "1 grid spans above the floor without a bias point skipped" in found.note


def test_the_floor_span_is_the_first_headroom_crossing():
    head = [1.0, 3.0, 5.0, 3.0, 6.0, 7.0]
    found = spans.headroom_floor(SPANS_V, head)
    assert found.span_v == pytest.approx(0.25) and found.bracket_v == (0.2, 0.3) and found.note == ""
    never = spans.headroom_floor(SPANS_V, [1.0, 2.0, math.nan, 3.0, 3.5, 3.9])
    assert never.span_v == 0.6 and "no span up to 0.6 V gives 4 Ut" in never.note
    first = spans.headroom_floor(SPANS_V, [4.5] * 6)
    assert first.span_v == 0.1 and "smallest span" in first.note


def test_the_sizing_refines_the_1khz_span_to_half_a_percent():
    # A smooth fc(span) that log-linear interpolation does not hit exactly: fc = 100 Hz exp((span/0.2)^1.5).
    calls = []

    def solve(span):
        calls.append(span)
        fc = 100.0 * math.exp((span / 0.2) ** 1.5)
        return sizing.SpanPoint(span, 0.5 * span, 1e-10, 1e-9, fc, 5.0)

    grid = np.array(SPANS_V)
    fc = 100.0 * np.exp((grid / 0.2) ** 1.5)
    floor = solve(0.1)
    crossing = spans.span_for_fc(grid, fc, floor.span_v, floor.fc_hz)
    point, note = sizing.refine_1khz(solve, crossing, floor)
    exact = 0.2 * math.log(10) ** (2 / 3)
    assert note == ""
    assert abs(point.fc_hz / 1e3 - 1) <= 0.005
    assert abs(crossing.span_v - exact) > abs(point.span_v - exact)
    assert len(calls) <= 1 + 1 + sizing.BISECTION_STEPS


def test_the_sizing_keeps_the_floor_end_that_has_4_ut():
    def solve(span):
        return sizing.SpanPoint(span, 0.5 * span, 1e-10, 1e-9, 100.0, span / 0.05)  # 4 Ut at 0.2 V

    crossing = spans.headroom_floor([0.15, 0.25], [3.0, 5.0])
    floor = sizing.refine_floor(solve, crossing)
    assert floor.headroom_ut >= 4.0
    assert floor.span_v - 0.2 <= sizing.FLOOR_SPAN_TOL_V


def test_rows_2_to_4_are_read_where_fc_is_1khz(synthetic_tables):
    tables, flicker = synthetic_tables
    figures = sizing.evaluate(CANDIDATE, tables, flicker, 22.215)
    read = [f for f in figures if not any("floor" in n and "above" in n or "not reached" in n for n in f.notes)]
    assert read, "the synthetic pair should cross 1 kHz above its floor at some corner"
    for f in read:
        assert abs(f.fc_used_hz / 1e3 - 1) <= 0.005, (f.corner, f.fc_used_hz)
        assert f.span_fc_v > f.floor_span_v


def test_the_study_measures_fc_used_at_its_1khz_span():
    deck = study.transfer_deck("models.spice", "netlist.spice", "fixed_well", 27.0, 0.55)
    assert "set num_threads=1" in deck and ".option gmin=1e-16" in deck
    assert "iac 0 out dc 0 ac 1" in deck
    assert "ac dec 20 1m 10g" in deck
    assert "meas ac fc_used_hz when mag = ref/sqrt(2) fall=1" in deck
    assert "error" not in deck.lower()


# ---- A synthetic pair, in memory: EKV-like currents on the characterisation's axes ----------

CANDIDATE = {"tie": "source", "ln": 4.0, "lp": 8.0, "wn": 1.0, "wp": 0.42}


def ekv_table(w_um, l_um, name):
    from peak_range import characterise as ch
    vgs = ch.VG[0] + ch.VG[2] * np.arange(int(round((ch.VG[1] - ch.VG[0]) / ch.VG[2])) + 1)
    vds = ch.VD[0] + ch.VD[2] * np.arange(int(round((ch.VD[1] - ch.VD[0]) / ch.VD[2])) + 1)
    ut = physics.ut(300.15)
    rows = []
    for vsb in ch.VSB_V:
        x = 0.7 * (vgs - 0.45 - 0.2 * vsb) / (2 * ut)
        rows.append(np.log(1e-7 * (w_um / l_um) * np.log1p(np.exp(x)) ** 2 + 1e-15))
    factor = (1 - np.exp(-vds / ut)) / (1 - math.exp(-ch.VDS_SAT_V / ut))
    return sizing.DeviceTable(vgs, np.array(ch.VSB_V), np.array(rows), vds, factor, 1e-15, 1e-16, name)


@pytest.fixture(scope="module")
def synthetic_tables():
    from peak_range import characterise as ch
    tables = {}
    for corner, _, _ in ch.CORNERS:
        for kind in ch.KINDS:
            for w in ch.W_GRID_UM:
                for l in ch.L_GRID_UM:
                    tables[(corner, kind, w, l)] = ekv_table(w, l, f"{corner} {kind} W {w} L {l}")
    return tables, sizing.load_flicker("data/flicker.csv")

"""The widened search (issue 10): fingers, the objective, the specification's limits, the inversion level.

No ngspice here: device tables are built by hand.
"""

import math

import numpy as np
import pytest

from peak_range import characterise, physics, sizing, spec, study
from peak_range.sizing import CornerFigures

UT_V = physics.ut(physics.kelvin(27.0))
VGS_AXIS_V = np.arange(-0.3, 1.8 + 1e-9, 5e-3)
VDS_AXIS_V = np.arange(0.0, 1.8 + 1e-9, 1e-2)
VSB_AXIS_V = np.array(characterise.VSB_V)


def ekv_table(i_spec_a: float, kappa: float, vt_v: float) -> sizing.DeviceTable:
    """The EKV interpolation I = I_spec ln^2(1 + exp((kappa (Vgs - Vt))/(2 Ut))), saturated, no body effect.

    Weak inversion: I -> I_spec exp(kappa (Vgs - Vt)/Ut), a slope Ut dlnI/dVgs of kappa. Strong inversion:
    sqrt(I) -> sqrt(I_spec) kappa (Vgs - Vt)/(2 Ut), so 4 n^2 Ut^2 (dsqrt(I)/dVgs)^2 = I_spec, n = 1/kappa.
    """
    x = kappa * (VGS_AXIS_V - vt_v) / (2 * UT_V)
    current = i_spec_a * np.log1p(np.exp(x)) ** 2
    log_i = np.tile(np.log(current), (len(VSB_AXIS_V), 1))
    return sizing.DeviceTable(VGS_AXIS_V, VSB_AXIS_V, log_i, VDS_AXIS_V, np.ones_like(VDS_AXIS_V), 1e-15, 2e-16,
                              "ekv")


def test_specific_current_of_an_ekv_table_by_hand():
    table = ekv_table(50e-9, 0.7, 0.4)
    # The largest sqrt slope is reached at 1.8 V, 2 V past threshold, where ln(1+e^x) = x within e^-x (x = 27).
    assert table.specific_current_a(UT_V) == pytest.approx(50e-9, rel=0.01, abs=0)
    # Twice the current, twice I_spec: the inversion coefficient is a ratio of like things.
    doubled = sizing.DeviceTable(table.vgs, table.vsb, table.log_i + math.log(2), table.vds, table.drain_factor,
                                 table.cgg_f, table.cdd_f)
    assert doubled.specific_current_a(UT_V) == pytest.approx(100e-9, rel=0.01, abs=0)


def test_local_kappa_against_the_tables_own_finite_difference():
    table = ekv_table(50e-9, 0.7, 0.4)
    for k in (20, 90, 160):  # Vgs -0.2 V (weak), 0.15 V (near threshold), 0.5 V (strong)
        vgs = float(VGS_AXIS_V[k])
        by_table = UT_V * (table.log_i[0, k + 1] - table.log_i[0, k - 1]) / (VGS_AXIS_V[k + 1] - VGS_AXIS_V[k - 1])
        assert table.local_kappa(vgs, 0.0, UT_V) == pytest.approx(by_table, rel=1e-9, abs=0)
    # Deep weak inversion reads the table's kappa; strong inversion reads far less.
    assert table.local_kappa(-0.25, 0.0, UT_V) == pytest.approx(0.7, rel=1e-3, abs=0)
    assert table.local_kappa(1.0, 0.0, UT_V) < 0.1


def test_fingers_multiply_current_and_capacitance():
    table = ekv_table(50e-9, 0.7, 0.4)
    eight = table.fingers(8)
    for vgs in (0.0, 0.4, 1.2):
        assert eight.current(vgs, 0.5, 0.0) == pytest.approx(8 * table.current(vgs, 0.5, 0.0), rel=1e-12, abs=0)
    assert (eight.cgg_f, eight.cdd_f) == pytest.approx((8e-15, 1.6e-15), rel=1e-12, abs=0)
    # kappa does not move with fingers; I_spec scales with them.
    assert eight.local_kappa(0.1, 0.0, UT_V) == pytest.approx(table.local_kappa(0.1, 0.0, UT_V), rel=1e-9, abs=0)
    assert eight.specific_current_a(UT_V) == pytest.approx(8 * table.specific_current_a(UT_V), rel=1e-9, abs=0)
    assert table.fingers(1) is table
    for bad in (0, 2.0, True):
        with pytest.raises(ValueError, match="fingers"):
            table.fingers(bad)


def test_the_search_reaches_the_widths_and_lengths_the_issue_asks():
    space = sizing.search_space()
    wn = {c["wn"] * c["fn"] for c in space}
    wp = {c["wp"] * c["fp"] for c in space}
    assert max(wn) >= 16.0 and max(wp) >= 32.0
    assert min(wn) == min(wp) == 0.42
    assert {c["ln"] for c in space} == {c["lp"] for c in space} == set(characterise.L_GRID_UM)
    assert min(characterise.L_GRID_UM) == 0.35 and max(characterise.L_GRID_UM) == 20.0
    assert {c["tie"] for c in space} == {"source", "fixed_well", "centred", "well_knee"}
    assert all(c["wn"] in characterise.W_GRID_UM and c["wp"] in characterise.W_GRID_UM for c in space)
    assert len(space) == 4 * 9 * 9 * len(sizing.SEARCH_WN) * len(sizing.SEARCH_WP)


def test_limits_are_the_specifications():
    rows = spec.rows()
    assert sizing.BAND_HZ == (rows["tuning_floor"].limit, rows["tuning_top"].limit) == (200.0, 20000.0)
    assert sizing.A2PCT_MIN_V == pytest.approx(rows["linear_input"].limit * 1e-3, rel=1e-12, abs=0)
    assert sizing.AREA_MAX_UM2 == rows["area"].limit and sizing.DR_DB == rows["dldr_sine"].limit
    assert study.LIMITS == {"fc_top_hz": ("min", 20000.0), "fc_floor_hz": ("max", 200.0),
                            "a2pct_mv": ("min", 10.0)}
    assert [c.name for c in spec.corners()] == [c for c, _, _ in characterise.CORNERS]
    assert {c.name: c.passive for c in spec.corners()}["ss_27c"] == "high"


def test_a_spec_row_just_past_its_limit(tmp_path):
    row = spec.row("linear_input")
    assert row.met(10.0) and not row.met(9.999) and not row.met(math.nan)
    floor = spec.row("tuning_floor")
    assert floor.met(200.0) and not floor.met(200.001)


@pytest.mark.parametrize("text,message", [
    (None, "no specification"),
    ("kind = 'analog'\n[[corner]]\nname = 'x'\n", "has no"),
    ("[[corner]\n", "Expected"),
    ("[[corner]]\nname='a'\nprocess='tt'\ntemp=27\nvdd=1.0\n[[spec]]\nname='r'\nfigure='f'\n", "min or max"),
])
def test_a_missing_or_garbled_spec_fails(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(spec.SpecError, match=message):
        spec.rows(str(path))


def figures(fc_top=30e3, fc_floor=100.0, a2=12e-3, dldr=40.0):
    return [CornerFigures(c, fc_top, fc_floor, 0.3, 4.0, 0.5, 1e3, 1e-8, 1e-12, 1e-10, a2, 2e-9, 1e-11, dldr, 1e-12)
            for c in ("a", "b")]


def scored(name, figs, area_um2=1000.0):
    m = sizing.margins(figs, sizing.BAND_HZ, sizing.DR_DB, area_um2)
    return ({"name": name}, figs, sizing.score_of(m))


@pytest.mark.parametrize("order", [1, -1])
def test_with_none_qualifying_more_rows_met_beats_a_larger_least_margin_in_both_orders(order):
    # None has the top's 10% (22 kHz). x misses the floor by a hair (201 Hz) and meets the rest by a wide
    # margin; y misses the floor by a decade and row 3 too, with a smaller least margin on what it meets.
    x = scored("x", figures(fc_floor=201.0, fc_top=21e3, a2=30e-3, dldr=50.0))
    y = scored("y", figures(fc_floor=2000.0, a2=9e-3, fc_top=21e3))
    assert x[2][:2] == (0, 4) and y[2][:2] == (0, 3)
    assert sizing.pick_best([x, y][::order])[0]["name"] == "x"
    # z meets every row by a small margin; it beats x, which has far larger margins but misses one row.
    z = scored("z", figures(fc_floor=199.0, fc_top=20.5e3, a2=10.1e-3, dldr=38.1))
    assert z[2][:2] == (0, 5)
    assert sizing.pick_best([x, z][::order])[0]["name"] == "z"


@pytest.mark.parametrize("order", [1, -1])
def test_with_none_qualifying_equal_rows_met_then_the_larger_least_margin_in_both_orders(order):
    wide = scored("wide", figures(fc_floor=400.0, a2=10.5e-3))                 # floor 0.301 decades short
    narrow = scored("narrow", figures(fc_floor=800.0, a2=30e-3, fc_top=21e3))  # floor 0.602 decades short
    assert wide[2][:2] == narrow[2][:2] == (0, 4)
    assert sizing.pick_best([wide, narrow][::order])[0]["name"] == "wide"


def test_margins_are_printed_in_each_rows_unit():
    m = sizing.margins(figures(fc_floor=400.0, a2=20e-3, dldr=41.0), sizing.BAND_HZ, sizing.DR_DB, 1500.0)
    lines = "\n".join(sizing.margin_lines(m))
    assert "fc_floor -0.301 decades" in lines
    assert "a2pct    +6.021 dB" in lines      # 20 log10(20/10)
    assert "dr       +3.000 dB" in lines
    assert "area     x2.000" in lines
    assert "[-0.301 decades]  out of reach" in lines
    assert "[+0.301 decades]  needs +0.749 dB" in lines and "needs +1.479 dB" in lines


def test_the_study_draws_fingers_as_parallel_fingers():
    netlist = (".subckt gmc_integrator IN OUT VP VN VNW VSUB\n"
               "XMP OUT IN VP VNW sky130_fd_pr__pfet_01v8_lvt L=8 W=2 nf=1 m=1\n"
               "XMN OUT IN VN VSUB sky130_fd_pr__nfet_01v8_lvt L=8 W=1 nf=1 m=1\n"
               "XCI OUT VSUB sky130_fd_pr__cap_mim_m3_1 W=22.215 L=22.215 m=1\n.ends\n")
    record = {"mn": {"finger_w_um": 2.0, "l_um": 4.0, "fingers": 4},
              "mp": {"finger_w_um": 4.0, "l_um": 20.0, "fingers": 8},
              "ci": {"w_um": 22.215, "l_um": 22.215}}
    text = study.sized_netlist(netlist, record)
    assert "XMN OUT IN VN VSUB sky130_fd_pr__nfet_01v8_lvt L=4.0 W=2.0 nf=1 m=4" in text
    assert "XMP OUT IN VP VNW sky130_fd_pr__pfet_01v8_lvt L=20.0 W=4.0 nf=1 m=8" in text
    # Each finger with the junctions Magic extracts for an end diffusion: 0.29 um x W, perimeter 2 (W + 0.29).
    assert "m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58" in text and "m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58" in text


def test_the_tools_error_has_its_sense():
    assert study.tool_error_pct(100.0, 120.0) == pytest.approx(20.0, rel=1e-12, abs=0)
    assert study.tool_error_pct(120.0, 100.0) == pytest.approx(-16.6667, rel=1e-5, abs=0)
    assert study.tool_error_pct(100.0, None) is None
    with pytest.raises(study.StudyError):
        study.tool_error_pct(0.0, 1.0)

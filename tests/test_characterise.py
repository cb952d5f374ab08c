"""The characterisation's fit, its table reader and the flicker fit."""

import math

import numpy as np
import pytest

from peak_range import characterise as c
from peak_range import physics, tables

UT = physics.ut(300.15)
TABLE = "data/kappa_i0.csv"


def weak_inversion(vgs, kappa=0.7, i0=1e-13, squares=0.25, vds=0.5, ut=UT):
    return i0 * squares * np.exp(kappa * vgs / ut) * (1 - math.exp(-vds / ut))


def test_fit_recovers_kappa_and_i0_of_a_pure_exponential():
    vgs = np.arange(-0.3, 0.3001, 0.005)
    fit = c.fit_weak_inversion(vgs, weak_inversion(vgs), UT, 1.0, 4.0, 0.5)
    assert fit.kappa == pytest.approx(0.7, rel=1e-9)
    assert fit.i0_a == pytest.approx(1e-13, rel=1e-9, abs=0)
    assert fit.residual_pct < 1e-6


def test_fit_reads_i0_through_the_body_term():
    # With Vsb = 0.3 V the law is I0 S exp((kappa (Vgs + Vsb) - Vsb)/Ut): the fit must undo it.
    vgs = np.arange(-0.3, 0.3001, 0.005)
    vsb = 0.3
    current = weak_inversion(vgs) * math.exp((0.7 - 1) * vsb / UT)
    fit = c.fit_weak_inversion(vgs, current, UT, 1.0, 4.0, 0.5, vsb)
    assert fit.i0_a == pytest.approx(1e-13, rel=1e-9, abs=0)


def test_fit_window_stops_where_strong_inversion_bends_the_slope():
    # EKV-like interpolation: exponential below, square law above 0.3 V.
    vgs = np.arange(-0.3, 0.9001, 0.005)
    x = 0.7 * (vgs - 0.3) / (2 * UT)
    current = 1e-7 * np.log1p(np.exp(x)) ** 2
    fit = c.fit_weak_inversion(vgs, current, UT, 1.0, 1.0, 0.5)
    assert fit.window_hi_v < 0.3
    assert fit.kappa == pytest.approx(0.7, rel=0.03)
    assert fit.residual_pct <= c.RESIDUAL_LIMIT_PCT


def test_fit_refuses_a_drain_voltage_under_4_ut():
    vgs = np.arange(-0.3, 0.3001, 0.005)
    c.fit_weak_inversion(vgs, weak_inversion(vgs), UT, 1.0, 4.0, 4 * UT * 1.001)
    with pytest.raises(c.FitError, match="4 Ut"):
        c.fit_weak_inversion(vgs, weak_inversion(vgs), UT, 1.0, 4.0, 4 * UT * 0.999)


def test_fit_refuses_a_curve_no_window_fits_within_5_percent():
    vgs = np.arange(-0.3, 0.3001, 0.005)
    wobble = np.where(np.arange(len(vgs)) % 2, 1.06, 1 / 1.06)
    with pytest.raises(c.FitError):
        c.fit_weak_inversion(vgs, weak_inversion(vgs) * wobble, UT, 1.0, 4.0, 0.5)
    small = np.where(np.arange(len(vgs)) % 2, 1.02, 1 / 1.02)
    fit = c.fit_weak_inversion(vgs, weak_inversion(vgs) * small, UT, 1.0, 4.0, 0.5)
    assert fit.residual_pct <= c.RESIDUAL_LIMIT_PCT


@pytest.mark.parametrize("vgs,current", [
    (np.array([0.0, 0.1]), np.array([1e-12, 1e-11])),
    (np.arange(0, 0.3, 0.005)[::-1], weak_inversion(np.arange(0, 0.3, 0.005))),
    (np.arange(0, 0.3, 0.005), np.full(60, np.nan)),
    (np.arange(0, 0.3, 0.005), np.full(59, 1e-12)),
])
def test_fit_refuses_garbled_sweeps(vgs, current):
    with pytest.raises(c.FitError):
        c.fit_weak_inversion(vgs, current, UT, 1.0, 4.0, 0.5)


def test_flicker_fit_recovers_a_hand_made_spectrum():
    freq = np.logspace(0, 3, 31)
    spectrum = 3e-29 + 1e-27 / freq ** 1.1
    white, flicker, slope = c.fit_flicker(freq, spectrum)
    assert white == pytest.approx(3e-29, rel=1e-3, abs=0)
    assert flicker == pytest.approx(1e-27, rel=1e-3, abs=0)
    assert slope == pytest.approx(1.1, rel=1e-3)
    with pytest.raises(c.FitError):
        c.fit_flicker(freq[:5], spectrum[:5])


def test_committed_table_is_complete_and_sound():
    rows = tables.load_kappa_i0(TABLE)
    assert len(rows) == 15 * 2 * len(c.W_GRID_UM) * len(c.L_GRID_UM) * (len(c.VSB_V) + 1)
    assert max(r["residual_pct"] for r in rows) <= c.RESIDUAL_LIMIT_PCT


def table_lines():
    with open(TABLE, encoding="utf-8") as stream:
        return stream.read().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "kappa_i0.csv"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_table_with_a_missing_corner_fails(tmp_path):
    lines = [line for line in table_lines() if not line.startswith("fs_85c,")]
    with pytest.raises(tables.TableError, match="fs_85c"):
        tables.load_kappa_i0(write(tmp_path, lines))


def test_table_with_a_garbled_row_fails(tmp_path):
    lines = table_lines()
    lines[5] = lines[5].replace(",", ";", 3)
    with pytest.raises(tables.TableError, match="cells"):
        tables.load_kappa_i0(write(tmp_path, lines))
    lines = table_lines()
    cells = lines[6].split(",")
    cells[9] = "0.7.1"
    lines[6] = ",".join(cells)
    with pytest.raises(tables.TableError, match="not a number"):
        tables.load_kappa_i0(write(tmp_path, lines))


@pytest.mark.parametrize("kappa,message", [("nan", "not finite"), ("inf", "not finite"),
                                           ("1.0001", "out of range"), ("0", "out of range")])
def test_table_with_a_bad_kappa_fails(tmp_path, kappa, message):
    lines = table_lines()
    cells = lines[7].split(",")
    cells[9] = kappa
    lines[7] = ",".join(cells)
    with pytest.raises(tables.TableError, match=message):
        tables.load_kappa_i0(write(tmp_path, lines))


def test_table_with_a_residual_just_past_5_percent_fails(tmp_path):
    lines = table_lines()
    cells = lines[8].split(",")
    cells[14] = "5.001"
    lines[8] = ",".join(cells)
    with pytest.raises(tables.TableError, match="residual"):
        tables.load_kappa_i0(write(tmp_path, lines))


def test_missing_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no characterisation table"):
        tables.load_kappa_i0(str(tmp_path / "none.csv"))


def test_threshold_moves_name_the_sense_of_each_corner():
    # the kit's fs section makes this pfet fast and this nfet slow, whatever its header says
    with open("data/threshold_moves.csv", encoding="utf-8") as stream:
        rows = [line.strip().split(",") for line in stream if not line.startswith("#")]
    head = rows[0]
    table = {(r[head.index("corner")], r[head.index("device")]): r[head.index("sense")].strip() for r in rows[1:]}
    assert table[("fs_27c", "pfet")] == "faster" and table[("fs_27c", "nfet")] == "slower"
    assert table[("sf_27c", "pfet")] == "slower" and table[("sf_27c", "nfet")] == "faster"
    assert table[("ss_27c", "pfet")] == "slower" and table[("ff_27c", "nfet")] == "faster"


# ---- The drain table from one corner's ngspice run -----------------------------------------------

@pytest.fixture(scope="module")
def tt_27c_run(tmp_path_factory):
    # One ngspice launch: tt 27 C, the kit's combined library through spice.write_models, gmin 1e-16 S.
    work = tmp_path_factory.mktemp("characterise_one")
    corner, process, temp_c = next(k for k in c.CORNERS if k[0] == "tt_27c")
    rows = c.characterise_corner(corner, process, temp_c, str(work))
    return rows, str(work / corner), physics.ut(physics.kelvin(temp_c))


@pytest.mark.ngspice
def test_drain_table_reads_the_sweep_at_4_ut(tt_27c_run):
    # Weak inversion: I(Vds)/I(0.5 V) = (1 - e^(-Vds/Ut))/(1 - e^(-0.5/Ut)) times the drain's own
    # gain (DIBL, channel-length modulation), which only raises the current with Vds. So at 4 Ut
    # (103.46 mV at 27 C) the ratio is at most (1 - e^-4)/(1 - e^(-0.5/Ut)) = 0.98168, and at 1 V at
    # least 1. It must also lie between the sweep's own ratios at 100 and 110 mV, the points either
    # side of 4 Ut.
    rows, folder, ut_v = tt_27c_run
    ceiling = -math.expm1(-4.0) / -math.expm1(-c.VDS_SAT_V / ut_v)
    assert ceiling == pytest.approx(0.98168, rel=0, abs=1e-5)
    grid = c.devices()
    vd, currents = c.read_sweep(c.spice.Run(folder, "", {}), "drain.txt", len(grid))
    below = int(np.searchsorted(vd, 4 * ut_v)) - 1
    assert (vd[below], vd[below + 1]) == pytest.approx((0.10, 0.11), rel=0, abs=1e-9)
    drain = {(r["device"], r["w_um"], r["l_um"]): r for r in rows["drain"]}
    assert len(drain) == len(grid)
    for dev in grid:
        current = np.abs(currents[:, dev["index"]])
        sat = current[np.argmin(np.abs(vd - c.VDS_SAT_V))]
        row = drain[(dev["kind"], dev["w_um"], dev["l_um"])]
        at_4ut = row["id_4ut_over_id_sat"]
        assert current[below] / sat <= at_4ut <= current[below + 1] / sat, dev
        assert at_4ut <= ceiling, dev
        assert row["id_1v_over_id_sat"] >= 1.0, dev


def test_a_sweep_cut_short_fails_as_a_spice_error(tmp_path):
    run = c.spice.Run(str(tmp_path), "", {})
    (tmp_path / "drain.txt").write_text("v-sweep i1 i2\n0.0 1e-12 2e-12\n0.01 1e-12\n")
    with pytest.raises(c.spice.SpiceError):
        c.read_sweep(run, "drain.txt", 2)


def test_a_garbled_or_missing_sweep_fails(tmp_path):
    run = c.spice.Run(str(tmp_path), "", {})
    (tmp_path / "drain.txt").write_text("v-sweep i1 i2\n0.0 1e-12 2e-12\n0.01 nan 2e-12\n")
    with pytest.raises(c.spice.SpiceError, match="finite"):
        c.read_sweep(run, "drain.txt", 2)
    (tmp_path / "drain.txt").write_text("v-sweep i1\n0.0 1e-12\n0.01 1e-12\n")
    with pytest.raises(c.spice.SpiceError, match="expected 3"):
        c.read_sweep(run, "drain.txt", 2)
    with pytest.raises(c.spice.SpiceError, match="wrote no"):
        c.read_sweep(run, "gate_vds0_sat.txt", 2)

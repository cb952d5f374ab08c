"""The characterisation's fit, its table reader, the generated-file compare and the flicker fit."""

import math
import os
import shutil

import numpy as np
import pytest

from peak_range import characterise as c
from peak_range import generated, physics

UT = physics.ut(300.15)
TABLE = "data/kappa_i0.csv"


def weak_inversion(vgs, kappa=0.7, i0=1e-13, squares=0.25, vds=0.5, ut=UT):
    return i0 * squares * np.exp(kappa * vgs / ut) * (1 - math.exp(-vds / ut))


def test_fit_recovers_kappa_and_i0_of_a_pure_exponential():
    vgs = np.arange(-0.3, 0.3001, 0.005)
    fit = c.fit_weak_inversion(vgs, weak_inversion(vgs), UT, 1.0, 4.0, 0.5)
    assert fit.kappa == pytest.approx(0.7, rel=1e-9)
    assert fit.i0_a == pytest.approx(1e-13, rel=1e-9)
    assert fit.residual_pct < 1e-6


def test_fit_reads_i0_through_the_body_term():
    # With Vsb = 0.3 V the law is I0 S exp((kappa (Vgs + Vsb) - Vsb)/Ut): the fit must undo it.
    vgs = np.arange(-0.3, 0.3001, 0.005)
    vsb = 0.3
    current = weak_inversion(vgs) * math.exp((0.7 - 1) * vsb / UT)
    fit = c.fit_weak_inversion(vgs, current, UT, 1.0, 4.0, 0.5, vsb)
    assert fit.i0_a == pytest.approx(1e-13, rel=1e-9)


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
    assert white == pytest.approx(3e-29, rel=1e-3)
    assert flicker == pytest.approx(1e-27, rel=1e-3)
    assert slope == pytest.approx(1.1, rel=1e-3)
    with pytest.raises(c.FitError):
        c.fit_flicker(freq[:5], spectrum[:5])


def test_committed_table_is_complete_and_sound():
    rows = c.load_kappa_i0(TABLE)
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
    with pytest.raises(c.TableError, match="fs_85c"):
        c.load_kappa_i0(write(tmp_path, lines))


def test_table_with_a_garbled_row_fails(tmp_path):
    lines = table_lines()
    lines[5] = lines[5].replace(",", ";", 3)
    with pytest.raises(c.TableError, match="cells"):
        c.load_kappa_i0(write(tmp_path, lines))
    lines = table_lines()
    cells = lines[6].split(",")
    cells[9] = "0.7.1"
    lines[6] = ",".join(cells)
    with pytest.raises(c.TableError, match="not a number"):
        c.load_kappa_i0(write(tmp_path, lines))


@pytest.mark.parametrize("kappa,message", [("nan", "not finite"), ("inf", "not finite"),
                                           ("1.0001", "out of range"), ("0", "out of range")])
def test_table_with_a_bad_kappa_fails(tmp_path, kappa, message):
    lines = table_lines()
    cells = lines[7].split(",")
    cells[9] = kappa
    lines[7] = ",".join(cells)
    with pytest.raises(c.TableError, match=message):
        c.load_kappa_i0(write(tmp_path, lines))


def test_table_with_a_residual_just_past_5_percent_fails(tmp_path):
    lines = table_lines()
    cells = lines[8].split(",")
    cells[14] = "5.001"
    lines[8] = ",".join(cells)
    with pytest.raises(c.TableError, match="residual"):
        c.load_kappa_i0(write(tmp_path, lines))


def test_missing_table_fails(tmp_path):
    with pytest.raises(c.TableError, match="no characterisation table"):
        c.load_kappa_i0(str(tmp_path / "none.csv"))


def test_generated_compare(tmp_path):
    committed = tmp_path / "a.csv"
    committed.write_text("# head\nname,x\nn1,1.000000\nn2,2\n")
    same = tmp_path / "b.csv"
    same.write_text("# other head\nname,x\nn1,1.0000005\nn2,2\n")
    assert generated.compare(str(committed), str(same)) is None
    moved = tmp_path / "c.csv"
    moved.write_text("name,x\nn1,1.00001\nn2,2\n")
    assert "row 2" in generated.compare(str(committed), str(moved))
    short = tmp_path / "d.csv"
    short.write_text("name,x\nn1,1\n")
    assert "rows" in generated.compare(str(committed), str(short))
    renamed = tmp_path / "e.csv"
    renamed.write_text("name,x\nn9,1\nn2,2\n")
    assert generated.compare(str(committed), str(renamed)) is not None
    assert "no file" in generated.compare(str(committed), str(tmp_path / "none.csv"))
    assert generated.main([str(tmp_path), str(tmp_path), "a.csv"]) == 0


def test_threshold_moves_name_the_sense_of_each_corner():
    # Design review, finding 8: the kit's fs section makes this pfet fast and this nfet slow.
    with open("data/threshold_moves.csv", encoding="utf-8") as stream:
        rows = [line.strip().split(",") for line in stream if not line.startswith("#")]
    head = rows[0]
    table = {(r[head.index("corner")], r[head.index("device")]): r[head.index("sense")].strip() for r in rows[1:]}
    assert table[("fs_27c", "pfet")] == "faster" and table[("fs_27c", "nfet")] == "slower"
    assert table[("sf_27c", "pfet")] == "slower" and table[("sf_27c", "nfet")] == "faster"
    assert table[("ss_27c", "pfet")] == "slower" and table[("ff_27c", "nfet")] == "faster"

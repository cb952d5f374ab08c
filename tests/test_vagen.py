"""The generator of the Verilog-A view: the node capacitance by hand from an .op, the noise factor by hand,
the floor of a sweep, missing inputs, and the committed files against the generator's own."""

import math
import os

import numpy as np
import pytest

from peak_range import characterise as ch, physics, sizing, spice, tables, vagen, vamodel
from peak_range.layout import primitives

CORNER = "tt_27c"


@pytest.fixture(scope="module")
def params():
    return vamodel.read_params(vamodel.PARAMS_CSV, CORNER)


def test_the_node_capacitance_is_the_ops_hand_sum(params):
    # ngspice's show of both devices at the .op of the transistor netlist, tt_27c, span 0.6 V (well_knee: VNW 0.9667 V),
    # grid point 9; cdd takes both drains' junctions (capbd), the MiM is the kit's at the typical passive corner.
    mn = {"cgg": 2.77507e-14, "cgd": -8.41098e-17, "cdg": -7.7201e-15, "cdd": 9.7534e-17, "capbd": 2.1184e-16}
    mp = {"cgg": 2.1488e-13, "cgd": -1.33367e-17, "cdg": -3.34416e-15, "cdd": 1.58925e-17, "capbd": 3.47888e-15}
    assert vamodel.GRID_SPANS_V[9] == 0.6
    assert params["cgg_9_f"] == pytest.approx(mn["cgg"] + mp["cgg"], rel=2e-5, abs=0)
    assert params["cgd_9_f"] == pytest.approx(mn["cgd"] + mp["cgd"], rel=2e-5, abs=0)
    assert params["cdg_9_f"] == pytest.approx(mn["cdg"] + mp["cdg"], rel=2e-5, abs=0)
    assert params["cdd_9_f"] == pytest.approx(mn["cdd"] + mp["cdd"] + mn["capbd"] + mp["capbd"], rel=2e-5, abs=0)
    # cap_mim_m3_1 at typ: 2 fF/um2, dw 0.15 um
    assert params["mim_f"] == pytest.approx(2e-15 * (22.215 + 0.15) ** 2, rel=1e-12, abs=0)
    total = 1.00038645e-12 + sum(mn[k] + mp[k] for k in ("cgg", "cgd", "cdg", "cdd", "capbd"))
    assert vamodel.node_capacitance_f(params, 0.6) == pytest.approx(total, rel=2e-5, abs=0)


def test_the_noise_factor_by_hand():
    # Two devices with the 1 kHz span's kind of numbers: S = 2 q I (r^2 + a r (1 - r^2)) summed, solved for a.
    q = physics.ELECTRON_CHARGE_C
    ut_v = 0.0258649
    ops = {"n": (1.5e-10, 0.87), "p": (1.5e-10, 0.80)}
    a = 1.7
    values = {}
    for side, (i_a, r) in ops.items():
        gms = r * i_a / ut_v
        values.update({f"khz_{side}_id": i_a, f"khz_{side}_gm": 0.7 * gms, f"khz_{side}_gmbs": 0.29 * gms,
                       f"khz_{side}_gds": 0.01 * gms,
                       f"khz_{side}_sid": 2 * q * i_a * (r * r + a * r * (1 - r * r))})
    run = spice.Run("hand", "", values)
    assert vagen.noise_factor(run, ut_v) == pytest.approx(a, rel=1e-9, abs=0)
    # the same channel noise with both devices in weak inversion has no gm-based part to size
    for side in ops:
        values[f"khz_{side}_gm"] = values[f"khz_{side}_id"] / ut_v
        values[f"khz_{side}_gmbs"] = values[f"khz_{side}_gds"] = 0.0
    with pytest.raises(vagen.GeneratorError, match="weak inversion"):
        vagen.noise_factor(spice.Run("hand", "", values), ut_v)


def test_a_noise_factor_out_of_range_fails():
    q = physics.ELECTRON_CHARGE_C
    values = {}
    for side in ("n", "p"):
        values.update({f"khz_{side}_id": 1e-10, f"khz_{side}_gm": 0.8 * 1e-10 / 0.0258649, f"khz_{side}_gmbs": 0.0,
                       f"khz_{side}_gds": 0.0, f"khz_{side}_sid": 40 * 2 * q * 1e-10})
    with pytest.raises(vagen.GeneratorError, match="outside"):
        vagen.noise_factor(spice.Run("hand", "", values), 0.0258649)


def test_the_fit_takes_the_channel_under_the_floor():
    # A channel of slope 0.75/Ut over a flat floor of 1e-15 A: the series follows the channel, not the floor,
    # and the floor is the sweep's first point less its channel share.
    ut_v = 0.0258649
    vgs = ch.VG[0] + ch.VG[2] * np.arange(int(round((ch.VG[1] - ch.VG[0]) / ch.VG[2])) + 1)
    channel = 1e-14 * np.exp(0.75 * vgs / ut_v) / (1 + np.exp((vgs - 0.5) / 0.1)) ** 0.5
    terms, edge_v, leak_a, miss = vagen.node_fit(vgs, channel + 1e-15)
    assert leak_a == pytest.approx(1e-15, rel=0.02, abs=0)
    assert miss < 0.01
    below = vgs < edge_v - 0.05
    series = np.exp(vamodel.chebyshev_ln(vgs[below], terms))
    assert np.max(np.abs(np.log(series / channel[below]))) < 0.05


def test_a_sweep_with_a_current_that_is_not_positive_fails():
    vgs = ch.VG[0] + ch.VG[2] * np.arange(int(round((ch.VG[1] - ch.VG[0]) / ch.VG[2])) + 1)
    current = 1e-14 * np.exp(vgs / 0.04)
    current[10] = 0.0
    with pytest.raises(vagen.GeneratorError, match="positive"):
        vagen.node_fit(vgs, current)
    with pytest.raises(vagen.GeneratorError, match="does not span"):
        vagen.node_fit(vgs[5:], 1e-14 * np.exp(vgs[5:] / 0.04))


def test_a_missing_corner_fails():
    design = vamodel.read_design()
    with pytest.raises(vagen.GeneratorError, match="no characterisation sweeps for corner tt_27c"):
        vagen.law_parameters({}, CORNER, design)
    flicker = sizing.load_flicker(os.path.join(vamodel.ROOT, "data", "flicker.csv"))
    with pytest.raises(tables.TableError, match="no flicker run for tt_27c nfet"):
        vagen.flicker_parameters({k: v for k, v in flicker.items() if k[0] != CORNER}, CORNER, design)
    with pytest.raises(vagen.GeneratorError, match="not one of the specification's"):
        vagen.corner_parameters("tt_30c", design, {}, flicker, "unused")


def test_a_missing_sweep_folder_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no characterisation run folder"):
        vagen.all_parameters(str(tmp_path), str(tmp_path / "work"))


def test_the_flicker_is_the_sizings(params):
    flicker = sizing.load_flicker(os.path.join(vamodel.ROOT, "data", "flicker.csv"))
    row = tables.load_flicker(os.path.join(vamodel.ROOT, "data", "flicker.csv"))[(CORNER, "nfet", 20.0)]
    # the 1 um, 0.1 nA run scaled as 1/W (all fingers) and I^2: kf = S(1 Hz) (1 um / W) / (0.1 nA)^2
    assert params["kf_n_per_hz"] == pytest.approx(row["flicker_a2_hz_at_1hz"] / 0.42 / 1e-20, rel=1e-9, abs=0)
    assert params["af_n"] == pytest.approx(row["flicker_slope"], rel=1e-9, abs=0)
    assert flicker  # the checked reader took the whole table


def test_the_committed_source_is_the_generators():
    with open(vamodel.VA_SOURCE, encoding="utf-8") as stream:
        committed = stream.read()
    assert committed.splitlines()[0].startswith(f"// Generated by `{vamodel.VA_GENERATOR}`")
    assert committed == vagen.va_text()


def test_the_parameter_table_names_its_generator():
    with open(vamodel.PARAMS_CSV, encoding="utf-8") as stream:
        first = stream.readline()
    assert first.startswith(f"# Generated by `{vamodel.GENERATOR}`")

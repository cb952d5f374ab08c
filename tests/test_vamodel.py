"""The Verilog-A view: its parameter table, its law against the characterisation's sweeps, its span table.

The law is held at the sweeps' points between the fit's (the fit takes every second point), and at a body
bias between the characterisation's, against the kit's own device run by ngspice.
"""

import math
import os

import numpy as np
import pytest

from peak_range import characterise as ch, physics, spice, tables, vagen, vamodel

CORNER = "tt_27c"
RUNS = os.path.join(vamodel.ROOT, "build", "process_data", "runs")


@pytest.fixture(scope="module")
def params():
    return vamodel.read_params(vamodel.PARAMS_CSV, CORNER)


@pytest.fixture(scope="module")
def sweeps():
    if not os.path.isdir(RUNS):
        pytest.fail(f"no process data at {RUNS}: run `make process-data`")
    return tables.load_device_sweeps(RUNS)


# ---- The parameter table -------------------------------------------------------------------

def test_the_parameter_table_reads_back_and_refuses_garbage(tmp_path):
    row = vamodel.read_params(vamodel.PARAMS_CSV, CORNER)
    assert row["temp_c"] == 27 and row["fingers_p"] == 2 and row["fingers_n"] == 1
    with open(vamodel.PARAMS_CSV, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    header = lines[2].split(",")
    at = header.index("noise_factor")
    bad = tmp_path / "params.csv"
    with pytest.raises(vamodel.VaModelError, match="no model parameters"):
        vamodel.read_params(str(bad), CORNER)
    bad.write_text("\n".join(line for line in lines if not line.startswith("tt_27c,")) + "\n")
    with pytest.raises(vamodel.VaModelError, match="no row for corner tt_27c"):
        vamodel.read_params(str(bad), CORNER)
    bad.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(vamodel.VaModelError, match="does not name its generator"):
        vamodel.read_params(str(bad), CORNER)

    def with_cell(text):
        out = []
        for line in lines:
            if line.startswith("tt_27c,"):
                cells = line.split(",")
                cells[at] = text
                line = ",".join(cells)
            out.append(line)
        return "\n".join(out) + "\n"

    bad.write_text(with_cell("x"))
    with pytest.raises(vamodel.VaModelError, match="noise_factor 'x' is not a number"):
        vamodel.read_params(str(bad), CORNER)
    bad.write_text(with_cell("-1"))
    with pytest.raises(vamodel.VaModelError, match="noise_factor -1 out of range"):
        vamodel.read_params(str(bad), CORNER)
    cut = [line.rsplit(",", 1)[0] if line.startswith("tt_27c,") else line for line in lines]
    bad.write_text("\n".join(cut) + "\n")
    with pytest.raises(vamodel.VaModelError, match="cells, not"):
        vamodel.read_params(str(bad), CORNER)
    bad.write_text("\n".join(lines + [line for line in lines if line.startswith("tt_27c,")]) + "\n")
    with pytest.raises(vamodel.VaModelError, match="a second row for tt_27c"):
        vamodel.read_params(str(bad), CORNER)
    bad.write_text("\n".join(lines[:2] + [lines[2].replace("mim_f", "mim")] + lines[3:]) + "\n")
    with pytest.raises(vamodel.VaModelError, match="header is not"):
        vamodel.read_params(str(bad), CORNER)


def test_every_corner_has_a_row():
    for corner, _, _ in ch.CORNERS:
        assert vamodel.read_params(vamodel.PARAMS_CSV, corner)["corner"] == corner


# ---- The span table ----------------------------------------------------------------------

@pytest.mark.parametrize("low,high", [(1.0e-13, 3.0e-13), (3.0e-13, 1.0e-13)])
def test_the_span_table_is_linear_between_unequal_neighbours(params, low, high):
    # 0.16 V lies a fifth of the way from the grid's 0.15 V to 0.2 V: a fifth of the step from the low span's value
    p = dict(params)
    p["cgg_0_f"], p["cgg_1_f"] = low, high
    assert vamodel.grid_capacitance(p, "cgg", 0.16) == pytest.approx(low + 0.2 * (high - low), rel=1e-12, abs=0)
    assert vamodel.grid_capacitance(p, "cgg", 0.1) == low
    assert vamodel.grid_capacitance(p, "cgg", 1.4) == p[f"cgg_{vamodel.SPAN_POINTS - 1}_f"]


# ---- The law against the sweeps ------------------------------------------------------------

def test_the_law_meets_the_sweeps_between_its_fit_points(sweeps):
    # Every node of both devices at every corner, at the 5 mV points the fit skipped, from the floor's edge to 1 V:
    # the channel's current, the sweep less its floor (leakage and gmin).
    worst = 0.0
    for corner, _, _ in ch.CORNERS:
        p = vamodel.read_params(vamodel.PARAMS_CSV, corner)
        s = sweeps[corner]
        vgs = s["vgs_v"]
        for side, kind in vamodel.SIDES:
            device = {"n": (0.42, 20.0), "p": (4.0, 16.0)}[side]
            index = vagen.device_index(kind, *device)
            for j, vsb in enumerate(vamodel.VSB_NODES_V):
                current = s["gate_a"][j][:, index]
                _terms, edge_v, leak_a, _miss = vagen.node_fit(vgs, current)
                odd = (np.arange(len(vgs)) % 2 == 1) & (vgs >= edge_v) & (vgs <= 1.0)
                law = vamodel.device_current(p, side, vgs[odd], vsb, vamodel.VDS_TABLE_V) / p[f"fingers_{side}"]
                worst = max(worst, float(np.max(np.abs(np.log(law / (current[odd] - leak_a))))))
    assert worst < 0.01


def kit_device_deck(folder, kind, vsb_v, vgs_values):
    """One finger of MP's geometry at a body bias between the characterisation's, its own sense, Vds 0.5 V."""
    models = spice.write_models(folder, "tt", "typ")
    sign = 1 if kind == "nfet" else -1
    area = f"{ch.SD_EXTENT_UM * 4.0:.6g}"
    perimeter = f"{2 * (4.0 + ch.SD_EXTENT_UM):.6g}"
    lines = ["* one pfet finger at a body bias between the characterisation's", f'.include "{models}"',
             f".option gmin={spice.GMIN_S:g}", ".temp 27", "vg g 0 0", f"vd d 0 {sign * 0.5}", f"vb b 0 {-sign * vsb_v}",
             f"x1 d g 0 b sky130_fd_pr__{kind}_01v8_lvt W=4.0 L=16.0 nf=1 ad={area} as={area} pd={perimeter} "
             f"ps={perimeter}", ".control", "set num_threads=1"]
    for k, v in enumerate(vgs_values):
        lines += [f"alter vg dc = {sign * v}", "op", f"let i{k} = abs(i(vd))", f"print i{k}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
def test_the_law_between_the_body_nodes_meets_the_kit(tmp_path, params):
    # MP's body bias at the 1 kHz span is near 0.6 V, between the nodes 0.5 and 0.75 V: the spline there against
    # the kit's own finger, through weak inversion to the 1.0 V span's gate bias.
    vgs = (0.1, 0.2, 0.3, 0.4, 0.5)
    run = spice.run(kit_device_deck(str(tmp_path), "pfet", 0.6, vgs), str(tmp_path), "kit")
    for k, v in enumerate(vgs):
        kit = run.value(f"i{k}")
        law = float(vamodel.device_current(params, "p", v, 0.6, 0.5)) / params["fingers_p"]
        assert law == pytest.approx(kit, rel=0.01, abs=0), f"Vsg {v} V"


def test_the_spline_weights_sum_to_one_and_pick_the_nodes():
    for vsb in (-0.5, -0.3, 0.0, 0.1, 0.6, 0.9, 1.1):
        assert vamodel.spline_weights(vsb).sum() == pytest.approx(1.0, abs=1e-12)
    for j, node in enumerate(vamodel.VSB_NODES_V):
        assert vamodel.spline_weights(node) == pytest.approx(np.eye(len(vamodel.VSB_NODES_V))[j], abs=1e-12)
    # a straight line through the nodes comes back exactly between them
    line = 0.3 + 2.0 * np.asarray(vamodel.VSB_NODES_V)
    assert float(vamodel.spline_weights(0.6) @ line) == pytest.approx(0.3 + 2.0 * 0.6, abs=1e-12)


def test_the_white_noise_is_shot_noise_in_weak_inversion(params):
    q = physics.ELECTRON_CHARGE_C
    assert vamodel.white_density(params, 1e-10, 1.0) == pytest.approx(2 * q * 1e-10, rel=1e-12)
    # past weak inversion: 2 q I r^2 + factor 2 q I r (1 - r^2)
    r, a = 0.5, params["noise_factor"]
    assert vamodel.white_density(params, 1e-10, r) == pytest.approx(2 * q * 1e-10 * (r * r + a * r * (1 - r * r)),
                                                                    rel=1e-12)


# ---- The model compiled and simulated ---------------------------------------------------------

@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return vamodel.compile_osdi(str(tmp_path_factory.mktemp("osdi") / "gmc_integrator.osdi"))


@pytest.mark.eda
def test_the_va_compiles(osdi, tmp_path):
    assert os.path.getsize(osdi) > 0
    broken = tmp_path / "broken.va"
    with open(vamodel.VA_SOURCE, encoding="utf-8") as stream:
        broken.write_text(stream.read().replace("I(OUT, VN) <+ i_n;", "I(OUT, VN) <+ i_n"))
    with pytest.raises(vamodel.VaModelError, match="openvaf failed"):
        vamodel.compile_osdi(str(tmp_path / "broken.osdi"), str(broken))


def test_a_missing_osdi_is_named(tmp_path, params):
    with pytest.raises(vamodel.VaModelError, match="make osdi"):
        vamodel.model_netlist(str(tmp_path), params, str(tmp_path / "none.osdi"))


def view_deck(netlist, vn, vp, vnw, vin, vout, span_caps=False):
    lines = [f".option gmin={spice.GMIN_S:g}", ".temp 27", f'.include "{netlist}"',
             f"vvn vn 0 dc {vn}", f"vvp vp 0 dc {vp}", f"vvnw vnw 0 dc {vnw}", f"vin in 0 dc {vin}",
             f"vout out 0 dc {vout}", "x1 in out vp vn vnw 0 gmc_integrator", ".control", "set num_threads=1",
             "op", "let i_out = i(vout)", "print i_out"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.ngspice
@pytest.mark.parametrize("side,vgs", [("n", 0.105), ("n", 0.415), ("p", 0.205), ("p", 0.455)])
def test_the_compiled_law_is_the_pythons(osdi, tmp_path, params, side, vgs):
    # One device alone: the other's drain and source one voltage, so that it carries nothing. MN at Vsb 0,
    # MP at its Vsb of 0.6 V; Vds 0.3 V, off the table's 0.5 V, so that the drain factor counts.
    netlist = vamodel.model_netlist(str(tmp_path), params, osdi)
    if side == "n":
        text = view_deck(netlist, 0.0, 0.3, 1.0, vgs, 0.3)
        want = float(vamodel.device_current(params, "n", vgs, 0.0, 0.3))
    else:
        text = view_deck(netlist, 0.4, 0.7, 1.3, 0.7 - vgs, 0.4)
        want = -float(vamodel.device_current(params, "p", vgs, 0.6, 0.3))
    run = spice.run(text, str(tmp_path / "run"), "view")
    # the current into the OUT source: MN's drain current flows out of it, MP's into it
    assert -run.value("i_out") == pytest.approx(want, rel=1e-6, abs=0)


@pytest.mark.ngspice
@pytest.mark.parametrize("low,high", [(1.0e-13, 3.0e-13), (3.0e-13, 1.0e-13)])
def test_the_compiled_span_table_is_linear_between_unequal_neighbours(osdi, tmp_path, params, low, high):
    # The node's capacitance read from its admittance at 1 GHz in unity feedback (Y = g + j w C exactly), at
    # 0.16 V between the grid's 0.15 and 0.2 V, with cdd's two neighbours unequal in both orders.
    p = dict(params)
    p["cdd_0_f"], p["cdd_1_f"] = low, high
    netlist = vamodel.model_netlist(str(tmp_path), p, osdi)
    text = "\n".join([f".option gmin={spice.GMIN_S:g}", ".temp 27", f'.include "{netlist}"',
                      "vvn vn 0 dc 0", "vvp vp 0 dc 0.16", "vvnw vnw 0 dc 1", "iac 0 out dc 0 ac 1",
                      "x1 out out vp vn vnw 0 gmc_integrator", ".control", "set num_threads=1", "ac lin 1 1e9 1e9",
                      "let c_f = imag(1/v(out))/(2*pi*1e9)", "print c_f", ".endc", ".end"]) + "\n"
    run = spice.run(text, str(tmp_path / "run"), "span")
    want = vamodel.node_capacitance_f(p, 0.16)
    assert run.value("c_f") == pytest.approx(want, rel=1e-6, abs=0)
    assert vamodel.grid_capacitance(p, "cdd", 0.16) == pytest.approx(low + 0.2 * (high - low), rel=1e-12, abs=0)


@pytest.mark.ngspice
def test_the_compiled_noise_is_the_pythons(osdi, tmp_path, params):
    # MN alone at Vgs 0.415 V (past weak inversion): its channel density from the view's .noise against the
    # Python form with r from the Python law's own source transconductance (a 1 uV step).
    netlist = vamodel.model_netlist(str(tmp_path), params, osdi)
    vgs, vds = 0.415, 0.3
    # OUT held near Vds by a noiseless 1 mS (a controlled source), so the density is onoise^2 (1 mS)^2
    text = "\n".join([f".option gmin={spice.GMIN_S:g}", ".temp 27", f'.include "{netlist}"',
                      "vvn vn 0 dc 0", "vvp vp 0 dc 0.3", "vvnw vnw 0 dc 1", f"vin in 0 dc {vgs} ac 1",
                      f"vb b 0 dc {vds}", "gload out b out b 1e-3", "x1 in out vp vn vnw 0 gmc_integrator",
                      ".control", "set num_threads=1", "noise v(out) vin lin 2 1e6 1.0001e6", "setplot previous",
                      "let s = onoise_spectrum^2 * 1e-6", "let s0 = s[0]", "print s0", ".endc", ".end"]) + "\n"
    run = spice.run(text, str(tmp_path / "run"), "noise")
    i_a = float(vamodel.device_current(params, "n", vgs, 0.0, vds))
    step = 1e-6
    # raising the source lowers Vgs and Vds together and raises Vsb
    up = float(vamodel.device_current(params, "n", vgs - step, step, vds - step))
    gms = (i_a - up) / step
    r = gms * params["ut_v"] / i_a
    want = vamodel.white_density(params, i_a, r) + params["kf_n_per_hz"] * i_a ** 2 / 1e6 ** params["af_n"]
    assert 0 < r < 1
    assert run.value("s0") == pytest.approx(want, rel=2e-3, abs=0)

"""The Verilog-A view of gmc_integrator: its parameters per corner, its netlist, and its check.

    python3 -m peak_range.vamodel params [--out views/gmc_integrator_params.csv]
    python3 -m peak_range.vamodel check --osdi build/osdi/gmc_integrator.osdi [--work build/va_check]

Issue 14, item 3, and design review, case 1. views/gmc_integrator.va holds two
weak-inversion devices with the tool's law (peak_range.laws), so the model's
Ib, Vo and noise density follow the rails and the bodies. `params` writes each
corner's parameters from the characterisation and the design record:

- kappa and I0 of MN and MP at the design's finger geometry, the saturated fits
  of data/kappa_i0.csv (Vds 0.5 V) at each of the table's reverse body biases;
  the model reads them linear in Vsb between those points, ln I0 likewise, as
  peak_range.pair_check.fitted does;
- W/L of each device with all its fingers;
- the capacitance at OUT: the MiM at the corner's passive corner
  (primitives.mim_capacitance_f) and both drains' cdd; at IN both gates' cgg
  (data/device_caps.csv, cdd above -1 aF read as 0, as the sizing reads it);
- the flicker coefficient and slope of each device, data/flicker.csv scaled as
  1/W and I^2 (peak_range.sizing.flicker_a2_hz_1hz).

`check` holds the model against the transistor netlist (the schematic's sizes,
each finger with its junctions: peak_range.study.sized_netlist) at tt_27c,
ss_m20c and fs_85c. The floor span and the 1 kHz span are found on the
transistor netlist by the ac bench's own deck (benches/ac.sp through
peak_range.benches.deck). Both netlists then go through one deck of this
module at those spans and at 1.0 V, with the same header: the operating point,
the response (fc, -3 dB from 1 mHz, peak_range.benches.read_response; swept to
10 GHz as the study sweeps, since the model's fc at 1.0 V passes the bench's
10 MHz at fs_85c), the output noise from
1 Hz to 100 kHz, and the held-output transfer Vo -+ 200 mV (a2pct through
peak_range.benches.transfer_figures, Equation 8 of the reference paper). Every
launch is one thread in its own folder, gmin 1e-16 S, on the kit's combined
library (peak_range.spice.write_models). The limits are the issue's: fc within
5%, noise within 0.5 dB, a2pct within 5%. A figure past them is printed
MISSED; the command then exits 1.

ngspice 45 loads the .osdi before it reads the netlist: `pre_osdi FILE` in a
.control section (which the model's netlist carries, so any deck that includes
it works), or `osdi FILE` in .spiceinit. A plain `osdi` inside .control comes
too late: the model card is refused as an unknown type.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import shutil
import subprocess
import sys

from peak_range import benches, characterise as ch, inputs, sizing, spice, study, tables
from peak_range.layout import gmc_integrator as block
from peak_range.layout import primitives

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "design", "gmc_integrator.json")
VA_SOURCE = os.path.join(ROOT, "views", "gmc_integrator.va")
PARAMS_CSV = os.path.join(ROOT, "views", "gmc_integrator_params.csv")
MODULE = "gmc_integrator_va"
GENERATOR = "python3 -m peak_range.vamodel params"

# the model interpolates its fits over the reverse body biases only
REVERSE_VSB_V = tuple(v for v in ch.VSB_V if v >= 0)
VSB_POINTS = len(REVERSE_VSB_V)
PARAM_NAMES = (("ut_v", "squares_n", "squares_p", "vsb_step_v")
               + tuple(f"kappa_n_{k}" for k in range(VSB_POINTS)) + tuple(f"i0_n_{k}_a" for k in range(VSB_POINTS))
               + tuple(f"kappa_p_{k}" for k in range(VSB_POINTS)) + tuple(f"i0_p_{k}_a" for k in range(VSB_POINTS))
               + ("c_out_f", "c_in_f", "kf_n_per_hz", "af_n", "kf_p_per_hz", "af_p"))
COLUMNS = ("corner", "process", "temp_c") + PARAM_NAMES

CHECK_CORNERS = ("tt_27c", "ss_m20c", "fs_85c")
SPANS = ("floor", "khz", "top")
SPAN_TITLES = {"floor": "floor", "khz": "1 kHz", "top": "1.0 V"}
FC_LIMIT_PCT = 5.0
NOISE_LIMIT_DB = 0.5
A2PCT_LIMIT_PCT = 5.0
TOP_SPAN_V = 1.0
# The held-output sweep and the noise band of the benches (architecture, section 4).
SWEEP_HALF_V, SWEEP_STEP_V = benches.SWEEP_HALF_V, benches.SWEEP_STEP_V
NOISE_BAND_HZ = benches.NOISE_BAND_HZ
# The response to 10 GHz, as the study sweeps it: the model's fc at 1.0 V passes the bench's 10 MHz.
F_STOP_HZ = 1e10


class VaModelError(RuntimeError):
    """The parameters cannot be made or read, the model cannot be compiled, or a check run failed."""


# ---- Parameters per corner ---------------------------------------------------

def _vsb_steps() -> float:
    """The table's reverse body biases, which must be evenly spaced from 0 (the model's pwl5)."""
    step = REVERSE_VSB_V[1] - REVERSE_VSB_V[0]
    if REVERSE_VSB_V[0] != 0 or any(abs(v - k * step) > 1e-12 for k, v in enumerate(REVERSE_VSB_V)):
        raise VaModelError(f"the characterisation's Vsb points {REVERSE_VSB_V} are not evenly spaced from 0")
    return step


def device_fits(rows: list[dict], corner: str, kind: str, w_um: float, l_um: float) -> list[tuple[float, float, float]]:
    """(Vsb, kappa, I0) of one device's saturated fits at each of the table's Vsb points, and Ut with them."""
    found = {}
    for row in rows:
        if (row["corner"] == corner and row["device"] == kind and row["w_um"] == w_um and row["l_um"] == l_um
                and row["vds_v"] == ch.VDS_SAT_V):
            if row["vsb_v"] in found:
                raise tables.TableError(f"two fits for {corner} {kind} W {w_um:g} L {l_um:g} Vsb {row['vsb_v']:g} V")
            found[row["vsb_v"]] = (row["kappa"], row["i0_a"], row["ut_v"])
    missing = [v for v in REVERSE_VSB_V if v not in found]
    if missing:
        raise tables.TableError(f"no fit for {corner} {kind} W {w_um:g} L {l_um:g} at Vds {ch.VDS_SAT_V:g} V, "
                                f"Vsb {', '.join(f'{v:g}' for v in missing)} V")
    return [(v,) + found[v] for v in REVERSE_VSB_V]


def corner_parameters(corner: str, design: dict, kappa_rows: list[dict], caps: dict, flicker: dict) -> dict:
    """The model's parameters at one corner, by name (PARAM_NAMES), all SI."""
    known = {name: (process, temp_c) for name, process, temp_c in ch.CORNERS}
    if corner not in known:
        raise VaModelError(f"corner {corner!r} is not one of the specification's: {', '.join(known)}")
    out = {"corner": corner, "process": known[corner][0], "temp_c": known[corner][1]}
    ut = set()
    c_out_f = primitives.mim_capacitance_f(design["ci"]["w_um"], design["ci"]["l_um"], ch.PASSIVE[corner])
    c_in_f = 0.0
    for side, kind in (("n", "nfet"), ("p", "pfet")):
        device = design[f"m{side}"]
        w_um, l_um, fingers = device["finger_w_um"], device["l_um"], device["fingers"]
        for k, (_vsb, kappa, i0_a, ut_v) in enumerate(device_fits(kappa_rows, corner, kind, w_um, l_um)):
            out[f"kappa_{side}_{k}"], out[f"i0_{side}_{k}_a"] = kappa, i0_a
            ut.add(ut_v)
        out[f"squares_{side}"] = w_um * fingers / l_um
        key = (corner, kind, w_um, l_um)
        if key not in caps:
            raise tables.TableError(f"no device capacitances for {corner} {kind} W {w_um:g} L {l_um:g}")
        c_in_f += caps[key]["cgg_f"] * fingers
        c_out_f += max(caps[key]["cdd_f"], 0.0) * fingers
        if not any(c == corner and k == kind for (c, k, _l) in flicker):
            raise tables.TableError(f"no flicker run for {corner} {kind}")
        # At 1 A the scaling's I^2 is 1: the coefficient of I^2.
        out[f"kf_{side}_per_hz"], out[f"af_{side}"] = sizing.flicker_a2_hz_1hz(flicker, corner, kind, l_um,
                                                                               w_um * fingers, 1.0)
    if len(ut) != 1:
        raise tables.TableError(f"{corner}: the fits disagree on Ut ({sorted(ut)})")
    out["ut_v"] = ut.pop()
    out["vsb_step_v"] = _vsb_steps()
    out["c_out_f"], out["c_in_f"] = c_out_f, c_in_f
    return out


def read_design(path: str = DESIGN) -> dict:
    try:
        return block.read_design(path)
    except (OSError, ValueError) as why:
        raise VaModelError(f"design record {path}: {why}") from None


def all_parameters(design_path: str = DESIGN, data_folder: str = os.path.join(ROOT, "data")) -> list[dict]:
    """Every corner's parameters, in the specification's order, from the committed tables."""
    design = read_design(design_path)
    kappa_rows = tables.load_kappa_i0(os.path.join(data_folder, "kappa_i0.csv"))
    caps = tables.load_device_caps(os.path.join(data_folder, "device_caps.csv"))
    flicker = sizing.load_flicker(os.path.join(data_folder, "flicker.csv"))
    return [corner_parameters(corner, design, kappa_rows, caps, flicker) for corner, _, _ in ch.CORNERS]


def params_text(rows: list[dict]) -> str:
    lines = [f"# Generated by `{GENERATOR}` (peak_range/vamodel.py); do not edit.",
             "# Parameters of views/gmc_integrator.va per corner, SI: kappa and I0 of MN and MP at Vsb = k vsb_step_v "
             "(data/kappa_i0.csv, Vds 0.5 V), C at OUT and IN, flicker kf I^2/f^af (data/device_caps.csv, "
             "data/flicker.csv, design/gmc_integrator.json).",
             ",".join(COLUMNS)]
    for row in rows:
        cells = [row["corner"], row["process"], f"{row['temp_c']:g}"] + [f"{row[name]:.9g}" for name in PARAM_NAMES]
        lines.append(",".join(cells))
    return "\n".join(lines) + "\n"


def write_params(path: str = PARAMS_CSV, design_path: str = DESIGN,
                 data_folder: str = os.path.join(ROOT, "data")) -> str:
    text = params_text(all_parameters(design_path, data_folder))
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path


def read_params(path: str, corner: str) -> dict:
    """One corner's parameters from the generated table; a missing or garbled table or corner fails."""
    if not os.path.isfile(path):
        raise VaModelError(f"no model parameters at {path}: run `{GENERATOR}`")
    with open(path, encoding="utf-8") as stream:
        lines = stream.read().splitlines()
    if not lines or not lines[0].startswith(f"# Generated by `{GENERATOR}`"):
        raise VaModelError(f"{path}: its first line does not name its generator ({GENERATOR})")
    body = [(number, line) for number, line in enumerate(lines, start=1) if line.strip() and not line.startswith("#")]
    if not body or tuple(body[0][1].split(",")) != COLUMNS:
        raise VaModelError(f"{path}: header is not {','.join(COLUMNS)}")
    found = None
    for number, line in body[1:]:
        cells = line.split(",")
        if len(cells) != len(COLUMNS):
            raise VaModelError(f"{path} line {number}: {len(cells)} cells, not {len(COLUMNS)}")
        if cells[0] != corner:
            continue
        if found is not None:
            raise VaModelError(f"{path} line {number}: a second row for {corner}")
        row = {"corner": cells[0], "process": cells[1]}
        for name, text in zip(COLUMNS[2:], cells[2:]):
            row[name] = inputs.cell(text, f"{path} line {number}: {name}", VaModelError)
        for name in PARAM_NAMES:
            low_ok = row[name] >= 0 if name.startswith(("c_", "kf_")) else row[name] > 0
            if not low_ok or (name.startswith("kappa_") and row[name] > 1):
                raise VaModelError(f"{path} line {number}: {name} {row[name]:g} out of range")
        found = row
    if found is None:
        raise VaModelError(f"{path}: no row for corner {corner}")
    return found


# ---- The model's netlist and its compilation -----------------------------------

def compile_osdi(out_path: str, source: str = VA_SOURCE) -> str:
    """OpenVAF on the model, for a generic x86-64 CPU (never the build machine's own)."""
    if shutil.which("openvaf") is None:
        raise VaModelError("openvaf is not on PATH")
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    done = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", out_path, source],
                          capture_output=True, text=True, check=False)
    if done.returncode != 0 or not os.path.isfile(out_path):
        raise VaModelError(f"openvaf failed on {source}: {(done.stdout + done.stderr).strip()}")
    return out_path


def model_netlist(folder: str, params: dict, osdi_path: str) -> str:
    """folder/model.spice: subcircuit gmc_integrator as the Verilog-A module, with the .osdi it loads."""
    if not os.path.isfile(osdi_path):
        raise VaModelError(f"no compiled model at {osdi_path}: run `make osdi`")
    card = " ".join(f"{name}={params[name]:.9g}" for name in PARAM_NAMES)
    text = (f"* gmc_integrator as the Verilog-A view ({MODULE}), parameters of {params['corner']}\n"
            f"* Written by peak_range.vamodel.model_netlist from views/gmc_integrator_params.csv.\n"
            ".subckt gmc_integrator IN OUT VP VN VNW VSUB\n"
            f"N1 IN OUT VP VN VNW VSUB {MODULE}_model\n"
            f".model {MODULE}_model {MODULE} {card}\n"
            ".ends\n"
            "* ngspice reads the .osdi before the netlist only from here (or from .spiceinit's osdi).\n"
            f".control\npre_osdi {os.path.abspath(osdi_path)}\n.endc\n")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "model.spice")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)
    return path


def transistor_netlist(folder: str, design: dict) -> str:
    """folder/cells.spice: the block's subcircuit with the record's sizes, as the schematic draws them."""
    template = (".subckt gmc_integrator IN OUT VP VN VNW VSUB\n"
                "XMP OUT IN VP VNW sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 m=1\n"
                "XMN OUT IN VN VSUB sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1\n"
                "XCI OUT VSUB sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1\n.ends\n")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "cells.spice")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(study.sized_netlist(template, design))
    return path


def header(folder: str, corner: str) -> str:
    """folder/header.spice: the kit's combined library at the corner, gmin 1e-16 S, its temperature."""
    process, temp_c = {c: (p, t) for c, p, t in ch.CORNERS}[corner]
    models = spice.write_models(folder, process, ch.PASSIVE[corner])
    path = os.path.join(folder, "header.spice")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f'.include "{models}"\n.option gmin={spice.GMIN_S:g}\n.temp {temp_c:g}\n')
    return path


# ---- The check's decks ---------------------------------------------------------

def check_deck(header_path: str, netlist_path: str, spans_v: dict, tie: str, corner: str) -> str:
    """One deck for either netlist: at each span, op, the response, the band noise and the held transfer."""
    lines = [f"* Verilog-A check of gmc_integrator at {corner}: one netlist at the spans given (body tie {tie})",
             "* Written by peak_range.vamodel.check_deck; the same deck for the transistor netlist and the model.",
             "* x1 in unity feedback (IN and OUT one net) with an AC current into OUT; x2 has OUT held at Vo by vhold",
             "* and IN swept about Vo by vin.",
             f'.include "{header_path}"', f'.include "{netlist_path}"',
             "vvn vn 0 dc 0", "vvp vp 0 dc 1", "vvnw vnw 0 dc 1",
             "x1 out out vp vn vnw 0 gmc_integrator", "iac 0 out dc 0 ac 1",
             "* x2 has rails of its own, so that x1's rail currents are x1's Isum.",
             "vvn2 vn2 0 dc 0", "vvp2 vp2 0 dc 1", "vvnw2 vnw2 0 dc 1",
             "x2 in held vp2 vn2 vnw2 0 gmc_integrator", "vin in 0 dc 0", "vhold held 0 dc 0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
             "setplot const", "let vo = 0", "let lo_v = 0", "let hi_v = 0"]
    for name, span in spans_v.items():
        r = study.rails_at(tie, span)
        lines += [f"* {name}: span {span:.9g} V",
                  f"alter vvn dc = {r.vn:.9g}", f"alter vvp dc = {r.vp:.9g}", f"alter vvnw dc = {r.vnw:.9g}",
                  f"alter vvn2 dc = {r.vn:.9g}", f"alter vvp2 dc = {r.vp:.9g}", f"alter vvnw2 dc = {r.vnw:.9g}",
                  "alter vin dc = 0", "alter vhold dc = 0",
                  "op", "let const.vo = v(out)", f"let {name}_vo_v = v(out)", f"print {name}_vo_v",
                  f"let {name}_isum_a = abs(i(vvp)) + abs(i(vvn))", f"print {name}_isum_a", "destroy",
                  f"ac dec {benches.POINTS_PER_DECADE} {benches.F_START_HZ:g} {F_STOP_HZ:g}",
                  "let mag = abs(v(out))", f"wrdata ac_{name}.txt mag", "destroy",
                  f"noise v(out) iac dec {benches.POINTS_PER_DECADE} {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}",
                  f"let {name}_onoise_v2 = onoise_total^2", f"print {name}_onoise_v2", "destroy all",
                  "setplot const",
                  # alter with the vector keeps every digit of Vo.
                  "alter vhold dc = vo", "alter vin dc = vo",
                  f"let lo_v = vo - {SWEEP_HALF_V:g}",
                  # Half a step past the end, so that rounding in ngspice's count of steps keeps the last point.
                  f"let hi_v = vo + {SWEEP_HALF_V:g} + {SWEEP_STEP_V:g}/2",
                  f"dc vin $&lo_v $&hi_v {SWEEP_STEP_V:g}", f"wrdata {name}/transfer.txt i(vhold)", "destroy",
                  "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(run: spice.Run, folder: str, names) -> dict:
    """fc, noise (V^2), a2pct (V), Vo and Isum of each span from a check run."""
    out = {}
    for name in names:
        try:
            vo = benches.value(run.values, f"{name}_vo_v")
            vin, i_a = benches.read_transfer(os.path.join(folder, name))
            sigmas, notes = benches.transfer_figures(vin, i_a, vo)
            noise_v2 = benches.value(run.values, f"{name}_onoise_v2")
            fc_hz = benches.read_response(folder, name)
            isum_a = benches.value(run.values, f"{name}_isum_a")
        except (benches.BenchError, ValueError) as why:
            raise VaModelError(f"{folder}, {name} span: {why}") from None
        if not noise_v2 > 0:
            raise VaModelError(f"{folder}, {name} span: the .noise run gave {noise_v2} V^2")
        out[name] = {"fc_hz": fc_hz, "noise_v2": noise_v2, "a2pct_v": math.sqrt(2) * sigmas["sine"], "vo_v": vo,
                     "isum_a": isum_a, "notes": notes}
    return out


def run_check_deck(folder: str, header_path: str, netlist_path: str, spans_v: dict, tie: str, corner: str) -> dict:
    os.makedirs(folder, exist_ok=True)
    for name in spans_v:
        os.makedirs(os.path.join(folder, name), exist_ok=True)
    try:
        run = spice.run(check_deck(header_path, netlist_path, spans_v, tie, corner), folder, "check")
    except spice.SpiceError as why:
        raise VaModelError(str(why)) from None
    return read_figures(run, folder, spans_v)


def transistor_spans(folder: str, header_path: str, netlist_path: str, corner: str, tie: str) -> tuple[dict, list]:
    """The floor span and the 1 kHz span of the transistor netlist by the ac bench's own deck."""
    settings = {"SIGNOFF_HEADER": header_path, "SIGNOFF_NETLIST": netlist_path, "SIGNOFF_DIR": folder,
                "SIGNOFF_CORNER": corner, "temp_c": {c: t for c, _, t in ch.CORNERS}[corner],
                "vdd_v": TOP_SPAN_V}
    try:
        run = spice.run(benches.deck("ac", settings, tie, fixed_span_v=f"{TOP_SPAN_V:g}"), folder, "ac")
        spans_v = {"floor": benches.value(run.values, "floor_span_v"), "khz": benches.value(run.values, "span_1khz_v"),
                   "top": TOP_SPAN_V}
    except (spice.SpiceError, benches.BenchError) as why:
        raise VaModelError(str(why)) from None
    notes = [line[len("note:"):].strip() for line in run.log.splitlines() if line.startswith("note:")]
    return spans_v, notes


def check_corner(corner: str, osdi_path: str, work: str, design_path: str = DESIGN,
                 params_path: str = PARAMS_CSV, spans=SPANS) -> dict:
    """Both netlists at one corner: the spans, each span's figures for each, and the ac deck's notes."""
    design = read_design(design_path)
    params = read_params(params_path, corner)
    folder = os.path.abspath(os.path.join(work, corner))
    head = header(folder, corner)
    cells = transistor_netlist(folder, design)
    model = model_netlist(folder, params, osdi_path)
    spans_v, notes = transistor_spans(os.path.join(folder, "spans"), head, cells, corner, design["body_tie"])
    spans_v = {name: spans_v[name] for name in spans}
    transistor = run_check_deck(os.path.join(folder, "transistor"), head, cells, spans_v, design["body_tie"], corner)
    va = run_check_deck(os.path.join(folder, "model"), head, model, spans_v, design["body_tie"], corner)
    return {"corner": corner, "spans_v": spans_v, "transistor": transistor, "model": va, "notes": notes}


def compare(result: dict) -> list[dict]:
    """One line a span: each figure of both netlists, its error and whether it meets the issue's limit."""
    lines = []
    for name, span in result["spans_v"].items():
        t, m = result["transistor"][name], result["model"][name]
        fc_pct = (m["fc_hz"] / t["fc_hz"] - 1) * 100
        noise_db = 10 * math.log10(m["noise_v2"] / t["noise_v2"])
        a2_pct = (m["a2pct_v"] / t["a2pct_v"] - 1) * 100
        lines.append({"corner": result["corner"], "span": name, "span_v": span,
                      "fc_t_hz": t["fc_hz"], "fc_m_hz": m["fc_hz"], "fc_pct": fc_pct,
                      "fc_met": abs(fc_pct) <= FC_LIMIT_PCT,
                      "noise_t_uv": math.sqrt(t["noise_v2"]) * 1e6, "noise_m_uv": math.sqrt(m["noise_v2"]) * 1e6,
                      "noise_db": noise_db, "noise_met": abs(noise_db) <= NOISE_LIMIT_DB,
                      "a2_t_mv": t["a2pct_v"] * 1e3, "a2_m_mv": m["a2pct_v"] * 1e3, "a2_pct": a2_pct,
                      "a2_met": abs(a2_pct) <= A2PCT_LIMIT_PCT,
                      "isum_t_a": t["isum_a"], "isum_m_a": m["isum_a"], "vo_t_v": t["vo_v"], "vo_m_v": m["vo_v"]})
    return lines


def missed_count(lines: list[dict]) -> int:
    return sum(not r[k] for r in lines for k in ("fc_met", "noise_met", "a2_met"))


def _mark(met: bool) -> str:
    return "met" if met else "MISSED"


def table_text(lines: list[dict]) -> str:
    out = [f"Verilog-A view against the transistor netlist: fc within {FC_LIMIT_PCT:g}%, noise 1 Hz to 100 kHz within "
           f"{NOISE_LIMIT_DB:g} dB, a2pct within {A2PCT_LIMIT_PCT:g}% (issue 14, item 3)",
           f"{'corner':8} {'span':6} {'span_v':>7} | {'fc_hz tr':>10} {'model':>10} {'err%':>8} {'':6} | "
           f"{'noise_uv tr':>11} {'model':>8} {'err_dB':>7} {'':6} | {'a2pct_mv tr':>11} {'model':>8} {'err%':>7} {'':6}"
           f" | {'Isum_a tr':>10} {'model':>10} | {'Vo_v tr':>7} {'model':>7}"]
    for r in lines:
        out.append(f"{r['corner']:8} {SPAN_TITLES[r['span']]:6} {r['span_v']:7.4f} | {r['fc_t_hz']:10.4g} "
                   f"{r['fc_m_hz']:10.4g} {r['fc_pct']:+8.1f} {_mark(r['fc_met']):6} | {r['noise_t_uv']:11.2f} "
                   f"{r['noise_m_uv']:8.2f} {r['noise_db']:+7.2f} {_mark(r['noise_met']):6} | {r['a2_t_mv']:11.3f} "
                   f"{r['a2_m_mv']:8.3f} {r['a2_pct']:+7.1f} {_mark(r['a2_met']):6} | {r['isum_t_a']:10.4g} "
                   f"{r['isum_m_a']:10.4g} | {r['vo_t_v']:7.4f} {r['vo_m_v']:7.4f}")
    for key, unit, what in (("fc_pct", "%", "fc"), ("noise_db", " dB", "noise"), ("a2_pct", "%", "a2pct")):
        worst = max(lines, key=lambda r: abs(r[key]))
        out.append(f"worst {what}: {worst[key]:+.2f}{unit} ({worst['corner']}, {SPAN_TITLES[worst['span']]} span)")
    figures = 3 * len(lines)
    missed = missed_count(lines)
    out.append(f"va-check: {figures - missed} of {figures} figures met, {missed} MISSED")
    return "\n".join(out) + "\n"


def csv_text(lines: list[dict]) -> str:
    keys = list(lines[0])
    rows = [",".join(keys)]
    for r in lines:
        rows.append(",".join(f"{r[k]:.6g}" if isinstance(r[k], float) else str(r[k]) for k in keys))
    return "\n".join(rows) + "\n"


def check(osdi_path: str, work: str, corners=CHECK_CORNERS, jobs: int = 1) -> tuple[list[dict], list[str]]:
    """The check at each corner (corners in parallel, each launch one thread): its table lines and notes."""
    osdi_path = os.path.abspath(osdi_path)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda c: check_corner(c, osdi_path, work), corners))
    lines, notes = [], []
    for result in results:
        lines += compare(result)
        notes += [f"{result['corner']}: {note}" for note in result["notes"]]
        for side in ("transistor", "model"):
            for name, fig in result[side].items():
                notes += [f"{result['corner']} {side} {name}: {note}" for note in fig["notes"]]
    return lines, notes


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.vamodel", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    p_params = sub.add_parser("params", help="write the model's parameters per corner")
    p_params.add_argument("--out", default=os.path.relpath(PARAMS_CSV, ROOT))
    p_check = sub.add_parser("check", help="the model against the transistor netlist; prints the table")
    p_check.add_argument("--osdi", required=True)
    p_check.add_argument("--work", default="build/va_check")
    p_check.add_argument("--jobs", type=int, default=len(CHECK_CORNERS))
    args = parser.parse_args(argv)
    try:
        if args.command == "params":
            print(f"wrote {write_params(args.out)}")
            return 0
        lines, notes = check(args.osdi, args.work, jobs=args.jobs)
    except (VaModelError, tables.TableError, spice.SpiceError, benches.BenchError, ValueError, OSError) as why:
        print(f"vamodel: error: {why}", file=sys.stderr)
        return 2
    text = table_text(lines)
    with open(os.path.join(args.work, "va_check.csv"), "w", encoding="utf-8") as stream:
        stream.write(csv_text(lines))
    print(text, end="")
    for note in notes:
        print(f"note: {note}")
    return 0 if missed_count(lines) == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

"""The generator of the Verilog-A view's parameters and source.

    python3 -m peak_range.vagen params [--runs build/process_data/runs] [--out views/gmc_integrator_params.csv]
                                       [--work build/vagen] [--jobs N]
    python3 -m peak_range.vagen va [--out views/gmc_integrator.va]

`params` writes each corner's row of the view's parameters (peak_range.vamodel.PARAM_NAMES):

- the law: at each body bias of the characterisation, ln I of one finger of the design's geometry
  against Vgs from its gate sweep at Vds 0.5 V (peak_range.tables.load_device_sweeps), as a
  Chebyshev series fitted on every second point of the sweep (10 mV) up to VGS_HI_V, of the
  channel's current: the sweep less its floor (leakage and gmin, the first point's current less its
  channel share, the local slope over the sweep's steepest). Below the lowest gate bias above which
  the channel's current stays FLOOR_RATIO over the floor and the sweep FLOOR_RATIO over its least, the fit takes the channel's straight line
  in ln I, at the slope of its first EDGE_V above that bias. lambda comes from the drain sweep;
- the node capacitance against span: cgg, cgd, cdg and cdd of both devices and both drains'
  junctions (capbd) at the .op of the transistor netlist at each grid span, one ngspice launch a
  corner, and the MiM at the corner's passive corner;
- the noise factor: the transistor's channel noise (the .id terms of its .noise) at the 1 kHz span,
  less the shot part of vamodel.white_density, over its gm-based part, with each device's
  r = (gm + gmbs + gds) Ut / I from the same .op;
- flicker kf I^2/f^af from data/flicker.csv, scaled as the sizing scales it.

`va` writes the Verilog-A source. Its shape (the series' length, the spline's fixed weights, the span
grid) follows peak_range.vamodel; its numbers per corner come from the parameter table.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import sys

import numpy as np
from numpy.polynomial import chebyshev

from peak_range import characterise as ch, physics, sizing, spice, study, tables, vamodel
from peak_range.layout import primitives

FLOOR_RATIO = 10.0
EDGE_V = 0.03
# a fit that misses the sweep's other points by more than this (in ln I) stops the generator
FIT_LIMIT = 0.02
LAMBDA_VDS_V = (0.1, 1.0)
NOISE_FACTOR_RANGE = (0.2, 10.0)
DEFAULT_RUNS = os.path.join(vamodel.ROOT, "build", "process_data", "runs")


class GeneratorError(RuntimeError):
    """A sweep, a table or an ngspice run cannot give the parameters."""


# ---- The law from the sweeps ----------------------------------------------------

def device_index(kind: str, w_um: float, l_um: float) -> int:
    for dev in ch.devices():
        if dev["kind"] == kind and dev["w_um"] == w_um and dev["l_um"] == l_um:
            return dev["index"]
    raise GeneratorError(f"no characterised {kind} W {w_um:g} L {l_um:g}")


def node_fit(vgs_v: np.ndarray, current_a: np.ndarray) -> tuple[np.ndarray, float, float, float]:
    """(Chebyshev terms, the floor's edge, the floor, the worst miss in ln I at the sweep's points between the
    fit's above the edge)."""
    vgs = np.asarray(vgs_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if vgs.shape != current.shape or not np.all(current > 0):
        raise GeneratorError("a gate sweep needs positive currents at every gate bias")
    if abs(vgs[0] - vamodel.VGS_LO_V) > 1e-9 or vgs[-1] < vamodel.VGS_HI_V:
        raise GeneratorError(f"the gate sweep {vgs[0]:g} to {vgs[-1]:g} V does not span the series' "
                             f"{vamodel.VGS_LO_V:g} to {vamodel.VGS_HI_V:g} V")
    slopes = np.gradient(np.log(current), vgs)
    peak = float(slopes[vgs <= VGS_TOP_SEARCH_V].max())
    # the floor: the sweep's first point, less its own channel share (local over the peak slope)
    leak = current[0] * min(max(1 - slopes[0] / peak, 0.0), 1.0)
    channel = current - leak
    low = ((channel < FLOOR_RATIO * leak) | (current < FLOOR_RATIO * current.min())) & (vgs < VGS_TOP_SEARCH_V)
    first = int(np.flatnonzero(low)[-1]) + 1 if low.any() else 0
    ln_i = np.log(np.where(channel > 0, channel, current))
    edge = (vgs >= vgs[first] - 1e-9) & (vgs <= vgs[first] + EDGE_V + 1e-9)
    slope = float(np.polyfit(vgs[edge], ln_i[edge], 1)[0])
    ln_i[:first] = ln_i[first] + slope * (vgs[:first] - vgs[first])
    inside = np.flatnonzero(vgs <= vamodel.VGS_HI_V + 1e-9)
    x = vamodel.gate_x(vgs)
    fit_points = inside[inside % 2 == 0]
    other_points = inside[(inside % 2 == 1) & (inside >= first)]
    terms = chebyshev.chebfit(x[fit_points], ln_i[fit_points], vamodel.CHEBYSHEV_TERMS - 1)
    miss = float(np.max(np.abs(chebyshev.chebval(x[other_points], terms) - ln_i[other_points])))
    return terms, float(vgs[first]), float(leak), miss


VGS_TOP_SEARCH_V = 0.8


def drain_lambda(vds_v: np.ndarray, current_a: np.ndarray, ut_v: float) -> float:
    """lambda of (1 + lambda (Vds - 0.5 V)) past the exponential edge, least squares through Vds 0.5 V."""
    vds = np.asarray(vds_v, dtype=float)
    at_ref = float(np.interp(vamodel.VDS_TABLE_V, vds, current_a))
    use = (vds >= LAMBDA_VDS_V[0] - 1e-9) & (vds <= LAMBDA_VDS_V[1] + 1e-9)
    shape = (1 - np.exp(-vds[use] / ut_v)) / (1 - math.exp(-vamodel.VDS_TABLE_V / ut_v))
    ratio = np.asarray(current_a)[use] / at_ref / shape - 1
    dv = vds[use] - vamodel.VDS_TABLE_V
    return float(np.sum(ratio * dv) / np.sum(dv * dv))


def law_parameters(sweeps: dict, corner: str, design: dict) -> tuple[dict, float]:
    """The law's parameters at one corner and its worst fit miss."""
    if corner not in sweeps:
        raise GeneratorError(f"no characterisation sweeps for corner {corner}")
    temp_c = {c: t for c, _, t in ch.CORNERS}[corner]
    ut_v = physics.ut(physics.kelvin(temp_c))
    s = sweeps[corner]
    out, worst = {"ut_v": ut_v}, 0.0
    for side, kind in vamodel.SIDES:
        device = design[f"m{side}"]
        index = device_index(kind, device["finger_w_um"], device["l_um"])
        out[f"fingers_{side}"] = float(device["fingers"])
        out[f"lambda_{side}_per_v"] = drain_lambda(s["vds_v"], s["drain_a"][:, index], ut_v)
        for j, gate in enumerate(s["gate_a"]):
            try:
                terms, _edge_v, _leak_a, miss = node_fit(s["vgs_v"], gate[:, index])
            except GeneratorError as why:
                raise GeneratorError(f"{corner} {kind} Vsb {vamodel.VSB_NODES_V[j]:g} V: {why}") from None
            if miss > FIT_LIMIT:
                raise GeneratorError(f"{corner} {kind} Vsb {vamodel.VSB_NODES_V[j]:g} V: the series misses the sweep "
                                     f"by {miss:.3g} in ln I (limit {FIT_LIMIT:g})")
            worst = max(worst, miss)
            for k, term in enumerate(terms):
                out[f"cheb_{side}_{j}_{k}"] = float(term)
    return out, worst


def flicker_parameters(flicker: dict, corner: str, design: dict) -> dict:
    out = {}
    for side, kind in vamodel.SIDES:
        device = design[f"m{side}"]
        if not any(c == corner and k == kind for (c, k, _l) in flicker):
            raise tables.TableError(f"no flicker run for {corner} {kind}")
        # at 1 A the scaling's I^2 is 1: the coefficient of I^2
        out[f"kf_{side}_per_hz"], out[f"af_{side}"] = sizing.flicker_a2_hz_1hz(
            flicker, corner, kind, device["l_um"], device["finger_w_um"] * device["fingers"], 1.0)
    return out


# ---- Capacitance and noise from the transistor netlist ------------------------------

OP_QUANTITIES = ("cgg", "cgd", "cdg", "cdd", "capbd")
NOISE_QUANTITIES = ("id", "gm", "gmbs", "gds")


def op_deck(header_path: str, netlist_path: str, tie: str, spans_v, khz_span_v: float, corner: str) -> str:
    """The capacitances at each grid span's .op, then .op and .noise at the 1 kHz span (unity feedback)."""
    lines = [f"* Node capacitance and channel noise of gmc_integrator at {corner} (body tie {tie})",
             "* Written by peak_range.vagen.op_deck: x1 in unity feedback, an AC current into OUT.",
             f'.include "{header_path}"', f'.include "{netlist_path}"',
             "vvn vn 0 dc 0", "vvp vp 0 dc 1", "vvnw vnw 0 dc 1",
             "x1 out out vp vn vnw 0 gmc_integrator", "iac 0 out dc 0 ac 1",
             ".control", "set num_threads=1", "set numdgt=10"]

    def rails(span_v):
        r = study.rails_at(tie, span_v)
        return [f"alter vvn dc = {r.vn:.9g}", f"alter vvp dc = {r.vp:.9g}", f"alter vvnw dc = {r.vnw:.9g}"]

    for k, span_v in enumerate(spans_v):
        lines += [f"* grid span {span_v:g} V"] + rails(span_v) + ["op"]
        for side, instance in vamodel.DEVICE_INSTANCES.items():
            for q in OP_QUANTITIES:
                lines += [f"let s{k}_{side}_{q} = @{instance}[{q}]", f"print s{k}_{side}_{q}"]
        lines.append("destroy all")
    lines += [f"* the 1 kHz span, {khz_span_v:.9g} V"] + rails(khz_span_v) + ["op", "let khz_vo = v(out)", "print khz_vo"]
    for side, instance in vamodel.DEVICE_INSTANCES.items():
        for q in NOISE_QUANTITIES:
            lines += [f"let khz_{side}_{q} = @{instance}[{q}]", f"print khz_{side}_{q}"]
    lines += ["destroy all", "noise v(out) iac dec 1 1e3 1e4 1", "setplot previous",
              "let gain2 = onoise_spectrum^2/inoise_spectrum^2"]
    for side, instance in vamodel.DEVICE_INSTANCES.items():
        lines += [f"let sid = onoise.{instance}.id^2/gain2", f"let khz_{side}_sid = sid[1]", f"print khz_{side}_sid"]
    lines += ["destroy all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _value(run: spice.Run, name: str) -> float:
    try:
        return run.value(name)
    except spice.SpiceError as why:
        raise GeneratorError(str(why)) from None


def capacitance_parameters(run: spice.Run, points: int = vamodel.SPAN_POINTS) -> dict:
    """Each grid span's cgg, cgd, cdg of both devices, and their cdd with both drains' junctions (capbd)."""
    out = {}
    for k in range(points):
        for kind in vamodel.CAP_KINDS:
            total = sum(_value(run, f"s{k}_{side}_{kind}") for side in vamodel.DEVICE_INSTANCES)
            if kind == "cdd":
                total += sum(_value(run, f"s{k}_{side}_capbd") for side in vamodel.DEVICE_INSTANCES)
            out[f"{kind}_{k}_f"] = total
    return out


def noise_factor(run: spice.Run, ut_v: float) -> float:
    """The factor of the gm-based part that gives the transistor's channel noise at the 1 kHz span."""
    q = physics.ELECTRON_CHARGE_C
    measured, shot, gm_based = 0.0, 0.0, 0.0
    for side in vamodel.DEVICE_INSTANCES:
        current_a = abs(_value(run, f"khz_{side}_id"))
        gms = sum(_value(run, f"khz_{side}_{name}") for name in ("gm", "gmbs", "gds"))
        r = min(gms * ut_v / current_a, 1.0)
        measured += _value(run, f"khz_{side}_sid")
        shot += 2 * q * current_a * r * r
        gm_based += 2 * q * current_a * r * (1 - r * r)
    if not gm_based > 0:
        raise GeneratorError("both devices are in weak inversion at the 1 kHz span: the factor is not defined")
    factor = (measured - shot) / gm_based
    if not NOISE_FACTOR_RANGE[0] <= factor <= NOISE_FACTOR_RANGE[1]:
        raise GeneratorError(f"the noise factor {factor:.3g} lies outside {NOISE_FACTOR_RANGE}")
    return factor


def transistor_parameters(corner: str, design: dict, ut_v: float, work: str) -> dict:
    """Capacitances, MiM and the noise factor from the corner's own ngspice runs (two launches)."""
    folder = os.path.abspath(os.path.join(work, corner))
    head = vamodel.header(folder, corner)
    cells = vamodel.transistor_netlist(folder, design)
    try:
        spans_v, _ = vamodel.transistor_spans(os.path.join(folder, "spans"), head, cells, corner, design["body_tie"])
        run = spice.run(op_deck(head, cells, design["body_tie"], vamodel.GRID_SPANS_V, spans_v["khz"], corner),
                        os.path.join(folder, "op"), "op")
    except (spice.SpiceError, vamodel.VaModelError, study.StudyError) as why:
        raise GeneratorError(f"{corner}: {why}") from None
    out = capacitance_parameters(run)
    out["mim_f"] = primitives.mim_capacitance_f(design["ci"]["w_um"], design["ci"]["l_um"], ch.PASSIVE[corner])
    out["noise_factor"] = noise_factor(run, ut_v)
    return out


def corner_parameters(corner: str, design: dict, sweeps: dict, flicker: dict, work: str) -> tuple[dict, float]:
    known = {name: (process, temp_c) for name, process, temp_c in ch.CORNERS}
    if corner not in known:
        raise GeneratorError(f"corner {corner!r} is not one of the specification's: {', '.join(known)}")
    row = {"corner": corner, "process": known[corner][0], "temp_c": known[corner][1]}
    law, worst = law_parameters(sweeps, corner, design)
    row.update(law)
    row.update(flicker_parameters(flicker, corner, design))
    row.update(transistor_parameters(corner, design, law["ut_v"], work))
    return row, worst


def all_parameters(runs: str, work: str, jobs: int = 1, design_path: str = vamodel.DESIGN,
                   data_folder: str = os.path.join(vamodel.ROOT, "data")) -> tuple[list[dict], float]:
    design = vamodel.read_design(design_path)
    sweeps = tables.load_device_sweeps(runs)
    flicker = sizing.load_flicker(os.path.join(data_folder, "flicker.csv"))
    corners = [c for c, _, _ in ch.CORNERS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        done = list(pool.map(lambda c: corner_parameters(c, design, sweeps, flicker, work), corners))
    return [row for row, _ in done], max(worst for _, worst in done)


# ---- The Verilog-A source ---------------------------------------------------------

def _sum_text(terms: list[tuple[float, str]]) -> str:
    parts = []
    for weight, name in terms:
        if weight == 0:
            continue
        if weight == 1:
            parts.append(f"+ {name}")
        elif weight == -1:
            parts.append(f"- {name}")
        else:
            parts.append(f"{'+' if weight > 0 else '-'} {abs(weight):.17g} * {name}")
    text = " ".join(parts) if parts else "0.0"
    return text[2:] if text.startswith("+ ") else text


def _wrap(text: str, indent: str, width: int = 110) -> list[str]:
    words, lines, line = text.split(" "), [], indent
    for word in words:
        if len(line) + len(word) + 1 > width and line.strip():
            lines.append(line.rstrip())
            line = indent + "    "
        line += word + " "
    lines.append(line.rstrip())
    return lines


def _number(x: float) -> str:
    return repr(float(x)) if x >= 0 else f"({float(x)!r})"


def _minus(name: str, x: float) -> str:
    """(name - x) with the sign folded in."""
    return f"({name} - {_number(x)})" if x >= 0 else f"({name} + {_number(-x)})"


def va_text() -> str:
    n_terms = vamodel.CHEBYSHEV_TERMS
    nodes = vamodel.VSB_NODES_V
    cubics = vamodel.spline_cubics(nodes)
    first, last = vamodel.spline_ends(nodes)
    c_names = [f"c{k}" for k in range(n_terms)]
    out = [f"// Generated by `{vamodel.VA_GENERATOR}` (peak_range/vagen.py); do not edit.",
           "// gmc_integrator: a behavioural view of the subthreshold transconductance-C integrator on sky130A.",
           "// Parameters per corner: views/gmc_integrator_params.csv (`python3 -m peak_range.vagen params`).",
           "//",
           "// Two devices between the block's ports. MN: drain OUT, gate IN, source VN, body VSUB. MP: drain OUT,",
           "// gate IN, source VP, body VNW, its voltages mirrored. Each finger carries",
           f"//   I = exp(F(Vgs, Vsb)) (1 - exp(-Vds/Ut)) / (1 - exp(-{vamodel.VDS_TABLE_V:g}/Ut)) "
           f"(1 + lambda (Vds - {vamodel.VDS_TABLE_V:g}))",
           f"// F is ln I of the characterisation's gate sweeps at Vds {vamodel.VDS_TABLE_V:g} V: a Chebyshev series "
           f"in Vgs at each Vsb of",
           f"// {', '.join(f'{v:g}' for v in nodes)} V (straight beyond {vamodel.VGS_LO_V:g} and {vamodel.VGS_HI_V:g} V), "
           "a natural cubic spline in Vsb",
           "// (straight beyond the outer nodes). A negative Vds swaps source and drain.",
           "//",
           "// Capacitance: cgg and cgd at IN, cdg and cdd (with the drains' junctions) and the MiM at OUT, to VSUB,",
           f"// from the transistor netlist's .op at spans {vamodel.GRID_SPANS_V[0]:g} to {vamodel.GRID_SPANS_V[-1]:g} V "
           f"by {vamodel.SPAN_STEP_V:g} V,",
           "// linear in the span V(VP, VN) between them. Noise: each device's channel noise",
           "// 2 q I (r^2 + noise_factor r (1 - r^2)), r = gms Ut / I at most 1, and flicker kf I^2 / f^af.",
           "// Compile with `make osdi` (OpenVAF, generic target CPU).",
           "",
           '`include "disciplines.vams"',
           '`include "constants.vams"',
           "",
           f"module {vamodel.MODULE}(IN, OUT, VP, VN, VNW, VSUB);",
           "    inout IN, OUT, VP, VN, VNW, VSUB;",
           "    electrical IN, OUT, VP, VN, VNW, VSUB;",
           ""]
    for name in vamodel.PARAM_NAMES:
        if name == "ut_v":
            out.append("    parameter real ut_v = 0.0258649 from (0:inf);")
        elif name.startswith("fingers_"):
            out.append(f"    parameter real {name} = 1.0 from (0:inf);")
        elif name in ("af_n", "af_p"):
            out.append(f"    parameter real {name} = 1.0 from (0:inf);")
        elif name.startswith(("kf_", "mim_", "cdd_", "cgg_")):
            out.append(f"    parameter real {name} = 0.0 from [0:inf);")
        elif name == "noise_factor":
            out.append(f"    parameter real {name} = 1.0 from [0:inf);")
        else:
            out.append(f"    parameter real {name} = 0.0;")
    # the series
    span = vamodel.VGS_HI_V - vamodel.VGS_LO_V
    out += ["", f"    // one node's ln I: the Chebyshev sum on [{vamodel.VGS_LO_V:g}, {vamodel.VGS_HI_V:g}] V, straight "
            "beyond either end",
            f"    analog function real series;", f"        input v, {', '.join(c_names)};",
            f"        real v, {', '.join(c_names)};", "        real x, b0, b1, b2;", "        begin",
            f"            x = (2.0 * v - {_number(vamodel.VGS_LO_V + vamodel.VGS_HI_V)}) / {_number(span)};",
            "            if (x > 1.0)"]
    top = _sum_text([(1, c) for c in c_names])
    top_slope = _sum_text([(k * k, c) for k, c in enumerate(c_names)])
    bottom = _sum_text([((-1) ** k, c) for k, c in enumerate(c_names)])
    bottom_slope = _sum_text([((-1) ** (k + 1) * k * k, c) for k, c in enumerate(c_names)])
    out += _wrap(f"series = {top} + ({top_slope}) * (x - 1.0);", "                ")
    out += ["            else if (x < -1.0)"]
    out += _wrap(f"series = {bottom} + ({bottom_slope}) * (x + 1.0);", "                ")
    out += ["            else begin", "                b1 = 0.0;", "                b2 = 0.0;"]
    for k in range(n_terms - 1, 0, -1):
        out += [f"                b0 = c{k} + 2.0 * x * b1 - b2;", "                b2 = b1;", "                b1 = b0;"]
    out += ["                series = c0 + x * b1 - b2;", "            end", "        end", "    endfunction"]
    # the spline weights
    for j in range(len(nodes)):
        out += ["", f"    // node {j}'s weight in the spline through Vsb = {', '.join(f'{v:g}' for v in nodes)} V",
                f"    analog function real weight{j};", "        input vsb;", "        real vsb;", "        begin"]
        out.append(f"            if (vsb <= {_number(nodes[0])})")
        out.append(f"                weight{j} = {_number(j == 0)} + {_number(first[j])} * {_minus('vsb', nodes[0])};")
        for i in range(len(nodes) - 1):
            a, b, c, d = cubics[i, j]
            t = _minus("vsb", nodes[i])
            out.append(f"            else if (vsb < {_number(nodes[i + 1])})")
            out.append(f"                weight{j} = {_number(a)} + {t} * ({_number(b)} + {t} * ({_number(c)} + {t} * "
                       f"{_number(d)}));")
        out.append("            else")
        out.append(f"                weight{j} = {_number(j == len(nodes) - 1)} + {_number(last[j])} * "
                   f"{_minus('vsb', nodes[-1])};")
        out += ["        end", "    endfunction"]
    # the span table
    ys = [f"y{k}" for k in range(vamodel.SPAN_POINTS)]
    out += ["", f"    // linear in u between {vamodel.SPAN_POINTS} points a step apart from 0; the end values beyond",
            "    analog function real span_table;", f"        input u, {', '.join(ys)};", f"        real u, {', '.join(ys)};",
            "        begin", "            if (u <= 0.0)", "                span_table = y0;"]
    for k in range(vamodel.SPAN_POINTS - 1):
        out += [f"            else if (u < {k + 1}.0)", f"                span_table = y{k} + (u - {k}.0) * (y{k + 1} - y{k});"]
    out += ["            else", f"                span_table = y{vamodel.SPAN_POINTS - 1};", "        end", "    endfunction"]
    # the analog block
    out += ["", "    real vds_n, vgs_n, vsb_n, sign_n, ln_n, i_n, gms_n, r_n, s_n;",
            "    real vds_p, vgs_p, vsb_p, sign_p, ln_p, i_p, gms_p, r_p, s_p;",
            "    real span_u, cgg, cgd, cdg, cdd;", "", "    analog begin"]
    for side, drain, gate, source, body, mirror in (("n", "OUT", "IN", "VN", "VSUB", False),
                                                    ("p", "OUT", "IN", "VP", "VNW", True)):
        def v(a, b):
            return f"V({b}, {a})" if mirror else f"V({a}, {b})"
        out += [f"        // M{side.upper()}" + (", its voltages mirrored" if mirror else ""),
                f"        if ({v(drain, source)} >= 0.0) begin",
                f"            vds_{side} = {v(drain, source)};", f"            vgs_{side} = {v(gate, source)};",
                f"            vsb_{side} = {v(source, body)};", f"            sign_{side} = 1.0;",
                "        end else begin",
                f"            vds_{side} = {v(source, drain)};", f"            vgs_{side} = {v(gate, drain)};",
                f"            vsb_{side} = {v(drain, body)};", f"            sign_{side} = -1.0;", "        end"]
        terms = []
        for j in range(len(nodes)):
            coefficients = ", ".join(f"cheb_{side}_{j}_{k}" for k in range(n_terms))
            terms.append(f"weight{j}(vsb_{side}) * series(vgs_{side}, {coefficients})")
        out += _wrap(f"ln_{side} = " + " + ".join(terms) + ";", "        ")
        out += _wrap(f"i_{side} = sign_{side} * fingers_{side} * limexp(ln_{side}) * (1.0 - limexp(-vds_{side} / ut_v))"
                     f" / (1.0 - exp(-{_number(vamodel.VDS_TABLE_V)} / ut_v)) * (1.0 + lambda_{side}_per_v * (vds_{side} - "
                     f"{_number(vamodel.VDS_TABLE_V)}));", "        ")
    out += ["", "        // r = gms Ut / I, gms the source transconductance of the source in use",
            "        if (V(OUT, VN) >= 0.0)", "            gms_n = -ddx(i_n, V(VN));", "        else",
            "            gms_n = ddx(i_n, V(OUT));",
            "        if (V(VP, OUT) >= 0.0)", "            gms_p = ddx(i_p, V(VP));", "        else",
            "            gms_p = -ddx(i_p, V(OUT));"]
    for side in ("n", "p"):
        out += [f"        if (abs(i_{side}) > 1e-30)", f"            r_{side} = min(max(gms_{side} * ut_v / abs(i_{side}), 0.0), 1.0);",
                "        else", f"            r_{side} = 1.0;",
                f"        s_{side} = 2.0 * `P_Q * abs(i_{side}) * (r_{side} * r_{side} + noise_factor * r_{side} * "
                f"(1.0 - r_{side} * r_{side}));"]
    out += ["", "        I(OUT, VN) <+ i_n;", "        I(VP, OUT) <+ i_p;",
            '        I(OUT, VN) <+ white_noise(s_n, "channel_n");', '        I(VP, OUT) <+ white_noise(s_p, "channel_p");',
            '        I(OUT, VN) <+ flicker_noise(kf_n_per_hz * i_n * i_n, af_n, "flicker_n");',
            '        I(VP, OUT) <+ flicker_noise(kf_p_per_hz * i_p * i_p, af_p, "flicker_p");', "",
            "        // node capacitance against the span",
            f"        span_u = (V(VP, VN) - {_number(vamodel.SPAN_START_V)}) / {_number(vamodel.SPAN_STEP_V)};"]
    for kind in vamodel.CAP_KINDS:
        out += _wrap(f"{kind} = span_table(span_u, " + ", ".join(f"{kind}_{k}_f" for k in range(vamodel.SPAN_POINTS)) + ");",
                     "        ")
    out += ["        I(IN, VSUB) <+ ddt(cgg * V(IN, VSUB) + cgd * V(OUT, VSUB));",
            "        I(OUT, VSUB) <+ ddt(cdg * V(IN, VSUB) + (cdd + mim_f) * V(OUT, VSUB));", "    end", "endmodule"]
    return "\n".join(out) + "\n"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.vagen", description=__doc__.split("\n")[0])
    sub = parser.add_subparsers(dest="command", required=True)
    p_params = sub.add_parser("params", help="write the view's parameters per corner")
    p_params.add_argument("--runs", default=os.path.relpath(DEFAULT_RUNS, vamodel.ROOT))
    p_params.add_argument("--out", default=os.path.relpath(vamodel.PARAMS_CSV, vamodel.ROOT))
    p_params.add_argument("--work", default="build/vagen")
    p_params.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    p_va = sub.add_parser("va", help="write the Verilog-A source")
    p_va.add_argument("--out", default=os.path.relpath(vamodel.VA_SOURCE, vamodel.ROOT))
    args = parser.parse_args(argv)
    try:
        if args.command == "va":
            text = va_text()
        else:
            rows, worst = all_parameters(args.runs, args.work, args.jobs)
            text = vamodel.params_text(rows)
    except (GeneratorError, vamodel.VaModelError, tables.TableError, spice.SpiceError, ValueError, OSError) as why:
        print(f"vagen: error: {why}", file=sys.stderr)
        return 2
    folder = os.path.dirname(os.path.abspath(args.out))
    os.makedirs(folder, exist_ok=True)
    with open(args.out, "w", encoding="utf-8") as stream:
        stream.write(text)
    if args.command == "params":
        print(f"vagen: wrote {args.out}: {len(rows)} corners, worst series miss {worst:.4f} in ln I")
    else:
        print(f"vagen: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The Verilog-A view held against the transistor netlist at every corner.

    python3 -m peak_range.vacheck --osdi build/osdi/gmc_integrator.osdi [--work build/va_check] [--jobs N]

At each of the specification's 15 corners the floor span and the 1 kHz span are found on the
transistor netlist by the ac bench's own deck (peak_range.vamodel.transistor_spans). Both netlists
then go through one deck at the floor, 0.4 V, the 1 kHz span, 0.8 V and 1.0 V, with the same header:
the operating point, the response (fc, -3 dB from 1 mHz, swept to 10 GHz), the output noise from
1 Hz to 100 kHz, and the held-output transfer Vo -+ 200 mV (a2pct). Every launch is one thread in its
own folder, gmin 1e-16 S, on the kit's combined library; the corners run side by side.

The noise reference is the transistor's .noise, except where the kit's channel noise is clamped:
BSIM4's tnoimod 1 density 4kT m ((beta gs + gds)^2 - theta^2 (gs + gds)^2) / IdovVds (gs = gm + gmbs
of one finger) takes IdovVds = Id / Vdseff of one finger at 1e-9 S at least, so below it the density
falls as Id^2 and under shot noise. Where either device is clamped the reference is the shot-noise
hand calculation: the transistor's own output spectrum with its two channel terms replaced by
2 q (In + Ip) through its own transfer (the spectrum over the input-referred one), integrated as
ngspice integrates (power law between points). The transistor's .noise is printed beside it, and at
each corner's floor the clamp's own hand calculation beside the .noise's channel terms.

The limits: fc within 5%, noise within 0.5 dB, a2pct within 5%. A figure past them is MISSED and the
command exits 1.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import re
import sys
import time

import numpy as np

from peak_range import benches, characterise as ch, distortion, physics, spice, study, vamodel

SPANS = ("floor", "s04", "khz", "s08", "top")
SPAN_TITLES = {"floor": "floor", "s04": "0.4 V", "khz": "1 kHz", "s08": "0.8 V", "top": "1.0 V"}
FIXED_SPANS_V = {"s04": 0.4, "s08": 0.8, "top": 1.0}
FC_LIMIT_PCT = 5.0
NOISE_LIMIT_DB = 0.5
A2PCT_LIMIT_PCT = 5.0
SWEEP_HALF_V, SWEEP_STEP_V = benches.SWEEP_HALF_V, benches.SWEEP_STEP_V
NOISE_BAND_HZ = benches.NOISE_BAND_HZ
# the response to 10 GHz, as the study sweeps it
F_STOP_HZ = 1e10
# the kit's floor on IdovVds, S (BSIM4 b4ld.c)
IDOVVDS_FLOOR_S = 1e-9
# ngspice's own integral of the spectrum and ours must agree this closely
INTEGRAL_MATCH = 1e-3
OP_QUANTITIES = ("id", "gm", "gmbs", "gds", "vdseff")
SHOWMOD = re.compile(r"^\s*(rnoia|rnoib)\s+(\S+)\s*$")


class CheckError(RuntimeError):
    """A check run failed or printed what cannot be read."""


# ---- The deck -----------------------------------------------------------------

def check_deck(header_path: str, netlist_path: str, spans_v: dict, tie: str, corner: str, transistor: bool) -> str:
    """One deck for either netlist: at each span, op, the response, the band noise and the held transfer."""
    lines = [f"* Verilog-A check of gmc_integrator at {corner}: one netlist at the spans given (body tie {tie})",
             "* Written by peak_range.vacheck.check_deck; the same deck for the transistor netlist and the model.",
             "* x1 in unity feedback (IN and OUT one net) with an AC current into OUT; x2 has OUT held at Vo by vhold",
             "* and IN swept about Vo by vin.",
             f'.include "{header_path}"', f'.include "{netlist_path}"',
             "vvn vn 0 dc 0", "vvp vp 0 dc 1", "vvnw vnw 0 dc 1",
             "x1 out out vp vn vnw 0 gmc_integrator", "iac 0 out dc 0 ac 1",
             "* x2 has rails of its own, so that x1's rail currents are x1's Isum.",
             "vvn2 vn2 0 dc 0", "vvp2 vp2 0 dc 1", "vvnw2 vnw2 0 dc 1",
             "x2 in held vp2 vn2 vnw2 0 gmc_integrator", "vin in 0 dc 0", "vhold held 0 dc 0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10"]
    if transistor:
        for side, instance in vamodel.DEVICE_INSTANCES.items():
            lines += [f"echo showmod {side}", f"showmod {instance} : rnoia rnoib"]
    lines += ["setplot const", "let vo = 0", "let lo_v = 0", "let hi_v = 0"]
    for name, span in spans_v.items():
        r = study.rails_at(tie, span)
        lines += [f"* {name}: span {span:.9g} V",
                  f"alter vvn dc = {r.vn:.9g}", f"alter vvp dc = {r.vp:.9g}", f"alter vvnw dc = {r.vnw:.9g}",
                  f"alter vvn2 dc = {r.vn:.9g}", f"alter vvp2 dc = {r.vp:.9g}", f"alter vvnw2 dc = {r.vnw:.9g}",
                  "alter vin dc = 0", "alter vhold dc = 0",
                  "op", "let const.vo = v(out)", f"let {name}_vo_v = v(out)", f"print {name}_vo_v",
                  f"let {name}_isum_a = abs(i(vvp)) + abs(i(vvn))", f"print {name}_isum_a"]
        if transistor:
            for side, instance in vamodel.DEVICE_INSTANCES.items():
                for q in OP_QUANTITIES:
                    lines += [f"let {name}_{side}_{q} = @{instance}[{q}]", f"print {name}_{side}_{q}"]
        lines += ["destroy",
                  f"ac dec {benches.POINTS_PER_DECADE} {benches.F_START_HZ:g} {F_STOP_HZ:g}",
                  "let mag = abs(v(out))", f"wrdata ac_{name}.txt mag", "destroy",
                  f"noise v(out) iac dec {benches.POINTS_PER_DECADE} {NOISE_BAND_HZ[0]:g} {NOISE_BAND_HZ[1]:g}"
                  + (" 1" if transistor else ""),
                  f"let {name}_onoise_v2 = onoise_total^2", f"print {name}_onoise_v2"]
        if transistor:
            channel = " ".join(f"onoise.{instance}.id" for instance in vamodel.DEVICE_INSTANCES.values())
            lines += ["setplot previous", f"wrdata {name}/noise.txt onoise_spectrum inoise_spectrum {channel}"]
        lines += ["destroy all", "setplot const",
                  # alter with the vector keeps every digit of Vo
                  "alter vhold dc = vo", "alter vin dc = vo",
                  f"let lo_v = vo - {SWEEP_HALF_V:g}",
                  # half a step past the end, so that rounding in ngspice's count of steps keeps the last point
                  f"let hi_v = vo + {SWEEP_HALF_V:g} + {SWEEP_STEP_V:g}/2",
                  f"dc vin $&lo_v $&hi_v {SWEEP_STEP_V:g}", f"wrdata {name}/transfer.txt i(vhold)", "destroy",
                  "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- The noise hand calculations ---------------------------------------------------

def band_integral(freq_hz, density) -> float:
    """The band integral of a density as ngspice takes it: a power law between each two points."""
    f = np.asarray(freq_hz, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2 or np.any(np.diff(f) <= 0) or np.any(d <= 0):
        raise CheckError("a noise spectrum needs rising frequencies and positive densities")
    total = 0.0
    for f1, f2, d1, d2 in zip(f[:-1], f[1:], d[:-1], d[1:]):
        exponent = math.log(d2 / d1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-12:
            total += d1 * f1 * math.log(f2 / f1)
        else:
            total += d1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def read_noise(folder: str) -> dict:
    """Frequency, the output and input-referred spectra and each device's channel term, by name."""
    path = os.path.join(folder, "noise.txt")
    data = benches.read_wrdata(path)
    if data.shape[1] != 5 or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise CheckError(f"{path}: expected rows of frequency, two spectra and two channel terms, found {data.shape}")
    return {"freq_hz": data[:, 0], "onoise_v": data[:, 1], "inoise_a": data[:, 2], "n_v": data[:, 3], "p_v": data[:, 4]}


def shot_noise_v2(spectra: dict, isum_a: float) -> float:
    """The band noise with each channel term replaced by its shot noise through the transistor's own transfer."""
    gain2 = (spectra["onoise_v"] / spectra["inoise_a"]) ** 2
    density = (spectra["onoise_v"] ** 2 - spectra["n_v"] ** 2 - spectra["p_v"] ** 2
               + 2 * physics.ELECTRON_CHARGE_C * isum_a * gain2)
    return band_integral(spectra["freq_hz"], density)


def channel_density(spectra: dict, side: str) -> float:
    """One device's channel noise in A^2/Hz (white: its median over the band)."""
    gain2 = (spectra["onoise_v"] / spectra["inoise_a"]) ** 2
    return float(np.median(spectra[f"{side}_v"] ** 2 / gain2))


def clamp_density(op: dict, fingers: int, rnoia: float, rnoib: float, temp_k: float) -> float:
    """The kit's tnoimod 1 channel noise from the .op, A^2/Hz, IdovVds floored at 1e-9 S.

    op holds the device's id, gm, gmbs, gds (all fingers, as ngspice prints them) and vdseff.
    beta and theta are rnoia and rnoib: their Vgsteff/EsatL terms are below 1e-6 in weak inversion.
    """
    gs = (op["gm"] + op["gmbs"]) / fingers
    gds = op["gds"] / fingers
    theta = min(rnoib, 0.9, 0.9 * rnoia)
    idovvds = max(abs(op["id"]) / fingers / op["vdseff"], IDOVVDS_FLOOR_S)
    four_kt = 4 * physics.BOLTZMANN_J_PER_K * temp_k
    return four_kt * fingers * ((rnoia * gs + gds) ** 2 - theta ** 2 * (gs + gds) ** 2) / idovvds


def clamped(op: dict, fingers: int) -> bool:
    return abs(op["id"]) / fingers / op["vdseff"] <= IDOVVDS_FLOOR_S


def under_shot(clamped_sides: list, channel_a2_hz: float, isum_a: float) -> bool:
    """Whether the clamp holds the kit's channel noise under shot noise: a device clamped, the two under 2 q Isum."""
    return bool(clamped_sides) and channel_a2_hz < 2 * physics.ELECTRON_CHARGE_C * isum_a


def read_showmod(log: str) -> dict:
    """rnoia and rnoib of each device from the deck's showmod lines."""
    found, side = {}, None
    for line in log.splitlines():
        if line.startswith("showmod "):
            side = line.split()[1]
            continue
        match = SHOWMOD.match(line)
        if match and side:
            found[(side, match.group(1))] = float(match.group(2))
    for side in vamodel.DEVICE_INSTANCES:
        for name in ("rnoia", "rnoib"):
            if (side, name) not in found:
                raise CheckError(f"the deck's showmod printed no {name} for M{side.upper()}")
    return found


def sine_sigma(vin_v: np.ndarray, i_a: np.ndarray, vo_v: float) -> tuple[float, str]:
    """The 2% sine's rms of the held-output transfer, as the dc bench reads it (benches.transfer_figures)."""
    g = i_a - float(np.interp(vo_v, vin_v, i_a))
    return distortion.two_percent_sigma_table("sine", vin_v, g, vo_v, remove_mean=False)


# ---- Reading a run -----------------------------------------------------------------

def _value(values: dict, name: str, where: str) -> float:
    try:
        return benches.value(values, name)
    except benches.BenchError as why:
        raise CheckError(f"{where}: {why}") from None


def read_figures(run: spice.Run, folder: str, names, transistor: bool, fingers: dict | None = None,
                 temp_k: float | None = None) -> dict:
    """fc, noise (V^2), a2pct (V), Vo and Isum of each span, and for the transistor its noise reference."""
    model_cards = read_showmod(run.log) if transistor else None
    out = {}
    for name in names:
        where = f"{folder}, {name} span"
        try:
            vo = benches.value(run.values, f"{name}_vo_v")
            vin, i_a = benches.read_transfer(os.path.join(folder, name))
            sigma, note = sine_sigma(vin, i_a, vo)
            noise_v2 = benches.value(run.values, f"{name}_onoise_v2")
            fc_hz = benches.read_response(folder, name)
            isum_a = benches.value(run.values, f"{name}_isum_a")
        except (benches.BenchError, ValueError) as why:
            raise CheckError(f"{where}: {why}") from None
        if not noise_v2 > 0:
            raise CheckError(f"{where}: the .noise run gave {noise_v2} V^2")
        fig = {"fc_hz": fc_hz, "noise_v2": noise_v2, "a2pct_v": math.sqrt(2) * sigma, "vo_v": vo,
               "isum_a": isum_a, "notes": [f"sine: {note}"] if note else []}
        if transistor:
            spectra = read_noise(os.path.join(folder, name))
            own = band_integral(spectra["freq_hz"], spectra["onoise_v"] ** 2)
            if abs(own / noise_v2 - 1) > INTEGRAL_MATCH:
                raise CheckError(f"{where}: the spectrum integrates to {own:.6g} V^2, ngspice's total is {noise_v2:.6g}")
            ops = {side: {q: _value(run.values, f"{name}_{side}_{q}", where) for q in OP_QUANTITIES}
                   for side in vamodel.DEVICE_INSTANCES}
            currents = sum(abs(ops[side]["id"]) for side in ops)
            fig["ops"] = ops
            fig["clamped"] = [side for side in ops if clamped(ops[side], fingers[side])]
            channel = sum(channel_density(spectra, side) for side in ops)
            fig["under_shot"] = under_shot(fig["clamped"], channel, currents)
            fig["shot_v2"] = shot_noise_v2(spectra, currents)
            fig["reference_v2"] = fig["shot_v2"] if fig["under_shot"] else noise_v2
            fig["channel"] = {side: {"noise": channel_density(spectra, side),
                                     "clamp": clamp_density(ops[side], fingers[side], model_cards[(side, "rnoia")],
                                                            model_cards[(side, "rnoib")], temp_k),
                                     "clamped": side in fig["clamped"]} for side in ops}
        out[name] = fig
    return out


def run_check_deck(folder: str, header_path: str, netlist_path: str, spans_v: dict, tie: str, corner: str,
                   transistor: bool, fingers: dict | None = None) -> dict:
    os.makedirs(folder, exist_ok=True)
    for name in spans_v:
        os.makedirs(os.path.join(folder, name), exist_ok=True)
    try:
        run = spice.run(check_deck(header_path, netlist_path, spans_v, tie, corner, transistor), folder, "check")
    except spice.SpiceError as why:
        raise CheckError(str(why)) from None
    temp_k = physics.kelvin({c: t for c, _, t in ch.CORNERS}[corner])
    return read_figures(run, folder, spans_v, transistor, fingers, temp_k)


def check_corner(corner: str, osdi_path: str, work: str, design_path: str = vamodel.DESIGN,
                 params_path: str = vamodel.PARAMS_CSV, spans=SPANS) -> dict:
    """Both netlists at one corner: the spans, each span's figures for each, and the ac deck's notes."""
    design = vamodel.read_design(design_path)
    params = vamodel.read_params(params_path, corner)
    folder = os.path.abspath(os.path.join(work, corner))
    head = vamodel.header(folder, corner)
    cells = vamodel.transistor_netlist(folder, design)
    model = vamodel.model_netlist(folder, params, osdi_path)
    try:
        found, notes = vamodel.transistor_spans(os.path.join(folder, "spans"), head, cells, corner, design["body_tie"])
    except vamodel.VaModelError as why:
        raise CheckError(f"{corner}: {why}") from None
    found.update(FIXED_SPANS_V)
    spans_v = {name: found[name] for name in spans}
    fingers = {side: design[f"m{side}"]["fingers"] for side in vamodel.DEVICE_INSTANCES}
    transistor = run_check_deck(os.path.join(folder, "transistor"), head, cells, spans_v, design["body_tie"], corner,
                                True, fingers)
    va = run_check_deck(os.path.join(folder, "model"), head, model, spans_v, design["body_tie"], corner, False)
    return {"corner": corner, "spans_v": spans_v, "transistor": transistor, "model": va, "notes": notes}


# ---- The table -------------------------------------------------------------------

def compare(result: dict) -> list[dict]:
    """One line a span: each figure of both netlists, its error and whether it meets its limit."""
    lines = []
    for name, span in result["spans_v"].items():
        t, m = result["transistor"][name], result["model"][name]
        reference_v2 = t.get("reference_v2", t["noise_v2"])
        fc_pct = (m["fc_hz"] / t["fc_hz"] - 1) * 100
        noise_db = 10 * math.log10(m["noise_v2"] / reference_v2)
        a2_pct = (m["a2pct_v"] / t["a2pct_v"] - 1) * 100
        lines.append({"corner": result["corner"], "span": name, "span_v": span,
                      "fc_t_hz": t["fc_hz"], "fc_m_hz": m["fc_hz"], "fc_pct": fc_pct,
                      "fc_met": abs(fc_pct) <= FC_LIMIT_PCT,
                      "noise_ref_uv": math.sqrt(reference_v2) * 1e6, "noise_kind": "shot" if t.get("under_shot") else "kit",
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


def worst(lines: list[dict], key: str) -> dict:
    """The line of the greatest error in size; the first of equals."""
    if not lines:
        raise CheckError("no lines to pick a worst from")
    best = lines[0]
    for line in lines[1:]:
        if abs(line[key]) > abs(best[key]):
            best = line
    return best


def table_text(lines: list[dict]) -> str:
    out = [f"Verilog-A view against the transistor netlist: fc within {FC_LIMIT_PCT:g}%, noise 1 Hz to 100 kHz within "
           f"{NOISE_LIMIT_DB:g} dB (against the shot-noise hand calculation where the kit's IdovVds clamp holds), "
           f"a2pct within {A2PCT_LIMIT_PCT:g}%",
           f"{'corner':8} {'span':6} {'span_v':>7} | {'fc_hz tr':>10} {'model':>10} {'err%':>7} {'':6} | "
           f"{'noise_uv ref':>12} {'kind':4} {'model':>8} {'err_dB':>7} {'':6} {'tr .noise':>9} | "
           f"{'a2pct_mv tr':>11} {'model':>8} {'err%':>7} {'':6} | {'Isum_a tr':>10} {'model':>10} | "
           f"{'Vo_v tr':>7} {'model':>7}"]
    for r in lines:
        out.append(f"{r['corner']:8} {SPAN_TITLES[r['span']]:6} {r['span_v']:7.4f} | {r['fc_t_hz']:10.4g} "
                   f"{r['fc_m_hz']:10.4g} {r['fc_pct']:+7.2f} {_mark(r['fc_met']):6} | {r['noise_ref_uv']:12.3f} "
                   f"{r['noise_kind']:4} {r['noise_m_uv']:8.3f} {r['noise_db']:+7.2f} {_mark(r['noise_met']):6} "
                   f"{r['noise_t_uv']:9.3f} | {r['a2_t_mv']:11.3f} {r['a2_m_mv']:8.3f} {r['a2_pct']:+7.2f} "
                   f"{_mark(r['a2_met']):6} | {r['isum_t_a']:10.4g} {r['isum_m_a']:10.4g} | {r['vo_t_v']:7.4f} "
                   f"{r['vo_m_v']:7.4f}")
    for key, unit, what in (("fc_pct", "%", "fc"), ("noise_db", " dB", "noise"), ("a2_pct", "%", "a2pct")):
        w = worst(lines, key)
        out.append(f"worst {what}: {w[key]:+.2f}{unit} ({w['corner']}, {SPAN_TITLES[w['span']]} span)")
    figures = 3 * len(lines)
    missed = missed_count(lines)
    out.append(f"va-check: {figures - missed} of {figures} figures met, {missed} MISSED")
    return "\n".join(out) + "\n"


def clamp_lines(results: list[dict]) -> list[str]:
    """At each corner's floor: the .noise's channel terms beside the clamp's own hand calculation."""
    out = []
    for result in results:
        fig = result["transistor"].get("floor")
        if not fig:
            continue
        parts = []
        for side, c in fig["channel"].items():
            parts.append(f"M{side.upper()} .noise {c['noise']:.4g}, hand {c['clamp']:.4g} A^2/Hz "
                         f"({'clamped' if c['clamped'] else 'not clamped'})")
        out.append(f"{result['corner']} floor channel noise: " + "; ".join(parts))
    return out


def csv_text(lines: list[dict]) -> str:
    keys = list(lines[0])
    rows = [",".join(keys)]
    for r in lines:
        rows.append(",".join(f"{r[k]:.6g}" if isinstance(r[k], float) else str(r[k]) for k in keys))
    return "\n".join(rows) + "\n"


def check(osdi_path: str, work: str, corners=None, jobs: int = 1) -> tuple[list[dict], list[str], list[dict]]:
    """The check at each corner (corners side by side, each launch one thread): lines, notes and results."""
    corners = corners or [c for c, _, _ in ch.CORNERS]
    osdi_path = os.path.abspath(osdi_path)
    # processes, not threads: the 2% sine's integrals hold the interpreter
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(check_corner, corners, [osdi_path] * len(corners), [work] * len(corners)))
    lines, notes = [], []
    for result in results:
        lines += compare(result)
        notes += [f"{result['corner']}: {note}" for note in result["notes"]]
        for side in ("transistor", "model"):
            for name, fig in result[side].items():
                notes += [f"{result['corner']} {side} {name}: {note}" for note in fig["notes"]]
    return lines, notes, results


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.vacheck", description=__doc__.split("\n")[0])
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--work", default="build/va_check")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    wall = time.perf_counter()
    try:
        lines, notes, results = check(args.osdi, args.work, jobs=args.jobs)
    except (CheckError, vamodel.VaModelError, spice.SpiceError, benches.BenchError, ValueError, OSError) as why:
        print(f"vacheck: error: {why}", file=sys.stderr)
        return 2
    with open(os.path.join(args.work, "va_check.csv"), "w", encoding="utf-8") as stream:
        stream.write(csv_text(lines))
    print(table_text(lines), end="")
    for line in clamp_lines(results):
        print(f"clamp: {line}")
    for note in notes:
        print(f"note: {note}")
    children = os.times()
    print(f"va-check: wall {time.perf_counter() - wall:.1f} s, CPU of the corners (workers and their ngspice runs) "
          f"{children.children_user + children.children_system:.1f} s")
    return 0 if missed_count(lines) == 0 else 1


if __name__ == "__main__":
    sys.exit(main())

"""Sizing of gmc_integrator from a corner-frequency band, C and a dynamic range.

    peak-range size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine

Architecture, section 3 (Sizing) and section 4 (measurement definitions).
The devices are the characterisation's own ngspice sweeps (make characterise
leaves them in build/characterise/<corner>/), read as tables: ln I against
Vgs at each reverse body bias (saturated, Vds 0.5 V), linear in Vsb between
the sweeps, times the drain factor I(Vds)/I(0.5 V) of the drain sweep. No
exponential is extrapolated, so the 1.0 V span, out of weak inversion, reads
the simulated current (the fits of data/kappa_i0.csv miss there: docs/misses.md).

For each candidate (Ln, Lp, Wn, Wp on the characterisation grid, one finger
each, and the body tie) and each of the 15 corners, the unity-feedback point
is solved on a grid of spans: Vo, Isum, g_out (the slope of the net current
at OUT with IN tied to OUT), the headroom min(Vo - VN, VP - Vo)/Ut. Then
fc = g_out/(2 pi Ctot) with Ctot the MiM at the corner's capacitor corner
(primitives.mim_capacitance_f: the combined library's cap_mim_m3_1 expression at the corner's passive corner) plus the devices' cgg and
cdd at their operating point (data/device_caps.csv). fc_top is fc at 1.0 V;
the floor is fc at the smallest span with 4 Ut of headroom; the 1 kHz span is
where fc is 1 kHz (or the floor span where the floor is above 1 kHz). At the
1 kHz span: the 2% sine input from the unequal-kappa law with the local
kappas (peak_range.laws.iout_unequal through peak_range.distortion), the
noise from 1 Hz to 100 kHz (shot, Equation 5 of the reference paper, and a
flicker term from data/flicker.csv apart) and the DLDR. The area is the drawn
layout's bounding box (peak_range.layout). The design written is the one that
meets the most rows at every corner and, among those, has the largest
worst-corner margin, met or not (design review, finding 1; score_of).
"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from peak_range import characterise as ch
from peak_range import distortion, laws, physics, ratios
from peak_range.layout import gmc_integrator as block
from peak_range.layout import primitives
from peak_range.layout import rules

VDD_V = 1.0
SPAN_STEP_V = 0.01
SPAN_MAX_V = laws.SPAN_MAX_V
HEADROOM_UT = 4.0
NOISE_BAND_HZ = (1.0, 1e5)
A2PCT_MIN_V = 10e-3
AREA_MAX_UM2 = 3000.0
FC_1KHZ = 1e3
DR_KINDS = ("dldr-sine",)


class SizingError(ValueError):
    """Bad input: nothing is written."""


def parse_si(text: str, what: str) -> float:
    """'20k', '1p', '200' -> float."""
    match = re.fullmatch(r"\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*([fpnumkKMG]?)\s*", str(text))
    if not match:
        raise SizingError(f"{what}: cannot read {text!r} as a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "K": 1e3,
             "M": 1e6, "G": 1e9}[match.group(2)]
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise SizingError(f"{what}: {text!r} is not finite")
    return value


def mim_side_for_um(c_f: float) -> float:
    """The square MiM side, on the kit's grid, whose typical capacitance is c_f or just above."""
    lo, hi = 1.0, 1000.0
    if primitives.mim_capacitance_f(hi, hi) < c_f:
        raise SizingError(f"C {c_f:g} F needs a MiM over 1000 um a side")
    for _ in range(100):
        mid = (lo + hi) / 2
        if primitives.mim_capacitance_f(mid, mid) < c_f:
            lo = mid
        else:
            hi = mid
    return math.ceil(hi / rules.GRID_UM - 1e-9) * rules.GRID_UM


@dataclass
class DeviceTable:
    """ln I(Vgs) at each Vsb (saturated) and the drain factor, for one corner, kind and geometry."""
    vgs: np.ndarray
    vsb: np.ndarray
    log_i: np.ndarray          # [vsb, vgs]
    vds: np.ndarray
    drain_factor: np.ndarray   # I(Vds)/I(0.5 V)
    cgg_f: float
    cdd_f: float

    def current(self, vgs, vds, vsb):
        vgs = np.asarray(vgs, dtype=float)
        vsb_c = np.broadcast_to(np.clip(vsb, self.vsb[0], self.vsb[-1]), np.broadcast(vgs, vsb).shape)
        # Linear in Vsb between the sweeps: interpolate every sweep at vgs, then blend.
        curves = [np.interp(vgs, self.vgs, row) for row in self.log_i]
        k = np.clip(np.searchsorted(self.vsb, vsb_c, side="right") - 1, 0, len(self.vsb) - 2)
        t = (vsb_c - self.vsb[k]) / (self.vsb[k + 1] - self.vsb[k])
        stack = np.stack(np.broadcast_arrays(*curves))
        lo = np.take_along_axis(stack, k[None, ...], 0)[0]
        hi = np.take_along_axis(stack, (k + 1)[None, ...], 0)[0]
        factor = np.interp(np.clip(vds, 0, self.vds[-1]), self.vds, self.drain_factor)
        return np.exp(lo + t * (hi - lo)) * factor

    def local_kappa(self, vgs: float, vsb: float, ut_v: float) -> float:
        step = 2e-3
        up = self.current(vgs + step, 0.5, vsb)
        down = self.current(vgs - step, 0.5, vsb)
        return float(ut_v * (math.log(up) - math.log(down)) / (2 * step))


def load_tables(work: str, caps_csv: str = "data/device_caps.csv") -> dict:
    """Device tables of every corner from the characterisation's run folders."""
    caps = {}
    with open(caps_csv, encoding="utf-8") as stream:
        lines = [line.strip().split(",") for line in stream if line.strip() and not line.startswith("#")]
    head = lines[0]
    for cells in lines[1:]:
        row = dict(zip(head, cells))
        caps[(row["corner"], row["device"], float(row["w_um"]), float(row["l_um"]))] = (
            float(row["cgg_f"]), float(row["cdd_f"]))
    grid = ch.devices()
    tables = {}
    for corner, _process, _temp in ch.CORNERS:
        folder = os.path.join(work, corner)
        run = ch.spice.Run(folder, "", {})
        sweeps = []
        for k in range(len(ch.VSB_V)):
            vgs, currents = ch.read_sweep(run, f"gate_vds{k}_sat.txt", len(grid))
            sweeps.append(np.log(np.maximum(np.abs(currents), 1e-30)))
        vd, drain = ch.read_sweep(run, "drain.txt", len(grid))
        at_sat = np.argmin(np.abs(vd - ch.VDS_SAT_V))
        for dev in grid:
            j = dev["index"]
            d = np.abs(drain[:, j])
            cgg, cdd = caps[(corner, dev["kind"], dev["w_um"], dev["l_um"])]
            tables[(corner, dev["kind"], dev["w_um"], dev["l_um"])] = DeviceTable(
                vgs, np.array(ch.VSB_V), np.array([s[:, j] for s in sweeps]), vd,
                np.maximum(d / d[at_sat], 0.0), abs(cgg), abs(cdd))
    return tables


@dataclass
class CornerFigures:
    corner: str
    fc_top_hz: float
    fc_floor_hz: float
    floor_span_v: float
    floor_headroom_ut: float
    span_1khz_v: float
    fc_used_hz: float
    isum_top_a: float
    isum_floor_a: float
    isum_1khz_a: float
    a2pct_v: float
    noise_shot_v2: float
    noise_flicker_v2: float
    dldr_db: float
    ctot_f: float
    notes: list[str] = field(default_factory=list)

    @property
    def noise_v2(self) -> float:
        return self.noise_shot_v2 + self.noise_flicker_v2


def rails_arrays(tie: str, spans: np.ndarray):
    """VN, VP, VNW, VSUB of a tie at each span, from laws.rails (which refuses a bad tie or span)."""
    rails = [laws.rails(tie, float(span), VDD_V) for span in spans]
    return tuple(np.array([getattr(r, name) for r in rails]) for name in ("vn", "vp", "vnw", "vsub"))


def solve_spans(n: DeviceTable, p: DeviceTable, tie: str, spans: np.ndarray, ut_v: float):
    """Vo, In and g_out at each span: the zero of In - Ip with IN = OUT, on a grid of Vo, then refined."""
    vn, vp, vnw, vsub = (a[:, None] for a in rails_arrays(tie, spans))
    fractions = np.linspace(0.0, 1.0, 401)[1:-1][None, :]
    span = spans[:, None]

    def net(vo):
        return (np.log(n.current(vo - vn, vo - vn, vn - vsub))
                - np.log(p.current(vp - vo, vp - vo, vnw - vp)))

    vo = vn + fractions * span
    d = net(vo)
    k = np.argmax(d > 0, axis=1)
    rows = np.arange(len(spans))
    good = (k > 0) & (d[:, 0] < 0)
    k = np.where(good, k, 1)
    lo, hi = vo[rows, k - 1], vo[rows, k]
    d_lo, d_hi = d[rows, k - 1], d[rows, k]
    for _ in range(30):  # bisection on the bracket, a fixed count
        mid = (lo + hi) / 2
        d_mid = net(mid[:, None])[:, 0]
        up = d_mid > 0
        hi, d_hi = np.where(up, mid, hi), np.where(up, d_mid, d_hi)
        lo, d_lo = np.where(up, lo, mid), np.where(up, d_lo, d_mid)
    v0 = (lo + hi) / 2
    step = 1e-4 * spans
    vn1, vp1, vnw1, vsub1 = (a[:, 0] for a in (vn, vp, vnw, vsub))

    def net_a(v):
        return n.current(v - vn1, v - vn1, vn1 - vsub1) - p.current(vp1 - v, vp1 - v, vnw1 - vp1)

    g = (net_a(v0 + step) - net_a(v0 - step)) / (2 * step)
    i_n = n.current(v0 - vn1, v0 - vn1, vn1 - vsub1)
    bad = ~good
    return np.where(bad, np.nan, v0), np.where(bad, np.nan, i_n), np.where(bad, np.nan, g)


def flicker_a2_hz_1hz(flicker: dict, corner: str, kind: str, l_um: float, w_um: float, i_a: float) -> float:
    """Flicker at 1 Hz scaled from the 1 um, 0.1 nA run: as 1/W and as I^2 (a first-order scaling)."""
    ls = sorted(l for (c, k, l) in flicker if c == corner and k == kind)
    values = [flicker[(corner, kind, l)] for l in ls]
    base = float(np.exp(np.interp(math.log(l_um), np.log(ls), np.log([v[0] for v in values]))))
    slope = float(np.interp(math.log(l_um), np.log(ls), [v[1] for v in values]))
    return base * (ch.NOISE_W_UM / w_um) * (i_a / ch.NOISE_CURRENT_A) ** 2, slope


def load_flicker(path: str = "data/flicker.csv") -> dict:
    with open(path, encoding="utf-8") as stream:
        lines = [line.strip().split(",") for line in stream if line.strip() and not line.startswith("#")]
    head = lines[0]
    out = {}
    for cells in lines[1:]:
        row = dict(zip(head, cells))
        out[(row["corner"], row["device"], float(row["l_um"]))] = (float(row["flicker_a2_hz_at_1hz"]),
                                                                   float(row["flicker_slope"]))
    return out


SINE_PHASES = 256  # uniform phases: exact for the mean of a smooth periodic function


def sine_amplitude_distortion(amplitude_v: float, kappa_n: float, kappa_p: float, ut_v: float) -> float:
    """Equation 8 of the reference paper for a sine of this amplitude through the unequal-kappa law.

    g(v) = Ib (exp(kappa_n v/Ut) - exp(-kappa_p v/Ut)), g'o = Ib (kappa_n + kappa_p)/Ut; the rms of
    v - g(v)/g'o over the sine's phases, over the sine's rms (the DC part included).
    """
    theta = 2 * np.pi * (np.arange(SINE_PHASES) + 0.5) / SINE_PHASES
    v = amplitude_v * np.sin(theta)
    shaped = (np.expm1(kappa_n * v / ut_v) - np.expm1(-kappa_p * v / ut_v)) * ut_v / (kappa_n + kappa_p)
    return float(np.sqrt(np.mean((v - shaped) ** 2)) / (amplitude_v / math.sqrt(2)))


def a2pct_unequal_v(kappa_n: float, kappa_p: float, ut_v: float, max_steps: int = 60) -> float:
    """The sine amplitude whose amplitude distortion is 2% (SDR 2500), by bisection in log amplitude."""
    target = 1 / math.sqrt(ratios.SDR_MIN_2PCT)
    lo, hi = 1e-5, 0.2
    if not sine_amplitude_distortion(lo, kappa_n, kappa_p, ut_v) < target < \
            sine_amplitude_distortion(hi, kappa_n, kappa_p, ut_v):
        raise ValueError("2% distortion is not bracketed between 10 uV and 200 mV")
    for _ in range(max_steps):
        mid = math.sqrt(lo * hi)
        if sine_amplitude_distortion(mid, kappa_n, kappa_p, ut_v) < target:
            lo = mid
        else:
            hi = mid
    return math.sqrt(lo * hi)


def evaluate(candidate: dict, tables: dict, flicker: dict, c_mim_um: float) -> list[CornerFigures]:
    out = []
    spans = np.arange(SPAN_STEP_V, SPAN_MAX_V + 1e-9, SPAN_STEP_V)
    for corner, process, temp_c in ch.CORNERS:
        ut = physics.ut(physics.kelvin(temp_c))
        n = tables[(corner, "nfet", candidate["wn"], candidate["ln"])]
        p = tables[(corner, "pfet", candidate["wp"], candidate["lp"])]
        ctot = primitives.mim_capacitance_f(c_mim_um, c_mim_um, ch.PASSIVE[corner]) + \
            n.cgg_f + n.cdd_f + p.cgg_f + p.cdd_f
        vo, i_n, g = solve_spans(n, p, candidate["tie"], spans, ut)
        fc = g / (2 * math.pi * ctot)
        notes = []
        vn_a, vp_a, _, _ = rails_arrays(candidate["tie"], spans)
        headroom = np.minimum(vo - vn_a, vp_a - vo) / ut
        top = int(round(VDD_V / SPAN_STEP_V)) - 1
        ok = np.where(np.isfinite(headroom) & (headroom >= HEADROOM_UT))[0]
        if len(ok):
            kf = int(ok[0])
        else:
            kf = len(spans) - 1
            notes.append("no span up to 1.8 V gives 4 Ut: floor read at 1.8 V")
        valid = np.isfinite(fc)
        k1 = kf
        above = np.where(valid & (np.arange(len(spans)) >= kf) & (fc >= FC_1KHZ))[0]
        if fc[kf] > FC_1KHZ:
            notes.append("floor above 1 kHz: rows 2 to 4 read at the floor span")
        elif len(above):
            k1 = int(above[0])
        else:
            k1 = len(spans) - 1
            notes.append("1 kHz not reached by 1.8 V")
        # 2% input from the unequal-kappa law with the local kappas at the 1 kHz span.
        r1 = laws.rails(candidate["tie"], float(spans[k1]), VDD_V)
        kn = n.local_kappa(vo[k1] - r1.vn, r1.vn - r1.vsub, ut)
        kp = p.local_kappa(r1.vp - vo[k1], r1.vnw - r1.vp, ut)
        kn, kp = min(max(kn, 1e-3), 1.0), min(max(kp, 1e-3), 1.0)
        ib = float(i_n[k1])
        try:
            a2 = a2pct_unequal_v(kn, kp, ut)
        except ValueError:
            a2 = float("nan")
            notes.append("2% input outside +-200 mV")
        kappa_eff = g[k1] * ut / (2 * ib)
        kappa_eff = min(max(kappa_eff, 1e-3), 1.0)
        fc1 = float(fc[k1])
        band = (2 / math.pi) * (math.atan(NOISE_BAND_HZ[1] / fc1) - math.atan(NOISE_BAND_HZ[0] / fc1))
        shot = physics.BOLTZMANN_J_PER_K * physics.kelvin(temp_c) / (2 * kappa_eff * ctot) * band
        # Flicker: both devices' 1/f current noise through the same transfer as the shot noise.
        fl_n, sl_n = flicker_a2_hz_1hz(flicker, corner, "nfet", candidate["ln"], candidate["wn"], ib)
        fl_p, sl_p = flicker_a2_hz_1hz(flicker, corner, "pfet", candidate["lp"], candidate["wp"], ib)
        freq = np.logspace(0, 5, 501)
        transfer = 1 / (g[k1] ** 2 * (1 + (freq / fc1) ** 2))
        flick = np.trapezoid((fl_n / freq ** sl_n + fl_p / freq ** sl_p) * transfer, freq)
        dldr = 10 * math.log10((a2 ** 2 / 2) / (shot + flick)) if math.isfinite(a2) else float("nan")
        out.append(CornerFigures(corner, float(fc[top]), float(fc[kf]), float(spans[kf]), float(headroom[kf]),
                                 float(spans[k1]), fc1, 2 * float(i_n[top]), 2 * float(i_n[kf]), 2 * ib, a2,
                                 shot, float(flick), dldr, ctot, notes))
    return out


def margins(figures: list[CornerFigures], band: tuple[float, float], dr_db: float, area_um2: float) -> dict:
    """Each constraint's worst-corner margin in decades (dB/10 for the DR); negative is a miss."""
    def worst(values):
        values = [v if math.isfinite(v) else -10.0 for v in values]
        return min(values)
    return {
        "fc_top": worst([math.log10(f.fc_top_hz / band[1]) if f.fc_top_hz > 0 else -10 for f in figures]),
        "fc_floor": worst([math.log10(band[0] / f.fc_floor_hz) if f.fc_floor_hz > 0 else -10 for f in figures]),
        "a2pct": worst([math.log10(f.a2pct_v / A2PCT_MIN_V) if f.a2pct_v > 0 else -10 for f in figures]),
        "dr": worst([(f.dldr_db - dr_db) / 10 for f in figures]),
        "area": math.log10(AREA_MAX_UM2 / area_um2),
    }


def design_record(candidate: dict, c_mim_um: float, c_f: float, command: str) -> dict:
    return {
        "about": "Design of gmc_integrator written by the sizing tool (peak_range.sizing). Sizes are on the "
                 "characterisation grid, one finger each.",
        "generator": command,
        "cell": "gmc_integrator",
        "kit": "sky130A",
        "ports": list(block.PORTS),
        "body_tie": candidate["tie"],
        "mn": {"model": "sky130_fd_pr__nfet_01v8_lvt", "finger_w_um": candidate["wn"], "l_um": candidate["ln"],
               "fingers": 1},
        "mp": {"model": "sky130_fd_pr__pfet_01v8_lvt", "finger_w_um": candidate["wp"], "l_um": candidate["lp"],
               "fingers": 1},
        "ci": {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": c_mim_um, "l_um": c_mim_um,
               "c_typ_f": float(f"{primitives.mim_capacitance_f(c_mim_um, c_mim_um):.5g}")},
    }


def layout_area_um2(record: dict) -> float:
    layout = block.draw(record)
    return block.area_um2(layout, record["cell"])


# ---- The command ----------------------------------------------------------

SEARCH_LN_UM = (1.0, 2.0, 4.0, 8.0)
SEARCH_LP_UM = (2.0, 4.0, 8.0, 16.0, 20.0)
SEARCH_W_UM = (0.42, 1.0, 2.0)

_WORKER: dict = {}


def _init_worker(work: str) -> None:
    _WORKER["tables"] = load_tables(work)
    _WORKER["flicker"] = load_flicker()


def _score(job):
    candidate, c_mim_um, band, dr_db = job
    figures = evaluate(candidate, _WORKER["tables"], _WORKER["flicker"], c_mim_um)
    m = margins(figures, band, dr_db, area_um2=1.0)  # area judged after, on the drawn layout
    m.pop("area")
    return candidate, figures, score_of(m)


def score_of(margins_by_row: dict) -> tuple:
    """(rows met at every corner, then the rows' worst-corner margins least first).

    Compared as a tuple: a design that meets more rows wins; among those, the
    largest worst-corner margin, then the next. So where a row is out of reach
    for every size, it does not buy its small gain with a row that can be met."""
    values = [round(v, 6) for v in margins_by_row.values()]
    return (sum(v >= 0 for v in values),) + tuple(sorted(values))


def search_space(ties=laws.TIES) -> list[dict]:
    return [{"tie": tie, "ln": ln, "lp": lp, "wn": wn, "wp": wp}
            for tie in ties for ln in SEARCH_LN_UM for lp in SEARCH_LP_UM
            for wn in SEARCH_W_UM for wp in SEARCH_W_UM]


def pick_best(scored: list[tuple]) -> tuple:
    """The candidate with the largest score (score_of); ties go to the first listed."""
    if not scored:
        raise SizingError("no candidate to choose from")
    best = scored[0]
    for item in scored[1:]:
        if item[2] > best[2]:
            best = item
    return best


def check_inputs(band: tuple[float, float], c_f: float, dr_db: float, dr_kind: str, kit: str) -> None:
    primitives.check_kit(kit)
    f_lo, f_hi = band
    if not (f_lo > 0 and f_hi > 0):
        raise SizingError(f"corner frequencies must be positive, got {f_lo:g} and {f_hi:g} Hz")
    if f_lo >= f_hi:
        raise SizingError(f"band upside down: {f_lo:g} Hz is not below {f_hi:g} Hz")
    if not c_f > 0:
        raise SizingError(f"C must be positive, got {c_f:g} F")
    if not math.isfinite(dr_db):
        raise SizingError("the dynamic range must be a finite number of dB")
    if dr_kind not in DR_KINDS:
        raise SizingError(f"unknown dynamic-range kind {dr_kind!r}: one of {', '.join(DR_KINDS)}")


def report(figures: list[CornerFigures], band, dr_db: float, area_um2: float) -> list[str]:
    def mark(ok):
        return "met" if ok else "MISSED"
    lines = [f"{'corner':8s} {'fc_top_hz':>10s}      {'fc_floor_hz':>11s} {'span_v':>6s} {'head_ut':>7s}      "
             f"{'span1k_v':>8s} {'Isum_top_a':>10s} {'Isum_floor_a':>12s} {'Isum_1k_a':>10s} {'a2pct_mv':>8s}      "
             f"{'shot_uv':>7s} {'flick_uv':>8s} {'dldr_db':>7s}"]
    for f in figures:
        lines.append(
            f"{f.corner:8s} {f.fc_top_hz:10.0f} {mark(f.fc_top_hz >= band[1]):6s} {f.fc_floor_hz:11.1f} "
            f"{f.floor_span_v:6.3f} {f.floor_headroom_ut:7.2f} {mark(f.fc_floor_hz <= band[0]):6s} "
            f"{f.span_1khz_v:8.3f} {f.isum_top_a:10.3e} {f.isum_floor_a:12.3e} {f.isum_1khz_a:10.3e} "
            f"{f.a2pct_v * 1e3:8.2f} {mark(f.a2pct_v >= A2PCT_MIN_V):6s} {math.sqrt(f.noise_shot_v2) * 1e6:7.1f} "
            f"{math.sqrt(f.noise_flicker_v2) * 1e6:8.1f} {f.dldr_db:7.2f} {mark(f.dldr_db >= dr_db)}"
            + (f"  ({'; '.join(f.notes)})" if f.notes else ""))
    lines.append(f"area_um2 = {area_um2:.1f} {mark(area_um2 <= AREA_MAX_UM2)} (drawn layout's bounding box; "
                 f"limit {AREA_MAX_UM2:g})")
    return lines


def size(band, c_f: float, dr_db: float, dr_kind: str, out: str, work: str, jobs: int, kit: str = "sky130A",
         ties=laws.TIES, space: list[dict] | None = None, command: str = "") -> dict:
    check_inputs(band, c_f, dr_db, dr_kind, kit)
    c_mim_um = mim_side_for_um(c_f)
    space = space if space is not None else search_space(ties)
    jobs_list = [(cand, c_mim_um, band, dr_db) for cand in space]
    with concurrent.futures.ProcessPoolExecutor(max_workers=max(1, jobs), initializer=_init_worker,
                                                initargs=(work,)) as pool:
        scored = list(pool.map(_score, jobs_list, chunksize=4))
    # Judge the area on the drawn layouts of the leaders, then pick.
    scored.sort(key=lambda item: item[2], reverse=True)
    final = []
    for candidate, figures, score in scored[:10]:
        record = design_record(candidate, c_mim_um, c_f, command)
        area = layout_area_um2(record)
        area_margin = round(math.log10(AREA_MAX_UM2 / area), 6)
        with_area = (score[0] + (area_margin >= 0),) + tuple(sorted(score[1:] + (area_margin,)))
        final.append((candidate, figures, with_area, area, record))
    best = pick_best([(c, f, m) for c, f, m, _, _ in final])
    _, figures, score, area, record = next(item for item in final if item[0] is best[0])
    margin = score[1]
    record["prediction"] = {
        "band_hz": list(band), "c_f": c_f, "dr_db": dr_db, "dr_kind": dr_kind,
        "worst_margin_decades": margin, "rows_met": score[0], "margins_least_first": list(score[1:]), "area_um2": area,
        "corners": {f.corner: {"fc_top_hz": f.fc_top_hz, "fc_floor_hz": f.fc_floor_hz, "floor_span_v": f.floor_span_v,
                               "span_1khz_v": f.span_1khz_v, "a2pct_mv": f.a2pct_v * 1e3,
                               "noise_shot_uv": math.sqrt(f.noise_shot_v2) * 1e6,
                               "noise_flicker_uv": math.sqrt(f.noise_flicker_v2) * 1e6, "dldr_db": f.dldr_db}
                    for f in figures},
    }
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w", encoding="utf-8") as stream:
        json.dump(record, stream, indent=2)
        stream.write("\n")
    return {"record": record, "figures": figures, "area_um2": area, "margin": margin, "searched": len(space)}


def c_needed_f(c_f: float, dr_db: float, dldr_db: float) -> float:
    """The C that lifts a DLDR to dr_db: DLDR rises 10 dB a decade of C (reference paper, Section VI)."""
    return c_f * 10 ** ((dr_db - dldr_db) / 10)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="peak-range size", description="Size gmc_integrator at every corner.")
    parser.add_argument("--band", default="200:20k", help="lowest:highest corner frequency, Hz")
    parser.add_argument("--c", default="1p", help="integrating capacitance, F")
    parser.add_argument("--dr", default="38", help="dynamic range target, dB")
    parser.add_argument("--dr-kind", default="dldr-sine", help="kind of dynamic range: dldr-sine")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default="design/gmc_integrator.json")
    parser.add_argument("--work", default="build/characterise", help="the characterisation's run folders")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--tie", choices=laws.TIES, action="append", help="search only these ties")
    args = parser.parse_args(argv)
    try:
        if ":" not in args.band:
            raise SizingError(f"--band wants LOW:HIGH, got {args.band!r}")
        lo_text, hi_text = args.band.split(":", 1)
        band = (parse_si(lo_text, "band"), parse_si(hi_text, "band"))
        c_f = parse_si(args.c, "--c")
        dr_db = parse_si(args.dr, "--dr")
        check_inputs(band, c_f, dr_db, args.dr_kind, args.kit)
        if not os.path.isdir(os.path.join(args.work, ch.CORNERS[0][0])):
            raise SizingError(f"no characterisation runs in {args.work}: run `make characterise` first")
        command = "peak-range size " + " ".join(argv if argv is not None else sys.argv[1:])
        result = size(band, c_f, dr_db, args.dr_kind, args.out, args.work, args.jobs, args.kit,
                      tuple(args.tie) if args.tie else laws.TIES, command=command.strip())
    except (SizingError, ValueError) as error:
        print(f"peak-range size: error: {error}", file=sys.stderr)
        return 2
    record = result["record"]
    print(f"peak-range size: {result['searched']} candidates; chosen tie {record['body_tie']}, "
          f"MN W/L {record['mn']['finger_w_um']}/{record['mn']['l_um']} um, "
          f"MP W/L {record['mp']['finger_w_um']}/{record['mp']['l_um']} um, MiM {record['ci']['w_um']} um a side")
    for line in report(result["figures"], band, dr_db, result["area_um2"]):
        print(line)
    worst_dldr = min(f.dldr_db for f in result["figures"])
    if worst_dldr < dr_db:
        needed = c_needed_f(c_f, dr_db, worst_dldr)
        print(f"DR {dr_db:g} dB is not reached at C = {c_f:g} F (worst corner {worst_dldr:.2f} dB); "
              f"C = {needed:.3g} F would reach it at these sizes")
    print(f"worst-corner margin {result['margin']:+.3f} decades; wrote {args.out}")
    return 0

"""Sizing of gmc_integrator from a corner-frequency band, C and a dynamic range.

    peak-range size --band 200:20k --c 1p --dr 38 --dr-kind dldr-sine

The devices are the characterisation's own ngspice sweeps (make characterise
leaves them in build/characterise/<corner>/), read as tables through the
checked readers of peak_range.tables: ln I against Vgs at each reverse body
bias (saturated, Vds 0.5 V), linear in Vsb between the sweeps, times the drain
factor I(Vds)/I(0.5 V) of the drain sweep. No exponential is extrapolated, so
the 1.0 V span, out of weak inversion, reads the simulated current (the fits
of data/kappa_i0.csv miss there: docs/misses.md). A query outside a table's
axes (Vgs or Vds past the sweeps, a forward-biased body, Vsb past 1.0 V) is
refused, never read at the table's edge; so a span whose rails would ask for
one (fixed_well or centred above 1.0 V) is not evaluated, and each corner's
notes say so.

For each candidate (Ln, Lp and each device's finger width on the
characterisation grid, its finger count, and the body tie; a device of F
fingers is F characterised fingers in parallel, DeviceTable.fingers) and each
of the specification's 15 corners, the unity-feedback point
is solved on a grid of spans: Vo, Isum, g_out (the slope of the net current
at OUT with IN tied to OUT), the headroom min(Vo - VN, VP - Vo)/Ut. Then
fc = g_out/(2 pi Ctot) with Ctot the MiM at the corner's capacitor corner
(primitives.mim_capacitance_f: the combined library's cap_mim_m3_1 expression
at the corner's passive corner) plus the devices' cgg and cdd at their
operating point (data/device_caps.csv). fc_top is fc at 1.0 V. The floor span
is the first span with 4 Ut of headroom (peak_range.spans, then bisection on
headroom, at most 40 steps, keeping the end that has 4 Ut); the floor is fc
there. The 1 kHz span is found from the floor span upward (peak_range.spans:
the first crossing, log fc between grid spans), then the pair is solved again
there and the span refined by bisection, at most 40 steps, until fc is within
0.5% of 1 kHz; where the floor is above 1 kHz it is the floor span. At the
1 kHz span: the 2% sine input from the unequal-kappa law with the local
kappas (peak_range.laws.iout_unequal through peak_range.distortion), the
noise from 1 Hz to 100 kHz (shot, Equation 5 of the reference paper, and a
flicker term from data/flicker.csv apart) and the DLDR. A figure that cannot
be computed is written as the bound the sizing has, or left out (None) and
its row marked missed, with a note naming the corner; never a NaN. The area
is the drawn layout's bounding box (peak_range.layout).

The pick (score_of). A row that the specification names out of reach (its
out_of_reach list: today tuning_floor) binds nothing; every other row that
the sizing predicts binds. A candidate qualifies when it meets every binding
row at every corner with the margin that the tool's measured error for that
figure needs (NEEDED_MARGINS). Among those the pick is the least worst figure
on the out-of-reach row, the floor over the 15 corners; ties go to the
largest least margin past need. Where no candidate qualifies the pick is the
one that meets the most rows, then has the largest least margin, so that a
design is always written, and the output says so. The sizing prints the
front, the floor against row 3, which is where the two trade: a strong pfet
keeps the pair's kappas together at -20 C and leaks at fs 85 C (front()).
The rows' limits and the corners are the specification's (peak_range.spec).
At the 1 kHz span each device's inversion coefficient I/I_spec and local
kappa are printed: an MP nearer moderate inversion than MN spends row 3.
Every least or greatest pick goes through peak_range.picks.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import functools
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field

import numpy as np

from peak_range import characterise as ch
from peak_range import batch, distortion, laws, physics, picks, process_data, ratios, spans, spec, tables
from peak_range.layout import gmc_integrator as block
from peak_range.layout import primitives
from peak_range.layout import rules

VDD_V = 1.0
SPAN_STEP_V = 0.01
SPAN_MAX_V = laws.SPAN_MAX_V
HEADROOM_UT = spans.HEADROOM_UT
BISECTION_STEPS = 40       # at most 40 steps for either span, as the benches
FLOOR_SPAN_TOL_V = 1e-4    # the floor span's bracket; fc moves about 0.2% over 0.1 mV of span
FC_1KHZ_TOL = 0.005        # the 1 kHz span: fc within 0.5% of 1 kHz
LOCAL_KAPPA_STEP_V = 2e-3
MISSED_MARGIN_DECADES = -10.0  # the margin of a figure that could not be computed: ranks below any figure
NOISE_BAND_HZ = (1.0, 1e5)
NOISE_FREQ_HZ = np.logspace(0, 5, 501)  # the flicker integral's frequencies
# The specification's rows (signoff/gmc_integrator.limits.toml), read, never written again here.
SPEC_ROWS = spec.rows()
BAND_HZ = (SPEC_ROWS["tuning_floor"].limit, SPEC_ROWS["tuning_top"].limit)
A2PCT_MIN_V = SPEC_ROWS["linear_input"].limit * 1e-3   # the row is in mV peak
DR_DB = SPEC_ROWS["dldr_sine"].limit
AREA_MAX_UM2 = SPEC_ROWS["area"].limit
NOISE_MAX_V = SPEC_ROWS["noise_1khz"].limit * 1e-6   # the row is in uV rms
FC_1KHZ = spans.FC_1KHZ_HZ
# each margin's row of the specification
ROW_OF_MARGIN = {"fc_top": "tuning_top", "fc_floor": "tuning_floor", "a2pct": "linear_input", "dr": "dldr_sine",
                 "noise": "noise_1khz", "area": "area"}
# margins of the rows the specification names out of reach (out_of_reach); every other row binds
OUT_OF_REACH = frozenset(key for key, name in ROW_OF_MARGIN.items() if SPEC_ROWS[name].out_of_reach)


@dataclass(frozen=True)
class NeededMargin:
    """The margin over its limit that a binding row needs, in decades as margins() gives them, and why."""
    decades: float
    reason: str


# each binding row's margin, from the tool's measured error
NEEDED_MARGINS = {
    "fc_top": NeededMargin(math.log10(1.10), "fc: the tool's worst error on the extracted block, 9.03% "
                                             "(signoff run of 2026-12-24, fc_prediction), so 10%"),
    "a2pct": NeededMargin(math.log10(1.09), "the 2% input: the tool has read it up to 9% high at cold corners "
                                            "(docs/misses.md, docs/study.md)"),
    "dr": NeededMargin((20 * math.log10(1.09) + 0.73) / 10, "DLDR: the 2% input's 9% (0.75 dB) plus the noise "
                                                            "error, 0.73 dB"),
    "noise": NeededMargin(0.73 / 20, "noise: the tool's worst noise error on the extracted block, 0.73 dB "
                                     "(signoff run of 2026-12-24, noise_prediction)"),
    "area": NeededMargin(0.0, "area: the sizing draws the very layout that signoff measures"),
}
# Compare with 1e-12 decades to spare: a margin exactly at its need reads up to 1e-16 decades short
# (log10 of a ratio), while a figure 1e-9 short of it is 4e-10 decades short.
NEED_TOL_DECADES = 1e-12
# The six dynamic ranges of Equations 13 and 14 of the reference paper: DFDR or DLDR, each for a
# uniform, a sine or a normal input (peak_range.ratios, through the unequal-kappa law here).
DR_KINDS = tuple(f"{limit}-{kind}" for limit in ("dldr", "dfdr") for kind in ("uniform", "sine", "normal"))
DR_SEARCH_SIGMA_V = (1e-6, 0.15)
DR_SEARCH_STEPS = 60


class SizingError(ValueError):
    """Bad input: nothing is written."""


def parse_si(text: str, what: str) -> float:
    """'20k', '1p', '200' -> float."""
    match = re.fullmatch(r"\s*([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)\s*([fpnumkKMG]?)\s*", str(text))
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
    """ln I(Vgs) at each Vsb (saturated) and the drain factor, for one corner, kind and geometry.

    Its axes are the sweeps': Vgs (gate sweeps), Vsb (their reverse body biases)
    and Vds (drain sweep). A query outside any of them raises
    tables.OutsideAxes: the table does not know the device there.
    """
    vgs: np.ndarray
    vsb: np.ndarray
    log_i: np.ndarray          # [vsb, vgs]
    vds: np.ndarray
    drain_factor: np.ndarray   # I(Vds)/I(0.5 V)
    cgg_f: float
    cdd_f: float
    name: str = "device table"

    def _inside(self, what: str, values, axis: np.ndarray) -> np.ndarray:
        values = np.asarray(values, dtype=float)
        lo, hi = float(axis[0]), float(axis[-1])
        if values.size and lo <= values.min() and values.max() <= hi:  # a NaN fails both comparisons
            return values
        if not np.all(np.isfinite(values)):
            raise tables.OutsideAxes(f"{self.name}: a {what} query is not a finite number")
        below, above = values < lo, values > hi
        if below.any() or above.any():
            bad = float(values[below].min()) if below.any() else float(values[above].max())
            why = " (a forward-biased body)" if what == "Vsb" and bad < 0 else ""
            raise tables.OutsideAxes(f"{self.name}: {what} {bad:.6g} V is outside the table's {lo:g} to {hi:g} V"
                                     f"{why}; the table is not read past its sweeps")
        return values

    def current(self, vgs, vds, vsb):
        """The drain current: ln I bilinear in Vgs and Vsb between the sweeps, times the drain factor."""
        vgs = self._inside("Vgs", vgs, self.vgs)
        vds = self._inside("Vds", vds, self.vds)
        vsb = self._inside("Vsb", vsb, self.vsb)
        vgs, vsb = np.broadcast_arrays(vgs, vsb)
        i = np.clip(np.searchsorted(self.vgs, vgs, side="right") - 1, 0, len(self.vgs) - 2)
        u = (vgs - self.vgs[i]) / (self.vgs[i + 1] - self.vgs[i])
        k = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0, len(self.vsb) - 2)
        t = (vsb - self.vsb[k]) / (self.vsb[k + 1] - self.vsb[k])
        rows = self.log_i
        lo = rows[k, i] + u * (rows[k, i + 1] - rows[k, i])
        hi = rows[k + 1, i] + u * (rows[k + 1, i + 1] - rows[k + 1, i])
        factor = np.interp(vds, self.vds, self.drain_factor)
        return np.exp(lo + t * (hi - lo)) * factor

    def local_kappa(self, vgs: float, vsb: float, ut_v: float) -> float:
        """Ut dln(I)/dVgs at a bias point, saturated (a central difference of 2 mV either side)."""
        step = LOCAL_KAPPA_STEP_V
        self._inside("Vgs (local kappa, 2 mV either side)", [vgs - step, vgs + step], self.vgs)
        up = self.current(vgs + step, ch.VDS_SAT_V, vsb)
        down = self.current(vgs - step, ch.VDS_SAT_V, vsb)
        return float(ut_v * (math.log(up) - math.log(down)) / (2 * step))

    def fingers(self, count: int) -> "DeviceTable":
        """count fingers of this one in parallel: current and capacitances times count.

        What Magic's extraction of a fingered layout gives (one device a finger),
        and what the schematic draws (W of one finger, m = count). The kit's nf
        form is not this: its delvto reads the total W, which moves the
        threshold by up to 35 mV at fs (tests/test_fingers.py lists it).
        """
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise ValueError(f"fingers must be a whole number of at least 1, got {count!r}")
        if count == 1:
            return self
        return DeviceTable(self.vgs, self.vsb, self.log_i + math.log(count), self.vds, self.drain_factor,
                           self.cgg_f * count, self.cdd_f * count, f"{self.name} x{count} fingers")

    def specific_current_a(self, ut_v: float) -> float:
        """I_spec = 2 n beta Ut^2 at Vsb 0, saturated, from the table itself.

        n = 1/kappa with kappa the largest weak-inversion slope Ut dln(I)/dVgs,
        and beta/(2 n) the square of the largest slope of sqrt(I) against Vgs
        (strong inversion, I = beta/(2 n) (Vgs - Vt)^2); so I_spec =
        4 n^2 Ut^2 max(dsqrt(I)/dVgs)^2. The inversion coefficient is I/I_spec.
        """
        current = np.exp(self.log_i[0])
        kappa = float(np.max(ut_v * np.gradient(self.log_i[0], self.vgs)))
        slope = float(np.max(np.gradient(np.sqrt(current), self.vgs)))
        n = 1.0 / kappa
        return 4 * n ** 2 * ut_v ** 2 * slope ** 2


def load_tables(work: str, caps_csv: str) -> dict:
    """Device tables of every corner from the characterisation's run folders (peak_range.tables checks them)."""
    caps = tables.load_device_caps(caps_csv)
    sweeps = tables.load_device_sweeps(work)
    grid = ch.devices()
    out = {}
    for corner, _process, _temp in ch.CORNERS:
        run = sweeps[corner]
        vgs, vd = run["vgs_v"], run["vds_v"]
        at_sat = int(np.argmin(np.abs(vd - ch.VDS_SAT_V)))
        for dev in grid:
            j = dev["index"]
            key = (corner, dev["kind"], dev["w_um"], dev["l_um"])
            d = run["drain_a"][:, j]
            # cdd above -1 aF is the model's zero (tables.CDD_ZERO_F): read as 0.
            out[key] = DeviceTable(
                vgs, np.array(ch.VSB_V), np.log(np.array([g[:, j] for g in run["gate_a"]])), vd,
                d / d[at_sat], caps[key]["cgg_f"], max(caps[key]["cdd_f"], 0.0),
                f"{corner} {dev['kind']} W {dev['w_um']:g} L {dev['l_um']:g}")
    return out


@dataclass(slots=True)
class CornerFigures:
    """One corner's figures. A figure the sizing could not compute is None and named in missed."""
    corner: str
    fc_top_hz: float | None
    fc_floor_hz: float | None
    floor_span_v: float
    floor_headroom_ut: float | None
    span_fc_v: float | None
    fc_used_hz: float | None
    isum_top_a: float | None
    isum_floor_a: float | None
    isum_fc_a: float | None
    a2pct_v: float | None
    noise_shot_v2: float | None
    noise_flicker_v2: float | None
    dr_db: float | None
    ctot_f: float
    notes: list[str] = field(default_factory=list)
    missed: list[str] = field(default_factory=list)  # figures written as None or as a bound that misses
    # At the 1 kHz span: each device's inversion coefficient I/I_spec and local kappa (finding 15).
    headroom_fc_ut: float | None = None
    read_fc_hz: float = FC_1KHZ
    ic_n: float | None = None
    ic_p: float | None = None
    kappa_n: float | None = None
    kappa_p: float | None = None

    @property
    def noise_v2(self) -> float | None:
        if self.noise_shot_v2 is None or self.noise_flicker_v2 is None:
            return None
        return self.noise_shot_v2 + self.noise_flicker_v2


def rails_arrays(tie: str, spans: np.ndarray, vdd_v: float = VDD_V):
    """VN, VP, VNW, VSUB of a tie at each span: batch.rails, laws.rails in arrays (it refuses a bad tie or span)."""
    return batch.rails(tie, np.asarray(spans, dtype=float), vdd_v)


def span_grid() -> np.ndarray:
    """The sizing's spans: 10 mV to 1.8 V in 10 mV steps (rounded, so that 1.0 and 1.8 V are exact)."""
    count = int(round(SPAN_MAX_V / SPAN_STEP_V))
    return np.round(SPAN_STEP_V * np.arange(1, count + 1), 9)


def spans_inside(tie: str, spans_v: np.ndarray, n: DeviceTable, p: DeviceTable,
                 vdd_v: float = VDD_V) -> tuple[np.ndarray, str]:
    """Which spans keep every query of the solve inside both tables' axes, and a note on those left out.

    At a span the solve asks each device for Vgs and Vds between 0 and the span,
    at its body's Vsb (MN: VN - VSUB; MP: VNW - VP).
    """
    vn, vp, vnw, vsub = rails_arrays(tie, spans_v, vdd_v)
    reasons = []
    for label, table, vsb in (("MN", n, vn - vsub), ("MP", p, vnw - vp)):
        reasons.append((vsb < table.vsb[0], f"forward-biases {label}'s body (Vsb below {table.vsb[0]:g} V)"))
        reasons.append((vsb > table.vsb[-1], f"takes {label}'s Vsb past the sweeps' {table.vsb[-1]:g} V"))
        top = min(table.vgs[-1], table.vds[-1])
        reasons.append((spans_v > top, f"takes {label}'s Vgs or Vds past the sweeps' {top:g} V"))
    outside = np.zeros(len(spans_v), dtype=bool)
    why = []
    for mask, text in reasons:
        if mask.any():
            outside |= mask
            why.append(text)
    if not outside.any():
        return ~outside, ""
    left = spans_v[outside]
    note = (f"{len(left)} spans from {left[0]:.3g} to {left[-1]:.3g} V not evaluated: there tie {tie} "
            f"{' and '.join(why)}, outside the device tables")
    return ~outside, note


def solve_spans(n: DeviceTable, p: DeviceTable, tie: str, spans: np.ndarray, ut_v: float, vdd_v: float = VDD_V):
    """Vo, In and g_out at each span: the zero of In - Ip with IN = OUT, on a grid of Vo, then refined."""
    vn, vp, vnw, vsub = (a[:, None] for a in rails_arrays(tie, spans, vdd_v))
    fractions = np.linspace(0.0, 1.0, 201)[1:-1][None, :]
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
    for _ in range(30):  # bisection on the bracket, a fixed count
        mid = (lo + hi) / 2
        d_mid = net(mid[:, None])[:, 0]
        up = d_mid > 0
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    v0 = (lo + hi) / 2
    step = 1e-4 * spans
    vn1, vp1, vnw1, vsub1 = (a[:, 0] for a in (vn, vp, vnw, vsub))

    def net_a(v):
        return n.current(v - vn1, v - vn1, vn1 - vsub1) - p.current(vp1 - v, vp1 - v, vnw1 - vp1)

    g = (net_a(v0 + step) - net_a(v0 - step)) / (2 * step)
    i_n = n.current(v0 - vn1, v0 - vn1, vn1 - vsub1)
    bad = ~good
    return np.where(bad, np.nan, v0), np.where(bad, np.nan, i_n), np.where(bad, np.nan, g)


def flicker_run(flicker: dict, corner: str, kind: str, l_um: float) -> tuple[float, float]:
    """(flicker at 1 Hz, slope) of the 1 um, 0.1 nA run at this length, log-interpolated between lengths."""
    ls = sorted(l for (c, k, l) in flicker if c == corner and k == kind)
    values = [flicker[(corner, kind, l)] for l in ls]
    base = float(np.exp(np.interp(math.log(l_um), np.log(ls), np.log([v[0] for v in values]))))
    slope = float(np.interp(math.log(l_um), np.log(ls), [v[1] for v in values]))
    return base, slope


def flicker_a2_hz_1hz(flicker: dict, corner: str, kind: str, l_um: float, w_um: float, i_a: float) -> float:
    """Flicker at 1 Hz scaled from the 1 um, 0.1 nA run: as 1/W and as I^2 (a first-order scaling)."""
    base, slope = flicker_run(flicker, corner, kind, l_um)
    return base * (ch.NOISE_W_UM / w_um) * (i_a / ch.NOISE_CURRENT_A) ** 2, slope


def load_flicker(path: str) -> dict:
    """(flicker at 1 Hz, slope) by (corner, device, l_um), from the checked reader of peak_range.tables."""
    return {key: (row["flicker_a2_hz_at_1hz"], row["flicker_slope"])
            for key, row in tables.load_flicker(path).items()}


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


A2PCT_SEARCH_V = (1e-5, 0.2)


def a2pct_unequal_v(kappa_n: float, kappa_p: float, ut_v: float, max_steps: int = 60) -> float:
    """The sine amplitude whose amplitude distortion is 2% (SDR 2500), by bisection in log amplitude."""
    target = 1 / math.sqrt(ratios.SDR_MIN_2PCT)
    lo, hi = A2PCT_SEARCH_V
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


def a2pct_or_bound(kappa_n: float, kappa_p: float, ut_v: float) -> tuple[float, str, bool]:
    """(the 2% sine input or the bound the search has, a note, whether the row is missed for want of a figure).

    Above 200 mV: 200 mV, a lower bound, which meets row 3. Below 10 uV: 10 uV,
    an upper bound, and the row is missed.
    """
    target = 1 / math.sqrt(ratios.SDR_MIN_2PCT)
    lo, hi = A2PCT_SEARCH_V
    if sine_amplitude_distortion(hi, kappa_n, kappa_p, ut_v) <= target:
        return hi, f"2% input above {hi * 1e3:g} mV: {hi * 1e3:g} mV written, a lower bound", False
    if sine_amplitude_distortion(lo, kappa_n, kappa_p, ut_v) >= target:
        return lo, f"2% input below {lo * 1e6:g} uV: {lo * 1e6:g} uV written, an upper bound; row 3 missed", True
    return a2pct_unequal_v(kappa_n, kappa_p, ut_v), "", False


@dataclass
class SpanPoint:
    """The unity-feedback point at one span; fc and headroom None where there is no bias point."""
    span_v: float
    vo_v: float | None
    i_n_a: float | None
    g_out_s: float | None
    fc_hz: float | None
    headroom_ut: float | None


def solve_at(n: DeviceTable, p: DeviceTable, tie: str, span_v: float, ut_v: float, ctot_f: float,
             vdd_v: float = VDD_V) -> SpanPoint:
    """solve_spans on one span."""
    vo, i_n, g = (float(a[0]) for a in solve_spans(n, p, tie, np.array([span_v]), ut_v, vdd_v))
    fc = g / (2 * math.pi * ctot_f)
    if not (math.isfinite(vo) and math.isfinite(fc) and fc > 0 and i_n > 0):
        return SpanPoint(span_v, None, None, None, None, None)
    r = laws.rails(tie, span_v, vdd_v)
    return SpanPoint(span_v, vo, i_n, g, fc, min(vo - r.vn, r.vp - vo) / ut_v)


def solve_many(n: DeviceTable, p: DeviceTable, tie: str, spans_v: np.ndarray, ut_v: float,
               ctot_f: float) -> list[SpanPoint]:
    """solve_spans on many spans in one vectorised call, as SpanPoints."""
    vo, i_n, g = solve_spans(n, p, tie, np.asarray(spans_v, dtype=float), ut_v)
    out = []
    for span, v, i, gg in zip(spans_v, vo, i_n, g):
        fc = gg / (2 * math.pi * ctot_f)
        if not (math.isfinite(v) and math.isfinite(fc) and fc > 0 and i > 0):
            out.append(SpanPoint(float(span), None, None, None, None, None))
            continue
        r = laws.rails(tie, float(span), VDD_V)
        out.append(SpanPoint(float(span), float(v), float(i), float(gg), float(fc), min(v - r.vn, r.vp - v) / ut_v))
    return out


FINE_POINTS = 101  # the floor's bracket (one 10 mV grid step) in 0.1 mV steps, FLOOR_SPAN_TOL_V


def refine_floor(solve, crossing: spans.Crossing, solve_many=None) -> SpanPoint:
    """The floor span inside the grid's bracket, keeping the end with 4 Ut.

    With solve_many (one vectorised call on many spans): the first of FINE_POINTS
    spans across the bracket with 4 Ut. Without it: bisection, at most 40 steps.
    """
    lo, hi = crossing.bracket_v
    if lo == hi:
        return solve(crossing.span_v)
    if solve_many is not None:
        points = solve_many(np.linspace(lo, hi, FINE_POINTS))
        for point in points:
            if point.headroom_ut is not None and point.headroom_ut >= HEADROOM_UT:
                return point
        return points[-1]
    best = solve(hi)
    for _ in range(BISECTION_STEPS):
        if best.span_v - lo <= FLOOR_SPAN_TOL_V:
            break
        mid = (lo + best.span_v) / 2
        point = solve(mid)
        if point.headroom_ut is not None and point.headroom_ut >= HEADROOM_UT:
            best = point
        else:
            lo = mid
    return best


def refine_1khz(solve, crossing: spans.Crossing, floor: SpanPoint,
                target_hz: float = FC_1KHZ) -> tuple[SpanPoint, str]:
    """The pair solved again at the target's span (1 kHz unless told), then bisection until fc is within
    0.5% of the target (at most 40 steps)."""
    lo, hi = crossing.bracket_v
    point = floor if crossing.span_v == floor.span_v else solve(crossing.span_v)
    if lo == hi:
        return point, ""
    for _ in range(BISECTION_STEPS):
        if point.fc_hz is None:
            return point, f"no bias point at {point.span_v:.4g} V inside the 1 kHz bracket"
        if abs(point.fc_hz / target_hz - 1) <= FC_1KHZ_TOL:
            return point, ""
        if point.fc_hz < target_hz:
            lo = point.span_v
        else:
            hi = point.span_v
        point = solve((lo + hi) / 2)
    if point.fc_hz is not None and abs(point.fc_hz / target_hz - 1) <= FC_1KHZ_TOL:
        return point, ""
    return point, f"fc not within 0.5% of {target_hz:g} Hz after {BISECTION_STEPS} bisection steps"


def _kappa_in_range(value: float, what: str, notes: list[str]) -> float:
    """kappa must lie in (0, 1]; one outside is read at 1e-3 or 1, and the note says so."""
    if 0.0 < value <= 1.0:
        return value
    bounded = 1.0 if value > 1.0 else 1e-3
    notes.append(f"{what} {value:.3g} outside (0, 1]: read as {bounded:g}")
    return bounded


def dynamic_range_db(dr_kind: str, kappa_n: float, kappa_p: float, ut_v: float,
                     noise_v2: float) -> tuple[float, float, str]:
    """(DR in dB, the input's rms there, a note) for one of DR_KINDS through the unequal-kappa law.

    DLDR: the SNR of the input whose amplitude distortion is 2% (SDR 2500,
    Equation 14); DFDR: the SNR of the input whose distortion power equals the
    noise power (Equation 13). Bisection in log sigma, DR_SEARCH_STEPS steps;
    where the bracket holds no root, its end is written, with a note.
    """
    if dr_kind not in DR_KINDS:
        raise SizingError(f"unknown dynamic-range kind {dr_kind!r}: one of {', '.join(DR_KINDS)}")
    limit, kind = dr_kind.split("-")

    def gap(sigma_v):
        distortion_v2 = distortion.mean_square_distortion_unequal_v2(sigma_v, kind, kappa_n, kappa_p, ut_v)
        if limit == "dldr":
            return math.log(ratios.sdr(sigma_v, distortion_v2)) - math.log(ratios.SDR_MIN_2PCT)
        return math.log(noise_v2) - math.log(distortion_v2)

    lo, hi = DR_SEARCH_SIGMA_V
    note = ""
    if gap(hi) >= 0:
        sigma, note = hi, f"{dr_kind}: the limit lies above {hi * 1e3:g} mV rms: {hi * 1e3:g} mV written, a lower bound"
    elif gap(lo) <= 0:
        sigma, note = lo, f"{dr_kind}: the limit lies below {lo * 1e6:g} uV rms: {lo * 1e6:g} uV written"
    else:
        for _ in range(DR_SEARCH_STEPS):
            mid = math.sqrt(lo * hi)
            if gap(mid) > 0:
                lo = mid
            else:
                hi = mid
        sigma = math.sqrt(lo * hi)
    return 10 * math.log10(sigma ** 2 / noise_v2), sigma, note


def corner_devices(candidate: dict, tables: dict, corner: str, c_mim_um: float):
    """(MN's table, MP's table, Ctot in F) of a candidate at one corner; a corner the tables lack is an error."""
    keys = [(corner, "nfet", candidate["wn"], candidate["ln"]), (corner, "pfet", candidate["wp"], candidate["lp"])]
    for key in keys:
        if key not in tables:
            raise SizingError(f"the process data has no table for {' '.join(map(str, key))}")
    n = tables[keys[0]].fingers(candidate.get("fn", 1))
    p = tables[keys[1]].fingers(candidate.get("fp", 1))
    ctot = primitives.mim_capacitance_f(c_mim_um, c_mim_um, ch.PASSIVE[corner]) + n.cgg_f + n.cdd_f + p.cgg_f + p.cdd_f
    return n, p, ctot


def band_noise_v2(candidate: dict, flicker: dict, corner: str, temp_c: float, point: SpanPoint, ctot_f: float,
                  notes: list[str]) -> tuple[float, float]:
    """(shot, flicker) output noise from 1 Hz to 100 kHz at a span point, in V^2.

    Shot: Equation 5 of the reference paper integrated over the band, kT/(2 kappa C) (2/pi)(atan(f2/fc) -
    atan(f1/fc)), kappa from g_out and Isum. Flicker: both devices' 1/f current noise (data/flicker.csv,
    scaled as 1/W and I^2) through the same transfer (design review, finding 5).
    """
    ut = physics.ut(physics.kelvin(temp_c))
    ib = point.i_n_a
    kappa_eff = _kappa_in_range(point.g_out_s * ut / (2 * ib), "kappa from g_out and Isum", notes)
    fc1 = point.fc_hz
    band = (2 / math.pi) * (math.atan(NOISE_BAND_HZ[1] / fc1) - math.atan(NOISE_BAND_HZ[0] / fc1))
    shot = physics.BOLTZMANN_J_PER_K * physics.kelvin(temp_c) / (2 * kappa_eff * ctot_f) * band
    fl_n, sl_n = flicker_a2_hz_1hz(flicker, corner, "nfet", candidate["ln"], candidate["wn"] * candidate.get("fn", 1), ib)
    fl_p, sl_p = flicker_a2_hz_1hz(flicker, corner, "pfet", candidate["lp"], candidate["wp"] * candidate.get("fp", 1), ib)
    freq = NOISE_FREQ_HZ
    transfer = 1 / (point.g_out_s ** 2 * (1 + (freq / fc1) ** 2))
    flick = float(np.trapezoid((fl_n / freq ** sl_n + fl_p / freq ** sl_p) * transfer, freq))
    return shot, flick


def predict_at(candidate: dict, tables: dict, flicker: dict, c_mim_um: float, corner: str,
               span_v: float, vdd_v: float = VDD_V, passive: str | None = None) -> dict:
    """The tool's figures at one corner and a given span: fc, Isum, Vo, headroom and the band noise's parts.

    For the benches' row 5: the span comes from ngspice, the figures from the
    design record and the process data alone, never from the netlist under test.
    corner names the tables read; vdd_v sets the rails (laws.rails), and passive
    the MiM corner where a crossing corner pairs the tables with another.
    """
    temp_c = next((t for c, _, t in ch.CORNERS if c == corner), None)
    if temp_c is None:
        raise SizingError(f"unknown corner {corner!r}: the specification's are {', '.join(c for c, _, _ in ch.CORNERS)}")
    n, p, ctot = corner_devices(candidate, tables, corner, c_mim_um)
    if passive is not None:
        # the crossing's MiM in place of the tables' corner's
        ctot += (primitives.mim_capacitance_f(c_mim_um, c_mim_um, passive)
                 - primitives.mim_capacitance_f(c_mim_um, c_mim_um, ch.PASSIVE[corner]))
    ut = physics.ut(physics.kelvin(temp_c))
    inside, why = spans_inside(candidate["tie"], np.array([span_v]), n, p, vdd_v)
    if not inside[0]:
        raise SizingError(f"{corner}: span {span_v:.6g} V is outside the device tables ({why})")
    point = solve_at(n, p, candidate["tie"], span_v, ut, ctot, vdd_v)
    if point.fc_hz is None:
        raise SizingError(f"{corner}: no bias point at span {span_v:.6g} V")
    notes: list[str] = []
    shot, flick = band_noise_v2(candidate, flicker, corner, temp_c, point, ctot, notes)
    r = laws.rails(candidate["tie"], span_v, vdd_v)
    kappa_n = _kappa_in_range(n.local_kappa(point.vo_v - r.vn, r.vn - r.vsub, ut), "local kappa_n", notes)
    kappa_p = _kappa_in_range(p.local_kappa(r.vp - point.vo_v, r.vnw - r.vp, ut), "local kappa_p", notes)
    a2, note, _ = a2pct_or_bound(kappa_n, kappa_p, ut)
    if note:
        notes.append(note)
    return {"fc_hz": point.fc_hz, "isum_a": 2 * point.i_n_a, "vo_v": point.vo_v, "headroom_ut": point.headroom_ut,
            "noise_shot_v2": shot, "noise_flicker_v2": flick, "ctot_f": ctot, "kappa_n": kappa_n, "kappa_p": kappa_p,
            "a2pct_v": a2, "notes": notes}


def evaluate(candidate: dict, tables: dict, flicker: dict, c_mim_um: float, read_fc_hz: float = FC_1KHZ,
             dr_kind: str = "dldr-sine", corners=None) -> list[CornerFigures]:
    """Every corner's figures (or those named in corners); rows 2 to 4 are read at the span whose fc is
    read_fc_hz (1 kHz for the specification's rows, the channel's fc for `--fc`), the DR of the kind asked."""
    out = []
    grid = span_grid()
    tie = candidate["tie"]
    for corner, process, temp_c in ch.CORNERS:
        if corners is not None and corner not in corners:
            continue
        ut = physics.ut(physics.kelvin(temp_c))
        n, p, ctot = corner_devices(candidate, tables, corner, c_mim_um)
        notes, missed = [], []
        inside, left_out = spans_inside(tie, grid, n, p)
        if not inside.any():
            raise SizingError(f"{corner}: tie {tie} leaves no span inside the device tables ({left_out})")
        if left_out:
            notes.append(left_out)
        span_v = grid[inside]
        vo, i_n, g = solve_spans(n, p, tie, span_v, ut)
        fc = g / (2 * math.pi * ctot)
        vn_a, vp_a, _, _ = rails_arrays(tie, span_v)
        headroom = np.minimum(vo - vn_a, vp_a - vo) / ut

        def solve(span, n=n, p=p, ut=ut, ctot=ctot):
            return solve_at(n, p, tie, span, ut, ctot)

        # Row 1's top: fc at the corner's vdd, a grid span.
        top = np.flatnonzero(span_v == VDD_V)
        fc_top = isum_top = None
        if len(top) and math.isfinite(fc[top[0]]) and fc[top[0]] > 0:
            fc_top, isum_top = float(fc[top[0]]), 2 * float(i_n[top[0]])
        else:
            missed.append("fc_top_hz")
            notes.append(f"{corner}: no bias point at {VDD_V:g} V: fc_top missed")

        # Row 1's floor: the first span with 4 Ut, refined by bisection on headroom.
        crossing = spans.headroom_floor(span_v, headroom, HEADROOM_UT)
        if crossing.note:
            notes.append(crossing.note)
        floor = refine_floor(solve, crossing,
                             lambda spans_v, n=n, p=p, ut=ut, ctot=ctot: solve_many(n, p, tie, spans_v, ut, ctot))
        figures = dict(fc_floor_hz=floor.fc_hz, floor_span_v=floor.span_v, floor_headroom_ut=floor.headroom_ut,
                       isum_floor_a=None if floor.i_n_a is None else 2 * floor.i_n_a, span_fc_v=None,
                       fc_used_hz=None, isum_fc_a=None, a2pct_v=None, noise_shot_v2=None, noise_flicker_v2=None,
                       dr_db=None)
        if floor.fc_hz is None:
            missed += ["fc_floor_hz", "a2pct_v", "dr_db"]
            notes.append(f"{corner}: no bias point at the floor span {floor.span_v:.4g} V: the floor and rows 2 "
                         "to 4 missed")
            out.append(CornerFigures(corner, fc_top, ctot_f=ctot, notes=notes, missed=missed, isum_top_a=isum_top,
                                     **figures))
            continue

        # Rows 2 to 4 at the read span: from the floor upward, then bisection on fc.
        crossing = spans.span_for_fc(span_v, fc, floor.span_v, floor.fc_hz, read_fc_hz)
        if crossing.note:
            notes.append(crossing.note)
        point, note = refine_1khz(solve, crossing, floor, read_fc_hz)
        if note:
            notes.append(note)
        figures.update(span_fc_v=point.span_v, fc_used_hz=point.fc_hz, headroom_fc_ut=point.headroom_ut,
                       read_fc_hz=read_fc_hz)
        if point.fc_hz is None:
            missed += ["a2pct_v", "dr_db"]
            notes.append(f"{corner}: no bias point at the {read_fc_hz:g} Hz span {point.span_v:.4g} V: rows 2 to 4 "
                         "missed")
            out.append(CornerFigures(corner, fc_top, ctot_f=ctot, notes=notes, missed=missed, isum_top_a=isum_top,
                                     **figures))
            continue
        # 2% input from the unequal-kappa law with the local kappas at the read span.
        r1 = laws.rails(tie, point.span_v, VDD_V)
        kn = _kappa_in_range(n.local_kappa(point.vo_v - r1.vn, r1.vn - r1.vsub, ut), "local kappa_n", notes)
        kp = _kappa_in_range(p.local_kappa(r1.vp - point.vo_v, r1.vnw - r1.vp, ut), "local kappa_p", notes)
        ib = point.i_n_a
        a2, note, a2_missed = a2pct_or_bound(kn, kp, ut)
        if note:
            notes.append(f"{corner}: {note}")
        shot, flick = band_noise_v2(candidate, flicker, corner, temp_c, point, ctot, notes)
        if dr_kind == "dldr-sine":  # the 2% sine input found above
            dr = 10 * math.log10((a2 ** 2 / 2) / (shot + flick))
        else:
            dr, _, note = dynamic_range_db(dr_kind, kn, kp, ut, shot + flick)
            if note:
                notes.append(f"{corner}: {note}")
        if a2_missed:
            missed += ["a2pct_v"] + (["dr_db"] if dr_kind == "dldr-sine" else [])
        figures.update(isum_fc_a=2 * ib, a2pct_v=a2, noise_shot_v2=shot, noise_flicker_v2=flick, dr_db=dr,
                       ic_n=ib / n.specific_current_a(ut), ic_p=ib / p.specific_current_a(ut), kappa_n=kn, kappa_p=kp)
        out.append(CornerFigures(corner, fc_top, ctot_f=ctot, notes=notes, missed=missed, isum_top_a=isum_top,
                                 **figures))
    return out


# ---- The evaluation in arrays --------------------------------------------

@functools.cache
def quarter_sine() -> np.ndarray:
    """sin of sizing's sine phases over one quarter period: the other three mirror it, so that each value
    comes twice with either sign, and the mean over them is the scalar's mean."""
    count = SINE_PHASES
    if count % 4:
        raise ValueError(f"the sine's phases ({count}) must be a multiple of 4")
    return np.sin(2 * np.pi * (np.arange(count // 4) + 0.5) / count)


def sine_distortions(amplitude_v: np.ndarray, kappa_n: np.ndarray, kappa_p: np.ndarray, ut_v: float) -> np.ndarray:
    """sine_amplitude_distortion of each row's amplitude and kappas.

    g(v) = expm1(kappa_n v/Ut) - expm1(-kappa_p v/Ut) at v and -v from two expm1 calls, as
    expm1(-x) = -expm1(x)/(1 + expm1(x)).
    """
    v = amplitude_v[:, None] * quarter_sine()[None, :]
    kn, kp = kappa_n[:, None], kappa_p[:, None]
    rise_n = np.expm1(kn * v / ut_v)
    rise_p = np.expm1(kp * v / ut_v)
    scale = ut_v / (kn + kp)
    plus = v - (rise_n + rise_p / (1 + rise_p)) * scale
    minus = -v - (-rise_n / (1 + rise_n) - rise_p) * scale
    return np.sqrt(np.mean(plus ** 2 + minus ** 2, axis=1) / 2) / (amplitude_v / math.sqrt(2))


def a2pct_bisections(kappa_n: np.ndarray, kappa_p: np.ndarray, ut_v: float, max_steps: int = 60) -> np.ndarray:
    """a2pct_unequal_v of each row, bracketed already: the same bisection in log amplitude."""
    target = 1 / math.sqrt(ratios.SDR_MIN_2PCT)
    lo = np.full(len(kappa_n), A2PCT_SEARCH_V[0])
    hi = np.full(len(kappa_n), A2PCT_SEARCH_V[1])
    for _ in range(max_steps):
        mid = np.sqrt(lo * hi)
        below = sine_distortions(mid, kappa_n, kappa_p, ut_v) < target
        lo = np.where(below, mid, lo)
        hi = np.where(below, hi, mid)
    return np.sqrt(lo * hi)


def evaluate_many(candidates: list[dict], tables: dict, flicker: dict, c_mim_um: float, read_fc_hz: float = FC_1KHZ,
                  dr_kind: str = "dldr-sine", corners=None) -> list[list[CornerFigures]]:
    """evaluate of many candidates in arrays, corner by corner (evaluate_corner): each candidate's figures at
    every corner, or at those named in corners."""
    named = [corner for corner, _, _ in ch.CORNERS if corners is None or corner in corners]
    by_corner = [evaluate_corner(candidates, tables, flicker, c_mim_um, corner, read_fc_hz, dr_kind)
                 for corner in named]
    return [[figures[i] for figures in by_corner] for i in range(len(candidates))]


def _fingered(tables_by_key: dict, cache: dict, corner: str, kind: str, w_um: float, l_um: float, count: int):
    key = (corner, kind, w_um, l_um)
    if (key, count) not in cache:
        if key not in tables_by_key:
            raise SizingError(f"the process data has no table for {' '.join(map(str, key))}")
        cache[(key, count)] = tables_by_key[key].fingers(count)
    return cache[(key, count)]


def evaluate_corner(candidates: list[dict], tables_by_key: dict, flicker: dict, c_mim_um: float, corner: str,
                    read_fc_hz: float = FC_1KHZ, dr_kind: str = "dldr-sine") -> list:
    """evaluate of every candidate at one corner, in arrays: its CornerFigures, in the candidates'
    order, with the same notes and missed lists."""
    temp_c = next((t for c, _, t in ch.CORNERS if c == corner), None)
    if temp_c is None:
        raise SizingError(f"unknown corner {corner!r}")
    out = [None] * len(candidates)
    cache: dict = {}
    by_tie: dict = {}
    for index, candidate in enumerate(candidates):
        by_tie.setdefault(candidate["tie"], []).append(index)
    for tie, indices in by_tie.items():
        group = [candidates[i] for i in indices]
        for index, figures in zip(indices, _evaluate_tie(group, tables_by_key, flicker, c_mim_um, corner, temp_c,
                                                         tie, read_fc_hz, dr_kind, cache)):
            out[index] = figures
    return out


def _evaluate_tie(group, tables_by_key, flicker, c_mim_um, corner, temp_c, tie, read_fc_hz, dr_kind, cache):
    ut = physics.ut(physics.kelvin(temp_c))
    devices = [(_fingered(tables_by_key, cache, corner, "nfet", c["wn"], c["ln"], c.get("fn", 1)),
                _fingered(tables_by_key, cache, corner, "pfet", c["wp"], c["lp"], c.get("fp", 1))) for c in group]
    mim_f = primitives.mim_capacitance_f(c_mim_um, c_mim_um, ch.PASSIVE[corner])
    ctot = np.array([mim_f + n.cgg_f + n.cdd_f + p.cgg_f + p.cdd_f for n, p in devices])
    pairs = batch.PairStack.of(devices)
    count = len(group)
    rows = np.arange(count)
    notes = [[] for _ in group]
    missed = [[] for _ in group]

    # the grid of spans inside the tables: one for the tie, the axes are the corner's
    grid = span_grid()
    inside, left_out = spans_inside(tie, grid, *devices[0])
    if not inside.any():
        raise SizingError(f"{corner}: tie {tie} leaves no span inside the device tables ({left_out})")
    if left_out:
        for row in notes:
            row.append(left_out)
    span_v = grid[inside]
    vo, i_n, g = batch.solve_spans(pairs, tie, span_v, ut)
    fc = g / (2 * math.pi * ctot)[:, None]
    vn_a, vp_a, _, _ = batch.rails(tie, span_v)
    headroom = np.minimum(vo - vn_a, vp_a - vo) / ut

    # row 1's top, a grid span
    top = np.flatnonzero(span_v == VDD_V)
    fc_top = [None] * count
    isum_top = [None] * count
    for r in range(count):
        if len(top) and math.isfinite(fc[r, top[0]]) and fc[r, top[0]] > 0:
            fc_top[r], isum_top[r] = float(fc[r, top[0]]), 2 * float(i_n[r, top[0]])
        else:
            missed[r].append("fc_top_hz")
            notes[r].append(f"{corner}: no bias point at {VDD_V:g} V: fc_top missed")

    # row 1's floor: the grid's first span with 4 Ut, then its bracket in fine spans
    with np.errstate(invalid="ignore"):
        reached = np.isfinite(headroom) & (headroom >= HEADROOM_UT)
    first = np.argmax(reached, axis=1)
    regular = reached.any(axis=1) & (first > 0) & np.isfinite(headroom[rows, np.maximum(first - 1, 0)])
    lo = np.where(regular, span_v[np.maximum(first - 1, 0)], 0.0)
    hi = np.where(regular, span_v[first], 0.0)
    for r in np.flatnonzero(~regular):
        crossing = spans.headroom_floor(span_v, headroom[r], HEADROOM_UT)
        if crossing.note:
            notes[r].append(crossing.note)
        lo[r], hi[r] = crossing.bracket_v
        if lo[r] == hi[r]:
            lo[r] = hi[r] = crossing.span_v
    floor = batch.Points(*(np.full(count, np.nan) for _ in range(6)), np.zeros(count, dtype=bool))
    at_grid = np.flatnonzero(lo == hi)
    if at_grid.size:
        column = np.searchsorted(span_v, lo[at_grid])
        grid_points = batch.Points(np.broadcast_to(span_v, vo.shape)[at_grid, column], vo[at_grid, column],
                              i_n[at_grid, column], g[at_grid, column], fc[at_grid, column],
                              headroom[at_grid, column], np.zeros(at_grid.size, dtype=bool))
        with np.errstate(invalid="ignore"):
            grid_points.valid = (np.isfinite(grid_points.vo) & np.isfinite(grid_points.fc) & (grid_points.fc > 0)
                                 & (grid_points.i_n > 0))
        floor.put(at_grid, grid_points)
    bracketed = np.flatnonzero(lo < hi)
    if bracketed.size:
        fine_v = np.linspace(lo[bracketed], hi[bracketed], FINE_POINTS, axis=1)
        # Vo between the bracket's grid spans, where the grid has both, as the start
        left = np.searchsorted(span_v, lo[bracketed])
        share = np.linspace(0.0, 1.0, FINE_POINTS)[None, :]
        vo_lo, vo_hi = vo[bracketed, left][:, None], vo[bracketed, np.minimum(left + 1, len(span_v) - 1)][:, None]
        fine = batch.points(pairs.take(bracketed), tie, fine_v, ut, ctot[bracketed], vo_lo + share * (vo_hi - vo_lo))
        with np.errstate(invalid="ignore"):
            enough = (fine.valid & (fine.headroom >= HEADROOM_UT)).reshape(fine_v.shape)
        pick = np.where(enough.any(axis=1), np.argmax(enough, axis=1), FINE_POINTS - 1)
        floor.put(bracketed, fine.at(np.arange(bracketed.size) * FINE_POINTS + pick))
    floor.headroom = np.where(floor.valid, floor.headroom, np.nan)

    # rows 2 to 4 at the read span: its crossing from the floor upward, then bisection on fc
    target = read_fc_hz
    has_floor = floor.valid
    with np.errstate(invalid="ignore"):
        above = span_v[None, :] > floor.span[:, None]
        usable = above & np.isfinite(fc) & (fc > 0)
        hit = usable & (fc >= target)
    skipped = np.sum(above & ~usable, axis=1)
    j = np.argmax(hit, axis=1)
    run = np.maximum.accumulate(np.where(usable, np.arange(len(span_v))[None, :], -1), axis=1)
    before = np.where(j > 0, run[rows, np.maximum(j - 1, 0)], -1)
    plain = has_floor & (floor.fc < target) & (skipped == 0) & hit.any(axis=1)
    s0 = np.where(before >= 0, span_v[np.maximum(before, 0)], floor.span)
    f0 = np.where(before >= 0, fc[rows, np.maximum(before, 0)], floor.fc)
    s1, f1 = span_v[j], fc[rows, j]
    with np.errstate(invalid="ignore", divide="ignore"):
        t = np.log(target / f0) / np.log(f1 / f0)
    read_span = np.where(plain, s0 + t * (s1 - s0), np.nan)
    read_lo, read_hi = np.where(plain, s0, np.nan), np.where(plain, s1, np.nan)
    for r in np.flatnonzero(has_floor & ~plain):
        crossing = spans.span_for_fc(span_v, fc[r], float(floor.span[r]), float(floor.fc[r]), target)
        if crossing.note:
            notes[r].append(crossing.note)
        read_span[r] = crossing.span_v
        read_lo[r], read_hi[r] = crossing.bracket_v
    point = batch.Points(*(np.full(count, np.nan) for _ in range(6)), np.zeros(count, dtype=bool))
    at_floor = has_floor & (read_span == floor.span)
    point.put(at_floor, floor.at(at_floor))
    resolve = np.flatnonzero(has_floor & ~at_floor)
    if resolve.size:
        point.put(resolve, batch.points(pairs.take(resolve), tie, read_span[resolve][:, None], ut, ctot[resolve]))
    refine_note = [""] * count
    live = np.flatnonzero(has_floor & (read_lo < read_hi))
    for _ in range(BISECTION_STEPS):
        if not live.size:
            break
        lost = ~point.valid[live]
        for r in live[lost]:
            refine_note[r] = f"no bias point at {point.span[r]:.4g} V inside the 1 kHz bracket"
        with np.errstate(invalid="ignore"):
            near = np.abs(point.fc[live] / target - 1) <= FC_1KHZ_TOL
        live = live[~lost & ~near]
        if not live.size:
            break
        low = point.fc[live] < target
        read_lo[live] = np.where(low, point.span[live], read_lo[live])
        read_hi[live] = np.where(low, read_hi[live], point.span[live])
        point.put(live, batch.points(pairs.take(live), tie, ((read_lo[live] + read_hi[live]) / 2)[:, None], ut,
                                ctot[live], point.vo[live][:, None]))
    with np.errstate(invalid="ignore"):
        for r in live:
            if not (point.valid[r] and abs(point.fc[r] / target - 1) <= FC_1KHZ_TOL):
                refine_note[r] = (f"fc not within 0.5% of {target:g} Hz after {BISECTION_STEPS} bisection "
                                  "steps")
    for r in np.flatnonzero(has_floor):
        if refine_note[r]:
            notes[r].append(refine_note[r])
    point.headroom = np.where(point.valid, point.headroom, np.nan)

    # at the read span: local kappas, the 2% input, the band noise and the DR
    good = np.flatnonzero(point.valid)
    kappa_n = np.full(count, np.nan)
    kappa_p = np.full(count, np.nan)
    a2 = np.full(count, np.nan)
    a2_missed = np.zeros(count, dtype=bool)
    shot = np.full(count, np.nan)
    flick = np.full(count, np.nan)
    if good.size:
        vn, vp, vnw, vsub = batch.rails(tie, point.span[good])
        raw_n = batch.local_kappa(pairs.n.take(good), point.vo[good] - vn, vn - vsub, ut, LOCAL_KAPPA_STEP_V,
                                    ch.VDS_SAT_V)
        raw_p = batch.local_kappa(pairs.p.take(good), vp - point.vo[good], vnw - vp, ut, LOCAL_KAPPA_STEP_V,
                                    ch.VDS_SAT_V)
        for r, kn, kp in zip(good, raw_n, raw_p):
            kappa_n[r] = _kappa_in_range(float(kn), "local kappa_n", notes[r])
            kappa_p[r] = _kappa_in_range(float(kp), "local kappa_p", notes[r])
        kn, kp = kappa_n[good], kappa_p[good]
        aim = 1 / math.sqrt(ratios.SDR_MIN_2PCT)
        low_v, high_v = A2PCT_SEARCH_V
        ends = sine_distortions(np.full(good.size, high_v), kn, kp, ut) <= aim
        ends |= sine_distortions(np.full(good.size, low_v), kn, kp, ut) >= aim
        inner = good[~ends]
        a2[inner] = a2pct_bisections(kappa_n[inner], kappa_p[inner], ut)
        bound_note = {}
        for r in good[ends]:
            a2[r], bound_note[r], a2_missed[r] = a2pct_or_bound(kappa_n[r], kappa_p[r], ut)
        for r in good:
            if bound_note.get(r):
                notes[r].append(f"{corner}: {bound_note[r]}")
        shot[good], flick[good] = _band_noises(group, good, flicker, corner, temp_c, point, ctot, notes)

    spec_currents: dict = {}
    out = []
    for r, candidate in enumerate(group):
        figures = dict(fc_floor_hz=None, floor_span_v=float(floor.span[r]), floor_headroom_ut=None,
                       isum_floor_a=None, span_fc_v=None, fc_used_hz=None, isum_fc_a=None, a2pct_v=None,
                       noise_shot_v2=None, noise_flicker_v2=None, dr_db=None)
        if floor.valid[r]:
            figures.update(fc_floor_hz=float(floor.fc[r]), floor_headroom_ut=float(floor.headroom[r]),
                           isum_floor_a=2 * float(floor.i_n[r]))
        else:
            missed[r] += ["fc_floor_hz", "a2pct_v", "dr_db"]
            notes[r].append(f"{corner}: no bias point at the floor span {floor.span[r]:.4g} V: the floor and rows 2 "
                            "to 4 missed")
            out.append(CornerFigures(corner, fc_top[r], ctot_f=float(ctot[r]), notes=notes[r],
                                            missed=missed[r], isum_top_a=isum_top[r], **figures))
            continue
        valid = bool(point.valid[r])
        figures.update(span_fc_v=float(point.span[r]), fc_used_hz=float(point.fc[r]) if valid else None,
                       headroom_fc_ut=float(point.headroom[r]) if valid else None, read_fc_hz=read_fc_hz)
        if not valid:
            missed[r] += ["a2pct_v", "dr_db"]
            notes[r].append(f"{corner}: no bias point at the {read_fc_hz:g} Hz span {point.span[r]:.4g} V: rows 2 "
                            "to 4 missed")
            out.append(CornerFigures(corner, fc_top[r], ctot_f=float(ctot[r]), notes=notes[r],
                                            missed=missed[r], isum_top_a=isum_top[r], **figures))
            continue
        kn, kp, ib = float(kappa_n[r]), float(kappa_p[r]), float(point.i_n[r])
        noise = float(shot[r]) + float(flick[r])
        if dr_kind == "dldr-sine":
            dr = 10 * math.log10((float(a2[r]) ** 2 / 2) / noise)
        else:
            dr, _, note = dynamic_range_db(dr_kind, kn, kp, ut, noise)
            if note:
                notes[r].append(f"{corner}: {note}")
        if a2_missed[r]:
            missed[r] += ["a2pct_v"] + (["dr_db"] if dr_kind == "dldr-sine" else [])
        n, p = devices[r]
        for table in (n, p):
            if id(table) not in spec_currents:
                spec_currents[id(table)] = table.specific_current_a(ut)
        figures.update(isum_fc_a=2 * ib, a2pct_v=float(a2[r]), noise_shot_v2=float(shot[r]),
                       noise_flicker_v2=float(flick[r]), dr_db=dr, ic_n=ib / spec_currents[id(n)],
                       ic_p=ib / spec_currents[id(p)], kappa_n=kn, kappa_p=kp)
        out.append(CornerFigures(corner, fc_top[r], ctot_f=float(ctot[r]), notes=notes[r], missed=missed[r],
                                        isum_top_a=isum_top[r], **figures))
    return out


def _band_noises(group, good, flicker, corner, temp_c, point: batch.Points, ctot,
                 notes) -> tuple[np.ndarray, np.ndarray]:
    """band_noise_v2 at each good row's read point: (shot, flicker) in V^2."""
    ut = physics.ut(physics.kelvin(temp_c))
    ib, g, fc1 = point.i_n[good], point.g[good], point.fc[good]
    kappa_eff = np.array([_kappa_in_range(float(k), "kappa from g_out and Isum", notes[r])
                          for r, k in zip(good, g * ut / (2 * ib))])
    band = (2 / math.pi) * (np.arctan(NOISE_BAND_HZ[1] / fc1) - np.arctan(NOISE_BAND_HZ[0] / fc1))
    shot = physics.BOLTZMANN_J_PER_K * physics.kelvin(temp_c) / (2 * kappa_eff * ctot[good]) * band
    runs: dict = {}
    powers: dict = {}
    parts = []
    for kind, length, width, fingers in (("nfet", "ln", "wn", "fn"), ("pfet", "lp", "wp", "fp")):
        base = np.empty(good.size)
        slope = np.empty(good.size)
        width_um = np.empty(good.size)
        for k, r in enumerate(good):
            c = group[r]
            key = (kind, c[length])
            if key not in runs:
                runs[key] = flicker_run(flicker, corner, kind, c[length])
            base[k], slope[k] = runs[key]
            width_um[k] = c[width] * c.get(fingers, 1)
        level = base * (ch.NOISE_W_UM / width_um) * (ib / ch.NOISE_CURRENT_A) ** 2
        for value in np.unique(slope):
            if value not in powers:
                powers[value] = NOISE_FREQ_HZ ** value
        parts.append((level, np.array([powers[value] for value in slope])))
    (level_n, power_n), (level_p, power_p) = parts
    transfer = 1 / (g[:, None] ** 2 * (1 + (NOISE_FREQ_HZ[None, :] / fc1[:, None]) ** 2))
    spectrum = (level_n[:, None] / power_n + level_p[:, None] / power_p) * transfer
    return shot, np.trapezoid(spectrum, NOISE_FREQ_HZ, axis=1)


def margins(figures: list[CornerFigures], band: tuple[float, float], dr_target_db: float, area_um2: float) -> dict:
    """Each constraint's worst-corner margin in decades (dB/10 for the DR); negative is a miss.

    A figure that is missed for want of a number (None, or named in missed) has
    the margin MISSED_MARGIN_DECADES; a NaN raises (peak_range.picks). The
    noise row is there only where the sizing predicts it: figures read at
    1 kHz at the row's corners.
    """
    def log_margin(f, key, ratio):
        value = getattr(f, key)
        if key in f.missed or value is None or value <= 0:
            return MISSED_MARGIN_DECADES
        return math.log10(ratio(value))

    def worst(row, margin_of):
        pick = picks.least(figures, key=margin_of, name=lambda f: f.corner, what=f"the {row} margin")
        return margin_of(pick)

    def dr_margin(f):
        if "dr_db" in f.missed or f.dr_db is None:
            return MISSED_MARGIN_DECADES
        return (f.dr_db - dr_target_db) / 10

    def noise_margin(f):
        if f.noise_v2 is None or not f.noise_v2 > 0:
            return MISSED_MARGIN_DECADES
        return math.log10(NOISE_MAX_V / math.sqrt(f.noise_v2))

    out = {
        "fc_top": worst("fc_top", lambda f: log_margin(f, "fc_top_hz", lambda v: v / band[1])),
        "fc_floor": worst("fc_floor", lambda f: log_margin(f, "fc_floor_hz", lambda v: band[0] / v)),
        "a2pct": worst("a2pct", lambda f: log_margin(f, "a2pct_v", lambda v: v / A2PCT_MIN_V)),
        "dr": worst("dr", dr_margin),
    }
    at_noise = [f for f in figures if f.corner in SPEC_ROWS["noise_1khz"].corners]
    if at_noise and all(f.read_fc_hz == FC_1KHZ for f in at_noise):
        out["noise"] = noise_margin(picks.least(at_noise, key=noise_margin, name=lambda f: f.corner,
                                                what="the noise margin"))
    out["area"] = math.log10(AREA_MAX_UM2 / area_um2)
    return out


def design_record(candidate: dict, c_mim_um: float, c_f: float, command: str) -> dict:
    return {
        "about": "Design of gmc_integrator written by the sizing tool (peak_range.sizing). Finger widths and "
                 "lengths are on the characterisation grid; a device of F fingers is F characterised fingers.",
        "generator": command,
        "cell": "gmc_integrator",
        "kit": "sky130A",
        "ports": list(block.PORTS),
        "body_tie": candidate["tie"],
        "mn": {"model": "sky130_fd_pr__nfet_01v8_lvt", "finger_w_um": candidate["wn"], "l_um": candidate["ln"],
               "fingers": candidate.get("fn", 1)},
        "mp": {"model": "sky130_fd_pr__pfet_01v8_lvt", "finger_w_um": candidate["wp"], "l_um": candidate["lp"],
               "fingers": candidate.get("fp", 1)},
        "ci": {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": c_mim_um, "l_um": c_mim_um,
               "c_typ_f": float(f"{primitives.mim_capacitance_f(c_mim_um, c_mim_um):.5g}")},
    }


def layout_area_um2(record: dict) -> float:
    layout = block.draw(record)
    return block.area_um2(layout, record["cell"])


# ---- The command ----------------------------------------------------------

# The search: every characterised length, and each device's total
# width as (finger width, fingers) with fingers of the grid's widest finger past 4 um. MN reaches 16 um
# and MP 32 um: the kit's pfet is 10 to 30 times weaker than its nfet at the cold corners.
SEARCH_LN_UM = ch.L_GRID_UM
SEARCH_LP_UM = ch.L_GRID_UM
SEARCH_WN = ((0.42, 1), (1.0, 1), (2.0, 1), (4.0, 1), (4.0, 2), (4.0, 4))
SEARCH_WP = ((0.42, 1), (1.0, 1), (2.0, 1), (4.0, 1), (4.0, 2), (4.0, 4), (4.0, 8))

CHUNK_CANDIDATES = 500   # candidates of one tie evaluated together at a corner, a job
AREA_CHUNK = 40          # layouts drawn a job
PROGRESS_STEPS = 20      # progress lines over a search

_WORKER: dict = {}


def _init_worker(work: str, caps_csv: str, flicker_csv: str) -> None:
    if "tables" not in _WORKER:
        _WORKER["tables"] = load_tables(work, caps_csv)
        _WORKER["flicker"] = load_flicker(flicker_csv)


def _corner_job(job) -> list[list[CornerFigures]]:
    corner, candidates, c_mim_um, read_fc_hz, dr_kind = job
    return evaluate_many(candidates, _WORKER["tables"], _WORKER["flicker"], c_mim_um, read_fc_hz, dr_kind,
                         corners=[corner])


def _areas_job(job) -> list[float]:
    candidates, c_mim_um = job
    return [_area((candidate, c_mim_um)) for candidate in candidates]


def geometry(candidate: dict) -> tuple:
    """What the drawn area depends on: each device's finger width, fingers and length (not the tie)."""
    return (candidate["wn"], candidate.get("fn", 1), candidate["ln"], candidate["wp"], candidate.get("fp", 1),
            candidate["lp"])


def _area(job) -> float:
    candidate, c_mim_um = job
    return layout_area_um2(design_record(candidate, c_mim_um, 0.0, ""))


def needed_decades(row: str) -> float:
    """The margin a binding row needs (NEEDED_MARGINS); a row the sizing does not compute needs its limit alone."""
    if row in NEEDED_MARGINS:
        return NEEDED_MARGINS[row].decades
    if row in ROW_OF_MARGIN:
        raise SizingError(f"row {ROW_OF_MARGIN[row]} binds and the sizing has no margin for it (NEEDED_MARGINS)")
    return 0.0


def slacks(margins_by_row: dict, exempt: tuple = ()) -> dict:
    """Each binding row's margin past its need, in decades; rows out of reach and exempt ones left out."""
    return {row: value - needed_decades(row) for row, value in margins_by_row.items()
            if row not in OUT_OF_REACH and row not in exempt}


def qualifies(margins_by_row: dict, exempt: tuple = ()) -> bool:
    """Whether every binding row (but the exempt ones) is met with its needed margin at every corner."""
    return all(value >= -NEED_TOL_DECADES for value in slacks(margins_by_row, exempt).values())


def rows_met(margins_by_row: dict) -> int:
    """Rows met at every corner, read from the margins as computed (rounding would count -4e-7 as met)."""
    return sum(v >= 0 for v in margins_by_row.values())


def score_of(margins_by_row: dict) -> tuple:
    """The pick rule as a tuple, compared greatest first.

    A candidate that meets every binding row with its needed margin scores
    (1, the out-of-reach rows' margins least first, the binding rows' margins
    past their need least first): the least worst floor wins, then the largest
    least margin past need. A row out of reach never drops a candidate, and its
    figure is what the choice is for. Any other scores (0, rows met, every
    margin least first), the order used when nothing qualifies, so that a
    target no candidate reaches still leaves a best design. Values are rounded
    to 1e-6 decades for the order only."""
    if qualifies(margins_by_row):
        reach = sorted(round(v, 6) for row, v in margins_by_row.items() if row in OUT_OF_REACH)
        past = sorted(round(v, 6) for v in slacks(margins_by_row).values())
        return (1,) + tuple(reach) + tuple(past)
    return (0, rows_met(margins_by_row)) + tuple(sorted(round(v, 6) for v in margins_by_row.values()))


def search_space(ties=laws.TIES) -> list[dict]:
    return [{"tie": tie, "ln": ln, "lp": lp, "wn": wn, "fn": fn, "wp": wp, "fp": fp}
            for tie in ties for ln in SEARCH_LN_UM for lp in SEARCH_LP_UM
            for wn, fn in SEARCH_WN for wp, fp in SEARCH_WP]


def pick_best(scored: list[tuple]) -> tuple:
    """The candidate with the largest score (score_of); ties go to the first listed."""
    if not scored:
        raise SizingError("no candidate to choose from")
    return picks.greatest(scored, key=lambda item: item[2], name=lambda item: item[0], what="the score")


@dataclass
class FrontPoint:
    """One candidate of the front: its worst floor and least 2% input over the corners, and their corners."""
    candidate: dict
    floor_hz: float
    floor_corner: str
    a2pct_v: float
    a2pct_corner: str
    picked: bool = False

    @property
    def a2pct_margin_pct(self) -> float:
        return (self.a2pct_v / A2PCT_MIN_V - 1) * 100


def front(scored: list[tuple], areas: dict, band, dr_target_db: float, picked: dict | None = None,
          margins_of: list[dict] | None = None) -> list[FrontPoint]:
    """The floor against row 3: the candidates that meet every binding row with its margin but row 3, which
    they meet at its limit, Pareto-filtered on the worst floor (lower) and the least 2% input (larger),
    ordered by the floor, then the 2% input largest. A candidate with a floor missing at a corner is left out.
    margins_of, where given, is each scored candidate's margins(), in order."""
    points = []
    for k, (candidate, figures, _) in enumerate(scored):
        by_row = (margins_of[k] if margins_of is not None
                  else margins(figures, band, dr_target_db, areas[geometry(candidate)]))
        if not (qualifies(by_row, exempt=("a2pct",)) and by_row["a2pct"] >= 0):
            continue
        if any(f.fc_floor_hz is None or "fc_floor_hz" in f.missed for f in figures):
            continue
        top = picks.greatest(figures, key=lambda f: f.fc_floor_hz, name=lambda f: f.corner, what="fc_floor_hz")
        low = picks.least(figures, key=lambda f: f.a2pct_v, name=lambda f: f.corner, what="a2pct_v")
        points.append(FrontPoint(candidate, top.fc_floor_hz, top.corner, low.a2pct_v, low.corner,
                                 candidate is picked))
    points.sort(key=lambda p: (p.floor_hz, -p.a2pct_v))
    kept, best_below = [], -math.inf  # the largest 2% input at a strictly lower floor
    i = 0
    while i < len(points):
        j = i
        while j < len(points) and points[j].floor_hz == points[i].floor_hz:
            j += 1
        kept += [p for p in points[i:j] if not best_below > p.a2pct_v]
        if points[i].a2pct_v > best_below:  # the group's largest, by the sort
            best_below = points[i].a2pct_v
        i = j
    return kept


def check_inputs(band: tuple[float, float], c_f: float, dr_db: float, dr_kind: str, kit: str) -> None:
    primitives.check_kit(kit)
    f_lo, f_hi = band
    if not (f_lo > 0 and f_hi > 0):
        raise SizingError(f"corner frequencies must be positive, got {f_lo:g} and {f_hi:g} Hz")
    if f_lo > f_hi:
        raise SizingError(f"band upside down: {f_lo:g} Hz is above {f_hi:g} Hz")
    if not c_f > 0:
        raise SizingError(f"C must be positive, got {c_f:g} F")
    if not math.isfinite(dr_db):
        raise SizingError("the dynamic range must be a finite number of dB")
    if dr_kind not in DR_KINDS:
        raise SizingError(f"unknown dynamic-range kind {dr_kind!r}: one of {', '.join(DR_KINDS)}")


def _shown(value: float | None, scale: float, spec: str, width: int) -> str:
    """A figure for the report; one the sizing could not compute reads 'missing'."""
    return f"{'missing':>{width}s}" if value is None else f"{value * scale:{width}{spec}}"


def report(figures: list[CornerFigures], band, dr_target_db: float, area_um2: float) -> list[str]:
    """One line a corner: each row's figure and met or MISSED. Rows 2 to 4 are read at the span whose fc is
    the read fc (span_fc_v): its headroom, Isum, the noise, the 2% sine input and the chosen dynamic range."""
    def mark(ok):
        return "met" if ok else "MISSED"

    def ok(f, key, test):
        value = getattr(f, key)
        return key not in f.missed and value is not None and test(value)
    lines = [f"{'corner':8s} {'fc_top_hz':>10s}      {'fc_floor_hz':>11s} {'span_v':>6s} {'head_ut':>7s}      "
             f"{'span_fc_v':>9s} {'head_fc_ut':>10s} {'Isum_top_a':>10s} {'Isum_floor_a':>12s} {'Isum_fc_a':>10s} "
             f"{'a2pct_mv':>8s}      "
             f"{'shot_uv':>7s} {'flick_uv':>8s} {'dr_db':>7s}        {'ic_n':>7s} {'ic_p':>7s} {'kappa_n':>7s} "
             f"{'kappa_p':>7s}"]
    for f in figures:
        shot_uv = None if f.noise_shot_v2 is None else math.sqrt(f.noise_shot_v2)
        flick_uv = None if f.noise_flicker_v2 is None else math.sqrt(f.noise_flicker_v2)
        lines.append(
            f"{f.corner:8s} {_shown(f.fc_top_hz, 1, '.0f', 10)} {mark(ok(f, 'fc_top_hz', lambda v: v >= band[1])):6s} "
            f"{_shown(f.fc_floor_hz, 1, '.1f', 11)} {f.floor_span_v:6.3f} {_shown(f.floor_headroom_ut, 1, '.2f', 7)} "
            f"{mark(ok(f, 'fc_floor_hz', lambda v: v <= band[0])):6s} "
            f"{_shown(f.span_fc_v, 1, '.3f', 9)} {_shown(f.headroom_fc_ut, 1, '.2f', 10)} "
            f"{_shown(f.isum_top_a, 1, '.3e', 10)} "
            f"{_shown(f.isum_floor_a, 1, '.3e', 12)} {_shown(f.isum_fc_a, 1, '.3e', 10)} "
            f"{_shown(f.a2pct_v, 1e3, '.2f', 8)} {mark(ok(f, 'a2pct_v', lambda v: v >= A2PCT_MIN_V)):6s} "
            f"{_shown(shot_uv, 1e6, '.1f', 7)} {_shown(flick_uv, 1e6, '.1f', 8)} {_shown(f.dr_db, 1, '.2f', 7)} "
            f"{mark(ok(f, 'dr_db', lambda v: v >= dr_target_db)):6s} {_shown(f.ic_n, 1, '.3f', 7)} "
            f"{_shown(f.ic_p, 1, '.3f', 7)} {_shown(f.kappa_n, 1, '.3f', 7)} {_shown(f.kappa_p, 1, '.3f', 7)}"
            + (f"  ({'; '.join(f.notes)})" if f.notes else ""))
    lines.append(f"area_um2 = {area_um2:.1f} {mark(area_um2 <= AREA_MAX_UM2)} (drawn layout's bounding box; "
                 f"limit {AREA_MAX_UM2:g})")
    return lines


def _scaled(value: float | None, scale: float, through=lambda v: v) -> float | None:
    return None if value is None else through(value) * scale


def write_all(path: str, scored: list[tuple], areas: dict, band, dr_db: float, command: str,
              margins_of: list[dict] | None = None) -> None:
    """Every candidate's rows met and worst-corner margins (decades) as CSV, in the pick rule's order (score_of);
    margins_of, where given, is each scored candidate's margins(), in order."""
    rows = []
    order = sorted(range(len(scored)), key=lambda k: scored[k][2], reverse=True)
    for k in order:
        candidate, figures, _ = scored[k]
        m = margins_of[k] if margins_of is not None else margins(figures, band, dr_db, areas[geometry(candidate)])
        rows.append({**{k: candidate.get(k, 1) for k in ("tie", "wn", "fn", "ln", "wp", "fp", "lp")},
                     "qualifies": int(qualifies(m)), "rows_met": rows_met(m),
                     "least_margin": picks.least(m.values(), what="the least margin"),
                     **{f"margin_{k}": v for k, v in m.items()}, "area_um2": areas[geometry(candidate)]})
    keys = list(rows[0])
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f"# Every candidate of `{command}`, in the pick rule's order (those that meet every binding "
                     "row with its margin first, the least worst out-of-reach row first among them); margins in "
                     "decades (sizing.margins).\n")
        stream.write(",".join(keys) + "\n")
        for row in rows:
            stream.write(",".join(_csv_value(row[k]) for k in keys) + "\n")


def _csv_value(value) -> str:
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def write_front(path: str, points: list[FrontPoint], command: str) -> None:
    """The front (front()) as CSV, its first line naming the command that made it."""
    keys = ("tie", "wn", "fn", "ln", "wp", "fp", "lp")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f"# The front of `{command}`: the candidates that meet every binding row with its margin but "
                     "row 3, which they meet at its limit; worst floor against the least 2% input, Pareto-filtered, "
                     "by floor; picked marks the design written.\n")
        stream.write(",".join(keys + ("worst_floor_hz", "floor_corner", "least_a2pct_mv", "a2pct_corner",
                                      "a2pct_margin_pct", "picked")) + "\n")
        for p in points:
            stream.write(",".join([_csv_value(p.candidate.get(k, 1)) for k in keys]
                                  + [f"{p.floor_hz:.6g}", p.floor_corner, f"{p.a2pct_v * 1e3:.6g}", p.a2pct_corner,
                                     f"{p.a2pct_margin_pct:.4g}", str(int(p.picked))]) + "\n")


def _chunks(indices: list[int], most: int) -> list[list[int]]:
    """indices cut into runs of at most most, of near-equal length."""
    count = -(-len(indices) // most) if indices else 0
    return [indices[k * len(indices) // count:(k + 1) * len(indices) // count] for k in range(count)]


def _run_jobs(jobs: int, initargs: tuple, work: list[tuple], on_done) -> None:
    """Each (function, item) of work in jobs worker processes (here, in this process, with one job); on_done(k,
    result) as each ends. A job that raises stops the rest."""
    if jobs <= 1:
        for k, (function, item) in enumerate(work):
            on_done(k, function(item))
        return
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs, initializer=_init_worker,
                                                initargs=initargs) as pool:
        futures = {pool.submit(function, item): k for k, (function, item) in enumerate(work)}
        try:
            for future in concurrent.futures.as_completed(futures):
                on_done(futures[future], future.result())
        except BaseException:
            pool.shutdown(wait=True, cancel_futures=True)
            raise


class _Progress:
    """The search's progress line, PROGRESS_STEPS times over its jobs (a line a job where there are fewer):
    the candidates evaluated at every corner and the layouts drawn, each of its total."""

    def __init__(self, say, corners: int, candidates: int, layouts: int, jobs: int):
        self.say, self.corners, self.candidates, self.layouts, self.jobs = say, corners, candidates, layouts, jobs
        self.evaluated = self.drawn = self.done = self.step = 0

    def finished(self, evaluated: int = 0, drawn: int = 0) -> None:
        self.evaluated += evaluated
        self.drawn += drawn
        self.done += 1
        step = self.done * PROGRESS_STEPS // self.jobs
        if self.say is None or step == self.step:
            return
        self.step = step
        self.say(f"peak-range size: {self.evaluated} of {self.candidates} candidates evaluated at all "
                 f"{self.corners} corners, {self.drawn} of {self.layouts} layouts drawn")


def size(band, c_f: float, dr_target_db: float, dr_kind: str, out: str, work: str, jobs: int, kit: str = "sky130A",
         ties=laws.TIES, space: list[dict] | None = None, command: str = "", all_csv: str | None = None,
         read_fc_hz: float = FC_1KHZ, caps_csv: str | None = None, flicker_csv: str | None = None,
         front_csv: str | None = None, progress=None) -> dict:
    """Search the space, write the pick's design record to out, return it with its figures and the front.

    work is the characterisation's runs folder; caps_csv and flicker_csv its
    tables (default: data/ beside work, as process_data lays a set out). The
    pick is score_of's; where no candidate meets every binding row with its
    margin it is the one with the most rows met, and the record and the result
    say so (qualifies). all_csv and front_csv are written when given. Nothing
    is written when the input is bad or when no corner of any candidate
    reaches the band's top (or the one fc) within the span of 1.0 V.
    progress, where given, takes the search's progress lines (_Progress).
    """
    check_inputs(band, c_f, dr_target_db, dr_kind, kit)
    data = os.path.join(os.path.dirname(os.path.abspath(work)), "data")
    caps_csv = caps_csv or os.path.join(data, "device_caps.csv")
    flicker_csv = flicker_csv or os.path.join(data, "flicker.csv")
    c_mim_um = mim_side_for_um(c_f)
    space = space if space is not None else search_space(ties)
    if not space:
        raise SizingError("no candidate to choose from")
    # Read (and check) the tables here, so that a bad table stops the sizing before any work; the
    # workers inherit them (fork) or read them again (spawn).
    _WORKER.clear()
    _WORKER.update(tables=load_tables(work, caps_csv), flicker=load_flicker(flicker_csv))
    shapes = {}
    for cand in space:
        shapes.setdefault(geometry(cand), cand)
    corners = [corner for corner, _, _ in ch.CORNERS]
    by_tie: dict = {}
    for index, cand in enumerate(space):
        by_tie.setdefault(cand["tie"], []).append(index)
    chunks = [chunk for indices in by_tie.values() for chunk in _chunks(indices, CHUNK_CANDIDATES)]
    drawings = _chunks(list(shapes), AREA_CHUNK)
    # the drawings first, so that each chunk is scored in this process while the pool goes on
    kinds = [("areas", d) for d in range(len(drawings))] + [
        ("corner", (c, corner)) for c in range(len(chunks)) for corner in corners]
    queue = [(_areas_job, ([shapes[key] for key in drawings[index]], c_mim_um)) if kind == "areas" else
             (_corner_job, (index[1], [space[i] for i in chunks[index[0]]], c_mim_um, read_fc_hz, dr_kind))
             for kind, index in kinds]
    figures_of = [[None] * len(corners) for _ in space]
    margins_of: list = [None] * len(space)
    scores: list = [None] * len(space)
    corners_done = [0] * len(chunks)
    waiting = []
    areas = {}
    tracker = _Progress(progress, len(corners), len(space), len(shapes), len(queue))

    def score(c):
        for i in chunks[c]:
            figures_of[i] = [figure for part in figures_of[i] for figure in part]
            margins_of[i] = margins(figures_of[i], band, dr_target_db, areas[geometry(space[i])])
            scores[i] = score_of(margins_of[i])

    def done(k, result):
        kind, index = kinds[k]
        if kind == "areas":
            areas.update(zip(drawings[index], result))
            tracker.finished(drawn=len(result))
        else:
            c, corner = index
            at = corners.index(corner)
            for i, part in zip(chunks[c], result):
                figures_of[i][at] = part
            corners_done[c] += 1
            if corners_done[c] == len(corners):
                waiting.append(c)
            tracker.finished(evaluated=len(chunks[c]) if corners_done[c] == len(corners) else 0)
        if len(areas) == len(shapes):
            while waiting:
                score(waiting.pop())

    _run_jobs(max(1, jobs), (work, caps_csv, flicker_csv), queue, done)
    scored = list(zip(space, figures_of, scores))
    tops = [f.fc_top_hz for _, figures, _ in scored for f in figures if f.fc_top_hz is not None]
    if not tops or max(tops) < band[1]:
        most = f"{max(tops):.4g} Hz" if tops else "no figure"
        raise SizingError(f"no corner of any of the {len(space)} candidates reaches {band[1]:g} Hz within the span "
                          f"of {VDD_V:g} V (the most: {most}); nothing written")
    candidate, figures, score = pick_best(scored)
    points = front(scored, areas, band, dr_target_db, candidate, margins_of)
    if all_csv:
        write_all(all_csv, scored, areas, band, dr_target_db, command, margins_of)
    if front_csv:
        write_front(front_csv, points, command)
    area = areas[geometry(candidate)]
    record = design_record(candidate, c_mim_um, c_f, command)
    by_row = margins(figures, band, dr_target_db, area)
    margin = picks.least(by_row.values(), what="the least margin")
    chosen = qualifies(by_row)
    qualifying = sum(1 for _, _, s in scored if s[0] == 1)
    record["prediction"] = {
        "band_hz": list(band), "read_fc_hz": read_fc_hz, "c_f": c_f, "dr_db": dr_target_db, "dr_kind": dr_kind,
        "worst_margin_decades": margin, "rows_met": rows_met(by_row), "rows": len(by_row), "margins_by_row": by_row,
        "margins_least_first": sorted(by_row.values()), "area_um2": area,
        "qualifies": chosen, "qualifying_candidates": qualifying,
        "out_of_reach": [ROW_OF_MARGIN[row] for row in by_row if row in OUT_OF_REACH],
        "needed_margins_decades": {row: needed_decades(row) for row in by_row if row not in OUT_OF_REACH},
        "corners": {f.corner: {"fc_top_hz": f.fc_top_hz, "fc_floor_hz": f.fc_floor_hz, "floor_span_v": f.floor_span_v,
                               "span_fc_v": f.span_fc_v, "fc_used_hz": f.fc_used_hz, "isum_fc_a": f.isum_fc_a,
                               "headroom_fc_ut": f.headroom_fc_ut, "a2pct_mv": _scaled(f.a2pct_v, 1e3),
                               "noise_shot_uv": _scaled(f.noise_shot_v2, 1e6, math.sqrt),
                               "noise_flicker_uv": _scaled(f.noise_flicker_v2, 1e6, math.sqrt), "dr_db": f.dr_db,
                               "ic_n": f.ic_n, "ic_p": f.ic_p, "kappa_n": f.kappa_n, "kappa_p": f.kappa_p,
                               "missed": list(f.missed)}
                    for f in figures},
    }
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w", encoding="utf-8") as stream:
        json.dump(record, stream, indent=2)
        stream.write("\n")
    return {"record": record, "figures": figures, "area_um2": area, "margin": margin, "searched": len(space),
            "rows_met": rows_met(by_row), "margins": by_row, "drawn": len(areas), "qualifies": chosen,
            "qualifying": qualifying, "front": points, "floor_c": floor_c(figures, band[0], band[1], c_mim_um)}


MARGIN_UNITS = {"fc_top": (1, "decades"), "fc_floor": (1, "decades"), "a2pct": (20, "dB"), "dr": (10, "dB"),
                "noise": (20, "dB")}


def margin_lines(by_row: dict) -> list[str]:
    """Each row's worst-corner margin in its own unit: decades for fc, dB for the 2% input, the DR and the
    noise, a ratio for the area; the decades that the search compares beside it; then the margin that a
    binding row needs, or that the row is out of reach."""
    lines = []
    for row, decades in by_row.items():
        scale, unit = (1, "") if row == "area" else MARGIN_UNITS[row]
        if row == "area":
            text = f"x{10 ** decades:.3f} (limit over figure)"
        else:
            text = f"{decades * scale:+.3f} {unit:8s}      "
        if row in OUT_OF_REACH:
            need = "out of reach"
        elif row == "area":
            need = f"needs x{10 ** needed_decades(row):.3f}"
        else:
            need = f"needs {needed_decades(row) * scale:+.3f} {unit}"
        lines.append(f"  margin {row:8s} {text}   [{decades:+.3f} decades]  {need}")
    return lines


def pick_lines(result: dict) -> list[str]:
    """How the pick was made: the rule or its fallback, and each binding row's needed margin with its reason."""
    by_row = result["margins"]
    binding = [row for row in by_row if row not in OUT_OF_REACH]
    reach = [ROW_OF_MARGIN[row] for row in by_row if row in OUT_OF_REACH]
    if result["qualifies"]:
        least = f"the least worst {' and '.join(reach)} (out of reach), then " if reach else ""
        lines = [f"pick: {result['qualifying']} of {result['searched']} candidates meet every binding row with its "
                 f"margin at every corner; of those, {least}the largest least margin past need"]
    else:
        lines = [f"pick: no candidate of {result['searched']} meets every binding row with its margin at every "
                 "corner; fell back to the most rows met, then the least margins largest"]
    for row in binding:
        if row in NEEDED_MARGINS:
            decades = needed_decades(row)
            shown = (f"{decades * MARGIN_UNITS[row][0]:.2f} dB" if row in ("dr", "noise")
                     else f"{(10 ** decades - 1) * 100:.0f}%")
            lines.append(f"  {ROW_OF_MARGIN[row]:12s} needs {shown:7s} {NEEDED_MARGINS[row].reason}")
    return lines


def front_lines(points: list[FrontPoint]) -> list[str]:
    """The front (front()), one candidate a line, the pick marked *."""
    if not points:
        return ["front: no candidate meets every binding row with its margin but row 3 (met at its limit)"]
    lines = [f"front: {len(points)} candidates meet every binding row with its margin but row 3, which they meet "
             "at its limit; worst floor against the least 2% input, Pareto-filtered, by floor (* the pick)",
             f"  {'tie':10s} {'MN W/L x fingers':18s} {'MP W/L x fingers':18s} {'worst floor':>21s} "
             f"{'least 2% input':>20s} {'margin':>8s}"]
    for p in points:
        c = p.candidate
        lines.append(f"{'*' if p.picked else ' '} {c['tie']:10s} "
                     f"{format(c['wn'], 'g') + '/' + format(c['ln'], 'g') + ' x' + str(c.get('fn', 1)):18s} "
                     f"{format(c['wp'], 'g') + '/' + format(c['lp'], 'g') + ' x' + str(c.get('fp', 1)):18s} "
                     f"{p.floor_hz:9.1f} Hz {p.floor_corner:8s} {p.a2pct_v * 1e3:7.3f} mV {p.a2pct_corner:8s} "
                     f"{p.a2pct_margin_pct:+7.2f}%")
    if not any(p.picked for p in points):
        lines.append("the pick is not on the front")
    return lines


@dataclass(frozen=True)
class FloorC:
    """The MiM that brings a design's floor down to a target at every corner, at the same sizes."""
    floor_hz: float
    side_um: float | None       # None: no MiM up to 1000 um a side does
    c_typ_f: float | None
    corner: str                 # the corner that sets it: the worst floor at the design's own C
    top_hz: float               # the top that the band asks
    least_top_hz: float | None  # the least fc_top over the corners with that MiM
    least_top_corner: str | None

    @property
    def top_reached(self) -> bool:
        return self.least_top_hz is not None and self.least_top_hz >= self.top_hz


def floor_c(figures: list[CornerFigures], floor_hz: float, top_hz: float, c_mim_um: float) -> FloorC | None:
    """The MiM whose floor reaches floor_hz at every corner; None where the floor is met already, or missing.

    The floor span is set by headroom alone, and g_out there does not move with
    C, so fc at the floor span scales as 1/Ctot, Ctot the corner's MiM plus the
    devices' capacitance. The side is found by bisection (100 steps) between
    the design's side and 1000 um, then rounded up to the kit's grid; the top
    is read with the same scaling.
    """
    if any(f.fc_floor_hz is None or "fc_floor_hz" in f.missed for f in figures):
        return None
    worst = picks.greatest(figures, key=lambda f: f.fc_floor_hz, name=lambda f: f.corner, what="fc_floor_hz")
    if worst.fc_floor_hz <= floor_hz:
        return None
    devices = {f.corner: f.ctot_f - primitives.mim_capacitance_f(c_mim_um, c_mim_um, ch.PASSIVE[f.corner])
               for f in figures}

    def ctot_at(f, side):
        return primitives.mim_capacitance_f(side, side, ch.PASSIVE[f.corner]) + devices[f.corner]

    def reaches(side):
        return all(f.fc_floor_hz * f.ctot_f / ctot_at(f, side) <= floor_hz for f in figures)

    lo, hi = c_mim_um, 1000.0
    if not reaches(hi):
        return FloorC(floor_hz, None, None, worst.corner, top_hz, None, None)
    for _ in range(100):
        mid = (lo + hi) / 2
        if reaches(mid):
            hi = mid
        else:
            lo = mid
    side = math.ceil(hi / rules.GRID_UM - 1e-9) * rules.GRID_UM
    tops = [f for f in figures if f.fc_top_hz is not None and "fc_top_hz" not in f.missed]
    least = (picks.least(tops, key=lambda f: f.fc_top_hz * f.ctot_f / ctot_at(f, side), name=lambda f: f.corner,
                         what="fc_top_hz") if len(tops) == len(figures) else None)
    return FloorC(floor_hz, side, primitives.mim_capacitance_f(side, side), worst.corner, top_hz,
                  None if least is None else least.fc_top_hz * least.ctot_f / ctot_at(least, side),
                  None if least is None else least.corner)


def floor_c_line(found: FloorC, c_f: float, worst_floor_hz: float) -> str:
    """The floor's miss at C and the MiM that meets it, with what the top does there."""
    head = (f"floor {found.floor_hz:g} Hz is not reached at C = {c_f:g} F (worst corner {found.corner}, "
            f"{worst_floor_hz:.4g} Hz); ")
    if found.side_um is None:
        return head + "no MiM up to 1000 um a side reaches it at these sizes"
    if found.least_top_hz is None:
        top = "the top is missing at a corner"
    else:
        top = (f"the top then {'reaches' if found.top_reached else 'does not reach'} {found.top_hz:g} Hz at every "
               f"corner (least {found.least_top_hz:.4g} Hz at {found.least_top_corner})")
    return (head + f"a MiM of C = {found.c_typ_f:.3g} F ({found.side_um:g} um a side, fc at the floor span scaled "
            f"as 1/Ctot) reaches it at every corner at these sizes; {top}")


def c_needed_f(c_f: float, dr_target_db: float, dr_kind: str, figure: CornerFigures, ut_v: float) -> float | None:
    """The C that lifts one corner's DR of this kind to the target, None where no C does.

    At a fixed read fc the current, and so gm, scale with C, so the devices'
    kappas and the distortion stay; the shot noise kT/(2 kappa C) falls as 1/C
    while the flicker part, a current noise over gm^2, stays. Bisection in log
    C over [C, 1e4 C], DR_SEARCH_STEPS steps (for DLDR, 10 dB a decade of C
    while the shot noise dominates: the reference paper, Section VI).
    """
    if None in (figure.kappa_n, figure.kappa_p, figure.noise_shot_v2, figure.noise_flicker_v2):
        return None

    def dr_at(c):
        noise = figure.noise_shot_v2 * c_f / c + figure.noise_flicker_v2
        return dynamic_range_db(dr_kind, figure.kappa_n, figure.kappa_p, ut_v, noise)[0]

    lo, hi = c_f, 1e4 * c_f
    if dr_at(hi) < dr_target_db:
        return None
    for _ in range(DR_SEARCH_STEPS):
        mid = math.sqrt(lo * hi)
        if dr_at(mid) < dr_target_db:
            lo = mid
        else:
            hi = mid
    return hi


def candidate_of(path: str) -> dict:
    """The tie and device sizes of a design record, as one candidate of the search."""
    try:
        record = block.read_design(path)
    except (OSError, ValueError) as error:
        raise SizingError(f"--candidate {path}: {error}") from None
    candidate = {"tie": record["body_tie"], "ln": float(record["mn"]["l_um"]), "lp": float(record["mp"]["l_um"]),
                 "wn": float(record["mn"]["finger_w_um"]), "wp": float(record["mp"]["finger_w_um"]),
                 "fn": int(record["mn"]["fingers"]), "fp": int(record["mp"]["fingers"])}
    for key, grid in (("ln", ch.L_GRID_UM), ("lp", ch.L_GRID_UM), ("wn", ch.W_GRID_UM), ("wp", ch.W_GRID_UM)):
        if candidate[key] not in grid:
            raise SizingError(f"--candidate {path}: {key} {candidate[key]:g} um is not on the characterisation grid")
    return candidate


def parse_band(args) -> tuple[tuple[float, float], float]:
    """(band, read fc) from --fc or --band: --fc F is the band F:F read at F; --band reads at 1 kHz."""
    if args.fc is not None:
        fc = parse_si(args.fc, "--fc")
        if not fc > 0:
            raise SizingError(f"--fc must be positive, got {fc:g} Hz")
        return (fc, fc), fc
    if ":" not in args.band:
        raise SizingError(f"--band wants LOW:HIGH, got {args.band!r}")
    lo_text, hi_text = args.band.split(":", 1)
    return (parse_si(lo_text, "band"), parse_si(hi_text, "band")), FC_1KHZ


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="peak-range size", description="Size gmc_integrator at every corner.")
    target = parser.add_mutually_exclusive_group()
    target.add_argument("--fc", help="one corner frequency, Hz (SI prefixes: 1k): one integrator of a bank")
    target.add_argument("--band", default=f"{BAND_HZ[0]:g}:{BAND_HZ[1]:g}",
                        help="lowest:highest corner frequency, Hz (default: the specification's row 1)")
    parser.add_argument("--c", default="1p", help="integrating capacitance, F")
    parser.add_argument("--dr", default=f"{DR_DB:g}", help="dynamic range target, dB (default: the specification's row 4)")
    parser.add_argument("--dr-kind", default="dldr-sine", help=f"kind of dynamic range: {', '.join(DR_KINDS)}")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--out", default="gmc_integrator.sized.json",
                        help="the design record to write (default: in the current folder)")
    parser.add_argument("--process-data", metavar="DIR",
                        help="a process data folder (runs/ and data/); default: the cache, made on first use")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--tie", choices=laws.TIES, action="append", help="search only these ties")
    parser.add_argument("--all", metavar="CSV", help="also write every candidate's rows met and margins here")
    parser.add_argument("--front", metavar="CSV", help="also write the front (worst floor against row 3) here")
    parser.add_argument("--candidate", metavar="RECORD",
                        help="evaluate only the tie and device sizes of this design record (an attempt's design.json)")
    parser.add_argument("--quiet", action="store_true", help="print no progress lines on stderr")
    args = parser.parse_args(argv)
    try:
        band, read_fc_hz = parse_band(args)
        c_f = parse_si(args.c, "--c")
        dr_target_db = parse_si(args.dr, "--dr")
        check_inputs(band, c_f, dr_target_db, args.dr_kind, args.kit)
        space = [candidate_of(args.candidate)] if args.candidate else None
        folder = args.process_data or process_data.folder(args.jobs)
        found = process_data.paths(folder)
        command = "peak-range size " + " ".join(argv if argv is not None else sys.argv[1:])
        result = size(band, c_f, dr_target_db, args.dr_kind, args.out, found["runs"], args.jobs, args.kit,
                      tuple(args.tie) if args.tie else laws.TIES, space=space, command=command.strip(),
                      all_csv=args.all, read_fc_hz=read_fc_hz, caps_csv=found["device_caps"],
                      flicker_csv=found["flicker"], front_csv=args.front,
                      progress=None if args.quiet else lambda text: print(text, file=sys.stderr, flush=True))
    except (SizingError, ValueError, process_data.ProcessDataError) as error:
        print(f"peak-range size: error: {error}", file=sys.stderr)
        return 2
    record = result["record"]
    print(f"peak-range size: {result['searched']} candidates evaluated at {len(ch.CORNERS)} corners, "
          f"{result['drawn']} layouts drawn; chosen tie {record['body_tie']}, "
          f"MN W/L {record['mn']['finger_w_um']}/{record['mn']['l_um']} um x {record['mn']['fingers']} fingers, "
          f"MP W/L {record['mp']['finger_w_um']}/{record['mp']['l_um']} um x {record['mp']['fingers']} fingers, "
          f"MiM {record['ci']['w_um']} um a side")
    print(f"target: {'fc ' + format(band[0], 'g') + ' Hz' if band[0] == band[1] else 'band ' + format(band[0], 'g') + ' to ' + format(band[1], 'g') + ' Hz'}"
          f"; rows 2 to 4 read at the span whose fc is {read_fc_hz:g} Hz; {args.dr_kind} target {dr_target_db:g} dB; "
          f"C {c_f:g} F")
    for line in report(result["figures"], band, dr_target_db, result["area_um2"]):
        print(line)
    figures = result["figures"]
    without = [f.corner for f in figures if f.dr_db is None or "dr_db" in f.missed]
    if without:
        print(f"{args.dr_kind} not computed at {', '.join(without)}: missed there")
    computed = [f for f in figures if f.corner not in without]
    if computed:
        worst = picks.least(computed, key=lambda f: f.dr_db, name=lambda f: f.corner, what="dr_db")
        if worst.dr_db < dr_target_db:
            temp_c = next(t for c, _, t in ch.CORNERS if c == worst.corner)
            needed = c_needed_f(c_f, dr_target_db, args.dr_kind, worst, physics.ut(physics.kelvin(temp_c)))
            reach = (f"C = {needed:.3g} F would reach it at these sizes (shot noise scaled with C)" if needed
                     else f"no C up to {1e4 * c_f:g} F reaches it at these sizes (flicker noise sets it)")
            print(f"{args.dr_kind} {dr_target_db:g} dB is not reached at C = {c_f:g} F (worst corner {worst.corner}, "
                  f"{worst.dr_db:.2f} dB); {reach}")
    if result["floor_c"] is not None:
        worst_floor = picks.greatest(figures, key=lambda f: f.fc_floor_hz, name=lambda f: f.corner,
                                     what="fc_floor_hz").fc_floor_hz
        print(floor_c_line(result["floor_c"], c_f, worst_floor))
    print(f"rows met at every corner: {result['rows_met']} of {len(result['margins'])}; least margin "
          f"{result['margin']:+.3f} decades")
    for line in margin_lines(result["margins"]) + pick_lines(result) + front_lines(result["front"]):
        print(line)
    print(f"wrote {args.out}" + (f" and {args.front}" if args.front else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())

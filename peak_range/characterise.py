"""kappa and I0 per corner, temperature and geometry from ngspice sweeps.

    python3 -m peak_range.characterise [--out data] [--work build/characterise] [--jobs N]

Architecture, section 3 (device tables, kappa and I0) and design review,
findings 3, 5 and 8. One ngspice launch a corner (one thread, its own folder)
sweeps every geometry of the grid against gate voltage at each reverse body
bias and two drain voltages, against drain voltage, takes an operating point
for the capacitances and threshold, and runs a .noise of one diode-connected
device per kind and length for the flicker term. The fits use the saturated
weak-inversion window only: Vds >= 4 Ut, and the local slope Ut dln(I)/dVgs
within 5% of its median. The median is taken over the plateau: the points
above the current floor (10 fA) whose slope is at least 0.8 of the sweep's
greatest. The longest run of points inside the 5% band is the window, trimmed
at the end that misses most until one exponential holds 5% in current; a
fit that cannot hold 5% with 8 points is an error.

Device capacitances (cgg, cgd, cdd) and the threshold come from one
operating point of each device: Vgs 0.3 V, Vds 0.5 V, Vsb 0 (VG_OP_V,
VDS_SAT_V), not from each design's bias point.

Models: the kit's combined library, the section of each corner's process with
the specification's passive corner swapped in, as signoff loads it
(peak_range.spice.write_models); gmin 1e-16 S.

The law fitted (architecture, section 1), with voltages to the body:
    I = I0 (W/L) exp((kappa Vgb - Vsb)/Ut) (1 - exp(-Vds/Ut)).
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from peak_range import physics, picks, spice
from peak_range import spec
from peak_range.layout import primitives

TEMPLATE = os.path.join(os.path.dirname(__file__), "templates", "characterise.sp.j2")

# The specification's 15 corners (name, process, temperature), in its order.
SPEC_CORNERS = spec.corners()
CORNERS = tuple(c.key for c in SPEC_CORNERS)
PASSIVE = {c.name: c.passive for c in SPEC_CORNERS}

# The geometry grid: finger W from the kit's 0.42 um bin floor, L from the
# specification's 0.35 um to the pfet bin ceiling of 20 um.
W_GRID_UM = (0.42, 1.0, 2.0, 4.0)
L_GRID_UM = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 12.0, 16.0, 20.0)
NOISE_W_UM = 1.0
KINDS = ("nfet", "pfet")

# body biases: reverse to 1.0 V (the fixed well at the smallest spans), forward past the well knee's 0.3 V
VSB_V = (-0.4, -0.2, 0.0, 0.25, 0.5, 0.75, 1.0)
VDS_SAT_V = 0.5
VDS_LOW_V = 0.15                  # 4 Ut at 85 C is 0.123 V
# Gate and drain sweeps reach the devices' 1.8 V rating, where the searches may go.
VG = (-0.3, 1.8, 0.005)           # start, stop, step (below 0 V for the deep weak inversion of short pfets)
VD = (0.0, 1.8, 0.01)
VG_DRAIN_SWEEP_V = 0.15
VG_OP_V = 0.3
NOISE_CURRENT_A = 1e-10           # the pair's Ib near a 1 kHz corner with 1 pF
NOISE_F = (1.0, 1e3, 10)          # start, stop, points a decade: well under the diode node's pole (near 90 kHz)

SLOPE_BAND = 0.05                 # local slope within 5% of its median
RESIDUAL_LIMIT_PCT = 5.0
MIN_WINDOW_POINTS = 8
CURRENT_FLOOR_A = 1e-14           # below this, junction leakage and gmin bend the sweep


class FitError(ValueError):
    """No saturated weak-inversion window, or the fit misses by more than 5% in it."""


@dataclass
class Fit:
    kappa: float
    i0_a: float
    window_lo_v: float
    window_hi_v: float
    points: int
    residual_pct: float


def fit_weak_inversion(vgs_v: np.ndarray, id_a: np.ndarray, ut_v: float, w_um: float, l_um: float,
                       vds_v: float, vsb_v: float = 0.0) -> Fit:
    """Fit kappa and I0 in the saturated weak-inversion window of one gate sweep."""
    vgs = np.asarray(vgs_v, dtype=float)
    current = np.abs(np.asarray(id_a, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < MIN_WINDOW_POINTS + 2:
        raise FitError("a gate sweep needs matching arrays of at least "
                       f"{MIN_WINDOW_POINTS + 2} points")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise FitError("a gate sweep holds a value that is not finite")
    if np.any(np.diff(vgs) <= 0):
        raise FitError("gate voltages must rise strictly")
    if not (math.isfinite(ut_v) and ut_v > 0):
        raise FitError(f"Ut must be positive, got {ut_v}")
    if vds_v < 4 * ut_v:
        raise FitError(f"Vds {vds_v} V is under 4 Ut ({4 * ut_v:.3f} V): not saturated")
    usable = current > CURRENT_FLOOR_A
    log_i = np.log(np.where(usable, current, CURRENT_FLOOR_A))
    slope = ut_v * np.gradient(log_i, vgs)
    candidates = usable & (slope > 0)
    if candidates.sum() < MIN_WINDOW_POINTS:
        raise FitError("too few points above the current floor")
    top = slope[candidates].max()
    plateau = candidates & (slope >= 0.8 * top)
    median = float(np.median(slope[plateau]))
    inside = candidates & (np.abs(slope / median - 1) <= SLOPE_BAND)
    # The longest run of consecutive points inside the band.
    best_lo, best_len, run_lo = 0, 0, None
    for k, flag in enumerate(list(inside) + [False]):
        if flag and run_lo is None:
            run_lo = k
        elif not flag and run_lo is not None:
            if k - run_lo > best_len:
                best_lo, best_len = run_lo, k - run_lo
            run_lo = None
    if best_len < MIN_WINDOW_POINTS:
        raise FitError(f"the weak-inversion window has {best_len} points, fewer than {MIN_WINDOW_POINTS}")
    # Where the slope drifts slowly across the band, one exponential can miss by
    # more than 5%: trim the end that misses most until the fit holds, and fail
    # if that leaves too few points.
    lo, hi = best_lo, best_lo + best_len
    while True:
        b, a = np.polyfit(vgs[lo:hi], log_i[lo:hi], 1)
        error = np.abs(np.exp(a + b * vgs[lo:hi]) / current[lo:hi] - 1)
        residual = float(np.max(error) * 100)
        if residual <= RESIDUAL_LIMIT_PCT:
            break
        if hi - lo <= MIN_WINDOW_POINTS:
            raise FitError(f"fit misses by {residual:.2f}% in its window (limit {RESIDUAL_LIMIT_PCT}%)")
        if error[0] >= error[-1]:
            lo += 1
        else:
            hi -= 1
    kappa = b * ut_v
    if not 0 < kappa <= 1:
        raise FitError(f"fitted kappa {kappa:.3f} is outside (0, 1]")
    ratio = w_um / l_um
    # ln I = ln(I0 S (1 - e^-Vds/Ut)) + (kappa (Vgs + Vsb) - Vsb)/Ut
    i0 = math.exp(a - (kappa - 1) * vsb_v / ut_v) / (ratio * (1 - math.exp(-vds_v / ut_v)))
    return Fit(kappa, i0, float(vgs[lo]), float(vgs[hi - 1]), hi - lo, residual)


def fit_flicker(freq_hz: np.ndarray, si_a2_hz: np.ndarray) -> tuple[float, float, float]:
    """Fit S(f) = white + flicker_1hz / f**slope in log space; returns the three."""
    from scipy.optimize import curve_fit
    freq = np.asarray(freq_hz, dtype=float)
    si = np.asarray(si_a2_hz, dtype=float)
    if len(freq) < 6 or np.any(si <= 0) or not np.all(np.isfinite(si)):
        raise FitError("a noise spectrum needs at least 6 positive finite points")
    scale = si[-1]

    def model(f, log_white, log_flicker, slope):
        return np.log(np.exp(log_white) + np.exp(log_flicker) / f ** slope)

    guess = (0.0, math.log(max(si[0] / scale - 1, 1e-3)), 1.0)
    params, _ = curve_fit(model, freq, np.log(si / scale), p0=guess, maxfev=2000)
    white, flicker, slope = math.exp(params[0]) * scale, math.exp(params[1]) * scale, float(params[2])
    if not (white > 0 and flicker > 0 and 0 < slope < 3):
        raise FitError(f"flicker fit out of range: white {white:.3g}, 1 Hz {flicker:.3g}, slope {slope:.3g}")
    return white, flicker, slope


# Each characterised finger carries the source and drain junctions that the layout draws for a
# finger with a diffusion of its own at each end: area SD_EXTENT_UM * W and perimeter 2 (W + SD_EXTENT_UM),
# as Magic extracts them from the generator's layout (primitives.SD_LEN_UM). Without them the kit's
# model takes default junctions whose leakage moves the cold floors (docs/misses.md).
SD_EXTENT_UM = primitives.SD_LEN_UM


def devices() -> list[dict]:
    grid = []
    for kind in KINDS:
        for w in W_GRID_UM:
            for l in L_GRID_UM:
                grid.append({"index": len(grid), "kind": kind, "w_um": w, "l_um": l,
                             "ad_um2": f"{SD_EXTENT_UM * w:.6g}", "pd_um": f"{2 * (w + SD_EXTENT_UM):.6g}"})
    return grid


def noise_devices() -> list[dict]:
    return [{"index": k, "kind": kind, "w_um": NOISE_W_UM, "l_um": l}
            for k, (kind, l) in enumerate((kind, l) for kind in KINDS for l in L_GRID_UM)]


def deck(corner: str, process: str, temp_c: float, models: str) -> str:
    return spice.render(
        TEMPLATE, corner=corner, process=process, temp_c=temp_c, models=models, gmin_s=spice.GMIN_S,
        devices=devices(), noise_devices=noise_devices(), vsb_v=VSB_V, vds_sat_v=VDS_SAT_V,
        vds_low_v=VDS_LOW_V, vg_start_v=VG[0], vg_stop_v=VG[1], vg_step_v=VG[2],
        vd_start_v=VD[0], vd_stop_v=VD[1], vd_step_v=VD[2], vg_drain_sweep_v=VG_DRAIN_SWEEP_V,
        vg_op_v=VG_OP_V, noise_current_a=NOISE_CURRENT_A, noise_f_start_hz=NOISE_F[0],
        noise_f_stop_hz=NOISE_F[1], noise_points_per_decade=NOISE_F[2])


def read_sweep(run: spice.Run, name: str, count: int) -> tuple[np.ndarray, np.ndarray]:
    """x and the currents (rows: points, columns: devices) of a wrdata file (single scale)."""
    path = os.path.join(run.folder, name)
    if not os.path.isfile(path):
        raise spice.SpiceError(f"{run.folder}: ngspice wrote no {name}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as why:
        raise spice.SpiceError(f"{path}: not a table of numbers ({why})") from None
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise spice.SpiceError(f"{path}: expected {count + 1} finite columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1:]


def characterise_corner(corner: str, process: str, temp_c: float, work: str) -> dict[str, list[dict]]:
    """One ngspice launch for one corner; returns rows for each output table."""
    folder = os.path.abspath(os.path.join(work, corner))
    models = spice.write_models(folder, process, PASSIVE[corner])
    run = spice.run(deck(corner, process, temp_c, models), folder, "characterise")
    ut = physics.ut(physics.kelvin(temp_c))
    grid = devices()
    head = {"corner": corner, "process": process, "temp_c": temp_c}
    rows = {"kappa_i0": [], "device_caps": [], "flicker": [], "drain": []}
    sweeps = [(f"gate_vds{k}_sat.txt", VDS_SAT_V, vsb) for k, vsb in enumerate(VSB_V)]
    sweeps.append(("gate_vds_low.txt", VDS_LOW_V, 0.0))
    for name, vds, vsb in sweeps:
        vg, currents = read_sweep(run, name, len(grid))
        for dev in grid:
            try:
                fit = fit_weak_inversion(vg, currents[:, dev["index"]], ut, dev["w_um"], dev["l_um"], vds, vsb)
            except FitError as error:
                raise FitError(f"{corner} {dev['kind']} W {dev['w_um']} L {dev['l_um']} "
                               f"Vds {vds} Vsb {vsb}: {error}") from None
            rows["kappa_i0"].append({**head, "device": dev["kind"], "w_um": dev["w_um"], "l_um": dev["l_um"],
                                     "vds_v": vds, "vsb_v": vsb, "ut_v": ut, "kappa": fit.kappa,
                                     "i0_a": fit.i0_a, "window_lo_v": fit.window_lo_v,
                                     "window_hi_v": fit.window_hi_v, "window_points": fit.points,
                                     "residual_pct": fit.residual_pct})
    vd, currents = read_sweep(run, "drain.txt", len(grid))
    for dev in grid:
        current = np.abs(currents[:, dev["index"]])
        sat = current[np.argmin(np.abs(vd - VDS_SAT_V))]
        at_1v = float(np.interp(1.0, vd, current))
        rows["drain"].append({**head, "device": dev["kind"], "w_um": dev["w_um"], "l_um": dev["l_um"],
                              "vgs_v": VG_DRAIN_SWEEP_V,
                              "id_4ut_over_id_sat": float(np.interp(4 * ut, vd, current) / sat),
                              "id_1v_over_id_sat": float(at_1v / sat)})
    for dev in grid:
        prefix = f"@m.x{dev['index']}.msky130_fd_pr__{dev['kind']}_01v8_lvt"
        rows["device_caps"].append({
            **head, "device": dev["kind"], "w_um": dev["w_um"], "l_um": dev["l_um"],
            "vgs_v": VG_OP_V, "vds_v": VDS_SAT_V, "id_a": abs(run.value(f"i(vm{dev['index']})")),
            "cgg_f": run.value(f"{prefix}[cgg]"), "cgd_f": run.value(f"{prefix}[cgd]"),
            "cdd_f": run.value(f"{prefix}[cdd]"), "vth_v": abs(run.value(f"{prefix}[vth]"))})
    q = physics.ELECTRON_CHARGE_C
    for dev in noise_devices():
        prefix = f"@m.xz{dev['index']}.msky130_fd_pr__{dev['kind']}_01v8_lvt"
        conductance = run.value(f"{prefix}[gm]") + run.value(f"{prefix}[gds]")
        path = os.path.join(folder, f"noise{dev['index']}.txt")
        if not os.path.isfile(path):
            raise spice.SpiceError(f"{folder}: ngspice wrote no noise{dev['index']}.txt")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        freq, sv = data[:, 0], data[:, 1] ** 2
        si = sv * conductance ** 2
        white, flicker_1hz, slope = fit_flicker(freq, si)
        corner_hz = (flicker_1hz / white) ** (1 / slope)
        rows["flicker"].append({**head, "device": dev["kind"], "w_um": dev["w_um"], "l_um": dev["l_um"],
                                "id_a": NOISE_CURRENT_A, "shot_2qi_a2_hz": 2 * q * NOISE_CURRENT_A,
                                "white_a2_hz": white, "flicker_a2_hz_at_1hz": flicker_1hz,
                                "flicker_slope": slope, "flicker_corner_hz": corner_hz})
    return rows


def threshold_moves(caps: list[dict]) -> list[dict]:
    """Which way each corner moves each device's threshold against tt at the same temperature."""
    tt = {(r["temp_c"], r["device"], r["w_um"], r["l_um"]): r["vth_v"] for r in caps if r["process"] == "tt"}
    rows = []
    for r in caps:
        if r["w_um"] != NOISE_W_UM or r["l_um"] != 4.0:
            continue
        base = tt[(r["temp_c"], r["device"], r["w_um"], r["l_um"])]
        delta_mv = (r["vth_v"] - base) * 1e3
        sense = "slower" if delta_mv > 0.5 else "faster" if delta_mv < -0.5 else "as tt"
        rows.append({"corner": r["corner"], "process": r["process"], "temp_c": r["temp_c"],
                     "device": r["device"], "w_um": r["w_um"], "l_um": r["l_um"], "vth_v": r["vth_v"],
                     "vth_tt_v": base, "delta_vth_mv": delta_mv, "sense": sense})
    return rows


GENERATOR = ("# Generated by `python3 -m peak_range.characterise` (peak_range/characterise.py); "
             "do not edit: `make characterise` remakes it.")


def write_csv(path: str, rows: list[dict], about: str, generator: str = GENERATOR) -> None:
    keys = list(rows[0])
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f"# {about}\n")
        stream.write(generator + "\n")
        stream.write(",".join(keys) + "\n")
        for row in rows:
            cells = []
            for key in keys:
                value = row[key]
                cells.append(f"{value:.6g}" if isinstance(value, float) else str(value))
            stream.write(",".join(cells) + "\n")


TABLES = {
    "kappa_i0": "kappa and I0 per corner, device, geometry, Vds and reverse body bias Vsb, fitted in the "
                "saturated weak-inversion window (window_lo_v..window_hi_v of Vgs); residual in current",
    "device_caps": "device capacitances and threshold at the operating point Vgs 0.3 V, Vds 0.5 V, Vsb 0",
    "flicker": "drain current noise of one diode-connected device fed 0.1 nA: white level, 2qI (Equation 4 "
               "of the reference paper, Section IV), flicker at 1 Hz, its slope and its corner",
    "drain": "drain-voltage dependence at Vgs 0.15 V: current at 4 Ut and at 1 V over the current at 0.5 V",
    "threshold_moves": "which way each corner moves each device's threshold (W 1 um, L 4 um) against tt at "
                       "the same temperature (design review, finding 8)",
}


def characterise(out: str, work: str, jobs: int, progress=None) -> dict[str, list[dict]]:
    """Every corner (one ngspice launch each, spread over jobs workers); progress(corner, done) after each."""
    tables: dict[str, list[dict]] = {"kappa_i0": [], "device_caps": [], "flicker": [], "drain": []}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(characterise_corner, c, p, t, work) for c, p, t in CORNERS]
        for done, (future, (corner, _, _)) in enumerate(zip(futures, CORNERS), start=1):
            rows = future.result()
            for name in tables:
                tables[name].extend(rows[name])
            if progress:
                progress(corner, done)
    tables["threshold_moves"] = threshold_moves(tables["device_caps"])
    os.makedirs(out, exist_ok=True)
    for name, rows in tables.items():
        write_csv(os.path.join(out, f"{name}.csv"), rows, TABLES[name])
    return tables


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.characterise",
                                     description="kappa and I0 of the lvt devices at the 15 corners.")
    parser.add_argument("--out", default="data")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        tables = characterise(args.out, args.work, max(1, args.jobs))
        worst = picks.greatest(tables["kappa_i0"], key=lambda r: r["residual_pct"], what="residual_pct",
                               name=lambda r: f"{r['corner']} {r['device']} W {r['w_um']} L {r['l_um']} "
                                              f"Vds {r['vds_v']} Vsb {r['vsb_v']}")
    except (FitError, spice.SpiceError, picks.PickError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 2
    print(f"characterise: {len(CORNERS)} corners, {len(tables['kappa_i0'])} fits; worst residual "
          f"{worst['residual_pct']:.2f}% ({worst['corner']} {worst['device']} W {worst['w_um']} "
          f"L {worst['l_um']} Vds {worst['vds_v']} Vsb {worst['vsb_v']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Checked readers of every table that the sizing and the study read.

    the device sweeps of the characterisation's run folders (build/characterise/<corner>/)
    data/device_caps.csv, data/flicker.csv, data/kappa_i0.csv
    an attempt's measured.csv (docs/attempts/<attempt>/)

Architecture, section 3 (device tables). Each reader checks the header, that
every corner of the specification (peak_range.spec, through
characterise.CORNERS) and every geometry of the characterisation's grid is
there once, and that every value is a finite number of the right sign. Anything
else raises TableError naming the file and the line, counted from 1 with the
comment lines. A reader never mends a table: a table it refuses is remade by
the command that wrote it.
"""

from __future__ import annotations

import os

import numpy as np

from peak_range import characterise as ch
from peak_range import inputs

# The sweeps' axes are printed to 10 digits (numdgt=10); 1 uV is far below a step and far above the rounding.
AXIS_MATCH_V = 1e-6
# ngspice's cdd at Vds 0.5 V (saturation) is zero to within the model's arithmetic: the smallest nfets
# (W 0.42 um, L 0.35 and 0.5 um) read down to -0.4 aF at some corners, 1e-6 of a 1 pF Ctot.
# A cdd above -1 aF counts as zero; one below is garbage.
CDD_ZERO_F = 1e-18
SWEEP_AXIS = "v-sweep"

KAPPA_I0_COLUMNS = ("corner", "process", "temp_c", "device", "w_um", "l_um", "vds_v", "vsb_v", "ut_v",
                    "kappa", "i0_a", "window_lo_v", "window_hi_v", "window_points", "residual_pct")
DEVICE_CAPS_COLUMNS = ("corner", "process", "temp_c", "device", "w_um", "l_um", "vgs_v", "vds_v", "id_a",
                       "cgg_f", "cgd_f", "cdd_f", "vth_v")
FLICKER_COLUMNS = ("corner", "process", "temp_c", "device", "w_um", "l_um", "id_a", "shot_2qi_a2_hz",
                   "white_a2_hz", "flicker_a2_hz_at_1hz", "flicker_slope", "flicker_corner_hz")
MEASURED_COLUMNS = ("corner", "fc_top_hz", "fc_floor_hz", "floor_span_v", "span_1khz_v", "fc_used_hz",
                    "isum_1khz_a", "vo_1khz_v", "a2pct_mv")
SPAN_MAX_V = 1.8  # laws.SPAN_MAX_V: the devices' rating, the largest span any search takes


class TableError(ValueError):
    """A table is missing, garbled, incomplete or holds a value of the wrong sign."""


class OutsideAxes(ValueError):
    """A query outside a device table's axes: refused, never read at the table's edge."""


# ---- Shared checks ----------------------------------------------------------

def _corners() -> dict[str, tuple[str, float]]:
    return {name: (process, temp_c) for name, process, temp_c in ch.CORNERS}


def _lines(path: str, what: str) -> list[str]:
    if not os.path.isfile(path):
        raise TableError(f"no {what} at {path}")
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except UnicodeDecodeError:
        raise TableError(f"{path}: not UTF-8 text") from None


def _csv(path: str, columns: tuple, what: str) -> list[tuple[int, dict]]:
    """(line number, cells by column) of each data row; comment and blank lines are skipped but counted."""
    rows, header = [], False
    for number, line in enumerate(_lines(path, what), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        cells = [cell.strip() for cell in line.split(",")]
        if not header:
            if tuple(cells) != columns:
                raise TableError(f"{path} line {number}: header is not {','.join(columns)}")
            header = True
            continue
        if len(cells) != len(columns):
            raise TableError(f"{path} line {number}: {len(cells)} cells, not {len(columns)}")
        rows.append((number, dict(zip(columns, cells))))
    if not header:
        raise TableError(f"{path}: no header line {','.join(columns)}")
    if not rows:
        raise TableError(f"{path}: no rows under the header")
    return rows


def _numbers(path: str, number: int, row: dict, keys) -> None:
    """Turn the named cells into finite floats in place."""
    for key in keys:
        row[key] = inputs.cell(row[key], f"{path} line {number}: {key}", TableError)


def _positive(path: str, number: int, row: dict, keys) -> None:
    for key in keys:
        if not row[key] > 0:
            raise TableError(f"{path} line {number}: {key} {row[key]:g} is not positive")


def _corner(path: str, number: int, row: dict) -> None:
    corners = _corners()
    name = row["corner"]
    if name not in corners:
        raise TableError(f"{path} line {number}: corner {name!r} is not one of the specification's")
    process, temp_c = corners[name]
    if "process" in row and row["process"] != process:
        raise TableError(f"{path} line {number}: corner {name} has process {row['process']!r}, not {process!r}")
    if "temp_c" in row and row["temp_c"] != temp_c:
        raise TableError(f"{path} line {number}: corner {name} has temp_c {row['temp_c']:g}, not {temp_c:g}")


def _geometry(path: str, number: int, row: dict) -> None:
    if row["device"] not in ch.KINDS:
        raise TableError(f"{path} line {number}: device {row['device']!r} is not one of {', '.join(ch.KINDS)}")
    if row["w_um"] not in ch.W_GRID_UM or row["l_um"] not in ch.L_GRID_UM:
        raise TableError(f"{path} line {number}: W {row['w_um']:g} um, L {row['l_um']:g} um is not on the "
                         "characterisation's grid")


def _near(value: float, want: float) -> bool:
    return abs(value - want) <= 1e-9 * max(1.0, abs(want))


def _complete(path: str, found: dict, expected: list, describe) -> None:
    """Every expected key once; a missing one is named with the line it should follow."""
    missing = [key for key in expected if key not in found]
    if not missing:
        return
    first = missing[0]
    before = [found[key] for key in expected[:expected.index(first)] if key in found]
    where = f"line {before[-1]}" if before else f"line {min(found.values())}"
    side = "after" if before else "before"
    order = [name for name, _, _ in ch.CORNERS]
    corners = sorted({key[0] for key in missing}, key=order.index)
    raise TableError(f"{path} {where}: no row for {describe(first)} {side} this line; {len(missing)} rows "
                     f"missing, at corners {', '.join(corners)}")


def _keyed(path: str, rows: list[tuple[int, dict]], key_of, expected: list, describe) -> None:
    wanted = set(expected)
    found = {}
    for number, row in rows:
        key = key_of(row)
        if key not in wanted:
            raise TableError(f"{path} line {number}: {describe(key)} is not a row of the characterisation")
        if key in found:
            raise TableError(f"{path} line {number}: a second row for {describe(key)} (the first is line "
                             f"{found[key]})")
        found[key] = number
    _complete(path, found, expected, describe)


def _device(key) -> str:
    corner, kind, w, l = key[:4]
    return f"{corner} {kind} W {w:g} L {l:g}"


# ---- data/kappa_i0.csv -----------------------------------------------------

def _kappa_i0_biases() -> list[tuple[float, float]]:
    return [(ch.VDS_SAT_V, vsb) for vsb in ch.VSB_V] + [(ch.VDS_LOW_V, 0.0)]


def load_kappa_i0(path: str) -> list[dict]:
    """Read data/kappa_i0.csv and refuse it unless every corner, device and geometry has a sound fit."""
    rows = _csv(path, KAPPA_I0_COLUMNS, "characterisation table")
    for number, row in rows:
        _numbers(path, number, row, [key for key in KAPPA_I0_COLUMNS if key not in ("corner", "process", "device")])
        _corner(path, number, row)
        _geometry(path, number, row)
        if not 0 < row["kappa"] <= 1:
            raise TableError(f"{path} line {number}: kappa {row['kappa']:g} out of range (0, 1]")
        if not row["i0_a"] > 0:
            raise TableError(f"{path} line {number}: I0 {row['i0_a']:g} A out of range: not positive")
        _positive(path, number, row, ("ut_v",))
        if not row["window_lo_v"] < row["window_hi_v"] or row["window_points"] < ch.MIN_WINDOW_POINTS:
            raise TableError(f"{path} line {number}: window {row['window_lo_v']:g} to {row['window_hi_v']:g} V of "
                             f"{row['window_points']:g} points is not a fit window")
        if not 0 <= row["residual_pct"] <= ch.RESIDUAL_LIMIT_PCT:
            raise TableError(f"{path} line {number}: residual {row['residual_pct']:g}% outside 0 to "
                             f"{ch.RESIDUAL_LIMIT_PCT:g}%")
    expected = [(corner, dev["kind"], dev["w_um"], dev["l_um"], vds, vsb) for corner, _, _ in ch.CORNERS
                for vds, vsb in _kappa_i0_biases() for dev in ch.devices()]
    _keyed(path, rows, lambda r: (r["corner"], r["device"], r["w_um"], r["l_um"], r["vds_v"], r["vsb_v"]),
           expected, lambda k: f"{_device(k)} Vds {k[4]:g} V Vsb {k[5]:g} V")
    return [row for _, row in rows]


# ---- data/device_caps.csv ---------------------------------------------------

def load_device_caps(path: str) -> dict[tuple, dict]:
    """data/device_caps.csv by (corner, device, w_um, l_um): cgg positive, cdd zero or positive."""
    rows = _csv(path, DEVICE_CAPS_COLUMNS, "device capacitance table")
    for number, row in rows:
        _numbers(path, number, row, DEVICE_CAPS_COLUMNS[4:] + ("temp_c",))
        _corner(path, number, row)
        _geometry(path, number, row)
        if not (_near(row["vgs_v"], ch.VG_OP_V) and _near(row["vds_v"], ch.VDS_SAT_V)):
            raise TableError(f"{path} line {number}: operating point Vgs {row['vgs_v']:g} V, Vds {row['vds_v']:g} V "
                             f"is not the characterisation's {ch.VG_OP_V:g} V, {ch.VDS_SAT_V:g} V")
        _positive(path, number, row, ("id_a", "cgg_f", "vth_v"))
        if row["cdd_f"] <= -CDD_ZERO_F:
            raise TableError(f"{path} line {number}: cdd_f {row['cdd_f']:g} F is negative (below "
                             f"-{CDD_ZERO_F:g} F, the model's zero)")
    expected = [(corner, dev["kind"], dev["w_um"], dev["l_um"]) for corner, _, _ in ch.CORNERS
                for dev in ch.devices()]
    _keyed(path, rows, lambda r: (r["corner"], r["device"], r["w_um"], r["l_um"]), expected, _device)
    return {(row["corner"], row["device"], row["w_um"], row["l_um"]): row for _, row in rows}


# ---- data/flicker.csv -------------------------------------------------------

def load_flicker(path: str) -> dict[tuple, dict]:
    """data/flicker.csv by (corner, device, l_um): every level positive, slope in (0, 3)."""
    rows = _csv(path, FLICKER_COLUMNS, "flicker table")
    for number, row in rows:
        _numbers(path, number, row, FLICKER_COLUMNS[4:] + ("temp_c",))
        _corner(path, number, row)
        _geometry(path, number, row)
        if not _near(row["w_um"], ch.NOISE_W_UM) or not _near(row["id_a"], ch.NOISE_CURRENT_A):
            raise TableError(f"{path} line {number}: W {row['w_um']:g} um at {row['id_a']:g} A is not the "
                             f"characterisation's noise run ({ch.NOISE_W_UM:g} um, {ch.NOISE_CURRENT_A:g} A)")
        _positive(path, number, row, ("shot_2qi_a2_hz", "white_a2_hz", "flicker_a2_hz_at_1hz", "flicker_corner_hz"))
        if not 0 < row["flicker_slope"] < 3:
            raise TableError(f"{path} line {number}: flicker_slope {row['flicker_slope']:g} outside (0, 3)")
    expected = [(corner, dev["kind"], dev["l_um"]) for corner, _, _ in ch.CORNERS for dev in ch.noise_devices()]
    _keyed(path, rows, lambda r: (r["corner"], r["device"], r["l_um"]), expected,
           lambda k: f"{k[0]} {k[1]} L {k[2]:g}")
    return {(row["corner"], row["device"], row["l_um"]): row for _, row in rows}


# ---- An attempt's measured.csv ------------------------------------------------

def read_measured(path: str) -> list[dict]:
    """An attempt's measured.csv: every corner once, in the specification's order, figures positive."""
    rows = _csv(path, MEASURED_COLUMNS, "measured table")
    for number, row in rows:
        _numbers(path, number, row, MEASURED_COLUMNS[1:])
        _corner(path, number, row)
        _positive(path, number, row, ("fc_top_hz", "fc_floor_hz", "fc_used_hz", "isum_1khz_a", "a2pct_mv"))
        for key in ("floor_span_v", "span_1khz_v"):
            if not 0 < row[key] <= SPAN_MAX_V:
                raise TableError(f"{path} line {number}: {key} {row[key]:g} outside (0, {SPAN_MAX_V:g}] V")
    order = [name for name, _, _ in ch.CORNERS]
    _keyed(path, rows, lambda r: (r["corner"],), [(name,) for name in order], lambda k: k[0])
    for (number, row), want in zip(rows, order):
        if row["corner"] != want:
            raise TableError(f"{path} line {number}: corner {row['corner']} where {want} belongs: corners out of "
                             "the specification's order")
    return [row for _, row in rows]


# ---- The device sweeps of the run folders -----------------------------------

def _axis(start: float, stop: float, step: float) -> np.ndarray:
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def read_sweep(path: str, axis: np.ndarray, axis_what: str) -> np.ndarray:
    """A wrdata file of the characterisation (single scale, names on line 1): columns x, i(vm0)... as printed."""
    grid = ch.devices()
    lines = _lines(path, "ngspice sweep")
    want = [SWEEP_AXIS] + [f"i(vm{dev['index']})" for dev in grid]
    if not lines or lines[0].split() != want:
        raise TableError(f"{path} line 1: header is not {want[0]} {want[1]} ... {want[-1]} ({len(grid)} devices)")
    body = lines[1:]
    while body and not body[-1].strip():
        body.pop()
    cells = []
    for j, line in enumerate(body):
        row = line.split()
        if len(row) != len(want):
            raise TableError(f"{path} line {j + 2}: {len(row)} columns, not {len(want)}")
        cells.append(row)
    try:
        data = np.array(cells, dtype=float).reshape(len(cells), len(want))
    except ValueError:
        for j, row in enumerate(cells):
            for column, text in zip(want, row):
                try:
                    float(text)
                except ValueError:
                    raise TableError(f"{path} line {j + 2}: {column} {text!r} is not a number") from None
        raise
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        j, c = bad[0]
        raise TableError(f"{path} line {j + 2}: {want[c]} {data[j, c]} is not finite")
    for j in range(min(len(data), len(axis))):
        if abs(data[j, 0] - axis[j]) > AXIS_MATCH_V:
            raise TableError(f"{path} line {j + 2}: {axis_what} {data[j, 0]:g} V where the sweep has {axis[j]:g} V")
    if len(data) != len(axis):
        raise TableError(f"{path} line {len(data) + 1}: the sweep ends after {len(data)} points, not {len(axis)} "
                         f"({axis_what} {axis[0]:g} to {axis[-1]:g} V)")
    return data


def _device_currents(path: str, data: np.ndarray, axis_what: str, zero_at_origin: bool) -> np.ndarray:
    """The currents in each device's own sense (nfet drain current in, pfet out): positive at every point.

    At Vds = 0 (the drain sweep's first point) the law gives no current: there ngspice prints
    about 1e-100 A of either sign, and a current below the characterisation's floor is read as 0.
    """
    grid = ch.devices()
    sense = np.array([-1.0 if dev["kind"] == "nfet" else 1.0 for dev in grid])
    currents = data[:, 1:] * sense
    first = 0
    if zero_at_origin and data[0, 0] == 0.0:
        origin = np.abs(currents[0])
        if np.any(origin > ch.CURRENT_FLOOR_A):
            c = int(np.argmax(origin))
            raise TableError(f"{path} line 2: {_label(grid[c])} carries {origin[c]:g} A at {axis_what} 0")
        currents[0] = 0.0
        first = 1
    bad = np.argwhere(currents[first:] <= 0)
    if len(bad):
        j, c = bad[0]
        j += first
        raise TableError(f"{path} line {j + 2}: {_label(grid[c])} current {currents[j, c] + 0.0:g} A at {axis_what} "
                         f"{data[j, 0]:g} V is not positive")
    return currents


def _label(dev: dict) -> str:
    return f"{dev['kind']} W {dev['w_um']:g} L {dev['l_um']:g} (i(vm{dev['index']}))"


def load_device_sweeps(work: str) -> dict[str, dict]:
    """Each corner's saturated gate sweeps (one a reverse body bias) and drain sweep, checked.

    Returns by corner: vgs_v, gate_a (a list over Vsb of [points, devices]), vds_v, drain_a; the
    currents in each device's own sense, columns in characterise.devices() order.
    """
    gate_axis = _axis(*ch.VG)
    drain_axis = _axis(*ch.VD)
    out = {}
    for corner, _, _ in ch.CORNERS:
        folder = os.path.join(work, corner)
        if not os.path.isdir(folder):
            raise TableError(f"no characterisation run folder for corner {corner} at {folder}")
        gates = []
        for k in range(len(ch.VSB_V)):
            path = os.path.join(folder, f"gate_vds{k}_sat.txt")
            data = read_sweep(path, gate_axis, "Vgs")
            gates.append(_device_currents(path, data, "Vgs", zero_at_origin=False))
        path = os.path.join(folder, "drain.txt")
        data = read_sweep(path, drain_axis, "Vds")
        drain = _device_currents(path, data, "Vds", zero_at_origin=True)
        out[corner] = {"vgs_v": gate_axis.copy(), "gate_a": gates, "vds_v": drain_axis.copy(), "drain_a": drain}
    return out

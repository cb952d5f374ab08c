"""Compare generated tables with their committed copies, by value.

    python3 -m peak_range.generated COMMITTED_DIR REMADE_DIR NAME.csv ...

A table matches when its comment lines, its header and every text cell are
equal, and every number agrees within a relative 1e-5. numpy picks its BLAS
kernels by CPU, so a fit's sixth significant digit may differ between hosts.
A column that can be zero also has an absolute floor (ZERO_FLOORS); every
other column has only TINY_FLOOR, so that an exact zero matches itself. A
missing file, a row or column too many or too few, a cell that is not a
finite number in a column of numbers: each is a mismatch. Prints one line a
table and exits 0 only when all match.
"""

from __future__ import annotations

import math
import os
import sys

REL_TOL = 1e-5
TINY_FLOOR = 1e-300

# columns of data/*.csv that can be zero: (table, column): (floor, unit)
ZERO_FLOORS = {
    # grid value, 0 V on the first body step
    ("kappa_i0.csv", "vsb_v"): (1e-9, "V"),
    # window edges on the 5 mV gate grid from -0.3 V, which passes 0 V
    ("kappa_i0.csv", "window_lo_v"): (1e-9, "V"),
    ("kappa_i0.csv", "window_hi_v"): (1e-9, "V"),
    # ngspice's cgd and cdd cross zero, down to 1e-21 F, against cgg of 0.3 fF and more
    ("device_caps.csv", "cgd_f"): (1e-21, "F"),
    ("device_caps.csv", "cdd_f"): (1e-21, "F"),
    # a short pfet at fs and ff reaches 3.5 mV
    ("device_caps.csv", "vth_v"): (1e-6, "V"),
    # 0 at the tt corners; vth_v is printed to 1 uV
    ("threshold_moves.csv", "delta_vth_mv"): (1e-3, "mV"),
}

# columns by the start of their names: (table, prefix): (floor, unit)
ZERO_FLOOR_PREFIXES = {
    # Chebyshev terms of ln I: the high orders come near 0, and 1e-9 in ln I is a part in 1e9 of current
    ("gmc_integrator_params.csv", "cheb_"): (1e-9, "ln A"),
    # the gate-drain capacitances cross zero at a few aF against a node of 1 pF
    ("gmc_integrator_params.csv", "cgd_"): (1e-21, "F"),
    ("gmc_integrator_params.csv", "cdg_"): (1e-21, "F"),
}


def floor_of(name: str, column: str) -> float:
    """A column's absolute floor: its own, else its prefix's, else TINY_FLOOR."""
    if (name, column) in ZERO_FLOORS:
        return ZERO_FLOORS[(name, column)][0]
    for (table, prefix), (floor, _unit) in ZERO_FLOOR_PREFIXES.items():
        if table == name and column.startswith(prefix):
            return floor
    return TINY_FLOOR


class Table:
    """A generated table: its leading comment lines, its header and its rows, with their line numbers."""

    def __init__(self, path: str):
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().split("\n")
        if lines and lines[-1] == "":
            lines.pop()
        start = 0
        while start < len(lines) and lines[start].startswith("#"):
            start += 1
        self.comments = lines[:start]
        self.header = lines[start].split(",") if start < len(lines) else []
        self.first_line = start + 2
        self.rows = [line.split(",") for line in lines[start + 1:]]


def _number(text: str) -> float | None:
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def compare(committed: str, remade: str, rel_tol: float = REL_TOL, floors: dict = ZERO_FLOORS) -> str | None:
    """None when the two tables match, else the first difference, naming its row and column."""
    for path in (committed, remade):
        if not os.path.isfile(path):
            return f"no file {path}"
    a, b = Table(committed), Table(remade)
    name = os.path.basename(committed)
    for number, (x, y) in enumerate(zip(a.comments, b.comments), start=1):
        if x != y:
            return f"comment line {number}: {x!r} committed, {y!r} remade"
    if len(a.comments) != len(b.comments):
        return f"{len(a.comments)} comment lines committed, {len(b.comments)} remade"
    if not a.header:
        return f"no header line in {committed}"
    if a.header != b.header:
        extra = [c for c in b.header if c not in a.header] + [c for c in a.header if c not in b.header]
        return (f"header {','.join(a.header)} committed, {','.join(b.header)} remade"
                + (f" (column {', '.join(extra)})" if extra else ""))
    if len(a.rows) != len(b.rows):
        return f"{len(a.rows)} rows committed, {len(b.rows)} remade"
    width = len(a.header)
    for r, (row_a, row_b) in enumerate(zip(a.rows, b.rows), start=1):
        line = a.first_line + r - 1
        for row, side in ((row_a, "committed"), (row_b, "remade")):
            if len(row) != width:
                return f"row {r} (line {line}): {len(row)} cells {side}, the header has {width}"
    numeric = [any(_number(row[k]) is not None for row in a.rows + b.rows) for k in range(width)]
    for r, (row_a, row_b) in enumerate(zip(a.rows, b.rows), start=1):
        where = f"row {r} (line {a.first_line + r - 1})"
        for k, column in enumerate(a.header):
            x, y = row_a[k], row_b[k]
            if not numeric[k]:
                if x != y:
                    return f"{where}, column {column}: {x} committed, {y} remade"
                continue
            u, v = _number(x), _number(y)
            for cell, value, side in ((x, u, "committed"), (y, v, "remade")):
                if value is None:
                    return f"{where}, column {column}: {cell!r} {side} is not a finite number"
            floor = floors[(name, column)][0] if (name, column) in floors else floor_of(name, column)
            if not math.isclose(u, v, rel_tol=rel_tol, abs_tol=floor):
                apart = abs(u - v) / max(abs(u), abs(v))
                return (f"{where}, column {column}: {x} committed, {y} remade "
                        f"(relative {apart:.2g}, limit {rel_tol:g})")
    return None


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 3:
        print("usage: python3 -m peak_range.generated COMMITTED_DIR REMADE_DIR NAME.csv ...", file=sys.stderr)
        return 2
    committed_dir, remade_dir, names = args[0], args[1], args[2:]
    bad = 0
    for name in names:
        why = compare(os.path.join(committed_dir, name), os.path.join(remade_dir, name))
        print(f"{'match' if why is None else 'DIFFERS'} {name}" + ("" if why is None else f": {why}"))
        bad += why is not None
    print("check-generated PASS" if not bad else f"check-generated FAIL: {bad} of {len(names)} tables differ")
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main())

"""Compare generated tables with their committed copies.

    python3 -m peak_range.generated COMMITTED_DIR REMADE_DIR NAME.csv ...

A table matches when its header and every text cell are equal and every
number agrees within 1e-6 relative (ngspice on another machine may differ in
the last printed digit). A missing file, a row count that differs or a cell
that does not parse is a mismatch. Prints one line a table and exits 0 only
when all match.
"""

from __future__ import annotations

import math
import os
import sys

REL_TOL = 1e-6
ABS_TOL = 1e-30


def rows_of(path: str) -> list[list[str]]:
    with open(path, encoding="utf-8") as stream:
        return [line.rstrip("\n").split(",") for line in stream if line.strip() and not line.startswith("#")]


def cell_matches(a: str, b: str) -> bool:
    if a == b:
        return True
    try:
        x, y = float(a), float(b)
    except ValueError:
        return False
    if not (math.isfinite(x) and math.isfinite(y)):
        return False
    return math.isclose(x, y, rel_tol=REL_TOL, abs_tol=ABS_TOL)


def compare(committed: str, remade: str) -> str | None:
    """None when the two tables match, else the first difference."""
    for path in (committed, remade):
        if not os.path.isfile(path):
            return f"no file {path}"
    a, b = rows_of(committed), rows_of(remade)
    if len(a) != len(b):
        return f"{len(a)} rows committed, {len(b)} remade"
    for number, (row_a, row_b) in enumerate(zip(a, b), start=1):
        if len(row_a) != len(row_b):
            return f"row {number}: {len(row_a)} cells committed, {len(row_b)} remade"
        for col, (x, y) in enumerate(zip(row_a, row_b)):
            if not cell_matches(x, y):
                return f"row {number}, column {col + 1}: {x} committed, {y} remade"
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

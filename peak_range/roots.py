"""Bounded bisection, shared by the distortion tables and the dynamic ranges."""

from __future__ import annotations

import math
from typing import Callable

from peak_range.inputs import positive as _positive
from peak_range.inputs import real as _real
from peak_range.inputs import steps as _steps


class RootNotBracketed(ValueError):
    """func(lo) and func(hi) have the same sign."""


class RootNotConverged(RuntimeError):
    """The bracket did not close to rel_tol within max_steps."""


def bisection(func: Callable[[float], float], lo: float, hi: float, max_steps: int,
           rel_tol: float) -> tuple[float, int]:
    """Bisection; returns the root and the number of midpoints evaluated."""
    lo = _real("lo", lo)
    hi = _real("hi", hi)
    if not lo < hi:
        raise ValueError(f"lo must be below hi, got lo {lo!r} and hi {hi!r}")
    max_steps = _steps(max_steps)
    rel_tol = _positive("rel_tol", rel_tol)

    def value(x: float) -> float:
        y = float(func(x))
        if math.isnan(y):
            raise ValueError(f"func({x!r}) is NaN")
        return y

    f_lo = value(lo)
    f_hi = value(hi)
    if f_lo == 0.0:
        return lo, 0
    if f_hi == 0.0:
        return hi, 0
    if (f_lo > 0.0) == (f_hi > 0.0):
        raise RootNotBracketed(f"no sign change over [{lo!r}, {hi!r}]: "
                               f"func is {f_lo!r} and {f_hi!r} at the ends")
    for step in range(1, max_steps + 1):
        mid = 0.5 * (lo + hi)
        f_mid = value(mid)
        if f_mid == 0.0:
            return mid, step
        if (f_mid > 0.0) == (f_lo > 0.0):
            lo, f_lo = mid, f_mid
        else:
            hi = mid
        # Converged, or the bracket can no longer be split in floating point.
        if hi - lo <= rel_tol * max(abs(lo), abs(hi)) or not lo < 0.5 * (lo + hi) < hi:
            return 0.5 * (lo + hi), step
    raise RootNotConverged(f"bracket [{lo!r}, {hi!r}] still open after {max_steps} steps "
                           f"(rel_tol {rel_tol!r})")


def find_root(func: Callable[[float], float], lo: float, hi: float, max_steps: int = 200,
              rel_tol: float = 1e-10) -> float:
    """Root of func between lo and hi by bisection, at most max_steps midpoints.

    Converged when the bracket is within rel_tol of |x|. A root at exactly 0
    is found only if a midpoint lands on it: bracket such roots away from 0.
    Raises RootNotBracketed when func(lo) and func(hi) have the same sign,
    RootNotConverged when max_steps pass first.
    """
    root, _ = bisection(func, lo, hi, max_steps, rel_tol)
    return root

"""The floor span and the 1 kHz span, read from figures on a grid of spans.

Architecture, section 4 (the floor span, the 1 kHz span). The sizing and the
study both find these two spans here, from their own grids: the floor span is
the first span whose headroom reaches 4 Ut, linear in span between grid
points; the 1 kHz span is, from the floor span upward, the first crossing of
1 kHz, interpolated in log fc and linear in span. The sizing then refines
both by bisection on its own model; the study reads them as they are.

A span without a bias point has no headroom and no fc: it never counts as a
crossing, and no interpolation is drawn through it.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

HEADROOM_UT = 4.0
FC_1KHZ_HZ = 1e3


@dataclass(frozen=True)
class Crossing:
    """A span found on a grid, the grid points that bracket it, and a note where it is not a true crossing."""
    span_v: float
    bracket_v: tuple[float, float]  # (lo, hi); lo == hi where no bracket (an edge of the grid)
    note: str = ""


def _grid(spans_v, values, what: str) -> tuple[np.ndarray, np.ndarray]:
    spans = np.asarray(spans_v, dtype=float)
    values = np.asarray(values, dtype=float)
    if spans.ndim != 1 or spans.shape != values.shape or len(spans) == 0:
        raise ValueError(f"spans and {what} must be matching non-empty lists")
    if not np.all(np.isfinite(spans)) or np.any(np.diff(spans) <= 0):
        raise ValueError("spans must be finite and rise strictly")
    return spans, values


def headroom_floor(spans_v, headroom_ut, min_ut: float = HEADROOM_UT) -> Crossing:
    """The first span whose headroom reaches min_ut, linear between grid points.

    Where the first grid span already has it, that span (an upper bound of the
    floor span) with a note; where no span has it, the last span with a note.
    """
    spans, head = _grid(spans_v, headroom_ut, "headroom")
    reached = np.isfinite(head) & (head >= min_ut)
    if not reached.any():
        last = float(spans[-1])
        return Crossing(last, (last, last), f"no span up to {last:.3g} V gives {min_ut:g} Ut: floor read at "
                                            f"{last:.3g} V")
    k = int(np.argmax(reached))
    if k == 0:
        first = float(spans[0])
        return Crossing(first, (first, first), f"{min_ut:g} Ut already at the smallest span {first:.3g} V: "
                                              "floor read there")
    lo, hi = float(spans[k - 1]), float(spans[k])
    if not math.isfinite(head[k - 1]):
        return Crossing(hi, (lo, hi), f"no bias point at {lo:.3g} V: floor read at the grid span {hi:.3g} V")
    t = (min_ut - head[k - 1]) / (head[k] - head[k - 1])
    return Crossing(lo + float(t) * (hi - lo), (lo, hi))


def span_for_fc(spans_v, fc_hz, floor_span_v: float, fc_floor_hz: float,
                target_hz: float = FC_1KHZ_HZ) -> Crossing:
    """From the floor span upward, the first span where fc reaches target_hz.

    Interpolated in log fc, linear in span, between the floor span and the grid
    spans above it. Where fc at the floor is above the target, the floor span
    with a note; where the target is not reached, the last span with a note.
    Grid spans at or below the floor are never read, nor spans without fc.
    """
    spans, fc = _grid(spans_v, fc_hz, "fc")
    if not (math.isfinite(floor_span_v) and math.isfinite(fc_floor_hz) and fc_floor_hz > 0):
        raise ValueError(f"the floor span {floor_span_v!r} V and its fc {fc_floor_hz!r} Hz must be finite and fc "
                         "positive")
    if fc_floor_hz >= target_hz:
        note = "" if fc_floor_hz == target_hz else (
            f"floor {fc_floor_hz:.4g} Hz above {target_hz:g} Hz: rows 2 to 4 read at the floor span")
        return Crossing(floor_span_v, (floor_span_v, floor_span_v), note)
    above = spans > floor_span_v
    usable = above & np.isfinite(fc) & (fc > 0)
    skipped = int(np.sum(above & ~usable))
    points = [(floor_span_v, fc_floor_hz)] + list(zip(spans[usable].tolist(), fc[usable].tolist()))
    skip_note = f"{skipped} grid spans above the floor without a bias point skipped" if skipped else ""
    for (s0, f0), (s1, f1) in zip(points, points[1:]):
        if f1 >= target_hz:
            t = math.log(target_hz / f0) / math.log(f1 / f0)
            return Crossing(s0 + t * (s1 - s0), (s0, s1), skip_note)
    last = points[-1][0]
    note = f"{target_hz:g} Hz not reached by {last:.3g} V: rows 2 to 4 read there"
    return Crossing(last, (last, last), "; ".join(n for n in (note, skip_note) if n))


def span_for_fcs(span_v: np.ndarray, fc: np.ndarray, floor_span_v: float, fc_floor_hz: float,
                 targets_hz: np.ndarray):
    """span_for_fc for many targets at once: each target's span and its bracket (lo, hi)."""
    usable = (span_v > floor_span_v) & np.isfinite(fc) & (fc > 0)
    points_v = np.concatenate([[floor_span_v], span_v[usable]])
    points_hz = np.concatenate([[fc_floor_hz], fc[usable]])
    # the first point after the floor whose fc reaches the target
    reached = np.maximum.accumulate(points_hz[1:]) if len(points_hz) > 1 else np.zeros(0)
    j = np.searchsorted(reached, targets_hz, side="left") + 1
    missed = j >= len(points_v)
    j = np.minimum(j, len(points_v) - 1)
    s0, s1, f0, f1 = points_v[j - 1], points_v[j], points_hz[j - 1], points_hz[j]
    with np.errstate(divide="ignore", invalid="ignore"):
        span = s0 + np.log(targets_hz / f0) / np.log(f1 / f0) * (s1 - s0)
    # at or under the floor's fc the floor span, never reached the last point
    under = fc_floor_hz >= targets_hz
    ends = np.where(under, floor_span_v, points_v[-1])
    edge = under | missed
    return np.where(edge, ends, span), np.where(edge, ends, s0), np.where(edge, ends, s1)

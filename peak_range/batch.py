"""The sizing's evaluation of many candidates at one corner at once, in arrays.

The candidates' device tables of one corner share the corner's sweep axes
(Vgs, Vsb, Vds), so they stack (PairStack): ln I of every table in one array,
read at every candidate's and span's query in one gather. The bias point of
every candidate and span is the zero of ln In - ln Ip with IN tied to OUT,
which rises with Vo. Newton steps find it (from Vo at the spans about it where
there is one, else inside the scalar solve's first and last grid point, a
span/200 from either rail); then the scalar solve's own grid cell and its 30
bisection steps are replayed about that root (_replay), so that each element
gives sizing.solve_spans' answer whatever its path. Where the grid holds no
sign change there is no bias point (NaN), as in the scalar solve.

sizing.evaluate_corner reads the rest of sizing.evaluate from these arrays
(points, local_kappa); sizing.solve_spans stays the reference.
"""

from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from peak_range import laws, tables

# the scalar solve's Vo grid, as fractions of the span; its ends bracket the root
VO_FRACTIONS = np.linspace(0.0, 1.0, 201)
ROOT_STEPS = 60
ROOT_TOL_LN = 1e-13   # |ln In - ln Ip| at the root
ROOT_TOL_V = 1e-13
GUESS_STEPS = 8
REPLAY_STEPS = 30     # sizing.solve_spans' bisection steps
REPLAY_CLEARANCE = 1e3
COARSE_EVERY = 8      # spans solved from the bracket first; those between start from them


def rails(tie: str, spans_v, vdd_v: float = 1.0) -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    """VN, VP, VNW, VSUB of a tie at each span: laws.rails in arrays, the same arithmetic."""
    if tie not in laws.TIES:
        raise ValueError(f"unknown body tie {tie!r}; the ties are {', '.join(laws.TIES)}")
    span = np.asarray(spans_v, dtype=float)
    if not np.all(np.isfinite(span)) or (span.size and not (span.min() > 0.0 and span.max() <= laws.SPAN_MAX_V)):
        raise ValueError(f"spans must lie in (0, {laws.SPAN_MAX_V}] V")
    if not (math.isfinite(vdd_v) and vdd_v > 0):
        raise ValueError(f"vdd_v must be positive, got {vdd_v!r}")
    zero = np.zeros_like(span)
    vdd = np.full_like(span, vdd_v)
    if tie == "source":
        return zero, span.copy(), span.copy(), zero
    if tie == "fixed_well":
        return zero, span.copy(), vdd, zero
    if tie == "well_knee":
        knee, drop = laws.KNEE_SPAN_V, laws.KNEE_DROP_V
        if vdd_v <= knee:
            raise ValueError(f"the well knee needs vdd above its knee span {knee} V, got {vdd_v!r}")
        falling = vdd_v - drop * (span - knee) / (vdd_v - knee)
        return zero, span.copy(), np.where(span <= knee, vdd, np.where(span <= vdd_v, falling, span - drop)), zero
    return (vdd_v - span) / 2.0, (vdd_v + span) / 2.0, vdd, zero


def _cells(axis: np.ndarray):
    """A lookup of the cell below each query on an axis: searchsorted's, by arithmetic on an even axis."""
    count = len(axis)
    step = (axis[-1] - axis[0]) / (count - 1)
    if not np.all(np.abs(axis - (axis[0] + step * np.arange(count))) <= 0.25 * step):
        return lambda x: np.clip(np.searchsorted(axis, x, side="right") - 1, 0, count - 2)
    start, scale = float(axis[0]), 1.0 / step

    def cell(x):
        # the estimate is off by one at most; one step either way makes it searchsorted's
        i = np.floor((x - start) * scale)
        np.clip(i, 0, count - 2, out=i)
        i = i.astype(np.intp)
        i -= (x < axis[i]) & (i > 0)
        i += (x >= axis[i + 1]) & (i < count - 2)
        return i
    return cell


class _Stack:
    """One device of every pair: the distinct tables' ln I and drain factors, and each pair's table."""

    def __init__(self, devices: list, axes: tuple):
        self.vgs, self.vsb, self.vds = axes
        index, distinct = {}, []
        for table in devices:
            if id(table) not in index:
                index[id(table)] = len(distinct)
                distinct.append(table)
        self.table = np.array([index[id(t)] for t in devices], dtype=np.intp)
        self.distinct = distinct
        self.log_i = np.ascontiguousarray(np.stack([t.log_i for t in distinct]), dtype=float).ravel()
        self.drain = np.ascontiguousarray(np.stack([t.drain_factor for t in distinct]), dtype=float).ravel()
        self.vgs_cell, self.vds_cell = _cells(self.vgs), _cells(self.vds)

    def take(self, rows) -> "_Stack":
        part = object.__new__(_Stack)
        part.__dict__.update(self.__dict__)
        part.table = self.table[np.asarray(rows, dtype=np.intp)]
        return part

    def body(self, table: np.ndarray, vsb: np.ndarray) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
        """(each query's first ln I row in the flat table, that of the Vsb sweep below it, the weight of the
        one above, each table's drain row)."""
        k = np.clip(np.searchsorted(self.vsb, vsb, side="right") - 1, 0, len(self.vsb) - 2)
        return ((table * len(self.vsb) + k) * len(self.vgs), (vsb - self.vsb[k]) / (self.vsb[k + 1] - self.vsb[k]),
                table * len(self.vds))

    def parts(self, body: tuple, vgs: np.ndarray, vds: np.ndarray, slope: bool = False):
        """(ln I saturated, the drain factor) at each query, read as DeviceTable.current reads one table; with
        slope, also d ln I/dV where Vgs and Vds move together (vgs is vds)."""
        row, t, drain_row = body
        axis = self.vgs
        i = self.vgs_cell(vgs)
        width = axis[i + 1] - axis[i]
        u = (vgs - axis[i]) / width
        at = row + i
        rows = self.log_i
        count = len(axis)
        a, b = rows[at], rows[at + 1]
        c, d = rows[at + count], rows[at + count + 1]
        lo = a + u * (b - a)
        hi = c + u * (d - c)
        j = self.vds_cell(vds)
        near = drain_row + j
        f0, f1 = self.drain[near], self.drain[near + 1]
        # np.interp's own arithmetic, as DeviceTable.current reads the drain factor
        rise = (f1 - f0) / (self.vds[j + 1] - self.vds[j])
        factor = rise * (vds - self.vds[j]) + f0
        log_i = lo + t * (hi - lo)
        if not slope:
            return log_i, factor
        gate = ((b - a) + t * ((d - c) - (b - a))) / width
        return log_i, factor, gate + rise / factor

    def log_current(self, body, x, slope: bool = False):
        """ln I at Vgs = Vds = x (and its slope in x)."""
        with np.errstate(divide="ignore", invalid="ignore"):
            if slope:
                log_i, factor, rate = self.parts(body, x, x, True)
                return log_i + np.log(factor), rate
            log_i, factor = self.parts(body, x, x)
            return log_i + np.log(factor)

    def current(self, body, vgs, vds) -> np.ndarray:
        log_i, factor = self.parts(body, vgs, vds)
        return np.exp(log_i) * factor


@dataclass
class PairStack:
    """The (MN, MP) device tables of many candidates at one corner, stacked; every table on the same axes."""
    n: _Stack
    p: _Stack

    @classmethod
    def of(cls, pairs: list) -> "PairStack":
        """From (MN table, MP table) pairs (sizing.DeviceTable, fingers applied); a table shared by several
        pairs is stored once. Tables on other axes than the first's are refused."""
        if not pairs:
            raise ValueError("a pair stack needs at least one pair")
        first = pairs[0][0]
        axes = (np.asarray(first.vgs, dtype=float), np.asarray(first.vsb, dtype=float),
                np.asarray(first.vds, dtype=float))
        seen = set()
        for pair in pairs:
            for table in pair:
                if id(table) in seen:
                    continue
                seen.add(id(table))
                same = all(mine is theirs or (np.shape(mine) == np.shape(theirs) and np.array_equal(mine, theirs))
                           for mine, theirs in zip((first.vgs, first.vsb, first.vds),
                                                   (table.vgs, table.vsb, table.vds)))
                if not same:
                    raise ValueError(f"{table.name}: its axes are not {first.name}'s; a stack is of one corner")
                if np.shape(table.log_i) != (len(axes[1]), len(axes[0])) or np.shape(table.drain_factor) != \
                        (len(axes[2]),):
                    raise ValueError(f"{table.name}: its tables do not match its axes")
        return cls(_Stack([n for n, _ in pairs], axes), _Stack([p for _, p in pairs], axes))

    def __len__(self) -> int:
        return len(self.n.table)

    def take(self, rows) -> "PairStack":
        """The pairs of these rows, in their order; the stacked tables are shared, not copied."""
        return PairStack(self.n.take(rows), self.p.take(rows))


@dataclass
class _Elements:
    """Flat queries of a solve: each element's span, rails and both devices' table rows."""
    span: np.ndarray
    vn: np.ndarray
    vp: np.ndarray
    body_n: tuple
    body_p: tuple

    def take(self, sel: np.ndarray) -> "_Elements":
        return _Elements(self.span[sel], self.vn[sel], self.vp[sel], tuple(a[sel] for a in self.body_n),
                         tuple(a[sel] for a in self.body_p))


def _elements(pairs: PairStack, tie: str, spans_v: np.ndarray, rows: np.ndarray, vdd_v: float) -> _Elements:
    vn, vp, vnw, vsub = rails(tie, spans_v, vdd_v)
    vsb_n, vsb_p = vn - vsub, vnw - vp
    top = min(float(pairs.n.vgs[-1]), float(pairs.n.vds[-1]))
    for label, vsb in (("MN", vsb_n), ("MP", vsb_p)):
        if vsb.size and not (pairs.n.vsb[0] <= vsb.min() and vsb.max() <= pairs.n.vsb[-1]):
            raise tables.OutsideAxes(f"tie {tie}: {label}'s Vsb from {vsb.min():.6g} to {vsb.max():.6g} V leaves "
                                     f"the sweeps' {pairs.n.vsb[0]:g} to {pairs.n.vsb[-1]:g} V")
    if spans_v.size and (spans_v.max() > top or pairs.n.vgs[0] > 0 or pairs.n.vds[0] > 0):
        raise tables.OutsideAxes(f"a span of {spans_v.max():.6g} V takes Vgs or Vds past the sweeps' {top:g} V")
    return _Elements(spans_v, vn, vp, pairs.n.body(pairs.n.table[rows], vsb_n),
                     pairs.p.body(pairs.p.table[rows], vsb_p))


def _net(pairs: PairStack, e: _Elements, vo: np.ndarray):
    """ln In - ln Ip at Vo, IN = OUT, and its slope in Vo."""
    ln_n, rate_n = pairs.n.log_current(e.body_n, vo - e.vn, True)
    ln_p, rate_p = pairs.p.log_current(e.body_p, e.vp - vo, True)
    return ln_n - ln_p, rate_n + rate_p


def _net_current(pairs: PairStack, e: _Elements, vo: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    up, down = vo - e.vn, e.vp - vo
    i_n = pairs.n.current(e.body_n, up, up)
    return i_n, i_n - pairs.p.current(e.body_p, down, down)


def _root(pairs: PairStack, e: _Elements, lo, hi, x, f, rate, bracketed: bool):
    """The zero of _net by Newton steps from x. Bracketed (f(lo) < 0 < f(hi)): a step that leaves the bracket
    bisects it, and every element ends at its root. Not: steps are held to [lo, hi], and an element that
    reaches no zero strictly inside within GUESS_STEPS gives NaN (the caller brackets it)."""
    out = np.full(len(lo), np.nan)
    error = np.full(len(lo), np.nan)
    live = np.arange(len(lo))
    for _ in range(ROOT_STEPS if bracketed else GUESS_STEPS):
        done = np.abs(f) <= ROOT_TOL_LN
        if not bracketed:
            done &= (x > lo) & (x < hi)
        with np.errstate(invalid="ignore", divide="ignore"):
            off = np.where(rate > 0, np.abs(f) / rate, np.inf)
        out[live[done]], error[live[done]] = x[done], off[done]
        keep = ~done
        if bracketed:
            up = f > 0
            hi = np.where(up, x, hi)
            lo = np.where(up, lo, x)
            keep &= hi - lo > ROOT_TOL_V
            ended = ~keep & ~done
            out[live[ended]], error[live[ended]] = x[ended], np.minimum(off[ended], hi[ended] - lo[ended])
        if not keep.any():
            return out, error
        live, lo, hi, x, f, rate = live[keep], lo[keep], hi[keep], x[keep], f[keep], rate[keep]
        e = e.take(keep)
        with np.errstate(invalid="ignore", divide="ignore", over="ignore"):
            step = x - f / rate
        if bracketed:
            # bisection where Newton leaves the bracket or meets a flat or infinite slope
            x = np.where((step > lo) & (step < hi), step, 0.5 * (lo + hi))
        else:
            x = np.clip(np.where(np.isfinite(step), step, x), lo, hi)
        f, rate = _net(pairs, e, x)
    if bracketed:
        out[live], error[live] = x, hi - lo
    return out, error


def _scalar_net(pairs: PairStack, e: _Elements, vo: np.ndarray) -> np.ndarray:
    """ln In - ln Ip at Vo as sizing.solve_spans computes it: the log of each current."""
    up, down = vo - e.vn, e.vp - vo
    with np.errstate(divide="ignore", invalid="ignore"):
        return np.log(pairs.n.current(e.body_n, up, up)) - np.log(pairs.p.current(e.body_p, down, down))


def _replay(pairs: PairStack, e: _Elements, root: np.ndarray, error: np.ndarray) -> np.ndarray:
    """sizing.solve_spans' own answer about each root: its grid cell, then its 30 bisection steps.

    Each sign the scalar solve reads is read from the root, where the point lies
    clear of it (REPLAY_CLEARANCE times the root's error, or 1e-13 V), else from
    the scalar's ln In - ln Ip there. So the answer depends on the element alone,
    not on the path to its root, and is the scalar's. NaN where the scalar's grid
    holds no sign change after all."""
    clearance = REPLAY_CLEARANCE * np.where(np.isfinite(error), error, np.inf) + 1e-13

    def rising(points):
        up = points > root
        near = np.flatnonzero(np.abs(points - root) <= clearance)
        if near.size:
            up[near] = _scalar_net(pairs, e.take(near), points[near]) > 0
        return up

    last = len(VO_FRACTIONS) - 2
    with np.errstate(invalid="ignore"):
        m = np.clip(np.floor((root - e.vn) / e.span * (len(VO_FRACTIONS) - 1)) + 1, 1, last).astype(np.intp)
    for _ in range(2):
        # the first grid point where the net current rises past zero
        m = np.where((m > 1) & rising(e.vn + VO_FRACTIONS[np.maximum(m - 1, 1)] * e.span), m - 1, m)
        m = np.where((m < last) & ~rising(e.vn + VO_FRACTIONS[m] * e.span), m + 1, m)
    below = e.vn + VO_FRACTIONS[np.maximum(m - 1, 1)] * e.span
    valid = (m > 1) & rising(e.vn + VO_FRACTIONS[m] * e.span) & ~rising(below)
    lo = e.vn + VO_FRACTIONS[m - 1] * e.span
    hi = e.vn + VO_FRACTIONS[m] * e.span
    for _ in range(REPLAY_STEPS):
        mid = (lo + hi) / 2
        up = rising(mid)
        hi = np.where(up, mid, hi)
        lo = np.where(up, lo, mid)
    return np.where(valid, (lo + hi) / 2, np.nan)


def _solve(pairs: PairStack, e: _Elements, guess: np.ndarray | None = None, exact: bool = True):
    """Vo, In and g_out of each element; NaN where the scalar solve's grid holds no sign change.

    With a guess of Vo, Newton steps from there first: a zero strictly inside the scalar grid's ends is
    the one root of a rising net current, and the grid's ends straddle it. The rest are bracketed."""
    count = len(e.span)
    vo = np.full(count, np.nan)
    if not count:
        return vo, vo.copy(), vo.copy()
    lo = e.vn + VO_FRACTIONS[1] * e.span
    hi = e.vn + VO_FRACTIONS[-2] * e.span
    rest = np.arange(count)
    if guess is not None:
        start = np.clip(np.where(np.isfinite(guess), guess, 0.5 * (lo + hi)), lo, hi)
        f, rate = _net(pairs, e, start)
        vo, error = _root(pairs, e, lo, hi, start, f, rate, False)
        rest = np.flatnonzero(np.isnan(vo))
    else:
        error = np.full(count, np.nan)
    if rest.size:
        inner = e.take(rest)
        f_lo, rate_lo = _net(pairs, inner, lo[rest])
        f_hi, rate_hi = _net(pairs, inner, hi[rest])
        good = (f_lo < 0) & (f_hi > 0)
        with np.errstate(invalid="ignore", divide="ignore"):
            start = lo[rest] - f_lo * (hi[rest] - lo[rest]) / (f_hi - f_lo)
        start = np.where((start > lo[rest]) & (start < hi[rest]), start, 0.5 * (lo[rest] + hi[rest]))[good]
        inner = inner.take(good)
        f, rate = _net(pairs, inner, start)
        vo[rest[good]], error[rest[good]] = _root(pairs, inner, lo[rest][good], hi[rest][good], start, f, rate,
                                                  True)
    i_n = np.full(count, np.nan)
    g = np.full(count, np.nan)
    good = np.flatnonzero(np.isfinite(vo))
    inner = e.take(good)
    v0 = _replay(pairs, inner, vo[good], error[good]) if exact else vo[good]
    vo[good] = v0
    good, inner, v0 = good[np.isfinite(v0)], inner.take(np.isfinite(v0)), v0[np.isfinite(v0)]
    step = 1e-4 * inner.span
    _, above = _net_current(pairs, inner, v0 + step)
    _, below = _net_current(pairs, inner, v0 - step)
    current, _ = _net_current(pairs, inner, v0)
    i_n[good], g[good] = current, (above - below) / (2 * step)
    return vo, i_n, g


def solve_spans(pairs: PairStack, tie: str, spans_v, ut_v: float, vdd_v: float = 1.0, guess_v=None,
                exact: bool = True):
    """Vo, In and g_out of every pair at each span, arrays of shape (pairs, spans): sizing.solve_spans for
    many pairs at once. spans_v is one row of spans for every pair, or a row a pair. NaN where there is no
    bias point; a span whose queries leave the tables' axes is refused (tables.OutsideAxes).

    Every COARSE_EVERY-th span of a row (and its last) is bracketed first; each span between starts from
    Vo interpolated between its two. With guess_v (Vo at each span, or NaN), every span starts there.
    Without exact, Vo is the Newton root itself (within 1e-13 in ln In - ln Ip), not the scalar grid's
    bisection replayed about it: a few ulp apart, and a quarter of the work."""
    span = np.asarray(spans_v, dtype=float)
    count = len(pairs)
    if span.ndim == 1:
        span = np.broadcast_to(span, (count, len(span)))
    if span.ndim != 2 or span.shape[0] != count:
        raise ValueError(f"spans must be of shape (spans,) or ({count}, spans), got {np.shape(spans_v)}")
    width = span.shape[1]
    rows = np.repeat(np.arange(count), width)
    e = _elements(pairs, tie, np.ascontiguousarray(span).ravel(), rows, vdd_v)
    if guess_v is not None:
        guess = np.broadcast_to(np.asarray(guess_v, dtype=float), span.shape).ravel()
        return tuple(a.reshape(span.shape) for a in _solve(pairs, e, guess, exact))
    columns = np.arange(width)
    coarse = np.zeros(width, dtype=bool)
    coarse[::COARSE_EVERY] = True
    coarse[-1:] = True
    at_coarse = coarse[np.tile(columns, count)]
    out = tuple(np.full(count * width, np.nan) for _ in range(3))
    first = np.flatnonzero(at_coarse)
    for whole, part in zip(out, _solve(pairs, e.take(first), exact=exact)):
        whole[first] = part
    rest = np.flatnonzero(~at_coarse)
    if rest.size:
        vo = out[0].reshape(count, width)
        left = (columns // COARSE_EVERY) * COARSE_EVERY
        right = np.minimum(left + COARSE_EVERY, width - 1)
        share = (columns - left) / np.maximum(right - left, 1)
        guess = (vo[:, left] + share * (vo[:, right] - vo[:, left])).ravel()[rest]
        for whole, part in zip(out, _solve(pairs, e.take(rest), guess, exact)):
            whole[rest] = part
    return tuple(a.reshape(span.shape) for a in out)


@dataclass
class Points:
    """Span points of many candidates (sizing.SpanPoint in arrays); valid is False where the point has none."""
    span: np.ndarray
    vo: np.ndarray
    i_n: np.ndarray
    g: np.ndarray
    fc: np.ndarray
    headroom: np.ndarray
    valid: np.ndarray

    def at(self, sel) -> "Points":
        return Points(*(getattr(self, name)[sel] for name in Points.__dataclass_fields__))

    def put(self, sel, other: "Points") -> None:
        for name in Points.__dataclass_fields__:
            getattr(self, name)[sel] = getattr(other, name)


def points(pairs: PairStack, tie: str, spans_v: np.ndarray, ut_v: float, ctot_f: np.ndarray,
            guess_v=None, exact: bool = True) -> Points:
    """sizing.solve_many's points at a row of spans a candidate (shape (candidates, spans)), flattened; exact as
    solve_spans takes it."""
    vo, i_n, g = (a.ravel() for a in solve_spans(pairs, tie, spans_v, ut_v, guess_v=guess_v, exact=exact))
    span = np.ascontiguousarray(spans_v).ravel()
    fc = g / np.repeat(2 * math.pi * ctot_f, spans_v.shape[1])
    with np.errstate(invalid="ignore"):
        valid = np.isfinite(vo) & np.isfinite(fc) & (fc > 0) & (i_n > 0)
    vn, vp, _, _ = rails(tie, span)
    return Points(span, vo, i_n, g, fc, np.minimum(vo - vn, vp - vo) / ut_v, valid)


def local_kappa(stack: _Stack, vgs: np.ndarray, vsb: np.ndarray, ut_v: float, step_v: float,
                drain_v: float) -> np.ndarray:
    """DeviceTable.local_kappa at each row's bias point (a table a row): Ut dln(I)/dVgs at Vds drain_v, a
    central difference of step_v either side."""
    step = step_v
    if vgs.size and not (stack.vgs[0] <= (vgs - step).min() and (vgs + step).max() <= stack.vgs[-1]):
        raise tables.OutsideAxes(f"a local kappa's Vgs, 2 mV either side, leaves the table's {stack.vgs[0]:g} to "
                                 f"{stack.vgs[-1]:g} V")
    body = stack.body(stack.table, vsb)
    drain = np.full(vgs.shape, drain_v)
    up = stack.current(body, vgs + step, drain)
    down = stack.current(body, vgs - step, drain)
    return ut_v * (np.log(up) - np.log(down)) / (2 * step)

"""Tuning of a filter bank: each channel's span at every corner, from the sizing's own law.

    peak-range tune DESIGN --fc-list FILE [--out CSV] [--kit sky130A] [--quiet]
    python3 -m peak_range.tune DESIGN --fc-list FILE [--out CSV] [--quiet]
    python3 -m peak_range.tune bench DESIGN --fc-list FILE --netlist NETLIST --work DIR [--out CSV]

DESIGN is a design record (peak_range.layout.gmc_integrator.read_design):
its body tie, MN and MP (finger W, L, fingers, on the characterisation grid) and the MiM's
sides. FILE holds one corner frequency a line, in Hz, with the SI prefixes of
sizing.parse_si (200, 1.5k); a `#` starts a comment and a line that is only a comment is
skipped. A blank or garbled line, an fc at or below 0 Hz and a file with no channel are
errors that name the file and the line.

At each of the specification's corners the pair is solved as sizing.evaluate solves it: the
device tables of the process data (peak_range.process_data), Ctot the MiM at the corner's
passive corner plus each device's cgg and cdd, sizing.solve_spans's law (batch.solve_spans) on the sizing's span grid
inside the tables, up to the supply (1.0 V), fc = g_out/(2 pi Ctot). The floor is fc at the
floor span, the first span with 4 Ut of headroom on each device (spans.headroom_floor, then
sizing.refine_floor); the top is fc at 1.0 V. A channel's span is the first crossing of its
fc from the floor span upward (spans.span_for_fc), refined by sizing.refine_1khz until fc is
within 0.5% of the channel's. Isum is 2 In there.

The channels are solved together, in arrays: the grid in one solve; the floor's fine spans and every
channel's first span in a second (the first spans read from the grid above the floor's bracket, and
solved again where the floor moves them); then the bisection of the channels still open, four steps
ahead both ways in each further solve. Each channel stops where refine_1khz stops, at the same span.
The command prints its progress on stderr (corners done of the total, every five corners), and
nothing of it with --quiet.

A channel under the floor is flagged below_floor, one over the top above_top, and one whose
refinement misses 0.5% not_converged; its span, Isum and headroom are left empty, never
clamped to an end, and the terminal counts the flags per corner.

`bench` tunes the bank with the tool, then a few of its channels at a few corners by ngspice
on the schematic (templates/tune_bisect.sp.j2): the span bisected in log fc, a fixed count of
steps, over [the tool's floor span, 1.0 V], one launch a corner. At each corner it picks, spread
over the bank, channels between the tool's floor and top there, so that something is compared
at every corner; a corner where nothing is compared is a miss. It prints both spans, their
difference in mV, and both CPU times.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import math
import os
import resource
import sys
import time
from dataclasses import dataclass, field

import numpy as np

from peak_range import characterise as ch
from peak_range import batch, laws, physics, spans, spice, study
from peak_range import sizing
from peak_range.layout import gmc_integrator as block
from peak_range.layout import primitives

VDD_V = sizing.VDD_V
TOP_SPAN_V = VDD_V          # no rail above the supply: the top of the tuning is the 1.0 V span
HEADROOM_UT = spans.HEADROOM_UT
FC_TOL = sizing.FC_1KHZ_TOL  # a tuned channel's fc is within 0.5% of its own
FLAGS = ("below_floor", "above_top", "not_converged")
TEMPLATE = os.path.join(os.path.dirname(__file__), "templates", "tune_bisect.sp.j2")

# the bench's defaults
BENCH_CHANNELS_A_CORNER = 5
BENCH_CORNERS = ("tt_27c", "ss_m20c", "fs_85c")
BISECTION_STEPS = 30        # 0.8 V / 2^30 is under 1 nV; ngspice prints 6 digits, 1 uV at 0.5 V
POINTS_PER_DECADE = 50      # the .ac sweep from 1 mHz; 20 or 200 a decade move the span under 1 uV
F_STOP_HZ = 1e8             # the top at 1.0 V is under 1 MHz at every corner (docs/study.md)
BENCH_LIMIT_MV = 5.0        # the tool's span against ngspice's
PROGRESS_CORNERS = 5        # a progress line every 5 corners


class TuneError(ValueError):
    """Bad input: nothing is written."""


# ---- Inputs ---------------------------------------------------------------

def read_fc_list(path: str) -> list[float]:
    """The corner frequencies of a file, one a line, in Hz; every fault names the file and line."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise TuneError(f"no fc list at {path}") from None
    except UnicodeDecodeError:
        raise TuneError(f"fc list {path} is not UTF-8 text") from None
    except OSError as error:
        raise TuneError(f"cannot read the fc list {path}: {error.strerror}") from None
    fcs = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            if line.strip().startswith("#"):
                continue
            raise TuneError(f"{path}, line {number}: blank line; write one corner frequency a line, in Hz")
        try:
            fc_hz = sizing.parse_si(text, "fc")
        except ValueError:  # parse_si raises SizingError, and float() a ValueError on '.' or '1.2.3'
            raise TuneError(f"{path}, line {number}: cannot read {text!r} as a frequency in Hz "
                            "(a number with an SI prefix, e.g. 200 or 1.5k)") from None
        if not fc_hz > 0:
            raise TuneError(f"{path}, line {number}: fc {text} Hz must be above 0 Hz")
        fcs.append(fc_hz)
    if not fcs:
        raise TuneError(f"{path}: no channel; write one corner frequency a line, in Hz")
    return fcs


@dataclass(frozen=True)
class Design:
    """The sizes that the tuning reads from a design record."""
    tie: str
    wn_um: float
    ln_um: float
    fn: int
    wp_um: float
    lp_um: float
    fp: int
    ci_w_um: float
    ci_l_um: float


def design_of(record: dict, path: str = "the design record") -> Design:
    """The tie and sizes of a checked record (read_design), each device on the characterisation grid."""
    design = Design(record["body_tie"], float(record["mn"]["finger_w_um"]), float(record["mn"]["l_um"]),
                    record["mn"]["fingers"], float(record["mp"]["finger_w_um"]), float(record["mp"]["l_um"]),
                    record["mp"]["fingers"], primitives.check_size("ci w_um", record["ci"]["w_um"]),
                    primitives.check_size("ci l_um", record["ci"]["l_um"]))
    for name, value, grid in (("mn finger_w_um", design.wn_um, ch.W_GRID_UM), ("mn l_um", design.ln_um, ch.L_GRID_UM),
                              ("mp finger_w_um", design.wp_um, ch.W_GRID_UM), ("mp l_um", design.lp_um, ch.L_GRID_UM)):
        if value not in grid:
            raise TuneError(f"{path}: {name} {value:g} um is not on the characterisation grid "
                            f"({', '.join(f'{g:g}' for g in grid)} um): the process data has no table for it")
    return design


def read_design(path: str) -> Design:
    try:
        record = block.read_design(path)
        return design_of(record, path)
    except TuneError:
        raise
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TuneError(f"design record {path}: {error}") from None


# ---- The tuning -----------------------------------------------------------

@dataclass
class Channel:
    """One channel at one corner: its span, Isum and headroom, or a flag and all three None."""
    fc_hz: float
    span_v: float | None = None
    isum_a: float | None = None
    headroom_ut: float | None = None
    fc_model_hz: float | None = None   # the law's fc at span_v (within 0.5% of fc_hz)
    flag: str = ""
    note: str = ""


@dataclass
class CornerTuning:
    corner: str
    floor_span_v: float | None
    fc_floor_hz: float | None
    fc_top_hz: float
    channels: list[Channel]
    notes: list[str] = field(default_factory=list)
    ctot_f: float | None = None

    def count(self, flag: str) -> int:
        return sum(c.flag == flag for c in self.channels)


def node_capacitance_f(design: Design, n: sizing.DeviceTable, p: sizing.DeviceTable, corner: str) -> float:
    """Ctot at OUT: the MiM at the corner's passive corner plus each device's cgg and cdd (fingers in)."""
    mim_f = primitives.mim_capacitance_f(design.ci_w_um, design.ci_l_um, ch.PASSIVE[corner])
    return mim_f + n.cgg_f + n.cdd_f + p.cgg_f + p.cdd_f


TREE_DEPTH = 4   # bisection steps solved ahead in one call: 15 spans a channel, both ways at each step


def span_point(solved: batch.Points, k: int) -> sizing.SpanPoint:
    """One point of a solve as solve_at gives it: empty where there is no bias point."""
    if not solved.valid[k]:
        return sizing.SpanPoint(float(solved.span[k]), None, None, None, None, None)
    return sizing.SpanPoint(*(float(getattr(solved, name)[k]) for name in ("span", "vo", "i_n", "g", "fc", "headroom")))


def solve_points(pair: batch.PairStack, tie: str, spans_v, ut_v: float, ctot_f: float) -> batch.Points:
    """The pair at many spans in one vectorised solve (batch.points on a stack of one pair), each Newton root
    taken without the scalar grid's replay: a few ulp from sizing.solve_spans, a quarter of the work."""
    spans_v = np.array(spans_v, dtype=float)
    if not len(spans_v):
        empty = np.zeros(0)
        return batch.Points(spans_v, *(empty for _ in range(5)), np.zeros(0, dtype=bool))
    return batch.points(pair, tie, spans_v[None, :], ut_v, np.array([ctot_f]), exact=False)


class Refinement:
    """sizing.refine_1khz for many channels at once. Each channel open at a span (its node: span, lo, hi, and
    the count of points it has read) asks for the spans it may read next, TREE_DEPTH steps ahead both ways;
    one solve of all of them, and each channel walks its own path, stopping where refine_1khz stops."""

    def __init__(self, targets_hz: np.ndarray, floor: sizing.SpanPoint):
        self.targets_hz = targets_hz
        self.floor = floor
        self.open: dict[int, tuple[tuple[float, float, float], int]] = {}
        self.points: dict[int, sizing.SpanPoint] = {}
        self.notes: dict[int, str] = {}

    def start(self, k: int, span_v: float, lo_v: float, hi_v: float) -> None:
        node = (float(span_v), float(lo_v), float(hi_v))
        if node[0] == self.floor.span_v:
            self._read(k, node, 0, self.floor)
        else:
            self.open[k] = (node, 0)

    def _read(self, k: int, node: tuple, count: int, point: sizing.SpanPoint):
        """refine_1khz at one point: the next node, or None where the channel stops there."""
        span, lo, hi = node
        target = self.targets_hz[k]
        met = point.fc_hz is not None and abs(point.fc_hz / target - 1) <= FC_TOL
        if count == 0 and lo == hi:
            note = ""
        elif count == sizing.BISECTION_STEPS:
            note = "" if met else (f"fc not within 0.5% of {target:g} Hz after {sizing.BISECTION_STEPS} "
                                   "bisection steps")
        elif point.fc_hz is None:
            note = f"no bias point at {point.span_v:.4g} V inside the 1 kHz bracket"
        elif met:
            note = ""
        else:
            lo, hi = (span, hi) if point.fc_hz < target else (lo, span)
            return ((lo + hi) / 2, lo, hi)
        self.points[k], self.notes[k] = point, note
        self.open.pop(k, None)
        return None

    def spans(self) -> tuple[list[float], list[tuple[int, list[tuple], int]]]:
        """Every open channel's next spans, and where each channel's lie in them."""
        out, layout = [], []
        for k, (node, count) in self.open.items():
            # an edge crossing reads its first point only; no channel reads past its 40th step
            depth = 1 if count == 0 and node[1] == node[2] else min(TREE_DEPTH, sizing.BISECTION_STEPS + 1 - count)
            nodes = [node]
            for j in range(2 ** (depth - 1) - 1):
                span, lo, hi = nodes[j]
                nodes += [((span + hi) / 2, span, hi), ((lo + span) / 2, lo, span)]
            layout.append((k, nodes, len(out)))
            out += [span for span, _lo, _hi in nodes]
        return out, layout

    def finish(self, solve) -> None:
        """Solve every open channel's next spans until none is open."""
        while self.open:
            asked, layout = self.spans()
            self.read(solve(asked), layout)

    def read(self, solved: batch.Points, layout) -> None:
        for k, nodes, offset in layout:
            j, count = 0, self.open[k][1]
            while True:
                point = span_point(solved, offset + j)
                after = self._read(k, nodes[j], count, point)
                if after is None:
                    break
                j, count = 2 * j + (1 if point.fc_hz < self.targets_hz[k] else 2), count + 1
                if j >= len(nodes):
                    self.open[k] = (after, count)
                    break


def tune_corner(design: Design, tables: dict, corner: str, temp_c: float, fcs: list[float]) -> CornerTuning:
    """Every channel's span at one corner: sizing.evaluate's pieces, with each channel's fc as the target.
    The grid is one vectorised solve, the floor's fine spans and each channel's first span a second, and each
    further solve takes every channel still open four bisection steps on."""
    ut = physics.ut(physics.kelvin(temp_c))
    tie = design.tie
    try:
        n = tables[(corner, "nfet", design.wn_um, design.ln_um)].fingers(design.fn)
        p = tables[(corner, "pfet", design.wp_um, design.lp_um)].fingers(design.fp)
    except KeyError as missing:
        raise TuneError(f"{corner}: the process data has no device table {missing}") from None
    ctot = node_capacitance_f(design, n, p, corner)
    grid = sizing.span_grid()
    grid = grid[grid <= TOP_SPAN_V]
    inside, left_out = sizing.spans_inside(tie, grid, n, p)
    notes = [left_out] if left_out else []
    span_v = grid[inside]
    if not len(span_v) or span_v[-1] != TOP_SPAN_V:
        raise TuneError(f"{corner}: tie {tie} leaves the {TOP_SPAN_V:g} V span outside the device tables "
                        f"({left_out or 'no span inside'})")

    pair = batch.PairStack.of([(n, p)])

    def solve(spans_v):
        return solve_points(pair, tie, spans_v, ut, ctot)

    on_grid = solve(span_v)
    fc = on_grid.fc
    if not (math.isfinite(fc[-1]) and fc[-1] > 0):
        raise TuneError(f"{corner}: no bias point at {TOP_SPAN_V:g} V: the top of the tuning is unknown")
    fc_top = float(fc[-1])
    crossing = spans.headroom_floor(span_v, on_grid.headroom, HEADROOM_UT)
    if crossing.note:
        notes.append(crossing.note)
    lo, hi = crossing.bracket_v
    fine_v = np.linspace(lo, hi, sizing.FINE_POINTS) if lo != hi else np.array([crossing.span_v])
    targets_hz = np.array(fcs, dtype=float)
    # each channel's first span guessed from the grid above the floor's bracket, solved with the fine spans
    k_hi = int(np.searchsorted(span_v, hi))
    guessed = np.zeros(len(fcs), dtype=bool)
    if k_hi < len(span_v) and on_grid.valid[k_hi]:
        guessed = (targets_hz > fc[k_hi]) & (targets_hz <= fc_top)
        guess = spans.span_for_fcs(span_v, fc, hi, float(fc[k_hi]), targets_hz[guessed])
    else:
        guess = (np.zeros(0),) * 3
    solved = solve(np.concatenate([fine_v, guess[0]]))
    fine = {float(solved.span[k]): span_point(solved, k) for k in range(len(fine_v))}
    floor = sizing.refine_floor(lambda span: fine[span], crossing, lambda spans_v: [fine[s] for s in spans_v])
    if floor.fc_hz is None or floor.headroom_ut < HEADROOM_UT:
        notes.append(f"no span up to {TOP_SPAN_V:g} V gives {HEADROOM_UT:g} Ut on each device: every channel "
                     "is below the floor")
        channels = [Channel(f, flag="below_floor") for f in fcs]
        return CornerTuning(corner, None, None, fc_top, channels, notes, ctot)
    band = (floor.fc_hz <= targets_hz) & (targets_hz <= fc_top)
    first_v, lo_v, hi_v = spans.span_for_fcs(span_v, fc, floor.span_v, floor.fc_hz, targets_hz)
    refinement = Refinement(targets_hz, floor)
    first_guesses = dict(zip(np.flatnonzero(guessed), zip(*guess, range(len(fine_v), len(solved.span)))))
    layout = []
    for k in np.flatnonzero(band):
        refinement.start(k, first_v[k], lo_v[k], hi_v[k])
        if k in first_guesses and first_guesses[k][:3] == (first_v[k], lo_v[k], hi_v[k]) and k in refinement.open:
            layout.append((k, [refinement.open[k][0]], first_guesses[k][3]))
    refinement.read(solved, layout)
    refinement.finish(solve)
    channels = []
    for k, fc_hz in enumerate(fcs):
        if not band[k]:
            channels.append(Channel(fc_hz, flag="below_floor" if fc_hz < floor.fc_hz else "above_top"))
            continue
        point, note = refinement.points[k], refinement.notes[k]
        if note or point.fc_hz is None or abs(point.fc_hz / fc_hz - 1) > FC_TOL:
            channels.append(Channel(fc_hz, flag="not_converged",
                                    note=note or f"fc {point.fc_hz} Hz at {point.span_v:.6g} V"))
            continue
        channels.append(Channel(fc_hz, point.span_v, 2 * point.i_n_a, point.headroom_ut, point.fc_hz))
    return CornerTuning(corner, floor.span_v, floor.fc_hz, fc_top, channels, notes, ctot)


def tune(design: Design, tables: dict, fcs: list[float], corners=ch.CORNERS, progress=None) -> list[CornerTuning]:
    """Every corner's tuning; progress(done, total) after every PROGRESS_CORNERS corners and after the last."""
    out = []
    for corner, _process, temp_c in corners:
        out.append(tune_corner(design, tables, corner, temp_c, fcs))
        if progress and (len(out) % PROGRESS_CORNERS == 0 or len(out) == len(corners)):
            progress(len(out), len(corners))
    return out


def load_process_tables(progress=None) -> dict:
    """The device tables of the process data cache (made on first use, with a progress line unless progress
    says otherwise)."""
    from peak_range import process_data
    folder = process_data.folder(progress=progress)
    found = process_data.paths(folder)
    return sizing.load_tables(found["runs"], found["device_caps"])


# ---- Output ---------------------------------------------------------------

def columns(corners=ch.CORNERS) -> list[str]:
    out = ["channel", "fc_hz"]
    for corner, _process, _temp in corners:
        out += [f"{corner}_span_v", f"{corner}_isum_a", f"{corner}_headroom_ut", f"{corner}_flag"]
    return out


def _cell(value: float | None, digits: int) -> str:
    return "" if value is None else f"{value:.{digits}g}"


def csv_text(fcs: list[float], result: list[CornerTuning], command: str) -> str:
    lines = [f"# Made by `{command}` (peak_range/tune.py); span_v, isum_a and headroom_ut are empty where "
             "flag is below_floor, above_top or not_converged.",
             ",".join(columns([(r.corner, None, None) for r in result]))]
    for k, fc_hz in enumerate(fcs):
        row = [str(k + 1), f"{fc_hz:.9g}"]
        for r in result:
            c = r.channels[k]
            row += [_cell(c.span_v, 7), _cell(c.isum_a, 6), _cell(c.headroom_ut, 5), c.flag]
        lines.append(",".join(row))
    return "\n".join(lines) + "\n"


def _ranges(numbers: list[int]) -> str:
    """[1, 2, 3, 7] -> '1 to 3, 7'."""
    out, start = [], None
    for k, number in enumerate(numbers):
        if start is None:
            start = number
        if k + 1 == len(numbers) or numbers[k + 1] != number + 1:
            out.append(f"{start}" if start == number else f"{start} to {number}")
            start = None
    return ", ".join(out)


def summary_lines(result: list[CornerTuning]) -> list[str]:
    lines = []
    for r in result:
        floor = "none" if r.fc_floor_hz is None else f"{r.fc_floor_hz:.4g} Hz at {r.floor_span_v:.4f} V"
        counts = ", ".join(f"{r.count(flag)} {flag}" for flag in FLAGS)
        tuned = sum(not c.flag for c in r.channels)
        line = f"  {r.corner:8s} floor {floor}, top {r.fc_top_hz:.4g} Hz at {TOP_SPAN_V:g} V: {tuned} tuned, {counts}"
        flagged = {flag: [k + 1 for k, c in enumerate(r.channels) if c.flag == flag] for flag in FLAGS}
        shown = "; ".join(f"{flag} channels {_ranges(numbers)}" for flag, numbers in flagged.items() if numbers)
        lines.append(line + (f" ({shown})" if shown else ""))
        for c in r.channels:
            if c.note:
                lines.append(f"    {r.corner}: {c.fc_hz:g} Hz not converged: {c.note}")
    total = {flag: sum(r.count(flag) for r in result) for flag in FLAGS}
    pairs = sum(len(r.channels) for r in result)
    lines.append(f"flags: {pairs - sum(total.values())} of {pairs} channel-corners tuned; "
                 + ", ".join(f"{count} {flag}" for flag, count in total.items())
                 + " (" + "; ".join(f"{r.corner} {r.count('below_floor')}/{r.count('above_top')}" for r in result)
                 + " below_floor/above_top)")
    return lines


def write_csv(path: str, text: str) -> None:
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    partial = f"{path}.partial"
    with open(partial, "w", encoding="utf-8") as stream:
        stream.write(text)
    os.replace(partial, path)


# ---- The command ----------------------------------------------------------

def _parser(prog: str) -> argparse.ArgumentParser:
    parser = argparse.ArgumentParser(prog=prog, description="Tune a filter bank: each channel's span at every "
                                                            "corner of the specification.")
    parser.add_argument("design", metavar="DESIGN", help="design record (design/gmc_integrator.json)")
    parser.add_argument("--fc-list", required=True, metavar="FILE",
                        help="corner frequencies, one a line, Hz (SI prefixes allowed; # starts a comment)")
    parser.add_argument("--out", metavar="CSV", help="write the CSV here (default: the terminal)")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--quiet", action="store_true", help="no progress lines on stderr")
    return parser


def check_inputs(args) -> tuple[Design, list[float]]:
    try:
        primitives.check_kit(args.kit)
    except ValueError as error:
        raise TuneError(str(error)) from None
    design = read_design(args.design)
    fcs = read_fc_list(args.fc_list)
    if args.out and os.path.isdir(args.out):
        raise TuneError(f"--out {args.out} is a folder; give a CSV file")
    return design, fcs


def main(argv: list[str] | None = None, prog: str = "peak-range tune") -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    args = _parser(prog).parse_args(argv)
    try:
        design, fcs = check_inputs(args)
    except TuneError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2
    def say(text):
        if not args.quiet:
            print(text, file=sys.stderr, flush=True)
    try:
        tables = load_process_tables(say)
        result = tune(design, tables, fcs, progress=lambda done, total: say(f"{prog}: {done} of {total} corners tuned"))
    except (TuneError, RuntimeError, ValueError) as error:  # process data, table readers, the solve
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    text = csv_text(fcs, result, " ".join(["peak-range tune"] + argv))
    terminal = sys.stdout if args.out else sys.stderr
    if args.out:
        write_csv(args.out, text)
    else:
        sys.stdout.write(text)
    print(f"{prog}: {len(fcs)} channels at {len(result)} corners ({design.tie}, MN {design.wn_um:g}/{design.ln_um:g} "
          f"x{design.fn}, MP {design.wp_um:g}/{design.lp_um:g} x{design.fp})", file=terminal)
    for line in summary_lines(result):
        print(line, file=terminal)
    if args.out:
        print(f"wrote {args.out}", file=terminal)
    return 0


# ---- The bench: the tool against ngspice's bisection on the schematic -------

def rail_lines(tie: str) -> dict[str, tuple[float, float, float]]:
    """Each rail of a tie as (a, b, c), rail = a + b span + c (span - k) where span > k, k the well knee's
    span (laws.KNEE_SPAN_V); from laws.rails, checked over the tuning's spans, VSUB at 0. A linear rail has
    c = 0; a tie whose rails take neither shape is refused."""
    knee_v = laws.KNEE_SPAN_V
    below = (knee_v / 2, knee_v)
    above = ((knee_v + TOP_SPAN_V) / 2, TOP_SPAN_V)
    check_v = sorted({*np.linspace(0.01, TOP_SPAN_V, 100), knee_v, *below, *above})
    at = {span: laws.rails(tie, float(span), VDD_V) for span in check_v}
    out = {}
    for name in ("vn", "vp", "vnw"):
        rail = {span: getattr(r, name) for span, r in at.items()}
        b = (rail[below[1]] - rail[below[0]]) / (below[1] - below[0])
        a = rail[below[1]] - b * below[1]
        c = (rail[above[1]] - rail[above[0]]) / (above[1] - above[0]) - b
        for span in check_v:
            if abs(a + b * span + c * max(span - knee_v, 0.0) - rail[span]) > 1e-12:
                raise TuneError(f"tie {tie}: {name} is neither linear in the span nor bent once at the well "
                                f"knee's {knee_v:g} V")
        out[name] = (a, b, c)
    if any(r.vsub != 0.0 for r in at.values()):
        raise TuneError(f"tie {tie} puts VSUB off 0 V; the bench grounds it")
    return out


def rail_expression(a: float, b: float, c: float) -> str:
    """A rail of rail_lines in ngspice's control language, of the vector `span`; every digit kept."""
    text = f"{a!r} + {b!r} * span"
    if c:
        knee = repr(laws.KNEE_SPAN_V)
        text += f" + {c!r} * (span - {knee}) * (span gt {knee})"
    return text


def bisection_deck(models: str, netlist: str, tie: str, corner: str, process: str, temp_c: float,
                   lo_v: float, hi_v: float, channels: list[tuple[int, float]],
                   steps: int = BISECTION_STEPS) -> str:
    if not 0 < lo_v < hi_v <= VDD_V:
        raise TuneError(f"{corner}: the bisection needs 0 < {lo_v} < {hi_v} <= {VDD_V} V")
    if isinstance(steps, bool) or not isinstance(steps, int) or steps < 1:
        raise TuneError(f"the bisection needs a whole count of steps, got {steps!r}")
    return spice.render(TEMPLATE, models=models, netlist=netlist, corner=corner, process=process, temp_c=temp_c,
                        tie=tie, gmin_s=f"{spice.GMIN_S:g}", rails_hi=laws.rails(tie, hi_v, VDD_V),
                        rail={k: rail_expression(*abc) for k, abc in rail_lines(tie).items()},
                        lo_v=f"{lo_v:.9g}", hi_v=f"{hi_v:.9g}", steps=steps, points_per_decade=POINTS_PER_DECADE,
                        f_stop_hz=f"{F_STOP_HZ:g}",
                        channels=[{"number": k, "fc_hz": f"{f:.9g}"} for k, f in channels])


NGSPICE_FLAG = {-1: "below_floor", 0: "", 1: "above_top"}


def bisect_corner(record: dict, netlist_text: str, corner: str, process: str, temp_c: float, lo_v: float,
                  channels: list[tuple[int, float]], work: str, steps: int = BISECTION_STEPS) -> dict:
    """One ngspice launch: each channel's span by bisection over [lo_v, 1.0 V]; {channel: (span, fc, flag)}."""
    folder = os.path.abspath(os.path.join(work, corner))
    os.makedirs(folder, exist_ok=True)
    models = spice.write_models(folder, process, ch.PASSIVE[corner])
    netlist = os.path.join(folder, "gmc_integrator.spice")
    with open(netlist, "w", encoding="utf-8") as stream:
        stream.write(study.sized_netlist(netlist_text, record))
    deck = bisection_deck(models, netlist, record["body_tie"], corner, process, temp_c, lo_v, TOP_SPAN_V,
                          channels, steps)
    run = spice.run(deck, folder, "tune_bisect")
    out = {"lo_fc_hz": run.value("lo_fc_hz"), "hi_fc_hz": run.value("hi_fc_hz"), "channels": {}}
    for number, _fc in channels:
        code = int(run.value(f"ch{number}_flag"))
        flag = NGSPICE_FLAG[code]
        out["channels"][number] = (None if flag else run.value(f"ch{number}_span_v"),
                                   None if flag else run.value(f"ch{number}_fc_hz"), flag)
    return out


def children_cpu_s() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pick_channels(fcs: list[float], floor_hz: float | None, top_hz: float, count: int) -> list[int]:
    """Up to count channel numbers (from 1) spread evenly over those strictly between the floor and the top:
    the first, the last and the rest between; none where no channel lies there."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise TuneError(f"the bench needs a whole count of channels a corner, got {count!r}")
    if floor_hz is None:
        return []
    inside = [k for k, fc_hz in enumerate(fcs, start=1) if floor_hz < fc_hz < top_hz]
    if len(inside) <= count:
        return inside
    if count == 1:
        return [inside[len(inside) // 2]]
    return sorted({inside[round(i * (len(inside) - 1) / (count - 1))] for i in range(count)})


def bench_picks(fcs: list[float], result: list[CornerTuning], corners, count: int) -> dict[str, list[int]]:
    """Each bench corner's channels, picked against the tool's own floor and top at that corner."""
    tuned = {r.corner: r for r in result}
    return {corner: pick_channels(fcs, tuned[corner].fc_floor_hz, tuned[corner].fc_top_hz, count)
            for corner in corners}


def bench(design_path: str, fc_list: str, netlist_path: str, work: str, out: str | None,
          per_corner: int = BENCH_CHANNELS_A_CORNER, corners=BENCH_CORNERS, steps: int = BISECTION_STEPS,
          tables: dict | None = None, command: str = "") -> dict:
    """The bank by the tool at every corner, then a few channel-corner pairs by ngspice; both spans and CPU times."""
    design = read_design(design_path)
    record = block.read_design(design_path)
    fcs = read_fc_list(fc_list)
    if isinstance(per_corner, bool) or not isinstance(per_corner, int) or per_corner < 1:
        raise TuneError(f"the bench needs a whole count of channels a corner, got {per_corner!r}")
    by_name = {c[0]: c for c in ch.CORNERS}
    for corner in corners:
        if corner not in by_name:
            raise TuneError(f"unknown corner {corner!r}: one of {', '.join(by_name)}")
    try:
        with open(netlist_path, encoding="utf-8") as stream:
            netlist_text = stream.read()
    except OSError:
        raise TuneError(f"no netlist at {netlist_path}: run `make netlist`") from None
    start = time.process_time()
    tables = tables if tables is not None else load_process_tables()
    load_cpu = time.process_time() - start
    start = time.process_time()
    result = tune(design, tables, fcs)
    tune_cpu = time.process_time() - start
    if out:
        write_csv(out, csv_text(fcs, result, command or "peak-range tune (bench)"))
    tuned = {r.corner: r for r in result}
    jobs = []
    for corner in corners:
        r = tuned[corner]
        if r.floor_span_v is None:
            raise TuneError(f"{corner}: the tool has no floor span to start the bisection from")
        jobs.append((corner, by_name[corner][1], by_name[corner][2], r.floor_span_v))
    picks = bench_picks(fcs, result, corners, per_corner)
    before = children_cpu_s()
    start_wall = time.perf_counter()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = {corner: pool.submit(bisect_corner, record, netlist_text, corner, process, temp_c, lo_v,
                                       [(k, fcs[k - 1]) for k in picks[corner]], work, steps)
                   for corner, process, temp_c, lo_v in jobs}
        measured = {corner: future.result() for corner, future in futures.items()}
    spice_cpu = children_cpu_s() - before
    spice_wall = time.perf_counter() - start_wall
    rows = []
    for corner in corners:
        for number in picks[corner]:
            tool = tuned[corner].channels[number - 1]
            span, fc_sim, flag = measured[corner]["channels"][number]
            diff_mv = None if tool.span_v is None or span is None else (tool.span_v - span) * 1e3
            rows.append({"corner": corner, "channel": number, "fc_hz": fcs[number - 1], "tool_span_v": tool.span_v,
                         "tool_flag": tool.flag, "spice_span_v": span, "spice_fc_hz": fc_sim, "spice_flag": flag,
                         "diff_mv": diff_mv})
    return {"rows": rows, "result": result, "measured": measured, "load_cpu_s": load_cpu, "tune_cpu_s": tune_cpu,
            "spice_cpu_s": spice_cpu, "spice_wall_s": spice_wall, "channels": len(fcs), "corners": len(result),
            "launches": len(jobs), "pairs": len(rows), "steps": steps, "bench_corners": list(corners),
            "picks": picks}


def bench_lines(report: dict) -> list[str]:
    lines = [f"{'corner':8s} {'ch':>3s} {'fc_hz':>9s} {'tool_span_v':>12s} {'ngspice_span_v':>14s} {'diff_mv':>8s} "
             f"{'ngspice_fc_hz':>13s}  flags (tool / ngspice)"]
    for row in report["rows"]:
        def shown(value, spec, width):
            sign, spec = ("+", spec[1:]) if spec.startswith("+") else ("", spec)
            return f"{'-':>{width}s}" if value is None else f"{value:{sign}{width}{spec}}"
        mark = ""
        if row["tool_flag"] != row["spice_flag"]:
            mark = "  FLAGS DIFFER"
        elif row["diff_mv"] is not None and abs(row["diff_mv"]) > BENCH_LIMIT_MV:
            mark = f"  past {BENCH_LIMIT_MV:g} mV"
        lines.append(f"{row['corner']:8s} {row['channel']:3d} {row['fc_hz']:9.1f} {shown(row['tool_span_v'], '.6f', 12)} "
                     f"{shown(row['spice_span_v'], '.6f', 14)} {shown(row['diff_mv'], '+.3f', 8)} "
                     f"{shown(row['spice_fc_hz'], '.1f', 13)}  {row['tool_flag'] or 'tuned'} / "
                     f"{row['spice_flag'] or 'tuned'}{mark}")
    for corner, m in report["measured"].items():
        r = next(x for x in report["result"] if x.corner == corner)
        picked = report["picks"][corner]
        lines.append(f"{corner}: channels {', '.join(map(str, picked)) or 'none'} picked between the tool's floor "
                     f"and top there")
        lines.append(f"{corner}: fc at the tool's floor span {r.floor_span_v:.4f} V: tool {r.fc_floor_hz:.5g} Hz, "
                     f"ngspice {m['lo_fc_hz']:.5g} Hz; at {TOP_SPAN_V:g} V: tool {r.fc_top_hz:.5g} Hz, "
                     f"ngspice {m['hi_fc_hz']:.5g} Hz")
    tool_cpu = report["tune_cpu_s"]
    spice_cpu = report["spice_cpu_s"]
    bank = report["channels"] * report["corners"]
    tuned = sum(not c.flag for r in report["result"] for c in r.channels)
    bisected = sum(not row["spice_flag"] for row in report["rows"])
    lines += [
        f"tool CPU: {tool_cpu:.2f} s for the bank ({report['channels']} channels x {report['corners']} corners, "
        f"{tuned} tuned; {1e3 * tool_cpu / bank:.2f} ms a channel-corner); reading the process data's tables "
        f"{report['load_cpu_s']:.2f} s more",
        f"ngspice CPU: {spice_cpu:.2f} s for {report['pairs']} channel-corners, {bisected} of them bisected "
        f"({report['launches']} launches, models loaded once a launch, {report['steps']} steps a channel; "
        f"{report['spice_wall_s']:.1f} s wall); {1e3 * spice_cpu / report['pairs']:.1f} ms a channel-corner"
        + (f", {1e3 * spice_cpu / bisected:.1f} ms a bisected one" if bisected else ""),
        f"CPU ratio ngspice / tool: {spice_cpu / tool_cpu:.3g} as run ({report['pairs']} channel-corners against "
        f"{bank}); "
        f"{(spice_cpu / report['pairs']) / (tool_cpu / bank):.3g} a channel-corner",
    ]
    return lines


def bench_misses(report: dict) -> list[dict]:
    """Each channel-corner past the limit or flagged differently, and each bench corner where nothing was
    compared: {corner, channel (None for a corner), reason}."""
    misses = []
    for row in report["rows"]:
        if row["tool_flag"] != row["spice_flag"]:
            reason = f"flags differ: tool {row['tool_flag'] or 'tuned'}, ngspice {row['spice_flag'] or 'tuned'}"
        elif row["diff_mv"] is not None and abs(row["diff_mv"]) > BENCH_LIMIT_MV:
            reason = f"spans differ by {row['diff_mv']:+.3f} mV, past {BENCH_LIMIT_MV:g} mV"
        else:
            continue
        misses.append({"corner": row["corner"], "channel": row["channel"], "reason": reason})
    for corner in report["bench_corners"]:
        rows = [row for row in report["rows"] if row["corner"] == corner]
        compared = [row for row in rows if row["diff_mv"] is not None]
        if not compared:
            why = (f"{len(rows)} channel{'s' * (len(rows) > 1)} picked, none tuned by both" if rows
                   else "no channel of the bank lies between the tool's floor and top there")
            misses.append({"corner": corner, "channel": None, "reason": f"nothing compared at {corner}: {why}"})
    return misses


def bench_main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.tune bench",
                                     description="The tool's tuning against ngspice's bisection on the schematic.")
    parser.add_argument("design", metavar="DESIGN")
    parser.add_argument("--fc-list", required=True, metavar="FILE")
    parser.add_argument("--netlist", default=study.NETLIST)
    parser.add_argument("--work", default="build/tune")
    parser.add_argument("--out", metavar="CSV", help="also write the tool's CSV of the bank here")
    parser.add_argument("--per-corner", type=int, default=BENCH_CHANNELS_A_CORNER,
                        help="channels picked at each corner between the tool's floor and top there")
    parser.add_argument("--corners", default=",".join(BENCH_CORNERS))
    parser.add_argument("--steps", type=int, default=BISECTION_STEPS)
    args = parser.parse_args(argv)
    prog = "peak-range tune bench"
    try:
        report = bench(args.design, args.fc_list, args.netlist, args.work, args.out, args.per_corner,
                       tuple(args.corners.split(",")), args.steps,
                       command=" ".join(["python3 -m peak_range.tune bench"] + argv))
    except TuneError as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 2
    except (RuntimeError, ValueError) as error:
        print(f"{prog}: error: {error}", file=sys.stderr)
        return 1
    for line in summary_lines(report["result"]):
        print(line)
    if args.out:
        print(f"wrote {args.out}")
    for line in bench_lines(report):
        print(line)
    misses = bench_misses(report)
    for miss in misses:
        print(f"MISSED {miss['corner']}" + (f" channel {miss['channel']}" if miss["channel"] else "")
              + f": {miss['reason']}")
    if misses:
        print(f"{len(misses)} misses over {len(report['rows'])} channel-corners at {len(report['bench_corners'])} "
              f"corners: past {BENCH_LIMIT_MV:g} mV, flags that differ or nothing compared")
        return 1
    print(f"every channel-corner within {BENCH_LIMIT_MV:g} mV, flags alike, something compared at every corner")
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] == ["bench"]:
        sys.exit(bench_main(sys.argv[2:]))
    sys.exit(main(sys.argv[1:], prog="python3 -m peak_range.tune"))

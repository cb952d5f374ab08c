"""The signoff benches of gmc_integrator, in command form: `python3 -m peak_range.benches ac|noise|dc|sine`.

signoff runs each bench once a corner and a mismatch sample, from the project's root,
with SIGNOFF_HEADER (its models, seed, options and temperature), SIGNOFF_NETLIST
(the netlist under test: the extracted one in a full run), SIGNOFF_DIR (the run
folder) and SIGNOFF_CORNER set. Each bench renders its deck template from
benches/NAME.sp, runs ngspice once in SIGNOFF_DIR with one thread (every search
inside that launch's .control script), reads what the deck wrote, and prints
`name = number` lines. A failed simulation or a missing line exits non-zero;
a design miss is a printed figure.

The tool's predictions (row 5) come from the design record and the process
data of the corner named by SIGNOFF_CORNER (peak_range.sizing.predict_at),
never from the netlist under test: the half-area MiM fault changes the netlist
and not the record, so the measured fc moves and the prediction does not.
A corner that the process data does not name (the crossings of
signoff/gmc_integrator_crossings.toml) reads the tables of its process and
temperature (SIGNOFF_PROCESS, SIGNOFF_TEMP), its rails at SIGNOFF_VDD, and its
MiM corner from the models in SIGNOFF_HEADER. The process data is
build/process_data (`make process-data`), or the folder named by
PEAK_RANGE_PROCESS_DATA. Where a span lies past the tables (a floor
or a 1 kHz span read at 1.8 V), the measured figures print and the tool's
prediction there is a note; a row-5 figure then names the point it leaves out.
"""

from __future__ import annotations

import dataclasses
import math
import os
import re
import resource
import sys

import numpy as np

from peak_range import characterise as ch
from peak_range import distortion, laws, physics, process_data, ratios, sine, sizing, spec, spice
from peak_range.layout import gmc_integrator as block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = ("ac", "noise", "dc", "sine")
DESIGN = os.path.join(ROOT, "design", "gmc_integrator.json")
PROCESS_DATA = os.path.join(ROOT, "build", "process_data")
# the ac sweep and the searches
F_START_HZ, F_STOP_HZ, POINTS_PER_DECADE = 1e-3, 10e6, 20
SPAN_MIN_V, SPAN_MAX_V = 1e-3, 1.8
SEARCH_STEPS = 40
HEADROOM_UT = 4.0
READ_FC_HZ = 1e3
NOISE_BAND_HZ = (1.0, 1e5)
# Refuse a response whose log-log slope between its first two points exceeds this: a single pole at
# 15 mHz has that slope at 1 mHz and reads 0.45% high, inside the 1 kHz search's 0.5% (2 mHz reads 22%).
FLAT_SLOPE = 5e-3
FC_POINTS = (("floor", "floor span"), ("khz", "1 kHz span"), ("top", "1.0 V span"))


class BenchError(RuntimeError):
    """The bench cannot give its figures: a failed run, a missing line or file, a corner without tables."""


def fc_from_response(freq_hz, mag) -> float:
    """Where |v| first falls 3 dB below its value at the sweep's first point, interpolated in log-log."""
    freq = np.asarray(freq_hz, dtype=float)
    mag = np.asarray(mag, dtype=float)
    if freq.ndim != 1 or freq.shape != mag.shape or len(freq) < 2:
        raise BenchError("a response needs matching frequency and magnitude columns of two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(mag)) and np.all(freq > 0) and np.all(mag > 0)):
        raise BenchError("a response holds a value that is not finite and positive")
    if np.any(np.diff(freq) <= 0):
        raise BenchError("a response's frequencies must rise")
    slope = math.log(mag[1] / mag[0]) / math.log(freq[1] / freq[0])
    if abs(slope) > FLAT_SLOPE:
        raise BenchError(f"the response has not flattened at {freq[0]:g} Hz (log-log slope {slope:.3g} to the next "
                         f"point, past {FLAT_SLOPE:g}): a pole this near the sweep's start reads fc high")
    target = mag[0] / math.sqrt(2)
    below = np.flatnonzero(mag < target)
    if not len(below):
        raise BenchError(f"the response never falls 3 dB below its {freq[0]:g} Hz value up to {freq[-1]:g} Hz")
    k = int(below[0])
    if k == 0:
        raise BenchError("the response starts below its own reference")
    # A cubic in log-log through the four points about the crossing (fewer at the sweep's ends), then
    # bisection between the two that bracket it: a straight line there reads a single pole 0.15% off.
    lo_i, hi_i = max(0, k - 2), min(len(freq), k + 2)
    x, y = np.log(freq[lo_i:hi_i]), np.log(mag[lo_i:hi_i])
    poly = np.polyfit(x - x[0], y, min(3, len(x) - 1))
    goal = math.log(target)
    a_x, b_x = math.log(freq[k - 1]) - x[0], math.log(freq[k]) - x[0]
    for _ in range(60):
        mid = (a_x + b_x) / 2
        if np.polyval(poly, mid) > goal:
            a_x = mid
        else:
            b_x = mid
    return float(math.exp(x[0] + (a_x + b_x) / 2))


def read_wrdata(path: str) -> np.ndarray:
    """The numbers of a `wrdata` file (single scale, vector names on the first line); a missing file or a
    cell that is not a number raises BenchError."""
    if not os.path.isfile(path):
        raise BenchError(f"ngspice wrote no {path}")
    try:
        return np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as why:
        raise BenchError(f"{path} is not a table of numbers ({why})") from None


def read_response(folder: str, name: str) -> float:
    """fc from a deck's `wrdata ac_NAME.txt mag` file (single scale, vector names)."""
    path = os.path.join(folder, f"ac_{name}.txt")
    data = read_wrdata(path)
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise BenchError(f"{path}: expected two columns (frequency, magnitude), found {data.shape[1]}")
    return fc_from_response(data[:, 0], data[:, 1])


def value(values: dict, name: str) -> float:
    if name not in values:
        raise BenchError(f"ngspice printed no {name}")
    number = values[name]
    if not math.isfinite(number):
        raise BenchError(f"ngspice printed {name} = {number}")
    return number


def environment() -> dict:
    """The run's settings from signoff's environment; a missing one is an error."""
    found = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise BenchError(f"{key} is not set: run the bench through signoff (signoff sim or signoff run)")
        found[key] = os.environ[key]
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[key]):
            raise BenchError(f"{key} names no file: {found[key]}")
    name = found["SIGNOFF_CORNER"]
    if name in ch.PASSIVE:
        corner = spec_corner(name)
        if os.environ.get("SIGNOFF_VDD"):
            corner = dataclasses.replace(corner, vdd_v=_number("SIGNOFF_VDD"))
    else:
        missing = [key for key in ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD") if not os.environ.get(key)]
        if missing:
            raise BenchError(f"corner {name!r} is not one of the process data's ({', '.join(ch.PASSIVE)}), and "
                             f"{' and '.join(missing)} not set to read it as a crossing corner")
        corner = spec.Corner(name, os.environ["SIGNOFF_PROCESS"], _number("SIGNOFF_TEMP"), _number("SIGNOFF_VDD"),
                             header_passive(found["SIGNOFF_HEADER"]))
        tables_corner(corner)
    found["corner"] = corner
    found["process"], found["temp_c"], found["vdd_v"] = corner.process, corner.temp_c, corner.vdd_v
    return found


def _number(key: str) -> float:
    try:
        number = float(os.environ[key])
    except ValueError:
        raise BenchError(f"{key} is not a number: {os.environ[key]!r}") from None
    if not math.isfinite(number):
        raise BenchError(f"{key} is {number}")
    return number


# the MiM corner of signoff's header: the kit's section written out, its passive corner swapped in
CAP_LINE = re.compile(r"""^\s*\.(?:include|lib)\s+["']?\S*?parameters_cap_(\w+)\.spice""", re.M)


def header_passive(path: str) -> str:
    """The MiM corner that a header's models load ("nom" read as typ): one parameters_cap file, or an error.

    signoff's environment names the corner's process, vdd and temperature but
    not its passive corner, so it is read from the models that the run loads.
    """
    try:
        with open(path, encoding="utf-8") as stream:
            found = sorted(set(CAP_LINE.findall(stream.read())))
    except OSError as why:
        raise BenchError(f"header {path}: {why}") from None
    if len(found) != 1:
        raise BenchError(f"header {path}: expected the models of one MiM corner (parameters_cap_*.spice), "
                         f"found {len(found)}{': ' + ', '.join(found) if found else ''}")
    passive = {"nom": "typ"}.get(found[0], found[0])
    if passive not in spice.PASSIVE_CORNERS:
        raise BenchError(f"header {path}: unknown MiM corner {found[0]!r}")
    return passive


def spec_corner(name: str) -> spec.Corner:
    """One of the corners that the process data is made at, by name."""
    for corner in ch.SPEC_CORNERS:
        if corner.name == name:
            return corner
    raise BenchError(f"corner {name!r} is not one of the process data's: {', '.join(ch.PASSIVE)}")


def tables_corner(corner: spec.Corner) -> str:
    """The process data's corner of the same process and temperature, whose device tables a corner reads."""
    for name, process, temp_c in ch.CORNERS:
        if process == corner.process and temp_c == corner.temp_c:
            return name
    raise BenchError(f"corner {corner.name}: the process data has no tables at {corner.process} and "
                     f"{corner.temp_c:g} C (its corners: {', '.join(ch.PASSIVE)})")


class Tool:
    """The tool's side of row 5: the design record and one corner's process data.

    A crossing corner, one the process data does not name, reads the device
    tables of the process data's corner with its process and temperature, and
    puts its own MiM corner in Ctot and its own vdd in the rails.
    """

    def __init__(self, corner: str | spec.Corner, design_path: str = DESIGN, data_folder: str | None = None):
        if isinstance(corner, str):
            corner = spec_corner(corner)
        self.corner = corner.name
        self.tables_corner = tables_corner(corner)
        self.passive = corner.passive
        self.vdd_v = corner.vdd_v
        try:
            self.record = block.read_design(design_path)
        except (OSError, ValueError) as why:
            raise BenchError(f"design record {design_path}: {why}") from None
        self.candidate = sizing.candidate_of(design_path)
        folder = data_folder or os.environ.get("PEAK_RANGE_PROCESS_DATA") or PROCESS_DATA
        try:
            found = process_data.paths(folder)
        except process_data.ProcessDataError as why:
            raise BenchError(f"{why}: run `make process-data`") from None
        self.tables = sizing.load_tables(found["runs"], found["device_caps"])
        self.flicker = sizing.load_flicker(found["flicker"])
        self.c_mim_um = float(self.record["ci"]["w_um"])
        if self.record["ci"]["l_um"] != self.record["ci"]["w_um"]:
            raise BenchError("the tool's MiM is square; the record's is not")

    def at(self, span_v: float) -> dict:
        return sizing.predict_at(self.candidate, self.tables, self.flicker, self.c_mim_um, self.tables_corner, span_v,
                                 self.vdd_v, self.passive)

    def prediction(self, span_v: float) -> dict | None:
        """The tool's figures at a span, or None where the span lies past its tables.

        The tables sweep each device's Vsb from its first sweep (0.4 V forward)
        up: with the fixed-well tie the well sits at vdd, so a span further past
        it forward-biases MP's body beyond them, where predict_at refuses the span.
        """
        n, p, _ = sizing.corner_devices(self.candidate, self.tables, self.tables_corner, self.c_mim_um)
        inside, _ = sizing.spans_inside(self.candidate["tie"], np.array([span_v]), n, p, self.vdd_v)
        return self.at(span_v) if inside[0] else None

    def span_for_1khz(self) -> float:
        """The sizing's 1 kHz span at the tables' corner, with its vdd and MiM: the fixed span of
        fc_fixed_span_hz, the same at a crossing corner as at the process data's corner it reads."""
        figures = sizing.evaluate(self.candidate, self.tables, self.flicker, self.c_mim_um,
                                  corners={self.tables_corner})
        span = figures[0].span_fc_v
        if span is None:
            raise BenchError(f"{self.corner}: the tool has no 1 kHz span")
        return span


def no_prediction(label: str, span_v: float) -> str:
    return f"note: the tool has no prediction at the {label} ({span_v:.6g} V), past its tables' span"


def deck_values(settings: dict, tie: str, **extra) -> dict:
    """The values that a bench's template and benches/macros.inc are rendered with; an unknown tie, or a vdd
    at or under the well knee's span, raises BenchError."""
    try:
        laws.rails(tie, SPAN_MIN_V, settings["vdd_v"])
    except ValueError as why:
        raise BenchError(f"the benches cannot tie the bodies: {why}") from None
    ut_v = physics.ut(physics.kelvin(settings["temp_c"]))
    return dict(corner=settings["SIGNOFF_CORNER"], header=settings["SIGNOFF_HEADER"],
                netlist=settings["SIGNOFF_NETLIST"], tie=tie, vdd_v=f"{settings['vdd_v']:g}", ut_v=f"{ut_v:.9g}",
                knee_span_v=repr(laws.KNEE_SPAN_V), knee_drop_v=repr(laws.KNEE_DROP_V),
                span_min_v=f"{SPAN_MIN_V:g}", span_max_v=f"{SPAN_MAX_V:g}", steps=SEARCH_STEPS,
                headroom_ut=f"{HEADROOM_UT:g}", read_fc_hz=f"{READ_FC_HZ:g}", f_start_hz=f"{F_START_HZ:g}",
                f_stop_hz=f"{F_STOP_HZ:g}", points_per_decade=POINTS_PER_DECADE, **extra)


def deck(name: str, settings: dict, tie: str, **extra) -> str:
    """A bench's deck from its template, for the settings of one run and the design's body tie."""
    return spice.render(os.path.join(ROOT, "benches", f"{name}.sp"), **deck_values(settings, tie, **extra))


def worst_fc_error(errors: dict) -> tuple[str, float]:
    """The point whose signed fc error in percent is largest in size, and that size."""
    if not errors:
        raise BenchError("no fc error to take the worst of")
    for name, error in errors.items():
        if not math.isfinite(error):
            raise BenchError(f"the fc error at {name} is {error}")
    worst = max(errors, key=lambda name: abs(errors[name]))
    return worst, abs(errors[worst])


def fc_error_lines(spans: dict, fc: dict, isum: dict, predicted: dict) -> list[str]:
    """Row 5's lines at the floor, 1 kHz and 1.0 V spans; predicted holds the tool's fc, None past its tables.

    fc_error_pct is the worst of the points the tool predicts, and a note names
    any point left out; where it predicts none, fc_error_pct is not printed.
    """
    labels = dict(FC_POINTS)
    lines, errors, left_out = [], {}, []
    for name, label in FC_POINTS:
        lines.append(f"{name}_isum_a = {isum[name]:.6g}")
        if predicted[name] is None:
            left_out.append(name)
            lines.append(no_prediction(label, spans[name]))
            continue
        errors[name] = (predicted[name] / fc[name] - 1) * 100
        lines.append(f"{name}_fc_tool_hz = {predicted[name]:.6g}")
        lines.append(f"{name}_fc_tool_pct = {errors[name]:+.4g}")
    if errors:
        worst, error_pct = worst_fc_error(errors)
        lines.append(f"fc_error_pct = {error_pct:.6g}")
        lines.append(f"note: the tool's worst fc is at the {labels[worst]}")
    points = " and ".join(f"the {labels[name]} ({spans[name]:.6g} V)" for name in left_out)
    if left_out and errors:
        lines.append(f"note: fc_error_pct leaves out {points}, where the tool has no prediction")
    elif left_out:
        lines.append(f"note: fc_error_pct is not printed: the tool has no prediction at {points}")
    return lines


def run_ac(settings: dict, tool: Tool) -> list[str]:
    fixed_span_v = tool.span_for_1khz()
    run = launch(deck("ac", settings, tool.record["body_tie"], fixed_span_v=f"{fixed_span_v:.9g}"),
                 settings["SIGNOFF_DIR"], "ac")
    folder = settings["SIGNOFF_DIR"]
    spans = {"floor": value(run.values, "floor_span_v"), "khz": value(run.values, "span_1khz_v"),
             "top": settings["vdd_v"], "fixed": fixed_span_v}
    fc = {name: read_response(folder, name) for name in spans}
    lines = [f"fc_top_hz = {fc['top']:.6g}", f"fc_floor_hz = {fc['floor']:.6g}",
             f"floor_span_v = {spans['floor']:.6g}",
             f"floor_headroom_ut = {value(run.values, 'floor_headroom_ut'):.6g}",
             f"span_1khz_v = {spans['khz']:.6g}", f"fc_used_hz = {fc['khz']:.6g}",
             f"fc_fixed_span_hz = {fc['fixed']:.6g}", f"fixed_span_v = {fixed_span_v:.6g}"]
    isum, predicted = {}, {}
    for name, _ in FC_POINTS:
        isum[name] = value(run.values, f"{name}_isum_a")
        figures = tool.prediction(spans[name])
        predicted[name] = None if figures is None else figures["fc_hz"]
    lines += [f"{name}_well_a = {value(run.values, f'{name}_well_a'):.6g}" for name, _ in FC_POINTS]
    lines += fc_error_lines(spans, fc, isum, predicted)
    lines += [line for line in run.log.splitlines() if line.startswith("note:")]
    return lines


def run_noise(settings: dict, tool: Tool) -> list[str]:
    run = launch(deck("noise", settings, tool.record["body_tie"], f_noise_start_hz=f"{NOISE_BAND_HZ[0]:g}",
                      f_noise_stop_hz=f"{NOISE_BAND_HZ[1]:g}"), settings["SIGNOFF_DIR"], "noise")
    span = value(run.values, "span_1khz_v")
    measured_v2 = value(run.values, "onoise_total_v2")
    if not measured_v2 > 0:
        raise BenchError(f"the .noise run gave {measured_v2} V^2")
    fc_used = read_response(settings["SIGNOFF_DIR"], "khz")
    lines = [f"vn_rms_uv = {math.sqrt(measured_v2) * 1e6:.6g}"]
    predicted = tool.prediction(span)
    if predicted is None:
        lines += [f"span_1khz_v = {span:.6g}", f"fc_used_hz = {fc_used:.6g}",
                  f"{no_prediction('1 kHz span', span)}; error_db is not printed"]
    else:
        predicted_v2 = predicted["noise_shot_v2"] + predicted["noise_flicker_v2"]
        error_db = abs(10 * math.log10(predicted_v2 / measured_v2))
        lines += [f"error_db = {error_db:.6g}", f"span_1khz_v = {span:.6g}", f"fc_used_hz = {fc_used:.6g}",
                  f"tool_rms_uv = {math.sqrt(predicted_v2) * 1e6:.6g}",
                  f"tool_shot_uv = {math.sqrt(predicted['noise_shot_v2']) * 1e6:.6g}",
                  f"tool_flicker_uv = {math.sqrt(predicted['noise_flicker_v2']) * 1e6:.6g}"]
    lines += [line for line in run.log.splitlines() if line.startswith("note:")]
    return lines


SWEEP_HALF_V, SWEEP_STEP_V = 0.2, 0.25e-3  # the held-output sweep


def read_transfer(folder: str) -> tuple[np.ndarray, np.ndarray]:
    """(V(IN), the held source's current) from the dc bench's `wrdata transfer.txt i(vhold)`."""
    path = os.path.join(folder, "transfer.txt")
    data = read_wrdata(path)
    expected = int(round(2 * SWEEP_HALF_V / SWEEP_STEP_V)) + 1
    if data.shape != (expected, 2) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {expected} finite rows of two columns, found {data.shape}")
    return data[:, 0], data[:, 1]


def transfer_figures(vin_v: np.ndarray, i_a: np.ndarray, vo_v: float) -> tuple[dict, list[str]]:
    """Row 3's figures from the held-output transfer (Equation 8 of the reference paper, DC part included):
    the 2% sine amplitude, the uniform and normal inputs' 2% rms, and the sine's with the mean removed."""
    g = i_a - float(np.interp(vo_v, vin_v, i_a))
    found, notes = {}, []
    for key, kind, remove_mean in (("sine", "sine", False), ("uniform", "uniform", False),
                                   ("normal", "normal", False), ("sine_mean_removed", "sine", True)):
        sigma, note = distortion.two_percent_sigma_table(kind, vin_v, g, vo_v, remove_mean=remove_mean)
        found[key] = sigma
        if note:
            notes.append(f"note: {key}: {note}")
    return found, notes


def sinh_reference(predicted: dict | None, temp_c: float, span_v: float) -> list[str]:
    """The reference paper's symmetric-sinh 2% sine input from the tool's local kappas at the span (their
    mean), printed beside the dc and sine benches' figures for comparison; a note past the tool's tables."""
    if predicted is None:
        return [no_prediction("1 kHz span", span_v)]
    ut_v = physics.ut(physics.kelvin(temp_c))
    kappa = (predicted["kappa_n"] + predicted["kappa_p"]) / 2
    symmetric = ratios.dldr("sine", kappa, 1e-12, ut_v).amplitude_v  # the 2% input does not depend on C
    return [f"sinh_a2pct_mv = {symmetric * 1e3:.6g}", f"tool_kappa_n = {predicted['kappa_n']:.6g}",
            f"tool_kappa_p = {predicted['kappa_p']:.6g}"]


def run_dc(settings: dict, tool: Tool) -> list[str]:
    run = launch(deck("dc", settings, tool.record["body_tie"], sweep_half_v=f"{SWEEP_HALF_V:g}",
                      sweep_step_v=f"{SWEEP_STEP_V:g}"), settings["SIGNOFF_DIR"], "dc")
    span = value(run.values, "span_1khz_v")
    vo = value(run.values, "vo_v")
    vin, i_a = read_transfer(settings["SIGNOFF_DIR"])
    sigmas, notes = transfer_figures(vin, i_a, vo)
    predicted = tool.prediction(span)
    lines = [f"a2pct_mv = {math.sqrt(2) * sigmas['sine'] * 1e3:.6g}",
             f"uniform_2pct_rms_mv = {sigmas['uniform'] * 1e3:.6g}",
             f"normal_2pct_rms_mv = {sigmas['normal'] * 1e3:.6g}",
             f"a2pct_mean_removed_mv = {math.sqrt(2) * sigmas['sine_mean_removed'] * 1e3:.6g}",
             f"span_1khz_v = {span:.6g}", f"vo_v = {vo:.6g}"]
    if predicted is not None:
        lines.append(f"tool_a2pct_mv = {predicted['a2pct_v'] * 1e3:.6g}")
    lines += sinh_reference(predicted, settings["temp_c"], span)
    lines += notes + [line for line in run.log.splitlines() if line.startswith("note:")]
    return lines


def read_waveform(path: str) -> tuple[np.ndarray, np.ndarray]:
    """(i_a, vin_v) of the sine bench's window from its `wrdata` file of time, i(vhold), v(in)."""
    try:
        return sine.waveform_window(read_wrdata(path))
    except sine.SineError as why:
        raise BenchError(f"{path}: {why}") from None


def run_sine(settings: dict, tool: Tool) -> list[str]:
    """The sine bench at one corner: one ngspice launch, then the ladder's distortions, DLDR and DFDR."""
    ladder = [f"{a:.9g}" for a in sine.ladder_v()]
    step_s = 1 / (sine.F_SINE_HZ * sine.POINTS_PER_PERIOD)
    periods_total = sine.SETTLE_PERIODS + sine.PERIODS
    text = deck("sine", settings, tool.record["body_tie"], f_noise_start_hz=f"{NOISE_BAND_HZ[0]:g}",
                f_noise_stop_hz=f"{NOISE_BAND_HZ[1]:g}", f_sine_hz=f"{sine.F_SINE_HZ:g}", ladder=ladder,
                step_s=f"{step_s:.9g}", stop_s=f"{periods_total / sine.F_SINE_HZ:.9g}",
                periods_total=periods_total, points_per_period=sine.POINTS_PER_PERIOD)
    folder = settings["SIGNOFF_DIR"]
    run = launch(text, folder, "sine")
    if value(run.values, "sine_rungs") != len(ladder):
        raise BenchError(f"the deck's ladder has {run.values['sine_rungs']:g} rungs, not {len(ladder)}")
    span_v = value(run.values, "span_1khz_v")
    vn2_v2 = value(run.values, "onoise_total_v2")
    if not vn2_v2 > 0:
        raise BenchError(f"the .noise run gave {vn2_v2} V^2")
    vn_v = math.sqrt(vn2_v2)
    vo_v = value(run.values, "sine_vo_v")
    g_s = complex(value(run.values, "g_re_s"), value(run.values, "g_im_s"))
    dc0_a = value(run.values, "dc0_a")
    fc_used_hz = read_response(folder, "khz")
    amplitudes = np.array([float(a) for a in ladder])
    windows = [read_waveform(os.path.join(folder, f"sine_{k}.txt")) for k in range(1, len(ladder) + 1)]
    try:
        distortions = np.array([sine.distortion_of(i_a, vin_v, vo_v, g_s, amplitude, dc0_a)
                                for (i_a, vin_v), amplitude in zip(windows, amplitudes)])
        a2pct = sine.two_percent_amplitude_v(amplitudes, distortions)
        dfdr = sine.dfdr_amplitude_v(amplitudes, distortions, vn_v)
    except sine.SineError as why:
        raise BenchError(str(why)) from None
    lines = [f"a2pct_mv = {a2pct.amplitude_v * 1e3:.6g}",
             f"dldr_db = {sine.dynamic_range_db(a2pct.amplitude_v, vn_v):.6g}",
             f"dfdr_db = {sine.dynamic_range_db(dfdr.amplitude_v, vn_v):.6g}",
             f"dfdr_amplitude_mv = {dfdr.amplitude_v * 1e3:.6g}",
             f"vn_rms_uv = {vn_v * 1e6:.6g}", f"span_1khz_v = {span_v:.6g}", f"fc_used_hz = {fc_used_hz:.6g}",
             f"vo_v = {vo_v:.6g}", f"g_abs_s = {abs(g_s):.6g}",
             f"g_phase_deg = {math.degrees(math.atan2(g_s.imag, g_s.real)):.6g}", f"dc0_a = {dc0_a:.6g}"]
    lines += sinh_reference(tool.prediction(span_v), settings["temp_c"], span_v)
    for k, (amplitude, dist) in enumerate(zip(amplitudes, distortions), start=1):
        lines.append(f"amp_mv_{k} = {amplitude * 1e3:.6g}")
        lines.append(f"dist_pct_{k} = {dist * 100:.6g}")
    lines += [f"note: {crossing.note}" for crossing in (a2pct, dfdr) if crossing.note]
    lines += [line for line in run.log.splitlines() if line.startswith("note:")]
    return lines


LAUNCHES: list[str] = []  # the decks launched by this process (tests count them)


def launch(text: str, folder: str, name: str) -> spice.Run:
    LAUNCHES.append(name)
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as why:
        raise BenchError(str(why)) from None


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 1 or args[0] not in BENCHES:
        print(f"usage: python3 -m peak_range.benches {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        settings = environment()
        tool = Tool(settings["corner"])
        run = {"ac": run_ac, "noise": run_noise, "dc": run_dc, "sine": run_sine}[args[0]]
        lines = run(settings, tool)
    except (BenchError, sizing.SizingError, ValueError) as why:
        print(f"bench {args[0]} stopped: {why}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    used = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = used.ru_utime + used.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu_s:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""A bank of gmc_integrator channels simulated with the Verilog-A view and with the transistors.

    python3 -m peak_range.vabank --osdi build/osdi/gmc_integrator.osdi [--work build/va_bank] [--corner tt_27c]

The bank is every sixth channel of tests/cases/bank_100.txt (indices 0, 6, ..., 90, counted from 0:
16 channels), each at the span that the tool tunes it to at the corner (peak_range.tune.tune_corner).
Each channel is one gmc_integrator in unity feedback (IN and OUT one net) with rails of its own at its
span (peak_range.study.rails_at, VSUB at ground) and a current source of its own into OUT. One deck
holds the 16 channels. It runs twice with the same header (the kit's combined library at the corner,
gmin 1e-16 S), once with the transistor netlist and once with the view, one ngspice thread a launch.

Each launch runs the ac from 1 mHz, where each channel's fc is read at -3 dB as the benches read it
(peak_range.benches.read_response), then a 20 ms .tran with a 1 kHz sine current into every channel
and a fixed maximum step. Each channel's 1 kHz output amplitude is a least-squares fit of a 1 kHz sine
plus an offset over the last 10 ms. The limits are fc within 5% and the amplitude within 0.5 dB of the
transistors'. A figure past them is MISSED and the command exits 1.

The CPU time of each launch (ngspice's own, from the children's rusage) and their ratio are printed
with ngspice's own netlist loading, ac and transient times from its `rusage all`. This is a benchmark,
not a timed test: no time is a limit.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys

import numpy as np

from peak_range import benches, characterise as ch, spice, study, tune, vacheck, vamodel

ROOT = vamodel.ROOT
FC_LIST = os.path.join(ROOT, "tests", "cases", "bank_100.txt")
CORNER = "tt_27c"
CHANNEL_STEP = 6
CHANNEL_COUNT = 16
FC_LIMIT_PCT = 5.0
AMPLITUDE_LIMIT_DB = 0.5
F_SINE_HZ = 1e3
# 5 pA keeps every output under about 0.8 mV (|Z| at 1 kHz is at most 1/(2 pi 1 kHz 1 pF)), small against Ut
SINE_AMPLITUDE_A = 5e-12
TRAN_STOP_S = 20e-3
FIT_WINDOW_S = 10e-3
TRAN_MAX_STEP_S = 1e-6
# the ac stops at the decade past 100 times the highest target fc
F_STOP_FACTOR = 100
ANALYSIS_TIMES = {"load_s": "Netlist loading time", "ac_s": "AC analysis time",
                  "tran_s": "Transient analysis time", "total_s": "Total analysis time"}
TIME_LINE = re.compile(rf"^\s*({'|'.join(ANALYSIS_TIMES.values())})(?: \(seconds\))? = ({spice.NUMBER})\s*$")


class BankError(RuntimeError):
    """The bank cannot be built, run or read."""


# the channels

def pick_channels(fcs: list[float]) -> list[tuple[int, float]]:
    """(index from 0, fc) of every sixth channel, CHANNEL_COUNT of them."""
    last = CHANNEL_STEP * (CHANNEL_COUNT - 1)
    if len(fcs) <= last:
        raise BankError(f"the bank needs channel {last} (counted from 0); the fc list holds {len(fcs)}")
    return [(k, fcs[k]) for k in range(0, last + 1, CHANNEL_STEP)]


def tuned_channels(corner: str, design_path: str = vamodel.DESIGN, fc_list: str = FC_LIST,
                   tables: dict | None = None) -> list[dict]:
    """Each picked channel's index, fc and the tool's span at the corner; a channel the tool flags fails."""
    temps = {c: t for c, _, t in ch.CORNERS}
    if corner not in temps:
        raise BankError(f"corner {corner!r} is not one of the specification's: {', '.join(temps)}")
    try:
        design = tune.read_design(design_path)
        picked = pick_channels(tune.read_fc_list(fc_list))
        tables = tables if tables is not None else tune.load_process_tables()
        result = tune.tune_corner(design, tables, corner, temps[corner], [fc for _, fc in picked])
    except tune.TuneError as why:
        raise BankError(str(why)) from None
    out = []
    for (index, fc_hz), channel in zip(picked, result.channels):
        if channel.flag:
            raise BankError(f"{corner}: channel {index} ({fc_hz:g} Hz) is {channel.flag} in the tool's tuning")
        out.append({"index": index, "fc_hz": fc_hz, "span_v": channel.span_v})
    return out


# the deck

def ac_stop_hz(fcs) -> float:
    return 10.0 ** math.ceil(math.log10(F_STOP_FACTOR * max(fcs)))


def bank_deck(header_path: str, netlist_path: str, channels: list[dict], tie: str, corner: str) -> str:
    """One deck for either netlist: every channel's rails, instance and current, then the ac and the .tran."""
    lines = [f"* Bank of {len(channels)} gmc_integrator channels at {corner}, one netlist (body tie {tie})",
             "* Written by peak_range.vabank.bank_deck; the same deck for the transistor netlist and the view.",
             "* Each channel in unity feedback (IN and OUT one net), rails of its own, a current into OUT.",
             f'.include "{header_path}"', f'.include "{netlist_path}"']
    for c in channels:
        k = c["index"]
        r = study.rails_at(tie, c["span_v"])
        lines += [f"* channel {k}: fc {c['fc_hz']:.9g} Hz, span {c['span_v']:.9g} V",
                  f"vvn{k} vn{k} 0 dc {r.vn:.9g}", f"vvp{k} vp{k} 0 dc {r.vp:.9g}", f"vvnw{k} vnw{k} 0 dc {r.vnw:.9g}",
                  f"x{k} out{k} out{k} vp{k} vn{k} vnw{k} 0 gmc_integrator",
                  f"i{k} 0 out{k} dc 0 ac 1 sin(0 {SINE_AMPLITUDE_A:g} {F_SINE_HZ:g})"]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=10",
              f"ac dec {benches.POINTS_PER_DECADE} {benches.F_START_HZ:g} "
              f"{ac_stop_hz([c['fc_hz'] for c in channels]):g}"]
    for c in channels:
        k = c["index"]
        lines += [f"let mag = abs(v(out{k}))", f"wrdata ac_ch{k}.txt mag"]
    outputs = " ".join(f"v(out{c['index']})" for c in channels)
    lines += ["destroy all",
              # output kept from the start of the fit's window only
              f"tran {TRAN_MAX_STEP_S:g} {TRAN_STOP_S:g} {TRAN_STOP_S - FIT_WINDOW_S:g} {TRAN_MAX_STEP_S:g}",
              f"wrdata tran.txt {outputs}", "rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# reading a run

def fit_amplitude(time_s, v_v, f_hz: float = F_SINE_HZ) -> float:
    """The amplitude of the least-squares fit a sin(wt) + b cos(wt) + c."""
    t = np.asarray(time_s, dtype=float)
    v = np.asarray(v_v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise BankError("a sine fit needs matching time and value columns of three points or more")
    w = 2 * math.pi * f_hz
    basis = np.column_stack([np.sin(w * t), np.cos(w * t), np.ones_like(t)])
    (a, b, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return float(math.hypot(a, b))


def read_tran(path: str, indices: list[int]) -> tuple[np.ndarray, np.ndarray]:
    """Time and each channel's output over the fit's window, from the deck's `wrdata tran.txt` file."""
    try:
        data = benches.read_wrdata(path)
    except benches.BenchError as why:
        raise BankError(str(why)) from None
    if data.shape[1] != 1 + len(indices) or data.shape[0] < 3:
        raise BankError(f"{path}: expected time and {len(indices)} outputs, found {data.shape[1]} columns "
                        f"and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise BankError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise BankError(f"{path}: the times do not rise")
    start = TRAN_STOP_S - FIT_WINDOW_S
    # ngspice's first kept point lies within a step past the window's start
    if t[0] > start + TRAN_MAX_STEP_S or t[-1] < TRAN_STOP_S - TRAN_MAX_STEP_S:
        raise BankError(f"{path}: the record runs {t[0]:g} to {t[-1]:g} s, not over {start:g} to {TRAN_STOP_S:g} s")
    keep = t >= start
    return t[keep], data[keep, 1:]


def amplitudes(folder: str, indices: list[int]) -> dict:
    t, outputs = read_tran(os.path.join(folder, "tran.txt"), indices)
    return {k: fit_amplitude(t, outputs[:, j]) for j, k in enumerate(indices)}


def responses(folder: str, indices: list[int]) -> dict:
    try:
        return {k: benches.read_response(folder, f"ch{k}") for k in indices}
    except benches.BenchError as why:
        raise BankError(f"{folder}: {why}") from None


def analysis_times(log: str) -> dict:
    """ngspice's own times from `rusage all`, s; a time it does not print fails."""
    found = {}
    for line in log.splitlines():
        match = TIME_LINE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [text for text in ANALYSIS_TIMES.values() if text not in found]
    if missing:
        raise BankError(f"ngspice printed no {', '.join(missing)}")
    return {key: found[text] for key, text in ANALYSIS_TIMES.items()}


def run_bank(folder: str, header_path: str, netlist_path: str, channels: list[dict], tie: str, corner: str) -> dict:
    """One launch: each channel's fc and 1 kHz amplitude, ngspice's CPU time and its own times."""
    deck = bank_deck(header_path, netlist_path, channels, tie, corner)
    before = tune.children_cpu_s()
    try:
        run = spice.run(deck, folder, "bank")
    except spice.SpiceError as why:
        raise BankError(str(why)) from None
    cpu_s = tune.children_cpu_s() - before
    indices = [c["index"] for c in channels]
    return {"fc_hz": responses(folder, indices), "amplitude_v": amplitudes(folder, indices), "cpu_s": cpu_s,
            "times": analysis_times(run.log)}


# the comparison

def compare(channels: list[dict], transistor: dict, view: dict) -> list[dict]:
    """One line a channel: both fc and both amplitudes, their errors and whether each meets its limit."""
    lines = []
    for c in channels:
        k = c["index"]
        fc_t, fc_m = transistor["fc_hz"][k], view["fc_hz"][k]
        amp_t, amp_m = transistor["amplitude_v"][k], view["amplitude_v"][k]
        fc_pct = (fc_m / fc_t - 1) * 100
        amp_db = 20 * math.log10(amp_m / amp_t)
        lines.append({"index": k, "fc_hz": c["fc_hz"], "span_v": c["span_v"], "fc_t_hz": fc_t, "fc_m_hz": fc_m,
                      "fc_pct": fc_pct, "fc_met": abs(fc_pct) <= FC_LIMIT_PCT,
                      "amp_t_mv": amp_t * 1e3, "amp_m_mv": amp_m * 1e3, "amp_db": amp_db,
                      "amp_met": abs(amp_db) <= AMPLITUDE_LIMIT_DB})
    return lines


def met_count(lines: list[dict]) -> int:
    return sum(r[k] for r in lines for k in ("fc_met", "amp_met"))


def _mark(met: bool) -> str:
    return "met" if met else "MISSED"


def table_lines(lines: list[dict]) -> list[str]:
    out = [f"Bank with the Verilog-A view against the transistor netlist: fc within {FC_LIMIT_PCT:g}%, the 1 kHz "
           f"amplitude within {AMPLITUDE_LIMIT_DB:g} dB ({SINE_AMPLITUDE_A * 1e12:g} pA sine into each channel)",
           f"{'index':>5} {'fc_hz':>9} {'span_v':>7} | {'fc_hz tr':>10} {'view':>10} {'err%':>7} {'':6} | "
           f"{'amp_mv tr':>9} {'view':>8} {'err_dB':>7}"]
    for r in lines:
        out.append(f"{r['index']:5d} {r['fc_hz']:9.1f} {r['span_v']:7.4f} | {r['fc_t_hz']:10.5g} {r['fc_m_hz']:10.5g} "
                   f"{r['fc_pct']:+7.2f} {_mark(r['fc_met']):6} | {r['amp_t_mv']:9.4f} {r['amp_m_mv']:8.4f} "
                   f"{r['amp_db']:+7.3f} {_mark(r['amp_met'])}")
    try:
        w_fc, w_amp = vacheck.worst(lines, "fc_pct"), vacheck.worst(lines, "amp_db")
    except vacheck.CheckError as why:
        raise BankError(str(why)) from None
    figures = 2 * len(lines)
    met = met_count(lines)
    out += [f"worst fc: {w_fc['fc_pct']:+.2f}% (channel {w_fc['index']})",
            f"worst amplitude: {w_amp['amp_db']:+.3f} dB (channel {w_amp['index']})",
            f"va-bank: {met} of {figures} figures met" + (f", {figures - met} MISSED" if met < figures else "")]
    return out


def timing_lines(transistor: dict, view: dict) -> list[str]:
    t, m = transistor["times"], view["times"]
    return [f"ngspice CPU: transistors {transistor['cpu_s']:.2f} s, view {view['cpu_s']:.2f} s, "
            f"ratio transistors / view {transistor['cpu_s'] / view['cpu_s']:.3g}",
            f"ngspice's own times, transistors: netlist loading {t['load_s']:.2f} s, ac {t['ac_s']:.3f} s, "
            f"tran {t['tran_s']:.2f} s, total analysis {t['total_s']:.2f} s",
            f"ngspice's own times, view: netlist loading {m['load_s']:.2f} s, ac {m['ac_s']:.3f} s, "
            f"tran {m['tran_s']:.2f} s, total analysis {m['total_s']:.2f} s",
            f"tran ratio transistors / view: {t['tran_s'] / m['tran_s']:.3g}"]


# the bench

def bank(osdi_path: str, work: str, corner: str = CORNER, design_path: str = vamodel.DESIGN,
         fc_list: str = FC_LIST, params_path: str = vamodel.PARAMS_CSV) -> dict:
    """The bank at one corner with both netlists: its channels, each launch's figures and the lines."""
    channels = tuned_channels(corner, design_path, fc_list)
    design = vamodel.read_design(design_path)
    params = vamodel.read_params(params_path, corner)
    folder = os.path.abspath(os.path.join(work, corner))
    head = vamodel.header(folder, corner)
    cells = vamodel.transistor_netlist(folder, design)
    model = vamodel.model_netlist(folder, params, os.path.abspath(osdi_path))
    tie = design["body_tie"]
    transistor = run_bank(os.path.join(folder, "transistor"), head, cells, channels, tie, corner)
    view = run_bank(os.path.join(folder, "model"), head, model, channels, tie, corner)
    return {"channels": channels, "transistor": transistor, "view": view,
            "lines": compare(channels, transistor, view)}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.vabank", description=__doc__.split("\n")[0])
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--work", default="build/va_bank")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    try:
        report = bank(args.osdi, args.work, args.corner)
        text = table_lines(report["lines"]) + timing_lines(report["transistor"], report["view"])
    except (BankError, vamodel.VaModelError, study.StudyError, ValueError, OSError) as why:
        print(f"vabank: error: {why}", file=sys.stderr)
        return 2
    print(f"{args.corner}: {len(report['channels'])} channels of {os.path.relpath(FC_LIST, ROOT)}, indices "
          f"{', '.join(str(c['index']) for c in report['channels'])}")
    for line in text:
        print(line)
    return 0 if met_count(report["lines"]) == 2 * len(report["lines"]) else 1


if __name__ == "__main__":
    sys.exit(main())

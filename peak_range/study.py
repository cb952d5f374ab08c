"""The body-tie study: each attempt's design measured by ngspice at the 15 corners.

    python3 -m peak_range.study run ATTEMPT_DIR ...   simulate each attempt, write its measured.csv
    python3 -m peak_range.study table ATTEMPT_DIR ... print the study's table from the committed files

An attempt is a folder of docs/attempts/ holding design.json (written by
`peak-range size`, with its prediction at every corner). `run` takes the
schematic's netlist (build/netlist/gmc_integrator.spice, written by xschem),
gives MN, MP and CI the attempt's sizes, and runs two ngspice launches a
corner, one thread each, on the kit's combined library as signoff loads it
(the process's section, the specification's passive corner swapped in) with
gmin 1e-16 S:

1. unity feedback (IN and OUT one net), the bodies tied as the record says,
   an AC current into OUT (1 mHz to 10 GHz, 20 points a decade: short devices pass 10 MHz at 1.0 V), at every
   span of a 20 mV grid from 20 mV to 1.8 V where the tie forward-biases no
   body junction (fixed_well and centred stop at 1.0 V): Vo and fc (-3 dB
   from 1 mHz). fc_top is fc at 1.0 V; the floor span is
   where the headroom min(Vo - VN, VP - Vo)/Ut first reaches 4, linear between
   grid spans, and fc_floor is fc there (log-linear); the 1 kHz span is, from
   the floor span upward, the first crossing of 1 kHz, log fc between grid
   spans, or the floor span where the floor is above 1 kHz (peak_range.spans,
   the sizing's own functions; their notes are printed).
2. at the 1 kHz span: fc again by the same .ac, which is fc_used_hz; then OUT
   held at Vo by a source, IN swept Vo +- 200 mV in 0.25 mV steps; g is the
   held source's current minus its value at Vo, and a2pct the sine amplitude
   whose amplitude distortion through g is 2% (Equation 8 of the reference
   paper, peak_range.distortion).

A grid and interpolation stand in for the benches' bisection (section 4):
this is the study's measurement, not signoff's.
"""

from __future__ import annotations

import argparse
import concurrent.futures
import json
import math
import os
import re
import sys

import numpy as np

from peak_range import characterise as ch
from peak_range import distortion, laws, physics, picks, ratios, spans, spec, spice, tables

NETLIST = "build/netlist/gmc_integrator.spice"
SPAN_GRID_V = tuple(round(0.02 * k, 2) for k in range(1, 91))
VDD_V = 1.0
HEADROOM_UT = spans.HEADROOM_UT
FC_1KHZ = spans.FC_1KHZ_HZ
SWEEP_HALF_V = 0.2
SWEEP_STEP_V = 0.25e-3
MEASURED_COLUMNS = tables.MEASURED_COLUMNS

class StudyError(RuntimeError):
    """An attempt cannot be measured or read."""


def sized_netlist(netlist_text: str, record: dict) -> str:
    """The schematic's netlist with the record's sizes on MN, MP and CI.

    Each finger gets the source and drain junctions that Magic extracts from
    the layout for a finger with a diffusion of its own at each end (ad, as,
    pd, ps of characterise.SD_EXTENT_UM), as the characterisation has them.
    A device of F fingers is drawn as F fingers of one width in parallel (W of
    one finger, nf 1, m = F): what Magic extracts from the fingered layout.
    The kit's nf form would differ at fs, where its delvto reads the total W
    (tests/test_fingers.py).
    """
    def resize(line: str, values: dict) -> str:
        for key, value in values.items():
            line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
            if count != 1:
                raise StudyError(f"netlist line has no single {key}=: {line}")
        return line
    out, seen = [], set()
    for line in netlist_text.splitlines():
        head = line.split()[0].upper() if line.split() else ""
        if head == "XMN":
            line = junctions(resize(line, {"W": record["mn"]["finger_w_um"], "L": record["mn"]["l_um"],
                                           "nf": 1, "m": record["mn"]["fingers"]}), record["mn"]["finger_w_um"])
        elif head == "XMP":
            line = junctions(resize(line, {"W": record["mp"]["finger_w_um"], "L": record["mp"]["l_um"],
                                           "nf": 1, "m": record["mp"]["fingers"]}), record["mp"]["finger_w_um"])
        elif head == "XCI":
            line = resize(line, {"W": record["ci"]["w_um"], "L": record["ci"]["l_um"]})
        else:
            out.append(line)
            continue
        seen.add(head)
        out.append(line)
    if seen != {"XMN", "XMP", "XCI"}:
        raise StudyError(f"the netlist lacks {sorted({'XMN', 'XMP', 'XCI'} - seen)}")
    return "\n".join(out) + "\n"


def junctions(line: str, finger_w_um: float) -> str:
    """A device line with one finger's junctions (end diffusions), replacing any the line holds."""
    area = f"{ch.SD_EXTENT_UM * finger_w_um:.6g}"
    perimeter = f"{2 * (finger_w_um + ch.SD_EXTENT_UM):.6g}"
    line = re.sub(r"\s(ad|as|pd|ps)=\S+", "", line)
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


def rails_at(tie: str, span_v: float) -> laws.Rails:
    """The tie's rails from laws.rails; the netlist ties VSUB to ground, so VSUB must be 0."""
    try:
        rails = laws.rails(tie, span_v, VDD_V)
    except ValueError as error:
        raise StudyError(str(error)) from None
    if rails.vsub != 0.0:
        raise StudyError(f"tie {tie!r} puts VSUB at {rails.vsub} V; the study grounds it")
    return rails


def rails_lines(tie: str, span_v: float) -> str:
    r = rails_at(tie, span_v)
    return f"vvn vn 0 dc {r.vn:.6g}\nvvp vp 0 dc {r.vp:.6g}\nvvnw vnw 0 dc {r.vnw:.6g}\n"


def spans_of(tie: str) -> tuple[float, ...]:
    """The grid's spans at which the tie forward-biases no body junction (laws.forward_biased)."""
    allowed_v = laws.forward_bias_allowed_v(tie)
    return tuple(span for span in SPAN_GRID_V if not laws.forward_biased(rails_at(tie, span), allowed_v))


def span_deck(models: str, netlist: str, tie: str, temp_c: float) -> str:
    blocks = []
    for span in spans_of(tie):
        r = rails_at(tie, span)
        blocks.append(f"""alter vvn dc = {r.vn:.6g}
alter vvp dc = {r.vp:.6g}
alter vvnw dc = {r.vnw:.6g}
op
let vo = v(out)
let isum = 2*abs(@m.x1.xmn.msky130_fd_pr__nfet_01v8_lvt[id])
set vo_s = "$&vo"
set is_s = "$&isum"
ac dec 20 1m 10g
let mag = abs(v(out))
let ref = mag[0]
meas ac fc when mag = ref/sqrt(2) fall=1
echo "row span_v {span:g} vo_v $vo_s vn_v {r.vn:.6g} vp_v {r.vp:.6g} isum_a $is_s fc_hz $&fc"
destroy all""")
    body = "\n".join(blocks)
    return f"""* body-tie study: unity feedback, fc and Vo against span
.include "{models}"
.include "{netlist}"
.temp {temp_c}
.option gmin={spice.GMIN_S:g}
{rails_lines(tie, SPAN_GRID_V[0])}x1 out out vp vn vnw 0 gmc_integrator
iac 0 out dc 0 ac 1
.control
set num_threads=1
{body}
.endc
.end
"""


def transfer_deck(models: str, netlist: str, tie: str, temp_c: float, span_v: float) -> str:
    """At one span: fc of the unity-feedback integrator (.ac, 1 mHz to 10 GHz, -3 dB from 1 mHz), then the held-output transfer."""
    return f"""* body-tie study: fc and the held-output transfer at span {span_v:.6g} V
.include "{models}"
.include "{netlist}"
.temp {temp_c}
.option gmin={spice.GMIN_S:g}
{rails_lines(tie, span_v)}x1 out out vp vn vnw 0 gmc_integrator
x2 in held vp vn vnw 0 gmc_integrator
vin in 0 dc 0
vhold held 0 dc 0
iac 0 out dc 0 ac 1
.control
set num_threads=1
op
let vo = v(out)
echo "vo_v = $&vo"
let lo = vo - {SWEEP_HALF_V}
let hi = vo + {SWEEP_HALF_V}
set lo_s = "$&lo"
set hi_s = "$&hi"
alter vhold dc = $&vo
ac dec 20 1m 10g
let mag = abs(v(out))
let ref = mag[0]
meas ac fc_used_hz when mag = ref/sqrt(2) fall=1
dc vin $lo_s $hi_s {SWEEP_STEP_V}
set wr_singlescale
wrdata transfer.txt i(vhold)
.endc
.end
"""


def parse_rows(log: str, count: int = len(SPAN_GRID_V)) -> list[dict]:
    rows = []
    for line in log.splitlines():
        if line.startswith("row "):
            parts = line.split()[1:]
            rows.append({parts[k]: float(parts[k + 1]) for k in range(0, len(parts), 2)})
    if len(rows) != count:
        raise StudyError(f"expected {count} span rows, read {len(rows)}")
    return rows


def log_interp(x, xs, ys):
    return float(math.exp(np.interp(x, xs, np.log(ys))))


def a2pct_from_transfer(vin_v: np.ndarray, g_a: np.ndarray, vo_v: float) -> float:
    """The sine amplitude for 2% amplitude distortion through a measured transfer (Equation 8)."""
    v = np.asarray(vin_v) - vo_v
    g = np.asarray(g_a) - float(np.interp(0.0, v, g_a))
    sigma = ratios.find_root(
        lambda s: ratios.sdr(s, distortion.mean_square_distortion_table_v2(s, "sine", v, g)) - ratios.SDR_MIN_2PCT,
        1e-4, 0.99 * min(-v[0], v[-1]) / math.sqrt(2), max_steps=80)
    return math.sqrt(2) * sigma


def measure_corner(record: dict, netlist_text: str, corner: str, process: str, temp_c: float, work: str) -> dict:
    folder = os.path.abspath(os.path.join(work, corner))
    os.makedirs(folder, exist_ok=True)
    models = spice.write_models(folder, process, ch.PASSIVE[corner])
    netlist = os.path.join(folder, "gmc_integrator.spice")
    with open(netlist, "w", encoding="utf-8") as stream:
        stream.write(sized_netlist(netlist_text, record))
    tie = record["body_tie"]
    run = spice.run(span_deck(models, netlist, tie, temp_c), folder, "spans")
    rows = parse_rows(run.log, len(spans_of(tie)))
    ut = physics.ut(physics.kelvin(temp_c))
    span_v = np.array([r["span_v"] for r in rows])
    fc = np.array([r["fc_hz"] for r in rows])
    vo_v, vn_v, vp_v = (np.array([r[key] for r in rows]) for key in ("vo_v", "vn_v", "vp_v"))
    headroom = np.minimum(vo_v - vn_v, vp_v - vo_v) / ut  # a NaN Vo stays NaN: never a crossing
    fc_top = log_interp(VDD_V, span_v, fc)
    floor = spans.headroom_floor(span_v, headroom, HEADROOM_UT)
    floor_span = floor.span_v
    fc_floor = log_interp(floor_span, span_v, fc)
    one_khz = spans.span_for_fc(span_v, fc, floor_span, fc_floor, FC_1KHZ)
    for note in (floor.note, one_khz.note):
        if note:
            print(f"study: {corner}: {note}")
    span_1k = one_khz.span_v
    isum_1k = log_interp(span_1k, span_v, np.array([r["isum_a"] for r in rows]))
    run2 = spice.run(transfer_deck(models, netlist, tie, temp_c, span_1k), folder, "transfer")
    vo = run2.value("vo_v")
    fc_used = run2.value("fc_used_hz")
    data = np.loadtxt(os.path.join(folder, "transfer.txt"), skiprows=1, ndmin=2)
    if data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise StudyError(f"{folder}: transfer.txt is garbled")
    a2 = a2pct_from_transfer(data[:, 0], data[:, 1], vo)
    return {"corner": corner, "fc_top_hz": fc_top, "fc_floor_hz": fc_floor, "floor_span_v": floor_span,
            "span_1khz_v": span_1k, "fc_used_hz": fc_used, "isum_1khz_a": isum_1k, "vo_1khz_v": vo,
            "a2pct_mv": a2 * 1e3}


def read_record(attempt: str) -> dict:
    path = os.path.join(attempt, "design.json")
    if not os.path.isfile(path):
        raise StudyError(f"no design record at {path}")
    with open(path, encoding="utf-8") as stream:
        return json.load(stream)


def run_attempt(attempt: str, netlist_path: str, work: str, jobs: int) -> list[dict]:
    record = read_record(attempt)
    with open(netlist_path, encoding="utf-8") as stream:
        netlist_text = stream.read()
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(measure_corner, record, netlist_text, c, p, t,
                               os.path.join(work, os.path.basename(os.path.normpath(attempt))))
                   for c, p, t in ch.CORNERS]
        rows = [f.result() for f in futures]
    name = os.path.basename(os.path.normpath(attempt))
    ch.write_csv(os.path.join(attempt, "measured.csv"), rows,
                 f"body-tie study, {name}: ngspice on the schematic with the attempt's sizes at the 15 corners",
                 generator=f"# Generated by `python3 -m peak_range.study run {attempt}` (peak_range/study.py, "
                           "`make study-runs`); do not edit.")
    return rows


def read_measured(attempt: str) -> list[dict]:
    """The attempt's measured.csv through the checked reader of peak_range.tables."""
    path = os.path.join(attempt, "measured.csv")
    if not os.path.isfile(path):
        raise StudyError(f"no measured table at {path}: run `make study-runs`")
    try:
        return tables.read_measured(path)
    except tables.TableError as error:
        raise StudyError(str(error)) from None


# The specification's rows that the study measures (signoff/gmc_integrator.limits.toml).
_ROWS = spec.rows()
LIMITS = {key: (_ROWS[row].sense, _ROWS[row].limit)
          for key, row in (("fc_top_hz", "tuning_top"), ("fc_floor_hz", "tuning_floor"), ("a2pct_mv", "linear_input"))}
PREDICTED_KEY = {"fc_top_hz": "fc_top_hz", "fc_floor_hz": "fc_floor_hz", "a2pct_mv": "a2pct_mv"}
# the tool's error that docs/misses.md lists: past 20% on fc (row 5's bar), past 7% on a2pct
TOOL_ERROR_PCT = {"fc_top_hz": 20.0, "fc_floor_hz": 20.0, "a2pct_mv": 7.0}


def tool_error_pct(measured: float, predicted: float | None) -> float | None:
    """(tool / ngspice - 1) in percent; None where the tool gave no figure."""
    if predicted is None:
        return None
    if not (measured > 0 and math.isfinite(measured) and math.isfinite(predicted)):
        raise StudyError(f"cannot compare the tool's {predicted} with ngspice's {measured}")
    return (predicted / measured - 1) * 100


def worst(rows: list[dict], key: str) -> tuple[float, str]:
    """The worst figure against its limit and its corner: least for a min row, greatest for a max row."""
    sense, _ = LIMITS[key]
    pick = picks.least if sense == "min" else picks.greatest
    row = pick(rows, key=lambda r: r[key], name=lambda r: r["corner"], what=key)
    return row[key], row["corner"]


def met(key: str, value: float) -> bool:
    sense, limit = LIMITS[key]
    return value >= limit if sense == "min" else value <= limit


def measured_score(rows: list[dict]) -> tuple:
    """(rows met at every corner, then the worst-corner margins in decades, least first), as the sizing's score_of."""
    margins = []
    for key, (sense, limit) in LIMITS.items():
        value, _ = worst(rows, key)
        margins.append(math.log10(value / limit) if sense == "min" else math.log10(limit / value))
    # met from the margins as computed; rounded only for the order
    return (sum(m >= 0 for m in margins),) + tuple(sorted(round(m, 6) for m in margins))


def best_attempt(attempts: list[str]) -> str:
    """The study's attempt whose measurement meets the most rows, then has the largest least margin."""
    scored = [(attempt, measured_score(read_measured(attempt))) for attempt in attempts]
    return picks.greatest(scored, key=lambda item: item[1], name=lambda item: item[0], what="the measured score")[0]


def device_text(device: dict) -> str:
    return f"{device['finger_w_um']:g}/{device['l_um']:g} x{device['fingers']}"


def table(attempts: list[str]) -> str:
    lines = ["Generated by `make study` (python3 -m peak_range.study table) from each attempt's committed",
             "design.json (the prediction) and measured.csv (ngspice); do not edit. Sizes are finger W/L in um",
             "times fingers. err is the tool's figure against ngspice's, in percent.", ""]
    summary = ["| attempt | tie | MN | MP | worst fc_top_hz | worst fc_floor_hz | worst a2pct_mv | rows met |",
               "|---|---|---|---|---|---|---|---|"]
    for attempt in attempts:
        record = read_record(attempt)
        rows = read_measured(attempt)
        name = os.path.basename(os.path.normpath(attempt))
        cells = []
        n_met = 0
        for key in LIMITS:
            value, corner = worst(rows, key)
            ok = met(key, value)
            n_met += ok
            cells.append(f"{value:.4g} ({corner}) {'met' if ok else 'MISSED'}")
        summary.append(f"| {name} | {record['body_tie']} | {device_text(record['mn'])} | {device_text(record['mp'])} | "
                       + " | ".join(cells) + f" | {n_met} of {len(LIMITS)} |")
    lines += summary + [""]
    for attempt in attempts:
        record = read_record(attempt)
        rows = read_measured(attempt)
        predicted = record.get("prediction", {}).get("corners", {})
        name = os.path.basename(os.path.normpath(attempt))
        lines += [f"### {name} ({record['body_tie']}, MN {device_text(record['mn'])}, MP {device_text(record['mp'])})",
                  "",
                  "| corner | fc_top_hz sim / tool / err | fc_floor_hz sim / tool / err | floor span V | 1 kHz span V | "
                  "a2pct_mv sim / tool / err |", "|---|---|---|---|---|---|"]
        past = {key: [] for key in LIMITS}
        for r in rows:
            p = predicted.get(r["corner"], {})

            def cell(key, r=r, p=p):
                tool = p.get(PREDICTED_KEY[key])
                mark = "" if met(key, r[key]) else " MISSED"
                error = tool_error_pct(r[key], tool)
                if error is None:
                    return f"{r[key]:.4g} / - / -{mark}"
                if abs(error) > TOOL_ERROR_PCT[key]:
                    past[key].append(f"{r['corner']} ({error:+.1f}%)")
                return f"{r[key]:.4g} / {tool:.4g} / {error:+.1f}%{mark}"
            lines.append(f"| {r['corner']} | {cell('fc_top_hz')} | {cell('fc_floor_hz')} | {r['floor_span_v']:.3f} | "
                         f"{r['span_1khz_v']:.3f} | {cell('a2pct_mv')} |")
        lines.append("")
        for key, corners in past.items():
            if corners:
                lines.append(f"Tool error past {TOOL_ERROR_PCT[key]:g}% on {key}: {', '.join(corners)} "
                             "(docs/misses.md).")
                lines.append("")
    return "\n".join(lines)


def attempt_report(attempt: str) -> str:
    """One attempt's short report: its record, the commands that made and measured it, its table."""
    record = read_record(attempt)
    name = os.path.basename(os.path.normpath(attempt))
    section = table([attempt]).split(f"### {name} ", 1)[1]
    return "\n".join([
        f"# Study, attempt {name}",
        "",
        "Generated by `make study` (python3 -m peak_range.study table) from design.json and measured.csv",
        "beside it; do not edit.",
        "",
        f"- design record: design.json, tie `{record['body_tie']}`, MN W/L {record['mn']['finger_w_um']}/"
        f"{record['mn']['l_um']} um x {record['mn']['fingers']} fingers, MP W/L {record['mp']['finger_w_um']}/"
        f"{record['mp']['l_um']} um x {record['mp']['fingers']} fingers,"
        f" MiM {record['ci']['w_um']} um a side",
        f"- made by: `{record.get('generator', 'unknown')}` (its full output: size_output.txt)",
        f"- measured by: `python3 -m peak_range.study run {attempt}` (ngspice on the schematic with these sizes, "
        "15 corners; `make study-runs`)",
        "",
        f"### {name} " + section.rstrip(),
    ])


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.study", description="The body-tie study.")
    parser.add_argument("verb", choices=("run", "table"))
    parser.add_argument("attempts", nargs="+")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--work", default="build/study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default=None, help="table: write here instead of printing")
    args = parser.parse_args(argv)
    try:
        if args.verb == "run":
            for attempt in args.attempts:
                rows = run_attempt(attempt, args.netlist, args.work, max(1, args.jobs))
                print(f"study: {attempt}: {len(rows)} corners measured")
        else:
            text = table(args.attempts)
            if args.out:
                with open(args.out, "w", encoding="utf-8") as stream:
                    stream.write(text + "\n")
                for attempt in args.attempts:
                    with open(os.path.join(attempt, "report.md"), "w", encoding="utf-8") as stream:
                        stream.write(attempt_report(attempt) + "\n")
            else:
                print(text)
    except (StudyError, spice.SpiceError, ValueError, OSError) as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

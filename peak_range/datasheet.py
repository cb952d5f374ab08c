"""The datasheet of gmc_integrator, generated from one signoff run.

    peak-range datasheet [RUN] [--out build/datasheet/datasheet.md]      (make datasheet)

RUN is the folder of a `signoff run` (default build/signoff/gmc_integrator).
From it this reads:

    report.json              the verdict and each check's status (the verdict line is
                             rebuilt from them as signoff prints it), each row's result and
                             pending reason; the run's date is this file's modification time
    spec/table.md            the specification's table: each row's worst figure and corner
    spec/values.csv          every figure at every corner, held against table.md
    spec/ac/CORNER/          the ac bench's command.log: fc and span at the floor, the 1 kHz,
                             the top (the corner's vdd) and the fixed span
    spec/ac/tt_27c_sample_N/ the ac bench's fc_fixed_span_hz over the mismatch samples
    spec/sine/CORNER/        the sine bench's command.log: amp_mv_K and dist_pct_K of its ladder
    spec/noise/tt_27c/       the noise bench's command.log, and noise_spectrum.txt where the
                             bench writes one, else the ac response at that span (ac_khz.txt)

and from the project: the specification (peak_range.spec), the design record
(design/gmc_integrator.json) for the pin table and the sizes, and, for each row
whose specification lists attempts as out of reach (out_of_reach), each
listed record and the design.json and measured_ac.csv beside it. For the
plot of the floor against the 2% input it reads the sizing's predicted front
(docs/attempts/sizing_default/front.csv) and every folder of docs/attempts
that holds both measured_ac.csv and measured_dc.csv (make attempt-sims), with
its design.json.

It writes the markdown file and, in the folder named as the file without .md,
each figure as PNG with its data as CSV (the points it plots), so that a
datasheet can be compared with another by its figures. Every line that names
the run or its date starts with "Run: ". Everything is read, checked and drawn
before anything is written: a missing or garbled file stops with its name,
exit 2, and nothing is written. make datasheet writes into build/datasheet/;
only make datasheet-update copies that into docs/.
"""

from __future__ import annotations

import argparse
import csv
import datetime
import io
import json
import math
import os
import re
import sys

import numpy as np

from peak_range import benches, inputs, laws, mc, sine, spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "gmc_integrator"
DEFAULT_RUN = os.path.join("build", "signoff", CELL)
DEFAULT_OUT = os.path.join("build", "datasheet", "datasheet.md")
DESIGN = os.path.join(ROOT, "design", f"{CELL}.json")
ATTEMPTS = os.path.join(ROOT, "docs", "attempts")
FRONT = os.path.join(ATTEMPTS, "sizing_default", "front.csv")
FRONT_SIZES = ("wn", "fn", "ln", "wp", "fp", "lp")
FRONT_FIGURES = ("worst_floor_hz", "least_a2pct_mv")
# the sizing marks its pick 1, every other design 0
FRONT_PICK = ("pick", "picked")
# the two rows that trade, and each one's figure in an attempt's measured_BENCH.csv
TRADE_ROWS = (("tuning_floor", "ac", "fc_floor_hz"), ("linear_input", "dc", "a2pct_mv"))
TYPICAL = "tt_27c"
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
TABLE_COLUMNS = ("row", "limit", "worst", "unit", "where", "least", "greatest", "status")
VALUES_COLUMNS = ("row", "where", "value", "unit", "netlist")
# table.md prints five digits (signoff's .5g); values.csv prints every digit.
TABLE_DIGITS_REL = 1e-4
# command.log and values.csv print the same number (the bench's .6g); anything else is another run.
SAME_FIGURE_REL = 1e-9
STATUSES = ("met", "missed", "measured", "not measured")
# The four points of the ac bench: where each span is printed, and its fc.
AC_POINTS = (("floor", "floor_span_v", "fc_floor_hz"), ("1 kHz", "span_1khz_v", "fc_used_hz"),
             ("fixed", "fixed_span_v", "fc_fixed_span_hz"), ("top", None, "fc_top_hz"))
AC_NAMES = ("fc_top_hz", "fc_floor_hz", "floor_span_v", "span_1khz_v", "fc_used_hz", "fc_fixed_span_hz",
            "fixed_span_v", "fc_error_pct")
NOISE_NAMES = ("vn_rms_uv", "error_db", "span_1khz_v", "fc_used_hz", "tool_rms_uv")
SINE_NAMES = ("a2pct_mv", "dldr_db", "dfdr_db")
NOISE_SPECTRUM = ("noise_spectrum.txt", "onoise_spectrum")
NOISE_RESPONSE = ("ac_khz.txt", "mag")
# an attempt's record prints six digits, its measured_ac.csv the same .6g
RECORD_REL = 1e-5
PROCESS_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:purple"}
TEMP_STYLES = {-20.0: ":", 27.0: "-", 85.0: "--"}
POINT_MARKERS = {"floor": "v", "1 kHz": "o", "fixed": "x", "top": "^"}
FIGURE_DPI = 100


class DatasheetError(RuntimeError):
    """A file of the run or of the project is missing, garbled, or from another run."""


# ---- reading the run ---------------------------------------------------------------------------

def _text(path: str, what: str) -> str:
    if not os.path.isfile(path):
        raise DatasheetError(f"no {what} at {path}")
    with open(path, encoding="utf-8") as stream:
        return stream.read()


def _number(text: str, where: str) -> float:
    return inputs.cell(text, f"{where}:", DatasheetError)


def read_report(run: str) -> dict:
    """report.json: the run's name, verdict, checks and date (its modification time, UTC)."""
    path = os.path.join(run, "report.json")
    try:
        report = json.loads(_text(path, "report.json (is this a `signoff run` folder?)"))
    except json.JSONDecodeError as why:
        raise DatasheetError(f"{path}: {why}") from None
    for key in ("name", "verdict", "checks", "not_run"):
        if key not in report:
            raise DatasheetError(f"{path}: no {key!r}")
    if report["name"] != CELL:
        raise DatasheetError(f"{path}: a run of {report['name']!r}, not {CELL}")
    checks = report["checks"]
    if not isinstance(checks, dict) or not all(isinstance(c, dict) and "status" in c for c in checks.values()):
        raise DatasheetError(f"{path}: the checks have no status")
    if "spec" not in checks or "spec" in report["not_run"]:
        raise DatasheetError(f"{path}: the run left the spec check out (verdict {report['verdict']}); "
                             "run `signoff run signoff/gmc_integrator.toml` in full")
    stamp = datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc)
    return {"name": report["name"], "verdict": report["verdict"], "checks": checks,
            "not_run": list(report["not_run"]), "date": stamp.strftime("%Y-%m-%d %H:%M UTC"),
            "verdict_line": verdict_line(report)}


def verdict_line(report: dict) -> str:
    """The last line that `signoff run` printed, rebuilt from report.json in signoff's words."""
    def named(*states):
        return [name for name, check in report["checks"].items() if check["status"] in states]

    verdict, passed, failed = report["verdict"], named("pass"), named("fail", "error")
    parts = [f"{len(passed)} passed" + ", and a run that judges nothing fails" * (
        verdict == "FAIL" and not passed and not failed)]
    parts += [f"{words}: {', '.join(names)}" for words, names in (
        ("failed", failed), ("open", named("open")), ("not applicable", named("n/a")),
        ("not run", report["not_run"])) if names]
    return f"SIGNOFF {verdict} {report['name']}{'' if verdict == 'PASS' else ' (not signed off)'}: {'; '.join(parts)}"


def pending_reasons(report: dict, entries: list[dict]) -> dict[str, str]:
    """The pending reason of each spec row that signoff counted open. Every row of the specification must
    have its result in the spec check: a binding row as an item of its name, a stretch row as signoff's
    note "stretch row NAME, ...". A row missing there stops the datasheet, naming it."""
    check = report["checks"]["spec"]
    items, notes = check.get("items", []), check.get("notes", [])
    if not (isinstance(items, list) and all(isinstance(i, dict) and isinstance(i.get("name"), str) for i in items)):
        raise DatasheetError("report.json: the spec check's items are not named results")
    if not (isinstance(notes, list) and all(isinstance(note, str) for note in notes)):
        raise DatasheetError("report.json: the spec check's notes are not lines of text")
    named = {item["name"] for item in items}
    missing = [entry["name"] for entry in entries
               if not (any(note.startswith(f"stretch row {entry['name']}, ") for note in notes) if entry["stretch"]
                       else entry["name"] in named)]
    if missing:
        raise DatasheetError(f"report.json: the spec check holds no result for row {', '.join(missing)}")
    return {item["name"]: item["pending"] for item in items if "pending" in item}


def _limit_words(entry: dict) -> str:
    # signoff's own words for a bar (checks/spec.py, Row.limits): "at least X" or "at most X", .7g.
    return ", ".join(f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max"))
                     if key in entry)


def spec_entries() -> list[dict]:
    """The specification's [[spec]] rows, in its order, with their corners filled in."""
    corners = [c.name for c in spec.corners()]
    rows = spec.rows()
    out = []
    for entry in spec.read().get("spec", []):
        row = rows[entry["name"]]
        out.append({"name": row.name, "figure": row.figure, "sense": row.sense, "limit": row.limit,
                    "unit": row.unit, "stretch": row.stretch, "corners": list(row.corners),
                    "about": entry.get("about", row.name), "samples": int(entry.get("samples", 0)),
                    "statistic": entry.get("statistic", ""), "reason": entry.get("reason", ""),
                    "limit_words": _limit_words(entry), "every_corner": list(row.corners) == corners,
                    "out_of_reach": _records(entry)})
    return out


def _records(entry: dict) -> list[str]:
    records = entry.get("out_of_reach", [])
    if not (isinstance(records, list) and all(isinstance(record, str) for record in records)):
        raise DatasheetError(f"the specification's out_of_reach of row {entry['name']} is not a list of paths")
    return list(records)


def is_size(entry: dict) -> bool:
    """A row of the layout's size (CELL.area_um2), judged once, not at corners."""
    return entry["figure"].startswith(f"{CELL}.")


def margin(entry: dict, value: float) -> float:
    """signoff's margin (checks/spec.py, Row.margin): positive where the row is met, in the row's unit."""
    return value - entry["limit"] if entry["sense"] == "min" else entry["limit"] - value


def _cells(line: str) -> list[str]:
    if not (line.startswith("| ") and line.endswith(" |")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(run: str, entries: list[dict]) -> dict[str, dict]:
    """spec/table.md, row by row name; every row of the specification once, with its limit."""
    path = os.path.join(run, "spec", "table.md")
    lines = _text(path, "specification table").splitlines()
    if len(lines) < 2 or lines[0] != TABLE_HEADER or lines[1] != "|---" * len(TABLE_COLUMNS) + "|":
        raise DatasheetError(f"{path}: line 1 is not signoff's header {TABLE_HEADER!r}")
    by_about = {entry["about"]: entry for entry in entries}
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        where = f"{path}, line {number}"
        if len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{where}: not a row of {len(TABLE_COLUMNS)} cells")
        row = dict(zip(TABLE_COLUMNS, cells))
        entry = by_about.get(row["row"])
        if entry is None:
            raise DatasheetError(f"{where}: {row['row']!r} is no row of the specification")
        if entry["name"] in table:
            raise DatasheetError(f"{where}: row {entry['name']} is given twice")
        if row["limit"] != entry["limit_words"] or row["unit"] != entry["unit"]:
            raise DatasheetError(f"{where}: {row['limit']} {row['unit']} is not the specification's "
                                 f"{entry['limit_words']} {entry['unit']}")
        status = row["status"].removesuffix(" (stretch)").removesuffix(" on the schematic")
        if status not in STATUSES or row["status"].endswith(" (stretch)") != entry["stretch"]:
            raise DatasheetError(f"{where}: status {row['status']!r}")
        measured = status != "not measured"
        for key in ("worst", "least", "greatest"):
            row[key] = _number(row[key], f"{where}, {key}") if measured else None
        table[entry["name"]] = row
    missing = [entry["name"] for entry in entries if entry["name"] not in table]
    if missing:
        raise DatasheetError(f"{path}: no row for {', '.join(missing)}")
    return table


def read_values(run: str, entries: list[dict], table: dict[str, dict]) -> tuple[dict[str, list[tuple[str, float]]], set]:
    """spec/values.csv: each row's (where, value) pairs, and the netlists they were measured on; each row's
    worst, least and greatest must be table.md's, and a row of corners must hold its corners once each."""
    path = os.path.join(run, "spec", "values.csv")
    text = _text(path, "table of values")
    reader = csv.reader(io.StringIO(text))
    header = next(reader, None)
    if header is None or tuple(header) != VALUES_COLUMNS:
        raise DatasheetError(f"{path}: line 1 is not {','.join(VALUES_COLUMNS)}")
    units = {entry["name"]: entry["unit"] for entry in entries}
    values: dict[str, list[tuple[str, float]]] = {}
    netlists = set()
    for number, cells in enumerate(reader, start=2):
        where = f"{path}, line {number}"
        if len(cells) != len(VALUES_COLUMNS):
            raise DatasheetError(f"{where}: not {len(VALUES_COLUMNS)} cells")
        row = dict(zip(VALUES_COLUMNS, cells))
        if row["row"] not in units:
            raise DatasheetError(f"{where}: {row['row']!r} is no row of the specification")
        if row["unit"] != units[row["row"]]:
            raise DatasheetError(f"{where}: unit {row['unit']!r}, not {units[row['row']]!r}")
        values.setdefault(row["row"], []).append((row["where"], _number(row["value"], where)))
        netlists.add(row["netlist"])
    for entry in entries:
        found, printed = values.get(entry["name"], []), table[entry["name"]]
        if printed["worst"] is None:
            if found:
                raise DatasheetError(f"{path}: row {entry['name']} has values, but table.md says not measured")
            continue
        if not found:
            raise DatasheetError(f"{path}: no values of row {entry['name']}")
        if not entry["samples"] and not is_size(entry):
            wheres = [w for w, _ in found]
            if sorted(wheres) != sorted(entry["corners"]):
                raise DatasheetError(f"{path}: row {entry['name']} holds {', '.join(wheres)}, "
                                     f"not the corners {', '.join(entry['corners'])}")
        worst = min(found, key=lambda pair: margin(entry, pair[1]))
        numbers = [v for _, v in found]
        for key, value in (("worst", worst[1]), ("least", min(numbers)), ("greatest", max(numbers))):
            if not math.isclose(value, printed[key], rel_tol=TABLE_DIGITS_REL, abs_tol=0):
                raise DatasheetError(f"{path}: row {entry['name']}'s {key} {value:.6g} is not table.md's "
                                     f"{printed[key]:.5g}: the two tables are not of one run")
        if worst[0] != printed["where"]:
            raise DatasheetError(f"{path}: row {entry['name']}'s worst is at {worst[0]}, table.md says {printed['where']}")
    return values, netlists


_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)


def read_log(path: str, names) -> dict[str, float]:
    """The named figures of one bench run's command.log ("name = number" lines, each once)."""
    found: dict[str, list[str]] = {}
    for key, value in _LINE.findall(_text(path, "command.log")):
        found.setdefault(key, []).append(value)
    out = {}
    for name in names:
        if len(found.get(name, [])) != 1:
            raise DatasheetError(f"{path}: {len(found.get(name, []))} lines '{name} = ...', not one")
        out[name] = _number(found[name][0], f"{path}, {name}")
    return out


def read_bench(run: str, bench: str, corners, names) -> dict[str, dict[str, float]]:
    return {corner: read_log(os.path.join(run, "spec", bench, corner, "command.log"), names) for corner in corners}


def hold_logs_to_values(logs: dict[str, dict], entries: list[dict], values: dict) -> None:
    """Each figure that a log gives and values.csv holds must be the same number: the logs are this run's."""
    for entry in entries:
        bench, _, name = entry["figure"].partition(".")
        if bench not in logs or entry["samples"]:
            continue
        for where, value in values.get(entry["name"], []):
            printed = logs[bench].get(where, {}).get(name)
            if printed is not None and not math.isclose(printed, value, rel_tol=SAME_FIGURE_REL, abs_tol=0):
                raise DatasheetError(f"spec/{bench}/{where}/command.log prints {name} = {printed:.6g}, values.csv "
                                     f"{value:.6g} (row {entry['name']}): the logs are not this run's")


def ladder(run: str, corner: str) -> tuple[np.ndarray, np.ndarray]:
    """The sine bench's ladder at one corner: amplitudes (V) and distortions (fractions)."""
    rungs = range(1, sine.LADDER_RUNGS + 1)
    path = os.path.join(run, "spec", "sine", corner, "command.log")
    figures = read_log(path, [f"amp_mv_{k}" for k in rungs] + [f"dist_pct_{k}" for k in rungs])
    amp_v = np.array([figures[f"amp_mv_{k}"] * 1e-3 for k in rungs])
    dist = np.array([figures[f"dist_pct_{k}"] * 1e-2 for k in rungs])
    if not (np.all(amp_v > 0) and np.all(np.diff(amp_v) > 0) and np.all(dist > 0)):
        raise DatasheetError(f"{path}: the ladder's amplitudes must rise and its distortions be above zero")
    return amp_v, dist


def read_columns(path: str, second: str) -> tuple[np.ndarray, np.ndarray]:
    """A two-column file of ngspice's wrdata (wr_singlescale, wr_vecnames): frequency and `second`."""
    lines = _text(path, f"{second} file").splitlines()
    if not lines or lines[0].split() != ["frequency", second]:
        raise DatasheetError(f"{path}: line 1 is not 'frequency {second}'")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise DatasheetError(f"{path}: a line that is not two numbers") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < 2:
        raise DatasheetError(f"{path}: not two columns of two lines or more")
    freq_hz, column = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(freq_hz > 0) and np.all(np.diff(freq_hz) > 0) and np.all(column > 0)):
        raise DatasheetError(f"{path}: frequencies must rise, and every value be finite and above zero")
    return freq_hz, column


def read_noise(run: str) -> dict:
    """The noise bench at tt_27c: its printed totals, and the spectrum where it wrote one, else the response."""
    folder = os.path.join(run, "spec", "noise", TYPICAL)
    out = {"figures": read_log(os.path.join(folder, "command.log"), NOISE_NAMES)}
    for (name, column), kind in ((NOISE_SPECTRUM, "spectrum"), (NOISE_RESPONSE, "response")):
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            out["kind"], out["file"] = kind, name
            out["freq_hz"], out["column"] = read_columns(path, column)
            return out
    raise DatasheetError(f"{folder}: neither {NOISE_SPECTRUM[0]} nor {NOISE_RESPONSE[0]}")


def read_mismatch(run: str, entry: dict, values: dict) -> dict:
    """The ac bench's fc_fixed_span_hz over the mismatch samples (peak_range.mc), held to values.csv."""
    folder = os.path.join(run, "spec")
    try:
        samples_hz = mc.samples(folder, TYPICAL)
        figures = mc.summary(samples_hz)
    except mc.McError as why:
        raise DatasheetError(str(why)) from None
    if figures["count"] != entry["samples"]:
        raise DatasheetError(f"{folder}/ac: {figures['count']} mismatch samples, "
                             f"the specification draws {entry['samples']}")
    (_, theirs), = values[entry["name"]]
    if not math.isclose(figures["sigma_over_mean"], theirs, rel_tol=1e-3, abs_tol=0):
        raise DatasheetError(f"{folder}/ac: the samples' sigma/mean {figures['sigma_over_mean']:.6g} is not "
                             f"values.csv's {theirs:.6g}")
    return {"samples_hz": samples_hz, **figures}


def read_design(path: str = DESIGN) -> dict:
    try:
        record = json.loads(_text(path, "design record"))
        sizes = {key: (record[key]["finger_w_um"], record[key]["l_um"], record[key]["fingers"]) for key in ("mn", "mp")}
        return {"tie": record["body_tie"], "ports": record["ports"], "sizes": sizes, "ci": record.get("ci", {}),
                "models": {key: record[key]["model"] for key in ("mn", "mp")}}
    except json.JSONDecodeError as why:
        raise DatasheetError(f"{path}: {why}") from None
    except (KeyError, TypeError) as missing:
        raise DatasheetError(f"{path}: no {missing}") from None


def read_measured(path: str, corners: list[str]) -> tuple[dict[str, dict[str, float]], list[str]]:
    """An attempt's measured_BENCH.csv (peak_range.attempt_sim): each corner's figures, every corner of the
    specification once, and the figures' columns."""
    lines = [line for line in _text(path, "attempt's measurement").splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if not reader.fieldnames or reader.fieldnames[0] != "corner":
        raise DatasheetError(f"{path}: the first column is not corner")
    figures = {}
    for row in reader:
        if None in row or None in row.values():
            raise DatasheetError(f"{path}: a line of {len(reader.fieldnames)} cells is garbled")
        if row["corner"] in figures:
            raise DatasheetError(f"{path}: corner {row['corner']} is given twice")
        figures[row["corner"]] = {key: _number(value, f"{path}, {row['corner']} {key}")
                                  for key, value in row.items() if key != "corner"}
    if sorted(figures) != sorted(corners):
        raise DatasheetError(f"{path}: corners {', '.join(figures)}, not the specification's")
    return figures, [key for key in reader.fieldnames if key != "corner"]


def read_attempt(folder: str, corners: list[str]) -> dict:
    """An attempt of a row out of reach: its design record and signoff's figures at every corner."""
    design = read_design(os.path.join(folder, "design.json"))
    figures, columns = read_measured(os.path.join(folder, "measured_ac.csv"), corners)
    return {"name": os.path.basename(folder), "design": design, "figures": figures, "columns": columns}


def record_worst(path: str, entry: dict) -> tuple[float, str]:
    """An attempt's record (the output of its signoff sim): the row's worst figure and its corner."""
    line = re.search(rf"^row {re.escape(entry['name'])}, [a-z ]+: (\S+) .*? at ([A-Za-z0-9_]+)(;|$)",
                     _text(path, "attempt's record"), re.M)
    if line is None:
        raise DatasheetError(f"{path}: no line 'row {entry['name']}, ...' of signoff's")
    return _number(line[1], f"{path}, row {entry['name']}"), line[2]


def out_of_reach(entries: list[dict], table: dict, reasons: dict, corners: list[str]) -> list[dict]:
    """Each row whose specification lists attempts' records as out of reach (out_of_reach), with each attempt
    read from the folder of its record; the record's worst figure of the row must be its measured_ac.csv's."""
    found = []
    for entry in entries:
        if not entry["out_of_reach"]:
            continue
        attempts = []
        for record in entry["out_of_reach"]:
            path = os.path.join(ROOT, record)
            printed, corner = record_worst(path, entry)
            attempt = read_attempt(os.path.dirname(path), corners)
            name = entry["figure"].partition(".")[2]
            if name in attempt["columns"]:
                by_corner = {c: f[name] for c, f in attempt["figures"].items()}
                worst = min(by_corner, key=lambda c: margin(entry, by_corner[c]))
                if worst != corner or not math.isclose(by_corner[worst], printed, rel_tol=RECORD_REL, abs_tol=0):
                    raise DatasheetError(f"{record} gives row {entry['name']} {printed:.6g} at {corner}, its "
                                         f"measured_ac.csv {by_corner[worst]:.6g} at {worst}")
            attempts.append(attempt)
        found.append({"entry": entry, "reason": reasons.get(entry["name"], ""), "printed": table[entry["name"]],
                      "attempts": attempts})
    return found


def project_path(path: str) -> str:
    """A path as the datasheet prints it: relative to the project where it lies in it."""
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return relative if not relative.startswith("..") else path


def read_front(path: str) -> list[dict]:
    """The sizing's predicted front: each design's tie, sizes (finger W and L in um, fingers), worst floor
    (Hz) and least 2% input (mV peak), whether the sizing picked it, and the two figures' corners where the
    file gives them. A missing file, a missing column, a cell that is not what its column holds, or more
    than one pick fails."""
    if not os.path.isfile(path):
        raise DatasheetError(f"no sizing front at {project_path(path)}: the sizing writes it (its front.csv "
                             "beside docs/attempts/sizing_default/design.json)")
    lines = [line for line in _text(path, "sizing front").splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    columns = reader.fieldnames or []
    picks = [name for name in FRONT_PICK if name in columns]
    missing = [name for name in ("tie",) + FRONT_SIZES + FRONT_FIGURES if name not in columns]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if len(picks) != 1:
        raise DatasheetError(f"{path}: {len(picks)} columns of {' or '.join(FRONT_PICK)}, not one")
    front = []
    for number, row in enumerate(reader, start=2):
        where = f"{path}, design {number - 1}"
        if None in row or None in row.values():
            raise DatasheetError(f"{where}: not {len(columns)} cells")
        if row["tie"] not in laws.TIES:
            raise DatasheetError(f"{where}: tie {row['tie']!r} is none of {', '.join(laws.TIES)}")
        point = {"tie": row["tie"], **{key: _number(row[key], f"{where}, {key}") for key in FRONT_SIZES + FRONT_FIGURES}}
        if not all(point[key] > 0 for key in FRONT_SIZES + FRONT_FIGURES):
            raise DatasheetError(f"{where}: a size or a figure is not above zero")
        if not all(point[key] == int(point[key]) for key in ("fn", "fp")):
            raise DatasheetError(f"{where}: fingers {point['fn']:g} and {point['fp']:g} are not whole numbers")
        if row[picks[0]] not in ("0", "1"):
            raise DatasheetError(f"{where}: {picks[0]} {row[picks[0]]!r} is neither 0 nor 1")
        point.update(pick=row[picks[0]] == "1", floor_corner=row.get("floor_corner", ""),
                     a2pct_corner=row.get("a2pct_corner", ""))
        front.append(point)
    if sum(point["pick"] for point in front) > 1:
        raise DatasheetError(f"{path}: {sum(point['pick'] for point in front)} designs picked, not one")
    return sorted(front, key=lambda point: (point["worst_floor_hz"], -point["least_a2pct_mv"]))


def worst_of(entry: dict, by_corner: dict[str, float]) -> tuple[float, str]:
    """A row's worst figure over the corners (its least margin) and that corner."""
    corner = min(by_corner, key=lambda c: margin(entry, by_corner[c]))
    return by_corner[corner], corner


def same_design(design: dict, block: dict) -> bool:
    """The same tie, MN and MP sizes and MiM as the block's record."""
    return (design["tie"] == block["tie"] and design["sizes"] == block["sizes"]
            and all(design["ci"].get(key) == block["ci"].get(key) for key in ("w_um", "l_um")))


def read_candidates(folder: str, entries: list[dict], corners: list[str], block: dict) -> list[dict]:
    """Every attempt in folder that holds both measured_ac.csv and measured_dc.csv, by name: its worst floor
    and least 2% input over the corners, their corners, and whether its record has the block's sizes."""
    rows = {entry["name"]: entry for entry in entries}
    if not os.path.isdir(folder):
        raise DatasheetError(f"no attempts' folder at {project_path(folder)}")
    found = []
    for name in sorted(os.listdir(folder)):
        attempt = os.path.join(folder, name)
        if not all(os.path.isfile(os.path.join(attempt, f"measured_{bench}.csv")) for _, bench, _ in TRADE_ROWS):
            continue
        candidate = {"name": name, "design": read_design(os.path.join(attempt, "design.json"))}
        for row_name, bench, figure in TRADE_ROWS:
            path = os.path.join(attempt, f"measured_{bench}.csv")
            figures, columns = read_measured(path, corners)
            if figure not in columns:
                raise DatasheetError(f"{path}: no column {figure}")
            candidate[row_name] = worst_of(rows[row_name], {c: f[figure] for c, f in figures.items()})
        candidate["block"] = same_design(candidate["design"], block)
        found.append(candidate)
    return found


def block_point(entries: list[dict], values: dict) -> dict:
    """The block's worst floor and 2% input: the signoff run's own worst figures of the two rows."""
    rows = {entry["name"]: entry for entry in entries}
    missing = [row_name for row_name, _, _ in TRADE_ROWS if not values.get(row_name)]
    if missing:
        raise DatasheetError(f"the run has no values of row {', '.join(missing)}, so the block cannot be marked")
    return {row_name: worst_of(rows[row_name], dict(values[row_name])) for row_name, _, _ in TRADE_ROWS}


def read_run(run: str) -> dict:
    """Everything the datasheet shows, read and checked."""
    corners = spec.corners()
    names = [c.name for c in corners]
    entries = spec_entries()
    report = read_report(run)
    table = read_table(run, entries)
    values, netlists = read_values(run, entries, table)
    logs = {"ac": read_bench(run, "ac", names, AC_NAMES),
            "sine": read_bench(run, "sine", names, SINE_NAMES)}
    noise = read_noise(run)
    logs["noise"] = {TYPICAL: noise["figures"]}
    hold_logs_to_values(logs, entries, values)
    mismatch = [e for e in entries if e["samples"] and e["figure"] == f"ac.{mc.FIGURE}"]
    if len(mismatch) != 1:
        raise DatasheetError(f"the specification has {len(mismatch)} mismatch rows of ac.{mc.FIGURE}, not one")
    design = read_design()
    return {"run": run, "report": report, "corners": corners, "entries": entries, "table": table,
            "values": values, "netlists": sorted(netlists), "ac": logs["ac"], "sine_logs": logs["sine"],
            "ladders": {corner: ladder(run, corner) for corner in names}, "noise": noise,
            "rows": {entry["name"]: entry for entry in entries},
            "mismatch": read_mismatch(run, mismatch[0], values), "mismatch_row": mismatch[0],
            "design": design, "front": read_front(FRONT),
            "candidates": read_candidates(ATTEMPTS, entries, names, design),
            "block": block_point(entries, values),
            "out_of_reach": out_of_reach(entries, table, pending_reasons(report, entries), names)}


# ---- figures ------------------------------------------------------------------------------------

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _band() -> str:
    lo_hz, hi_hz = benches.NOISE_BAND_HZ
    return f"{lo_hz:g} Hz to {hi_hz / 1e3:g} kHz"


def run_label(data: dict) -> str:
    return f"signoff run of {data['report']['date']}: {data['report']['verdict_line']}"


def _finish(fig, data: dict):
    fig.text(0.01, 0.01, run_label(data), fontsize=6, color="0.3")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    return fig


def ac_points(data: dict) -> dict[str, list[tuple[str, float, float]]]:
    """Each corner's four (point, span_v, fc_hz) of the ac bench, by span."""
    out = {}
    for corner in data["corners"]:
        log = data["ac"][corner.name]
        points = [(name, log[span] if span else corner.vdd_v, log[fc]) for name, span, fc in AC_POINTS]
        out[corner.name] = sorted(points, key=lambda p: p[1])
    return out


def figure_fc_against_span(data: dict):
    plt = _pyplot()
    floor, top = data["rows"]["tuning_floor"], data["rows"]["tuning_top"]
    vdd = f"{max(c.vdd_v for c in data['corners']):.1f} V"
    fig, ax = plt.subplots(figsize=(7.5, 5.5))
    for corner in data["corners"]:
        points = ac_points(data)[corner.name]
        spans_v, fcs_hz = [p[1] for p in points], [p[2] for p in points]
        colour, style = PROCESS_COLOURS[corner.process], TEMP_STYLES.get(corner.temp_c, "-.")
        ax.plot(spans_v, fcs_hz, style, color=colour, linewidth=0.8, label=corner.name)
        for name, span_v, fc_hz in points:
            ax.plot([span_v], [fc_hz], POINT_MARKERS[name], color=colour, markersize=4, fillstyle="none")
    ax.set_yscale("log")
    ax.axhline(floor["limit"], color="0.5", linewidth=0.8)
    ax.axhline(top["limit"], color="0.5", linewidth=0.8)
    ax.axvline(max(c.vdd_v for c in data["corners"]), color="0.5", linewidth=0.8)
    ax.text(0.16, floor["limit"] * 1.2, f"{floor['name']}: {floor['limit_words']} {floor['unit']}", fontsize=7,
            color="0.3")
    ax.text(0.16, top["limit"] * 1.2, f"{top['name']}: {top['limit_words']} {top['unit']} at {vdd}", fontsize=7,
            color="0.3")
    ax.set_xlabel("rail span VP - VN (V)")
    ax.set_ylabel("fc (Hz)")
    ax.set_title("fc against span: the ac bench's four points a corner\n"
                 "(v floor, o 1 kHz, x the tool's 1 kHz span, ^ 1.0 V; lines only join them)", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6, ncol=3, loc="lower right")
    return _finish(fig, data)


def figure_noise(data: dict):
    plt = _pyplot()
    noise, figures = data["noise"], data["noise"]["figures"]
    fig, ax = plt.subplots(figsize=(7, 4.5))
    if noise["kind"] == "spectrum":
        ax.loglog(noise["freq_hz"], noise["column"] * 1e9, color="black")
        ax.set_ylabel("output noise density (nV/sqrt(Hz))")
        ax.set_title(f"{TYPICAL}: output noise spectrum of the noise bench at the 1 kHz span", fontsize=9)
    else:
        ax.loglog(noise["freq_hz"], noise["column"], color="black")
        ax.set_ylabel("|v(OUT)| for 1 A into OUT (V/A)")
        ax.set_title(f"{TYPICAL}: not a noise spectrum. The response at the noise bench's 1 kHz span\n"
                     "(its ac_khz.txt); the bench prints the band's total only", fontsize=9)
    ax.axvline(figures["fc_used_hz"], color="0.5", linewidth=0.8)
    for f_hz in benches.NOISE_BAND_HZ:
        ax.axvline(f_hz, color="0.7", linewidth=0.8, linestyle=":")
    ax.text(0.02, 0.05, f"noise {_band()}: {figures['vn_rms_uv']:.4g} uV rms (ngspice), "
            f"{figures['tool_rms_uv']:.4g} uV rms (tool)\nspan {figures['span_1khz_v']:.4g} V, "
            f"fc {figures['fc_used_hz']:.4g} Hz (grey line); dotted: the band", transform=ax.transAxes, fontsize=7)
    ax.set_xlabel("frequency (Hz)")
    ax.grid(True, which="both", linewidth=0.3)
    return _finish(fig, data)


def figure_distortion(data: dict):
    plt = _pyplot()
    linear = data["rows"]["linear_input"]
    fig, ax = plt.subplots(figsize=(7.5, 5.5))
    for corner in data["corners"]:
        amp_v, dist = data["ladders"][corner.name]
        ax.loglog(amp_v * 1e3, dist * 100, TEMP_STYLES.get(corner.temp_c, "-."), marker=".", markersize=3,
                  color=PROCESS_COLOURS[corner.process], linewidth=0.8, label=corner.name)
    ax.axhline(sine.DISTORTION_2PCT * 100, color="0.5", linewidth=0.8)
    ax.axvline(linear["limit"], color="0.5", linewidth=0.8)
    ax.text(0.55, sine.DISTORTION_2PCT * 100 * 1.15, "2%", fontsize=7, color="0.3")
    ax.text(linear["limit"] * 1.04, 0.004, f"{linear['name']}: {linear['limit_words']} {linear['unit']}",
            fontsize=7, color="0.3")
    ax.set_xlabel("sine amplitude at IN (mV peak)")
    ax.set_ylabel("amplitude distortion (%)")
    ax.set_title("Amplitude distortion against amplitude: the sine bench's ladder at the 1 kHz span", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6, ncol=3, loc="upper left")
    return _finish(fig, data)


def figure_mismatch(data: dict):
    plt = _pyplot()
    m = data["mismatch"]
    fig, ax = plt.subplots(figsize=(7, 4.5))
    ax.hist(m["samples_hz"], bins=12, color="0.5", edgecolor="black", linewidth=0.5)
    ax.axvline(m["mean_hz"], color="black", linewidth=0.8)
    ax.set_xlabel("fc at the tool's 1 kHz span, fc_fixed_span_hz (Hz)")
    ax.set_ylabel("samples")
    ax.set_title(f"{TYPICAL}, {m['count']} mismatch samples: mean {m['mean_hz']:.4g} Hz, "
                 f"sigma {m['sigma_hz']:.4g} Hz, sigma/mean {m['sigma_over_mean']:.4f}", fontsize=9)
    return _finish(fig, data)


def figure_floor_against_input(data: dict):
    plt = _pyplot()
    (floor_name, _, _), (input_name, _, _) = TRADE_ROWS
    floor, linear = data["rows"][floor_name], data["rows"][input_name]
    fig, ax = plt.subplots(figsize=(7.5, 5.5))
    front = data["front"]
    ax.plot([p["worst_floor_hz"] for p in front], [p["least_a2pct_mv"] for p in front], "-", marker=".",
            color="0.4", linewidth=0.8, label=f"the sizing's predicted front ({len(front)} designs)")
    for point in (p for p in front if p["pick"]):
        ax.plot([point["worst_floor_hz"]], [point["least_a2pct_mv"]], "*", color="tab:orange", markersize=11,
                label="the sizing's pick (predicted)")
    for candidate in data["candidates"]:
        x, y = candidate[floor_name][0], candidate[input_name][0]
        ax.plot([x], [y], "o", color="tab:blue", fillstyle="none", markersize=6, label=candidate["name"])
        ax.annotate(candidate["name"] + " (the block's sizes)" * candidate["block"], (x, y), xytext=(4, 4),
                    textcoords="offset points", fontsize=6, color="tab:blue")
    x, y = data["block"][floor_name][0], data["block"][input_name][0]
    ax.plot([x], [y], "D", color="tab:red", markersize=7, label=f"{CELL}, this run's worst figures")
    ax.annotate(CELL, (x, y), xytext=(4, -10), textcoords="offset points", fontsize=7, color="tab:red")
    ax.set_xscale("log")
    ax.axvline(floor["limit"], color="0.5", linewidth=0.8)
    ax.axhline(linear["limit"], color="0.5", linewidth=0.8)
    ax.text(floor["limit"] * 1.05, ax.get_ylim()[0], f"{floor['name']}: {floor['limit_words']} {floor['unit']}",
            fontsize=7, color="0.3", rotation=90, va="bottom")
    ax.text(ax.get_xlim()[0], linear["limit"], f" {linear['name']}: {linear['limit_words']} {linear['unit']}",
            fontsize=7, color="0.3", va="bottom")
    ax.set_xlabel(f"worst floor over the corners, {floor['name']} ({floor['unit']})")
    ax.set_ylabel(f"least 2% input over the corners, {linear['name']} ({linear['unit']})")
    ax.set_title("The floor against the 2% input: the sizing's predicted front, the attempts measured by "
                 "signoff sim\nand the block in this run", fontsize=9)
    ax.grid(True, which="both", linewidth=0.3)
    ax.legend(fontsize=6, loc="lower right")
    return _finish(fig, data)


FIGURES = (("fc_against_span", figure_fc_against_span), ("noise_tt_27c", figure_noise),
           ("distortion_against_amplitude", figure_distortion), ("fc_mismatch_histogram", figure_mismatch),
           ("floor_against_input", figure_floor_against_input))


def series_fc_against_span(data: dict) -> tuple[list[str], list[list]]:
    return (["corner", "point", "span_v", "fc_hz"],
            [[corner, *point] for corner, points in ac_points(data).items() for point in points])


def series_noise(data: dict) -> tuple[list[str], list[list]]:
    noise = data["noise"]
    column = "noise_v_per_rthz" if noise["kind"] == "spectrum" else "response_v_per_a"
    return ["frequency_hz", column], [[f, v] for f, v in zip(noise["freq_hz"], noise["column"])]


def series_distortion(data: dict) -> tuple[list[str], list[list]]:
    rows = []
    for corner in data["corners"]:
        amp_v, dist = data["ladders"][corner.name]
        rows += [[corner.name, a * 1e3, d * 100] for a, d in zip(amp_v, dist)]
    return ["corner", "amp_mv", "dist_pct"], rows


def series_mismatch(data: dict) -> tuple[list[str], list[list]]:
    return ["sample", "fc_fixed_span_hz"], [[k, v] for k, v in enumerate(data["mismatch"]["samples_hz"], start=1)]


def series_floor_against_input(data: dict) -> tuple[list[str], list[list]]:
    """The front (by floor), each measured attempt, then the block: sizes, the worst floor and the least 2%
    input with their corners. kind: front, front_pick, attempt, attempt_of_the_block or block."""
    (floor_name, _, _), (input_name, _, _) = TRADE_ROWS
    header = ["kind", "name", "tie", *FRONT_SIZES, "worst_floor_hz", "floor_corner", "least_a2pct_mv",
              "a2pct_corner"]

    def sizes(design):
        (wn, ln, fn), (wp, lp, fp) = design["sizes"]["mn"], design["sizes"]["mp"]
        return [design["tie"], float(wn), float(fn), float(ln), float(wp), float(fp), float(lp)]

    rows = [["front_pick" if p["pick"] else "front", "", p["tie"], *[p[key] for key in FRONT_SIZES],
             p["worst_floor_hz"], p["floor_corner"], p["least_a2pct_mv"], p["a2pct_corner"]] for p in data["front"]]
    for candidate in data["candidates"]:
        rows.append(["attempt_of_the_block" if candidate["block"] else "attempt", candidate["name"],
                     *sizes(candidate["design"]), *candidate[floor_name], *candidate[input_name]])
    rows.append(["block", CELL, *sizes(data["design"]), *data["block"][floor_name], *data["block"][input_name]])
    return header, rows


SERIES = {"fc_against_span": series_fc_against_span, "noise_tt_27c": series_noise,
          "distortion_against_amplitude": series_distortion, "fc_mismatch_histogram": series_mismatch,
          "floor_against_input": series_floor_against_input}


def series_csv(name: str, header: list[str], rows: list[list]) -> bytes:
    """A figure's points as CSV, numbers to six digits as the benches print them."""
    lines = [f"# the points of {name}.png, written with it by `peak-range datasheet`; do not edit.",
             ",".join(header)]
    lines += [",".join(f"{cell:.6g}" if isinstance(cell, float) else str(cell) for cell in row) for row in rows]
    return ("\n".join(lines) + "\n").encode("utf-8")


def png(fig) -> bytes:
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=FIGURE_DPI, metadata={"Software": None})
    _pyplot().close(fig)
    return buffer.getvalue()


# ---- the markdown -------------------------------------------------------------------------------

def _g(value: float, digits: int = 5) -> str:
    return f"{value:.{digits}g}"


def _signed(value: float, digits: int = 5) -> str:
    return f"{value:+.{digits}g}"


def pin_rows(data: dict) -> list[list[str]]:
    """IN, OUT, VP, VN, VNW, VSUB: what each is, its type and direction, its allowed range and what the
    tie's benches apply (benches/macros.inc)."""
    vdd_v = max(c.vdd_v for c in data["corners"])
    tie = data["design"]["tie"]
    spans_v = [data["ac"][c.name]["floor_span_v"] for c in data["corners"]]
    vdd = f"{vdd_v:.1f} V"
    span = f"the rail span, from {_g(min(spans_v))} V (the least floor span) to {vdd}"
    rails = {"fixed_well": ("0", span, vdd), "source": ("0", span, "VP"),
             "centred": (f"({vdd} - span)/2", f"({vdd} + span)/2", vdd)}
    if tie == "well_knee":
        try:
            knee_low_v = laws.knee_well_v(vdd_v, vdd_v)
        except ValueError as why:
            raise DatasheetError(f"design record: body tie {tie!r}: {why}") from None
        rails[tie] = ("0", span, f"{vdd} up to a span of {_g(laws.KNEE_SPAN_V)} V, then falling linearly to "
                                 f"{_g(knee_low_v)} V at a span of {vdd}")
    if tie not in rails:
        raise DatasheetError(f"design record: body tie {tie!r}")
    vn, vp, vnw = rails[tie]
    # VN only at the benches' value, because MN's body effect moves fc with it
    # VNW no lower than the tie allows, because MP's source junction turns on past it
    vn_allowed = "0 V (at VSUB)" if vn == "0" else vn
    forward_v = laws.forward_bias_allowed_v(tie)
    vnw_allowed = (f"VP - {_g(forward_v)} V" if forward_v > 0 else "VP") + f" to {vdd}"
    rows = {"IN": ["the gates of MN and MP", "signal", "input", "within VN to VP", "OUT (unity feedback)"],
            "OUT": ["the drains and CI's top plate", "signal", "output", "within VN to VP", "IN (unity feedback)"],
            "VP": ["MP's source, the upper rail", "power", "input", f"0 to {vdd}", vp],
            "VN": ["MN's source, the lower rail", "ground", "input", vn_allowed, vn],
            "VNW": ["MP's n-well (n+ ring)", "power", "input", vnw_allowed, vnw],
            "VSUB": ["the substrate: MN's body (p+ ring), CI's bottom plate", "ground", "input", "0", "0"]}
    ports = data["design"]["ports"]
    if sorted(ports) != sorted(rows):
        raise DatasheetError(f"design record: ports {', '.join(ports)}, not {', '.join(rows)}")
    return [[port] + rows[port] for port in ports]


def _table(header: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            + ["| " + " | ".join(cell.replace("|", r"\|") for cell in row) + " |" for row in rows])


def _conditions(entry: dict) -> str:
    if entry["samples"]:
        return f"{entry['samples']} mismatch samples at {', '.join(entry['corners'])}, {entry['statistic']}"
    if is_size(entry):
        return "the layout's bounding box"
    if entry["every_corner"]:
        return f"the {len(entry['corners'])} corners"
    return f"{', '.join(entry['corners'])} only ({entry['reason']})"


def spec_rows(data: dict) -> list[list[str]]:
    rows = []
    for entry in data["entries"]:
        printed = data["table"][entry["name"]]
        if printed["worst"] is None:
            rows.append([entry["name"], entry["about"], _conditions(entry), printed["limit"], "", entry["unit"], "",
                         "", "", printed["status"]])
            continue
        where, worst = min(data["values"][entry["name"]], key=lambda pair: margin(entry, pair[1]))
        rows.append([entry["name"], entry["about"], _conditions(entry), f"{printed['limit']}", _g(worst),
                     entry["unit"], where, _signed(margin(entry, worst)), _g(worst / entry["limit"]),
                     printed["status"]])
    return rows


def corner_rows(data: dict) -> tuple[list[str], list[list[str]]]:
    per_corner = [e for e in data["entries"] if e["every_corner"] and not e["samples"] and not is_size(e)]
    header = ["corner"] + [f"{e['name']} ({e['unit']})" for e in per_corner]
    rows = []
    for corner in data["corners"]:
        cells = [corner.name]
        for entry in per_corner:
            value = dict(data["values"].get(entry["name"], []))[corner.name]
            cells.append(_g(value) + ("" if margin(entry, value) >= 0 else " (missed)"))
        rows.append(cells)
    return header, rows


def _sizes(design: dict) -> str:
    (wn, ln, fn), (wp, lp, fp) = design["sizes"]["mn"], design["sizes"]["mp"]
    return f"{design['tie']}, MN {_g(wn)}/{_g(ln)} x{fn}, MP {_g(wp)}/{_g(lp)} x{fp}"


def attempt_rows(row: dict, data: dict) -> tuple[list[str], list[list[str]]]:
    """Each attempt's worst figure at every row whose ac figure its measured_ac.csv holds."""
    entries = [e for e in data["entries"] if not (e["samples"] or e["stretch"]) and e["figure"].startswith("ac.")]
    columns = [e for e in entries if all(e["figure"].partition(".")[2] in a["columns"] for a in row["attempts"])]
    header = ["attempt", "tie, MN, MP (W/L um x fingers)"] + [f"{e['name']}: worst ({e['unit']}), corner, misses"
                                                             for e in columns]
    rows = []
    for attempt in row["attempts"]:
        cells = [attempt["name"], _sizes(attempt["design"])]
        for entry in columns:
            name = entry["figure"].partition(".")[2]
            by_corner = {c: f[name] for c, f in attempt["figures"].items()}
            corner = min(by_corner, key=lambda c: margin(entry, by_corner[c]))
            misses = sum(margin(entry, v) < 0 for v in by_corner.values())
            cells.append(f"{_g(by_corner[corner])}, {corner}, " + (f"missed at {misses}" if misses else "met"))
        rows.append(cells)
    return header, rows


def best_attempt(row: dict) -> tuple[str, float, str] | None:
    entry, name = row["entry"], row["entry"]["figure"].partition(".")[2]
    best = None
    for attempt in row["attempts"]:
        by_corner = {c: f[name] for c, f in attempt["figures"].items() if name in f}
        if not by_corner:
            continue
        corner = min(by_corner, key=lambda c: margin(entry, by_corner[c]))
        if best is None or margin(entry, by_corner[corner]) > margin(entry, best[1]):
            best = (attempt["name"], by_corner[corner], corner)
    return best


def _netlists(netlists: list[str]) -> str:
    # values.csv's netlist column: "layout" is the extracted netlist of a full run.
    words = {"layout": "on the extracted layout", "schematic": "on the schematic"}
    return " and ".join(words.get(name, f"on the {name} netlist") for name in netlists)


def _model(design: dict, device: str) -> str:
    return design["models"][device].split("__")[-1]


def _capacitor(design: dict) -> str:
    ci = design["ci"]
    try:
        return (f"{ci['model'].split('__')[-1]}, {_g(ci['w_um'])} x {_g(ci['l_um'])} um, "
                f"{ci['c_typ_f'] * 1e12:.5g} pF at the typical corner")
    except KeyError as missing:
        raise DatasheetError(f"design record: ci has no {missing}") from None


def trade_words(data: dict) -> str:
    (floor_name, _, _), (input_name, _, _) = TRADE_ROWS
    floor, linear = data["rows"][floor_name], data["rows"][input_name]

    def figures(point):
        return (f"{_g(point[floor_name][0])} {floor['unit']} at {point[floor_name][1]} and "
                f"{_g(point[input_name][0])} {linear['unit']} at {point[input_name][1]}")

    front, picked = data["front"], [p for p in data["front"] if p["pick"]]
    words = [f"The worst floor over the corners ({floor_name}, logarithmic) against the least 2% input over the "
             f"corners ({input_name}). The line is the sizing's predicted front, {len(front)} designs "
             f"({project_path(FRONT)})."]
    for p in picked:
        words.append(f"The star is its pick, {p['tie']}, MN {_g(p['wn'])}/{_g(p['ln'])} x{p['fn']:g}, "
                     f"MP {_g(p['wp'])}/{_g(p['lp'])} x{p['fp']:g}, predicted at {_g(p['worst_floor_hz'])} "
                     f"{floor['unit']} and {_g(p['least_a2pct_mv'])} {linear['unit']}.")
    if not picked:
        words.append("The front marks no pick.")
    words.append("Each circle is an attempt measured by signoff sim on its extracted layout, with the ac and dc "
                 f"benches at the {len(data['corners'])} corners ({project_path(ATTEMPTS)}/NAME/measured_ac.csv and "
                 "measured_dc.csv, make attempt-sims).")
    words += [c["name"] + " (the block's sizes)" * c["block"] + f" reaches {figures(c)}." for c in data["candidates"]]
    if not data["candidates"]:
        words.append("No attempt holds both files yet.")
    words.append(f"The diamond is the block, this run's worst figures, {figures(data['block'])}. The grey lines "
                 f"are the limits, {floor['limit_words']} {floor['unit']} and {linear['limit_words']} "
                 f"{linear['unit']}.")
    return " ".join(words)


def render(data: dict, figure_folder: str) -> str:
    report, design, shown_run = data["report"], data["design"], data["run"]
    (wn, ln, fn), (wp, lp, fp) = design["sizes"]["mn"], design["sizes"]["mp"]
    lines = [
        f"# {CELL} datasheet",
        "",
        "Generated by `peak-range datasheet`; do not edit. `make datasheet` makes it again from the last signoff "
        "run into build/datasheet/, `make datasheet-check` compares that with this copy by its figures, and "
        "`make datasheet-update` replaces this copy. Tables and figures are from the signoff run below.",
        f"Run: {report['date']}, {shown_run}, `{report['verdict_line']}`.",
        "",
        f"The block, on sky130A: the self-biased transconductor of MN ({_model(design, 'mn')}, "
        f"{_g(wn)}/{_g(ln)} um x{fn}) and MP ({_model(design, 'mp')}, {_g(wp)}/{_g(lp)} um x{fp}), "
        f"with CI ({_capacitor(design)}), tuned by its rail span VP - VN; body tie `{design['tie']}` "
        "(design/gmc_integrator.json; sizes are finger W/L times fingers). Every figure is signoff's, "
        f"{_netlists(data['netlists'])}, at the specification's {len(data['corners'])} corners "
        "(signoff/gmc_integrator.limits.toml).",
        "",
        "## Pins",
        "",
        "No rail or body is above 1.0 V (the specification). The last column is what the benches apply for "
        f"the `{design['tie']}` tie (benches/macros.inc).",
        "",
    ]
    lines += _table(["pin", "description", "type", "direction", "allowed range", "in the benches"], pin_rows(data))
    lines += ["", "## The specification's rows", "",
              "Read from the run's spec/table.md and spec/values.csv. "
              "Worst is the figure of least margin "
              "(signoff's: worst - limit for a least, limit - worst for a most, in the row's unit); a margin "
              "is positive where the row is met.", ""]
    lines += _table(["row", "about", "conditions", "limit", "worst", "unit", "corner", "margin", "worst / limit",
                     "status"],
                    spec_rows(data))
    header, rows = corner_rows(data)
    lines += ["", "### At every corner", "", "From spec/values.csv.", ""] + _table(header, rows)
    m = data["mismatch"]
    noise = data["noise"]
    figure_text = {
        "fc_against_span": (
            "fc against span at the 15 corners",
            "The ac bench prints four points a corner, and this plots those four: the floor span (4 Ut of "
            "headroom), the span that gives 1 kHz, the tool's predicted 1 kHz span (the fixed span of the "
            "mismatch row) and the corner's vdd, 1.0 V. Lines join them; no curve between them was measured. "
            "Read from the run's spec/ac/CORNER/command.log (fc_floor_hz, floor_span_v, fc_used_hz, "
            "span_1khz_v, fc_fixed_span_hz, fixed_span_v, fc_top_hz). Where the floor lies above 1 kHz "
            "(the hot corners) the 1 kHz point is the floor point."),
        "noise_tt_27c": (
            "Noise at tt_27c",
            ("The noise spectrum that the noise bench wrote (noise/tt_27c/noise_spectrum.txt)."
             if noise["kind"] == "spectrum" else
             f"Not a noise spectrum. The noise bench prints only the total from {_band()}, and its run "
             "folder holds no spectrum. The plot is what there is: |v(OUT)| for an AC current of 1 A into OUT at "
             "the bench's 1 kHz span (noise/tt_27c/ac_khz.txt), the impedance that shapes the noise, with the "
             "printed totals (noise/tt_27c/command.log).")
            + f" noise_1khz: {_g(noise['figures']['vn_rms_uv'])} uV rms against "
            f"{data['rows']['noise_1khz']['limit_words']}; the tool "
            f"{_g(noise['figures']['tool_rms_uv'])} uV rms, {_g(noise['figures']['error_db'])} dB apart "
            "(noise_prediction)."),
        "distortion_against_amplitude": (
            "Amplitude distortion against amplitude",
            f"The sine bench's ladder of {sine.LADDER_RUNGS} amplitudes at the 1 kHz span, every corner "
            f"(spec/sine/CORNER/command.log, amp_mv_K and dist_pct_K). Row 3 is judged by the dc bench's "
            "2% input (the table above); the sine bench's own crossing gives row 4's DLDR. DLDR and DFDR divide by the "
            "kit's .noise at the same span, where no device is under the kit's IdovVds clamp at any corner "
            "(make va-check). At the floor and 0.4 V spans of most corners the clamp holds the kit's channel noise "
            "under shot noise; a dynamic range read there would take 2 q Isum, as make va-check does, not the "
            ".noise."),
        "fc_mismatch_histogram": (
            "Mismatch histogram",
            f"fc_fixed_span_hz of the ac bench over the {m['count']} mismatch samples at tt_27c "
            f"(spec/ac/tt_27c_sample_N/command.log): mean {_g(m['mean_hz'])} Hz, sigma {_g(m['sigma_hz'])} Hz, "
            f"sigma/mean {_g(m['sigma_over_mean'])}, as values.csv's {data['mismatch_row']['name']} row, against "
            f"{data['mismatch_row']['limit_words']}" + (" (a stretch row)." if data["mismatch_row"]["stretch"] else ".")),
        "floor_against_input": ("The floor against the 2% input", trade_words(data)),
    }
    for name, _ in FIGURES:
        title, words = figure_text[name]
        lines += ["", f"## {title}", "", words, "",
                  f"![{title}]({figure_folder}/{name}.png)", "",
                  f"The points plotted are in {figure_folder}/{name}.csv.",
                  f"Run: {report['date']}, `{report['verdict_line']}`."]
    lines += ["", "## Rows out of reach", ""]
    if not data["out_of_reach"]:
        lines += ["No row of the specification lists attempts as out of reach (out_of_reach).", ""]
    for row in data["out_of_reach"]:
        entry, printed = row["entry"], row["printed"]
        worst = ("not measured" if printed["worst"] is None else
                 f"worst {_g(printed['worst'])} {entry['unit']} at {printed['where']}, {printed['status']}")
        lines += [f"**{entry['name']}** ({entry['about']}, {printed['limit']} {entry['unit']}) is out of reach: "
                  f"{worst}. The specification lists the records of {len(row['attempts'])} attempts for it "
                  f"(out_of_reach: {', '.join(entry['out_of_reach'])})."
                  + (f" signoff's pending reason: {row['reason']}" if row["reason"] else ""), ""]
        best = best_attempt(row)
        if best:
            lines += [f"Best attempt: {best[0]}, {_g(best[1])} {entry['unit']} at {best[2]} "
                      f"(margin {_signed(margin(entry, best[1]))} {entry['unit']}). Each attempt was measured by "
                      "signoff sim with the ac bench at the 15 corners on its extracted layout "
                      "(docs/attempts/NAME/measured_ac.csv):", ""]
            header, rows = attempt_rows(row, data)
            lines += _table(header, rows) + [""]
        else:
            lines += [f"No listed attempt measured {entry['figure']}.", ""]
    lines += ["## What was read", "",
              "From the run's folder: report.json, spec/table.md, spec/values.csv, each corner's "
              "spec/ac/CORNER/command.log and spec/sine/CORNER/command.log, the mismatch samples' "
              f"command.log, and spec/noise/tt_27c/command.log with {noise['file']}. Each figure that a log "
              "prints and values.csv holds was checked to be the same number. Not read: the dc bench's "
              "transfer.txt, the sine waveforms, the ac responses other than the noise bench's, and the "
              "other corners' noise runs. The run's date is report.json's modification time (signoff "
              "writes no date). The pins and sizes are from design/gmc_integrator.json, the limits and "
              f"corners from the specification. The plot of the floor against the 2% input reads the sizing's "
              f"front ({project_path(FRONT)}) and each attempt's design.json, measured_ac.csv and "
              f"measured_dc.csv in {project_path(ATTEMPTS)}.", ""]
    return "\n".join(lines)


def shown_path(path: str) -> str:
    """A path as the datasheet prints it: relative to the current folder where it lies under it."""
    relative = os.path.relpath(os.path.abspath(path))
    return relative if not relative.startswith("..") else path


def build(run: str, out: str) -> dict[str, bytes]:
    """The datasheet's files (path: bytes), all made in memory: each figure's PNG and CSV, then the text."""
    data = read_run(run)
    data["run"] = shown_path(run)
    folder = os.path.splitext(out)[0]
    files = {}
    for name, draw in FIGURES:
        files[os.path.join(folder, f"{name}.png")] = png(draw(data))
        files[os.path.join(folder, f"{name}.csv")] = series_csv(name, *SERIES[name](data))
    text = render(data, os.path.basename(folder))
    files[out] = (text + "\n").encode("utf-8")
    return files


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="peak-range datasheet", description=__doc__.split("\n")[0])
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, help=f"a signoff run's folder (default {DEFAULT_RUN})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"the markdown file (default {DEFAULT_OUT}); "
                                                           "its figures go in the folder of its name")
    args = parser.parse_args(argv)
    try:
        files = build(args.run, args.out)
    except (DatasheetError, spec.SpecError, OSError) as why:
        print(f"peak-range datasheet: stopped, nothing written: {why}", file=sys.stderr)
        return 2
    for path, content in files.items():
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        with open(path, "wb") as stream:
            stream.write(content)
    print(f"datasheet: {args.out}, {len(FIGURES)} figures")
    return 0


if __name__ == "__main__":
    sys.exit(main())

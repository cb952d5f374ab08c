"""An attempt's design measured by signoff's own benches on its extracted layout.

    python3 -m peak_range.attempt_sim ATTEMPT_DIR [...]

A row is named out of reach only on signoff's own figures, each attempt
measured by `signoff sim` with that row's bench. For each attempt folder
(holding design.json, written by `peak-range size --candidate`) this

1. copies the project's tracked sources (`git ls-files`) to a scratch copy
   build/attempt_sim/NAME/, and links build/process_data into it, so that the
   benches' tool reads its tables without characterising again;
2. puts the attempt's design.json there as design/gmc_integrator.json and
   redraws xschem/gmc_integrator.sch with its sizes (resize_schematic);
3. runs `make netlist layout check-layout` in the copy, which must leave the
   netlist and the GDS;
4. runs `signoff sim signoff/gmc_integrator.toml BENCH --samples 0` in the
   copy for the ac and the dc bench at all 15 corners, and for the noise
   bench at tt_27c only (`--corner tt_27c`), each on the extracted netlist
   after LVS. Each must leave one run folder a corner and print one line a
   corner, one verdict (met or missed) for each of the specification's rows
   of that bench and its closing line on extracted netlists;
5. writes into the attempt folder signoff_sim_BENCH.txt (each command's
   output) and, once all three benches are read, measured_BENCH.csv (each
   corner's figures, read from its command.log; FIGURES names them);
6. prints each row of SUMMARY_ROWS: its worst figure, the corner, and met or
   missed against the specification's limit.

`--pick ATTEMPT_DIR [...]` measures nothing: it reads the attempts' committed
measured_BENCH.csv files and prints the pick for a row out of reach: among
the attempts that meet every binding row they measured, the one with the
least worst figure on the out-of-reach row.

The project's own design record, schematic and signoff files are never
touched. The attempt's earlier outputs are removed before its make step, so
that its files are always of one run. A failed step stops with its reason
and exit 1; the rows' misses are figures, not failures. No step has a clock:
each is held by what it must leave, and signoff bounds its own tool runs.
"""

from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

from peak_range import inputs, picks, spec
from peak_range.layout import gmc_integrator as block

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "gmc_integrator"
WORK = os.path.join("build", "attempt_sim")
PROCESS_DATA = os.path.join("build", "process_data")
SCHEMATIC = os.path.join("xschem", f"{CELL}.sch")
DESIGN = os.path.join("design", f"{CELL}.json")
CONFIG = os.path.join("signoff", f"{CELL}.toml")
TYPICAL = "tt_27c"
BENCHES = ("ac", "dc", "noise")
# Row 2 holds at tt_27c only, so the noise bench runs there alone.
ONLY_AT = {"noise": (TYPICAL,)}
MAKE = ["make", "netlist", "layout", "check-layout"]
# What the make step must leave in the copy.
MAKE_LEAVES = (os.path.join("build", "netlist", f"{CELL}.spice"), os.path.join("build", "gds", f"{CELL}.gds"))
LVS_MATCH = "Final result: Circuits match uniquely."
ROW_MISSED = re.compile(r"^row \S+, missed:", re.M)
VERDICT_LINE = re.compile(r"^row (\S+), ([^:]+): ", re.M)
VERDICTS = ("met", "missed")
CLOSING_LINE = re.compile(r"^Not a sign-off\. Extracted netlists; ", re.M)
# each bench's figures in its measured_BENCH.csv
FIGURES = {"ac": ("fc_top_hz", "fc_floor_hz", "floor_span_v", "fc_error_pct"),
           "dc": ("a2pct_mv", "uniform_2pct_rms_mv", "normal_2pct_rms_mv", "span_1khz_v"),
           "noise": ("vn_rms_uv", "error_db", "span_1khz_v", "fc_used_hz", "tool_rms_uv")}
SUMMARY_ROWS = ("tuning_top", "tuning_floor", "fc_prediction", "linear_input", "noise_1khz", "noise_prediction")
# The ac bench's tool figure that must equal the attempt's own prediction: it shows the benches read the
# attempt's record, not the project's.
TOOL_TOP = "top_fc_tool_hz"
TOOL_TOP_TOLERANCE = 1e-3  # relative; the bench prints six digits


class AttemptSimError(RuntimeError):
    """A step of an attempt's measurement failed, or its input is missing or garbled."""


def sim_command(bench: str) -> list[str]:
    command = ["signoff", "sim", CONFIG, bench, "--samples", "0"]
    return command + (["--corner", ",".join(ONLY_AT[bench])] if bench in ONLY_AT else [])


def sim_folder(bench: str) -> str:
    """Where signoff sim of one bench leaves its runs and its LVS (in the copy)."""
    return os.path.join("build", "signoff", f"{CELL}.sim.{bench}")


def runs_folder(bench: str) -> str:
    return os.path.join(sim_folder(bench), "spec", bench)


def netgen_out(bench: str) -> str:
    return os.path.join(sim_folder(bench), "cells", CELL, "netgen.out")


def bench_corners(bench: str, corners: list[str]) -> list[str]:
    return list(ONLY_AT.get(bench, corners))


# --- the schematic's sizes -------------------------------------------------------------------------

_INSTANCE = re.compile(r"^C \{([^}]*)\} (\S+ \S+ \S+ \S+) \{", re.M)
_ATTRIBUTE = re.compile(r'(?<!\S)([A-Za-z_][A-Za-z0-9_]*)=("(?:\\.|[^"\\])*"|[^\s"]+)')


def _attribute_block_end(text: str, start: int) -> int:
    """The index of the brace that closes the attribute block opened just before start (xschem escapes
    braces inside with a backslash)."""
    depth, index = 1, start
    while index < len(text):
        char = text[index]
        if char == "\\":
            index += 2
            continue
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
        index += 1
    raise AttemptSimError("schematic: an instance's attribute block is not closed")


def instances(text: str) -> dict[str, tuple[str, int, int]]:
    """Each instance by name: (symbol, start and end of its attribute block's text)."""
    found: dict[str, tuple[str, int, int]] = {}
    for match in _INSTANCE.finditer(text):
        start = match.end()
        end = _attribute_block_end(text, start)
        names = [value for key, value in _ATTRIBUTE.findall(text[start:end]) if key == "name"]
        if len(names) != 1:
            raise AttemptSimError(f"schematic: instance of {match.group(1)} has {len(names)} name attributes")
        if names[0] in found:
            raise AttemptSimError(f"schematic: instance {names[0]} is drawn twice")
        found[names[0]] = (match.group(1), start, end)
    return found


def _number(value: float) -> str:
    return f"{value:.10g}"


def _set_attributes(block_text: str, values: dict[str, str], name: str) -> str:
    seen = set()

    def replace(match):
        key = match.group(1)
        if key not in values:
            return match.group(0)
        if key in seen:
            raise AttemptSimError(f"schematic: instance {name} sets {key} twice")
        seen.add(key)
        return f"{key}={values[key]}"

    out = _ATTRIBUTE.sub(replace, block_text)
    missing = sorted(set(values) - seen)
    if missing:
        raise AttemptSimError(f"schematic: instance {name} has no {', '.join(missing)}")
    return out


def resize_schematic(text: str, design: dict) -> str:
    """The schematic with the design record's sizes: MN and MP as W of one finger, L, nf=1 and
    mult=fingers (what Magic extracts from the layout's fingers), the MiM's W and L (um, as the kit's
    symbols take them). An instance missing, of the wrong device or without one of these attributes
    fails."""
    found = instances(text)
    edits = []
    for name, key, symbol in (("MN", "mn", "nfet_01v8_lvt.sym"), ("MP", "mp", "pfet_01v8_lvt.sym"),
                              ("CI", "ci", "cap_mim_m3_1.sym")):
        if name not in found:
            raise AttemptSimError(f"schematic has no instance {name}")
        drawn, start, end = found[name]
        if not drawn.endswith("/" + symbol):
            raise AttemptSimError(f"schematic: instance {name} is {drawn}, not {symbol}")
        part = design[key]
        if key == "ci":
            values = {"W": _number(part["w_um"]), "L": _number(part["l_um"])}
        else:
            fingers = part["fingers"]
            if not isinstance(fingers, int) or fingers < 1:
                raise AttemptSimError(f"design record: {key} fingers {fingers!r} is not a whole number >= 1")
            values = {"W": _number(part["finger_w_um"]), "L": _number(part["l_um"]), "nf": "1",
                      "mult": str(fingers)}
        edits.append((start, end, _set_attributes(text[start:end], values, name)))
    for start, end, new in sorted(edits, reverse=True):
        text = text[:start] + new + text[end:]
    return text


# --- the benches' figures ------------------------------------------------------------------------

_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$", re.M)


def read_command_log(path: str, names) -> dict[str, float]:
    """The named figures of one run's command.log ("name = number" lines, as the bench prints them).
    A missing file, a missing line, a line given twice or a figure that is not a finite number fails."""
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except FileNotFoundError:
        raise AttemptSimError(f"no command.log at {path}") from None
    found: dict[str, list[str]] = {}
    for key, value in _LINE.findall(text):
        found.setdefault(key, []).append(value)
    out = {}
    for name in names:
        if name not in found:
            raise AttemptSimError(f"{path}: no line '{name} = ...'")
        if len(found[name]) > 1:
            raise AttemptSimError(f"{path}: '{name}' is printed {len(found[name])} times")
        out[name] = _finite(found[name][0], f"{path}: {name}")
    return out


def _finite(text: str, where: str) -> float:
    return inputs.cell(text, f"{where} =", AttemptSimError)


def read_runs(bench: str, folder: str, corners: list[str]) -> dict[str, dict[str, float]]:
    """Every corner's figures from signoff's run folders of one bench; the ac bench's with its tool's fc
    at 1.0 V."""
    names = FIGURES[bench] + ((TOOL_TOP,) if bench == "ac" else ())
    return {corner: read_command_log(os.path.join(folder, corner, "command.log"), names) for corner in corners}


def check_tool_read_the_attempt(figures: dict[str, dict[str, float]], design: dict) -> None:
    """The ac bench's tool figure at 1.0 V must be the attempt's own prediction, or the benches read
    another design record."""
    predicted = design.get("prediction", {}).get("corners", {})
    for corner, row in figures.items():
        want = predicted.get(corner, {}).get("fc_top_hz")
        if not isinstance(want, (int, float)) or not want > 0:
            raise AttemptSimError(f"design record has no predicted fc_top_hz at {corner}")
        if abs(row[TOOL_TOP] / want - 1) > TOOL_TOP_TOLERANCE:
            raise AttemptSimError(f"{corner}: the bench's tool gives fc_top {row[TOOL_TOP]:.6g} Hz, the attempt's "
                                  f"record {want:.6g} Hz: the bench did not read the attempt's design record")


def bench_rows(bench: str, table: dict | None = None) -> list[str]:
    """The specification's rows that signoff sim of one bench with --samples 0 judges: every row of the
    bench's figures that draws no mismatch samples."""
    table = spec.read() if table is None else table
    return [entry["name"] for entry in table.get("spec", [])
            if str(entry.get("figure", "")).startswith(f"{bench}.") and not entry.get("samples")]


def _counted(found: list[str], wanted: list[str], what: str) -> None:
    missing = [name for name in wanted if name not in found]
    extra = sorted({name for name in found if name not in wanted})
    twice = sorted({name for name in found if found.count(name) > 1})
    if missing or extra or twice:
        said = [f"no {what} for {', '.join(missing)}"] * bool(missing) + \
               [f"{what} for {', '.join(extra)}, which were not asked for"] * bool(extra) + \
               [f"{what} twice for {', '.join(twice)}"] * bool(twice)
        raise AttemptSimError(f"{len(found)} {what}s where {len(wanted)} were wanted: {'; '.join(said)}")


def check_runs(folder: str, corners: list[str]) -> None:
    """signoff sim left one run folder a corner, no more and no fewer."""
    if not os.path.isdir(folder):
        raise AttemptSimError(f"no run folders at {folder}")
    _counted(sorted(os.listdir(folder)), corners, "run folder")


def check_sim_output(text: str, bench: str, corners: list[str], rows: list[str]) -> None:
    """signoff sim printed one line a corner, one verdict (met or missed) a row, and its closing line on
    extracted netlists: the run finished and its verdicts were read."""
    _counted(re.findall(rf"^{re.escape(bench)} (\S+): ", text, re.M), corners, "corner line")
    verdicts = VERDICT_LINE.findall(text)
    _counted([name for name, _ in verdicts], rows, "verdict line")
    for name, verdict in verdicts:
        if verdict not in VERDICTS:
            raise AttemptSimError(f"row {name}: verdict {verdict!r}, not one of {', '.join(VERDICTS)}")
    if len(CLOSING_LINE.findall(text)) != 1:
        raise AttemptSimError("no closing line 'Not a sign-off. Extracted netlists; ...': the run did not finish "
                              "on the extracted netlist")


def check_make_left(copy: str) -> None:
    missing = [name for name in MAKE_LEAVES if not os.path.isfile(os.path.join(copy, name))
               or os.path.getsize(os.path.join(copy, name)) == 0]
    if missing:
        raise AttemptSimError(f"`{' '.join(MAKE)}` left no {', '.join(missing)}")


def lvs_result(path: str) -> str:
    """netgen's final line ("Final result: ...") of signoff's LVS in the copy."""
    try:
        with open(path, encoding="utf-8", errors="replace") as stream:
            lines = [line.strip() for line in stream if line.startswith("Final result:")]
    except FileNotFoundError:
        raise AttemptSimError(f"no LVS report at {path}") from None
    if not lines:
        raise AttemptSimError(f"{path}: no 'Final result:' line")
    return lines[-1]


def measured_csv(bench: str, figures: dict[str, dict[str, float]], attempt: str, copy_name: str, lvs: str) -> str:
    lines = [f"# Made by `python3 -m peak_range.attempt_sim {attempt}` (`{' '.join(sim_command(bench))}` in its "
             f"scratch copy {copy_name}), from each corner's command.log; do not edit.",
             f"# lvs (netgen, in signoff sim): {lvs}",
             ",".join(("corner",) + FIGURES[bench])]
    for corner, row in figures.items():
        lines.append(",".join([corner] + [f"{row[name]:.6g}" for name in FIGURES[bench]]))
    return "\n".join(lines) + "\n"


def read_measured(path: str, bench: str, corners: list[str]) -> dict[str, dict[str, float]]:
    """A measured_BENCH.csv: after its comment lines, the header corner and the bench's figures, then one line
    a corner, each of the given corners once, every figure a finite number."""
    try:
        with open(path, encoding="utf-8") as stream:
            lines = [line.rstrip("\n") for line in stream if not line.startswith("#")]
    except FileNotFoundError:
        raise AttemptSimError(f"no measurement at {path}") from None
    header = ("corner",) + FIGURES[bench]
    if not lines or tuple(lines[0].split(",")) != header:
        raise AttemptSimError(f"{path}: the header is not {','.join(header)}")
    found = {}
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(header):
            raise AttemptSimError(f"{path}: {line!r} is not {len(header)} cells")
        if cells[0] in found:
            raise AttemptSimError(f"{path}: corner {cells[0]} is given twice")
        found[cells[0]] = {name: _finite(cell, f"{path}: {cells[0]} {name}") for name, cell in zip(header[1:], cells[1:])}
    try:
        _counted(list(found), corners, "corner")
    except AttemptSimError as why:
        raise AttemptSimError(f"{path}: {why}") from None
    return found


# --- the steps ---------------------------------------------------------------------------------

def _relative(path: str) -> str:
    return os.path.relpath(os.path.abspath(path), ROOT)


def _run(argv: list[str], cwd: str, what: str) -> subprocess.CompletedProcess:
    # The copy's make is its own: no flags or job server from a make that may have started this one.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    try:
        done = subprocess.run(argv, cwd=cwd, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise AttemptSimError(f"{what}: {argv[0]} is not installed") from None
    return done


def tracked_files(root: str) -> list[str]:
    done = _run(["git", "ls-files", "-z"], root, "git ls-files")
    if done.returncode != 0:
        raise AttemptSimError(f"git ls-files failed in the project: {done.stdout.strip()}")
    return [name for name in done.stdout.split("\0") if name]


def make_copy(copy: str) -> None:
    """The scratch copy: the tracked sources as they stand, and a link to the process data."""
    data = os.path.join(ROOT, PROCESS_DATA)
    if not os.path.isfile(os.path.join(data, "complete")):
        raise AttemptSimError(f"no complete process data at {PROCESS_DATA}: run `make process-data`")
    if os.path.lexists(copy):
        shutil.rmtree(copy)
    for name in tracked_files(ROOT):
        source = os.path.join(ROOT, name)
        if not os.path.isfile(source):
            print(f"note: tracked {name} is not in the working tree; not copied")
            continue
        target = os.path.join(copy, name)
        os.makedirs(os.path.dirname(target), exist_ok=True)
        shutil.copy2(source, target)
    os.makedirs(os.path.join(copy, "build"), exist_ok=True)
    os.symlink(data, os.path.join(copy, PROCESS_DATA))


def shorten_paths(text: str, copy: str, copy_name: str) -> str:
    """Machine paths in signoff's output, made relative to the project's root."""
    return text.replace(os.path.abspath(copy), copy_name).replace(ROOT + os.sep, "")


def outputs(attempt: str) -> list[str]:
    return [os.path.join(attempt, f"{kind}_{bench}.{ext}") for bench in BENCHES
            for kind, ext in (("signoff_sim", "txt"), ("measured", "csv"))]


def run_bench(bench: str, name: str, attempt: str, copy: str, copy_name: str,
              corners: list[str]) -> tuple[dict[str, dict[str, float]], str]:
    """One bench's signoff sim in the copy: its output kept in signoff_sim_BENCH.txt, its figures at every
    corner and the LVS line read and checked."""
    command = sim_command(bench)
    print(f"{name}: {' '.join(command)}")
    done = _run(command, copy, " ".join(command))
    kept_path = os.path.join(attempt, f"signoff_sim_{bench}.txt")
    with open(kept_path, "w", encoding="utf-8") as stream:
        stream.write(f"# `{' '.join(command)}` in the scratch copy {copy_name} "
                     f"(python3 -m peak_range.attempt_sim {_relative(attempt)}); its output follows, "
                     f"exit {done.returncode}.\n")
        stream.write(shorten_paths(done.stdout, copy, copy_name))
    kept = f"its output is in {_relative(kept_path)}"
    # signoff sim exits 1 when a row misses; that is a figure. Any other failure stops here.
    if done.returncode != 0 and not ROW_MISSED.search(done.stdout):
        raise AttemptSimError(f"{name}: `{' '.join(command)}` failed (exit {done.returncode}) with no row "
                              f"missed; {kept}")
    wanted = bench_corners(bench, corners)
    try:
        check_runs(os.path.join(copy, runs_folder(bench)), wanted)
        check_sim_output(done.stdout, bench, wanted, bench_rows(bench))
        figures = read_runs(bench, os.path.join(copy, runs_folder(bench)), wanted)
        lvs = lvs_result(os.path.join(copy, netgen_out(bench)))
    except AttemptSimError as why:
        raise AttemptSimError(f"{name}: {bench}: {why}; {kept}") from None
    if lvs != LVS_MATCH:
        raise AttemptSimError(f"{name}: LVS in signoff sim of {bench}: {lvs}; {kept}")
    return figures, lvs


def measure(attempt: str, corners: list[str]) -> dict[str, dict[str, dict[str, float]]]:
    """The attempt measured by each bench: {bench: {corner: {figure: value}}}, as its measured_BENCH.csv
    files hold them."""
    name = os.path.basename(os.path.normpath(attempt))
    record_path = os.path.join(attempt, "design.json")
    try:
        design = block.read_design(record_path)
    except block.DesignError as why:
        raise AttemptSimError(f"{attempt}: {why}") from None
    with open(os.path.join(ROOT, SCHEMATIC), encoding="utf-8") as stream:
        schematic = resize_schematic(stream.read(), design)
    for path in outputs(attempt):
        if os.path.exists(path):
            os.remove(path)

    copy = os.path.join(ROOT, WORK, name)
    copy_name = os.path.join(WORK, name)
    print(f"{name}: scratch copy {copy_name}")
    make_copy(copy)
    shutil.copyfile(record_path, os.path.join(copy, DESIGN))
    with open(os.path.join(copy, SCHEMATIC), "w", encoding="utf-8") as stream:
        stream.write(schematic)

    print(f"{name}: {' '.join(MAKE)}")
    done = _run(MAKE, copy, " ".join(MAKE))
    with open(os.path.join(copy, "build", "make.log"), "w", encoding="utf-8") as stream:
        stream.write(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.strip().splitlines()[-15:])
        raise AttemptSimError(f"{name}: `{' '.join(MAKE)}` failed (exit {done.returncode}) in {copy_name}:\n{tail}")
    try:
        check_make_left(copy)
    except AttemptSimError as why:
        raise AttemptSimError(f"{name}: {why} in {copy_name}") from None

    measured = {}
    for bench in BENCHES:
        figures, lvs = run_bench(bench, name, attempt, copy, copy_name, corners)
        if bench == "ac":
            check_tool_read_the_attempt(figures, design)
        measured[bench] = (figures, lvs)
    found = {}
    for bench, (figures, lvs) in measured.items():
        path = os.path.join(attempt, f"measured_{bench}.csv")
        with open(path, "w", encoding="utf-8") as stream:
            stream.write(measured_csv(bench, figures, _relative(attempt), copy_name, lvs))
        found[bench] = read_measured(path, bench, bench_corners(bench, corners))
    return found


def summary(name: str, measured: dict[str, dict[str, dict[str, float]]], rows: dict | None = None) -> str:
    """One line a row of SUMMARY_ROWS: the worst figure over the corners measured (the least of a min row,
    the greatest of a max row), its corner, and met or missed against the specification's limit."""
    rows = spec.rows() if rows is None else rows
    lines = []
    for row_name in SUMMARY_ROWS:
        row = rows[row_name]
        bench, _, figure = row.figure.partition(".")
        by_corner = {corner: found.get(figure) for corner, found in measured.get(bench, {}).items()}
        if not by_corner or None in by_corner.values():
            raise AttemptSimError(f"{name}: no {row.figure} at every corner measured, for row {row_name}")
        pick = min if row.sense == "min" else max
        corner = pick(by_corner, key=by_corner.get)
        missed = [c for c in by_corner if not row.met(by_corner[c])]
        lines.append(f"{name}: {row_name} worst {by_corner[corner]:.6g} {row.unit} at {corner} "
                     f"({row.sense} {row.limit:g}); "
                     + (f"missed at {len(missed)} of {len(by_corner)}: {', '.join(missed)}" if missed
                        else f"met at all {len(by_corner)}"))
    return "\n".join(lines)


# --- the pick with a row out of reach ---------------------------------------------------------

@dataclass(frozen=True)
class Judged:
    """One attempt's measurement against the pick rule."""
    attempt: str
    missed: tuple          # the binding rows missed at a corner measured
    least_margin: float    # over the binding rows: (worst - limit)/limit for a min row, (limit - worst)/limit for a max
    least_margin_row: str
    reach_worst: float     # the out-of-reach row's worst figure
    reach_corner: str

    @property
    def met(self) -> bool:
        return not self.missed


def binding_rows(table: dict[str, spec.Row] | None = None) -> list[spec.Row]:
    """The rows the pick must keep on the attempts' measurements: neither stretch nor out of reach, of a bench
    that attempt_sim runs. The others (the sine bench's, the area) are judged by signoff on the block itself."""
    table = spec.rows() if table is None else table
    return [row for row in table.values() if not row.stretch and not row.out_of_reach
            and row.figure.partition(".")[0] in BENCHES]


def reach_row(table: dict[str, spec.Row] | None = None) -> spec.Row:
    """The one row the specification names out of reach, whose worst figure the pick makes least."""
    table = spec.rows() if table is None else table
    found = [row for row in table.values() if row.out_of_reach]
    if len(found) != 1:
        raise AttemptSimError(f"the pick needs one row out of reach; the specification names {len(found)}")
    if found[0].figure.partition(".")[0] not in BENCHES:
        raise AttemptSimError(f"row {found[0].name}'s figure {found[0].figure} is not measured by "
                              f"{', '.join(BENCHES)}")
    return found[0]


def worst_figure(row: spec.Row, measured: dict[str, dict[str, dict[str, float]]], name: str) -> tuple[float, str]:
    """A row's worst figure over the corners measured that it holds at, and that corner: the least of a min row,
    the greatest of a max row."""
    bench, _, figure = row.figure.partition(".")
    by_corner = {corner: found.get(figure) for corner, found in measured.get(bench, {}).items()
                 if corner in row.corners}
    if not by_corner or None in by_corner.values():
        raise AttemptSimError(f"{name}: no {row.figure} at every corner measured, for row {row.name}")
    choose = picks.least if row.sense == "min" else picks.greatest
    corner = choose(by_corner, key=by_corner.get, what=f"{name}'s {row.figure}")
    return by_corner[corner], corner


def margin(row: spec.Row, value: float) -> float:
    """How far a figure lies inside its row's limit, as a fraction of the limit; negative past it."""
    if not row.limit > 0:
        raise AttemptSimError(f"row {row.name}: a margin needs a positive limit, not {row.limit:g}")
    return (value - row.limit) / row.limit if row.sense == "min" else (row.limit - value) / row.limit


def read_attempt(attempt: str, corners: list[str]) -> dict[str, dict[str, dict[str, float]]]:
    """An attempt's committed measured_BENCH.csv files, each with every corner its bench runs at."""
    return {bench: read_measured(os.path.join(attempt, f"measured_{bench}.csv"), bench,
                                 bench_corners(bench, corners)) for bench in BENCHES}


def judge(attempt: str, table: dict[str, spec.Row] | None = None, corners: list[str] | None = None) -> Judged:
    """An attempt's measured figures against the binding rows and the out-of-reach row. A missing or garbled
    csv, or one short of a corner, fails."""
    table = spec.rows() if table is None else table
    corners = [c.name for c in spec.corners()] if corners is None else corners
    measured = read_attempt(attempt, corners)
    rows = binding_rows(table)
    if not rows:
        raise AttemptSimError("the specification has no binding row that the benches measure")
    missed, margins = [], []
    for row in rows:
        value, _ = worst_figure(row, measured, attempt)
        if not row.met(value):
            missed.append(row.name)
        margins.append((margin(row, value), row.name))
    least, least_row = picks.least(margins, key=lambda m: m[0], name=lambda m: m[1], what="margin")
    reach_worst, reach_corner = worst_figure(reach_row(table), measured, attempt)
    return Judged(attempt, tuple(missed), least, least_row, reach_worst, reach_corner)


def pick(attempts: list[str], table: dict[str, spec.Row] | None = None,
         corners: list[str] | None = None) -> tuple[str, list[Judged]]:
    """The pick for a row out of reach: among the attempts whose measured figures meet every binding row, the
    least worst figure on the out-of-reach row; equal figures go to the larger least margin, then to the first
    listed. Returns the attempt and every attempt's judgement. An attempt that cannot be read fails the pick,
    and so does a list in which none qualifies."""
    judged = [judge(attempt, table, corners) for attempt in attempts]
    qualified = [j for j in judged if j.met]
    if not qualified:
        raise AttemptSimError(f"none of the {len(judged)} attempts meets every binding row")
    best = picks.least(qualified, key=lambda j: (j.reach_worst, -j.least_margin), name=lambda j: j.attempt,
                       what="the out-of-reach figure and least margin")
    return best.attempt, judged


def judged_line(j: Judged, row: spec.Row) -> str:
    name = os.path.basename(os.path.normpath(j.attempt))
    rows = "every binding row met" if j.met else f"missed {', '.join(j.missed)}"
    return (f"{name}: {rows}; least margin {j.least_margin:+.4f} of the limit ({j.least_margin_row}); "
            f"{row.name} worst {j.reach_worst:.6g} {row.unit} at {j.reach_corner}")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.attempt_sim",
                                     description="Measure attempts with signoff's ac, dc and noise benches on "
                                                 "their extracted layouts, each in a scratch copy under "
                                                 "build/attempt_sim/.")
    parser.add_argument("attempts", nargs="+", metavar="ATTEMPT_DIR")
    parser.add_argument("--pick", action="store_true",
                        help="measure nothing: print the pick from the attempts' committed measurements")
    args = parser.parse_args(argv)
    try:
        if args.pick:
            best, judged = pick(args.attempts)
            for j in judged:
                print(judged_line(j, reach_row()))
            print(f"pick: {best}")
            return 0
        corners = [c.name for c in spec.corners()]
        for attempt in args.attempts:
            if not os.path.isdir(attempt):
                raise AttemptSimError(f"no attempt folder {attempt}")
        for attempt in args.attempts:
            measured = measure(attempt, corners)
            print(summary(os.path.basename(os.path.normpath(attempt)), measured))
    except (AttemptSimError, spec.SpecError, picks.PickError, OSError) as why:
        print(f"attempt_sim: {why}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

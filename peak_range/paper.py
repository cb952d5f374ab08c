"""The reference paper's Section VI figures, recomputed beside the documented ones.

Reference paper, Dynamic Range of Subthreshold Transconductance-C Integrators,
Section VI: at C = 1 pF, kappa = 0.7 (Ut = 25.7 mV, the caption of Fig. 3)
and 2% amplitude distortion, DFDR is 39.0 to 41.6 dB and DLDR 41.5 to 45.5 dB
over the three inputs; DFDR rises 6.67 dB/dec with C and falls 6.67 dB/dec
with kappa, DLDR 10 dB/dec each way.

The documented figures are read from tests/fixtures/paper_figures.toml,
copied by hand from the paper. The recomputed ones come from
peak_range.ratios (Equations 13 and 14 with the quadrature of Equation 9)
at the fixture's conditions. Slopes are taken over one decade: C from the
nominal to ten times it (1 pF to 10 pF) at the nominal kappa, and kappa from
a tenth of the nominal to it (0.07 to 0.7) at the nominal C.

The documented figures are compared and printed only, never pass marks.
"""

from __future__ import annotations

import math
import numbers
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from peak_range import ratios
from peak_range.distortion import DISTRIBUTIONS

TITLE = "Dynamic Range of Subthreshold Transconductance-C Integrators"
FIXTURE_PATH = Path(__file__).resolve().parent.parent / "tests" / "fixtures" / "paper_figures.toml"

# Each documented figure: its unit, and whether it is a range end or a slope.
FIGURE_UNITS = {
    "dfdr_low": "dB",
    "dfdr_high": "dB",
    "dldr_low": "dB",
    "dldr_high": "dB",
    "dfdr_slope_c": "dB/dec",
    "dfdr_slope_kappa": "dB/dec",
    "dldr_slope_c": "dB/dec",
    "dldr_slope_kappa": "dB/dec",
}
CONDITION_KEYS = ("c_f", "kappa", "ut_v", "amplitude_distortion")


class PaperFixtureError(ValueError):
    """The fixture of the paper's figures is missing, garbled or incomplete."""


@dataclass(frozen=True)
class Figure:
    id: str
    what: str
    value: float
    unit: str
    title: str
    section: str
    quote: str


@dataclass(frozen=True)
class Conditions:
    c_f: float
    kappa: float
    ut_v: float
    amplitude_distortion: float
    title: str
    section: str

    @property
    def sdr_min(self) -> float:
        return 1.0 / self.amplitude_distortion**2


@dataclass(frozen=True)
class Fixture:
    path: Path
    conditions: Conditions
    figures: tuple[Figure, ...]


class Row(NamedTuple):
    figure: str
    documented: float
    recomputed: float
    unit: str


def _fail(path: Path, message: str) -> PaperFixtureError:
    return PaperFixtureError(f"{path}: {message}")


def _text(path: Path, where: str, table: dict, key: str) -> str:
    value = table.get(key)
    if not isinstance(value, str) or not value.strip():
        raise _fail(path, f"{where}: '{key}' must be a non-empty string, got {value!r}")
    return value


def _number(path: Path, where: str, table: dict, key: str, positive: bool = False) -> float:
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise _fail(path, f"{where}: '{key}' must be a finite number, got {value!r}")
    if positive and value <= 0:
        raise _fail(path, f"{where}: '{key}' must be above zero, got {value!r}")
    return float(value)


def _citation(path: Path, where: str, table: dict) -> tuple[str, str]:
    citation = table.get("citation")
    if not isinstance(citation, dict):
        raise _fail(path, f"{where}: no citation (a table with title and section)")
    title = _text(path, f"{where}, citation", citation, "title")
    if title != TITLE:
        raise _fail(path, f"{where}: the citation's title is {title!r}, not {TITLE!r}")
    return title, _text(path, f"{where}, citation", citation, "section")


def load_fixture(path: Path | str | None = None) -> Fixture:
    """Read and check the documented figures; raise PaperFixtureError on any fault."""
    path = Path(path) if path is not None else FIXTURE_PATH
    try:
        raw = path.read_bytes()
    except FileNotFoundError:
        raise _fail(path, "the fixture of the paper's figures is missing") from None
    except OSError as exc:
        raise _fail(path, f"cannot read the fixture of the paper's figures ({exc})") from None
    try:
        data = tomllib.loads(raw.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as exc:
        raise _fail(path, f"not valid TOML ({exc})") from None

    table = data.get("conditions")
    if not isinstance(table, dict):
        raise _fail(path, "no [conditions] table")
    values = {key: _number(path, "[conditions]", table, key, positive=True) for key in CONDITION_KEYS}
    title, section = _citation(path, "[conditions]", table)
    conditions = Conditions(**values, title=title, section=section)

    entries = data.get("figure")
    if not isinstance(entries, list) or not entries:
        raise _fail(path, "no [[figure]] entries")
    figures = []
    for index, entry in enumerate(entries, start=1):
        where = f"[[figure]] {index}"
        if not isinstance(entry, dict):
            raise _fail(path, f"{where} is not a table")
        figure_id = _text(path, where, entry, "id")
        where = f"[[figure]] {figure_id!r}"
        if figure_id not in FIGURE_UNITS:
            raise _fail(path, f"{where}: unknown figure; known: {', '.join(FIGURE_UNITS)}")
        if any(f.id == figure_id for f in figures):
            raise _fail(path, f"{where} is given twice")
        unit = _text(path, where, entry, "unit")
        if unit != FIGURE_UNITS[figure_id]:
            raise _fail(path, f"{where}: unit {unit!r}, expected {FIGURE_UNITS[figure_id]!r}")
        fig_title, fig_section = _citation(path, where, entry)
        figures.append(Figure(id=figure_id, what=_text(path, where, entry, "what"),
                              value=_number(path, where, entry, "value"), unit=unit,
                              title=fig_title, section=fig_section,
                              quote=_text(path, where, entry, "quote")))
    missing = [figure_id for figure_id in FIGURE_UNITS if figure_id not in {f.id for f in figures}]
    if missing:
        raise _fail(path, f"figures missing: {', '.join(missing)}")
    return Fixture(path=path, conditions=conditions, figures=tuple(figures))


def _range_db(kind: str, measure: str, kappa: float, c_f: float, conditions: Conditions) -> float:
    if measure == "dfdr":
        return ratios.dfdr(kind, kappa, c_f, conditions.ut_v).db
    return ratios.dldr(kind, kappa, c_f, conditions.ut_v, sdr_min=conditions.sdr_min).db


def recompute(conditions: Conditions) -> dict:
    """DFDR and DLDR per input at the nominal point, and their slopes per decade.

    Returns {(measure, kind): {"db": ..., "slope_c": ..., "slope_kappa": ...}}
    with measure "dfdr" or "dldr"; slopes in dB/dec.
    """
    c_f, kappa = conditions.c_f, conditions.kappa
    c_hi_f, kappa_lo = 10.0 * c_f, kappa / 10.0
    results = {}
    for measure in ("dfdr", "dldr"):
        for kind in DISTRIBUTIONS:
            nominal_db = _range_db(kind, measure, kappa, c_f, conditions)
            big_c_db = _range_db(kind, measure, kappa, c_hi_f, conditions)
            small_kappa_db = _range_db(kind, measure, kappa_lo, c_f, conditions)
            results[(measure, kind)] = {
                "db": nominal_db,
                "slope_c": (big_c_db - nominal_db) / math.log10(c_hi_f / c_f),
                "slope_kappa": (nominal_db - small_kappa_db) / math.log10(kappa / kappa_lo),
            }
    return results


def table(fixture_path: Path | str | None = None) -> list[Row]:
    """Rows (figure, documented, recomputed, unit), one per documented figure.

    A range end is the lowest or highest of the three inputs (the input is
    named in the figure); a slope has one row for each input.
    """
    return _rows(load_fixture(fixture_path))


def _rows(fixture: Fixture) -> list[Row]:
    results = recompute(fixture.conditions)
    rows = []
    for figure in fixture.figures:
        measure, _, what = figure.id.partition("_")
        if what in ("low", "high"):
            per_kind = {kind: results[(measure, kind)]["db"] for kind in DISTRIBUTIONS}
            pick = min if what == "low" else max
            kind = pick(per_kind, key=per_kind.get)
            rows.append(Row(f"{figure.what} ({kind})", figure.value, per_kind[kind], figure.unit))
        else:
            slope_key = what.removeprefix("slope_")
            for kind in DISTRIBUTIONS:
                rows.append(Row(f"{figure.what} ({kind})", figure.value,
                                results[(measure, kind)][f"slope_{slope_key}"], figure.unit))
    return rows


def render(fixture_path: Path | str | None = None) -> str:
    """The table as printed by `peak-range paper`: documented and recomputed side by side."""
    fixture = load_fixture(fixture_path)
    rows = _rows(fixture)
    cond = fixture.conditions
    width = max(len("figure"), *(len(row.figure) for row in rows))
    lines = [
        f'Reference paper, "{TITLE}", Section {cond.section}',
        f"C = {cond.c_f * 1e12:g} pF, kappa = {cond.kappa:g}, Ut = {cond.ut_v * 1e3:g} mV, "
        f"{cond.amplitude_distortion * 100:g}% amplitude distortion (SDR_min = {cond.sdr_min:g})",
        f"slopes over one decade: C {cond.c_f * 1e12:g} pF to {cond.c_f * 1e13:g} pF at kappa "
        f"{cond.kappa:g}; kappa {cond.kappa / 10:g} to {cond.kappa:g} at C = {cond.c_f * 1e12:g} pF",
        "",
        f"{'figure':<{width}}  {'documented':>10}  {'recomputed':>10}  {'difference':>10}  unit",
    ]
    for row in rows:
        lines.append(f"{row.figure:<{width}}  {row.documented:>10.2f}  {row.recomputed:>10.2f}  "
                     f"{round(row.recomputed - row.documented, 2) + 0.0:>+10.2f}  {row.unit}")
    lines += [
        "",
        f"documented: copied from the paper ({fixture.path.name}); recomputed: peak_range.ratios,",
        "Equations 13 and 14 with the quadrature of Equation 9. Compared and printed only.",
    ]
    return "\n".join(lines)

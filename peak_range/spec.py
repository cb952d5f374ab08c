"""The specification's corners and rows, read from its one file.

The specification is signoff/gmc_integrator.limits.toml (the locked copy that
signoff also reads). Every tool that needs a corner or a limit reads it here,
so that no limit is written a second time in code.
"""

from __future__ import annotations

import math
import os
import tomllib
from dataclasses import dataclass

LIMITS_FILE = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                           "signoff", "gmc_integrator.limits.toml")


class SpecError(ValueError):
    """The specification file is missing or does not say what the tool needs."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd_v: float
    passive: str  # "typ", "high" or "low": the resistor and capacitor corner

    @property
    def key(self) -> tuple:
        return (self.name, self.process, self.temp_c)


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str        # "min" or "max"
    limit: float
    unit: str
    stretch: bool
    corners: tuple    # the corners it holds at (all when the row names none)
    out_of_reach: tuple = ()  # the attempts' records that name the row out of reach

    def met(self, value: float) -> bool:
        """Whether a figure meets the row; a figure that is not finite never does."""
        if not math.isfinite(value):
            return False
        return value >= self.limit if self.sense == "min" else value <= self.limit


def read(path: str = LIMITS_FILE) -> dict:
    if not os.path.isfile(path):
        raise SpecError(f"no specification at {path}")
    with open(path, "rb") as stream:
        try:
            return tomllib.load(stream)
        except tomllib.TOMLDecodeError as error:
            raise SpecError(f"{path}: {error}") from None


def corners(path: str = LIMITS_FILE) -> tuple[Corner, ...]:
    found = []
    for entry in read(path).get("corner", []):
        try:
            res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
            if res != cap:
                raise SpecError(f"{path}: corner {entry['name']} pairs res {res} with cap {cap}")
            found.append(Corner(entry["name"], entry["process"], float(entry["temp"]), float(entry["vdd"]), res))
        except KeyError as missing:
            raise SpecError(f"{path}: a corner has no {missing}") from None
    if not found:
        raise SpecError(f"{path}: no [[corner]]")
    return tuple(found)


def rows(path: str = LIMITS_FILE) -> dict[str, Row]:
    """Every [[spec]] row by name."""
    names = [c.name for c in corners(path)]
    out = {}
    for entry in read(path).get("spec", []):
        has = [key for key in ("min", "max") if key in entry]
        if len(has) != 1:
            raise SpecError(f"{path}: row {entry.get('name')} needs one of min or max")
        out[entry["name"]] = Row(entry["name"], entry["figure"], has[0], float(entry[has[0]]),
                                 entry.get("unit", ""), bool(entry.get("stretch", False)),
                                 tuple(entry.get("corners", names)), _records(path, entry))
    return out


def _records(path: str, entry: dict) -> tuple:
    """A row's out_of_reach: absent, or a list of one or more records' paths."""
    if "out_of_reach" not in entry:
        return ()
    records = entry["out_of_reach"]
    if not (isinstance(records, list) and records and all(isinstance(r, str) and r.strip() for r in records)):
        raise SpecError(f"{path}: row {entry['name']}'s out_of_reach is not a list of records' paths")
    return tuple(records)


def out_of_reach(path: str = LIMITS_FILE) -> tuple[str, ...]:
    """The names of the rows that the specification names out of reach."""
    return tuple(name for name, row in rows(path).items() if row.out_of_reach)


def row(name: str, path: str = LIMITS_FILE) -> Row:
    table = rows(path)
    if name not in table:
        raise SpecError(f"{path}: no row {name!r}")
    return table[name]

"""ngspice runs: a deck from a template, one thread, its own folder; values read back.

Architecture, section 3 (`spice`): a failed or missing value raises.
Models: the kit's combined library (libs.tech/combined/sky130.lib.spice),
section by section as signoff loads it: `write_models()` writes the section of
a process with the sections it calls written out, the specification's passive
corner swapped in, and the `_mm` section for mismatch. Each run folder gets
the .spiceinit that the kit's spinit asks for. There is no reduced include:
a whole section loads in about 4 s, which the budgets count.
"""

from __future__ import annotations

import math
import os
import re
import subprocess
from dataclasses import dataclass

import jinja2
import numpy as np

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LVT_MODELS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE_LINE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@()]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|could not find a valid modelname|singular matrix|"
                        r"timestep too small|no such vector", re.IGNORECASE)


class SpiceError(RuntimeError):
    """ngspice failed, or a value asked for is missing or not finite."""


def pdk_root() -> str:
    root = os.environ.get("PDK_ROOT", "")
    if not root or not os.path.isdir(os.path.join(root, "sky130A")):
        raise SpiceError("PDK_ROOT does not hold sky130A")
    return root


def combined_library() -> str:
    """The kit's combined model library, the one signoff loads."""
    path = os.path.join(pdk_root(), "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise SpiceError(f"the kit has no combined model library at {path}")
    return path


PASSIVE_CORNERS = ("typ", "high", "low")


def section_lines(section: str, library: str | None = None) -> list[str]:
    """The cards of one section of a model library, the sections it calls written out.

    Includes get whole paths; comments and blank lines are dropped. This is
    how signoff loads the kit's models (its manual: the combined library,
    section by section), so the tool simulates on the same model set.
    """
    library = library or combined_library()
    with open(library, encoding="utf-8") as stream:
        text = stream.read()
    match = re.search(rf"^\.lib {re.escape(section)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise SpiceError(f"{library} has no section {section!r}")
    folder = os.path.dirname(library)
    lines = []
    for line in match.group(1).split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            lines += section_lines(words[2], os.path.normpath(os.path.join(folder, words[1])))
        elif line.startswith(".include "):
            lines.append(f".include {os.path.normpath(os.path.join(folder, words[1]))}")
        elif line.startswith("."):
            lines.append(line.rstrip())
    return lines


def model_lines(process: str, passive: str = "typ", mismatch: bool = False) -> list[str]:
    """The combined library's section of a process, with a passive corner swapped in.

    The kit pairs its passive corners with typical devices only, so a high or
    low resistor and capacitor corner replaces res_nom, cap_nom and
    res_typical__cap_typical in the process's section. mismatch takes the
    `_mm` section, whose samples ngspice draws from the run's seed.
    """
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}: one of {', '.join(PROCESSES)}")
    if passive not in PASSIVE_CORNERS:
        raise SpiceError(f"unknown passive corner {passive!r}: one of {', '.join(PASSIVE_CORNERS)}")
    section = process + ("_mm" if mismatch else "")
    text = "\n".join(section_lines(section))
    if passive != "typ":
        if "res_nom" not in text or "res_typical__cap_typical" not in text:
            raise SpiceError(f"section {section} names no passive corner to replace")
        text = text.replace("res_nom", f"res_{passive}").replace("cap_nom", f"cap_{passive}")
        text = text.replace("res_typical__cap_typical", f"res_{passive}__cap_{passive}")
    return text.split("\n")


def write_models(folder: str, process: str, passive: str = "typ", mismatch: bool = False) -> str:
    """Write folder/models_<section>_<passive>.spice and return its path."""
    lines = model_lines(process, passive, mismatch)
    os.makedirs(folder, exist_ok=True)
    name = f"models_{process}{'_mm' if mismatch else ''}_{passive}.spice"
    path = os.path.join(folder, name)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(f"* The kit's combined library, section {process}{'_mm' if mismatch else ''}, passive corner "
                     f"{passive}; written by peak_range.spice.write_models.\n")
        stream.write("\n".join(lines) + "\n")
    return path


def _param_value(path: str, name: str) -> float:
    """A `.param NAME = {a+corner_factor*b} ...` of the kit at corner_factor 1, without the Monte Carlo part."""
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
                      text, re.M)
    if not match:
        raise SpiceError(f"{path}: no corner expression for {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_constants(passive: str = "typ") -> tuple[float, float]:
    """(capacitance per um2 in F, width bias in um) of cap_mim_m3_1 at a passive corner.

    From the combined library's continuous/parameters_cap_<corner>.spice
    (sw_cap_mim_ca, sw_cap_mim_dw), which its models_capacitors.spice uses as
    C = ca (W + dw) (L + dw) with no edge term.
    """
    if passive not in PASSIVE_CORNERS:
        raise SpiceError(f"unknown passive corner {passive!r}: one of {', '.join(PASSIVE_CORNERS)}")
    name = {"typ": "nom"}.get(passive, passive)
    path = os.path.join(os.path.dirname(combined_library()), "continuous", f"parameters_cap_{name}.spice")
    if not os.path.isfile(path):
        raise SpiceError(f"the kit has no {path}")
    return _param_value(path, "sw_cap_mim_ca"), _param_value(path, "sw_cap_mim_dw") * 1e6


# What the kit's spinit asks for (libs.tech/combined/spinit), as signoff's runs have it.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
GMIN_S = 1e-16  # every deck (architecture, section 4; design review, round 2, finding 12)


def render(template_path: str, **values) -> str:
    folder, name = os.path.split(template_path)
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(folder), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(name).render(**values)


@dataclass
class Run:
    folder: str
    log: str
    values: dict[str, float]

    def value(self, name: str) -> float:
        if name not in self.values:
            raise SpiceError(f"{self.folder}: ngspice printed no value {name!r}")
        value = self.values[name]
        if not math.isfinite(value):
            raise SpiceError(f"{self.folder}: {name} = {value} is not finite")
        return value

    def table(self, file_name: str, columns: int) -> np.ndarray:
        """A wrdata file of the run: rows of (x, y) pairs, `columns` pairs wide."""
        path = os.path.join(self.folder, file_name)
        if not os.path.isfile(path):
            raise SpiceError(f"{self.folder}: ngspice wrote no {file_name}")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 2 * columns or data.shape[0] == 0:
            raise SpiceError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
        if not np.all(np.isfinite(data)):
            raise SpiceError(f"{path}: a value is not finite")
        return data


def run(deck: str, folder: str, name: str = "deck") -> Run:
    """Run ngspice -b on the deck in its own folder with one thread."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, f"{name}.sp")
    with open(deck_path, "w", encoding="utf-8") as stream:
        stream.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w", encoding="utf-8") as stream:
        stream.write(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, check=False)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w", encoding="utf-8") as stream:
        stream.write(log)
    bad = [line for line in log.splitlines() if ERROR_LINE.search(line)]
    if done.returncode != 0 or bad:
        first = bad[0].strip() if bad else f"exit {done.returncode}"
        raise SpiceError(f"ngspice failed in {folder}: {first}")
    values = {}
    for line in log.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return Run(folder, log, values)

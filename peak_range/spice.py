"""ngspice runs: a deck from a template, one thread, its own folder; values read back.

Architecture, section 3 (`spice`): a failed or missing value raises.
Models: the kit's sky130A ngspice set under $PDK_ROOT. `kit_models()` writes a
reduced include for one process that holds only the lvt devices, taken from
the include lines of the kit's own corner section (corners/<process>.spice);
it loads in well under a second where the kit's whole .lib takes about 14 s,
and tests/test_spice.py holds it equal to the whole library.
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


def kit_library() -> str:
    return os.path.join(pdk_root(), "sky130A", "libs.tech", "ngspice", "sky130.lib.spice")


CAP_CORNERS = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def kit_models(process: str, folder: str, cap: str | None = None) -> str:
    """Write folder/models_<process>[_<cap>].spice with the kit's lvt devices of that section.

    Returns its path. The lines come from the kit's corners/<process>.spice.
    With cap ("typical", "high" or "low"), the MiM's model and the kit's r+c
    values of that corner are added (the specification pairs resistor and
    capacitor corners: res_high__cap_high and res_low__cap_low).
    """
    if cap is not None and cap not in CAP_CORNERS:
        raise SpiceError(f"unknown capacitor corner {cap!r}: one of {', '.join(CAP_CORNERS)}")
    if process not in PROCESSES:
        raise SpiceError(f"unknown process {process!r}: one of {', '.join(PROCESSES)}")
    ngspice = os.path.join(pdk_root(), "sky130A", "libs.tech", "ngspice")
    corner = os.path.join(ngspice, "corners", f"{process}.spice")
    includes = []
    with open(corner, encoding="utf-8") as stream:
        for line in stream:
            match = re.match(r'\s*\.include\s+"([^"]+)"', line)
            if match and any(model + "__" in match.group(1) for model in LVT_MODELS):
                includes.append(os.path.normpath(os.path.join(os.path.dirname(corner), match.group(1))))
    if len(includes) != 4:
        raise SpiceError(f"{corner}: expected 4 lvt includes (corner and mismatch of each), found {len(includes)}")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"models_{process}{'' if cap is None else '_' + cap}.spice")
    lines = [f"* lvt devices of the kit's {process} section, from {corner}",
             "* (written by peak_range.spice.kit_models; the parameters below are all.spice's)",
             ".option scale=1.0u",
             f'.include "{os.path.join(ngspice, "parameters", "lod.spice")}"',
             ".param mc_mm_switch=0 mc_pr_switch=0",
             ".param lvt_dlc_rotweak=0 sky130_fd_pr__nfet_01v8_lvt__dlc_rotweak=0 "
             "sky130_fd_pr__pfet_01v8_lvt__dlc_rotweak=0"]
    lines += [f'.include "{include}"' for include in includes]
    if cap is not None:
        rc = os.path.join(ngspice, "r+c")
        lines += [f'.include "{os.path.join(rc, CAP_CORNERS[cap] + ".spice")}"',
                  f'.include "{os.path.join(rc, CAP_CORNERS[cap] + "__lin.spice")}"',
                  f'.include "{os.path.join(ngspice, "sky130_fd_pr__model__r+c.model.spice")}"',
                  f'.include "{os.path.join(ngspice, "capacitors", "sky130_fd_pr__model__cap_mim.model.spice")}"']
    with open(path, "w", encoding="utf-8") as stream:
        stream.write("\n".join(lines) + "\n")
    return path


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

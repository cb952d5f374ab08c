"""The process data that the sizing and the tuning read, made on first use into a cache.

The sizing reads the characterisation's own sweeps (one folder a corner) and
its tables (device_caps.csv, flicker.csv). They are too large to commit, so
the installed command makes them on first use, from any folder, into a cache:
$PEAK_RANGE_CACHE, else $XDG_CACHE_HOME/peak-range, else ~/.cache/peak-range.
Each set lives in a folder named by a hash of what made it: every model file
that the combined library's sections load (by content), the characterisation's
grid and its deck template. source.txt in that folder names them. When a
model file or the grid changes, the hash changes and a new set is made.

Layout of a set: runs/<corner>/ (the ngspice sweeps), data/*.csv (the
tables), source.txt, and complete (written last).
"""

from __future__ import annotations

import hashlib
import os
import shutil
import sys

from peak_range import characterise as ch
from peak_range import spice

CACHE_ENV = "PEAK_RANGE_CACHE"


class ProcessDataError(RuntimeError):
    """The process data cannot be found or made."""


def cache_root() -> str:
    if os.environ.get(CACHE_ENV):
        return os.path.abspath(os.environ[CACHE_ENV])
    base = os.environ.get("XDG_CACHE_HOME") or os.path.join(os.path.expanduser("~"), ".cache")
    return os.path.join(base, "peak-range")


def _sha256(path: str) -> str:
    digest = hashlib.sha256()
    with open(path, "rb") as stream:
        for block in iter(lambda: stream.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def source_lines() -> list[str]:
    """What the process data comes from: each model file by content, the grid, the deck template."""
    files = set()
    for name, process, _ in ch.CORNERS:
        for line in spice.model_lines(process, ch.PASSIVE[name]):
            if line.startswith(".include "):
                files.add(line.split(None, 1)[1].strip())
    lines = [f"model {path} sha256 {_sha256(path)}" for path in sorted(files)]
    grid = {"corners": ch.CORNERS, "passive": sorted(ch.PASSIVE.items()), "w_um": ch.W_GRID_UM,
            "l_um": ch.L_GRID_UM, "vsb_v": ch.VSB_V, "vds_sat_v": ch.VDS_SAT_V, "vds_low_v": ch.VDS_LOW_V,
            "vg": ch.VG, "vd": ch.VD, "vg_drain_sweep_v": ch.VG_DRAIN_SWEEP_V, "vg_op_v": ch.VG_OP_V,
            "noise_current_a": ch.NOISE_CURRENT_A, "noise_f": ch.NOISE_F, "noise_w_um": ch.NOISE_W_UM,
            "gmin_s": spice.GMIN_S}
    lines += [f"grid {key} {value}" for key, value in grid.items()]
    lines.append(f"template {os.path.basename(ch.TEMPLATE)} sha256 {_sha256(ch.TEMPLATE)}")
    return lines


def key(lines: list[str]) -> str:
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:16]


def folder(jobs: int | None = None, progress=None, root: str | None = None) -> str:
    """The folder of the current process data, made first if the cache lacks it."""
    progress = progress or (lambda text: print(text, file=sys.stderr, flush=True))
    lines = source_lines()
    root = root or cache_root()
    target = os.path.join(root, key(lines))
    if os.path.isfile(os.path.join(target, "complete")):
        return target
    jobs = jobs or os.cpu_count() or 1
    partial = f"{target}.partial-{os.getpid()}"
    shutil.rmtree(partial, ignore_errors=True)
    progress(f"peak-range: no process data in {root} for these model files and grid; characterising "
             f"{len(ch.CORNERS)} corners with ngspice on {jobs} cores (once; about 2 CPU-minutes)")
    try:
        os.makedirs(partial)
        with open(os.path.join(partial, "source.txt"), "w", encoding="utf-8") as stream:
            stream.write("# What this process data was made from (peak_range.process_data.source_lines).\n")
            stream.write("\n".join(lines) + "\n")
        ch.characterise(os.path.join(partial, "data"), os.path.join(partial, "runs"), jobs,
                        progress=lambda corner, done: progress(f"peak-range: characterised {corner} "
                                                               f"({done} of {len(ch.CORNERS)})"))
        with open(os.path.join(partial, "complete"), "w", encoding="utf-8") as stream:
            stream.write("complete\n")
        if os.path.isdir(target):  # an unfinished set of an earlier run
            shutil.rmtree(target)
        os.replace(partial, target)
    except (OSError, ch.FitError, spice.SpiceError) as why:
        shutil.rmtree(partial, ignore_errors=True)
        raise ProcessDataError(f"could not make the process data in {root}: {why}") from None
    progress(f"peak-range: process data ready in {target}")
    return target


def paths(data_folder: str) -> dict[str, str]:
    """The runs folder and the tables of a process data folder, each checked to exist."""
    found = {"runs": os.path.join(data_folder, "runs"),
             "device_caps": os.path.join(data_folder, "data", "device_caps.csv"),
             "flicker": os.path.join(data_folder, "data", "flicker.csv")}
    for what, path in found.items():
        if not os.path.exists(path):
            raise ProcessDataError(f"{data_folder} holds no {what} ({path})")
    return found

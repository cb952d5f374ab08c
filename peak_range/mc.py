"""The Monte Carlo summary of `make mc`: fc at the tool's 1 kHz span over mismatch samples.

    python3 -m peak_range.mc --samples N [--spec build/signoff/gmc_integrator.sim.ac/spec] [--png build/mc/fc_fixed_span.png]

`signoff sim signoff/gmc_integrator.toml ac --corner tt_27c --samples 300`
leaves one folder a sample (spec/ac/tt_27c_sample_N/command.log, the ac
bench's printed lines) and spec/values.csv, which holds signoff's own
sigma/mean of the fc_mismatch row. This reads every sample's
fc_fixed_span_hz, prints the count, mean, sigma and sigma/mean, draws a
histogram, and holds its sigma/mean against signoff's: a second computation
of the figure. --samples is the count that signoff sim was asked for. A
missing sample folder, line or row is an error, and so are sample numbers
with a gap and a count other than the one asked.
"""

from __future__ import annotations

import argparse
import csv
import math
import os
import re
import sys

import numpy as np

FIGURE = "fc_fixed_span_hz"
ROW = "fc_mismatch"
LINE = re.compile(rf"^{FIGURE} = (\S+)\s*$", re.M)
SAMPLES_DRAWN = re.compile(r"\bof (\d+) samples\b")


class McError(RuntimeError):
    """The samples or signoff's table cannot be read."""


def sample_numbers(names: list[str], corner: str, folder: str) -> dict[int, str]:
    """Each sample folder by its number; a number that is not whole, given twice or after a gap fails."""
    prefix = f"{corner}_sample_"
    found: dict[int, str] = {}
    for name in names:
        text = name[len(prefix):]
        if not (text.isascii() and text.isdigit()):
            raise McError(f"{folder}: sample folder {name} has no whole sample number")
        number = int(text)
        if number in found:
            raise McError(f"{folder}: sample {number} is both {found[number]} and {name}")
        found[number] = name
    first, last = min(found), max(found)
    gaps = sorted(set(range(first, last + 1)) - set(found))
    if gaps:
        raise McError(f"{folder}: samples {first} to {last} of {corner} lack {', '.join(map(str, gaps))}")
    return found


def samples(spec_folder: str, corner: str = "tt_27c", count: int | None = None) -> list[float]:
    """Every sample's figure in number order; count, where given, is the number of samples asked for."""
    folder = os.path.join(spec_folder, "ac")
    if not os.path.isdir(folder):
        raise McError(f"no ac runs in {spec_folder}: run `signoff sim ... ac --samples N` first")
    names = [n for n in os.listdir(folder) if n.startswith(f"{corner}_sample_")]
    if not names:
        raise McError(f"no mismatch samples of {corner} in {folder}")
    by_number = sample_numbers(names, corner, folder)
    if count is not None and len(by_number) != count:
        raise McError(f"{folder}: {len(by_number)} mismatch samples of {corner} found, {count} asked")
    values = []
    for _, name in sorted(by_number.items()):
        path = os.path.join(folder, name, "command.log")
        if not os.path.isfile(path):
            raise McError(f"{path} is missing")
        with open(path, encoding="utf-8") as stream:
            found = LINE.findall(stream.read())
        if len(found) != 1:
            raise McError(f"{path}: {len(found)} lines of {FIGURE}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise McError(f"{path}: {FIGURE} = {found[0]!r} is not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise McError(f"{path}: {FIGURE} = {value}")
        values.append(value)
    return values


def signoff_ratio(spec_folder: str, count: int | None = None) -> float:
    """signoff's sigma/mean of the row; count, where given, must be the samples its where names."""
    path = os.path.join(spec_folder, "values.csv")
    if not os.path.isfile(path):
        raise McError(f"no {path}")
    with open(path, encoding="utf-8") as stream:
        rows = [r for r in csv.DictReader(stream) if r.get("row") == ROW]
    if len(rows) != 1:
        raise McError(f"{path}: {len(rows)} rows of {ROW}, not one")
    if count is not None:
        drawn = SAMPLES_DRAWN.findall(rows[0].get("where") or "")
        if drawn != [str(count)]:
            raise McError(f"{path}: the {ROW} row's where {rows[0].get('where')!r} does not say {count} samples")
    try:
        return float(rows[0]["value"])
    except (TypeError, ValueError):
        raise McError(f"{path}: the {ROW} value {rows[0].get('value')!r} is not a number") from None


def summary(values: list[float]) -> dict:
    data = np.asarray(values, dtype=float)
    if len(data) < 2:
        raise McError("a sigma needs two samples or more")
    mean = float(data.mean())
    sigma = float(data.std(ddof=1))
    return {"count": len(data), "mean_hz": mean, "sigma_hz": sigma, "sigma_over_mean": sigma / mean,
            "least_hz": float(data.min()), "greatest_hz": float(data.max())}


def histogram(values: list[float], png: str, figures: dict) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(os.path.dirname(os.path.abspath(png)), exist_ok=True)
    fig, ax = plt.subplots(figsize=(6, 4))
    ax.hist(values, bins=30, color="0.4")
    ax.set_xlabel("fc at the tool's 1 kHz span (Hz)")
    ax.set_ylabel("samples")
    ax.set_title(f"tt 27 C, {figures['count']} mismatch samples: sigma/mean {figures['sigma_over_mean']:.4f}")
    fig.tight_layout()
    fig.savefig(png, dpi=100)
    plt.close(fig)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.mc", description=__doc__.split("\n")[0])
    parser.add_argument("--spec", default="build/signoff/gmc_integrator.sim.ac/spec")
    parser.add_argument("--png", default="build/mc/fc_fixed_span.png")
    parser.add_argument("--samples", type=int, required=True, help="the count that signoff sim was asked for")
    args = parser.parse_args(argv)
    try:
        values = samples(args.spec, count=args.samples)
        figures = summary(values)
        theirs = signoff_ratio(args.spec, args.samples)
    except (McError, OSError, ValueError) as why:
        print(f"mc: stopped: {why}", file=sys.stderr)
        return 2
    histogram(values, args.png, figures)
    print(f"samples = {figures['count']}")
    print(f"mean_hz = {figures['mean_hz']:.6g}")
    print(f"sigma_hz = {figures['sigma_hz']:.6g}")
    print(f"sigma_over_mean = {figures['sigma_over_mean']:.6g}")
    print(f"least_hz = {figures['least_hz']:.6g}")
    print(f"greatest_hz = {figures['greatest_hz']:.6g}")
    print(f"signoff_sigma_over_mean = {theirs:.6g}")
    print(f"histogram: {args.png}")
    if abs(figures["sigma_over_mean"] / theirs - 1) > 1e-3:
        print(f"mc: stopped: sigma/mean {figures['sigma_over_mean']:.6g} differs from signoff's {theirs:.6g}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Compare a built datasheet with the committed one, by its figures.

    python3 -m peak_range.datasheet_check BUILT.md COMMITTED.md      (make datasheet-check)

The text is compared line by line: its words exactly and each number within a
relative 1e-4. The lines that name the run and its date (those that start
with "Run: ") are left out, as every signoff run has its own. The plots are
judged by the points they plot: the CSV beside each PNG, compared by value
(peak_range.generated) at the same 1e-4. Each figure's PNG must be present
in both; its bytes differ from one run to the next and are not compared. A
file in the committed figure folder that the datasheet does not write is a
difference. Prints each difference and exits 1 when there is one, 0 when
there is none.
"""

from __future__ import annotations

import os
import re
import sys

from peak_range import datasheet, generated

REL_TOL = 1e-4
SHOWN = 30
# an exact zero matches itself
TINY_FLOOR = 1e-300
RUN_LINE = "Run: "
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def _parts(line: str) -> tuple[list[str], list[str]]:
    """A line's words (with the numbers taken out) and its numbers, in order."""
    return NUMBER.split(line), NUMBER.findall(line)


def _shown(line: str, width: int = 70) -> str:
    return line if len(line) <= width else line[:width] + "..."


def compare_line(built: str, committed: str) -> str | None:
    """None when two lines hold the same words and numbers within REL_TOL, else the first difference."""
    (words_b, numbers_b), (words_c, numbers_c) = _parts(built), _parts(committed)
    for x, y in zip(words_c, words_b):
        if x != y:
            k = max(len(os.path.commonprefix([x, y])) - 20, 0)
            return f"the text differs, {x[k:k + 40]!r} committed, {y[k:k + 40]!r} built"
    if len(words_b) != len(words_c):
        return "the text differs in its count of figures"
    for k, (x, y) in enumerate(zip(numbers_c, numbers_b), start=1):
        u, v = float(x), float(y)
        if abs(u - v) > max(REL_TOL * max(abs(u), abs(v)), TINY_FLOOR):
            return f"figure {k} of the line, {x} committed, {y} built"
    return None


def compare_text(built: str, committed: str, name: str) -> list[str]:
    a, b = built.splitlines(), committed.splitlines()
    found = []
    for number, (x, y) in enumerate(zip(a, b), start=1):
        if x.startswith(RUN_LINE) and y.startswith(RUN_LINE):
            continue
        why = "a run line in one copy only" if x.startswith(RUN_LINE) != y.startswith(RUN_LINE) else compare_line(x, y)
        if why:
            found.append(f"{name} line {number}: {why} ({_shown(y)!r} committed)")
    if len(a) != len(b):
        found.append(f"{name}: {len(b)} lines committed, {len(a)} built")
    return found


def _figure_folder(markdown: str) -> str:
    return os.path.splitext(markdown)[0]


def check(built: str, committed: str) -> list[str]:
    """Every difference between the built datasheet and the committed one; none when it is current."""
    for path, what in ((committed, "committed"), (built, "built")):
        if not os.path.isfile(path):
            return [f"no {what} datasheet at {path}"]
    with open(built, encoding="utf-8") as stream:
        built_text = stream.read()
    with open(committed, encoding="utf-8") as stream:
        committed_text = stream.read()
    found = compare_text(built_text, committed_text, committed)
    built_folder, committed_folder = _figure_folder(built), _figure_folder(committed)
    expected = set()
    for name, _ in datasheet.FIGURES:
        png, points = f"{name}.png", f"{name}.csv"
        expected |= {png, points}
        for folder in (built_folder, committed_folder):
            if not os.path.isfile(os.path.join(folder, png)):
                found.append(f"no figure {os.path.join(folder, png)}")
        why = generated.compare(os.path.join(committed_folder, points), os.path.join(built_folder, points),
                                rel_tol=REL_TOL, floors={})
        if why:
            found.append(f"{os.path.join(committed_folder, points)}: {why}")
    if os.path.isdir(committed_folder):
        for extra in sorted(set(os.listdir(committed_folder)) - expected):
            found.append(f"{os.path.join(committed_folder, extra)} is no file of the datasheet")
    return found


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) != 2:
        print("usage: python3 -m peak_range.datasheet_check BUILT.md COMMITTED.md", file=sys.stderr)
        return 2
    found = check(*args)
    for line in found[:SHOWN]:
        print(line)
    if len(found) > SHOWN:
        print(f"and {len(found) - SHOWN} more")
    print("datasheet-check PASS" if not found else
          f"datasheet-check FAIL: {len(found)} differences; `make datasheet-update` takes the built copy")
    return 0 if not found else 1


if __name__ == "__main__":
    sys.exit(main())

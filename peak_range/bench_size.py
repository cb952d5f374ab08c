"""Wall time, CPU time and peak memory of the sizing and the bank tuning, each run as a child command.

    python3 -m peak_range.bench_size [--work build/bench_size] [--jobs N] [--only NAME,...]

Each command runs in its own folder under --work. Its CPU is the children's resource usage (the
command and every process it waited for); its peak memory is the largest sum of the resident sets of
its process tree, read from /proc every SAMPLE_EVERY_S, beside the largest single process's (ru_maxrss).
It is a benchmark: it prints figures and judges none of them, and no time is a limit.
"""

from __future__ import annotations

import argparse
import os
import resource
import subprocess
import sys
import time

from peak_range import vamodel

SAMPLE_EVERY_S = 0.1
PAGE_BYTES = os.sysconf("SC_PAGE_SIZE")
BANK = os.path.join(vamodel.ROOT, "tests", "cases", "bank_100.txt")


class BenchError(RuntimeError):
    """A benchmarked command failed or printed what cannot be read."""


def commands(jobs: int) -> dict[str, list[str]]:
    design = vamodel.DESIGN
    netlist = os.path.join(vamodel.ROOT, "build", "netlist", "gmc_integrator.spice")
    return {
        "size_fc_1000": ["peak-range", "size", "--fc", "1000", "--jobs", str(jobs), "--quiet",
                         "--out", "fc_1000.json"],
        "size_whole": ["peak-range", "size", "--jobs", str(jobs), "--quiet", "--out", "whole.json"],
        "tune_bench": [sys.executable, "-m", "peak_range.tune", "bench", design, "--fc-list", BANK,
                       "--netlist", netlist, "--work", "tune", "--out", "bank_100.csv"],
    }


def tree_rss_bytes(root_pid: int) -> int:
    """The summed resident set of a process and its descendants, from /proc; a process gone is skipped."""
    children: dict[int, list[int]] = {}
    rss: dict[int, int] = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat", encoding="ascii") as stream:
                fields = stream.read().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        pid, parent = int(name), int(fields[1])
        children.setdefault(parent, []).append(pid)
        rss[pid] = int(fields[21]) * PAGE_BYTES
    total, stack = 0, [root_pid]
    while stack:
        pid = stack.pop()
        total += rss.get(pid, 0)
        stack.extend(children.get(pid, []))
    return total


def measure(argv: list[str], folder: str) -> dict:
    """Run one command in folder: its exit status, wall, CPU, peak tree and single-process memory, output."""
    os.makedirs(folder, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    with open(os.path.join(folder, "stdout.txt"), "w", encoding="utf-8") as out, \
            open(os.path.join(folder, "stderr.txt"), "w", encoding="utf-8") as err:
        try:
            child = subprocess.Popen(argv, cwd=folder, stdout=out, stderr=err)
        except OSError as why:
            raise BenchError(f"{argv[0]}: {why}") from None
        peak = 0
        while child.poll() is None:
            peak = max(peak, tree_rss_bytes(child.pid))
            time.sleep(SAMPLE_EVERY_S)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    with open(os.path.join(folder, "stdout.txt"), encoding="utf-8") as stream:
        stdout = stream.read()
    return {"status": child.returncode, "wall_s": wall, "cpu_s": cpu, "tree_peak_mb": peak / 2 ** 20,
            "process_peak_mb": after.ru_maxrss / 1024, "stdout": stdout}


def tune_lines(stdout: str) -> list[str]:
    """The bench's CPU lines and its verdict, as it printed them."""
    keep = [line for line in stdout.splitlines()
            if line.startswith(("tool CPU:", "ngspice CPU:", "CPU ratio", "MISSED", "every channel-corner"))
            or " misses over " in line]
    if not any(line.startswith("CPU ratio") for line in keep):
        raise BenchError("the tuning bench printed no CPU ratio line")
    return keep


def table_lines(results: dict) -> list[str]:
    lines = [f"{'command':14s} {'status':>6s} {'wall_s':>8s} {'cpu_s':>8s} {'tree_peak_mb':>12s} "
             f"{'process_peak_mb':>15s}"]
    for name, r in results.items():
        lines.append(f"{name:14s} {r['status']:6d} {r['wall_s']:8.1f} {r['cpu_s']:8.1f} {r['tree_peak_mb']:12.0f} "
                     f"{r['process_peak_mb']:15.0f}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m peak_range.bench_size", description=__doc__.split("\n")[0])
    parser.add_argument("--work", default="build/bench_size")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--only", help="a comma-separated list of the commands to run")
    args = parser.parse_args(argv)
    known = commands(args.jobs)
    names = args.only.split(",") if args.only else list(known)
    unknown = [name for name in names if name not in known]
    if unknown:
        print(f"bench_size: error: unknown command {', '.join(unknown)}: one of {', '.join(known)}", file=sys.stderr)
        return 2
    work = os.path.abspath(args.work)
    results, failed = {}, []
    try:
        for name in names:
            print(f"bench_size: running {name}: {' '.join(known[name])}", file=sys.stderr, flush=True)
            results[name] = measure(known[name], os.path.join(work, name))
            # the bench exits 1 on a listed miss; it still measured
            if results[name]["status"] != 0 and not (name == "tune_bench" and results[name]["status"] == 1):
                failed.append(name)
        extra = tune_lines(results["tune_bench"]["stdout"]) if "tune_bench" in results else []
    except BenchError as why:
        print(f"bench_size: error: {why}", file=sys.stderr)
        return 2
    for line in table_lines(results) + extra:
        print(line)
    if failed:
        print(f"bench_size: {', '.join(failed)} failed; see stderr.txt in their folders under {args.work}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

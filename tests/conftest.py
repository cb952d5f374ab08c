"""Fixtures shared by the test files."""

import fcntl
import json
import os

import pytest

from peak_range import characterise, spice, study


@pytest.fixture(scope="session")
def characterised(tmp_path_factory):
    """The characterisation's runs folder, made once a session (15 ngspice launches) for the sizing's and
    the tuning's tests; data/ beside it holds its tables, as a process data set lays them out.

    Side by side (pytest-xdist) the workers share one: the first to ask makes it under a lock in the
    run's common temporary folder, the others wait for it and read it.
    """
    if os.environ.get("PYTEST_XDIST_WORKER"):
        work = tmp_path_factory.getbasetemp().parent / "characterise"
    else:
        work = tmp_path_factory.mktemp("characterise")
    work.mkdir(exist_ok=True)
    with open(work.parent / "characterise.lock", "w", encoding="utf-8") as lock:
        # one worker makes it; the lock is let go when the file closes
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not (work / "complete").is_file():
            characterise.characterise(str(work / "data"), str(work / "runs"), os.cpu_count() or 1)
            (work / "complete").write_text("")
    return str(work / "runs")


def block_netlist(folder) -> str:
    """The block's subcircuit with the design record's sizes, as the schematic draws them (m = fingers)."""
    with open("design/gmc_integrator.json", encoding="utf-8") as stream:
        record = json.load(stream)
    template = (".subckt gmc_integrator IN OUT VP VN VNW VSUB\n"
                "XMP OUT IN VP VNW sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 m=1\n"
                "XMN OUT IN VN VSUB sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1\n"
                "XCI OUT VSUB sky130_fd_pr__cap_mim_m3_1 W=1 L=1 m=1\n.ends\n")
    path = os.path.join(folder, "cells.spice")
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(study.sized_netlist(template, record))
    return path


@pytest.fixture
def signoff_like(tmp_path, monkeypatch, characterised):
    """The environment signoff gives a command bench at tt 27 C, with the block's schematic as the netlist."""
    folder = tmp_path / "run"
    folder.mkdir()
    models = spice.write_models(str(folder), "tt")
    header = folder / "header.spice"
    header.write_text(f'.include "{models}"\n.option seed=1 gmin=1e-16\n.temp 27\n.param vdd=1.0\n')
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", block_netlist(str(folder)))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_27c")
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    monkeypatch.setenv("PEAK_RANGE_PROCESS_DATA", os.path.dirname(characterised))
    return folder

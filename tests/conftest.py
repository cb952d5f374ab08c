"""Fixtures shared by the test files."""

import os

import pytest

from peak_range import characterise


@pytest.fixture(scope="session")
def characterised(tmp_path_factory):
    """The characterisation's runs folder, made once a session (15 ngspice launches) for the sizing's and
    the tuning's tests; data/ beside it holds its tables, as a process data set lays them out."""
    work = tmp_path_factory.mktemp("characterise")
    characterise.characterise(str(work / "data"), str(work / "runs"), os.cpu_count() or 1)
    return str(work / "runs")

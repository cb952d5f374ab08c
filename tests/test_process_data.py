"""The process data cache: made once, named by what made it, remade when that changes."""

import os

import pytest

from peak_range import characterise, process_data


@pytest.fixture
def fake_characterise(monkeypatch):
    """Stands in for the 15 ngspice launches: writes the files a set holds, counts the calls."""
    calls = []

    def fake(out, work, jobs, progress=None):
        calls.append((out, work))
        os.makedirs(out)
        os.makedirs(work)
        for name in ("device_caps.csv", "flicker.csv"):
            with open(os.path.join(out, name), "w", encoding="utf-8") as stream:
                stream.write("# made by the test\n")
        if progress:
            progress("tt_m20c", 1)
    monkeypatch.setattr(characterise, "characterise", fake)
    return calls


def test_the_set_is_made_once_then_reused(tmp_path, monkeypatch, fake_characterise):
    monkeypatch.setenv(process_data.CACHE_ENV, str(tmp_path))
    said = []
    first = process_data.folder(jobs=1, progress=said.append)
    assert os.path.dirname(first) == str(tmp_path)
    assert os.path.isfile(os.path.join(first, "complete"))
    assert any("characterising 15 corners" in line for line in said)
    again = process_data.folder(jobs=1, progress=said.append)
    assert again == first and len(fake_characterise) == 1
    found = process_data.paths(first)
    assert found["runs"].endswith("runs") and found["flicker"].endswith(os.path.join("data", "flicker.csv"))


def test_the_source_names_every_model_file_by_content(tmp_path, monkeypatch, fake_characterise):
    monkeypatch.setenv(process_data.CACHE_ENV, str(tmp_path))
    folder = process_data.folder(jobs=1, progress=lambda text: None)
    source = open(os.path.join(folder, "source.txt"), encoding="utf-8").read()
    assert "models_fet.spice sha256 " in source and "parameters_cap_high.spice sha256 " in source
    assert "grid l_um (0.35," in source and "template characterise.sp.j2 sha256" in source


def test_a_changed_grid_makes_a_new_set(tmp_path, monkeypatch, fake_characterise):
    monkeypatch.setenv(process_data.CACHE_ENV, str(tmp_path))
    first = process_data.folder(jobs=1, progress=lambda text: None)
    monkeypatch.setattr(characterise, "VSB_V", characterise.VSB_V + (1.2,))
    second = process_data.folder(jobs=1, progress=lambda text: None)
    assert second != first and len(fake_characterise) == 2


def test_an_unfinished_set_is_made_again(tmp_path, monkeypatch, fake_characterise):
    monkeypatch.setenv(process_data.CACHE_ENV, str(tmp_path))
    folder = process_data.folder(jobs=1, progress=lambda text: None)
    os.remove(os.path.join(folder, "complete"))
    assert process_data.folder(jobs=1, progress=lambda text: None) == folder
    assert len(fake_characterise) == 2


def test_a_failed_characterisation_leaves_nothing(tmp_path, monkeypatch):
    monkeypatch.setenv(process_data.CACHE_ENV, str(tmp_path))

    def broken(out, work, jobs, progress=None):
        raise characterise.FitError("no window")
    monkeypatch.setattr(characterise, "characterise", broken)
    with pytest.raises(process_data.ProcessDataError, match="no window"):
        process_data.folder(jobs=1, progress=lambda text: None)
    assert os.listdir(tmp_path) == []


def test_a_folder_without_its_tables_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    with pytest.raises(process_data.ProcessDataError, match="device_caps"):
        process_data.paths(str(tmp_path))

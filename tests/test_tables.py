"""The checked readers of peak_range.tables, and device tables that refuse a query outside their axes.

Each bad table must fail with its file and line named (lines counted from 1, comment lines too).
The sweep files here are synthetic (EKV-like currents on the characterisation's own axes and header),
written once; the CSV tables are the committed ones in data/ and docs/attempts/, edited in a copy.
"""

import math
import os
import re
import shutil

import numpy as np
import pytest

from peak_range import characterise as ch
from peak_range import physics, sizing, study, tables

UT = physics.ut(300.15)
CAPS = "data/device_caps.csv"
FLICKER = "data/flicker.csv"
KAPPA = "data/kappa_i0.csv"
MEASURED = "docs/attempts/tie_fixed_well/measured.csv"


def lines_of(path):
    with open(path, encoding="utf-8") as stream:
        return stream.read().splitlines()


def write(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def first_line(lines, prefix):
    """The file line number (from 1) of the first line that starts with prefix."""
    return next(k for k, line in enumerate(lines, start=1) if line.startswith(prefix))


def set_cell(lines, number, column, value):
    """A copy of lines with one cell of file line `number` replaced."""
    out = list(lines)
    cells = out[number - 1].split(",")
    cells[column] = value
    out[number - 1] = ",".join(cells)
    return out


# ---- The committed tables pass -------------------------------------------------

def test_the_committed_tables_are_read():
    assert len(tables.load_device_caps(CAPS)) == len(ch.CORNERS) * len(ch.devices())
    assert len(tables.load_flicker(FLICKER)) == len(ch.CORNERS) * len(ch.noise_devices())
    assert len(tables.load_kappa_i0(KAPPA)) == len(ch.CORNERS) * len(ch.devices()) * (len(ch.VSB_V) + 1)
    assert [r["corner"] for r in tables.read_measured(MEASURED)] == [c for c, _, _ in ch.CORNERS]


# ---- A missing file -----------------------------------------------------------------

@pytest.mark.parametrize("reader", [tables.load_device_caps, tables.load_flicker, tables.load_kappa_i0,
                                    tables.read_measured])
def test_a_missing_file_fails_naming_it(tmp_path, reader):
    path = str(tmp_path / "none.csv")
    with pytest.raises(tables.TableError, match=re.escape(path)):
        reader(path)


# ---- A garbled line, a NaN, a negative figure: the line is named -------------------

@pytest.mark.parametrize("path,reader", [(CAPS, tables.load_device_caps), (FLICKER, tables.load_flicker),
                                         (KAPPA, tables.load_kappa_i0), (MEASURED, tables.read_measured)])
def test_a_garbled_line_fails_naming_the_line(tmp_path, path, reader):
    lines = lines_of(path)
    number = 9  # two comment lines and the header above it: the sixth data row
    assert lines[0].startswith("#") and lines[1].startswith("#")
    garbled = list(lines)
    garbled[number - 1] = garbled[number - 1].replace(",", ";", 2)
    target = write(tmp_path, os.path.basename(path), garbled)
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: ") + ".*cells"):
        reader(target)
    target = write(tmp_path, os.path.basename(path), set_cell(lines, number, 4, "0.4.2"))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: ") + ".*not a number"):
        reader(target)


@pytest.mark.parametrize("path,reader,column", [
    (CAPS, tables.load_device_caps, 9), (FLICKER, tables.load_flicker, 9),
    (KAPPA, tables.load_kappa_i0, 9), (MEASURED, tables.read_measured, 2)])
@pytest.mark.parametrize("bad", ["nan", "inf", "-inf"])
def test_a_nan_fails_naming_the_line(tmp_path, path, reader, column, bad):
    number = 12
    target = write(tmp_path, os.path.basename(path), set_cell(lines_of(path), number, column, bad))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: ") + ".*not finite"):
        reader(target)


@pytest.mark.parametrize("column,value,message", [
    (9, "-3e-16", "cgg_f -3e-16 is not positive"),
    (9, "0", "cgg_f 0 is not positive"),
    (11, "-1e-16", "cdd_f -1e-16 F is negative"),
    (8, "-1e-10", "id_a -1e-10 is not positive"),
])
def test_a_negative_capacitance_or_current_fails_naming_the_line(tmp_path, column, value, message):
    number = 20
    target = write(tmp_path, "device_caps.csv", set_cell(lines_of(CAPS), number, column, value))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: {message}")):
        tables.load_device_caps(target)


def test_a_cdd_within_the_models_zero_is_read():
    # The committed table holds cdd down to -0.4 aF for the smallest nfets (ss corners): the model's zero.
    caps = tables.load_device_caps(CAPS)
    assert min(row["cdd_f"] for row in caps.values()) > -tables.CDD_ZERO_F
    assert any(row["cdd_f"] < 0 for row in caps.values())


@pytest.mark.parametrize("value,message", [("3", "outside \\(0, 3\\)"), ("0", "outside \\(0, 3\\)"),
                                           ("-1.2", "outside \\(0, 3\\)")])
def test_a_flicker_slope_out_of_range_fails(tmp_path, value, message):
    number = 30
    target = write(tmp_path, "flicker.csv", set_cell(lines_of(FLICKER), number, 10, value))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: flicker_slope") + ".*" + message):
        tables.load_flicker(target)
    target = write(tmp_path, "flicker.csv", set_cell(lines_of(FLICKER), number, 9, "-1e-27"))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: flicker_a2_hz_at_1hz")):
        tables.load_flicker(target)


@pytest.mark.parametrize("value", ["1.0001", "0", "-0.7"])
def test_a_kappa_out_of_range_fails(tmp_path, value):
    number = 40
    target = write(tmp_path, "kappa_i0.csv", set_cell(lines_of(KAPPA), number, 9, value))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: kappa") + ".*out of range"):
        tables.load_kappa_i0(target)


def test_a_negative_measured_figure_fails(tmp_path):
    number = 7
    target = write(tmp_path, "measured.csv", set_cell(lines_of(MEASURED), number, 8, "-9.7"))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: a2pct_mv -9.7 is not positive")):
        tables.read_measured(target)


# ---- A missing corner: the line it should follow is named ---------------------------

@pytest.mark.parametrize("path,reader", [(CAPS, tables.load_device_caps), (FLICKER, tables.load_flicker),
                                         (KAPPA, tables.load_kappa_i0), (MEASURED, tables.read_measured)])
def test_a_missing_corner_fails_naming_the_line(tmp_path, path, reader):
    kept = [line for line in lines_of(path) if not line.startswith("ss_27c,")]
    after = max(k for k, line in enumerate(kept, start=1) if line.startswith("ss_m20c,"))
    target = write(tmp_path, os.path.basename(path), kept)
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {after}: no row for ss_27c") +
                       ".*at corners ss_27c"):
        reader(target)


def test_a_missing_geometry_and_a_second_row_fail(tmp_path):
    lines = lines_of(CAPS)
    number = first_line(lines, "ff_27c,ff,27,pfet,2,8,")
    target = write(tmp_path, "device_caps.csv", lines[:number - 1] + lines[number:])
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number - 1}: no row for ff_27c pfet W 2 L 8")):
        tables.load_device_caps(target)
    target = write(tmp_path, "device_caps.csv", lines[:number] + [lines[number - 1]] + lines[number:])
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number + 1}: a second row") +
                       f".*first is line {number}"):
        tables.load_device_caps(target)


def test_a_corner_the_specification_does_not_have_fails(tmp_path):
    number = 15
    target = write(tmp_path, "device_caps.csv", set_cell(lines_of(CAPS), number, 0, "tt_125c"))
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line {number}: corner 'tt_125c'")):
        tables.load_device_caps(target)


def test_a_bad_header_fails_naming_its_line(tmp_path):
    lines = lines_of(FLICKER)
    lines[2] = lines[2].replace("flicker_slope", "slope")
    target = write(tmp_path, "flicker.csv", lines)
    with pytest.raises(tables.TableError, match=re.escape(f"{target} line 3: header is not")):
        tables.load_flicker(target)


def test_the_study_reports_a_bad_measured_table_as_its_own_error(tmp_path):
    target = tmp_path / "attempt"
    shutil.copytree("docs/attempts/tie_fixed_well", target)
    lines = lines_of(MEASURED)
    (target / "measured.csv").write_text("\n".join(set_cell(lines, 10, 2, "nan")) + "\n")
    with pytest.raises(study.StudyError, match="line 10: fc_floor_hz nan is not finite"):
        study.read_measured(str(target))


# ---- The device sweeps of the run folders --------------------------------------------

def axis(spec):
    start, stop, step = spec
    return start + step * np.arange(int(round((stop - start) / step)) + 1)


def write_run(folder):
    """One corner's sweep files as the characterisation writes them (wrdata, single scale, names)."""
    os.makedirs(folder, exist_ok=True)
    grid = ch.devices()
    printed = np.array([-1.0 if dev["kind"] == "nfet" else 1.0 for dev in grid])  # i(vm) of an nfet is negative
    squares = np.array([dev["w_um"] / dev["l_um"] for dev in grid])
    header = " ".join(["v-sweep"] + [f"i(vm{dev['index']})" for dev in grid])
    vgs = axis(ch.VG)
    for k, vsb in enumerate(ch.VSB_V):
        x = 0.7 * (vgs[:, None] - 0.45 - 0.2 * vsb) / (2 * UT)
        current = 1e-7 * squares * np.log1p(np.exp(x)) ** 2 + 1e-14
        np.savetxt(os.path.join(folder, f"gate_vds{k}_sat.txt"), np.column_stack([vgs, current * printed]),
                   fmt="%.10e", header=header, comments="")
    vds = axis(ch.VD)
    drain = 1e-10 * squares * (1 - np.exp(-vds[:, None] / UT)) * (1 + 0.05 * vds[:, None])
    drain[0] = -1e-110  # ngspice prints about 1e-100 A of either sign at Vds = 0
    np.savetxt(os.path.join(folder, "drain.txt"), np.column_stack([vds, drain * printed]), fmt="%.10e",
               header=header, comments="")


@pytest.fixture(scope="module")
def one_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("run") / "corner"
    write_run(str(folder))
    return str(folder)


def work_with(tmp_path, one_run, edit=None, corner="ss_27c", drop=False):
    """A work folder whose corners all link to one run; `corner` gets its own copy, edited or dropped."""
    work = tmp_path / "work"
    work.mkdir()
    for name, _, _ in ch.CORNERS:
        if name == corner and (edit or drop):
            if not drop:
                shutil.copytree(one_run, work / name)
                edit(str(work / name))
        else:
            os.symlink(one_run, work / name)
    return str(work)


def edit_line(name, number, change):
    def edit(folder):
        path = os.path.join(folder, name)
        lines = lines_of(path)
        lines[number - 1] = change(lines[number - 1])
        with open(path, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines) + "\n")
    return edit


def nth_cell(line, column, value):
    cells = line.split()
    cells[column] = value
    return " ".join(cells)


def test_synthetic_sweeps_are_read(tmp_path, one_run):
    tabled = sizing.load_tables(work_with(tmp_path, one_run), caps_csv=CAPS)
    assert len(tabled) == len(ch.CORNERS) * len(ch.devices())
    table = tabled[("tt_27c", "pfet", 0.42, 8.0)]
    assert table.drain_factor[0] == 0.0 and table.drain_factor[np.argmin(abs(table.vds - 0.5))] == 1.0


@pytest.mark.parametrize("name,number,change,message", [
    ("gate_vds2_sat.txt", 100, lambda line: line.rsplit(" ", 1)[0], "columns, not 73"),
    ("gate_vds2_sat.txt", 101, lambda line: nth_cell(line, 5, "1.2.3e-9"), "i(vm4) '1.2.3e-9' is not a number"),
    ("gate_vds0_sat.txt", 57, lambda line: nth_cell(line, 3, "nan"), "i(vm2) nan is not finite"),
    ("gate_vds4_sat.txt", 201, lambda line: nth_cell(line, 1, "1e-12"), "nfet W 0.42 L 0.35 (i(vm0)) current -1e-12"),
    ("gate_vds1_sat.txt", 301, lambda line: nth_cell(line, 40, "-1e-12"), "pfet W 0.42 L 2 (i(vm39)) current -1e-12"),
    ("drain.txt", 91, lambda line: nth_cell(line, 2, "0"), "current 0 A at Vds 0.89 V is not positive"),
    ("drain.txt", 2, lambda line: nth_cell(line, 2, "-1e-9"), "carries 1e-09 A at Vds 0"),
    ("drain.txt", 31, lambda line: nth_cell(line, 0, "0.3"), "Vds 0.3 V where the sweep has 0.29 V"),
    ("drain.txt", 1, lambda line: line.replace("i(vm7)", "i(vm8)", 1), "header is not"),
])
def test_a_garbled_sweep_fails_naming_the_line(tmp_path, one_run, name, number, change, message):
    work = work_with(tmp_path, one_run, edit_line(name, number, change))
    path = os.path.join(work, "ss_27c", name)
    with pytest.raises(tables.TableError, match=re.escape(f"{path} line {number}: ") + ".*" + re.escape(message)):
        tables.load_device_sweeps(work)


def test_a_short_sweep_and_a_missing_sweep_fail(tmp_path, one_run):
    def cut(folder):
        path = os.path.join(folder, "gate_vds3_sat.txt")
        lines = lines_of(path)
        with open(path, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines[:-5]) + "\n")
    work = work_with(tmp_path, one_run, cut)
    with pytest.raises(tables.TableError, match=re.escape("gate_vds3_sat.txt line 417: the sweep ends after 416 points")):
        tables.load_device_sweeps(work)


def test_a_missing_sweep_file_or_corner_fails(tmp_path, one_run):
    work = work_with(tmp_path, one_run, lambda folder: os.remove(os.path.join(folder, "drain.txt")))
    with pytest.raises(tables.TableError, match=re.escape(f"no ngspice sweep at {work}/ss_27c/drain.txt")):
        tables.load_device_sweeps(work)
    shutil.rmtree(work)
    work = work_with(tmp_path, one_run, drop=True)
    with pytest.raises(tables.TableError, match="no characterisation run folder for corner ss_27c"):
        sizing.load_tables(work, caps_csv=CAPS)


def test_the_sizing_exits_non_zero_and_writes_nothing_on_a_bad_table(tmp_path, one_run, capsys):
    work = work_with(tmp_path, one_run, edit_line("gate_vds0_sat.txt", 57, lambda line: nth_cell(line, 3, "nan")))
    out = tmp_path / "design" / "gmc_integrator.json"
    folder = tmp_path / "process_data"
    (folder / "data").mkdir(parents=True)
    (folder / "runs").symlink_to(work)
    for name in ("device_caps.csv", "flicker.csv"):
        shutil.copy(os.path.join("data", name), folder / "data" / name)
    assert sizing.main(["--process-data", str(folder), "--out", str(out), "--jobs", "1"]) == 2
    assert "gate_vds0_sat.txt line 57" in capsys.readouterr().err
    assert not out.exists() and not out.parent.exists()


# ---- Queries outside a device table's axes are refused ---------------------------

@pytest.fixture(scope="module")
def table(one_run, tmp_path_factory):
    work = tmp_path_factory.mktemp("axes")
    for name, _, _ in ch.CORNERS:
        os.symlink(one_run, work / name)
    return sizing.load_tables(str(work), caps_csv=CAPS)[("tt_27c", "nfet", 1.0, 4.0)]


@pytest.mark.parametrize("vgs,vds,vsb,message", [
    (-0.3001, 0.5, 0.0, "Vgs -0.3001 V is outside the table's -0.3 to 1.8 V"),
    (1.8001, 0.5, 0.0, "Vgs 1.8001 V is outside"),
    (0.2, -0.0001, 0.0, "Vds -0.0001 V is outside the table's 0 to 1.8 V"),
    (0.2, 1.8001, 0.0, "Vds 1.8001 V is outside"),
    (0.2, 0.5, -0.4001, "Vsb -0.4001 V is outside the table's -0.4 to 1 V (a forward-biased body)"),
    (0.2, 0.5, 1.0001, "Vsb 1.0001 V is outside"),
    (0.2, 0.5, math.nan, "not a finite number"),
])
def test_a_query_outside_an_axis_is_refused(table, vgs, vds, vsb, message):
    with pytest.raises(tables.OutsideAxes, match=re.escape(f"tt_27c nfet W 1 L 4: {message}")
                       if "finite" not in message else message):
        table.current(vgs, vds, vsb)
    with pytest.raises(tables.OutsideAxes):
        table.current(np.array([0.1, vgs]), np.array([0.5, vds]), np.array([0.0, vsb]))


@pytest.mark.parametrize("vgs,vds,vsb", [(-0.3, 0.5, 0.0), (1.8, 0.5, 0.0), (0.2, 0.0, 0.0), (0.2, 1.8, 0.0),
                                         (0.2, 0.5, 0.0), (0.2, 0.5, 1.0), (0.2, 0.5, 0.6), (0.2, 0.5, -0.4)])
def test_a_query_just_inside_is_answered(table, vgs, vds, vsb):
    current = table.current(vgs, vds, vsb)
    assert np.all(np.isfinite(current)) and np.all(current >= 0)
    if vds > 0:
        assert current > 0


def test_the_local_kappa_needs_its_2_mv_inside(table):
    assert 0 < table.local_kappa(-0.297, 0.0, UT) <= 1
    with pytest.raises(tables.OutsideAxes, match="local kappa"):
        table.local_kappa(-0.299, 0.0, UT)
    assert 0 < table.local_kappa(0.2, -0.4, UT) <= 1
    with pytest.raises(tables.OutsideAxes, match="forward-biased"):
        table.local_kappa(0.2, -0.41, UT)


def test_the_sizing_does_not_evaluate_a_span_that_forward_biases_a_well(table):
    grid = sizing.span_grid()
    inside, note = sizing.spans_inside("fixed_well", grid, table, table)
    assert grid[inside][-1] == 1.4 and not inside[grid > 1.4].any()
    assert note == ("40 spans from 1.41 to 1.8 V not evaluated: there tie fixed_well forward-biases MP's body "
                    "(Vsb below -0.4 V), outside the device tables")
    inside, note = sizing.spans_inside("source", grid, table, table)
    assert inside.all() and note == ""
    # Asked anyway, the solve refuses rather than reading Vsb = -0.4 V in place of -0.5 V.
    with pytest.raises(tables.OutsideAxes, match="forward-biased"):
        sizing.solve_spans(table, table, "fixed_well", np.array([1.5]), UT)


def test_every_corner_notes_the_spans_left_out(tmp_path, one_run):
    tabled = sizing.load_tables(work_with(tmp_path, one_run), caps_csv=CAPS)
    candidate = {"tie": "fixed_well", "ln": 4.0, "lp": 8.0, "wn": 1.0, "wp": 0.42}
    figures = sizing.evaluate(candidate, tabled, sizing.load_flicker("data/flicker.csv"), 22.215)
    for f in figures:
        assert any("1.41 to 1.8 V not evaluated" in note for note in f.notes), f.corner
        assert f.missed == []

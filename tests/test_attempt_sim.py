"""peak_range.attempt_sim: the schematic's sizes, the reader of signoff's command.log, the committed floor
attempts. No signoff run here: the runs are recorded in docs/attempts/floor_*."""

import csv
import glob
import os
import re

import pytest

from peak_range import attempt_sim

# A hand-made schematic in xschem's form: two pins, the pair and the MiM, attributes over several lines.
SCHEMATIC = """v {xschem version=3.4.5 file_version=1.2
}
G {}
N 40 0 120 0 {lab=IN}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=IN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=MP
L=4
W=4
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN
L=20
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 30 0 0 {name=CI model=cap_mim_m3_1 W=22.215 L=22.215 MF=1 spiceprefix=X}
"""

DESIGN = {"mn": {"finger_w_um": 2.0, "l_um": 16.0, "fingers": 3},
          "mp": {"finger_w_um": 0.42, "l_um": 20.0, "fingers": 1},
          "ci": {"w_um": 20.5, "l_um": 21.25}}


def attributes(text: str, name: str) -> str:
    _, start, end = attempt_sim.instances(text)[name]
    return text[start:end]


def test_the_design_sizes_land_on_their_instances():
    out = attempt_sim.resize_schematic(SCHEMATIC, DESIGN)
    mn, mp, ci = (attributes(out, name) for name in ("MN", "MP", "CI"))
    assert re.findall(r"^(L|W|nf|mult)=(\S+)$", mn, re.M) == [("L", "16"), ("W", "2"), ("nf", "1"), ("mult", "3")]
    assert re.findall(r"^(L|W|nf|mult)=(\S+)$", mp, re.M) == [("L", "20"), ("W", "0.42"), ("nf", "1"),
                                                               ("mult", "1")]
    assert " W=20.5 L=21.25 MF=1 " in ci
    # The expressions that read W and nf are left as drawn, and so is everything outside the three blocks.
    assert out.count("ad=\"'int((nf+1)/2) * W/nf * 0.29'\"") == 2
    assert "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"" in out
    assert out.replace(mn, "").replace(mp, "").replace(ci, "") == \
        SCHEMATIC.replace(attributes(SCHEMATIC, "MN"), "").replace(attributes(SCHEMATIC, "MP"), "").replace(
            attributes(SCHEMATIC, "CI"), "")


def test_the_block_redrawn_with_its_own_record_is_unchanged():
    from peak_range.layout import gmc_integrator
    design = gmc_integrator.read_design("design/gmc_integrator.json")
    with open("xschem/gmc_integrator.sch", encoding="utf-8") as stream:
        text = stream.read()
    assert attempt_sim.resize_schematic(text, design) == text


@pytest.mark.parametrize("name", ["MN", "MP", "CI"])
def test_a_schematic_without_an_instance_is_refused(name):
    lines = SCHEMATIC.splitlines(keepends=True)
    start = next(i for i, line in enumerate(lines) if f"{{name={name}" in line)
    end = next(i for i in range(start, len(lines)) if lines[i].rstrip().endswith("}"))
    text = "".join(lines[:start] + lines[end + 1:])
    with pytest.raises(attempt_sim.AttemptSimError, match=f"no instance {name}"):
        attempt_sim.resize_schematic(text, DESIGN)


def test_an_instance_without_an_attribute_is_refused():
    text = SCHEMATIC.replace("mult=1\n", "")
    with pytest.raises(attempt_sim.AttemptSimError, match="MN has no mult"):
        attempt_sim.resize_schematic(text, DESIGN)


def test_an_instance_of_the_wrong_device_is_refused():
    text = SCHEMATIC.replace("nfet_01v8_lvt.sym} 200 100", "nfet_01v8.sym} 200 100")
    with pytest.raises(attempt_sim.AttemptSimError, match="MN is sky130_fd_pr/nfet_01v8.sym"):
        attempt_sim.resize_schematic(text, DESIGN)


def test_fingers_that_are_not_a_whole_number_are_refused():
    design = {**DESIGN, "mn": {**DESIGN["mn"], "fingers": 1.5}}
    with pytest.raises(attempt_sim.AttemptSimError, match="fingers 1.5"):
        attempt_sim.resize_schematic(SCHEMATIC, design)


COMMAND_LOG = """fc_top_hz = 534639
fc_floor_hz = 33178
floor_span_v = 0.578369
floor_headroom_ut = 4
top_fc_tool_hz = 566844
fc_error_pct = 6.0237
note: the tool's worst fc is at the 1.0 V span
cpu_s = 2.04
"""


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text, encoding="utf-8")
    return str(path)


def test_the_command_log_reader_takes_the_named_figures(tmp_path):
    figures = attempt_sim.read_command_log(write(tmp_path, COMMAND_LOG))
    assert figures == {"fc_top_hz": 534639.0, "fc_floor_hz": 33178.0, "floor_span_v": 0.578369,
                       "fc_error_pct": 6.0237}


@pytest.mark.parametrize("name", attempt_sim.FIGURES)
def test_a_missing_line_fails(tmp_path, name):
    text = "".join(line for line in COMMAND_LOG.splitlines(keepends=True) if not line.startswith(name + " "))
    with pytest.raises(attempt_sim.AttemptSimError, match=f"no line '{name} = ...'"):
        attempt_sim.read_command_log(write(tmp_path, text))


@pytest.mark.parametrize("text, says", [
    (COMMAND_LOG.replace("fc_floor_hz = 33178", "fc_floor_hz = 33x178"), "is not a number"),
    (COMMAND_LOG.replace("fc_floor_hz = 33178", "fc_floor_hz = nan"), "is not finite"),
    (COMMAND_LOG + "fc_floor_hz = 12\n", "printed 2 times"),
])
def test_a_garbled_figure_fails(tmp_path, text, says):
    with pytest.raises(attempt_sim.AttemptSimError, match=says):
        attempt_sim.read_command_log(write(tmp_path, text))


def test_a_missing_command_log_fails(tmp_path):
    with pytest.raises(attempt_sim.AttemptSimError, match="no command.log"):
        attempt_sim.read_command_log(str(tmp_path / "command.log"))


def test_a_bench_that_read_another_record_is_caught():
    design = {"prediction": {"corners": {"fs_85c": {"fc_top_hz": 566844.0}}}}
    attempt_sim.check_tool_read_the_attempt({"fs_85c": {"top_fc_tool_hz": 566844.0}}, design)
    with pytest.raises(attempt_sim.AttemptSimError, match="did not read the attempt's design record"):
        attempt_sim.check_tool_read_the_attempt({"fs_85c": {"top_fc_tool_hz": 362924.0}}, design)


def test_an_attempt_without_a_design_record_stops_before_any_copy(tmp_path, capsys):
    assert attempt_sim.main([str(tmp_path)]) == 1
    assert "no design record" in capsys.readouterr().err
    assert attempt_sim.main([str(tmp_path / "absent")]) == 1
    assert "no attempt folder" in capsys.readouterr().err


FLOOR_ATTEMPTS = sorted(glob.glob("docs/attempts/floor_*"))
SIGNOFF_LINE = re.compile(r"^ac (\w+): (.*)$", re.M)


def test_there_are_three_floor_attempts():
    assert len(FLOOR_ATTEMPTS) == 3


@pytest.mark.parametrize("attempt", FLOOR_ATTEMPTS)
def test_each_floor_attempt_records_signoffs_figures_at_every_corner(attempt):
    # A second reading of the record: measured_ac.csv against signoff's own printed line of each corner.
    with open(os.path.join(attempt, "measured_ac.csv"), encoding="utf-8") as stream:
        first = stream.readline()
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    assert first.startswith(f"# Made by `python3 -m peak_range.attempt_sim {attempt}`")
    corners = [c.name for c in attempt_sim.spec.corners()]
    assert [row["corner"] for row in rows] == corners
    with open(os.path.join(attempt, "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        printed = dict(SIGNOFF_LINE.findall(stream.read()))
    for row in rows:
        values = dict(item.split("=") for item in printed[row["corner"]].split(", "))
        for name in attempt_sim.FIGURES:
            assert float(row[name]) == pytest.approx(float(values[name]), rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_least_of_a_min_row_and_the_greatest_of_a_max_row(order):
    figures = dict([("tt_27c", {"fc_top_hz": 30e3, "fc_floor_hz": 150.0, "fc_error_pct": 3.0}),
                    ("fs_85c", {"fc_top_hz": 21e3, "fc_floor_hz": 250.0, "fc_error_pct": 9.0})][::order])
    lines = attempt_sim.summary("x", figures).splitlines()
    assert lines[0].startswith("x: tuning_top worst 21000 Hz at fs_85c (min 20000); met at all 2")
    assert lines[1].startswith("x: tuning_floor worst 250 Hz at fs_85c (max 200); missed at 1 of 2: fs_85c")
    assert lines[2].startswith("x: fc_prediction worst 9 % at fs_85c (max 20); met at all 2")
    figures = dict([("tt_27c", {"fc_top_hz": 19e3, "fc_floor_hz": 250.0, "fc_error_pct": 21.0}),
                    ("fs_85c", {"fc_top_hz": 25e3, "fc_floor_hz": 150.0, "fc_error_pct": 2.0})][::order])
    lines = attempt_sim.summary("x", figures).splitlines()
    assert "tuning_top worst 19000 Hz at tt_27c" in lines[0]
    assert "tuning_floor worst 250 Hz at tt_27c" in lines[1]
    assert "fc_prediction worst 21 % at tt_27c" in lines[2]


CORNERS = [c.name for c in attempt_sim.spec.corners()]
AC_ROWS = attempt_sim.ac_rows()


def test_the_ac_rows_are_the_specifications_ac_rows_without_samples():
    table = {"spec": [{"name": "a", "figure": "ac.fc_top_hz"}, {"name": "b", "figure": "noise.vn_rms_uv"},
                      {"name": "c", "figure": "ac.fc_fixed_span_hz", "samples": 30}]}
    assert attempt_sim.ac_rows(table) == ["a"]
    assert AC_ROWS == ["tuning_top", "tuning_floor", "fc_prediction", "tuning_floor_20hz"]


def run_folders(folder, corners):
    folder.mkdir()
    for corner in corners:
        (folder / corner).mkdir()
    return str(folder)


def test_every_corner_left_a_run_folder(tmp_path):
    attempt_sim.check_runs(run_folders(tmp_path / "all", CORNERS), CORNERS)


@pytest.mark.parametrize("left, says", [
    (CORNERS[:-1], "14 run folders where 15 were wanted: no run folder for fs_85c"),
    (CORNERS[1:], "no run folder for tt_m20c"),
    (CORNERS + ["tt_27c_sample_1"], "run folder for tt_27c_sample_1, which were not asked for"),
    ([], "0 run folders where 15"),
])
def test_a_missing_or_extra_run_folder_fails(tmp_path, left, says):
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.check_runs(run_folders(tmp_path / "runs", left), CORNERS)
    with pytest.raises(attempt_sim.AttemptSimError, match="no run folders at"):
        attempt_sim.check_runs(str(tmp_path / "absent"), CORNERS)


def committed_output() -> str:
    with open(os.path.join(FLOOR_ATTEMPTS[0], "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        return stream.read()


@pytest.mark.parametrize("attempt", FLOOR_ATTEMPTS)
def test_each_committed_signoff_output_has_every_corner_and_verdict(attempt):
    with open(os.path.join(attempt, "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        attempt_sim.check_sim_output(stream.read(), CORNERS, AC_ROWS)


def drop(text: str, start: str) -> str:
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(start))


@pytest.mark.parametrize("edit, says", [
    (lambda t: drop(t, "ac fs_85c: "), "14 corner lines where 15 were wanted: no corner line for fs_85c"),
    (lambda t: drop(t, "ac tt_m20c: "), "no corner line for tt_m20c"),
    (lambda t: t + t.splitlines(keepends=True)[1], "corner line twice for tt_m20c"),
    (lambda t: drop(t, "row fc_prediction, "), "no verdict line for fc_prediction"),
    (lambda t: drop(t, "row "), "0 verdict lines where 4"),
    (lambda t: re.sub(r"(?m)^row fc_prediction, \w+:", "row fc_prediction, not measured:", t),
     "verdict 'not measured'"),
    (lambda t: re.sub(r"(?m)^row fc_prediction, (\w+):", r"row fc_prediction, \1 on the schematic:", t),
     "on the schematic'"),
    (lambda t: drop(t, "Not a sign-off."), "no closing line"),
    (lambda t: t.replace("Extracted netlists;", "Schematic of gmc_integrator;"), "no closing line"),
    (lambda t: "", "0 corner lines where 15"),
])
def test_an_output_short_of_a_corner_or_a_verdict_fails(edit, says):
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.check_sim_output(edit(committed_output()), CORNERS, AC_ROWS)


def test_the_make_step_must_leave_the_netlist_and_the_gds(tmp_path):
    for name in attempt_sim.MAKE_LEAVES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("x")
    attempt_sim.check_make_left(str(tmp_path))
    (tmp_path / attempt_sim.MAKE_LEAVES[1]).write_text("")
    with pytest.raises(attempt_sim.AttemptSimError, match="left no build/gds/gmc_integrator.gds"):
        attempt_sim.check_make_left(str(tmp_path))
    os.remove(tmp_path / attempt_sim.MAKE_LEAVES[0])
    with pytest.raises(attempt_sim.AttemptSimError, match="left no build/netlist/gmc_integrator.spice"):
        attempt_sim.check_make_left(str(tmp_path))


def test_no_step_is_bounded_by_a_clock():
    import inspect
    source = inspect.getsource(attempt_sim)
    assert "timeout" not in source.lower()
    assert not [name for name in vars(attempt_sim) if name.endswith("_S")]


def fake_project(tmp_path, monkeypatch, leave_corners, output):
    """measure() with the make and signoff steps stood in for: each leaves what it is told to."""
    import json
    import shutil
    import subprocess
    root = tmp_path / "project"
    (root / "xschem").mkdir(parents=True)
    shutil.copy("xschem/gmc_integrator.sch", root / "xschem")
    attempt = tmp_path / "attempt"
    attempt.mkdir()
    shutil.copy("design/gmc_integrator.json", attempt / "design.json")
    predicted = json.loads((attempt / "design.json").read_text())["prediction"]["corners"]

    def make_copy(copy):
        for folder in ("design", "xschem", "build"):
            os.makedirs(os.path.join(copy, folder), exist_ok=True)

    def run(argv, cwd, what):
        if argv == attempt_sim.MAKE:
            for name in attempt_sim.MAKE_LEAVES:
                os.makedirs(os.path.dirname(os.path.join(cwd, name)), exist_ok=True)
                with open(os.path.join(cwd, name), "w") as stream:
                    stream.write("x")
            return subprocess.CompletedProcess(argv, 0, "")
        assert argv == attempt_sim.SIGNOFF_SIM
        for corner in leave_corners:
            folder = os.path.join(cwd, attempt_sim.RUNS, corner)
            os.makedirs(folder)
            top = predicted[corner]["fc_top_hz"]
            with open(os.path.join(folder, "command.log"), "w") as stream:
                stream.write(COMMAND_LOG.replace("top_fc_tool_hz = 566844", f"top_fc_tool_hz = {top:.9g}"))
        netgen = os.path.join(cwd, attempt_sim.NETGEN_OUT)
        os.makedirs(os.path.dirname(netgen))
        with open(netgen, "w") as stream:
            stream.write(attempt_sim.LVS_MATCH + "\n")
        return subprocess.CompletedProcess(argv, 1, output)

    monkeypatch.setattr(attempt_sim, "ROOT", str(root))
    monkeypatch.setattr(attempt_sim, "make_copy", make_copy)
    monkeypatch.setattr(attempt_sim, "_run", run)
    return str(attempt)


def test_measure_reads_every_corner_of_a_full_run(tmp_path, monkeypatch):
    attempt = fake_project(tmp_path, monkeypatch, CORNERS, committed_output())
    figures = attempt_sim.measure(attempt, CORNERS)
    assert list(figures) == CORNERS
    assert os.path.isfile(os.path.join(attempt, "measured_ac.csv"))


@pytest.mark.parametrize("left, output, says", [
    (CORNERS[:-1], None, "no run folder for fs_85c"),
    (CORNERS, lambda t: drop(t, "ac fs_85c: "), "no corner line for fs_85c"),
    (CORNERS, lambda t: drop(t, "row tuning_top, "), "no verdict line for tuning_top"),
])
def test_measure_stops_on_a_run_short_of_a_corner_or_a_verdict(tmp_path, monkeypatch, left, output, says):
    text = committed_output() if output is None else output(committed_output())
    attempt = fake_project(tmp_path, monkeypatch, left, text)
    with pytest.raises(attempt_sim.AttemptSimError, match=says):
        attempt_sim.measure(attempt, CORNERS)
    assert not os.path.exists(os.path.join(attempt, "measured_ac.csv"))

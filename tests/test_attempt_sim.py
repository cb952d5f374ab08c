"""peak_range.attempt_sim: the schematic's sizes, the readers of signoff's command.log and output for the ac,
dc and noise benches, measured_BENCH.csv, the summary's worst picks, the committed floor attempts, the pick with
a row out of reach on made-up attempts and on the committed pick attempts. No signoff run here: measure() runs
with the make and signoff steps stood in for, and the real runs are recorded in docs/attempts/."""

import csv
import dataclasses
import glob
import json
import os
import re

import pytest

from peak_range import attempt_sim, spec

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
DC_LOG = """a2pct_mv = 14.9186
uniform_2pct_rms_mv = 7.81234
normal_2pct_rms_mv = 5.43817
a2pct_mean_removed_mv = 15.0137
span_1khz_v = 0.543609
vo_v = 0.27102
tool_a2pct_mv = 15.6211
sinh_a2pct_mv = 16.2345
tool_kappa_n = 0.72533
tool_kappa_p = 0.53351
cpu_s = 1.9
"""
with open("tests/fixtures/datasheet/run/spec/noise/tt_27c/command_log.txt", encoding="utf-8") as _stream:
    NOISE_LOG = _stream.read()
LOGS = {"ac": COMMAND_LOG, "dc": DC_LOG, "noise": NOISE_LOG}


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text, encoding="utf-8")
    return str(path)


def test_the_command_log_reader_takes_the_named_figures(tmp_path):
    figures = attempt_sim.read_command_log(write(tmp_path, COMMAND_LOG), attempt_sim.FIGURES["ac"])
    assert figures == {"fc_top_hz": 534639.0, "fc_floor_hz": 33178.0, "floor_span_v": 0.578369,
                       "fc_error_pct": 6.0237}
    figures = attempt_sim.read_command_log(write(tmp_path, DC_LOG), attempt_sim.FIGURES["dc"])
    assert figures == {"a2pct_mv": 14.9186, "uniform_2pct_rms_mv": 7.81234, "normal_2pct_rms_mv": 5.43817,
                       "span_1khz_v": 0.543609}
    figures = attempt_sim.read_command_log(write(tmp_path, NOISE_LOG), attempt_sim.FIGURES["noise"])
    assert figures == {"vn_rms_uv": 54.7269, "error_db": 0.539452, "span_1khz_v": 0.543609, "fc_used_hz": 1000.01,
                       "tool_rms_uv": 51.4314}


@pytest.mark.parametrize("bench, name", [(bench, name) for bench in attempt_sim.BENCHES
                                         for name in attempt_sim.FIGURES[bench]])
def test_a_missing_line_fails(tmp_path, bench, name):
    text = "".join(line for line in LOGS[bench].splitlines(keepends=True) if not line.startswith(name + " "))
    with pytest.raises(attempt_sim.AttemptSimError, match=f"no line '{name} = ...'"):
        attempt_sim.read_command_log(write(tmp_path, text), attempt_sim.FIGURES[bench])


@pytest.mark.parametrize("text, says", [
    (COMMAND_LOG.replace("fc_floor_hz = 33178", "fc_floor_hz = 33x178"), "is not a number"),
    (COMMAND_LOG.replace("fc_floor_hz = 33178", "fc_floor_hz = nan"), "is not finite"),
    (COMMAND_LOG + "fc_floor_hz = 12\n", "printed 2 times"),
])
def test_a_garbled_figure_fails(tmp_path, text, says):
    with pytest.raises(attempt_sim.AttemptSimError, match=says):
        attempt_sim.read_command_log(write(tmp_path, text), attempt_sim.FIGURES["ac"])


def test_a_missing_command_log_fails(tmp_path):
    with pytest.raises(attempt_sim.AttemptSimError, match="no command.log"):
        attempt_sim.read_command_log(str(tmp_path / "command.log"), attempt_sim.FIGURES["ac"])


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


def test_the_noise_bench_runs_at_tt_27c_only_and_the_others_at_every_corner():
    assert attempt_sim.sim_command("ac") == ["signoff", "sim", "signoff/gmc_integrator.toml", "ac", "--samples", "0"]
    assert attempt_sim.sim_command("dc") == ["signoff", "sim", "signoff/gmc_integrator.toml", "dc", "--samples", "0"]
    assert attempt_sim.sim_command("noise") == ["signoff", "sim", "signoff/gmc_integrator.toml", "noise",
                                                "--samples", "0", "--corner", "tt_27c"]
    assert attempt_sim.bench_corners("dc", CORNERS) == CORNERS
    assert attempt_sim.bench_corners("noise", CORNERS) == ["tt_27c"]
    assert attempt_sim.runs_folder("dc") == "build/signoff/gmc_integrator.sim.dc/spec/dc"


FLOOR_ATTEMPTS = sorted(glob.glob("docs/attempts/floor_*"))
SIGNOFF_LINE = re.compile(r"^ac (\w+): (.*)$", re.M)
CORNERS = [c.name for c in attempt_sim.spec.corners()]


def test_there_are_three_floor_attempts():
    assert len(FLOOR_ATTEMPTS) == 3


@pytest.mark.parametrize("attempt", FLOOR_ATTEMPTS)
def test_each_floor_attempt_records_signoffs_figures_at_every_corner(attempt):
    # A second reading of the record: measured_ac.csv against signoff's own printed line of each corner.
    with open(os.path.join(attempt, "measured_ac.csv"), encoding="utf-8") as stream:
        first = stream.readline()
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    assert first.startswith(f"# Made by `python3 -m peak_range.attempt_sim {attempt}`")
    assert [row["corner"] for row in rows] == CORNERS
    assert list(attempt_sim.read_measured(os.path.join(attempt, "measured_ac.csv"), "ac", CORNERS)) == CORNERS
    with open(os.path.join(attempt, "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        printed = dict(SIGNOFF_LINE.findall(stream.read()))
    for row in rows:
        values = dict(item.split("=") for item in printed[row["corner"]].split(", "))
        for name in attempt_sim.FIGURES["ac"]:
            assert float(row[name]) == pytest.approx(float(values[name]), rel=1e-4)


def measured(ac, dc, noise):
    """{bench: {corner: figures}} from (corner, fc_top_hz, fc_floor_hz, fc_error_pct), (corner, a2pct_mv) and
    (corner, vn_rms_uv, error_db) tuples."""
    return {"ac": {c: {"fc_top_hz": top, "fc_floor_hz": floor, "fc_error_pct": error} for c, top, floor, error in ac},
            "dc": {c: {"a2pct_mv": a2pct} for c, a2pct in dc},
            "noise": {c: {"vn_rms_uv": vn, "error_db": error} for c, vn, error in noise}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_takes_the_least_of_a_min_row_and_the_greatest_of_a_max_row(order):
    # tuning_top and linear_input are min rows; tuning_floor, fc_prediction and the noise rows max rows.
    found = measured([("tt_27c", 30e3, 150.0, 3.0), ("fs_85c", 21e3, 250.0, 9.0)][::order],
                     [("tt_27c", 14.0), ("ff_m20c", 9.5)][::order],
                     [("tt_27c", 54.7, 0.5), ("ss_27c", 120.0, 1.7)][::order])
    lines = attempt_sim.summary("x", found).splitlines()
    assert len(lines) == 6
    assert lines[0].startswith("x: tuning_top worst 21000 Hz at fs_85c (min 20000); met at all 2")
    assert lines[1].startswith("x: tuning_floor worst 250 Hz at fs_85c (max 200); missed at 1 of 2: fs_85c")
    assert lines[2].startswith("x: fc_prediction worst 9 % at fs_85c (max 20); met at all 2")
    assert lines[3] == "x: linear_input worst 9.5 mV peak at ff_m20c (min 10); missed at 1 of 2: ff_m20c"
    assert lines[4] == "x: noise_1khz worst 120 uV rms at ss_27c (max 100); missed at 1 of 2: ss_27c"
    assert lines[5] == "x: noise_prediction worst 1.7 dB at ss_27c (max 1.5); missed at 1 of 2: ss_27c"
    found = measured([("tt_27c", 19e3, 250.0, 21.0), ("fs_85c", 25e3, 150.0, 2.0)][::order],
                     [("tt_27c", 9.5), ("ff_m20c", 14.0)][::order],
                     [("tt_27c", 120.0, 1.7), ("ss_27c", 54.7, 0.5)][::order])
    lines = attempt_sim.summary("x", found).splitlines()
    assert "tuning_top worst 19000 Hz at tt_27c" in lines[0]
    assert "tuning_floor worst 250 Hz at tt_27c" in lines[1]
    assert "fc_prediction worst 21 % at tt_27c" in lines[2]
    assert "linear_input worst 9.5 mV peak at tt_27c" in lines[3]
    assert "noise_1khz worst 120 uV rms at tt_27c" in lines[4]
    assert "noise_prediction worst 1.7 dB at tt_27c" in lines[5]


def test_a_figure_at_its_limit_is_met_and_one_just_past_it_missed():
    at = measured([("tt_27c", 20e3, 200.0, 20.0)], [("tt_27c", 10.0)], [("tt_27c", 100.0, 1.5)])
    assert all(line.endswith("met at all 1") for line in attempt_sim.summary("x", at).splitlines())
    past = measured([("tt_27c", 20e3 * (1 - 1e-9), 200.0 * (1 + 1e-9), 20.0 * (1 + 1e-9))],
                    [("tt_27c", 10.0 * (1 - 1e-9))], [("tt_27c", 100.0 * (1 + 1e-9), 1.5 * (1 + 1e-9))])
    assert all(line.endswith("missed at 1 of 1: tt_27c") for line in attempt_sim.summary("x", past).splitlines())


def test_a_summary_without_a_benchs_figures_fails():
    found = measured([("tt_27c", 30e3, 150.0, 3.0)], [("tt_27c", 14.0)], [("tt_27c", 54.7, 0.5)])
    with pytest.raises(attempt_sim.AttemptSimError, match="no dc.a2pct_mv at every corner measured, for row "
                                                          "linear_input"):
        attempt_sim.summary("x", dict(found, dc={}))
    del found["noise"]["tt_27c"]["error_db"]
    with pytest.raises(attempt_sim.AttemptSimError, match="no noise.error_db"):
        attempt_sim.summary("x", found)


AC_ROWS = attempt_sim.bench_rows("ac")


def test_each_benchs_rows_are_the_specifications_rows_of_it_without_samples():
    table = {"spec": [{"name": "a", "figure": "ac.fc_top_hz"}, {"name": "b", "figure": "noise.vn_rms_uv"},
                      {"name": "c", "figure": "ac.fc_fixed_span_hz", "samples": 30}, {"name": "d", "figure": "dc.x"}]}
    assert attempt_sim.bench_rows("ac", table) == ["a"]
    assert attempt_sim.bench_rows("noise", table) == ["b"]
    assert AC_ROWS == ["tuning_top", "tuning_floor", "fc_prediction", "tuning_floor_20hz"]
    assert attempt_sim.bench_rows("dc") == ["linear_input"]
    assert attempt_sim.bench_rows("noise") == ["noise_1khz", "noise_prediction"]


def run_folders(folder, corners):
    folder.mkdir()
    for corner in corners:
        (folder / corner).mkdir()
    return str(folder)


def test_every_corner_left_a_run_folder(tmp_path):
    attempt_sim.check_runs(run_folders(tmp_path / "all", CORNERS), CORNERS)
    attempt_sim.check_runs(run_folders(tmp_path / "noise", ["tt_27c"]), ["tt_27c"])


@pytest.mark.parametrize("left, wanted, says", [
    (CORNERS[:-1], CORNERS, "14 run folders where 15 were wanted: no run folder for fs_85c"),
    (CORNERS[1:], CORNERS, "no run folder for tt_m20c"),
    (CORNERS + ["tt_27c_sample_1"], CORNERS, "run folder for tt_27c_sample_1, which were not asked for"),
    ([], CORNERS, "0 run folders where 15"),
    (["tt_27c", "ss_27c"], ["tt_27c"], "2 run folders where 1 were wanted: run folder for ss_27c, which were not"),
    (CORNERS, ["tt_27c"], "15 run folders where 1 were wanted"),
])
def test_a_missing_or_extra_run_folder_fails(tmp_path, left, wanted, says):
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.check_runs(run_folders(tmp_path / "runs", left), wanted)
    with pytest.raises(attempt_sim.AttemptSimError, match="no run folders at"):
        attempt_sim.check_runs(str(tmp_path / "absent"), wanted)


def committed_output() -> str:
    with open(os.path.join(FLOOR_ATTEMPTS[0], "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        return stream.read()


def sim_output(bench: str, corners: list[str], verdict: str = "met") -> str:
    """signoff sim's output for the dc or the noise bench, in the form of the committed ac output."""
    figure = {"dc": "a2pct_mv=14.919", "noise": "vn_rms_uv=54.727, error_db=0.53945"}[bench]
    lines = [f"{bench} {corner}: {figure}, cpu_s=1.9" for corner in corners]
    lines += [f"row {row}, {verdict}: 14.9186 (at least 10) at {corners[0]}; {len(corners)} values"
              for row in attempt_sim.bench_rows(bench)]
    lines.append(f"Not a sign-off. Extracted netlists; runs in build/signoff/gmc_integrator.sim.{bench}/spec")
    return "\n".join(lines) + "\n"


OUTPUTS = {"ac": committed_output(), "dc": sim_output("dc", CORNERS), "noise": sim_output("noise", ["tt_27c"])}


@pytest.mark.parametrize("attempt", FLOOR_ATTEMPTS)
def test_each_committed_signoff_output_has_every_corner_and_verdict(attempt):
    with open(os.path.join(attempt, "signoff_sim_ac.txt"), encoding="utf-8") as stream:
        attempt_sim.check_sim_output(stream.read(), "ac", CORNERS, AC_ROWS)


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
        attempt_sim.check_sim_output(edit(committed_output()), "ac", CORNERS, AC_ROWS)


@pytest.mark.parametrize("bench, text, says", [
    ("dc", drop(OUTPUTS["dc"], "dc ss_85c: "), "no corner line for ss_85c"),
    ("dc", drop(OUTPUTS["dc"], "row linear_input, "), "0 verdict lines where 1 were wanted"),
    ("dc", OUTPUTS["dc"].replace("dc tt_m20c: ", "ac tt_m20c: "), "no corner line for tt_m20c"),
    ("noise", sim_output("noise", ["tt_27c", "ss_27c"]), "corner line for ss_27c, which were not asked for"),
    ("noise", drop(OUTPUTS["noise"], "row noise_prediction, "), "no verdict line for noise_prediction"),
])
def test_a_dc_or_noise_output_short_of_a_corner_or_a_verdict_fails(bench, text, says):
    corners = attempt_sim.bench_corners(bench, CORNERS)
    attempt_sim.check_sim_output(OUTPUTS[bench], bench, corners, attempt_sim.bench_rows(bench))
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.check_sim_output(text, bench, corners, attempt_sim.bench_rows(bench))


def written(tmp_path, bench, corners, edit=lambda t: t):
    figures = {corner: attempt_sim.read_command_log(write(tmp_path, LOGS[bench]), attempt_sim.FIGURES[bench])
               for corner in corners}
    path = tmp_path / f"measured_{bench}.csv"
    path.write_text(edit(attempt_sim.measured_csv(bench, figures, "docs/attempts/x", "build/attempt_sim/x",
                                                  attempt_sim.LVS_MATCH)), encoding="utf-8")
    return str(path)


@pytest.mark.parametrize("bench", attempt_sim.BENCHES)
def test_a_measured_csv_reads_back_as_written(tmp_path, bench):
    corners = attempt_sim.bench_corners(bench, CORNERS)
    found = attempt_sim.read_measured(written(tmp_path, bench, corners), bench, corners)
    assert list(found) == corners
    assert found[corners[-1]] == attempt_sim.read_command_log(write(tmp_path, LOGS[bench]), attempt_sim.FIGURES[bench])


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("corner,a2pct_mv,", "corner,a2pct,"), "the header is not corner,a2pct_mv,"),
    (lambda t: t.replace("tt_27c,14.9186,", "tt_27c,14.9x86,"), "tt_27c a2pct_mv = '14.9x86' is not a number"),
    (lambda t: t.replace("tt_27c,14.9186,", "tt_27c,inf,"), "tt_27c a2pct_mv = inf is not finite"),
    (lambda t: t.replace("tt_27c,14.9186,", "tt_27c,"), "is not 5 cells"),
    (lambda t: t.replace("tt_27c,14.9186,", "tt_27c,14.9186,1,"), "is not 5 cells"),
    (lambda t: drop(t, "fs_85c,"), "14 corners where 15 were wanted: no corner for fs_85c"),
    (lambda t: t.replace("fs_85c,", "fs_86c,"), "corner for fs_86c, which were not asked for"),
    (lambda t: t.replace("fs_85c,", "tt_27c,"), "corner tt_27c is given twice"),
    (lambda t: "", "the header is not"),
])
def test_a_garbled_measured_csv_fails(tmp_path, edit, says):
    path = written(tmp_path, "dc", CORNERS, edit)
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.read_measured(path, "dc", CORNERS)


def test_a_missing_measured_csv_fails(tmp_path):
    with pytest.raises(attempt_sim.AttemptSimError, match="no measurement at"):
        attempt_sim.read_measured(str(tmp_path / "measured_dc.csv"), "dc", CORNERS)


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


def fake_project(tmp_path, monkeypatch, leave=None, outputs=None, logs=None, codes=None):
    """measure() with the make and signoff steps stood in for: each bench's signoff sim leaves the run
    folders of `leave` (default its corners), prints `outputs`, writes `logs` and exits with `codes`
    (default a full run, exit 1 where a row missed)."""
    import json
    import shutil
    import subprocess
    leave = {bench: attempt_sim.bench_corners(bench, CORNERS) for bench in attempt_sim.BENCHES} | (leave or {})
    outputs, logs = OUTPUTS | (outputs or {}), LOGS | (logs or {})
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
        (bench,) = [bench for bench in attempt_sim.BENCHES if argv == attempt_sim.sim_command(bench)]
        for corner in leave[bench]:
            folder = os.path.join(cwd, attempt_sim.runs_folder(bench), corner)
            os.makedirs(folder)
            text = logs[bench]
            if bench == "ac":
                top = predicted.get(corner, {}).get("fc_top_hz", 1.0)
                text = text.replace("top_fc_tool_hz = 566844", f"top_fc_tool_hz = {top:.9g}")
            with open(os.path.join(folder, "command.log"), "w") as stream:
                stream.write(text)
        netgen = os.path.join(cwd, attempt_sim.netgen_out(bench))
        os.makedirs(os.path.dirname(netgen))
        with open(netgen, "w") as stream:
            stream.write(attempt_sim.LVS_MATCH + "\n")
        code = (codes or {}).get(bench, 1 if attempt_sim.ROW_MISSED.search(outputs[bench]) else 0)
        return subprocess.CompletedProcess(argv, code, outputs[bench])

    monkeypatch.setattr(attempt_sim, "ROOT", str(root))
    monkeypatch.setattr(attempt_sim, "make_copy", make_copy)
    monkeypatch.setattr(attempt_sim, "_run", run)
    return str(attempt)


def test_measure_reads_every_corner_of_a_full_run(tmp_path, monkeypatch):
    attempt = fake_project(tmp_path, monkeypatch)
    found = attempt_sim.measure(attempt, CORNERS)
    assert list(found) == ["ac", "dc", "noise"]
    assert list(found["ac"]) == CORNERS and list(found["dc"]) == CORNERS and list(found["noise"]) == ["tt_27c"]
    assert found["dc"]["fs_85c"]["a2pct_mv"] == 14.9186 and found["noise"]["tt_27c"]["error_db"] == 0.539452
    for bench in attempt_sim.BENCHES:
        assert attempt_sim.read_measured(os.path.join(attempt, f"measured_{bench}.csv"), bench,
                                         attempt_sim.bench_corners(bench, CORNERS)) == found[bench]
        with open(os.path.join(attempt, f"signoff_sim_{bench}.txt"), encoding="utf-8") as stream:
            assert stream.read().endswith(OUTPUTS[bench])
    lines = attempt_sim.summary("attempt", found).splitlines()
    assert [line.split()[1] for line in lines] == list(attempt_sim.SUMMARY_ROWS)
    assert lines[3] == "attempt: linear_input worst 14.9186 mV peak at tt_m20c (min 10); met at all 15"
    assert lines[4] == "attempt: noise_1khz worst 54.7269 uV rms at tt_27c (max 100); met at all 1"


@pytest.mark.parametrize("leave, outputs, logs, says", [
    ({"ac": CORNERS[:-1]}, None, None, "ac: 14 run folders where 15 were wanted: no run folder for fs_85c"),
    (None, {"ac": drop(OUTPUTS["ac"], "ac fs_85c: ")}, None, "no corner line for fs_85c"),
    (None, {"ac": drop(OUTPUTS["ac"], "row tuning_top, ")}, None, "no verdict line for tuning_top"),
    ({"dc": CORNERS[1:]}, None, None, "dc: 14 run folders where 15 were wanted: no run folder for tt_m20c"),
    ({"noise": ["tt_27c", "ss_27c"]}, None, None, "noise: 2 run folders where 1 were wanted: run folder for ss_27c"),
    (None, {"noise": sim_output("noise", CORNERS)}, None, "noise: 15 corner lines where 1 were wanted"),
    (None, {"dc": drop(OUTPUTS["dc"], "row linear_input, ")}, None, "no verdict line for linear_input"),
    (None, None, {"dc": drop(DC_LOG, "a2pct_mv = ")}, "no line 'a2pct_mv = ...'"),
    (None, None, {"noise": drop(NOISE_LOG, "error_db = ")}, "no line 'error_db = ...'"),
    (None, None, {"dc": DC_LOG.replace("span_1khz_v = 0.543609", "span_1khz_v = 0.54x")}, "is not a number"),
])
def test_measure_stops_on_a_run_short_of_a_corner_or_a_verdict(tmp_path, monkeypatch, leave, outputs, logs, says):
    attempt = fake_project(tmp_path, monkeypatch, leave, outputs, logs)
    # an earlier run's figures are not left beside this run's output
    for name in ("measured_ac.csv", "measured_noise.csv", "signoff_sim_noise.txt"):
        with open(os.path.join(attempt, name), "w", encoding="utf-8") as stream:
            stream.write("an earlier run\n")
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(says)):
        attempt_sim.measure(attempt, CORNERS)
    for bench in attempt_sim.BENCHES:
        assert not os.path.exists(os.path.join(attempt, f"measured_{bench}.csv"))
    assert "an earlier run" not in "".join(open(path).read() for path in glob.glob(os.path.join(attempt, "*.txt")))


def test_a_failed_signoff_sim_with_no_row_missed_stops(tmp_path, monkeypatch):
    attempt = fake_project(tmp_path, monkeypatch, outputs={"noise": "error: the run stopped\n"}, codes={"noise": 2})
    with pytest.raises(attempt_sim.AttemptSimError, match=re.escape(
            "`signoff sim signoff/gmc_integrator.toml noise --samples 0 --corner tt_27c` failed (exit 2) with no "
            "row missed; its output is in ../attempt/signoff_sim_noise.txt")):
        attempt_sim.measure(attempt, CORNERS)
    assert not glob.glob(os.path.join(attempt, "measured_*.csv"))


# ---- The pick with a row out of reach ---------------------------------------------------------

# comfortably inside every binding row at every corner; the floor is the out-of-reach figure
BASE = {"ac": {"fc_top_hz": 30e3, "fc_floor_hz": 1000.0, "floor_span_v": 0.3, "fc_error_pct": 5.0},
        "dc": {"a2pct_mv": 12.0, "uniform_2pct_rms_mv": 7.0, "normal_2pct_rms_mv": 5.0, "span_1khz_v": 0.6},
        "noise": {"vn_rms_uv": 50.0, "error_db": 0.5, "span_1khz_v": 0.6, "fc_used_hz": 1000.0, "tool_rms_uv": 48.0}}
BINDING = {"tuning_top": ("ac", "fc_top_hz"), "linear_input": ("dc", "a2pct_mv"),
           "noise_1khz": ("noise", "vn_rms_uv"), "fc_prediction": ("ac", "fc_error_pct"),
           "noise_prediction": ("noise", "error_db")}


def attempt(folder, name, changes=(), reverse=False, skip=()):
    """A made-up attempt: BASE at every corner, then (bench, corner, figure, value) changes; its csv lines in the
    specification's corner order, or reversed."""
    path = folder / name
    path.mkdir()
    for bench in attempt_sim.BENCHES:
        if bench in skip:
            continue
        corners = attempt_sim.bench_corners(bench, CORNERS)
        figures = {corner: dict(BASE[bench]) for corner in (corners[::-1] if reverse else corners)}
        for at_bench, corner, figure, value in changes:
            if at_bench == bench:
                figures[corner][figure] = value
        # every digit, so that 1e-9 past a limit is not rounded onto it
        lines = ["# made up", ",".join(("corner",) + attempt_sim.FIGURES[bench])]
        lines += [",".join([corner] + [repr(float(row[f])) for f in attempt_sim.FIGURES[bench]])
                  for corner, row in figures.items()]
        (path / f"measured_{bench}.csv").write_text("\n".join(lines) + "\n")
    return str(path)


def picked(attempts, order):
    return os.path.basename(attempt_sim.pick(attempts[::order])[0])


def test_the_binding_rows_and_the_row_out_of_reach_are_the_specifications():
    # dldr_sine and area bind too, judged by signoff on the block itself; the stretch rows gate nothing
    assert [row.name for row in attempt_sim.binding_rows()] == ["tuning_top", "noise_1khz", "linear_input",
                                                                "fc_prediction", "noise_prediction"]
    assert sorted(BINDING) == sorted(row.name for row in attempt_sim.binding_rows())
    assert attempt_sim.reach_row().name == "tuning_floor"
    assert attempt_sim.reach_row().figure == "ac.fc_floor_hz"


def test_a_specification_the_pick_cannot_use_fails(tmp_path):
    good = attempt(tmp_path, "good")
    table = spec.rows()
    rows = {name: table[name] for name in ("tuning_top", "tuning_floor")}
    assert attempt_sim.pick([good], rows)[0] == good
    none = {"tuning_top": table["tuning_top"]}
    two = dict(rows, second=dataclasses.replace(table["tuning_floor"], name="second"))
    for reach in (none, two):
        with pytest.raises(attempt_sim.AttemptSimError, match="needs one row out of reach; the specification names"):
            attempt_sim.pick([good], reach)
    with pytest.raises(attempt_sim.AttemptSimError, match="no binding row"):
        attempt_sim.pick([good], {"tuning_floor": table["tuning_floor"]})
    with pytest.raises(attempt_sim.AttemptSimError, match="a margin needs a positive limit"):
        attempt_sim.pick([good], dict(rows, tuning_top=dataclasses.replace(table["tuning_top"], limit=0.0)))


@pytest.mark.parametrize("order", [1, -1])
def test_the_pick_is_the_least_worst_floor_of_those_that_meet_every_row(tmp_path, order):
    # low misses row 3 with the least floor; of the two that meet every row, 2500 Hz beats 4000 Hz
    attempts = [attempt(tmp_path, "low", [("ac", "fs_85c", "fc_floor_hz", 900.0), ("dc", "fs_m20c", "a2pct_mv", 9.9)]),
                attempt(tmp_path, "high", [("ac", "fs_85c", "fc_floor_hz", 4000.0)]),
                attempt(tmp_path, "middle", [("ac", "ff_85c", "fc_floor_hz", 2500.0)])]
    assert picked(attempts, order) == "middle"
    judged = {os.path.basename(j.attempt): j for j in attempt_sim.pick(attempts)[1]}
    assert judged["low"].missed == ("linear_input",)
    assert (judged["high"].reach_worst, judged["high"].reach_corner) == (4000.0, "fs_85c")
    assert (judged["middle"].reach_worst, judged["middle"].reach_corner) == (2500.0, "ff_85c")


@pytest.mark.parametrize("reverse", [False, True])
def test_an_attempts_worst_is_its_greatest_floor_and_its_least_margin_in_either_corner_order(tmp_path, reverse):
    # the worst corners listed first or last in the csv; a min row's worst is its least, a max row's its greatest
    changes = [("ac", "tt_m20c", "fc_floor_hz", 3000.0), ("ac", "fs_85c", "fc_floor_hz", 2000.0),
               ("ac", "tt_m20c", "fc_top_hz", 25e3), ("ac", "fs_85c", "fc_top_hz", 22e3),
               ("ac", "ss_27c", "fc_error_pct", 18.0), ("dc", "ff_m20c", "a2pct_mv", 10.5)]
    j = attempt_sim.judge(attempt(tmp_path, "a", changes, reverse=reverse))
    assert (j.reach_worst, j.reach_corner) == (3000.0, "tt_m20c")
    assert j.met
    # margins: top 22/20 - 1 = 0.1, 2% input 10.5/10 - 1 = 0.05, fc error 1 - 18/20 = 0.1
    assert (j.least_margin, j.least_margin_row) == (pytest.approx(0.05, rel=1e-12, abs=0), "linear_input")


@pytest.mark.parametrize("order", [1, -1])
def test_equal_floors_go_to_the_larger_least_margin(tmp_path, order):
    # both floors 3000 Hz at fs_85c; thin's least margin is 0.02 (2% input 10.2 mV), wide's 0.1 (top 22 kHz)
    floor = [("ac", "fs_85c", "fc_floor_hz", 3000.0)]
    attempts = [attempt(tmp_path, "thin", floor + [("dc", "fs_m20c", "a2pct_mv", 10.2)]),
                attempt(tmp_path, "wide", floor + [("ac", "ss_m20c", "fc_top_hz", 22e3)])]
    assert picked(attempts, order) == "wide"


@pytest.mark.parametrize("row", sorted(BINDING))
def test_a_figure_1e_9_past_its_limit_loses_the_pick_and_one_at_it_keeps_it(tmp_path, row):
    limit = spec.row(row)
    bench, figure = BINDING[row]
    corner = "tt_27c"
    past = limit.limit * (1 - 1e-9 if limit.sense == "min" else 1 + 1e-9)
    floor = [("ac", "fs_85c", "fc_floor_hz", 2000.0)]
    other = attempt(tmp_path, "other", [("ac", "fs_85c", "fc_floor_hz", 3000.0)])
    at = attempt(tmp_path, "at", floor + [(bench, corner, figure, limit.limit)])
    beyond = attempt(tmp_path, "beyond", floor + [(bench, corner, figure, past)])
    assert picked([at, other], 1) == "at"
    assert attempt_sim.judge(at).least_margin == 0.0
    assert picked([beyond, other], 1) == "other"
    assert attempt_sim.judge(beyond).missed == (row,)


def test_an_attempt_short_of_a_csv_or_a_corner_fails_the_pick(tmp_path):
    good = attempt(tmp_path, "good")
    for bench in attempt_sim.BENCHES:
        short = attempt(tmp_path, f"no_{bench}", skip=(bench,))
        with pytest.raises(attempt_sim.AttemptSimError, match=f"no measurement at .*no_{bench}/measured_{bench}.csv"):
            attempt_sim.pick([good, short])
    cut = attempt(tmp_path, "cut")
    path = os.path.join(cut, "measured_ac.csv")
    with open(path, encoding="utf-8") as stream:
        lines = [line for line in stream if not line.startswith("fs_85c,")]
    with open(path, "w", encoding="utf-8") as stream:
        stream.writelines(lines)
    with pytest.raises(attempt_sim.AttemptSimError, match="no corner for fs_85c"):
        attempt_sim.pick([good, cut])
    noise = attempt(tmp_path, "noise_only_at_ss", [("noise", "tt_27c", "vn_rms_uv", 50.0)])
    path = os.path.join(noise, "measured_noise.csv")
    with open(path, encoding="utf-8") as stream:
        text = stream.read()
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text.replace("\ntt_27c,", "\nss_27c,"))
    with pytest.raises(attempt_sim.AttemptSimError, match="no corner for tt_27c"):
        attempt_sim.pick([good, noise])


def test_a_pick_with_none_qualifying_fails(tmp_path):
    attempts = [attempt(tmp_path, "a", [("dc", "tt_m20c", "a2pct_mv", 9.0)]),
                attempt(tmp_path, "b", [("ac", "ss_m20c", "fc_top_hz", 19e3)])]
    with pytest.raises(attempt_sim.AttemptSimError, match="none of the 2 attempts meets every binding row"):
        attempt_sim.pick(attempts)


PICK_ATTEMPTS = sorted(glob.glob("docs/attempts/pick_*"))


def test_the_committed_pick_attempts_pick_the_block(capsys):
    assert len(PICK_ATTEMPTS) == 5
    for order in (1, -1):
        assert attempt_sim.pick(PICK_ATTEMPTS[::order])[0] == "docs/attempts/pick_knee_mp16_x2"
    judged = {os.path.basename(j.attempt): j for j in attempt_sim.pick(PICK_ATTEMPTS)[1]}
    # pick_knee_mp20_x2 has the least floor, 2965 Hz, and misses row 3 (9.45 mV at fs_m20c)
    assert judged["pick_knee_mp20_x2"].missed == ("linear_input",)
    assert judged["pick_knee_mp20_x2"].reach_worst == 2965.24
    assert judged["pick_knee_mp16_x2"].met and judged["pick_knee_mp16_x2"].reach_worst == 4073.21
    with open("docs/attempts/pick_knee_mp16_x2/design.json", encoding="utf-8") as stream:
        picked_record = json.load(stream)
    with open("design/gmc_integrator.json", encoding="utf-8") as stream:
        block_record = json.load(stream)
    for key in ("body_tie", "mn", "mp", "ci"):
        assert picked_record[key] == block_record[key], key
    assert attempt_sim.main(["--pick"] + PICK_ATTEMPTS) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pick: docs/attempts/pick_knee_mp16_x2"

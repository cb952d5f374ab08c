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

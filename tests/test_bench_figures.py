import ast
import math
import os
import subprocess
import sys

import pytest

from peak_range import benches, laws


# ---- The worst fc error --------------------------------------------------------------------------

@pytest.mark.parametrize("errors,worst,size", [
    ({"floor": -25.0, "top": 10.0}, "floor", 25.0),
    ({"top": 10.0, "floor": -25.0}, "floor", 25.0),
    ({"floor": 25.0, "top": -10.0}, "floor", 25.0),
    ({"top": -10.0, "floor": 25.0}, "floor", 25.0),
    ({"floor": -10.0, "khz": 2.0, "top": 25.0}, "top", 25.0),
    ({"top": 25.0, "khz": 2.0, "floor": -10.0}, "top", 25.0),
])
def test_the_worst_fc_error_is_the_largest_in_size_whatever_its_sign_or_order(errors, worst, size):
    assert benches.worst_fc_error(errors) == (worst, size)


@pytest.mark.parametrize("errors,message", [
    ({}, "no fc error"),
    ({"floor": math.nan, "top": 10.0}, "floor is nan"),
    ({"floor": 5.0, "top": math.inf}, "top is inf"),
])
def test_a_missing_or_garbled_fc_error_fails(errors, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.worst_fc_error(errors)


# ---- Row 5's lines where a span lies past the tool's tables --------------------------------------

SPANS = {"floor": 1.8, "khz": 0.5, "top": 1.0}
FC_HZ = {"floor": 100.0, "khz": 1000.0, "top": 2000.0}
ISUM_A = {"floor": 1e-9, "khz": 2e-10, "top": 5e-9}


def figures(lines):
    """The `name = number` lines as signoff reads them; every other line must be a note."""
    found = {}
    for line in lines:
        if line.startswith("note:"):
            continue
        name, number = line.split(" = ")
        found[name] = float(number)
    return found


def test_every_point_predicted_gives_the_worst_and_no_left_out_note():
    lines = benches.fc_error_lines(SPANS, FC_HZ, ISUM_A, {"floor": 95.0, "khz": 1100.0, "top": 1500.0})
    printed = figures(lines)
    assert printed["floor_fc_tool_pct"] == pytest.approx(-5.0, rel=1e-3, abs=0)
    assert printed["khz_fc_tool_pct"] == pytest.approx(10.0, rel=1e-3, abs=0)
    assert printed["top_fc_tool_pct"] == pytest.approx(-25.0, rel=1e-3, abs=0)
    assert printed["fc_error_pct"] == pytest.approx(25.0, rel=1e-9, abs=0)
    assert "note: the tool's worst fc is at the 1.0 V span" in lines
    assert not [line for line in lines if "leaves out" in line or "no prediction" in line]
    # the measured parts print in the old order
    assert [line.split(" = ")[0] for line in lines[:3]] == ["floor_isum_a", "floor_fc_tool_hz", "floor_fc_tool_pct"]


def test_a_floor_past_the_tables_is_a_note_and_fc_error_pct_names_it():
    # worst of the two predicted points, with the floor named
    lines = benches.fc_error_lines(SPANS, FC_HZ, ISUM_A, {"floor": None, "khz": 1100.0, "top": 1900.0})
    printed = figures(lines)
    assert printed["floor_isum_a"] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert "floor_fc_tool_hz" not in printed and "floor_fc_tool_pct" not in printed
    assert "note: the tool has no prediction at the floor span (1.8 V), past its tables' span" in lines
    assert printed["fc_error_pct"] == pytest.approx(10.0, rel=1e-9, abs=0)
    assert "note: the tool's worst fc is at the 1 kHz span" in lines
    assert "note: fc_error_pct leaves out the floor span (1.8 V), where the tool has no prediction" in lines


def test_two_points_past_the_tables_are_both_named():
    spans = {"floor": 1.8, "khz": 1.8, "top": 1.0}
    lines = benches.fc_error_lines(spans, FC_HZ, ISUM_A, {"floor": None, "khz": None, "top": 2100.0})
    assert figures(lines)["fc_error_pct"] == pytest.approx(5.0, rel=1e-9, abs=0)
    assert ("note: fc_error_pct leaves out the floor span (1.8 V) and the 1 kHz span (1.8 V), where the tool has "
            "no prediction") in lines


def test_no_point_predicted_prints_no_fc_error_pct():
    # signoff fails a row whose figure is missing: a row-5 figure is never made up from nothing
    lines = benches.fc_error_lines(SPANS, FC_HZ, ISUM_A, {"floor": None, "khz": None, "top": None})
    assert "fc_error_pct" not in figures(lines)
    assert any(line.startswith("note: fc_error_pct is not printed") for line in lines)


def test_the_sinh_reference_past_the_tables_is_a_note():
    assert benches.sinh_reference(None, 27.0, 1.8) == [
        "note: the tool has no prediction at the 1 kHz span (1.8 V), past its tables' span"]
    lines = benches.sinh_reference({"kappa_n": 0.7, "kappa_p": 0.7}, 27.0, 0.5)
    assert [line.split(" = ")[0] for line in lines] == ["sinh_a2pct_mv", "tool_kappa_n", "tool_kappa_p"]


# ---- The ac deck as rendered ---------------------------------------------------------------------

def test_the_ac_deck_sweeps_1_mhz_to_10_mhz_at_20_points_a_decade():
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "circuit.spice", "SIGNOFF_DIR": ".",
                "SIGNOFF_CORNER": "tt_27c", "temp_c": 27.0, "vdd_v": 1.0}
    text = benches.deck("ac", settings, "fixed_well", fixed_span_v="0.5")
    sweeps = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "ac":
            assert words[1] == "dec", line
            sweeps.append((float(words[2]), float(words[3]), float(words[4])))
    # four responses (floor, 1 kHz, top, fixed span) and the 1 kHz search's three reads, all from 1 mHz
    assert sweeps.count((20.0, 1e-3, 1e7)) == 4
    assert sweeps.count((1.0, 1e-3, 1e3)) == 3
    assert len(sweeps) == 7


@pytest.mark.parametrize("tie", laws.TIES)
def test_the_ac_deck_prints_the_wells_current_at_each_point_for_every_tie(tie):
    settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "circuit.spice", "SIGNOFF_DIR": ".",
                "SIGNOFF_CORNER": "tt_27c", "temp_c": 27.0, "vdd_v": 1.0}
    text = benches.deck("ac", settings, tie, fixed_span_v="0.5")
    for name in ("floor", "khz", "top", "fixed"):
        assert f"let {name}_well_a = abs(i(vvnw))\nprint {name}_well_a\n" in text, name
    assert text.count("abs(i(vvnw))") == 4


# ---- The benches and the sine numbers ------------------------------------------------------------

def test_the_sine_numbers_load_without_the_benches_and_neither_imports_the_other_in_a_function():
    folder = os.path.dirname(benches.__file__)
    for name in ("benches", "sine"):
        with open(os.path.join(folder, f"{name}.py"), encoding="utf-8") as stream:
            tree = ast.parse(stream.read())
        top = {id(node) for node in tree.body}
        late = [node.lineno for node in ast.walk(tree)
                if isinstance(node, (ast.Import, ast.ImportFrom)) and id(node) not in top]
        assert late == [], f"{name}.py imports inside a function at lines {late}"
    probe = "import sys, peak_range.sine; print('peak_range.benches' in sys.modules)"
    loaded = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True, check=True)
    assert loaded.stdout.strip() == "False"

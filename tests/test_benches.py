"""The benches' own code: the -3 dB reading, the searches of the decks, the readers, the launch count.

The searches are tested on a hand-made circuit whose answers are known by
hand, put in the place of gmc_integrator (a test circuit, never the block):
two behavioural conductances g = k (V(VP) - V(VN)), one from OUT to VN and one
from VP to OUT, and a capacitor C from OUT to ground. In unity feedback Vo sits
a fraction a of the span above VN (a = g_low/(g_low + g_high), set by the two
k), so the headroom is min(a, 1 - a) span/Ut and the floor span is
4 Ut/min(a, 1 - a); the AC conductance at OUT is (k_low + k_high) span, so fc
= (k_low + k_high) span/(2 pi C).
"""

import json
import math
import os
import re

import jinja2
import numpy as np
import pytest

from peak_range import benches, laws, physics, sizing, spice, study
from peak_range import characterise as ch

TEMP_C = 27.0
UT_V = physics.ut(physics.kelvin(TEMP_C))
C_F = 1e-12


# ---- The -3 dB reading ----------------------------------------------------------------------

def sweep():
    return np.logspace(-3, 7, 10 * 20 + 1)


@pytest.mark.parametrize("fc_hz", [1.234, 987.6, 54321.0])
def test_single_pole_reads_its_fc(fc_hz):
    f = sweep()
    mag = 1 / np.sqrt(1 + (f / fc_hz) ** 2)
    assert benches.fc_from_response(f, mag) == pytest.approx(fc_hz, rel=1e-3, abs=0)


def test_two_equal_poles_read_their_minus_3_db_point():
    # |H| = 1/(1 + (f/p)^2) falls 3 dB at f = p sqrt(sqrt(2) - 1) = 0.6436 p.
    f, pole = sweep(), 5e3
    mag = 1 / (1 + (f / pole) ** 2)
    assert benches.fc_from_response(f, mag) == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=1e-3, abs=0)


def test_the_reference_is_the_first_point_not_the_peak():
    # A response that rises 10% before it falls: the 3 dB is taken from the 1 mHz value, not the peak.
    f = sweep()
    mag = (1 + 0.1 * (f / (f + 1.0))) / np.sqrt(1 + (f / 1e3) ** 2)
    fc = benches.fc_from_response(f, mag)
    exact = f[np.argmax(mag < mag[0] / math.sqrt(2))]
    assert fc < exact and fc > 1e3


def test_a_response_that_never_falls_3_db_fails():
    f = sweep()
    with pytest.raises(benches.BenchError, match="never falls 3 dB"):
        benches.fc_from_response(f, 1 / np.sqrt(1 + (f / 1e8) ** 2))
    # Just past the end: the fall lands one point before the sweep's end, and is read.
    edge = f[-2] * 0.999
    assert benches.fc_from_response(f, 1 / np.sqrt(1 + (f / edge) ** 2)) == pytest.approx(edge, rel=2e-3, abs=0)


def single_pole(pole_hz):
    return 1 / np.sqrt(1 + (sweep() / pole_hz) ** 2)


@pytest.mark.parametrize("pole_hz", [2e-3, 10e-3, 14.5e-3])
def test_a_pole_near_the_sweeps_start_fails(pole_hz):
    # 2 mHz would read 22% high, 10 mHz 1%; 14.5 mHz is just past the 5e-3 slope (0.42% high)
    with pytest.raises(benches.BenchError, match="has not flattened at 0.001 Hz"):
        benches.fc_from_response(sweep(), single_pole(pole_hz))


@pytest.mark.parametrize("pole_hz", [15.5e-3, 0.1, 0.5])
def test_a_pole_a_decade_or_more_above_the_start_reads_within_half_a_percent(pole_hz):
    # 15.5 mHz is just inside the slope limit; 0.5 Hz is near the block's cold floors
    assert benches.fc_from_response(sweep(), single_pole(pole_hz)) == pytest.approx(pole_hz, rel=5e-3, abs=0)


def test_a_rising_start_fails_too():
    mag = single_pole(1e3)
    mag[0] *= 0.99
    with pytest.raises(benches.BenchError, match="has not flattened"):
        benches.fc_from_response(sweep(), mag)


@pytest.mark.parametrize("freq,mag,message", [
    ([1.0], [1.0], "two points"),
    ([1.0, 2.0], [1.0, math.nan], "not finite"),
    ([1.0, 2.0], [1.0, -0.5], "not finite and positive"),
    ([2.0, 1.0], [1.0, 0.5], "must rise"),
])
def test_a_garbled_response_fails(freq, mag, message):
    with pytest.raises(benches.BenchError, match=message):
        benches.fc_from_response(freq, mag)


def test_a_missing_or_garbled_wrdata_file_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="wrote no"):
        benches.read_response(str(tmp_path), "top")
    (tmp_path / "ac_top.txt").write_text("frequency mag\n1e-3 1.0\n1e-2 x\n")
    with pytest.raises(benches.BenchError, match="not a table"):
        benches.read_response(str(tmp_path), "top")
    (tmp_path / "ac_top.txt").write_text("frequency mag extra\n1e-3 1.0 1\n1e-2 0.5 1\n")
    with pytest.raises(benches.BenchError, match="two columns"):
        benches.read_response(str(tmp_path), "top")


def test_a_missing_or_non_finite_line_fails():
    with pytest.raises(benches.BenchError, match="printed no floor_span_v"):
        benches.value({}, "floor_span_v")
    with pytest.raises(benches.BenchError, match="nan"):
        benches.value({"floor_span_v": math.nan}, "floor_span_v")


def test_the_environment_must_come_from_signoff(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(benches.BenchError, match="SIGNOFF_HEADER is not set"):
        benches.environment()
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text("*\n")
    netlist.write_text("*\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_27c")
    with pytest.raises(benches.BenchError, match="not one of the process data's"):
        benches.environment()
    monkeypatch.setenv("SIGNOFF_CORNER", "fs_85c")
    assert benches.environment()["temp_c"] == 85


def test_a_missing_process_data_is_named(tmp_path):
    with pytest.raises(benches.BenchError, match="make process-data"):
        benches.Tool("tt_27c", data_folder=str(tmp_path))


# ---- The decks' searches on a hand-made circuit (ngspice) -----------------------------------

def hand_circuit(folder, k_low: float, k_high: float, r_well_ohm: float | None = None) -> tuple[str, str]:
    """A header (models and temperature) and the hand-made circuit in gmc_integrator's place; r_well_ohm
    puts a resistor from VNW to VSUB, whose current the benches print as the well's."""
    header = os.path.join(folder, "header.spice")
    with open(header, "w", encoding="utf-8") as stream:
        stream.write(f".temp {TEMP_C}\n.option gmin={spice.GMIN_S:g}\n")
    netlist = os.path.join(folder, "circuit.spice")
    with open(netlist, "w", encoding="utf-8") as stream:
        stream.write(f""".subckt gmc_integrator IN OUT VP VN VNW VSUB
* A test circuit for the bench's searches, not the block: behavioural conductances k (VP - VN).
blow out vn i = v(out, vn) * {k_low:g} * (v(vp) - v(vn))
bhigh vp out i = v(vp, out) * {k_high:g} * (v(vp) - v(vn))
* Resistors in the same ratio keep OUT defined where the span is 0 in Newton's first step; they add
* (k_low + k_high) 1 uV of conductance, 2e-6 of fc at 0.5 V, and leave a as it is.
rlow out vn {1 / (k_low * 1e-6):.9g}
rhigh vp out {1 / (k_high * 1e-6):.9g}
cout out 0 {C_F:g}
{"" if r_well_ohm is None else f"rwell vnw vsub {r_well_ohm:g}"}
.ends
""")
    return header, netlist


def run_search(tmp_path, k_low, k_high, fixed_span_v=0.5, tie="source"):
    header, netlist = hand_circuit(str(tmp_path), k_low, k_high)
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_CORNER": "tt_27c", "temp_c": TEMP_C, "vdd_v": 1.0}
    run = spice.run(benches.deck("ac", settings, tie, fixed_span_v=f"{fixed_span_v:g}"), str(tmp_path), "ac")
    return run, {name: benches.read_response(str(tmp_path), name) for name in ("floor", "khz", "top", "fixed")}


def k_for(fc_hz, span_v):
    """k_low + k_high that puts fc at fc_hz at span_v: fc = k span/(2 pi C)."""
    return 2 * math.pi * C_F * fc_hz / span_v


@pytest.mark.ngspice
def test_the_searches_find_the_hand_spans(tmp_path):
    # a = 0.25: the floor span is 4 Ut/0.25 = 16 Ut; the 1 kHz span is 0.5 V.
    k = k_for(1e3, 0.5)
    run, fc = run_search(tmp_path, 0.75 * k, 0.25 * k)
    # gmin's 1e-16 S at OUT against the circuit's 1e-11 S moves Vo by about 1e-5 of itself.
    assert benches.value(run.values, "floor_span_v") == pytest.approx(16 * UT_V, rel=1e-4, abs=0)
    assert benches.value(run.values, "floor_headroom_ut") == pytest.approx(4.0, rel=1e-4, abs=0)
    assert benches.value(run.values, "span_1khz_v") == pytest.approx(0.5, rel=1e-4, abs=0)
    assert fc["khz"] == pytest.approx(1e3, rel=5e-3, abs=0)
    assert fc["top"] == pytest.approx(2e3, rel=5e-3, abs=0)           # fc is linear in the span here
    assert fc["floor"] == pytest.approx(1e3 * 16 * UT_V / 0.5, rel=5e-3, abs=0)
    assert not [line for line in run.log.splitlines() if line.startswith("note:")]


@pytest.mark.ngspice
def test_a_floor_past_1_8_v_is_read_there_with_a_note(tmp_path):
    # a = 0.01: 4 Ut/0.01 = 10.3 V, past the search's 1.8 V end.
    k = k_for(1e3, 0.5)
    run, _ = run_search(tmp_path, 0.99 * k, 0.01 * k)
    assert benches.value(run.values, "floor_span_v") == pytest.approx(1.8, rel=1e-12, abs=0)
    assert any("no span up to 1.8 V gives 4 Ut" in line for line in run.log.splitlines())


@pytest.mark.ngspice
def test_a_floor_above_1_khz_reads_rows_2_to_5_at_the_floor(tmp_path):
    # fc = 1 kHz at 0.3 V, under the 16 Ut (0.41 V) floor: the floor's fc is above 1 kHz.
    k = k_for(1e3, 0.3)
    run, _ = run_search(tmp_path, 0.75 * k, 0.25 * k)
    floor = benches.value(run.values, "floor_span_v")
    assert benches.value(run.values, "span_1khz_v") == floor
    assert any("floor's fc lies above 1000 Hz" in line for line in run.log.splitlines())
    # Just past it the other way: 1 kHz at 0.45 V, just above the floor, is searched.
    (tmp_path / "b").mkdir()
    run, fc = run_search(tmp_path / "b", 0.75 * k_for(1e3, 0.45), 0.25 * k_for(1e3, 0.45))
    assert benches.value(run.values, "span_1khz_v") == pytest.approx(0.45, rel=1e-4, abs=0)


@pytest.mark.ngspice
def test_1_khz_not_reached_by_1_8_v_is_read_there_with_a_note(tmp_path):
    k = k_for(1e3, 2.0)  # 1 kHz at 2 V, past the 1.8 V end
    run, fc = run_search(tmp_path, 0.75 * k, 0.25 * k)
    assert benches.value(run.values, "span_1khz_v") == pytest.approx(1.8, rel=1e-12, abs=0)
    assert any("1000 Hz is not reached by 1.8 V" in line for line in run.log.splitlines())
    assert fc["khz"] == pytest.approx(900.0, rel=5e-3, abs=0)


class ToolToOneVolt:
    """A stand-in tool for the hand circuit: fc 5% high up to 1.0 V, no prediction past its tables there."""

    def __init__(self, k_total, tie="source"):
        self.k_total = k_total
        self.record = {"body_tie": tie}

    def span_for_1khz(self):
        return 0.5

    def prediction(self, span_v):
        if span_v > 1.0:
            return None
        return {"fc_hz": 1.05 * self.k_total * span_v / (2 * math.pi * C_F)}


@pytest.mark.ngspice
def test_spans_past_the_tables_print_their_figures_and_row_5_names_what_it_leaves_out(tmp_path):
    # a = 0.01: the floor reads at 1.8 V, and its fc (3.6 kHz) above 1 kHz puts the 1 kHz span there too; only
    # the 1.0 V point is inside the stand-in's tables
    k = k_for(1e3, 0.5)
    header, netlist = hand_circuit(str(tmp_path), 0.99 * k, 0.01 * k)
    settings = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": str(tmp_path),
                "SIGNOFF_CORNER": "tt_27c", "temp_c": TEMP_C, "vdd_v": 1.0}
    lines = benches.run_ac(settings, ToolToOneVolt(k))
    printed = {}
    for line in lines:
        if not line.startswith("note:"):
            name, number = line.split(" = ")
            printed[name] = float(number)
    assert printed["floor_span_v"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert printed["span_1khz_v"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert printed["fc_floor_hz"] == pytest.approx(1e3 * 1.8 / 0.5, rel=5e-3, abs=0)
    assert printed["fc_used_hz"] == pytest.approx(1e3 * 1.8 / 0.5, rel=5e-3, abs=0)
    assert printed["fc_top_hz"] == pytest.approx(2e3, rel=5e-3, abs=0)
    assert not [name for name in printed if name.startswith(("floor_fc_tool", "khz_fc_tool"))]
    assert "note: the tool has no prediction at the floor span (1.8 V), past its tables' span" in lines
    assert "note: the tool has no prediction at the 1 kHz span (1.8 V), past its tables' span" in lines
    assert printed["top_fc_tool_pct"] == pytest.approx(5.0, abs=0.6)
    assert printed["fc_error_pct"] == pytest.approx(5.0, abs=0.6)
    assert ("note: fc_error_pct leaves out the floor span (1.8 V) and the 1 kHz span (1.8 V), where the tool has "
            "no prediction") in lines


# ---- The body ties in the benches' rails ---------------------------------------------------------

SETTINGS = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "circuit.spice", "SIGNOFF_DIR": ".",
            "SIGNOFF_CORNER": "tt_27c", "temp_c": TEMP_C, "vdd_v": 1.0}
RUNS = {"ac": benches.run_ac, "noise": benches.run_noise, "dc": benches.run_dc, "sine": benches.run_sine}


class Launched(Exception):
    pass


def rendered_decks(monkeypatch, tie) -> dict:
    """Each bench's deck as its run renders it, caught at the launch."""
    decks = {}

    def catch(text, folder, name):
        decks[name] = text
        raise Launched
    monkeypatch.setattr(benches, "launch", catch)
    for name in benches.BENCHES:
        with pytest.raises(Launched):
            RUNS[name](SETTINGS, ToolToOneVolt(1.0, tie))
    return decks


def test_every_benchs_deck_takes_the_knee_from_the_laws(monkeypatch):
    # unusual knee numbers: each rails block must carry them, and the usual ones nowhere
    monkeypatch.setattr(laws, "KNEE_SPAN_V", 0.6)
    monkeypatch.setattr(laws, "KNEE_DROP_V", 0.25)
    decks = rendered_decks(monkeypatch, "well_knee")
    assert sorted(decks) == sorted(benches.BENCHES)
    for name, text in decks.items():
        blocks = len(re.findall(r"^\s*let r_vp = ", text, re.M))
        assert blocks >= 3, name
        assert len(re.findall(r"^\s*if \S+ gt 0\.6$", text, re.M)) == blocks, name
        assert len(re.findall(r"^\s*let r_vnw = 1 - 0\.25\*\(\S+ - 0\.6\)/\(1 - 0\.6\)$", text, re.M)) == blocks, name
        assert len(re.findall(r"^\s*let r_vnw = \S+ - 0\.25$", text, re.M)) == blocks, name
        assert "0.55" not in text, name


def test_an_unknown_tie_or_a_vdd_at_the_knee_is_refused():
    with pytest.raises(benches.BenchError, match="unknown body tie 'nokit'"):
        benches.deck("ac", SETTINGS, "nokit", fixed_span_v="0.5")
    at_knee = dict(SETTINGS, vdd_v=laws.KNEE_SPAN_V)
    with pytest.raises(benches.BenchError, match="knee span"):
        benches.deck("ac", at_knee, "well_knee", fixed_span_v="0.5")
    just_past = dict(SETTINGS, vdd_v=laws.KNEE_SPAN_V + 0.01)
    assert "gt 0.55" in benches.deck("ac", just_past, "well_knee", fixed_span_v="0.5")
    # the macros' own guard, for a tie that the laws would know and the macros not
    values = dict(benches.deck_values(SETTINGS, "source"), tie="another_tie")
    with pytest.raises(jinja2.UndefinedError, match="rails_of_an_unknown_tie"):
        rails_deck(values, [0.4])


def rails_deck(values: dict, spans_v) -> str:
    """A deck of three resistors on the rails' sources, the rails macro applied at each span in turn."""
    template = """* the rails macro at a few spans
vvn vn 0 dc 0
vvp vp 0 dc 1
vvnw vnw 0 dc 1
rvn vn 0 1k
rvp vp 0 1k
rvnw vnw 0 1k
{% import "macros.inc" as m with context %}
.control
set num_threads=1
set numdgt=15
setplot const
let span = 0
{% for span_v in spans_v %}
let const.span = {{ span_v }}
{{ m.rails("const.span") }}
op
let vn_{{ loop.index }} = v(vn)
print vn_{{ loop.index }}
let vp_{{ loop.index }} = v(vp)
print vp_{{ loop.index }}
let vnw_{{ loop.index }} = v(vnw)
print vnw_{{ loop.index }}
destroy
{% endfor %}
.endc
.end
"""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(os.path.join(benches.ROOT, "benches")),
                                     undefined=jinja2.StrictUndefined)
    return environment.from_string(template).render(spans_v=spans_v, **values)


@pytest.mark.ngspice
@pytest.mark.parametrize("tie", laws.TIES)
def test_the_benches_rails_are_the_laws_at_three_spans(tmp_path, tie):
    # under the knee, on its slope, and above vdd
    spans_v = (0.4, 0.8, 1.2)
    run = spice.run(rails_deck(benches.deck_values(SETTINGS, tie), spans_v), str(tmp_path), "rails")
    for k, span_v in enumerate(spans_v, start=1):
        rails = laws.rails(tie, span_v, 1.0)
        for name in ("vn", "vp", "vnw"):
            assert run.value(f"{name}_{k}") == pytest.approx(getattr(rails, name), rel=0, abs=1e-6), (name, span_v)


@pytest.mark.ngspice
@pytest.mark.parametrize("tie", laws.TIES)
def test_the_ac_bench_prints_the_wells_current_at_each_point(tmp_path, tie):
    # a resistor R from VNW to VSUB in the hand circuit: the well's current is VNW/R at each point's span
    r_well_ohm = 1e9
    k = k_for(1e3, 0.5)
    header, netlist = hand_circuit(str(tmp_path), 0.75 * k, 0.25 * k, r_well_ohm)
    settings = dict(SETTINGS, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_DIR=str(tmp_path))
    printed = {}
    for line in benches.run_ac(settings, ToolToOneVolt(k, tie)):
        if not line.startswith("note:"):
            name, number = line.split(" = ")
            printed[name] = float(number)
    spans_v = {"floor": printed["floor_span_v"], "khz": printed["span_1khz_v"], "top": 1.0}
    assert spans_v["khz"] == pytest.approx(0.5, rel=1e-4, abs=0)
    for name, span_v in spans_v.items():
        hand_a = laws.rails(tie, span_v, 1.0).vnw / r_well_ohm
        assert printed[f"{name}_well_a"] == pytest.approx(hand_a, rel=1e-5, abs=0), name
    if tie == "well_knee":
        assert printed["top_well_a"] == pytest.approx(0.7e-9, rel=1e-5, abs=0)   # vdd - 0.3 V at the 1.0 V span


@pytest.mark.ngspice
def test_the_knees_top_well_current_at_fs_85c_is_mps_source_junction(signoff_like):
    # The ac bench at fs_85c with the well knee on the block's schematic, against a second simulation: MP
    # alone, its source at VP and its well at VNW of the 1.0 V span (0.3 V forward), drain and gate at the
    # well, so that the well's current is the source junction's alone. In the block the drain junction,
    # forward by Vo - VNW (about 0.14 V), adds about 2%; a factor of 2 is far outside 5%.
    folder = signoff_like / "fs_85c"
    models = spice.write_models(str(folder), "fs", ch.PASSIVE["fs_85c"])
    header = folder / "header.spice"
    header.write_text(f'.include "{models}"\n.option seed=1 gmin=1e-16\n.temp 85\n.param vdd=1.0\n')
    netlist = signoff_like / "cells.spice"
    settings = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                "SIGNOFF_CORNER": "fs_85c", "temp_c": 85.0, "vdd_v": 1.0}
    printed = {}
    for line in benches.run_ac(settings, ToolToOneVolt(1.0, "well_knee")):
        if not line.startswith("note:"):
            name, number = line.split(" = ")
            printed[name] = float(number)
    mp = next(line.split() for line in netlist.read_text().splitlines() if line.upper().startswith("XMP "))
    rails = laws.rails("well_knee", 1.0, 1.0)
    lone = f"""* MP's source junction alone at the knee's 1.0 V span, fs_85c
.include "{models}"
.temp 85
.option gmin={spice.GMIN_S:g}
vs s 0 dc {rails.vp!r}
vb b 0 dc {rails.vnw!r}
vd d 0 dc {rails.vnw!r}
vg g 0 dc {rails.vnw!r}
xmp d g s b {" ".join(mp[5:])}
.control
set num_threads=1
op
let junction_a = abs(i(vb))
print junction_a
.endc
.end
"""
    junction_a = spice.run(lone, str(folder / "lone"), "lone").value("junction_a")
    assert junction_a > 1e-11
    assert printed["top_well_a"] == pytest.approx(junction_a, rel=0.05, abs=0)
    # at the floor MP's well is reverse-biased: its current is a small part of the top's
    assert printed["floor_well_a"] < 1e-2 * printed["top_well_a"]


@pytest.mark.ngspice
@pytest.mark.parametrize("tie", ["fixed_well", "well_knee", "source", "centred"])
def test_where_the_tools_tables_stop_for_each_tie(characterised, tmp_path, tie):
    # The tables reach Vsb = -0.4 V. The fixed well sits at vdd, so VP passes it by 0.4 V at a span of 1.4 V.
    # The knee forward-biases MP by 0.3 V at most, the source tie not at all, and the centred tie's bodies
    # reach 0.4 V of forward bias at 1.8 V, the largest span: none of these stops.
    with open(benches.DESIGN, encoding="utf-8") as stream:
        record = json.load(stream)
    assert record["body_tie"] == "well_knee"
    path = tmp_path / "design.json"
    path.write_text(json.dumps(dict(record, body_tie=tie)), encoding="utf-8")
    tool = benches.Tool("tt_27c", design_path=str(path), data_folder=os.path.dirname(characterised))
    if tie == "fixed_well":
        assert tool.prediction(1.4)["fc_hz"] > 0
        assert tool.prediction(1.41) is None
        with pytest.raises(sizing.SizingError, match="forward-biases MP's body"):
            tool.at(1.41)
        return
    for span_v in (1.0, 1.4, 1.41, 1.6, benches.SPAN_MAX_V):
        assert tool.prediction(span_v)["fc_hz"] > 0, span_v
    if tie == "well_knee":
        assert max(laws.rails(tie, span_v).vp - laws.rails(tie, span_v).vnw
                   for span_v in (1.0, 1.4, benches.SPAN_MAX_V)) == pytest.approx(laws.KNEE_DROP_V, abs=1e-12)


# ---- The bench on the block's schematic (ngspice) --------------------------------------------

def run_bench(name, capsys) -> dict:
    """Run one bench as signoff would; it must launch ngspice once. Returns its printed figures."""
    benches.LAUNCHES.clear()
    assert benches.main([name]) == 0
    assert benches.LAUNCHES == [name]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()
            if " = " in line}


@pytest.mark.ngspice
def test_the_ac_bench_launches_once_and_agrees_with_the_study(signoff_like, capsys):
    printed = run_bench("ac", capsys)
    for name in ("fc_top_hz", "fc_floor_hz", "floor_span_v", "span_1khz_v", "fc_used_hz", "fc_error_pct",
                 "fc_fixed_span_hz", "floor_isum_a", "khz_isum_a", "top_isum_a", "floor_well_a", "khz_well_a",
                 "top_well_a", "cpu_s"):
        assert name in printed, name
    assert printed["fc_used_hz"] == pytest.approx(1e3, rel=5e-3, abs=0)
    # A second simulation: the study's figure for the same design on the same schematic at 1.0 V
    # (docs/attempts/pick_knee_mp16_x2/measured.csv). Its signoff runs are on the extracted layout, whose
    # parasitics read fc_top 5% lower.
    measured = {r["corner"]: r for r in study.read_measured("docs/attempts/pick_knee_mp16_x2")}
    assert printed["fc_top_hz"] == pytest.approx(measured["tt_27c"]["fc_top_hz"], rel=0.02, abs=0)
    assert printed["floor_span_v"] == pytest.approx(measured["tt_27c"]["floor_span_v"], abs=2e-3)


@pytest.mark.ngspice
def test_the_noise_bench_launches_once_and_prints_its_parts(signoff_like, capsys):
    printed = run_bench("noise", capsys)
    # By hand, tt 27 C: kT = 1.380649e-23 x 300.15 K = 4.1440e-21 J. kappa 0.6861 is the mean of the design
    # record's tt_27c kappa_n 0.7081 and kappa_p 0.6641. C 1.235 pF is the record's MiM, 1.0004 pF (ci.c_typ_f),
    # and 235 fF of the two devices, read off the bench's own response as 1/(2 pi f |v|) at 100 kHz.
    # kT/(2 kappa C) = 2.4453e-9 V^2; at fc_used_hz = 1000 the band is (2/pi)(atan 100 - atan 0.001) = 0.99300,
    # so 2.4282e-9 V^2; with tool_flicker_uv 4.493 uV it is 49.5 uV. The bench reads 52.5: the kit's channel
    # noise lies 14% above 2qI in power here (1.33 against 1.24 uV/rtHz at 100 Hz).
    kappa, c_f = 0.6861, 1.235e-12
    mag_100khz = np.loadtxt(signoff_like / "ac_khz.txt", skiprows=1)[160]
    assert mag_100khz[0] == pytest.approx(1e5, rel=1e-6, abs=0)
    assert 1 / (2 * math.pi * 1e5 * mag_100khz[1]) == pytest.approx(c_f, rel=0.01, abs=0)
    fc_hz = printed["fc_used_hz"]
    band = 2 / math.pi * (math.atan(1e5 / fc_hz) - math.atan(1.0 / fc_hz))
    shot_v2 = 1.380649e-23 * 300.15 / (2 * kappa * c_f) * band
    hand_uv = math.sqrt(shot_v2 + (printed["tool_flicker_uv"] * 1e-6) ** 2) * 1e6
    assert hand_uv == pytest.approx(49.5, abs=0.1)
    assert printed["vn_rms_uv"] == pytest.approx(hand_uv, rel=0.10, abs=0)
    parts = math.hypot(printed["tool_shot_uv"], printed["tool_flicker_uv"])
    assert printed["tool_rms_uv"] == pytest.approx(parts, rel=1e-4, abs=0)
    assert printed["error_db"] == pytest.approx(abs(20 * math.log10(printed["tool_rms_uv"] / printed["vn_rms_uv"])),
                                                abs=1e-3)


def test_a_bench_that_stops_exits_non_zero_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    assert benches.main(["ac"]) == 1
    out = capsys.readouterr()
    assert out.out == "" and "stopped" in out.err and "error" not in out.err.lower()
    assert benches.main(["tran"]) == 2


# ---- The dc bench's transfer figures ---------------------------------------------------------

def unequal_transfer(vo_v=0.3, kappa_n=0.72, kappa_p=0.60):
    vin = vo_v + np.arange(-benches.SWEEP_HALF_V, benches.SWEEP_HALF_V + 1e-12, benches.SWEEP_STEP_V)
    from peak_range import laws
    # The held source takes the pair's current: MN's less MP's (the inverting transconductor).
    return vin, -laws.iout_unequal(vin - vo_v, 1e-10, kappa_n, kappa_p, UT_V) + 3e-12


def test_row_3_from_a_transfer_against_the_unequal_law():
    # A second calculation: the sizing's own 2% sine input of the unequal-kappa law (256 phases, no table).
    from peak_range import sizing
    vin, i_a = unequal_transfer()
    sigmas, notes = benches.transfer_figures(vin, i_a, 0.3)
    assert notes == []
    assert math.sqrt(2) * sigmas["sine"] == pytest.approx(sizing.a2pct_unequal_v(0.72, 0.60, UT_V), rel=1e-3, abs=0)
    # The DC part counts in Equation 8: taking the mean out reads a larger input.
    assert sigmas["sine_mean_removed"] > 1.2 * sigmas["sine"]
    # The uniform and normal inputs' rms lie under the sine's (more of their weight far out).
    assert sigmas["normal"] < sigmas["uniform"] < sigmas["sine"]


def test_a_transfer_file_cut_short_or_garbled_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="wrote no"):
        benches.read_transfer(str(tmp_path))
    vin, i_a = unequal_transfer()
    rows = "\n".join(f"{v:.9g} {i:.9g}" for v, i in zip(vin[:-1], i_a[:-1]))
    (tmp_path / "transfer.txt").write_text("v-sweep i(vhold)\n" + rows + "\n")
    with pytest.raises(benches.BenchError, match="expected 1601 finite rows"):
        benches.read_transfer(str(tmp_path))
    (tmp_path / "transfer.txt").write_text("v-sweep i(vhold)\n0.1 x\n")
    with pytest.raises(benches.BenchError, match="not a table"):
        benches.read_transfer(str(tmp_path))


@pytest.mark.ngspice
def test_the_dc_bench_launches_once_and_agrees_with_the_study(signoff_like, capsys):
    printed = run_bench("dc", capsys)
    measured = {r["corner"]: r for r in study.read_measured("docs/attempts/pick_knee_mp16_x2")}
    assert printed["a2pct_mv"] == pytest.approx(measured["tt_27c"]["a2pct_mv"], rel=0.02, abs=0)


@pytest.mark.ngspice
def test_static_and_dynamic_2pct_inputs_agree_at_tt_27c(signoff_like, capsys):
    # The dc bench (held-output transfer through Equation 8) and the sine bench
    # (coherent FFT of the .tran) measure one figure two ways; at tt 27 C they agree within 5%.
    static = run_bench("dc", capsys)["a2pct_mv"]
    dynamic = run_bench("sine", capsys)["a2pct_mv"]
    assert dynamic == pytest.approx(static, rel=0.05, abs=0)

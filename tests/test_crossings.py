"""The corner crossings: the benches' corner from signoff's environment, the tool's tables, MiM and rails there."""

import math
import os
import tomllib

import numpy as np
import pytest

from peak_range import benches, physics, sizing, spec
from peak_range import characterise as ch
from peak_range.layout import primitives

CROSSINGS = "signoff/gmc_integrator_crossings.toml"
C_MIM_UM = 22.215


# ---- The corner that a bench reads from signoff's environment ------------------------------

def crossing_env(tmp_path, monkeypatch, header_text, corner="ss_m20c_mim_low", process="ss", temp="-20", vdd="0.9"):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(header_text)
    netlist.write_text("*\n")
    for key, value in (("SIGNOFF_HEADER", str(header)), ("SIGNOFF_NETLIST", str(netlist)),
                       ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", corner), ("SIGNOFF_PROCESS", process),
                       ("SIGNOFF_TEMP", temp), ("SIGNOFF_VDD", vdd)):
        monkeypatch.setenv(key, value)


def cap_line(corner: str) -> str:
    return f".include /kit/libs.tech/combined/continuous/parameters_cap_{corner}.spice\n"


@pytest.mark.parametrize("written, passive", [("low", "low"), ("high", "high"), ("nom", "typ")])
def test_a_crossing_reads_its_mim_corner_from_the_header(tmp_path, monkeypatch, written, passive):
    crossing_env(tmp_path, monkeypatch, ".temp -20\n" + cap_line(written) + ".param vdd=0.9\n")
    corner = benches.environment()["corner"]
    assert corner == spec.Corner("ss_m20c_mim_low", "ss", -20.0, 0.9, passive)
    assert benches.tables_corner(corner) == "ss_m20c"


@pytest.mark.parametrize("text, message", [
    (".temp -20\n", "found 0"),
    (cap_line("low") + cap_line("high"), "found 2: high, low"),
    (cap_line("mid"), "unknown MiM corner 'mid'"),
    ("* parameters_cap_low.spice\n", "found 0"),
])
def test_a_header_without_one_known_mim_corner_fails(tmp_path, monkeypatch, text, message):
    crossing_env(tmp_path, monkeypatch, text)
    with pytest.raises(benches.BenchError, match=message):
        benches.environment()


@pytest.mark.parametrize("key", ["SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_a_crossing_needs_its_process_temperature_and_vdd(tmp_path, monkeypatch, key):
    crossing_env(tmp_path, monkeypatch, cap_line("low"))
    monkeypatch.delenv(key)
    with pytest.raises(benches.BenchError, match=f"not one of the process data's .*{key}"):
        benches.environment()


@pytest.mark.parametrize("key, text", [("SIGNOFF_TEMP", "cold"), ("SIGNOFF_VDD", "nan")])
def test_a_garbled_number_fails(tmp_path, monkeypatch, key, text):
    crossing_env(tmp_path, monkeypatch, cap_line("low"))
    monkeypatch.setenv(key, text)
    with pytest.raises(benches.BenchError, match=key):
        benches.environment()


@pytest.mark.parametrize("process, temp", [("ss", "-19.5"), ("ss", "0"), ("tf", "-20")])
def test_a_process_and_temperature_without_tables_fail(tmp_path, monkeypatch, process, temp):
    crossing_env(tmp_path, monkeypatch, cap_line("low"), process=process, temp=temp)
    with pytest.raises(benches.BenchError, match=f"no tables at {process} and {float(temp):g} C"):
        benches.environment()


@pytest.mark.parametrize("corner", [spec.Corner("ss_85c_hot", "ss", 85.5, 1.0, "high"),
                                    spec.Corner("tf_27c", "tf", 27.0, 1.0, "typ")])
def test_the_tool_refuses_a_corner_without_tables_before_reading_any(tmp_path, corner):
    with pytest.raises(benches.BenchError, match="no tables at"):
        benches.Tool(corner, data_folder=str(tmp_path))


def test_a_locked_corner_keeps_its_own_and_takes_signoffs_vdd(tmp_path, monkeypatch):
    crossing_env(tmp_path, monkeypatch, ".temp 85\n", corner="fs_85c", process="fs", temp="85", vdd="0.9")
    assert benches.environment()["corner"] == spec.Corner("fs_85c", "fs", 85.0, 0.9, "typ")


# ---- The crossings' configuration ----------------------------------------------------------

def test_the_crossings_are_the_fifteen_asked_for():
    with open(CROSSINGS, "rb") as stream:
        config = tomllib.load(stream)
    assert "signoff/gmc_integrator.limits.toml" in config["include"]
    found = {(c["process"], float(c["temp"]), float(c["vdd"]), c.get("cap", "typ")) for c in config["corner"]}
    other = {"ss": "low", "ff": "high"}
    asked = {(p, t, 1.0, other[p]) for p in ("ss", "ff") for t in (-20.0, 85.0)}
    asked |= {(p, t, 1.0, mim) for p in ("sf", "fs") for t in (-20.0, 85.0) for mim in ("high", "low")}
    asked |= {("ss", -20.0, 0.9, "high"), ("ff", 85.0, 0.9, "low"), ("fs", 85.0, 0.9, "typ")}
    assert len(config["corner"]) == 15 and found == asked
    locked = {(c.process, c.temp_c, c.vdd_v, c.passive) for c in spec.corners()}
    assert not found & locked
    for c in config["corner"]:
        assert c.get("res", "typ") == c.get("cap", "typ")
        corner = spec.Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"]), c.get("cap", "typ"))
        assert benches.tables_corner(corner) == f"{c['process']}_{'m20c' if c['temp'] < 0 else '85c'}"


# ---- predict_at's MiM corner and rails, on a synthetic pair ---------------------------------

def ekv_table(name):
    """Weak-inversion currents whose threshold rises 0.2 V a volt of reverse body bias."""
    vgs = ch.VG[0] + ch.VG[2] * np.arange(int(round((ch.VG[1] - ch.VG[0]) / ch.VG[2])) + 1)
    vds = ch.VD[0] + ch.VD[2] * np.arange(int(round((ch.VD[1] - ch.VD[0]) / ch.VD[2])) + 1)
    ut = physics.ut(physics.kelvin(-20.0))
    rows = [np.log(1e-7 * np.log1p(np.exp(0.7 * (vgs - 0.45 - 0.2 * vsb) / (2 * ut))) ** 2 + 1e-15)
            for vsb in ch.VSB_V]
    factor = (1 - np.exp(-vds / ut)) / (1 - math.exp(-ch.VDS_SAT_V / ut))
    return sizing.DeviceTable(vgs, np.array(ch.VSB_V), np.array(rows), vds, factor, 1e-15, 1e-16, name)


FIXED_WELL = {"tie": "fixed_well", "ln": 20.0, "lp": 4.0, "wn": 0.42, "wp": 4.0}


@pytest.fixture(scope="module")
def pair():
    tables = {("ss_m20c", "nfet", 0.42, 20.0): ekv_table("n"), ("ss_m20c", "pfet", 4.0, 4.0): ekv_table("p")}
    return tables, sizing.load_flicker("data/flicker.csv")


def test_predict_at_puts_the_fixed_well_at_its_vdd(pair):
    tables, flicker = pair
    n, p = tables[("ss_m20c", "nfet", 0.42, 20.0)], tables[("ss_m20c", "pfet", 4.0, 4.0)]
    low = sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5, vdd_v=0.9)
    usual = sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5)
    # By hand: VN 0, VP 0.5 V and VNW 0.9 V, so MP's Vsb is 0.4 V and its threshold 0.53 V against MN's 0.45 V.
    # Equal currents want Vo - 0.45 = (0.5 - Vo) - 0.53: Vo = 0.21 V. With the well at 1.0 V, 0.20 V.
    assert low["vo_v"] == pytest.approx(0.21, abs=1e-3)
    assert usual["vo_v"] == pytest.approx(0.20, abs=1e-3)
    vo = low["vo_v"]
    i_n = float(n.current(vo, vo, 0.0))
    assert float(p.current(0.5 - vo, 0.5 - vo, 0.9 - 0.5)) == pytest.approx(i_n, rel=1e-4)
    # the well at 1.0 V raises MP's threshold 20 mV more: its current falls by exp(-0.7 x 20 mV/Ut), 0.53
    ut = physics.ut(physics.kelvin(-20.0))
    assert float(p.current(0.5 - vo, 0.5 - vo, 1.0 - 0.5)) == pytest.approx(i_n * math.exp(-0.7 * 0.02 / ut), rel=0.02)
    assert low["isum_a"] == pytest.approx(2 * i_n, rel=1e-9)


def test_the_tables_reach_less_far_past_a_lower_well(pair):
    # the tables stop 0.4 V forward: VP may pass the well at vdd by 0.4 V and no more
    tables, _ = pair
    n, p = tables[("ss_m20c", "nfet", 0.42, 20.0)], tables[("ss_m20c", "pfet", 4.0, 4.0)]
    spans_v = np.array([1.29, 1.31, 1.39, 1.41])
    assert list(sizing.spans_inside("fixed_well", spans_v, n, p, 0.9)[0]) == [True, False, False, False]
    assert list(sizing.spans_inside("fixed_well", spans_v, n, p)[0]) == [True, True, True, False]


def test_predict_at_puts_the_crossings_mim_in_ctot(pair):
    tables, flicker = pair
    own = sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5)
    high = sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5, passive="high")
    low = sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5, passive="low")
    assert high == own
    mim = {c: primitives.mim_capacitance_f(C_MIM_UM, C_MIM_UM, c) for c in ("high", "low")}
    assert high["ctot_f"] - low["ctot_f"] == pytest.approx(mim["high"] - mim["low"], rel=1e-9)
    assert high["ctot_f"] > low["ctot_f"] and high["fc_hz"] < low["fc_hz"]
    assert high["fc_hz"] / low["fc_hz"] == pytest.approx(low["ctot_f"] / high["ctot_f"], rel=1e-12)
    assert high["isum_a"] == low["isum_a"]
    with pytest.raises(ValueError, match="mid"):
        sizing.predict_at(FIXED_WELL, tables, flicker, C_MIM_UM, "ss_m20c", 0.5, passive="mid")


# ---- The tool at a crossing, on the characterisation -----------------------------------------

@pytest.fixture(scope="module")
def data_folder(characterised):
    return os.path.dirname(characterised)


def tool(data_folder, name, process, temp_c, passive, vdd_v=1.0):
    return benches.Tool(spec.Corner(name, process, temp_c, vdd_v, passive), data_folder=data_folder)


@pytest.mark.ngspice
@pytest.mark.parametrize("process, temp_c", [("sf", -20.0), ("fs", 85.0)])
def test_a_crossing_reads_its_tables_and_its_own_mim(data_folder, process, temp_c):
    name = f"{process}_{'m20c' if temp_c < 0 else '85c'}"
    high = tool(data_folder, name + "_mim_high", process, temp_c, "high")
    low = tool(data_folder, name + "_mim_low", process, temp_c, "low")
    own = benches.Tool(name, data_folder=data_folder)
    assert high.tables_corner == low.tables_corner == name
    at_high, at_low, at_own = high.at(0.6), low.at(0.6), own.at(0.6)
    assert at_high["isum_a"] == at_low["isum_a"] == at_own["isum_a"]
    assert at_high["ctot_f"] > at_own["ctot_f"] > at_low["ctot_f"]
    assert at_high["fc_hz"] < at_own["fc_hz"] < at_low["fc_hz"]
    assert at_high["fc_hz"] / at_low["fc_hz"] == pytest.approx(at_low["ctot_f"] / at_high["ctot_f"], rel=1e-12)
    # the other process at the same temperature reads other tables
    other = benches.Tool(f"{'fs' if process == 'sf' else 'sf'}{name[2:]}", data_folder=data_folder)
    assert other.at(0.6)["isum_a"] != at_own["isum_a"]


@pytest.mark.ngspice
def test_a_low_supply_crossing_reads_its_tables_at_its_vdd(data_folder):
    crossing = tool(data_folder, "ss_m20c_0v9", "ss", -20.0, "high", vdd_v=0.9)
    own = benches.Tool("ss_m20c", data_folder=data_folder)
    assert crossing.tables_corner == "ss_m20c"
    assert crossing.at(0.6) == sizing.predict_at(own.candidate, own.tables, own.flicker, own.c_mim_um, "ss_m20c",
                                                 0.6, vdd_v=0.9)
    assert crossing.span_for_1khz() == own.span_for_1khz()

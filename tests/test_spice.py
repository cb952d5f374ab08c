"""The ngspice runner and the reduced model set, against the kit's whole library."""

import pytest

from peak_range.layout import primitives

from peak_range import spice

DEVICES = """vg g 0 0.25
vd d 0 0.5
vb b 0 -0.3
vmn dn d 0
xn dn g 0 b sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1
vmp dpp dp 0
xp dpp gp 0 bp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
.control
set num_threads=1
op
print i(vmn) i(vmp)
.endc
.end
"""


MIM = """xc a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
va a 0 dc 0 ac 1
"""
CONTROL = """.control
set num_threads=1
op
print i(vmn) i(vmp)
ac lin 1 1k 1k
let c_f = -imag(i(va))/(2*pi*1k)
print c_f
.endc
.end
"""


def test_reduced_models_equal_the_kits_whole_library(tmp_path):
    # fs is the section whose header the design review doubts (finding 8); its r+c are typical.
    devices = DEVICES.split(".control")[0]
    models = spice.kit_models("fs", str(tmp_path), cap="typical")
    reduced = spice.run(f"* reduced\n.include \"{models}\"\n.temp 85\n" + devices + MIM + CONTROL,
                        str(tmp_path / "a"))
    whole = spice.run(f"* whole\n.lib \"{spice.kit_library()}\" fs\n.temp 85\n" + devices + MIM + CONTROL,
                      str(tmp_path / "b"))
    for name in ("i(vmn)", "i(vmp)", "c_f"):
        assert reduced.value(name) == pytest.approx(whole.value(name), rel=1e-9)
        assert abs(reduced.value(name)) > 1e-15
    assert reduced.value("c_f") == pytest.approx(1.000314e-12, rel=1e-5)


def test_high_capacitor_corner_matches_the_sizings_expression(tmp_path):
    models = spice.kit_models("ss", str(tmp_path), cap="high")
    devices = DEVICES.split(".control")[0]
    high = spice.run(f"* high\n.include \"{models}\"\n" + devices + MIM + CONTROL, str(tmp_path / "c"))
    assert high.value("c_f") == pytest.approx(primitives.mim_capacitance_f(22.2, 22.2, "high"), rel=1e-4)


def test_unknown_process_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.kit_models("nokit", str(tmp_path))


def test_a_failed_run_raises(tmp_path):
    deck = "* broken\nx1 a 0 no_such_subckt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, str(tmp_path))


def test_a_missing_or_non_finite_value_raises(tmp_path):
    run = spice.Run(str(tmp_path), "", {"x": float("nan"), "y": 1.0})
    assert run.value("y") == 1.0
    with pytest.raises(spice.SpiceError, match="not finite"):
        run.value("x")
    with pytest.raises(spice.SpiceError, match="no value"):
        run.value("z")


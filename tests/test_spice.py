"""The ngspice runner and the model set: the combined library's sections as signoff loads them."""

import pytest

from peak_range.layout import primitives

from peak_range import spice

# Three bias points of each lvt device in one deck: weak inversion, near threshold, strong.
DEVICES = """vb b 0 -0.3
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1
vg g 0 0.25
vd d 0 0.5
vmn dn d 0
xn dn g 0 b sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1
vmp dpp dp 0
xp dpp gp 0 bp sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 nf=1
xc a 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1
va a 0 dc 0 ac 1
.option gmin=1e-16
.control
set num_threads=1
foreach vgs 0.15 0.4 0.9
  alter vg dc=$vgs
  op
  let in = abs(i(vmn))
  let ip = abs(i(vmp))
  echo "in_$vgs = $&in"
  echo "ip_$vgs = $&ip"
end
ac lin 1 1k 1k
let c_f = -imag(i(va))/(2*pi*1k)
print c_f
.endc
.end
"""
POINTS = ("in_0.15", "in_0.4", "in_0.9", "ip_0.15", "ip_0.4", "ip_0.9", "c_f")


@pytest.mark.ngspice
@pytest.mark.parametrize("process,temp_c", [("tt", 27), ("fs", 85)])
def test_written_section_equals_the_kits_lib_call(tmp_path, process, temp_c):
    # The written models file against ngspice's own `.lib LIBRARY SECTION`: drain current of each lvt
    # device at three bias points to 0.1%, and the MiM.
    models = spice.write_models(str(tmp_path), process)
    written = spice.run(f"* written\n.include \"{models}\"\n.temp {temp_c}\n" + DEVICES, str(tmp_path / "a"))
    called = spice.run(f"* lib\n.lib \"{spice.combined_library()}\" {process}\n.temp {temp_c}\n" + DEVICES,
                       str(tmp_path / "b"))
    for name in POINTS:
        assert written.value(name) == pytest.approx(called.value(name), rel=1e-3, abs=0), name
        assert written.value(name) > 1e-15
    # Strong inversion carries far more than weak: the points are not all one.
    assert written.value("in_0.9") > 100 * written.value("in_0.15")


@pytest.mark.ngspice
@pytest.mark.parametrize("process,passive", [("ss", "high"), ("ff", "low")])
def test_passive_corner_is_swapped_in_and_matches_the_mim_expression(tmp_path, process, passive):
    swapped = spice.run("* swapped\n.include \"{}\"\n".format(spice.write_models(str(tmp_path), process, passive))
                        + DEVICES, str(tmp_path / "a"))
    typical = spice.run("* typical\n.include \"{}\"\n".format(spice.write_models(str(tmp_path), process))
                        + DEVICES, str(tmp_path / "b"))
    assert swapped.value("c_f") == pytest.approx(primitives.mim_capacitance_f(22.2, 22.2, passive), rel=1e-4, abs=0)
    assert typical.value("c_f") == pytest.approx(primitives.mim_capacitance_f(22.2, 22.2), rel=1e-4, abs=0)
    # About 12% apart (parameters_cap_high/low.spice): a swap that did not happen would show.
    assert abs(swapped.value("c_f") / typical.value("c_f") - 1) > 0.10


def test_mim_expression_by_hand():
    # parameters_cap_high.spice: ca 2e-15 + 2.3e-16, dw 1.5e-7 + 9.5e-8 m.
    ca, dw = spice.mim_constants("high")
    assert ca == pytest.approx(2.23e-15, rel=1e-9, abs=0)
    assert dw == pytest.approx(0.245, rel=1e-9)
    assert primitives.mim_capacitance_f(10.0, 20.0, "high") == pytest.approx(2.23e-15 * 10.245 * 20.245, abs=0)


def test_section_lines_write_out_called_sections_with_whole_paths():
    lines = spice.section_lines("tt")
    includes = [line for line in lines if line.startswith(".include ")]
    assert any(line.endswith("continuous/models_fet.spice") for line in includes)
    assert all(line.split()[1].startswith("/") for line in includes)
    mm = spice.model_lines("tt", mismatch=True)
    assert any("MC_MM_SWITCH=1" in line.replace(" ", "") for line in mm)


def test_unknown_process_section_or_passive_corner_is_refused(tmp_path):
    with pytest.raises(spice.SpiceError, match="unknown process"):
        spice.write_models(str(tmp_path), "nokit")
    with pytest.raises(spice.SpiceError, match="unknown passive corner"):
        spice.write_models(str(tmp_path), "tt", "nominal")
    with pytest.raises(spice.SpiceError, match="no section"):
        spice.section_lines("nokit")


def test_a_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters_cap_nom.spice"
    path.write_text(".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(spice.SpiceError, match="no corner expression"):
        spice._param_value(str(path), "sw_cap_mim_ca")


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

"""Each layout primitive draws what it is asked, and refuses bad input.

Hand calculations are in the comments; rule values are rules.py's.
"""

import json
import math

import klayout.db as db
import pytest

from peak_range.layout import gmc_integrator, layers, primitives as p
from peak_range.layout.gmc_integrator import DesignError

DESIGN = "design/gmc_integrator.json"


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def new_layout():
    layout = db.Layout()
    layout.dbu = p.DBU_UM
    return layout


@pytest.mark.parametrize("kind", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("w_um,l_um,fingers", [(1.0, 4.0, 1), (0.42, 8.0, 1), (0.5, 0.35, 3)])
def test_mos_gates_have_the_asked_width_and_length(kind, w_um, l_um, fingers):
    layout = new_layout()
    drawn = p.mos(layout, kind, w_um, l_um, fingers)
    gates = (region(layout, drawn.cell, layers.POLY) & region(layout, drawn.cell, layers.DIFF)).merged()
    boxes = sorted((g.bbox() for g in gates.each()), key=lambda b: b.left)
    assert len(boxes) == fingers
    for gate in boxes:
        assert gate.width() == round(l_um * 1000)   # channel length along x
        assert gate.height() == round(w_um * 1000)  # finger width along y


def test_mos_contact_counts_match_a_hand_count():
    # W = 1 um: room 1 - 2*0.04 = 0.92 um; (0.92 - 0.17)/0.36 = 2.08, so 3 licons a column.
    # One finger has a source and a drain column: 6 licons on diff.
    # Gate bar 4 um: room 4 - 2*0.08 = 3.84 um; (3.84 - 0.17)/0.36 = 10.2, so 11 on poly.
    layout = new_layout()
    drawn = p.mos(layout, "nfet_01v8_lvt", 1.0, 4.0, 1)
    licon = region(layout, drawn.cell, layers.LICON)
    on_diff = licon & region(layout, drawn.cell, layers.DIFF)
    on_poly = licon & region(layout, drawn.cell, layers.POLY)
    assert on_diff.count() == 6
    assert on_poly.count() == 11
    assert region(layout, drawn.cell, layers.MCON).count() == 6 + 11
    # W = 0.42 um: room 0.34 um, one licon a column; three fingers have four columns.
    layout = new_layout()
    drawn = p.mos(layout, "pfet_01v8_lvt", 0.42, 0.5, 3)
    on_diff = region(layout, drawn.cell, layers.LICON) & region(layout, drawn.cell, layers.DIFF)
    assert on_diff.count() == 4


def test_pfet_has_its_well_and_nfet_has_none():
    layout = new_layout()
    nfet = p.mos(layout, "nfet_01v8_lvt", 1.0, 4.0, 1)
    pfet = p.mos(layout, "pfet_01v8_lvt", 1.0, 4.0, 1)
    assert region(layout, nfet.cell, layers.NWELL).is_empty()
    well = region(layout, pfet.cell, layers.NWELL)
    diff = region(layout, pfet.cell, layers.DIFF)
    assert (diff - well).is_empty()
    for cell, implant in ((nfet.cell, layers.NSDM), (pfet.cell, layers.PSDM)):
        assert (region(layout, cell, layers.DIFF) - region(layout, cell, implant)).is_empty()
        assert (region(layout, cell, layers.DIFF) - region(layout, cell, layers.LVTN)).is_empty()


def test_mim_area_and_capacitance_against_a_hand_calculation():
    # The combined library's expression at tt: wc = 22.2 + 0.15 = 22.35 um (sw_cap_mim_dw 0.15 um);
    # 2.00 fF/um2 * 22.35^2 = 999.045 fF, no edge term (tests/test_spice.py holds it against ngspice).
    layout = new_layout()
    drawn = p.mimcap(layout, 22.2, 22.2)
    capm = region(layout, drawn.cell, layers.CAPM)
    assert capm.area() * 1e-6 == pytest.approx(22.2 * 22.2, rel=1e-9)
    assert p.mim_capacitance_f(22.2, 22.2) == pytest.approx(999.045e-15, rel=1e-6, abs=0)
    # A MiM of half the area has about half the capacitance: a factor of 2 shows.
    half = p.mim_capacitance_f(22.2, 11.1)
    assert half / p.mim_capacitance_f(22.2, 22.2) == pytest.approx(0.5, abs=0.01)
    # Via3 array: room 22.2 - 2*0.14 = 21.92 um; (21.92 - 0.2)/0.4 = 54.3, so 55 a side.
    via3 = region(layout, drawn.cell, layers.VIA3)
    assert via3.count() == 55 * 55
    assert (via3 - capm).is_empty()
    # met3 encloses capm (capm.3), met4 covers the via3 array.
    assert (capm - region(layout, drawn.cell, layers.MET3)).is_empty()
    assert (via3 - region(layout, drawn.cell, layers.MET4)).is_empty()


@pytest.mark.parametrize("kind", ["p+", "n+"])
def test_guard_ring_is_closed_with_contacts_all_round(kind):
    layout = new_layout()
    inner = db.Box(0, 0, 5000, 3000)
    drawn = p.guard_ring(layout, inner, kind)
    tap = region(layout, drawn.cell, layers.TAP).merged()
    assert tap.count() == 1
    holes = tap.holes()
    assert holes.count() == 1 and holes.bbox() == inner
    for spec in (layers.LI, layers.MET1):
        metal = region(layout, drawn.cell, spec).merged()
        assert metal.count() == 1 and metal.holes().count() == 1
    licon = region(layout, drawn.cell, layers.LICON)
    assert (licon - tap).is_empty()
    # Rows on all four sides: some licon near each side of the ring.
    outer = tap.bbox()
    for side in (db.Box(outer.left, outer.bottom, outer.right, 0),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, outer.bottom, 0, outer.top),
                 db.Box(inner.right, outer.bottom, outer.right, outer.top)):
        assert not (licon & db.Region(side)).is_empty()
    implant = layers.PSDM if kind == "p+" else layers.NSDM
    assert (tap - region(layout, drawn.cell, implant)).is_empty()
    well = region(layout, drawn.cell, layers.NWELL)
    assert well.is_empty() == (kind == "p+")


@pytest.mark.parametrize("call,message", [
    (lambda l: p.mos(l, "nfet_01v8_lvt", 0, 4.0), "positive"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", -1.0, 4.0), "positive"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0, 0), "positive"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0, -4.0), "positive"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", float("nan"), 4.0), "positive"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", "wide", 4.0), "number"),
    (lambda l: p.mos(l, "pfet_01v8_lvt", 0.42, 0.345), "model bins"),
    (lambda l: p.mos(l, "pfet_01v8_lvt", 0.42, 0.30), "model bins"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 0.415, 4.0), "model bins"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0, 4.0, 0), "fingers"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0, 4.0, 1.5), "fingers"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0001, 4.0), "grid"),
    (lambda l: p.mos(l, "nfet_01v8", 1.0, 4.0), "unknown MOS kind"),
    (lambda l: p.mos(l, "nfet_01v8_lvt", 1.0, 4.0, kit="nokit"), "unknown kit"),
    (lambda l: p.mimcap(l, 0, 10.0), "positive"),
    (lambda l: p.mimcap(l, 10.0, -1.0), "positive"),
    (lambda l: p.mimcap(l, 0.995, 10.0), "capm.1"),
    (lambda l: p.mimcap(l, 10.0, 10.0, kit="nokit"), "unknown kit"),
    (lambda l: p.guard_ring(l, db.Box(0, 0, 1000, 1000), "x+"), "unknown ring kind"),
    (lambda l: p.guard_ring(l, db.Box(), "p+"), "positive size"),
    (lambda l: p.guard_ring(l, db.Box(0, 0, 1000, 1000), "p+", kit="nokit"), "unknown kit"),
])
def test_bad_input_is_refused_clearly(call, message):
    with pytest.raises(ValueError, match=message):
        call(new_layout())


def test_smallest_legal_sizes_are_drawn():
    # Just inside each bin edge: these must draw, so the refusals above are at the edge.
    layout = new_layout()
    p.mos(layout, "pfet_01v8_lvt", 0.42, 0.35)
    p.mos(layout, "nfet_01v8_lvt", 0.42, 0.15)
    p.mimcap(layout, 1.0, 1.0)


def design():
    with open(DESIGN, encoding="utf-8") as stream:
        return json.load(stream)


def test_block_has_six_port_labels_on_metal_in_the_top_cell():
    layout = gmc_integrator.draw(design())
    top = layout.cell("gmc_integrator")
    assert [c.name for c in layout.top_cells()] == ["gmc_integrator"]
    found = {}
    for conductor, label_layer in layers.LABEL_OF.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        metal = region(layout, top, conductor)
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            point = db.Box(text.trans.disp, text.trans.disp).enlarged(1, 1)
            assert not (metal & db.Region(point)).is_empty(), f"{text.string} is not on its metal"
            found[text.string] = conductor
    assert sorted(found) == sorted(gmc_integrator.PORTS)


def test_area_is_the_bounding_box_by_hand():
    # Two boxes, 10 x 5 um at the origin and 5 x 20 um at (20, 10) um: the bounding box is
    # 25 x 30 = 750 um2; the shapes themselves cover 150 um2, so a sum of shapes would show.
    layout = new_layout()
    cell = layout.create_cell("TWO_BOXES")
    met1 = layout.layer(*layers.MET1)
    cell.shapes(met1).insert(db.DBox(0.0, 0.0, 10.0, 5.0))
    cell.shapes(met1).insert(db.DBox(20.0, 10.0, 25.0, 30.0))
    assert gmc_integrator.area_um2(layout, "TWO_BOXES") == pytest.approx(750.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("side", ["w_um", "l_um"])
def test_block_area_grows_with_the_mim_by_a_strip_of_the_block(side):
    # The MiM sits at the block's left edge and sets its height: 10 um more MiM width (x) adds a
    # 10 um strip the block's height tall; 10 um more MiM length (y), a strip the block's width wide.
    record = design()
    layout = gmc_integrator.draw(record)
    box = layout.cell("gmc_integrator").dbbox()
    area = gmc_integrator.area_um2(layout, "gmc_integrator")
    record["ci"][side] += 10.0
    grown = gmc_integrator.area_um2(gmc_integrator.draw(record), "gmc_integrator")
    strip = 10.0 * (box.height() if side == "w_um" else box.width())
    assert grown - area == pytest.approx(strip, rel=1e-9, abs=0)


def test_block_area_is_under_the_specifications_limit():
    area = gmc_integrator.area_um2(gmc_integrator.draw(design()), "gmc_integrator")
    assert 0 < area < 3000.0


@pytest.mark.parametrize("edit,message", [
    (lambda d: d.update(body_tie="floating"), "unknown body tie"),
    (lambda d: d.pop("mn"), "no 'mn'"),
    (lambda d: d["mp"].pop("l_um"), "no 'l_um'"),
    (lambda d: d["mn"].update(model="sky130_fd_pr__pfet_01v8_lvt"), "is not"),
    (lambda d: d.update(kit="nokit"), "unknown kit"),
    (lambda d: d["mp"].update(l_um=0.3), "model bins"),
    (lambda d: d["ci"].update(model="ideal_capacitor"), "is not"),
])
def test_bad_design_record_is_refused(edit, message):
    record = design()
    edit(record)
    with pytest.raises(ValueError, match=message):
        gmc_integrator.draw(record)


def test_missing_and_garbled_design_record_fail(tmp_path):
    with pytest.raises(DesignError, match="no design record"):
        gmc_integrator.read_design(str(tmp_path / "none.json"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cell": "gmc_integrator", "mn": ')
    with pytest.raises(DesignError, match="not JSON"):
        gmc_integrator.read_design(str(garbled))


def test_block_passes_the_guard_ring_check(tmp_path):
    from peak_range.layout import check
    path = str(tmp_path / "gmc_integrator.gds")
    gmc_integrator.write(design(), path)
    lines, passed = check.check(path)
    assert passed, lines
    assert sum(" in p+ ring " in line for line in lines) == 1
    assert sum(" in n+ ring " in line for line in lines) == 1


@pytest.mark.parametrize("kind", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
@pytest.mark.parametrize("w_um,l_um,fingers", [(0.42, 0.35, 1), (0.42, 0.35, 2), (4.0, 20.0, 8)])
def test_gate_bar_starts_at_the_diffusions_left_edge(kind, w_um, l_um, fingers):
    # Devices placed with their diffusions left-aligned then share a column for IN's straight wire
    # (0.32 um), whatever their fingers and L.
    layout = new_layout()
    drawn = p.mos(layout, kind, w_um, l_um, fingers)
    gate = drawn.terminals["G"].box
    assert gate.left == region(layout, drawn.cell, layers.DIFF).bbox().left
    assert gate.width() >= round(gmc_integrator.WIRE_UM * 1000)


def with_devices(mn, mp):
    record = design()
    for name, (w_um, fingers, l_um) in (("mn", mn), ("mp", mp)):
        record[name].update(finger_w_um=w_um, fingers=fingers, l_um=l_um)
    return record


def gate_via_count(kind, w_um, fingers, l_um):
    layout = new_layout()
    drawn = p.mos(layout, kind, w_um, l_um, fingers)
    return region(layout, drawn.cell, layers.VIA).inside(db.Region(drawn.terminals["G"].box)).count()


@pytest.mark.parametrize("mn,mp", [
    ((0.42, 2, 0.35), (0.42, 1, 0.35)),  # refused before: the gate bars overlapped 0.19 um
    ((4.0, 4, 20.0), (0.42, 1, 0.35)),
    ((0.42, 1, 0.35), (4.0, 8, 2.0)),
])
def test_in_joins_both_gates_whatever_the_fingers(tmp_path, mn, mp):
    # IN's met2 piece (the one under its label) holds every gate via of both devices, and no other.
    from peak_range.layout import check
    record = with_devices(mn, mp)
    path = str(tmp_path / "gmc_integrator.gds")
    layout = gmc_integrator.write(record, path)
    top = layout.cell("gmc_integrator")
    label_index = layout.find_layer(*layers.LABEL_OF[layers.MET2])
    at = next(s.text.trans.disp for s in top.shapes(label_index).each(db.Shapes.STexts) if s.text.string == "IN")
    met2 = region(layout, top, layers.MET2).merged()
    piece = met2.interacting(db.Region(db.Box(at, at).enlarged(1, 1)))
    vias = region(layout, top, layers.VIA).inside(piece).count()
    assert vias == gate_via_count("nfet_01v8_lvt", *mn) + gate_via_count("pfet_01v8_lvt", *mp)
    lines, passed = check.check(path)
    assert passed, lines


def block_box(mn, mp):
    layout = gmc_integrator.draw(with_devices(mn, mp))
    return layout.cell("gmc_integrator").dbbox()


def test_block_width_grows_by_each_mp_finger_and_its_length():
    # With MP the longer device, one more finger adds its L and one source or drain (0.29 um) to the
    # block's width; 1 um more L adds 1 um a finger. The height stays the MiM's: fingers up to 4 um
    # wide fit beside it.
    small_mn = (0.42, 1, 0.35)
    base = block_box(small_mn, (4.0, 4, 2.0))
    one_more = block_box(small_mn, (4.0, 5, 2.0))
    longer = block_box(small_mn, (4.0, 4, 3.0))
    assert one_more.width() - base.width() == pytest.approx(2.0 + p.SD_LEN_UM, abs=1e-9)
    assert longer.width() - base.width() == pytest.approx(4 * 1.0, abs=1e-9)
    assert one_more.height() == pytest.approx(base.height(), abs=1e-9)
    assert longer.height() == pytest.approx(base.height(), abs=1e-9)

"""Layout of gmc_integrator from its design record (design/gmc_integrator.json).

Architecture, section 6 (Layout): MP in its n-well and n+ ring above MN in
its p+ ring, the MiM to their left. IN joins the gates on met2, OUT joins the
drains on met2 and climbs to met4 to reach the MiM's top plate, VP and VN
leave the sources on met2, VNW is the n+ ring and VSUB the p+ ring with the
MiM's bottom plate (met3) strapped to it. Each port has a text label on metal
in the top cell.
"""

from __future__ import annotations

import json
import math

import klayout.db as db

from peak_range.layout import layers
from peak_range.layout import primitives as p
from peak_range.layout import rules as r

PORTS = ("IN", "OUT", "VP", "VN", "VNW", "VSUB")
BODY_TIES = ("source", "fixed_well", "centred", "well_knee")
MODEL_PREFIX = "sky130_fd_pr__"
KIND_OF_MODEL = {MODEL_PREFIX + "nfet_01v8_lvt": "nfet_01v8_lvt",
                 MODEL_PREFIX + "pfet_01v8_lvt": "pfet_01v8_lvt"}
MIM_MODEL = MODEL_PREFIX + "cap_mim_m3_1"

# Placement choices of this block, um.
MIM_TO_TRUNK_UM = 2.0    # OUT's met3 landing clear of the MiM (capm.11 asks 1.34 in Magic)
TRUNK_TO_RING_UM = 1.0   # OUT's met2 trunk to the rings
RING_TO_WELL_UM = 1.0    # p+ ring of MN to MP's n-well (difftap.11 asks 0.13)
WIRE_UM = 0.32           # met2 wires: m2.1 width 0.14, drawn wide enough to hold a via
LANDING_UM = 0.60        # met2 length of a port's end beyond its ring


class DesignError(ValueError):
    """The design record cannot be drawn."""


def read_design(path: str) -> dict:
    try:
        with open(path, encoding="utf-8") as stream:
            design = json.load(stream)
    except FileNotFoundError:
        raise DesignError(f"no design record at {path}") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"design record {path} is not JSON: {error}") from None
    check_design(design)
    return design


def check_design(design: dict) -> None:
    if not isinstance(design, dict):
        raise DesignError("design record must be a JSON object")
    for key in ("cell", "kit", "body_tie", "mn", "mp", "ci"):
        if key not in design:
            raise DesignError(f"design record has no {key!r}")
    p.check_kit(design["kit"])
    if design["body_tie"] not in BODY_TIES:
        raise DesignError(f"unknown body tie {design['body_tie']!r}: one of {', '.join(BODY_TIES)}")
    for name, want in (("mn", "nfet_01v8_lvt"), ("mp", "pfet_01v8_lvt")):
        device = design[name]
        for key in ("model", "finger_w_um", "l_um", "fingers"):
            if key not in device:
                raise DesignError(f"design record {name} has no {key!r}")
        if KIND_OF_MODEL.get(device["model"]) != want:
            raise DesignError(f"{name} model {device['model']!r} is not {MODEL_PREFIX}{want}")
        bins = r.MODEL_BINS_UM[want]
        for key, lo, hi in (("finger_w_um", bins["w_min"], bins["w_max"]), ("l_um", bins["l_min"], bins["l_max"])):
            value = device[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DesignError(f"{name} {key} must be a number of um, got {value!r}")
            if not lo - 1e-9 <= value <= hi + 1e-9:
                raise DesignError(f"{name} {key} = {value} is outside the kit's model bins of {want} "
                                  f"({lo} to {hi} um)")
        fingers = device["fingers"]
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise DesignError(f"{name} fingers must be a whole number of at least 1, got {fingers!r}")
    for key in ("model", "w_um", "l_um"):
        if key not in design["ci"]:
            raise DesignError(f"design record ci has no {key!r}")
    if design["ci"]["model"] != MIM_MODEL:
        raise DesignError(f"ci model {design['ci']['model']!r} is not {MIM_MODEL}")


def place(top: db.Cell, drawn: p.Drawn, trans: db.Trans) -> dict[str, db.Box]:
    """Instantiate a drawn cell and return its terminals and core in top coordinates."""
    top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    placed = {name: term.box.transformed(trans) for name, term in drawn.terminals.items()}
    placed["core"] = drawn.core.transformed(trans)
    return placed


def wire(layout: db.Layout, top: db.Cell, spec, a: db.Box) -> db.Box:
    top.shapes(layout.layer(*spec)).insert(a)
    return a


def label(layout: db.Layout, top: db.Cell, conductor: tuple[int, int], text: str, at: db.Point) -> None:
    top.shapes(layout.layer(*layers.LABEL_OF[conductor])).insert(db.Text(text, db.Trans(at)))


def draw(design: dict) -> db.Layout:
    """Draw the block into a new layout (dbu 1 nm) whose only top cell is design['cell']."""
    check_design(design)
    layout = db.Layout()
    layout.dbu = p.DBU_UM
    top = layout.create_cell(design["cell"])
    nm = p.nm
    mn_rec, mp_rec, ci_rec = design["mn"], design["mp"], design["ci"]

    mim = p.mimcap(layout, ci_rec["w_um"], ci_rec["l_um"], name="gmc_mim")
    mim_at = place(top, mim, db.Trans(0, 0))
    mn = p.mos(layout, "nfet_01v8_lvt", mn_rec["finger_w_um"], mn_rec["l_um"], mn_rec["fingers"],
               name="gmc_mn")
    mp = p.mos(layout, "pfet_01v8_lvt", mp_rec["finger_w_um"], mp_rec["l_um"], mp_rec["fingers"],
               name="gmc_mp")

    clearance = nm(p.RING_CLEARANCE_UM)
    tap = nm(p.TAP_W_UM)
    ring_gap = clearance + tap  # core edge to ring outer edge
    trunk_x = mim_at["bottom"].right + nm(MIM_TO_TRUNK_UM)
    ring_left = trunk_x + nm(WIRE_UM) // 2 + nm(TRUNK_TO_RING_UM)

    # MN: its p+ ring's outer bottom edge level with the MiM's bottom plate.
    mn_origin = db.Trans(ring_left + ring_gap - mn.core.left,
                         mim_at["bottom"].bottom + ring_gap - mn.core.bottom)
    mn_at = place(top, mn, mn_origin)
    mn_ring = p.guard_ring(layout, mn_at["core"].enlarged(clearance, clearance), "p+", name="gmc_ring_mn")
    mn_ring_at = place(top, mn_ring, db.Trans(0, 0))

    # MP, mirrored so that its gate faces MN's, above MN's ring in its own n-well.
    well_margin = nm(r.DIFFTAP_10)
    mirrored = p.Drawn(mp.cell, mp.terminals, mp.core)
    core_m = mp.core.transformed(db.Trans(db.Trans.M0, 0, 0))
    mp_origin = db.Trans(db.Trans.M0, ring_left + ring_gap - core_m.left,
                         mn_ring_at["ring"].top + nm(RING_TO_WELL_UM) + well_margin + ring_gap - core_m.bottom)
    mp_at = place(top, mirrored, mp_origin)
    mp_ring = p.guard_ring(layout, mp_at["core"].enlarged(clearance, clearance), "n+", name="gmc_ring_mp")
    mp_ring_at = place(top, mp_ring, db.Trans(0, 0))

    half = nm(WIRE_UM) // 2
    m2 = layers.MET2

    # OUT: both drains left along met2 to a trunk, then up to met4 and across to the top plate.
    for drain in (mn_at["D"], mp_at["D"]):
        wire(layout, top, m2, db.Box(trunk_x - half, drain.bottom, drain.right, drain.top))
    trunk = wire(layout, top, m2, db.Box(trunk_x - half, mn_at["D"].bottom, trunk_x + half, mp_at["D"].top))
    stack_at = db.Point(trunk_x, mp_at["D"].center().y)
    out_m4 = p.via_stack(layout, top, stack_at, "met2", "met4")
    top_plate = mim_at["top"]
    if not (top_plate.bottom + half <= stack_at.y <= top_plate.top - half):
        raise DesignError("OUT's via stack is not level with the MiM's top plate: the MiM is too small")
    m4_half = nm(0.25)
    wire(layout, top, layers.MET4,
         db.Box(top_plate.right - nm(1.0), stack_at.y - m4_half, out_m4.right, stack_at.y + m4_half))
    label(layout, top, layers.MET4, "OUT", db.Point(out_m4.center().x, out_m4.center().y))

    # IN: a met2 wire from MN's gate bar up to MP's, in the gap between the rings.
    gate_lo = max(mn_at["G"].left, mp_at["G"].left)
    gate_hi = min(mn_at["G"].right, mp_at["G"].right)
    if gate_hi - gate_lo < 2 * half:
        raise DesignError("the two gate bars do not overlap enough for IN's wire")
    in_x = gate_lo + half
    in_wire = wire(layout, top, m2, db.Box(in_x - half, mn_at["G"].bottom, in_x + half, mp_at["G"].top))
    gap_y = (mn_ring_at["ring"].top + mp_ring_at["ring"].bottom) // 2
    label(layout, top, m2, "IN", db.Point(in_wire.center().x, gap_y))

    # VN down from MN's source bar, VP up from MP's, each past its ring.
    landing = nm(LANDING_UM)
    vn_x = mn_at["S"].left + half
    vn = wire(layout, top, m2, db.Box(vn_x - half, mn_ring_at["ring"].bottom - landing,
                                      vn_x + half, mn_at["S"].top))
    label(layout, top, m2, "VN", db.Point(vn_x, vn.bottom + half))
    vp_x = mp_at["S"].left + half
    vp = wire(layout, top, m2, db.Box(vp_x - half, mp_at["S"].bottom,
                                      vp_x + half, mp_ring_at["ring"].top + landing))
    label(layout, top, m2, "VP", db.Point(vp_x, vp.top - half))

    # VSUB: the p+ ring, strapped at its lower left corner to the MiM's bottom plate.
    ring_box = mn_ring_at["ring"]
    corner = db.Point(ring_box.left + nm(0.165), ring_box.bottom + nm(0.165))
    corner_m3 = p.via_stack(layout, top, corner, "met1", "met3")
    plate = mim_at["bottom"]
    wire(layout, top, layers.MET3, db.Box(plate.right - nm(1.0), plate.bottom,
                                          corner_m3.right, plate.bottom + nm(0.5)))
    label(layout, top, layers.MET1, "VSUB", db.Point(ring_box.right - nm(0.165), ring_box.center().y))
    label(layout, top, layers.MET1, "VNW", db.Point(mp_ring_at["ring"].right - nm(0.165),
                                                    mp_ring_at["ring"].center().y))
    return layout


def write(design: dict, path: str) -> db.Layout:
    layout = draw(design)
    layout.write(path)
    return layout


def area_um2(layout: db.Layout, cell_name: str) -> float:
    bbox = layout.cell(cell_name).dbbox()
    return bbox.width() * bbox.height()


"""The project's own klayout.db primitives for sky130A: mos, mimcap, guard_ring.

Each draws into a new cell of a db.Layout (dbu 1 nm) and returns a Drawn:
the cell, its terminals (boxes in the cell's own coordinates, on the layer
named beside each) and its core box, the extent that a guard ring must clear.
Sizes are in um. Layer numbers are the kit's (layers.py) and rule values are
named after their rules (rules.py). Architecture, section 6 (Layout).
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import klayout.db as db

from peak_range.layout import layers
from peak_range.layout import rules as r

DBU_UM = 0.001
GRID_NM = round(r.GRID_UM / DBU_UM)

MOS_KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RING_KINDS = ("p+", "n+")

# Contact rows use one pitch for licon and mcon, so each mcon sits on its licon:
# the larger of licon.2 and ct.2 spacing.
CONTACT_PITCH_UM = r.LICON_SIZE + max(r.LICON_2, r.CT_2)
# Source and drain region length along the channel: licon with licon.5c
# enclosure on the outside and licon.11 space to the gate (0.06 drawn).
SD_LEN_UM = r.LICON_5C + r.LICON_SIZE + r.LICON_5C
# Tap ring width: licon with licon.7 enclosure on both sides.
TAP_W_UM = r.LICON_7 + r.LICON_SIZE + r.LICON_7
# Space from a device's core box to its guard ring's tap (above difftap.3 and
# clear of the implant enclosures of both).
RING_CLEARANCE_UM = 0.30


@dataclass
class Terminal:
    box: db.Box
    layer: tuple[int, int]


@dataclass
class Drawn:
    cell: db.Cell
    terminals: dict[str, Terminal] = field(default_factory=dict)
    core: db.Box = field(default_factory=db.Box)


def nm(value_um: float) -> int:
    """um to dbu, refusing a value off the kit's 5 nm grid."""
    value_nm = round(value_um / DBU_UM)
    if abs(value_nm * DBU_UM - value_um) > 1e-6 or value_nm % GRID_NM:
        raise ValueError(f"{value_um} um is off the {r.GRID_UM} um grid")
    return value_nm


def snap_nm(value_nm: float) -> int:
    """Round down to the kit's grid."""
    return int(math.floor(value_nm / GRID_NM)) * GRID_NM


def check_kit(kit: str) -> None:
    if kit != r.KIT:
        raise ValueError(f"unknown kit {kit!r}: the primitives draw {r.KIT} only")


def check_size(name: str, value_um) -> float:
    try:
        value = float(value_um)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number of um, got {value_um!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive size in um, got {value_um!r}")
    return value


def box(layout: db.Layout, cell: db.Cell, spec: tuple[int, int], shape: db.Box) -> db.Box:
    cell.shapes(layout.layer(*spec)).insert(shape)
    return shape


def contact_offsets_nm(span_nm: int, size_nm: int, pitch_nm: int, margin_nm: int) -> list[int]:
    """Lower edges of as many cuts as fit in span with margin at each end, centred."""
    room = span_nm - 2 * margin_nm
    if room < size_nm:
        return []
    count = (room - size_nm) // pitch_nm + 1
    used = size_nm + (count - 1) * pitch_nm
    start = margin_nm + snap_nm((room - used) / 2)
    return [start + i * pitch_nm for i in range(count)]


def cut_row(layout, cell, spec, lo_nm: int, hi_nm: int, fixed_lo_nm: int, size_nm: int,
            pitch_nm: int, margin_nm: int, horizontal: bool) -> list[db.Box]:
    """A row of square cuts along x (horizontal) or y between lo and hi."""
    cuts = []
    for offset in contact_offsets_nm(hi_nm - lo_nm, size_nm, pitch_nm, margin_nm):
        a = lo_nm + offset
        if horizontal:
            cut = db.Box(a, fixed_lo_nm, a + size_nm, fixed_lo_nm + size_nm)
        else:
            cut = db.Box(fixed_lo_nm, a, fixed_lo_nm + size_nm, a + size_nm)
        cuts.append(box(layout, cell, spec, cut))
    return cuts


def via_stack(layout: db.Layout, cell: db.Cell, center: db.Point, lower: str, upper: str) -> db.Box:
    """Square vias with their landing pads from metal `lower` up to `upper`.

    Metals are "met1" to "met4". Returns the pad on the upper metal.
    """
    order = ["met1", "met2", "met3", "met4"]
    metal_layer = {"met1": layers.MET1, "met2": layers.MET2, "met3": layers.MET3, "met4": layers.MET4}
    # (cut layer, cut size, enclosure below, enclosure above), all rules by name
    cut_of = {
        "met1": (layers.VIA, r.VIA_SIZE, r.VIA_5A, r.M2_5),
        "met2": (layers.VIA2, r.VIA2_SIZE, r.VIA2_4A, r.VIA2_5),
        "met3": (layers.VIA3, r.VIA3_SIZE, r.VIA3_5, r.M4_3 + 0.02),
    }
    # Landing pads at least the metal's width and its area rule.
    min_pad_um = {"met1": 0.32, "met2": 0.32, "met3": 0.50, "met4": 0.50}
    lo, hi = order.index(lower), order.index(upper)
    if hi <= lo:
        raise ValueError(f"via stack must go up, got {lower} to {upper}")
    pad = None
    for level in range(lo, hi):
        metal = order[level]
        cut_layer, size_um, below_um, above_um = cut_of[metal]
        half = nm(size_um) // 2
        cut = db.Box(center.x - half, center.y - half, center.x + half, center.y + half)
        box(layout, cell, cut_layer, cut)
        for side, enclosure_um in ((metal, below_um), (order[level + 1], above_um)):
            grow = max(nm(enclosure_um), (nm(min_pad_um[side]) - 2 * half) // 2)
            pad = box(layout, cell, metal_layer[side], cut.enlarged(grow, grow))
    return pad


def mos(layout: db.Layout, kind: str, w_um, l_um, fingers=1, kit: str = r.KIT,
        name: str | None = None) -> Drawn:
    """A finger MOS: poly fingers over one diffusion, shared source and drain.

    Fingers alternate source, gate, drain, gate, source... along x; the channel
    length runs along x and the finger width along y. Contacts: licon, li,
    mcon and met1 on each source and drain; the gates join in a poly bar above
    the diffusion with licon, li, mcon, met1, via and a met2 bar (terminal G)
    that starts at the diffusion's left edge.
    Sources join in a met1 bar below with vias to a met2 bar (terminal S);
    drains reach a met2 bar across the middle of the diffusion (terminal D).
    Implant nsdm (nfet) or psdm (pfet), lvtn, and the pfet's n-well. The well
    or substrate ties are the guard ring drawn round it (guard_ring).
    """
    check_kit(kit)
    if kind not in MOS_KINDS:
        raise ValueError(f"unknown MOS kind {kind!r}: one of {', '.join(MOS_KINDS)}")
    w = check_size("finger width", w_um)
    l = check_size("gate length", l_um)
    bins = r.MODEL_BINS_UM[kind]
    if l < bins["l_min"] - 1e-9 or l > bins["l_max"] + 1e-9:
        raise ValueError(f"{kind} L = {l} um is outside the kit's model bins "
                         f"({bins['l_min']} to {bins['l_max']} um)")
    if w < bins["w_min"] - 1e-9 or w > bins["w_max"] + 1e-9:
        raise ValueError(f"{kind} finger W = {w} um is outside the kit's model bins "
                         f"({bins['w_min']} to {bins['w_max']} um)")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise ValueError(f"fingers must be a whole number of at least 1, got {fingers!r}")

    cell = layout.create_cell(name or f"{kind}_w{w:g}_l{l:g}_f{fingers}".replace(".", "p"))
    w_nm, l_nm = nm(w), nm(l)
    sd_nm = nm(SD_LEN_UM)
    licon_nm, mcon_nm = nm(r.LICON_SIZE), nm(r.MCON_SIZE)
    pitch_nm = nm(CONTACT_PITCH_UM)

    diff = db.Box(0, 0, (fingers + 1) * sd_nm + fingers * l_nm, w_nm)
    box(layout, cell, layers.DIFF, diff)

    # Source/drain contacts: one column in each region, margin licon.5a in y.
    sd_metal1 = []
    for index in range(fingers + 1):
        x0 = index * (sd_nm + l_nm)
        lx = x0 + nm(r.LICON_5C)
        cuts = cut_row(layout, cell, layers.LICON, 0, w_nm, lx, licon_nm, pitch_nm,
                       nm(r.LICON_5A), horizontal=False)
        if not cuts:
            raise ValueError(f"finger width {w} um leaves no room for a contact")
        for cut in cuts:
            box(layout, cell, layers.MCON, cut)
        column = db.Box(cuts[0].left, cuts[0].bottom, cuts[-1].right, cuts[-1].top)
        box(layout, cell, layers.LI, column.enlarged(nm(r.LI_5), nm(r.LI_5)))
        sd_metal1.append(column.enlarged(nm(r.LI_5), nm(r.LI_5)))

    # Gate fingers and the poly bar above the diffusion.
    licon_bottom_nm = w_nm + nm(0.30)  # licon.14 asks 0.19 to diff; 0.30 keeps li.3 to the source/drain li
    # The bar is at least wide enough for one licon with licon.8a enclosure (a short single gate).
    bar_lo, bar_hi = sd_nm, diff.right - sd_nm
    bar_min_nm = licon_nm + 2 * nm(r.LICON_8A)
    if bar_hi - bar_lo < bar_min_nm:
        centre_nm = snap_nm((bar_lo + bar_hi) / 2)
        bar_lo, bar_hi = centre_nm - bar_min_nm // 2, centre_nm - bar_min_nm // 2 + bar_min_nm
    bar = db.Box(bar_lo, licon_bottom_nm - nm(r.LICON_8A), bar_hi,
                 licon_bottom_nm + licon_nm + nm(r.LICON_8A))
    box(layout, cell, layers.POLY, bar)
    for index in range(fingers):
        x0 = sd_nm + index * (sd_nm + l_nm)
        box(layout, cell, layers.POLY, db.Box(x0, -nm(r.POLY_8), x0 + l_nm, bar.bottom))
    gate_cuts = cut_row(layout, cell, layers.LICON, bar.left, bar.right, licon_bottom_nm, licon_nm,
                        pitch_nm, nm(r.LICON_8A), horizontal=True)
    if not gate_cuts:
        raise ValueError(f"gate length {l} um leaves no room for a gate contact")
    gate_row = db.Box(gate_cuts[0].left, gate_cuts[0].bottom, gate_cuts[-1].right, gate_cuts[-1].top)
    box(layout, cell, layers.NPC, gate_row.enlarged(nm(r.LICON_15), nm(r.LICON_15)))
    box(layout, cell, layers.LI, gate_row.enlarged(nm(r.LI_5), nm(r.LI_5)))
    for cut in gate_cuts:
        box(layout, cell, layers.MCON, cut)
    gate_m1 = box(layout, cell, layers.MET1, gate_row.enlarged(nm(r.LI_5), nm(r.M1_5)))
    gate_vias = cut_row(layout, cell, layers.VIA, gate_m1.left, gate_m1.right,
                        gate_m1.center().y - nm(r.VIA_SIZE) // 2, nm(r.VIA_SIZE),
                        nm(r.VIA_SIZE + r.VIA_2), nm(r.VIA_5A), horizontal=True)
    # The met2 bar reaches back to the diffusion's left edge: two devices placed with their
    # diffusions left-aligned then share a column for one straight gate wire, whatever their fingers.
    gate_m2 = box(layout, cell, layers.MET2,
                  db.Box(min(diff.left, gate_m1.left), gate_vias[0].bottom - nm(r.M2_5),
                         gate_m1.right, gate_vias[0].top + nm(r.M2_5)))

    # Sources: met1 down to a bar below the poly end caps; vias to a met2 bar.
    via_nm = nm(r.VIA_SIZE)
    bar_height_nm = via_nm + 2 * nm(r.M2_5)
    source_top_nm = -nm(r.POLY_8) - nm(0.20)
    source_bar = db.Box(sd_metal1[0].left, source_top_nm - bar_height_nm,
                        sd_metal1[-1 if fingers % 2 == 0 else -2].right, source_top_nm)
    box(layout, cell, layers.MET1, source_bar)
    source_m2 = box(layout, cell, layers.MET2, source_bar)
    drain_vias = []
    for index, strip in enumerate(sd_metal1):
        if index % 2 == 0:
            box(layout, cell, layers.MET1, db.Box(strip.left, source_bar.bottom, strip.right, strip.top))
            cy = source_bar.center().y
            box(layout, cell, layers.VIA, db.Box(strip.center().x - via_nm // 2, cy - via_nm // 2,
                                                 strip.center().x + via_nm // 2, cy + via_nm // 2))
        else:
            # A drain strip must hold a via: grow it to the via's enclosure if the finger is narrow.
            cy = strip.center().y
            half_m1 = max(strip.height() // 2, via_nm // 2 + nm(r.VIA_4A))
            box(layout, cell, layers.MET1, db.Box(strip.left, cy - half_m1, strip.right, cy + half_m1))
            drain_vias.append(box(layout, cell, layers.VIA,
                                  db.Box(strip.center().x - via_nm // 2, cy - via_nm // 2,
                                         strip.center().x + via_nm // 2, cy + via_nm // 2)))
    drain_m2 = box(layout, cell, layers.MET2,
                   db.Box(sd_metal1[1].left, drain_vias[0].bottom - nm(r.M2_5),
                          sd_metal1[-1 if fingers % 2 == 1 else -2].right, drain_vias[0].top + nm(r.M2_5)))

    # Implant, threshold adjust, and the pfet's own n-well.
    implant = layers.NSDM if kind.startswith("nfet") else layers.PSDM
    box(layout, cell, implant, diff.enlarged(nm(r.SDM_ENCLOSURE), nm(r.SDM_ENCLOSURE)))
    box(layout, cell, layers.LVTN, diff.enlarged(nm(r.LVTN_4B), nm(r.LVTN_4B)))
    if kind.startswith("pfet"):
        box(layout, cell, layers.NWELL, diff.enlarged(nm(r.DIFFTAP_8), nm(r.DIFFTAP_8)))

    core = db.Box()
    for spec in (layers.DIFF, layers.POLY, layers.NPC, layers.LI, layers.MET1, layers.MET2,
                 implant, layers.LVTN):
        core += cell.bbox_per_layer(layout.layer(*spec))
    return Drawn(cell, {"G": Terminal(gate_m2, layers.MET2), "S": Terminal(source_m2, layers.MET2),
                        "D": Terminal(drain_m2, layers.MET2)}, core)


def mimcap(layout: db.Layout, w_um, l_um, kit: str = r.KIT, name: str | None = None) -> Drawn:
    """A MiM capacitor: met3 bottom plate, capm, via3 array, met4 top plate.

    w and l are capm's drawn sides, the model's W and L. Terminals: "top" on
    met4 and "bottom" on met3 (the plate's margin round capm).
    """
    check_kit(kit)
    w = check_size("MiM width", w_um)
    l = check_size("MiM length", l_um)
    if min(w, l) < r.CAPM_1:
        raise ValueError(f"MiM sides {w} x {l} um: capm.1 asks at least {r.CAPM_1} um")
    cell = layout.create_cell(name or f"mim_w{w:g}_l{l:g}".replace(".", "p"))
    capm = box(layout, cell, layers.CAPM, db.Box(0, 0, nm(w), nm(l)))
    bottom = box(layout, cell, layers.MET3, capm.enlarged(nm(r.CAPM_3), nm(r.CAPM_3)))
    size_nm = nm(r.VIA3_SIZE)
    pitch_nm = nm(r.VIA3_SIZE + r.VIA3_2)
    margin_nm = nm(r.CAPM_4)
    xs = contact_offsets_nm(capm.width(), size_nm, pitch_nm, margin_nm)
    ys = contact_offsets_nm(capm.height(), size_nm, pitch_nm, margin_nm)
    via3 = cell.shapes(layout.layer(*layers.VIA3))
    for x in xs:
        for y in ys:
            via3.insert(db.Box(x, y, x + size_nm, y + size_nm))
    array = db.Box(xs[0], ys[0], xs[-1] + size_nm, ys[-1] + size_nm)
    top = box(layout, cell, layers.MET4, array.enlarged(nm(r.M4_3), nm(r.M4_3)))
    return Drawn(cell, {"top": Terminal(top, layers.MET4), "bottom": Terminal(bottom, layers.MET3)},
                 bottom)


def mim_capacitance_f(w_um: float, l_um: float, passive: str = "typ") -> float:
    """The kit's cap_mim_m3_1 capacitance at a passive corner, in F.

    The combined library's expression (continuous/models_capacitors.spice):
    C = ca (W + dw) (L + dw), with ca and dw of that corner read from the
    kit's own parameter files (peak_range.spice.mim_constants).
    """
    from peak_range import spice
    try:
        ca_f_um2, dw_um = spice.mim_constants(passive)
    except spice.SpiceError as error:
        raise ValueError(str(error)) from None
    return ca_f_um2 * (w_um + dw_um) * (l_um + dw_um)


def guard_ring(layout: db.Layout, inner: db.Box, kind: str, kit: str = r.KIT,
               name: str | None = None) -> Drawn:
    """A closed tap ring round the box `inner` (dbu): p+ in the substrate or n+ in an n-well.

    The tap, li and met1 go all round, with licon and mcon rows on every side.
    An n+ ring brings an n-well over itself and all it encloses. Terminal
    "ring" is the met1 ring's outer box.
    """
    check_kit(kit)
    if kind not in RING_KINDS:
        raise ValueError(f"unknown ring kind {kind!r}: one of {', '.join(RING_KINDS)}")
    if inner.empty() or inner.width() <= 0 or inner.height() <= 0:
        raise ValueError("a guard ring needs a box of positive size inside it")
    cell = layout.create_cell(name or f"ring_{'p' if kind == 'p+' else 'n'}")
    tap_nm = nm(TAP_W_UM)
    outer = inner.enlarged(tap_nm, tap_nm)

    def ring(spec, inset_nm: int, width_nm: int):
        """Four overlapping sides of a ring whose outer edge is `inset` inside outer."""
        o = outer.enlarged(-inset_nm, -inset_nm)
        sides = [db.Box(o.left, o.bottom, o.right, o.bottom + width_nm),
                 db.Box(o.left, o.top - width_nm, o.right, o.top),
                 db.Box(o.left, o.bottom, o.left + width_nm, o.top),
                 db.Box(o.right - width_nm, o.bottom, o.right, o.top)]
        for side in sides:
            box(layout, cell, spec, side)
        return o

    ring(layers.TAP, 0, tap_nm)
    implant = layers.PSDM if kind == "p+" else layers.NSDM
    sdm_nm = nm(r.SDM_ENCLOSURE)
    ring(implant, -sdm_nm, tap_nm + 2 * sdm_nm)
    cut_nm = nm(r.LICON_SIZE)
    edge_nm = nm(r.LICON_7)
    li_nm = cut_nm + 2 * nm(r.LI_5)
    ring(layers.LI, edge_nm - nm(r.LI_5), li_nm)
    metal_outer = ring(layers.MET1, edge_nm - nm(r.LI_5), li_nm)
    pitch_nm = nm(CONTACT_PITCH_UM)
    corner_nm = tap_nm + nm(0.20)  # keep the side rows off the corner rows
    for spec in (layers.LICON, layers.MCON):
        cut_row(layout, cell, spec, outer.left, outer.right, outer.bottom + edge_nm, cut_nm, pitch_nm,
                edge_nm, horizontal=True)
        cut_row(layout, cell, spec, outer.left, outer.right, outer.top - edge_nm - cut_nm, cut_nm,
                pitch_nm, edge_nm, horizontal=True)
        cut_row(layout, cell, spec, outer.bottom + corner_nm, outer.top - corner_nm,
                outer.left + edge_nm, cut_nm, pitch_nm, 0, horizontal=False)
        cut_row(layout, cell, spec, outer.bottom + corner_nm, outer.top - corner_nm,
                outer.right - edge_nm - cut_nm, cut_nm, pitch_nm, 0, horizontal=False)
    if kind == "n+":
        well_nm = nm(r.DIFFTAP_10)
        box(layout, cell, layers.NWELL, outer.enlarged(well_nm, well_nm))
    full = cell.bbox()
    return Drawn(cell, {"ring": Terminal(metal_outer, layers.MET1)}, full)

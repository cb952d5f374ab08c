"""Guard-ring test layouts for peak_range.layout.check.

Inputs written for the project: tests/cases/ holds inputs written here. They
are drawn with klayout.db directly, not with peak_range.layout.primitives, so
that the check is tested apart from the generator. Sizes are roughly sky130A
(tap ring 0.29 um, li1 0.17 um, licon 0.17 x 0.17 um); they are not DRC clean,
they only give the check its geometry. Layer numbers are those of
peak_range/layout/layers.py, copied here for the same reason.

Lengths are in um (KLayout's user unit), as the names say; dbu is 1 nm.
"""

from __future__ import annotations

import random
from pathlib import Path

import klayout.db as db

DBU_UM = 0.001

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI_LABEL = (67, 5)

DIFF_W_UM = 1.0  # source, gate and drain along x
DIFF_H_UM = 0.65  # the gate width
GATE_L_UM = 0.15
POLY_EXT_UM = 0.13  # poly past diff
IMPLANT_ENC_UM = 0.125  # nsdm/psdm past diff or tap
NWELL_ENC_UM = 0.18  # nwell past diff or tap
RING_CLEAR_UM = 0.6  # diff edge to the ring's inner edge
TAP_W_UM = 0.29
LI_W_UM = 0.17
LICON_UM = 0.17
STRAP_H_UM = 0.17
PITCH_UM = 5.0  # one device and its ring per pitch along x

RING_KIND_OF_MOS = {"nfet": "p+", "pfet": "n+"}
NET_OF_RING = {"p+": "VSUB", "n+": "VNW"}


def new_layout(top_name: str = "TOP") -> tuple[db.Layout, db.Cell]:
    layout = db.Layout()
    layout.dbu = DBU_UM
    return layout, layout.create_cell(top_name)


def _shapes(layout: db.Layout, cell: db.Cell, spec: tuple[int, int]) -> db.Shapes:
    return cell.shapes(layout.layer(*spec))


def _to_dbu(box_um: db.DBox) -> db.Box:
    return box_um.to_itype(DBU_UM)


def _annulus(outer: db.Box, inner: db.Box) -> db.Region:
    return db.Region(outer) - db.Region(inner)


def draw_mos(layout: db.Layout, cell: db.Cell, kind: str, x_um: float, y_um: float = 0.0) -> db.DBox:
    """One MOS: diff, a poly stripe across it, its implant; a pfet gets its own n-well.

    Returns the diff box in um.
    """
    diff_um = db.DBox(x_um, y_um, x_um + DIFF_W_UM, y_um + DIFF_H_UM)
    gate_x_um = diff_um.center().x
    poly_um = db.DBox(gate_x_um - GATE_L_UM / 2, diff_um.bottom - POLY_EXT_UM,
                      gate_x_um + GATE_L_UM / 2, diff_um.top + POLY_EXT_UM)
    implant = NSDM if kind == "nfet" else PSDM
    _shapes(layout, cell, DIFF).insert(diff_um)
    _shapes(layout, cell, POLY).insert(poly_um)
    _shapes(layout, cell, implant).insert(diff_um.enlarged(IMPLANT_ENC_UM, IMPLANT_ENC_UM))
    if kind == "pfet":
        _shapes(layout, cell, NWELL).insert(diff_um.enlarged(NWELL_ENC_UM, NWELL_ENC_UM))
    return diff_um


def _tap_ring(inner: db.Box, outer: db.Box, fault: str | None) -> db.Region:
    if fault is None:
        return _annulus(outer, inner)
    if fault == "gap":
        # A 1 dbu cut across the right side, at mid height.
        mid_y = (inner.bottom + inner.top) // 2
        return _annulus(outer, inner) - db.Region(db.Box(inner.right, mid_y, outer.right, mid_y + 1))
    if fault == "kiss":
        # Four sides without corner squares: each side meets the next at one point only.
        return db.Region([
            db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            db.Box(inner.left, inner.top, inner.right, outer.top),
            db.Box(outer.left, inner.bottom, inner.left, inner.top),
            db.Box(inner.right, inner.bottom, outer.right, inner.top),
        ])
    raise ValueError(f"unknown ring fault {fault!r}")


def draw_ring(layout: db.Layout, cell: db.Cell, around_um: db.DBox, kind: str = "p+",
              label: str | None = "VSUB", fault: str | None = None, well: str | None = None,
              extra_labels: tuple[str, ...] = ()) -> db.DBox:
    """A tap ring round around_um, with its implant, licons, an li1 ring and a label.

    kind: "p+" (tap & psdm) or "n+" (tap & nsdm). fault: None, "gap" or "kiss".
    well: None (no n-well), "solid" (one n-well under the ring and all it holds)
    or "annular" (n-well under the ring only). label None leaves the net unnamed.
    Returns the centre line box of the ring in um, for straps.
    """
    inner_um = around_um.enlarged(RING_CLEAR_UM, RING_CLEAR_UM)
    outer_um = inner_um.enlarged(TAP_W_UM, TAP_W_UM)
    centre_um = inner_um.enlarged(TAP_W_UM / 2, TAP_W_UM / 2)
    inner, outer = _to_dbu(inner_um), _to_dbu(outer_um)

    _shapes(layout, cell, TAP).insert(_tap_ring(inner, outer, fault))
    implant = PSDM if kind == "p+" else NSDM
    implant_outer = _to_dbu(outer_um.enlarged(IMPLANT_ENC_UM, IMPLANT_ENC_UM))
    implant_inner = _to_dbu(inner_um.enlarged(-IMPLANT_ENC_UM, -IMPLANT_ENC_UM))
    _shapes(layout, cell, implant).insert(_annulus(implant_outer, implant_inner))

    well_outer_um = outer_um.enlarged(NWELL_ENC_UM, NWELL_ENC_UM)
    if well == "solid":
        _shapes(layout, cell, NWELL).insert(well_outer_um)
    elif well == "annular":
        well_inner_um = inner_um.enlarged(-NWELL_ENC_UM, -NWELL_ENC_UM)
        _shapes(layout, cell, NWELL).insert(_annulus(_to_dbu(well_outer_um), _to_dbu(well_inner_um)))
    elif well is not None:
        raise ValueError(f"unknown ring well {well!r}")

    li_outer_um = centre_um.enlarged(LI_W_UM / 2, LI_W_UM / 2)
    li_inner_um = centre_um.enlarged(-LI_W_UM / 2, -LI_W_UM / 2)
    _shapes(layout, cell, LI).insert(_annulus(_to_dbu(li_outer_um), _to_dbu(li_inner_um)))

    # Licons at the quarter points of each side: clear of the gap cut at mid height.
    half_um = LICON_UM / 2
    licons = _shapes(layout, cell, LICON)
    for share in (0.25, 0.75):
        x_um = centre_um.left + share * centre_um.width()
        y_um = centre_um.bottom + share * centre_um.height()
        for cx_um, cy_um in ((x_um, centre_um.bottom), (x_um, centre_um.top),
                             (centre_um.left, y_um), (centre_um.right, y_um)):
            licons.insert(db.DBox(cx_um - half_um, cy_um - half_um, cx_um + half_um, cy_um + half_um))

    # Labels on the li1 centre line of the bottom side, a little apart.
    texts = ((label,) if label else ()) + tuple(extra_labels)
    for n, text in enumerate(texts):
        at_um = db.DVector(centre_um.center().x + 0.3 * n, centre_um.bottom)
        _shapes(layout, cell, LI_LABEL).insert(db.DText(text, db.DTrans(at_um)))
    return centre_um


def draw_li_strap(layout: db.Layout, cell: db.Cell, left_ring_um: db.DBox, right_ring_um: db.DBox) -> None:
    """An li1 strap from the right side of one ring to the left side of the next."""
    y_um = left_ring_um.center().y
    _shapes(layout, cell, LI).insert(db.DBox(left_ring_um.right, y_um - STRAP_H_UM / 2,
                                             right_ring_um.left, y_um + STRAP_H_UM / 2))


def draw_ringed_mos(layout: db.Layout, cell: db.Cell, kind: str, x_um: float,
                    ring_kind: str | None = None, label: str | None = "", fault: str | None = None,
                    ring_well: str | None = "", extra_labels: tuple[str, ...] = ()) -> db.DBox:
    """A MOS and a ring round it. Defaults give the proper ring: p+ on VSUB round
    an nfet, n+ on VNW in the pfet's n-well round a pfet. Returns the ring centre line."""
    diff_um = draw_mos(layout, cell, kind, x_um)
    ring_kind = ring_kind or RING_KIND_OF_MOS[kind]
    if label == "":
        label = NET_OF_RING[ring_kind]
    if ring_well == "":
        # An n+ ring needs an n-well; round an nfet it may only lie under the ring.
        ring_well = None if ring_kind == "p+" else ("solid" if kind == "pfet" else "annular")
    return draw_ring(layout, cell, diff_um, ring_kind, label, fault, ring_well, extra_labels)


def write(layout: db.Layout, path: Path) -> Path:
    layout.write(str(path))
    return path


# Whole cases, each written to the given path.

def write_clean_pair(path: Path) -> Path:
    """An nfet in a p+ ring on VSUB and a pfet in an n+ ring on VNW."""
    layout, top = new_layout()
    draw_ringed_mos(layout, top, "nfet", 0.0)
    draw_ringed_mos(layout, top, "pfet", PITCH_UM)
    return write(layout, path)


def write_single(path: Path, kind: str, **ring) -> Path:
    """One MOS of the given kind in a ring; keywords as draw_ringed_mos."""
    layout, top = new_layout()
    draw_ringed_mos(layout, top, kind, 0.0, **ring)
    return write(layout, path)


def write_shorted_nets(path: Path) -> Path:
    """The clean pair, with an li1 strap joining VSUB's ring to VNW's."""
    layout, top = new_layout()
    n_ring_um = draw_ringed_mos(layout, top, "nfet", 0.0)
    p_ring_um = draw_ringed_mos(layout, top, "pfet", PITCH_UM)
    draw_li_strap(layout, top, n_ring_um, p_ring_um)
    return write(layout, path)


def write_one_of_two_ringed(path: Path, ringed: str) -> Path:
    """Two nfets side by side; only the one on the side ringed ("left"/"right") has a ring."""
    layout, top = new_layout()
    for side, x_um in (("left", 0.0), ("right", PITCH_UM)):
        if side == ringed:
            draw_ringed_mos(layout, top, "nfet", x_um)
        else:
            draw_mos(layout, top, "nfet", x_um)
    return write(layout, path)


def write_pfet_ring_other_well(path: Path) -> Path:
    """A pfet in its own n-well, its n+ ring in a second n-well that does not touch the first."""
    return write_single(path, "pfet", ring_well="annular")


def write_no_mos(path: Path) -> Path:
    """A p+ ring on VSUB with nothing inside it."""
    layout, top = new_layout()
    draw_ring(layout, top, db.DBox(0.0, 0.0, DIFF_W_UM, DIFF_H_UM), "p+", "VSUB")
    return write(layout, path)


def write_two_tops(path: Path) -> Path:
    """The clean pair, and a second cell that nothing places."""
    layout, top = new_layout()
    draw_ringed_mos(layout, top, "nfet", 0.0)
    draw_ringed_mos(layout, top, "pfet", PITCH_UM)
    stray = layout.create_cell("STRAY")
    draw_mos(layout, stray, "nfet", 0.0)
    return write(layout, path)


def write_random_bytes(path: Path, size: int = 4096, seed: int = 130) -> Path:
    path.write_bytes(random.Random(seed).randbytes(size))
    return path


def write_header_then_garbage(path: Path, size: int = 4096, seed: int = 131) -> Path:
    """A GDSII HEADER record and then random bytes: passes the first look, not the reader."""
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(seed).randbytes(size))
    return path


def write_text(path: Path) -> Path:
    path.write_text("HEADER 600\nthis is a text file, not a GDSII stream\n")
    return path


def write_empty(path: Path) -> Path:
    path.write_bytes(b"")
    return path

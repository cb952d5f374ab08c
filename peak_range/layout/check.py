"""The project's own layout check: every MOS inside a closed guard ring.

    python3 -m peak_range.layout.check build/gds/gmc_integrator.gds

architecture.md, section 6 (Layout) and section 8 (Faults, guard_ring_removed):
each nfet's whole diffusion lies inside a hole of a closed p+ ring on VSUB,
each pfet's inside a hole of a closed n+ ring on VNW, in the pfet's own n-well.

- gate: poly & diff. nfet: diff under nsdm outside n-well; pfet: diff under
  psdm inside n-well. One MOS is one merged diffusion polygon with a gate.
- p+ ring: tap & psdm outside n-well; n+ ring: tap & nsdm inside n-well.
  Merged with minimum coherence, so corners that only kiss do not close a
  ring. A ring with a gap has no hole and does not count.
- a ring's net: traced with LayoutToNetlist from the tap through licon, li1,
  mcon, met1, via, met2, via2, met3, via3, met4; via3 over capm joins capm
  (the MiM top plate) to met4, via3 elsewhere joins met3 to met4; licon also
  meets poly and source/drain diffusion (diff not under poly). The n-well and
  the substrate are not conductors here: a ring must be wired in metal.
- net names: text labels of the top cell on datatype 5 of li1 and each metal.
  A net with no label or with two distinct labels is on no proper net.

Prints one line per MOS and then `check-layout PASS` or `check-layout FAIL:
<reason>`; exits 0 only on PASS. Any unreadable input or error is a FAIL.
"""

from __future__ import annotations

import argparse
import os
import sys
from dataclasses import dataclass, field

import klayout.db as db

from peak_range.layout import layers

# A GDSII stream opens with a HEADER record: length 6, type 0x00, data 0x02.
GDS_HEADER = b"\x00\x06\x00\x02"

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2

CONDUCTOR_LABELS = (
    (layers.LI, layers.LI_LABEL),
    (layers.MET1, layers.MET1_LABEL),
    (layers.MET2, layers.MET2_LABEL),
    (layers.MET3, layers.MET3_LABEL),
    (layers.MET4, layers.MET4_LABEL),
)

RING_OF_MOS = {"nfet": "p+", "pfet": "n+"}


class LayoutInputError(Exception):
    """The GDS cannot be checked at all (missing, garbled, no single top)."""


@dataclass
class Label:
    text: str
    layer: tuple[int, int]
    point: db.Point


@dataclass
class Ring:
    kind: str  # "p+" or "n+"
    polygon: db.Polygon
    holes: db.Region
    labels: set[str] = field(default_factory=set)

    @property
    def closed(self) -> bool:
        return not self.holes.is_empty()


@dataclass
class Mos:
    kind: str  # "nfet", "pfet" or "mos?" (a gate of no type)
    diffusion: db.Polygon
    ring: Ring | None = None
    reason: str = ""

    @property
    def ok(self) -> bool:
        return self.ring is not None


def read_layout(path: str) -> db.Layout:
    if not os.path.isfile(path):
        raise LayoutInputError(f"no such file: {path}")
    with open(path, "rb") as stream:
        head = stream.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise LayoutInputError(f"not a GDSII stream (no HEADER record): {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutInputError(f"unreadable GDS {path}: {error}") from error
    return layout


def pick_top_cell(layout: db.Layout, name: str | None) -> db.Cell:
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutInputError(f"no cell named {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise LayoutInputError(f"need one top cell, found {len(tops)} ({names})")
    return tops[0]


def top_labels(layout: db.Layout, top: db.Cell) -> list[Label]:
    """Text labels drawn in the top cell itself, on li1 and metal label layers."""
    labels = []
    for _conductor, label_layer in CONDUCTOR_LABELS:
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.append(Label(text.string, label_layer, text.trans.disp))
    return labels


def inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon, for probing its net."""
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(p.x for p in points) // len(points)
    y = sum(p.y for p in points) // len(points)
    return db.Point(x, y)


class Nets:
    """Connectivity of the flattened top cell, and the labels on each net."""

    def __init__(self, layout: db.Layout, top: db.Cell, labels: list[Label]):
        self.flat = layout.dup()
        flat_top = self.flat.cell(top.cell_index())
        flat_top.flatten(True)
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.flat, flat_top, []))
        l2n = self.l2n

        def layer(spec, name):
            return l2n.make_polygon_layer(self.flat.layer(*spec), name)

        diff = layer(layers.DIFF, "diff")
        poly = layer(layers.POLY, "poly")
        capm = layer(layers.CAPM, "capm")
        via3 = layer(layers.VIA3, "via3")
        self.tap = layer(layers.TAP, "tap")
        self.conductor = {spec: layer(spec, f"{spec[0]}_{spec[1]}") for spec, _ in CONDUCTOR_LABELS}

        # The channel under a gate does not conduct: source and drain are apart.
        source_drain = diff - poly
        via3_on_capm = via3 & capm
        via3_on_met3 = via3 - capm
        for name, region in (("source_drain", source_drain), ("via3_on_capm", via3_on_capm),
                             ("via3_on_met3", via3_on_met3)):
            l2n.register(region, name)

        li, met1, met2, met3, met4 = (self.conductor[spec] for spec, _ in CONDUCTOR_LABELS)
        licon = layer(layers.LICON, "licon")
        mcon = layer(layers.MCON, "mcon")
        via = layer(layers.VIA, "via")
        via2 = layer(layers.VIA2, "via2")
        chain = [
            (self.tap, licon), (source_drain, licon), (poly, licon), (licon, li),
            (li, mcon), (mcon, met1), (met1, via), (via, met2), (met2, via2), (via2, met3),
            (met3, via3_on_met3), (via3_on_met3, met4),
            (capm, via3_on_capm), (via3_on_capm, met4),
        ]
        for region in (self.tap, source_drain, poly, licon, li, mcon, met1, via, met2, via2,
                       met3, via3_on_met3, via3_on_capm, capm, met4):
            l2n.connect(region)
        for lower, upper in chain:
            l2n.connect(lower, upper)
        l2n.extract_netlist()

        self.labels_by_net: dict[int, set[str]] = {}
        conductor_of_label = {label_layer: spec for spec, label_layer in CONDUCTOR_LABELS}
        for label in labels:
            net = l2n.probe_net(self.conductor[conductor_of_label[label.layer]], label.point)
            if net is not None:
                self.labels_by_net.setdefault(net.cluster_id, set()).add(label.text)

    def labels_of_tap(self, polygon: db.Polygon) -> set[str]:
        net = self.l2n.probe_net(self.tap, inner_point(polygon))
        if net is None:
            return set()
        return set(self.labels_by_net.get(net.cluster_id, set()))


def flat_region(layout: db.Layout, top: db.Cell, spec: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(box: db.Box, dbu: float) -> str:
    return f"[{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}] um"


def find_mos(shape: dict[str, db.Region]) -> list[Mos]:
    gate = shape["poly"] & shape["diff"]
    ngate = (gate & shape["nsdm"]) - shape["nwell"]
    pgate = gate & shape["psdm"] & shape["nwell"]
    found = []
    for diffusion in shape["diff"].merged().each():
        own = db.Region(diffusion)
        if own.interacting(gate).is_empty():
            continue
        is_n = not own.interacting(ngate).is_empty()
        is_p = not own.interacting(pgate).is_empty()
        if is_n and not is_p:
            found.append(Mos("nfet", diffusion))
        elif is_p and not is_n:
            found.append(Mos("pfet", diffusion))
        else:
            why = "gates of both types" if is_n else "a gate of no type"
            found.append(Mos("mos?", diffusion, reason=f"{why} (implant or well wrong)"))
    found.sort(key=lambda mos: (mos.diffusion.bbox().left, mos.diffusion.bbox().bottom))
    return found


def find_rings(shape: dict[str, db.Region], nets: Nets) -> list[Ring]:
    ptap = (shape["tap"] & shape["psdm"]) - shape["nwell"]
    ntap = shape["tap"] & shape["nsdm"] & shape["nwell"]
    rings = []
    for kind, taps in (("p+", ptap), ("n+", ntap)):
        # Minimum coherence: taps that only kiss at a corner stay apart.
        for polygon in taps.merged(True, 0).each():
            holes = db.Region(polygon).holes()
            rings.append(Ring(kind, polygon, holes, nets.labels_of_tap(polygon)))
    return rings


def judge(mos: Mos, rings: list[Ring], shape: dict[str, db.Region], want_net: dict[str, str],
          dbu: float) -> None:
    """Set mos.ring to the proper ring round it, or mos.reason to why there is none."""
    if mos.kind not in RING_OF_MOS:
        return
    want_kind = RING_OF_MOS[mos.kind]
    net = want_net[want_kind]
    own = db.Region(mos.diffusion)
    own_well = shape["nwell"].merged().interacting(own) if mos.kind == "pfet" else None
    problems = []
    for ring in rings:
        if not ring.closed:
            if ring.kind == want_kind and mos.diffusion.bbox().inside(ring.polygon.bbox()):
                problems.append(f"{ring.kind} tap {um(ring.polygon.bbox(), dbu)} round it is open (no hole)")
            continue
        if not (own - ring.holes).is_empty():
            continue
        where = f"{ring.kind} ring {um(ring.polygon.bbox(), dbu)}"
        if ring.kind != want_kind:
            problems.append(f"{where} is the wrong type, want {want_kind}")
        elif ring.labels != {net}:
            if not ring.labels:
                problems.append(f"{where} is on a net with no label, want {net}")
            elif len(ring.labels) > 1:
                problems.append(f"{where} is on a net of labels {', '.join(sorted(ring.labels))}, want {net}")
            else:
                problems.append(f"{where} is on {next(iter(ring.labels))}, want {net}")
        elif own_well is not None and own_well.interacting(db.Region(ring.polygon)).is_empty():
            problems.append(f"{where} is not in the pfet's own n-well")
        else:
            mos.ring = ring
            return
    mos.reason = "; ".join(problems) if problems else f"no closed {want_kind} ring round it"


def check(path: str, vsub: str = "VSUB", vnw: str = "VNW", top_name: str | None = None):
    """Return (lines, passed). Raises LayoutInputError if the GDS cannot be checked."""
    layout = read_layout(path)
    top = pick_top_cell(layout, top_name)
    dbu = layout.dbu
    nets = Nets(layout, top, top_labels(layout, top))
    flat_top = nets.flat.cell(top.cell_index())
    shape = {name: flat_region(nets.flat, flat_top, spec) for name, spec in (
        ("diff", layers.DIFF), ("tap", layers.TAP), ("poly", layers.POLY),
        ("nwell", layers.NWELL), ("nsdm", layers.NSDM), ("psdm", layers.PSDM))}
    mos_list = find_mos(shape)
    rings = find_rings(shape, nets)
    want_net = {"p+": vsub, "n+": vnw}
    lines = []
    for mos in mos_list:
        judge(mos, rings, shape, want_net, dbu)
        head = f"{mos.kind} diff {um(mos.diffusion.bbox(), dbu)}:"
        if mos.ok:
            label = next(iter(mos.ring.labels))
            lines.append(f"{head} in {mos.ring.kind} ring {um(mos.ring.polygon.bbox(), dbu)} on {label}")
        else:
            lines.append(f"{head} no proper ring: {mos.reason}")
    if not mos_list:
        return lines + [f"check-layout FAIL: no MOS in top cell {top.name}"], False
    bad = [mos for mos in mos_list if not mos.ok]
    if bad:
        return lines + [f"check-layout FAIL: {len(bad)} of {len(mos_list)} MOS not in a proper guard ring"], False
    return lines + ["check-layout PASS"], True


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m peak_range.layout.check",
        description="Hold each MOS of the top cell inside a closed guard ring on the right net.")
    parser.add_argument("gds")
    parser.add_argument("--vsub", default="VSUB", help="net of the p+ rings round nfets")
    parser.add_argument("--vnw", default="VNW", help="net of the n+ rings round pfets")
    parser.add_argument("--top", default=None, help="top cell (default: the only one)")
    args = parser.parse_args(argv)
    try:
        lines, passed = check(args.gds, args.vsub, args.vnw, args.top)
    except LayoutInputError as error:
        print(f"check-layout FAIL: {error}")
        return EXIT_ERROR
    except Exception as error:  # any crash is a FAIL, never a pass
        print(f"check-layout FAIL: error {type(error).__name__}: {error}")
        return EXIT_ERROR
    for line in lines:
        print(line)
    return EXIT_PASS if passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())

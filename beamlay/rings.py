"""Geometric checks on a GDS: every guard ring closed, every NMOS gate inside a p+ loop, every rppd
contacted at both heads."""

import argparse
import os
import sys

import klayout.db as db

from beamlay import tech
from beamlay.guard import PREFIX

GDS_HEADER = b"\x00\x06\x00\x02"
OASIS_HEADER = b"%SEMI-OASIS\r\n"

LAYERS = ("Activ", "pSD", "NWell", "GatPoly", "PolyRes", "SalBlock", "Metal1", "Cont")

PARTS = ("rings", "rppd")


class CheckError(Exception):
    """The layout can't be read or checked."""


def plural(count, word):
    return f"{count} {word}" if count == 1 else f"{count} {word}s"


def um_point(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um"


# reading

def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            start = handle.read(len(OASIS_HEADER))
    except OSError as error:
        raise CheckError(f"{path}: cannot read it ({error.strerror})") from None
    # KLayout also takes text formats such as CIF and DXF, which can read garbage as an empty
    # layout, so we insist on a GDS or OASIS header first.
    if not (start.startswith(GDS_HEADER) or start.startswith(OASIS_HEADER)):
        raise CheckError(f"{path}: not a GDS file (no GDS header)")
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError, ValueError) as error:
        raise CheckError(f"{path}: unreadable GDS ({error})") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: the layout holds no cells")
    return layout


def pick_top(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell named {name}")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path}: {plural(len(tops), 'top cell')} ({names}), pick one with --top")
    return tops[0]


def layer_indexes(layout):
    try:
        numbers = {name: tech.layer(name) for name in LAYERS}
    except (RuntimeError, KeyError) as error:
        raise CheckError(f"cannot read the kit's layer map: {error}") from None
    return {name: layout.find_layer(*number) for name, number in numbers.items()}


def flat(layout, cell, index):
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell.cell_index(), index))


def p_plus(layout, cell, layers):
    activ = flat(layout, cell, layers["Activ"])
    implant = flat(layout, cell, layers["pSD"])
    well = flat(layout, cell, layers["NWell"])
    return ((activ & implant) - well).merged()


# guard ring instances

def ring_instances(layout, top):
    """(cell, transformation, path) of every placement of a guard ring cell under top."""
    rings = {cell.cell_index() for cell in layout.each_cell() if cell.name.startswith(PREFIX)}
    holding = set(rings)
    for index in rings:
        holding.update(layout.cell(index).caller_cells())

    found = []

    def walk(cell, trans, path):
        if cell.cell_index() in rings:
            found.append((cell, trans, path))
        for instance in cell.each_inst():
            if instance.cell_index not in holding:
                continue
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                walk(child, trans * member, path + (child.name,))

    walk(top, db.ICplxTrans(), (top.name,))
    return sorted(found, key=lambda item: (item[2], item[1].disp.x, item[1].disp.y))


def loop_count(region):
    """(loops, polygons) of a merged region; a closed ring is exactly (1, 1)."""
    polygons = list(region.each())
    return sum(polygon.holes() for polygon in polygons), len(polygons)


def bare_sides(layout, cell, layers, loop):
    """Sides of a closed p+ loop that carry no contact under Metal1."""
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    frame = loop.bbox()
    tied = (flat(layout, cell, layers["Cont"]) & db.Region(loop)
            & flat(layout, cell, layers["Metal1"]))
    bands = {"bottom": db.Box(hole.left, frame.bottom, hole.right, hole.bottom),
             "top": db.Box(hole.left, hole.top, hole.right, frame.top),
             "left": db.Box(frame.left, hole.bottom, hole.left, hole.top),
             "right": db.Box(hole.right, hole.bottom, frame.right, hole.top)}
    return [side for side, band in bands.items() if (tied & db.Region(band)).is_empty()]


def ring_findings(layout, top, layers):
    placements = ring_instances(layout, top)
    if not placements:
        raise CheckError(f"no guard ring found where one is expected (no {PREFIX}* cell under {top.name})")

    # Every placement of a cell has the same loops, so count them once per cell.
    counted = {}
    findings = []
    for cell, trans, path in placements:
        if cell.cell_index() not in counted:
            metal = flat(layout, cell, layers["Metal1"]).merged()
            diffusion = p_plus(layout, cell, layers)
            loops = {"p+": loop_count(diffusion), "Metal1": loop_count(metal)}
            bare = []
            if loops["p+"] == (1, 1):
                bare = bare_sides(layout, cell, layers, next(iter(diffusion.each())))
            counted[cell.cell_index()] = (loops, bare)
        loops, bare = counted[cell.cell_index()]
        problems = []
        for label, (count, polygons) in loops.items():
            if (count, polygons) != (1, 1):
                problems.append(f"{label} has {plural(count, 'loop')} in {plural(polygons, 'polygon')}, "
                                "where exactly one loop in one polygon is expected")
        if bare:
            problems.append(f"the {', '.join(bare)} {'side carries' if len(bare) == 1 else 'sides carry'} "
                            "no contact under Metal1")
        if problems:
            where = um_point(layout, db.Point(trans.disp.x, trans.disp.y))
            findings.append(f"guard ring {'/'.join(path)} at {where}: {'; '.join(problems)}")
    return findings, len(placements)


# NMOS gates

def gate_findings(layout, top, layers):
    activ = flat(layout, top, layers["Activ"])
    implant = flat(layout, top, layers["pSD"])
    well = flat(layout, top, layers["NWell"])
    poly = flat(layout, top, layers["GatPoly"])
    gates = ((poly & activ) - implant - well).merged()

    holes = db.Region()
    for polygon in ((activ & implant) - well).merged().each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))

    findings = []
    stray = sorted(gates.not_inside(holes).each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
    for polygon in stray:
        findings.append(f"NMOS gate at {um_point(layout, polygon.bbox().center())} "
                        "lies outside every closed p+ loop")
    return findings, gates.count()


# rppd resistors

def resistor_findings(layout, top, layers):
    """Every rppd body must have two heads, each with a contact under Metal1."""
    poly = (flat(layout, top, layers["GatPoly"]) + flat(layout, top, layers["PolyRes"])).merged()
    blocked = flat(layout, top, layers["SalBlock"])
    implant = flat(layout, top, layers["pSD"])
    activ = flat(layout, top, layers["Activ"])
    bodies = (poly & blocked & implant).merged().outside(activ)
    heads = (poly - blocked).merged()
    tied = (flat(layout, top, layers["Cont"]) & flat(layout, top, layers["Metal1"])).merged()

    findings = []
    for body in sorted(bodies.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        where = f"rppd at {um_point(layout, body.bbox().center())}"
        ends = list(heads.interacting(db.Region(body)).each())
        if len(ends) != 2:
            findings.append(f"{where} has {plural(len(ends), 'head')} where two are expected")
            continue
        for end in sorted(ends, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
            if (tied & db.Region(end)).is_empty():
                findings.append(f"{where}: the head at {um_point(layout, end.bbox().center())} "
                                "carries no contact under Metal1")
    return findings, bodies.count()


def inspect(path, top=None, parts=PARTS):
    """(findings, summary line) of the checks named in parts on the layout at path.

    A layout checked for rppd alone must hold at least one, so that a resistor whose layers went
    missing is never passed as a layout without resistors.
    """
    layout = load(path)
    cell = pick_top(layout, path, top)
    layers = layer_indexes(layout)
    findings, passed = [], []
    if "rings" in parts:
        ring_list, ring_count = ring_findings(layout, cell, layers)
        gate_list, gate_count = gate_findings(layout, cell, layers)
        findings += ring_list + gate_list
        passed += [f"{plural(ring_count, 'guard ring')} closed",
                   f"{plural(gate_count, 'NMOS gate')} inside closed p+ loops"]
    if "rppd" in parts:
        resistor_list, resistor_count = resistor_findings(layout, cell, layers)
        if resistor_count == 0 and "rings" not in parts:
            raise CheckError(f"no rppd found in {cell.name} where one is expected")
        findings += resistor_list
        passed.append(f"{plural(resistor_count, 'rppd')} contacted at both heads")
    summary = f"rings: {path} ({cell.name}) passes: {', '.join(passed)}"
    return findings, summary


def check(path, top=None, parts=PARTS):
    """Findings on the layout at path, as strings. Raises CheckError when it can't be checked."""
    return inspect(path, top, parts)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m beamlay.rings",
                                     description="Check guard rings, NMOS substrate ties and rppd contacts in a GDS.",
                                     epilog="Exit status: 0 pass, 1 findings, 2 the layout can't be checked.")
    parser.add_argument("layout", help="GDS file")
    parser.add_argument("--top", help="top cell (needed when the file has several)")
    parser.add_argument("--only", choices=PARTS,
                        help="run one part: rings (guard rings and NMOS gates) or rppd (resistor contacts)")
    try:
        args = parser.parse_args(argv)
    except SystemExit as stop:
        return stop.code

    try:
        findings, summary = inspect(args.layout, args.top, (args.only,) if args.only else PARTS)
    except CheckError as error:
        print(f"rings: error: {error}", file=sys.stderr)
        return 2

    if findings:
        for finding in findings:
            print(f"rings: FAIL {finding}")
        print(f"rings: {args.layout} fails with {plural(len(findings), 'finding')}")
        return 1
    print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Closed p+ guard ring around a box, tied to the substrate through one port B."""

import math

import klayout.db as db

from beamlay import route, tech
from beamlay.mos import check_length, default_name
from beamlay.route import um

PREFIX = "guard_ring"

# Largest box side and coordinate we accept, in um. A design choice, not a rule.
MAX_SIDE = 1000.0
MAX_COORDINATE = 10000.0


def min_width():
    return tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c")


def max_width():
    """Wider Metal1 would need the M1.f space across the hole."""
    return tech.rule("M1.f.w")


def min_pitch():
    return tech.rule("Cnt.a") + tech.rule("Cnt.b")


def psd_grow():
    return max(tech.rule("pSD.c1"), tech.rule("Cnt.g2") - tech.rule("Cnt.c"))


def min_clearance():
    """Smallest space from what a ring encloses to the ring's inner edge, in um.

    The enclosed cell may carry Activ, pSD, Metal1, GatPoly or NWell out to its own edge, and the
    ring's pSD reaches psd_grow() inside its Activ. With the kit's values pSD.b binds.
    """
    rule = tech.rule
    grow = psd_grow()
    space = max(rule("pSD.b") + grow, rule("pSD.d") + grow, rule("pSD.j") + grow,
                rule("Act.b"), rule("M1.b"), rule("M1.e"), rule("NW.f"), rule("Gat.d"), rule("Cnt.e"))
    step = tech.grid()
    return round(math.ceil(space / step - 1e-6) * step, 6)


def min_side():
    """Smallest side of the box, in um.

    The hole of every layer must pass its space rule, a square hole must pass the enclosed
    area rules of Activ and pSD, and each side must take one contact clear of the corners.
    """
    rule = tech.rule
    grow = psd_grow()
    side = max(rule("Act.b"), rule("M1.b"), rule("pSD.b") + 2 * grow,
               math.sqrt(rule("Act.e")), math.sqrt(rule("pSD.l")) + 2 * grow,
               rule("Cnt.a") + 2 * rule("Cnt.b") - 2 * rule("Cnt.c"))
    step = tech.grid()
    return round(math.ceil(side / step - 1e-6) * step, 6)


def check_box(box):
    try:
        left, bottom, right, top = box
    except (TypeError, ValueError):
        raise ValueError(f"box must be (left, bottom, right, top) in um, not {box!r}") from None
    for side, value in zip(("left", "bottom", "right", "top"), (left, bottom, right, top)):
        check_length(f"box {side}", value, -MAX_COORDINATE, MAX_COORDINATE)
    check_length("box width", right - left, min_side(), MAX_SIDE)
    check_length("box height", top - bottom, min_side(), MAX_SIDE)


def check_name(name):
    if not isinstance(name, str) or not name.startswith(PREFIX):
        raise ValueError(f"name must start with {PREFIX}, not {name!r}")


def settle(box, width, pitch, name):
    """Checked parameters with their defaults filled in."""
    check_box(box)
    width = min_width() if width is None else width
    pitch = min_pitch() if pitch is None else pitch
    check_length("width", width, min_width(), max_width())
    check_length("pitch", pitch, min_pitch(), MAX_SIDE)
    left, bottom, right, top = box
    if name is None:
        sizes = {"w": float(right - left), "h": float(top - bottom), "r": float(width)}
        if not math.isclose(pitch, min_pitch()):
            sizes["p"] = float(pitch)
        name = default_name(PREFIX, **sizes)
    check_name(name)
    return width, pitch, name


def frame(outer, inner):
    polygon = db.Polygon(outer)
    polygon.insert_hole(inner)
    return polygon


def row(low, high, pitch, size):
    """Lower edges of the contacts of a row centred between low and high."""
    count = (high - low - size) // pitch + 1
    if count < 1:
        return []
    used = (count - 1) * pitch + size
    start = low + route.snap_down((high - low - used) // 2)
    return [start + index * pitch for index in range(count)]


def contacts(cell, inner, width, pitch):
    size = um(tech.rule("Cnt.a"))
    space = um(tech.rule("Cnt.b"))
    inset = route.snap_down((width - size) // 2)
    outer = inner.enlarged(width, width)
    shapes = cell.shapes(cell.layout().layer(*tech.layer("Cont")))

    def put(x, y):
        shapes.insert(db.Box(x, y, x + size, y + size))

    # bottom and top rows run through the corners
    low_y = outer.bottom + inset
    high_y = outer.top - inset - size
    for x in row(outer.left + inset, outer.right - inset, pitch, size):
        put(x, low_y)
        put(x, high_y)

    # side rows stop Cnt.b short of them
    left_x = outer.left + inset
    right_x = outer.right - inset - size
    for y in row(low_y + size + space, high_y - space, pitch, size):
        put(left_x, y)
        put(right_x, y)


def guard_ring(layout, box, width=None, pitch=None, name=None):
    """A closed p+ ring of the given Activ width around box, with its contacts and Metal1.

    box is the ring's inner edge (left, bottom, right, top) in um and pitch the centre to centre
    space of the contacts. Port B lies on the bottom side. Nothing inside may come closer to box
    than min_clearance(), which around() checks.
    """
    width, pitch, name = settle(box, width, pitch, name)
    cell = layout.create_cell(name)
    inner = db.Box(*(um(value) for value in box))
    ring = um(width)
    outer = inner.enlarged(ring, ring)

    def put(layer, polygon):
        cell.shapes(layout.layer(*tech.layer(layer))).insert(polygon)

    put("Activ", frame(outer, inner))
    put("Metal1", frame(outer, inner))
    grow = um(psd_grow())
    put("pSD", frame(outer.enlarged(grow, grow), inner.enlarged(-grow, -grow)))
    contacts(cell, inner, ring, um(pitch))

    route.pin(cell, "Metal1", db.Box(outer.left, outer.bottom, outer.right, inner.bottom), "B")
    return cell


def check_clearance(clearance):
    check_length("clearance", clearance, min_clearance(), MAX_SIDE)


def inner_box(content, clearance):
    """The ring's inner edge, in um, around a content box (left, bottom, right, top) in um."""
    check_clearance(clearance)
    try:
        edges = [um(value) for value in content]
        left, bottom, right, top = edges
    except (TypeError, ValueError):
        raise ValueError(f"content must be (left, bottom, right, top) in um, not {content!r}") from None
    space = um(clearance)
    return tuple(value * tech.DBU for value in (left - space, bottom - space, right + space, top + space))


def around(layout, content, clearance=None, width=None, pitch=None, name=None):
    """A guard ring around a content box (left, bottom, right, top) in um, clearance away from it.

    clearance defaults to min_clearance(), and a smaller one raises ValueError.
    """
    clearance = min_clearance() if clearance is None else clearance
    return guard_ring(layout, inner_box(content, clearance), width, pitch, name)


def spice(box, width=None, pitch=None, name=None):
    """The subcircuit of guard_ring() at the same parameters: a bare B terminal."""
    width, pitch, name = settle(box, width, pitch, name)
    return f".subckt {name} B\n.ends {name}\n"

"""Rectangles, via arrays, via stacks, straps and pins on the SG13G2 stack."""

import klayout.db as db

from beamlay import tech


def um(value):
    return tech.to_dbu(value)


def snap_down(value):
    step = um(tech.grid())
    return (value // step) * step


def stretch(low, high, length):
    """Grow the span low..high evenly, on the grid, until it is at least length long."""
    short = length - (high - low)
    if short <= 0:
        return low, high
    grow = snap_down(short // 2) + um(tech.grid())
    return low - grow, high + grow


def rect(cell, name, box):
    """Draw a db.Box (in database units) on the layer called name."""
    layout = cell.layout()
    cell.shapes(layout.layer(*tech.layer(name))).insert(box)
    return box


def cut_rules(cut):
    """Size, space, array space, array threshold and the (lower, upper) enclosures of a cut."""
    rule = tech.rule
    if cut == "Cont":
        return rule("Cnt.a"), rule("Cnt.b"), rule("Cnt.b1"), 4, (rule("Cnt.c"), rule("M1.c1"))
    if cut == "Via1":
        return rule("V1.a"), rule("V1.b"), rule("V1.b1"), 3, (rule("V1.c1"), rule("Mn.c1"))
    if cut in ("Via2", "Via3", "Via4"):
        return rule("Vn.a"), rule("Vn.b"), rule("Vn.b1"), 3, (rule("Mn.c1"), rule("Mn.c1"))
    if cut == "TopVia1":
        return rule("TV1.a"), rule("TV1.b"), None, 0, (rule("TV1.c"), rule("TV1.d"))
    if cut == "TopVia2":
        return rule("TV2.a"), rule("TV2.b"), None, 0, (rule("TV2.c"), rule("TV2.d"))
    if cut == "Vmim":
        # the kit gives Vmim no rules of its own; its PCell draws it to the TopVia1 rules
        return rule("TV1.a"), rule("TV1.b"), None, 0, (rule("Mim.d"), rule("TV1.d"))
    raise ValueError(f"unknown cut layer {cut}")


def _fit(length, size, space):
    if length < size:
        return 0
    return (length + space) // (size + space)


def cut_array(cut, box, enclosure=None):
    """Boxes of a centred array of cuts that fills box, shrunk by the enclosure (one value or x and y).

    Without an enclosure the larger of the cut's two rules is kept on every side.
    """
    size, space, array_space, threshold, enclosures = cut_rules(cut)
    if enclosure is None:
        enclosure = max(enclosures)
    inset_x, inset_y = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
    size, space = um(size), um(space)
    left, bottom = box.left + um(inset_x), box.bottom + um(inset_y)
    right, top = box.right - um(inset_x), box.top - um(inset_y)
    if right - left < size or top - bottom < size:
        return []
    inner = db.Box(left, bottom, right, top)
    columns = _fit(inner.width(), size, space)
    rows = _fit(inner.height(), size, space)
    if array_space is not None and columns > threshold and rows > threshold:
        space = um(array_space)
        columns = _fit(inner.width(), size, space)
        rows = _fit(inner.height(), size, space)
    used_x = columns * size + (columns - 1) * space
    used_y = rows * size + (rows - 1) * space
    left = inner.left + snap_down((inner.width() - used_x) // 2)
    bottom = inner.bottom + snap_down((inner.height() - used_y) // 2)
    return [db.Box(left + column * (size + space), bottom + row * (size + space),
                   left + column * (size + space) + size, bottom + row * (size + space) + size)
            for column in range(columns) for row in range(rows)]


def cuts(cell, cut, box, enclosure=None):
    """Fill box with a centred array of cuts (see cut_array) and return the count."""
    found = cut_array(cut, box, enclosure)
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*tech.layer(cut)))
    for each in found:
        shapes.insert(each)
    return len(found)


def via_stack(cell, box, bottom="Metal1", top="TopMetal2", cut_box=None):
    """Every metal from bottom to top over box, joined by via arrays over cut_box (default box)."""
    low = tech.METALS.index(bottom)
    high = tech.METALS.index(top)
    if high < low:
        raise ValueError(f"via_stack: {top} lies below {bottom}")
    for index in range(low, high + 1):
        rect(cell, tech.METALS[index], box)
    for index in range(low, high):
        cut = tech.VIAS[index]
        if cuts(cell, cut, cut_box or box) == 0:
            area = cut_box or box
            raise ValueError(f"via_stack: no {cut} fits in a box of "
                             f"{area.width() * tech.DBU:.3f} x {area.height() * tech.DBU:.3f} um")
    return box


def strap(cell, metal, start, end, width):
    """A horizontal or vertical strap of the given width between two points, in database units."""
    (x1, y1), (x2, y2) = start, end
    half = width // 2
    if y1 == y2:
        box = db.Box(min(x1, x2), y1 - half, max(x1, x2), y1 - half + width)
    elif x1 == x2:
        box = db.Box(x1 - half, min(y1, y2), x1 - half + width, max(y1, y2))
    else:
        raise ValueError("strap: the two points must share x or y")
    return rect(cell, metal, box)


def pin(cell, metal, box, name):
    """A port: the shape on the metal's pin purpose, with its label on the same purpose."""
    rect(cell, metal + ".pin", box)
    layout = cell.layout()

    # The centre of a pin an odd number of grid steps across lies off the grid, so the label goes
    # on the grid point just below and left of it.
    centre = db.Point(box.left + snap_down(box.width() // 2), box.bottom + snap_down(box.height() // 2))
    text = db.Text(name, db.Trans(centre))
    cell.shapes(layout.layer(*tech.layer(metal + ".text"))).insert(text)
    return box


def label(cell, metal, box, name):
    """A net name on a metal, with no pin: the shape and a text at its centre."""
    rect(cell, metal, box)
    layout = cell.layout()
    centre = db.Point(box.left + snap_down(box.width() // 2), box.bottom + snap_down(box.height() // 2))
    cell.shapes(layout.layer(*tech.layer(metal + ".text"))).insert(db.Text(name, db.Trans(centre)))
    return box


def ports(cell):
    """Ports of a cell by name: {name: (metal, box)}, read back from its pin shapes."""
    layout = cell.layout()
    found = {}
    for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]:
        index = layout.find_layer(*tech.layer(metal + ".pin"))
        if index is None:
            continue
        labels = layout.find_layer(*tech.layer(metal + ".text"))
        texts = [] if labels is None else [shape.text for shape in cell.shapes(labels).each() if shape.is_text()]
        boxes = [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]
        for text in texts:
            point = text.trans.disp
            for box in boxes:
                if box.contains(db.Point(point.x, point.y)):
                    found[text.string] = (metal, box)
    return found


def box(left, bottom, right, top):
    """A db.Box from its edges in um."""
    return db.Box(um(left), um(bottom), um(right), um(top))


def place(top, cell, x=0.0, y=0.0, rotation=0):
    """An instance of cell in top, turned counterclockwise by rotation degrees (0, 90, 180 or 270)
    about its origin, which then moves to (x, y) in um."""
    if rotation not in (0, 90, 180, 270):
        raise ValueError(f"place: rotation must be 0, 90, 180 or 270, not {rotation!r}")
    return top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation // 90, False, um(x), um(y))))


def wire(cell, metal, points, width):
    """A Manhattan path through points (x, y) in um, width um wide, each segment reaching half the
    width past its ends so that corners are filled."""
    half = um(width) // 2
    drawn = []
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire: ({x1}, {y1}) to ({x2}, {y2}) is not horizontal or vertical")
        left, right = sorted((um(x1), um(x2)))
        bottom, top = sorted((um(y1), um(y2)))
        drawn.append(rect(cell, metal, db.Box(left - half, bottom - half, right + half, top + half)))
    return drawn


def expose(top, instance, names=None, rename=None):
    """Copy the ports of an instance's cell into the top cell, moved with the instance.

    names picks some ports (default all), rename maps a port to its name in the top cell.
    """
    rename = rename or {}
    placed = {}
    for name, (metal, box) in ports(instance.cell).items():
        if names is not None and name not in names:
            continue
        moved = box.transformed(instance.trans)
        placed[rename.get(name, name)] = pin(top, metal, moved, rename.get(name, name))
    return placed

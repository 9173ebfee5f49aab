"""MIM decoupling array: rows by columns of cap_cmim units between Metal5 and TopMetal1."""

import klayout.db as db

from beamlay import mos, route, tech
from beamlay.route import um

MAX_UNITS = 32

# Metal5 band below the array that carries MINUS, in um
MINUS_BAND = 2.0


def area_capacitance():
    """cap_cmim per plate area, in fF/um2 (cmim_caspec is in F/m2)."""
    return tech.value("cmim_caspec") * 1e3


def edge_capacitance():
    """cap_cmim per plate perimeter, in fF/um (cmim_cpspec is in F/m)."""
    return tech.value("cmim_cpspec") * 1e9


def capacitance(w, l):
    """Typical capacitance of one unit in fF, as the kit's model gives it."""
    return area_capacitance() * w * l + edge_capacitance() * 2 * (w + l)


def check_unit(w, l, names=("w", "l")):
    """One cap_cmim plate of w by l um: inside the kit's range and under rule Mim.g."""
    # the top plate is TopMetal1 over the whole unit, so a side can't be narrower than TM1.a
    low = max(tech.quantity("cmim_minLW"), tech.rule("TM1.a"))
    high = tech.quantity("cmim_maxLW")
    for name, value in zip(names, (w, l)):
        mos.check_length(name, value, low, high)
    area = w * l
    if area > tech.rule("Mim.g") + 1e-9:
        raise ValueError(f"{names[0]} x {names[1]} = {w:g} x {l:g} um is a plate of {area:g} um2, "
                         f"over the {tech.rule('Mim.g'):g} um2 of rule Mim.g")
    if area < tech.rule("Mim.f") - 1e-9:
        raise ValueError(f"{names[0]} x {names[1]} = {w:g} x {l:g} um is a plate of {area:g} um2, "
                         f"under the {tech.rule('Mim.f'):g} um2 of rule Mim.f")
    farads = capacitance(w, l) * 1e-15
    smallest, largest = tech.value("cmim_minC"), tech.value("cmim_maxC")
    if not smallest <= farads <= largest:
        raise ValueError(f"{names[0]} x {names[1]} = {w:g} x {l:g} um gives {farads * 1e12:.3f} pF, outside "
                         f"the kit's cap_cmim range of {smallest * 1e15:g} fF to {largest * 1e12:g} pF")


def check_budget(area, names):
    """MIM area of one cell in um2 against rule MIM.gR, the deck's recommended limit for a whole chip.

    The sign-off checks every cell of a configuration as one layout, so one cell must stay under it.
    """
    limit = tech.deck_rule("Mim.gR")
    if area > limit + 1e-6:
        raise ValueError(f"{names} hold {area:,.0f} um2 of MIM, over the {limit:,.0f} um2 "
                         f"of rule MIM.gR for a whole chip")


def check(w, l, rows, columns):
    check_unit(w, l)
    mos.check_count("rows", rows, 1, MAX_UNITS)
    mos.check_count("columns", columns, 1, MAX_UNITS)
    check_budget(rows * columns * w * l,
                 f"rows x columns = {rows} x {columns} units of w x l = {w:g} x {l:g} um")


def default_name(w, l, rows, columns):
    return mos.default_name("decap", w=float(w), l=float(l), r=rows, c=columns)


def draw_unit(cell, mim):
    """One plate: the MIM and its Vmim array. The caller draws Metal5 and TopMetal1 over it."""
    route.rect(cell, "MIM", mim)
    if route.cuts(cell, "Vmim", mim) == 0:
        raise RuntimeError("no Vmim fits in the plate")


def plate(cell, mim):
    """A whole capacitor over the box mim: plate, Metal5 around it and TopMetal1 on it.

    Returns the Metal5 and TopMetal1 boxes.
    """
    draw_unit(cell, mim)
    bottom = route.rect(cell, "Metal5", mim.enlarged(um(tech.rule("Mim.c"))))
    top = route.rect(cell, "TopMetal1", mim)
    return bottom, top


def decap(layout, w=20.0, l=20.0, rows=1, columns=1, name=None):
    """rows x columns cap_cmim units of w by l um, all in parallel. PLUS is the TopMetal1 over the
    units, MINUS a Metal5 band below the array."""
    check(w, l, rows, columns)
    cell = layout.create_cell(name or default_name(w, l, rows, columns))
    space = um(tech.rule("Mim.b"))
    width, height = um(w), um(l)
    for row in range(rows):
        for column in range(columns):
            x, y = column * (width + space), row * (height + space)
            draw_unit(cell, db.Box(x, y, x + width, y + height))

    # one TopMetal1 sheet over every unit and one Metal5 sheet under them
    array = db.Box(0, 0, columns * (width + space) - space, rows * (height + space) - space)
    top = route.rect(cell, "TopMetal1", array)
    bottom = route.rect(cell, "Metal5", array.enlarged(um(tech.rule("Mim.c"))))
    band = route.rect(cell, "Metal5", db.Box(bottom.left, bottom.bottom - um(MINUS_BAND), bottom.right, bottom.bottom))
    route.pin(cell, "TopMetal1", top, "PLUS")
    route.pin(cell, "Metal5", band, "MINUS")
    return cell


def spice(w=20.0, l=20.0, rows=1, columns=1, name=None):
    """The subcircuit of decap() at the same parameters, the top plate first."""
    check(w, l, rows, columns)
    name = name or default_name(w, l, rows, columns)
    return (f".subckt {name} PLUS MINUS\n"
            f"XC1 PLUS MINUS cap_cmim w={w:g}u l={l:g}u m={rows * columns}\n"
            f".ends {name}\n")

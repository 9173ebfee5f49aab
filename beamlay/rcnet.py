"""rppd resistor between A and Z, with an optional cap_cmim in parallel: the RC gate network."""

import klayout.db as db

from beamlay import decap, mos, route, tech
from beamlay.route import um


def sheet_resistance():
    """Typical rppd sheet resistance in ohm per square."""
    return tech.value("rppdG2_rspec")


def head_resistance(w):
    """Resistance of one contacted head of a resistor w um wide, in ohm (rppdG2C_rzspec is in ohm m)."""
    return tech.value("rppdG2C_rzspec") * 1e6 / w


def resistance(w, l):
    """Typical resistance of a straight rppd of w by l um in ohm, as the kit's model gives it."""
    return sheet_resistance() * l / (w + tech.quantity("rppdG2_lwd")) + 2 * head_resistance(w)


def check(w, l, cap_w=None, cap_l=None):
    mos.check_length("w", w, tech.quantity("rppd_minW"), tech.quantity("rppd_maxW"))
    mos.check_length("l", l, tech.quantity("rppd_minL"), tech.quantity("rppd_maxL"))
    if (cap_w is None) != (cap_l is None):
        raise ValueError("cap_w and cap_l must be given together, or neither for a plain resistor")
    if cap_w is not None:
        decap.check_unit(cap_w, cap_l, names=("cap_w", "cap_l"))
        decap.check_budget(cap_w * cap_l, f"cap_w x cap_l = {cap_w:g} x {cap_l:g} um")


def default_name(w, l, cap_w=None, cap_l=None):
    sizes = {"w": float(w), "l": float(l)}
    if cap_w is not None:
        sizes.update(cw=float(cap_w), cl=float(cap_l))
    return mos.default_name("rcnet", **sizes)


def draw_resistor(cell, w, l):
    """A straight rppd whose body spans x = 0 to l and y = 0 to w, in um.

    The body is the length under SalBlock. Each head carries one column of contacts, exactly
    Rppd.c from the SalBlock, under a Metal1 and Metal2 pad joined by Via1. Returns the two pads,
    A (left) and Z (right), in database units.
    """
    rule = tech.rule
    width, length = um(w), um(l)
    contact, poly_cover, salblock_space = um(rule("Cnt.a")), um(rule("Cnt.d")), um(rule("Rppd.c"))
    head = salblock_space + contact + poly_cover
    outer = um(max(rule("Rppd.b"), rule("Rppd.d")))

    # body and heads, and the layers that make the poly a resistor
    route.rect(cell, "PolyRes", db.Box(0, 0, length, width))
    route.rect(cell, "GatPoly", db.Box(-head, 0, 0, width))
    route.rect(cell, "GatPoly", db.Box(length, 0, length + head, width))
    route.rect(cell, "SalBlock", db.Box(0, -um(rule("Sal.c")), length, width + um(rule("Sal.c"))))
    cover = db.Box(-head - outer, -um(rule("Sal.c")), length + head + outer, width + um(rule("Sal.c")))
    route.rect(cell, "pSD", cover)
    route.rect(cell, "EXTBlock", cover)

    # single contacts, never a contact bar (CntB)
    metal_width = max(um(rule("V1.a") + 2 * rule("V1.c1")), contact + 2 * um(rule("M1.c1")),
                      mos.min_length(max(rule("M1.d"), rule("Mn.d")), width))
    pads = []
    for left in (-salblock_space - contact, length + salblock_space):
        column = db.Box(left, 0, left + contact, width)
        if route.cuts(cell, "Cont", column, enclosure=(0, rule("Cnt.d"))) == 0:
            raise RuntimeError("no contact fits in the resistor's head")
        pad_left = left + route.snap_down((contact - metal_width) // 2)
        pad = db.Box(pad_left, 0, pad_left + metal_width, width)
        route.rect(cell, "Metal1", pad)
        route.rect(cell, "Metal2", pad)
        if route.cuts(cell, "Via1", pad) == 0:
            raise RuntimeError("no Via1 fits on the resistor's head")
        pads.append(pad)
    return pads


def draw_capacitor(cell, a, z, cap_w, cap_l):
    """A cap_cmim above the resistor, its top plate on A and its bottom plate on Z.

    Each head rises through a via stack on a pad of TM1.a square beside it: A's up to TopMetal1,
    which runs up onto the top plate, and Z's up to Metal5, which runs up into the bottom plate.
    """
    rule = tech.rule
    side = um(rule("TM1.a"))

    # Snap the pad's offset from the head, never the head's middle, because the middle of a w that
    # is an odd multiple of the grid lies half a grid step off it.
    bottom = a.bottom + route.snap_down((a.height() - side) // 2)
    pad_a = db.Box(a.right - side, bottom, a.right, bottom + side)
    pad_z = db.Box(z.left, pad_a.bottom, z.left + side, pad_a.top)
    route.via_stack(cell, pad_a, "Metal2", "TopMetal1")
    route.via_stack(cell, pad_z, "Metal2", "Metal5")

    # Metal5 plate clears A's pad by the wide-metal space
    enclosure = um(rule("Mim.c"))
    mim_bottom = pad_a.top + um(rule("Mn.f")) + enclosure
    mim = db.Box(pad_a.left, mim_bottom, pad_a.left + um(cap_w), mim_bottom + um(cap_l))
    plate, _ = decap.plate(cell, mim)

    # A's TopMetal1 onto the top plate, Z's Metal5 into the bottom plate
    route.rect(cell, "TopMetal1", db.Box(pad_a.left, pad_a.bottom, pad_a.right, mim.bottom + side))
    route.rect(cell, "Metal5", db.Box(pad_z.left, pad_z.bottom, pad_z.right, plate.bottom + side))
    if pad_z.right > plate.right:
        route.rect(cell, "Metal5", db.Box(plate.left, plate.bottom, pad_z.right, plate.bottom + side))


def rcnet(layout, w=1.0, l=4.0, cap_w=None, cap_l=None, name=None):
    """An rppd of w by l um between A and Z, with a cap_cmim of cap_w by cap_l um across it when
    both are given. A and Z are on Metal2 over the resistor's two heads."""
    check(w, l, cap_w, cap_l)
    cell = layout.create_cell(name or default_name(w, l, cap_w, cap_l))
    a, z = draw_resistor(cell, w, l)
    if cap_w is not None:
        draw_capacitor(cell, a, z, cap_w, cap_l)
    route.pin(cell, "Metal2", a, "A")
    route.pin(cell, "Metal2", z, "Z")
    return cell


def spice(w=1.0, l=4.0, cap_w=None, cap_l=None, name=None):
    """The subcircuit of rcnet() at the same parameters. The resistor's body terminal is the kit
    symbol's global substrate, sub!."""
    check(w, l, cap_w, cap_l)
    name = name or default_name(w, l, cap_w, cap_l)
    lines = [f".subckt {name} A Z", f"XR1 A Z sub! rppd w={w:g}u l={l:g}u b=0 m=1"]
    if cap_w is not None:
        lines.append(f"XC1 A Z cap_cmim w={cap_w:g}u l={cap_l:g}u m=1")
    return "\n".join(lines + [f".ends {name}"]) + "\n"

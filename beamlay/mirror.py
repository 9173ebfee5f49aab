"""Common-centroid current mirror of m:k unit transistors in one row, with dummies at its ends."""

import klayout.db as db

from beamlay import mos, route
from beamlay.route import um

MAX_UNITS = 64

# IN rises to its bus on Metal2 and OUT on Metal3, so the two buses can lie one over the other
DRAINS = {"IN": "Metal2", "OUT": "Metal3"}


def check_ratio(m, k):
    mos.check_count("m", m, 1, MAX_UNITS)
    mos.check_count("k", k, 1, MAX_UNITS)
    if m + k > MAX_UNITS:
        raise ValueError(f"m + k = {m + k} units is more than the {MAX_UNITS} that one row takes")
    if m % 2 and k % 2:
        raise ValueError(f"m = {m} and k = {k} are both odd, so both would need the centre unit of the row "
                         "and no common-centroid pattern exists; double both or make one even")


def check(kind, wf, nf, l, m, k):
    mos.check(kind, wf, nf, 1, l)
    if nf % 2:
        raise ValueError(f"nf = {nf} must be even, so that every unit starts and ends in a source "
                         "and neighbouring units share it")
    check_ratio(m, k)
    if not mos.within_reach(kind, mos.Fingers(wf, l), [um(l)] * ((m + k) * nf + 2)):
        raise ValueError(f"a row of m + k = {m + k} units of nf = {nf} fingers at l = {l:g} um puts diffusion "
                         "further from the body taps than the latch-up rule allows")


def pattern(m, k):
    """Unit order along the row, as a list of 'IN' and 'OUT', symmetric about its centre.

    A unit count that is odd takes the centre. The rest go out in pairs at equal distances from
    the centre, and the pairs of the smaller count are spread evenly among all pairs.
    """
    check_ratio(m, k)
    total = m + k
    units = [None] * total
    if total % 2:
        units[total // 2] = "IN" if m % 2 else "OUT"
    pairs = total // 2
    fewer, more = ("IN", "OUT") if m // 2 <= k // 2 else ("OUT", "IN")
    spread = min(m // 2, k // 2)
    chosen = {(index * 2 + 1) * pairs // (2 * spread) for index in range(spread)}

    # pair 0 lies next to the centre, pair pairs - 1 at the row ends
    for pair in range(pairs):
        net = fewer if pair in chosen else more
        left = total // 2 - 1 - pair
        units[left] = units[total - 1 - left] = net
    return units


def default_name(kind, wf, nf, l, m, k):
    return mos.default_name(f"mirror_{kind}", wf=float(wf), nf=nf, l=float(l), m=m, k=k)


def mirror(layout, kind="nmos", wf=2.0, nf=2, l=0.5, m=2, k=5, name=None):
    """A mirror of m units on IN, diode connected, and k units on OUT, each nf fingers of wf by l.

    The units share their sources along one row, in the order of pattern(), and the row ends in
    one dummy gate on each side with its gate and diffusions on S. Ports: IN on Metal2, OUT on
    Metal3, S on Metal4, B on Metal1.
    """
    check(kind, wf, nf, l, m, k)
    plan = mos.Fingers(wf, l)
    units = pattern(m, k)
    cell = layout.create_cell(name or default_name(kind, wf, nf, l, m, k))

    # regions run S, drain, S, drain, ... S within each unit, with the dummies' S outside
    roles = ["S", "S"] + [region for net in units for region in [net, "S"] * (nf // 2)] + ["S"]
    nets = ["S"] + ["G"] * (len(units) * nf) + ["S"]
    row = ([um(l)] * len(nets), roles, nets)
    drawn = mos.draw_rows(cell, plan, [row], {"bottom": "G", "top": "G"}, DRAINS)
    strap = mos.draw_gate_straps(cell, drawn, {"G": ("left", "right")})["G"]

    # IN bus joins the right gate strap, which makes the mirror's diode
    width = mos.row_span(drawn)[0]
    right = mos.gate_columns(drawn)["right"]
    (bus_in,) = drawn["bus"]["IN"]
    bus_in = route.rect(cell, "Metal2", db.Box(bus_in.left, bus_in.bottom, right[1], bus_in.top))
    joint = db.Box(right[0], bus_in.bottom, right[1], bus_in.top)
    route.rect(cell, "Metal1", db.Box(right[0], strap.bottom, right[1], bus_in.top))
    if route.cuts(cell, "Via1", joint) == 0:
        raise RuntimeError("no Via1 fits where the IN bus meets the gate strap")

    # OUT bus runs on past the gate strap to its own strap on Metal3
    (bus_out,) = drawn["bus"]["OUT"]
    out_left = width + um(mos.DRAIN_OFFSET)
    out = db.Box(out_left, bus_out.bottom, out_left + um(mos.DRAIN_STRAP), bus_out.top)
    route.rect(cell, "Metal3", db.Box(bus_out.left, bus_out.bottom, out.right, bus_out.top))

    source = mos.draw_source(cell, drawn)
    mos.draw_frame(cell, kind, drawn, out.right)
    route.pin(cell, "Metal4", source, "S")
    route.pin(cell, "Metal2", bus_in, "IN")
    route.pin(cell, "Metal3", out, "OUT")
    return cell


def spice(kind="nmos", wf=2.0, nf=2, l=0.5, m=2, k=5, name=None):
    """The subcircuit of mirror() at the same parameters. The dummies are shorted, and LVS drops them."""
    check(kind, wf, nf, l, m, k)
    name = name or default_name(kind, wf, nf, l, m, k)
    return (f".subckt {name} IN OUT S B\n"
            + mos.device("XM1", ["IN", "IN", "S", "B"], kind, wf, nf, l, m)
            + mos.device("XM2", ["OUT", "IN", "S", "B"], kind, wf, nf, l, k)
            + f".ends {name}\n")

"""Stacked cascode: a common-source and a cascode device sharing one diffusion."""

import klayout.db as db

from beamlay import mos, route, tech
from beamlay.route import um


def check(kind, wf, nf, n, l1, l2, dummies=False):
    mos.check(kind, wf, nf, n, l1)
    mos.check_length("l2", l2, tech.quantity("nmos_minL"), tech.quantity("nmos_maxL"))
    mos.check_dummies(nf, dummies)


def default_name(kind, wf, nf, n, l1, l2, current=mos.SMALL_CURRENT, dummies=False):
    name = mos.default_name(f"cascode_{kind}", wf=float(wf), nf=nf, n=n, l=float(l1))
    if l2 != l1:
        name += f"_{float(l2):g}".replace(".", "p")
    return name + ("_dummies" if dummies else "") + mos.current_name(current)


def fold(kind, wf, nf, n, l1, l2, dummies):
    """Stacked fingers of each row: with dummies the rows fold in pairs, so that every row ends in sources."""
    plan = mos.Fingers(wf, min(l1, l2), middle=True)
    unit = [um(l1), um(l2)]
    if dummies:
        what = (f"at l1 = {l1:g} um and l2 = {l2:g} um with dummies = True, the shortest row (two of the "
                f"nf = {nf} stacked fingers and a dummy at each end)")
        pairs = mos.row_fingers(kind, plan, nf // 2, unit * 2, what, [um(l1)] * 2)
        return mos.pair_rows([2 * count for count in pairs] * n)
    what = f"at l1 = {l1:g} um and l2 = {l2:g} um, one stacked finger of nf = {nf}"
    return mos.row_fingers(kind, plan, nf, unit, what) * n


def planned(kind, wf, nf, n, l1, l2, current, dummies=False):
    """(finger pairs of each row, wiring, row plan) of cascode() at these parameters, the wiring held
    against its current."""
    folds = fold(kind, wf, nf, n, l1, l2, dummies)
    wiring = mos.Wiring(current, folds)
    plan = mos.Fingers(wf, min(l1, l2), middle=True, bus=wiring.bus_height * tech.DBU)
    wiring.fit(plan)
    return folds, wiring, plan


def cascode(layout, kind="nmos", wf=2.0, nf=1, n=1, l1=0.13, l2=0.13, current=mos.SMALL_CURRENT, name=None,
            dummies=False):
    """n parallel cells of nf stacked fingers, each wf wide, with gate lengths l1 and l2.

    Along a row the regions run S, MID, D, MID, S and so on, so every finger of the lower device
    (gate G1) shares its middle strip with one finger of the upper device (gate G2). Every G1 gate
    is contacted on a pad of its own below the row, on the side away from the drain bus, and every
    G2 gate on a pad above it. The middle strips rise on Metal2 to a Metal3 band between the G2
    pads and the drain bus, so neither gate's poly runs past them. With dummies, nf must be even,
    and every row carries one more gate of length l1 at each end on S, so that a small stack sees
    the row ends of a wide one. current is the average drain and source current in mA that the
    wiring is sized for. Ports: D on Metal3, G1 and G2 on Metal1, MID on Metal3, S on Metal4, B on
    Metal1; D and S move up to the top metal of their straps where the current makes them climb.
    """
    check(kind, wf, nf, n, l1, l2, dummies)
    folds, wiring, plan = planned(kind, wf, nf, n, l1, l2, current, dummies)
    cell = layout.create_cell(name or default_name(kind, wf, nf, n, l1, l2, current, dummies))

    rows = []
    for fingers in folds:
        lengths, gates = [], []
        for index in range(fingers):
            pair = ["G1", "G2"] if index % 2 == 0 else ["G2", "G1"]
            gates += pair
            lengths += [um(l1) if net == "G1" else um(l2) for net in pair]
        roles = [("S", "MID", "D", "MID")[index % 4] for index in range(2 * fingers + 1)]
        if dummies:
            lengths, roles, gates = [um(l1)] + lengths + [um(l1)], ["S"] + roles + ["S"], ["S"] + gates + ["S"]
        rows.append((lengths, roles, gates))
    drawn = mos.draw_rows(cell, plan, rows, {"bottom": "G1", "top": "G2"})
    gates = mos.finish(cell, kind, plan, drawn, {"G1": ("left",), "G2": ("right",)}, wiring)

    # middle bands reach left past the rows to one Metal3 link
    strap = um(mos.SIDE_STRAP)
    left = -mos.side_margin() + um(tech.rule("M1.b"))
    low, high = route.stretch(min(box.bottom for box in drawn["middle"]),
                              max(box.top for box in drawn["middle"]), mos.min_length(tech.rule("Mn.d"), strap))
    link = route.rect(cell, "Metal3", db.Box(left, low, left + strap, high))
    for box in drawn["middle"]:
        route.rect(cell, "Metal3", db.Box(link.left, box.bottom, box.right, box.top))

    route.pin(cell, "Metal1", gates["G1"], "G1")
    route.pin(cell, "Metal1", gates["G2"], "G2")
    route.pin(cell, "Metal3", link, "MID")
    return cell


def gate_resistance(kind="nmos", wf=2.0, nf=1, n=1, l1=0.13, l2=0.13, current=mos.SMALL_CURRENT, dummies=False):
    """Effective gate resistance of G1 and G2 of cascode() at the same parameters, from the geometry it
    draws, as {"G1": GateResistance, "G2": GateResistance} in ohm.

    Every gate is contacted at one end, G1 from the bottom on pads that hang off a bar fed from the
    left strap, and G2 from the top on a bar fed from the right strap. The dummies are on S and
    have no pads.
    """
    check(kind, wf, nf, n, l1, l2, dummies)
    folds, _, plan = planned(kind, wf, nf, n, l1, l2, current, dummies)

    # a bar passes the dummy beside its strap and stops at the last pad, short of the far dummy
    near = [um(l1)] if dummies else []
    widths = [plan.width(near + [um(l1), um(l2)] * count) for count in folds]
    found = {}
    for gate, length, side, access, stub in (
            ("G1", l1, "bottom", -plan.bar_contact[1], plan.pad_metal[1] - plan.bar_metal[1]),
            ("G2", l2, "top", plan.top_contact[0] - plan.wf, 0)):
        over = max(plan.pad, um(length))
        per_pad = len(route.cut_array("Cont", db.Box(0, 0, over, plan.pad), tech.rule("Cnt.d")))
        stub_width = over - 2 * (um(tech.rule("Cnt.d")) - um(tech.rule("M1.c1")))
        found[gate] = mos.gate_resistance_of(nf * n, wf, length, access * tech.DBU, 1, per_pad * nf * n,
                                             mos.bars_of(plan, widths, side == "bottom", 1, side),
                                             stub / stub_width)
    return found


def spice(kind="nmos", wf=2.0, nf=1, n=1, l1=0.13, l2=0.13, current=mos.SMALL_CURRENT, name=None, dummies=False):
    """The subcircuit of cascode() at the same parameters. Dummies are shorted, and LVS drops them."""
    check(kind, wf, nf, n, l1, l2, dummies)
    mos.check_current(current)
    name = name or default_name(kind, wf, nf, n, l1, l2, current, dummies)
    return (f".subckt {name} D G1 G2 MID S B\n"
            + mos.device("XM1", ["MID", "G1", "S", "B"], kind, wf, nf, l1, n)
            + mos.device("XM2", ["D", "G2", "MID", "B"], kind, wf, nf, l2, n)
            + f".ends {name}\n")

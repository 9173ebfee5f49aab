"""Stacked cascode: a common-source and a cascode device sharing one diffusion."""

import klayout.db as db

from beamlay import mos, route, tech
from beamlay.route import um


def check(kind, wf, nf, n, l1, l2):
    mos.check(kind, wf, nf, n, l1)
    mos.check_length("l2", l2, tech.quantity("nmos_minL"), tech.quantity("nmos_maxL"))


def default_name(kind, wf, nf, n, l1, l2):
    name = mos.default_name(f"cascode_{kind}", wf=float(wf), nf=nf, n=n, l=float(l1))
    return name if l2 == l1 else name + f"_{float(l2):g}".replace(".", "p")


def cascode(layout, kind="nmos", wf=2.0, nf=1, n=1, l1=0.13, l2=0.13, name=None):
    """n parallel cells of nf stacked fingers, each wf wide, with gate lengths l1 and l2.

    Along a row the regions run S, MID, D, MID, S and so on, so every finger of the lower device
    (gate G1) shares its middle strip with one finger of the upper device (gate G2). G1 is
    contacted at the bottom bar, G2 at the top bar next to the drain bus. Ports: D on Metal3, G1
    and G2 on Metal1, MID on Metal2, S on Metal4, B on Metal1.
    """
    check(kind, wf, nf, n, l1, l2)
    plan = mos.Fingers(wf, min(l1, l2), middle=True)
    cell = layout.create_cell(name or default_name(kind, wf, nf, n, l1, l2))

    rows = []
    for fingers in mos.row_fingers(kind, plan, nf, [um(l1), um(l2)]) * n:
        lengths, gates = [], []
        for index in range(fingers):
            pair = ["G1", "G2"] if index % 2 == 0 else ["G2", "G1"]
            gates += pair
            lengths += [um(l1) if net == "G1" else um(l2) for net in pair]
        roles = [("S", "MID", "D", "MID")[index % 4] for index in range(2 * fingers + 1)]
        rows.append((lengths, roles, gates))
    drawn = mos.draw_rows(cell, plan, rows, {"bottom": "G1", "top": "G2"})
    gates = mos.finish(cell, kind, plan, drawn, {"G1": ("left",), "G2": ("right",)})

    # middle straps reach left past the rows to one Metal2 link
    strap = um(mos.SIDE_STRAP)
    left = -mos.side_margin() + um(tech.rule("M1.b"))
    low, high = route.stretch(min(box.bottom for box in drawn["middle"]),
                              max(box.top for box in drawn["middle"]), mos.min_length(tech.rule("Mn.d"), strap))
    link = db.Box(left, low, left + strap, high)
    route.rect(cell, "Metal2", link)
    for box in drawn["middle"]:
        stub = db.Box(link.left, box.bottom, box.right, box.top)
        route.rect(cell, "Metal1", stub)
        pad = db.Box(link.left, box.bottom, link.right, box.top)
        if route.cuts(cell, "Via1", pad) == 0:
            raise ValueError("the middle strap is too narrow for a Via1")

    route.pin(cell, "Metal1", gates["G1"], "G1")
    route.pin(cell, "Metal1", gates["G2"], "G2")
    route.pin(cell, "Metal2", link, "MID")
    return cell


def spice(kind="nmos", wf=2.0, nf=1, n=1, l1=0.13, l2=0.13, name=None):
    """The subcircuit of cascode() at the same parameters."""
    check(kind, wf, nf, n, l1, l2)
    name = name or default_name(kind, wf, nf, n, l1, l2)
    return (f".subckt {name} D G1 G2 MID S B\n"
            + mos.device("XM1", ["MID", "G1", "S", "B"], kind, wf, nf, l1, n)
            + mos.device("XM2", ["D", "G2", "MID", "B"], kind, wf, nf, l2, n)
            + f".ends {name}\n")

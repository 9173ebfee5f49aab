"""Drain and source paths held against their design current, measured on the drawn cells."""

import math
import subprocess
import sys

import klayout.db as db
import pytest

from beamlay import cascode, mos, route, tech

# what each level carries, from the SG13G2 Process Specification, section 2.15, in mA
CUT_LIMIT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}

CHAIN = ["diffusion", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]
METALS = ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def metal_limit(metal, width):
    """mA of a line width um wide, written out from the same section."""
    if metal == "TopMetal1":
        return 15.0 * width
    if metal == "Metal1":
        return max(0.36, width)
    return max(0.6, 2.0 * width)


def net_shapes(cell):
    """Shapes of every labelled net by layer, from KLayout's own connectivity of the drawn cell."""
    layout = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(name):
        return l2n.make_layer(layout.layer(*tech.layer(name)), name)

    layers = {name: make(name) for name in CHAIN[1:]}
    poly = make("GatPoly")
    layers["diffusion"] = make("Activ") - poly
    l2n.register(layers["diffusion"], "diffusion")
    for name in CHAIN:
        l2n.connect(layers[name])
    for lower, upper in zip(CHAIN, CHAIN[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.connect(poly)
    l2n.connect(poly, layers["Cont"])
    for metal in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]:
        l2n.connect(layers[metal], l2n.make_text_layer(layout.layer(*tech.layer(metal + ".text")), metal + "_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    return {net.name: {name: l2n.shapes_of_net(net, layers[name], True) for name in CHAIN}
            for net in circuit.each_net() if net.name}


def rows_of(cell):
    """y spans of the device rows and their gate counts, from the gates, and the rows' right end."""
    layout = cell.layout()
    active = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & active
    spans = sorted({(gate.bbox().bottom, gate.bbox().top) for gate in gates.each()})
    counts = {span: sum(1 for gate in gates.each() if (gate.bbox().bottom, gate.bbox().top) == span)
              for span in spans}
    return spans, counts, active.interacting(gates).bbox().right


def count_in(region, box):
    return sum(1 for shape in region.each() if box.contains(shape.bbox().center()))


def measure(cell, net, gates_per_finger):
    """(what, measured mA, design share of the current as a fraction) for every level of a path."""
    shapes = net_shapes(cell)[net]
    spans, gates, right = rows_of(cell)
    fingers = sum(gates.values()) // gates_per_finger
    found = []

    # diffusion strips and the cuts over them
    for strip in shapes["diffusion"].each():
        box = strip.bbox()
        span = next((span for span in spans if box.bottom == span[0] and box.top == span[1]), None)
        if span is None:
            continue
        column = db.Box(box.left, span[0], box.right, span[1])
        share = 2 / fingers if gates[span] > gates_per_finger else 1 / fingers
        for cut in ("Cont", "Via1", "Via2", "Via3"):
            count = count_in(shapes[cut], column)
            if cut in ("Cont", "Via1") or count:
                found.append((f"{cut} of a strip", count * CUT_LIMIT[cut], share))
        if net == "D":
            riser = (shapes["Metal2"] & db.Region(db.Box(box.left - 500, span[0], box.right + 500, span[1]))).merged()
            for piece in riser.each():
                found.append(("Metal2 strip", metal_limit("Metal2", piece.bbox().width() * tech.DBU), share))

    # source plates of each row
    if net == "S":
        for span in spans:
            share = gates[span] / gates_per_finger / fingers
            plate = db.Box(0, span[0], right, span[1])
            limit = 0
            for metal in ("Metal4", "Metal5"):
                pieces = (shapes[metal] & db.Region(plate)).merged()
                if not pieces.is_empty():
                    height = min(piece.bbox().height() for piece in pieces.each()) * tech.DBU
                    limit += metal_limit(metal, height)
            found.append(("plate", limit, share))

    # drain buses, read in a window just past the end of the rows, where nothing else of D runs
    if net == "D":
        pair = max(sum(list(gates.values())[index:index + 2]) for index in range(0, len(spans), 2))
        share = pair / gates_per_finger / fingers
        window = db.Region(db.Box(right + 50, -10 ** 7, right + 350, 10 ** 7))
        buses = [piece.bbox() for piece in (shapes["Metal2"] & window).merged().each()]
        assert buses
        for bus in buses:
            limit = 0
            for metal in METALS:
                pieces = (shapes[metal] & window & db.Region(bus)).merged()
                if not pieces.is_empty():
                    limit += metal_limit(metal, min(piece.bbox().height() for piece in pieces.each()) * tech.DBU)
            found.append(("bus", limit, share))
            for cut in ("Via2", "Via3", "Via4"):
                count = count_in(shapes[cut], db.Box(0, bus.bottom, right, bus.top))
                if count:
                    found.append((f"{cut} of a bus", count * CUT_LIMIT[cut], share))

    # the strap that carries the pin
    pin_metal, pin = route.ports(cell)[net]
    column = db.Box(pin.left, -10 ** 7, pin.right, 10 ** 7)
    limit = 0
    for metal in METALS[METALS.index("Metal3" if net == "D" else "Metal4"):]:
        pieces = [piece.bbox() for piece in (shapes[metal] & db.Region(column)).merged().each()
                  if piece.bbox().height() >= pin.height()]
        if pieces:
            limit += metal_limit(metal, min(piece.width() for piece in pieces) * tech.DBU)
            top = metal
    assert top == pin_metal
    found.append(("strap", limit, 1.0))
    for cut in ("Via3", "Via4", "TopVia1"):
        count = count_in(shapes[cut], pin)
        if count:
            found.append((f"{cut} of the strap", count * CUT_LIMIT[cut], 1.0))
    return found


DRAWN = [
    ("mos", dict(kind="nmos", wf=4.0, nf=32, n=3, l=0.13, current=20.0), 1),
    ("cascode", dict(kind="nmos", wf=4.0, nf=32, n=3, current=25.0), 2),
    ("cascode", dict(kind="nmos", wf=2.0, nf=32, n=6, current=25.0), 2),
    ("mos", dict(kind="pmos", wf=0.3, nf=2, n=1, l=0.13), 1),
    ("cascode", dict(kind="nmos", wf=0.5, nf=3, n=3, l1=0.13, l2=0.2, current=0.5), 2),
]


@pytest.mark.parametrize("device, params, per_finger", DRAWN)
def test_every_level_of_drain_and_source_carries_its_share(new_layout, device, params, per_finger):
    draw = mos.mos if device == "mos" else cascode.cascode
    cell = draw(new_layout(), **params)
    current = params.get("current", mos.SMALL_CURRENT)
    for net in ("D", "S"):
        levels = measure(cell, net, per_finger)
        assert {"strap", "Cont of a strip", "Via1 of a strip"} <= {what for what, _, _ in levels}
        short = [(what, round(limit, 3), round(share * current, 3)) for what, limit, share in levels
                 if limit < share * current - 1e-9]
        assert short == [], net


def strap_metals(cell, net):
    """Metals and narrowest width in um of the strap under a pin."""
    shapes = net_shapes(cell)[net]
    pin = route.ports(cell)[net][1]
    column = db.Region(db.Box(pin.left, -10 ** 7, pin.right, 10 ** 7))
    found = {}
    for metal in METALS[METALS.index("Metal3" if net == "D" else "Metal4"):]:
        pieces = [piece.bbox() for piece in (shapes[metal] & column).merged().each()
                  if piece.bbox().height() >= pin.height()]
        if pieces:
            found[metal] = min(piece.width() for piece in pieces) * tech.DBU
    return found


# a device of 32 fingers in two rows, whose strips never bind here
WIDE = dict(kind="nmos", wf=2.0, nf=16, n=2, l=0.13)


def test_a_current_just_past_a_strap_widens_it(new_layout):
    assert strap_metals(mos.mos(new_layout(), **WIDE, current=1.6), "D") == {"Metal3": pytest.approx(0.8)}
    assert strap_metals(mos.mos(new_layout(), **WIDE, current=1.601), "D") == {"Metal3": pytest.approx(0.805)}
    assert strap_metals(mos.mos(new_layout(), **WIDE, current=1.601), "S") == {"Metal4": pytest.approx(0.805)}


def test_a_current_past_the_widest_strap_climbs_a_metal(new_layout):
    assert strap_metals(mos.mos(new_layout(), **WIDE, current=4.0), "D") == {"Metal3": pytest.approx(2.0)}
    assert strap_metals(mos.mos(new_layout(), **WIDE, current=4.01), "D") == {
        "Metal3": pytest.approx(1.005), "Metal4": pytest.approx(1.005)}


def bus_height(cell):
    """Height in um of the Metal2 drain bus, just past the end of the rows."""
    _, _, right = rows_of(cell)
    window = db.Region(db.Box(right + 50, -10 ** 7, right + 350, 10 ** 7))
    return max(piece.bbox().height() for piece in (net_shapes(cell)["D"]["Metal2"] & window).merged().each()) * tech.DBU


def test_a_current_just_past_a_bus_raises_it(new_layout):
    assert bus_height(mos.mos(new_layout(), **WIDE, current=3.2)) == pytest.approx(0.8)
    assert bus_height(mos.mos(new_layout(), **WIDE, current=3.205)) == pytest.approx(0.805)


@pytest.mark.parametrize("params, carried", [
    # one contact a strip
    (dict(kind="nmos", wf=0.3, nf=1, n=1, l=0.13), 0.3),
    # a Metal2 drain strip of 0.3 um takes 0.6 mA, the current of two of the 96 fingers
    (dict(kind="nmos", wf=4.0, nf=32, n=3, l=0.13), 0.6 * 96 / 2),
])
def test_a_current_past_what_the_strips_carry_raises(new_layout, params, carried):
    mos.mos(new_layout(), **params, current=carried)
    target = new_layout()
    with pytest.raises(ValueError, match=r"current = [\d.]+ mA puts .* on a diffusion strip"):
        mos.mos(target, **params, current=carried + 0.01)
    assert target.cells() == 0


def test_a_current_past_what_the_plate_carries_raises(new_layout):
    # a row of 32 fingers 0.3 um wide: the strips take 4.8 mA, the plate on Metal4 and Metal5 less
    params = dict(kind="nmos", wf=0.3, nf=32, n=1, l=0.13)
    plan = mos.Fingers(0.3, 0.13)
    height = (plan.strip_high - plan.strip_low) * tech.DBU
    carried = 2 * metal_limit("Metal4", height)
    cell = mos.mos(new_layout(), **params, current=carried)
    assert "Metal5" in {name for name, shapes in net_shapes(cell)["S"].items() if not shapes.is_empty()}
    with pytest.raises(ValueError, match=r"current = [\d.]+ mA puts .* on the source plate of a row"):
        mos.mos(new_layout(), **params, current=carried + 0.01)


def test_the_cascode_refuses_a_current_past_its_strips(new_layout):
    cascode.cascode(new_layout(), "nmos", 4.0, 32, 3, current=28.8)
    with pytest.raises(ValueError, match="current = 28.81 mA"):
        cascode.cascode(new_layout(), "nmos", 4.0, 32, 3, current=28.81)


@pytest.mark.parametrize("current", [-1.0, 0, "5", None, math.nan, math.inf, True])
def test_a_negative_or_non_numeric_current_raises(new_layout, current):
    target = new_layout()
    with pytest.raises(ValueError, match="current"):
        mos.mos(target, "nmos", 2.0, 2, 1, 0.13, current=current)
    with pytest.raises(ValueError, match="current"):
        cascode.cascode(target, "nmos", 2.0, 2, 1, current=current)
    with pytest.raises(ValueError, match="current"):
        mos.spice("nmos", 2.0, 2, 1, 0.13, current=current)
    with pytest.raises(ValueError, match="current"):
        cascode.spice("nmos", 2.0, 2, 1, current=current)
    assert target.cells() == 0


def test_the_current_names_the_cell_only_where_it_differs():
    assert mos.spice("nmos", 4.0, 32, 3, 0.13, current=20.0).split()[1] == "nmos_wf4_nf32_n3_l0p13_i20"
    assert cascode.spice("nmos", 4.0, 32, 3, current=0.5).split()[1] == "cascode_nmos_wf4_nf32_n3_l0p13_i0p5"
    assert mos.spice("nmos", 4.0, 32, 3, 0.13).split()[1] == "nmos_wf4_nf32_n3_l0p13"


# the table of limits

def test_limits_follow_the_process_specification():
    assert tech.max_current("Metal1", 0.16) == pytest.approx(0.36)
    assert tech.max_current("Metal1", 0.5) == pytest.approx(0.5)
    assert tech.max_current("Metal2", 0.2) == pytest.approx(0.6)
    assert tech.max_current("Metal2", 0.305) == pytest.approx(0.61)
    assert tech.max_current("TopMetal1", 1.64) == pytest.approx(24.6)
    assert [tech.max_current(cut) for cut in ("Cont", "Via1", "Via4", "TopVia1")] == [0.3, 0.4, 0.4, 1.4]


def test_a_metal_needs_a_width_and_a_cut_takes_none():
    with pytest.raises(ValueError, match="Metal3"):
        tech.max_current("Metal3")
    with pytest.raises(ValueError, match="Via2"):
        tech.max_current("Via2", 0.5)
    with pytest.raises(KeyError, match="nokit_metal"):
        tech.max_current("nokit_metal", 1.0)


def test_a_table_missing_a_layer_of_the_path_fails_at_import(tmp_path):
    script = ("import beamlay.tech as tech\n"
              "del tech.MAX_CURRENT['Via2']\n"
              "import beamlay.mos\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert "Via2" in run.stderr


def test_a_label_on_metal5_names_its_net(new_layout):
    cell = new_layout().create_cell("labelled")
    route.pin(cell, "Metal5", db.Box(0, 0, 2000, 2000), "D")
    route.via_stack(cell, db.Box(0, 0, 2000, 2000), "Metal4", "Metal5")
    shapes = net_shapes(cell)["D"]
    assert not shapes["Metal5"].is_empty() and not shapes["Metal4"].is_empty()

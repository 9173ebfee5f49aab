import klayout.db as db
import pytest

from beamlay import cascode, mos, route, tech
from beamlay.extracted import coupling


def region(cell, name):
    target = cell.layout()
    return db.Region(cell.begin_shapes_rec(target.layer(*tech.layer(name))))


def test_spice_matches_hand_written_subcircuit():
    expected = (".subckt cascode_nmos_wf2_nf16_n4_l0p13 D G1 G2 MID S B\n"
                "XM1 MID G1 S B sg13_lv_nmos w=32u l=0.13u ng=16 m=4\n"
                "XM2 D G2 MID B sg13_lv_nmos w=32u l=0.13u ng=16 m=4\n"
                ".ends cascode_nmos_wf2_nf16_n4_l0p13\n")
    assert cascode.spice("nmos", 2.0, 16, 4, 0.13, 0.13) == expected


def test_unequal_lengths_name_both_devices():
    text = cascode.spice("nmos", 1.0, 2, 1, 0.13, 0.2)
    assert text.split()[1] == "cascode_nmos_wf1_nf2_n1_l0p13_0p2"
    assert "l=0.13u" in text.splitlines()[1] and "l=0.2u" in text.splitlines()[2]


def test_ports_are_labelled_pins(new_layout):
    found = route.ports(cascode.cascode(new_layout(), "nmos", 2.0, 2, 1))
    assert {name: metal for name, (metal, _) in found.items()} == {
        "D": "Metal3", "G1": "Metal1", "G2": "Metal1", "MID": "Metal3", "S": "Metal4", "B": "Metal1"}


def test_both_devices_share_one_diffusion(new_layout):
    cell = cascode.cascode(new_layout(), "nmos", 2.0, 4, 1)
    assert region(cell, "Activ").merged().count() == 1 + 2
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    assert gates.count() == 2 * 4


@pytest.mark.parametrize("nf, n", [(1, 1), (2, 1), (16, 4), (64, 2)])
def test_middle_strips_are_contacted_and_joined_on_one_band(new_layout, nf, n):
    cell = cascode.cascode(new_layout(), "nmos", 2.0, nf, n)
    link = route.ports(cell)["MID"][1]
    band = [polygon for polygon in region(cell, "Metal3").merged().each() if polygon.bbox().contains(link.center())]
    assert len(band) == 1
    via2 = region(cell, "Via2") & db.Region(band[0])
    assert via2.count() == nf * n

    # every Via2 of the band sits on a riser that reaches a contacted middle strip
    risers = region(cell, "Metal2").merged().interacting(via2)
    strips = region(cell, "Metal1").merged().interacting(region(cell, "Via1") & risers)
    contacts = region(cell, "Cont") & region(cell, "Activ")
    assert risers.count() == strips.count() == nf * n
    assert all((contacts & db.Region(strip)).count() > 0 for strip in strips.each())


def gate_access(cell, gate):
    """Longest poly run, in um, from the active area of a gate's fingers to its first contact."""
    active = region(cell, "Activ")
    contacts = region(cell, "Cont")
    pin = route.ports(cell)[gate][1]
    metal = [polygon for polygon in region(cell, "Metal1").merged().each() if polygon.bbox().overlaps(pin)]
    own = region(cell, "Cont").interacting(db.Region(metal[0])) - active
    poly = region(cell, "GatPoly").merged()
    runs = []
    for finger in (poly & active).each():
        piece = poly.interacting(db.Region(finger.bbox()))
        reached = (own & piece).bbox()
        if reached.empty():
            continue
        box = finger.bbox()
        runs.append(min(abs(box.bottom - reached.top), abs(reached.bottom - box.top)))
    assert runs
    return max(runs) * tech.DBU


def test_each_gate_is_contacted_at_the_nearest_rule_distance(new_layout):
    cell = cascode.cascode(new_layout(), "nmos", 4.0, 32, 3, current=25.0)
    assert gate_access(cell, "G1") == pytest.approx(tech.rule("Cnt.e"))
    assert gate_access(cell, "G2") == pytest.approx(tech.rule("Cnt.e"))


def test_no_middle_or_drain_metal_lies_between_g1_and_its_contacts(new_layout):
    cell = cascode.cascode(new_layout(), "nmos", 4.0, 32, 3, current=25.0)
    active = region(cell, "Activ")
    fingers = (region(cell, "GatPoly") & active).merged()
    g1 = route.ports(cell)["G1"][1]
    bar = [polygon for polygon in region(cell, "Metal1").merged().each() if polygon.bbox().overlaps(g1)][0]
    contacts = region(cell, "Cont").interacting(db.Region(bar)) - active
    paths = (region(cell, "GatPoly") - active).merged().interacting(contacts)
    for name in ("Metal1", "Metal2", "Metal3"):
        others = region(cell, name).merged() - db.Region(bar)
        assert (others & paths).is_empty(), name
    assert fingers.count() == 2 * 32 * 3


@pytest.mark.parametrize("nf", [0, 65])
def test_finger_count_outside_range_raises(new_layout, nf):
    with pytest.raises(ValueError, match="nf"):
        cascode.cascode(new_layout(), "nmos", 2.0, nf, 1)


def test_finger_count_limit_passes():
    cascode.spice("nmos", 2.0, 64, 1)


def test_short_second_gate_raises(new_layout):
    with pytest.raises(ValueError, match="l2"):
        cascode.cascode(new_layout(), "nmos", 2.0, 2, 1, 0.13, 0.125)


def test_off_grid_width_raises(new_layout):
    with pytest.raises(ValueError, match="wf"):
        cascode.cascode(new_layout(), "nmos", 2.001, 2, 1)


def test_unknown_kind_raises():
    with pytest.raises(ValueError, match="kind"):
        cascode.spice("nokit", 2.0, 2, 1)


def test_minimum_finger_width_passes_and_5nm_under_raises(new_layout):
    low = mos.min_finger_width()
    cascode.cascode(new_layout(), "nmos", low, 2, 1)
    with pytest.raises(ValueError, match="wf"):
        cascode.cascode(new_layout(), "nmos", round(low - 0.005, 3), 2, 1)


def test_gate_resistance_of_the_stack_against_a_hand_calculation():
    # wf 4, nf 32, n 3: three rows of 65 diffusions of 0.38 um and 64 gates of 0.13 um, 33.02 um
    # long. Every gate has a pad with one contact Cnt.e = 0.14 um from the active area, and each
    # bar of Metal1 0.26 um wide runs from the middle of its strap, 0.9 + 0.15 um out, to the last
    # pad, 33.02 - 0.38 + 1.05 = 33.69 um, fed from that end only. G1 has two bars (row 0 and the
    # pair of rows 1 and 2) and a stub of 1.26 um by 0.26 um from each pad down to its bar. G2
    # has one bar per row.
    sheet, contact, metal1 = 7.0, 15.0, 0.110
    finger = sheet * 4.0 / 0.13 / 3
    reach = sheet * 0.14 / 0.13
    bar = metal1 * 33.69 / 0.26 / 3
    g1 = (finger + reach + metal1 * 1.26 / 0.26) / 96 + contact / 96 + bar / 2
    g2 = (finger + reach) / 96 + contact / 96 + bar / 3

    found = cascode.gate_resistance("nmos", 4.0, 32, 3, current=25.0)
    assert found["G1"].total == pytest.approx(g1, rel=0.01)
    assert found["G2"].total == pytest.approx(g2, rel=0.01)
    assert found["G1"].poly == pytest.approx((finger + reach + metal1 * 1.26 / 0.26) / 96, rel=0.01)


@pytest.mark.parametrize("params", [dict(wf=4.0, nf=32, n=3, current=25.0), dict(wf=0.5, nf=3, n=3, l2=0.2),
                                    dict(wf=1.53, nf=59, n=1, l1=0.315, l2=0.365)])
def test_gate_resistance_counts_the_drawn_contacts(new_layout, params):
    cell = cascode.cascode(new_layout(), "nmos", **params)
    found = cascode.gate_resistance("nmos", **params)
    target = cell.layout()
    shapes = {name: db.Region(cell.begin_shapes_rec(target.layer(*tech.layer(name))))
              for name in ("Cont", "GatPoly", "Activ")}
    drawn = ((shapes["Cont"] & shapes["GatPoly"]) - shapes["Activ"]).count()
    assert sum(tech.GATE_CONTACT / part.contacts for part in found.values()) == pytest.approx(drawn)


def test_drain_to_input_gate_wiring_of_the_stack_stays_under_a_femtofarad(new_layout, extract):
    # k at fast_cold falls by about 0.07 for each femtofarad from OUT to the M1 gate
    layout = new_layout()
    cell = cascode.cascode(layout, "nmos", 4.0, 32, 3, current=25.0)
    (netlist,) = extract({cell.name: (layout, cascode.spice("nmos", 4.0, 32, 3, current=25.0))}, "rc").values()
    assert coupling(netlist, "D", "G1") < 1e-15
    assert coupling(netlist, "G1", "MID") < 5e-15


# dummy gates

def gate_nets(cell):
    """Port of the net of every gate, row by row from the bottom and left to right; None for a net
    without a port."""
    target = cell.layout()
    connected = db.LayoutToNetlist(db.RecursiveShapeIterator(target, cell, []))
    stack = ["GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4"]
    layers = {name: connected.make_layer(target.layer(*tech.layer(name)), name) for name in stack}
    for name in stack:
        connected.connect(layers[name])
    for lower, upper in zip(stack, stack[1:]):
        connected.connect(layers[lower], layers[upper])
    connected.extract_netlist()

    ports = {connected.probe_net(layers[metal], box.center()).cluster_id: name
             for name, (metal, box) in route.ports(cell).items() if metal in layers}
    rows = {}
    for gate in (region(cell, "GatPoly") & region(cell, "Activ")).merged().each():
        net = connected.probe_net(layers["GatPoly"], gate.bbox().center())
        rows.setdefault(gate.bbox().bottom, []).append((gate.bbox().left, ports.get(net.cluster_id)))
    return [[name for _, name in sorted(rows[y])] for y in sorted(rows)]


@pytest.mark.parametrize("wf, nf, n", [(6.0, 2, 1), (2.0, 16, 2)])
def test_dummies_add_a_source_gate_at_each_row_end_and_change_nothing_else(new_layout, wf, nf, n):
    plain = gate_nets(cascode.cascode(new_layout(), "nmos", wf, nf, n))
    dummied = gate_nets(cascode.cascode(new_layout(), "nmos", wf, nf, n, dummies=True))
    assert all(row[0] == row[-1] == "S" for row in dummied)
    assert [row[1:-1] for row in dummied] == plain
    real = [net for row in dummied for net in row[1:-1]]
    assert real.count("G1") == real.count("G2") == nf * n


def test_dummies_need_an_even_finger_count(new_layout):
    target = new_layout()
    with pytest.raises(ValueError, match="nf = 3"):
        cascode.cascode(target, "nmos", 2.0, 3, 1, dummies=True)
    assert target.cells() == 0
    with pytest.raises(ValueError, match="nf = 3"):
        cascode.gate_resistance("nmos", 2.0, 3, 1, dummies=True)


def test_dummies_name_the_cell_and_leave_the_devices(new_layout):
    plain = cascode.spice("nmos", 6.0, 2, 1, 0.13, 0.13)
    dummied = cascode.spice("nmos", 6.0, 2, 1, 0.13, 0.13, dummies=True)
    assert dummied.split()[1] == "cascode_nmos_wf6_nf2_n1_l0p13_dummies"
    assert dummied.splitlines()[1:3] == plain.splitlines()[1:3]
    assert cascode.spice("nmos", 6.0, 2, 1, 0.13, 0.2, 25.0, dummies=True).split()[1] == \
        "cascode_nmos_wf6_nf2_n1_l0p13_0p2_dummies_i25"
    assert cascode.cascode(new_layout(), "nmos", 6.0, 2, 1, dummies=True).name == dummied.split()[1]


def test_dummies_lengthen_only_the_gate_bars():
    # only the bars differ: each also passes the dummy by its strap, 0.38 + 0.13 um on 2.42 - 0.38 + 1.05 um
    plain = cascode.gate_resistance("nmos", 6.0, 2, 1, 0.13, 0.13)
    dummied = cascode.gate_resistance("nmos", 6.0, 2, 1, 0.13, 0.13, dummies=True)
    for gate in ("G1", "G2"):
        assert dummied[gate].poly == plain[gate].poly
        assert dummied[gate].contacts == plain[gate].contacts
        assert dummied[gate].metal == pytest.approx(plain[gate].metal * (3.09 + 0.51) / 3.09)

import klayout.db as db
import pytest

from beamlay import mirror, mos, route, tech


def centroid(units, net):
    places = [index for index, name in enumerate(units) if name == net]
    return sum(places) / len(places)


def drain_columns(cell, wf, l):
    """x centres of the IN and OUT drain columns, read where they rise from the fingers to the buses."""
    plan = mos.Fingers(wf, l)
    band = db.Region(db.Box(cell.bbox().left, plan.top_metal[1], cell.bbox().right, plan.bus[0]))
    layout = cell.layout()
    columns = {}
    for net, metal in mirror.DRAINS.items():
        shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(metal)))) & band
        columns[net] = sorted(polygon.bbox().center().x for polygon in shapes.merged().each())
    return columns


def test_design_ratio_follows_the_plan():
    assert mirror.pattern(2, 5) == ["OUT", "IN", "OUT", "OUT", "OUT", "IN", "OUT"]


@pytest.mark.parametrize("m, k", [(2, 5), (2, 10), (1, 2), (2, 6), (5, 2), (3, 10), (4, 4)])
def test_centroids_of_in_and_out_coincide(m, k):
    units = mirror.pattern(m, k)
    assert units.count("IN") == m and units.count("OUT") == k
    assert centroid(units, "IN") == centroid(units, "OUT") == (m + k - 1) / 2
    assert units == units[::-1]


@pytest.mark.parametrize("m, k", [(2, 5), (2, 10)])
def test_drawn_drains_share_their_centroid(new_layout, m, k):
    cell = mirror.mirror(new_layout(), "pmos", 1.0, 2, 0.13, m, k)
    columns = drain_columns(cell, 1.0, 0.13)
    assert len(columns["IN"]) == m and len(columns["OUT"]) == k
    every = sorted(columns["IN"] + columns["OUT"])
    middle = (every[0] + every[-1]) / 2
    assert sum(columns["IN"]) / m == pytest.approx(middle, abs=1)
    assert sum(columns["OUT"]) / k == pytest.approx(middle, abs=1)


def test_swapped_counts_swap_the_drains(new_layout):
    forward = drain_columns(mirror.mirror(new_layout(), "nmos", 1.0, 2, 0.13, 2, 5), 1.0, 0.13)
    backward = drain_columns(mirror.mirror(new_layout(), "nmos", 1.0, 2, 0.13, 5, 2), 1.0, 0.13)
    assert forward["IN"] == backward["OUT"] and forward["OUT"] == backward["IN"]
    assert mirror.pattern(5, 2) == [{"IN": "OUT", "OUT": "IN"}[net] for net in mirror.pattern(2, 5)]


@pytest.mark.parametrize("m, k", [(1, 5), (5, 1), (1, 1), (3, 7)])
def test_both_counts_odd_raises_before_drawing(new_layout, m, k):
    layout = new_layout()
    with pytest.raises(ValueError, match=r"m = \d+ and k = \d+ are both odd"):
        mirror.mirror(layout, "pmos", 1.0, 2, 0.13, m, k)
    assert layout.cells() == 0


@pytest.mark.parametrize("m, k, name", [(0, 2, "m"), (2, 0, "k"), (2.0, 5, "m"), (2, None, "k"), (40, 26, "m \\+ k")])
def test_bad_counts_raise_naming_them(m, k, name):
    with pytest.raises(ValueError, match=name):
        mirror.spice("nmos", 1.0, 2, 0.13, m, k)


@pytest.mark.parametrize("change, name", [({"wf": 0.295}, "wf"), ({"l": 10.005}, "l"), ({"nf": 3}, "nf"),
                                          ({"nf": 0}, "nf"), ({"kind": "nokit"}, "kind")])
def test_unit_outside_limits_raises_naming_it(change, name):
    unit = {"kind": "nmos", "wf": 1.0, "nf": 2, "l": 0.13, **change}
    with pytest.raises(ValueError, match=name):
        mirror.spice(unit["kind"], unit["wf"], unit["nf"], unit["l"], 2, 5)


def test_row_past_the_latch_up_reach_raises(new_layout):
    mirror.mirror(new_layout(), "pmos", 1.0, 2, 0.5, 2, 10)
    layout = new_layout()
    with pytest.raises(ValueError, match="m \\+ k = 13 units"):
        mirror.mirror(layout, "pmos", 1.0, 2, 1.0, 3, 10)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match="m \\+ k = 13 units"):
        mirror.spice("pmos", 1.0, 2, 1.0, 3, 10)


def test_spice_writes_in_as_m_units_and_out_as_k():
    assert mirror.spice("pmos", 4.0, 2, 1.0, 2, 5) == (
        ".subckt mirror_pmos_wf4_nf2_l1_m2_k5 IN OUT S B\n"
        "XM1 IN IN S B sg13_lv_pmos w=8u l=1u ng=2 m=2\n"
        "XM2 OUT IN S B sg13_lv_pmos w=8u l=1u ng=2 m=5\n"
        ".ends mirror_pmos_wf4_nf2_l1_m2_k5\n")


def test_ports_and_name(new_layout):
    cell = mirror.mirror(new_layout(), "nmos", 2.0, 4, 0.25, 2, 6)
    assert cell.name == mirror.spice("nmos", 2.0, 4, 0.25, 2, 6).split()[1]
    found = route.ports(cell)
    assert {name: metal for name, (metal, _) in found.items()} == {
        "IN": "Metal2", "OUT": "Metal3", "S": "Metal4", "B": "Metal1"}


def test_every_row_end_is_a_dummy_on_the_source(new_layout):
    wf, nf, l, m, k = 1.0, 4, 0.13, 2, 5
    cell = mirror.mirror(new_layout(), "nmos", wf, nf, l, m, k)
    layout = cell.layout()
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    assert gates.count() == (m + k) * nf + 2

import klayout.db as db
import pytest

from beamlay import mirror, mos, route, tech


def centroid(units, net):
    places = [index for index, name in enumerate(units) if name == net]
    return sum(places) / len(places)


def rows_of(cell):
    """Active boxes of the rows, bottom to top, without the taps at the sides."""
    active = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer("Activ")))).merged()
    boxes = sorted((polygon.bbox() for polygon in active.each()), key=lambda box: box.left)
    return sorted(boxes[1:-1], key=lambda box: box.bottom), boxes[0], boxes[-1]


def drain_columns(cell, wf, l):
    """(x, y) centres of the IN and OUT drain columns, read in each row where they rise from the
    fingers to the buses."""
    plan = mos.Fingers(wf, l)
    layout = cell.layout()
    columns = {net: [] for net in mirror.DRAINS}
    for row in rows_of(cell)[0]:
        band = db.Region(db.Box(row.left, row.bottom + plan.top_metal[1], row.right, row.bottom + plan.bus[0]))
        for net, metal in mirror.DRAINS.items():
            shapes = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(metal)))) & band
            columns[net] += sorted((box.center().x, box.center().y) for box in
                                   (polygon.bbox() for polygon in shapes.merged().each()))
    return columns


def mean(points):
    return tuple(sum(point[axis] for point in points) / len(points) for axis in (0, 1))


def units_in_rows(rows):
    """(x, y) of every unit by net, x counted from the middle of its row and y by row."""
    places = {"IN": [], "OUT": []}
    for y, (ins, outs) in enumerate(rows):
        units = mirror.order(ins, outs)
        for x, net in enumerate(units):
            places[net].append((x - (len(units) - 1) / 2, y))
    return places


def test_design_ratio_follows_the_plan():
    assert mirror.pattern(2, 5) == ["OUT", "IN", "OUT", "OUT", "OUT", "IN", "OUT"]


@pytest.mark.parametrize("m, k", [(2, 5), (2, 10), (1, 2), (2, 6), (5, 2), (3, 10), (4, 4)])
def test_centroids_of_in_and_out_coincide(m, k):
    units = mirror.pattern(m, k)
    assert units.count("IN") == m and units.count("OUT") == k
    assert centroid(units, "IN") == centroid(units, "OUT") == (m + k - 1) / 2
    assert units == units[::-1]


BIAS_UNIT = ("pmos", 4.0, 2, 1.0)


@pytest.mark.parametrize("m, k", [(2, 5), (2, 10)])
def test_drawn_drains_share_their_centroid(new_layout, m, k):
    cell = mirror.mirror(new_layout(), "pmos", 1.0, 2, 0.13, m, k)
    columns = drain_columns(cell, 1.0, 0.13)
    assert len(columns["IN"]) == m and len(columns["OUT"]) == k
    every = sorted(x for x, _ in columns["IN"] + columns["OUT"])
    middle = (every[0] + every[-1]) / 2
    assert mean(columns["IN"])[0] == pytest.approx(middle, abs=1)
    assert mean(columns["OUT"])[0] == pytest.approx(middle, abs=1)


def test_swapped_counts_swap_the_drains(new_layout):
    forward = drain_columns(mirror.mirror(new_layout(), "nmos", 1.0, 2, 0.13, 2, 5), 1.0, 0.13)
    backward = drain_columns(mirror.mirror(new_layout(), "nmos", 1.0, 2, 0.13, 5, 2), 1.0, 0.13)
    assert forward["IN"] == backward["OUT"] and forward["OUT"] == backward["IN"]
    assert mirror.pattern(5, 2) == [{"IN": "OUT", "OUT": "IN"}[net] for net in mirror.pattern(2, 5)]


def test_the_bias_unit_takes_the_ratios_in_three_rows():
    widest = mirror.widest_row(*BIAS_UNIT)
    assert widest == 12
    assert mirror.arrange(2, 5, widest) == [(2, 5)]
    assert mirror.arrange(3, 10, widest) == [(1, 4), (1, 2), (1, 4)]
    assert mirror.arrange(3, 20, widest) == [(1, 6), (1, 8), (1, 6)]
    assert mirror.arrange(20, 3, widest) == [(6, 1), (8, 1), (6, 1)]
    for ins, outs in mirror.arrange(3, 20, widest):
        units = mirror.order(ins, outs)
        assert units[len(units) // 2] == "IN"


@pytest.mark.parametrize("m, k", [(3, 10), (3, 20), (10, 3), (20, 3), (8, 24), (4, 12), (1, 62)])
def test_centroids_coincide_in_rows(m, k):
    rows = mirror.arrange(m, k, mirror.widest_row(*BIAS_UNIT))
    assert len(rows) > 1
    assert sum(ins for ins, _ in rows) == m and sum(outs for _, outs in rows) == k
    assert rows == rows[::-1]
    assert max(ins + outs for ins, outs in rows) <= mirror.widest_row(*BIAS_UNIT)
    places = units_in_rows(rows)
    assert mean(places["IN"]) == pytest.approx(mean(places["OUT"]))
    assert mean(places["IN"]) == pytest.approx((0, (len(rows) - 1) / 2))


@pytest.mark.parametrize("unit, m, k, rows", [
    (BIAS_UNIT, 3, 10, 3), (BIAS_UNIT, 3, 20, 3), (BIAS_UNIT, 10, 3, 3), (("nmos", 4.0, 4, 0.5), 4, 12, 2)])
def test_drawn_drains_share_their_centroid_in_rows(new_layout, unit, m, k, rows):
    kind, wf, nf, l = unit
    cell = mirror.mirror(new_layout(), kind, wf, nf, l, m, k)
    assert len(rows_of(cell)[0]) == rows
    columns = drain_columns(cell, wf, l)
    assert len(columns["IN"]) == m * nf // 2 and len(columns["OUT"]) == k * nf // 2
    assert mean(columns["IN"]) == pytest.approx(mean(columns["OUT"]), abs=1)
    every = columns["IN"] + columns["OUT"]
    middle = tuple((min(point[axis] for point in every) + max(point[axis] for point in every)) / 2 for axis in (0, 1))
    assert mean(columns["IN"]) == pytest.approx(middle, abs=1)


def test_swapped_counts_swap_the_drains_in_rows(new_layout):
    forward = drain_columns(mirror.mirror(new_layout(), *BIAS_UNIT, 3, 20), 4.0, 1.0)
    backward = drain_columns(mirror.mirror(new_layout(), *BIAS_UNIT, 20, 3), 4.0, 1.0)
    assert forward["IN"] == backward["OUT"] and forward["OUT"] == backward["IN"]
    assert len(forward["IN"]) == 3


@pytest.mark.parametrize("unit, m, k", [(BIAS_UNIT, 3, 10), (BIAS_UNIT, 8, 24), (("nmos", 4.0, 4, 0.5), 4, 12),
                                        (("pmos", 1.0, 2, 0.13), 2, 5)])
def test_every_drawn_row_lies_within_the_reach_of_its_taps(new_layout, unit, m, k):
    cell = mirror.mirror(new_layout(), *unit, m, k)
    rows, left, right = rows_of(cell)
    assert (min(row.left for row in rows) - left.right, right.left - max(row.right for row in rows)) == \
        mos.tap_offsets()
    for row in rows:
        reach = mos.farthest(row.width(), row.left - left.right, right.left - row.right) * tech.DBU
        assert reach <= mos.reach_rule(unit[0])[1]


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


# One unit of nf 2 between its dummies is 4 l + 1.9 um wide and reaches exactly 20 um at l = 8.62 um.
def test_a_unit_just_inside_the_reach_draws_in_rows(new_layout):
    cell = mirror.mirror(new_layout(), "pmos", 1.0, 2, 8.62, 1, 2)
    assert [(box.width(), box.height()) for box in rows_of(cell)[0]] == [(36380, 1000)] * 3


def test_a_unit_past_the_reach_raises_naming_l_and_nf(new_layout):
    layout = new_layout()
    with pytest.raises(ValueError, match=r"l = 8.625 um, one unit of nf = 2 fingers.* 20.010 um .*LU.a"):
        mirror.mirror(layout, "pmos", 1.0, 2, 8.625, 1, 2)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match="nf = 2"):
        mirror.spice("pmos", 1.0, 2, 8.625, 1, 2)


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


@pytest.mark.parametrize("unit, m, k, rows", [(("nmos", 1.0, 4, 0.13), 2, 5, 1), (BIAS_UNIT, 3, 10, 3)])
def test_every_row_end_is_a_dummy_on_the_source(new_layout, unit, m, k, rows):
    cell = mirror.mirror(new_layout(), *unit, m, k)
    layout = cell.layout()
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("GatPoly")))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("Activ"))))
    assert gates.count() == (m + k) * unit[2] + 2 * rows

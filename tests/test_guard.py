import klayout.db as db
import pytest

from beamlay import guard, route, tech
from beamlay.route import um

BOX = (0, 0, 12.5, 8)


@pytest.fixture
def layout():
    layout = tech.new_layout()
    return layout


def shapes(cell, name):
    layout = cell.layout()
    return list(cell.shapes(layout.layer(*tech.layer(name))).each())


def region(cell, name):
    return db.Region(cell.shapes(cell.layout().layer(*tech.layer(name))))


# parameter checks

@pytest.mark.parametrize("box", [(1, 1, 1, 1), (0, 0, 0, 5)])
def test_empty_box_raises(box, layout):
    with pytest.raises(ValueError, match="box width.*range"):
        guard.guard_ring(layout, box)


def test_inverted_box_raises(layout):
    with pytest.raises(ValueError, match="box height.*range"):
        guard.guard_ring(layout, (0, 5, 5, 0))


def test_off_grid_box_raises(layout):
    with pytest.raises(ValueError, match="box right.*grid"):
        guard.guard_ring(layout, (0, 0, 5.002, 5))


def test_box_under_min_side_raises(layout):
    side = guard.min_side() - tech.grid()
    with pytest.raises(ValueError, match="box width.*range"):
        guard.guard_ring(layout, (0, 0, side, 5))


def test_box_at_min_side_passes(layout):
    side = guard.min_side()
    guard.guard_ring(layout, (0, 0, side, side))


def test_width_under_minimum_raises(layout):
    with pytest.raises(ValueError, match="width.*range"):
        guard.guard_ring(layout, BOX, width=guard.min_width() - tech.grid())


def test_width_at_minimum_passes(layout):
    assert tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c") == pytest.approx(guard.min_width())
    guard.guard_ring(layout, BOX, width=guard.min_width())


def test_width_off_grid_raises(layout):
    with pytest.raises(ValueError, match="width.*grid"):
        guard.guard_ring(layout, BOX, width=0.402)


def test_pitch_under_minimum_raises(layout):
    with pytest.raises(ValueError, match="pitch.*range"):
        guard.guard_ring(layout, BOX, pitch=guard.min_pitch() - tech.grid())


def test_pitch_at_minimum_passes(layout):
    assert tech.rule("Cnt.a") + tech.rule("Cnt.b") == pytest.approx(guard.min_pitch())
    guard.guard_ring(layout, BOX, pitch=guard.min_pitch())


def test_pitch_off_grid_raises(layout):
    with pytest.raises(ValueError, match="pitch.*grid"):
        guard.guard_ring(layout, BOX, pitch=0.501)


def test_name_without_prefix_raises(layout):
    with pytest.raises(ValueError, match="name.*guard_ring"):
        guard.guard_ring(layout, BOX, name="ring_a")


def test_spice_checks_too():
    with pytest.raises(ValueError, match="width"):
        guard.spice(BOX, width=0.1)


# geometry

def test_default_name(layout):
    assert guard.guard_ring(layout, BOX).name == "guard_ring_w12p5_h8_r0p3"


@pytest.mark.parametrize("layer", ["Activ", "pSD", "Metal1"])
def test_layer_is_one_polygon_with_one_hole(layer, layout):
    cell = guard.guard_ring(layout, BOX)
    found = shapes(cell, layer)
    assert len(found) == 1
    assert found[0].is_polygon()
    assert found[0].polygon.holes() == 1


def test_activ_hole_is_the_box(layout):
    cell = guard.guard_ring(layout, (-1, 2, 3.5, 6))
    polygon = shapes(cell, "Activ")[0].polygon
    assert db.Polygon(list(polygon.each_point_hole(0))).bbox() == db.Box(um(-1), um(2), um(3.5), um(6))


def test_psd_encloses_activ(layout):
    cell = guard.guard_ring(layout, BOX)
    grow = um(max(tech.rule("pSD.c1"), tech.rule("Cnt.g2") - tech.rule("Cnt.c")))
    assert (region(cell, "Activ").sized(grow) - region(cell, "pSD")).is_empty()


SIZES = [((0, 0, 12.5, 8), {}), ((0, 0, 0.56, 0.56), {}), ((0, 0, 2.005, 1.235), {"width": 0.305}),
         ((0, 0, 3, 0.6), {"width": 1.0, "pitch": 0.5})]


@pytest.mark.parametrize("box, options", SIZES)
def test_contacts_inside_activ_by_cnt_c(box, options, layout):
    cell = guard.guard_ring(layout, box, **options)
    grown = db.Region([shape.box.enlarged(um(tech.rule("Cnt.c")), um(tech.rule("Cnt.c")))
                       for shape in shapes(cell, "Cont")])
    assert (grown - region(cell, "Activ")).is_empty()


@pytest.mark.parametrize("box, options", SIZES)
def test_contacts_keep_cnt_b_apart(box, options, layout):
    cell = guard.guard_ring(layout, box, **options)
    contacts = region(cell, "Cont")
    assert contacts.count() == len(shapes(cell, "Cont"))
    assert contacts.space_check(um(tech.rule("Cnt.b"))).is_empty()


@pytest.mark.parametrize("box, options", SIZES)
def test_every_side_has_contacts(box, options, layout):
    cell = guard.guard_ring(layout, box, **options)
    inner = db.Box(*(um(value) for value in box))
    boxes = [shape.box for shape in shapes(cell, "Cont")]
    assert any(item.top <= inner.bottom for item in boxes)
    assert any(item.bottom >= inner.top for item in boxes)
    assert any(item.right <= inner.left and inner.bottom < item.bottom < inner.top for item in boxes)
    assert any(item.left >= inner.right and inner.bottom < item.bottom < inner.top for item in boxes)


def test_port_b_on_metal1(layout):
    cell = guard.guard_ring(layout, BOX)
    metal, box = route.ports(cell)["B"]
    assert metal == "Metal1"
    assert (db.Region(box) - region(cell, "Metal1")).is_empty()


def test_spice():
    expected = (".subckt guard_ring_w12p5_h8_r0p3 B\n"
                ".ends guard_ring_w12p5_h8_r0p3\n")
    assert guard.spice(BOX) == expected


def test_spice_name_matches_cell(layout):
    cell = guard.guard_ring(layout, BOX, pitch=0.5)
    assert guard.spice(BOX, pitch=0.5).startswith(f".subckt {cell.name} B\n")


# clearance to what the ring encloses

def test_minimum_clearance_keeps_the_space_rules():
    grow = guard.psd_grow()
    clearance = guard.min_clearance()
    for space in (tech.rule("pSD.b") + grow, tech.rule("Act.b"), tech.rule("M1.b")):
        assert clearance >= space - 1e-9
    assert tech.on_grid(clearance)


def test_ring_around_a_box_at_the_minimum_clearance(layout):
    clearance = guard.min_clearance()
    cell = guard.around(layout, BOX, clearance)
    polygon = shapes(cell, "Activ")[0].polygon
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert hole == db.Box(um(BOX[0]), um(BOX[1]), um(BOX[2]), um(BOX[3])).enlarged(um(clearance), um(clearance))


def test_default_clearance_is_the_minimum(layout):
    assert guard.around(layout, BOX).bbox() == guard.around(layout, BOX, guard.min_clearance()).bbox()


@pytest.mark.parametrize("clearance", [0.0, 0.1, 0.2])
def test_small_clearance_raises_before_drawing(layout, clearance):
    with pytest.raises(ValueError, match="clearance"):
        guard.around(layout, BOX, clearance)
    assert layout.cells() == 0


def test_clearance_5nm_under_the_minimum_raises(layout):
    with pytest.raises(ValueError, match="clearance"):
        guard.around(layout, BOX, round(guard.min_clearance() - 0.005, 3))
    assert layout.cells() == 0


@pytest.mark.parametrize("content", [(0, 0, 1), "box", None])
def test_garbled_content_box_raises(layout, content):
    with pytest.raises(ValueError, match="content"):
        guard.around(layout, content)

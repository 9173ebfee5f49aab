import klayout.db as db
import pytest

from beamlay import route, tech


@pytest.fixture
def cell():
    layout = tech.new_layout()
    top = layout.create_cell("top")
    yield top
    del layout


def shapes(cell, name):
    return db.Region(cell.shapes(cell.layout().layer(*tech.layer(name))))


def test_cuts_fill_a_box_and_keep_their_enclosure(cell):
    box = db.Box(0, 0, route.um(1.0), route.um(0.3))
    count = route.cuts(cell, "Via1", box)
    cuts = shapes(cell, "Via1")
    assert count == cuts.count() == 2
    assert cuts.bbox().left >= route.um(tech.rule("V1.c1"))
    assert cuts.bbox().right <= box.right - route.um(tech.rule("Mn.c1"))


def test_large_arrays_take_the_wider_space(cell):
    box = db.Box(0, 0, route.um(3.0), route.um(3.0))
    route.cuts(cell, "Via1", box)
    cuts = sorted(shape.bbox().left for shape in shapes(cell, "Via1").each())
    steps = {b - a for a, b in zip(cuts, cuts[1:]) if b != a}
    assert min(steps) == route.um(tech.rule("V1.a") + tech.rule("V1.b1"))


def test_box_too_small_takes_no_cut(cell):
    assert route.cuts(cell, "Cont", db.Box(0, 0, route.um(0.2), route.um(0.2))) == 0


def test_via_stack_reaches_the_top_metal(cell):
    box = db.Box(0, 0, route.um(3.0), route.um(3.0))
    route.via_stack(cell, box, "Metal1", "TopMetal2")
    for metal in tech.METALS:
        assert shapes(cell, metal).bbox() == box
    for cut in tech.VIAS:
        assert shapes(cell, cut).count() > 0


def test_via_stack_too_small_for_a_top_via_raises(cell):
    with pytest.raises(ValueError, match="TopVia2"):
        route.via_stack(cell, db.Box(0, 0, route.um(1.5), route.um(1.5)), "Metal1", "TopMetal2")


def test_pins_read_back_as_ports(cell):
    box = db.Box(0, 0, route.um(1.0), route.um(1.0))
    route.rect(cell, "Metal3", box)
    route.pin(cell, "Metal3", box, "OUT")
    assert route.ports(cell) == {"OUT": ("Metal3", box)}


def test_strap_must_be_straight(cell):
    with pytest.raises(ValueError, match="share"):
        route.strap(cell, "Metal2", (0, 0), (100, 100), 200)
    box = route.strap(cell, "Metal2", (0, 0), (1000, 0), 200)
    assert box == db.Box(0, -100, 1000, 100)


def test_stretch_grows_a_short_span_evenly_and_keeps_a_long_one():
    assert route.stretch(0, 1000, 800) == (0, 1000)
    low, high = route.stretch(100, 200, 300)
    assert high - low >= 300 and (100 - low) == (high - 200)
    assert low % route.um(tech.grid()) == 0

import klayout.db as db
import pytest

from beamlay import decap, route, tech
from beamlay.route import um


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


@pytest.mark.parametrize("w, l, rows, columns", [(20.0, 20.0, 1, 1), (20.0, 20.0, 2, 3), (12.5, 30.0, 4, 4)])
def test_every_unit_is_one_plate_of_w_by_l(new_layout, w, l, rows, columns):
    cell = decap.decap(new_layout(), w, l, rows, columns)
    plates = list(region(cell, "MIM").merged().each())
    assert len(plates) == rows * columns
    assert {(plate.bbox().width(), plate.bbox().height()) for plate in plates} == {(um(w), um(l))}
    assert region(cell, "MIM").merged().space_check(um(tech.rule("Mim.b"))).is_empty()


def test_plates_lie_between_metal5_and_topmetal1(new_layout):
    cell = decap.decap(new_layout(), 20.0, 20.0, 2, 3)
    plates = region(cell, "MIM")
    assert (plates - region(cell, "TopMetal1")).is_empty()
    assert (plates.sized(um(tech.rule("Mim.c"))) - region(cell, "Metal5")).is_empty()
    assert (region(cell, "Vmim") - plates).is_empty()
    assert region(cell, "Vmim").count() > 6


def test_ports(new_layout):
    ports = route.ports(decap.decap(new_layout(), 20.0, 20.0, 2, 2))
    assert {name: metal for name, (metal, _) in ports.items()} == {"PLUS": "TopMetal1", "MINUS": "Metal5"}


def test_name_and_spice():
    assert decap.default_name(20.0, 20.0, 2, 3) == "decap_w20_l20_r2_c3"
    assert decap.spice(20.0, 20.0, 2, 3).splitlines() == [
        ".subckt decap_w20_l20_r2_c3 PLUS MINUS",
        "XC1 PLUS MINUS cap_cmim w=20u l=20u m=6",
        ".ends decap_w20_l20_r2_c3"]


def test_capacitance_follows_the_kit_model():
    # 1.5 fF/um2 over 400 um2 and 0.04 fF/um along 80 um of edge
    assert decap.capacitance(20.0, 20.0) == pytest.approx(600.0 + 3.2)


@pytest.mark.parametrize("w, l, words", [
    (75.0, 75.005, "Mim.g"),            # 5625.4 um2, just over the plate of Mim.g
    (100.0, 56.26, "Mim.g"),
    (73.0, 73.0, "8 pF"),               # 8.005 pF with its edge, just over the kit's cap_cmim
    (1.635, 20.0, "w = 1.635"),         # under TM1.a, the width of the top plate's metal
    (20.0, 1.635, "l = 1.635"),
    (20.001, 20.0, "grid"),
    (20.0, 1000.005, "l = 1000"),
])
def test_bad_unit_raises_naming_it(new_layout, w, l, words):
    layout = new_layout()
    with pytest.raises(ValueError, match=words):
        decap.decap(layout, w, l)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match=words):
        decap.spice(w, l)


def test_largest_units_pass():
    decap.check(72.9, 72.9, 1, 1)
    decap.check(1.64, 1.64, 1, 1)


@pytest.mark.parametrize("rows, columns, name", [(0, 1, "rows"), (1, 0, "columns"), (2.0, 1, "rows"),
                                                 (1, decap.MAX_UNITS + 1, "columns")])
def test_bad_counts_raise_naming_them(rows, columns, name):
    with pytest.raises(ValueError, match=name):
        decap.check(20.0, 20.0, rows, columns)


def test_an_array_over_the_chip_budget_raises(new_layout):
    # 36 units of 72.9 um square are 191,319 um2, over the 174,800 um2 of MIM.gR
    layout = new_layout()
    with pytest.raises(ValueError, match=r"rows x columns = 6 x 6 units of w x l = 72.9 x 72.9 um .*MIM.gR"):
        decap.decap(layout, 72.9, 72.9, 6, 6)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match="MIM.gR"):
        decap.spice(72.9, 72.9, 6, 6)


def test_the_largest_array_under_the_budget_draws_and_one_unit_more_raises(new_layout):
    # 32 units hold 170,061 um2 and 33 units 175,376 um2
    unit = 72.9 * 72.9
    assert 32 * unit < tech.deck_rule("Mim.gR") < 33 * unit
    cell = decap.decap(new_layout(), 72.9, 72.9, 4, 8)
    assert region(cell, "MIM").area() * tech.DBU ** 2 == pytest.approx(32 * unit)
    with pytest.raises(ValueError, match=r"3 x 11 units .*MIM.gR"):
        decap.check(72.9, 72.9, 3, 11)


def test_a_missing_or_garbled_budget_raises(monkeypatch):
    monkeypatch.setitem(tech.deck_rules(), "Mim_gR", "No value")
    with pytest.raises(ValueError, match="Mim.gR"):
        decap.check(20.0, 20.0, 1, 1)
    monkeypatch.delitem(tech.deck_rules(), "Mim_gR")
    with pytest.raises(KeyError, match="Mim.gR"):
        decap.check(20.0, 20.0, 1, 1)

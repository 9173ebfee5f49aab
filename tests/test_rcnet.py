import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from beamlay import rcnet, route, tech
from beamlay.route import um


def region(cell, name):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))


@pytest.mark.parametrize("w, l", [(0.5, 0.5), (1.0, 4.0), (2.0, 1.27), (4.0, 40.0)])
def test_body_is_w_by_l_under_salblock(new_layout, w, l):
    cell = rcnet.rcnet(new_layout(), w, l)
    poly = region(cell, "GatPoly") + region(cell, "PolyRes")
    body = (poly & region(cell, "SalBlock")).merged()
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in body.each())] == [(um(l), um(w))]
    heads = (poly - region(cell, "SalBlock")).merged()
    assert heads.count() == 2
    for head in heads.each():
        assert not (region(cell, "Cont") & db.Region(head) & region(cell, "Metal1")).is_empty()
    square = um(tech.rule("Cnt.a"))
    assert {(polygon.bbox().width(), polygon.bbox().height()) for polygon in region(cell, "Cont").each()} == {(square, square)}


def test_contacts_keep_exactly_rppd_c_from_salblock(new_layout):
    cell = rcnet.rcnet(new_layout(), 1.0, 4.0)
    salblock = region(cell, "SalBlock").bbox()
    lefts = {polygon.bbox().left for polygon in region(cell, "Cont").each()}
    rights = {polygon.bbox().right for polygon in region(cell, "Cont").each()}
    space = um(tech.rule("Rppd.c"))
    assert min(rights) == salblock.left - space
    assert max(lefts) == salblock.right + space


def test_ports_and_names(new_layout):
    plain = route.ports(rcnet.rcnet(new_layout(), 1.0, 4.0))
    assert {name: metal for name, (metal, _) in plain.items()} == {"A": "Metal2", "Z": "Metal2"}
    assert rcnet.default_name(1.0, 4.0) == "rcnet_w1_l4"
    assert rcnet.default_name(2.0, 1.27, 36.5, 36.5) == "rcnet_w2_l1p27_cw36p5_cl36p5"


def test_capacitor_sits_between_topmetal1_on_a_and_metal5_on_z(new_layout):
    cell = rcnet.rcnet(new_layout(), 1.0, 3.55, 25.8, 25.8)
    mim = region(cell, "MIM")
    assert [(box.width(), box.height()) for box in (polygon.bbox() for polygon in mim.each())] == [(um(25.8), um(25.8))]
    a, z = (db.Region(route.ports(cell)[name][1]) for name in ("A", "Z"))
    top = region(cell, "TopMetal1").merged()
    assert top.count() == 1 and (mim - top).is_empty()
    assert not top.interacting(a).is_empty() and top.interacting(z).is_empty()
    bottom = region(cell, "Metal5").merged()
    (plate,) = [db.Region(polygon) for polygon in bottom.each() if not db.Region(polygon).interacting(mim).is_empty()]
    assert not plate.interacting(z).is_empty() and plate.interacting(a).is_empty()


def off_grid(cell):
    """Layers of the cell with a polygon point or label off the grid, and how many."""
    layout = cell.layout()
    step = um(tech.grid())
    found = {}
    for index in layout.layer_indexes():
        points = []
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text():
                points.append(shape.shape().text.transformed(shape.trans()).trans.disp)
            else:
                polygon = shape.shape().polygon.transformed(shape.trans())
                points.extend(polygon.each_point_hull())
                for hole in range(polygon.holes()):
                    points.extend(polygon.each_point_hole(hole))
        count = sum(1 for point in points if point.x % step or point.y % step)
        if count:
            found[str(layout.get_info(index))] = count
    return found


@pytest.mark.parametrize("w", [1.005, 1.01, 1.015, 2.775])
def test_every_shape_is_on_the_grid(new_layout, w):
    # a w that is an odd multiple of the grid has its middle half a step off it (DR29)
    cell = rcnet.rcnet(new_layout(), w, 7.315, 24.965, 9.125)
    assert not region(cell, "MIM").is_empty()
    assert off_grid(cell) == {}


def test_the_grid_check_sees_a_point_off_the_grid(new_layout):
    cell = rcnet.rcnet(new_layout(), 1.0, 4.0)
    layout = cell.layout()
    triangle = db.Polygon([db.Point(0, 0), db.Point(1000, 0), db.Point(502, 700)])
    cell.shapes(layout.layer(*tech.layer("Metal3"))).insert(triangle)
    cell.shapes(layout.layer(*tech.layer("Metal2.text"))).insert(db.Text("A", db.Trans(db.Point(500, 503))))
    assert off_grid(cell) == {"%d/%d" % tech.layer("Metal3"): 1, "%d/%d" % tech.layer("Metal2.text"): 1}


def test_spice_text():
    assert rcnet.spice(1.0, 4.0).splitlines() == [
        ".subckt rcnet_w1_l4 A Z", "XR1 A Z sub! rppd w=1u l=4u b=0 m=1", ".ends rcnet_w1_l4"]
    assert rcnet.spice(2.0, 1.27, 36.5, 36.5).splitlines()[1:3] == [
        "XR1 A Z sub! rppd w=2u l=1.27u b=0 m=1", "XC1 A Z cap_cmim w=36.5u l=36.5u m=1"]


@pytest.mark.parametrize("params, words", [
    ({"w": 0.495, "l": 4.0}, "w = 0.495"),          # under rppd_minW
    ({"w": 1.0, "l": 0.495}, "l = 0.495"),          # under rppd_minL
    ({"w": 1000.005, "l": 4.0}, "w = 1000"),
    ({"w": 1.0, "l": 4.001}, "grid"),
    ({"w": 1.0, "l": 4.0, "cap_w": 20.0}, "cap_w and cap_l"),
    ({"w": 1.0, "l": 4.0, "cap_w": 75.0, "cap_l": 75.005}, "Mim.g"),
    ({"w": 1.0, "l": 4.0, "cap_w": 73.0, "cap_l": 73.0}, "8 pF"),
    ({"w": 1.0, "l": 4.0, "cap_w": 1.635, "cap_l": 20.0}, "cap_w = 1.635"),
])
def test_bad_values_raise_naming_them(new_layout, params, words):
    layout = new_layout()
    with pytest.raises(ValueError, match=words):
        rcnet.rcnet(layout, **params)
    assert layout.cells() == 0
    with pytest.raises(ValueError, match=words):
        rcnet.spice(**params)


def test_one_plate_stays_under_the_chip_budget_on_its_own(monkeypatch):
    # Mim.g caps one plate far below MIM.gR, so the budget check in rcnet.check can only fire
    # with a lowered limit, which shows that it is called
    assert tech.rule("Mim.g") < tech.deck_rule("Mim.gR")
    rcnet.check(1.0, 4.0, 72.9, 72.9)
    monkeypatch.setitem(tech.deck_rules(), "Mim_gR", 5000.0)
    with pytest.raises(ValueError, match=r"cap_w x cap_l = 72.9 x 72.9 um .*MIM.gR"):
        rcnet.check(1.0, 4.0, 72.9, 72.9)
    rcnet.check(1.0, 4.0, 60.0, 60.0)


def test_hand_resistance_of_the_model():
    # 260 ohm per square over l / (w + 6 nm), and 35 ohm um at each of the two heads
    assert rcnet.resistance(1.0, 3.55) == pytest.approx(260 * 3.55 / 1.006 + 2 * 35 / 1.0)


DECK = """* rcnet resistance and capacitance at typical
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include net.spice
VA a 0 dc 1 ac 1
X1 a 0 {name}
.control
op
let r_ohm = 1 / abs(i(VA))
print r_ohm
ac lin 1 10meg 10meg
let c_ff = imag(-i(VA)) / (2 * pi * 10e6) * 1e15
print c_ff
.endc
.end
"""


def simulate(tmp_path, params):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    name = rcnet.default_name(**params)
    (tmp_path / "net.spice").write_text(rcnet.spice(**params))
    (tmp_path / "tb.spice").write_text(DECK.format(name=name))
    shutil.copy(tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", "tb.spice"], cwd=tmp_path, env=environment, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(r_ohm|c_ff) = ([-+0-9.e]+)", run.stdout, re.M))
    assert set(figures) == {"r_ohm", "c_ff"}, run.stdout
    return float(figures["r_ohm"]), float(figures["c_ff"])


def test_simulated_network_matches_the_hand_values(tmp_path):
    # 1 kohm and 1 pF: 3.55 squares of rppd at 260 ohm with two heads of 35 ohm um,
    # and 25.8 um squared of cap_cmim at 1.5 fF/um2 with 0.04 fF/um of edge
    squares = 3.55 / (1.0 + 0.006)
    hand_ohm = 260 * squares + 2 * 35 / 1.0
    hand_ff = 1.5 * 25.8 * 25.8 + 0.04 * 4 * 25.8
    r_ohm, c_ff = simulate(tmp_path, {"w": 1.0, "l": 3.55, "cap_w": 25.8, "cap_l": 25.8})
    assert r_ohm == pytest.approx(hand_ohm, rel=0.03)
    assert c_ff == pytest.approx(hand_ff, rel=0.03)

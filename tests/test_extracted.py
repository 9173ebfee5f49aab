"""Wiring capacitance between two nets of an extracted netlist."""

from pathlib import Path

import klayout.db as db
import pytest

from beamlay import extracted, mos, route, tech
from beamlay.extracted import ExtractedError, coupling
from beamlay.route import um


@pytest.fixture
def pieces():
    return Path(__file__).parent / "cases" / "extracted" / "pieces.spice"


def farads(femto):
    return pytest.approx(femto * 1e-15, rel=1e-9)


# reading

def test_pieces_of_one_net_add_up(pieces):
    assert coupling(pieces, "D", "G1") == farads(0.25 + 0.125 + 0.0625)
    assert coupling(pieces, "G1", "MID") == farads(6.9)


def test_both_orders_give_the_same_value(pieces):
    netlist = extracted.read(pieces)
    assert coupling(netlist, "G1", "D") == coupling(netlist, "D", "G1") == farads(0.4375)
    assert coupling(netlist, "S", "D") == coupling(netlist, "D", "S") == farads(0.4)


def test_a_net_without_coupling_is_zero(pieces):
    assert coupling(pieces, "G2", "S") == 0


@pytest.mark.parametrize("net", ["G3", "D__label4xt1", "d"])
def test_a_missing_net_fails(pieces, net):
    with pytest.raises(ExtractedError, match=rf"pieces.spice has no net {net} "):
        coupling(pieces, "D", net)
    with pytest.raises(ExtractedError, match=rf"pieces.spice has no net {net} "):
        coupling(pieces, net, "D")


def test_a_net_with_itself_fails(pieces):
    with pytest.raises(ExtractedError, match="pieces.spice: asked for the coupling of D with itself"):
        coupling(pieces, "D", "D")


@pytest.mark.parametrize("old, new, line", [
    ("Cw1 D__label4xn2 G1__label2xt0 1.25e-16", "Cw1 D__label4xn2 G1__label2xt0", 12),
    ("1.25e-16", "1.25q", 12),
    ("1.25e-16", "-1.25e-16", 12),
    ("1.25e-16", "1e999", 12),
    ("Rw3 S S__label0xt2 1.2", "this line is not spice", 10),
    ("w=4u l=0.13u pre_layout=0\n", "w=4u l=0.13u pre_layout\n", 4),
])
def test_a_garbled_line_fails_naming_the_line(tmp_path, pieces, old, new, line):
    text = pieces.read_text()
    assert old in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(ExtractedError, match=rf"garbled.spice, line {line}:"):
        coupling(garbled, "D", "G1")


@pytest.mark.parametrize("old, new, count", [(".subckt pieces D G1 G2 S B\n", "", 0),
                                             (".ends pieces\n", ".ends pieces\n.subckt more A\n.ends more\n", 2)])
def test_other_than_one_subcircuit_fails(tmp_path, pieces, old, new, count):
    changed = tmp_path / "changed.spice"
    changed.write_text(pieces.read_text().replace(old, new, 1))
    with pytest.raises(ExtractedError, match=f"changed.spice holds {count} .subckt lines, not one"):
        extracted.read(changed)


def test_a_missing_or_empty_file_fails(tmp_path):
    with pytest.raises(ExtractedError, match="no extracted netlist at .*absent.spice"):
        coupling(tmp_path / "absent.spice", "D", "G1")
    (tmp_path / "empty.spice").write_text("\n")
    with pytest.raises(ExtractedError, match="empty.spice is empty"):
        coupling(tmp_path / "empty.spice", "D", "G1")


def test_command_prints_each_pair_or_fails(pieces, capsys):
    assert extracted.main([str(pieces), "D", "G1", "G2", "S"]) == 0
    assert capsys.readouterr().out == "D-G1 = 0.4375 fF\nG2-S = 0 fF\n"

    assert extracted.main([str(pieces), "D", "G1", "D", "G3"]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "pieces.spice has no net G3" in printed.err

    with pytest.raises(SystemExit) as stop:
        extracted.main([str(pieces), "D", "G1", "S"])
    assert stop.value.code == 2


# against the process specification

# Metal3-Metal4 area capacitance, typical and its spread, in aF/um2, from the SG13G2 Process
# Specification, section 2.17 (Parasitic Capacitances)
METAL3_METAL4 = 68.0
SPREAD = (54.0, 82.0)

SIDE = 40.0
GAP = 5.0
OVERLAP = 1.0


def plate_cell(layout, name, plates):
    """Our nmos with a Metal3 plate on D under a Metal4 plate on S, both SIDE um square, above
    the device. Without plates the straps alone are drawn, so that their share cancels."""
    cell = mos.mos(layout, "nmos", 2.0, 2, 1, 0.13, name=name)
    pins = route.ports(cell)
    bottom = cell.bbox().top + um(GAP)
    (_, drain), (_, source) = pins["D"], pins["S"]
    middle = route.snap_down((drain.center().x + source.center().x) // 2)
    plate = db.Box(middle - um(SIDE / 2), bottom, middle + um(SIDE / 2), bottom + um(SIDE))

    for metal, pin in (("Metal3", drain), ("Metal4", source)):
        x = pin.center().x
        assert plate.left < x < plate.right
        route.strap(cell, metal, (x, pin.center().y), (x, bottom + um(OVERLAP)), pin.width())
        if plates:
            route.rect(cell, metal, plate)
    return cell


def test_plates_couple_by_the_specified_area_capacitance(extract):
    cells = {}
    for name, plates in (("coupling_bare", False), ("coupling_plates", True)):
        layout = tech.new_layout()
        plate_cell(layout, name, plates)
        cells[name] = (layout, mos.spice("nmos", 2.0, 2, 1, 0.13, name=name))
    bare, plated = (coupling(path, "D", "S") for path in extract(cells).values())

    # We allow the specification's whole spread, about 20 % either side of typical, since we do
    # not know where the extractor's value sits in it. Half or twice the typical value lies well
    # outside. The plates' edges coincide, so fringe between them adds little at 40 um.
    per_area = (plated - bare) / SIDE**2 * 1e18
    assert SPREAD[0] <= per_area <= SPREAD[1], f"{per_area:.1f} aF/um2 against {METAL3_METAL4:g} typical"

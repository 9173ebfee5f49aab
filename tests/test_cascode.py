import klayout.db as db
import pytest

from beamlay import cascode, mos, route, tech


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
        "D": "Metal3", "G1": "Metal1", "G2": "Metal1", "MID": "Metal2", "S": "Metal4", "B": "Metal1"}


def test_both_devices_share_one_diffusion(new_layout):
    cell = cascode.cascode(new_layout(), "nmos", 2.0, 4, 1)
    assert region(cell, "Activ").merged().count() == 1 + 2
    gates = (region(cell, "GatPoly") & region(cell, "Activ")).merged()
    assert gates.count() == 2 * 4


@pytest.mark.parametrize("nf, n", [(1, 1), (2, 1), (16, 4), (64, 2)])
def test_middle_strips_are_contacted_and_joined_on_metal1(new_layout, nf, n):
    cell = cascode.cascode(new_layout(), "nmos", 2.0, nf, n)
    link = route.ports(cell)["MID"][1]
    metal1 = region(cell, "Metal1").merged()
    via1 = region(cell, "Via1") & db.Region(link)
    rows = via1.count()
    assert rows >= 1
    joined = list(metal1.interacting(via1).each())
    assert len(joined) == rows
    contacts = region(cell, "Cont")
    for polygon in joined:
        # every middle strip of a row hangs off its strap and carries contacts
        touching = contacts & db.Region(polygon) & region(cell, "Activ")
        assert touching.count() > 0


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

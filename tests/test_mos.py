import klayout.db as db
import pytest

from beamlay import cascode, mos, route, tech


def test_spice_matches_hand_written_subcircuit():
    expected = (".subckt nmos_wf2_nf16_n4_l0p13 D G S B\n"
                "XM1 D G S B sg13_lv_nmos w=32u l=0.13u ng=16 m=4\n"
                ".ends nmos_wf2_nf16_n4_l0p13\n")
    assert mos.spice("nmos", 2.0, 16, 4, 0.13) == expected


def test_spice_of_pmos_names_the_kit_model():
    text = mos.spice("pmos", 0.5, 3, 2, 0.25, name="p1")
    assert text.splitlines()[1] == "XM1 D G S B sg13_lv_pmos w=1.5u l=0.25u ng=3 m=2"


def test_cell_and_subcircuit_share_a_name(new_layout):
    cell = mos.mos(new_layout(), "pmos", 1.0, 4, 2, 0.13)
    assert cell.name == mos.spice("pmos", 1.0, 4, 2, 0.13).split()[1]


def test_ports_are_labelled_pins(new_layout):
    found = route.ports(mos.mos(new_layout(), "nmos", 2.0, 4, 2, 0.13))
    assert {name: metal for name, (metal, _) in found.items()} == {
        "D": "Metal3", "G": "Metal1", "S": "Metal4", "B": "Metal1"}


@pytest.mark.parametrize("nf", [1, 64])
def test_finger_count_limits_pass(new_layout, nf):
    mos.mos(new_layout(), "nmos", 2.0, nf, 1, 0.13)


@pytest.mark.parametrize("nf", [0, 65, 2.0])
def test_finger_count_outside_range_raises(new_layout, nf):
    with pytest.raises(ValueError, match="nf"):
        mos.mos(new_layout(), "nmos", 2.0, nf, 1, 0.13)


def test_minimum_finger_width_passes_and_5nm_under_raises(new_layout):
    low = mos.min_finger_width()
    mos.mos(new_layout(), "nmos", low, 2, 1, 0.13)
    with pytest.raises(ValueError, match="wf"):
        mos.mos(new_layout(), "nmos", round(low - 0.005, 3), 2, 1, 0.13)


def test_minimum_finger_width_is_the_contacted_finger():
    assert mos.min_finger_width() == pytest.approx(tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))
    assert mos.min_finger_width() >= tech.quantity("nmos_minW")


def test_maximum_finger_width_passes_and_5nm_over_raises():
    high = tech.quantity("nmos_maxW")
    mos.spice("nmos", high, 1, 1, 0.13)
    with pytest.raises(ValueError, match="wf"):
        mos.spice("nmos", high + 0.005, 1, 1, 0.13)


def test_minimum_length_passes_and_5nm_under_raises(new_layout):
    low = tech.quantity("nmos_minL")
    mos.mos(new_layout(), "nmos", 1.0, 1, 1, low)
    with pytest.raises(ValueError, match="l = 0.125"):
        mos.mos(new_layout(), "nmos", 1.0, 1, 1, round(low - 0.005, 3))


@pytest.mark.parametrize("name, value", [("wf", 2.002), ("l", 0.132)])
def test_off_grid_value_raises(new_layout, name, value):
    params = {"wf": 2.0, "l": 0.13, name: value}
    with pytest.raises(ValueError, match=f"{name} = .* off the 5 nm grid"):
        mos.mos(new_layout(), "nmos", params["wf"], 2, 1, params["l"])


def test_unknown_kind_raises(new_layout):
    with pytest.raises(ValueError, match="kind"):
        mos.mos(new_layout(), "nokit_fet", 1.0, 1, 1, 0.13)


def test_zero_parallel_cells_raise():
    with pytest.raises(ValueError, match="n = 0"):
        mos.spice("nmos", 1.0, 1, 0, 0.13)


def test_bad_input_draws_nothing(new_layout):
    target = new_layout()
    with pytest.raises(ValueError):
        mos.mos(target, "nmos", 1.0, 65, 1, 0.13)
    assert target.cells() == 0


def gates(cell):
    target = cell.layout()
    poly = db.Region(cell.begin_shapes_rec(target.layer(*tech.layer("GatPoly"))))
    active = db.Region(cell.begin_shapes_rec(target.layer(*tech.layer("Activ"))))
    return (poly & active).merged()


@pytest.mark.parametrize("wf, nf, n, l", [(2.0, 16, 4, 0.13), (0.5, 3, 1, 0.2)])
def test_drawn_gates_give_the_stated_size(new_layout, wf, nf, n, l):
    found = list(gates(mos.mos(new_layout(), "nmos", wf, nf, n, l)).each())
    assert len(found) == nf * n
    for gate in found:
        box = gate.bbox()
        assert (box.width(), box.height()) == (route.um(l), route.um(wf))


def test_long_row_folds_within_the_latch_up_reach(new_layout):
    cell = mos.mos(new_layout(), "nmos", 2.0, 64, 1, 0.5)
    found = list(gates(cell).each())
    assert len(found) == 64
    assert len({gate.bbox().bottom for gate in found}) == 2
    assert cell.bbox().width() * tech.DBU / 2 < tech.rule("LU.b") + 3


@pytest.mark.parametrize("width, left, right, expected", [
    (30, 4, 2, 18), (30, 2, 4, 18), (1, 10, 2, 3), (1, 2, 10, 3), (0, 3, 5, 3)])
def test_farthest_diffusion_counts_each_side_from_its_own_tap(width, left, right, expected):
    assert mos.farthest(width, left, right) == expected


def frame(cell):
    """(row boxes, distance to the left tap, distance to the right tap) as drawn, in um."""
    active = db.Region(cell.begin_shapes_rec(cell.layout().layer(*tech.layer("Activ")))).merged()
    boxes = sorted((polygon.bbox() for polygon in active.each()), key=lambda box: box.left)
    left, rows, right = boxes[0], boxes[1:-1], boxes[-1]
    return rows, min(row.left for row in rows) - left.right, right.left - max(row.right for row in rows)


def drawn_reach(cell):
    rows, left, right = frame(cell)
    return max(mos.farthest(row.width(), row.left - min(row.left for row in rows) + left,
                            max(row.right for row in rows) - row.right + right) for row in rows) * tech.DBU


# The row of two fingers and two dummies is 4 l + 1.9 um wide, and with the taps 2.06 and 1.56 um
# away it reaches exactly 20 um at l = 8.62 um. Swapping the strap widths puts the longer side
# on the right.
@pytest.mark.parametrize("straps", [{}, {"SOURCE_STRAP": 0.3, "DRAIN_STRAP": 1.3}])
@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_rows_just_inside_the_reach_of_each_side_draw(new_layout, monkeypatch, straps, kind):
    for name, value in straps.items():
        monkeypatch.setattr(mos, name, value)
    left, right = mos.tap_offsets()
    assert (left > right) == (not straps) and left + right == 3620
    cell = mos.mos(new_layout(), kind, 2.0, 2, 1, 8.62, dummies=True)
    rows, drawn_left, drawn_right = frame(cell)
    assert len(rows) == 1 and (drawn_left, drawn_right) == (left, right)
    assert drawn_reach(cell) == pytest.approx(20.0, abs=1e-6)
    assert drawn_reach(cell) <= mos.reach_rule(kind)[1]


@pytest.mark.parametrize("straps", [{}, {"SOURCE_STRAP": 0.3, "DRAIN_STRAP": 1.3}])
@pytest.mark.parametrize("kind, rule", [("nmos", "LU.b"), ("pmos", "LU.a")])
def test_rows_just_outside_the_reach_raise_naming_l_nf_and_dummies(new_layout, monkeypatch, straps, kind, rule):
    for name, value in straps.items():
        monkeypatch.setattr(mos, name, value)
    layout = new_layout()
    with pytest.raises(ValueError, match=rf"l = 8.625 um with dummies = True.*nf = 2.*20.010 um.*{rule}"):
        mos.mos(layout, kind, 2.0, 2, 1, 8.625, dummies=True)
    assert layout.cells() == 0
    mos.mos(new_layout(), kind, 2.0, 2, 1, 8.625)


def test_the_rows_of_the_third_review_draw(new_layout):
    for kind in ("nmos", "pmos"):
        cell = mos.mos(new_layout(), kind, 2.0, 2, 1, 8.56, dummies=True)
        assert 35.88 < frame(cell)[0][0].width() * tech.DBU < 36.38
        assert drawn_reach(cell) < 20


def gate_contacts(cell):
    target = cell.layout()
    contacts = db.Region(cell.begin_shapes_rec(target.layer(*tech.layer("Cont"))))
    poly = db.Region(cell.begin_shapes_rec(target.layer(*tech.layer("GatPoly"))))
    return (contacts & poly).count()


def test_one_ended_gates_have_half_the_gate_contacts(new_layout):
    both = gate_contacts(mos.mos(new_layout(), "nmos", 1.0, 8, 1, 0.13, ends=2))
    one = gate_contacts(mos.mos(new_layout(), "nmos", 1.0, 8, 1, 0.13, ends=1))
    assert both == 2 * one > 0


def test_three_gate_ends_raise(new_layout):
    with pytest.raises(ValueError, match="ends"):
        mos.mos(new_layout(), "nmos", 1.0, 2, 1, 0.13, ends=3)


def contact_shapes(cell):
    target = cell.layout()
    return list(db.Region(cell.begin_shapes_rec(target.layer(*tech.layer("Cont")))).merged().each())


def gates_per_row(cell):
    """Gate count of each row, from the bottom row up."""
    counts = {}
    for gate in gates(cell).each():
        counts[gate.bbox().bottom] = counts.get(gate.bbox().bottom, 0) + 1
    return [counts[y] for y in sorted(counts)]


# Uneven folds put a longer row below a shorter one on a shared gate bar (21, 21, 20 with n = 1)
# or the other way round (32 + 31 with n = 2, where rows 1 and 2 meet). Each point gives the gates
# of every row: two a finger in the cascode, and the dummies included.
UNEVEN = [
    ("mos", dict(kind="nmos", wf=2.0, nf=62, n=1, l=0.915), [21, 21, 20]),
    ("mos", dict(kind="nmos", wf=2.0, nf=63, n=2, l=0.35), [32, 31, 32, 31]),
    ("mos", dict(kind="pmos", wf=2.0, nf=62, n=1, l=0.915, ends=1), [21, 21, 20]),
    ("mos", dict(kind="pmos", wf=2.0, nf=63, n=2, l=0.35), [32, 31, 32, 31]),
    ("cascode", dict(kind="nmos", wf=1.53, nf=59, n=1, l1=0.315, l2=0.365), [40, 40, 38]),
    ("cascode", dict(kind="pmos", wf=0.835, nf=31, n=2, l1=0.37, l2=0.28), [32, 30, 32, 30]),
    ("mos", dict(kind="nmos", wf=2.0, nf=62, n=2, l=0.5, dummies=True), [34, 32, 32, 34]),
    ("mos", dict(kind="pmos", wf=0.3, nf=2, n=3, l=0.13, ends=1, dummies=True), [4, 4, 4]),
]


@pytest.mark.parametrize("device, params, rows", UNEVEN)
def test_shared_gate_bars_carry_single_contacts(new_layout, device, params, rows):
    draw = mos.mos if device == "mos" else cascode.cascode
    cell = draw(new_layout(), **params)
    assert gates_per_row(cell) == rows
    size = route.um(tech.rule("Cnt.a"))
    odd = [shape.bbox() for shape in contact_shapes(cell)
           if not shape.is_box() or (shape.bbox().width(), shape.bbox().height()) != (size, size)]
    assert odd == []


# dummy gates

def test_dummies_add_one_gate_at_each_row_end(new_layout):
    rows = gates_per_row(mos.mos(new_layout(), "nmos", 2.0, 62, 2, 0.5, dummies=True))
    assert sum(rows) == 62 * 2 + 2 * len(rows)
    assert all(count % 2 == 0 for count in rows)


@pytest.mark.parametrize("counts", [[32, 30, 32, 30], [30, 32, 30, 32], [21, 21, 20], [20, 21, 21], [4, 6]])
def test_rows_sharing_a_bar_are_paired_equal(counts):
    ordered = mos.pair_rows(counts)
    assert sorted(ordered) == sorted(counts)
    assert all(ordered[row] == ordered[row + 1] for row in range(1, len(ordered) - 1, 2))


def test_rows_of_three_lengths_raise():
    with pytest.raises(ValueError, match="two lengths"):
        mos.pair_rows([4, 6, 8])


def test_dummies_need_an_even_finger_count(new_layout):
    target = new_layout()
    with pytest.raises(ValueError, match="dummies need an even nf"):
        mos.mos(target, "nmos", 2.0, 3, 1, 0.13, dummies=True)
    assert target.cells() == 0


def test_dummies_must_be_true_or_false():
    with pytest.raises(ValueError, match="dummies"):
        mos.spice("nmos", 2.0, 2, 1, 0.13, dummies="yes")


def test_options_name_the_cell_and_leave_the_device_line():
    plain = mos.spice("nmos", 4.0, 2, 1, 0.13)
    dummied = mos.spice("nmos", 4.0, 2, 1, 0.13, ends=1, dummies=True)
    assert dummied.split()[1] == "nmos_wf4_nf2_n1_l0p13_ends1_dummies"
    assert dummied.splitlines()[1] == plain.splitlines()[1]



# gate resistance

def drawn_gate_contacts(cell):
    """Contacts on poly under the Metal1 that carries the G pin; the dummies' ties are on S."""
    target = cell.layout()
    shapes = {name: db.Region(cell.begin_shapes_rec(target.layer(*tech.layer(name))))
              for name in ("Cont", "GatPoly", "Activ", "Metal1")}
    pin = route.ports(cell)["G"][1]
    gate = shapes["Metal1"].merged().interacting(db.Region(pin))
    return ((shapes["Cont"] & shapes["GatPoly"]) - shapes["Activ"]).interacting(gate).count()


def test_gate_resistance_against_a_hand_calculation():
    # nmos wf 2, nf 4, n 1: one row of 5 diffusions of 0.38 um and 4 gates of 0.13 um, 2.42 um long.
    # Metal1 strips start 0.02 um into the active area, so the gate contacts sit M1.b and M1.c1
    # further out, 0.21 um from it. Each bar runs 0.26 um wide from strap middle to strap middle,
    # 2.42 + 2 * (0.9 + 0.15) = 4.52 um, and carries 5 contacts.
    sheet, contact, metal1 = 7.0, 15.0, 0.110
    finger = sheet * 2.0 / 0.13
    reach = sheet * 0.21 / 0.13
    bar = metal1 * 4.52 / 0.26

    both = (finger / 12 + reach / 2) / 4 + contact / 10 + bar / 12 / 2
    one = (finger / 3 + reach) / 4 + contact / 5 + bar / 12
    assert mos.gate_resistance("nmos", 2.0, 4, 1, 0.13, ends=2).total == pytest.approx(both, rel=0.01)
    assert mos.gate_resistance("nmos", 2.0, 4, 1, 0.13, ends=1).total == pytest.approx(one, rel=0.01)
    assert one > 2.5 * both


@pytest.mark.parametrize("params", [dict(wf=2.0, nf=4, n=1, l=0.13), dict(wf=4.0, nf=32, n=3, l=0.13, current=20.0),
                                    dict(wf=2.0, nf=62, n=2, l=0.5, dummies=True), dict(wf=1.0, nf=4, n=3, l=0.13, ends=1)])
def test_gate_resistance_counts_the_drawn_contacts(new_layout, params):
    cell = mos.mos(new_layout(), "nmos", **params)
    found = mos.gate_resistance("nmos", **params)
    assert tech.GATE_CONTACT / found.contacts == pytest.approx(drawn_gate_contacts(cell))

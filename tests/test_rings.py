import random

import klayout.db as db
import pytest

from beamlay import guard, mos, rcnet, rings, tech
from beamlay.route import um

# keeps the ring's pSD more than pSD.b from the transistor's own tap implant
MARGIN = 0.5
SIDES = ["bottom", "right", "top", "left"]


@pytest.fixture
def layout():
    layout = tech.new_layout()
    return layout


def snapped_box(box):
    step = um(tech.grid())
    left, bottom = (box.left // step) * step, (box.bottom // step) * step
    right, top = -(-box.right // step) * step, -(-box.top // step) * step
    return tuple(value * tech.DBU for value in (left, bottom, right, top))


def ring_around(layout, cell, **options):
    box = snapped_box(cell.bbox().enlarged(um(MARGIN), um(MARGIN)))
    return guard.guard_ring(layout, box, **options)


def place(top, cell, x=0.0, y=0.0):
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(um(x), um(y))))


def nmos_in_ring(layout, top, x=0.0, **options):
    device = mos.mos(layout)
    ring = ring_around(layout, device, **options)
    place(top, device, x)
    place(top, ring, x)
    return device, ring


def cut(layout, ring, side, layers=("Activ", "pSD", "Metal1"), keep=False):
    """A copy of ring with a notch through the middle of one side; the original goes unless kept."""
    opened = layout.create_cell(f"{ring.name}_open_{side}")
    opened.copy_shapes(ring)
    frame = ring.bbox()
    centre = frame.center()
    half = um(0.5)
    notch = {"bottom": db.Box(centre.x - half, frame.bottom - 1, centre.x + half, centre.y),
             "top": db.Box(centre.x - half, centre.y, centre.x + half, frame.top + 1),
             "left": db.Box(frame.left - 1, centre.y - half, centre.x, centre.y + half),
             "right": db.Box(centre.x, centre.y - half, frame.right + 1, centre.y + half)}[side]
    for name in layers:
        shapes = opened.shapes(layout.layer(*tech.layer(name)))
        kept = db.Region(shapes) - db.Region(notch)
        shapes.clear()
        shapes.insert(kept)
    if not keep:
        layout.delete_cell(ring.cell_index())
    return opened


def gate_centre(device, x=0.0):
    layout = device.layout()
    poly = db.Region(layout.begin_shapes(device.cell_index(), layout.layer(*tech.layer("GatPoly"))))
    activ = db.Region(layout.begin_shapes(device.cell_index(), layout.layer(*tech.layer("Activ"))))
    centre = (poly & activ).bbox().center()
    return f"({centre.x * tech.DBU + x:.3f}, {centre.y * tech.DBU:.3f}) um"


def write(layout, tmp_path, name="chip.gds"):
    path = str(tmp_path / name)
    layout.write(path)
    return path


# passing layouts

def test_closed_ring_around_nmos_passes(layout, tmp_path):
    top = layout.create_cell("top")
    nmos_in_ring(layout, top)
    assert rings.check(write(layout, tmp_path)) == []


def test_pass_prints_one_line(layout, tmp_path, capsys):
    top = layout.create_cell("top")
    nmos_in_ring(layout, top)
    assert rings.main([write(layout, tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert "1 guard ring" in lines[0] and "1 NMOS gate" in lines[0]


def test_closed_non_ring_loop_passes_gate_half(layout, tmp_path):
    top = layout.create_cell("top")
    device = mos.mos(layout)
    loop = layout.create_cell("substrate_loop")
    inner = device.bbox().enlarged(um(MARGIN), um(MARGIN))
    for name, grow in (("Activ", 0), ("pSD", um(guard.psd_grow()))):
        polygon = db.Polygon(inner.enlarged(um(1) + grow, um(1) + grow))
        polygon.insert_hole(inner.enlarged(-grow, -grow))
        loop.shapes(layout.layer(*tech.layer(name))).insert(polygon)
    place(top, device)
    place(top, loop)
    place(top, guard.guard_ring(layout, (0, 0, 2, 2)), 30)
    assert rings.check(write(layout, tmp_path)) == []


def test_closed_ring_array_passes(layout, tmp_path):
    top = layout.create_cell("top")
    ring = guard.guard_ring(layout, (0, 0, 2, 2))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(), db.Vector(um(10), 0), db.Vector(0, um(10)), 3, 2))
    assert rings.check(write(layout, tmp_path)) == []


# opened rings

@pytest.mark.parametrize("side", SIDES)
def test_ring_without_one_side_fails(layout, tmp_path, side):
    top = layout.create_cell("top")
    device = mos.mos(layout)
    opened = cut(layout, ring_around(layout, device), side)
    place(top, device)
    place(top, opened)
    findings = rings.check(write(layout, tmp_path))
    ring_lines = [line for line in findings if opened.name in line]
    assert len(ring_lines) == 1
    assert "p+ has 0 loops" in ring_lines[0] and "Metal1 has 0 loops" in ring_lines[0]
    assert any(gate_centre(device) in line for line in findings)


def test_opened_empty_ring_fails_by_name(layout, tmp_path):
    top = layout.create_cell("top")
    place(top, cut(layout, guard.guard_ring(layout, (0, 0, 4, 4)), "top"), 3, 4)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert "guard_ring_w4_h4_r0p3_open_top at (3.000, 4.000) um" in findings[0]


def test_ring_in_nwell_fails(layout, tmp_path):
    top = layout.create_cell("top")
    ring = guard.guard_ring(layout, (0, 0, 4, 4))
    ring.shapes(layout.layer(*tech.layer("NWell"))).insert(ring.bbox().enlarged(um(1), um(1)))
    place(top, ring)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert "p+ has 0 loops in 0 polygons" in findings[0]


def test_metal1_gap_alone_fails(layout, tmp_path):
    top = layout.create_cell("top")
    device = mos.mos(layout)
    opened = cut(layout, ring_around(layout, device), "left", layers=["Metal1"])
    place(top, device)
    place(top, opened)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert "Metal1 has 0 loops" in findings[0] and "p+" not in findings[0]


def test_two_rings_in_one_cell_fail(layout, tmp_path):
    top = layout.create_cell("top")
    double = layout.create_cell("guard_ring_double")
    for x in (0, 10):
        double.insert(db.CellInstArray(guard.guard_ring(layout, (0, 0, 2, 2)).cell_index(), db.Trans(um(x), 0)))
    place(top, double)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert "guard_ring_double at (0.000, 0.000) um" in findings[0]
    assert "p+ has 2 loops in 2 polygons" in findings[0]


@pytest.mark.parametrize("open_first", [True, False])
def test_only_the_opened_instance_is_reported(layout, tmp_path, open_first):
    top = layout.create_cell("top")
    closed = guard.guard_ring(layout, (0, 0, 4, 4))
    opened = cut(layout, closed, "right", keep=True)
    first, second = (opened, closed) if open_first else (closed, opened)
    place(top, first, 0)
    place(top, second, 20)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    where = "(0.000, 0.000)" if open_first else "(20.000, 0.000)"
    assert f"{opened.name} at {where} um" in findings[0]


def test_every_array_member_is_reported(layout, tmp_path):
    top = layout.create_cell("top")
    opened = cut(layout, guard.guard_ring(layout, (0, 0, 2, 2)), "bottom")
    top.insert(db.CellInstArray(opened.cell_index(), db.Trans(), db.Vector(um(10), 0), db.Vector(0, um(10)), 2, 1))
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 2
    assert "at (0.000, 0.000) um" in findings[0]
    assert "at (10.000, 0.000) um" in findings[1]


def test_every_instance_path_is_reported(layout, tmp_path):
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    place(block, guard.guard_ring(layout, (0, 0, 2, 2)))
    place(block, cut(layout, guard.guard_ring(layout, (0, 0, 3, 3)), "left"), 10)
    place(top, block, 0, 0)
    place(top, block, 0, 50)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 2
    assert "top/block/guard_ring_w3_h3_r0p3_open_left at (10.000, 0.000) um" in findings[0]
    assert "top/block/guard_ring_w3_h3_r0p3_open_left at (10.000, 50.000) um" in findings[1]


def test_opened_ring_fails_with_exit_1(layout, tmp_path, capsys):
    top = layout.create_cell("top")
    place(top, cut(layout, guard.guard_ring(layout, (0, 0, 4, 4)), "top"))
    assert rings.main([write(layout, tmp_path)]) == 1
    assert "p+ has 0 loops" in capsys.readouterr().out


def test_flattened_opened_ring_is_not_a_pass(layout, tmp_path):
    top = layout.create_cell("top")
    place(top, cut(layout, guard.guard_ring(layout, (0, 0, 4, 4)), "top"))
    top.flatten(True)
    assert rings.main([write(layout, tmp_path)]) == 2


# NMOS gates outside every loop

def test_nmos_beside_a_ring_fails(layout, tmp_path):
    top = layout.create_cell("top")
    device = mos.mos(layout)
    ring = guard.guard_ring(layout, (0, 0, 4, 4))
    place(top, ring)
    place(top, device, 20)
    findings = rings.check(write(layout, tmp_path))
    assert findings == [f"NMOS gate at {gate_centre(device, 20)} lies outside every closed p+ loop"]


@pytest.mark.parametrize("outside_x", [-30.0, 30.0])
def test_only_the_nmos_outside_is_reported(layout, tmp_path, outside_x):
    top = layout.create_cell("top")
    device, _ = nmos_in_ring(layout, top)
    place(top, device, outside_x)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert gate_centre(device, outside_x) in findings[0]


def test_pmos_beside_a_ring_passes(layout, tmp_path):
    top = layout.create_cell("top")
    place(top, guard.guard_ring(layout, (0, 0, 4, 4)))
    place(top, mos.mos(layout, kind="pmos"), 20)
    assert rings.check(write(layout, tmp_path)) == []


@pytest.mark.parametrize("cover", ["pSD", "NWell"])
def test_gate_under_psd_or_in_nwell_is_not_nmos(layout, tmp_path, cover):
    top = layout.create_cell("top")
    place(top, guard.guard_ring(layout, (0, 0, 4, 4)))
    for name, box in (("Activ", db.Box(0, 0, 2000, 1000)), ("GatPoly", db.Box(900, -200, 1100, 1200)),
                      (cover, db.Box(-500, -500, 2500, 1500))):
        top.shapes(layout.layer(*tech.layer(name))).insert(box.moved(um(20), 0))
    assert rings.check(write(layout, tmp_path)) == []


# layouts that can't be checked

def test_random_bytes_exit_2(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4000))
    assert rings.main([str(path)]) == 2
    assert "Traceback" not in capsys.readouterr().err


def test_garbage_after_gds_header_exit_2(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(7).randbytes(4000))
    assert rings.main([str(path)]) == 2


def test_truncated_gds_exit_2(layout, tmp_path):
    top = layout.create_cell("top")
    nmos_in_ring(layout, top)
    path = tmp_path / "chip.gds"
    layout.write(str(path))
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    assert rings.main([str(path)]) == 2


def test_missing_file_exit_2(tmp_path, capsys):
    assert rings.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_unreadable_input_raises(tmp_path):
    with pytest.raises(rings.CheckError):
        rings.check(str(tmp_path / "absent.gds"))


def test_no_guard_ring_exit_2(layout, tmp_path, capsys):
    top = layout.create_cell("top")
    place(top, mos.mos(layout))
    assert rings.main([write(layout, tmp_path)]) == 2
    assert "no guard ring found where one is expected" in capsys.readouterr().err


def test_missing_top_cell_exit_2(layout, tmp_path):
    top = layout.create_cell("top")
    nmos_in_ring(layout, top)
    assert rings.main([write(layout, tmp_path), "--top", "absent_cell"]) == 2


def test_several_top_cells_exit_2(layout, tmp_path):
    for name in ("top_a", "top_b"):
        nmos_in_ring(layout, layout.create_cell(name))
    assert rings.main([write(layout, tmp_path)]) == 2


def test_top_picks_one_of_several(layout, tmp_path):
    nmos_in_ring(layout, layout.create_cell("top_a"))
    place(layout.create_cell("top_b"), mos.mos(layout, name="loose_nmos"))
    path = write(layout, tmp_path)
    assert rings.main([path, "--top", "top_a"]) == 0
    assert rings.main([path, "--top", "top_b"]) == 2


# contacts of a closed ring

def strip_contacts(layout, ring, side):
    """Remove the contacts of one side of the ring cell, the corners staying with bottom and top."""
    activ = db.Region(ring.shapes(layout.layer(*tech.layer("Activ")))).merged()
    loop = next(iter(activ.each()))
    hole = db.Polygon(list(loop.each_point_hole(0))).bbox()
    frame = loop.bbox()
    band = {"bottom": db.Box(frame.left, frame.bottom, frame.right, hole.bottom),
            "top": db.Box(frame.left, hole.top, frame.right, frame.top),
            "left": db.Box(frame.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, frame.right, hole.top)}[side]
    shapes = ring.shapes(layout.layer(*tech.layer("Cont")))
    kept = db.Region(shapes) - db.Region(band)
    shapes.clear()
    shapes.insert(kept)


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(layout, tmp_path, side):
    top = layout.create_cell("top")
    _, ring = nmos_in_ring(layout, top)
    strip_contacts(layout, ring, side)
    findings = rings.check(write(layout, tmp_path))
    assert len(findings) == 1
    assert f"the {side} side carries no contact under Metal1" in findings[0]


def test_ring_without_any_contact_names_every_side(layout, tmp_path):
    top = layout.create_cell("top")
    _, ring = nmos_in_ring(layout, top)
    ring.shapes(layout.layer(*tech.layer("Cont"))).clear()
    (finding,) = rings.check(write(layout, tmp_path))
    assert "the bottom, top, left, right sides carry no contact" in finding


# rppd resistors

def resistor(layout, top, x=0.0, strip=(), layers=("Cont",), w=1.0, l=4.0, name=None):
    """An rcnet resistor placed at x, with the named layers taken off the heads listed in strip."""
    cell = rcnet.rcnet(layout, w, l, name=name)
    for head in strip:
        # the A head lies left of the body (x < 0), the Z head right of it (x > l)
        window = db.Box(-um(5), -um(5), 0, um(w + 5)) if head == "A" else db.Box(um(l), -um(5), um(l + 5), um(w + 5))
        for layer in layers:
            shapes = cell.shapes(layout.layer(*tech.layer(layer)))
            kept = db.Region(shapes) - db.Region(window)
            shapes.clear()
            shapes.insert(kept)
    place(top, cell, x)
    return cell


def test_contacted_resistor_passes(layout, tmp_path, capsys):
    resistor(layout, layout.create_cell("top"))
    assert rings.main([write(layout, tmp_path), "--only", "rppd"]) == 0
    assert "1 rppd contacted at both heads" in capsys.readouterr().out


@pytest.mark.parametrize("head, where", [("A", "(-0.215, 0.500)"), ("Z", "(4.215, 0.500)")])
def test_head_without_contacts_fails_at_its_place(layout, tmp_path, head, where):
    resistor(layout, layout.create_cell("top"), strip=[head])
    assert rings.check(write(layout, tmp_path), parts=("rppd",)) == [
        f"rppd at (2.000, 0.500) um: the head at {where} um carries no contact under Metal1"]


def test_both_heads_without_contacts_are_both_reported(layout, tmp_path):
    resistor(layout, layout.create_cell("top"), strip=["A", "Z"])
    assert len(rings.check(write(layout, tmp_path), parts=("rppd",))) == 2


def test_contacts_without_metal1_fail(layout, tmp_path):
    resistor(layout, layout.create_cell("top"), strip=["Z"], layers=("Metal1",))
    (finding,) = rings.check(write(layout, tmp_path), parts=("rppd",))
    assert "(4.215, 0.500)" in finding


def test_resistor_with_one_head_fails(layout, tmp_path):
    resistor(layout, layout.create_cell("top"), strip=["Z"], layers=("GatPoly", "Cont"))
    assert rings.check(write(layout, tmp_path), parts=("rppd",)) == [
        "rppd at (2.000, 0.500) um has 1 head where two are expected"]


@pytest.mark.parametrize("bad_x", [0.0, 20.0])
def test_only_the_uncontacted_resistor_is_reported(layout, tmp_path, bad_x):
    top = layout.create_cell("top")
    resistor(layout, top, x=20.0 - bad_x, name="good")
    resistor(layout, top, x=bad_x, strip=["A"], name="bad")
    (finding,) = rings.check(write(layout, tmp_path), parts=("rppd",))
    assert finding.startswith(f"rppd at ({bad_x + 2:.3f}, 0.500) um")


def test_uncontacted_resistor_fails_the_whole_check(layout, tmp_path):
    top = layout.create_cell("top")
    nmos_in_ring(layout, top)
    resistor(layout, top, x=40.0, strip=["A"])
    assert rings.main([write(layout, tmp_path)]) == 1


def test_no_resistor_where_one_is_expected_exit_2(layout, tmp_path, capsys):
    place(layout.create_cell("top"), mos.mos(layout))
    assert rings.main([write(layout, tmp_path), "--only", "rppd"]) == 2
    assert "no rppd found" in capsys.readouterr().err


def test_garbled_gds_exit_2_for_rppd(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + random.Random(11).randbytes(4000))
    assert rings.main([str(path), "--only", "rppd"]) == 2

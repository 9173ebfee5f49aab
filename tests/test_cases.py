import importlib.util
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from beamlay import decap, guard, rcnet, tech
from blocks.driver import variants
from tests.cases import build

ROOT = Path(__file__).resolve().parent.parent



def blocks():
    return [path.parent.name for path in (ROOT / "blocks").glob("*/layout.py")]


def test_signoff_lists_every_block_and_case_cell_once():
    with open(ROOT / "signoff" / "driver.toml", "rb") as handle:
        config = tomllib.load(handle)
    listed = config["library"]["cells"]
    assert "bias_mirror" in blocks()
    assert sorted(listed) == sorted(build.names() + blocks() + variants.names())
    assert len(set(listed)) == len(listed)


def test_make_builds_and_checks_every_block():
    makefile = (ROOT / "Makefile").read_text()
    line = next(line for line in makefile.splitlines() if line.startswith("BLOCKS :="))
    assert sorted(line.split(":=")[1].split()) == sorted(blocks())


def test_the_issue_points_are_cases():
    points = {(kind, tuple(sorted(params.items()))) for kind, params in build.load() if kind != "guarded"}
    for wf, nf, n in [(0.5, 1, 1), (2.0, 16, 4), (4.0, 64, 2)]:
        assert ("mos", tuple(sorted({"kind": "nmos", "wf": wf, "nf": nf, "n": n, "l": 0.13}.items()))) in points
    for nf, n in [(1, 1), (2, 1), (16, 4), (64, 2)]:
        params = {"kind": "nmos", "wf": 2.0, "nf": nf, "n": n, "l1": 0.13, "l2": 0.13}
        assert ("cascode", tuple(sorted(params.items()))) in points
    assert sum(1 for kind, params in build.load() if kind == "mos" and params["kind"] == "pmos") >= 3
    rings = [params for kind, params in build.load() if kind == "guarded"]
    assert len({params["clearance"] for params in rings}) >= 3
    mirrors = {(params["kind"], params["m"], params["k"]) for kind, params in build.load() if kind == "mirror"}
    assert {("pmos", 2, 5), ("pmos", 2, 10), ("nmos", 1, 2), ("nmos", 2, 6)} <= mirrors
    assert any(params["nf"] > 2 for kind, params in build.load() if kind == "mirror")

    # RC networks near (200 ohm, 2 pF), (1 kohm, 1 pF) and (4 kohm, 0.5 pF), within 5 %
    networks = [params for kind, params in build.load() if kind == "rcnet" and "cap_w" in params]
    for ohm, farad in [(200, 2e-12), (1000, 1e-12), (4000, 0.5e-12)]:
        assert any(rcnet.resistance(params["w"], params["l"]) == pytest.approx(ohm, rel=0.05)
                   and decap.capacitance(params["cap_w"], params["cap_l"]) * 1e-15 == pytest.approx(farad, rel=0.05)
                   for params in networks)
    arrays = [params for kind, params in build.load() if kind == "decap"]
    for rows, columns in [(1, 1), (2, 3), (4, 4)]:
        sizes = {(params["w"], params["l"]) for params in arrays if (params["rows"], params["columns"]) == (rows, columns)}
        assert len(sizes) >= 2


def test_every_case_draws_a_cell_named_as_its_subcircuit(tmp_path):
    build.build(tmp_path)
    for name in build.names():
        assert (tmp_path / "gds" / f"{name}.gds").is_file()
        text = (tmp_path / "netlists" / f"{name}.spice").read_text()
        assert f".subckt {name} " in text


def test_unknown_primitive_in_the_case_file_raises(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text('nokit_device = [ { w = 1.0 } ]\n')
    with pytest.raises(ValueError, match="nokit_device"):
        build.load(cases)


def test_bad_point_in_the_case_file_raises(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text('mos = [ { kind = "nmos", wf = 2.0, nf = 65, n = 1, l = 0.13 } ]\n')
    with pytest.raises(ValueError, match="nf"):
        build.build(tmp_path / "out", cases)


def test_rings_at_the_minimum_clearance_are_cases():
    kinds = {params["kind"] for kind, params in build.load()
             if kind == "guarded" and params["clearance"] == pytest.approx(guard.min_clearance())}
    assert kinds == {"nmos", "pmos"}


def test_case_under_the_minimum_clearance_raises(tmp_path):
    cases = tmp_path / "cases.toml"
    cases.write_text('guarded = [ { device = "mos", kind = "nmos", wf = 1.0, nf = 2, n = 1, l = 0.13, clearance = 0.2 } ]\n')
    with pytest.raises(ValueError, match="clearance"):
        build.names(cases)
    with pytest.raises(ValueError, match="clearance"):
        build.build(tmp_path / "out", cases)


def mim_area(cell):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.layer("MIM")))).merged().area() * tech.DBU ** 2


def driver_mim(sizing=None):
    """MIM of the drawn driver in um2 (finding DR30), at the committed sizes or those of a variant's file."""
    spec = importlib.util.spec_from_file_location("driver_layout", ROOT / "blocks" / "driver" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    layout = tech.new_layout()
    sizes = module.schematic.load(sizing) if sizing else module.schematic.load()
    return mim_area(module.driver(layout, sizes))


def test_the_cases_and_the_driver_stay_under_the_chip_budget():
    # the sign-off checks every cell as one layout, so MIM.gR binds the sum
    cases = {}
    for kind, params in build.load():
        layout = tech.new_layout()
        cell = build.BUILDERS[kind][0](layout, **params)
        cases[cell.name] = mim_area(cell)
    assert cases["decap_w72p9_l72p9_r1_c1"] == pytest.approx(72.9 * 72.9)
    driver = driver_mim()
    # CG 6, CVDD 2, CGR 2, CSTAB 2 and CIN 1 pF, about 8,700 um2 of plate
    assert 8000 < driver < 9500
    others = sum(driver_mim(variants.path(cell)) for cell in variants.names())
    total = sum(cases.values()) + driver + others
    limit = tech.deck_rule("Mim.gR")
    print(f"MIM of the cases {sum(cases.values()):,.0f} um2, with the driver's {driver:,.0f} um2 and its "
          f"variants' {others:,.0f} um2 {total:,.0f} um2, against {limit:,.0f} um2 of MIM.gR")
    assert total < limit, f"{total:,.0f} um2 of MIM is over the {limit:,.0f} um2 of MIM.gR"

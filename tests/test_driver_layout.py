import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from beamlay import cascode, rings, route, tech
from tests import test_bias_mirror_layout as bias_mirror_layout
from tests.test_current import net_shapes

BLOCK = Path(__file__).resolve().parent.parent / "blocks" / "driver"

# the stack's average current at P1dB is drawn for, and TopMetal1's density, section 2.15 of the
# SG13G2 Process Specification
STACK_MA = 25.0
TOP_METAL_MA_UM = 15.0


def load_block():
    spec = importlib.util.spec_from_file_location("driver_layout", BLOCK / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# the driver places the bias mirror block and reads its sizes through the netlist step's checks
ALLOWED = ("blocks.bias_mirror.layout", "blocks.driver.netlist")


def source_findings(text):
    return bias_mirror_layout.source_findings(text, ALLOWED)


def test_layout_script_draws_nothing_itself():
    assert source_findings((BLOCK / "layout.py").read_text()) == []


@pytest.mark.parametrize("text, finding", [
    ("import klayout.db as db\n", "imports klayout.db"),
    ("from blocks.driver import sizing\n", "imports blocks.driver"),
    ("top.insert(instance)\n", "calls insert on line 1"),
])
def test_source_check_finds_own_drawing(text, finding):
    assert finding in source_findings(text)


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("driver")
    assert load_block().main(["--out", str(out)]) == 0
    return out / "gds" / "driver.gds"


@pytest.fixture(scope="module")
def top(block_gds):
    layout = db.Layout()
    layout.read(str(block_gds))
    cell = layout.top_cell()
    cell.layout_keep = layout
    return cell


def test_ring_check_passes_on_the_block(block_gds):
    assert rings.main([str(block_gds)]) == 0


def test_ports_lie_at_the_cell_edge_on_their_metal(top):
    found = route.ports(top)
    assert sorted(found) == ["IN", "IREF", "OUT", "VDD", "VSS"]
    edge = top.bbox()
    sides = {"IN": "left", "OUT": "right", "VDD": "top", "IREF": "top", "VSS": "bottom"}
    for name, side in sides.items():
        metal, box = found[name]
        assert metal == ("Metal2" if name == "IREF" else "TopMetal1"), name
        assert getattr(box, side) == getattr(edge, side), name


def labels(cell):
    """{text: metal} of every label in the top cell that has no pin shape."""
    layout = cell.layout()
    found = {}
    for metal in tech.METALS:
        index = layout.find_layer(*tech.layer(metal + ".text"))
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = metal
    return {name: metal for name, metal in found.items() if name not in route.ports(cell)}


def test_inner_nets_carry_the_schematic_names(top):
    assert labels(top) == {"mid": "Metal3", "g1": "Metal1", "g2": "Metal1", "gr": "Metal1", "midr": "Metal3"}


def test_the_stack_and_the_mirror_are_the_sizes(top):
    sizes = json.loads((BLOCK / "sizing.json").read_text())
    stack = sizes["stack"]
    names = {instance.cell.name for instance in top.each_inst()}
    assert cascode.default_name("nmos", stack["wf"], stack["nf"], stack["n"], stack["l1"], stack["l2"],
                                stack["current"]) in names
    assert "bias_mirror" in names
    mirror = sizes["mirror"]
    inner = {instance.cell.name for instance in next(i for i in top.each_inst()
                                                      if i.cell.name == "bias_mirror").cell.each_inst()}
    assert any(name.endswith(f"_m{mirror['m']}_k{mirror['k']}") for name in inner)


@pytest.fixture(scope="module")
def nets(top):
    return net_shapes(top)


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def test_no_m1_gate_metal_runs_under_or_beside_drain_metal(nets):
    # DR23: no g1 metal crosses any OUT metal in plan, and on each metal the two keep 1 um apart, which is
    # less than the 1.41 um between the stack's own gate strap and its nearest drain strip
    gate = db.Region()
    drain = db.Region()
    for metal in METALS:
        gate += nets["g1"][metal]
        drain += nets["OUT"][metal]
        if not nets["g1"][metal].is_empty() and not nets["OUT"][metal].is_empty():
            assert nets["g1"][metal].separation_check(nets["OUT"][metal], tech.to_dbu(1.0)).is_empty(), metal
    assert (gate.merged() & drain.merged()).is_empty()


@pytest.mark.parametrize("net", ["OUT", "VSS"])
def test_out_and_vss_wires_carry_the_stack_current(top, nets, net):
    """The top cell's own TopMetal1 on OUT and VSS, from the stack's straps to the pins, is nowhere narrower
    than the stack's 25 mA needs."""
    layout = top.layout()
    own = db.Region(top.shapes(layout.layer(*tech.layer("TopMetal1"))))
    wiring = (own & nets[net]["TopMetal1"]).merged()
    assert not wiring.is_empty()
    narrowest = tech.to_dbu(STACK_MA / TOP_METAL_MA_UM)
    assert wiring.width_check(narrowest).is_empty()


@pytest.mark.parametrize("text, message", [
    (None, "cannot read it"),
    ("", "is empty"),
    ("{", "is not valid JSON"),
    ("[]", "not an object"),
])
def test_a_missing_or_garbled_sizing_file_writes_no_gds(tmp_path, capsys, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    assert load_block().main(["--out", str(tmp_path / "out"), "--sizing", str(path)]) == 1
    error = capsys.readouterr().err
    assert message in error and str(path) in error
    assert not (tmp_path / "out" / "gds" / "driver.gds").exists()


@pytest.mark.parametrize("section, field", [("stack", "nf"), ("mirror", "k"), ("resistors", "ROUT"),
                                            ("capacitors", "CG")])
def test_a_missing_field_is_named(tmp_path, capsys, section, field):
    sizes = json.loads((BLOCK / "sizing.json").read_text())
    del sizes[section][field]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizes))
    assert load_block().main(["--out", str(tmp_path / "out"), "--sizing", str(path)]) == 1
    assert f"{section} has no key '{field}'" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds" / "driver.gds").exists()


def test_a_size_that_a_primitive_refuses_writes_no_gds(tmp_path, capsys):
    sizes = json.loads((BLOCK / "sizing.json").read_text())
    sizes["stack"]["nf"] = 65
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizes))
    assert load_block().main(["--out", str(tmp_path / "out"), "--sizing", str(path)]) == 1
    assert "nf" in capsys.readouterr().err
    assert not (tmp_path / "out" / "gds" / "driver.gds").exists()


# variants of the driver (DR37)

SPACING = {"Metal1": "M1.b", "Metal2": "Mn.b", "Metal3": "Mn.b", "Metal4": "Mn.b", "Metal5": "Mn.b",
           "TopMetal1": "TM1.b"}


def drawn_variant(cell):
    from blocks.driver import variants
    module = load_block()
    layout = tech.new_layout()
    top = module.driver(layout, module.schematic.load(variants.path(cell)), cell)
    top.layout_keep = layout
    return top


def stack_height(top):
    return max(instance.dbbox().height() for instance in top.each_inst() if instance.cell.name.startswith("cascode"))


@pytest.fixture(scope="module")
def tallest():
    from blocks.driver import variants
    drawn = [drawn_variant(cell) for cell in variants.names()]
    return max(drawn, key=stack_height)


def test_the_tallest_variant_is_taller_than_the_driver(top, tallest):
    assert stack_height(tallest) > stack_height(top) + 10


@pytest.mark.parametrize("which", ["driver", "tallest"])
def test_out_keeps_the_spacing_rule_from_vdd(request, which):
    # ROUT and RG once sat at heights fixed for one sizing, and a taller stack put OUT's via stack on RG's
    # VDD end
    cell = request.getfixturevalue("top" if which == "driver" else "tallest")
    nets = net_shapes(cell)
    assert "OUT" in nets and "VDD" in nets
    for metal, name in SPACING.items():
        out, supply = nets["OUT"][metal], nets["VDD"][metal]
        assert (out & supply).is_empty(), metal
        assert out.separation_check(supply, tech.to_dbu(tech.deck_rule(name))).is_empty(), metal


def test_every_finger_width_the_script_allows_is_drawn():
    from blocks.driver import variants
    study = json.loads((BLOCK.parent.parent / "doc" / "driver_sizing.json").read_text())
    allowed = {row["wf"] for row in study["fingers"] if "refused" not in row}
    drawn = {load_block().schematic.load(variants.path(cell))["stack"]["wf"] for cell in variants.names()}
    drawn.add(load_block().schematic.load()["stack"]["wf"])
    assert allowed and allowed <= drawn
    for cell in variants.names():
        drawn_variant(cell)


@pytest.mark.parametrize("text, message", [(None, "cannot read it"), ("", "is empty"), ("{", "is not valid JSON")])
def test_a_variant_whose_sizing_file_is_missing_or_garbled_writes_nothing(tmp_path, monkeypatch, text, message):
    from blocks.driver import variants
    sizing = tmp_path / "driver_wf2.json"
    if text is not None:
        sizing.write_text(text)
    monkeypatch.setattr(variants, "FOLDER", tmp_path)
    with pytest.raises(variants.VariantError, match=f"driver_wf2: .*driver_wf2.json.*{message}"):
        variants.build("driver_wf2", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_variant_that_the_layout_refuses_writes_nothing(tmp_path, monkeypatch):
    from blocks.driver import variants
    sizes = json.loads(variants.path("driver_wf2").read_text())
    sizes["stack"]["nf"] = 8
    (tmp_path / "driver_wf2.json").write_text(json.dumps(sizes))
    monkeypatch.setattr(variants, "FOLDER", tmp_path)
    with pytest.raises(variants.VariantError, match="diffusion strip"):
        variants.build("driver_wf2", tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_an_unknown_variant_is_refused_naming_the_variants(tmp_path):
    from blocks.driver import variants
    with pytest.raises(variants.VariantError, match="no variant driver_nokit; the variants are driver_wf1"):
        variants.size("driver_nokit", tmp_path)

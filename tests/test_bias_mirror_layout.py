import ast
import importlib.util
import sys
from pathlib import Path

import pytest

from beamlay import mirror, rings, route, tech

BLOCK = Path(__file__).resolve().parent.parent / "blocks" / "bias_mirror"

# calls that would put shapes or instances into a cell without a library function
DRAWING = {"shapes", "insert", "insert_cell", "copy_tree", "move_tree", "fill_region", "flatten"}


def load_block():
    spec = importlib.util.spec_from_file_location("bias_mirror_layout", BLOCK / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def source_findings(text, allowed=()):
    """Imports other than beamlay, the standard library and the modules allowed, and calls that draw by
    themselves."""
    findings = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            names = [node.module or ""]
        else:
            names = []
        for name in names:
            root = name.split(".")[0]
            if root != "beamlay" and root not in sys.stdlib_module_names and name not in allowed:
                findings.append(f"imports {name}")
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Attribute) and node.func.attr in DRAWING:
            findings.append(f"calls {node.func.attr} on line {node.lineno}")
    return findings


def test_layout_script_draws_nothing_itself():
    assert source_findings((BLOCK / "layout.py").read_text()) == []


@pytest.mark.parametrize("text, finding", [
    ("import klayout.db as db\n", "imports klayout.db"),
    ("from klayout import db\n", "imports klayout"),
    ("cell.shapes(0).insert(box)\n", "calls insert on line 1"),
    ("top.insert(instance)\n", "calls insert on line 1"),
])
def test_source_check_finds_own_drawing(text, finding):
    assert finding in source_findings(text)


def test_garbled_layout_script_fails_the_check():
    with pytest.raises(SyntaxError):
        source_findings("def bias_mirror(:\n")


@pytest.fixture(scope="module")
def block_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("bias_mirror")
    assert load_block().main(["--out", str(out)]) == 0
    return out / "gds" / "bias_mirror.gds"


def test_ring_check_passes_on_the_block(block_gds):
    assert rings.check(str(block_gds)) == []


def test_block_ports_and_its_mirror(block_gds):
    layout = tech.new_layout()
    layout.read(str(block_gds))
    top = layout.cell("bias_mirror")
    assert {name: metal for name, (metal, _) in route.ports(top).items()} == {
        "VDD": "Metal4", "IN": "Metal2", "OUT": "Metal3", "VSS": "Metal1"}
    sizes = load_block().sizing()
    names = {layout.cell(index).name for index in top.each_child_cell()}
    unit = {key: sizes[key] for key in ("kind", "wf", "nf", "l", "m", "k")}
    assert mirror.default_name(**unit) in names

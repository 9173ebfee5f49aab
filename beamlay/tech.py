"""SG13G2 layers and rule values, read from the kit under $PDK_ROOT."""

import json
import os
import re
from functools import lru_cache
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"

# database unit of every layout we write
DBU = 0.001

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def new_layout():
    """An empty layout in our database unit."""
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set; it must hold the ihp-sg13g2 kit")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"{path} does not exist; PDK_ROOT must hold the ihp-sg13g2 kit")
    return path


def klayout_dir():
    return kit_root() / "libs.tech" / "klayout"


@lru_cache(maxsize=None)
def params():
    path = klayout_dir() / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    with open(path) as handle:
        return json.load(handle)["techParams"]


@lru_cache(maxsize=None)
def layers():
    path = klayout_dir() / "tech" / "sg13g2.lyp"
    text = path.read_text()
    found = re.findall(r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)", text)
    if not found:
        raise RuntimeError(f"no layers found in {path}")
    return {name: (int(number), int(datatype)) for name, number, datatype in found}


def layer(name):
    """GDS layer and datatype of 'Metal1' (its drawing purpose) or 'Metal1.pin'."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KeyError(f"the kit's layer map has no layer {key}") from None


def rule(name):
    """A rule value in um, by the rule's name in the design manual: 'Cnt.a', 'M1.b', 'Mim.g'."""
    key = name.replace(".", "_")
    try:
        value = params()[key]
    except KeyError:
        raise KeyError(f"the kit's technology parameters have no rule {name}") from None
    return float(value)


PREFIXES = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def value(name):
    """A device parameter of the kit such as 'cmim_maxC' ('8p'), as a plain SI number."""
    try:
        text = str(params()[name]).strip()
    except KeyError:
        raise KeyError(f"the kit's technology parameters have no entry {name}") from None
    try:
        if text and text[-1] in PREFIXES:
            return float(text[:-1]) * PREFIXES[text[-1]]
        return float(text)
    except ValueError:
        raise ValueError(f"the kit's technology parameter {name} = {text!r} is not a number") from None


def quantity(name):
    """A device limit such as 'nmos_minW' ('0.15u'), in um."""
    return value(name) * 1e6


def grid():
    return rule("grid")


def to_dbu(value):
    return int(round(value / DBU))


def on_grid(value):
    """True where value, in um, lies on the grid. Only float rounding is forgiven, because a length
    a fraction of a database unit off would be drawn rounded but netlisted as given."""
    step = to_dbu(grid())
    return to_dbu(value) % step == 0 and abs(to_dbu(value) * DBU - value) < 1e-9

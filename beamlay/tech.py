"""SG13G2 layers and rule values, read from the kit under $PDK_ROOT."""

import json
import math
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

# Largest average current for 11 years at 105 C, from the SG13G2 Process Specification, section 2.15
# (Maximum Current Densities). A metal takes its density in mA per um of width down to the width given
# with it, and under that width the fixed current of that width. A cut takes mA a cut.
MAX_CURRENT = {
    "Metal1": (1.0, 0.36),
    "Metal2": (2.0, 0.3),
    "Metal3": (2.0, 0.3),
    "Metal4": (2.0, 0.3),
    "Metal5": (2.0, 0.3),
    "TopMetal1": (15.0, 0.0),
    "TopMetal2": (16.0, 0.0),
    "Cont": 0.3,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
    "TopVia2": 10.0,
}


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


def deck_path():
    return klayout_dir() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


@lru_cache(maxsize=None)
def deck_rules(path=None):
    """The rule values that the kit's DRC deck checks against, by the deck's own keys ('Mim_gR')."""
    path = Path(path) if path else deck_path()
    try:
        with open(path) as handle:
            rules = json.load(handle)["drc_rules"]
    except OSError as error:
        raise RuntimeError(f"cannot read the kit's DRC rule values from {path}: {error.strerror}") from None
    except (ValueError, KeyError, TypeError):
        raise RuntimeError(f"{path} holds no table of drc_rules") from None
    if not isinstance(rules, dict):
        raise RuntimeError(f"{path} holds no table of drc_rules")
    return rules


def deck_rule(name):
    """A rule value of the DRC deck by the rule's name in the design manual ('Mim.gR'), in um or um2.

    A missing or garbled value raises, so that a limit never reads as zero.
    """
    key = name.replace(".", "_")
    try:
        value = deck_rules()[key]
    except KeyError:
        raise KeyError(f"the kit's DRC deck has no rule {name}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the kit's DRC deck gives rule {name} as {value!r}, not a number")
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


# Typical resistances, from the SG13G2 Process Specification: the salicided gate poly (section 2.7,
# Rsil) and Metal1 (section 2.13) in ohm per square, and a contact on gate poly (section 2.14) in ohm.
GATE_SHEET = 7.0
METAL1_SHEET = 0.110
GATE_CONTACT = 15.0


def require_current(names):
    """Fail unless the current table holds every layer named, so that a path never reads a missing
    layer as carrying nothing."""
    missing = [name for name in names if name not in MAX_CURRENT]
    if missing:
        raise KeyError(f"the current table has no limit for {', '.join(missing)}")


def max_current(name, width=None):
    """Largest average current in mA of one cut, or of a metal line width um wide."""
    require_current([name])
    limit = MAX_CURRENT[name]
    if name in METALS:
        if width is None or width <= 0:
            raise ValueError(f"a {name} line needs a width, not {width!r}")
        density, knee = limit
        return density * max(width, knee)
    if width is not None:
        raise ValueError(f"{name} is a cut, whose limit is per cut and takes no width")
    return limit

"""Flat netlists written by signoff extract, and the wiring capacitance between two of their nets."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)

# A net extracted with parasitics = "rc" is split into pieces named NET__PIECE. We cut at the
# first "__", so a schematic net whose own name holds "__" would be read as a piece of a shorter one.
PIECE = "__"


class ExtractedError(Exception):
    """An extracted netlist that is missing, can't be read, or lacks what was asked of it."""


@dataclass(frozen=True)
class Wire:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Netlist:
    path: Path
    name: str = ""
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    def nets(self):
        """Every net named in the netlist, with the pieces of a net folded into it."""
        nodes = set(self.ports)
        for device in self.devices:
            nodes.update(device["nets"])
        for wire in self.capacitors + self.resistors:
            nodes.update((wire.a, wire.b))
        return {net_of(node) for node in nodes}


def spice_number(text):
    """A SPICE number such as '2u', '0.38p' or '20e-6', in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    scale = UNITS[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """(number of the first physical line, line) with every '+' continuation joined on."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    return joined


def net_of(node):
    """The net a node belongs to: 'D' for 'D__label4xt27' and for 'D' itself."""
    net, _, _ = node.partition(PIECE)
    return net or node


def read(path):
    """Read a flat extracted netlist into its ports, devices, wiring capacitors and resistors.

    Every line must be a comment, a .global, .subckt or .ends line, a device (X), or a wiring C or
    R. Anything else is refused, so that a figure is never read from a netlist we misunderstood.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractedError(f"no extracted netlist at {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractedError(f"cannot read {path}: {error}") from None
    if not text.strip():
        raise ExtractedError(f"{path} is empty")

    netlist = Netlist(path)
    subcircuits = 0
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        where = f"{path}, line {number}"
        if head == ".subckt" and len(words) >= 2:
            subcircuits += 1
            netlist.name, netlist.ports = words[1], words[2:]
        elif head in (".ends", ".global"):
            continue
        elif head[0] in "cr" and len(words) == 4:
            found = read_wire(words, where, line)
            (netlist.capacitors if head[0] == "c" else netlist.resistors).append(found)
        elif head[0] == "x":
            netlist.devices.append(read_device(words, number, where, line))
        else:
            raise ExtractedError(f"{where}: cannot parse {line.strip()!r}")

    if subcircuits != 1:
        raise ExtractedError(f"{path} holds {subcircuits} .subckt lines, not one")
    return netlist


def read_wire(words, where, line):
    try:
        value = spice_number(words[3])
    except ValueError:
        raise ExtractedError(f"{where}: cannot read the value of {line.strip()!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ExtractedError(f"{where}: {words[0]} has the value {words[3]}, which no wire can have")
    return Wire(words[0], words[1], words[2], value)


def read_device(words, number, where, line):
    """A device line as {name, nets, model, params in SI units, line}."""
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if split < 3 or any("=" not in word for word in words[split:]):
        raise ExtractedError(f"{where}: cannot read the device on {line.strip()!r}")
    params = {}
    for word in words[split:]:
        key, text = word.split("=", 1)
        try:
            params[key.lower()] = spice_number(text)
        except ValueError:
            raise ExtractedError(f"{where}: cannot read {key} on {line.strip()!r}") from None
    return {"name": words[0], "nets": words[1:split - 1], "model": words[split - 1], "params": params,
            "line": number}


def coupling(netlist, net_a, net_b):
    """Total wiring capacitance in farads between every piece of net_a and every piece of net_b.

    The extractor writes a net's capacitance to the substrate as capacitance to the net that ties
    the substrate (B in an NMOS cell), so a coupling to that net includes it.
    """
    if not isinstance(netlist, Netlist):
        netlist = read(netlist)
    if net_a == net_b:
        raise ExtractedError(f"{netlist.path}: asked for the coupling of {net_a} with itself")
    nets = netlist.nets()
    for net in (net_a, net_b):
        if net not in nets:
            raise ExtractedError(f"{netlist.path} has no net {net} (its ports are {' '.join(netlist.ports)})")

    wanted = {net_a, net_b}
    return sum(wire.value for wire in netlist.capacitors
               if {net_of(wire.a), net_of(wire.b)} == wanted)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m beamlay.extracted",
                                     description="Print the wiring capacitance between pairs of nets of a netlist "
                                                 "written by signoff extract.")
    parser.add_argument("netlist", help="flat extracted netlist")
    parser.add_argument("nets", nargs="+", metavar="A B", help="pairs of net names")
    args = parser.parse_args(argv)
    if len(args.nets) % 2:
        parser.error(f"nets come in pairs, and {args.nets[-1]} has no partner")

    try:
        netlist = read(args.netlist)
        pairs = list(zip(args.nets[0::2], args.nets[1::2]))
        found = [(a, b, coupling(netlist, a, b)) for a, b in pairs]
    except ExtractedError as error:
        print(f"extracted: error: {error}", file=sys.stderr)
        return 1

    for a, b, farads in found:
        print(f"{a}-{b} = {farads * 1e15:.4g} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())

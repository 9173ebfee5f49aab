"""Draw every case of primitives.toml into build/gds and its subcircuit into build/netlists."""

import argparse
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db

from beamlay import cascode, decap, guard, mirror, mos, rcnet, route, tech

CASES = Path(__file__).with_name("primitives.toml")


DEVICES = {"mos": (mos.mos, mos.spice), "cascode": (cascode.cascode, cascode.spice),
           "mirror": (mirror.mirror, mirror.spice), "rcnet": (rcnet.rcnet, rcnet.spice),
           "decap": (decap.decap, decap.spice)}


def guarded(layout, device, clearance, width=None, pitch=None, **params):
    """A device inside a guard ring at the given clearance, with the device's ports in the top cell."""
    inner = DEVICES[device][0](layout, **params)
    top = layout.create_cell("guarded_" + inner.name)
    instance = top.insert(db.CellInstArray(inner.cell_index(), db.Trans()))
    outline = inner.dbbox()
    ring = guard.around(layout, (outline.left, outline.bottom, outline.right, outline.top), clearance, width, pitch)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    route.expose(top, instance)
    return top


def guarded_spice(device, clearance, width=None, pitch=None, **params):
    """The device's own subcircuit under the top cell's name: the ring is a wire to the substrate."""
    guard.check_clearance(clearance)
    lines = DEVICES[device][1](**params).splitlines()
    name = "guarded_" + lines[0].split()[1]
    ports = " ".join(lines[0].split()[2:])
    return "\n".join([f".subckt {name} {ports}"] + lines[1:-1] + [f".ends {name}"]) + "\n"


# cases whose layout holds a guard ring, or an rppd, for the ring check
RINGED = {"guarded"}
RESISTORS = {"rcnet"}

BUILDERS = {**DEVICES, "guarded": (guarded, guarded_spice)}


def load(path=CASES):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    unknown = set(table) - set(BUILDERS)
    if unknown:
        raise ValueError(f"{path}: unknown primitives {', '.join(sorted(unknown))}")
    return [(kind, params) for kind in BUILDERS for params in table.get(kind, [])]


def netlist(kind, params):
    return BUILDERS[kind][1](**params)


def cell_name(kind, params):
    return netlist(kind, params).split()[1]


def names(path=CASES, ringed=False, resistors=False):
    picked = [(kind, params) for kind, params in load(path)
              if (not ringed or kind in RINGED) and (not resistors or kind in RESISTORS)]
    return [cell_name(kind, params) for kind, params in picked]


def build(out, path=CASES):
    gds, netlists = Path(out) / "gds", Path(out) / "netlists"
    gds.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    cases = load(path)
    for kind, params in cases:
        layout = tech.new_layout()
        cell = BUILDERS[kind][0](layout, **params)
        text = netlist(kind, params)
        if cell.name != text.split()[1]:
            raise RuntimeError(f"{kind} {params}: layout cell {cell.name} and subcircuit {text.split()[1]} differ")
        layout.write(str(gds / f"{cell.name}.gds"))
        (netlists / f"{cell.name}.spice").write_text(f"* {cell.name}, written by tests/cases/build.py\n" + text)
    print(f"built {len(cases)} case cells in {time.monotonic() - start:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--names", action="store_true", help="print the case cell names and stop")
    parser.add_argument("--ringed", action="store_true", help="with --names, only the cases that hold a guard ring")
    parser.add_argument("--resistors", action="store_true", help="with --names, only the cases that hold an rppd")
    args = parser.parse_args(argv)
    if args.names:
        print("\n".join(names(ringed=args.ringed, resistors=args.resistors)))
        return 0
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

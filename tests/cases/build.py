"""Draw every case of primitives.toml into build/gds and its subcircuit into build/netlists."""

import argparse
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db

from beamlay import cascode, guard, mos, route, tech

CASES = Path(__file__).with_name("primitives.toml")


def guarded_mos(layout, kind, wf, nf, n, l, clearance, name=None):
    """A transistor inside a guard ring, with the transistor's ports in the top cell."""
    device = mos.mos(layout, kind, wf, nf, n, l)
    name = name or "guarded_" + device.name
    top = layout.create_cell(name)
    instance = top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    outline = device.bbox().enlarged(route.um(clearance), route.um(clearance))
    box = [value * tech.DBU for value in (outline.left, outline.bottom, outline.right, outline.top)]
    ring = guard.guard_ring(layout, box)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    route.expose(top, instance)
    return top


def guarded_spice(kind, wf, nf, n, l, clearance, name=None):
    inner = mos.spice(kind, wf, nf, n, l)
    name = name or "guarded_" + inner.split()[1]
    body = inner.splitlines()[1]
    return f".subckt {name} D G S B\n{body}\n.ends {name}\n"


BUILDERS = {
    "mos": (mos.mos, mos.spice),
    "cascode": (cascode.cascode, cascode.spice),
    "guard_ring": (guard.guard_ring, guard.spice),
    "guarded_mos": (guarded_mos, guarded_spice),
}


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


def names(path=CASES):
    return [cell_name(kind, params) for kind, params in load(path)]


def build(out, path=CASES):
    gds, netlists = Path(out) / "gds", Path(out) / "netlists"
    gds.mkdir(parents=True, exist_ok=True)
    netlists.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    cases = load(path)
    for kind, params in cases:
        layout = db.Layout()
        layout.dbu = tech.DBU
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
    args = parser.parse_args(argv)
    if args.names:
        print("\n".join(names()))
        return 0
    build(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

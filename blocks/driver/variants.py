#!/usr/bin/env python3
"""Variants of the driver: sizing files that sizing.py writes for other targets, finger widths and
replicas, each drawn and netlisted under a cell name of its own and signed off in DRC, LVS and the ring
check beside the committed driver."""

import argparse
import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from beamlay import tech  # noqa: E402
from blocks.driver import layout as drawing  # noqa: E402
from blocks.driver import netlist as schematic  # noqa: E402
from blocks.driver import sizing  # noqa: E402

FOLDER = HERE / "variants"

# cell: the options of sizing.py. The finger widths keep about the committed replica's 12 um in an even
# count of fingers, which the replica's dummy gates need.
SIZED = {
    "driver_wf1": ["--finger-width", "1", "--replica-fingers", "12"],
    "driver_wf2": ["--finger-width", "2", "--replica-fingers", "6"],
    "driver_wf3": ["--finger-width", "3", "--replica-fingers", "4"],
    "driver_wf4": ["--finger-width", "4", "--replica-fingers", "4"],
    "driver_replica4": ["--replica-fingers", "4"],
    "driver_replica8": ["--replica-fingers", "8"],
    "driver_target5p5": ["--target", "5.5"],
    "driver_target7p5": ["--target", "7.5"],
}
# cell: the stack's n on the committed sizing, raised to a height that no target of the script reaches
RAISED = {"driver_n3": 3}


class VariantError(Exception):
    pass


def names():
    return list(SIZED) + list(RAISED)


def path(cell):
    return FOLDER / f"{cell}.json"


def size(cell, runs):
    """Writes the variant's sizing file, with sizing.py or from the committed sizing."""
    out = path(cell)
    out.parent.mkdir(parents=True, exist_ok=True)
    if cell in SIZED:
        options = SIZED[cell]
        if sizing.main(options + ["--out", str(out), "--runs", str(Path(runs) / cell)]) != 0:
            raise VariantError(f"{cell}: sizing.py {' '.join(options)} failed")
        sizes = json.loads(out.read_text())
        sizes["generator"] = (f"written by blocks/driver/sizing.py {' '.join(options)}, which "
                              "blocks/driver/variants.py runs; rerun that rather than edit this file")
    elif cell in RAISED:
        sizes = json.loads(sizing.SIZING.read_text())
        sizes["stack"]["n"] = RAISED[cell]
        sizes["generator"] = (f"the committed sizing.json with the stack's n raised to {RAISED[cell]} by "
                              "blocks/driver/variants.py, a stack that no target of sizing.py reaches")
    else:
        raise VariantError(f"no variant {cell}; the variants are {', '.join(names())}")
    out.write_text(json.dumps(sizes, indent=2) + "\n")
    return out


def build(cell, out):
    """The variant's netlist and GDS under build/, from its committed sizing file."""
    out = Path(out)
    try:
        sizes = schematic.load(path(cell))
        layout = tech.new_layout()
        drawing.driver(layout, sizes, cell)
        schematic.write(out / "netlists" / f"{cell}.spice", path(cell), cell)
    except (schematic.SizingError, schematic.NetlistError, drawing.LayoutError, ValueError, OSError) as error:
        raise VariantError(f"{cell}: {error}") from None
    gds = out / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds / f"{cell}.gds"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--names", action="store_true", help="print the variants' cell names")
    parser.add_argument("--size", action="store_true", help="write every variant's sizing file again")
    parser.add_argument("--runs", default=ROOT / "build" / "variants", type=Path)
    parser.add_argument("--out", default=ROOT / "build", type=Path, help="draw and netlist every variant here")
    args = parser.parse_args(argv)
    if args.names:
        print(" ".join(names()))
        return 0
    try:
        for cell in names():
            if args.size:
                print(f"wrote {size(cell, args.runs)}")
            else:
                build(cell, args.out)
    except VariantError as error:
        print(f"driver variants: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

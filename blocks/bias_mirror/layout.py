"""Layout of bias_mirror: the common-centroid PMOS mirror in a p+ guard ring."""

import argparse
import json
import sys
from pathlib import Path

from beamlay import guard, mirror, route, tech

# the mirror's unit and ratio are part of the driver's sizes
SIZING = Path(__file__).resolve().parent.parent / "driver" / "sizing.json"


def sizing(path=SIZING):
    with open(path) as handle:
        sizes = json.load(handle)
    if not isinstance(sizes, dict) or not isinstance(sizes.get("mirror"), dict):
        raise ValueError(f"{path} has no mirror section")
    return sizes["mirror"]


def bias_mirror(layout, sizes=None):
    sizes = sizes or sizing()
    unit = {key: sizes[key] for key in ("kind", "wf", "nf", "l", "m", "k")}
    top = layout.create_cell("bias_mirror")

    core = mirror.mirror(layout, **unit)
    devices = route.place(top, core)
    edge = core.dbbox()
    ring = guard.around(layout, (edge.left, edge.bottom, edge.right, edge.top))
    fence = route.place(top, ring)

    # NWell taps to the sources, which the block brings out as VDD
    ports = route.ports(core)
    tap, source = ports["B"][1], ports["S"][1]
    route.via_stack(top, tap, "Metal1", "Metal4")
    route.rect(top, "Metal4", tap + source)

    route.expose(top, devices, ["S", "IN", "OUT"], {"S": "VDD"})
    route.expose(top, fence, ["B"], {"B": "VSS"})
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    layout = tech.new_layout()
    cell = bias_mirror(layout)
    gds = Path(args.out) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds / f"{cell.name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

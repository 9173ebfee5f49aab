"""Touchstone files of the driver at each corner of its specification, from the sp bench's cell plane."""

import argparse
import json
import sys
from pathlib import Path

import skrf

from beamlay import rf
from blocks.driver import sizing

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
BENCH = HERE / "sp.spice"
NETLIST = ROOT / "build" / "netlists" / "driver.spice"
OUT = ROOT / "build" / "touchstone"

# the cell's own pins (ports 3 and 4 of the bench) with the VDD pin fed without wiring inductance
PLANE = "cell"
SUPPLY_NH = 0


def corner_network(corner, cell, fixture, folder):
    """The cell plane's S-parameters at one corner, over the bench's wide and in-band grids."""
    sizing.simulate(folder, sizing.bench_deck(corner, cell, BENCH, folder, fixture))
    points = {}
    for grid in ("wide", "band"):
        for frequency, s in rf.read_sp(Path(folder) / f"{PLANE}_{grid}_{SUPPLY_NH:g}"):
            points.setdefault(round(frequency), s)
    frequencies = sorted(points)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"),
                           s=[[[points[f][0], points[f][2]], [points[f][1], points[f][3]]] for f in frequencies],
                           z0=rf.PORT_OHM, name=f"driver_{corner['name']}")
    network.comments = (f"driver at its own IN (port 1) and OUT (port 2) pins, corner {corner['name']} "
                        f"({corner['process']}, rppd {corner['res']}, cap_cmim {corner['cap']}, {corner['temp']} C, "
                        f"{sizing.VDD} V)\nbias through lossless feeds, IREF 50 uA, no wiring inductance at VDD\n"
                        "written by benches/touchstone.py from benches/sp.spice")
    return network


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, type=Path, help="the driver's netlist")
    parser.add_argument("--out", default=OUT, type=Path, help="folder for the .s2p files")
    args = parser.parse_args(argv)

    try:
        corners, _ = sizing.load_limits()
        fixture = json.loads(sizing.SIZING.read_text())["fixture"]
        if not args.netlist.is_file():
            raise sizing.SizingError(f"no netlist {args.netlist}; run make driver first")
        networks = sizing.gather([(corner_network, corner, args.netlist.resolve(), fixture, args.out / "runs" / name)
                                  for name, corner in corners.items()])
    except (sizing.SizingError, rf.RfError, KeyError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    for network in networks:
        network.write_touchstone(str(args.out / network.name), form="ri")
        print(f"wrote {args.out / network.name}.s2p")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Times one held drive and one kick run at slow_hot on the driver's schematic, and on the same netlist
with its stack replaced by the extracted case cell, as the layout's benches will run it.

Run after `make` and `signoff extract signoff/driver.toml cascode_nmos_wf6_nf45_n2_l0p13_i25`:

    PYTHONPATH=. python3 benches/stack_timing.py
"""

import argparse
import time

from beamlay import compression, kick
from blocks.driver import sizing

ROOT = compression.ROOT
STACK = "cascode_nmos_wf6_nf45_n2_l0p13_i25"
DRIVER = ROOT / "build" / "netlists" / "driver.spice"
EXTRACTED = ROOT / "build" / "extracted" / f"{STACK}.spice"
RUNS = ROOT / "build" / "stack_timing"


def stand_in(driver, extracted):
    """The driver's netlist with M1 and M2 replaced by the extracted stack."""
    lines = []
    replaced = 0
    for line in driver.read_text().splitlines():
        if line.startswith("XM1 mid g1 VSS VSS sg13_lv_nmos "):
            lines.append(f"XSTACK OUT g1 g2 mid VSS VSS {STACK}")
            replaced += 1
        elif line.startswith("XM2 OUT g2 mid VSS sg13_lv_nmos "):
            replaced += 1
        else:
            lines.append(line)
    if replaced != 2:
        raise SystemExit(f"{driver}: found {replaced} of the stack's two devices")
    return "\n".join(lines) + "\n" + extracted.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="slow_hot")
    parser.add_argument("--drive", type=float, default=-5.2, help="held drive and kick drive in dBm")
    args = parser.parse_args(argv)
    for path in (DRIVER, EXTRACTED):
        if not path.is_file():
            raise SystemExit(f"no {path}")

    corners, _ = sizing.load_limits()
    RUNS.mkdir(parents=True, exist_ok=True)
    header = RUNS / "header.spice"
    header.write_text(sizing.header(corners[args.corner]) + ".param vdd=1.2\n")
    netlists = {"schematic": DRIVER, "extracted stack": RUNS / "driver_extracted_stack.spice"}
    netlists["extracted stack"].write_text(stand_in(DRIVER, EXTRACTED))

    at, stop, start = kick.timing(kick.slowest_pole_ns())
    for name, netlist in netlists.items():
        folder = RUNS / name.replace(" ", "_")
        began = time.perf_counter()
        result = compression.held(folder / "held", header, netlist, args.drive)
        held_s = time.perf_counter() - began
        began = time.perf_counter()
        times, samples = kick.kick_run(folder / "kick", header, netlist, args.drive, 0.0, "gate", at, stop, start)
        kick_s = time.perf_counter() - began
        _, ratio = kick.analyse(times, samples, "gate", at, compression.STEP)
        print(f"{name}: held drive of {compression.HELD_NS:g} ns in {held_s:.1f} s ({result['pout_dbm']:.2f} dBm out, "
              f"gain {result['gain_db']:.2f} dB), kick run of {stop * 1e9:.1f} ns in {kick_s:.1f} s "
              f"(decay ratio {ratio:.4f})")


if __name__ == "__main__":
    main()

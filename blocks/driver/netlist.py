"""Netlist of the driver, written by xschem in batch mode from blocks/driver/driver.sch with the sizes of
blocks/driver/sizing.json."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from beamlay import cascode, decap, mirror, mos, rcnet, tech

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
SCHEMATIC = HERE / "driver.sch"
SIZING = HERE / "sizing.json"
OUT = ROOT / "build" / "netlists" / "driver.spice"
TIMEOUT = 120

PORTS = ["IN", "OUT", "VDD", "IREF", "VSS"]
MIRROR_PORTS = ["VDD", "IN", "OUT", "VSS"]

# device kinds as drawn in the schematics
KINDS = {"stack": "nmos", "replica": "nmos", "mirror": "pmos"}

# drain, gate, source and body of each transistor, and the length it takes from its section
TRANSISTORS = {
    "stack": {"M1": (["mid", "g1", "VSS", "VSS"], "l1"), "M2": (["OUT", "g2", "mid", "VSS"], "l2")},
    "replica": {"M1R": (["midr", "gr", "VSS", "VSS"], "l1"), "M2R": (["gr", "g2", "midr", "VSS"], "l2")},
}
RESISTORS = {"RB": ["gr", "g1"], "RSTAB": ["gin", "g1"], "RG": ["VDD", "g2"], "ROUT": ["OUT", "g2"]}
CAPACITORS = {"CIN": ["IN", "gin"], "CSTAB": ["gin", "g1"], "CGR": ["gr", "VSS"], "CG": ["g2", "VSS"],
              "CVDD": ["VDD", "VSS"]}
IDEAL = {"R": "resistor", "C": "capacitor", "L": "inductor", "V": "voltage source", "I": "current source"}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
WORDS = re.compile(r"[\w.]+")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SizingError(Exception):
    pass


class NetlistError(Exception):
    pass


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def refuse_constant(name):
    raise ValueError(f"{name} is not a number")


def section(sizes, name):
    if name not in sizes:
        raise ValueError(f"no section {name!r}")
    if not isinstance(sizes[name], dict):
        raise ValueError(f"section {name!r} is not a JSON object")
    return sizes[name]


def keys(group, names, where):
    missing = [name for name in names if name not in group]
    if missing:
        raise ValueError(f"{where} has no key {', '.join(map(repr, missing))}")
    return [group[name] for name in names]


def positive(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise ValueError(f"{where}: {name} must be a positive number, not {value!r}")


def checked(where, check, *values):
    try:
        return check(*values)
    except ValueError as error:
        raise ValueError(f"{where}: {error}") from None


def check_kind(kind, where):
    if kind != KINDS[where]:
        raise ValueError(f"{where}: kind must be {KINDS[where]!r}, as drawn in the schematic, not {kind!r}")


def check_sizes(sizes):
    if not isinstance(sizes.get("generator"), str):
        raise ValueError("generator must be a line of text naming what wrote the file")

    for name in ("stack", "replica"):
        group = section(sizes, name)
        kind, wf, nf, n, l1, l2 = keys(group, ["kind", "wf", "nf", "n", "l1", "l2"], name)
        check_kind(kind, name)
        checked(name, mos.check_length, "l1", l1, tech.quantity("nmos_minL"), tech.quantity("nmos_maxL"))
        checked(name, cascode.check, kind, wf, nf, n, l1, l2)
    checked("stack", mos.check_current, keys(sizes["stack"], ["current"], "stack")[0])

    group = section(sizes, "mirror")
    kind, wf, nf, l, m, k, iref, vout = keys(group, ["kind", "wf", "nf", "l", "m", "k", "iref_ua", "vout_v"],
                                             "mirror")
    check_kind(kind, "mirror")
    checked("mirror", mirror.check, kind, wf, nf, l, m, k)
    positive(iref, "iref_ua", "mirror")
    if isinstance(vout, bool) or not isinstance(vout, (int, float)):
        raise ValueError(f"mirror: vout_v must be a number, not {vout!r}")

    for name, devices, target, check in (("resistors", RESISTORS, "ohm", rcnet.check),
                                         ("capacitors", CAPACITORS, "pf", decap.check_unit)):
        group = section(sizes, name)
        keys(group, list(devices), name)
        extra = sorted(set(group) - set(devices))
        if extra:
            raise ValueError(f"{name}: {', '.join(extra)} is not drawn in driver.sch")
        for device in devices:
            where = f"{name}.{device}"
            if not isinstance(group[device], dict):
                raise ValueError(f"{where} is not a JSON object")
            aim, w, l = keys(group[device], [target, "w", "l"], where)
            positive(aim, target, where)
            checked(where, check, w, l)


def load(path=SIZING):
    """The sizes of the driver from sizing.json, checked against the schematic and the kit's device
    ranges. Raises SizingError naming the file and the key."""
    shown = relative(path)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SizingError(f"{shown}: cannot read it ({error.strerror or error})") from None
    if not text.strip():
        raise SizingError(f"{shown} is empty")
    try:
        sizes = json.loads(text, parse_constant=refuse_constant)
    except ValueError as error:
        raise SizingError(f"{shown} is not valid JSON: {error}") from None
    if not isinstance(sizes, dict):
        raise SizingError(f"{shown} holds a JSON {type(sizes).__name__}, not an object of sections")
    try:
        check_sizes(sizes)
    except ValueError as error:
        raise SizingError(f"{shown}: {error}") from None
    return sizes


def tcl(sizes):
    """The sizes as the Tcl array that the schematics read in their tcleval() attributes, one entry such
    as sizing(stack.wf) or sizing(resistors.RB.w) for every number. Lengths stay in um."""
    entries = []
    for name in ("stack", "replica", "mirror"):
        entries += [(f"{name}.{key}", value) for key, value in sizes[name].items()]
    for name in ("resistors", "capacitors"):
        for device, values in sizes[name].items():
            entries += [(f"{name}.{device}.{key}", value) for key, value in values.items()]
    numbers = [f"{key} {value!r}" for key, value in entries
               if isinstance(value, (int, float)) and not isinstance(value, bool) and WORDS.fullmatch(key)]
    return "array set sizing {" + " ".join(numbers) + "}"


def expected(sizes):
    """{subcircuit: {device: (nodes, model, parameters)}} of the two subcircuits of the netlist."""
    driver = {}
    for name, devices in TRANSISTORS.items():
        group = sizes[name]
        for device, (nodes, length) in devices.items():
            size = {"w": group["wf"] * group["nf"] * 1e-6, "l": group[length] * 1e-6, "ng": group["nf"],
                    "m": group["n"]}
            driver[f"X{device}"] = (nodes, "sg13_lv_nmos", size)
    driver["XMIR"] = (["VDD", "IREF", "gr", "VSS"], "bias_mirror", {})
    for device, nodes in RESISTORS.items():
        values = sizes["resistors"][device]
        driver[f"X{device}"] = (nodes + ["VSS"], "rppd", {"w": values["w"] * 1e-6, "l": values["l"] * 1e-6,
                                                          "m": 1, "b": 0})
    for device, nodes in CAPACITORS.items():
        values = sizes["capacitors"][device]
        driver[f"X{device}"] = (nodes, "cap_cmim", {"w": values["w"] * 1e-6, "l": values["l"] * 1e-6, "m": 1})

    unit = sizes["mirror"]
    size = {"w": unit["wf"] * unit["nf"] * 1e-6, "l": unit["l"] * 1e-6, "ng": unit["nf"]}
    bias_mirror = {
        "XM1": (["IN", "IN", "VDD", "VDD"], "sg13_lv_pmos", {**size, "m": unit["m"]}),
        "XM2": (["OUT", "IN", "VDD", "VDD"], "sg13_lv_pmos", {**size, "m": unit["k"]}),
    }
    return {"driver": (PORTS, driver), "bias_mirror": (MIRROR_PORTS, bias_mirror)}


def number(text):
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1)


def subcircuits(text):
    """{name: (ports, [(line number, words)])} of every .subckt in the text. Raises NetlistError on a
    line that is neither a comment, a device nor a .subckt or .ends."""
    found, current = {}, None
    for index, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"line {index}: .subckt inside .subckt {current}")
            if len(words) < 2:
                raise NetlistError(f"line {index}: .subckt without a name")
            current = words[1]
            if current in found:
                raise NetlistError(f"line {index}: a second .subckt {current}")
            found[current] = (words[2:], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(f"line {index}: .ends outside every .subckt")
            current = None
        elif current is None:
            raise NetlistError(f"line {index} lies outside every .subckt: {line.strip()!r}")
        elif line[0].isalpha():
            found[current][1].append((index, words))
        else:
            raise NetlistError(f"line {index} cannot be read: {line.strip()!r}")
    if current is not None:
        raise NetlistError(f".subckt {current} has no .ends")
    return found


def compare(name, index, words, nodes, model, parameters):
    """Problems of one device line against what it should be."""
    where = f"line {index}: {name}"
    if len(words) < len(nodes) + 2:
        return [f"{where} has {len(words) - 1} nodes and model, not {len(nodes)} nodes and {model}"]
    problems = []
    found_nodes, found_model, rest = words[1:len(nodes) + 1], words[len(nodes) + 1], words[len(nodes) + 2:]
    if found_nodes != nodes:
        problems.append(f"{where} is on {' '.join(found_nodes)}, not {' '.join(nodes)}")
    if found_model != model:
        problems.append(f"{where} is a {found_model}, not a {model}")
    values = {}
    for word in rest:
        key, equals, text = word.partition("=")
        try:
            if not equals or key in values:
                raise ValueError(f"{word!r} is not one parameter")
            values[key] = number(text)
        except ValueError as error:
            problems.append(f"{where}: {error}")
    if sorted(values) != sorted(parameters):
        problems.append(f"{where} has the parameters {', '.join(values) or 'none'}, not "
                        f"{', '.join(parameters) or 'none'}")
    for key, value in parameters.items():
        if key in values and not math.isclose(values[key], value, rel_tol=1e-9):
            problems.append(f"{where} has {key}={values[key]:g}, but sizing.json gives {value:g}")
    return problems


def check(text, sizes):
    """Raises NetlistError unless the text holds exactly the driver and the bias mirror, each with its
    ports and every device on its nets at the size that sizing.json gives."""
    found = subcircuits(text)
    wanted = expected(sizes)
    problems = [f"no .subckt {name}" for name in wanted if name not in found]
    problems += [f".subckt {name} is not placed in driver.sch" for name in found if name not in wanted]
    for name, (ports, devices) in wanted.items():
        if name not in found:
            continue
        found_ports, lines = found[name]
        if found_ports != ports:
            problems.append(f".subckt {name} has the ports {' '.join(found_ports)}, not {' '.join(ports)}")
        seen = set()
        for index, words in lines:
            device = words[0]
            if device in seen:
                problems.append(f"line {index}: a second {device} in .subckt {name}")
            elif device in devices:
                problems += compare(device, index, words, *devices[device])
            elif device[0].upper() in IDEAL:
                problems.append(f"line {index}: {device} in .subckt {name} is an ideal "
                                f"{IDEAL[device[0].upper()]}")
            else:
                problems.append(f"line {index}: {device} in .subckt {name} is not in the schematic")
            seen.add(device)
        problems += [f".subckt {name} has no {device}" for device in devices if device not in seen]
    if problems:
        raise NetlistError("\n".join(problems))


def xschem_setup():
    rcfile = tech.kit_root() / "libs.tech" / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise NetlistError(f"no xschemrc at {rcfile}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")
    return rcfile


def library_path():
    # The kit's xschemrc appends this variable to the symbol path, where bias_mirror/bias_mirror.sym is found.
    return str(ROOT / "blocks")


def write(out=OUT, sizing=SIZING, cell="driver"):
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    sizes = load(sizing)
    rcfile = xschem_setup()

    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)

        # xschem gets an empty HOME of its own. Batch xschem can exit 1 without a netlist when HOME has no
        # .xschem folder, and the user's own xschem settings must not change the netlist.
        (work / ".xschem").mkdir()
        environment = dict(os.environ, HOME=str(work), XSCHEM_USER_LIBRARY_PATH=library_path())
        setup = f"set top_is_subckt 1; set undo_type memory; {tcl(sizes)}"
        command = ["xschem", "--rcfile", str(rcfile), "--tcl", setup, "-n", "-s", "-q", "-x", "-o", str(work),
                   "-N", "driver.spice", str(SCHEMATIC)]
        try:
            done = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True,
                                  timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise NetlistError(f"xschem took longer than {TIMEOUT} s on {relative(SCHEMATIC)}") from None
        netlist = work / "driver.spice"
        if done.returncode != 0 or not netlist.is_file():
            log = (done.stdout + done.stderr).strip()
            raise NetlistError(f"xschem failed on {relative(SCHEMATIC)} (exit {done.returncode}, "
                               f"{'a' if netlist.is_file() else 'no'} netlist)" + (f":\n{log}" if log else ""))

        # first line names the sources instead of the absolute paths xschem writes
        lines = [line for line in netlist.read_text().splitlines()
                 if not line.startswith(("** sch_path:", "** sym_path:"))]
        header = (f"* {cell}, written by blocks/driver/netlist.py with xschem from {relative(SCHEMATIC)} "
                  f"and {relative(sizing)}")
        text = "\n".join([header] + lines) + "\n"
        check(text, sizes)
        # a variant of the driver is the same subcircuit under a name of its own
        if cell != "driver":
            named = text.replace(".subckt driver IN OUT VDD IREF VSS\n", f".subckt {cell} IN OUT VDD IREF VSS\n", 1)
            if named == text:
                raise NetlistError(f"xschem wrote no '.subckt driver IN OUT VDD IREF VSS' line to rename to {cell}")
            text = named

        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".partial")
        partial.write_text(text)
        partial.replace(out)
    return out


FIXTURE_KEYS = ("frequency_ghz", "q", "supply_q", "iref_ua", "choke_nh", "blocking_pf", "shunt_pf", "feed_nh")


def fixture_parameters(fixture):
    """The .param lines of the fixture's values, which benches/fixture.spice includes."""
    if not isinstance(fixture, dict):
        raise ValueError("section 'fixture' is not a JSON object")
    for name, value in zip(FIXTURE_KEYS, keys(fixture, FIXTURE_KEYS, "fixture")):
        positive(value, name, "fixture")
    return "\n".join([
        "* fixture values of the driver's benches, written by blocks/driver/netlist.py from sizing.json",
        f".param fixture_q={fixture['q']:g} fixture_supply_q={fixture['supply_q']:g} "
        f"fixture_frequency={fixture['frequency_ghz']:g}g",
        f".param fixture_choke={fixture['choke_nh']:g}n fixture_blocking={fixture['blocking_pf']:g}p",
        f".param fixture_shunt={fixture['shunt_pf']:g}p fixture_feed={fixture['feed_nh']:g}n",
        f".param fixture_iref={fixture['iref_ua']:g}u",
        "",
    ])


def write_fixture(out, sizing=SIZING):
    sizes = load(sizing)
    out = Path(out).resolve()
    out.unlink(missing_ok=True)
    try:
        text = fixture_parameters(section(sizes, "fixture"))
    except ValueError as error:
        raise SizingError(f"{relative(sizing)}: {error}") from None
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def gui(schematic, sizing):
    sizes = load(sizing)
    rcfile = xschem_setup()
    environment = dict(os.environ, XSCHEM_USER_LIBRARY_PATH=library_path())
    return subprocess.run(["xschem", "--rcfile", str(rcfile), "--tcl", tcl(sizes), str(schematic)],
                          env=environment).returncode


def main(argv=None):
    parser = argparse.ArgumentParser(
        description=__doc__,
        epilog="To open the schematic in xschem with the sizes loaded, run "
               "'PYTHONPATH=. python3 blocks/driver/netlist.py --gui' from the top of the repository "
               "(or --gui blocks/bias_mirror/bias_mirror.sch for the mirror).")
    parser.add_argument("--out", default=OUT, type=Path)
    parser.add_argument("--sizing", default=SIZING, type=Path)
    parser.add_argument("--fixture", type=Path, metavar="OUT",
                        help="also write the fixture's values, from the file's fixture section, as .param lines")
    parser.add_argument("--tcl", action="store_true", help="print the sizes as the Tcl array the schematics read")
    parser.add_argument("--gui", nargs="?", const=SCHEMATIC, type=Path, metavar="SCHEMATIC",
                        help="open the schematic (driver.sch by default) in xschem with the sizes loaded")
    args = parser.parse_args(argv)

    try:
        if args.tcl:
            print(tcl(load(args.sizing)))
        elif args.gui:
            return gui(args.gui, args.sizing)
        else:
            print(f"wrote {write(args.out, args.sizing)}")
            if args.fixture:
                print(f"wrote {write_fixture(args.fixture, args.sizing)}")
    except (SizingError, NetlistError, OSError, RuntimeError) as error:
        print(f"driver netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

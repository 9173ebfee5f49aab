import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from blocks.driver import netlist

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "blocks" / "driver" / "netlist.py"
# the sizes of the plan's second spike, so that these tests do not move with the sizing script
CASE = ROOT / "tests" / "cases" / "driver_sizing.json"


def run_script(*args, home, **environment):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=180, env=dict(os.environ, HOME=str(home), PYTHONPATH=str(ROOT), **environment))


def placeholder():
    return json.loads(CASE.read_text())


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """A fresh netlist of the committed schematic, written with an empty HOME as in CI."""
    out = tmp_path_factory.mktemp("netlists") / "driver.spice"
    done = run_script("--out", out, "--sizing", CASE, home=tmp_path_factory.mktemp("home"))
    assert done.returncode == 0, done.stderr
    return out.read_text()


def test_the_committed_sizes_give_a_netlist_that_equals_them(tmp_path):
    out = tmp_path / "driver.spice"
    done = run_script("--out", out, home=tmp_path)
    assert done.returncode == 0, done.stderr
    netlist.check(out.read_text(), json.loads(netlist.SIZING.read_text()))


def um(text):
    scale = {"u": 1, "n": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


def devices(text, name):
    """{device: (nodes and model, {parameter: text})} of one .subckt, read without netlist.py."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    found = {}
    for line in lines[start + 1:end]:
        if not line or line.startswith("*"):
            continue
        words = line.split()
        parameters = dict(word.split("=") for word in words if "=" in word)
        found[words[0]] = ([word for word in words[1:] if "=" not in word], parameters)
    return found


def test_first_line_names_the_generator_and_sources(fresh):
    assert fresh.splitlines()[0] == ("* driver, written by blocks/driver/netlist.py with xschem from "
                                     "blocks/driver/driver.sch and tests/cases/driver_sizing.json")
    assert "sch_path" not in fresh and "sym_path" not in fresh


def test_netlist_holds_the_driver_and_the_bias_mirror(fresh):
    assert [line for line in fresh.splitlines() if line.startswith(".subckt")] == [
        ".subckt driver IN OUT VDD IREF VSS", ".subckt bias_mirror VDD IN OUT VSS"]
    assert devices(fresh, "driver")["XMIR"] == (["VDD", "IREF", "gr", "VSS", "bias_mirror"], {})


@pytest.mark.parametrize("device, nodes, section, length", [
    ("XM1", ["mid", "g1", "VSS", "VSS"], "stack", "l1"),
    ("XM2", ["OUT", "g2", "mid", "VSS"], "stack", "l2"),
    ("XM1R", ["midr", "gr", "VSS", "VSS"], "replica", "l1"),
    ("XM2R", ["gr", "g2", "midr", "VSS"], "replica", "l2"),
])
def test_transistors_take_their_section(fresh, device, nodes, section, length):
    sizes = placeholder()[section]
    found_nodes, parameters = devices(fresh, "driver")[device]
    assert found_nodes == nodes + ["sg13_lv_nmos"]
    assert sorted(parameters) == ["l", "m", "ng", "w"]
    assert um(parameters["w"]) == pytest.approx(sizes["wf"] * sizes["nf"])
    assert um(parameters["l"]) == pytest.approx(sizes[length])
    assert int(parameters["ng"]) == sizes["nf"]
    assert int(parameters["m"]) == sizes["n"]


@pytest.mark.parametrize("device, drain, units", [("XM1", "IN", "m"), ("XM2", "OUT", "k")])
def test_mirror_devices_take_the_mirror_section(fresh, device, drain, units):
    sizes = placeholder()["mirror"]
    found_nodes, parameters = devices(fresh, "bias_mirror")[device]
    assert found_nodes == [drain, "IN", "VDD", "VDD", "sg13_lv_pmos"]
    assert um(parameters["w"]) == pytest.approx(sizes["wf"] * sizes["nf"])
    assert um(parameters["l"]) == pytest.approx(sizes["l"])
    assert int(parameters["ng"]) == sizes["nf"]
    assert int(parameters["m"]) == sizes[units]


@pytest.mark.parametrize("device, nodes", [
    ("RB", ["gr", "g1"]), ("RSTAB", ["gin", "g1"]), ("RG", ["VDD", "g2"]), ("ROUT", ["OUT", "g2"]),
])
def test_resistors_are_rppd_on_vss(fresh, device, nodes):
    sizes = placeholder()["resistors"][device]
    found_nodes, parameters = devices(fresh, "driver")[f"X{device}"]
    assert found_nodes == nodes + ["VSS", "rppd"]
    assert um(parameters["w"]) == pytest.approx(sizes["w"])
    assert um(parameters["l"]) == pytest.approx(sizes["l"])
    assert (parameters["b"], parameters["m"]) == ("0", "1")


@pytest.mark.parametrize("device, nodes", [
    ("CIN", ["IN", "gin"]), ("CSTAB", ["gin", "g1"]), ("CGR", ["gr", "VSS"]), ("CG", ["g2", "VSS"]),
    ("CVDD", ["VDD", "VSS"]),
])
def test_capacitors_are_cap_cmim(fresh, device, nodes):
    sizes = placeholder()["capacitors"][device]
    found_nodes, parameters = devices(fresh, "driver")[f"X{device}"]
    assert found_nodes == nodes + ["cap_cmim"]
    assert um(parameters["w"]) == pytest.approx(sizes["w"])
    assert um(parameters["l"]) == pytest.approx(sizes["l"])
    assert parameters["m"] == "1"


def test_driver_holds_no_ideal_element(fresh):
    names = devices(fresh, "driver")
    assert len(names) == 14
    assert all(name.startswith("X") for name in names)


def test_fresh_netlist_passes_its_check(fresh):
    netlist.check(fresh, placeholder())


def test_failed_netlisting_leaves_no_netlist(tmp_path):
    out = tmp_path / "driver.spice"
    out.write_text("* an older netlist\n")
    bad = tmp_path / "sizing.json"
    bad.write_text("{")
    done = run_script("--out", out, "--sizing", bad, home=tmp_path)
    assert done.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "is empty"),
    ("\n  \n", "is empty"),
    ('{"generator": "x", "stack": {', "not valid JSON"),
    ("[1, 2]", "not an object"),
])
def test_unreadable_sizing_fails_on_the_command_line(tmp_path, text, message):
    sizing = tmp_path / "sizing.json"
    if text is not None:
        sizing.write_text(text)
    out = tmp_path / "driver.spice"
    out.write_text("* an older netlist\n")
    done = run_script("--out", out, "--sizing", sizing, home=tmp_path)
    assert done.returncode == 1
    assert str(sizing.resolve()) in done.stderr and message in done.stderr
    assert not out.exists()


REMOVE = object()


def changed(path, value, sizes=None):
    """The placeholder with the key at path ('stack.nf') set to value, or removed where value is
    REMOVE."""
    sizes = copy.deepcopy(sizes or placeholder())
    *parents, key = path.split(".")
    group = sizes
    for parent in parents:
        group = group[parent]
    if value is REMOVE:
        del group[key]
    else:
        group[key] = value
    return sizes


def load_text(tmp_path, sizes):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizes))
    return netlist.load(path)


@pytest.mark.parametrize("path, value, message", [
    ("capacitors", REMOVE, "no section 'capacitors'"),
    ("generator", REMOVE, "generator"),
    ("stack.nf", REMOVE, "stack has no key 'nf'"),
    ("replica.l2", REMOVE, "replica has no key 'l2'"),
    ("mirror.vout_v", REMOVE, "mirror has no key 'vout_v'"),
    ("resistors.RG", REMOVE, "resistors has no key 'RG'"),
    ("capacitors.CG.w", REMOVE, "capacitors.CG has no key 'w'"),
    ("stack.nf", "32", "stack: nf must be a whole number"),
    ("stack.nf", 32.0, "stack: nf must be a whole number"),
    ("stack.wf", True, "stack: wf must be a number"),
    ("mirror.iref_ua", "50", "mirror: iref_ua must be a positive number"),
    ("resistors.RB.ohm", -1500.0, "resistors.RB: ohm must be a positive number"),
    ("stack.kind", "pmos", "stack: kind must be 'nmos'"),
    ("mirror.kind", "nokit", "mirror: kind must be 'pmos'"),
    ("resistors.RX", {"ohm": 100.0, "w": 1.0, "l": 1.0}, "resistors: RX is not drawn in driver.sch"),
    ("stack", [], "section 'stack' is not a JSON object"),
])
def test_missing_or_garbled_key_fails(tmp_path, path, value, message):
    with pytest.raises(netlist.SizingError) as error:
        load_text(tmp_path, changed(path, value))
    assert str(error.value).startswith(f"{(tmp_path / 'sizing.json').resolve()}: ")
    assert message in str(error.value)


def test_infinity_is_not_a_number(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(placeholder()).replace('"wf": 4.0', '"wf": Infinity', 1))
    with pytest.raises(netlist.SizingError, match="Infinity is not a number"):
        netlist.load(path)


# one value just past each limit that the kit or the library sets
@pytest.mark.parametrize("path, value, message", [
    ("stack.nf", 65, "nf = 65 is outside its range of 1 to 64"),
    ("stack.nf", 0, "nf = 0 is outside its range of 1 to 64"),
    ("stack.n", 0, "n = 0 is outside"),
    ("stack.n", 33, "n = 33 is outside"),
    ("stack.l1", 0.125, "stack: l1 = 0.125 um is outside"),
    ("stack.l2", 0.125, "stack: l2 = 0.125 um is outside"),
    ("stack.l1", 10.005, "stack: l1 = 10.005 um is outside"),
    ("stack.l2", 10.005, "stack: l2 = 10.005 um is outside"),
    ("stack.wf", 0.295, "wf = 0.295 um is outside"),
    ("stack.wf", 10.005, "wf = 10.005 um is outside"),
    ("stack.current", 0.0, "current must be a positive number"),
    ("replica.nf", 65, "replica: nf = 65 is outside"),
    ("replica.l1", 0.125, "replica: l1 = 0.125 um is outside"),
    ("replica.l2", 0.125, "replica: l2 = 0.125 um is outside"),
    ("mirror.m", 0, "mirror: m = 0 is outside"),
    ("mirror.k", 0, "mirror: k = 0 is outside"),
    ("mirror.k", 62, "mirror: m + k = 65 units"),
    ("mirror.l", 0.125, "mirror: l = 0.125 um is outside"),
    ("resistors.RB.w", 0.495, "resistors.RB: w = 0.495 um is outside"),
    ("resistors.ROUT.l", 0.495, "resistors.ROUT: l = 0.495 um is outside"),
    ("capacitors.CIN.w", 1.635, "capacitors.CIN: w = 1.635 um is outside"),
    ("capacitors.CG.w", 84.3, "capacitors.CG: w x l = 84.3 x 63.2 um gives 8.003 pF, outside"),
    ("capacitors.CG.w", 89.01, "capacitors.CG: w x l = 89.01 x 63.2 um is a plate of 5625.43 um2, over"),
])
def test_value_past_a_limit_fails(tmp_path, path, value, message):
    with pytest.raises(netlist.SizingError) as error:
        load_text(tmp_path, changed(path, value))
    assert message in str(error.value)


@pytest.mark.parametrize("path, value", [
    ("stack.nf", 64), ("stack.nf", 1), ("stack.n", 1), ("stack.n", 32), ("stack.l1", 0.13), ("stack.l2", 10.0),
    ("mirror.m", 1),
    ("resistors.RB.w", 0.5), ("capacitors.CIN.w", 1.64), ("capacitors.CG.w", 84.25),
])
def test_value_at_a_limit_passes(tmp_path, path, value):
    load_text(tmp_path, changed(path, value))


def test_later_sections_are_ignored(tmp_path):
    sizes = placeholder()
    sizes["fixture"] = {"nokit": "anything"}
    sizes["figures"] = [1, 2, 3]
    assert load_text(tmp_path, sizes)["figures"] == [1, 2, 3]


def test_tcl_array_holds_every_number():
    text = netlist.tcl(placeholder())
    assert text.startswith("array set sizing {") and text.endswith("}")
    entries = text[len("array set sizing {"):-1].split()
    values = dict(zip(entries[::2], entries[1::2]))
    assert values["stack.nf"] == "32"
    assert values["mirror.k"] == "10"
    assert values["resistors.RB.l"] == "5.6"
    assert values["capacitors.CG.w"] == "63.2"
    assert "stack.kind" not in values and "generator" not in values


def fake_xschem(folder, body):
    """A PATH folder whose xschem runs the given shell lines in the work folder."""
    folder.mkdir()
    tool = folder / "xschem"
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


@pytest.mark.parametrize("body, message", [
    ("echo nokit >&2; exit 3", "xschem failed"),
    ("exit 0", "no netlist"),
    ("printf '.subckt nokit IN OUT VDD IREF VSS\\n.ends\\n' > driver.spice", "no .subckt driver"),
])
def test_xschem_failure_fails(tmp_path, body, message):
    out = tmp_path / "driver.spice"
    out.write_text("* an older netlist\n")
    done = run_script("--out", out, home=tmp_path, PATH=fake_xschem(tmp_path / "bin", body))
    assert done.returncode == 1
    assert message in done.stderr
    assert not out.exists()


def test_missing_xschem_fails(tmp_path):
    (tmp_path / "bin").mkdir()
    done = run_script("--out", tmp_path / "driver.spice", home=tmp_path, PATH=str(tmp_path / "bin"))
    assert done.returncode == 1
    assert "xschem is not on PATH" in done.stderr


def edited(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    (".subckt driver IN OUT VDD IREF VSS", ".subckt nokit IN OUT VDD IREF VSS", "no .subckt driver"),
    (".subckt driver IN OUT VDD IREF VSS", ".subckt driver IN OUT VDD VSS IREF", "has the ports"),
    (".subckt bias_mirror VDD IN OUT VSS", ".subckt nokit VDD IN OUT VSS", "no .subckt bias_mirror"),
    (" ng=32 m=3\nXM2 ", " ng=16 m=3\nXM2 ", "XM1 has ng=16, but sizing.json gives 32"),
    ("XRB gr g1 VSS rppd", "XRB gr g1 sub! rppd", "XRB is on gr g1 sub!"),
    ("XCGR gr VSS cap_cmim w=36.5e-6", "XCGR gr VSS cap_cmim w=?\nXl", "not a SPICE number"),
    ("XCVDD VDD VSS cap_cmim", "CVDD VDD VSS 2p\nXCVDD VDD VSS cap_cmim",
     "CVDD in .subckt driver is an ideal capacitor"),
    ("XRB gr g1", "RB gr g1 1.5k\nXRB gr g1", "is an ideal resistor"),
    ("XRB gr g1", "L1 gr g1 1n\nXRB gr g1", "is an ideal inductor"),
    ("XRB gr g1", "V1 gr g1 0\nXRB gr g1", "is an ideal voltage source"),
    ("XRB gr g1", "I1 gr g1 1m\nXRB gr g1", "is an ideal current source"),
    ("XCG g2 VSS cap_cmim w=63.2e-6 l=63.2e-6 m=1\n", "", "has no XCG"),
    ("XCG g2 VSS cap_cmim w=63.2e-6 l=63.2e-6 m=1\n", "XCG g2 VSS cap_cmim w=63.2e-6\n+ l=63.2e-6 m=1\n",
     "cannot be read"),
])
def test_check_fails_on_a_bad_netlist(fresh, old, new, message):
    with pytest.raises(netlist.NetlistError, match=message.replace("?", r"\?")):
        netlist.check(edited(fresh, old, new), placeholder())


def test_check_fails_without_the_last_ends(fresh):
    text = fresh.rstrip()
    assert text.endswith("\n.ends")
    with pytest.raises(netlist.NetlistError, match=".subckt bias_mirror has no .ends"):
        netlist.check(text[:-len(".ends")], placeholder())


def test_check_fails_on_a_second_driver(fresh):
    with pytest.raises(netlist.NetlistError, match="a second .subckt driver"):
        netlist.check(fresh + "\n.subckt driver IN OUT VDD IREF VSS\n.ends\n", placeholder())


@pytest.mark.parametrize("text", ["", "* nothing\n", "XM1 mid g1 VSS VSS sg13_lv_nmos\n"])
def test_check_fails_without_the_driver(text):
    with pytest.raises(netlist.NetlistError):
        netlist.check(text, placeholder())


def test_check_fails_when_the_sizes_move(fresh):
    with pytest.raises(netlist.NetlistError, match="XRSTAB has l=1.4e-06, but sizing.json gives 1.45e-06"):
        netlist.check(fresh, changed("resistors.RSTAB.l", 1.45))


def test_gui_opens_the_schematic_with_the_sizes(monkeypatch):
    calls = []

    def run(command, **options):
        calls.append((command, options))
        return subprocess.CompletedProcess(command, 0)

    monkeypatch.setattr(netlist.subprocess, "run", run)
    assert netlist.main(["--gui"]) == 0
    (command, options), = calls
    assert command[0] == "xschem" and command[-1] == str(netlist.SCHEMATIC)
    assert command[command.index("--tcl") + 1] == netlist.tcl(json.loads(netlist.SIZING.read_text()))
    assert options["env"]["XSCHEM_USER_LIBRARY_PATH"] == str(ROOT / "blocks")


def test_driver_is_built_by_make_and_its_layout_ring_checked():
    makefile = (ROOT / "Makefile").read_text().splitlines()
    assert "driver" in next(line for line in makefile if line.startswith("BLOCKS :=")).split()
    assert "driver" in next(line for line in makefile if line.startswith("all:")).split()

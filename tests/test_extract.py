"""The drawn transistor against the kit's own LVS extraction."""

import os
import re
import subprocess
import sys

import pytest

from beamlay import cascode, mos, tech


def extract(cell, folder):
    """Devices of the cell as the kit's KLayout LVS deck extracts them, finger by finger."""
    gds = folder / f"{cell.name}.gds"
    cell.layout().write(str(gds))
    deck = tech.klayout_dir() / "tech" / "lvs" / "run_lvs.py"
    python = os.environ.get("PYTHON_EXE", sys.executable)
    run = subprocess.run([python, str(deck), f"--layout={gds}", f"--run_dir={folder / 'lvs'}",
                          "--net_only", "--no_simplify"], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    netlist = (folder / "lvs" / f"{cell.name}_extracted.cir").read_text()
    joined = re.sub(r"\n\+", " ", netlist)
    devices = []
    for line in joined.splitlines():
        if line.startswith("M"):
            fields = line.split()
            values = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            devices.append({"nets": fields[1:5], "model": fields[5],
                            "w": float(values["W"].rstrip("u")), "l": float(values["L"].rstrip("u"))})
    return devices


def stated(text):
    """w, l, ng and m of each device line of a subcircuit."""
    result = []
    for line in text.splitlines():
        if line.startswith("XM"):
            values = dict(field.split("=") for field in line.split()[6:])
            result.append({"model": line.split()[5], "nets": line.split()[1:5],
                           "w": float(values["w"].rstrip("u")), "l": float(values["l"].rstrip("u")),
                           "ng": int(values["ng"]), "m": int(values["m"])})
    return result


@pytest.mark.parametrize("kind, wf, nf, n, l", [("nmos", 2.0, 8, 1, 0.13), ("pmos", 1.0, 4, 2, 0.25)])
def test_transistor_extracts_to_its_subcircuit(tmp_path, new_layout, kind, wf, nf, n, l):
    layout = new_layout()
    cell = mos.mos(layout, kind, wf, nf, n, l)
    (device,) = stated(mos.spice(kind, wf, nf, n, l))
    fingers = extract(cell, tmp_path)

    assert {finger["model"] for finger in fingers} == {device["model"]}
    assert len(fingers) == device["ng"] * device["m"]
    assert sum(finger["w"] for finger in fingers) == pytest.approx(device["w"] * device["m"])
    assert {finger["l"] for finger in fingers} == {device["l"]}
    for finger in fingers:
        assert finger["nets"][1] == "G" and finger["nets"][3] == "B"
        assert sorted([finger["nets"][0], finger["nets"][2]]) == ["D", "S"]


def test_cascode_extracts_two_devices_on_one_middle_net(tmp_path, new_layout):
    layout = new_layout()
    cell = cascode.cascode(layout, "nmos", 2.0, 4, 2, 0.13, 0.2)
    lower, upper = stated(cascode.spice("nmos", 2.0, 4, 2, 0.13, 0.2))
    fingers = extract(cell, tmp_path)

    for device, gate in ((lower, "G1"), (upper, "G2")):
        own = [finger for finger in fingers if finger["nets"][1] == gate]
        assert len(own) == device["ng"] * device["m"]
        assert sum(finger["w"] for finger in own) == pytest.approx(device["w"] * device["m"])
        assert {finger["l"] for finger in own} == {device["l"]}
    nets = {net for finger in fingers for net in finger["nets"]}
    assert nets == {"D", "G1", "G2", "MID", "S", "B"}


@pytest.mark.parametrize("kind, wf, nf, n, l, rows", [("nmos", 2.0, 62, 2, 0.5, 4), ("pmos", 0.3, 2, 3, 0.13, 3)])
def test_dummies_extract_with_every_terminal_on_the_source(tmp_path, new_layout, kind, wf, nf, n, l, rows):
    layout = new_layout()
    cell = mos.mos(layout, kind, wf, nf, n, l, dummies=True)
    (device,) = stated(mos.spice(kind, wf, nf, n, l, dummies=True))
    fingers = extract(cell, tmp_path)

    real = [finger for finger in fingers if finger["nets"][1] == "G"]
    dummies = [finger for finger in fingers if finger["nets"][1] != "G"]
    assert len(real) == device["ng"] * device["m"]
    for finger in real:
        assert sorted([finger["nets"][0], finger["nets"][2]]) == ["D", "S"]
    assert len(dummies) == 2 * rows
    for finger in dummies:
        assert finger["nets"] == ["S", "S", "S", "B"]

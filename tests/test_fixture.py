import json
import re

import pytest

from blocks.driver import netlist as schematic
from blocks.driver import sizing

FIXTURE = sizing.FIXTURE
FREQUENCY = sizing.FREQUENCY

# each lossy element and its loss resistor; the supply inductance has Q = 10
PAIRS = {"LCHOKE": "RCHOKE", "LFEED": "RFEED", "CBLOCK": "RBLOCK", "CSHUNT": "RSHUNT", "LSUPPLY": "RSUPPLY"}
QUALITY = {"LCHOKE": 5, "LFEED": 5, "CBLOCK": 5, "CSHUNT": 5, "LSUPPLY": 10}


def body(text):
    """Element lines of the fixture's subcircuits, by their first word, and its .param lines."""
    assert re.search(r"^\.subckt fixture ", text, re.M | re.I), "benches/fixture.spice holds no .subckt fixture"
    lines = {".param": ""}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            lines[".param"] += line + "\n"
        elif line.strip() and not line.startswith(("*", ".", "X")):
            lines[line.split()[0]] = line
    return lines


def measured(text, element, tmp_path, lsupply="1n", dc=False):
    """Impedance of an element with its loss resistor at the carrier, or its DC resistance."""
    lines = body(text)
    first, second = lines[element], lines[PAIRS[element]]
    nodes = [first.split()[1:3], second.split()[1:3]]
    shared = set(nodes[0]) & set(nodes[1])
    outer = sorted(shared) if len(shared) == 2 else sorted(set(nodes[0]) ^ set(nodes[1]))
    assert len(outer) == 2, f"{element} and {PAIRS[element]} are neither in parallel nor in series"
    sizes = json.loads(sizing.SIZING.read_text())
    deck = "\n".join([
        f"* {element} with its loss",
        schematic.fixture_parameters(sizes["fixture"]),
        f".param lsupply={lsupply}",
        lines[".param"],
        first, second,
        f"VREF {outer[0]} 0 0",
        f"ITEST 0 {outer[1]} dc 1m ac 1",
        ".control", "set num_threads=1",
        *(["op", sizing.result("r", f"(v({outer[1]}) - v({outer[0]})) / 1m")] if dc else [
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"let z = v({outer[1]}) - v({outer[0]})",
            sizing.result("q", "abs(imag(z)) / real(z)")]),
        ".endc", ".end", ""])
    found, _ = sizing.simulate(tmp_path / element, deck, ["r" if dc else "q"])
    return found["r" if dc else "q"]


def check_quality(text, tmp_path):
    for element, expected in QUALITY.items():
        quality = measured(text, element, tmp_path)
        assert quality == pytest.approx(expected, rel=0.01), f"{element} has Q = {quality:.3f}, not {expected}"


def test_every_element_has_its_q_at_the_carrier(tmp_path):
    check_quality(FIXTURE.read_text(), tmp_path)


def test_an_element_drawn_at_q_10_fails(tmp_path):
    text = FIXTURE.read_text()
    planted = re.sub(r"^(RCHOKE .*)fixture_q", r"\g<1>10", text, flags=re.M)
    assert planted != text
    with pytest.raises(AssertionError, match="LCHOKE has Q = 10"):
        check_quality(planted, tmp_path)


def test_the_choke_drops_no_dc_voltage(tmp_path):
    assert measured(FIXTURE.read_text(), "LCHOKE", tmp_path, dc=True) < 1.0


def test_a_zero_supply_inductance_is_a_short(tmp_path):
    assert measured(FIXTURE.read_text(), "LSUPPLY", tmp_path, lsupply="0", dc=True) < 1e-3


def test_fixture_values_need_every_key():
    fixture = json.loads(sizing.SIZING.read_text())["fixture"]
    text = schematic.fixture_parameters(fixture)
    assert f"fixture_choke={fixture['choke_nh']:g}n" in text
    for key in schematic.FIXTURE_KEYS:
        broken = {name: value for name, value in fixture.items() if name != key}
        with pytest.raises(ValueError, match=key):
            schematic.fixture_parameters(broken)
    with pytest.raises(ValueError, match="choke_nh"):
        schematic.fixture_parameters({**fixture, "choke_nh": -1})

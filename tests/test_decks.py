import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECKS = sorted((ROOT / "benches").rglob("*.spice"))
CIRCUIT = [ROOT / "benches" / "fixture.spice", ROOT / "build" / "netlists" / "driver.spice"]
LET = re.compile(r"^\s*let\s+(\w+)\s*=", re.MULTILINE | re.IGNORECASE)
PROBE = re.compile(r"\bv\(([^)]*)\)", re.IGNORECASE)


def nodes(text):
    """Every name that can be a node of a deck: the words of its element and .subckt lines, and what its
    v() probes name, each also by its last part (xdut.mid is mid)."""
    found = set()
    control = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first in (".control", ".endc"):
            control = first == ".control"
            continue
        if control or first.startswith(("*", "+")) or (first.startswith(".") and first != ".subckt"):
            continue
        found.update(word.lower() for word in words[1:] if not any(mark in word for mark in "=({'"))
    for probe in PROBE.findall(text):
        found.update(part.strip().lower() for part in probe.split(","))
    return found | {name.rsplit(".", 1)[-1] for name in found}


def shadows(deck, circuit):
    """The vectors of deck's control lines that take the name of a node of the deck or its circuit."""
    names = nodes(deck + "\n" + circuit)
    return sorted({name.lower() for name in LET.findall(deck)} & names)


@pytest.fixture(scope="module")
def circuit():
    missing = [str(path) for path in CIRCUIT if not path.is_file()]
    assert not missing, f"make all writes {missing}"
    return "\n".join(path.read_text() for path in CIRCUIT)


def test_there_are_decks_to_check():
    assert {"held.spice", "kick.spice", "stepped.spice", "smallsignal.spice"} <= {path.name for path in DECKS}


@pytest.mark.parametrize("deck", DECKS, ids=lambda path: path.name)
def test_no_vector_of_a_bench_takes_a_node_name(deck, circuit):
    # DR42: a vector named out made v(out) read the port instead of the drain
    assert shadows(deck.read_text(), circuit) == []


@pytest.mark.parametrize("line, name", [("let out = v(rfout)", "out"), ("let mid = v(xdut.mid)", "mid"),
                                        ("let gr = v(xdut.gr)", "gr"), ("  LET Level = v(level)", "level")])
def test_a_vector_named_after_a_node_is_found(line, name, circuit):
    deck = (ROOT / "benches" / "held.spice").read_text().replace(".control\n", f".control\n{line}\n", 1)
    assert shadows(deck, circuit) == [name]


def test_a_vector_named_after_no_node_passes(circuit):
    assert shadows("XDUT IN OUT VDD IREF 0 driver\n.control\nlet port_v = v(out)\n.endc\n", circuit) == []


def test_an_empty_circuit_leaves_only_the_deck_own_nodes():
    assert shadows("R1 a b 1k\n.control\nlet a = v(a)\nlet c = 1\n.endc\n", "") == ["a"]

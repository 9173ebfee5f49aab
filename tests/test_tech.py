import pytest

from beamlay import tech


def test_rules_come_from_the_kit():
    assert tech.rule("Cnt.a") == pytest.approx(0.16)
    assert tech.rule("Mim.g") == pytest.approx(5625.0)
    assert tech.grid() == pytest.approx(0.005)


def test_device_limits_are_read_with_their_units():
    assert tech.quantity("nmos_minL") == pytest.approx(0.13)
    assert tech.quantity("rppd_maxL") == pytest.approx(1000.0)


def test_device_values_are_read_as_si_numbers(monkeypatch):
    assert tech.value("cmim_maxC") == pytest.approx(8e-12)
    assert tech.value("cmim_minC") == pytest.approx(1e-15)
    assert tech.value("rppdG2_rspec") == pytest.approx(260.0)
    monkeypatch.setitem(tech.params(), "cmim_maxC", "8q")
    with pytest.raises(ValueError, match="cmim_maxC"):
        tech.value("cmim_maxC")
    with pytest.raises(KeyError, match="nokit_value"):
        tech.value("nokit_value")


def test_layers_come_from_the_layer_map():
    assert tech.layer("Metal1") == (8, 0)
    assert tech.layer("Metal1.pin") == (8, 2)
    assert tech.layer("TopMetal2") == (134, 0)


def test_unknown_rule_and_layer_raise():
    with pytest.raises(KeyError, match="Cnt.zz"):
        tech.rule("Cnt.zz")
    with pytest.raises(KeyError, match="Metal9"):
        tech.layer("Metal9")


def test_grid_check():
    assert tech.on_grid(0.505)
    assert not tech.on_grid(0.502)


@pytest.mark.parametrize("value", [0.1301, 0.13005, 0.13 + 2e-9])
def test_a_fraction_of_a_database_unit_off_the_grid_fails(value):
    assert not tech.on_grid(value)


@pytest.mark.parametrize("value", [0.1 + 0.2 + 0.03, 0.13 * 3, 4.0 * 2 / 3 * 0.75 + 0.005])
def test_float_rounding_stays_on_the_grid(value):
    assert tech.on_grid(value)


def test_missing_kit_raises(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError, match="ihp-sg13g2"):
        tech.kit_root()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        tech.kit_root()


def test_deck_rules_come_from_the_drc_deck():
    assert tech.deck_rule("Mim.gR") == pytest.approx(174800.0)
    assert tech.deck_rule("Mim.g") == pytest.approx(tech.rule("Mim.g"))


def test_missing_or_garbled_deck_values_raise(monkeypatch):
    with pytest.raises(KeyError, match="nokit.rule"):
        tech.deck_rule("nokit.rule")
    for garbled in ("No value", "174800", None, True, float("nan")):
        monkeypatch.setitem(tech.deck_rules(), "Mim_gR", garbled)
        with pytest.raises(ValueError, match="Mim.gR"):
            tech.deck_rule("Mim.gR")
    monkeypatch.delitem(tech.deck_rules(), "Mim_gR")
    with pytest.raises(KeyError, match="Mim.gR"):
        tech.deck_rule("Mim.gR")


@pytest.mark.parametrize("text", [None, "", "{", '{"rules": {}}', '{"drc_rules": [1, 2]}'])
def test_missing_or_garbled_deck_file_raises(tmp_path, text):
    path = tmp_path / "nokit_rules.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(RuntimeError, match="nokit_rules.json"):
        tech.deck_rules(path)

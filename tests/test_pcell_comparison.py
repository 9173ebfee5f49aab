"""The PCell comparison study's own measurements, on the netlists and reports in tests/cases/pcell_comparison."""

import json
from pathlib import Path

import pytest

from beamlay import decap, mos, rcnet
from doc import pcell_comparison as study

CASES = Path(__file__).parent / "cases" / "pcell_comparison"


# agreement

@pytest.mark.parametrize("ours, kit", [(1.0101, 1.0), (1.0, 1.0102), (100.0, 101.02), (101.01, 100.0)])
def test_a_view_just_past_one_percent_disagrees(ours, kit):
    assert abs(study.difference(ours, kit)) > study.LIMIT
    assert not study.agrees(ours, kit)


@pytest.mark.parametrize("ours, kit", [(1.0099, 1.0), (0.9901, 1.0), (101.0, 100.0), (99.0, 100.0), (2.5, 2.5)])
def test_a_view_within_one_percent_agrees(ours, kit):
    assert study.agrees(ours, kit)


def test_difference_is_ours_less_the_pcell_over_the_pcell():
    assert study.difference(103.0, 100.0) == pytest.approx(0.03)
    assert study.difference(97.0, 100.0) == pytest.approx(-0.03)


@pytest.mark.parametrize("ours, kit", [(1.0, 0.0), (float("nan"), 1.0), (1.0, None), (True, 1.0)])
def test_difference_refuses_what_it_cannot_compare(ours, kit):
    with pytest.raises(study.StudyError):
        study.difference(ours, kit)


# extracted netlists

def test_fingers_add_up_to_one_transistor():
    devices = study.parse_extracted(CASES / "transistor.spice")
    sizes = study.transistor_sizes(devices, "sg13_lv_nmos")

    assert [device["nets"] for device in devices] == [["D", "G", "S", "B"], ["S", "G", "D", "B"]]
    assert sizes["W"] == pytest.approx(4.0)
    assert sizes["L"] == pytest.approx(0.13)
    assert sizes["ng"] == 2


def test_resistor_sizes_and_hand_figure():
    sizes = study.single_sizes(study.parse_extracted(CASES / "resistor.spice"), "rppd")

    assert sizes == {"w": pytest.approx(1.0), "l": pytest.approx(2.4)}
    assert study.rppd_ohm(1.0, 2.4) == pytest.approx(260 * 2.4 / 1.006 + 70)


def test_a_missing_netlist_fails_with_its_path(tmp_path):
    with pytest.raises(study.StudyError, match="no extracted netlist at .*absent.spice"):
        study.parse_extracted(tmp_path / "absent.spice")


@pytest.mark.parametrize("old, new, line", [
    ("Cw1 D G 2.0131e-16", "Cw1 D G", 7),
    ("Cw1 D G 2.0131e-16", "this line is not spice", 7),
    ("w=2u l=0.13u", "w=2q l=0.13u", 3),
    ("w=2u l=0.13u", "w=2u", 3),
    ("w=2u l=0.13u pre_layout=0", "w=2u l=0.13u pre_layout", 3),
    ("+ w=2e-6", "+ w=2e-6x", 4),
])
def test_a_garbled_line_fails_naming_the_line(tmp_path, old, new, line):
    text = (CASES / "transistor.spice").read_text()
    assert old in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(old, new, 1))
    with pytest.raises(study.StudyError, match=rf"garbled.spice, line {line}:"):
        study.parse_extracted(garbled)


def test_a_netlist_without_devices_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A Z\nCw0 A Z 1e-17\n.ends empty\n")
    with pytest.raises(study.StudyError, match="no device"):
        study.parse_extracted(empty)


def test_fingers_of_two_lengths_or_another_model_fail():
    devices = study.parse_extracted(CASES / "transistor.spice")
    devices[1]["params"]["l"] = 0.5e-6
    with pytest.raises(study.StudyError, match="different lengths"):
        study.transistor_sizes(devices, "sg13_lv_nmos")
    with pytest.raises(study.StudyError, match="sg13_lv_pmos"):
        study.transistor_sizes(devices, "sg13_lv_pmos")


# signoff report

def test_a_figure_is_read_from_the_report():
    report = study.load_report(CASES / "report.json")
    assert study.figure(report, "ours_rppd_w1_l2p4", "wiring_fF") == pytest.approx(1.04)


def test_a_missing_figure_fails():
    report = study.load_report(CASES / "report.json")
    with pytest.raises(study.StudyError, match="pcell_rppd_w1_l2p4.wiring_fF"):
        study.figure(report, "pcell_rppd_w1_l2p4", "wiring_fF")


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no signoff report"):
        study.load_report(tmp_path / "report.json")


def test_a_cell_that_failed_lvs_or_is_not_listed_fails():
    report = study.load_report(CASES / "report.json")
    with pytest.raises(study.StudyError, match="lvs of pcell_rppd_w1_l2p4: fail"):
        study.check_items(report, ["ours_rppd_w1_l2p4", "pcell_rppd_w1_l2p4"])
    with pytest.raises(study.StudyError, match="no item for ours_cmim_w20_l20"):
        study.check_items(report, ["ours_cmim_w20_l20"], groups=("pex",))
    broken = json.loads((CASES / "report.json").read_text())
    del broken["checks"]["pex"]
    with pytest.raises(study.StudyError, match="no pex section"):
        study.check_items(broken, ["ours_rppd_w1_l2p4"], groups=("pex",))


# the study's own netlists and hand figures

def device_line(text):
    (line,) = [line for line in text.splitlines() if line.startswith("X")]
    return line.split(None, 1)[1]


@pytest.mark.parametrize("point", study.points(), ids=lambda point: point.kit)
def test_pcell_schematic_states_the_device_ours_does(point):
    params = point.params
    if point.device == "nmos":
        ours = mos.spice("nmos", params["wf"], params["nf"], 1, params["l"])
    elif point.device == "rppd":
        ours = rcnet.spice(params["w"], params["l"])
    else:
        ours = decap.spice(params["w"], params["l"], 1, 1)
    assert device_line(point.kit_netlist()) == device_line(ours)


def test_hand_figures_match_the_library():
    assert study.rppd_ohm(0.5, 2.7) == pytest.approx(rcnet.resistance(0.5, 2.7))
    assert study.cmim_ff(10.0, 50.0) == pytest.approx(decap.capacitance(10.0, 50.0))


def test_a_failed_match_is_read_from_the_extract_output():
    output = (CASES / "extract_failed.txt").read_text()
    failed = study.failed_matches(output, ["ours_rppd_w1_l2p4", "pcell_rppd_w1_l2p4", "ours_rppd_w2_l1p5"])
    assert failed == {"ours_rppd_w1_l2p4": "the layout does not match the schematic: XR1 is rppd W=1 L=2.4 "
                                           "in the schematic and W=1 L=2.45 in the layout"}


VERSIONS = {"signoff": "1.6c", "klayout": "KLayout"}


def test_a_disagreement_is_stated_in_the_document():
    point = study.Point("rppd", {"w": 1.0, "l": 2.4})
    ours = {"w": 1.0, "l": 2.43, "R": study.rppd_ohm(1.0, 2.43), "area": 5.1, "wiring": 1.0}
    kit = {"w": 1.0, "l": 2.4, "R": study.rppd_ohm(1.0, 2.4), "area": 5.07, "wiring": 0.9}
    row = {"point": point, "ours": ours, "kit": kit,
           "difference": {key: study.difference(ours[key], kit[key]) for key in kit}, "over": ["l", "R"]}
    text = study.document([row], "0" * 40, [], "make study", 1.0, VERSIONS)

    assert "**1 of the 1 points disagree by more than 1 % or could not be compared.**" in text
    assert "- Resistor at w = 1, l = 2.4: l is 2.43 in our view and 2.4 in the PCell (+1.25 %)" in text
    assert "**no**, l and R" in text
    assert "generated by `doc/pcell_comparison.py`" in text
    assert "commit `" + "0" * 40 + "`" in text


def test_a_point_that_failed_its_match_is_stated_in_the_document():
    point = study.Point("cmim", {"w": 20.0, "l": 20.0})
    row = study.unmatched_row(point, {"ours_cmim_w20_l20": "ports differ", "ours_nmos_wf1_nf4_l0p5": "other"})
    text = study.document([row], "0" * 40, ["beamlay/decap.py"], "make study", 1.0, VERSIONS)

    assert "- MIM capacitor at w = 20, l = 20: not compared, because LVS of `ours_cmim_w20_l20` failed " \
           "(ports differ)." in text
    assert "| w = 20, l = 20 | LVS of `ours_cmim_w20_l20` failed |" in text
    assert "Both views of every point passed" not in text
    assert "uncommitted changes to `beamlay/decap.py`" in text

import json
import math

import pytest

from beamlay import tech
from blocks.driver import netlist as schematic
from blocks.driver import sizing, study

CORNERS, ROWS = sizing.load_limits()


def point(target, p1db=8.0, gain=13.0, k=1.3, vds=1.2, iq=8.6):
    return {"target_dbm": target, "p1db_slow_hot_dbm": p1db, "gain_slow_hot_db": gain, "k_cell_min": k,
            "vds_max_v": vds, "iq_typical_ma": iq}


# what a point must give

@pytest.mark.parametrize("figures, missed", [
    ({}, []),
    ({"p1db": 7.4999}, ["p1db"]),
    ({"p1db": 7.5}, []),
    ({"gain": 12.4999}, ["gain"]),
    ({"gain": 12.5}, []),
    ({"k": 1.1999}, ["k"]),
    ({"k": 1.2}, []),
    ({"vds": 1.46}, ["vds"]),
    ({"vds": 1.4599}, []),
    ({"iq": 9.0001}, ["iq"]),
    ({"iq": 9.0}, []),
    ({"p1db": 7.0, "iq": 9.5}, ["p1db", "iq"]),
])
def test_a_point_misses_each_figure_just_past_its_limit(figures, missed):
    assert study.meets(point(7.0, **figures)) == missed


# picking the target

@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_target_that_meets_everything_is_taken_in_both_orders(order):
    points = [point(6.0, p1db=7.4), point(6.5, p1db=7.6), point(7.0, p1db=8.1)][::order]
    assert study.choose_target(points) == (6.5, [])


@pytest.mark.parametrize("order", [1, -1])
def test_where_no_target_reaches_the_p1db_the_highest_p1db_is_kept_in_both_orders(order):
    points = [point(6.0, p1db=7.1), point(6.5, p1db=7.3), point(7.0, p1db=7.6, k=1.1)][::order]
    assert study.choose_target(points) == (6.5, ["p1db"])


@pytest.mark.parametrize("order", [1, -1])
def test_where_every_target_misses_two_figures_the_fewest_misses_win(order):
    points = [point(6.0, p1db=7.1, k=1.1), point(6.5, p1db=7.3, k=1.1, gain=12.0)][::order]
    assert study.choose_target(points) == (6.0, ["p1db", "k"])


# picking the finger width

def option(wf, corner):
    return {"wf": wf, "corner_ghz": corner}


@pytest.mark.parametrize("order", [1, -1])
def test_the_widest_finger_whose_gate_corner_fits_is_taken_in_both_orders(order):
    floor = sizing.GATE_CORNER_RATIO * sizing.FREQUENCY / 1e9
    options = [option(4.0, floor + 40), option(6.0, floor + 0.01), option(3.0, floor + 80),
               {"wf": 8.0, "refused": "too much current"}][::order]
    assert study.widest_fit(options) == 6.0
    options = [option(4.0, floor + 40), option(6.0, floor - 0.01)][::order]
    assert study.widest_fit(options) == 4.0


def test_no_finger_that_fits_fails():
    with pytest.raises(study.StudyError, match="gate corner"):
        study.widest_fit([option(6.0, 1.0), {"wf": 8.0, "refused": "too much current"}])


# picking the replica

def replica(fingers, largest, current):
    return {"fingers": fingers, "largest_ma": largest, "replica_ua": current}


@pytest.mark.parametrize("order", [1, -1])
def test_the_replica_under_the_ceiling_at_the_least_current_is_taken_in_both_orders(order):
    rows = [replica(2, 9.5, 170.0), replica(4, 9.49, 350.0), replica(8, 9.2, 700.0)][::order]
    assert study.choose_replica(rows) == 4
    rows = [replica(2, 9.3, 170.0), replica(4, 9.2, 350.0)][::order]
    assert study.choose_replica(rows) == 2


def test_no_replica_under_the_ceiling_is_none():
    assert study.choose_replica([replica(2, 9.6, 170.0), replica(4, 9.5, 350.0)]) is None


# refused inputs

@pytest.mark.parametrize("target", [math.nan, math.inf, "7", 4.0, 3.0])
def test_a_target_that_is_not_over_the_row_is_refused(target):
    with pytest.raises(study.StudyError, match="^target: "):
        study.check_target(target, ROWS)


@pytest.mark.parametrize("wf", [5.0, 0.5, 10.0])
def test_a_finger_width_the_script_does_not_allow_is_refused(wf):
    with pytest.raises(study.StudyError, match="^finger width: "):
        study.check_finger_width(wf)


def test_a_finger_width_that_the_primitive_refuses_fails_naming_it(tmp_path):
    with pytest.raises(study.StudyError, match="finger width of 8 um is refused"):
        study.size(tmp_path, CORNERS, ROWS, 7.0, finger_width=8.0)


STACK = {"kind": "nmos", "wf": 6.0, "nf": 45, "n": 2, "l1": 0.13, "l2": 0.13}


@pytest.mark.parametrize("fingers, message", [
    (0, "not a positive"), (2.0, "not a positive"), (65, "nf"), (90, "nf"), (-2, "not a positive")])
def test_a_replica_size_that_the_primitive_refuses_fails_naming_it(fingers, message):
    with pytest.raises(study.StudyError, match=f"^replica size: .*{message}"):
        study.check_replica(fingers, STACK)


@pytest.mark.parametrize("fingers", [3, 5])
def test_an_odd_replica_is_refused_as_the_layout_draws_it_with_dummies(fingers):
    with pytest.raises(study.StudyError, match=f"^replica size: {fingers} fingers of 6 um: dummies need an even nf"):
        study.check_replica(fingers, STACK)
    assert study.check_replica(fingers + 1, STACK) == fingers + 1


def test_the_replica_of_each_finger_width_is_one_the_layout_draws():
    sizes = schematic.load(sizing.SIZING)
    found = {wf: study.replica_for(wf, sizes) for wf in sizing.FINGER_WIDTHS}
    # the committed replica is 12 um wide, so 3 fingers at 4 um would match it but cannot carry dummies
    assert found == {1.0: 12, 2.0: 6, 3.0: 4, 4.0: 4, 6.0: 2, 8.0: 2}
    for wf, fingers in found.items():
        study.check_replica(fingers, {**sizes["stack"], "wf": wf})


def test_a_replica_as_wide_as_the_stack_is_refused():
    with pytest.raises(study.StudyError, match="^replica size: .*not under"):
        study.check_replica(4, {**STACK, "nf": 2, "n": 2})


def test_a_replica_whose_mirror_cannot_be_drawn_is_refused():
    sizes = schematic.load(sizing.SIZING)
    # 60 of the stack's 90 fingers carry 8 mA x 60 / 90, which is 107 times the 50 uA reference, so the mirror
    # would need 213 units out for 2 in, and it takes at most 64
    sizes["stack"].update(nf=45, n=2)
    study.check_replica(60, sizes["stack"])
    with pytest.raises(study.StudyError, match="^replica size: 60 fingers needs a mirror of 2:213"):
        study.replica_sizes(sizes, 60)


# reading the benches

def test_figures_are_read_from_the_bench_output():
    text = "# comment = 3\niq_ma = 8.6\nvdd_ua = 225.5\nnoise\n"
    assert study.figures_of(text, ("iq_ma", "vdd_ua")) == {"iq_ma": 8.6, "vdd_ua": 225.5}


@pytest.mark.parametrize("text, message", [
    ("iq_ma = 8.6\n", "no value for vdd_ua"),
    ("iq_ma = 8.6\nvdd_ua = nan\n", "not finite"),
    ("iq_ma = 8.6\nvdd_ua = 1\nvdd_ua = 2\n", "given twice"),
    ("iq_ma = 8.6\nvdd_ua = 1.2.3\n", "cannot parse"),
    ("", "no value"),
])
def test_missing_or_garbled_figures_fail(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.figures_of(text, ("iq_ma", "vdd_ua"))


# the spread of Iq

@pytest.mark.parametrize("order", [1, -1])
def test_spread_takes_the_largest_sample_in_both_orders(order):
    samples = dict([(1, 8.5), (2, 9.3), (3, 8.1)][::order])
    found = study.spread(samples)
    assert found["largest_ma"] == 9.3 and found["largest_seed"] == 2
    assert found["mean_ma"] == pytest.approx(8.6333, abs=1e-4)
    assert found["sigma_ma"] == pytest.approx(0.6110, abs=1e-4)


@pytest.mark.parametrize("samples", [{1: 8.6}, {1: 8.6, 2: 8.6, 3: 8.6}, {}])
def test_a_spread_of_one_value_fails(samples):
    with pytest.raises(study.StudyError, match="no spread"):
        study.spread(samples)


def test_mismatch_header_draws_the_sign_off_sample(tmp_path):
    # seed 1 of the sign-off's quiescent bench on the committed sizes, as the study draws it
    sizes = schematic.load(sizing.SIZING)
    cell = sizing.netlist(sizes, tmp_path / "netlist")
    first = study.sample(tmp_path, cell, sizes["fixture"], 1)
    again = study.sample(tmp_path / "again", cell, sizes["fixture"], 1)
    other = study.sample(tmp_path, cell, sizes["fixture"], 2)
    assert first == again != other


# the document

def committed_results():
    return json.loads(study.RESULTS.read_text())


def generated_part():
    text = study.DOC.read_text()
    return text[text.index(study.BEGIN):text.index(study.END) + len(study.END)]


def test_the_document_holds_the_committed_results():
    assert generated_part() == study.generated(committed_results())


def test_the_committed_results_chose_the_committed_sizes():
    study.check_committed(committed_results(), schematic.load(sizing.SIZING))


def test_a_document_without_its_markers_is_refused(tmp_path):
    doc = tmp_path / "driver_sizing.md"
    doc.write_text("# Sizing\n")
    with pytest.raises(study.StudyError, match="markers"):
        study.write_doc(doc, "table")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    return study.fresh(tmp_path_factory.mktemp("study"))


def test_each_table_holds_a_fresh_run_at_the_committed_sizes(fresh):
    point, finger, replica_row, flat, spreads = fresh
    results = committed_results()
    base = study.base_replica(results)
    if base["fingers"] == replica_row["fingers"]:
        base = replica_row
    expected = [
        study.table(study.TARGET_HEADINGS, [study.target_cells(point)])[2],
        study.table(study.FINGER_HEADINGS, [study.finger_cells(finger)])[2],
        study.table(study.REPLICA_HEADINGS, [study.replica_cells(replica_row, base)])[2],
        *study.table(study.CORNER_HEADINGS, [study.corner_cells(name, figures, spreads[name])
                                             for name, figures in point["corners"].items()])[2:],
        *study.table(study.FLATNESS_HEADINGS, [cells for row in flat for cells in study.flatness_cells(row)])[2:],
        *study.table(study.PARTS_HEADINGS, [cells for row in flat for cells in study.parts_cells(row)])[2:],
    ]
    lines = generated_part().splitlines()
    assert [line for line in expected if line not in lines] == []


def kit_mismatch():
    models = tech.kit_root() / "libs.tech" / "ngspice" / "models"
    values = {}
    for line in (models / "sg13g2_moslv_mismatch.lib").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1].startswith("sg13g2_lv_"):
            values[words[1].removeprefix("sg13g2_lv_")] = float(words[2])
    return values


def hand_sigma_ma(sizes, row, kit):
    """Sigma of Iq, Pelgrom style. The replica's threshold and current factor against the stack's, carried into
    current by gm/Id of M1R, and the mirror's IN against its OUT, carried by gm/Id of its devices. Each
    instance draws one length offset whatever its m, which moves its current by about dl / l."""
    def area(section, fingers, units):
        return section["wf"] * fingers * section.get("l1", section.get("l")) * units

    replica, stack, bias = sizes["replica"], sizes["stack"], sizes["mirror"]
    pair = 1 / area(replica, row["fingers"], 1) + 1 / area(stack, stack["nf"], stack["n"])
    units = 1 / area(bias, bias["nf"], row["m"]) + 1 / area(bias, bias["nf"], row["k"])
    threshold = math.hypot(row["gm_id_m1r"] * kit["nmos_delvto_mm"] * math.sqrt(pair),
                           row["gm_id_mp1"] * kit["pmos_delvto_mm"] * math.sqrt(units))
    factor = math.hypot(kit["nmos_factuo_mm"] * math.sqrt(pair), kit["pmos_factuo_mm"] * math.sqrt(units))
    lengths = math.sqrt(2) * math.hypot(kit["nmos_dl_mm"] / (stack["l1"] * 1e-6), kit["pmos_dl_mm"] / (bias["l"] * 1e-6))
    return row["iq_ma"] * math.sqrt(threshold ** 2 + factor ** 2 + lengths ** 2)


def test_sigma_of_iq_agrees_with_a_hand_estimate(fresh):
    _, _, row, _, _ = fresh
    sizes = study.replica_sizes(schematic.load(sizing.SIZING), row["fingers"])
    by_hand = hand_sigma_ma(sizes, row, kit_mismatch())

    # the 200 samples' sigma lies within three standard errors, 3 / sqrt(2 x 199) = 0.15, of the true one,
    # and the hand estimate leaves out the length's effect on the threshold, so the band is twice that,
    # still narrower than a factor of 2 either way
    band = 2 * 3 / math.sqrt(2 * (len(study.SCORE_SEEDS) - 1))
    assert band < 0.5
    assert 1 - band < row["score_sigma_ma"] / by_hand < 1 + band


# failed runs write nothing

def test_a_bench_that_fails_gives_no_figure(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(".subckt driver IN OUT VDD IREF VSS\nXM1 OUT IN VSS VSS nosuchmodel\n.ends driver\n")
    sizes = schematic.load(sizing.SIZING)
    with pytest.raises(study.StudyError):
        study.quiescent(tmp_path / "run", broken, sizes["fixture"], study.mismatch_header(1))


def test_a_study_whose_run_fails_leaves_the_document_alone(monkeypatch, tmp_path, capsys):
    def failing(runs, workers):
        raise study.StudyError("compression at slow_hot failed: no value for p1db_dbm")

    doc, results = tmp_path / "driver_sizing.md", tmp_path / "driver_sizing.json"
    doc.write_text(f"# Sizing\n\n{study.BEGIN}\nold\n{study.END}\n")
    monkeypatch.setattr(study, "run", failing)
    monkeypatch.setattr(study, "DOC", doc)
    monkeypatch.setattr(study, "RESULTS", results)
    assert study.main(["--runs", str(tmp_path / "runs")]) == 1
    assert "no value for p1db_dbm" in capsys.readouterr().err
    assert doc.read_text() == f"# Sizing\n\n{study.BEGIN}\nold\n{study.END}\n"
    assert not results.exists()


@pytest.mark.parametrize("text", ["", "{", '{"targets": []}'])
def test_rendering_from_garbled_results_fails(monkeypatch, tmp_path, text):
    doc, results = tmp_path / "driver_sizing.md", tmp_path / "driver_sizing.json"
    doc.write_text(f"# Sizing\n\n{study.BEGIN}\nold\n{study.END}\n")
    results.write_text(text)
    monkeypatch.setattr(study, "DOC", doc)
    monkeypatch.setattr(study, "RESULTS", results)
    assert study.main(["--render"]) == 1
    assert "old" in doc.read_text()


def test_results_of_another_sizing_are_refused():
    sizes = schematic.load(sizing.SIZING)
    other = json.loads(json.dumps(sizes))
    other["stack"]["nf"] += 1
    with pytest.raises(study.StudyError, match="not the sizing at the chosen target"):
        study.check_committed(committed_results(), other)
    results = committed_results()
    results["chosen_replica"] = 4
    with pytest.raises(study.StudyError, match="replica of 4 fingers"):
        study.check_committed(results, sizes)


def test_a_corner_draws_its_own_mismatch_sections(tmp_path):
    corners = sizing.load_limits()[0]
    header = study.mismatch_header(3, corners["slow_hot"])
    assert ".lib cornerMOSlv.lib mos_ss_mismatch" in header and ".lib cornerRES.lib res_wcs_mismatch" in header
    assert ".temp 125" in header and ".option seed=3" in header
    assert study.mismatch_header(3, corners["typical"]) == study.mismatch_header(3)
    sizes = schematic.load(sizing.SIZING)
    cell = sizing.netlist(sizes, tmp_path / "netlist")
    hot = study.sample(tmp_path / "hot", cell, sizes["fixture"], 3, corners["slow_hot"])
    assert hot != study.sample(tmp_path / "typical", cell, sizes["fixture"], 3)


def test_a_corner_whose_mismatch_section_the_kit_lacks_fails(tmp_path):
    sizes = schematic.load(sizing.SIZING)
    cell = sizing.netlist(sizes, tmp_path / "netlist")
    nokit = {"name": "nokit", "process": "zz", "res": "typ", "cap": "typ", "temp": 27}
    with pytest.raises(study.StudyError):
        study.sample(tmp_path, cell, sizes["fixture"], 1, nokit)

import json
import math
import os
import subprocess
from pathlib import Path

import pytest

from benches.bias_mirror import run as bench

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "blocks" / "bias_mirror" / "netlist.sh"


def netlist_script(*args, home, **environment):
    return subprocess.run([str(SCRIPT), *map(str, args)], capture_output=True, text=True, timeout=60,
                          env=dict(os.environ, HOME=str(home), **environment))


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """A fresh netlist of the committed schematic, written with an empty HOME as in CI."""
    out = tmp_path_factory.mktemp("netlists") / "bias_mirror.spice"
    done = netlist_script(out, home=tmp_path_factory.mktemp("home"))
    assert done.returncode == 0, done.stderr
    return out


@pytest.fixture(scope="module")
def rows(netlist, tmp_path_factory):
    return bench.run_all(bench.load_corners(), bench.load_sizing(), netlist, tmp_path_factory.mktemp("runs"))


@pytest.fixture(scope="module")
def ratio_runs(netlist, tmp_path_factory):
    out = tmp_path_factory.mktemp("ratios")
    return out, bench.run_ratios(bench.load_corners(), bench.load_sizing(), netlist, out)


@pytest.fixture(scope="module")
def ratios(ratio_runs):
    return ratio_runs[1]


@pytest.fixture(scope="module")
def mismatch(netlist, tmp_path_factory):
    return bench.run_mismatch(bench.load_corners(), bench.load_sizing(), netlist, tmp_path_factory.mktemp("mismatch"))


def by_name(rows, name="typical"):
    return next(row for row in rows if row["name"] == name)


def kit_mismatch():
    """The kit's mismatch parameters of sg13_lv_pmos, once the model is seen to scale them as
    hand_sigma_pc assumes."""
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    model = (models / "sg13g2_moslv_mod_mismatch.lib").read_text()
    for law in ("delvto='agauss(0, sg13g2_lv_pmos_delvto_mm/sqrt(m*l*w*1e12)",
                "factuo='agauss(1, sg13g2_lv_pmos_factuo_mm/sqrt(m*l*w*1e12)",
                "w='agauss(w, sg13g2_lv_pmos_dw_mm,",
                "l='agauss(l, sg13g2_lv_pmos_dl_mm,"):
        assert law in model

    values = {}
    for line in (models / "sg13g2_moslv_mismatch.lib").read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 3 and words[0] == ".param" and words[1].startswith("sg13g2_lv_pmos_"):
            values[words[1].removeprefix("sg13g2_lv_pmos_")] = float(words[2])
    assert set(values) == {"delvto_mm", "factuo_mm", "dw_mm", "dl_mm"}
    return values


def hand_sigma_pc(gm_id, sizing, counts, kit):
    """Relative sigma of Iout in %, Pelgrom style: threshold and current factor spread as one over the
    root of m W L for each device, the threshold carried into current by gm/Id."""
    width, length = sizing["wf"] * sizing["nf"], sizing["l"]
    areas = sum(1 / (units * width * length) for units in counts)
    threshold = gm_id * kit["delvto_mm"] * math.sqrt(areas)
    factor = kit["factuo_mm"] * math.sqrt(areas)

    # The kit draws one W and one L offset for each instance whatever its m, so they do not average out.
    offsets = math.hypot(kit["dw_mm"] / (width * 1e-6), kit["dl_mm"] / (length * 1e-6)) * math.sqrt(2)
    return 100 * math.sqrt(threshold ** 2 + factor ** 2 + offsets ** 2)


def um(value):
    scale = {"u": 1, "n": 1e-3}
    return float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value) * 1e6


def test_netlist_says_where_it_came_from(netlist):
    lines = netlist.read_text().splitlines()
    assert "written by xschem from blocks/bias_mirror/bias_mirror.sch" in lines[0]
    assert [line for line in lines if line.startswith(".subckt")] == [".subckt bias_mirror VDD IN OUT VSS"]


def test_netlist_devices_match_the_sizing(netlist):
    sizing = bench.load_sizing()
    devices = {}
    for line in netlist.read_text().splitlines():
        if line.startswith("X"):
            name, drain, gate, source, body, model, *params = line.split()
            devices[drain] = dict(gate=gate, source=source, body=body, model=model,
                                  **dict(param.split("=") for param in params))
    assert sorted(devices) == ["IN", "OUT"]
    for drain, units in [("IN", sizing["m"]), ("OUT", sizing["k"])]:
        device = devices[drain]
        assert (device["gate"], device["source"], device["body"]) == ("IN", "VDD", "VDD")
        assert device["model"] == f"sg13_lv_{sizing['kind']}"
        assert um(device["w"]) == pytest.approx(sizing["wf"] * sizing["nf"])
        assert um(device["l"]) == pytest.approx(sizing["l"])
        assert int(device["ng"]) == sizing["nf"]
        assert int(device["m"]) == units


@pytest.mark.parametrize("text, message", [
    ("", "is empty"),
    (".subckt nokit_mirror VDD IN OUT VSS\nXM1 IN IN VDD VDD sg13_lv_pmos\n.ends\n", "not .subckt bias_mirror"),
    ("XM1 IN IN VDD VDD sg13_lv_pmos\n", "no .subckt"),
    (".subckt bias_mirror VDD IN OUT\nXM1 IN IN VDD VDD sg13_lv_pmos\n.ends\n", "ports"),
    (".subckt bias_mirror VDD IN OUT VSS\n.ends\n", "no device"),
    (".subckt bias_mirror VDD IN OUT VSS\nXM1 IN IN VDD VDD sg13_lv_pmos w=?\nXl=1.0e-6 m=3\n.ends\n",
     "could not evaluate"),
])
def test_netlist_check_fails_on_a_bad_netlist(tmp_path, text, message):
    path = tmp_path / "bias_mirror.spice"
    path.write_text(text)
    done = netlist_script("--check", path, home=tmp_path)
    assert done.returncode != 0
    assert message in done.stderr


def test_netlist_check_fails_on_a_missing_file(tmp_path):
    done = netlist_script("--check", tmp_path / "bias_mirror.spice", home=tmp_path)
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_failed_netlisting_leaves_no_netlist(tmp_path):
    out = tmp_path / "bias_mirror.spice"
    out.write_text("* an older netlist\n")
    done = netlist_script(out, home=tmp_path, PDK_ROOT=str(tmp_path / "nokit"))
    assert done.returncode != 0
    assert not out.exists()


def test_netlisting_without_the_sizes_fails(tmp_path):
    out = tmp_path / "bias_mirror.spice"
    out.write_text("* an older netlist\n")
    done = netlist_script(out, home=tmp_path, PYTHON="false")
    assert done.returncode != 0
    assert "no sizes from blocks/driver/sizing.json" in done.stderr
    assert not out.exists()


def test_typical_current_is_the_unit_ratio(rows):
    sizing = bench.load_sizing()
    typical = by_name(rows)
    by_hand = sizing["iref_ua"] * sizing["k"] / sizing["m"]
    assert typical["iout_ua"] == pytest.approx(by_hand, rel=0.03)
    assert abs(typical["error_pc"]) < 3


def test_block_takes_the_mirror_of_the_driver_sizing():
    sizing = json.loads((ROOT / "blocks" / "driver" / "sizing.json").read_text())["mirror"]
    assert bench.load_sizing() == sizing
    assert not (ROOT / "blocks" / "bias_mirror" / "sizing.json").exists()


def test_study_is_the_doubled_ratio():
    sizing = bench.load_sizing()
    assert bench.study_ratios(sizing) == ((sizing["m"], 2 * sizing["k"]),)


def test_study_ratio_at_typical_is_the_unit_ratio(ratios):
    sizing = bench.load_sizing()
    for (m, k), rows in ratios.items():
        typical = by_name(rows)
        assert typical["iout_ua"] == pytest.approx(sizing["iref_ua"] * k / m, rel=0.02)
        assert abs(typical["error_pc"]) < 2


def test_study_ratios_cover_every_corner(ratios):
    names = [corner["name"] for corner in bench.load_corners()]
    assert list(ratios) == list(bench.study_ratios(bench.load_sizing()))
    for rows in ratios.values():
        assert [row["name"] for row in rows] == names


def test_run_folders_hold_the_netlist_with_only_the_unit_counts_set(netlist, ratio_runs):
    out, _ = ratio_runs
    original = netlist.read_text().splitlines()
    sizing = bench.load_sizing()
    for counts in bench.study_ratios(sizing):
        units = {"IN": f"m={counts[0]}", "OUT": f"m={counts[1]}"}
        for corner in bench.load_corners():
            copy = (out / f"ratio_{counts[0]}_{counts[1]}" / corner["name"] / "bias_mirror.spice").read_text()
            assert len(copy.splitlines()) == len(original)
            devices = {words[1]: words for words in map(str.split, copy.splitlines())
                       if words and words[0] in ("XM1", "XM2")}
            assert sorted(devices) == ["IN", "OUT"]
            assert all(units[drain] in words for drain, words in devices.items())

            # the IN count stays at the block's own, so only OUT's line differs
            changed = [(old.split(), new.split()) for old, new in zip(original, copy.splitlines()) if old != new]
            assert counts[0] == sizing["m"]
            assert [new[1] for _, new in changed] == ["OUT"]
            for old, new in changed:
                differ = [(before, after) for before, after in zip(old, new) if before != after]
                assert len(old) == len(new)
                assert len(differ) == 1 and differ[0][1] == units[new[1]]


def test_unit_counts_follow_the_drains_not_the_order():
    text = ".subckt bias_mirror VDD IN OUT VSS\nXB OUT IN VDD VDD p m=5\nXA IN IN VDD VDD p m=2\n.ends\n"
    assert bench.with_units(text, (3, 20)).splitlines()[1:3] == ["XB OUT IN VDD VDD p m=20", "XA IN IN VDD VDD p m=3"]


HEADER = ".subckt bias_mirror VDD IN OUT VSS\n"


@pytest.mark.parametrize("devices, message", [
    ("", "holds 0"),
    ("XM1 IN IN VDD VDD p m=2\n", "holds 1"),
    ("XM1 IN IN VDD VDD p m=2\nXM2 OUT IN VDD VDD p m=5\nXM3 OUT IN VDD VDD p m=1\n", "holds 3"),
    ("XM1 IN IN VDD VDD p m=2\nXM2 IN IN VDD VDD p m=5\n", "holds 2"),
    ("XM1 IN IN VDD VDD p m=2\nR1 OUT VDD 1k m=5\n", "holds 2"),
    ("XM1 IN IN VDD VDD p m=2\nXM2 OUT IN VDD VDD p\n", "0 m= parameters"),
    ("XM1 IN IN VDD VDD p m=2 m=2\nXM2 OUT IN VDD VDD p m=5\n", "2 m= parameters"),
    ("XM1 IN IN VDD VDD p\n+ m=2\nXM2 OUT IN VDD VDD p m=5\n", "continued lines"),
])
def test_unit_count_rewrite_fails_without_the_two_devices(devices, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.with_units(HEADER + devices + ".ends\n", (3, 10))


def test_ratio_runs_stop_on_a_netlist_without_the_two_devices(tmp_path):
    broken = tmp_path / "bias_mirror.spice"
    broken.write_text(HEADER + "XM1 IN IN VDD VDD sg13_lv_pmos w=8u l=1u ng=2 m=2\n.ends\n")
    with pytest.raises(bench.BenchError, match="exactly two"):
        bench.run_ratios(bench.load_corners(), bench.load_sizing(), broken, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_mismatch_samples_differ_and_repeat(mismatch):
    assert mismatch["samples"] == len(bench.SEEDS) == 40
    assert mismatch["sigma_ua"] > 0
    assert abs(mismatch["worst_ua"]) >= mismatch["sigma_ua"]


def test_mismatch_sigma_agrees_with_a_hand_estimate(rows, mismatch):
    sizing = bench.load_sizing()
    by_hand = hand_sigma_pc(by_name(rows)["gm_id"], sizing, bench.own_ratio(sizing), kit_mismatch())
    simulated = mismatch["sigma_ua"] / mismatch["ideal_ua"] * 100

    # A sigma from n samples lies within three of its standard errors, 1 / sqrt(2 (n - 1)), of the
    # true one, and that band must stay narrower than a factor of 2 either way.
    band = 3 / math.sqrt(2 * (mismatch["samples"] - 1))
    assert band < 0.5
    assert 1 - band < simulated / by_hand < 1 + band


def test_mismatch_run_on_nominal_models_fails(netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "MISMATCH_LIBRARY", "mos_tt")
    with pytest.raises(bench.BenchError, match="no mismatch was drawn"):
        bench.run_mismatch(bench.load_corners(), bench.load_sizing(), netlist, tmp_path, seeds=(1, 2, 3))


def test_mismatch_run_without_its_seeds_fails(netlist, tmp_path, monkeypatch):
    unseeded = bench.conditions

    def conditions(*args, **options):
        return "\n".join(line for line in unseeded(*args, **options).splitlines()
                         if not line.startswith(".option seed"))

    monkeypatch.setattr(bench, "conditions", conditions)
    with pytest.raises(bench.BenchError, match="does not fix the draw"):
        bench.run_mismatch(bench.load_corners(), bench.load_sizing(), netlist, tmp_path, seeds=(1, 2, 3))


@pytest.mark.parametrize("seeds", [(), (1,), (1, 2, 1)])
def test_mismatch_run_needs_two_different_seeds(netlist, tmp_path, seeds):
    with pytest.raises(bench.BenchError, match="at least two and all different"):
        bench.run_mismatch(bench.load_corners(), bench.load_sizing(), netlist, tmp_path, seeds=seeds)


def test_spread_of_samples():
    found = bench.spread({1: 100.0, 2: 102.0, 3: 101.0, 4: 97.0}, 100.0)
    assert found["mean_ua"] == 100.0
    assert found["sigma_ua"] == pytest.approx(math.sqrt(14 / 3))
    assert (found["worst_seed"], found["worst_ua"]) == (4, -3.0)


@pytest.mark.parametrize("samples, seed, deviation", [
    ({1: 10.0, 2: 11.0, 3: 14.0}, 3, 2.3333),
    ({1: 14.0, 2: 11.0, 3: 10.0}, 1, 2.3333),
    ({1: 10.0, 2: 13.0, 3: 14.0}, 1, -2.3333),
    ({1: 14.0, 2: 13.0, 3: 10.0}, 3, -2.3333),
])
def test_spread_picks_the_largest_deviation_in_either_order(samples, seed, deviation):
    found = bench.spread(samples, 12.0)
    assert found["worst_seed"] == seed
    assert found["worst_ua"] == pytest.approx(deviation, abs=1e-4)


def test_spread_fails_when_every_sample_is_equal():
    with pytest.raises(bench.BenchError, match="no mismatch was drawn"):
        bench.spread(dict.fromkeys(range(1, 41), 167.03), 166.67)


def test_spread_takes_a_single_differing_sample():
    samples = dict.fromkeys(range(1, 41), 167.03)
    samples[40] = 167.031
    assert bench.spread(samples, 166.67)["sigma_ua"] > 0


@pytest.mark.parametrize("samples", [{}, {1: 167.03}])
def test_spread_fails_on_too_few_samples(samples):
    with pytest.raises(bench.BenchError, match="too few"):
        bench.spread(samples, 166.67)


def test_repeated_seed_must_give_the_same_current():
    bench.check_repeat(1, 167.215, 167.215)
    with pytest.raises(bench.BenchError, match="seed 1 gave 167.215 uA and then 167.216 uA"):
        bench.check_repeat(1, 167.215, 167.216)


@pytest.mark.parametrize("process, count", [("ss", 0), ("tt", 2)])
def test_mismatch_needs_exactly_one_typical_corner(process, count):
    corners = bench.load_corners()
    corners[1] = dict(corners[1], process=process)
    corners[0] = dict(corners[0], process=process)
    with pytest.raises(bench.BenchError, match=f"{count} corners have process tt"):
        bench.typical(corners)


def test_datasheet_holds_a_fresh_run(rows, ratios, mismatch):
    text = bench.DOC.read_text()
    committed = text[text.index(bench.BEGIN):text.index(bench.END) + len(bench.END)]
    results = {"rows": rows, "ratios": ratios, "mismatch": mismatch}
    assert committed == bench.generated(results, bench.load_sizing(), bench.NETLIST)


def test_parser_reads_the_results():
    assert bench.parse("noise\nresult iout_ua 124.8\nresult vin_v 0.577\nresult gm_id 8.39\n") == {
        "iout_ua": 124.8, "vin_v": 0.577, "gm_id": 8.39}


@pytest.mark.parametrize("text", [
    "",
    "result iout_ua 124.8\nresult vin_v 0.577\n",
    "result iout_ua 124.8\nresult vin_v 0.577\nresult gm_id\n",
    "result iout_ua 124.8\nresult vin_v\nresult gm_id 8.39\n",
    "result iout_ua 124.8\nresult vin_v abc\nresult gm_id 8.39\n",
    "result iout_ua 124.8\nresult vin_v nan\nresult gm_id 8.39\n",
    "result iout_ua 124.8\nresult vin_v 0.5\nresult vin_v 0.6\nresult gm_id 8.39\n",
    "result iout_ua 124.8\nresult vin_v 0.5\nresult gm_id 8.39\nresult nokit 1\n",
])
def test_parser_fails_on_garbled_or_missing_output(text):
    with pytest.raises(bench.BenchError):
        bench.parse(text)


def test_runner_fails_on_a_missing_netlist(tmp_path, capsys):
    assert bench.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path), "--no-doc"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_runner_fails_when_ngspice_fails(tmp_path, capsys):
    broken = tmp_path / "bias_mirror.spice"
    broken.write_text(".subckt nokit_mirror VDD IN OUT VSS\n.ends\n")
    assert bench.main(["--netlist", str(broken), "--out", str(tmp_path / "runs"), "--no-doc"]) == 1
    assert "ngspice exited" in capsys.readouterr().err


def test_datasheet_without_markers_is_refused(tmp_path):
    doc = tmp_path / "bias_mirror.rst"
    doc.write_text("Bias mirror\n===========\n")
    with pytest.raises(bench.BenchError, match="markers"):
        bench.write_doc(doc, "table")

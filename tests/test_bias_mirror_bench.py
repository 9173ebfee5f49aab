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


def test_typical_current_is_the_unit_ratio(rows):
    sizing = bench.load_sizing()
    typical = next(row for row in rows if row["name"] == "typical")
    by_hand = sizing["iref_ua"] * sizing["k"] / sizing["m"]
    assert typical["iout_ua"] == pytest.approx(by_hand, rel=0.03)
    assert abs(typical["error_pc"]) < 3


def test_datasheet_holds_a_fresh_run(rows):
    text = bench.DOC.read_text()
    committed = text[text.index(bench.BEGIN):text.index(bench.END) + len(bench.END)]
    assert committed == bench.generated(rows, bench.load_sizing(), bench.NETLIST)


def test_parser_reads_the_results():
    assert bench.parse("noise\nresult iout_ua 124.8\nresult vin_v 0.577\n") == {"iout_ua": 124.8, "vin_v": 0.577}


@pytest.mark.parametrize("text", [
    "",
    "result iout_ua 124.8\n",
    "result iout_ua 124.8\nresult vin_v\n",
    "result iout_ua 124.8\nresult vin_v abc\n",
    "result iout_ua 124.8\nresult vin_v nan\n",
    "result iout_ua 124.8\nresult vin_v 0.5\nresult vin_v 0.6\n",
    "result iout_ua 124.8\nresult vin_v 0.5\nresult nokit 1\n",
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

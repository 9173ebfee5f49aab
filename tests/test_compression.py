import json
import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from beamlay import compression, ngspice, rf
from beamlay.compression import CompressionError, PERIOD
from blocks.driver import netlist as schematic
from blocks.driver import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "compression"
CORNERS, _ = sizing.load_limits()


def jittered(stop, start=0.0, seed=1):
    """Times as a simulator might take them: steps of 5 to 10 ps from start to stop."""
    draw = random.Random(seed)
    times = [start]
    while times[-1] < stop:
        times.append(min(times[-1] + draw.uniform(5e-12, 10e-12), stop))
    return times


# powers

def test_the_available_power_of_the_small_signal_drive():
    # 20 mV open circuit into a matched 50 ohm load: (10 mV)^2 / 2 / 50 ohm = 1 uW
    assert compression.amplitude(-30) == pytest.approx(0.02, rel=1e-9)
    assert compression.available_dbm(0.02) == pytest.approx(-30, abs=1e-9)


def test_the_dft_power_of_a_sine_is_the_hand_calculation():
    # 0.5 V peak across 50 ohm is 0.25 / 100 W = 2.5 mW = 3.979 dBm; taken as RMS it would read 3 dB high
    times = jittered(12 * PERIOD)
    values = [0.5 * math.sin(2 * math.pi * rf.CARRIER * t + 0.3) + 0.2 for t in times]
    grid, samples = compression.uniform(times, values, 10, compression.STEP)
    power = compression.delivered_dbm(rf.fundamental(grid, samples, rf.CARRIER, 10))
    assert power == pytest.approx(10 * math.log10(2.5), abs=0.005)


# the 1 dB point

def piecewise(pin):
    """12 dB up to -8 dBm, then falling 0.4 dB a dB, so 1 dB down at -5.5 dBm in."""
    return 12 - max(0.0, 0.4 * (pin + 8))


def smooth(pin, psat=3.0):
    """12 dB less 10 log(1 + P/Psat), 1 dB down where P/Psat = 10^0.1 - 1."""
    return 12 - 10 * math.log10(1 + 10 ** ((pin - psat) / 10))


@pytest.mark.parametrize("order", [1, -1])
def test_the_one_db_point_of_a_piecewise_curve(order):
    drives = [(pin, piecewise(pin)) for pin in (-7.0, -6.0, -5.0, -4.0)][::order]
    pin, index = compression.one_db_point(drives, 12.0)
    assert pin == pytest.approx(-5.5, abs=1e-9)
    assert drives[index][0] == -5.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_one_db_point_of_a_smooth_curve(order):
    exact = 3.0 + 10 * math.log10(10 ** 0.1 - 1)
    drives = [(exact + offset, smooth(exact + offset)) for offset in (-0.75, -0.25, 0.25, 0.75)][::order]
    pin, index = compression.one_db_point(drives, 12.0)
    assert pin == pytest.approx(exact, abs=0.01)
    assert drives[index][0] == pytest.approx(exact + 0.25)


def test_a_drive_compressed_by_exactly_one_db_is_the_point():
    assert compression.one_db_point([(-7.0, 11.5), (-6.0, 11.0)], 12.0) == (pytest.approx(-6.0), 1)


def test_drives_just_short_of_one_db_never_compress():
    with pytest.raises(CompressionError, match="never compress by 1 dB up to -6.00 dBm"):
        compression.one_db_point([(-7.0, 11.5), (-6.0, 11.001)], 12.0)


def test_a_lowest_drive_already_compressed_fails():
    with pytest.raises(CompressionError, match="already compressed"):
        compression.one_db_point([(-7.0, 10.9), (-6.0, 10.5)], 12.0)


def test_two_drives_at_one_power_fail():
    with pytest.raises(CompressionError, match="same input power"):
        compression.one_db_point([(-7.0, 11.5), (-7.0, 10.5)], 12.0)


def test_sides_count_the_drives_under_and_over_the_point():
    assert compression.sides([(-7.0, 11.5), (-6.0, 11.0), (-5.0, 10.5)], 12.0) == (1, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_is_the_largest_vds_in_both_orders(order):
    peaks = dict(list({"m1": 0.86, "m2": 1.11}.items())[::order])
    assert compression.worst_device(peaks) == ("m2", 1.11)


def test_pae_against_a_hand_calculation():
    # 10 mW out for 1 mW in, from 36 mW of DC
    assert compression.pae_pct(0.0, 10.0, 36.0) == pytest.approx(25.0)


# held drives from tables

def held_table(amplitude=0.5, growth=0.0, stop=40e-9):
    """A held drive's table over its last 11 periods: OUT a sine, 10 mA from the choke, 0.5 mA at the
    VDD pin, and two devices."""
    times = jittered(stop, stop - 11 * PERIOD)
    names = ["time", "port_v", "i_choke", "i_vdd", "vds_m1", "vds_m2"]
    rows = []
    for t in times:
        wave = math.sin(2 * math.pi * rf.CARRIER * t)
        grown = amplitude * (1 + growth * (t - times[0]) / (times[-1] - times[0]))
        rows.append([t, grown * wave, 10e-3 + 5e-3 * wave, 0.5e-3, 0.5 + 0.3 * wave, 0.7 - 0.45 * wave])
    return names, rows


def test_a_held_table_gives_its_figures():
    held = compression.held_figures(*held_table(), dbm=-3.0)
    assert held["pout_dbm"] == pytest.approx(10 * math.log10(2.5), abs=0.005)
    assert held["gain_db"] == pytest.approx(held["pout_dbm"] + 3.0)
    assert held["choke_ma"] == pytest.approx(10.0, abs=1e-3)
    assert held["pdc_mw"] == pytest.approx(1.2 * 10.5, abs=2e-3)
    assert held["vds_v"]["m1"] == pytest.approx(0.8, abs=1e-3)
    assert held["vds_v"]["m2"] == pytest.approx(1.15, abs=1e-3)


def test_a_held_drive_that_has_not_settled_fails():
    # 0.65 % over the last eleven periods is 0.0102 dB between the last two and the two before
    with pytest.raises(CompressionError, match=r"not settled.* by 0.0102 dB"):
        compression.held_figures(*held_table(growth=0.0065), dbm=-3.0)


def test_a_held_drive_just_settled_passes():
    # 0.6 %, 0.0094 dB
    compression.held_figures(*held_table(growth=0.006), dbm=-3.0)


def test_a_held_table_without_a_column_fails():
    names, rows = held_table()
    with pytest.raises(CompressionError, match="no column i_vdd"):
        compression.held_figures(names[:3] + ["other"] + names[4:], rows, dbm=-3.0)


@pytest.mark.parametrize("case, message", [("missing", "no such file"), ("empty", "empty"),
                                           ("garbled", "cannot parse"), ("short", "short of")])
def test_a_bad_waveform_file_fails(case, message):
    with pytest.raises(CompressionError, match=message):
        compression.read_wave(CASES / case, 40e-9)


def test_a_waveform_too_short_for_its_periods_fails():
    names, rows = held_table()
    with pytest.raises(CompressionError, match="does not cover"):
        compression.held_figures(names, rows[len(rows) // 2:], dbm=-3.0)


# the stepped sweep from a table

def test_the_sweep_reads_the_gain_of_each_level():
    levels = [-20.0, -10.0, -5.0]
    points, stop = compression.sweep_levels(levels)
    times = jittered(stop)
    level = [next(value for start, value in reversed(points) if start <= t) for t in times]
    out = [a * math.sin(2 * math.pi * rf.CARRIER * t) for a, t in zip(level, times)]
    small, drives = compression.sweep_gains(times, level, out, levels)
    # the load holds the source's open-circuit voltage, twice that of a matched through, 6.02 dB
    assert small == pytest.approx(20 * math.log10(2), abs=0.01)
    assert [pin for pin, _ in drives] == levels
    assert all(gain == pytest.approx(small, abs=0.01) for _, gain in drives)


# decks

def test_a_deck_without_the_fixture_fails(tmp_path):
    template = tmp_path / "bench.spice"
    template.write_text("* title\nXDUT IN OUT VDD IREF 0 driver\n")
    with pytest.raises(CompressionError, match="does not include the fixture"):
        compression.deck(template, "header", "netlist")


def test_a_deck_with_a_field_left_empty_fails():
    with pytest.raises(CompressionError, match="no value for the field 'drive'"):
        compression.deck(compression.HELD_DECK, "header", "netlist", reltol=1e-5, step=1e-11, stop=4e-8, start=3e-8)


# the command

def command(tmp_path, header, netlist):
    environment = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
                   "PYTHONPATH": str(ROOT), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}
    return subprocess.run([sys.executable, "-m", "beamlay.compression"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_the_command_fails_without_its_header(tmp_path):
    done = command(tmp_path, tmp_path / "missing.spice", tmp_path / "missing.spice")
    assert done.returncode == 1 and "SIGNOFF_HEADER" in done.stderr and "=" not in done.stdout


def test_the_command_fails_without_a_figure_when_ngspice_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(sizing.header(CORNERS["typical"]) + ".param vdd=1.2\n")
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(".subckt driver IN OUT VDD IREF VSS\nXM1 OUT IN VSS VSS no_such_model w=1u l=1u\n.ends\n")
    done = command(tmp_path / "run", header, netlist)
    assert done.returncode == 1 and "error" in done.stderr and " = " not in done.stdout


# one held drive of the driver, against the quiescent bench and a hand calculation

@pytest.fixture
def fixture_values(tmp_path, monkeypatch):
    values = tmp_path / "driver_fixture.spice"
    values.write_text(schematic.fixture_parameters(json.loads(sizing.SIZING.read_text())["fixture"]))
    monkeypatch.setattr(compression, "FIXTURE_VALUES", values)
    header = tmp_path / "header.spice"
    header.write_text(sizing.header(CORNERS["typical"]) + ".param vdd=1.2\n")
    return header


def test_a_held_drive_of_the_driver_against_its_operating_point_and_a_hand_calculation(driver_netlist, fixture_values, tmp_path):
    quiet = compression.held(tmp_path / "small", fixture_values, driver_netlist, -30.0)
    deck = sizing.bench_deck(CORNERS["typical"], driver_netlist, ROOT / "benches" / "quiescent.spice",
                             tmp_path / "op", json.loads(sizing.SIZING.read_text())["fixture"])
    results, _ = sizing.simulate(tmp_path / "op", deck.replace("echo iq_ma = $&iq_ma", "echo result iq_ma $&iq_ma")
                                 .replace("echo mid_v = $&mid_v", "echo result mid_v $&mid_v"), ["iq_ma", "mid_v"])

    # at -30 dBm the supplies draw the quiescent current, and M1's Vds peaks a few mV over the middle node
    assert quiet["choke_ma"] + quiet["vdd_ma"] == pytest.approx(results["iq_ma"], rel=0.01)
    assert quiet["vds_v"]["m1"] == pytest.approx(results["mid_v"], abs=0.02)
    assert quiet["vds_v"]["m2"] == pytest.approx(1.2 - results["mid_v"], abs=0.05)

    held = compression.held(tmp_path / "held", fixture_values, driver_netlist, -5.0)
    hand = 100 * (10 ** (held["pout_dbm"] / 10) - 10 ** (-5.0 / 10)) / (1.2 * (held["choke_ma"] + held["vdd_ma"]))
    assert compression.pae_pct(held["pin_dbm"], held["pout_dbm"], held["pdc_mw"]) == pytest.approx(hand, rel=1e-6)
    assert 15 < hand < 40


@pytest.mark.parametrize("text, step", [("1", 10e-12), ("2", 5e-12), ("2.0", 5e-12)])
def test_refine_divides_the_step_and_the_tolerance(monkeypatch, text, step):
    monkeypatch.setenv("SIGNOFF_REFINE", text)
    assert compression.refined(10e-12, 1e-4) == (pytest.approx(step), pytest.approx(1e-4 * step / 10e-12))


@pytest.mark.parametrize("text, message", [("fine", "not a number"), ("0.5", "outside 1 to 10"),
                                           ("1.23", "does not divide the period")])
def test_a_bad_refine_fails(monkeypatch, text, message):
    monkeypatch.setenv("SIGNOFF_REFINE", text)
    with pytest.raises(CompressionError, match=message):
        compression.refined(10e-12, 1e-4)


# held drives placed around the sweep's point

def placed(monkeypatch, gain, sweep=-6.0):
    """compression() with the sweep at sweep dBm and each held drive's gain from gain(dBm)."""
    monkeypatch.setattr(compression, "locate", lambda *arguments: (sweep, sweep + 11.0))
    drives = []

    def fake(folder, header, netlist, dbm, reltol, step):
        drives.append(dbm)
        return {"pin_dbm": dbm, "pout_dbm": dbm + gain(dbm), "gain_db": gain(dbm), "choke_ma": 15.0,
                "vdd_ma": 0.2, "pdc_mw": 18.24, "vds_v": {"m1": 0.8, "m2": 1.0 + 0.01 * dbm}}

    monkeypatch.setattr(compression, "held", fake)
    return compression.compression("unused", "header", "netlist", report=lambda text: None), drives


def test_the_held_drives_are_placed_around_the_sweep(monkeypatch):
    figures, drives = placed(monkeypatch, piecewise, sweep=-5.7)
    assert drives == [-30.0] + [pytest.approx(-5.7 + offset) for offset in compression.OFFSETS_DB]
    assert figures["p1db_in_dbm"] == pytest.approx(-5.5)
    assert figures["p1db_dbm"] == pytest.approx(-5.5 + 12 - 1)
    # Vds and PAE at -5.2 dBm, the first drive over the point
    assert figures["vds_max_v"] == pytest.approx(1.0 - 0.052)
    assert figures["pae_pin_dbm"] == pytest.approx(-5.2)


def test_drives_are_added_on_a_side_short_of_two(monkeypatch):
    # the sweep reads 1 dB high, so all four drives lie at or over the point and three go under them
    figures, drives = placed(monkeypatch, piecewise, sweep=-4.5)
    assert drives[5:] == [pytest.approx(-5.5), pytest.approx(-6.0), pytest.approx(-6.5)]
    assert figures["p1db_in_dbm"] == pytest.approx(-5.5)


def test_drives_that_never_reach_two_on_a_side_fail(monkeypatch):
    # a gain that drops by 2 dB at -5.45 dBm, and a sweep 3.5 dB high, leave every drive over the point
    with pytest.raises(CompressionError, match="where two on each side are needed"):
        placed(monkeypatch, lambda dbm: 12.0 if dbm < -5.45 else 10.0, sweep=-2.0)


# one held drive's peak Vds against a second simulation of its own (DR42)

# devices of the held bench by the names of its vds_ figures, as instance paths of the driver's netlist
DEVICES = {"m1": ["XM1"], "m2": ["XM2"], "m1r": ["XM1R"], "m2r": ["XM2R"], "mp1": ["XMIR", "XM1"],
           "mp2": ["XMIR", "XM2"]}
# the driver's ports as the benches connect XDUT
PORTS = {"IN": "in", "OUT": "out", "VDD": "vdd", "IREF": "iref", "VSS": "0"}
SECOND = CASES / "held_vds.spice"


def subcircuits(text):
    """{name: (ports, {instance: nodes})} of a netlist."""
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], {})
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current:
            found[current][1][words[0]] = [word for word in words[1:] if "=" not in word]
    return found


def drain_and_source(netlist, path):
    """The bench's names of a device's drain and source nodes, from the netlist itself."""
    cells = subcircuits(netlist)
    cell, names = "driver", {port: PORTS[port] for port in cells["driver"][0]}
    for instance in path[:-1]:
        nodes = cells[cell][1][instance]
        inner = nodes[-1]
        names = {port: names.get(node, f"xdut.{node.lower()}") for port, node in zip(cells[inner][0], nodes)}
        cell = inner
    drain, _, source = cells[cell][1][path[-1]][:3]
    return tuple(names.get(node, f"xdut.{node.lower()}") for node in (drain, source))


def second_peaks(folder, header, netlist, dbm):
    """Each device's peak |Vds| over the held bench's window, from the .meas lines of SECOND."""
    fixture = folder / "fixture.spice"
    fixture.parent.mkdir(parents=True, exist_ok=True)
    fixture.write_text(compression.FIXTURE.read_text().replace("$ROOT/build/netlists/driver_fixture.spice",
                                                                str(compression.FIXTURE_VALUES)))
    text = SECOND.read_text().format(header=header, netlist=netlist, fixture=fixture,
                                     drive=f"{compression.amplitude(dbm):.9g}")
    output = ngspice.run(folder, "second.spice", text)
    found = {}
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0].endswith(("_max", "_min")):
            found[words[0]] = float(words[2])
    peaks = {}
    for device in DEVICES:
        missing = [f"{device}_{end}" for end in ("max", "min") if f"{device}_{end}" not in found]
        assert not missing, f"the second deck printed no {missing}"
        peaks[device] = max(abs(found[f"{device}_max"]), abs(found[f"{device}_min"]))
    return peaks


def test_the_second_deck_reads_each_device_at_its_drain_and_source(driver_netlist):
    text = SECOND.read_text().lower()
    netlist = Path(driver_netlist).read_text()
    for device, path in DEVICES.items():
        drain, source = drain_and_source(netlist, path)
        probe = f"v({drain})" if source == "0" else f"par('v({drain})-v({source})')"
        assert f".meas tran {device}_max max {probe} " in text, device


def test_each_peak_vds_of_a_held_drive_is_that_of_a_second_simulation(driver_netlist, fixture_values, tmp_path):
    # near the 1 dB point at typical, where a read of the port in place of OUT put M2 0.04 to 0.07 V low
    bench = compression.held(tmp_path / "bench", fixture_values, driver_netlist, -3.4)["vds_v"]
    second = second_peaks(tmp_path / "second", fixture_values, driver_netlist, -3.4)
    assert sorted(bench) == sorted(second)
    assert {device: round(abs(bench[device] - second[device]), 4) for device in bench
            if abs(bench[device] - second[device]) > 0.005} == {}


def test_a_bench_that_reads_the_port_for_the_drain_misses_the_second_simulation(driver_netlist, fixture_values,
                                                                                tmp_path, monkeypatch):
    copy = tmp_path / "held.spice"
    done = subprocess.run(["patch", "-s", "-o", str(copy), str(compression.HELD_DECK),
                           str(CASES / "port_for_drain.patch")], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(compression, "HELD_DECK", copy)
    bench = compression.held(tmp_path / "bench", fixture_values, driver_netlist, -3.4)["vds_v"]
    second = second_peaks(tmp_path / "second", fixture_values, driver_netlist, -3.4)
    assert abs(bench["m2"] - second["m2"]) > 0.005
    assert abs(bench["m1"] - second["m1"]) < 0.005

import cmath
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from beamlay import rf
from blocks.driver import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rf"
CORNERS, _ = sizing.load_limits()


def write_sp(path, points, ports=(1, 2)):
    """A wrdata table of .sp as ngspice writes it, from (frequency, (S11, S21, S12, S22)) rows."""
    one, two = ports
    names = [f"s_{one}_{one}", f"s_{two}_{one}", f"s_{one}_{two}", f"s_{two}_{two}"]
    lines = [" frequency " + " ".join(f"{name} {name}" for name in names)]
    for frequency, s in points:
        lines.append(f" {frequency:.10e} " + " ".join(f"{value.real:.10e} {value.imag:.10e}" for value in s))
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def symmetric(transfer, reflection=0.0):
    """S with both reflections equal and both transfers equal."""
    return (complex(reflection), complex(transfer), complex(transfer), complex(reflection))


def symmetric_k(transfer, reflection=0.0):
    """k of symmetric() in closed form, (1 - 2 r^2 + (r^2 - t^2)^2) / 2 t^2."""
    return (1 - 2 * reflection ** 2 + (reflection ** 2 - transfer ** 2) ** 2) / (2 * transfer ** 2)


def fet(frequency, loading=0.0):
    """S of a common-source FET (gm 40 mS, Cgs 300 fF, Cgd 60 fF, gds 2 mS), with loading siemens across
    its input and twice that across its output, from its Y matrix by scikit-rf."""
    omega = 2 * math.pi * frequency
    cgd = 60e-15
    y = np.array([[[loading + 1j * omega * (300e-15 + cgd), -1j * omega * cgd],
                   [40e-3 - 1j * omega * cgd, 2e-3 + 2 * loading + 1j * omega * cgd]]])
    s = skrf.network.y2s(y, z0=50)[0]
    return (s[0, 0], s[1, 0], s[0, 1], s[1, 1])


# k and |delta| against scikit-rf

@pytest.mark.parametrize("loading, stable", [(0.0, False), (10e-3, True)])
def test_k_and_delta_agree_with_scikit_rf(tmp_path, loading, stable):
    frequencies = [0.5e9, 2.5e9, 8e9]
    points = rf.read_sp(write_sp(tmp_path / "fet", [(f, fet(f, loading)) for f in frequencies]))
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"),
                           s=[[[s[0], s[2]], [s[1], s[3]]] for _, s in points], z0=50)
    ks, deltas = zip(*(rf.rollet(s) for _, s in points))
    assert ks == pytest.approx(list(network.stability), rel=1e-6)
    assert deltas == pytest.approx(list(np.abs(np.linalg.det(network.s))), rel=1e-6)
    assert (min(ks) > 1) == stable


def test_k_just_under_one_is_reported():
    # S11 = S22 = 0 and S12 = S21 = t give k = (1 + t^4) / 2 t^2, which is 1 at t = 1 and under it
    # only with gain; a reflection of 0.5 gives k = 0.999 near t = 0.72
    low, high = 0.5, 1.0
    for _ in range(60):
        middle = (low + high) / 2
        k, _ = rf.rollet(symmetric(middle, 0.5))
        low, high = (middle, high) if k > 0.999 else (low, middle)
    points = [(1e9, symmetric(0.3, 0.5)), (2e9, symmetric(high, 0.5))]
    k, at = rf.k_min(points, (1e9, 2e9))
    assert k == pytest.approx(0.999, abs=1e-6)
    assert k < 1 and at == 2e9


def test_delta_just_over_one_is_reported():
    reflection = math.sqrt(0.991)
    s = (complex(reflection), 0.1j, 0.1j, complex(reflection))
    points = [(1e9, symmetric(0.1, 0.2)), (2e9, s)]
    delta, at = rf.delta_max(points, (1e9, 2e9))
    assert delta == pytest.approx(1.001, abs=1e-9)
    assert delta > 1 and at == 2e9


# every worst in both orders

@pytest.mark.parametrize("order", [1, -1])
def test_k_min_takes_the_lower_in_both_orders(order):
    weak, strong = symmetric(0.9), symmetric(0.5)
    points = list(zip([1e9, 2e9], [weak, strong][::order]))
    k, at = rf.k_min(points, (1e9, 2e9))
    assert k == pytest.approx(symmetric_k(0.9))
    assert at == (1e9 if order == 1 else 2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_delta_max_takes_the_greater_in_both_orders(order):
    points = list(zip([1e9, 2e9], [symmetric(0.9), symmetric(0.5)][::order]))
    delta, at = rf.delta_max(points, (1e9, 2e9))
    assert delta == pytest.approx(0.81)
    assert at == (1e9 if order == 1 else 2e9)


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_takes_the_greater_in_both_orders(order):
    points = list(zip([2.4e9, 2.6e9], [symmetric(0.5, 0.1), symmetric(0.5, 0.2)][::order]))
    s11, at = rf.s11_max_db(points)
    assert s11 == pytest.approx(20 * math.log10(0.2))
    assert at == (2.6e9 if order == 1 else 2.4e9)


def test_flatness_is_half_the_peak_to_peak():
    points = [(2.4e9, symmetric(2.0)), (2.5e9, symmetric(4.0)), (2.6e9, symmetric(3.0))]
    assert rf.flatness_db(points) == pytest.approx(20 * math.log10(2) / 2)


def test_gain_between_two_points_is_linear_in_db():
    points = [(2.4e9, symmetric(1.0)), (2.6e9, symmetric(10.0))]
    assert rf.gain_db(points) == pytest.approx(10.0)
    assert rf.gain_db(points, 2.4e9) == pytest.approx(0.0)


def planes(folder, cell_transfer, fixture_transfer, inductances=(0, 1)):
    for nh in inductances:
        for plane, transfer, ports in (("fixture", fixture_transfer, (1, 2)), ("cell", cell_transfer, (3, 4))):
            wide = [(10 ** (8 + index / 40), symmetric(transfer, 0.1)) for index in range(81)]
            band = [(2.4e9 + index * 1e7, symmetric(transfer, 0.1)) for index in range(21)]
            write_sp(folder / f"{plane}_wide_{nh:g}", wide, ports)
            write_sp(folder / f"{plane}_band_{nh:g}", band, ports)


@pytest.mark.parametrize("cell_transfer, fixture_transfer", [(0.9, 0.5), (0.5, 0.9)])
def test_k_and_delta_are_the_worse_plane_in_both_orders(tmp_path, cell_transfer, fixture_transfer):
    planes(tmp_path, cell_transfer, fixture_transfer)
    figures = rf.sp_figures(tmp_path, [0, 1], 0)
    assert figures["k_min"] == pytest.approx(symmetric_k(0.9, 0.1))
    assert figures["delta_max"] == pytest.approx(0.81 - 0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(fixture_transfer))


def test_k_is_the_worse_inductance(tmp_path):
    planes(tmp_path, 0.5, 0.5, (0,))
    planes(tmp_path, 0.9, 0.5, (1,))
    figures = rf.sp_figures(tmp_path, [0, 1], 0)
    assert figures["k_min_cell_1nh"] < figures["k_min_cell_0nh"]
    assert figures["k_min"] == figures["k_min_cell_1nh"]
    figures = rf.sp_figures(tmp_path, [0, 1], 1)
    assert figures["k_min"] == figures["k_min_cell_1nh"]


# bad input

def test_a_missing_file_fails(tmp_path):
    with pytest.raises(rf.RfError, match="no such file"):
        rf.read_sp(tmp_path / "absent")


def test_an_empty_file_fails(tmp_path):
    (tmp_path / "empty").write_text("")
    with pytest.raises(rf.RfError, match="empty"):
        rf.read_sp(tmp_path / "empty")
    (tmp_path / "header").write_text(" frequency s_1_1 s_1_1\n")
    with pytest.raises(rf.RfError, match="no data"):
        rf.read_sp(tmp_path / "header")


@pytest.mark.parametrize("line, message", [
    (" 2.5e9 0.1 0 0.2 0 0.01 0 0.3", "cannot parse|numbers under"),
    (" 2.5e9 0.1 0 0.2 0 0.01 0 0.3 zero", "cannot parse"),
    (" 2.5e9 0.1 0 nan 0 0.01 0 0.3 0", "not finite"),
    (" 2.5e9 0.1 0 inf 0 0.01 0 0.3 0", "not finite"),
])
def test_a_garbled_line_fails(tmp_path, line, message):
    path = write_sp(tmp_path / "table", [(2.4e9, symmetric(0.5))])
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(rf.RfError, match=message):
        rf.read_sp(path)


def test_a_garbled_header_fails(tmp_path):
    path = write_sp(tmp_path / "table", [(2.4e9, symmetric(0.5))])
    text = path.read_text()
    for header, message in ((" time s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2", "not frequency"),
                            (" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_3_3 s_3_3", "three|ports"),
                            (" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 v(out) v(out)", "not an S-parameter"),
                            (" frequency s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2 s_1_1", "pairs of columns")):
        path.write_text(header + "\n" + text.split("\n", 1)[1])
        with pytest.raises(rf.RfError, match=message):
            rf.read_sp(path)


def test_a_table_missing_a_parameter_fails(tmp_path):
    path = tmp_path / "table"
    path.write_text(" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_2_2 s_2_2\n 2.4e9 0.1 0 0.2 0 0.3 0\n")
    with pytest.raises(rf.RfError, match="no s_1_2"):
        rf.read_sp(path)


def test_a_frequency_column_that_does_not_rise_fails(tmp_path):
    path = write_sp(tmp_path / "table", [(2.6e9, symmetric(0.5)), (2.4e9, symmetric(0.5))])
    with pytest.raises(rf.RfError, match="does not rise"):
        rf.read_sp(path)


@pytest.mark.parametrize("figure", [rf.s11_max_db, rf.flatness_db, rf.gain_db, rf.k_min, rf.delta_max])
def test_a_grid_short_of_the_band_fails(figure):
    grids = {rf.k_min: (0.2e9, 0.1e9, 25), rf.delta_max: (0.2e9, 0.1e9, 25),     # 0.2 to 2.6 GHz
             rf.s11_max_db: (2.41e9, 1e7, 20), rf.flatness_db: (2.41e9, 1e7, 20),  # 2.41 to 2.6 GHz
             rf.gain_db: (2.51e9, 1e7, 10)}                                         # 2.51 to 2.6 GHz
    start, step, count = grids[figure]
    with pytest.raises(rf.RfError, match="does not cover"):
        figure([(start + index * step, symmetric(0.5, 0.1)) for index in range(count)])


def test_the_command_fails_without_a_figure(tmp_path):
    done = subprocess.run([sys.executable, "-m", "beamlay.rf", "sp", "--dir", str(tmp_path), "--nh", "0"],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 1
    assert "no such file" in done.stderr and " = " not in done.stdout


def test_the_command_prints_each_figure(tmp_path):
    planes(tmp_path, 0.9, 0.5)
    done = subprocess.run([sys.executable, "-m", "beamlay.rf", "sp", "--dir", str(tmp_path), "--nh", "0", "1"],
                          capture_output=True, text=True, cwd=ROOT, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    for name in ("gain_db", "s11_max_db", "k_min", "delta_max", "flatness_db"):
        assert math.isfinite(float(printed[name]))


# the fundamental of a transient

def sine(amplitude, phase, periods=12, per_period=400, frequency=rf.CARRIER, growth=0.0):
    step = 1 / (frequency * per_period)
    times = [index * step for index in range(periods * per_period + 1)]
    values = [0.3 + amplitude * (1 + growth * time * frequency) * math.cos(2 * math.pi * frequency * time + phase)
              + 0.1 * amplitude * math.cos(4 * math.pi * frequency * time) for time in times]
    return times, values


def test_the_fundamental_of_a_sine():
    times, values = sine(0.02, 0.7)
    assert rf.fundamental(times, values) == pytest.approx(cmath.rect(0.02, 0.7), rel=1e-9)


def test_a_waveform_that_still_grows_is_not_settled():
    times, values = sine(0.02, 0.7, growth=0.01)
    with pytest.raises(rf.RfError, match="not settled"):
        rf.settled_fundamental(times, values)
    times, values = sine(0.02, 0.7)
    assert abs(rf.settled_fundamental(times, values)) == pytest.approx(0.02)


def test_a_step_that_does_not_divide_the_period_fails():
    times = [index * 0.7e-12 for index in range(20000)]
    with pytest.raises(rf.RfError, match="does not divide"):
        rf.fundamental(times, [0.0] * len(times))


def test_a_nonuniform_step_fails():
    times, values = sine(0.02, 0.0)
    times[100] += 1e-13
    with pytest.raises(rf.RfError, match="uniform"):
        rf.fundamental(times, values)


def test_too_few_periods_fail():
    times, values = sine(0.02, 0.0, periods=5)
    with pytest.raises(rf.RfError, match="periods need"):
        rf.fundamental(times, values, periods=10)


# the benches

def run_bench(bench, folder, cell, corner="typical", extra=""):
    fixture = json.loads(sizing.SIZING.read_text())["fixture"]
    deck = sizing.bench_deck(CORNERS[corner], cell, ROOT / "benches" / bench, folder, fixture)
    if extra:
        deck = deck.replace("set wr_vecnames\n", "set wr_vecnames\n" + extra, 1)
    sizing.simulate(folder, deck)


def test_the_gain_of_the_sp_bench_is_the_ac_gain_of_the_same_deck(driver_netlist, tmp_path):
    ac = "ac lin 1 2.5g 2.5g\nlet source = v(rfin) - 50 * i(v.xfix.vport1)\nwrdata ac source v(rfout)\n"
    run_bench("sp.spice", tmp_path, driver_netlist, extra=ac)
    ac = rf.complex_columns(tmp_path / "ac", *rf.read_table(tmp_path / "ac"))
    by_ac = rf.transducer_gain_db(ac["source"][0], ac["v(rfout)"][0])
    band = rf.read_sp(tmp_path / "fixture_band_0")
    assert rf.gain_db(band) == pytest.approx(by_ac, abs=0.01)
    # a swapped port or a factor of 2 in power would be far outside that
    reverse = rf.db(next(s for f, s in band if abs(f / rf.CARRIER - 1) < 1e-9)[2])
    assert abs(reverse - by_ac) > 3 and 10 < by_ac < 16


def test_the_transient_gain_of_a_linear_two_port_is_the_hand_calculation(tmp_path):
    deck = (ROOT / "benches" / "smallsignal.spice").read_text().replace(
        ".include $ROOT/benches/fixture.spice", (CASES / "linear_fixture.spice").read_text())
    sizing.simulate(tmp_path, deck)
    figures = rf.smallsignal_figures(tmp_path, 10)
    assert figures["gain_tran_db"] == pytest.approx(20 * math.log10(5), abs=0.01)
    assert figures["gain_ac_db"] == pytest.approx(20 * math.log10(5), abs=1e-6)
    assert figures["drive_dbm"] == pytest.approx(-30, abs=0.01)


def test_smallsignal_tables_that_are_missing_or_short_fail(tmp_path):
    with pytest.raises(rf.RfError, match="no such file"):
        rf.smallsignal_figures(tmp_path, 10)
    (tmp_path / "ac").write_text(" frequency source source port_v port_v\n 2.5e9 1 0 2 0\n")
    times, values = sine(0.02, 0.0, periods=6)
    (tmp_path / "tran").write_text(" time source port_v\n" + "".join(f" {t:.10e} {v:.10e} {2 * v:.10e}\n"
                                                                   for t, v in zip(times, values)))
    with pytest.raises(rf.RfError, match="periods need"):
        rf.smallsignal_figures(tmp_path, 10)
    assert rf.smallsignal_figures(tmp_path, 4)["gain_error_db"] == pytest.approx(0.0, abs=1e-9)

import json
import math
from pathlib import Path

import pytest

from blocks.driver import netlist as schematic
from blocks.driver import sizing

CORNERS, ROWS = sizing.load_limits()


@pytest.fixture(scope="module")
def slow_stack(tmp_path_factory):
    return sizing.Stack(CORNERS["slow_hot"], 4.0, tmp_path_factory.mktemp("stack"))


# step 3

def test_load_line_matches_the_hand_calculation():
    # 5.5 dBm at the port is 3.548 mW, 3.981 mW into a network that loses 0.5 dB. At 0.8 V of swing
    # ROUT of 280 ohm takes 0.64 / 560 = 1.143 mW and a choke loss of 400 ohm 0.64 / 800 = 0.800 mW,
    # so the drain gives 5.924 mW and Ropt = 0.64 / (2 x 5.924 mW) = 54.02 ohm. R_net is what is
    # left of Ropt beside ROUT and the choke: 1 / (1/54.02 - 1/280 - 1/400) = 80.38 ohm. The
    # fundamental is 0.8 / 54.02 = 14.81 mA and the peak twice that.
    found = sizing.load_line(5.5, 0.8, 0.5, 280.0, 400.0)
    assert found["drain_mw"] == pytest.approx(5.924, rel=1e-3)
    assert found["r_opt"] == pytest.approx(54.02, rel=1e-3)
    assert found["r_net"] == pytest.approx(80.38, rel=1e-3)
    assert found["fundamental_ma"] == pytest.approx(14.81, rel=1e-3)
    assert found["peak_ma"] == pytest.approx(29.62, rel=1e-3)


def test_rout_and_the_choke_load_the_drain_beside_the_network():
    bare = sizing.load_line(5.5, 0.8, 0.5, math.inf, math.inf)
    loaded = sizing.load_line(5.5, 0.8, 0.5, 280.0, 400.0)
    assert bare["r_net"] == pytest.approx(bare["r_opt"])
    assert loaded["r_opt"] < bare["r_opt"]
    # the network alone takes the port's power at the same swing, so it sees the bare load line
    assert loaded["r_net"] == pytest.approx(bare["r_opt"])


def test_output_loss_of_the_series_capacitor():
    # 50 up to 83.3 ohm has a loaded Q of sqrt(83.3 / 50 - 1) = 0.8155, and a capacitor of Q = 5
    # adds 0.8155 / 5 of the port's resistance in series: 10 log(1.163) = 0.656 dB.
    assert sizing.output_loss_db(83.3) == pytest.approx(0.656, abs=0.002)
    assert sizing.output_loss_db(50.0) is None


# step 4 and the bad target

def test_a_p1db_target_of_20_dbm_fails_at_step_4(slow_stack):
    line = sizing.load_line(20.0, 0.8, 0.5, 280.0, 400.0)
    with pytest.raises(sizing.StepError, match="step 4: no width"):
        sizing.width_for(slow_stack, 0.8, line["fundamental_ma"], line["peak_ma"])


def test_the_script_exits_naming_the_step_for_a_20_dbm_target(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(sizing, "P1DB_MARGIN_DB", 16.0)
    out = tmp_path / "sizing.json"
    assert sizing.main(["--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert "step 4" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("arguments, option", [
    (["--target", "3.99"], "--target"),
    (["--target", "nan"], "--target"),
    (["--finger-width", "5"], "--finger-width"),
    (["--replica-fingers", "1"], "--replica-fingers"),
    (["--replica-fingers", "0"], "--replica-fingers"),
])
def test_the_script_refuses_an_option_out_of_range_naming_it(tmp_path, capsys, arguments, option):
    out = tmp_path / "sizing.json"
    assert sizing.main([*arguments, "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert f"sizing: {option} " in capsys.readouterr().err
    assert not out.exists()
    assert not (tmp_path / "runs").exists()


def test_options_just_inside_their_range_pass():
    least = ROWS["p1db"]["min"]
    sizing.check_options(ROWS, least, 1.0, 2)
    sizing.check_options(ROWS, None, None, 2)
    with pytest.raises(sizing.SizingError, match="--target"):
        sizing.check_options(ROWS, least - 0.01, None, 2)


def test_a_garbled_option_fails():
    with pytest.raises(SystemExit):
        sizing.main(["--replica-fingers", "two"])


@pytest.mark.parametrize("text", [None, "[[corner]\n", "[[corner]]\nname = \"typical\"\n"])
def test_missing_or_garbled_limits_fail(tmp_path, text):
    path = tmp_path / "driver.limits.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sizing.SizingError, match=str(path)):
        sizing.load_limits(path)


def test_width_grows_with_the_peak_current(slow_stack):
    narrow = sizing.width_for(slow_stack, 0.8, 10.0, 20.0)["width_um"]
    wide = sizing.width_for(slow_stack, 0.8, 15.0, 30.0)["width_um"]
    assert narrow < wide


# step 5: capacitance from .ac, against the charge of a slow ramp

def ramp_deck(corner, gate_v, drain_v, width, nf):
    return "\n".join([
        sizing.header(corner),
        f"XM1 d g 0 0 sg13_lv_nmos w={width:g}u l={sizing.LENGTH:g}u ng={nf} m=1",
        f"VG g 0 pwl(0 {gate_v - 0.005} 1n {gate_v - 0.005} 3n {gate_v + 0.005} 4n {gate_v + 0.005})",
        f"VD d 0 {drain_v}",
        ".control", "set num_threads=1", "tran 1p 4n",
        # over the middle of the ramp the gate current is Cgg dV/dt, with dV/dt = 5 mV per ns
        "meas tran current avg i(vg) from=1.5n to=2.5n",
        sizing.result("cgg_ff_um", f"-current / 5e6 / {width:g} * 1e15"),
        ".endc", ".end", ""])


def test_gate_capacitance_from_ac_agrees_with_the_charge_of_a_ramp(tmp_path):
    corner = CORNERS["typical"]
    gate_v, drain_v, wf = 0.55, 0.6, 4.0
    small = sizing.unit_admittances(corner, wf, gate_v, drain_v, tmp_path / "ac")["cgg_ff_um"]
    width = wf * sizing.REPLICA_FINGERS
    charged, _ = sizing.simulate(tmp_path / "ramp", ramp_deck(corner, gate_v, drain_v, width, sizing.REPLICA_FINGERS),
                                 ["cgg_ff_um"])
    # per um of gate width, about 1.4 fF here; the operating-point printout gave a fifth of it (DR11)
    assert small == pytest.approx(charged["cgg_ff_um"], rel=0.05)
    assert 0.5 < small < 5


def test_fingers_stay_within_the_model():
    assert sizing.fingers(576, 6.0) == (48, 2)
    assert sizing.fingers(576, 1.0) == (64, 9)
    assert sizing.fingers(64 * 4, 4.0) == (64, 1)
    assert sizing.fingers(64 * 4 + 1, 4.0) == (33, 2)


def test_a_forced_finger_width_is_taken_whatever_its_corner_or_refused():
    unit = {"cgg_ff_um": 1.5, "cgd_ff_um": 0.4, "gm_ms_um": 0.2, "gds_ms_um": 0.01}
    widest, _ = sizing.finger_choice(540, unit, 25.0)
    assert widest["wf"] == 6.0
    narrow, _ = sizing.finger_choice(540, unit, 25.0, forced=1.0)
    assert (narrow["wf"], narrow["nf"], narrow["n"]) == (1.0, 60, 9)
    with pytest.raises(sizing.StepError, match="step 5: a finger width of 8 um is refused"):
        sizing.finger_choice(540, unit, 25.0, forced=8.0)
    with pytest.raises(sizing.StepError, match="step 5: a finger width of 5 um is not one of"):
        sizing.finger_choice(540, unit, 25.0, forced=5.0)


def test_default_target_is_the_row_and_the_margin():
    assert sizing.default_target(ROWS) == ROWS["p1db"]["min"] + sizing.P1DB_MARGIN_DB


def test_a_stack_past_the_model_fails_at_step_5():
    with pytest.raises(sizing.StepError, match="step 5: nf = 65"):
        sizing.check_stack({"wf": 4.0, "nf": 65, "n": 1})
    with pytest.raises(sizing.StepError, match="step 5: the stack cannot be drawn.*wf"):
        sizing.check_stack({"wf": 0.1, "nf": 4, "n": 1})


def test_a_resistor_under_its_minimum_length_fails_at_step_6():
    resistors = {"RSTAB": {"w": 1.0, "l": 0.495}}
    capacitors = {"CSTAB": {"w": 36.46, "l": 36.46}}
    with pytest.raises(sizing.StepError, match="step 6: .*l = 0.495"):
        sizing.check_drawn(resistors, capacitors)
    sizing.check_drawn({"RSTAB": {"w": 1.0, "l": 0.5}}, capacitors)


def test_a_resistor_that_cannot_be_drawn_is_named():
    with pytest.raises(sizing.StepError, match="step 6: RB cannot be drawn: l = 0.35 um is outside its range of 0.5"):
        sizing.check_drawn({"RB": {"w": 1.0, "l": 0.35}}, {})
    with pytest.raises(sizing.StepError, match="step 6: CG cannot be drawn: w x l"):
        sizing.check_drawn({}, {"CG": {"w": 200.0, "l": 200.0}})


def replica_of(wf, fingers):
    return {"kind": "nmos", "wf": wf, "nf": fingers, "n": 1, "l1": sizing.LENGTH, "l2": sizing.LENGTH}


@pytest.mark.parametrize("fingers", [2, 4, 64])
def test_an_even_replica_is_drawn(fingers):
    sizing.check_replica(replica_of(4.0, fingers))


@pytest.mark.parametrize("fingers, message", [
    (3, "dummies need an even nf"),
    (1, "dummies need an even nf"),
    (66, "nf = 66"),
])
def test_a_replica_the_layout_cannot_draw_is_refused_with_the_primitive_reason(fingers, message):
    with pytest.raises(sizing.StepError, match=f"step 6: a replica of {fingers} fingers cannot be drawn: {message}"):
        sizing.check_replica(replica_of(4.0, fingers))


def test_the_script_refuses_an_odd_replica_with_the_primitive_reason(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert sizing.main(["--finger-width", "6", "--replica-fingers", "3", "--out", str(out),
                        "--runs", str(tmp_path / "runs")]) == 1
    error = capsys.readouterr().err
    assert "step 6: a replica of 3 fingers cannot be drawn: dummies need an even nf" in error
    assert not out.exists()


def committed_with_fingers(wf, nf, n, replica_fingers):
    sizes = schematic.load(sizing.SIZING)
    sizes["stack"].update(wf=wf, nf=nf, n=n)
    sizes["replica"].update(wf=wf, nf=replica_fingers)
    return sizes


def test_the_committed_driver_draws():
    sizing.check_layout(schematic.load(sizing.SIZING))


def test_a_driver_the_layout_cannot_draw_is_refused_with_its_reason():
    # half the stack's fingers put 1.14 mA of its 25 mA on each diffusion strip, which a drain strip cannot carry
    with pytest.raises(sizing.StepError, match="step 6: the layout cannot draw the driver.*diffusion strip"):
        sizing.check_layout(committed_with_fingers(6.0, 22, 2, 2))
    sizing.check_layout(committed_with_fingers(6.0, 45, 2, 2))


def test_narrow_fingers_draw():
    # a replica of 1 um fingers once left its source tie too short for a Via1
    sizing.check_layout(committed_with_fingers(1.0, 62, 10, 12))
    sizing.check_layout(committed_with_fingers(2.0, 58, 5, 6))


# step 6

@pytest.mark.parametrize("ratio, expected", [
    (10 / 3, (3, 10)),
    (3.0, (2, 6)),          # 1:3 has no common-centroid arrangement
    (2.0, (1, 2)),
    (1.63, (5, 8)),         # 2:3 and 4:7 lie 8 % off and 3:5 has no arrangement
])
def test_mirror_ratio(ratio, expected):
    assert sizing.mirror_ratio(ratio) == expected


def test_capacitor_side_gives_the_capacitance():
    side = sizing.capacitor_side(2.0)
    assert sizing.decap.capacitance(side, side) == pytest.approx(2000, rel=2e-3)


# step 7

# ngspice's pz reaches its iteration limit (201 trials) on the sizing at the 7 dBm target and prints no
# pole, while it found the poles of the sizing at 5.5 dBm; the .ac corner below stands in for it.
@pytest.mark.xfail(reason="listed miss: ngspice's pole-zero analysis gives up on the committed driver", strict=False)
def test_bias_pole_from_the_step_agrees_with_pole_zero(driver_netlist, tmp_path):
    corner = CORNERS["slow_hot"]
    stepped = sizing.step_pole(corner, driver_netlist, tmp_path / "step")
    analysed = sizing.pz_pole(corner, driver_netlist, tmp_path / "pz")
    assert stepped == pytest.approx(analysed, rel=0.05)
    assert stepped < sizing.POLE_LIMIT_NS


def gate_impedance_deck(corner, cell):
    """Impedance at the M1 gate from 1 MHz to 10 GHz, in the step deck's bias."""
    return "\n".join([
        sizing.header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
        f"VOUT OUT 0 {sizing.VDD}", f"VDD VDD 0 {sizing.VDD}", f"IREF IREF 0 {sizing.IREF_UA:g}u", "RIN IN 0 50",
        "IKICK 0 xdut.g1 dc 0 ac 1", ".control", "set num_threads=1", "set wr_singlescale", "ac dec 100 1e6 1e10",
        "let z = v(xdut.g1)", "wrdata z.txt real(z) imag(z)", "echo result done 1", ".endc", ".end", ""])


def test_bias_pole_from_the_step_agrees_with_the_gate_impedance(driver_netlist, tmp_path):
    """The slowest pole seen at the M1 gate sets where its impedance falls 3 dB under its low-frequency
    value, so 1 / (2 pi f) there is the step's time constant where that pole dominates."""
    corner = CORNERS["slow_hot"]
    stepped = sizing.step_pole(corner, driver_netlist, tmp_path / "step")
    _, tables = sizing.simulate(tmp_path / "ac", gate_impedance_deck(corner, driver_netlist), ["done"], ["z.txt"])
    rows = [(row[0], abs(complex(row[1], row[2]))) for row in tables["z.txt"]]
    corner_hz = next(frequency for frequency, z in rows if z < rows[0][1] / math.sqrt(2))
    assert stepped == pytest.approx(1e9 / (2 * math.pi * corner_hz), rel=0.05)
    assert stepped < sizing.POLE_LIMIT_NS


def test_least_rb_is_the_shortest_rppd(tmp_path):
    typical = CORNERS["typical"]
    least = sizing.least_rb(typical, tmp_path / "least")
    shortest = sizing.resistor_sizes(typical, {"RB": least}, {"RB": sizing.RESISTOR_WIDTH}, tmp_path / "at")
    sizing.check_drawn(shortest, {})
    under = sizing.resistor_sizes(typical, {"RB": least - 10}, {"RB": sizing.RESISTOR_WIDTH}, tmp_path / "under")
    with pytest.raises(sizing.StepError, match="RB cannot be drawn: l = .* is outside its range"):
        sizing.check_drawn(under, {})


@pytest.mark.parametrize("rb, pole, least, before, expected", [
    (1500, 4.75, 200, None, (1200, False)),
    (1500, 4.0, 200, None, (1500, False)),
    (1500, 4.75, 1300, None, (1300, False)),
    (1300, 4.6, 1300, (1500, 4.75), (1300, True)),
    (1200, 4.2, 200, (1500, 4.2), (1500, True)),
    (1200, 4.19, 200, (1500, 4.2), (1080, False)),
])
def test_lowered_follows_the_pole_down_to_the_least_rb(rb, pole, least, before, expected):
    assert sizing.lowered(rb, pole, least, before) == expected


def looped(monkeypatch, pole_of, least=200.0):
    """converge() on passes whose bias pole is pole_of(RB) and whose other sizes stay put, and the RB of
    every pass."""
    tried = []

    def one_pass(corners, rows, state, folder):
        tried.append(state["rb"])
        steps = {3: {"r_net": 70.0}, 4: {"width_um": 540.0, "gate_swing_v": 0.2},
                 5: {"chosen": {"wf": 6.0, "nf": 45, "n": 2, "width_um": 540.0}}, 6: {"m": 2, "k": 7},
                 7: {"pole_ns": pole_of(state["rb"]), "rb_ohm": state["rb"]}}
        return {"fixture": {"choke_nh": 5.2}}, steps

    monkeypatch.setattr(sizing, "corner_ratios", lambda corners, folder: {"typical": 1.0, "slow_hot": 1.1})
    monkeypatch.setattr(sizing, "least_rb", lambda corner, folder: least)
    monkeypatch.setattr(sizing, "one_pass", one_pass)
    monkeypatch.setattr(sizing, "check_layout", lambda sizes: None)
    return tried


def test_rb_falls_with_a_pole_that_follows_it(monkeypatch, tmp_path):
    tried = looped(monkeypatch, lambda rb: 4.75 * rb / 1500)
    _, steps = sizing.converge(CORNERS, ROWS, tmp_path)
    assert tried == [1500, 1200, 1200]
    assert steps[7]["rb_ohm"] == 1200 and steps[7]["pole_ns"] == pytest.approx(3.8)


def test_rb_goes_back_where_the_pole_rises_as_it_falls(monkeypatch, tmp_path):
    tried = looped(monkeypatch, lambda rb: 4.5 * 1500 / rb)
    _, steps = sizing.converge(CORNERS, ROWS, tmp_path)
    assert tried == [1500, 1260, 1500, 1500]
    assert steps[7]["rb_ohm"] == 1500 and steps[7]["pole_ns"] == pytest.approx(4.5)


@pytest.mark.parametrize("pole, rb", [(4.0, 1500), (4.01, 1500), (4.99, 1500)])
def test_a_pole_that_rb_cannot_move_stops_under_the_limit(monkeypatch, tmp_path, pole, rb):
    looped(monkeypatch, lambda _: pole)
    _, steps = sizing.converge(CORNERS, ROWS, tmp_path)
    assert steps[7]["rb_ohm"] == rb


def test_a_pole_that_rb_cannot_move_is_refused_at_the_limit(monkeypatch, tmp_path):
    tried = looped(monkeypatch, lambda _: 5.0)
    with pytest.raises(sizing.StepError, match="step 7: the slowest bias pole is 5.00 ns at slow_hot with RB 1500 "
                                               "ohm, not under the 5 ns limit, and a lower RB did not make it faster"):
        sizing.converge(CORNERS, ROWS, tmp_path)
    assert min(tried) == 1140


def test_a_rising_pole_is_refused_naming_its_value_and_rb(monkeypatch, tmp_path):
    looped(monkeypatch, lambda rb: 5.2 * 1500 / rb)
    with pytest.raises(sizing.StepError, match="bias pole is 5.20 ns at slow_hot with RB 1500 ohm"):
        sizing.converge(CORNERS, ROWS, tmp_path)


@pytest.mark.parametrize("start, accepted", [(4.8, True), (6.0, False)])
def test_rb_stops_at_the_least_that_rppd_draws(monkeypatch, tmp_path, start, accepted):
    tried = looped(monkeypatch, lambda rb: start * (rb / 1500) ** 0.1, least=1300.0)
    if accepted:
        _, steps = sizing.converge(CORNERS, ROWS, tmp_path)
        assert steps[7]["rb_ohm"] == 1300
    else:
        with pytest.raises(sizing.StepError, match="with RB 1300 ohm, not under the 5 ns limit, and rppd draws no "
                                                   "lower RB"):
            sizing.converge(CORNERS, ROWS, tmp_path)
    assert min(tried) == 1300


def test_the_loop_refuses_the_sizes_that_the_layout_cannot_draw(monkeypatch, tmp_path):
    looped(monkeypatch, lambda rb: 3.5)

    def refuse(sizes):
        raise sizing.StepError(6, "the layout cannot draw the driver at these sizes: no Via1 fits")

    monkeypatch.setattr(sizing, "check_layout", refuse)
    with pytest.raises(sizing.StepError, match="no Via1 fits"):
        sizing.converge(CORNERS, ROWS, tmp_path)


def test_committed_pole_is_under_the_target():
    sizes = json.loads(sizing.SIZING.read_text())
    assert sizes["figures"]["pole_ns"] <= sizing.POLE_TARGET_NS


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_pole_in_both_orders(order):
    found = [complex(-2e8, 0), complex(-5e8, 0), complex(-3e9, 1e9)][::order]
    assert sizing.slowest_pole_ns(found) == pytest.approx(5.0)


def test_a_pole_that_does_not_decay_fails():
    with pytest.raises(sizing.SizingError, match="does not decay"):
        sizing.slowest_pole_ns([complex(-2e8, 0), complex(1e6, 0)])


def test_pole_lines_are_parsed_or_refused():
    text = "pole(1) = -2.12622e+08,0.000000e+00\npole(2) = -3.09039e+09,1.388501e+09\n"
    assert sizing.poles(text) == [complex(-2.12622e8, 0), complex(-3.09039e9, 1.388501e9)]
    with pytest.raises(sizing.SizingError, match="no pole"):
        sizing.poles("No. of Data Rows : 1\n")
    with pytest.raises(sizing.SizingError, match="cannot parse"):
        sizing.poles("pole(1) = -2.1e+08x,0\n")


def test_decay_of_two_exponentials_is_the_slower():
    table = [[t * 1e-9, -1e-3 * math.exp(-t / 4.0) - 3e-3 * math.exp(-t / 1.0)] for t in
             [index * 0.1 for index in range(400)]]
    assert sizing.decay_ns(table, 20, 38) == pytest.approx(4.0, rel=1e-3)


def test_a_response_that_crosses_its_settled_value_fails():
    table = [[t * 1e-9, math.cos(t) * math.exp(-t / 4.0)] for t in [index * 0.1 for index in range(400)]]
    with pytest.raises(sizing.SizingError, match="crosses"):
        sizing.decay_ns(table, 20, 38)


# step 8

@pytest.mark.parametrize("order", [1, -1])
def test_input_design_takes_the_worst_frequency_in_both_orders(order):
    band = [(2.4e9, complex(16, -165)), (2.6e9, complex(16, -150))][::order]
    found = sizing.input_design(band)
    worst = max(sizing.input_reflection(z, f, found["shunt"], found["feed"]) for f, z in band)
    assert found["worst_db"] == pytest.approx(worst)
    assert found["worst_db"] < -15


def band_of(impedances, transfers):
    frequencies = [2.4e9 + 0.01e9 * index for index in range(len(impedances))]
    return list(zip(frequencies, impedances)), transfers


@pytest.mark.parametrize("order", [1, -1])
def test_input_design_takes_the_flattest_network_under_the_ceiling_in_both_orders(order):
    # a cell whose gain from IN falls 0.4 dB over the band, and whose input is a capacitor of 16 ohm loss
    impedances = [complex(16, -163 * 2.5 / (2.4 + 0.01 * index)) for index in range(21)]
    transfers = [10 ** ((1.5 - 0.02 * index) / 20) for index in range(21)]
    band, onward = band_of(impedances, transfers)
    band, onward = band[::order], onward[::order]
    found = sizing.input_design(band, onward, -15.0)
    worst = max(sizing.input_reflection(z, f, found["shunt"], found["feed"]) for f, z in band)
    gains = [sizing.input_gain_db(z, f, found["shunt"], found["feed"], a) for (f, z), a in zip(band, onward)]
    assert found["worst_db"] == pytest.approx(worst) and worst <= -15.0 + 1e-6
    assert found["flatness_db"] == pytest.approx((max(gains) - min(gains)) / 2)

    # the best match alone is less flat
    matched = sizing.input_design(band)
    assert matched["worst_db"] < found["worst_db"]
    flat = sizing.flatness([sizing.input_gain_db(z, f, matched["shunt"], matched["feed"], a)
                            for (f, z), a in zip(band, onward)])
    assert flat > found["flatness_db"] + 0.01


def test_input_gain_of_a_matched_network_is_the_transfer():
    # a 50 ohm input behind no network takes the whole available power: |S21| = 2 |V(IN)| |A| / 1 V = |A|
    gain = sizing.input_gain_db(complex(50, 0), 2.5e9, 1e-21, 1e-21, 10 ** (6 / 20))
    assert gain == pytest.approx(6.0, abs=0.01)


def test_predicted_flatness_agrees_with_the_sp_bench(driver_netlist, tmp_path):
    """The input network's |S21| from the impedance and transfer runs against the sp bench through the
    committed fixture at typical."""
    sizes = json.loads(sizing.SIZING.read_text())
    fixture, typical = sizes["fixture"], CORNERS["typical"]
    loaded = sizing.output_lines(fixture["choke_nh"] * 1e-9, fixture["blocking_pf"] * 1e-12)
    inward = sizing.impedances(typical, driver_netlist, loaded + ["LIN IN 0 1"], "IN", tmp_path / "z")
    onward = sizing.transfers(typical, driver_netlist, loaded, tmp_path / "a")
    gains = [sizing.input_gain_db(z, f, fixture["shunt_pf"] * 1e-12, fixture["feed_nh"] * 1e-9, a)
             for (f, z), (_, a) in zip(inward, onward)]
    _, gain, flat = sizing.fixture_sp(typical, driver_netlist, fixture, tmp_path / "sp")
    assert gains[10] == pytest.approx(gain, abs=0.02)
    assert sizing.flatness(gains) == pytest.approx(flat, abs=0.01)


def test_output_design_gives_r_net_at_out():
    admittance = complex(5.9e-3, 5.5e-3)
    found = sizing.output_design(admittance, 83.3)
    load = sizing.inductor(found["choke"]) + 1 / (1 / sizing.capacitor(found["blocking"]) + sizing.PORT)
    # the network's conductance is 1/R_net beside the choke's own loss, and no susceptance is left
    assert load.real - 1 / (sizing.Q * sizing.omega() * found["choke"]) == pytest.approx(1 / 83.3, rel=1e-6)
    assert load.imag + admittance.imag == pytest.approx(0, abs=1e-9)


def test_an_r_net_under_the_port_fails_at_step_8():
    with pytest.raises(sizing.StepError, match="step 8"):
        sizing.output_design(complex(5e-3, 5e-3), 45.0)


# ngspice and its output

def test_ngspice_errors_fail(tmp_path):
    with pytest.raises(sizing.SizingError, match="exited with"):
        sizing.simulate(tmp_path / "broken", "* broken\nXM1 a b nosuchmodel\n.control\nop\n.endc\n.end\n", ["x"])


def test_a_deck_that_prints_no_value_fails(tmp_path):
    deck = "* quiet\nR1 a 0 1k\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sizing.SizingError, match="no result for x"):
        sizing.simulate(tmp_path / "quiet", deck, ["x"])


@pytest.mark.parametrize("text, message", [
    ("result x 1.5\nresult x 2\n", "given twice"),
    ("result x nan\n", "is nan"),
    ("result x 1.5e\n", "cannot parse"),
    ("result x 1 2\n", "cannot parse"),
    ("", "no result"),
])
def test_garbled_results_fail(text, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse(text, ["x"])


def test_interpolation_outside_the_table_fails():
    assert sizing.interpolate([0, 1, 2], [0, 10, 20], 1.5) == 15
    with pytest.raises(sizing.SizingError, match="outside"):
        sizing.interpolate([0, 1, 2], [0, 10, 20], 2.5)


def test_tables_that_are_ragged_or_empty_fail(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2\n3\n")
    with pytest.raises(sizing.SizingError, match="ragged"):
        sizing.read_table(path)
    path.write_text("")
    with pytest.raises(sizing.SizingError, match="empty"):
        sizing.read_table(path)
    with pytest.raises(sizing.SizingError, match="no table"):
        sizing.read_table(tmp_path / "missing.txt")


# the committed file

def test_committed_sizing_names_its_generator_and_loads():
    sizes = schematic.load(sizing.SIZING)
    assert "blocks/driver/sizing.py" in sizes["generator"]
    assert set(sizes["figures"]["iq_ma"]) == {"typical", "slow_hot", "fast_cold"}
    assert max(sizes["figures"]["iq_ma"].values()) < ROWS["iq"]["max"] < min(sizes["figures"]["doubled_iq_ma"].values())


def test_only_refuses_a_name_that_was_not_asked_for():
    text = "result x 1\nresult nokit 2\n"
    assert sizing.parse(text, ["x"]) == {"x": 1.0, "nokit": 2.0}
    with pytest.raises(sizing.SizingError, match="cannot parse the result line 'result nokit 2'"):
        sizing.parse(text, ["x"], only=True)


# step 8 again, on another netlist of the driver

def test_step_8_on_the_schematic_gives_the_committed_match(tmp_path):
    sizes = schematic.load(sizing.SIZING)
    cell = sizing.netlist(sizes, tmp_path / "netlist")
    changed, found = sizing.rematched(sizes, cell, tmp_path / "match")
    assert changed == sizes
    assert found["s11_max_db"] == pytest.approx(sizes["figures"]["s11_max_db"], abs=1e-3)


def test_a_match_on_a_missing_netlist_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    assert sizing.main(["--match-on", str(tmp_path / "none.spice"), "--out", str(out),
                        "--runs", str(tmp_path / "runs")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert not out.exists()


def test_a_match_on_a_netlist_without_the_driver_fails_and_writes_nothing(tmp_path, capsys):
    cell = tmp_path / "other.spice"
    cell.write_text(".subckt other A B\nR1 A B 1k\n.ends other\n")
    out = tmp_path / "sizing.json"
    assert sizing.main(["--match-on", str(cell), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert not out.exists()

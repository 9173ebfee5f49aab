import json
import math

import pytest

from beamlay import compression, kick
from beamlay.compression import CompressionError, PERIOD, STEP

PER_PERIOD = round(PERIOD / STEP)


def wave(periods=13, subharmonic=0.0, drift=0.0, amplitude=0.3, offset=0.6):
    """A uniformly sampled drive with an optional subharmonic (relative amplitude) and a drift (volts
    a period)."""
    samples = []
    for index in range(periods * PER_PERIOD + 1):
        phase = 2 * math.pi * index / PER_PERIOD
        samples.append(offset + amplitude * (math.sin(phase) + 0.2 * math.sin(2 * phase + 1)
                                             + subharmonic * math.sin(phase / 2))
                       + drift * index / PER_PERIOD)
    return samples


# the period check

def test_a_clean_periodic_drive_passes():
    one, two = kick.period_check(wave(), PER_PERIOD)
    assert one < 1e-9 and two < 1e-9


def test_a_subharmonic_at_minus_60_dbc_fails_over_one_period_only():
    # a -60 dBc sine at half the frequency changes sign every period, 2e-3 of the carrier's swing
    one, two = kick.period_check(wave(subharmonic=1e-3), PER_PERIOD)
    half_swing = (max(wave()) - min(wave())) / 2
    assert one == pytest.approx(2e-3 * 0.3 / half_swing, rel=0.05)
    assert one > kick.PERIODIC
    assert two < 1e-6


def test_a_slow_drift_fails_and_doubles_over_two_periods():
    drifting = wave(drift=2e-3 * 0.3)
    one, two = kick.period_check(drifting, PER_PERIOD)
    last = drifting[-10 * PER_PERIOD - 1:]
    assert one == pytest.approx(2e-3 * 0.3 / ((max(last) - min(last)) / 2), rel=1e-6)
    assert one > kick.PERIODIC
    assert two == pytest.approx(2 * one, rel=1e-6)


def test_a_waveform_too_short_for_the_check_fails():
    with pytest.raises(CompressionError, match="do not hold 10 periods"):
        kick.period_check(wave(periods=11), PER_PERIOD)


def test_a_flat_waveform_fails():
    with pytest.raises(CompressionError, match="does not swing"):
        kick.period_check([0.5] * (13 * PER_PERIOD + 1), PER_PERIOD)


# the residual

def test_the_decay_ratio_of_an_exponential_is_its_hand_value():
    # a residual falling with a 4 ns time constant keeps exp(-20 / 4) of its start after 20 ns
    residual = [math.exp(-index * STEP / 4e-9) for index in range(round(22e-9 / STEP) + 1)]
    assert kick.decay_ratio(residual, STEP) == pytest.approx(math.exp(-5), rel=1e-9)


def test_the_decay_ratio_of_a_ringing_residual():
    # a 1 GHz ring under a 3 ns envelope peaks near 0.25 ns and again within a ring of 20 ns
    residual = [math.exp(-t / 3e-9) * math.sin(2 * math.pi * 1e9 * t)
                for t in (index * STEP for index in range(round(22e-9 / STEP) + 1))]
    hand = math.exp(-20.25e-9 / 3e-9) / math.exp(-0.25e-9 / 3e-9)
    assert kick.decay_ratio(residual, STEP) == pytest.approx(hand, rel=0.02)


def test_a_residual_short_of_the_late_window_fails():
    with pytest.raises(CompressionError, match="short of 22 ns"):
        kick.decay_ratio([1.0] * round(21e-9 / STEP), STEP)


def test_no_residual_fails():
    with pytest.raises(CompressionError, match="no residual"):
        kick.decay_ratio([0.0] * round(23e-9 / STEP), STEP)


def test_the_repeated_period_continues_a_periodic_waveform():
    samples = wave(periods=16)
    cut = 13 * PER_PERIOD
    continued = kick.repeated(samples[:cut + 1], PER_PERIOD, len(samples) - cut - 1)
    assert max(abs(a - b) for a, b in zip(continued, samples[cut + 1:])) < 1e-12


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_decay_is_the_largest_in_both_orders(order):
    ratios = dict(list({"gate_0nh": 0.006, "out_1nh": 0.003}.items())[::order])
    assert kick.worst(ratios) == ("gate_0nh", 0.006)


def test_the_worst_over_nodes_and_inductances(monkeypatch):
    ratios = {("gate", 0.0): 0.004, ("mid", 0.0): 0.001, ("out", 0.0): 0.002,
              ("gate", 1.0): 0.003, ("mid", 1.0): 0.009, ("out", 1.0): 0.002}
    figures = run_kick(monkeypatch, ratios)
    assert figures["decay_ratio"] == pytest.approx(0.009, rel=0.01)
    assert figures["decay_ratio"] == figures["decay_ratio_mid_1nh"]


# kick() on drawn waveforms

def drawn(node, nh, ratio, subharmonic=0.0):
    """Uniform samples of each node with a pulse at the drive's period count, whose residual at node
    decays to ratio of its start after 20 ns."""
    at, stop, start = kick.timing(4.0)
    count = round((stop - STEP - start) / STEP) + 1
    pulse = round((at - start) / STEP)
    tau = 20e-9 / -math.log(ratio)
    samples = {}
    for name in kick.NODES:
        values = wave(periods=math.ceil(count / PER_PERIOD) + 1, subharmonic=subharmonic)[:count]
        if name == node:
            values = values[:pulse + 1] + [value + 0.1 * math.exp(-(index + 1) * STEP / tau)
                                           for index, value in enumerate(values[pulse + 1:])]
        samples[name] = values
    return [start + index * STEP for index in range(count)], samples


def run_kick(monkeypatch, ratios, subharmonic=0.0):
    monkeypatch.setattr(compression, "locate", lambda *arguments: (-5.0, 7.0))
    monkeypatch.setattr(kick, "slowest_pole_ns", lambda: 4.0)

    def fake(folder, header, netlist, drive, nh, node, at, stop, start, **options):
        return drawn(node, nh, ratios[(node, nh)], subharmonic)

    monkeypatch.setattr(kick, "kick_run", fake)
    return kick.kick("unused", "header", "netlist", report=lambda text: None)


def test_drawn_kicks_give_their_decay_ratios(monkeypatch):
    ratios = {(node, nh): 0.002 for node in kick.NODES for nh in kick.INDUCTANCES_NH}
    ratios[("out", 0.0)] = 0.02
    figures = run_kick(monkeypatch, ratios)
    assert figures["decay_ratio"] == pytest.approx(0.02, rel=0.01)
    assert figures["drive_dbm"] == -5.0 + kick.OVER_DB
    assert figures["period_one_gate_0nh"] < 1e-9


def test_a_drive_that_divides_by_two_gives_a_decay_ratio_of_one(monkeypatch):
    ratios = {(node, nh): 0.002 for node in kick.NODES for nh in kick.INDUCTANCES_NH}
    figures = run_kick(monkeypatch, ratios, subharmonic=1e-3)
    assert figures["decay_ratio"] == 1.0
    assert figures["period_one_out_1nh"] > kick.PERIODIC and figures["period_two_out_1nh"] < 1e-6


# timing and the sizing's pole

def test_the_pulse_follows_five_poles_and_ten_periods():
    at, stop, start = kick.timing(3.803)
    periods = at / PERIOD
    assert periods == pytest.approx(round(periods))
    assert at - kick.CHECK_PERIODS * PERIOD >= 5 * 3.803e-9
    assert at - kick.CHECK_PERIODS * PERIOD - PERIOD < 5 * 3.803e-9
    assert stop >= at + 22e-9 and start <= at - 12 * PERIOD


@pytest.mark.parametrize("text, message", [(None, "no figures.pole_ns"), ("{", "no figures.pole_ns"),
                                           ('{"figures": {}}', "no figures.pole_ns"),
                                           ('{"figures": {"pole_ns": -1}}', "is -1")])
def test_a_bad_sizing_file_fails(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(CompressionError, match=message):
        kick.slowest_pole_ns(path)


def test_the_sizing_pole_is_read():
    assert kick.slowest_pole_ns() == json.loads(kick.SIZING.read_text())["figures"]["pole_ns"]

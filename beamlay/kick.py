"""Decay of a 1 ns current pulse into the driver under its P1dB drive. Run by the sign-off as the kick
bench's command."""

import argparse
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from beamlay import compression, rf
from beamlay.compression import CompressionError, PERIOD, STEP

KICK_DECK = compression.ROOT / "benches" / "kick.spice"
SIZING = compression.ROOT / "blocks" / "driver" / "sizing.json"

# node of the deck by the name that the figures use; the deck's table gives each as NAME_v
NODES = {"gate": "xdut.g1", "mid": "xdut.mid", "out": "out"}
INDUCTANCES_NH = (0.0, 1.0)

CURRENT = 1e-3
WIDTH = 1e-9
EDGE = 10e-12
# At reltol 1e-4 the simulator's steps vary from period to period, and a clean drive repeated only to
# 8e-4 of its swing at typical, near the check's 1e-3. At 3e-5 it repeated to 2.4e-4, and 1e-5 took
# twice as long on the extracted stack.
RELTOL = 3e-5

# over the stepped sweep's 1 dB point, which reads 0.1 to 0.25 dB under the held one on this driver
OVER_DB = 0.5
HOLD_POLES = 5
CHECK_PERIODS = 10
PERIODIC = 1e-3
FIRST = (0.0, 2e-9)
LATE = (20e-9, 22e-9)


def slowest_pole_ns(path=SIZING):
    """The slowest bias pole that the sizing script found, in ns."""
    try:
        pole = json.loads(Path(path).read_text())["figures"]["pole_ns"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CompressionError(f"{path}: no figures.pole_ns ({error})") from None
    if not isinstance(pole, (int, float)) or not 0 < pole < 100:
        raise CompressionError(f"{path}: figures.pole_ns is {pole!r}")
    return pole


def timing(pole_ns):
    """(pulse time, stop, first saved time): the drive is held HOLD_POLES poles before the periods that
    the check reads, and the run goes on LATE's end after the pulse."""
    hold = math.ceil(HOLD_POLES * pole_ns * 1e-9 / PERIOD - 1e-9)
    at = (hold + CHECK_PERIODS) * PERIOD
    return at, at + LATE[1] + STEP, at - (CHECK_PERIODS + 3) * PERIOD


# the waveform before the pulse

def period_check(samples, per_period, periods=CHECK_PERIODS):
    """The largest change of a uniformly sampled waveform over one period and over two, across its last
    periods, each over the half swing of those periods."""
    window = per_period * periods
    if per_period < 2 or len(samples) < window + 2 * per_period + 1:
        raise CompressionError(f"{len(samples)} samples do not hold {periods} periods and two before them")
    last = samples[-window - 1:]
    half_swing = (max(last) - min(last)) / 2
    if half_swing <= 0:
        raise CompressionError("the waveform does not swing")
    figures = []
    for apart in (1, 2):
        shift = apart * per_period
        change = max(abs(samples[index] - samples[index - shift])
                     for index in range(len(samples) - window - 1, len(samples)))
        figures.append(change / half_swing)
    return tuple(figures)


def repeated(samples, per_period, count):
    """count samples that continue the waveform by repeating its last period."""
    period = samples[-per_period - 1:-1]
    return [period[index % per_period] for index in range(1, count + 1)]


def decay_ratio(residual, step, first=FIRST, late=LATE):
    """The residual's peak over late over its peak over first, in seconds from its first sample."""
    def peak(span):
        lo, hi = (round(edge / step) for edge in span)
        if hi >= len(residual):
            raise CompressionError(f"the residual ends at {(len(residual) - 1) * step * 1e9:g} ns, short of "
                                   f"{span[1] * 1e9:g} ns")
        return max(abs(value) for value in residual[lo:hi + 1])

    early = peak(first)
    if early == 0:
        raise CompressionError("the pulse left no residual")
    return peak(late) / early


def worst(ratios):
    """(key, ratio) of the largest decay ratio."""
    if not ratios:
        raise CompressionError("no decay ratio")
    return max(ratios.items(), key=lambda item: item[1])


# runs

def kick_run(folder, header, netlist, drive_dbm, nh, node, at, stop, start, current=CURRENT,
             reltol=RELTOL, step=STEP):
    """One run with a pulse into node at at (no pulse with current 0), resampled at step from start.
    Returns the uniform times and each node's samples."""
    # ngspice keeps no point exactly at the first saved time, so it saves a period more than is read
    text = compression.deck(KICK_DECK, header, netlist, reltol=reltol, step=step, stop=stop, start=start - PERIOD,
                            drive=f"{compression.amplitude(drive_dbm):.9g}", lsupply=f"{nh * 1e-9:g}",
                            node=NODES[node], current=f"{current:g}", at=f"{at:.9g}", edge=f"{EDGE:g}",
                            width=f"{WIDTH - EDGE:g}")
    names, rows = compression.simulate(folder, "kick", text, "kick", stop)
    wave = compression.columns(names, rows, ["time"] + [f"{name}_v" for name in NODES])
    count = round((stop - STEP - start) / step) + 1
    try:
        return ([start + index * step for index in range(count)],
                {name: rf.resample(wave["time"], wave[f"{name}_v"], start, step, count) for name in NODES})
    except rf.RfError as error:
        raise CompressionError(f"{folder}: {error}") from None


def analyse(times, samples, node, at, step):
    """The period check at every node and the decay ratio at node, with the undisturbed run continued
    by repeating its last period before the pulse."""
    per_period = round(PERIOD / step)
    pulse = round((at - times[0]) / step)
    checks = {name: period_check(values[:pulse + 1], per_period) for name, values in samples.items()}
    before = samples[node][:pulse + 1]
    after = samples[node][pulse + 1:]
    residual = [0.0] + [value - base for value, base in zip(after, repeated(before, per_period, len(after)))]
    return checks, decay_ratio(residual, step)


def kick(folder, header, netlist, reltol=RELTOL, step=STEP, report=print):
    folder = Path(folder)
    sweep, _ = compression.locate(folder / "stepped", header, netlist)
    drive = sweep + OVER_DB
    pole = slowest_pole_ns()
    at, stop, start = timing(pole)
    report(f"# drive {drive:.2f} dBm, {OVER_DB:g} dB over the stepped sweep's 1 dB point; pulse at {at * 1e9:.1f} ns, after "
           f"{HOLD_POLES} times the {pole:g} ns bias pole and {CHECK_PERIODS} periods")

    # The six runs are independent, so they share the cores that the run may use, one thread each. The
    # last corner of the sign-off then no longer runs alone on one core.
    runs = [(nh, node) for nh in INDUCTANCES_NH for node in NODES]
    with ThreadPoolExecutor(max_workers=min(len(runs), len(os.sched_getaffinity(0)))) as pool:
        futures = [pool.submit(kick_run, folder / f"{node}_{rf.nh_name(nh)}", header, netlist, drive, nh, node, at,
                               stop, start, reltol=reltol, step=step) for nh, node in runs]
    figures = {"drive_dbm": drive}
    ratios = {}
    for (nh, node), future in zip(runs, futures):
        name = f"{node}_{rf.nh_name(nh)}"
        times, samples = future.result()
        checks, ratio = analyse(times, samples, node, at, step)
        # the three runs of an inductance share their drive before the pulse, so the worst is kept
        for seen, (one, two) in checks.items():
            for apart, value in (("one", one), ("two", two)):
                key = f"period_{apart}_{seen}_{rf.nh_name(nh)}"
                figures[key] = max(value, figures.get(key, 0.0))
        if any(one >= PERIODIC for one, _ in checks.values()):
            report(f"# {name}: the drive does not repeat every period before the pulse, so the ratio is 1")
            ratio = 1.0
        figures[f"decay_ratio_{name}"] = ratio
        ratios[name] = ratio
    key, ratio = worst(ratios)
    report(f"# the worst decay is at {key}")
    figures["decay_ratio"] = ratio
    return figures


def compare(folder, header, netlist, node="gate", nh=0.0, reltol=RELTOL, step=STEP):
    """The decay ratio with the undisturbed continuation taken from a run of its own, and from the last
    period repeated, with the largest difference between the two continuations over the late window
    as a fraction of the residual's early peak."""
    folder = Path(folder)
    sweep, _ = compression.locate(folder / "stepped", header, netlist)
    drive = sweep + OVER_DB
    at, stop, start = timing(slowest_pole_ns())
    times, quiet = kick_run(folder / "undisturbed", header, netlist, drive, nh, node, at, stop, start,
                            current=0.0, reltol=reltol, step=step)
    _, kicked = kick_run(folder / "kicked", header, netlist, drive, nh, node, at, stop, start,
                         reltol=reltol, step=step)
    per_period = round(PERIOD / step)
    pulse = round((at - start) / step)
    after = kicked[node][pulse + 1:]
    from_run = quiet[node][pulse + 1:]
    from_period = repeated(kicked[node][:pulse + 1], per_period, len(after))
    by_run = [0.0] + [a - b for a, b in zip(after, from_run)]
    by_period = [0.0] + [a - b for a, b in zip(after, from_period)]
    early = max(abs(value) for value in by_run[:round(FIRST[1] / step) + 1])
    lo, hi = (round(edge / step) for edge in LATE)
    apart = max(abs(a - b) for a, b in zip(from_run[lo - 1:hi], from_period[lo - 1:hi]))
    return {"drive_dbm": drive, "decay_ratio_run": decay_ratio(by_run, step),
            "decay_ratio_repeated": decay_ratio(by_period, step), "continuation_difference": apart / early}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m beamlay.kick",
                                     description="Print the kick figures of the driver as 'name = number'.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step in s")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--compare", action="store_true",
                        help="compare the two ways of continuing the undisturbed run, at the M1 gate and 0 nH "
                             "(also signoff sim --at compare=1)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no --dir and no SIGNOFF_DIR")

    try:
        header = compression.environment("SIGNOFF_HEADER")
        netlist = compression.environment("SIGNOFF_NETLIST")
        step, reltol = compression.refined(args.step, args.reltol)
        study = args.compare or os.environ.get("SIGNOFF_COMPARE", "0") not in ("0", "0.0")
        figures = (compare if study else kick)(args.dir, header, netlist, reltol=reltol, step=step)
    except CompressionError as error:
        print(f"kick: error: {error}", file=sys.stderr)
        return 1

    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

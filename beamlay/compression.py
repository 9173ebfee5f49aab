"""P1dB, PAE and peak Vds of the driver from held drives around the 1 dB point that a stepped-drive
transient locates. Run by the sign-off as the compression bench's command."""

import argparse
import math
import os
import string
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from beamlay import ngspice, rf

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
FIXTURE_INCLUDE = ".include $ROOT/benches/fixture.spice"
FIXTURE_VALUES = ROOT / "build" / "netlists" / "driver_fixture.spice"
HELD_DECK = ROOT / "benches" / "held.spice"
STEPPED_DECK = ROOT / "benches" / "stepped.spice"

PORT_OHM = rf.PORT_OHM
PERIOD = 1 / rf.CARRIER
VDD = 1.2

# At ngspice's default reltol a held drive's output moves by 0.2 dB with the time step (DR32). At
# 1e-4, halving both moves P1dB by about 0.02 dB, and 1e-5 takes 1.8 times as long on the extracted stack.
STEP = 10e-12
RELTOL = 1e-4

SMALL_DBM = -30.0
HELD_NS = 40.0
READ_PERIODS = 10
SETTLED_PERIODS = 2
SETTLED_DB = 0.01

# held drives, in dB from the stepped sweep's 1 dB point. The sweep's bias lags its steps, and on
# this driver the held point lies 0.1 to 0.25 dB over the sweep's.
OFFSETS_DB = (-0.5, 0.0, 0.5, 1.0)
SPACING_DB = 0.5
MORE_DRIVES = 3

# the stepped sweep: a small-signal start, then whole-period steps
SWEEP_START_PERIODS = 25
SWEEP_PERIODS = 6
SWEEP_READ_PERIODS = 3
SWEEP_DBM = (-20.0, -16.0, -13.0, -11.0) + tuple(-10.0 + step for step in range(15))

COMPRESSION_DB = 1.0


class CompressionError(Exception):
    """A run that failed, or a waveform that does not give the figure asked of it."""


# powers

def amplitude(dbm):
    """Open-circuit amplitude of a 50 ohm source with dbm available."""
    return math.sqrt(8 * PORT_OHM * 1e-3 * 10 ** (dbm / 10))


def available_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (8 * PORT_OHM) / 1e-3)


def delivered_dbm(fundamental):
    """Power of a fundamental of complex amplitude (V) across the 50 ohm port."""
    if fundamental == 0:
        raise CompressionError("the output's fundamental is 0")
    return 10 * math.log10(abs(fundamental) ** 2 / (2 * PORT_OHM) / 1e-3)


# the 1 dB point

def one_db_point(drives, small_gain_db):
    """(input dBm, index) where the gain first falls COMPRESSION_DB under small_gain_db, linear in dB
    between the two drives around it. drives holds (input dBm, gain dB) in any order, and index is that
    of the first drive at or above the point, in the order given."""
    order = sorted(range(len(drives)), key=lambda index: drives[index][0])
    if len({drives[index][0] for index in order}) != len(order):
        raise CompressionError("two drives at the same input power")
    target = small_gain_db - COMPRESSION_DB
    for below, above in zip(order, order[1:]):
        (pin_a, gain_a), (pin_b, gain_b) = drives[below], drives[above]
        if gain_a > target >= gain_b:
            return pin_a + (gain_a - target) / (gain_a - gain_b) * (pin_b - pin_a), above
    if order and drives[order[0]][1] <= target:
        raise CompressionError(f"the lowest drive, {drives[order[0]][0]:.2f} dBm, is already compressed "
                               f"by {COMPRESSION_DB:g} dB")
    top = max((pin for pin, _ in drives), default=float("nan"))
    raise CompressionError(f"the drives never compress by {COMPRESSION_DB:g} dB up to {top:.2f} dBm")


def sides(drives, small_gain_db):
    """How many drives lie under and at or over the 1 dB compression."""
    target = small_gain_db - COMPRESSION_DB
    under = sum(1 for _, gain in drives if gain > target)
    return under, len(drives) - under


# ngspice

def deck(template, header, netlist, **fields):
    """A deck of benches/ around the sign-off's header and netlist, with its fields filled in."""
    text = Path(template).read_text()
    if not Path(FIXTURE_VALUES).is_file():
        raise CompressionError(f"no {FIXTURE_VALUES}; make driver writes it")
    fixture = FIXTURE.read_text().replace("$ROOT/build/netlists/driver_fixture.spice", str(FIXTURE_VALUES))
    fixture = fixture.replace("$ROOT", str(ROOT))
    if FIXTURE_INCLUDE not in text:
        raise CompressionError(f"{template} does not include the fixture")
    title, body = text.split("\n", 1)
    body = body.replace(FIXTURE_INCLUDE, fixture)
    try:
        body = string.Template(body).substitute({name: str(value) for name, value in fields.items()})
    except (KeyError, ValueError) as error:
        raise CompressionError(f"{template}: no value for the field {error}") from None
    # ngspice runs in the run's folder, so the includes are absolute
    return "\n".join([title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", body])


def simulate(folder, name, text, table, stop):
    """Runs one deck on one thread in folder and returns its table, which must reach stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / table).unlink(missing_ok=True)
    log = f"{name}.log"
    try:
        ngspice.run(folder, f"{name}.spice", text, log=log)
    except ngspice.NgspiceError as error:
        raise CompressionError(str(error)) from None
    try:
        return read_wave(folder / table, stop)
    except CompressionError as error:
        raise CompressionError(f"{error}, see {folder / log}") from None


def read_wave(path, stop):
    """A table that wrdata wrote, which must run to stop."""
    try:
        names, rows = rf.read_table(path)
    except rf.RfError as error:
        raise CompressionError(str(error)) from None
    if names[0] != "time":
        raise CompressionError(f"{path}: the first column is {names[0]}, not time")
    if rows[-1][0] < stop - STEP / 100:
        raise CompressionError(f"{path} ends at {rows[-1][0]:g} s, short of {stop:g} s")
    return names, rows


def columns(names, rows, wanted):
    missing = [name for name in wanted if name not in names]
    if missing:
        raise CompressionError(f"the table has no column {', '.join(missing)}")
    return {name: [row[names.index(name)] for row in rows] for name in wanted}


def uniform(times, values, periods, step):
    """The last whole periods of a waveform at a uniform step that divides the period."""
    per_period = round(PERIOD / step)
    count = per_period * periods + 1
    start = times[-1] - periods * PERIOD
    samples = rf.resample(times, values, start, PERIOD / per_period, count)
    return [start + index * PERIOD / per_period for index in range(count)], samples


# the stepped sweep

def sweep_levels(levels_dbm):
    """PWL points of the sweep's amplitude: SMALL_DBM for the start, then each level for SWEEP_PERIODS,
    each change over one step at a whole period."""
    points = [(0.0, amplitude(SMALL_DBM))]
    time = SWEEP_START_PERIODS * PERIOD
    for dbm in levels_dbm:
        points.append((time, points[-1][1]))
        points.append((time + STEP, amplitude(dbm)))
        time += SWEEP_PERIODS * PERIOD
    return points, time


def sweep_gains(times, level, out, levels_dbm):
    """(input dBm, gain dB) of each level of the sweep, and the small-signal gain of its start, each read
    over the last SWEEP_READ_PERIODS of its own segment."""
    def gain(end):
        cut = [index for index, time in enumerate(times) if time <= end + STEP / 100]
        segment = [times[index] for index in cut], [out[index] for index in cut]
        grid, samples = uniform(*segment, SWEEP_READ_PERIODS, STEP)
        source = rf.resample(times, level, grid[-1], STEP, 1)[0]
        return delivered_dbm(rf.fundamental(grid, samples, rf.CARRIER, SWEEP_READ_PERIODS)) - available_dbm(source)

    small = gain(SWEEP_START_PERIODS * PERIOD)
    drives = []
    for number, dbm in enumerate(levels_dbm):
        end = (SWEEP_START_PERIODS + (number + 1) * SWEEP_PERIODS) * PERIOD
        drives.append((dbm, gain(end)))
    return small, drives


def locate(folder, header, netlist, reltol=RELTOL, step=STEP):
    """The stepped sweep's 1 dB point, as (input dBm, output dBm). It reads high, because the bias lags a
    step, so it only places the held drives."""
    points, stop = sweep_levels(SWEEP_DBM)
    levels = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
    text = deck(STEPPED_DECK, header, netlist, reltol=reltol, step=step, stop=stop, levels=levels)
    names, rows = simulate(folder, "stepped", text, "stepped", stop)
    wave = columns(names, rows, ["time", "drive_v", "port_v"])
    try:
        small, drives = sweep_gains(wave["time"], wave["drive_v"], wave["port_v"], SWEEP_DBM)
    except rf.RfError as error:
        raise CompressionError(f"the stepped sweep: {error}") from None
    pin, _ = one_db_point(drives, small)
    return pin, pin + small - COMPRESSION_DB


# held drives

def held(folder, header, netlist, dbm, reltol=RELTOL, step=STEP):
    """One held drive of HELD_NS, read over its last READ_PERIODS."""
    stop = HELD_NS * 1e-9
    start = stop - (READ_PERIODS + 1) * PERIOD
    text = deck(HELD_DECK, header, netlist, reltol=reltol, step=step, stop=stop, start=start,
                drive=f"{amplitude(dbm):.9g}")
    names, rows = simulate(folder, "held", text, "held", stop)
    return held_figures(names, rows, dbm, step)


def held_figures(names, rows, dbm, step=STEP):
    """Input and output power, gain, the supplies' mean currents and DC power, and each device's peak
    Vds of a held drive, over its last READ_PERIODS."""
    devices = [name for name in names if name.startswith("vds_")]
    if not devices:
        raise CompressionError("the held drive's table has no vds_ column")
    wave = columns(names, rows, ["time", "port_v", "i_choke", "i_vdd"] + devices)
    times = wave["time"]
    try:
        grid, out = uniform(times, wave["port_v"], READ_PERIODS, step)
        last = rf.fundamental(grid, out, rf.CARRIER, SETTLED_PERIODS)
        cut = len(grid) - round(PERIOD / step) * SETTLED_PERIODS
        before = rf.fundamental(grid[:cut], out[:cut], rf.CARRIER, SETTLED_PERIODS)
        output = rf.fundamental(grid, out, rf.CARRIER, READ_PERIODS)
        currents = {name: uniform(times, wave[name], READ_PERIODS, step)[1] for name in ("i_choke", "i_vdd")}
    except rf.RfError as error:
        raise CompressionError(f"the held drive at {dbm:.2f} dBm: {error}") from None
    drift = abs(delivered_dbm(last) - delivered_dbm(before))
    if drift > SETTLED_DB:
        raise CompressionError(f"the held drive at {dbm:.2f} dBm has not settled: its output over the last "
                               f"{SETTLED_PERIODS} periods differs from the {SETTLED_PERIODS} before by "
                               f"{drift:.4f} dB")

    # means over whole periods, without the window's repeated end point
    mean = {name: sum(values[:-1]) / (len(values) - 1) for name, values in currents.items()}
    window = [index for index, time in enumerate(times) if time >= grid[0] - STEP / 100]
    peaks = {name[len("vds_"):]: max(abs(wave[name][index]) for index in window) for name in devices}
    pout = delivered_dbm(output)
    return {"pin_dbm": dbm, "pout_dbm": pout, "gain_db": pout - dbm,
            "choke_ma": mean["i_choke"] * 1e3, "vdd_ma": mean["i_vdd"] * 1e3,
            "pdc_mw": VDD * (mean["i_choke"] + mean["i_vdd"]) * 1e3, "vds_v": peaks}


def pae_pct(pin_dbm, pout_dbm, pdc_mw):
    if pdc_mw <= 0:
        raise CompressionError(f"the DC power is {pdc_mw:g} mW")
    return 100 * (10 ** (pout_dbm / 10) - 10 ** (pin_dbm / 10)) / pdc_mw


def worst_device(peaks):
    """(name, volts) of the device with the largest peak Vds."""
    if not peaks:
        raise CompressionError("no device's Vds")
    return max(peaks.items(), key=lambda item: item[1])


def compression(folder, header, netlist, reltol=RELTOL, step=STEP, report=print):
    """Every figure of the compression bench, after the stepped sweep and the held drives."""
    folder = Path(folder)
    sweep_in, sweep_out = locate(folder / "stepped", header, netlist, reltol, step)
    report(f"# the stepped sweep compresses by 1 dB near {sweep_in:.2f} dBm in, {sweep_out:.2f} dBm out, "
           "which only places the held drives")

    def run(dbm):
        result = held(folder / f"held_{dbm:+.2f}dbm", header, netlist, dbm, reltol, step)
        report(f"# held drive {dbm:+.2f} dBm: {result['pout_dbm']:.3f} dBm out, gain {result['gain_db']:.3f} dB, "
               f"{result['pdc_mw']:.2f} mW from the supplies")
        return result

    # the small-signal drive and the first held drives are independent, so they share the run's cores
    levels = [SMALL_DBM] + [sweep_in + offset for offset in OFFSETS_DB]
    with ThreadPoolExecutor(max_workers=min(len(levels), len(os.sched_getaffinity(0)))) as pool:
        small, *drives = list(pool.map(run, levels))
    for _ in range(MORE_DRIVES):
        under, over = sides([(d["pin_dbm"], d["gain_db"]) for d in drives], small["gain_db"])
        if under >= 2 and over >= 2:
            break
        levels = sorted(d["pin_dbm"] for d in drives)
        drives.append(run(levels[0] - SPACING_DB if under < 2 else levels[-1] + SPACING_DB))
    under, over = sides([(d["pin_dbm"], d["gain_db"]) for d in drives], small["gain_db"])
    if under < 2 or over < 2:
        raise CompressionError(f"{under} held drives lie under the 1 dB point and {over} over it, "
                               "where two on each side are needed")

    pin, index = one_db_point([(d["pin_dbm"], d["gain_db"]) for d in drives], small["gain_db"])
    at = drives[index]
    device, vds = worst_device(at["vds_v"])
    figures = {
        "p1db_dbm": pin + small["gain_db"] - COMPRESSION_DB,
        "p1db_in_dbm": pin,
        "small_signal_gain_db": small["gain_db"],
        "vds_max_v": vds,
    }
    figures.update({f"vds_{name}_v": value for name, value in at["vds_v"].items()})
    figures.update({"pae_pct": pae_pct(at["pin_dbm"], at["pout_dbm"], at["pdc_mw"]),
                    "pae_pin_dbm": at["pin_dbm"], "pae_pout_dbm": at["pout_dbm"],
                    "pae_choke_ma": at["choke_ma"], "pae_vdd_ma": at["vdd_ma"]})
    report(f"# the largest Vds at {at['pin_dbm']:+.2f} dBm is that of {device}")
    return figures


def check_step(step):
    if not 0 < step <= STEP or abs(PERIOD / step - round(PERIOD / step)) > 1e-6:
        raise CompressionError(f"a step of {step:g} s is over {STEP:g} s or does not divide the period")


def refined(step, reltol):
    """step and reltol divided by the run's refine parameter (signoff sim --at refine=2), which shows
    that a figure has converged."""
    text = os.environ.get("SIGNOFF_REFINE", "1")
    try:
        refine = float(text)
    except ValueError:
        raise CompressionError(f"refine is {text!r}, not a number") from None
    if not 1 <= refine <= 10:
        raise CompressionError(f"refine is {refine:g}, outside 1 to 10")
    check_step(step / refine)
    return step / refine, reltol / refine


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise CompressionError(f"{name} is not set; the sign-off sets it for a bench's command")
    if not Path(value).is_file():
        raise CompressionError(f"{name} names {value}, which is not a file")
    return value


def main(argv=None):
    global FIXTURE_VALUES
    parser = argparse.ArgumentParser(prog="python -m beamlay.compression",
                                     description="Print the compression figures of the driver as 'name = number'.")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step in s")
    parser.add_argument("--reltol", type=float, default=RELTOL)
    parser.add_argument("--fixture", type=Path, help=f"the fixture's values (default {FIXTURE_VALUES.relative_to(ROOT)})")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no --dir and no SIGNOFF_DIR")

    if args.fixture:
        FIXTURE_VALUES = args.fixture
    try:
        step, reltol = refined(args.step, args.reltol)
        figures = compression(args.dir, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                              reltol, step)
    except CompressionError as error:
        print(f"compression: error: {error}", file=sys.stderr)
        return 1

    rf.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

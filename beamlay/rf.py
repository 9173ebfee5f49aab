"""RF figures of the driver's benches, from the tables that ngspice's wrdata writes."""

import argparse
import cmath
import math
import os
import re
import sys
from pathlib import Path

CARRIER = 2.5e9
BAND = (2.4e9, 2.6e9)
SPAN = (0.1e9, 10e9)
PORT_OHM = 50.0

# The grid's own end points are printed to 11 digits, so an edge within this of the band's edge covers it.
EDGE = 1e-9
# How far the fundamental of the first and the second half of a transient window may differ before
# the waveform counts as not settled.
SETTLED_DB = 0.02

SP_NAME = re.compile(r"^s_(\d+)_(\d+)$")


class RfError(Exception):
    """A table that is missing, can't be read, or doesn't hold what a figure needs."""


# tables

def read_table(path):
    """The names of a wrdata table written with wr_vecnames and wr_singlescale, and its rows."""
    path = Path(path)
    if not path.is_file():
        raise RfError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise RfError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise RfError(f"{path}, line {number}: cannot parse {line.strip()!r}") from None
        if len(row) != len(names):
            raise RfError(f"{path}, line {number}: {len(row)} numbers under {len(names)} names")
        if not all(map(math.isfinite, row)):
            raise RfError(f"{path}, line {number}: a value that is not finite in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise RfError(f"{path}: a header and no data")
    scale = [row[0] for row in rows]
    if any(b <= a for a, b in zip(scale, scale[1:])):
        raise RfError(f"{path}: the {names[0]} column does not rise")
    return names, rows


def complex_columns(path, names, rows):
    """Columns of complex vectors, which wrdata writes as a real and an imaginary column under one name."""
    if len(names) % 2 != 1 or any(a != b for a, b in zip(names[1::2], names[2::2])):
        raise RfError(f"{path}: the header {' '.join(names)} is not a scale and pairs of columns")
    return {name: [complex(row[index], row[index + 1]) for row in rows]
            for index, name in zip(range(1, len(names), 2), names[1::2])}


def read_sp(path):
    """A two-port's S-parameters from a wrdata table of .sp, as (frequency, (S11, S21, S12, S22)) rows.
    The table may hold any two ports of a larger analysis: the lower number is port 1."""
    names, rows = read_table(path)
    if names[0] != "frequency":
        raise RfError(f"{path}: the first column is {names[0]}, not frequency")
    columns = complex_columns(path, names, rows)
    ports = set()
    for name in columns:
        match = SP_NAME.match(name)
        if not match:
            raise RfError(f"{path}: {name} is not an S-parameter")
        ports.update(int(index) for index in match.groups())
    if len(ports) != 2:
        raise RfError(f"{path}: S-parameters of ports {sorted(ports)}, not of two ports")
    one, two = sorted(ports)
    order = [f"s_{one}_{one}", f"s_{two}_{one}", f"s_{one}_{two}", f"s_{two}_{two}"]
    missing = [name for name in order if name not in columns]
    if missing:
        raise RfError(f"{path}: no {', '.join(missing)}")
    return [(row[0], tuple(columns[name][index] for name in order)) for index, row in enumerate(rows)]


# two-port figures

def db(value):
    if value == 0:
        raise RfError("the magnitude is 0, which has no value in dB")
    return 20 * math.log10(abs(value))


def rollet(s):
    """Rollet's k and |delta| of one point's (S11, S21, S12, S22)."""
    s11, s21, s12, s22 = s
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        raise RfError("S12 S21 is 0, so k is not defined")
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop), abs(delta)


def covers(points, band):
    """Refuses a grid that does not run from one end of band to the other."""
    low, high = band
    if not points:
        raise RfError("no points")
    first, last = points[0][0], points[-1][0]
    if first > low * (1 + EDGE) or last < high * (1 - EDGE):
        raise RfError(f"the grid runs from {first / 1e9:g} to {last / 1e9:g} GHz and does not cover "
                      f"{low / 1e9:g} to {high / 1e9:g} GHz")


def within(points, band):
    """The points inside band, which the grid must cover from end to end."""
    covers(points, band)
    low, high = band
    inside = [point for point in points if low * (1 - EDGE) <= point[0] <= high * (1 + EDGE)]
    if not inside:
        raise RfError(f"no point between {low / 1e9:g} and {high / 1e9:g} GHz")
    return inside


def worst(points, band, figure, pick):
    """(value, frequency) of the point in band where figure is least (pick=min) or greatest (max)."""
    return pick(((figure(s), frequency) for frequency, s in within(points, band)), key=lambda pair: pair[0])


def gain_db(points, at=CARRIER):
    """|S21| in dB at one frequency, linear in dB between the two points around it."""
    covers(points, (at, at))
    for (f0, s0), (f1, s1) in zip(points, points[1:] + points[-1:]):
        if abs(f0 / at - 1) <= EDGE:
            return db(s0[1])
        if f0 < at < f1:
            g0, g1 = db(s0[1]), db(s1[1])
            return g0 + (g1 - g0) * (at - f0) / (f1 - f0)
    raise RfError(f"no point at or around {at / 1e9:g} GHz")


def s11_max_db(points, band=BAND):
    return worst(points, band, lambda s: db(s[0]), max)


def k_min(points, span=SPAN):
    return worst(points, span, lambda s: rollet(s)[0], min)


def delta_max(points, span=SPAN):
    return worst(points, span, lambda s: rollet(s)[1], max)


def flatness_db(points, band=BAND):
    """Half the peak-to-peak of |S21| in dB over band."""
    gains = [db(s[1]) for _, s in within(points, band)]
    return (max(gains) - min(gains)) / 2


# transients

def per_period(times, frequency):
    """Samples a period of a uniformly sampled waveform, which must be a whole number."""
    if len(times) < 2:
        raise RfError("a waveform needs at least two samples")
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs((b - a) / step - 1) > 1e-6 for a, b in zip(times, times[1:])):
        raise RfError("the waveform is not sampled at a uniform step")
    count = 1 / (frequency * step)
    if abs(count - round(count)) > 1e-6 * count:
        raise RfError(f"the step of {step * 1e12:g} ps does not divide the period of {1e12 / frequency:g} ps")
    return round(count)


def resample(times, values, start, step, count):
    """count samples from start at a uniform step, by cubic interpolation through the four nearest of
    the simulator's own points, whose spacing may vary."""
    if len(times) != len(values) or len(times) < 4:
        raise RfError(f"{len(times)} times and {len(values)} values, where at least four of each are needed")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise RfError("the times do not rise")
    stop = start + step * (count - 1)
    slack = 1e-6 * step
    if start < times[0] - slack or stop > times[-1] + slack:
        raise RfError(f"the waveform runs from {times[0]:g} to {times[-1]:g} s and does not cover "
                      f"{start:g} to {stop:g} s")
    samples = []
    index = 1
    for number in range(count):
        time = start + step * number
        while index < len(times) - 2 and times[index] < time:
            index += 1
        first = min(max(index - 2, 0), len(times) - 4)
        points = range(first, first + 4)
        value = 0.0
        for i in points:
            weight = 1.0
            for j in points:
                if j != i:
                    weight *= (time - times[j]) / (times[i] - times[j])
            value += weight * values[i]
        samples.append(value)
    return samples


def fundamental(times, values, frequency=CARRIER, periods=10):
    """Complex amplitude of the fundamental over the last whole periods of a uniformly sampled waveform."""
    if len(times) != len(values):
        raise RfError(f"{len(times)} times and {len(values)} values")
    count = per_period(times, frequency) * periods
    if periods < 1 or count > len(times) - 1:
        raise RfError(f"{periods} periods need {count + 1} samples, and the waveform holds {len(times)}")
    omega = 2 * math.pi * frequency
    window = zip(times[-count:], values[-count:])
    return 2 / count * sum(value * cmath.exp(-1j * omega * time) for time, value in window)


def settled_fundamental(times, values, frequency=CARRIER, periods=10):
    """The fundamental over the last periods, refused where its two halves differ by more than SETTLED_DB."""
    if periods < 2 or periods % 2:
        raise RfError(f"{periods} periods do not split into two halves")
    half = periods // 2
    whole = fundamental(times, values, frequency, periods)
    last = fundamental(times, values, frequency, half)
    cut = len(times) - per_period(times, frequency) * half
    first = fundamental(times[:cut], values[:cut], frequency, half)
    if abs(first) == 0 or abs(last) == 0 or abs(db(last) - db(first)) > SETTLED_DB:
        raise RfError(f"the fundamental is not settled: {abs(first):.6g} over the first {half} periods of the "
                      f"window and {abs(last):.6g} over the last")
    return whole


def transducer_gain_db(source, out):
    """Transducer gain between equal port impedances, from the source's open-circuit voltage and the
    voltage across the load."""
    return db(2 * out / source)


# the benches' post steps

def nh_name(nh):
    return f"{nh:g}".replace(".", "p") + "nh"


def sp_figures(folder, inductances, nominal):
    """Figures of the sp bench: through the fixture at the nominal supply inductance, and k and |delta|
    the worse over both planes and every inductance."""
    if nominal not in inductances:
        raise RfError(f"the nominal {nominal:g} nH is not among {inductances}")
    figures = {}
    stability = []
    for nh in inductances:
        for plane in ("fixture", "cell"):
            points = read_sp(Path(folder) / f"{plane}_wide_{nh:g}") + read_sp(Path(folder) / f"{plane}_band_{nh:g}")
            points.sort(key=lambda point: point[0])
            k, k_at = k_min(points)
            delta, delta_at = delta_max(points)
            stability.append((k, delta))
            figures[f"k_min_{plane}_{nh_name(nh)}"] = k
            figures[f"k_min_ghz_{plane}_{nh_name(nh)}"] = k_at / 1e9
            figures[f"delta_max_{plane}_{nh_name(nh)}"] = delta
            figures[f"delta_max_ghz_{plane}_{nh_name(nh)}"] = delta_at / 1e9
        band = read_sp(Path(folder) / f"fixture_band_{nh:g}")
        figures[f"gain_db_{nh_name(nh)}"] = gain_db(band)
        figures[f"s11_max_db_{nh_name(nh)}"] = s11_max_db(band)[0]
        figures[f"flatness_db_{nh_name(nh)}"] = flatness_db(band)
    for name in ("gain_db", "s11_max_db", "flatness_db"):
        figures[name] = figures[f"{name}_{nh_name(nominal)}"]
    figures["k_min"] = min(k for k, _ in stability)
    figures["delta_max"] = max(delta for _, delta in stability)
    return figures


def smallsignal_figures(folder, periods):
    """Figures of the smallsignal bench: the gain from .ac and from the transient, and their difference."""
    names, rows = read_table(Path(folder) / "ac")
    ac = complex_columns(Path(folder) / "ac", names, rows)
    if names[0] != "frequency" or len(rows) != 1 or abs(rows[0][0] / CARRIER - 1) > EDGE:
        raise RfError(f"{folder}/ac: not one point at {CARRIER / 1e9:g} GHz")
    names, rows = read_table(Path(folder) / "tran")
    if names != ["time", "source", "port_v"]:
        raise RfError(f"{folder}/tran: the columns are {' '.join(names)}, not time source port_v")
    times = [row[0] for row in rows]
    source = settled_fundamental(times, [row[1] for row in rows], CARRIER, periods)
    out = settled_fundamental(times, [row[2] for row in rows], CARRIER, periods)
    try:
        gain_ac = transducer_gain_db(ac["source"][0], ac["port_v"][0])
    except KeyError as error:
        raise RfError(f"{folder}/ac: no column {error}") from None
    gain_tran = transducer_gain_db(source, out)
    return {"gain_ac_db": gain_ac, "gain_tran_db": gain_tran, "gain_error_db": abs(gain_ac - gain_tran),
            "drive_dbm": 10 * math.log10(abs(source) ** 2 / (8 * PORT_OHM) / 1e-3)}


def print_figures(figures):
    """Each figure as the sign-off reads it, 'name = number'."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m beamlay.rf",
                                     description="Print the RF figures of a bench run as 'name = number'.")
    parser.add_argument("bench", choices=("sp", "smallsignal"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="the run's folder (default $SIGNOFF_DIR)")
    parser.add_argument("--nh", type=float, nargs="+", default=[0.0], help="supply inductances of the sp bench")
    parser.add_argument("--nominal", type=float, default=0.0, help="the supply inductance of gain, S11 and flatness")
    parser.add_argument("--periods", type=int, default=10, help="RF periods read at the end of the transient")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no --dir and no SIGNOFF_DIR")

    try:
        if args.bench == "sp":
            figures = sp_figures(args.dir, args.nh, args.nominal)
        else:
            figures = smallsignal_figures(args.dir, args.periods)
    except RfError as error:
        print(f"rf: error: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Sizing of the band 7 driver, from its targets to blocks/driver/sizing.json."""

import argparse
import json
import math
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from beamlay import cascode, decap, mirror, ngspice, rcnet, rf, tech  # noqa: E402
from blocks.driver import layout as drawing  # noqa: E402
from blocks.driver import netlist as schematic  # noqa: E402

SIZING = HERE / "sizing.json"
NETLISTER = HERE / "netlist.py"
LIMITS = ROOT / "signoff" / "driver.limits.toml"
FIXTURE = ROOT / "benches" / "fixture.spice"
SP_BENCH = ROOT / "benches" / "sp.spice"
RUNS = ROOT / "build" / "sizing"

GENERATOR = "written by blocks/driver/sizing.py from its targets; rerun it rather than edit this file"

# targets
FREQUENCY = 2.5e9
BAND = (2.4e9, 2.6e9)
PORT = 50.0
VDD = 1.2
# The trade-off study of the sizing raised the margin from 1.5 dB, so that the schematic's held P1dB at slow_hot
# reaches 7.5 dBm and the layout keeps 2 dB of it over its own 5.5 dBm budget.
P1DB_MARGIN_DB = 2.5
VDS_MARGIN = 0.1
SATURATION_MARGIN = 0.1
POLE_LIMIT_NS = 5.0
# RB is lowered until the slowest bias pole of the schematic is under this, a fifth under the limit,
# because extraction adds wiring capacitance to the M1 gate (DR22)
POLE_TARGET_NS = 4.0
S11_TARGET_DB = -15.0
# The input network takes the flattest |S21| whose worst S11 stays this far under the target, so that the
# sp bench's figure, which differs from the design's in the second decimal, still meets it.
S11_GUARD_DB = 0.1
IQ_TARGET_MA = 8.0
IREF_UA = 50.0
Q = 5.0
SUPPLY_Q = 10.0

# devices
LENGTH = 0.13
FINGER_WIDTHS = (1.0, 2.0, 3.0, 4.0, 6.0, 8.0)
MOST_FINGERS = 64
REPLICA_FINGERS = 2
MIRROR_UNIT = {"kind": "pmos", "wf": 4.0, "nf": 2, "l": 1.0}
MIRROR_VOUT = 0.6
MOST_MIRROR_UNITS = 8
RATIO_TOLERANCE = 0.02
KNEE_FRACTION = 0.8
# The gate's own corner, 1 / (2 pi Rg Cgg), at least this many times the carrier keeps what the
# gate resistance dissipates under a twentieth of the gate's reactive voltage.
GATE_CORNER_RATIO = 20.0
RPPD_DENSITY = 1.2          # mA per um of width, process specification, section 2.15
RESISTOR_WIDTH = 1.0
WIDTH_STEP = 0.5
GRID = 0.005

# Wiring of the stack is drawn for this average current, over the 18 to 22 mA that the stack drew
# at P1dB in the schematic runs of the design review (DR18).
STACK_CURRENT_MA = 25.0

# The bias and stabilisation network is chosen rather than derived: ROUT for k at the cell's own
# pins, RB and CGR to keep RF out of the replica, RG and CG to feed and hold the cascode gate,
# RSTAB and CSTAB for the gate network, CIN to block DC and CVDD for the mirror's supply. Step 7
# checks the poles they make.
# ROUT and CSTAB were lowered from 250 ohm and 2 pF after extraction: the drawn cell's wiring resistance in
# the cascode gate and the sources took k on the cell plane under 1 at slow_hot, and these values bring it
# back over 1.1 with the gain still over its row.
RESISTORS = {"RB": 1500.0, "RSTAB": 200.0, "RG": 680.0, "ROUT": 200.0}
CAPACITORS = {"CIN": 1.0, "CSTAB": 1.5, "CGR": 2.0, "CG": 6.0, "CVDD": 2.0}

PASSES = 10
FIRST_WIDTH = 500.0
FIRST_CHOKE = 5e-9
FIRST_LOSS_DB = 0.6
TIMEOUT = 120
WORKERS = 2


class SizingError(Exception):
    pass


class StepError(SizingError):
    def __init__(self, step, message):
        super().__init__(f"step {step}: {message}")
        self.step = step


def say(step, text):
    print(f"step {step}: {text}", flush=True)


# corners and rows

def load_limits(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from None
    corners = {corner.get("name"): corner for corner in limits.get("corner", [])}
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    for name in ("typical", "slow_hot", "fast_cold"):
        if name not in corners:
            raise SizingError(f"{path}: no corner {name}")
    for name, bound in (("p1db", "min"), ("vds_p1db", "max"), ("iq", "max")):
        if bound not in rows.get(name, {}):
            raise SizingError(f"{path}: no {bound} on row {name}")
    return corners, rows


def header(corner):
    return "\n".join([
        f"* {corner['name']}",
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".lib cornerRES.lib res_{corner['res']}",
        f".lib cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']}",
        "",
    ])


# ngspice

def result(name, expression):
    """Control lines that print one result as 'result NAME VALUE'."""
    return f"let {name} = {expression}\necho result {name} $&{name}"


def parse(text, names, only=False):
    """The deck's 'result NAME VALUE' lines as floats, each of names exactly once, and with only set,
    no other name."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) != 3 or (only and words[1] not in names):
            raise SizingError(f"cannot parse the result line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise SizingError(f"cannot parse the result line {line!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"{words[1]} is {words[2]}")
        if words[1] in found:
            raise SizingError(f"{words[1]} is given twice")
        found[words[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"no result for {', '.join(missing)}")
    return found


def read_table(path):
    """Columns that wrdata wrote, as rows of floats."""
    if not path.is_file():
        raise SizingError(f"no table {path.name}")
    rows = []
    for line in path.read_text().splitlines():
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SizingError(f"cannot parse {line!r} in {path.name}") from None
        if not all(map(math.isfinite, row)):
            raise SizingError(f"{path.name} holds {line!r}")
        rows.append(row)
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        raise SizingError(f"{path.name} is empty or ragged")
    return rows


def simulate(folder, deck, names=(), tables=()):
    """Runs deck in folder on one thread, and returns its results and each table it wrote."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for table in tables:
        (folder / table).unlink(missing_ok=True)
    try:
        stdout = ngspice.run(folder, "deck.spice", deck, timeout=TIMEOUT)
    except ngspice.NgspiceError as error:
        raise SizingError(str(error)) from None
    log = folder / "ngspice.log"
    try:
        return parse(stdout, names), {table: read_table(folder / table) for table in tables}
    except SizingError as error:
        raise SizingError(f"{error}, see {log}") from None


def gather(jobs):
    """Runs (function, *arguments) jobs on WORKERS threads, in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
    return [future.result() for future in futures]


def interpolate(xs, ys, x):
    """y at x, on a table whose xs rise."""
    pairs = list(zip(xs, ys))
    for (x0, y0), (x1, y1) in zip(pairs, pairs[1:]):
        if x0 <= x <= x1 and x1 > x0:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise SizingError(f"{x:g} lies outside the table's {min(xs):g} to {max(xs):g}")


# passives at Q, as admittances

def omega(frequency=FREQUENCY):
    return 2 * math.pi * frequency


def inductor(henry, frequency=FREQUENCY, q=Q):
    """An ideal L with q |X(carrier)| in parallel."""
    return 1 / (q * omega() * henry) + 1 / (1j * omega(frequency) * henry)


def capacitor(farad, frequency=FREQUENCY, q=Q):
    """An ideal C with |X(carrier)| / q in series."""
    return 1 / (1 / (q * omega() * farad) + 1 / (1j * omega(frequency) * farad))


def reflection_db(impedance):
    return 20 * math.log10(abs((impedance - PORT) / (impedance + PORT)))


def choke_loss(choke):
    return Q * omega() * choke


# step 1 to 3

def output_loss_db(r_net):
    """Loss of an output L-section at Q from r_net at OUT down to the port: the shunt inductor
    is the choke, whose loss step 3 counts apart, and the series capacitor's loss is this one."""
    if r_net <= PORT:
        return None
    quality = math.sqrt(r_net / PORT - 1)
    return 10 * math.log10(1 + quality / Q)


def load_line(port_dbm, vswing, loss_db, r_out, r_choke):
    """Step 3: the whole drain load and its currents for port_dbm at the port."""
    port_w = 10 ** (port_dbm / 10) * 1e-3
    network_w = port_w * 10 ** (loss_db / 10)
    out_w = vswing ** 2 / (2 * r_out)
    choke_w = vswing ** 2 / (2 * r_choke)
    drain_w = network_w + out_w + choke_w
    r_opt = vswing ** 2 / (2 * drain_w)
    fundamental = vswing / r_opt
    return {
        "port_mw": port_w * 1e3, "network_mw": network_w * 1e3, "rout_mw": out_w * 1e3,
        "choke_mw": choke_w * 1e3, "drain_mw": drain_w * 1e3, "r_opt": r_opt,
        "r_net": 1 / (1 / r_opt - 1 / r_out - 1 / r_choke),
        "fundamental_ma": fundamental * 1e3,
        # a peak of twice the fundamental holds in class A and B, and within 7 % between them
        "peak_ma": 2 * fundamental * 1e3,
    }


def stack_deck(corner, wf, nf):
    width = wf * nf
    return header(corner) + f"""
XM1 mid g 0 0 sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={nf} m=1
XM2 d g2 mid 0 sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={nf} m=1
VG g 0 {VDD}
VG2 g2 0 {VDD}
VD d 0 {VDD}
.control
set num_threads=1
set wr_singlescale
dc vd 0 {VDD} 0.005
let density = -i(vd) / {width:g}
wrdata drain.txt density
dc vg 0.2 {VDD} 0.002
let density = -i(vd) / {width:g}
wrdata gate.txt density v(mid)
dc vg 0.2 {VDD} 0.005 vd 0.1 {VDD} 0.01
let density = -i(vd) / {width:g}
wrdata grid.txt density v(d)
echo result width {width:g}
.endc
.end
"""


class Stack:
    """DC curves of a stack of REPLICA_FINGERS fingers at one corner, with densities in A per um:
    the drain swept with the gate at VDD, the gate swept with the drain at VDD, and a grid of both."""

    def __init__(self, corner, wf, folder):
        tables = ["drain.txt", "gate.txt", "grid.txt"]
        _, found = simulate(folder, stack_deck(corner, wf, REPLICA_FINGERS), ["width"], tables)
        self.drain = found["drain.txt"]
        self.gate = found["gate.txt"]
        self.grid = {}
        for row in found["grid.txt"]:
            self.grid.setdefault(round(row[2], 4), []).append((row[0], row[1]))

    def bias(self, density):
        """Gate voltage, middle node and gm per um at a density, with the drain at VDD."""
        densities = [row[1] for row in self.gate]
        gate = interpolate(densities, [row[0] for row in self.gate], density)
        middle = interpolate(densities, [row[2] for row in self.gate], density)
        step = 0.01
        slope = (interpolate([row[0] for row in self.gate], densities, gate + step)
                 - interpolate([row[0] for row in self.gate], densities, gate - step)) / (2 * step)
        return gate, middle, slope

    def middle_at(self, gate):
        return interpolate([row[0] for row in self.gate], [row[2] for row in self.gate], max(gate, self.gate[0][0]))

    def knee(self):
        full = self.drain[-1][1]
        return interpolate([row[1] for row in self.drain], [row[0] for row in self.drain], KNEE_FRACTION * full)

    def density(self, gate, drain):
        """Density at a gate and drain voltage, linear in both between the grid's points."""
        drains = sorted(self.grid)
        low = max((value for value in drains if value <= drain), default=None)
        high = min((value for value in drains if value >= drain), default=None)
        if low is None or high is None:
            raise SizingError(f"a drain of {drain:.3f} V lies outside the grid")
        at = [interpolate([g for g, _ in self.grid[value]], [d for _, d in self.grid[value]], gate)
              for value in (low, high)]
        return at[0] if high == low else at[0] + (at[1] - at[0]) * (drain - low) / (high - low)


def swing(stack, density, gate_swing, vds_row):
    """Step 2: the knee at full drive, and the middle node with the gate at its trough, where the
    drain is at its peak; the swing is the smaller that either leaves."""
    bias, middle_q, _ = stack.bias(density)
    knee = stack.knee()
    middle = stack.middle_at(bias - gate_swing)
    budget = vds_row - VDS_MARGIN
    return {"knee_v": knee, "gate_v": bias, "middle_q_v": middle_q, "middle_peak_v": middle,
            "vds_budget_v": budget, "by_knee_v": VDD - knee, "by_vds_v": budget - VDD + middle,
            "vswing_v": min(VDD - knee, budget - VDD + middle)}


def width_for(stack, vswing, fundamental_ma, peak_ma):
    """Step 4: the total width whose stack carries the peak current with its drain at the trough
    and its gate at the bias plus the swing that gives the fundamental at the small-signal gm. The
    gain is still within 1 dB of small signal at P1dB, so the gate swings about that far, and a
    width that needs the gate above VDD carries nothing."""
    trough = VDD - vswing

    def carried(width):
        gate, _, gm = stack.bias(IQ_TARGET_MA * 1e-3 / width)
        amplitude = fundamental_ma * 1e-3 / (gm * width)
        if gate + amplitude > VDD:
            return 0.0, gate, amplitude
        return stack.density(gate + amplitude, trough) * width * 1e3, gate, amplitude

    # The carried current rises with width and falls again once the bias sinks under threshold, so
    # take the narrowest width that carries the peak.
    narrowest = IQ_TARGET_MA * 1e-3 / (0.9 * stack.gate[-1][1])
    widths = [narrowest * 100 ** (index / 400) for index in range(401)]
    enough = [width for width in widths if carried(width)[0] >= peak_ma]
    if not enough:
        raise StepError(4, f"no width from {widths[0]:g} to {widths[-1]:g} um carries {peak_ma:.1f} mA with "
                           f"the drain at {trough:.3f} V")
    high = enough[0]
    low = widths[widths.index(high) - 1] if high > widths[0] else high
    for _ in range(40):
        middle = 0.5 * (low + high)
        if carried(middle)[0] < peak_ma:
            low = middle
        else:
            high = middle
    current, gate, amplitude = carried(high)
    return {"trough_v": trough, "gate_bias_v": gate, "gate_swing_v": amplitude, "gate_peak_v": gate + amplitude,
            "density_ma_um": current / high, "width_um": high}


# step 5

def admittance_deck(corner, wf, nf, gate_v, drain_v):
    """Y parameters of one common-source device at its bias, from two .ac runs."""
    width = wf * nf
    return header(corner) + f"""
XM1 d g 0 0 sg13_lv_nmos w={width:g}u l={LENGTH:g}u ng={nf} m=1
VG g 0 dc {gate_v} ac 1
VD d 0 dc {drain_v} ac 0
.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let y11 = -i(vg)
let y21 = -i(vd)
alter vg ac = 0
alter vd ac = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let y12 = -i(vg)
let y22 = -i(vd)
let w = 2 * pi * {FREQUENCY:g}
{result("cgg_ff_um", f"imag(ac1.y11) / w / {width:g} * 1e15")}
{result("cgd_ff_um", f"-imag(y12) / w / {width:g} * 1e15")}
{result("gm_ms_um", f"real(ac1.y21) / {width:g} * 1e3")}
{result("gds_ms_um", f"real(y22) / {width:g} * 1e3")}
.endc
.end
"""


ADMITTANCES = ("cgg_ff_um", "cgd_ff_um", "gm_ms_um", "gds_ms_um")


def unit_admittances(corner, wf, gate_v, drain_v, folder):
    results, _ = simulate(folder, admittance_deck(corner, wf, REPLICA_FINGERS, gate_v, drain_v), ADMITTANCES)
    return results


def fingers(width, wf):
    """The fewest parallel cells n of at most MOST_FINGERS fingers wf um wide that reach width."""
    total = math.ceil(width / wf - 1e-9)
    n = math.ceil(total / MOST_FINGERS)
    return math.ceil(total / n), n


def finger_choice(width, unit, current, forced=None):
    """Step 5: the widest finger whose gate corner, 1 / (2 pi Rg Cgg), stays GATE_CORNER_RATIO
    times over the carrier, with fmax for each, or the forced finger width whatever its corner."""
    options = []
    for wf in FINGER_WIDTHS:
        nf, n = fingers(width, wf)
        total = wf * nf * n
        try:
            cascode.check("nmos", wf, nf, n, LENGTH, LENGTH)
            gate = cascode.gate_resistance("nmos", wf, nf, n, LENGTH, LENGTH, current)["G1"].total
        except ValueError as error:
            options.append({"wf": wf, "nf": nf, "n": n, "refused": str(error)})
            continue
        cgg = unit["cgg_ff_um"] * total * 1e-15
        cgd = unit["cgd_ff_um"] * total * 1e-15
        gds = unit["gds_ms_um"] * total * 1e-3
        ft = unit["gm_ms_um"] * total * 1e-3 / (2 * math.pi * cgg)
        options.append({
            "wf": wf, "nf": nf, "n": n, "width_um": total, "gate_ohm": gate,
            "corner_ghz": 1 / (2 * math.pi * gate * cgg) / 1e9, "ft_ghz": ft / 1e9,
            "fmax_ghz": ft / (2 * math.sqrt(gate * (gds + 2 * math.pi * ft * cgd))) / 1e9,
        })
    if forced is not None:
        found = [option for option in options if option["wf"] == forced]
        if not found:
            raise StepError(5, f"a finger width of {forced:g} um is not one of "
                               f"{', '.join(f'{wf:g}' for wf in FINGER_WIDTHS)} um")
        if "refused" in found[0]:
            raise StepError(5, f"a finger width of {forced:g} um is refused: {found[0]['refused']}")
        return found[0], options
    fit = [option for option in options if option.get("corner_ghz", 0) >= GATE_CORNER_RATIO * FREQUENCY / 1e9]
    if not fit:
        raise StepError(5, f"no finger width of {', '.join(f'{wf:g}' for wf in FINGER_WIDTHS)} um keeps the "
                           f"gate corner {GATE_CORNER_RATIO:g} times over {FREQUENCY / 1e9:g} GHz")
    return max(fit, key=lambda option: option["wf"]), options


# step 6

def mirror_ratio(units_per_ma):
    """Smallest m:k with a common-centroid arrangement within RATIO_TOLERANCE of k/m = units_per_ma,
    or the closest one."""
    best = None
    for m in range(1, MOST_MIRROR_UNITS + 1):
        k = round(m * units_per_ma)
        if k < 1 or (m % 2 and k % 2):
            continue
        error = abs(k / m / units_per_ma - 1)
        if error <= RATIO_TOLERANCE:
            return m, k
        if best is None or error < best[0]:
            best = (error, m, k)
    if best is None:
        raise StepError(6, f"no mirror ratio near {units_per_ma:.3f}")
    return best[1], best[2]


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def capacitor_side(picofarad):
    """Side in um of a square cap_cmim of the given typical capacitance."""
    area, edge = decap.area_capacitance(), decap.edge_capacitance()
    femto = picofarad * 1e3
    side = (-4 * edge + math.sqrt(16 * edge ** 2 + 4 * area * femto)) / (2 * area)
    return on_grid(side)


def resistor_deck(corner, resistors):
    lines = [header(corner)]
    for name, (w, l) in resistors.items():
        lines.append(f"X{name} a{name} 0 0 rppd w={w:g}u l={l:g}u m=1 b=0")
        lines.append(f"V{name} a{name} 0 1")
    lines += [".control", "set num_threads=1", "op"]
    lines += [result(name, f"-1 / i(v{name.lower()})") for name in resistors]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistor_sizes(corner, values, widths, folder):
    """rppd lengths for the values at the given widths, from two lengths each at the typical corner,
    as R is linear in l."""
    short = {name: (widths[name], 2.0) for name in values}
    long = {name: (widths[name], 6.0) for name in values}
    first, _ = simulate(Path(folder) / "short", resistor_deck(corner, short), list(values))
    second, _ = simulate(Path(folder) / "long", resistor_deck(corner, long), list(values))
    sizes = {}
    for name, target in values.items():
        slope = (second[name] - first[name]) / 4.0
        length = on_grid(2.0 + (target - first[name]) / slope)
        sizes[name] = {"ohm": target, "w": widths[name], "l": length}
    drawn, _ = simulate(Path(folder) / "drawn", resistor_deck(corner, {n: (s["w"], s["l"]) for n, s in sizes.items()}),
                        list(values))
    for name, size in sizes.items():
        if abs(drawn[name] / size["ohm"] - 1) > 0.01:
            raise StepError(6, f"{name} drawn {size['w']:g} by {size['l']:g} um gives {drawn[name]:.1f} ohm, "
                               f"not {size['ohm']:g}")
        size["drawn_ohm"] = round(drawn[name], 2)
    return sizes


def resistor_widths(vswing, r_out_low):
    """RF current sets ROUT's width against the rppd limit, and the others carry next to none."""
    widths = dict.fromkeys(RESISTORS, RESISTOR_WIDTH)
    peak_ma = vswing / r_out_low * 1e3
    widths["ROUT"] = max(RESISTOR_WIDTH, math.ceil(peak_ma / RPPD_DENSITY / WIDTH_STEP) * WIDTH_STEP)
    return widths


def check_stack(chosen):
    """Step 5's stack against the model's and the primitive's limits."""
    if not 1 <= chosen["nf"] <= MOST_FINGERS:
        raise StepError(5, f"nf = {chosen['nf']} lies outside 1 to {MOST_FINGERS}")
    try:
        cascode.check("nmos", chosen["wf"], chosen["nf"], chosen["n"], LENGTH, LENGTH)
    except ValueError as error:
        raise StepError(5, f"the stack cannot be drawn: {error}") from None


def check_replica(replica):
    """Step 6's replica as the layout draws it, with a dummy gate at each end of its rows."""
    try:
        cascode.check(replica["kind"], replica["wf"], replica["nf"], replica["n"], replica["l1"], replica["l2"],
                      dummies=True)
    except ValueError as error:
        raise StepError(6, f"a replica of {replica['nf']} fingers cannot be drawn: {error}") from None


def check_drawn(resistors, capacitors):
    """Step 6's resistors and capacitors against the primitives' limits, RSTAB with CSTAB across it."""
    for name, size in resistors.items():
        try:
            if name == "RSTAB":
                across = capacitors["CSTAB"]
                rcnet.check(size["w"], size["l"], across["w"], across["l"])
            else:
                rcnet.check(size["w"], size["l"])
        except ValueError as error:
            raise StepError(6, f"{name} cannot be drawn: {error}") from None
    for name, size in capacitors.items():
        try:
            decap.check(size["w"], size["l"], 1, 1)
        except ValueError as error:
            raise StepError(6, f"{name} cannot be drawn: {error}") from None


def check_layout(sizes):
    """The whole driver drawn in memory by blocks/driver/layout.py, which refuses what no single part's check
    can see, such as a tie with no room for its via."""
    try:
        drawing.driver(tech.new_layout(), sizes)
    except (drawing.LayoutError, ValueError, RuntimeError) as error:
        raise StepError(6, f"the layout cannot draw the driver at these sizes: {error}") from None


# the whole cell

def netlist(sizes, folder):
    """The driver's netlist from its schematic at the given sizes, written by the netlist step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    draft = folder / "sizing.json"
    draft.write_text(json.dumps(sizes, indent=2) + "\n")
    out = folder / "driver.spice"
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    done = subprocess.run([sys.executable, str(NETLISTER), "--sizing", str(draft), "--out", str(out)],
                          capture_output=True, text=True, timeout=TIMEOUT, cwd=ROOT, env=environment)
    if done.returncode != 0 or not out.is_file():
        raise SizingError(f"the netlist step failed on {draft}:\n{done.stdout}{done.stderr}")
    return out


def operating_deck(corner, cell):
    """Quiescent point of the cell with ideal feeds, IN on 50 ohm."""
    devices = ("xm1", "xm1r")
    lines = [header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
             f"VOUT OUT 0 {VDD}", f"VDD VDD 0 {VDD}", f"IREF IREF 0 {IREF_UA:g}u", "RIN IN 0 50",
             ".control", "set num_threads=1", "op",
             result("iq_ma", "-(i(vout) + i(vdd)) * 1e3"), result("mid_v", "v(xdut.mid)"),
             result("gate_v", "v(xdut.g1)"), result("replica_gate_v", "v(xdut.gr)")]
    for device in devices:
        model = f"@n.xdut.{device}.nsg13_lv_nmos"
        lines += [result(f"{device[1:]}_vds_v", f"{model}[vds]"), result(f"{device[1:]}_vdss_v", f"{model}[vdss]")]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


OPERATING = ("iq_ma", "mid_v", "gate_v", "replica_gate_v", "m1_vds_v", "m1_vdss_v", "m1r_vds_v", "m1r_vdss_v")


def operating_point(corner, cell, folder):
    results, _ = simulate(folder, operating_deck(corner, cell), OPERATING)
    return results


# step 7

def pole_deck(corner, cell):
    return "\n".join([
        header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
        f"VOUT OUT 0 {VDD}", f"VDD VDD 0 {VDD}", f"IREF IREF 0 {IREF_UA:g}u", "RIN IN 0 50",
        ".control", "set num_threads=1", "pz IN 0 xdut.g1 0 vol pol", "print all", ".endc", ".end", ""])


def poles(text):
    """Poles that ngspice's pz printed, as complex numbers in rad/s."""
    found = []
    for line in text.splitlines():
        words = line.replace(",", " ").split()
        if len(words) == 4 and words[0].startswith("pole(") and words[1] == "=":
            try:
                found.append(complex(float(words[2]), float(words[3])))
            except ValueError:
                raise SizingError(f"cannot parse the pole line {line!r}") from None
    if not found:
        raise SizingError("pz printed no pole")
    return found


def slowest_pole_ns(found):
    """Time constant of the slowest pole, in ns; a pole on or right of the axis fails."""
    unstable = [pole for pole in found if pole.real >= 0]
    if unstable:
        raise SizingError(f"pz found a pole at {unstable[0]:.4g} rad/s, which does not decay")
    return 1e9 / min(-pole.real for pole in found)


def pz_pole(corner, cell, folder):
    """The slowest pole from ngspice's pole-zero analysis, in ns; it misses poles on some circuits,
    so the sizing takes the step response and tests hold the two together."""
    folder = Path(folder)
    simulate(folder, pole_deck(corner, cell))
    return slowest_pole_ns(poles((folder / "ngspice.log").read_text()))


def step_deck(corner, cell, step_ua=10.0, stop_ns=40.0):
    """The M1 gate's response to a small current step, less its final value."""
    return "\n".join([
        header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
        f"VOUT OUT 0 {VDD}", f"VDD VDD 0 {VDD}", f"IREF IREF 0 {IREF_UA:g}u", "RIN IN 0 50",
        f"IKICK 0 xdut.g1 dc {step_ua:g}u pulse(0 {step_ua:g}u 1n 10p 10p 1 2)",
        ".control", "set num_threads=1", "set wr_singlescale",
        "op", "let settled = v(xdut.g1)", 'set settled = "$&settled"',
        f"tran 10p {stop_ns:g}n 0 10p", "linearize", "let rest = v(xdut.g1) - $settled",
        "wrdata step.txt rest", "echo result settled $settled", ".endc", ".end", ""])


def decay_ns(table, start_ns, stop_ns):
    """Time constant of the slowest decay of a step response, from the slope of the log of its
    distance from the settled value between start_ns and stop_ns."""
    points = [(row[0] * 1e9, row[1]) for row in table if start_ns <= row[0] * 1e9 <= stop_ns]
    if len(points) < 10:
        raise SizingError(f"too few points between {start_ns:g} and {stop_ns:g} ns")
    if any(rest == 0 for _, rest in points) or len({math.copysign(1, rest) for _, rest in points}) != 1:
        raise SizingError("the step response crosses its settled value in the window")
    xs = [time for time, _ in points]
    ys = [math.log(abs(rest)) for _, rest in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    fit = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    if fit >= 0:
        raise SizingError("the step response does not decay")
    return -1 / fit


def step_pole(corner, cell, folder, start_ns=20.0, stop_ns=38.0):
    _, tables = simulate(folder, step_deck(corner, cell), ["settled"], ["step.txt"])
    return decay_ns(tables["step.txt"], start_ns, stop_ns)


# step 8

def impedance_deck(corner, cell, fixture_lines, node):
    """Impedance into IN or OUT over the band, the other side on its network."""
    lines = [header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
             f"VDD VDD 0 {VDD}", f"IREF IREF 0 {IREF_UA:g}u", *fixture_lines,
             f"ITEST 0 {node} dc 0 ac 1",
             ".control", "set num_threads=1", "set wr_singlescale",
             f"ac lin 21 {BAND[0]:g} {BAND[1]:g}",
             f"let z = v({node})", "wrdata z.txt real(z) imag(z)", "echo result done 1", ".endc", ".end", ""]
    return "\n".join(lines)


def impedances(corner, cell, fixture_lines, node, folder):
    _, tables = simulate(folder, impedance_deck(corner, cell, fixture_lines, node), ["done"], ["z.txt"])
    return [(row[0], complex(row[1], row[2])) for row in tables["z.txt"]]


def output_design(admittance, r_net):
    """Step 8, output side: the series capacitor that makes the port look like r_net at OUT, and the
    choke that cancels what susceptance is left with the cell's own."""
    w = omega()
    if r_net <= PORT:
        raise StepError(8, f"R_net of {r_net:.1f} ohm is under the {PORT:g} ohm port, and the fixture's "
                           "output L-section only steps up")

    def conductance(reactance):
        resistance = PORT + reactance / Q
        return resistance / (resistance ** 2 + reactance ** 2)

    low, high = 1e-3, 1e5
    for _ in range(200):
        middle = math.sqrt(low * high)
        if conductance(middle) > 1 / r_net:
            low = middle
        else:
            high = middle
    reactance = math.sqrt(low * high)
    blocking = 1 / (w * reactance)
    branch = 1 / (1 / capacitor(blocking) + PORT)
    susceptance = branch.imag + admittance.imag
    if susceptance <= 0:
        raise StepError(8, "the cell and the series capacitor leave no capacitive susceptance for the choke "
                           "to cancel")
    return {"choke": 1 / (w * susceptance), "blocking": blocking}


def input_reflection(impedance, frequency, shunt, feed):
    """|S11| in dB at the port, through a series inductor to IN and a shunt capacitor at IN."""
    at_in = 1 / (1 / impedance + capacitor(shunt, frequency))
    return reflection_db(1 / inductor(feed, frequency) + at_in)


def input_gain_db(impedance, frequency, shunt, feed, transfer):
    """|S21| in dB through the input network, from the port's source to IN, then transfer from IN to the
    output port."""
    at_in = 1 / (1 / impedance + capacitor(shunt, frequency))
    return 20 * math.log10(abs(2 * transfer * at_in / (PORT + 1 / inductor(feed, frequency) + at_in)))


def flatness(gains):
    return (max(gains) - min(gains)) / 2


def input_design(band, transfers=None, ceiling_db=None):
    """Step 8, input side: the shunt capacitor at IN and the series inductor from the port, by a grid
    search that narrows around its best point. Without transfers it takes the lowest worst reflection over
    the band. With the transfer from IN to the output port at each frequency of the band, it takes the
    flattest |S21| among the networks whose worst reflection stays under ceiling_db."""
    def worst(shunt, feed):
        return max(input_reflection(impedance, frequency, shunt, feed) for frequency, impedance in band)

    def score(shunt, feed):
        reflection = worst(shunt, feed)
        if transfers is None:
            return (reflection,)
        gains = [input_gain_db(impedance, frequency, shunt, feed, transfer)
                 for (frequency, impedance), transfer in zip(band, transfers)]
        return max(reflection - ceiling_db, 0.0), flatness(gains)

    shunts = [10 ** (-15 + 3 * index / 60) for index in range(61)]      # 1 fF to 1 pF
    feeds = [10 ** (-10 + 2.5 * index / 60) for index in range(61)]     # 0.1 nH to 32 nH
    best = min((score(shunt, feed), shunt, feed) for shunt in shunts for feed in feeds)
    span = 10 ** (3 / 60)
    for _ in range(30):
        _, shunt, feed = best
        best = min((score(shunt * a, feed * b), shunt * a, feed * b)
                   for a in (1 / span, 1, span) for b in (1 / span, 1, span))
        span = math.sqrt(span)
    _, shunt, feed = best
    found = {"shunt": shunt, "feed": feed, "worst_db": worst(shunt, feed)}
    if transfers is not None:
        found["flatness_db"] = flatness([input_gain_db(impedance, frequency, shunt, feed, transfer)
                                         for (frequency, impedance), transfer in zip(band, transfers)])
    return found


def output_lines(choke, blocking):
    """The fixture's output side with an ideal feed: the choke at Q and the series capacitor at Q to a 50 ohm
    port on node P."""
    w = omega()
    return [f"VFEED FEED 0 {VDD}", f"LCHOKE FEED OUT {choke:g}", f"RCHOKE FEED OUT {Q * w * choke:g}",
            f"CBLOCK OUT B {blocking:g}", f"RBLOCK B P {1 / (Q * w * blocking):g}", "RPORT P 0 50"]


def transfer_deck(corner, cell, fixture_lines):
    """Voltage at the output port over the band for 1 V at IN, the output on its network."""
    return "\n".join([header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
                      f"VDD VDD 0 {VDD}", f"IREF IREF 0 {IREF_UA:g}u", *fixture_lines, "VIN IN 0 dc 0 ac 1",
                      ".control", "set num_threads=1", "set wr_singlescale", f"ac lin 21 {BAND[0]:g} {BAND[1]:g}",
                      "let a = v(p)", "wrdata a.txt real(a) imag(a)", "echo result done 1", ".endc", ".end", ""])


def transfers(corner, cell, fixture_lines, folder):
    _, tables = simulate(folder, transfer_deck(corner, cell, fixture_lines), ["done"], ["a.txt"])
    return [(row[0], complex(row[1], row[2])) for row in tables["a.txt"]]


def fixture_text(folder, fixture):
    """benches/fixture.spice with its values written beside it, for runs outside the sign-off."""
    values = Path(folder) / "fixture_values.spice"
    values.write_text(schematic.fixture_parameters(fixture))
    text = FIXTURE.read_text()
    return text.replace("$ROOT/build/netlists/driver_fixture.spice", str(values))


def bench_deck(corner, cell, bench, folder, fixture):
    """A bench of benches/ around the cell's netlist at one corner, with its fixture written out, as the
    sign-off assembles it, for runs outside the sign-off."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(bench).read_text().replace(".include $ROOT/benches/fixture.spice", fixture_text(folder, fixture))
    return "\n".join([header(corner), f".param vdd={VDD}", f".include {cell}", text])


def fixture_sp(corner, cell, fixture, folder):
    """The worst |S11| over the band, |S21| at the carrier and the flatness of |S21| over the band in dB,
    through the fixture at 0 nH, from the sp bench itself."""
    simulate(folder, bench_deck(corner, cell, SP_BENCH, folder, fixture))
    try:
        band = rf.read_sp(Path(folder) / "fixture_band_0")
        return rf.s11_max_db(band, BAND)[0], rf.gain_db(band, FREQUENCY), rf.flatness_db(band, BAND)
    except rf.RfError as error:
        raise SizingError(f"the sp bench in {folder}: {error}") from None


# the eight steps

def corner_ratios(corners, folder):
    """rppd value at each corner over its typical value, at the default width."""
    probe = {"ROUT": (RESISTOR_WIDTH, 4.0)}
    found = gather([(simulate, Path(folder) / name, resistor_deck(corner, probe), ["ROUT"])
                    for name, corner in corners.items()])
    values = {name: results["ROUT"] for name, (results, _) in zip(corners, found)}
    return {name: value / values["typical"] for name, value in values.items()}


def one_pass(corners, rows, state, folder):
    slow, typical = corners["slow_hot"], corners["typical"]
    steps = {}
    folder = Path(folder)

    # 1. targets
    target = state["target"]
    r_out = RESISTORS["ROUT"] * state["rppd"]["slow_hot"]
    steps[1] = {"p1db_dbm": target, "loss_db": state["loss_db"], "rout_ohm": r_out,
                "rout_by_corner_ohm": {name: RESISTORS["ROUT"] * ratio for name, ratio in state["rppd"].items()},
                "choke_loss_ohm": state["r_choke"]}

    # 2. swing
    slow_stack, typical_stack = gather([(Stack, slow, state["wf"], folder / "stack_slow_hot"),
                                        (Stack, typical, state["wf"], folder / "stack_typical")])
    density = IQ_TARGET_MA * 1e-3 / state["width"]
    steps[2] = {"quiescent_ua_um": density * 1e6,
                **swing(slow_stack, density, state["gate_swing"], rows["vds_p1db"]["max"])}
    vswing = steps[2]["vswing_v"]

    # 3. load line
    steps[3] = load_line(target, vswing, state["loss_db"], r_out, state["r_choke"])

    # 4. width
    steps[4] = width_for(slow_stack, vswing, steps[3]["fundamental_ma"], steps[3]["peak_ma"])

    # 5. fingers
    bias, _, _ = typical_stack.bias(IQ_TARGET_MA * 1e-3 / steps[4]["width_um"])
    unit = unit_admittances(typical, state["wf"], bias, VDD / 2, folder / "admittance")
    chosen, options = finger_choice(steps[4]["width_um"], unit, STACK_CURRENT_MA, state["finger_width"])
    steps[5] = {"unit": unit, "options": options, "chosen": chosen, "current_ma": STACK_CURRENT_MA}
    check_stack(chosen)

    # 6. bias
    replica_fingers = state["replica_fingers"]
    replica = {"kind": "nmos", "wf": chosen["wf"], "nf": replica_fingers, "n": 1, "l1": LENGTH, "l2": LENGTH}
    check_replica(replica)
    ratio = chosen["nf"] * chosen["n"] / replica_fingers
    replica_ua = IQ_TARGET_MA * 1e3 / ratio
    m, k = mirror_ratio(replica_ua / IREF_UA)
    try:
        mirror.check(MIRROR_UNIT["kind"], MIRROR_UNIT["wf"], MIRROR_UNIT["nf"], MIRROR_UNIT["l"], m, k)
    except ValueError as error:
        raise StepError(6, f"the mirror at {m}:{k} cannot be drawn: {error}") from None
    widths = resistor_widths(vswing, RESISTORS["ROUT"] * min(state["rppd"].values()))
    resistors = resistor_sizes(typical, {**RESISTORS, "RB": state["rb"]}, widths, folder / "resistors")
    capacitors = {name: {"pf": value, "w": capacitor_side(value), "l": capacitor_side(value)}
                  for name, value in CAPACITORS.items()}
    check_drawn(resistors, capacitors)
    sizes = {
        "generator": GENERATOR,
        "stack": {"kind": "nmos", "wf": chosen["wf"], "nf": chosen["nf"], "n": chosen["n"],
                  "l1": LENGTH, "l2": LENGTH, "current": STACK_CURRENT_MA},
        "replica": replica,
        "mirror": {**MIRROR_UNIT, "m": m, "k": k, "iref_ua": IREF_UA, "vout_v": MIRROR_VOUT},
        "resistors": {name: {key: size[key] for key in ("ohm", "w", "l")} for name, size in resistors.items()},
        "capacitors": capacitors,
    }
    cell = netlist(sizes, folder / "netlist")
    doubled = json.loads(json.dumps(sizes))
    doubled["mirror"]["k"] = 2 * k
    doubled_cell = netlist(doubled, folder / "netlist_doubled")
    points = gather([(operating_point, corner, cell, folder / f"op_{name}") for name, corner in corners.items()]
                    + [(operating_point, corner, doubled_cell, folder / f"op_doubled_{name}")
                       for name, corner in corners.items()])
    operating = dict(zip(corners, points[:len(corners)]))
    steps[6] = {"ratio": ratio, "replica_ua": replica_ua, "m": m, "k": k, "resistors": resistors,
                "capacitors": capacitors, "iq_ma": {name: point["iq_ma"] for name, point in operating.items()},
                "doubled_iq_ma": {name: point["iq_ma"] for name, point in zip(corners, points[len(corners):])}}

    # 7. operating points and the bias pole
    margins = {}
    for name, point in operating.items():
        for device in ("m1", "m1r"):
            margin = point[f"{device}_vds_v"] - point[f"{device}_vdss_v"]
            margins[f"{device}_{name}"] = margin
            if margin < SATURATION_MARGIN:
                raise StepError(7, f"{device.upper()} has {margin:.3f} V of Vds over saturation at {name}, "
                                   f"under {SATURATION_MARGIN:g} V")
    pole = step_pole(slow, cell, folder / "pole")
    steps[7] = {"operating": operating, "margins_v": margins, "pole_ns": pole, "rb_ohm": state["rb"]}

    # 8. matching at typical
    sizes["fixture"], steps[8] = match(typical, cell, steps[3]["r_net"], folder)
    return sizes, steps


def match(corner, cell, r_net, folder):
    """Step 8 on a cell's netlist: the output network that presents r_net at OUT, and the flattest input
    network whose worst S11 stays S11_GUARD_DB under the target, with the fixture's figures at 0 nH."""
    folder = Path(folder)
    ideal_output = [f"VFEED FEED 0 {VDD}", "LFEED FEED OUT 1", "RIN IN 0 50"]
    outward = impedances(corner, cell, ideal_output, "OUT", folder / "z_out")
    at_carrier = min(outward, key=lambda row: abs(row[0] - FREQUENCY))[1]
    output = output_design(1 / at_carrier, r_net)
    loaded = output_lines(output["choke"], output["blocking"])
    inward = impedances(corner, cell, loaded + ["LIN IN 0 1"], "IN", folder / "z_in")
    onward = transfers(corner, cell, loaded, folder / "transfer")
    if [round(frequency) for frequency, _ in onward] != [round(frequency) for frequency, _ in inward]:
        raise StepError(8, "the impedance and the transfer runs gave different frequencies")
    matched = input_design(inward, [transfer for _, transfer in onward], S11_TARGET_DB - S11_GUARD_DB)
    fixture = {"frequency_ghz": FREQUENCY / 1e9, "q": Q, "supply_q": SUPPLY_Q, "port_ohm": PORT,
               "iref_ua": IREF_UA, "choke_nh": round(output["choke"] * 1e9, 4),
               "blocking_pf": round(output["blocking"] * 1e12, 4), "shunt_pf": round(matched["shunt"] * 1e12, 4),
               "feed_nh": round(matched["feed"] * 1e9, 4)}
    worst, gain, flat = fixture_sp(corner, cell, fixture, folder / "fixture_sp")
    if worst > S11_TARGET_DB:
        raise StepError(8, f"S11 reaches {worst:.2f} dB in band at {corner['name']} through the fixture, over "
                           f"{S11_TARGET_DB:g} dB")
    return fixture, {"out_admittance_ms": (1e3 / at_carrier), "in_impedance_ohm": min(
        inward, key=lambda row: abs(row[0] - FREQUENCY))[1], "fixture": fixture, "s11_max_db": worst,
        "predicted_s11_db": matched["worst_db"], "predicted_flatness_db": matched["flatness_db"],
        "gain_db": gain, "flatness_db": flat}


def rematched(sizes, cell, folder):
    """The committed sizes with step 8 chosen again on another netlist of the same driver (an extracted one),
    and the figures of that match."""
    corners, _ = load_limits()
    if not Path(cell).is_file():
        raise SizingError(f"no netlist at {cell}")
    fixture, found = match(corners["typical"], Path(cell).resolve(), sizes["figures"]["r_net_ohm"], folder)
    changed = json.loads(json.dumps(sizes))
    changed["fixture"] = fixture
    changed["figures"].update(s11_max_db=round(found["s11_max_db"], 3), gain_db=round(found["gain_db"], 3),
                              flatness_db=round(found["flatness_db"], 3))
    return changed, found


def default_target(rows):
    """The P1dB target in dBm at slow_hot: the row's minimum and the margin."""
    return rows["p1db"]["min"] + P1DB_MARGIN_DB


def least_rb(corner, folder):
    """The least RB that rppd draws at RB's width, at its shortest length, rounded up to 10 ohm."""
    shortest = {"RB": (RESISTOR_WIDTH, tech.quantity("rppd_minL"))}
    found, _ = simulate(folder, resistor_deck(corner, shortest), ["RB"])
    return math.ceil(found["RB"] / 10) * 10.0


def lowered(rb, pole_ns, least, before=None):
    """RB for the next pass, and whether it is held there from now on. RB is scaled with the pole where that
    is over the target, in steps of 10 ohm and down to least at most. before is the (RB, pole) of the pass
    before this one. Where RB fell since then and the pole did not, a lower RB gains nothing, so RB goes
    back to that pass's and is held."""
    if before and rb < before[0] and pole_ns >= before[1]:
        return before[0], True
    if pole_ns <= POLE_TARGET_NS:
        return rb, False
    scaled = max(least, math.floor(rb * 0.95 * POLE_TARGET_NS / pole_ns / 10) * 10.0)
    return scaled, scaled == rb


def check_pole(pole_ns, rb, least):
    """Refuses a settled pole that is not under the limit of the bias settling row, with the reason RB went no
    lower."""
    if pole_ns < POLE_LIMIT_NS:
        return
    why = "rppd draws no lower RB" if rb <= least else "a lower RB did not make it faster"
    raise StepError(7, f"the slowest bias pole is {pole_ns:.2f} ns at slow_hot with RB {rb:g} ohm, not under "
                       f"the {POLE_LIMIT_NS:g} ns limit, and {why}")


def converge(corners, rows, folder, passes=PASSES, target=None, finger_width=None, replica_fingers=REPLICA_FINGERS):
    """Sizes at the P1dB target in dBm at slow_hot (the row's minimum with P1DB_MARGIN_DB over it unless
    given), at the widest finger that step 5 allows unless finger_width is given."""
    # The first pass starts from a width, a choke and an output loss near the sized ones, because a narrow
    # and lossless start biases the stack high, halves the swing and puts R_net under the port, which
    # step 8 refuses.
    state = {"rppd": corner_ratios(corners, Path(folder) / "rppd"), "loss_db": FIRST_LOSS_DB,
             "r_choke": choke_loss(FIRST_CHOKE), "wf": finger_width or 4.0, "width": FIRST_WIDTH, "gate_swing": 0.0, "rb": RESISTORS["RB"],
             "target": default_target(rows) if target is None else target,
             "finger_width": finger_width, "replica_fingers": replica_fingers}
    least = least_rb(corners["typical"], Path(folder) / "least_rb")
    previous = before = None
    held = False
    for index in range(1, passes + 1):
        sizes, steps = one_pass(corners, rows, state, Path(folder) / f"pass_{index}")
        chosen = steps[5]["chosen"]
        choke = sizes["fixture"]["choke_nh"]
        pole = steps[7]["pole_ns"]
        print(f"pass {index}: W {steps[4]['width_um']:.1f} um, Wf {chosen['wf']:g} Nf {chosen['nf']} "
              f"n {chosen['n']}, mirror {steps[6]['m']}:{steps[6]['k']}, choke {choke:.3f} nH, "
              f"R_net {steps[3]['r_net']:.2f} ohm, RB {state['rb']:g} ohm, pole {pole:.2f} ns", flush=True)
        key = (chosen["wf"], chosen["nf"], chosen["n"], steps[6]["m"], steps[6]["k"], state["rb"])
        settled = previous and previous[0] == key and abs(previous[1] / choke - 1) < 0.01
        if settled and (pole <= POLE_TARGET_NS or held):
            check_pole(pole, state["rb"], least)
            check_layout(sizes)
            return sizes, steps
        previous = (key, choke)

        # RB for the next pass
        if not held:
            rb, held = lowered(state["rb"], pole, least, before)
            before = (state["rb"], pole)
            state["rb"] = rb
        state.update(wf=chosen["wf"], width=chosen["width_um"], r_choke=choke_loss(choke * 1e-9),
                     gate_swing=steps[4]["gate_swing_v"], loss_db=output_loss_db(steps[3]["r_net"]) or 0.0)
    if steps[7]["pole_ns"] >= POLE_LIMIT_NS:
        raise StepError(7, f"the slowest bias pole is {steps[7]['pole_ns']:.2f} ns at slow_hot with RB "
                           f"{steps[7]['rb_ohm']:g} ohm, not under {POLE_LIMIT_NS:g} ns, after {passes} passes")
    raise SizingError(f"the sizes did not settle in {passes} passes")


def report(steps):
    """Each step's numbers, as the sizing reached them on its last pass."""
    one, two, three, four, five, six, seven, eight = (steps[index] for index in range(1, 9))
    corners = ", ".join(f"{name} {value:.1f}" for name, value in one["rout_by_corner_ohm"].items())
    say(1, f"P1dB target {one['p1db_dbm']:.1f} dBm at slow_hot; output network loss {one['loss_db']:.2f} dB; "
           f"ROUT {corners} ohm; choke loss {one['choke_loss_ohm']:.0f} ohm")
    say(2, f"quiescent density {two['quiescent_ua_um']:.1f} uA/um at {two['gate_v']:.3f} V; knee "
           f"{two['knee_v']:.3f} V; middle node {two['middle_q_v']:.3f} V at rest and {two['middle_peak_v']:.3f} V "
           f"at the drain's peak; swing {two['by_knee_v']:.3f} V by the knee, {two['by_vds_v']:.3f} V by the "
           f"{two['vds_budget_v']:.2f} V budget; Vswing {two['vswing_v']:.3f} V")
    say(3, f"drain power {three['drain_mw']:.2f} mW (network {three['network_mw']:.2f}, ROUT {three['rout_mw']:.2f}, "
           f"choke {three['choke_mw']:.2f}); Ropt {three['r_opt']:.2f} ohm; R_net {three['r_net']:.2f} ohm; "
           f"I1 {three['fundamental_ma']:.2f} mA; peak {three['peak_ma']:.2f} mA")
    say(4, f"trough {four['trough_v']:.3f} V; gate {four['gate_bias_v']:.3f} V + {four['gate_swing_v']:.3f} V; "
           f"{four['density_ma_um']:.4f} mA/um; W {four['width_um']:.1f} um")
    unit = five["unit"]
    say(5, f"per um: Cgg {unit['cgg_ff_um']:.3f} fF, Cgd {unit['cgd_ff_um']:.3f} fF, gm {unit['gm_ms_um']:.4f} mS, "
           f"gds {unit['gds_ms_um']:.5f} mS; wiring for {five['current_ma']:g} mA")
    for option in five["options"]:
        if "refused" in option:
            say(5, f"  Wf {option['wf']:g}: refused, {option['refused']}")
        else:
            say(5, f"  Wf {option['wf']:g} Nf {option['nf']} n {option['n']}: Rg {option['gate_ohm']:.2f} ohm, "
                   f"corner {option['corner_ghz']:.0f} GHz, fT {option['ft_ghz']:.1f} GHz, fmax {option['fmax_ghz']:.1f} GHz")
    chosen = five["chosen"]
    say(5, f"chosen Wf {chosen['wf']:g} Nf {chosen['nf']} n {chosen['n']}, {chosen['width_um']:g} um")
    say(6, f"replica 1/{six['ratio']:g} at {six['replica_ua']:.1f} uA; mirror {six['m']}:{six['k']}")
    for name, size in six["resistors"].items():
        say(6, f"  {name} {size['ohm']:g} ohm: w {size['w']:g} l {size['l']:g} um, {size['drawn_ohm']:.1f} ohm")
    for name, size in six["capacitors"].items():
        say(6, f"  {name} {size['pf']:g} pF: {size['w']:g} x {size['l']:g} um")
    for name in six["iq_ma"]:
        say(6, f"  Iq {six['iq_ma'][name]:.3f} mA at {name}, {six['doubled_iq_ma'][name]:.3f} mA at "
               f"{six['m']}:{2 * six['k']}")
    for name, point in seven["operating"].items():
        say(7, f"{name}: middle {point['mid_v']:.3f} V, M1 {point['m1_vds_v'] - point['m1_vdss_v']:.3f} V and M1R "
               f"{point['m1r_vds_v'] - point['m1r_vdss_v']:.3f} V over saturation")
    over = "" if seven["pole_ns"] <= POLE_TARGET_NS else \
        f", over the {POLE_TARGET_NS:g} ns target and under the {POLE_LIMIT_NS:g} ns limit"
    say(7, f"slowest bias pole {seven['pole_ns']:.2f} ns at slow_hot with RB {seven['rb_ohm']:g} ohm{over}")
    fixture = eight["fixture"]
    say(8, f"Y(OUT) {eight['out_admittance_ms'].real:.3f}{eight['out_admittance_ms'].imag:+.3f}j mS, "
           f"Z(IN) {eight['in_impedance_ohm'].real:.2f}{eight['in_impedance_ohm'].imag:+.2f}j ohm at typical")
    say(8, f"choke {fixture['choke_nh']:g} nH, series {fixture['blocking_pf']:g} pF to the port; "
           f"{fixture['feed_nh']:g} nH from the port, {fixture['shunt_pf']:g} pF at IN")
    say(8, f"S11 at most {eight['s11_max_db']:.2f} dB in band ({eight['predicted_s11_db']:.2f} dB predicted), "
           f"|S21| {eight['gain_db']:.2f} dB at {FREQUENCY / 1e9:g} GHz, flatness {eight['flatness_db']:.3f} dB "
           f"({eight['predicted_flatness_db']:.3f} dB predicted), at typical")


def figures(steps):
    """What the sizing found, kept in the file beside the sizes."""
    return {
        "vswing_v": round(steps[2]["vswing_v"], 4),
        "r_opt_ohm": round(steps[3]["r_opt"], 3),
        "r_net_ohm": round(steps[3]["r_net"], 3),
        "peak_ma": round(steps[3]["peak_ma"], 3),
        "width_um": round(steps[4]["width_um"], 2),
        "gate_corner_ghz": round(steps[5]["chosen"]["corner_ghz"], 3),
        "fmax_ghz": round(steps[5]["chosen"]["fmax_ghz"], 3),
        "iq_ma": {name: round(value, 4) for name, value in steps[6]["iq_ma"].items()},
        "doubled_iq_ma": {name: round(value, 4) for name, value in steps[6]["doubled_iq_ma"].items()},
        "pole_ns": round(steps[7]["pole_ns"], 3),
        "s11_max_db": round(steps[8]["s11_max_db"], 3),
        "gain_db": round(steps[8]["gain_db"], 3),
        "flatness_db": round(steps[8]["flatness_db"], 3),
    }


def check_options(rows, target, finger_width, replica_fingers):
    """The command line's target, finger width and replica size, before any run."""
    least = rows["p1db"]["min"]
    if target is not None and not (math.isfinite(target) and target >= least):
        raise SizingError(f"--target {target:g} dBm is not at or over the {least:g} dBm P1dB row")
    if finger_width is not None and finger_width not in FINGER_WIDTHS:
        raise SizingError(f"--finger-width {finger_width:g} um is not one of "
                          f"{', '.join(f'{wf:g}' for wf in FINGER_WIDTHS)} um")
    if replica_fingers < 2:
        raise SizingError(f"--replica-fingers {replica_fingers} is under 2, the fewest that the layout draws "
                          "with the replica's dummy gates")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=SIZING, type=Path, help="sizing file to write")
    parser.add_argument("--runs", default=RUNS, type=Path, help="folder for the ngspice runs")
    parser.add_argument("--target", type=float, help="P1dB target in dBm at slow_hot (default: the row's "
                                                      f"minimum and {P1DB_MARGIN_DB:g} dB)")
    parser.add_argument("--finger-width", type=float, help="finger width in um, in place of step 5's choice")
    parser.add_argument("--replica-fingers", type=int, default=REPLICA_FINGERS)
    parser.add_argument("--match-on", type=Path, metavar="NETLIST",
                        help="keep the committed sizes and choose only step 8's match again, on this netlist of "
                             "the driver (an extracted one)")
    args = parser.parse_args(argv)
    if args.match_on:
        try:
            sizes, found = rematched(schematic.load(SIZING), args.match_on, args.runs / "match")
        except (SizingError, schematic.SizingError) as error:
            print(f"sizing: {error}", file=sys.stderr)
            return 1
        fixture = sizes["fixture"]
        print(f"step 8 on {args.match_on}: choke {fixture['choke_nh']:g} nH, blocking {fixture['blocking_pf']:g} pF, "
              f"shunt {fixture['shunt_pf']:g} pF, feed {fixture['feed_nh']:g} nH; at typical S11 "
              f"{found['s11_max_db']:.2f} dB, gain {found['gain_db']:.2f} dB, flatness {found['flatness_db']:.3f} dB")
        args.out.write_text(json.dumps(sizes, indent=2) + "\n")
        print(f"wrote {args.out}")
        return 0
    try:
        corners, rows = load_limits()
        check_options(rows, args.target, args.finger_width, args.replica_fingers)
        sizes, steps = converge(corners, rows, args.runs, target=args.target, finger_width=args.finger_width,
                                replica_fingers=args.replica_fingers)
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    report(steps)
    sizes["figures"] = figures(steps)
    args.out.write_text(json.dumps(sizes, indent=2) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Trade-off study of the driver's sizing on its schematic: the P1dB target, the finger width and the
replica's size, written to doc/driver_sizing.md from the runs it makes."""

import argparse
import contextlib
import json
import math
import os
import statistics
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from beamlay import cascode, mirror, mos, ngspice, rf, tech  # noqa: E402
from blocks.driver import netlist as schematic  # noqa: E402
from blocks.driver import sizing  # noqa: E402

DOC = ROOT / "doc" / "driver_sizing.md"
RESULTS = ROOT / "doc" / "driver_sizing.json"
PLOTS = {"target": ROOT / "doc" / "driver_sizing_target.svg", "replica": ROOT / "doc" / "driver_sizing_replica.svg"}
RUNS = ROOT / "build" / "study"
SP_BENCH = ROOT / "benches" / "sp.spice"
QUIESCENT_BENCH = ROOT / "benches" / "quiescent.spice"

# points of the study
TARGETS_DBM = (5.5, 6.0, 6.5, 7.0, 7.5)
REPLICA_FINGERS = (2, 4, 8)
INDUCTANCES_NH = (0.0, 0.4, 1.0)
SEEDS = tuple(range(1, 41))
SCORE_SEEDS = tuple(range(1001, 1201))

# what the chosen sizing must give on the schematic
AIM_P1DB_DBM = 7.5
LEAST_GAIN_DB = 12.5
LEAST_K = 1.2
MOST_VDS_V = 1.46
MOST_IQ_MA = 9.0
MOST_SAMPLE_MA = 9.5

TIMEOUT = 900
WORKERS = 2


class StudyError(Exception):
    def __init__(self, message, reason=None):
        super().__init__(message)
        self.reason = reason or message


class Refused(StudyError):
    """A sizing that a step of the script refused, which a table shows with its reason."""


# checks of the study's own inputs

def check_target(dbm, rows):
    """A P1dB target in dBm at slow_hot, which must be finite and over the row."""
    least = rows["p1db"]["min"]
    if not isinstance(dbm, (int, float)) or not math.isfinite(dbm) or dbm <= least:
        raise StudyError(f"target: {dbm!r} dBm is not a number over the {least:g} dBm row")
    return float(dbm)


def check_finger_width(wf):
    if wf not in sizing.FINGER_WIDTHS:
        raise StudyError(f"finger width: {wf!r} um is not one of "
                         f"{', '.join(f'{width:g}' for width in sizing.FINGER_WIDTHS)} um")
    return wf


def check_replica(fingers, stack):
    """A replica of fingers fingers of the stack's Wf, which the cascode must draw with a dummy gate at each
    end of its rows, as the layout draws the replica."""
    if not isinstance(fingers, int) or fingers < 1:
        raise StudyError(f"replica size: {fingers!r} fingers is not a positive whole number")
    try:
        cascode.check("nmos", stack["wf"], fingers, 1, stack["l1"], stack["l2"], dummies=True)
    except ValueError as error:
        raise StudyError(f"replica size: {fingers} fingers of {stack['wf']:g} um: {error}") from None
    if stack["nf"] * stack["n"] <= fingers:
        raise StudyError(f"replica size: {fingers} fingers is not under the stack's {stack['nf'] * stack['n']}")
    return fingers


# picking

def meets(point):
    """The figures of a point that miss what the study asks of the chosen sizing, by name."""
    missed = []
    if point["p1db_slow_hot_dbm"] < AIM_P1DB_DBM:
        missed.append("p1db")
    if point["gain_slow_hot_db"] < LEAST_GAIN_DB:
        missed.append("gain")
    if point["k_cell_min"] < LEAST_K:
        missed.append("k")
    if point["vds_max_v"] >= MOST_VDS_V:
        missed.append("vds")
    if point["iq_typical_ma"] > MOST_IQ_MA:
        missed.append("iq")
    return missed


def choose_target(points):
    """The lowest target whose point meets every figure, or, where none does, the one that reaches the
    highest P1dB among those that keep every other figure, with the figures that bind it."""
    ordered = sorted(points, key=lambda point: point["target_dbm"])
    for point in ordered:
        if not meets(point):
            return point["target_dbm"], []
    kept = [point for point in ordered if meets(point) == ["p1db"]]
    if kept:
        best = max(kept, key=lambda point: point["p1db_slow_hot_dbm"])
        return best["target_dbm"], ["p1db"]
    best = min(ordered, key=lambda point: (len(meets(point)), -point["p1db_slow_hot_dbm"]))
    return best["target_dbm"], meets(best)


def choose_replica(rows):
    """The replica size whose 40 samples all stay under MOST_SAMPLE_MA at the least extra current, or
    None where no size does."""
    fit = [row for row in rows if row["largest_ma"] < MOST_SAMPLE_MA]
    if not fit:
        return None
    return min(fit, key=lambda row: row["replica_ua"])["fingers"]


def widest_fit(options):
    """The widest finger that step 5 allows, among options that were not refused."""
    fit = [option for option in options
           if "refused" not in option and option["corner_ghz"] >= sizing.GATE_CORNER_RATIO * sizing.FREQUENCY / 1e9]
    if not fit:
        raise StudyError("no finger width keeps step 5's gate corner")
    return max(fit, key=lambda option: option["wf"])["wf"]


# runs

def figures_of(text, names):
    """The 'name = number' lines of a bench's output, each of names exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and not line.startswith("#"):
            try:
                value = float(words[2])
            except ValueError:
                raise StudyError(f"cannot parse {line!r}") from None
            if not math.isfinite(value) or words[0] in found:
                raise StudyError(f"{line!r} is not finite or is given twice")
            found[words[0]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"no value for {', '.join(missing)}")
    return found


def write_header(folder, corner):
    """The conditions that the sign-off puts before a deck, for runs outside it."""
    path = Path(folder) / f"header_{corner['name']}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(sizing.header(corner) + f".param vdd={sizing.VDD}\n")
    return path


def mismatch_header(seed, corner=None):
    """A corner (typical if none) with the kit's mismatch sections, in the order the sign-off writes them, so
    that at typical a seed draws the same sample as the sign-off's sample of that number."""
    corner = corner or {"name": "typical", "process": "tt", "res": "typ", "cap": "typ", "temp": 27}
    return "\n".join([
        f"* {corner['name']}, mismatch seed {seed}",
        f".lib cornerMOSlv.lib mos_{corner['process']}_mismatch",
        f".lib cornerMOShv.lib mos_{corner['process']}_mismatch",
        f".lib cornerRES.lib res_{corner['res']}_mismatch",
        f".lib cornerCAP.lib cap_{corner['cap']}_mismatch",
        f".lib cornerHBT.lib hbt_{corner['res']}_mismatch",
        f".lib cornerDIO.lib dio_{corner['process']}",
        ".include sg13g2_bondpad.lib",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={sizing.VDD}",
        "",
    ])


def quiescent(folder, cell, fixture, head):
    """Iq and the replica branch's current from the quiescent bench under the given conditions."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = QUIESCENT_BENCH.read_text().replace(".include $ROOT/benches/fixture.spice",
                                               sizing.fixture_text(folder, fixture))
    try:
        output = ngspice.run(folder, "deck.spice", "\n".join([head, f".include {cell}", text]), timeout=TIMEOUT)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None
    found = figures_of(output, ("iq_ma", "vdd_ua"))
    return {"iq_ma": found["iq_ma"], "replica_ua": found["vdd_ua"] - fixture["iref_ua"]}


GM_ID = {"m1": "xdut.xm1.nsg13_lv_nmos", "m1r": "xdut.xm1r.nsg13_lv_nmos", "mp1": "xdut.xmir.xm1.nsg13_lv_pmos",
         "mp2": "xdut.xmir.xm2.nsg13_lv_pmos"}


def gm_over_id(folder, corner, cell):
    """gm/Id in 1/V of M1, M1R and the mirror's two devices at the quiescent point, IN on 50 ohm and the
    drain and VDD held at the supply."""
    lines = [sizing.header(corner), f".include {cell}", "XDUT IN OUT VDD IREF 0 driver",
             f"VOUT OUT 0 {sizing.VDD}", f"VDD VDD 0 {sizing.VDD}", f"IREF IREF 0 {sizing.IREF_UA:g}u", "RIN IN 0 50",
             ".control", "set num_threads=1", "op"]
    for name, device in GM_ID.items():
        lines += [f"let gm_id_{name} = abs(@n.{device}[gm] / @n.{device}[ids])", f"echo gm_id_{name} = $&gm_id_{name}"]
    try:
        output = ngspice.run(folder, "deck.spice", "\n".join(lines + [".endc", ".end", ""]), timeout=TIMEOUT)
    except ngspice.NgspiceError as error:
        raise StudyError(str(error)) from None
    return figures_of(output, [f"gm_id_{name}" for name in GM_ID])


def sp(folder, corner, cell, fixture):
    folder = Path(folder)
    try:
        sizing.simulate(folder, sizing.bench_deck(corner, cell, SP_BENCH, folder, fixture))
        return rf.sp_figures(folder, INDUCTANCES_NH, 0.0)
    except (sizing.SizingError, rf.RfError) as error:
        raise StudyError(f"sp at {corner['name']}: {error}") from None


def compression(folder, corner, cell, values):
    """The compression bench's figures at one corner, from the bench's own command."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_HEADER=str(write_header(folder, corner)), SIGNOFF_NETLIST=str(cell),
                       PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))
    try:
        done = subprocess.run([sys.executable, "-m", "beamlay.compression", "--dir", str(folder),
                               "--fixture", str(values)], capture_output=True, text=True, timeout=TIMEOUT,
                              cwd=ROOT, env=environment)
    except subprocess.TimeoutExpired:
        raise StudyError(f"compression at {corner['name']} ran over {TIMEOUT} s in {folder}") from None
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"compression at {corner['name']} failed: {done.stderr.strip()}")
    return figures_of(done.stdout, ("p1db_dbm", "small_signal_gain_db", "vds_max_v", "pae_pct", "pae_choke_ma"))


def corner_figures(folder, corner, cell, fixture, values):
    small = sp(Path(folder) / f"sp_{corner['name']}", corner, cell, fixture)
    large = compression(Path(folder) / f"compression_{corner['name']}", corner, cell, values)
    return {**small, **{f"large_{key}": value for key, value in large.items()}}


def evaluate(folder, sizes, corners, workers=1):
    """Every figure of the study at one set of sizes: sp and compression at each corner, Iq at typical."""
    folder = Path(folder).resolve()
    try:
        cell = sizing.netlist(sizes, folder / "netlist")
        values = folder / "fixture_values.spice"
        values.write_text(schematic.fixture_parameters(sizes["fixture"]))
    except (sizing.SizingError, ValueError) as error:
        raise StudyError(str(error)) from None
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(corner_figures, folder, corner, cell, sizes["fixture"], values)
                   for name, corner in corners.items()}
    found = {name: future.result() for name, future in futures.items()}
    rest = quiescent(folder / "quiescent", cell, sizes["fixture"], write_header(folder, corners["typical"]).read_text())
    return summary(found, rest)


def summary(found, rest):
    """The figures the tables show, from the per-corner figures of sp and compression."""
    cells = [value for figures in found.values() for key, value in figures.items() if key.startswith("k_min_cell_")]
    if not cells:
        raise StudyError("no cell-plane k")
    return {
        "p1db_slow_hot_dbm": found["slow_hot"]["large_p1db_dbm"],
        "gain_slow_hot_db": found["slow_hot"]["gain_db"],
        "pae_slow_hot_pct": found["slow_hot"]["large_pae_pct"],
        "k_cell_min": min(cells),
        "k_min": min(figures["k_min"] for figures in found.values()),
        "delta_max": max(figures["delta_max"] for figures in found.values()),
        "vds_max_v": max(figures["large_vds_max_v"] for figures in found.values()),
        "drain_ma": max(figures["large_pae_choke_ma"] for figures in found.values()),
        "iq_typical_ma": rest["iq_ma"],
        "replica_ua": rest["replica_ua"],
        "corners": {name: {"p1db_dbm": figures["large_p1db_dbm"], "gain_db": figures["gain_db"],
                           "s11_max_db": figures["s11_max_db"], "flatness_db": figures["flatness_db"],
                           "k_cell": min(value for key, value in figures.items() if key.startswith("k_min_cell_")),
                           "vds_max_v": figures["large_vds_max_v"], "pae_pct": figures["large_pae_pct"]}
                    for name, figures in found.items()},
    }


def size(folder, corners, rows, target, finger_width=None, replica_fingers=sizing.REPLICA_FINGERS):
    """The sizing script's sizes and step 5's options at a target, its log kept in folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "sizing.log", "w") as log, contextlib.redirect_stdout(log):
        try:
            sizes, steps = sizing.converge(corners, rows, folder / "runs", target=target, finger_width=finger_width,
                                           replica_fingers=replica_fingers)
        except sizing.SizingError as error:
            kind = Refused if isinstance(error, sizing.StepError) else StudyError
            raise kind(f"target {target:g} dBm, finger width {finger_width or 'of step 5'}, replica "
                       f"{replica_fingers} fingers: {error}", str(error)) from None
        sizing.report(steps)
    sizes["figures"] = sizing.figures(steps)
    (folder / "sizing.json").write_text(json.dumps(sizes, indent=2) + "\n")
    return sizes, steps[5]["options"]


def bounding_area(draw, *arguments):
    """Area in um2 of the bounding box of the cell that draw(layout, *arguments) makes."""
    layout = tech.new_layout()
    box = draw(layout, *arguments).dbbox()
    return box.width() * box.height()


def drawn_area(stack, current):
    """Area of the stack as cascode() draws it for current mA."""
    return bounding_area(cascode.cascode, stack["kind"], stack["wf"], stack["nf"], stack["n"], stack["l1"],
                         stack["l2"], current)


def mirror_area(section):
    return bounding_area(mirror.mirror, section["kind"], section["wf"], section["nf"], section["l"], section["m"],
                         section["k"])


def target_point(folder, corners, rows, target):
    sizes, options = size(Path(folder) / "sizing", corners, rows, target)
    return {"target_dbm": target, "sizes": sizes, "options": options, **evaluate(folder, sizes, corners)}


def replica_for(wf, sizes):
    """Replica fingers of wf um that keep the replica of sizes about as wide, so that its bias pole and its
    mismatch stay those of the chosen sizing. The count is even, because the layout draws the replica with
    dummy gates."""
    width = sizes["replica"]["wf"] * sizes["replica"]["nf"]
    return max(2, 2 * round(width / wf / 2))


def finger_point(folder, corners, rows, target, wf, replica_fingers):
    """The finger table's row of the sizing at the target with its finger width fixed, or the step that
    refused it."""
    try:
        sizes, options = size(Path(folder) / "sizing", corners, rows, target, finger_width=wf,
                              replica_fingers=replica_fingers)
    except Refused as error:
        return {"wf": wf, "refused": error.reason}
    stack = sizes["stack"]
    gate = cascode.gate_resistance("nmos", stack["wf"], stack["nf"], stack["n"], stack["l1"], stack["l2"],
                                   stack["current"])["G1"].total
    own = option_of(options, wf)
    return {"wf": wf, "nf": stack["nf"], "n": stack["n"], "replica_fingers": replica_fingers, "sizes": sizes,
            "gate_ohm": gate, "corner_ghz": own["corner_ghz"], "fmax_ghz": own["fmax_ghz"],
            "devices": 2 * stack["nf"] * stack["n"], "area_um2": drawn_area(stack, stack["current"]), **evaluate(folder, sizes, corners)}


def flatness_rows(folder, sizes, corners):
    """The fixture's input network as step 8 now picks it (the flattest |S21| under the S11 target) against
    the one it picked before (the lowest worst S11), each through the sp bench at every corner, and the two
    parts of |S21| at typical: the input network's, from the port's source to IN, and the cell's with the
    output network, from IN to the output port."""
    folder = Path(folder).resolve()
    try:
        cell = sizing.netlist(sizes, folder / "netlist")
        typical, fixture = corners["typical"], sizes["fixture"]
        loaded = sizing.output_lines(fixture["choke_nh"] * 1e-9, fixture["blocking_pf"] * 1e-12)
        inward = sizing.impedances(typical, cell, loaded + ["LIN IN 0 1"], "IN", folder / "z_in")
        onward = [transfer for _, transfer in sizing.transfers(typical, cell, loaded, folder / "transfer")]
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    matched = sizing.input_design(inward)
    networks = {"flattest": (fixture["shunt_pf"], fixture["feed_nh"]),
                "lowest S11": (round(matched["shunt"] * 1e12, 4), round(matched["feed"] * 1e9, 4))}
    rows = []
    for label, (shunt, feed) in networks.items():
        changed = {**fixture, "shunt_pf": shunt, "feed_nh": feed}
        found = {name: sp(folder / f"sp_{label.replace(' ', '_')}_{name}", corner, cell, changed)
                 for name, corner in corners.items()}
        parts = [(sizing.input_gain_db(impedance, frequency, shunt * 1e-12, feed * 1e-9, 1.0),
                  20 * math.log10(abs(transfer))) for (frequency, impedance), transfer in zip(inward, onward)]
        rows.append({"network": label, "shunt_pf": shunt, "feed_nh": feed,
                     "corners": {name: {key: figures[key] for key in ("flatness_db", "s11_max_db", "gain_db")}
                                 for name, figures in found.items()},
                     "input_db": [parts[index][0] for index in (0, len(parts) // 2, -1)],
                     "onward_db": [parts[index][1] for index in (0, len(parts) // 2, -1)]})
    return rows


def replica_sizes(sizes, fingers):
    """The committed sizes with a replica of fingers fingers, the mirror's ratio following it."""
    found = json.loads(json.dumps(sizes))
    ratio = sizes["stack"]["nf"] * sizes["stack"]["n"] / fingers
    m, k = sizing.mirror_ratio(sizing.IQ_TARGET_MA * 1e3 / ratio / sizing.IREF_UA)
    try:
        mirror.check(sizes["mirror"]["kind"], sizes["mirror"]["wf"], sizes["mirror"]["nf"], sizes["mirror"]["l"], m, k)
    except ValueError as error:
        raise StudyError(f"replica size: {fingers} fingers needs a mirror of {m}:{k}: {error}") from None
    found["replica"]["nf"] = fingers
    found["mirror"].update(m=m, k=k)
    return found


def sample(folder, cell, fixture, seed, corner=None):
    return quiescent(Path(folder) / f"seed_{seed}", cell, fixture, mismatch_header(seed, corner))["iq_ma"]


def spread(samples):
    """Mean, sample standard deviation and largest of {seed: Iq}, which must differ."""
    values = list(samples.values())
    if len(values) < 2 or len(set(values)) == 1:
        raise StudyError(f"{len(values)} mismatch samples with {len(set(values))} values give no spread")
    largest = max(samples, key=lambda seed: samples[seed])
    return {"samples": len(values), "mean_ma": statistics.fmean(values), "sigma_ma": statistics.stdev(values),
            "largest_ma": samples[largest], "largest_seed": largest}


def replica_row(folder, sizes, fingers, seeds, score_seeds, workers):
    check_replica(fingers, sizes["stack"])
    changed = replica_sizes(sizes, fingers)
    folder = Path(folder).resolve()
    try:
        cell = sizing.netlist(changed, folder / "netlist")
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    typical = sizing.load_limits()[0]["typical"]
    nominal = quiescent(folder / "nominal", cell, changed["fixture"], write_header(folder, typical).read_text())
    slopes = gm_over_id(folder / "gm_id", typical, cell)
    everything = list(seeds) + list(score_seeds)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        currents = list(pool.map(sample, [folder] * len(everything), [cell] * len(everything),
                                 [changed["fixture"]] * len(everything), everything))
    drawn = dict(zip(everything, currents))
    fixed = spread({seed: drawn[seed] for seed in seeds})
    score = spread({seed: drawn[seed] for seed in score_seeds})
    replica = {**changed["stack"], "nf": fingers, "n": 1}
    return {"fingers": fingers, "m": changed["mirror"]["m"], "k": changed["mirror"]["k"],
            "iq_ma": nominal["iq_ma"], "replica_ua": nominal["replica_ua"],
            "sigma_ma": fixed["sigma_ma"], "largest_ma": fixed["largest_ma"], "largest_seed": fixed["largest_seed"],
            "mean_ma": fixed["mean_ma"], "score_sigma_ma": score["sigma_ma"], "score_largest_ma": score["largest_ma"],
            "score_mean_ma": score["mean_ma"],
            "area_um2": drawn_area(replica, max(mos.SMALL_CURRENT, nominal["replica_ua"] * 1e-3))
            + mirror_area(changed["mirror"]), **slopes}


def corner_spread(folder, sizes, corners, replica, workers):
    """Iq and its spread over the sign-off's 40 seeds at each corner. Typical is the replica table's row of
    the committed replica, which drew the same samples; the other corners take the kit's mismatch sections
    of their own process."""
    folder = Path(folder).resolve()
    try:
        cell = sizing.netlist(sizes, folder / "netlist")
    except sizing.SizingError as error:
        raise StudyError(str(error)) from None
    found = {}
    for name, corner in corners.items():
        if name == "typical":
            found[name] = {key: replica[key] for key in ("iq_ma", "sigma_ma", "largest_ma", "largest_seed", "mean_ma")}
            continue
        nominal = quiescent(folder / name / "nominal", cell, sizes["fixture"],
                            write_header(folder / name, corner).read_text())
        jobs = [(folder / name, cell, sizes["fixture"], seed, corner) for seed in SEEDS]
        drawn = dict(zip(SEEDS, pool_map(sample, jobs, workers)))
        found[name] = {"iq_ma": nominal["iq_ma"], **{key: value for key, value in spread(drawn).items()
                                                     if key != "samples"}}
    return found


# the whole study

def pool_map(function, jobs, workers):
    """function(*job) for each job on workers processes, in order."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(function, *job) for job in jobs]
    return [future.result() for future in futures]


def option_of(options, wf):
    found = [option for option in options if option["wf"] == wf]
    if len(found) != 1:
        raise StudyError(f"step 5 gave {len(found)} options for a finger width of {wf:g} um")
    return found[0]


FINGER_KEYS = ("wf", "nf", "n", "replica_fingers", "gate_ohm", "corner_ghz", "fmax_ghz", "devices", "area_um2", "gain_slow_hot_db",
               "k_cell_min", "p1db_slow_hot_dbm", "pae_slow_hot_pct")


def chosen_finger(point):
    """The finger table's row of a target point, at the finger width that its sizing took."""
    stack, found = point["sizes"]["stack"], point["sizes"]["figures"]
    gate = cascode.gate_resistance("nmos", stack["wf"], stack["nf"], stack["n"], stack["l1"], stack["l2"],
                                   stack["current"])["G1"].total
    return {"wf": stack["wf"], "nf": stack["nf"], "n": stack["n"], "replica_fingers": point["sizes"]["replica"]["nf"],
            "gate_ohm": gate,
            "corner_ghz": found["gate_corner_ghz"], "fmax_ghz": found["fmax_ghz"], "devices": 2 * stack["nf"] * stack["n"],
            "area_um2": drawn_area(stack, stack["current"]), **{key: point[key] for key in FINGER_KEYS if key in point}}


def run(runs, workers):
    corners, rows = sizing.load_limits()
    runs = Path(runs).resolve()
    targets = [check_target(target, rows) for target in TARGETS_DBM]
    points = pool_map(target_point, [(runs / f"target_{target:g}", corners, rows, target) for target in targets], workers)
    chosen, binding = choose_target(points)
    at = next(point for point in points if point["target_dbm"] == chosen)

    widths = [check_finger_width(wf) for wf in sizing.FINGER_WIDTHS]
    chosen_wf = at["sizes"]["stack"]["wf"]
    refused = {option["wf"]: option["refused"] for option in at["options"] if "refused" in option}
    jobs = [(runs / f"finger_{wf:g}", corners, rows, chosen, wf, replica_for(wf, at["sizes"]))
            for wf in widths if wf not in refused and wf != chosen_wf]
    fingers = {point["wf"]: point for point in pool_map(finger_point, jobs, workers)}
    fingers[chosen_wf] = chosen_finger(at)
    finger_rows = []
    for wf in widths:
        if wf in refused or "refused" in fingers[wf]:
            own = option_of(at["options"], wf)
            finger_rows.append({"wf": wf, "nf": own["nf"], "n": own["n"],
                                "refused": refused.get(wf) or fingers[wf]["refused"]})
        else:
            finger_rows.append({key: value for key, value in fingers[wf].items() if key in FINGER_KEYS})
    replicas = [replica_row(runs / f"replica_{count}", at["sizes"], count, SEEDS, SCORE_SEEDS, workers)
                for count in REPLICA_FINGERS]
    flat = flatness_rows(runs / "flatness", at["sizes"], corners)
    committed = next(row for row in replicas if row["fingers"] == at["sizes"]["replica"]["nf"])
    spreads = corner_spread(runs / "corners", at["sizes"], corners, committed, workers)
    rule = widest_fit(at["options"])
    for point in points:
        point.pop("options")
    return {"targets": points, "chosen_target_dbm": chosen, "binding": binding, "fingers": finger_rows,
            "chosen_wf": rule, "replicas": replicas,
            "chosen_replica": choose_replica(replicas), "flatness": flat, "corner_iq": spreads}


def fresh(runs, workers=WORKERS):
    """The study's figures at the committed sizes alone: the target point, its finger row, its replica row,
    the flatness rows and Iq with its spread at each corner."""
    corners, rows = sizing.load_limits()
    try:
        sizes = schematic.load(sizing.SIZING)
    except (schematic.SizingError, RuntimeError) as error:
        raise StudyError(str(error)) from None
    runs = Path(runs).resolve()
    point = {"target_dbm": sizing.default_target(rows), "sizes": sizes,
             **evaluate(runs / "committed", sizes, corners, workers)}
    replica = replica_row(runs / "committed_replica", sizes, sizes["replica"]["nf"], SEEDS, SCORE_SEEDS, workers)
    return (point, chosen_finger(point), replica, flatness_rows(runs / "flatness", sizes, corners),
            corner_spread(runs / "corners", sizes, corners, replica, workers))


def check_committed(results, sizes):
    """The committed sizes must be those the study chose, or its tables describe another driver."""
    point = chosen_point(results)
    if point["sizes"] != sizes:
        raise StudyError(f"the committed {sizing.SIZING.name} is not the sizing at the chosen target of "
                         f"{results['chosen_target_dbm']:g} dBm; set the sizing script's target to it and run make sizing")
    if results["chosen_wf"] != sizes["stack"]["wf"]:
        raise StudyError(f"the study takes a finger width of {results['chosen_wf']:g} um, not the committed "
                         f"{sizes['stack']['wf']:g} um")
    if results["chosen_replica"] is not None and results["chosen_replica"] != sizes["replica"]["nf"]:
        raise StudyError(f"the study takes a replica of {results['chosen_replica']} fingers, not the committed "
                         f"{sizes['replica']['nf']}")


# the document

BEGIN = "<!-- begin of the part generated by blocks/driver/study.py -->"
END = "<!-- end of the generated part -->"

TARGET_HEADINGS = ("Target (dBm)", "Ropt (ohm)", "R_net (ohm)", "Wf / Nf / n", "Mirror", "P1dB (dBm)", "Gain (dB)",
                   "k, cell plane", "Worst Vds (V)", "Drain current (mA)", "Iq (mA)", "PAE (%)", "Flatness (dB)",
                   "Misses")
FINGER_HEADINGS = ("Wf (um)", "Nf", "n", "Replica fingers", "Rg of M1 (ohm)", "Gate corner (GHz)", "fmax (GHz)", "Finger devices",
                   "Stack area (um2)", "Gain (dB)", "k, cell plane", "P1dB (dBm)", "PAE (%)")
REPLICA_HEADINGS = ("Replica fingers", "Mirror", "Iq (mA)", "Replica current (uA)", "Extra current (uA)",
                    "Extra area (um2)", "Sigma, 40 (mA)", "Largest, 40 (mA)", "Sigma, 200 (mA)", "Largest, 200 (mA)")
FLATNESS_HEADINGS = ("Input network", "Shunt at IN (pF)", "Series from the port (nH)", "Corner", "Flatness (dB)",
                     "S11 (dB)", "Gain (dB)")
PARTS_HEADINGS = ("Input network", "Part", "2.4 GHz (dB)", "2.5 GHz (dB)", "2.6 GHz (dB)")
CORNER_HEADINGS = ("Corner", "P1dB (dBm)", "Gain (dB)", "S11 (dB)", "Flatness (dB)", "k, cell plane",
                   "Worst Vds (V)", "PAE (%)", "Iq (mA)", "Sigma of Iq, 40 (mA)", "Largest Iq, 40 (mA)")


def table(headings, cells):
    lines = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    return lines + ["| " + " | ".join(row) + " |" for row in cells]


def target_cells(point):
    stack, found = point["sizes"]["stack"], point["sizes"]["figures"]
    return (f"{point['target_dbm']:.1f}", f"{found['r_opt_ohm']:.1f}", f"{found['r_net_ohm']:.1f}",
            f"{stack['wf']:g} / {stack['nf']} / {stack['n']}", f"{point['sizes']['mirror']['m']}:{point['sizes']['mirror']['k']}",
            f"{point['p1db_slow_hot_dbm']:.2f}", f"{point['gain_slow_hot_db']:.2f}", f"{point['k_cell_min']:.3f}",
            f"{point['vds_max_v']:.3f}", f"{point['drain_ma']:.1f}", f"{point['iq_typical_ma']:.3f}",
            f"{point['pae_slow_hot_pct']:.1f}",
            f"{point['corners']['slow_hot']['flatness_db']:.3f}", ", ".join(meets(point)) or "none")


def finger_cells(row):
    if "refused" in row:
        return (f"{row['wf']:g}", str(row["nf"]), str(row["n"]), "", f"refused: {row['refused']}") + ("",) * 8
    return (f"{row['wf']:g}", str(row["nf"]), str(row["n"]), str(row["replica_fingers"]), f"{row['gate_ohm']:.2f}", f"{row['corner_ghz']:.0f}",
            f"{row['fmax_ghz']:.0f}", str(row["devices"]), f"{row['area_um2']:.0f}", f"{row['gain_slow_hot_db']:.2f}",
            f"{row['k_cell_min']:.3f}", f"{row['p1db_slow_hot_dbm']:.2f}", f"{row['pae_slow_hot_pct']:.1f}")


def replica_cells(row, base):
    return (str(row["fingers"]), f"{row['m']}:{row['k']}", f"{row['iq_ma']:.3f}", f"{row['replica_ua']:.1f}",
            f"{row['replica_ua'] - base['replica_ua']:.1f}", f"{row['area_um2'] - base['area_um2']:.0f}",
            f"{row['sigma_ma']:.3f}", f"{row['largest_ma']:.3f}", f"{row['score_sigma_ma']:.3f}",
            f"{row['score_largest_ma']:.3f}")


def corner_cells(name, figures, spread):
    return (name, f"{figures['p1db_dbm']:.2f}", f"{figures['gain_db']:.2f}", f"{figures['s11_max_db']:.2f}",
            f"{figures['flatness_db']:.3f}", f"{figures['k_cell']:.3f}", f"{figures['vds_max_v']:.3f}",
            f"{figures['pae_pct']:.1f}", f"{spread['iq_ma']:.3f}", f"{spread['sigma_ma']:.3f}",
            f"{spread['largest_ma']:.3f}")


def flatness_cells(row):
    return [(row["network"], f"{row['shunt_pf']:g}", f"{row['feed_nh']:g}", name, f"{figures['flatness_db']:.3f}",
             f"{figures['s11_max_db']:.2f}", f"{figures['gain_db']:.2f}") for name, figures in row["corners"].items()]


def parts_cells(row):
    return [(row["network"], "port to IN", *(f"{value:.3f}" for value in row["input_db"])),
            (row["network"], "IN to the output port", *(f"{value:.3f}" for value in row["onward_db"]))]


def chosen_point(results):
    found = [point for point in results["targets"] if point["target_dbm"] == results["chosen_target_dbm"]]
    if len(found) != 1:
        raise StudyError(f"the results hold {len(found)} points at the chosen target")
    return found[0]


def base_replica(results):
    return min(results["replicas"], key=lambda row: row["fingers"])


def generated(results):
    """The generated part of the document, from the study's results."""
    point = chosen_point(results)
    chosen = f"{results['chosen_target_dbm']:g} dBm"
    binding = ", ".join(results["binding"]) or "none"
    lines = [BEGIN, "", f"Written by `blocks/driver/study.py` at commit {results['commit']} from its own runs, on the "
             "driver's schematic netlist through the testbench fixture.", ""]
    lines += ["### The P1dB target", "",
              "Each row is one run of the sizing script at the target, its held P1dB, gain, PAE and flatness at "
              "slow_hot, its lowest cell-plane k over the three corners and 0, 0.4 and 1 nH, its worst Vds at P1dB "
              "and the largest average current through the choke at that drive, over the three corners, and its "
              "Iq at typical. Misses names each figure that falls short of what the study asks "
              f"of the chosen sizing. The chosen target is {chosen}, and the figures that bind it: {binding}.", ""]
    lines += table(TARGET_HEADINGS, [target_cells(point) for point in results["targets"]]) + [""]
    lines += ["![P1dB and gain at slow_hot against the target](driver_sizing_target.svg)", ""]
    lines += ["### Finger width", "",
              f"Each row is the sizing script at {chosen} with its finger width fixed, its figures at slow_hot "
              "but k, which is the lowest over the corners and supply inductances. The replica keeps about the "
              "chosen sizing's width in the row's own fingers, so that its bias pole and its mismatch stay "
              "comparable. The stack area is the bounding box of the cascode drawn for 25 mA, and the finger "
              "devices are those of M1 and M2 together, as the extracted netlist lists them. The script's own "
              f"rule takes {results['chosen_wf']:g} um.", ""]
    lines += table(FINGER_HEADINGS, [finger_cells(row) for row in results["fingers"]]) + [""]
    base = base_replica(results)
    lines += ["### Replica size", "",
              f"Each row is the chosen sizing with the replica at that many fingers of the stack's Wf and the mirror "
              f"ratio following, Iq from the quiescent bench at typical, and its spread over the sign-off's 40 "
              f"mismatch seeds (1 to 40) and over 200 more (1001 to 1200). Extra current and area are over "
              f"{base['fingers']} fingers, the area being the bounding boxes of the replica and the mirror.", ""]
    lines += table(REPLICA_HEADINGS, [replica_cells(row, base) for row in results["replicas"]]) + [""]
    lines += ["![Sigma of Iq against the replica's size](driver_sizing_replica.svg)", ""]
    lines += ["### Flatness", "",
              "The chosen sizing through the sp bench at every corner, with the input network that step 8 takes, "
              "the flattest |S21| whose worst S11 at typical stays 0.1 dB under -15 dB, and with the one it took "
              "before, the lowest worst S11. The second table splits |S21| at typical into two voltage gains, "
              "that of the input network, from what the source puts across a matched 50 ohm load to the voltage "
              "at IN, and that of the rest, from IN to the output port, computed from the impedance of IN and "
              "the transfer from IN with the output on its network.", ""]
    lines += table(FLATNESS_HEADINGS, [cells for row in results["flatness"] for cells in flatness_cells(row)]) + [""]
    lines += table(PARTS_HEADINGS, [cells for row in results["flatness"] for cells in parts_cells(row)]) + [""]
    lines += ["### The chosen sizing at each corner", "",
              "Iq is the quiescent bench's at the corner, and its spread is over the sign-off's 40 mismatch seeds "
              "with the kit's mismatch sections of the corner's process. The typical row's spread is the replica "
              "table's row of the chosen replica.", ""]
    lines += table(CORNER_HEADINGS, [corner_cells(name, figures, results["corner_iq"][name])
                                     for name, figures in point["corners"].items()])
    lines += ["", END]
    return "\n".join(lines)


def write_doc(path, text):
    """Replace the generated part of the document, leaving the written text around it alone."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no document at {path}")
    old = path.read_text()
    if old.count(BEGIN) != 1 or old.count(END) != 1 or old.index(BEGIN) > old.index(END):
        raise StudyError(f"{path} does not hold one generated part between its two markers")
    head, rest = old.split(BEGIN)
    path.write_text(head + text + rest.split(END)[1])


def plot(results, paths=PLOTS):
    """The two figures of the document, as SVG that is the same for the same results."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams["svg.hashsalt"] = "driver_sizing"
    plt.rcParams["svg.fonttype"] = "none"

    figure, left = plt.subplots(figsize=(6, 3.5))
    targets = [point["target_dbm"] for point in results["targets"]]
    left.plot(targets, [point["p1db_slow_hot_dbm"] for point in results["targets"]], "o-", color="tab:blue")
    left.axhline(AIM_P1DB_DBM, color="tab:blue", linestyle=":")
    left.set_xlabel("P1dB target of the sizing script (dBm)")
    left.set_ylabel("held P1dB at slow_hot (dBm)", color="tab:blue")
    right = left.twinx()
    right.plot(targets, [point["gain_slow_hot_db"] for point in results["targets"]], "s-", color="tab:red")
    right.axhline(LEAST_GAIN_DB, color="tab:red", linestyle=":")
    right.set_ylabel("gain at slow_hot (dB)", color="tab:red")
    figure.tight_layout()
    figure.savefig(paths["target"], format="svg", metadata={"Date": None})
    plt.close(figure)

    figure, axes = plt.subplots(figsize=(6, 3.5))
    counts = [row["fingers"] for row in results["replicas"]]
    axes.plot(counts, [row["sigma_ma"] for row in results["replicas"]], "o-", label="40 seeds of the sign-off")
    axes.plot(counts, [row["score_sigma_ma"] for row in results["replicas"]], "s--", label="200 other seeds")
    axes.set_xscale("log", base=2)
    axes.set_xticks(counts, [str(count) for count in counts])
    axes.set_xlabel("replica fingers")
    axes.set_ylabel("sigma of Iq at typical (mA)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(paths["replica"], format="svg", metadata={"Date": None})
    plt.close(figure)


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], capture_output=True, text=True,
                          cwd=ROOT)
    if done.returncode != 0:
        raise StudyError(f"git cannot name the commit: {done.stderr.strip()}")
    return done.stdout.strip()


def strip(results):
    """Results as the committed JSON keeps them."""
    return json.loads(json.dumps(results))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=RUNS, type=Path, help="folder for the runs")
    parser.add_argument("--workers", default=WORKERS, type=int)
    parser.add_argument("--no-doc", action="store_true", help="leave the document, its figures and results alone")
    parser.add_argument("--render", action="store_true",
                        help="rewrite the document and its figures from the committed results without running")
    args = parser.parse_args(argv)
    try:
        if args.render:
            results = json.loads(RESULTS.read_text())
            write_doc(DOC, generated(results))
            plot(results)
            print(f"wrote {DOC} and the figures from {RESULTS}")
            return 0
        results = {"commit": commit(), **run(args.runs, args.workers)}
        print("\n".join(generated(results).splitlines()[1:-1]))
        check_committed(results, schematic.load(sizing.SIZING))
        if not args.no_doc:
            RESULTS.write_text(json.dumps(strip(results), indent=1) + "\n")
            write_doc(DOC, generated(results))
            plot(results)
            print(f"wrote {DOC}, {RESULTS} and the figures")
    except (StudyError, sizing.SizingError, schematic.SizingError, OSError, ValueError, KeyError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

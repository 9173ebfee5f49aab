"""Our device views against the kit's SG13_dev PCells at the same parameters, for doc/pcell_comparison.md."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from datetime import datetime, timezone
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from beamlay import decap, extracted, mos, rcnet, route, tech  # noqa: E402
from beamlay.route import um  # noqa: E402

SCRIPT = Path(__file__).resolve()
OUT = ROOT / "build" / "study"
CONFIG = OUT / "pcell_comparison.toml"
REPORT = ROOT / "build" / "signoff" / CONFIG.stem / "report.json"
EXTRACTED = ROOT / "build" / "extracted"
DOCUMENT = ROOT / "doc" / "pcell_comparison.md"

# largest difference between the two views, as a fraction of the PCell's figure
LIMIT = 0.01

# Study points, lengths in um. Every finger, width and length is on the 10 nm grid, because
# IHP's PCells draw devices without contacts for a finger under 0.3 um that is off it.
MOS_POINTS = [
    {"wf": 0.5, "nf": 1, "l": 0.13},
    {"wf": 4.0, "nf": 8, "l": 0.13},
    {"wf": 1.0, "nf": 4, "l": 0.5},
]
RPPD_POINTS = [
    {"w": 2.0, "l": 1.5},
    {"w": 1.0, "l": 2.4},
    {"w": 0.5, "l": 2.7},
]
CMIM_POINTS = [
    {"w": 20.0, "l": 20.0},
    {"w": 36.5, "l": 36.5},
    {"w": 10.0, "l": 50.0},
]

# Activ gap between the tap we add and a PCell transistor, in um
TAP_GAP = 0.5

TIMEOUT = {"klayout": 300, "extract": 900, "run": 1800}

KIT_LIBRARY = "SG13_dev"


class StudyError(Exception):
    pass


# agreement

def difference(ours, kit):
    """Signed difference of our figure from the PCell's, as a fraction of the PCell's."""
    for number in (ours, kit):
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise StudyError(f"cannot compare {ours!r} with {kit!r}")
    if kit == 0:
        if ours == 0:
            return 0.0
        raise StudyError(f"cannot take a difference from a PCell figure of 0 (ours is {ours:g})")
    return (ours - kit) / abs(kit)


def agrees(ours, kit, limit=LIMIT):
    # the small allowance forgives float rounding of a difference of exactly the limit
    return abs(difference(ours, kit)) <= limit + 1e-12


# extracted netlists

def parse_extracted(path):
    """The devices of a flat extracted netlist, each with its w and l."""
    try:
        netlist = extracted.read(path)
    except extracted.ExtractedError as error:
        raise StudyError(str(error)) from None
    for device in netlist.devices:
        if "w" not in device["params"] or "l" not in device["params"]:
            raise StudyError(f"{netlist.path}, line {device['line']}: no w or l on {device['name']}")
    if not netlist.devices:
        raise StudyError(f"{netlist.path} holds no device")
    return netlist.devices


def transistor_sizes(devices, model):
    """Total W, L and finger count, in um, of the fingers of one transistor."""
    models = {device["model"] for device in devices}
    if models != {model}:
        raise StudyError(f"expected only {model} fingers, found {', '.join(sorted(models))}")
    lengths = {round(device["params"]["l"] * 1e6, 6) for device in devices}
    if len(lengths) != 1:
        raise StudyError(f"fingers of different lengths: {', '.join(f'{each:g}' for each in sorted(lengths))} um")
    if any(device["params"].get("m", 1) != 1 or device["params"].get("nf", 1) != 1 for device in devices):
        raise StudyError("a finger carries m or nf other than 1, which this study does not count")
    width = sum(device["params"]["w"] for device in devices) * 1e6
    return {"W": width, "L": lengths.pop(), "ng": len(devices)}


def single_sizes(devices, model):
    """w and l, in um, of the one device of a resistor or capacitor cell."""
    if len(devices) != 1 or devices[0]["model"] != model:
        found = ", ".join(device["model"] for device in devices)
        raise StudyError(f"expected one {model}, found {len(devices)} devices ({found})")
    params = devices[0]["params"]
    if params.get("m", 1) != 1:
        raise StudyError(f"the {model} carries m = {params['m']:g}")
    return {"w": params["w"] * 1e6, "l": params["l"] * 1e6}


def rppd_ohm(w, l):
    return rcnet.resistance(w, l)


def cmim_ff(w, l):
    return decap.capacitance(w, l)


# signoff report

def load_report(path=REPORT):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no signoff report at {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"cannot read {path}: {error}") from None


def figure(report, cell, name):
    """A figure of one cell from a signoff report, such as its area_um2 or wiring_fF."""
    key = f"{cell}.{name}"
    found = report.get("figures", {}).get(key)
    if isinstance(found, bool) or not isinstance(found, (int, float)) or not math.isfinite(found):
        raise StudyError(f"the signoff report gives no figure {key}")
    return float(found)


def check_items(report, cells, groups=("lvs", "pex")):
    """Every cell passed every group of checks that the study relies on."""
    checks = report.get("checks", {})
    for group in groups:
        if group not in checks:
            raise StudyError(f"the signoff report has no {group} section")
        items = {item.get("name"): item for item in checks[group].get("items", [])}
        for cell in cells:
            if cell not in items:
                raise StudyError(f"the signoff report's {group} section has no item for {cell}")
            if items[cell].get("status") != "pass":
                raise StudyError(f"{group} of {cell}: {items[cell].get('status')}, {items[cell].get('text', '')}")


# study points

def name_part(value):
    return f"{value:g}".replace(".", "p")


def length(value):
    return f"{round(value, 6):g}u"


class Point:
    """One device at one set of parameters, as our view and as the kit's PCell."""

    def __init__(self, device, params):
        self.device = device
        self.params = params
        suffix = "_".join(f"{key}{name_part(value)}" for key, value in params.items())
        self.ours = f"ours_{device}_{suffix}"
        self.kit = f"pcell_{device}_{suffix}"

    def label(self):
        return ", ".join(f"{key} = {value:g}" for key, value in self.params.items())

    def netlist(self, name):
        """Our subcircuit of the device under the given name. The PCell cell is held to the same one."""
        params = self.params
        if self.device == "nmos":
            return mos.spice("nmos", params["wf"], params["nf"], 1, params["l"], name=name)
        if self.device == "rppd":
            return rcnet.spice(params["w"], params["l"], name=name)
        return decap.spice(params["w"], params["l"], 1, 1, name)

    def draw_ours(self, out):
        layout = tech.new_layout()
        params = self.params
        if self.device == "nmos":
            cell = mos.mos(layout, "nmos", params["wf"], params["nf"], 1, params["l"], name=self.ours)
        elif self.device == "rppd":
            cell = rcnet.rcnet(layout, w=params["w"], l=params["l"], name=self.ours)
        else:
            cell = decap.decap(layout, w=params["w"], l=params["l"], rows=1, columns=1, name=self.ours)
        if cell.name != self.ours:
            raise StudyError(f"asked for cell {self.ours}, the primitive drew {cell.name}")
        layout.write(str(out / "gds" / f"{self.ours}.gds"))
        write_netlist(out / "netlists" / f"{self.ours}.spice", self.netlist(self.ours))

    def kit_params(self):
        params = self.params
        if self.device == "nmos":
            return {"w": length(params["wf"] * params["nf"]), "l": length(params["l"]), "ng": str(params["nf"])}
        return {"w": length(params["w"]), "l": length(params["l"])}

    def kit_netlist(self):
        return self.netlist(self.kit)

    def sizes(self, cell):
        devices = parse_extracted(EXTRACTED / f"{cell}.spice")
        if self.device == "nmos":
            return transistor_sizes(devices, "sg13_lv_nmos")
        sizes = single_sizes(devices, "rppd" if self.device == "rppd" else "cap_cmim")
        if self.device == "rppd":
            sizes["R"] = rppd_ohm(sizes["w"], sizes["l"])
        else:
            sizes["C"] = cmim_ff(sizes["w"], sizes["l"])
        return sizes


def points():
    return ([Point("nmos", params) for params in MOS_POINTS] + [Point("rppd", params) for params in RPPD_POINTS]
            + [Point("cmim", params) for params in CMIM_POINTS])


def write_netlist(path, text):
    path.write_text(f"* {path.stem}, written by doc/pcell_comparison.py\n" + text)


# PCell side, run inside KLayout

def shapes(cell, layer):
    index = cell.layout().find_layer(*tech.layer(layer))
    if index is None:
        return []
    return sorted((shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text()),
                  key=lambda box: (box.left, box.bottom))


def place_static(layout, top, pcell, name, trans=db.Trans()):
    """The PCell copied into a plain cell of its own name, so that no two study files share a cell name."""
    static = layout.cell(layout.convert_cell_to_static(pcell.cell_index()))
    layout.delete_cell(pcell.cell_index())
    static.name = name
    top.insert(db.CellInstArray(static.cell_index(), trans))
    return static


def widened(box, area_rule):
    """A horizontal strap grown about its centre to the minimum area of its metal."""
    left, right = route.stretch(box.left, box.right, mos.min_length(tech.rule(area_rule), box.height()))
    return db.Box(left, box.bottom, right, box.top)


def wire_nmos(layout, top, device):
    """The least wiring that makes the bare PCell a four-terminal device: a contacted gate bar,
    a source strap on Metal1, a drain strap on Metal2 and a ptap1 for the body."""
    def rule(name):
        return um(tech.rule(name))

    strips = shapes(device, "Metal1")
    gates = shapes(device, "GatPoly")
    active = shapes(device, "Activ")
    if len(strips) != len(gates) + 1 or not active:
        raise StudyError(f"the nmos PCell drew {len(strips)} contact strips for {len(gates)} gates")
    area = active[0]
    for box in active[1:]:
        area += box
    strip_bottom = min(box.bottom for box in strips)
    strip_top = max(box.top for box in strips)

    # gate bar below the fingers, one contact on each gate
    cut = rule("Cnt.a")
    cut_top = min(min(box.bottom for box in gates) - rule("Cnt.d"), area.bottom - rule("Cnt.e"),
                  strip_bottom - rule("M1.b") - rule("M1.c1"))
    cuts = [db.Box(box.center().x - cut // 2, cut_top - cut, box.center().x - cut // 2 + cut, cut_top)
            for box in gates]
    poly = db.Box(min(cuts[0].left - rule("Cnt.d"), gates[0].left), cut_top - cut - rule("Cnt.d"),
                  max(cuts[-1].right + rule("Cnt.d"), gates[-1].right), min(box.bottom for box in gates))
    route.rect(top, "GatPoly", poly)
    for box in cuts:
        route.rect(top, "Cont", box)
    gate = widened(db.Box(cuts[0].left - rule("M1.c1"), cut_top - cut - rule("M1.c1"),
                          cuts[-1].right + rule("M1.c1"), cut_top + rule("M1.c1")), "M1.d")
    route.rect(top, "Metal1", gate)

    # sources join on Metal1 above the fingers
    sources, drains = strips[0::2], strips[1::2]
    source = db.Box(sources[0].left, strip_top + rule("M1.b"), sources[-1].right,
                    strip_top + rule("M1.b") + um(0.3))
    route.rect(top, "Metal1", source)
    for box in sources:
        route.rect(top, "Metal1", db.Box(box.left, box.top, box.right, source.bottom))

    # drains join on Metal2 through one Via1 each, on a widened Metal1 pad
    via = rule("V1.a")
    middle = (strip_bottom + strip_top) // 2
    for box in drains:
        x = box.center().x
        route.rect(top, "Metal1", db.Box(x - via // 2 - rule("V1.c"), middle - via // 2 - rule("V1.c1"),
                                         x - via // 2 + via + rule("V1.c"), middle - via // 2 + via + rule("V1.c1")))
        route.rect(top, "Via1", db.Box(x - via // 2, middle - via // 2, x - via // 2 + via, middle - via // 2 + via))
    drain = widened(db.Box(drains[0].center().x - via // 2 - rule("V1.c1"), middle - via // 2 - rule("V1.c1"),
                           drains[-1].center().x - via // 2 + via + rule("V1.c1"),
                           middle - via // 2 + via + rule("V1.c1")), "Mn.d")
    route.rect(top, "Metal2", drain)

    # body tap left of the device
    tap = layout.create_cell("ptap1", KIT_LIBRARY, {})
    if tap is None:
        raise StudyError(f"{KIT_LIBRARY} has no ptap1")
    tap_area = shapes(tap, "Activ")[0]
    shift = db.Vector(area.left - um(TAP_GAP) - tap_area.right, area.center().y - tap_area.center().y)
    tap = place_static(layout, top, tap, f"{top.name}_tap", db.Trans(shift))
    body = shapes(tap, "Metal1.pin")[0].moved(shift)

    route.pin(top, "Metal1", gate, "G")
    route.pin(top, "Metal1", source, "S")
    route.pin(top, "Metal2", drain, "D")
    route.pin(top, "Metal1", body, "B")


def wire_rppd(layout, top, device):
    heads = sorted(shapes(device, "Metal1.pin"), key=lambda box: box.bottom)
    if len(heads) != 2:
        raise StudyError(f"the rppd PCell drew {len(heads)} pins, not 2")
    route.pin(top, "Metal1", heads[0], "A")
    route.pin(top, "Metal1", heads[1], "Z")


def wire_cmim(layout, top, device):
    plates = {name: shapes(device, name) for name in ("TopMetal1", "Metal5", "MIM")}
    if any(len(found) != 1 for found in plates.values()):
        raise StudyError("the cmim PCell drew other than one TopMetal1, one Metal5 and one MIM shape")
    mim, bottom = plates["MIM"][0], plates["Metal5"][0]
    route.pin(top, "TopMetal1", plates["TopMetal1"][0], "PLUS")
    # the bottom plate is labelled beside the MIM, where Metal5 is not part of the capacitor
    route.pin(top, "Metal5", db.Box(bottom.left, mim.bottom, mim.left, mim.top), "MINUS")


WIRING = {"nmos": wire_nmos, "rppd": wire_rppd, "cmim": wire_cmim}


def draw_kit_cells(job_path):
    """Draw every PCell of the job file, each in a GDS file of its own."""
    for item in json.loads(Path(job_path).read_text()):
        layout = tech.new_layout()
        layout.technology_name = "sg13g2"
        top = layout.create_cell(item["name"])
        pcell = layout.create_cell(item["pcell"], KIT_LIBRARY, item["params"])
        if pcell is None:
            raise StudyError(f"{KIT_LIBRARY} has no PCell {item['pcell']}")
        drawn = {key: str(found) for key, found in pcell.pcell_parameters_by_name().items() if key in item["params"]}
        if drawn != item["params"]:
            raise StudyError(f"{item['name']}: the PCell took {drawn}, not {item['params']}")
        device = place_static(layout, top, pcell, f"{item['name']}_device")
        WIRING[item["device"]](layout, top, device)
        layout.write(item["gds"])
        print(f"drew {item['name']}")


# runs

def run(command, step, strict=True, **options):
    """Run one step with its time-out, its output kept in build/study/STEP.log."""
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT[step], **options)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{' '.join(map(str, command))} took longer than {TIMEOUT[step]} s") from None
    except OSError as error:
        raise StudyError(f"cannot run {command[0]}: {error}") from None
    (OUT / f"{step}.log").write_text(done.stdout + done.stderr)
    if strict and done.returncode != 0:
        raise StudyError(failure(command, step, done))
    return done


def failure(command, step, done):
    tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-15:])
    return f"{' '.join(map(str, command))} exited with {done.returncode} (log in {OUT / f'{step}.log'}):\n{tail}"


def failed_matches(output, cells):
    """{cell: reason} for every study cell that signoff extract reports as failing its match."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"FAIL\s+(\S+): (.+)$", line.strip())
        if match and match.group(1) in cells:
            found[match.group(1)] = match.group(2)
    return found


def extract(study):
    """Extract every cell. A cell that fails its match is returned with the reason; any other
    failure of the command stops the study."""
    cells = [name for point in study for name in (point.ours, point.kit)]
    command = ["signoff", "extract", str(CONFIG.relative_to(ROOT))]
    done = run(command, "extract", strict=False)
    if done.returncode == 0:
        return {}
    failed = failed_matches(done.stdout + done.stderr, cells)
    if not failed:
        raise StudyError(failure(command, "extract", done))
    return failed


def prepare(study):
    for tool in ("klayout", "signoff"):
        if shutil.which(tool) is None:
            raise StudyError(f"{tool} is not on PATH")
    tech.kit_root()
    if OUT.exists():
        shutil.rmtree(OUT)
    for folder in ("gds", "netlists"):
        (OUT / folder).mkdir(parents=True)
    for point in study:
        (EXTRACTED / f"{point.ours}.spice").unlink(missing_ok=True)
        (EXTRACTED / f"{point.kit}.spice").unlink(missing_ok=True)
    REPORT.unlink(missing_ok=True)


def draw(study):
    for point in study:
        point.draw_ours(OUT)
        write_netlist(OUT / "netlists" / f"{point.kit}.spice", point.kit_netlist())
    job = OUT / "pcells.json"
    job.write_text(json.dumps([{"name": point.kit, "device": point.device, "pcell": point.device,
                                "params": point.kit_params(), "gds": str(OUT / "gds" / f"{point.kit}.gds")}
                               for point in study], indent=1))
    environment = dict(os.environ, KLAYOUT_PATH=str(tech.klayout_dir()))
    run(["klayout", "-zz", "-rd", f"pcell_job={job}", "-r", str(SCRIPT)], "klayout", env=environment)
    CONFIG.write_text(configuration(study))


def configuration(study):
    cells = [name for point in study for name in (point.ours, point.kit)]
    if not cells:
        raise StudyError("no cell is left to sign off")
    listed = ",\n".join(f'    "{name}"' for name in cells)
    return (f"# written by doc/pcell_comparison.py\n"
            f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\n'
            f'layout = "{(OUT / "gds").relative_to(ROOT)}/{{cell}}.gds"\n'
            f'schematic = "{(OUT / "netlists").relative_to(ROOT)}/{{cell}}.spice"\n'
            f"cells = [\n{listed},\n]\n")


def commit():
    """The commit the study ran on, and the files that differed from it (the document aside)."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"cannot read the commit: {error}") from None
    changed = sorted(line[3:] for line in status.splitlines() if line.strip())
    return head, [name for name in changed if name != str(DOCUMENT.relative_to(ROOT))]


def collect(study, report):
    check_items(report, [name for point in study for name in (point.ours, point.kit)])
    rows = []
    for point in study:
        ours, kit = point.sizes(point.ours), point.sizes(point.kit)
        for view, cell in ((ours, point.ours), (kit, point.kit)):
            view["area"] = figure(report, cell, "area_um2")
            view["wiring"] = figure(report, cell, "wiring_fF")
        compared = {key: difference(ours[key], kit[key]) for key in kit}
        judged = [key for key in kit if key not in ("area", "wiring")]
        over = [key for key in judged if not agrees(ours[key], kit[key])]
        rows.append({"point": point, "ours": ours, "kit": kit, "difference": compared, "over": over})
    return rows


def unmatched_row(point, unmatched):
    return {"point": point, "over": [],
            "unmatched": {cell: unmatched[cell] for cell in (point.ours, point.kit) if cell in unmatched}}


# document

COLUMNS = {
    "nmos": [("W", "W (um)", "{:.3f}"), ("L", "L (um)", "{:.3f}"), ("ng", "ng", "{:d}")],
    "rppd": [("w", "w (um)", "{:.3f}"), ("l", "l (um)", "{:.3f}"), ("R", "R (ohm)", "{:.1f}")],
    "cmim": [("w", "w (um)", "{:.3f}"), ("l", "l (um)", "{:.3f}"), ("C", "C (fF)", "{:.1f}")],
}
FIGURES = [("area", "area (um2)", "{:.2f}"), ("wiring", "wiring (fF)", "{:.2f}")]

SECTIONS = {
    "nmos": ("Transistor", "Our `beamlay.mos.mos` with n = 1 is held against the PCell `nmos` with w = wf * nf "
             "and ng = nf."),
    "rppd": ("Resistor", "Our `beamlay.rcnet.rcnet` without its capacitor is held against the PCell `rppd`."),
    "cmim": ("MIM capacitor", "One unit of our `beamlay.decap.decap` (rows = 1, columns = 1) is held against "
             "the PCell `cmim`."),
}


def percent(fraction):
    return f"{fraction * 100:+.2f}"


def device_table(rows):
    columns = COLUMNS[rows[0]["point"].device] + FIGURES
    lines = ["| point | view | " + " | ".join(title for _, title, _ in columns) + f" | within {LIMIT * 100:g} % |",
             "|---|---|" + "---:|" * len(columns) + "---|"]
    for row in rows:
        point = row["point"]
        if row.get("unmatched"):
            failed = " and ".join(f"`{cell}`" for cell in row["unmatched"])
            lines.append(f"| {point.label()} | LVS of {failed} failed |" + " |" * len(columns) + " **no** |")
            continue
        for label, view, name, cell in ((point.label(), "ours", "ours", point.ours), ("", "kit", "PCell", point.kit)):
            figures = " | ".join(form.format(row[view][key]) for key, _, form in columns)
            lines.append(f"| {label} | {name} (`{cell}`) | {figures} | |")
        differences = " | ".join(percent(row["difference"][key]) for key, _, _ in columns)
        verdict = "yes" if not row["over"] else "**no**, " + " and ".join(row["over"])
        lines.append(f"| | difference (%) | {differences} | {verdict} |")
    return lines


def ratio_text(rows, key):
    ratios = [row["ours"][key] / row["kit"][key] for row in rows]
    low, high = f"{min(ratios):.2f}", f"{max(ratios):.2f}"
    return f"{low} times" if low == high else f"{low} to {high} times"


def summary(row):
    """What went wrong at one point, in a sentence without its full stop."""
    if row.get("unmatched"):
        return "not compared, because " + " and ".join(f"LVS of `{cell}` failed ({reason})"
                                                       for cell, reason in row["unmatched"].items())
    return ", ".join(f"{key} is {row['ours'][key]:.4g} in our view and {row['kit'][key]:.4g} in the PCell "
                     f"({percent(row['difference'][key])} %)" for key in row["over"])


def document(rows, head, changed, command, seconds, versions):
    bad = [row for row in rows if row["over"] or row.get("unmatched")]
    matched = [row for row in rows if not row.get("unmatched")]
    when = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    state = f"commit `{head}`"
    if changed:
        state += f", with uncommitted changes to {', '.join(f'`{name}`' for name in changed)}"
    text = [
        "# Our device views against the kit's PCells",
        "",
        "This document is generated by `doc/pcell_comparison.py` (`make study`). Edit the script and run it "
        "again rather than editing this file.",
        "",
        "Our primitives draw their own device views and never place the kit's SG13_dev PCells. To make sure "
        "that a view holds the device its netlist states, we draw it beside the PCell at the same parameters, "
        "extract both with the project's sign-off tool and compare what comes out. The extracted sizes, and "
        "the resistance or capacitance computed from them, must agree within "
        f"{LIMIT * 100:g} % between the two views. We also give the area and the wiring capacitance of each "
        "view. These are not judged, because our views carry straps, pins and taps that a bare PCell lacks.",
        "",
    ]

    text += ["## Results", ""]
    if bad:
        text += [f"**{len(bad)} of the {len(rows)} points disagree by more than {LIMIT * 100:g} % "
                 "or could not be compared.**", ""]
        text += [f"- {SECTIONS[row['point'].device][0]} at {row['point'].label()}: {summary(row)}." for row in bad]
        text.append("")
    else:
        text += [f"All {len(rows)} points agree within {LIMIT * 100:g} %.", ""]
    for device in ("nmos", "rppd", "cmim"):
        own = [row for row in rows if row["point"].device == device]
        if not own:
            continue
        title, about = SECTIONS[device]
        text += [f"### {title}", "",
                 f"{about} A difference is our figure less the PCell's, as a percentage of the PCell's.", "",
                 *device_table(own), ""]
        own = [row for row in own if row in matched]
        if own:
            text += [f"Our view takes {ratio_text(own, 'area')} the area of the PCell view and carries "
                     f"{ratio_text(own, 'wiring')} its wiring capacitance.", ""]

    text += [
        "## How the figures were made",
        "",
        f"The figures come from a run on {when} of `{command}` at {state}. The run took {seconds:.0f} s, "
        f"with signoff {versions['signoff']} and {versions['klayout']}.",
        "",
        "The script draws our views with the library and the PCells with KLayout in batch mode, each into a "
        "GDS file of its own under `build/study/`, and writes a schematic netlist for every cell, for the "
        "PCells in the same form as ours. It then writes the sign-off configuration "
        "`build/study/pcell_comparison.toml` for these cells and runs",
        "",
        "```sh",
        f"signoff extract {CONFIG.relative_to(ROOT)}",
        f"signoff run {CONFIG.relative_to(ROOT)} --only lvs,pex -v",
        "```",
        "",
        "The first command matches every cell against its schematic and writes the flat extracted netlist "
        "that the sizes are read from. The second gives the area of each cell's bounding box (`CELL.area_um2`) "
        "and its wiring capacitance (`CELL.wiring_fF`). "
        + ("Both views of every point passed LVS and extraction. " if len(matched) == len(rows) else
           "A point where either view failed that match is left out of the second command and has no "
           "figures. ")
        + "DRC is not part of the study.",
        "",
        "Every length of the study lies on the 10 nm grid, because IHP's PCells draw a finger under 0.3 um "
        "that is off it without contacts. The resistor points lie near the driver's ROUT, RG and RB "
        "(about 250, 680 and 1,500 ohm). The capacitor points are a 20 um square (0.6 pF), a 36.5 um square of "
        "about 2 pF as in CGR and CSTAB, and a long plate that would show w and l exchanged.",
        "",
        "For a transistor, W is the sum of the extracted finger widths, L the finger length (one value for "
        "all fingers) and ng the number of fingers. R and C are computed from the extracted w and l with the "
        "typical values of the kit's models:",
        "",
        f"- rppd, R = {rcnet.sheet_resistance():g} ohm/sq * l / (w + {tech.quantity('rppdG2_lwd'):g} um) "
        f"+ 2 * {rcnet.head_resistance(1.0):g} ohm um / w",
        f"- cap_cmim, C = {decap.area_capacitance():g} fF/um2 * w * l + {decap.edge_capacitance():g} fF/um * 2 (w + l)",
        "",
        "The PCell `nmos` is a bare row of fingers with no gate contact, no strap and no body tie. We add the "
        "least wiring that makes it a four-terminal device: a poly bar under the gates with one contact on "
        "each, a Metal1 strap above the fingers that joins the sources, a Metal2 strap that joins the drains "
        f"through one Via1 each, and a `ptap1` PCell {TAP_GAP:g} um to the left for the body. The `rppd` and "
        "`cmim` PCells are only labelled, A and Z on the two Metal1 heads, PLUS on the TopMetal1 plate and "
        "MINUS on the Metal5 plate beside the MIM.",
        "",
        "## What the study leaves out",
        "",
        "Only typical model values are used. The PMOS, the cascode, the mirror, a transistor of more than one "
        "parallel cell (n > 1), the RC network with its capacitor and a decap array of more than one unit are "
        "not compared. Neither view is checked for DRC here. The wiring of the PCell `nmos` is the study's "
        "own, so its area and wiring capacitance stand for a minimal use of the PCell rather than for a "
        "finished layout.",
        "",
    ]
    return "\n".join(text)


def versions():
    report = load_report()
    try:
        klayout = subprocess.run(["klayout", "-v"], capture_output=True, text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired) as error:
        raise StudyError(f"cannot read the KLayout version: {error}") from None
    return {"signoff": report.get("version", "of unknown version"), "klayout": klayout or "KLayout"}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default=DOCUMENT, type=Path, help="document to write")
    args = parser.parse_args(argv)
    command = "make study" if os.environ.get("MAKELEVEL") else "python3 doc/pcell_comparison.py"

    started = time.monotonic()
    try:
        study = points()
        head, changed = commit()
        prepare(study)
        draw(study)
        print(f"drew {2 * len(study)} cells into {OUT.relative_to(ROOT)}")
        unmatched = extract(study)
        compared = [point for point in study if point.ours not in unmatched and point.kit not in unmatched]
        print(f"extracted {2 * len(study) - len(unmatched)} of {2 * len(study)} cells")

        # the sign-off run takes only the points whose two views matched their schematics
        CONFIG.write_text(configuration(compared))
        run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "lvs,pex", "-v"], "run")
        report = load_report()
        if report.get("verdict") not in ("PASS", "PARTIAL"):
            raise StudyError(f"signoff run gave {report.get('verdict')}, see {REPORT}")
        found = {row["point"].ours: row for row in collect(compared, report)}
        rows = [found.get(point.ours) or unmatched_row(point, unmatched) for point in study]
        text = document(rows, head, changed, command, time.monotonic() - started, versions())
        args.doc.write_text(text)
    except (StudyError, OSError, ValueError, RuntimeError, KeyError) as error:
        print(f"pcell comparison: {error}", file=sys.stderr)
        return 1

    print(f"wrote {args.doc} in {time.monotonic() - started:.0f} s")
    bad = [row for row in rows if row["over"] or row.get("unmatched")]
    for row in bad:
        print(f"pcell comparison: {row['point'].device} at {row['point'].label()}: {summary(row)}", file=sys.stderr)
    return 1 if bad else 0


# KLayout's -rd pcell_job=FILE defines this global when the script runs inside KLayout
if __name__ == "__main__":
    if "pcell_job" in globals():
        draw_kit_cells(globals()["pcell_job"])
    else:
        sys.exit(main())

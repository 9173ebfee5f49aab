"""Multi-finger sg13_lv_nmos and sg13_lv_pmos, drawn as our own device view."""

import collections
import math

import klayout.db as db

from beamlay import route, tech
from beamlay.route import um

KINDS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MAX_FINGERS = 64
MAX_CELLS = 32

# Fixed sizes of the wiring around the fingers, in um. Each is a design choice at or above its rule.
BUS_HEIGHT = 0.8
SIDE_STRAP = 0.3
SOURCE_STRAP = 0.8
DRAIN_STRAP = 0.8
SIDE_MARGIN = 0.9
DRAIN_OFFSET = 0.4

# metal that carries each drain net from its fingers up to the drain bus
DRAINS = {"D": "Metal2"}

# Design current of the drain and source, in mA, when none is given: what one contact carries, which
# every legal point can take.
SMALL_CURRENT = 0.3

# A strap or bus that would grow wider than this climbs one more metal instead, in um.
WIDEST = 2.0

# In the cascode the G1 pads sit as close to the row as the rules allow, and two things keep the
# drain away from them, because every femtofarad from D to G1 costs stability: the drain strips are
# contacted from this far above the G1 side of the row upwards (at most half of wf), and the Metal1
# bar that joins the pads runs this much lower than the pads. Both in um.
DRAIN_SETBACK = 2.0
BAR_DROP = 1.0

# metals that each part of the drain and source paths may use, from the one it starts on upwards
BUS_METALS = ["Metal2", "Metal3", "Metal4", "Metal5"]
DRAIN_METALS = ["Metal3", "Metal4", "Metal5", "TopMetal1"]
SOURCE_METALS = ["Metal4", "Metal5", "TopMetal1"]
PLATE_METALS = ["Metal4", "Metal5"]

tech.require_current(["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
                      "TopVia1", "TopMetal1"])


def min_finger_width():
    """Narrowest finger that still takes a contact column: the kit's minimum or Cnt.a + 2 Cnt.c."""
    return max(tech.quantity("nmos_minW"), tech.rule("Cnt.a") + 2 * tech.rule("Cnt.c"))


def check_kind(kind):
    if kind not in KINDS:
        raise ValueError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")


def check_length(name, value, low, high):
    """A length in um: inside [low, high] and on the kit's 5 nm grid."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number of um from {low:g} to {high:g}, not {value!r}")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise ValueError(f"{name} = {value:g} um is outside its range of {low:g} to {high:g} um")
    if not tech.on_grid(value):
        raise ValueError(f"{name} = {value:g} um is off the {tech.grid() * 1000:g} nm grid")


def check_count(name, value, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number from {low} to {high}, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside its range of {low} to {high}")


def check(kind, wf, nf, n, l):
    check_kind(kind)
    check_length("wf", wf, min_finger_width(), tech.quantity("nmos_maxW"))
    check_count("nf", nf, 1, MAX_FINGERS)
    check_count("n", n, 1, MAX_CELLS)
    check_length("l", l, tech.quantity("nmos_minL"), tech.quantity("nmos_maxL"))


def default_name(prefix, **sizes):
    parts = [prefix]
    for key, value in sizes.items():
        text = f"{value:g}".replace(".", "p") if isinstance(value, float) else str(value)
        parts.append(f"{key}{text}")
    return "_".join(parts)


def min_length(area, width):
    """Shortest length on the grid that gives a strip of this width the area in um2. The width and
    the length are in database units."""
    step = um(tech.grid())
    return -(-round(area / (width * tech.DBU) / tech.DBU) // step) * step


class Fingers:
    """Vertical plan of one row of fingers, shared by the transistor and the cascode.

    The row's active area spans y = 0 to wf. Gate contacts lie below and above it, the drain bus
    above the top ones. With a middle net (the cascode) every gate is contacted on a poly pad of its
    own rather than on a shared bar, because a bar would have to clear the other gate's end caps,
    and the middle strips are joined on a Metal3 band between the top gate contacts and the bus, off
    the path of either gate.
    """

    def __init__(self, wf, shortest, middle=False, bus=BUS_HEIGHT):
        rule = tech.rule
        self.wf = um(wf)
        self.contact = um(rule("Cnt.a"))
        self.region = self.contact + 2 * um(rule("Cnt.f"))
        self.pitch = self.region + um(shortest)
        self.via = um(rule("V1.a"))
        self.strip1 = self.via + 2 * um(rule("V1.c"))
        self.strip2 = min(um(0.39), route.snap_down(self.pitch - um(rule("Mn.b"))))
        self.strip2 -= self.strip2 % (2 * um(tech.grid()))
        self.pads = middle

        # Metal1 strips cover the contacts and one Via1, and reach the minimum area. Under pads they
        # also stop as far from the gate contacts as the contacts allow, up to where the pads'
        # contacts sit Cnt.e from the active area.
        cover = um(rule("Cnt.c")) - um(rule("M1.c1"))
        if middle:
            contacts = route.cut_array("Cont", db.Box(0, 0, self.region, self.wf), rule("Cnt.c"))
            first = min(box.bottom for box in contacts) - um(rule("M1.c1"))
            cover = min(first, um(rule("M1.b")) + um(rule("M1.c1")) - um(rule("Cnt.e")))
        via_cover = route.snap_down((self.wf - self.via) // 2) - um(rule("V1.c1"))
        area_cover = route.snap_down((self.wf - min_length(rule("M1.d"), self.strip1)) // 2)
        self.strip_low = min(cover, via_cover, area_cover)
        self.strip_high = self.wf - self.strip_low

        # source strips on Metal2 and Metal3 grow down past the active area to the minimum area
        self.source_low = min(self.strip_low, self.strip_high - min_length(rule("Mn.d"), self.strip2))

        # bottom and top gate contacts, as close to the active area as the strips allow
        contact_top = min(-um(rule("Cnt.e")), self.strip_low - um(rule("M1.b")) - um(rule("M1.c1")))
        contact_bottom = contact_top - self.contact
        self.bar_contact = (contact_bottom, contact_top)
        self.bar_poly = (contact_bottom - um(rule("Cnt.d")), contact_top + um(rule("Cnt.d")))
        self.pad_metal = (contact_bottom - um(rule("M1.c1")), contact_top + um(rule("M1.c1")))
        self.bar_metal = self.pad_metal
        if middle:
            drop = um(BAR_DROP)
            self.bar_metal = (self.pad_metal[0] - drop - (self.pad_metal[1] - self.pad_metal[0]),
                              self.pad_metal[0] - drop)
        top_contact_bottom = self.wf + max(um(rule("Cnt.e")), um(rule("M1.b")) - self.strip_low + um(rule("M1.c1")))
        self.top_contact = (top_contact_bottom, top_contact_bottom + self.contact)
        self.top_poly = (top_contact_bottom - um(rule("Cnt.d")), top_contact_bottom + self.contact + um(rule("Cnt.d")))
        self.top_metal = (top_contact_bottom - um(rule("M1.c1")), top_contact_bottom + self.contact + um(rule("M1.c1")))
        self.endcap = um(rule("Gat.c"))
        self.pad = self.contact + 2 * um(rule("Cnt.d"))

        # a dummy gate at a row end is tied to the source through a poly jog below the active area
        # and a contacted poly pad beside the row, whose Metal1 runs into the end region's strip
        self.jog = (-um(rule("Gat.d")) - um(rule("Gat.a")), -um(rule("Gat.d")))
        self.tie_contact = (self.strip_low + um(rule("M1.c1")), self.strip_low + um(rule("M1.c1")) + self.contact)

        # middle band on Metal3 over the top gate contacts, fed by a Via1 at the top of each middle strip
        bus_low = self.top_metal[1] + um(rule("Mn.b"))
        self.band = None
        if middle:
            band_low = self.strip_high + um(rule("Mn.b"))
            self.band = (band_low, band_low + um(rule("Vn.a")) + 2 * um(rule("Mn.c1")))
            self.middle_via = (self.strip_high - um(rule("V1.c1")) - self.via, self.strip_high - um(rule("V1.c1")))
            bus_low = max(bus_low, self.band[1] + um(rule("Mn.e")))
        self.bus = (bus_low, bus_low + um(bus))

        # contacted span of each region, as (contact box, Metal1 bottom), where it differs
        self.spans = {}
        if middle:
            self.spans["D"] = self.span(min(um(DRAIN_SETBACK), route.snap_down(self.wf // 2)))

        # Odd rows mirror about the middle of the drain bus, and the next pair starts one period up,
        # so that its bottom bar lands exactly on the mirrored one. Both are kept as doubled
        # coordinates to stay exact when a centre falls between two database units.
        self.mirror = self.bus[0] + self.bus[1]
        self.period = self.mirror - (self.bar_metal[0] + self.bar_metal[1])

    def span(self, low):
        """(contact box, Metal1 bottom) of a region contacted from low upwards, or of the whole
        region where that would leave it no contact. The box runs to where the strip still covers
        its top contact."""
        rule = tech.rule
        top = min(self.wf, self.strip_high - um(rule("M1.c1")) + um(rule("Cnt.c")))
        box = db.Box(0, max(low, 0), self.region, top)
        contacts = route.cut_array("Cont", box, rule("Cnt.c"))
        if low <= 0 or not contacts:
            return db.Box(0, 0, self.region, self.wf), self.strip_low
        bottom = min(each.bottom for each in contacts) - um(rule("M1.c1"))
        shortest = max(min_length(rule("M1.d"), self.strip1), self.via + 2 * um(rule("V1.c1")))
        return box, max(self.strip_low, min(bottom, self.strip_high - shortest))

    def width(self, lengths):
        return self.region_x(lengths, len(lengths)) + self.region

    def region_x(self, lengths, index):
        return index * self.region + sum(lengths[:index])

    def gate_x(self, lengths, index):
        return self.region_x(lengths, index) + self.region

    def row_origin(self, row):
        """(x offset, y offset, mirrored) of a row; odd rows mirror about the drain bus they share."""
        return 0, (row // 2) * self.period, row % 2 == 1

    def outline(self):
        """Bottom and top of one row's drawing, in row-local database units."""
        return min(self.bar_poly[0], self.bar_metal[0]), self.bus[1]


def place(box, origin, mirror):
    """Move a row-local box into the cell by origin (x, y, mirrored), mirroring a mirrored row
    about y = mirror / 2 first."""
    x, y, mirrored = origin
    if mirrored:
        return db.Box(box.left + x, y + mirror - box.top, box.right + x, y + mirror - box.bottom)
    return box.moved(x, y)


def draw_tie(cell, plan, placed, lengths, index):
    """Tie the dummy gate at one end of a row (index 0 or the last) to the source beside the row."""
    rule = tech.rule
    left = plan.gate_x(lengths, index)
    right = left + lengths[index]
    width = plan.width(lengths)
    pad = plan.pad
    space = um(rule("Gat.d"))
    if index == 0:
        pad_x = (-space - pad, -space)
        jog_x = (pad_x[0], right)
        strip = plan.region // 2
    else:
        pad_x = (width + space, width + space + pad)
        jog_x = (left, pad_x[1])
        strip = width - plan.region // 2
    contact_y = plan.tie_contact
    pad_top = contact_y[1] + um(rule("Cnt.d"))
    route.rect(cell, "GatPoly", placed(db.Box(jog_x[0], plan.jog[0], jog_x[1], plan.jog[1])))
    route.rect(cell, "GatPoly", placed(db.Box(pad_x[0], plan.jog[0], pad_x[1], pad_top)))
    route.cuts(cell, "Cont", placed(db.Box(pad_x[0], contact_y[0] - um(rule("Cnt.d")), pad_x[1], pad_top)),
               enclosure=rule("Cnt.d"))
    inset = um(rule("Cnt.d")) - um(rule("M1.c1"))
    metal = (min(pad_x[0] + inset, strip), max(pad_x[1] - inset, strip))
    route.rect(cell, "Metal1", placed(db.Box(metal[0], contact_y[0] - um(rule("M1.c1")),
                                             metal[1], contact_y[1] + um(rule("M1.c1")))))


def draw_middle(cell, plan, put, placed, centre):
    """A middle strip's Via1 at its top, and its Metal2 riser to a Via2 under the band."""
    rule = tech.rule
    half = plan.strip2 // 2
    via = db.Box(centre - half, plan.middle_via[0] - um(rule("V1.c1")), centre + half,
                 plan.middle_via[1] + um(rule("V1.c1")))
    route.cuts(cell, "Via1", placed(via), enclosure=(rule("V1.c"), rule("V1.c1")))
    put("Metal2", db.Box(centre - half, plan.middle_via[0] - um(rule("Mn.c1")), centre + half, plan.band[1]))
    route.cuts(cell, "Via2", placed(db.Box(centre - half, plan.band[0], centre + half, plan.band[1])),
               enclosure=(rule("Mn.c"), rule("Mn.c1")))


def draw_pads(cell, plan, put, placed, gates, poly, pad_metal, metal):
    """A contacted poly pad on the end of each gate, given as (left, length), and a Metal1 stub from
    each pad to the bar that joins them. Returns the x span of the stubs."""
    step = um(tech.grid())
    low, high = min(pad_metal[0], metal[0]), max(pad_metal[1], metal[1])
    spans = []
    for left, length in gates:
        over = -(-max(0, plan.pad - length) // (2 * step)) * step
        pad = db.Box(left - over, poly[0], left + length + over, poly[1])
        put("GatPoly", pad)
        inset = um(tech.rule("Cnt.d")) - um(tech.rule("M1.c1"))
        put("Metal1", db.Box(pad.left + inset, low, pad.right - inset, high))
        route.cuts(cell, "Cont", placed(pad), enclosure=tech.rule("Cnt.d"))
        spans.append((pad.left + inset, pad.right - inset))
    return min(left for left, _ in spans), max(right for _, right in spans)


def draw_row(cell, plan, origin, lengths, roles, gate_nets, bars, drains=DRAINS):
    """One row of fingers, placed at origin (x, y, mirrored).

    lengths gives each finger's gate length in database units, roles each diffusion region's net
    (S, MID or a drain net), gate_nets each finger's gate net and bars the gate net contacted at
    the bottom and at the top (None for none). drains maps each drain net to the metal (Metal2 or
    Metal3) that carries it up to its bus. A gate on the net S at either end of the row is a
    dummy, tied to the source beside the row. Returns the row's gate contacts, drain buses by net,
    source plate, middle band and outline, placed in the cell. Gate bars are returned as (net,
    poly, metal) and drawn by draw_bars, because mirrored rows share them.
    """
    def placed(box):
        return place(box, origin, plan.mirror)

    def put(name, box):
        return route.rect(cell, name, placed(box))

    width = plan.width(lengths)
    put("Activ", db.Box(0, 0, width, plan.wf))

    # contacted regions: Metal1 strips, and the via stacks of source and drain
    for index, role in enumerate(roles):
        left = plan.region_x(lengths, index)
        centre = left + plan.region // 2
        box, strip_low = plan.spans.get(role, (db.Box(0, 0, plan.region, plan.wf), plan.strip_low))
        route.cuts(cell, "Cont", placed(box.moved(left, 0)), enclosure=tech.rule("Cnt.c"))
        put("Metal1", db.Box(centre - plan.strip1 // 2, strip_low, centre + plan.strip1 // 2, plan.strip_high))
        if role == "MID":
            draw_middle(cell, plan, put, placed, centre)
            continue
        upper = db.Box(centre - plan.strip2 // 2, strip_low, centre + plan.strip2 // 2, plan.strip_high)
        route.cuts(cell, "Via1", placed(upper), enclosure=(tech.rule("V1.c"), tech.rule("V1.c1")))
        if role in drains:
            if drains[role] == "Metal2":
                put("Metal2", db.Box(upper.left, upper.bottom, upper.right, plan.bus[1]))
                continue
            put("Metal2", db.Box(upper.left, plan.source_low, upper.right, upper.top))
            route.cuts(cell, "Via2", placed(upper), enclosure=(tech.rule("Mn.c"), tech.rule("Mn.c1")))
            put("Metal3", db.Box(upper.left, plan.source_low, upper.right, plan.bus[1]))
            continue
        put("Metal2", db.Box(upper.left, plan.source_low, upper.right, upper.top))
        put("Metal3", db.Box(upper.left, plan.source_low, upper.right, upper.top))
        for cut in ("Via2", "Via3"):
            route.cuts(cell, cut, placed(upper), enclosure=(tech.rule("Mn.c"), tech.rule("Mn.c1")))

    # gate fingers, reaching the contacts at each end that has their net
    for index, net in enumerate(gate_nets):
        left = plan.gate_x(lengths, index)
        bottom = plan.bar_poly[0] if net == bars["bottom"] else -plan.endcap
        top = plan.top_poly[1] if net == bars["top"] else plan.wf + plan.endcap
        put("GatPoly", db.Box(left, bottom, left + lengths[index], top))
    for index in sorted({0, len(gate_nets) - 1}):
        if gate_nets[index] == "S":
            draw_tie(cell, plan, placed, lengths, index)
    drawn = {"bars": [], "bus": {}, "plate": [], "middle": []}
    sides = (("bottom", plan.bar_poly, plan.pad_metal, plan.bar_metal),
             ("top", plan.top_poly, plan.top_metal, plan.top_metal))
    for side, poly, pad_metal, metal in sides:
        reached = [index for index, net in enumerate(gate_nets) if net == bars[side]]
        if not reached:
            continue
        left = plan.gate_x(lengths, reached[0])
        right = plan.gate_x(lengths, reached[-1]) + lengths[reached[-1]]
        if plan.pads:
            left, right = draw_pads(cell, plan, put, placed, [(plan.gate_x(lengths, index), lengths[index])
                                                             for index in reached], poly, pad_metal, metal)
        drawn["bars"].append((bars[side], placed(db.Box(left, poly[0], right, poly[1])),
                              placed(db.Box(left, metal[0], right, metal[1]))))

    for net in sorted(set(roles) & set(drains)):
        drawn["bus"][net] = [placed(db.Box(plan.region_x(lengths, 1), plan.bus[0], width, plan.bus[1]))]
    drawn["plate"].append(placed(db.Box(0, plan.strip_low, width, plan.strip_high)))
    if plan.band:
        drawn["middle"].append(placed(db.Box(0, plan.band[0], width, plan.band[1])))
    drawn["outline"] = placed(db.Box(0, plan.outline()[0], width, plan.outline()[1]))
    return drawn


def draw_bars(cell, plan, bars):
    """Gate bars, one for each place, over the spans of every row that reaches it.

    bars holds (net, poly, metal) boxes as the rows gave them. Two rows that share a bar may differ
    in length, and each centring its own contacts would leave overlapping squares, so the spans are
    merged first and the bar gets one poly strip with one contact array. Under pads the rows have
    drawn their own contacts, and only the Metal1 spans are merged. Returns (net, metal box) for
    each bar.
    """
    merged = {}
    for net, poly, metal in bars:
        key = (metal.bottom, metal.top)
        if key in merged and merged[key][0] != net:
            raise RuntimeError(f"gate bars of {merged[key][0]} and {net} overlap")
        left, right = (poly.left, poly.right) if not plan.pads else (metal.left, metal.right)
        if key in merged:
            left, right = min(left, merged[key][1]), max(right, merged[key][2])
        merged[key] = (net, left, right, (poly.bottom, poly.top))

    drawn = []
    for (metal_bottom, metal_top), (net, left, right, (bottom, top)) in merged.items():
        if not plan.pads:
            left, right = route.stretch(left, right, plan.pad)
            poly = route.rect(cell, "GatPoly", db.Box(left, bottom, right, top))
            route.cuts(cell, "Cont", poly, enclosure=tech.rule("Cnt.d"))
        drawn.append((net, db.Box(left, metal_bottom, right, metal_top)))
    return drawn


def draw_rows(cell, plan, rows, bars, drains=DRAINS, origins=None):
    """Every row of a device, each given as (lengths, roles, gate nets), gathered by kind.

    Rows go where plan.row_origin() puts them, in mirrored pairs, unless origins gives each
    row's (x, y, mirrored).
    """
    drawn = {"bars": [], "bus": {}, "plate": [], "middle": [], "outline": []}
    for row, (lengths, roles, gate_nets) in enumerate(rows):
        origin = origins[row] if origins else plan.row_origin(row)
        part = draw_row(cell, plan, origin, lengths, roles, gate_nets, bars, drains)
        for key in ("bars", "plate", "middle"):
            drawn[key] += part[key]
        for net, boxes in part["bus"].items():
            drawn["bus"].setdefault(net, []).extend(boxes)
        drawn["outline"].append(part["outline"])
    drawn["bars"] = draw_bars(cell, plan, drawn["bars"])
    return drawn


def side_margin():
    """Space from the active area to the gate straps, in database units."""
    return um(SIDE_MARGIN)


def tap_offsets():
    """Space from the active area to the inner edge of the body tap on the left and on the right,
    in database units. The source strap lies on the left, the drain or OUT strap and a gate strap
    on the right."""
    gap = 2 * um(tech.rule("M1.b"))
    left = side_margin() + um(SOURCE_STRAP)
    right = max(side_margin() + um(SIDE_STRAP), um(DRAIN_OFFSET) + um(DRAIN_STRAP))
    return left + gap, right + gap


def reach_rule(kind):
    """(name, um) of the latch-up rule on the distance from diffusion to a tap."""
    name = "LU.b" if kind == "nmos" else "LU.a"
    return name, tech.rule(name)


def farthest(width, left, right):
    """Largest distance from any point of a row width long to the nearer of the two taps, left and
    right away from its ends."""
    split = min(max((width + right - left) / 2, 0), width)
    return max(min(x + left, width - x + right) for x in (0, split, width))


def row_reach(plan, lengths):
    """Distance in database units from the diffusion of a row of gates of these lengths that lies
    furthest from a tap to that tap, each side measured from its own."""
    return farthest(plan.width(lengths), *tap_offsets())


def within_reach(kind, plan, lengths):
    """True where a row of gates of these lengths keeps its diffusion within LU.b (LU.a in NWell)
    of the side taps."""
    return row_reach(plan, lengths) <= um(reach_rule(kind)[1])


def out_of_reach(kind, plan, lengths, what):
    """The refusal of a row whose shortest form, described by what, is out of the latch-up reach."""
    name, limit = reach_rule(kind)
    return ValueError(f"{what} is {plan.width(lengths) * tech.DBU:g} um wide, and its diffusion lies up to "
                      f"{row_reach(plan, lengths) * tech.DBU:.3f} um from the nearer body tap, more than the "
                      f"{limit:g} um of {name}")


def most_in_row(kind, plan, unit, ends, most, what):
    """Most repeats of unit, a list of gate lengths, that one row holds besides the gates of ends
    with every diffusion within LU.b (LU.a in NWell) of a side tap, up to most. Raises naming
    what, the parameters of the shortest row, where not even one fits."""
    fit = 0
    while fit < most and within_reach(kind, plan, unit * (fit + 1) + list(ends)):
        fit += 1
    if fit == 0:
        raise out_of_reach(kind, plan, unit + list(ends), what)
    return fit


def row_fingers(kind, plan, fingers, unit, what, ends=()):
    """Fold one cell of fingers into as few rows as keep every diffusion within the latch-up reach.

    unit is the list of gate lengths that one finger adds to a row (one gate for the transistor,
    two for the cascode), and ends the gates that every row carries besides (its dummies). what
    names the parameters of the shortest row in a refusal. Returns the finger count of each row.
    """
    fit = most_in_row(kind, plan, unit, ends, fingers, what)
    rows = -(-fingers // fit)
    return [fingers // rows + (1 if index < fingers % rows else 0) for index in range(rows)]


def pair_rows(counts):
    """Order row lengths so that every two rows sharing a gate bar (rows 1 and 2, 3 and 4, ...) are
    equal. A row's dummy would otherwise fall under the bar of a longer neighbour.

    counts holds at most two lengths. Row 0 and, with an even count, the last row share no bar and
    take the odd ones out.
    """
    lengths = sorted(set(counts), reverse=True)
    if len(lengths) > 2:
        raise ValueError(f"rows of more than two lengths cannot be paired: {counts}")
    left = {length: counts.count(length) for length in lengths}
    ends = []
    for _ in range(1 if len(counts) % 2 else 2):
        odd = [length for length in lengths if left[length] % 2]
        pick = odd[0] if odd else max(lengths, key=lambda length: left[length])
        left[pick] -= 1
        ends.append(pick)
    middle = [length for length in lengths for _ in range(left[length])]
    return ends[:1] + middle + ends[1:]


def draw_body(cell, kind, core):
    """Tap strips on both sides of the core box, joined by a Metal1 strap below it.

    NMOS gets p+ taps in the substrate, PMOS n+ taps in an NWell that also holds the core under
    pSD. Returns the left tap's box, which carries the pin.
    """
    rule = tech.rule
    tap = um(rule("Cnt.a")) + 2 * um(rule("Cnt.c"))
    gap = 2 * um(rule("M1.b"))
    left = db.Box(core.left - gap - tap, core.bottom - gap - um(SIDE_STRAP), core.left - gap, core.top)
    right = db.Box(core.right + gap, left.bottom, core.right + gap + tap, core.top)
    for box in (left, right):
        route.rect(cell, "Activ", box)
        route.rect(cell, "Metal1", box)
        route.cuts(cell, "Cont", box, enclosure=rule("Cnt.c"))
    route.rect(cell, "Metal1", db.Box(left.left, left.bottom, right.right, left.bottom + um(SIDE_STRAP)))
    if kind == "nmos":
        grow = um(max(rule("pSD.c1"), rule("Cnt.g2") - rule("Cnt.c")))
        for box in (left, right):
            route.rect(cell, "pSD", box.enlarged(grow, grow))
    else:
        route.rect(cell, "pSD", core)
        well = um(rule("NW.c"))
        route.rect(cell, "NWell", db.Box(left.left - well, left.bottom - well, right.right + well, core.top + well))
    return left


def row_span(drawn):
    """(right edge, bottom, top) of the rows, in database units; the rows start at x = 0."""
    outline = drawn["outline"]
    return max(box.right for box in outline), min(box.bottom for box in outline), max(box.top for box in outline)


def gate_columns(drawn):
    """x spans of the Metal1 gate straps on the left and the right of the rows."""
    width = row_span(drawn)[0]
    margin, strap = side_margin(), um(SIDE_STRAP)
    return {"left": (-margin - strap, -margin), "right": (width + margin, width + margin + strap)}


def draw_gate_straps(cell, drawn, gate_sides):
    """Metal1 gate straps, and each bar stretched to the straps of its net.

    gate_sides maps each gate net to the sides ('left', 'right') whose straps collect its bars. A
    strap spans the bars of its own net only. Returns the first strap of each net.
    """
    columns = gate_columns(drawn)
    gates = {}
    for net, sides in gate_sides.items():
        own = [box for name, box in drawn["bars"] if name == net]
        low, high = min(box.bottom for box in own), max(box.top for box in own)
        for side in sides:
            left, right = columns[side]
            box = route.rect(cell, "Metal1", db.Box(left, low, right, high))
            gates.setdefault(net, box)
    for net, box in drawn["bars"]:
        reach = [columns[side] for side in gate_sides[net]]
        left = min([box.left] + [column[0] for column in reach])
        right = max([box.right] + [column[1] for column in reach])
        route.rect(cell, "Metal1", db.Box(left, box.bottom, right, box.top))
    return gates


# current capacity of the drain and source paths

def check_current(current):
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current) \
            or current <= 0:
        raise ValueError(f"current must be a positive number of mA, not {current!r}")


def narrowest(metal):
    """Minimum width of a metal, in database units."""
    names = {"Metal1": "M1.a", "TopMetal1": "TM1.a", "TopMetal2": "TM2.a"}
    return um(tech.rule(names.get(metal, "Mn.a")))


def carried(metals, width):
    """mA that a stack of metals, each width database units wide, carries together."""
    return sum(tech.max_current(metal, width * tech.DBU) for metal in metals)


def climb(current, metals, least, fewest=1):
    """(metals, width) of a strap or bus that carries current mA, its width in database units.

    It takes the fewest metals from the start of the list, no fewer than fewest, that carry the
    current no wider than WIDEST, and no narrower than least um. Where even the whole list needs
    more, the whole list grows wider.
    """
    step = um(tech.grid())
    for count in range(fewest, len(metals) + 1):
        chosen = metals[:count]
        width = max([um(least)] + [narrowest(metal) for metal in chosen])
        if carried(chosen, width) < current - 1e-9:
            density = sum(tech.MAX_CURRENT[metal][0] for metal in chosen)
            width = max(width, math.ceil(current / density / tech.DBU / step - 1e-6) * step)
        if width <= um(WIDEST) or count == len(metals):
            return chosen, width
    raise ValueError(f"climb: fewest = {fewest} is more than the {len(metals)} metals given")


class Wiring:
    """Metals and widths of a device's drain and source paths, sized for its design current in mA.

    rows gives the fingers of each row, where a finger is one gate of the transistor or one gate
    pair of the cascode. A diffusion strip carries the current of the two fingers beside it, a
    source plate that of its row, and a drain bus that of the two rows it joins. The straps carry
    the whole current.
    """

    def __init__(self, current, rows):
        check_current(current)
        self.current = current
        self.finger = current / sum(rows)
        self.strip = self.finger * min(2, max(rows))
        self.row = self.finger * max(rows)
        self.bus = self.finger * max(sum(rows[index:index + 2]) for index in range(0, len(rows), 2))
        self.bus_metals, self.bus_height = climb(self.bus, BUS_METALS, BUS_HEIGHT, fewest=2)
        self.drain_metals, self.drain_width = climb(current, DRAIN_METALS, DRAIN_STRAP)
        self.source_metals, self.source_width = climb(current, SOURCE_METALS, SOURCE_STRAP)
        self.plate_metals = None

    def fit(self, plan):
        """Hold what the finger pitch and wf fix against the current, and choose the plate metals.

        Raises ValueError naming current where no width within the cell carries it.
        """
        for what, limit in strip_limits(plan):
            if self.strip > limit + 1e-9:
                raise ValueError(f"current = {self.current:g} mA puts {self.strip:.3g} mA on a diffusion strip, "
                                 f"more than {what} carry ({limit:.3g} mA); widen wf or add fingers")

        height = plan.strip_high - plan.strip_low
        for count in range(1, len(PLATE_METALS) + 1):
            if carried(PLATE_METALS[:count], height) >= self.row - 1e-9:
                self.plate_metals = PLATE_METALS[:count]
                return
        raise ValueError(f"current = {self.current:g} mA puts {self.row:.3g} mA on the source plate of a row, "
                         f"more than {' and '.join(PLATE_METALS)} carry over its {height * tech.DBU:g} um "
                         "(set by wf); widen wf or add parallel cells")


def strip_limits(plan):
    """(what, mA) of every cut array and strip that a source or drain strip's current passes, as
    the plan draws them: its contacts, Via1 to Metal2, the source's Via2 and Via3, and the drain's
    Metal2 strip up to the bus."""
    rule = tech.rule
    limits = []
    for role in ("S", "D"):
        box, strip_low = plan.spans.get(role, (db.Box(0, 0, plan.region, plan.wf), plan.strip_low))
        count = len(route.cut_array("Cont", box, rule("Cnt.c")))
        limits.append((f"the {count} contacts of a {role} strip", count * tech.max_current("Cont")))
        strip = db.Box(0, strip_low, plan.strip2, plan.strip_high)
        cuts = [("Via1", (rule("V1.c"), rule("V1.c1")))]
        if role == "S":
            cuts += [(cut, (rule("Mn.c"), rule("Mn.c1"))) for cut in ("Via2", "Via3")]
        for cut, enclosure in cuts:
            count = len(route.cut_array(cut, strip, enclosure))
            limits.append((f"the {count} {cut} cuts of a {role} strip", count * tech.max_current(cut)))
    limits.append((f"a Metal2 drain strip of {plan.strip2 * tech.DBU:g} um",
                   tech.max_current("Metal2", plan.strip2 * tech.DBU)))
    return limits


def cut_layers(metals):
    return {tech.VIAS[tech.METALS.index(metal)] for metal in metals[:-1]}


def cuts_clear_of(box, strap, metals, strap_metals):
    """Where a bus or plate running into a strap may hold its cuts: all of it, unless the strap
    draws cuts of the same layers, whose arrays must then keep apart."""
    if not cut_layers(metals) & cut_layers(strap_metals):
        return box
    gap = um(tech.rule("Vn.b1"))
    if strap.center().x > box.center().x:
        return db.Box(box.left, box.bottom, strap.left - gap, box.top)
    return db.Box(strap.right + gap, box.bottom, box.right, box.top)


def strap_span(boxes, metals):
    """Vertical span of a strap over boxes, stretched to the widest minimum width of its metals."""
    return route.stretch(min(box.bottom for box in boxes), max(box.top for box in boxes),
                         max(narrowest(metal) for metal in metals))


def draw_source(cell, drawn, metals=("Metal4",), width=None, plate=("Metal4",)):
    """Source plates gathered by one strap on the left, which widens outwards. Returns the strap."""
    width = um(SOURCE_STRAP) if width is None else width
    low, high = strap_span(drawn["plate"], metals)
    source = db.Box(-side_margin() - width, low, -side_margin(), high)
    route.via_stack(cell, source, metals[0], metals[-1])
    for box in drawn["plate"]:
        sheet = db.Box(source.left, box.bottom, box.right, box.top)
        route.via_stack(cell, sheet, plate[0], plate[-1], cuts_clear_of(sheet, source, plate, metals))
    return source


def draw_frame(cell, kind, drawn):
    """Body taps around the rows at tap_offsets() from them, and pin B.

    A strap wider than its default runs out over the taps, which keep their place.
    """
    width, low, high = row_span(drawn)
    gap = 2 * um(tech.rule("M1.b"))
    left, right = tap_offsets()
    core = db.Box(gap - left, low, width + right - gap, high)
    body = draw_body(cell, kind, core)
    route.pin(cell, "Metal1", body, "B")


def finish(cell, kind, plan, drawn, gate_sides, wiring):
    """Gate straps, drain buses and strap, source plates and strap, body and the common pins.

    gate_sides maps each gate net to the sides ('left', 'right') whose Metal1 straps collect its
    bars, and wiring gives the metals and widths of the drain and source. Returns the gate straps
    by net.
    """
    gates = draw_gate_straps(cell, drawn, gate_sides)

    # drain buses, gathered by one strap on the right that widens outwards
    buses = drawn["bus"]["D"]
    metals = wiring.drain_metals
    drain_left = row_span(drawn)[0] + um(DRAIN_OFFSET)
    low, high = strap_span(buses, metals)
    drain = db.Box(drain_left, low, drain_left + wiring.drain_width, high)
    route.via_stack(cell, drain, metals[0], metals[-1])
    for box in buses:
        bus = db.Box(box.left, box.bottom, drain.right, box.top)
        route.via_stack(cell, bus, wiring.bus_metals[0], wiring.bus_metals[-1],
                        cuts_clear_of(bus, drain, wiring.bus_metals, metals))

    source = draw_source(cell, drawn, wiring.source_metals, wiring.source_width, wiring.plate_metals)
    draw_frame(cell, kind, drawn)
    route.pin(cell, wiring.source_metals[-1], source, "S")
    route.pin(cell, metals[-1], drain, "D")
    return gates


def check_dummies(nf, dummies):
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    if dummies and nf % 2:
        raise ValueError(f"dummies need an even nf, so that both ends of every row are sources; nf = {nf}")


def check_options(nf, ends, dummies):
    check_count("ends", ends, 1, 2)
    check_dummies(nf, dummies)


def current_name(current):
    """Cell name suffix of a design current other than the default."""
    return "" if current == SMALL_CURRENT else f"_i{current:g}".replace(".", "p")


def mos_name(kind, wf, nf, n, l, ends, dummies, current):
    name = default_name(kind, wf=float(wf), nf=nf, n=n, l=float(l))
    return name + ("_ends1" if ends == 1 else "") + ("_dummies" if dummies else "") + current_name(current)


def fold(kind, wf, nf, n, l, dummies):
    """Fingers of each row: with dummies the rows fold in pairs, so that every row ends in sources."""
    plan = Fingers(wf, l)
    if dummies:
        what = (f"at l = {l:g} um with dummies = True, the shortest row (two of the nf = {nf} fingers and a "
                "dummy at each end)")
        return pair_rows([2 * count for count in row_fingers(kind, plan, nf // 2, [um(l)] * 2, what, [um(l)] * 2)] * n)
    return row_fingers(kind, plan, nf, [um(l)], f"at l = {l:g} um, one finger of nf = {nf}") * n


def planned(kind, wf, nf, n, l, dummies, current):
    """(fingers of each row, wiring, row plan) of mos() at these parameters, the wiring held against
    its current."""
    folds = fold(kind, wf, nf, n, l, dummies)
    wiring = Wiring(current, folds)
    plan = Fingers(wf, l, bus=wiring.bus_height * tech.DBU)
    wiring.fit(plan)
    return folds, wiring, plan


def mos(layout, kind="nmos", wf=2.0, nf=1, n=1, l=0.13, ends=2, dummies=False, current=SMALL_CURRENT, name=None):
    """A multi-finger transistor of n parallel rows of nf fingers, each wf wide and l long.

    Gates are contacted at both ends (ends = 2) or at the bottom only (ends = 1). With dummies,
    every row carries one more gate at each end with all its terminals on S, so that a small
    device sees the row ends of a wide one. current is the average drain and source current in mA
    that the wiring is sized for. Ports: D on Metal3, G on Metal1, S on Metal4, B on Metal1; D and S
    move up to the top metal of their straps where the current makes them climb.
    """
    check(kind, wf, nf, n, l)
    check_options(nf, ends, dummies)
    folds, wiring, plan = planned(kind, wf, nf, n, l, dummies, current)
    cell = layout.create_cell(name or mos_name(kind, wf, nf, n, l, ends, dummies, current))

    rows = []
    for fingers in folds:
        lengths = [um(l)] * fingers
        roles = ["S" if index % 2 == 0 else "D" for index in range(fingers + 1)]
        nets = ["G"] * fingers
        if dummies:
            lengths, roles, nets = [um(l)] + lengths + [um(l)], ["S"] + roles + ["S"], ["S"] + nets + ["S"]
        rows.append((lengths, roles, nets))
    bars = {"bottom": "G", "top": "G" if ends == 2 else None}
    drawn = draw_rows(cell, plan, rows, bars)
    gates = finish(cell, kind, plan, drawn, {"G": ("left", "right")}, wiring)
    route.pin(cell, "Metal1", gates["G"], "G")
    return cell


# gate resistance

GateResistance = collections.namedtuple("GateResistance", "poly contacts metal total")


def gate_resistance_of(fingers, wf, l, access, ends, contacts, bars, stub=0.0):
    """Effective resistance in ohm of one gate net, as poly, contacts and metal in series.

    fingers gates wf um wide and l long are each reached through access um of poly beyond the
    active area at each of their ends (1 or 2) and, under a pad, a Metal1 stub of stub squares. A
    finger's own poly counts a third when it is fed from one end and a twelfth from both. The
    contacts share the current evenly, and every Metal1 bar, given as (length, width, ends fed) in
    um, is a line with its fingers spread evenly along it, which counts the same way.
    """
    finger = tech.GATE_SHEET * wf / l / (3 if ends == 1 else 12)
    reach = (tech.GATE_SHEET * access / l + tech.METAL1_SHEET * stub) / ends
    poly = (finger + reach) / fingers
    through = tech.GATE_CONTACT / contacts
    metal = 1 / sum(1 / (tech.METAL1_SHEET * length / width / (3 if fed == 1 else 12)) for length, width, fed in bars)
    return GateResistance(poly, through, metal, poly + through + metal)


def groups(rows, shared):
    """Rows by the bar they meet at: with shared bars rows 1 and 2, 3 and 4 and so on meet."""
    if not shared:
        return [[row] for row in rows]
    return [rows[:1]] + [rows[index:index + 2] for index in range(1, len(rows), 2)]


def bars_of(plan, widths, shared, fed, side="bottom"):
    """(length, width, ends fed) in um of each gate bar on one side of rows of the given widths, in
    database units. A bar is measured from the middle of its strap to the middle of the other
    (fed = 2) or to the end of its last finger (fed = 1)."""
    strap = side_margin() + um(SIDE_STRAP) // 2
    low, high = plan.bar_metal if side == "bottom" else plan.top_metal
    ends = 2 * strap if fed == 2 else strap - plan.region
    return [((max(group) + ends) * tech.DBU, (high - low) * tech.DBU, fed) for group in groups(widths, shared)]


def gate_resistance(kind="nmos", wf=2.0, nf=1, n=1, l=0.13, ends=2, dummies=False, current=SMALL_CURRENT):
    """Effective gate resistance of mos() at the same parameters, from the geometry it draws.

    Neither the extraction nor the kit's model outside its RF mode sees the poly inside our gates,
    so the driver's benches add the poly part in series with each gate. Returns a GateResistance
    in ohm.
    """
    check(kind, wf, nf, n, l)
    check_options(nf, ends, dummies)
    folds, _, plan = planned(kind, wf, nf, n, l, dummies, current)
    widths = [plan.width([um(l)] * (count + (2 if dummies else 0))) for count in folds]
    sides = [True, False] if ends == 2 else [True]
    bars = [bar for shared in sides for bar in bars_of(plan, widths, shared, 2, "bottom" if shared else "top")]

    # a bar's poly runs from its first gate to its last, the dummies left out
    spans = [width - 2 * plan.region - (2 * (um(l) + plan.region) if dummies else 0) for width in widths]
    contacts = sum(len(route.cut_array("Cont", db.Box(0, 0, max(max(group), plan.pad), plan.pad), tech.rule("Cnt.d")))
                   for shared in sides for group in groups(spans, shared))
    access = -plan.bar_contact[1] if ends == 1 else (plan.top_contact[0] - plan.wf - plan.bar_contact[1]) / 2
    return gate_resistance_of(nf * n, wf, l, access * tech.DBU, ends, contacts, bars)


def device(name, nets, kind, wf, nf, l, m):
    """One instance line of the kit's MOS, whose w is the width of all nf fingers together."""
    return f"{name} {' '.join(nets)} {KINDS[kind]} w={round(wf * nf, 6):g}u l={l:g}u ng={nf} m={m}\n"


def spice(kind="nmos", wf=2.0, nf=1, n=1, l=0.13, ends=2, dummies=False, current=SMALL_CURRENT, name=None):
    """The subcircuit of mos() at the same parameters. Dummies are shorted, and LVS drops them."""
    check(kind, wf, nf, n, l)
    check_options(nf, ends, dummies)
    check_current(current)
    name = name or mos_name(kind, wf, nf, n, l, ends, dummies, current)
    return f".subckt {name} D G S B\n" + device("XM1", ["D", "G", "S", "B"], kind, wf, nf, l, n) + f".ends {name}\n"

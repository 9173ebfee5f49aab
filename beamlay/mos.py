"""Multi-finger sg13_lv_nmos and sg13_lv_pmos, drawn as our own device view."""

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

    The row's active area spans y = 0 to wf. Bars of gate contacts lie below and above it, the
    drain bus above the top bar. With a middle net, its Metal1 strap lies between the active area
    and the bottom bar.
    """

    def __init__(self, wf, shortest, middle=False):
        rule = tech.rule
        self.wf = um(wf)
        self.contact = um(rule("Cnt.a"))
        self.region = self.contact + 2 * um(rule("Cnt.f"))
        self.pitch = self.region + um(shortest)
        self.via = um(rule("V1.a"))
        self.strip1 = self.via + 2 * um(rule("V1.c"))
        self.strip2 = min(um(0.39), route.snap_down(self.pitch - um(rule("Mn.b"))))
        self.strip2 -= self.strip2 % (2 * um(tech.grid()))

        # Metal1 strips cover the contacts and one Via1, and reach the minimum area
        cover = um(rule("Cnt.c")) - um(rule("M1.c1"))
        via_cover = route.snap_down((self.wf - self.via) // 2) - um(rule("V1.c1"))
        area_cover = route.snap_down((self.wf - min_length(rule("M1.d"), self.strip1)) // 2)
        self.strip_low = min(cover, via_cover, area_cover)
        self.strip_high = self.wf - self.strip_low

        # source strips on Metal2 and Metal3 grow down past the active area to the minimum area
        self.source_low = min(self.strip_low, self.strip_high - min_length(rule("Mn.d"), self.strip2))

        # middle strap and bottom bar
        below = self.strip_low - um(rule("M1.b"))
        self.middle = None
        if middle:
            self.middle = (below - um(SIDE_STRAP), below)
            below = self.middle[0] - um(rule("M1.b"))
        contact_top = min(-um(rule("Cnt.e")), below - um(rule("M1.c1")))
        # with two gate nets, each bar clears the end caps of the other net's fingers
        endcap_clear = -um(rule("Gat.c")) - um(rule("Gat.b")) - um(rule("Cnt.d"))
        if middle:
            contact_top = min(contact_top, endcap_clear)
        contact_bottom = contact_top - self.contact
        self.bar_contact = (contact_bottom, contact_top)
        self.bar_poly = (contact_bottom - um(rule("Cnt.d")), contact_top + um(rule("Cnt.d")))
        self.bar_metal = (contact_bottom - um(rule("M1.c1")), contact_top + um(rule("M1.c1")))

        # top bar mirrors the bottom one without the middle strap
        top_contact_bottom = self.wf + max(um(rule("Cnt.e")), um(rule("M1.b")) - self.strip_low + um(rule("M1.c1")))
        if middle:
            top_contact_bottom = max(top_contact_bottom, self.wf - endcap_clear)
        self.top_contact = (top_contact_bottom, top_contact_bottom + self.contact)
        self.top_poly = (top_contact_bottom - um(rule("Cnt.d")), top_contact_bottom + self.contact + um(rule("Cnt.d")))
        self.top_metal = (top_contact_bottom - um(rule("M1.c1")), top_contact_bottom + self.contact + um(rule("M1.c1")))
        self.endcap = um(rule("Gat.c"))

        # a dummy gate at a row end is tied to the source through a poly jog below the active area
        # and a contacted poly pad beside the row, whose Metal1 runs into the end region's strip
        self.jog = (-um(rule("Gat.d")) - um(rule("Gat.a")), -um(rule("Gat.d")))
        self.tie_contact = (self.strip_low + um(rule("M1.c1")), self.strip_low + um(rule("M1.c1")) + self.contact)

        self.bus = (self.top_metal[1] + um(rule("Mn.b")), self.top_metal[1] + um(rule("Mn.b")) + um(BUS_HEIGHT))

        # Odd rows mirror about the middle of the drain bus, and the next pair starts one period up,
        # so that its bottom bar lands exactly on the mirrored one. Both are kept as doubled
        # coordinates to stay exact when a centre falls between two database units.
        self.mirror = self.bus[0] + self.bus[1]
        self.period = self.mirror - (self.bar_poly[0] + self.bar_poly[1])

    def width(self, lengths):
        return self.region_x(lengths, len(lengths)) + self.region

    def region_x(self, lengths, index):
        return index * self.region + sum(lengths[:index])

    def gate_x(self, lengths, index):
        return self.region_x(lengths, index) + self.region

    def row_origin(self, row):
        """(y offset, mirrored) of a row; odd rows mirror about the drain bus they share."""
        return (row // 2) * self.period, row % 2 == 1


def place(box, offset, mirrored, mirror):
    """Move a row-local box into the cell, mirroring odd rows about y = mirror / 2."""
    if mirrored:
        return db.Box(box.left, offset + mirror - box.top, box.right, offset + mirror - box.bottom)
    return db.Box(box.left, box.bottom + offset, box.right, box.top + offset)


def draw_tie(cell, plan, placed, lengths, index):
    """Tie the dummy gate at one end of a row (index 0 or the last) to the source beside the row."""
    rule = tech.rule
    left = plan.gate_x(lengths, index)
    right = left + lengths[index]
    width = plan.width(lengths)
    pad = plan.contact + 2 * um(rule("Cnt.d"))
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


def draw_row(cell, plan, row, lengths, roles, gate_nets, bars, drains=DRAINS):
    """One row of fingers.

    lengths gives each finger's gate length in database units, roles each diffusion region's net
    (S, MID or a drain net), gate_nets each finger's gate net and bars the gate net of the bottom
    and of the top bar (None for no bar). drains maps each drain net to the metal (Metal2 or
    Metal3) that carries it up to its bus. A gate on the net S at either end of the row is a
    dummy, tied to the source beside the row. Returns the row's gate bars, drain buses by net,
    source plate and outline, placed in the cell. The bars are returned as (net, poly, metal)
    boxes and drawn by draw_rows, because mirrored rows share a bar.
    """
    offset, mirrored = plan.row_origin(row)

    def placed(box):
        return place(box, offset, mirrored, plan.mirror)

    def put(name, box):
        return route.rect(cell, name, placed(box))

    width = plan.width(lengths)
    put("Activ", db.Box(0, 0, width, plan.wf))

    # contacted regions: Metal1 strips, and the via stacks of source and drain
    for index, role in enumerate(roles):
        left = plan.region_x(lengths, index)
        centre = left + plan.region // 2
        route.cuts(cell, "Cont", placed(db.Box(left, 0, left + plan.region, plan.wf)), enclosure=tech.rule("Cnt.c"))
        low = plan.middle[0] if role == "MID" else plan.strip_low
        put("Metal1", db.Box(centre - plan.strip1 // 2, low, centre + plan.strip1 // 2, plan.strip_high))
        if role == "MID":
            continue
        upper = db.Box(centre - plan.strip2 // 2, plan.strip_low, centre + plan.strip2 // 2, plan.strip_high)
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

    # gate fingers, reaching the bar at each end that has their net
    for index, net in enumerate(gate_nets):
        left = plan.gate_x(lengths, index)
        bottom = plan.bar_poly[0] if net == bars["bottom"] else -plan.endcap
        top = plan.top_poly[1] if net == bars["top"] else plan.wf + plan.endcap
        put("GatPoly", db.Box(left, bottom, left + lengths[index], top))
    for index in sorted({0, len(gate_nets) - 1}):
        if gate_nets[index] == "S":
            draw_tie(cell, plan, placed, lengths, index)
    drawn = {"bars": [], "bus": {}, "plate": [], "middle": []}
    for side, poly, metal in (("bottom", plan.bar_poly, plan.bar_metal), ("top", plan.top_poly, plan.top_metal)):
        reached = [index for index, net in enumerate(gate_nets) if net == bars[side]]
        if not reached:
            continue
        left = plan.gate_x(lengths, reached[0])
        right = plan.gate_x(lengths, reached[-1]) + lengths[reached[-1]]
        drawn["bars"].append((bars[side], placed(db.Box(left, poly[0], right, poly[1])),
                              placed(db.Box(left, metal[0], right, metal[1]))))

    for net in sorted(set(roles) & set(drains)):
        drawn["bus"][net] = [placed(db.Box(plan.region_x(lengths, 1), plan.bus[0], width, plan.bus[1]))]
    drawn["plate"].append(placed(db.Box(0, plan.strip_low, width, plan.strip_high)))
    if plan.middle:
        drawn["middle"].append(placed(db.Box(0, plan.middle[0], width, plan.middle[1])))
    drawn["outline"] = placed(db.Box(0, plan.bar_poly[0], width, plan.bus[1]))
    return drawn


def draw_bars(cell, plan, bars):
    """Contacted poly bars, one for each place, over the spans of every row that reaches it.

    bars holds (net, poly, metal) boxes as the rows gave them. Two rows that share a bar may differ
    in length, and each centring its own contacts would leave overlapping squares, so the spans are
    merged first and the bar gets one array. Returns (net, metal box) for each bar.
    """
    merged = {}
    for net, poly, metal in bars:
        key = (poly.bottom, poly.top)
        if key in merged and merged[key][0] != net:
            raise RuntimeError(f"gate bars of {merged[key][0]} and {net} overlap")
        left, right = poly.left, poly.right
        if key in merged:
            left, right = min(left, merged[key][1]), max(right, merged[key][2])
        merged[key] = (net, left, right, (metal.bottom, metal.top))

    drawn = []
    for (bottom, top), (net, left, right, (metal_bottom, metal_top)) in merged.items():
        left, right = route.stretch(left, right, plan.contact + 2 * um(tech.rule("Cnt.d")))
        poly = route.rect(cell, "GatPoly", db.Box(left, bottom, right, top))
        route.cuts(cell, "Cont", poly, enclosure=tech.rule("Cnt.d"))
        drawn.append((net, db.Box(left, metal_bottom, right, metal_top)))
    return drawn


def draw_rows(cell, plan, rows, bars, drains=DRAINS):
    """Every row of a device, each given as (lengths, roles, gate nets), gathered by kind."""
    drawn = {"bars": [], "bus": {}, "plate": [], "middle": [], "outline": []}
    for row, (lengths, roles, gate_nets) in enumerate(rows):
        part = draw_row(cell, plan, row, lengths, roles, gate_nets, bars, drains)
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


def tap_offset():
    """Space from the active area to the inner edge of the body taps, in database units."""
    return side_margin() + um(SOURCE_STRAP) + 2 * um(tech.rule("M1.b"))


def within_reach(kind, plan, lengths):
    """True where a row of gates of these lengths keeps its diffusion within LU.b (LU.a in NWell)
    of the side taps."""
    limit = um(tech.rule("LU.b") if kind == "nmos" else tech.rule("LU.a"))
    return plan.width(lengths) / 2 + tap_offset() <= limit


def row_fingers(kind, plan, fingers, unit, ends=()):
    """Fold one cell of fingers into as few rows as keep every diffusion within the latch-up reach.

    unit is the list of gate lengths that one finger adds to a row (one gate for the transistor,
    two for the cascode), and ends the gates that every row carries besides (its dummies). Every
    point of diffusion must lie within LU.b (LU.a in NWell) of a side tap. Returns the finger count
    of each row.
    """
    fit = 0
    while fit < fingers and within_reach(kind, plan, unit * (fit + 1) + list(ends)):
        fit += 1
    if fit == 0:
        raise ValueError("a single finger of this length is wider than the latch-up rule allows")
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

    gate_sides maps each gate net to the sides ('left', 'right') whose straps collect its bars.
    Returns the first strap of each net.
    """
    bar_low = min(box.bottom for _, box in drawn["bars"])
    bar_high = max(box.top for _, box in drawn["bars"])
    columns = gate_columns(drawn)
    gates = {}
    for net, sides in gate_sides.items():
        for side in sides:
            left, right = columns[side]
            box = route.rect(cell, "Metal1", db.Box(left, bar_low, right, bar_high))
            gates.setdefault(net, box)
    for net, box in drawn["bars"]:
        reach = [columns[side] for side in gate_sides[net]]
        left = min([box.left] + [column[0] for column in reach])
        right = max([box.right] + [column[1] for column in reach])
        route.rect(cell, "Metal1", db.Box(left, box.bottom, right, box.top))
    return gates


def draw_source(cell, drawn):
    """Source plates on Metal4, gathered by one strap on the left. Returns the strap."""
    plates = drawn["plate"]
    source = db.Box(-side_margin() - um(SOURCE_STRAP), min(box.bottom for box in plates),
                    -side_margin(), max(box.top for box in plates))
    route.rect(cell, "Metal4", source)
    for box in plates:
        route.rect(cell, "Metal4", db.Box(source.left, box.bottom, box.right, box.top))
    return source


def draw_frame(cell, kind, drawn, source, right):
    """Body taps around the rows, from the source strap on the left to x = right.

    Pins S on the source strap and B on the left tap.
    """
    width, low, high = row_span(drawn)
    core = db.Box(source.left, low, max(gate_columns(drawn)["right"][1], right), high)
    body = draw_body(cell, kind, core)
    route.pin(cell, "Metal4", source, "S")
    route.pin(cell, "Metal1", body, "B")


def finish(cell, kind, plan, drawn, gate_sides):
    """Gate straps, drain strap, source strap, body and the common pins around the rows.

    gate_sides maps each gate net to the sides ('left', 'right') whose Metal1 straps collect its
    bars. Returns the gate straps by net.
    """
    gates = draw_gate_straps(cell, drawn, gate_sides)

    # drain buses on Metal2 and Metal3, gathered by one strap on Metal3
    buses = drawn["bus"]["D"]
    drain_left = row_span(drawn)[0] + um(DRAIN_OFFSET)
    drain = db.Box(drain_left, min(box.bottom for box in buses), drain_left + um(DRAIN_STRAP),
                   max(box.top for box in buses))
    for box in buses:
        bus = db.Box(box.left, box.bottom, drain.right, box.top)
        route.rect(cell, "Metal2", bus)
        route.rect(cell, "Metal3", bus)
        route.cuts(cell, "Via2", bus)
    route.rect(cell, "Metal3", drain)

    source = draw_source(cell, drawn)
    draw_frame(cell, kind, drawn, source, drain.right)
    route.pin(cell, "Metal3", drain, "D")
    return gates


def check_options(nf, ends, dummies):
    check_count("ends", ends, 1, 2)
    if not isinstance(dummies, bool):
        raise ValueError(f"dummies must be True or False, not {dummies!r}")
    if dummies and nf % 2:
        raise ValueError(f"dummies need an even nf, so that both ends of every row are sources; nf = {nf}")


def mos_name(kind, wf, nf, n, l, ends, dummies):
    name = default_name(kind, wf=float(wf), nf=nf, n=n, l=float(l))
    return name + ("_ends1" if ends == 1 else "") + ("_dummies" if dummies else "")


def mos(layout, kind="nmos", wf=2.0, nf=1, n=1, l=0.13, ends=2, dummies=False, name=None):
    """A multi-finger transistor of n parallel rows of nf fingers, each wf wide and l long.

    Gates are contacted at both ends (ends = 2) or at the bottom only (ends = 1). With dummies,
    every row carries one more gate at each end with all its terminals on S, so that a small
    device sees the row ends of a wide one. Ports: D on Metal3, G on Metal1, S on Metal4, B on
    Metal1.
    """
    check(kind, wf, nf, n, l)
    check_options(nf, ends, dummies)
    plan = Fingers(wf, l)
    cell = layout.create_cell(name or mos_name(kind, wf, nf, n, l, ends, dummies))

    # with dummies the rows fold in pairs of fingers, so that every row ends in sources
    if dummies:
        folds = pair_rows([2 * count for count in row_fingers(kind, plan, nf // 2, [um(l)] * 2, [um(l)] * 2)] * n)
    else:
        folds = row_fingers(kind, plan, nf, [um(l)]) * n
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
    gates = finish(cell, kind, plan, drawn, {"G": ("left", "right")})
    route.pin(cell, "Metal1", gates["G"], "G")
    return cell


def device(name, nets, kind, wf, nf, l, m):
    """One instance line of the kit's MOS, whose w is the width of all nf fingers together."""
    return f"{name} {' '.join(nets)} {KINDS[kind]} w={round(wf * nf, 6):g}u l={l:g}u ng={nf} m={m}\n"


def spice(kind="nmos", wf=2.0, nf=1, n=1, l=0.13, ends=2, dummies=False, name=None):
    """The subcircuit of mos() at the same parameters. Dummies are shorted, and LVS drops them."""
    check(kind, wf, nf, n, l)
    check_options(nf, ends, dummies)
    name = name or mos_name(kind, wf, nf, n, l, ends, dummies)
    return f".subckt {name} D G S B\n" + device("XM1", ["D", "G", "S", "B"], kind, wf, nf, l, n) + f".ends {name}\n"

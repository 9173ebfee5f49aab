"""Common-centroid current mirror of m:k unit transistors, in rows with dummies at their ends."""

import functools

import klayout.db as db

from beamlay import mos, route, tech
from beamlay.route import um

MAX_UNITS = 64

# IN rises to its bus on Metal2 and OUT on Metal3, so the two buses can lie one over the other
DRAINS = {"IN": "Metal2", "OUT": "Metal3"}


def check_ratio(m, k):
    mos.check_count("m", m, 1, MAX_UNITS)
    mos.check_count("k", k, 1, MAX_UNITS)
    if m + k > MAX_UNITS:
        raise ValueError(f"m + k = {m + k} units is more than the {MAX_UNITS} that one mirror takes")
    if m % 2 and k % 2:
        raise ValueError(f"m = {m} and k = {k} are both odd, so both would need the centre unit of the middle row "
                         "and no common-centroid arrangement exists; double both or make one even")


def widest_row(kind, wf, nf, l):
    """Most units that one row holds with its dummies inside the latch-up reach."""
    return mos.most_in_row(kind, mos.Fingers(wf, l), [um(l)] * nf, [um(l)] * 2, MAX_UNITS,
                           f"at l = {l:g} um, one unit of nf = {nf} fingers between its two dummies")


def check(kind, wf, nf, l, m, k):
    mos.check(kind, wf, nf, 1, l)
    if nf % 2:
        raise ValueError(f"nf = {nf} must be even, so that every unit starts and ends in a source "
                         "and neighbouring units share it")
    check_ratio(m, k)
    return arrange(m, k, widest_row(kind, wf, nf, l))


def order(ins, outs):
    """Unit order along one row, as a list of 'IN' and 'OUT', symmetric about its centre.

    A unit count that is odd takes the centre. The rest go out in pairs at equal distances from
    the centre, and the pairs of the smaller count are spread evenly among all pairs.
    """
    total = ins + outs
    units = [None] * total
    if total % 2:
        units[total // 2] = "IN" if ins % 2 else "OUT"
    pairs = total // 2
    fewer, more = ("IN", "OUT") if ins // 2 <= outs // 2 else ("OUT", "IN")
    spread = min(ins // 2, outs // 2)
    chosen = {(index * 2 + 1) * pairs // (2 * spread) for index in range(spread)}

    # pair 0 lies next to the centre, pair pairs - 1 at the row ends
    for pair in range(pairs):
        net = fewer if pair in chosen else more
        left = total // 2 - 1 - pair
        units[left] = units[total - 1 - left] = net
    return units


def pattern(m, k):
    """Unit order of a mirror drawn in one row."""
    check_ratio(m, k)
    return order(m, k)


def even(total, parts):
    """total split into parts counts that differ by at most one, the larger ones first."""
    each, extra = divmod(total, parts)
    return [each + (1 if index < extra else 0) for index in range(parts)]


def fill(fixed, slots, total, widest):
    """Counts of the other net for slots that already hold fixed units, summing (with the slot
    weights) to total. No slot may hold both counts odd, be empty or hold more than widest units.
    Returns the counts with the narrowest widest row, then the least sum of squared row widths, or
    None."""
    for cap in range(1, widest + 1):
        best = {0: (0, ())}
        for have, weight in zip(fixed, slots):
            reached = {}
            for used, (squares, counts) in best.items():
                for count in range(0, min(cap - have, (total - used) // weight) + 1):
                    if have % 2 and count % 2 or have + count == 0:
                        continue
                    option = (squares + weight * (have + count) ** 2, counts + (count,))
                    if used + weight * count not in reached or option < reached[used + weight * count]:
                        reached[used + weight * count] = option
            best = reached
        if total in best:
            return list(best[total][1])
    return None


@functools.lru_cache(maxsize=None)
def arrange(m, k, widest):
    """(IN units, OUT units) of each row, bottom to top, of an m:k mirror in rows of at most widest
    units.

    The rows are symmetric about the middle of the array, so IN and OUT share their centroid in y,
    and each row holds its units in order(), so they share it in x. The fewest rows are taken. The
    smaller count is spread over them as evenly as the parities allow, and the larger one fills
    them to the narrowest widest row, so that m:k and k:m are mirror images.
    """
    check_ratio(m, k)
    if m > k:
        return [(ins, outs) for outs, ins in arrange(k, m, widest)]
    for count in range(1, m + k + 1):
        slots = [2] * (count // 2) + [1] * (count % 2)
        found = []
        pairs = count // 2
        for middle in (range(m % 2, m + 1, 2) if count % 2 else [0]):
            if (m - middle) % 2 or (pairs == 0 and middle != m):
                continue
            ins = (even((m - middle) // 2, pairs) if pairs else []) + [middle] * (count % 2)
            outs = fill(ins, slots, k, widest)
            if outs is None:
                continue
            widths = [have + other for have, other in zip(ins, outs)]
            found.append((max(ins) - min(ins), max(widths),
                          sum(weight * width ** 2 for weight, width in zip(slots, widths)), ins, outs))
        if found:
            _, _, _, ins, outs = min(found)
            rows = list(zip(ins, outs))
            return rows[:pairs] + rows[pairs:] + rows[:pairs][::-1]
    raise ValueError(f"m = {m} and k = {k} have no common-centroid arrangement in rows of at most {widest} units")


def default_name(kind, wf, nf, l, m, k):
    return mos.default_name(f"mirror_{kind}", wf=float(wf), nf=nf, l=float(l), m=m, k=k)


def origins(plan, widths):
    """(x, y, mirrored) of each row: every row the same way up, one pitch apart and centred on the
    widest, so that the rows' centres lie on one vertical line at equal spacing."""
    low, high = plan.outline()
    pitch = high - low + um(max(tech.rule("Mn.b"), tech.rule("M1.b"), tech.rule("Gat.b")))
    return [((max(widths) - width) // 2, row * pitch, False) for row, width in enumerate(widths)]


def mirror(layout, kind="nmos", wf=2.0, nf=2, l=0.5, m=2, k=5, name=None):
    """A mirror of m units on IN, diode connected, and k units on OUT, each nf fingers of wf by l.

    The units share their sources along each row, in the order of arrange(), and every row ends in
    one dummy gate on each side with its gate and diffusions on S. Ports: IN on Metal2, OUT on
    Metal3, S on Metal4, B on Metal1.
    """
    rows = check(kind, wf, nf, l, m, k)
    plan = mos.Fingers(wf, l)
    cell = layout.create_cell(name or default_name(kind, wf, nf, l, m, k))

    # regions run S, drain, S, drain, ... S within each unit, with the dummies' S outside
    drawn_rows = []
    for ins, outs in rows:
        units = order(ins, outs)
        roles = ["S", "S"] + [region for net in units for region in [net, "S"] * (nf // 2)] + ["S"]
        nets = ["S"] + ["G"] * (len(units) * nf) + ["S"]
        drawn_rows.append(([um(l)] * len(nets), roles, nets))
    widths = [plan.width(lengths) for lengths, _, _ in drawn_rows]
    drawn = mos.draw_rows(cell, plan, drawn_rows, {"bottom": "G", "top": "G"}, DRAINS, origins(plan, widths))
    strap = mos.draw_gate_straps(cell, drawn, {"G": ("left", "right")})["G"]

    # each IN bus joins the right gate strap, which makes the mirror's diode
    width = mos.row_span(drawn)[0]
    right = mos.gate_columns(drawn)["right"]
    buses_in = []
    for bus in drawn["bus"]["IN"]:
        bus = route.rect(cell, "Metal2", db.Box(bus.left, bus.bottom, right[1], bus.top))
        if route.cuts(cell, "Via1", db.Box(right[0], bus.bottom, right[1], bus.top)) == 0:
            raise RuntimeError("no Via1 fits where the IN bus meets the gate strap")
        buses_in.append(bus)
    route.rect(cell, "Metal1", db.Box(right[0], strap.bottom, right[1], max(bus.top for bus in buses_in)))

    # OUT buses run on past the gate strap to their own strap on Metal3
    buses_out = drawn["bus"]["OUT"]
    out_left = width + um(mos.DRAIN_OFFSET)
    out = db.Box(out_left, min(bus.bottom for bus in buses_out), out_left + um(mos.DRAIN_STRAP),
                 max(bus.top for bus in buses_out))
    for bus in buses_out:
        route.rect(cell, "Metal3", db.Box(bus.left, bus.bottom, out.right, bus.top))
    route.rect(cell, "Metal3", out)

    source = mos.draw_source(cell, drawn)
    mos.draw_frame(cell, kind, drawn)
    route.pin(cell, "Metal4", source, "S")
    route.pin(cell, "Metal2", buses_in[0], "IN")
    route.pin(cell, "Metal3", out, "OUT")
    return cell


def spice(kind="nmos", wf=2.0, nf=2, l=0.5, m=2, k=5, name=None):
    """The subcircuit of mirror() at the same parameters. The dummies are shorted, and LVS drops them."""
    check(kind, wf, nf, l, m, k)
    name = name or default_name(kind, wf, nf, l, m, k)
    return (f".subckt {name} IN OUT S B\n"
            + mos.device("XM1", ["IN", "IN", "S", "B"], kind, wf, nf, l, m)
            + mos.device("XM2", ["OUT", "IN", "S", "B"], kind, wf, nf, l, k)
            + f".ends {name}\n")

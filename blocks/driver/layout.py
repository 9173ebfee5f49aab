"""Layout of driver: the band 7 cascode driver, drawn whole from library calls at the sizes of sizing.json."""

import argparse
import sys
from pathlib import Path

from beamlay import cascode, decap, guard, rcnet, route, tech
from blocks.bias_mirror.layout import bias_mirror
import blocks.driver.netlist as schematic

# spaces between the parts, in um
GAP = 5.0
TIE = 3.0
# the least height of a source's tie to the ring, which its Via1 to Via3 need
TIE_LEAST = 0.9
WIRE = 0.5
WIDE = 2.0
# height of the feed from RSTAB to the M1 gate strap over the stack's bottom edge
GATE_FEED = 4.0
RC_GAP = 3.0
ROW_GAP = 9.0
OUT_WIDTH = 3.0
# where CG's plate is tapped for g2, as a fraction of its height from the bottom
CG_TAP = 0.1


class LayoutError(Exception):
    pass


def edges(instance):
    box = instance.dbbox()
    return box.left, box.bottom, box.right, box.top


def port(instance, name):
    """(metal, box) of a port of an instance, moved with it."""
    found = route.ports(instance.cell)
    if name not in found:
        raise LayoutError(f"{instance.cell.name} has no port {name}")
    metal, box = found[name]
    return metal, box.transformed(instance.trans)


def center(box):
    """Centre of a box in database units, in um."""
    return (box.left + box.right) / 2 * tech.DBU, (box.bottom + box.top) / 2 * tech.DBU


def dbu(value):
    return value * tech.DBU


def via_down(top, box, bottom, upper):
    """A via stack from bottom to upper over a box in um."""
    return route.via_stack(top, route.box(*box), bottom, upper)


def gate_via(top, box):
    """Via1 from a narrow Metal1 gate bar up to Metal2 over box in um, the via's wide enclosure along x."""
    drawn = route.box(*box)
    route.rect(top, "Metal2", drawn)
    if route.cuts(top, "Via1", drawn, enclosure=(tech.rule("V1.c1"), tech.rule("V1.c"))) == 0:
        raise LayoutError(f"no Via1 fits on the gate bar at {box}")


def plate_tap(top, cap, side, metal, height=0.5):
    """A TopMetal1 stub from a capacitor's PLUS plate out past its Metal5 on side (left or right), at a
    fraction height of the plate, and a via stack from it down to metal. Returns the landing's centre."""
    _, plus = port(cap, "PLUS")
    left, bottom, right, upper = (dbu(value) for value in (plus.left, plus.bottom, plus.right, plus.top))
    outer = edges(cap)
    middle = round(bottom + (upper - bottom) * height, 2)
    if side == "right":
        landing = (outer[2] + 0.8, middle - 1.0, outer[2] + 2.8, middle + 1.0)
        stub = (right - 1.0, middle - 1.0, landing[2], middle + 1.0)
    elif side == "left":
        landing = (outer[0] - 2.8, middle - 1.0, outer[0] - 0.8, middle + 1.0)
        stub = (landing[0], middle - 1.0, left + 1.0, middle + 1.0)
    else:
        raise LayoutError(f"plate_tap: no side {side}")
    route.rect(top, "TopMetal1", route.box(*stub))
    via_down(top, landing, metal, "TopMetal1")
    return (landing[0] + landing[2]) / 2, middle


def stack_in_ring(top, layout, sizes):
    """The stack and the replica in one guard ring, the replica above the stack's left end, with their sources
    tied to the ring beside them."""
    stack_sizes, replica_sizes = sizes["stack"], sizes["replica"]
    stack = route.place(top, cascode.cascode(
        layout, stack_sizes["kind"], stack_sizes["wf"], stack_sizes["nf"], stack_sizes["n"],
        stack_sizes["l1"], stack_sizes["l2"], stack_sizes["current"]))
    left, bottom, right, upper = edges(stack)
    replica_cell = cascode.cascode(layout, replica_sizes["kind"], replica_sizes["wf"], replica_sizes["nf"],
                                   replica_sizes["n"], replica_sizes["l1"], replica_sizes["l2"], dummies=True)
    replica_box = replica_cell.dbbox()
    replica = route.place(top, replica_cell, left - replica_box.left, upper + GAP - replica_box.bottom)
    _, _, replica_right, replica_top = edges(replica)
    core = (left - TIE, bottom, max(right, replica_right) + TIE, replica_top)
    fence = route.place(top, guard.around(layout, core))

    inner_left = core[0] - guard.min_clearance()
    for device, metal, reach in ((stack, "TopMetal1", 8.0), (replica, "Metal4", 4.0)):
        _, source = port(device, "S")
        # 0.5 um off each end of the strap, less where a narrow finger's strap leaves too little for the vias
        trim = min(0.5, max(0.0, (dbu(source.height()) - TIE_LEAST) / 2))
        high = dbu(source.top) - trim
        low = max(dbu(source.bottom) + trim, high - reach)
        route.rect(top, "Metal1", route.box(inner_left - 0.5, low, edges(device)[0] + 0.5, high))
        via_down(top, (core[0] + 0.3, low, edges(device)[0] - 0.3, high), "Metal1", metal)
        route.rect(top, metal, route.box(core[0] + 0.3, low, dbu(source.right), high))
    return stack, replica, fence


def vss_pin(top, stack, fence):
    """VSS leaves the stack's source strap on TopMetal1 at the bottom edge."""
    _, source = port(stack, "S")
    return route.box(dbu(source.left) - 2.0, edges(fence)[1], dbu(source.right), dbu(source.bottom) + 2.0)


def g1_side(top, layout, sizes, stack, fence):
    """g1 and gin: the M1 gate strap doubled on Metal2, RSTAB with CSTAB across it, CIN, and RB upright between
    the network and the ring. Returns CIN and RB."""
    resistors, capacitors = sizes["resistors"], sizes["capacitors"]
    ring_left = edges(fence)[0]

    # The M1 gate strap is doubled on Metal2 beside it, so that the feed reaches every row's gate bar
    # through a fraction of an ohm.
    _, gate_strap = port(stack, "G1")
    strap = (dbu(gate_strap.left) - 1.1, dbu(gate_strap.bottom), dbu(gate_strap.right), dbu(gate_strap.top))
    route.rect(top, "Metal2", route.box(*strap))
    route.cuts(top, "Via1", gate_strap, enclosure=(tech.rule("V1.c1"), tech.rule("V1.c")))

    # RSTAB with CSTAB across it, turned so that both its ends face the ring
    net = rcnet.rcnet(layout, resistors["RSTAB"]["w"], resistors["RSTAB"]["l"],
                      capacitors["CSTAB"]["w"], capacitors["CSTAB"]["l"])
    turned = net.dbbox()
    feed_y = edges(stack)[1] + GATE_FEED
    network = route.place(top, net, ring_left - RC_GAP + turned.bottom, feed_y - 1.46, rotation=90)
    _, into = port(network, "Z")
    into_box = (edges(network)[2] - 1.6, dbu(into.bottom), edges(network)[2], dbu(into.bottom) + 1.6)
    route.rect(top, "Metal2", route.box(into_box[0], into_box[1], strap[2], into_box[3]))

    # CIN left of the network, its plate landed on the network's
    blocking = decap.decap(layout, capacitors["CIN"]["w"], capacitors["CIN"]["l"], 1, 1)
    network_left = edges(network)[0]
    cin = route.place(top, blocking, network_left - GAP - blocking.dbbox().right, feed_y)
    _, cin_plus = port(cin, "PLUS")
    span = (max(dbu(cin_plus.bottom), edges(network)[1]) + 2.0, min(dbu(cin_plus.top), edges(network)[3]) - 2.0)
    landing = (edges(cin)[2] + 1.2, span[0], network_left - 1.2, span[1])
    route.rect(top, "TopMetal1", route.box(landing[0], span[0], network_left + 2.0, span[1]))
    via_down(top, landing, "Metal5", "TopMetal1")
    route.rect(top, "Metal5", route.box(edges(cin)[2] - 0.3, span[0], landing[2], span[1]))

    # RB stands upright, its g1 end down, over the sources' ties
    feed = rcnet.rcnet(layout, resistors["RB"]["w"], resistors["RB"]["l"])
    rb_height = dbu(gate_strap.top) - 1.0 + center(route.ports(feed)["Z"][1])[0]
    rb = route.place(top, feed, ring_left - RC_GAP / 2 - 0.5, rb_height, rotation=270)
    _, rb_gate = port(rb, "Z")
    rb_y = center(rb_gate)[1]
    route.wire(top, "Metal2", [(center(rb_gate)[0], rb_y), (strap[2], rb_y)], WIRE)
    return cin, rb


def gr_net(top, replica, fence, rb):
    """gr: RB's bias end, the replica's gate and drain, on a Metal2 column and a Metal3 row over the ring.
    Returns the column's x and the row's y, where the mirror's output and CGR join."""
    _, rb_bias = port(rb, "A")
    column = center(rb_bias)[0]
    _, replica_gate = port(replica, "G1")
    gate_y = center(replica_gate)[1]
    bias_y = edges(fence)[3] + 2.5
    route.wire(top, "Metal2", [(column, center(rb_bias)[1]), (column, bias_y)], WIRE)
    route.wire(top, "Metal2", [(column, gate_y), (center(replica_gate)[0], gate_y)], dbu(replica_gate.height()))
    gate_via(top, (dbu(replica_gate.left), dbu(replica_gate.bottom), dbu(replica_gate.right) + 1.0,
                   dbu(replica_gate.top)))
    _, replica_drain = port(replica, "D")
    drain_x = center(replica_drain)[0]
    route.wire(top, "Metal3", [(drain_x, center(replica_drain)[1]), (drain_x, bias_y)], WIRE)
    via_down(top, (column - WIRE / 2, bias_y - WIRE / 2, column + WIRE / 2, bias_y + WIRE / 2), "Metal2", "Metal3")
    return column, bias_y


def top_row(top, layout, sizes, fence, column, bias_y):
    """The mirror over the ring with CGR and CVDD to its left, their VSS on one Metal5 bus down to the ring,
    and the mirror's output and CGR on gr. Returns the mirror, CGR and CVDD."""
    capacitors = sizes["capacitors"]
    ring_right, ring_top = edges(fence)[2], edges(fence)[3]
    row = ring_top + ROW_GAP
    mirror_cell = bias_mirror(layout, sizes["mirror"])
    mirror_box = mirror_cell.dbbox()
    mirror = route.place(top, mirror_cell, ring_right - mirror_box.right, row - mirror_box.bottom)
    _, mirror_out = port(mirror, "OUT")
    out_x, out_level = center(mirror_out)
    route.wire(top, "Metal3", [(column, bias_y), (out_x + 2.5, bias_y), (out_x + 2.5, out_level), (out_x, out_level)],
               WIRE)

    bus = (0.0, row - 2.5, ring_right, row - 0.5)
    held = decap.decap(layout, capacitors["CGR"]["w"], capacitors["CGR"]["l"], 1, 1)
    cgr = route.place(top, held, edges(mirror)[0] - GAP - held.dbbox().right, bus[3] + 0.6)
    supply = decap.decap(layout, capacitors["CVDD"]["w"], capacitors["CVDD"]["l"], 1, 1)
    cvdd = route.place(top, supply, edges(cgr)[0] - GAP - supply.dbbox().right, bus[3] + 0.6)
    tap_x, tap_y = plate_tap(top, cgr, "right", "Metal3", 0.25)
    route.wire(top, "Metal3", [(tap_x, tap_y), (tap_x, bias_y), (column, bias_y)], WIRE)

    bus = (edges(cvdd)[0], bus[1], bus[2], bus[3])
    route.rect(top, "Metal5", route.box(*bus))
    _, mirror_ground = port(mirror, "VSS")
    for x in (edges(mirror)[0] + 2.0, edges(mirror)[2] - 4.0):
        route.rect(top, "Metal1", route.box(x, bus[1], x + 2.0, dbu(mirror_ground.top)))
        via_down(top, (x, bus[1], x + 2.0, bus[3]), "Metal1", "Metal5")
    drop = (ring_right - 10.0, ring_top - 0.5, ring_right - 8.0, bus[3])
    route.rect(top, "Metal1", route.box(drop[0], drop[1], drop[2], ring_top + 1.5))
    route.rect(top, "Metal5", route.box(drop[0], ring_top + 0.3, drop[2], bus[3]))
    via_down(top, (drop[0], ring_top + 0.3, drop[2], ring_top + 1.5), "Metal1", "Metal5")
    return mirror, cgr, cvdd


def vdd_net(top, mirror, cvdd):
    """VDD: CVDD's plate to the mirror's Metal4 plate."""
    vdd_x, vdd_y = plate_tap(top, cvdd, "right", "Metal4", 0.75)
    _, mirror_supply = port(mirror, "VDD")
    supply_x = edges(mirror)[0] - 0.6
    route.wire(top, "Metal4", [(vdd_x, vdd_y), (supply_x, vdd_y), (supply_x, center(mirror_supply)[1]),
                               center(mirror_supply)], WIRE)


def iref_pin(top, mirror, fence, cell_top):
    """IREF leaves the end of the mirror's input bus sideways, clear of its other rows, then rises to the top
    edge."""
    _, mirror_in = port(mirror, "IN")
    iref_x = edges(fence)[2] + 1.0
    in_y = center(mirror_in)[1]
    route.wire(top, "Metal2", [(dbu(mirror_in.right) - 0.5, in_y), (iref_x, in_y), (iref_x, cell_top - WIRE / 2)],
               WIRE)
    return route.box(iref_x - WIRE / 2, cell_top - 1.0, iref_x + WIRE / 2, cell_top)


def g2_side(top, layout, sizes, stack, replica, fence, mirror):
    """g2 right of the ring: the stack's and the replica's cascode gates, ROUT, RG and CG on one trunk, RG's
    VDD end up to the mirror's plate and CG's VSS back to the ring. Returns ROUT and CG."""
    resistors, capacitors = sizes["resistors"], sizes["capacitors"]
    ring_right = edges(fence)[2]
    _, cascode_gate = port(stack, "G2")
    _, drain = port(stack, "D")

    # The cascode gate must stay an AC ground: ohms between its strap and CG let the stack oscillate, so
    # the strap is fed at both ends, past the drain's via stack, from a wide block that CG's plate reaches.
    trunk = ring_right + 3.0
    block_left = dbu(drain.right) + 0.5
    gate_ends = [(dbu(cascode_gate.left), dbu(drain.top) + 0.3, dbu(cascode_gate.right), dbu(cascode_gate.top)),
                 (dbu(cascode_gate.left), dbu(cascode_gate.bottom), dbu(cascode_gate.right), dbu(drain.bottom) - 0.3)]
    for end in gate_ends:
        gate_via(top, end)
        route.rect(top, "Metal2", route.box(end[0], end[1], block_left + 0.1, end[3]))
    _, replica_cascode = port(replica, "G2")
    replica_y = center(replica_cascode)[1]
    gate_via(top, (dbu(replica_cascode.right) - 1.0, dbu(replica_cascode.bottom), dbu(replica_cascode.right),
                   dbu(replica_cascode.top)))
    route.wire(top, "Metal2", [(dbu(replica_cascode.right) - 1.0, replica_y), (trunk, replica_y)],
               dbu(replica_cascode.height()))

    # ROUT's OUT end sits just under the middle of the drain strap, where OUT leaves it, and RG above
    out_y = (dbu(drain.bottom) + dbu(drain.top)) / 2
    load = rcnet.rcnet(layout, resistors["ROUT"]["w"], resistors["ROUT"]["l"])
    rout = route.place(top, load, trunk + 2.0 - load.dbbox().left, out_y + 0.5 - load.dbbox().top)
    _, rout_gate = port(rout, "Z")
    feed_g = rcnet.rcnet(layout, resistors["RG"]["w"], resistors["RG"]["l"])
    rg = route.place(top, feed_g, trunk + 2.0 - feed_g.dbbox().left, edges(rout)[3] + 3.0)
    _, rg_supply = port(rg, "A")
    _, rg_gate = port(rg, "Z")
    join_y = edges(rg)[3] + 1.5
    bypass_x = max(edges(rout)[2], edges(rg)[2]) + 0.8
    route.wire(top, "Metal2", [center(rout_gate), (bypass_x, center(rout_gate)[1]), (bypass_x, join_y),
                               (trunk, join_y)], WIRE)
    route.wire(top, "Metal2", [center(rg_gate), (center(rg_gate)[0], join_y)], WIRE)

    hold = decap.decap(layout, capacitors["CG"]["w"], capacitors["CG"]["l"], 1, 1)
    cg = route.place(top, hold, edges(rout)[2] + GAP - hold.dbbox().left, out_y + OUT_WIDTH / 2 + 4.0)
    cg_x, cg_y = plate_tap(top, cg, "left", "Metal2", CG_TAP)
    route.rect(top, "Metal2", route.box(block_left, gate_ends[1][1], trunk + WIDE / 2,
                                        max(cg_y + WIDE / 2, gate_ends[0][3])))
    route.wire(top, "Metal2", [(cg_x, cg_y), (trunk, cg_y)], WIDE)
    route.wire(top, "Metal2", [(trunk, cg_y), (trunk, max(replica_y, join_y))], WIRE)

    # RG's VDD end rises on Metal3 past the ring to the mirror's plate
    _, mirror_supply = port(mirror, "VDD")
    supply_right = ring_right + 2.0
    rise = (center(rg_supply)[0], center(rg_supply)[1])
    via_down(top, (rise[0] - 0.25, rise[1] - 0.4, rise[0] + 0.25, rise[1] + 0.4), "Metal2", "Metal3")
    plate_y = dbu(mirror_supply.bottom) + 0.5
    route.wire(top, "Metal3", [rise, (rise[0], edges(rg)[1] - 1.0), (supply_right, edges(rg)[1] - 1.0),
                               (supply_right, plate_y)], WIRE)
    via_down(top, (supply_right - 0.5, plate_y - 0.5, supply_right + 0.5, plate_y + 0.5), "Metal3", "Metal4")
    route.wire(top, "Metal4", [(supply_right, plate_y), (edges(mirror)[2] - 6.0, plate_y)], WIRE)

    # CG's VSS down its left side to below the OUT wire, and along to the ring
    _, cg_minus = port(cg, "MINUS")
    ground_x = edges(cg)[0] + 1.0
    ground_y = edges(stack)[1] + 1.5
    route.wire(top, "Metal5", [(ground_x, center(cg_minus)[1]), (ground_x, ground_y), (ring_right - 0.3, ground_y)],
               WIDE)
    route.rect(top, "Metal1", route.box(ring_right - 1.3, ground_y - 1.0, ring_right + 0.7, ground_y + 1.0))
    via_down(top, (ring_right - 1.3, ground_y - 1.0, ring_right + 0.7, ground_y + 1.0), "Metal1", "Metal5")
    return rout, cg


def out_pin(top, stack, rout, cg):
    """OUT leaves the drain strap on TopMetal1 for the right edge, and ROUT's OUT end joins it."""
    _, drain = port(stack, "D")
    out_y = (dbu(drain.bottom) + dbu(drain.top)) / 2
    cell_right = edges(cg)[2]
    route.rect(top, "TopMetal1", route.box(dbu(drain.left), out_y - OUT_WIDTH / 2, cell_right, out_y + OUT_WIDTH / 2))
    _, rout_out = port(rout, "A")
    route.wire(top, "Metal2", [center(rout_out), (center(rout_out)[0], out_y)], WIRE)
    via_down(top, (center(rout_out)[0] - 0.75, out_y - 0.75, center(rout_out)[0] + 0.75, out_y + 0.75),
             "Metal2", "TopMetal1")
    return route.box(cell_right - 1.0, out_y - OUT_WIDTH / 2, cell_right, out_y + OUT_WIDTH / 2)


def vdd_pin(top, cvdd, cell_top):
    """VDD on CVDD's plate at the top edge."""
    _, cvdd_plus = port(cvdd, "PLUS")
    vdd_mid = center(cvdd_plus)[0]
    route.rect(top, "TopMetal1", route.box(vdd_mid - 2.0, dbu(cvdd_plus.top) - 1.0, vdd_mid + 2.0, cell_top))
    return route.box(vdd_mid - 2.0, cell_top - 1.0, vdd_mid + 2.0, cell_top)


def in_pin(top, cin):
    """IN reaches CIN's plate from the left edge."""
    _, cin_plus = port(cin, "PLUS")
    cell_left = top.dbbox().left
    route.rect(top, "TopMetal1", route.box(cell_left, dbu(cin_plus.bottom) + 2, dbu(cin_plus.left) + 1,
                                           dbu(cin_plus.top) - 2))
    return route.box(cell_left, dbu(cin_plus.bottom) + 2, cell_left + 1.0, dbu(cin_plus.top) - 2)


def driver(layout, sizes, name="driver"):
    """The driver at the given sizes, every part placed from the extents of what is drawn before it."""
    top = layout.create_cell(name)
    stack, replica, fence = stack_in_ring(top, layout, sizes)
    pin_vss = vss_pin(top, stack, fence)
    route.rect(top, "TopMetal1", pin_vss)
    cin, rb = g1_side(top, layout, sizes, stack, fence)
    column, bias_y = gr_net(top, replica, fence, rb)
    mirror, cgr, cvdd = top_row(top, layout, sizes, fence, column, bias_y)
    vdd_net(top, mirror, cvdd)
    cell_top = max(edges(cvdd)[3], edges(cgr)[3])
    pin_iref = iref_pin(top, mirror, fence, cell_top)
    rout, cg = g2_side(top, layout, sizes, stack, replica, fence, mirror)
    pin_out = out_pin(top, stack, rout, cg)
    pin_vdd = vdd_pin(top, cvdd, cell_top)
    pin_in = in_pin(top, cin)

    for net, (metal, box) in {"IN": ("TopMetal1", pin_in), "VSS": ("TopMetal1", pin_vss), "OUT": ("TopMetal1", pin_out),
                              "VDD": ("TopMetal1", pin_vdd), "IREF": ("Metal2", pin_iref)}.items():
        route.pin(top, metal, box, net)

    # inner nets carry labels with the schematic's names
    for instance, port_name, net in ((stack, "MID", "mid"), (stack, "G1", "g1"), (stack, "G2", "g2"),
                                     (replica, "G1", "gr"), (replica, "MID", "midr")):
        metal, box = port(instance, port_name)
        route.label(top, metal, box, net)
    return top


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build")
    parser.add_argument("--sizing", default=schematic.SIZING, type=Path)
    parser.add_argument("--cell", default="driver", help="name of the top cell, for a variant of the driver")
    args = parser.parse_args(argv)
    try:
        sizes = schematic.load(args.sizing)
        layout = tech.new_layout()
        cell = driver(layout, sizes, args.cell)
    except (schematic.SizingError, LayoutError, ValueError) as error:
        print(f"driver layout: {error}", file=sys.stderr)
        return 1
    gds = Path(args.out) / "gds"
    gds.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds / f"{cell.name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

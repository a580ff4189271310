import os
import pya

OUT = "build/gds/sbdi_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0), "Cont": (6, 0),
}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
       "Metal5": (67, 2), "TopMetal1": (126, 2)}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sbdi_core")


def dbu(value):
    return int(round(value * 200)) * 5


def layer(name, table=LAYERS):
    return layout.layer(*table[name])


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def place(cell, child, x, y, rotation=0, mirror=False):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, mirror, dbu(x), dbu(y))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


def shapes(cell, name):
    found = []
    iterator = cell.begin_shapes_rec(layer(name))
    while not iterator.at_end():
        box = iterator.shape().bbox().transformed(iterator.trans())
        found.append((box.left * 0.001, box.bottom * 0.001, box.right * 0.001, box.top * 0.001))
        iterator.next()
    return sorted(set(found))


def via(cell, x, y, bottom, upper):
    stack = layout.create_cell("via_stack", "SG13_dev", {
        "b_layer": bottom, "t_layer": upper, "vn_columns": 1, "vn_rows": 1})
    place(cell, stack, x, y)

    # a lone via's pad is under the minimum metal area
    if bottom in STACK:
        for name in STACK[STACK.index(bottom) + 1:STACK.index(upper)]:
            if name != "Metal5":
                rect(cell, name, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def pin(net, name, x1, y1, x2, y2):
    rect(top, name, x1, y1, x2, y2)
    top.shapes(layer(name, PIN)).insert(pya.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))
    top.shapes(layer(name, TEXT)).insert(pya.Text(net, pya.Trans(dbu((x1 + x2) / 2), dbu((y1 + y2) / 2))))


STRIPE_KEEP = 1.0

# MOS unit: sources on an M1 bus below, gates on a poly bar and M1 strap
# above, drains on M2 straps up to an M2 bus above the gate strap. The body
# tap sits under the source bus, tied to it when the body is the source.

class Unit:
    pass


def trimmed(device, sources, drains, keep):
    """A flat copy of a MOS PCell whose source stripes keep only their lower end and drain stripes their upper end."""
    flat = layout.create_cell(device.name + "_trimmed")
    flat.copy_tree(device)
    flat.flatten(True)
    flat.shapes(layer("Metal1", PIN)).clear()
    low = min(box[1] for box in shapes(flat, "Metal1"))
    high = max(box[3] for box in shapes(flat, "Metal1"))
    kept = [(stripe, low, low + keep) for stripe in sources] + [(stripe, high - keep, high) for stripe in drains]
    for name in ("Metal1", "Cont"):
        for shape in list(flat.shapes(layer(name)).each()):
            box = shape.bbox()
            centre = (box.left + box.right) * 0.0005
            for (x1, x2), y1, y2 in kept:
                if x1 <= centre <= x2:
                    # contacts keep the 0.05 um endcap of Metal1 at the cut
                    if name == "Metal1" or box.bottom * 0.001 < y1 + 0.05 or box.top * 0.001 > y2 - 0.05:
                        flat.shapes(layer(name)).erase(shape)
                    break
    for (x1, x2), y1, y2 in kept:
        rect(flat, "Metal1", x1, y1, x2, y2)
    return flat


def mos(kind, w, l, ng, body_is_source=True, dummy=False, tap=True, trim=False):
    name = f"{kind}_{w}_{l}_{ng}_{'s' if body_is_source else 'b'}{'d' if dummy else ''}{'t' if tap else ''}{'x' if trim else ''}"
    name = name.replace(".", "p")
    found = layout.cell(name)
    cell = found or layout.create_cell(name)
    device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    unit = Unit()
    active = max(shapes(device, "Activ"), key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    gates = sorted(set(shapes(device, "GatPoly")))
    stripes = sorted({(box[0], box[2]) for box in shapes(device, "Metal1")})
    stripe_low = min(box[1] for box in shapes(device, "Metal1"))
    stripe_high = max(box[3] for box in shapes(device, "Metal1"))
    poly_top = max(box[3] for box in gates)
    sources, drains = stripes[0::2], stripes[1::2]

    # short dogbone stripes get a taller drain pad, which pushes the gate bar up
    drain_top = max(stripe_high, stripe_low + 0.45)
    base = max(poly_top, drain_top + 0.2)
    unit.top = active[3]
    unit.width = active[2] - active[0]
    unit.gate_y = base + 0.18
    unit.drain_y = base + 0.85
    unit.height = max(unit.top + 1.2, base + 1.0)
    unit.tap_y = -1.4
    if drains:
        unit.drain_x = tuple((x1 + x2) / 2 for x1, x2 in (drains[0], drains[-1]))
    if found:
        return cell, unit

    # On a loop node the source and drain stripes overlap only at the ends
    # where they meet their buses, since the stripes beside each other along
    # the fingers are most of the node's capacitance. The diffusion carries
    # the finger's current (a few uA at most) to the contacts that remain.
    if trim:
        device = trimmed(device, sources, drains, STRIPE_KEEP)
    place(cell, device, 0, 0)

    # gates
    for gate in gates:
        rect(cell, "GatPoly", gate[0], poly_top - 0.01, gate[2], base)
    rect(cell, "GatPoly", gates[0][0], base, max(gates[-1][2], gates[0][0] + 0.36), base + 0.36)
    # a loop device's bar is contacted at its first finger only, so its drain
    # straps cross bare poly rather than a Metal1 strap
    contacts = [max((gate[0] + gate[2]) / 2, gates[0][0] + 0.18) for gate in (gates[:1] if trim else gates)]
    for centre in contacts:
        via(cell, centre, unit.gate_y, "GatPoly", "Metal1")
    strap_end = contacts[0] + 0.18 if trim else max(active[2], gates[0][0] + 0.36)
    rect(cell, "Metal1", -0.9, base + 0.06, strap_end, base + 0.30)

    # sources
    rect(cell, "Metal1", -0.9, -0.6, active[2] + 0.2, -0.3)
    for x1, x2 in (stripes if dummy else sources):
        rect(cell, "Metal1", x1, -0.6, x2, stripe_low + STRIPE_KEEP if trim else stripe_high)

    # drains
    if dummy:
        rect(cell, "Metal1", -0.9, -0.6, -0.6, base + 0.30)
    else:
        # one via at the top of each drain stripe keeps M2 off the fingers, which
        # would add capacitance on the drain node (GA, G's driver, INT)
        level = drain_top - 0.15
        for x1, x2 in drains:
            centre = (x1 + x2) / 2
            rect(cell, "Metal1", centre - 0.105, drain_top - 0.45, centre + 0.105, drain_top)
            rect(cell, "Metal2", centre - 0.105, level - 0.145, centre + 0.105, base + 1.0)
            rect(cell, "Via1", centre - 0.095, level - 0.095, centre + 0.095, level + 0.095)
        first, last = unit.drain_x
        rect(cell, "Metal2", first - 0.105, base + 0.7, last + 0.105, base + 1.0)

    # body tap
    if tap:
        strap = pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{max(1.0, round(unit.width, 2))}u", l="1u")
        place(cell, strap, 0, -1.9)
        if body_is_source:
            rect(cell, "Metal1", 0.08, -1.0, max(unit.width, 1.0) - 0.08, -0.6)
    if kind == "pmos":
        rect(cell, "NWell", -0.31, -2.14 if tap else -0.6, max(unit.width, 1.0) + 0.31, active[3] + 0.31)
    return cell, unit


# Tracks and rows

PITCH = 0.8
WIRE = 0.3
SLOT = 13.0
ORDER = "R C1 C2 R R C3 C4 R R C4 C3 R R C2 C1 R".split()
SLOTS = ["dummy"] + ORDER + ["dummy"]
COLUMN_PITCH = 61.0
CHANNELS = 4
REF_X = (CHANNELS - 1) * COLUMN_PITCH + 44.4
BUNDLE = ["AVDD", "VBPT", "VCP", "VCN", "ND", "M", "CLAMPN", "CLAMPA", "VCLP", "GPARK", "IN",
          "SI", "D", "CT", "CA", "CB", "VATB", "INT", "AVSS", "RSTA", "G"]
REF_BUNDLE = ["NDR", "MR", "CG", "VCP", "VCN", "CS", "ENN", "VCOM", "AVSS"]
EAST = REF_X + len(REF_BUNDLE) * PITCH + 1.0
WEST = -1.5

# vertical track segments, joined into one wire per (net, x) at the end
spans = {}


def reach(net, x, y):
    low, high = spans.get((net, x), (y, y))
    spans[(net, x)] = (min(low, y), max(high, y))


def hline(name, y, x1=WEST, x2=EAST):
    rect(top, name, x1, y - WIRE / 2, x2, y + WIRE / 2)


# band lines that serve a few units run only as far as their last via
ends = {}


def band(y, x, upper="Metal2"):
    ends.setdefault(y, []).append(x)
    if upper == "Metal4":
        via(top, x, y, "Metal3", "Metal4")
    else:
        via(top, x, y, "Metal2", "Metal3")


def stub(x, y1, y2, onto="Metal3"):
    rect(top, "Metal2", x - 0.105, y1, x + 0.105, y2)
    if onto == "Metal3":
        band(y2, x)
    else:
        via(top, x, y2, "Metal1", "Metal2")


def unit_of(slot, channel_net, reference_net):
    if slot == "dummy":
        return None
    if slot == "R":
        return reference_net
    return channel_net.format(slot[1])


MIRROR_Y = 0.0
CG_Y = 12.2
MIRROR_TRACKS = {"CG": CG_Y} | {net: 13.3 + 0.7 * index for index, net in enumerate(["MR", "M1", "M2", "M3", "M4"])}
TAIL_Y = 18.5
VBPT_Y = TAIL_Y + 7.8
INPUT_Y = TAIL_Y + 10.5
INPUT_ORDER = ["NDR", "VCOM", "CS", "IN1", "ND1", "CS", "ND2", "IN2", "CS", "IN3", "ND3", "CS", "ND4", "IN4", "CS"]
INPUT_TRACK_YS = [INPUT_Y + 11.8 + 1.2 * index for index in range(len(INPUT_ORDER))]
INPUT_TRACKS = dict(zip(INPUT_ORDER, INPUT_TRACK_YS))
CS_SHIELDS = [y for net, y in zip(INPUT_ORDER, INPUT_TRACK_YS) if net == "CS"]
GLOBAL_TRACKS = {net: INPUT_TRACK_YS[-1] + 1.0 + 0.7 * index for index, net in enumerate(
    ["AVDD", "VCP", "VCN", "VATB", "CLAMPA", "CLAMPN", "GPARK", "AVSS"])}
COLUMN_Y = max(GLOBAL_TRACKS.values()) + 2.5


def array_row(kind, w, l, ng, y, gate_net, drain_net, tracks):
    for index, slot in enumerate(SLOTS):
        cell, unit = mos(kind, w, l, ng, dummy=slot == "dummy", tap=False)
        x = index * SLOT + (SLOT - unit.width) / 2
        place(top, cell, x, y)
        if slot == "dummy":
            continue
        gate = gate_net(slot)
        if gate in tracks:
            gate_x = x - 0.75
            via(top, gate_x, y + unit.gate_y, "Metal1", "Metal2")
            stub(gate_x, y + unit.gate_y, tracks[gate])
        drain = drain_net(slot)
        drain_x = x + unit.drain_x[1]
        stub(drain_x, y + unit.drain_y, tracks[drain], "Metal1" if drain == "CS" else "Metal3")
    rect(top, "Metal1", WEST, y - 1.0, EAST, y - 0.3)
    place(top, pcell("ntap1" if kind == "pmos" else "ptap1", w=f"{SLOT * len(SLOTS)}u", l="1u"), 0, y - 1.9)
    if kind == "pmos":
        rect(top, "NWell", WEST, y - 2.14, SLOT * len(SLOTS) + 0.5, y + unit.top + 0.31)
    return unit


# mirror row: diodes and loads, source AVSS, gates on a 1 um CG strap
array_row("nmos", 10, 4, 1, MIRROR_Y, lambda slot: "CG",
          lambda slot: unit_of(slot, "M{}", "MR"), MIRROR_TRACKS)
rect(top, "Metal3", WEST, CG_Y - 0.5, EAST, CG_Y + 0.5)

# tail row: source AVDD, drains on the CS strap
array_row("pmos", 12, 1, 2, TAIL_Y, lambda slot: "VBPT", lambda slot: "CS", {"VBPT": VBPT_Y, "CS": INPUT_Y - 0.65})
hline("Metal3", VBPT_Y)

# input row: source and well CS
array_row("pmos", 80, 1, 8, INPUT_Y, lambda slot: unit_of(slot, "IN{}", "VCOM"),
          lambda slot: unit_of(slot, "ND{}", "NDR"), INPUT_TRACKS)
for y in CS_SHIELDS:
    hline("Metal3", y)
for net, y in GLOBAL_TRACKS.items():
    hline("Metal3", y)


# Channel column: one device a row above the arrays, each terminal taken
# left to its net's vertical M4 track in the column's bundle. The loop node
# is kept short: GA has no track, since its two cascodes face each other
# drain bus to drain bus, and G's track ends at Cm, whose bottom plate rises
# to Cza's top plate, which is bridged to Cz's.
# (name, device, size, terminals); MOS terminals are source, gate, drain, body.

CHANNEL_DEVICES = [
    ("Mcln", "nmos", (2, 0.13, 1), ("VCLP", "CLAMPA", "IN", "AVSS")),
    ("Mclp", "pmos", (4, 0.13, 1), ("VCLP", "CLAMPN", "IN", "AVDD")),
    ("Mcp", "pmos", (80, 0.5, 8), ("ND", "VCP", "GA", "ND")),
    ("Mlc", "nmos", (20, 2, 4), ("M", "VCN", "GA", "AVSS")),
    ("Mpg", "nmos", (1, 0.13, 1), ("GPARK", "CLAMPA", "G", "AVSS")),
    ("Minj", "pmos", (32, 0.5, 8), ("SI", "G", "D", "IN")),
    ("Cc", "cmim", (11, 11), ("G", "IN")),
    ("Mbyp", "pmos", (8, 0.5, 2), ("IN", "SI", "SI", "IN")),
    ("Rdeg", "rppd", (0.5, 21.44, 21), ("IN", "SI")),
    ("Mcas", "pmos", (4, 0.5, 1), ("D", "AVSS", "INT", "D")),
    ("Mai", "pmos", (2, 2, 1), ("CT", "INT", "CA", "CT")),
    ("Mar", "pmos", (2, 2, 1), ("CT", "VATB", "CB", "CT")),
    ("Mat", "pmos", (0.5, 4, 1), ("AVDD", "VBPT", "CT", "AVDD")),
    ("Mad", "nmos", (1, 2, 1), ("AVSS", "CA", "CA", "AVSS")),
    ("Mam", "nmos", (1, 2, 1), ("AVSS", "CA", "CB", "AVSS")),
    ("Msk", "nmos", (0.3, 0.13, 1), ("AVSS", "CB", "INT", "AVSS")),
    ("Cint", "cmim", (36.5, 36.5), ("INT", "AVSS")),
    ("Mrst", "nmos", (0.15, 0.13, 1), ("AVSS", "RSTA", "INT", "AVSS")),
]

REF_DEVICES = [
    ("Mcp1", "pmos", (80, 0.5, 8), ("NDR", "VCP", "CG", "NDR")),
    ("Mcp2", "pmos", (80, 0.5, 8), ("NDR", "VCP", "CG", "NDR")),
    ("Mcp3", "pmos", (80, 0.5, 8), ("NDR", "VCP", "CG", "NDR")),
    ("Mcp4", "pmos", (80, 0.5, 8), ("NDR", "VCP", "CG", "NDR")),
    ("Mc1", "nmos", (20, 2, 4), ("MR", "VCN", "CG", "AVSS")),
    ("Mc2", "nmos", (20, 2, 4), ("MR", "VCN", "CG", "AVSS")),
    ("Mc3", "nmos", (20, 2, 4), ("MR", "VCN", "CG", "AVSS")),
    ("Mc4", "nmos", (20, 2, 4), ("MR", "VCN", "CG", "AVSS")),
    ("Mpcs", "nmos", (1, 0.13, 1), ("VCOM", "ENN", "CS", "AVSS")),
    ("Mpcg", "nmos", (1, 0.13, 1), ("AVSS", "ENN", "CG", "AVSS")),
]

GAP = 1.2

# drawn upside down, so that a drain bus or gate faces the same net below
FLIPPED = {"Mlc"}
LOCAL = ("ND", "M", "GA", "G", "IN", "SI", "D", "INT", "CT", "CA", "CB", "VCLP")


def tie(net, tracks, y, layer_name, x_end, half=0.15):
    x = tracks[net]
    rect(top, layer_name, x - 0.15, y - half, x_end, y + half)
    via(top, x, y, layer_name, "Metal4")
    reach(net, x, y)


def column(x0, y0, devices, bundle, rename):
    tracks = {net: x0 + 1.0 + PITCH * index for index, net in enumerate(bundle)}
    x = tracks[bundle[-1]] + 2.4
    y = y0
    loop = {rename("G"), rename("GA")}
    below = {}
    for name, kind, size, nets in devices:
        bottoms[name] = y
        nets = [rename(net) for net in nets]
        local = {rename(net): tracks[net] for net in bundle}
        if kind in ("pmos", "nmos"):
            w, l, ng = size
            source, gate, drain, body = nets
            trim = bool(loop & set(nets)) and w / ng > 3 * STRIPE_KEEP
            cell, unit = mos(kind, w, l, ng, body_is_source=body == source, trim=trim)
            flip = name in FLIPPED
            origin = y + unit.height if flip else y + 2.14
            at = (lambda v: origin - v) if flip else (lambda v: origin + v)
            place(top, cell, x, origin, mirror=flip)
            tie(source, local, at(-0.45), "Metal1", x)
            tie(gate, local, at(unit.gate_y), "Metal1", x)
            bus = {"bus": drain, "x": x + unit.drain_x[0], "x2": x + unit.drain_x[1], "y": at(unit.drain_y)}
            if flip and below.get("bus") == drain:
                # drain buses face each other, joined without a track
                join = max(bus["x"], below["x"])
                assert join <= min(bus["x2"], below["x2"]), f"the drain buses of {name} and the device below do not overlap"
                joins[drain] = (join - 0.15, below["y"], join + 0.15, bus["y"])
                rect(top, "Metal2", *joins[drain])
            elif drain in local:
                rect(top, "Metal2", local[drain] - 0.15, bus["y"] - 0.15, bus["x"], bus["y"] + 0.15)
                via(top, local[drain], bus["y"], "Metal2", "Metal4")
                reach(drain, local[drain], bus["y"])
            if body != source:
                tie(body, local, at(unit.tap_y), "Metal1", x + 0.5)
            y += unit.height + 2.14
            below = {} if flip else bus
        elif kind == "rppd":
            # one device bent into legs: the kit's model of many short segments in
            # series lost its operating point at slow_cold
            w, l, bends = size
            cell = pcell("rppd", w=f"{w}u", l=f"{l}u", b=bends)
            pads = [box for box in shapes(cell, "Metal1") if box[1] < 0 and box[2] - box[0] < 0.5]
            left = min(box[0] for box in shapes(cell, "EXTBlock"))
            wide = max(box[2] for box in shapes(cell, "EXTBlock"))
            y += wide + 0.2
            place(top, cell, x + 0.7, y, 3)
            for (x1, y1, x2, y2), net in zip((min(pads), max(pads)), nets):
                tie(net, local, y - (x1 + x2) / 2, "Metal1", x + 0.7 + (y1 + y2) / 2, 0.13)
            y += -left
            below = {}
        else:
            w, l = size
            upper, lower = nets
            cell = pcell("cmim", w=f"{w}u", l=f"{l}u")
            plate = shapes(cell, "TopMetal1")[0]
            y += 0.6
            place(top, cell, x + 0.6, y)

            # a loop plate is tied at the edge nearest the loop devices below, the other plate at the far edge
            if upper in loop:
                lower_y, upper_y = y + l - 1.5, y + plate[1] + 0.82
            elif lower in loop:
                lower_y, upper_y = y - 0.1, y + plate[3] - 0.82
            else:
                lower_y, upper_y = y + 1.5, y + max(l - 3.0, l / 2)
            rect(top, "Metal5", local[lower] - 0.31, lower_y - 0.5, x + 0.6, lower_y + 0.5)
            via(top, local[lower], lower_y, "Metal4", "Metal5")
            reach(lower, local[lower], lower_y)
            if below.get("upper") == upper:
                # a top plate on the top plate below is bridged to it in TopMetal1
                left = max(x + 0.6 + plate[0], below["plate"][0])
                rect(top, "TopMetal1", left, below["plate"][3] - 0.5, left + 1.64, y + plate[1] + 0.5)
            elif below.get("lower") == upper:
                # The bottom plate below rises to this top plate on its right,
                # clear of the top plate below, so this plate needs no strap.
                riser_x = below["plate"][2] + 1.64 + 0.82 + 0.1
                riser_y = below["bottom"][3] - 0.31
                assert riser_x + 0.82 < x + 0.6 + plate[2], f"the riser under {name} misses its top plate"
                rect(top, "Metal5", below["bottom"][2] - 0.1, riser_y - 0.31, riser_x + 0.31, riser_y + 0.31)
                via(top, riser_x, riser_y, "Metal5", "TopMetal1")
                rect(top, "TopMetal1", riser_x - 0.82, riser_y - 0.82, riser_x + 0.82, y + plate[1] + 0.5)
            else:
                rect(top, "TopMetal1", local[upper] - 0.82, upper_y - 0.82, x + 0.6 + plate[0] + 0.5, upper_y + 0.82)
                via(top, local[upper], upper_y, "Metal4", "TopMetal1")
                reach(upper, local[upper], upper_y)
            below = {"upper": upper, "lower": lower,
                     "plate": (x + 0.6 + plate[0], y + plate[1], x + 0.6 + plate[2], y + plate[3]),
                     "bottom": tuple(value + offset for value, offset in zip(shapes(cell, "Metal5")[0], (x + 0.6, y) * 2))}
            y += l + 0.6
        y += GAP
    return tracks, y


def channel_nets(channel):
    return lambda net: f"{net}{channel}" if net in LOCAL else net


tops = []
bottoms = {}
joins = {}
for channel in range(1, CHANNELS + 1):
    x0 = (channel - 1) * COLUMN_PITCH
    rename = channel_nets(channel)
    tracks, height = column(x0, COLUMN_Y, CHANNEL_DEVICES, BUNDLE, rename)
    tops.append(height)
    for net in ("IN", "ND"):
        reach(rename(net), tracks[net], INPUT_TRACKS[rename(net)])
        band(INPUT_TRACKS[rename(net)], tracks[net], "Metal4")
    reach(rename("M"), tracks["M"], MIRROR_TRACKS[rename("M")])
    band(MIRROR_TRACKS[rename("M")], tracks["M"], "Metal4")
    for net in ("VCP", "VCN", "VATB", "CLAMPA", "CLAMPN", "GPARK", "AVSS", "AVDD"):
        reach(net, tracks[net], GLOBAL_TRACKS[net])
        via(top, tracks[net], GLOBAL_TRACKS[net], "Metal3", "Metal4")
    reach("VBPT", tracks["VBPT"], VBPT_Y)
    via(top, tracks["VBPT"], VBPT_Y, "Metal3", "Metal4")
    reach("AVDD", tracks["AVDD"], TAIL_Y - 0.45)
    via(top, tracks["AVDD"], TAIL_Y - 0.45, "Metal1", "Metal4")
    reach("AVSS", tracks["AVSS"], MIRROR_Y - 0.45)
    via(top, tracks["AVSS"], MIRROR_Y - 0.45, "Metal1", "Metal4")
    for net in ("G", "INT", "VCLP"):
        x = tracks[net]
        low, high = spans[(rename(net), x)]
        pin(rename(net), "Metal4", x - 0.15, (low + high) / 2 - 0.5, x + 0.15, (low + high) / 2 + 0.5)
    pin(rename("GA"), "Metal2", *joins[rename("GA")])

# reference column, in the last channel column beside its device stack and under its Cint
ref_tracks, ref_height = column(REF_X, COLUMN_Y, REF_DEVICES, REF_BUNDLE, lambda net: net)
assert ref_height < bottoms["Cint"], "the reference column runs into the last Cint"
for net in ("NDR", "VCOM"):
    reach(net, ref_tracks[net], INPUT_TRACKS[net])
    band(INPUT_TRACKS[net], ref_tracks[net], "Metal4")
for y in CS_SHIELDS:
    reach("CS", ref_tracks["CS"], y)
    via(top, ref_tracks["CS"], y, "Metal3", "Metal4")
reach("CS", ref_tracks["CS"], INPUT_Y - 0.65)
via(top, ref_tracks["CS"], INPUT_Y - 0.65, "Metal1", "Metal4")
for net in ("CG", "MR"):
    reach(net, ref_tracks[net], MIRROR_TRACKS[net])
    band(MIRROR_TRACKS[net], ref_tracks[net], "Metal4")
for net in ("VCP", "VCN", "AVSS"):
    reach(net, ref_tracks[net], GLOBAL_TRACKS[net])
    via(top, ref_tracks[net], GLOBAL_TRACKS[net], "Metal3", "Metal4")
pin("ENN", "Metal4", ref_tracks["ENN"] - 0.15, COLUMN_Y, ref_tracks["ENN"] + 0.15, COLUMN_Y + 1.0)
reach("ENN", ref_tracks["ENN"], COLUMN_Y)

# reset line at the integrator end, behind an AVSS shield
SHIELD_Y = max(tops[:CHANNELS]) + 1.0
RSTA_Y = SHIELD_Y + 1.0
hline("Metal3", SHIELD_Y, WEST, CHANNELS * COLUMN_PITCH)
for channel in range(CHANNELS):
    x0 = channel * COLUMN_PITCH
    for net, y in (("AVSS", SHIELD_Y), ("RSTA", RSTA_Y)):
        x = x0 + 1.0 + PITCH * BUNDLE.index(net)
        reach(net, x, y)
        band(y, x, "Metal4")

# vertical tracks
for (net, x), (low, high) in spans.items():
    rect(top, "Metal4", x - 0.15, low - 0.15, x + 0.15, high + 0.15)

# band lines
for y, xs in ends.items():
    if y not in CS_SHIELDS + list(GLOBAL_TRACKS.values()) + [VBPT_Y, SHIELD_Y, CG_Y]:
        hline("Metal3", y, min(xs) - 0.5, max(xs) + 0.5)

# pins on the horizontal lines, at their west ends
for net, y in list(GLOBAL_TRACKS.items()) + [("VBPT", VBPT_Y)]:
    pin(net, "Metal3", WEST, y - WIRE / 2, WEST + 1.0, y + WIRE / 2)
for net, y in [("RSTA", RSTA_Y)] + [(net, INPUT_TRACKS[net]) for net in ("VCOM", "IN1", "IN2", "IN3", "IN4")]:
    west = min(ends[y]) - 0.5
    pin(net, "Metal3", west, y - WIRE / 2, west + 1.0, y + WIRE / 2)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)

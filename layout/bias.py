import gdstk

from parts import (
    BAR_GAP, Device, METAL, NWELL, PITCH, ROW_GAP, THICKOX, WELL, box, chain, gate_bar, implant, label, riser,
    tap, track, via,
)


# Rows from the bottom: vss ties, the NMOS row, channel CN, vdda ties in the well, the first PMOS row, channel CQ,
# the second PMOS row, vdda ties. The NMOS row holds the mirror on the left and its cascodes on the right. The
# mirror's eight 8u/4u fingers sit in islands of two on a shared vss strip, ordered D A B C C B A E (D xmn3, A
# xmn1, B xmn2, C xmn4, E xmn5), so the reference and both 10 uA copies share one centroid. The cascodes follow one
# finger an island in the same order, where their mismatch moves only the mirror's drain voltages. Each PMOS row
# carries five of the ramp's 6u/12u units, each in series with its 6u/2u cascode on a shared p1 strip, and the
# second row repeats the first upside down, so both face CQ and the two rows' stubs of one net meet on one via.
# The tail reference and the two diodes sit at the right ends of the PMOS rows.
ISLAND_GAP = 0.6
NMOS = (8, 4, 1)
NMOS_PAIR = (16, 4, 2)
SOURCE = (6, 12, 1)  # the ramp's unit
CASCODE = (6, 2, 1)
TAIL = (9.6, 0.45, 1)  # the preamp tails' unit
RAMP_DIODE = (4, 12, 1)
TAIL_DIODE = (1, 1, 1)

# Strip and gate nets of each island, left to right. An end device whose gate shares the net of its outer strip
# (the dummies and the diodes) gets that gate tied to the strip beside its gate bar.
MIRROR_ROW = [
    (NMOS, ["vss", "vss"], ["vss"]),
    (NMOS_PAIR, ["n3", "vss", "ng_s"], ["ng_s", "ng_s"]),
    (NMOS_PAIR, ["n2", "vss", "n4"], ["ng_s", "ng_s"]),
    (NMOS_PAIR, ["n4", "vss", "n2"], ["ng_s", "ng_s"]),
    (NMOS_PAIR, ["ng_s", "vss", "n5"], ["ng_s", "ng_s"]),
    (NMOS, ["vss", "vss"], ["vss"]),
]
CASCODE_ROW = [
    (NMOS, ["vss", "vss"], ["vss"]),
    (NMOS, ["n3", "vbpc"], ["iref"]),
    (NMOS, ["ng_s", "iref"], ["iref"]),
    (NMOS, ["n2", "vbp"], ["iref"]),
    (NMOS, ["n4", "vbpa"], ["iref"]),
    (NMOS, ["vbpa", "n4"], ["iref"]),
    (NMOS, ["vbp", "n2"], ["iref"]),
    (NMOS, ["iref", "ng_s"], ["iref"]),
    (NMOS, ["vbpca", "n5"], ["iref"]),
    (NMOS, ["vss", "vss"], ["vss"]),
]

# A PMOS row: a dummy the length of a source finger, five units, a dummy the length of a cascode finger.
UNITS = [SOURCE, SOURCE, CASCODE, CASCODE, SOURCE, SOURCE, CASCODE, CASCODE, SOURCE, SOURCE, CASCODE, CASCODE]
UNIT_STRIPS = ["vdda", "vdda", "p1", "vbp", "p1", "vdda", "p1", "vbp", "p1", "vdda", "p1", "vbp", "vbp"]
UNIT_GATES = ["vdda", "vbp", "vbpc", "vbpc", "vbp", "vbp", "vbpc", "vbpc", "vbp", "vbp", "vbpc", "vbp"]

# Tail reference between two dummies. Its p2 stays inside the diffusion.
TAIL_STACK = [TAIL] * 4
TAIL_STRIPS = ["vbpa", "vbpa", None, "vdda", "vdda"]
TAIL_GATES = ["vbpa", "vbpca", "vbpa", "vdda"]

CN_ORDER = ["ng_s", "n2", "n3", "n4", "n5", "iref", "vbp", "vbpc", "vbpa", "vbpca"]
# The first row's extras reach only tracks below those of the second row's diode, so their stubs never meet.
CQ_ORDER = ["vbpa", "vbpca", "vbpc", "vbp", "p1"]
RISERS = {"vbp": 41.0, "vbpc": 42.0, "vbpa": 43.0, "vbpca": 44.0}
OUTPUTS = ["iref", "vbp", "vbpc", "vbpa", "vbpca"]


def islands(cell, kind, sizes, gap, x, y):
    """Devices left to right from x, each in its own Activ."""
    devices = []
    for size in sizes:
        devices.append(Device(cell, kind, *size, x=x, y=y))
        x += devices[-1].width + gap
    return devices


def wire_row(cell, devices, strip_nets, gate_nets, bar_side, routes, rails):
    """Connects one chain. Strips strap to rails or leave towards a channel, routes giving each net's list of ends
    and side, and gates meet a bar on bar_side whose contacts go to their channel, unless an end device's gates
    share the net of its outer strip and are tied to it."""
    strips = sorted({x for device in devices for x in device.strips})
    if len(strips) != len(strip_nets):
        raise ValueError("strip nets do not match the chain")
    low, high = devices[0].y, devices[0].top
    bar = high + BAR_GAP if bar_side == "top" else low - BAR_GAP
    for x, net in zip(strips, strip_nets):
        if net in rails:
            edge = high if rails[net] > high else low
            box(cell, METAL[1], x - 0.08, rails[net], x + 0.08, edge)
        elif net:
            ends, side = routes[net]
            ends.append((x, high if side == "top" else low))

    gates = iter(gate_nets)
    for index, device in enumerate(devices):
        nets = [next(gates) for _ in device.gates]
        pads = gate_bar(cell, device, bar_side, bar)
        outer = [(strips[0], strip_nets[0])] if index == 0 else []
        outer += [(strips[-1], strip_nets[-1])] if index == len(devices) - 1 else []
        tie = next((x for x, net in outer if set(nets) == {net}), None)
        if tie is None:
            for pad, net in zip(pads, nets):
                routes[net][0].append(pad)
            continue
        edge = high if bar_side == "top" else low
        box(cell, METAL[1], tie - 0.08, edge, tie + 0.08, bar)
        for x, y in pads:
            box(cell, METAL[1], min(x, tie) - 0.08, y - 0.13, max(x, tie) + 0.08, y + 0.13)


def bias():
    cell = gdstk.Cell("bias")
    below, middle = ({net: [] for net in order} for order in (CN_ORDER, CQ_ORDER))

    # HEIGHTS
    rail_a = 0.0
    nmos_y = rail_a + 1 + ROW_GAP
    cn = nmos_y + NMOS[0] + 0.9
    rail_v1 = cn + PITCH * (len(CN_ORDER) - 1) + 1.2
    first_top = rail_v1 + 1 + ROW_GAP + TAIL[0]
    cq = first_top + 0.9
    second_y = cq + PITCH * (len(CQ_ORDER) - 1) + 0.9
    rail_v2 = second_y + SOURCE[0] + ROW_GAP
    width = sum(Device(gdstk.Cell("probe"), "pmos", *size).width for size in UNITS) - 0.3 * (len(UNITS) - 1)
    left = -width / 2

    # NMOS MIRROR AND CASCODES
    routes = {net: (below[net], "top") for net in CN_ORDER}
    x = left
    for row in (MIRROR_ROW, CASCODE_ROW):
        sizes, strips, gates = zip(*row)
        devices = islands(cell, "nmos", sizes, ISLAND_GAP, x, nmos_y)
        for device, strip_nets, gate_nets in zip(devices, strips, gates):
            wire_row(cell, [device], strip_nets, gate_nets, "top", routes, {"vss": rail_a + 0.5})
        x = devices[-1].x + devices[-1].width + ISLAND_GAP

    # PMOS ROWS
    routes = {net: (middle[net], "top") for net in CQ_ORDER}
    rails = {"vdda": rail_v1 + 0.5}
    first = chain(cell, "pmos", UNITS, left, top=first_top)
    wire_row(cell, first, UNIT_STRIPS, UNIT_GATES, "top", routes, rails)
    stack = chain(cell, "pmos", TAIL_STACK, -left + ISLAND_GAP, top=first_top)
    wire_row(cell, stack, TAIL_STRIPS, TAIL_GATES, "top", routes, rails)
    tail_diode = Device(cell, "pmos", *TAIL_DIODE, x=stack[-1].x + stack[-1].width + ISLAND_GAP, top=first_top)
    wire_row(cell, [tail_diode], ["vdda", "vbpca"], ["vbpca"], "top", routes, rails)
    implant(cell, first + stack + [tail_diode])

    routes = {net: (middle[net], "bottom") for net in CQ_ORDER}
    rails = {"vdda": rail_v2 + 0.5}
    second = chain(cell, "pmos", UNITS, left, second_y)
    wire_row(cell, second, UNIT_STRIPS, UNIT_GATES, "bottom", routes, rails)
    ramp_diode = Device(cell, "pmos", *RAMP_DIODE, x=-left + ISLAND_GAP, y=second_y)
    wire_row(cell, [ramp_diode], ["vbpc", "vdda"], ["vbpc"], "bottom", routes, rails)
    implant(cell, second + [ramp_diode])

    # TIES
    x0 = left - 1.5
    x1 = max(x, tail_diode.x + tail_diode.width, ramp_diode.x + ramp_diode.width) + 1.5
    tap(cell, "ptap", x0, x1, rail_a)
    for y in (rail_v1, rail_v2):
        tap(cell, "ntap", x0, x1, y)

    # CHANNELS
    # The outputs and iref run out to the left edge on their tracks.
    for order, y0, ends in ((CN_ORDER, cn, below), (CQ_ORDER, cq, middle)):
        for index, net in enumerate(order):
            y = y0 + PITCH * index
            track(cell, y, ends[net], [RISERS[net]] if net in RISERS else [])
            if net in OUTPUTS and ends is below:
                box(cell, METAL[2], x0, y - 0.1, min(x for x, _ in ends[net]), y + 0.1)
                label(cell, net, 2, x0 + 0.3, y)
    for net, x in RISERS.items():
        riser(cell, x, cn + PITCH * CN_ORDER.index(net), cq + PITCH * CQ_ORDER.index(net))

    # SUPPLIES
    # Metal3 at both edges joins the two vdda tie rows.
    for x in (x0 + 0.3, x1 - 0.3):
        via(cell, x, rail_v1 + 0.5, 1, 3)
        via(cell, x, rail_v2 + 0.5, 1, 3)
        riser(cell, x, rail_v1 + 0.5, rail_v2 + 0.5)
    box(cell, NWELL, x0 - WELL, rail_v1 - WELL, x1 + WELL, rail_v2 + 1 + WELL)
    box(cell, THICKOX, x0 - 0.9, rail_a - 0.7, x1 + 0.9, rail_v2 + 1 + WELL + 0.3)
    label(cell, "vss", 1, 0, rail_a + 0.5)
    label(cell, "vdda", 1, 0, rail_v2 + 0.5)
    return cell

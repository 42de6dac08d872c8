import gdstk

from parts import (
    BAR_GAP, Device, METAL, NWELL, PITCH, ROW_GAP, THICKOX, TOPMETAL, TOPVIA, WELL, box, chain, gate_bar, implant,
    label, pcell, shapes, strap, tap, track, via,
)


# The eight units of C1 and C2 form two rows, B A A B over A B B A (A in C1, B in C2), so both capacitors have
# their centroid in the middle of the bank and each has two corner units and two edge units. A ring of dummy MIM
# strips at the units' own spacing surrounds the bank, so every unit edge faces a MIM edge across the same gap.
# The dummies have both plates on vramp, like the units' top plates, and carry the ramp node down to the devices.
# The bottom plates stay single PCell plates. Diagonal pairs of one capacitor meet under the gaps where four units
# meet, c2b on Metal4 and vss on Metal3, and the two C2 units of the lower row sit right over the C2 switch.
# Devices form one row under the bank: the kick capacitor and the reset switch at the left, where vramp leaves the
# ring, the C2 switch under the middle, and the source with its cascode inside the bank's span, clear of its edges.
UNIT = 41.26
GAP = 2.0  # MIM to MIM, leaves 0.8 um between bottom plates
DUMMY = 2.6  # narrowest strip whose PCell top plate passes TM1.a
STEP = UNIT + GAP
ROWS = [["c2", "c1", "c1", "c2"], ["c1", "c2", "c2", "c1"]]  # top row first
MARGIN = 0.6  # bottom plate beyond the MIM
EDGE_VIA = 0.3  # via centre in that margin
BRIDGE = 3.0  # TopMetal1 between neighbouring top plates
TOP_VIA = 2.0  # TopVia1 from the nearest MIM edge

# DEVICE ROW
NWELL_BOTTOM = 2.0
NTAP = 2.62
PMOS_Y = NTAP + 1 + ROW_GAP
DEVICE_TOP = PMOS_Y + 6
TRACKS = ["c2on", "vbp", "vbpc", "vramp", "rst", "vrst"]
BANK_Y = 23.6


def top_via(cell, x, y):
    """TopVia1 with its Metal5 and TopMetal1 pads."""
    box(cell, METAL[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    box(cell, TOPVIA, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(cell, TOPMETAL, x - 0.82, y - 0.82, x + 0.82, y + 0.82)


def mim(cell, w, l, x, y):
    """A cap_cmim PCell with its MIM's lower left corner at (x, y). Returns the top plate's box."""
    device = pcell("cmim", w=f"{w}u", l=f"{l}u")
    cell.add(gdstk.Reference(device, (x, y)))
    (x0, y0), (x1, y1) = shapes(device, TOPMETAL)[0]
    return x + x0, y + y0, x + x1, y + y1


def bank(cell):
    """Units, dummy ring and top plates. Returns the units' MIM corners by capacitor and the flap's height."""
    width = 4 * UNIT + 3 * GAP
    height = 2 * UNIT + GAP
    units = {}
    plates = {}
    for row, names in enumerate(ROWS):
        for column, name in enumerate(names):
            x, y = column * STEP, BANK_Y + (1 - row) * STEP
            plates[row, column] = mim(cell, UNIT, UNIT, x, y)
            units.setdefault(name, []).append((x, y))

    # DUMMY RING
    # Top and bottom strips run past the corners, where Metal5 patches close the bottom plates into one loop.
    outer = GAP + DUMMY
    ring = {
        "bottom": mim(cell, width + 2 * outer, DUMMY, -outer, BANK_Y - outer),
        "top": mim(cell, width + 2 * outer, DUMMY, -outer, BANK_Y + height + GAP),
        "left": mim(cell, DUMMY, height, -outer, BANK_Y),
        "right": mim(cell, DUMMY, height, width + GAP, BANK_Y),
    }
    for side_x in (-outer - MARGIN, width + GAP - MARGIN):
        for y0, y1 in ((BANK_Y - GAP, BANK_Y), (BANK_Y + height, BANK_Y + height + GAP)):
            box(cell, METAL[5], side_x, y0, side_x + DUMMY + 2 * MARGIN, y1)

    # TOP PLATES
    # Every unit edge gets one bridge at its middle, to the next unit or to the ring.
    half = BRIDGE / 2
    for (row, column), (x0, y0, x1, y1) in plates.items():
        middle_x, middle_y = (x0 + x1) / 2, (y0 + y1) / 2
        right = plates.get((row, column + 1), ring["right"])
        box(cell, TOPMETAL, x1 - 0.5, middle_y - half, right[0] + 0.5, middle_y + half)
        if column == 0:
            box(cell, TOPMETAL, ring["left"][2] - 0.5, middle_y - half, x0 + 0.5, middle_y + half)
        below = plates.get((row + 1, column), ring["bottom"])
        box(cell, TOPMETAL, middle_x - half, below[3] - 0.5, middle_x + half, y0 + 0.5)
        if row == 0:
            box(cell, TOPMETAL, middle_x - half, y1 - 0.5, middle_x + half, ring["top"][1] + 0.5)

    # RING TO ITS BOTTOM PLATE
    # A Metal5 flap under the bottom strip takes the TopVia1s, which would otherwise sit over a MIM.
    flap_y = BANK_Y - outer - TOP_VIA
    box(cell, METAL[5], -outer - MARGIN, flap_y - 0.35, width + outer + MARGIN, BANK_Y - outer)
    for x in (30.0, 90.0, 150.0):
        top_via(cell, x, flap_y)
        box(cell, TOPMETAL, x - 0.82, flap_y, x + 0.82, BANK_Y - outer + 1.0)
    return units, flap_y


def cross(cell, y, layer, start, end):
    """An L-shaped jumper under a gap crossing, between via stacks at start and end."""
    width = 0.3
    for point in (start, end):
        via(cell, *point, layer, 5, pads=range(layer, 5))
    box(cell, METAL[layer], start[0] - width / 2, min(start[1], y), start[0] + width / 2, max(start[1], y))
    box(cell, METAL[layer], min(start[0], end[0]) - width / 2, y - width / 2, max(start[0], end[0]) + width / 2,
        y + width / 2)
    box(cell, METAL[layer], end[0] - width / 2, min(end[1], y), end[0] + width / 2, max(end[1], y))


def bottom_plates(cell):
    """Diagonal jumpers at the two outer gap crossings. The crossing between the middle columns joins no pair."""
    low = BANK_Y + UNIT  # top of the lower row
    high = BANK_Y + STEP  # bottom of the upper row
    middle = low + GAP / 2
    for column in (0, 2):
        left = column * STEP + UNIT + EDGE_VIA
        right = (column + 1) * STEP - EDGE_VIA
        # c2b joins the upper left and lower right units at the left crossing, and the reverse at the right one.
        if ROWS[0][column] == "c2":
            c2b = ((left, high + 1.0), (right, low - 1.0))
            ground = ((right, high + 1.0), (left, low - 1.0))
        else:
            c2b = ((right, high + 1.0), (left, low - 1.0))
            ground = ((left, high + 1.0), (right, low - 1.0))
        cross(cell, middle, 4, *c2b)
        cross(cell, middle, 3, *ground)


def ramp():
    cell = gdstk.Cell("ramp")
    units, flap_y = bank(cell)
    bottom_plates(cell)
    width = 4 * UNIT + 3 * GAP
    left_edge = -GAP - DUMMY - MARGIN
    right_edge = width + GAP + DUMMY + MARGIN
    ends = {net: [] for net in TRACKS}
    reach = {net: [] for net in TRACKS}
    heights = {net: DEVICE_TOP + 0.9 + PITCH * index for index, net in enumerate(TRACKS)}

    # TIES
    vss = tap(cell, "ptap", left_edge, right_edge, 0.0)

    # RESET SWITCH
    # vramp takes the shared middle strip, so only one drain junction loads the ramp.
    reset = Device(cell, "nmos", 10, 0.45, 2, x=8.0, top=DEVICE_TOP)
    ends["vrst"] += [reset.end(0, "top"), reset.end(2, "top")]
    ends["vramp"] += [reset.end(1, "top")]
    ends["rst"] += gate_bar(cell, reset, "top")

    # KICK CAPACITOR
    # Top plate on rst. Its bottom plate, on vramp, overlaps the ring's flap.
    kick_x, kick_y = -GAP - DUMMY, heights["rst"] - 4.0
    plate = mim(cell, 8, 8, kick_x, kick_y)
    exit_x = kick_x + 8 + TOP_VIA
    box(cell, TOPMETAL, plate[2] - 1.0, heights["rst"] - 0.82, exit_x + 0.82, heights["rst"] + 0.82)
    top_via(cell, exit_x, heights["rst"])
    via(cell, exit_x, heights["rst"], 2, 5, pads=[3, 4])
    reach["rst"].append(exit_x)

    # C2 SWITCH
    # Its drain sits under the gap between the lower row's two C2 units and rises straight into them.
    centre = 2 * STEP - GAP / 2
    switch = Device(cell, "nmos", 4, 2, 1, x=centre - 0.15, top=DEVICE_TOP)
    ends["c2on"] += gate_bar(cell, switch, "top")
    strap(cell, switch, 1, vss)
    drain_y = switch.y + switch.height / 2
    via(cell, centre, drain_y, 1, 4)
    c2b_y = BANK_Y + 1.0
    box(cell, METAL[4], centre - 0.15, drain_y - 0.15, centre + 0.15, c2b_y)
    box(cell, METAL[4], centre - GAP / 2 + EDGE_VIA - 0.15, c2b_y - 0.15, centre + GAP / 2 - EDGE_VIA + 0.15,
        c2b_y + 0.15)
    for x in (centre - GAP / 2 + EDGE_VIA, centre + GAP / 2 - EDGE_VIA):
        via(cell, x, c2b_y, 4, 5, pads=[4])

    # CURRENT SOURCE AND CASCODE
    source_x = 110.0
    source, cascode = chain(cell, "pmos", [(6, 12, 1), (6, 2, 1)], source_x, PMOS_Y)
    right = cascode.x + cascode.width
    vdda = tap(cell, "ntap", source_x, right, NTAP)
    strap(cell, source, 0, vdda)
    ends["vbp"] += gate_bar(cell, source, "top")
    ends["vbpc"] += gate_bar(cell, cascode, "top")
    ends["vramp"] += [cascode.end(1, "top")]
    implant(cell, [source, cascode])
    box(cell, NWELL, source_x - WELL, NWELL_BOTTOM, right + WELL, DEVICE_TOP + WELL)

    # C1 TO VSS
    # The lower corner units drop on Metal4 to the tie strip.
    for x, y in units["c1"]:
        if y == BANK_Y:
            column_x = x + UNIT / 2
            via(cell, column_x, BANK_Y - EDGE_VIA, 4, 5, pads=[4])
            box(cell, METAL[4], column_x - 0.15, vss - 0.15, column_x + 0.15, BANK_Y - EDGE_VIA + 0.15)
            via(cell, column_x, vss, 1, 4)

    # VRAMP FROM THE RING
    down_x = 13.0
    via(cell, down_x, flap_y + 0.8, 4, 5, pads=[4])
    box(cell, METAL[4], down_x - 0.15, heights["vramp"] - 0.15, down_x + 0.15, flap_y + 0.95)
    via(cell, down_x, heights["vramp"], 2, 4, pads=[3])
    reach["vramp"].append(down_x)

    # CHANNEL
    for net in TRACKS:
        y = heights[net]
        track(cell, y, ends[net])
        xs = [x for x, _ in ends[net]] + reach[net]
        box(cell, METAL[2], min(xs) - 0.15, y - 0.1, max(max(xs), min(xs) + 2.0) + 0.15, y + 0.1)
        label(cell, net, 2, min(xs), y)

    box(cell, THICKOX, left_edge - 0.7, -0.7, right_edge + 0.7, DEVICE_TOP + 1.2)
    label(cell, "vss", 1, (left_edge + right_edge) / 2, vss)
    label(cell, "vdda", 1, (source_x + right) / 2, vdda)
    return cell

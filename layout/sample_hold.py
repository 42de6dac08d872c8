import gdstk

from parts import (
    BAR_GAP, METAL, NWELL, PITCH, ROW_GAP, THICKOX, TOPMETAL, TOPVIA, WELL, box, chain, gate_bar, implant, label, pcell,
    riser, strap, tap, track, via,
)


# One row of devices under the two hold units, with every gate facing a control channel below the row and every
# signal strip facing a signal channel above it, so no control line meets vhold outside the switch's own gates.
# From the left: park (xmin, xmpk2, xmpk1 on shared strips), connect and tracking switch (xmcn, xmb), the NMOS
# switch with its dummy, then in one well the PMOS switch with its dummy and the connect gate's long pull-up. Each
# dummy is chained to its switch on a shared vhold strip, with the same finger width and orientation. vhold takes
# the lowest signal track and leaves it upwards past the ends of the others, so vin, vpin and vramp never cross
# it, and a vss shield separates vhold from vin and vin from vpin. The hold units' bottom plates are one Metal5
# sheet at vss, which lands on the upper tie strip.
ROW = 5.0  # bottom edge of every device's Activ
DEVICE_X = 2.0
GAP = 1.0  # Activ to Activ between groups
WELL_GAP = 1.6  # NMOS Activ to PMOS Activ across the well edge
UNIT = {"w": "51.6u", "l": "51.6u"}
UNIT_SIZE = 51.6
UNIT_GAP = 1.0
UNIT_X = 0.6
CONTROL = ["smp", "smpb", "sel", "selb", "rst", "cn"]  # from the row downwards
SIGNAL = ["vhold", None, "vin", None, "vpin", "vramp"]  # from the row upwards, None a vss shield
PORTS = ["smp", "smpb", "sel", "selb", "rst", "vin", "vpin", "vramp"]


def sample_hold():
    cell = gdstk.Cell("sample_hold")
    low = {net: [] for net in CONTROL}
    high = {net: [] for net in SIGNAL if net}
    supply = []

    # PARK, CONNECT AND TRACKING SWITCH
    xmin, xmpk2, xmpk1 = chain(cell, "nmos", [(1, 0.45, 1)] * 3, DEVICE_X, ROW)
    low["cn"].append(xmin.end(0, "bottom"))
    supply.append(xmin.strips[1])
    low["rst"] += gate_bar(cell, xmin, "bottom") + gate_bar(cell, xmpk2, "bottom")
    low["sel"] += gate_bar(cell, xmpk1, "bottom")
    high["vpin"].append(xmpk1.end(1, "top"))

    xmcn, xmb = chain(cell, "nmos", [(2, 0.45, 1)] * 2, xmpk1.x + xmpk1.width + GAP, ROW)
    low["cn"] += gate_bar(cell, xmcn, "bottom")
    low["smp"] += gate_bar(cell, xmb, "bottom")
    high["vramp"].append(xmcn.end(0, "top"))
    high["vpin"].append(xmcn.end(1, "top"))
    high["vin"].append(xmb.end(1, "top"))

    # NMOS SWITCH AND DUMMY
    xmnd, xmn = chain(cell, "nmos", [(4, 0.45, 1), (8, 0.45, 2)], xmb.x + xmb.width + GAP, ROW)
    low["sel"] += gate_bar(cell, xmnd, "bottom")
    low["smp"] += gate_bar(cell, xmn, "bottom")
    high["vhold"] += [xmnd.end(0, "top"), xmn.end(0, "top"), xmn.end(2, "top")]
    high["vin"].append(xmn.end(1, "top"))

    # PMOS SWITCH AND DUMMY
    xmp, xmpd = chain(cell, "pmos", [(16, 0.45, 4), (8, 0.45, 2)], xmn.x + xmn.width + WELL_GAP, ROW)
    low["smpb"] += gate_bar(cell, xmp, "bottom")
    low["selb"] += gate_bar(cell, xmpd, "bottom")
    high["vhold"] += [xmp.end(index, "top") for index in (0, 2, 4)] + [xmpd.end(index, "top") for index in (1, 2)]
    high["vin"] += [xmp.end(index, "top") for index in (1, 3)]
    implant(cell, [xmp, xmpd])

    # CONNECT GATE PULL-UP
    # Its tie strip sits above it in the row, since the device is only 0.5 um high.
    xmip = chain(cell, "pmos", [(0.5, 20, 1)], xmpd.x + xmpd.width + GAP, ROW)[0]
    low["rst"] += gate_bar(cell, xmip, "bottom")
    low["cn"].append(xmip.end(0, "bottom"))
    vdda = tap(cell, "ntap", xmip.x, xmip.x + xmip.width, xmip.top + ROW_GAP)
    strap(cell, xmip, 1, vdda)
    right = xmip.x + xmip.width + 1.4

    # SUBSTRATE TIES
    bottom = ROW - BAR_GAP - 0.57 - PITCH * len(CONTROL) - 0.9
    vss_low = tap(cell, "ptap", 0.3, right, bottom)
    for x in supply:
        box(cell, METAL[1], x - 0.08, vss_low, x + 0.08, ROW)
    tops = max(device.top for device in (xmp, xmn, xmnd))
    signal = tops + 0.5
    vss_high = tap(cell, "ptap", 0.3, right, signal + PITCH * (len(SIGNAL) - 1) + 0.6)

    # CONTROL CHANNEL
    heights = {}
    for index, net in enumerate(CONTROL):
        y = ROW - BAR_GAP - 0.57 - PITCH * index
        heights[net] = y
        track(cell, y, low[net])

    # SIGNAL CHANNEL
    # The shields end just past the last vin strip; vhold runs on to its riser beyond them.
    vin_end = max(x for x, _ in high["vin"])
    hold_x = max(x for x, _ in high["vhold"]) + 0.9
    for index, net in enumerate(SIGNAL):
        y = signal + PITCH * index
        if net is None:
            track(cell, y, [], risers=(0.6,))
            box(cell, METAL[2], 0.45, y - 0.1, vin_end + 0.5, y + 0.1)
            continue
        heights[net] = y
        track(cell, y, high[net])

    # PORT ENDS
    for net in PORTS:
        x = min(x for x, _ in (low.get(net) or high[net]))
        box(cell, METAL[2], 0.0, heights[net] - 0.1, x, heights[net] + 0.1)
        label(cell, net, 2, 0.2, heights[net])
    label(cell, "vhold", 2, hold_x, heights["vhold"])

    # HOLD UNITS
    # Both top plates are one TopMetal1 sheet, which comes down to the vhold riser through TopVia1 below the
    # bottom-plate sheet.
    unit_y = vss_high + 1.4
    for index in range(2):
        cell.add(gdstk.Reference(pcell("cmim", **UNIT), (UNIT_X + index * (UNIT_SIZE + UNIT_GAP), unit_y)))
    bridge = UNIT_X + UNIT_SIZE
    box(cell, TOPMETAL, bridge - 0.2, unit_y - 0.03, bridge + UNIT_GAP + 0.2, unit_y + UNIT_SIZE + 0.03)
    width = 2 * UNIT_X + 2 * UNIT_SIZE + UNIT_GAP
    box(cell, METAL[5], 0.0, vss_high - 0.5, width, unit_y + UNIT_SIZE + 0.6)
    y = heights["vhold"]
    box(cell, METAL[2], hold_x - 1.0, y - 0.1, hold_x + 0.15, y + 0.1)
    via(cell, hold_x, y, 2, 5, pads=[3, 4])
    box(cell, METAL[5], hold_x - 0.31, y - 0.31, hold_x + 0.31, y + 0.31)
    box(cell, TOPVIA, hold_x - 0.21, y - 0.21, hold_x + 0.21, y + 0.21)
    box(cell, TOPMETAL, hold_x - 0.82, y - 0.63, hold_x + 0.82, unit_y + 1.0)

    # SUPPLIES
    # Metal3 at both ends of the rows joins the two tie strips, and the bottom-plate sheet lands on the upper one.
    for x in (0.6, right - 0.5):
        via(cell, x, vss_low, 1, 3)
        via(cell, x, vss_high, 1, 3)
        riser(cell, x, vss_low, vss_high)
    x = 2.0
    while x < right - 1.5:
        via(cell, x, vss_high, 1, 5, pads=[2, 3, 4])
        x += 4.0

    # WELL AND THICK OXIDE
    box(cell, NWELL, xmp.x - WELL, ROW - WELL, xmip.x + xmip.width + WELL, max(xmp.top, vdda + 0.5) + WELL)
    box(cell, THICKOX, -0.7, bottom - 0.7, right + 0.7, vss_high + 1.2)
    label(cell, "vss", 1, 2.6, vss_high)
    label(cell, "vdda", 1, xmip.x + xmip.width / 2, vdda)
    return cell

import gdstk

from parts import (
    BAR_GAP, METAL, NWELL, PITCH, ROW_GAP, THICKOX, WELL, Device, box, chain, channel, gate_bar, implant, label, strap,
    tap,
)

# The up-shifter is mirror-symmetric about x = 0 with its names swapped, so both sides of the cross-coupled pair
# see the same wiring and the two outputs the same load. Rows from the bottom: vss ties, the pull-downs and output
# NMOS, a channel of two track pairs, the limited pull-ups and output PMOS, vdda ties. Each output inverter's NMOS
# and PMOS share a column, so their drains meet on one Metal1 line across the channel.
MIRROR = {"in": "inb", "na": "nb", "la": "lb", "out": "outb"}
MIRROR |= {value: key for key, value in MIRROR.items()}
ORDER = [("na", "nb"), ("inb", "in")]
PULL_DOWN = (6, 0.45, 2)
LIMITER = (1.5, 1.5, 1)
CROSS = (1.5, 0.4, 1)
OUTPUT_N = (1, 0.45, 1)
OUTPUT_P = (2, 0.4, 1)
INNER = 0.3  # each side's first device from the axis
OUTPUT_X = 3.86  # output column, clear of the pull-up chain


def mirrored(net, side):
    return MIRROR.get(net, net) if side < 0 else net


def upshift():
    cell = gdstk.Cell("upshift")
    edge = 5.4
    n_top = 1 + ROW_GAP + PULL_DOWN[0] / PULL_DOWN[2]
    c = n_top + 0.9
    p_bottom = c + PITCH * (2 * len(ORDER) - 1) + ROW_GAP + BAR_GAP
    vss = tap(cell, "ptap", -edge, edge, 0.0)
    vdda = tap(cell, "ntap", -edge, edge, p_bottom + OUTPUT_P[0] + ROW_GAP)
    ends = {net: [] for pair in ORDER for net in pair}
    pmos = []

    # Nets are named for the right side; the left side takes their mirrors.
    for side in (-1, 1):
        name = lambda net: mirrored(net, side)

        # PULL-DOWN AND OUTPUT NMOS
        pull_down = Device(cell, "nmos", *PULL_DOWN, INNER, side=side, top=n_top)
        ends[name("nb")] += [pull_down.end(1, "top")]
        ends[name("in")] += gate_bar(cell, pull_down, "top", fingers=[0])
        strap(cell, pull_down, 0, vss)
        strap(cell, pull_down, 2, vss)
        output_n = Device(cell, "nmos", *OUTPUT_N, OUTPUT_X, side=side, top=n_top)
        ends[name("nb")] += gate_bar(cell, output_n, "top")
        strap(cell, output_n, 1, vss)

        # LIMITER, CROSS-COUPLED PULL-UP AND OUTPUT PMOS
        # The limiter's inner strip is vdda and the strip it shares with the pull-up is lb.
        limiter, cross = chain(cell, "pmos", [LIMITER, CROSS], INNER, p_bottom, side)
        ends[name("in")] += gate_bar(cell, limiter, "bottom")
        ends[name("na")] += gate_bar(cell, cross, "bottom")
        ends[name("nb")] += [cross.end(1, "bottom")]
        strap(cell, limiter, 0, vdda)
        output_p = Device(cell, "pmos", *OUTPUT_P, OUTPUT_X, p_bottom, side)
        ends[name("nb")] += gate_bar(cell, output_p, "bottom")
        strap(cell, output_p, 1, vdda)
        pmos += [limiter, cross, output_p]

        # OUTPUT
        x = output_n.strips[0]
        box(cell, METAL[1], x - 0.08, output_n.y, x + 0.08, output_p.top)
        label(cell, name("out"), 1, x, c + PITCH)
    implant(cell, pmos)

    # CHANNEL
    channel(cell, c, ORDER, ends, {}, {"in", "inb"}, (-edge, edge))

    # vddd is a port of the schematic with no device on it, so it is only a labelled stub.
    box(cell, METAL[2], -edge + 0.1, c - 0.75, -edge + 0.7, c - 0.45)
    label(cell, "vddd", 2, -edge + 0.4, c - 0.6)

    box(cell, NWELL, -edge - WELL, p_bottom - WELL, edge + WELL, vdda + 0.5 + WELL)
    box(cell, THICKOX, -edge - 0.9, -0.7, edge + 0.9, vdda + 0.5 + WELL + 0.1)
    label(cell, "vss", 1, 0, vss)
    label(cell, "vdda", 1, 0, vdda)
    return cell

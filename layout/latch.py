import gdstk

from parts import (
    BAR_GAP, Device, NWELL, PITCH, ROW_GAP, THICKOX, WELL, box, chain, channel, gate_bar, implant, label, riser, strap,
    tap, via,
)


# The latch is mirror-symmetric about x = 0 with its names swapped, so each net of a differential pair meets the
# same shapes as its partner. The input pair and the second-stage pair are interdigitated A B A B, which keeps
# that symmetry, and the single-finger cross-coupled pairs sit mirrored about the axis. Rows from the bottom: vss
# ties, N1, channel C1, P1, vdda ties, P2, channel C2, N2, vss ties. Each row faces its channel with its gates and
# signal strips, and its supply strips face the ties. Every differential pair in a channel lies on adjacent tracks
# between vss shields, because a few tenths of a fF more on one side shift the decision by more than 1 mV.
MIRROR = {"inp": "inn", "fp": "fn", "a": "b", "x": "y", "xb": "yb", "q": "qb"}
MIRROR |= {value: key for key, value in MIRROR.items()}
C1_ORDER = ["s2", None, ("fp", "fn"), None, ("a", "b"), None, ("x", "y"), None, "clk", "tg", None, ("xb", "yb"),
            None, ("q", "qb"), None]
C2_ORDER = [None, ("inp", "inn"), None, ("fp", "fn"), None, ("x", "y"), None, "tail", "tg", "clkb", "clk", "s2"]
RISERS = {"s2": [0.0], "fp": [-0.6], "fn": [0.6], "x": [-2.0], "y": [2.0], "clk": [-1.3, 1.3], "tg": [-2.8, 2.8]}
PORTS = {"inp", "inn", "clk", "q", "qb"}
NMOS = (0.45, 1)
PMOS = (0.4, 1)


def mirrored(net, side):
    return MIRROR.get(net, net) if side > 0 else net


def tracks(order):
    return sum(len(entry) if isinstance(entry, tuple) else 1 for entry in order)


def latch():
    cell = gdstk.Cell("latch")
    edge = 10.2
    strap_x = edge - 0.4
    n1_top = 1 + ROW_GAP + 2
    c1 = n1_top + 0.9
    p1_bottom = c1 + PITCH * (tracks(C1_ORDER) - 1) + ROW_GAP + BAR_GAP
    vdda = tap(cell, "ntap", -edge, edge, p1_bottom + 3 + ROW_GAP)
    p2_top = vdda + 0.5 + ROW_GAP + 4
    c2 = p2_top + 0.9
    n2_bottom = c2 + PITCH * (tracks(C2_ORDER) - 1) + ROW_GAP + BAR_GAP
    vss = tap(cell, "ptap", -edge, edge, 0.0)
    vss_top = tap(cell, "ptap", -edge, edge, n2_bottom + 2 + ROW_GAP)
    low = {net: [] for entry in C1_ORDER if entry for net in (entry if isinstance(entry, tuple) else (entry,))}
    high = {net: [] for entry in C2_ORDER if entry for net in (entry if isinstance(entry, tuple) else (entry,))}

    # N1: SECOND-STAGE PAIR, CROSS-COUPLED PULL-DOWNS, OUTPUT PULL-DOWNS
    bar = n1_top + BAR_GAP
    for side in (-1, 1):
        name = lambda net: mirrored(net, side)
        pair = chain(cell, "nmos", [(1.5, *NMOS), (1.5, *NMOS)], 0.25, side=side, top=n1_top)
        low[name("b")] += [pair[0].end(0, "top")]
        low["s2"] += [pair[0].end(1, "top")]
        low[name("a")] += [pair[1].end(1, "top")]
        low[name("fp")] += gate_bar(cell, pair[0], "top", bar)
        low[name("fn")] += gate_bar(cell, pair[1], "top", bar)
        cross = Device(cell, "nmos", 2, *NMOS, 2.81, side=side, top=n1_top)
        low[name("a")] += [cross.end(0, "top")]
        low[name("x")] += [cross.end(1, "top")]
        low[name("y")] += gate_bar(cell, cross, "top", bar)
        inverter = Device(cell, "nmos", 2, *NMOS, 4.44, side=side, top=n1_top)
        low[name("xb")] += [inverter.end(0, "top")]
        low[name("x")] += gate_bar(cell, inverter, "top", bar)
        strap(cell, inverter, 1, vss)
        hold = chain(cell, "nmos", [(1, *NMOS), (1, *NMOS)], 6.07, side=side, top=n1_top)
        low[name("q")] += [hold[0].end(1, "top")]
        low[name("yb")] += gate_bar(cell, hold[0], "top", bar)
        low[name("qb")] += gate_bar(cell, hold[1], "top", bar)
        strap(cell, hold[0], 0, vss)
        strap(cell, hold[1], 1, vss)

    # P1: RESETS, CROSS-COUPLED LOADS, OUTPUT PULL-UPS, TAIL GATE PULL-UPS
    # Each pull-up sits over the pull-down that shares its gate, so their gate strips line up across C1.
    bar = p1_bottom - BAR_GAP
    resets = chain(cell, "pmos", [(0.5, *PMOS), (0.5, *PMOS)], -0.93, p1_bottom)
    low["a"] += [resets[0].end(0, "bottom")]
    low["b"] += [resets[1].end(1, "bottom")]
    low["clk"] += gate_bar(cell, resets[0], "bottom", bar) + gate_bar(cell, resets[1], "bottom", bar)
    strap(cell, resets[0], 1, vdda)
    row = list(resets)
    for side in (-1, 1):
        name = lambda net: mirrored(net, side)
        reset = Device(cell, "pmos", 0.5, *PMOS, 1.43, p1_bottom, side)
        low[name("x")] += [reset.end(0, "bottom")]
        low["clk"] += gate_bar(cell, reset, "bottom", bar)
        strap(cell, reset, 1, vdda)
        load = Device(cell, "pmos", 2, *PMOS, 2.835, p1_bottom, side)
        low[name("x")] += [load.end(1, "bottom")]
        low[name("y")] += gate_bar(cell, load, "bottom", bar)
        strap(cell, load, 0, vdda)
        inverter = Device(cell, "pmos", 1, *PMOS, 4.465, p1_bottom, side)
        low[name("xb")] += [inverter.end(0, "bottom")]
        low[name("x")] += gate_bar(cell, inverter, "bottom", bar)
        strap(cell, inverter, 1, vdda)
        hold = chain(cell, "pmos", [(3, *PMOS), (3, *PMOS)], 6.145, p1_bottom, side)
        low[name("yb")] += gate_bar(cell, hold[0], "bottom", bar)
        low[name("qb")] += gate_bar(cell, hold[1], "bottom", bar)
        low[name("q")] += [hold[1].end(1, "bottom")]
        strap(cell, hold[0], 0, vdda)
        pullup = Device(cell, "pmos", 0.5, *PMOS, 8.5, p1_bottom, side)
        low["tg"] += [pullup.end(0, "bottom")]
        low[name("x")] += gate_bar(cell, pullup, "bottom", bar)
        strap(cell, pullup, 1, vdda)
        row += [reset, load, inverter, *hold, pullup]
    implant(cell, row)

    # P2: INPUT PAIR, TAIL, CLOCKED TAIL GATE PULL-UP, CLOCK INVERTER
    # The input pair is four halves of two fingers on shared tail strips: xinp xinn xinp xinn.
    bar = p2_top + BAR_GAP
    inputs = chain(cell, "pmos", [(8, 1, 2)] * 4, -5.67, top=p2_top)
    for half, gate, drain in zip(inputs, ("inp", "inn", "inp", "inn"), ("fp", "fn", "fp", "fn")):
        high[gate] += gate_bar(cell, half, "top", bar)
        high[drain] += [half.end(1, "top")]
        high["tail"] += [half.end(0, "top")]
    high["tail"] += [inputs[-1].end(2, "top")]
    # The single devices turn their supply strips inwards, towards the pair, and keep their signal strips away.
    tail = Device(cell, "pmos", 1.5, 1, 1, 6.17, side=-1, top=p2_top)
    high["tail"] += [tail.end(1, "top")]
    high["tg"] += gate_bar(cell, tail, "top", bar)
    strap(cell, tail, 0, vdda)
    pullup = Device(cell, "pmos", 0.5, *PMOS, 6.17, side=1, top=p2_top)
    high["tg"] += [pullup.end(1, "top")]
    high["clk"] += gate_bar(cell, pullup, "top", bar)
    strap(cell, pullup, 0, vdda)
    inverter = Device(cell, "pmos", 1, *PMOS, 7.75, side=1, top=p2_top)
    high["clkb"] += [inverter.end(1, "top")]
    high["clk"] += gate_bar(cell, inverter, "top", bar)
    strap(cell, inverter, 0, vdda)
    implant(cell, inputs + [tail, pullup, inverter])

    # N2: TAIL GATE STACKS, FIRST-STAGE RESETS, CLOCK INVERTER, SECOND-STAGE TAIL
    # The two stacks share their tg strip on the axis: vss clk tgc1 y tgm1 x tg y tgm2 x tgc2 clk vss.
    bar = n2_bottom - BAR_GAP
    stacks = chain(cell, "nmos", [(1, *NMOS)] * 6, -2.64, n2_bottom)
    for device, net in zip(stacks, ("clk", "y", "x", "y", "x", "clk")):
        high[net] += gate_bar(cell, device, "bottom", bar)
    high["tg"] += [stacks[2].end(1, "bottom")]
    strap(cell, stacks[0], 0, vss_top)
    strap(cell, stacks[-1], 1, vss_top)
    for side in (-1, 1):
        reset = Device(cell, "nmos", 1, *NMOS, 3.14, n2_bottom, side)
        high[mirrored("fp", side)] += [reset.end(0, "bottom")]
        high["clkb"] += gate_bar(cell, reset, "bottom", bar)
        strap(cell, reset, 1, vss_top)
    inverter = Device(cell, "nmos", 0.5, *NMOS, 4.77, n2_bottom, -1)
    high["clkb"] += [inverter.end(1, "bottom")]
    high["clk"] += gate_bar(cell, inverter, "bottom", bar)
    strap(cell, inverter, 0, vss_top)
    tail = Device(cell, "nmos", 2, *NMOS, 4.77, n2_bottom, 1)
    high["s2"] += [tail.end(1, "bottom")]
    high["clk"] += gate_bar(cell, tail, "bottom", bar)
    strap(cell, tail, 0, vss_top)

    # CHANNELS
    shield = (-strap_x, strap_x)
    below = channel(cell, c1, C1_ORDER, low, RISERS, PORTS, shield)
    above = channel(cell, c2, C2_ORDER, high, RISERS, PORTS, shield)
    for net, places in RISERS.items():
        for x in places:
            riser(cell, x, below[net], above[net])

    # SUPPLIES
    # Metal3 straps at both edges join the two vss tie strips and the shields.
    for x in shield:
        via(cell, x, vss, 1, 3)
        via(cell, x, vss_top, 1, 3)
        riser(cell, x, vss, vss_top)
    box(cell, NWELL, -edge - WELL, p1_bottom - WELL, edge + WELL, p2_top + WELL)
    box(cell, THICKOX, -edge - 0.9, -0.7, edge + 0.9, vss_top + 1.2)
    label(cell, "vss", 1, 0, vss)
    label(cell, "vdda", 1, 0, vdda)
    return cell

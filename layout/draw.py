import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICKOX = (44, 0)
TOPVIA = (125, 0)
TOPMETAL = (126, 0)
METAL = [GATPOLY, (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)]
VIA = [CONT, (19, 0), (29, 0), (49, 0), (66, 0)]
LABEL = 25

# RULES
CONT_SIZE = 0.16
VIA_SIZE = 0.19
WIDTH = [0.3, 0.16, 0.2, 0.2, 0.2, 0.2]  # poly and Metal1 to Metal5
OVERLAP = 0.30  # abutted devices share one source or drain strip
BAR = 0.3  # gate contact bar: 0.16 contact and 0.07 of poly each side
BAR_GAP = 0.33  # Activ edge to bar centre, which keeps the contact 0.17 from Activ
PITCH = 0.5  # channel tracks
WELL = 0.62  # thick-oxide NWell enclosures and spaces
ROW_GAP = 0.6  # tie strip to device Activ, clear of the pSD and gate rules
KINDS = {"nmos": "nmosHV", "pmos": "pmosHV", "ptap": "ptap1", "ntap": "ntap1", "rppd": "rppd", "cmim": "cmim"}

loaded = {}


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


def pcell(kind, **params):
    """A kit PCell drawn by KLayout once and kept in build/layout/devices/."""
    values = {key: str(value) for key, value in params.items()}
    name = "_".join([KINDS[kind]] + [f"{key}{value}" for key, value in sorted(values.items())]).replace(".", "p")
    if name in loaded:
        return loaded[name]
    path = OUT / "devices" / f"{name}.gds"
    if not path.exists():
        path.parent.mkdir(parents=True, exist_ok=True)
        command = ["klayout", "-zz", "-r", str(ROOT / "layout" / "pcell.py"), "-rd", f"kind={KINDS[kind]}",
                   "-rd", f"params={json.dumps(values)}", "-rd", f"name={name}", "-rd", f"out={path}"]
        subprocess.run(command, check=True, env=os.environ | {"KLAYOUT_PATH": str(KLAYOUT)}, stdout=subprocess.DEVNULL)
    loaded[name] = next(cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name)
    return loaded[name]


def shapes(cell, layer):
    return sorted(polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer)


class Device:
    """A MOS PCell. With side 0 its Activ starts at x. With side -1 or +1 it starts x um left or right of the axis
    x = 0, and its strips and gates are listed from the axis outwards. top, if given, aligns its Activ's top edge."""

    def __init__(self, cell, kind, w, l, ng=1, x=0.0, y=0.0, side=0, top=None):
        device = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
        y = y if top is None else top - w / ng
        self.width = max(corner[1][0] for corner in shapes(device, ACTIV))
        self.x = -x - self.width if side < 0 else x
        self.y, self.height = y, w / ng
        cell.add(gdstk.Reference(device, (self.x, y)))
        self.strips = sorted({round(self.x + (low[0] + high[0]) / 2, 3) for low, high in shapes(device, METAL[1])})
        self.gates = sorted((self.x + low[0], self.x + high[0]) for low, high in shapes(device, GATPOLY))
        if side < 0:
            self.strips.reverse()
            self.gates.reverse()

    @property
    def top(self):
        return self.y + self.height

    def gate(self, index):
        return sum(self.gates[index]) / 2

    def end(self, index, side):
        """The end of a source or drain strip on side "top" or "bottom"."""
        return self.strips[index], self.top if side == "top" else self.y


def chain(cell, kind, sizes, inner, y=0.0, side=1, top=None):
    """Devices (w, l, ng) in a row from inner outwards, each sharing its outer strip with the next one's inner strip."""
    devices = []
    for w, l, ng in sizes:
        devices.append(Device(cell, kind, w, l, ng, inner, y, side, top))
        inner += devices[-1].width - OVERLAP
    return devices


def gate_bar(cell, device, side, centre=None, fingers=None):
    """Poly from each gate to a bar beyond the Activ on side ("top" or "bottom"), contacted over the chosen fingers."""
    edge = device.top if side == "top" else device.y
    centre = centre if centre is not None else edge + (BAR_GAP if side == "top" else -BAR_GAP)
    for x0, x1 in device.gates:
        box(cell, GATPOLY, x0, edge, x1, centre)
    left = min(x0 for x0, _ in device.gates)
    right = max(x1 for _, x1 in device.gates)
    box(cell, GATPOLY, left, centre - BAR / 2, right, centre + BAR / 2)
    points = []
    for index in range(len(device.gates)) if fingers is None else fingers:
        x = device.gate(index)
        box(cell, CONT, x - CONT_SIZE / 2, centre - CONT_SIZE / 2, x + CONT_SIZE / 2, centre + CONT_SIZE / 2)
        box(cell, METAL[1], x - 0.08, centre - 0.13, x + 0.08, centre + 0.13)
        points.append((x, centre))
    return points


def wire(cell, layer, points, width=None):
    """A Manhattan wire on poly (0) or a metal (1 to 5), its ends extended by half its width."""
    path = gdstk.FlexPath(points, width or WIDTH[layer], ends="extended", layer=METAL[layer][0], datatype=METAL[layer][1])
    for polygon in path.to_polygons():
        cell.add(polygon)


def via(cell, x, y, bottom, top, pads=None):
    """Vias from metal bottom to metal top at (x, y), with pads on the metals listed in pads (default all). A pad is
    0.05 um longer than the via along y and 0.01 um wider at its sides."""
    for level in range(bottom, top):
        half = VIA_SIZE / 2
        box(cell, VIA[level], x - half, y - half, x + half, y + half)
    for level in range(bottom, top + 1) if pads is None else pads:
        # A pad between two vias has no wire on it, so it is made large enough for the minimum area.
        wide, high = (0.21, 0.29) if level in (bottom, top) else (0.4, 0.4)
        box(cell, METAL[level], x - wide / 2, y - high / 2, x + wide / 2, y + high / 2)


def strap(cell, device, index, y):
    """Metal1 from a source or drain strip to a rail or a point at height y."""
    x = device.strips[index]
    box(cell, METAL[1], x - 0.08, y, x + 0.08, device.y if y < device.y else device.top)


def track(cell, y, ends, risers=(), name=None, reach=None, symmetric=False):
    """A Metal2 track at height y, joined to each end (x, y0) by Metal1 and to each riser x by Metal3. Stubs run to
    the far side of reach (low, high), so the two nets of a pair get stubs of equal length. A symmetric track
    reaches as far left of x = 0 as right of it."""
    low, high = reach or (y, y)
    xs = [x for x, _ in ends] + list(risers)
    if symmetric:
        xs += [-x for x in xs]
    vias = []
    for x, start in sorted(ends):
        box(cell, METAL[1], x - 0.08, start, x + 0.08, high + 0.145 if start < y else low - 0.145)
        if vias and x - vias[-1] < 0.4:
            # Two ends this close share one via.
            box(cell, METAL[1], vias[-1], y - 0.145, x + 0.08, y + 0.145)
            continue
        via(cell, x, y, 1, 2, pads=[1])
        vias.append(x)
    for x in risers:
        via(cell, x, y, 2, 3, pads=[3])
    box(cell, METAL[2], min(xs) - 0.15, y - 0.1, max(xs) + 0.15, y + 0.1)
    if name:
        label(cell, name, 2, xs[0], y)


def channel(cell, y, order, ends, risers, ports, shield):
    """Tracks from y upwards. An entry of order is a net, a pair of mirrored nets on adjacent tracks, or None for a
    shield from shield[0] to shield[1], tied at both ends to the Metal3 straps there. Returns {net: height}."""
    heights = {}
    for entry in order:
        nets = entry if isinstance(entry, tuple) else (entry,)
        reach = (y, y + PITCH * (len(nets) - 1))
        for net in nets:
            if net is None:
                box(cell, METAL[2], shield[0] - 0.15, y - 0.1, shield[1] + 0.15, y + 0.1)
                for x in shield:
                    via(cell, x, y, 2, 3, pads=[3])
            else:
                heights[net] = y
                pair = isinstance(entry, tuple)
                track(cell, y, ends[net], risers.get(net, ()), net if net in ports else None, reach, not pair)
            y += PITCH
    return heights


def riser(cell, x, y0, y1):
    box(cell, METAL[3], x - 0.1, y0 - 0.145, x + 0.1, y1 + 0.145)


def implant(cell, devices):
    """One pSD over a row of PMOS islands, which would otherwise leave notches between them."""
    x0 = min(device.x for device in devices) - 0.18
    x1 = max(device.x + device.width for device in devices) + 0.18
    box(cell, PSD, x0, min(device.y for device in devices) - 0.4, x1, max(device.top for device in devices) + 0.4)


def tap(cell, kind, x0, x1, y):
    """A substrate (ptap) or well (ntap) tie strip, 1 um high, from x0 to x1. Returns the height of its rail."""
    strip = pcell(kind, w="1u", l=f"{round(x1 - x0, 3)}u")
    cell.add(gdstk.Reference(strip, (x0, y + 1), rotation=-math.pi / 2))
    box(cell, METAL[1], x0 + 0.16, y + 0.08, x1 - 0.16, y + 0.92)
    return y + 0.5


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=METAL[layer][0], texttype=LABEL))


# DOWN-SHIFTER
def downshift():
    cell = gdstk.Cell("downshift")
    left, right = 0.5, 4.8
    vss = tap(cell, "ptap", left, right, 0.0)
    vddd = tap(cell, "ntap", left, right, 6.6)

    n1 = Device(cell, "nmos", 0.5, 0.45, x=1.0, y=1.6)
    n2 = Device(cell, "nmos", 1, 0.45, x=3.2, y=1.6)
    p1 = Device(cell, "pmos", 2, 0.4, x=1.0, y=4.0)
    p2 = Device(cell, "pmos", 2, 0.4, x=3.2, y=4.0)

    # SUPPLIES
    for device in (n1, n2):
        strap(cell, device, 0, vss)
    for device in (p1, p2):
        strap(cell, device, 0, vddd)

    # GATES
    # Each inverter's gates share one poly line, contacted in the gap between the rows.
    bar = n2.top + BAR_GAP
    for low, high in ((n1, p1), (n2, p2)):
        gate_bar(cell, low, "top", bar)
        x0, x1 = high.gates[0]
        box(cell, GATPOLY, x0, bar, x1, high.y)

    # DRAINS
    for low, high in ((n1, p1), (n2, p2)):
        x0 = min(low.strips[1], high.strips[1]) - 0.08
        x1 = max(low.strips[1], high.strips[1]) + 0.08
        box(cell, METAL[1], x0, low.y, x1, high.top)
    wire(cell, 1, [(n1.gate(0), bar), (left - 0.2, bar)])
    wire(cell, 1, [(n1.strips[1], bar), (n2.gate(0), bar)])

    # WELLS
    box(cell, NWELL, left - WELL, p1.y - WELL, right + WELL, vddd + 0.5 + WELL)
    box(cell, THICKOX, left - 0.7, -0.7, right + 0.7, vddd + 0.5 + WELL + 0.1)

    label(cell, "in", 1, left - 0.2, bar)
    label(cell, "out", 1, n2.strips[1], (n2.top + p2.y) / 2)
    label(cell, "vddd", 1, (left + right) / 2, vddd)
    label(cell, "vss", 1, (left + right) / 2, vss)
    return cell


# LATCH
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


# PREAMP
# Two stages, each drawn as the first drawing drew the only one. Its input pair is one row of 50 fingers, A B B A
# from the left, so each drain strip serves two fingers of one device and every source strip is cs. The row is its
# own mirror image with the names swapped, which keeps the wiring of both outputs alike. With 25 fingers a device,
# both ends of the row are drains, and the end dummies share them. Each dummy has gate, source and drain on that
# output, because LVS drops only a dummy whose three terminals are one net. The two centroids lie 1/25 of a finger
# pitch apart, the least that 25 fingers in one row allow. Rows of a stage from the bottom: tail gate tracks, tail,
# vdda ties, cs and input tracks, pair, output tracks, the loads under the two MIM capacitors, vss ties. The second
# stage is the mirror image of its own drawing below the first, so both tails share the gate tracks' side, and the
# first stage's outputs run down to its input tracks on Metal3 outside the rows.
FINGER = 0.83  # finger pitch of the 0.45 um PCells
PAIR = (520, 0.45, 52)  # two devices of 25 fingers and the two end dummies
FIRST_TAIL = [(48, 0.45, 5), (96, 0.45, 10), (48, 0.45, 5)]  # cascode halves either side of the tail
SECOND_TAIL = [(28.8, 0.45, 3), (57.6, 0.45, 6), (28.8, 0.45, 3)]
UNIT = {"w": "1u", "l": "9.8u", "b": 0}
UNIT_TOP = 10.23  # top edge of a unit's upper contact head
LOAD_PITCH = 4 * FINGER  # unit centres over source strips of the pair, where the output tracks have room
POLE = {"w": "20.5u", "l": "20.5u"}
POLE_GAP = 0.7  # MIM edge to the axis, which keeps the two top plates 1.64 um apart (TM1.b)
EDGE = 21.7
CROSS = EDGE + 0.8  # Metal3 from the first stage's outputs to the second stage's inputs
SECOND_AXIS = -0.4  # the second stage is mirrored about this height

# Each load's units in series from its output end, by their place in the row counted from the left dummy. Links
# alternate between the top and bottom ends, so both ends of a load lie at the bottom. The two loads of a row
# interleave, and the row is its own mirror image with the names swapped.
FIRST_LOADS = {"outn": [1, 3], "outp": [4, 2]}
SECOND_LOADS = {"outn": [1, 3, 5, 7], "outp": [8, 6, 4, 2]}


def pair_net(strip):
    """Net of a strip of the pair row, counted from the left dummy's outer strip."""
    if strip in (0, 52):
        return "outn" if strip == 0 else "outp"
    if strip % 2 == 0:
        return "cs"
    return "outn" if strip // 2 % 2 == 0 else "outp"


def pair_gate(finger):
    """Gate net of a finger of the pair row, or None for a dummy."""
    if finger in (0, 51):
        return None
    return "inp" if (finger - 1) % 4 in (0, 3) else "inn"


def gate_group(cell, device, fingers, centre):
    """Poly from the listed gates to one bar below the row, contacted once in its middle."""
    for index in fingers:
        x0, x1 = device.gates[index]
        box(cell, GATPOLY, x0, centre, x1, device.y)
    left, right = device.gates[fingers[0]][0], device.gates[fingers[-1]][1]
    box(cell, GATPOLY, left, centre - BAR / 2, right, centre + BAR / 2)
    x = (left + right) / 2
    box(cell, CONT, x - CONT_SIZE / 2, centre - CONT_SIZE / 2, x + CONT_SIZE / 2, centre + CONT_SIZE / 2)
    box(cell, METAL[1], x - 0.08, centre - 0.13, x + 0.08, centre + 0.13)
    return x, centre


def tail_net(half, index, left):
    """Net of a strip of a cascode half: the strip shared with the tail is t1, and they alternate from there."""
    fingers = len(half.strips) - 1
    return "t1" if (fingers - index if left else index) % 2 == 0 else "cs"


def stage(cell, tail_sizes, loads, risers, names):
    """One resistively loaded stage with its pole capacitors. risers gives Metal3 risers on the named tracks, and
    names the labels of tracks that are ports. Returns the heights of the tracks and rails."""
    strap_x = EDGE - 0.1
    tail_y = 2.0
    fingers = sum(size[2] for size in tail_sizes)
    tails = chain(cell, "pmos", tail_sizes, -(fingers * FINGER + 0.3) / 2, tail_y)
    vdda = tap(cell, "ntap", -EDGE, EDGE, tails[0].top + ROW_GAP)
    cs = vdda + 1.1
    inputs = cs + 2 * PITCH
    pair = Device(cell, "pmos", *PAIR, x=-(PAIR[2] * FINGER + 0.3) / 2, y=inputs + 2 * PITCH + 0.57 + BAR_GAP)
    outputs = pair.top + 0.6 + PITCH
    shield = outputs + 2 * PITCH
    units = max(max(chain_units) for chain_units in loads.values()) + 2
    bottom_links = max(len(chain_units) for chain_units in loads.values()) // 2 - 1
    low_links = [shield + PITCH * (index + 1) for index in range(bottom_links * len(loads))]
    load_y = (low_links[-1] if low_links else shield) + 1.0
    high_links = [load_y + UNIT_TOP + 0.5 + PITCH * index for index in range(len(loads))]
    pole_y = shield + 1.3
    vss = tap(cell, "ptap", -EDGE - 0.3, EDGE + 0.3, high_links[-1] + 0.6)
    nets = {net: [] for net in ("t1", "vbpa", "vbpca", "cs", "inp", "inn", "outn", "outp", "vss")}

    # TAIL AND CASCODE
    # The tail sits in the middle and its cascode in two halves outside it, so cs leaves at both ends and rises on
    # Metal2 over the ties.
    left, tail, right = tails
    for half, is_left in ((left, True), (right, False)):
        nets["vbpca"] += gate_bar(cell, half, "bottom")
        for index, x in enumerate(half.strips):
            if tail_net(half, index, is_left) == "cs":
                via(cell, x, half.top - 0.2, 1, 2)
                box(cell, METAL[2], x - 0.1, half.top - 0.2, x + 0.1, cs)
            else:
                nets["t1"].append(half.end(index, "bottom"))
    nets["vbpa"] += gate_bar(cell, tail, "bottom")
    for index in range(1, len(tail.strips) - 1):
        if index % 2:
            strap(cell, tail, index, vdda)
        else:
            nets["t1"].append(tail.end(index, "bottom"))
    implant(cell, tails)

    # INPUT PAIR
    bar = pair.y - BAR_GAP
    for strip in range(len(pair.strips)):
        net = pair_net(strip)
        nets[net].append(pair.end(strip, "bottom" if net == "cs" else "top"))
    for strip in range(1, len(pair.strips), 2):
        group = [finger for finger in (strip - 1, strip) if pair_gate(finger)]
        nets[pair_gate(group[0])].append(gate_group(cell, pair, group, bar))

    # DUMMIES
    for finger, strip in ((0, 0), (len(pair.gates) - 1, len(pair.strips) - 1)):
        x, _ = gate_group(cell, pair, [finger], bar)
        end = pair.strips[strip]
        box(cell, METAL[1], end - 0.08, bar - 0.13, end + 0.08, pair.y)
        box(cell, METAL[1], min(x, end) - 0.08, bar - 0.13, max(x, end) + 0.08, bar + 0.13)

    # LOADS
    # Every unit has one stub at each end. The outputs meet their tracks between two drain stubs of the pair.
    centres = [(index - (units - 1) / 2) * LOAD_PITCH for index in range(units)]
    for x in centres:
        cell.add(gdstk.Reference(pcell("rppd", **UNIT), (x - 0.5, load_y)))
    used = {index for chain_units in loads.values() for index in chain_units}
    for index in (0, units - 1):
        nets["vss"].append((centres[index], load_y - 0.43))
        box(cell, METAL[1], centres[index] - 0.08, load_y + UNIT_TOP, centres[index] + 0.08, vss)
    for index in set(range(1, units - 1)) - used:
        raise ValueError(f"load unit {index} is in no load")
    low = iter(low_links)
    for (net, chain_units), high in zip(loads.items(), high_links):
        nets[net].append((centres[chain_units[0]], load_y - 0.43))
        nets["vss"].append((centres[chain_units[-1]], load_y - 0.43))
        for link, (first, second) in enumerate(zip(chain_units, chain_units[1:])):
            ends = [centres[first], centres[second]]
            if link % 2 == 0:
                track(cell, high, [(x, load_y + UNIT_TOP) for x in ends])
            else:
                track(cell, next(low), [(x, load_y - 0.43) for x in ends])

    # POLE CAPACITORS
    # The top plates come down to the output tracks through TopVia1 beside the bottom plates, which are one Metal5
    # sheet at vss over the loads.
    for side, track_y in ((-1, outputs), (1, outputs + PITCH)):
        x = side * (POLE_GAP + 10.25)
        cell.add(gdstk.Reference(pcell("cmim", **POLE), (POLE_GAP if side > 0 else -POLE_GAP - 20.5, pole_y)))
        via(cell, x, track_y, 2, 5, pads=[3, 4])
        box(cell, METAL[5], x - 0.31, track_y - 0.31, x + 0.31, track_y + 0.31)
        box(cell, TOPVIA, x - 0.21, track_y - 0.21, x + 0.21, track_y + 0.21)
        box(cell, TOPMETAL, x - 0.82, track_y - 0.63, x + 0.82, pole_y + 1.0)
    box(cell, METAL[5], -POLE_GAP - 21.1, pole_y - 0.6, POLE_GAP + 21.1, pole_y + 21.1)
    for x in (-18, -14, -10, -6, 6, 10, 14, 18):
        via(cell, x, vss, 1, 5, pads=[2, 3, 4])

    # CHANNELS
    heights = {"t1": tail_y - 0.9, "vbpca": tail_y - 1.4, "vbpa": tail_y - 1.9, "cs": cs, "inp": inputs,
               "inn": inputs + PITCH, "outn": outputs, "outp": outputs + PITCH, "vdda": vdda, "vss": vss}
    for net in ("t1", "vbpca", "vbpa", "cs"):
        track(cell, heights[net], nets[net], risers.get(net, ()), names.get(net))
    for pair_nets, y in ((("inp", "inn"), inputs), (("outn", "outp"), outputs)):
        for net in pair_nets:
            track(cell, heights[net], nets[net], risers.get(net, ()), names.get(net), reach=(y, y + PITCH))

    # SHIELDS
    # vdda shields on both sides of the input tracks and vss shields on both sides of the output tracks, so each
    # net of a pair has the same neighbours.
    track(cell, cs + PITCH, [], risers=(-strap_x, strap_x))
    track(cell, inputs + 2 * PITCH, [], risers=(-strap_x, strap_x))
    track(cell, outputs - PITCH, [], risers=(-strap_x, strap_x))
    track(cell, shield, nets["vss"], risers=(-strap_x, strap_x))
    for x in (-strap_x, strap_x):
        via(cell, x, vdda, 1, 3)
        riser(cell, x, vdda, inputs + 2 * PITCH)
        via(cell, x, vss, 1, 4)
        riser(cell, x, outputs - PITCH, vss)

    box(cell, NWELL, pair.x - WELL, tail_y - WELL, pair.x + pair.width + WELL, pair.top + WELL)
    return heights


def flipped(target, source, axis):
    """Copies source into target mirrored about the height axis."""
    for polygon in source.polygons:
        copy = polygon.copy()
        copy.mirror((0, axis), (1, axis))
        target.add(copy)
    for reference in source.references:
        x, y = reference.origin
        target.add(gdstk.Reference(reference.cell, (x, 2 * axis - y), rotation=-reference.rotation,
                                   x_reflection=not reference.x_reflection))
    return lambda y: 2 * axis - y


def preamp():
    cell = gdstk.Cell("preamp")
    wires = {"vbpa": (-9.5, 9.5), "vbpca": (-10.5, 10.5)}
    first = stage(cell, FIRST_TAIL, FIRST_LOADS, dict(wires, outn=(-CROSS,), outp=(CROSS,)),
                  {"inp": "inp", "inn": "inn", "vbpa": "vbpa", "vbpca": "vbpca"})
    second_cell = gdstk.Cell("preamp_second")
    second = stage(second_cell, SECOND_TAIL, SECOND_LOADS, dict(wires, inn=(-CROSS,), inp=(CROSS,)), {})
    flip = flipped(cell, second_cell, SECOND_AXIS)

    # BETWEEN THE STAGES
    # The first stage's outn drives the second stage's inn track, which is the gate of the devices on outp.
    riser(cell, -CROSS, flip(second["inn"]), first["outn"])
    riser(cell, CROSS, flip(second["inp"]), first["outp"])
    for net, xs in wires.items():
        for x in xs:
            riser(cell, x, flip(second[net]), first[net])

    # SUPPLIES
    # vdda joins the two tie rows on Metal4 past the tails, and vss on Metal4 over the shield risers.
    for x in (-20.0, 20.0):
        for y in (first["vdda"], flip(second["vdda"])):
            via(cell, x, y, 1, 4)
        box(cell, METAL[4], x - 0.2, flip(second["vdda"]) - 0.145, x + 0.2, first["vdda"] + 0.145)
    for x in (-EDGE + 0.1, EDGE - 0.1):
        box(cell, METAL[4], x - 0.2, flip(second["vss"]) - 0.145, x + 0.2, first["vss"] + 0.145)

    label(cell, "outn", 2, 0, flip(second["outn"]))
    label(cell, "outp", 2, 0, flip(second["outp"]))
    label(cell, "vdda", 1, 0, first["vdda"])
    label(cell, "vss", 1, 0, first["vss"])
    return cell


CELLS = {"downshift": downshift, "latch": latch, "preamp": preamp}


def main():
    names = list(CELLS) if sys.argv[1:] == ["all"] else sys.argv[1:]
    if not names or any(name not in CELLS for name in names):
        sys.exit(f"usage: draw.py all | CELL ... ({' '.join(CELLS)})")
    OUT.mkdir(parents=True, exist_ok=True)
    for name in names:
        top = CELLS[name]()
        library = gdstk.Library()
        library.add(top, *top.dependencies(True))
        library.write_gds(str(OUT / f"{name}.gds"))
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()

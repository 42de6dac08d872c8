import json
import math
import os
import subprocess
from pathlib import Path

import gdstk

from layers import LAYERS, TEXT

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"
KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

# LAYERS
ACTIV = LAYERS["activ_drw"]
GATPOLY = LAYERS["gatpoly_drw"]
CONT = LAYERS["cont_drw"]
PSD = LAYERS["psd_drw"]
NWELL = LAYERS["nwell_drw"]
THICKOX = LAYERS["thickgateox_drw"]
TOPVIA = LAYERS["topvia1_drw"]
TOPMETAL = LAYERS["topmetal1_drw"]
METAL = [GATPOLY] + [LAYERS[f"metal{level}_drw"] for level in range(1, 6)]
VIA = [CONT] + [LAYERS[f"via{level}_drw"] for level in range(1, 5)]
LABEL = TEXT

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


def write(top):
    """Writes build/layout/NAME.gds with every cell below the top, and returns its size in um."""
    OUT.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library()
    library.add(top, *top.dependencies(True))
    library.write_gds(str(OUT / f"{top.name}.gds"))
    (x0, y0), (x1, y1) = top.bounding_box()
    return x1 - x0, y1 - y0

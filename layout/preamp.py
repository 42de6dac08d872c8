import gdstk

from parts import (
    BAR, BAR_GAP, CONT, CONT_SIZE, Device, GATPOLY, METAL, NWELL, PITCH, ROW_GAP, TOPMETAL, TOPVIA, WELL, box, chain,
    flipped, gate_bar, implant, label, pcell, riser, strap, tap, track, via,
)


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

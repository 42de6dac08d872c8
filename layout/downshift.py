import gdstk

from parts import BAR_GAP, Device, GATPOLY, METAL, NWELL, THICKOX, WELL, box, gate_bar, label, strap, tap, wire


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

"""RIMDET core layout: four squarers with their matched devices in common centroid, drawn on SKY130 layers."""
import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rimdet_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1.label": (68, 5), "boundary": (235, 4),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rimdet_core")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def cuts(layer, x1, y1, x2, y2, size, pitch):
    """Centred array of square cuts inside a box."""
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = round((x1 + x2 - (nx - 1) * pitch) / 0.01) * 0.005  # on the 5 nm grid
    y0 = round((y1 + y2 - (ny - 1) * pitch) / 0.01) * 0.005
    for i in range(nx):
        for j in range(ny):
            square(layer, x0 + i * pitch, y0 + j * pitch, size)


# Every terminal is a via to a vertical met2 wire that runs down to its net's track in the
# channel under its row. The rows stand in stacks under the capacitor array, and a net that uses
# more than one channel of a stack, or the channel under the array, gets a met2 spine left of the stack.
channels = []


class Row:
    def __init__(self):
        self.terminals = []  # (x, y, net, layer at the start)
        self.right = 0.0

    def add(self, x, y, net, start="met1"):
        self.terminals.append((x, y, net, start))


def ring(row, x1, y1, x2, y2, kind, net):
    """Tap ring 0.3 um wide inside (x1, y1, x2, y2), tied to net at its lower left."""
    implant = "psdm" if kind == "p" else "nsdm"
    for a, b, c, d in ((x1, y1, x2, y1 + 0.3), (x1, y2 - 0.3, x2, y2), (x1, y1, x1 + 0.3, y2), (x2 - 0.3, y1, x2, y2)):
        box("tap", a, b, c, d)
        box("li", a, b, c, d)
        box(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for a, b, c, d in ((x1 + 0.5, y1, x2 - 0.5, y1 + 0.3), (x1 + 0.5, y2 - 0.3, x2 - 0.5, y2)):
        cuts("licon", a + 0.065, b + 0.065, c - 0.065, d - 0.065, 0.17, 0.5)
    for a, b, c, d in ((x1, y1 + 0.5, x1 + 0.3, y2 - 0.5), (x2 - 0.3, y1 + 0.5, x2, y2 - 0.5)):
        cuts("licon", a + 0.065, b + 0.065, c - 0.065, d - 0.065, 0.17, 0.5)
    if kind == "n":
        box("nwell", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    square("mcon", x1 + 0.5, y1 + 0.15, 0.17)
    row.add(x1 + 0.5, y1 + 0.15, net)
    row.right = max(row.right, x2)


# transistor finger
def extension(l):
    """Diffusion beyond the gate on each side. Short gates get room for three met2 wires."""
    return 0.29 if l >= 1 else 0.6


def finger(row, x, y, w, l, nets, rotated=False):
    """One gate with its own diffusion. u runs along the channel, v across it; rotated puts the gate horizontal.
    Returns the box taken, including the gate contact below (or left of) the diffusion."""
    ext = extension(l)
    length = 2 * ext + l

    def put(layer, u1, v1, u2, v2):
        if rotated:
            box(layer, x + v1, y + u1, x + v2, y + u2)
        else:
            box(layer, x + u1, y + v1, x + u2, y + v2)

    def point(u, v):
        return (x + v, y + u) if rotated else (x + u, y + v)

    put("diff", 0, 0, length, w)
    centre = ext + l / 2
    # gate contact 0.235 from the diffusion, the P+ case
    put("poly", ext, -0.485, ext + l, w + 0.13)
    put("poly", centre - 0.165, -0.485, centre + 0.165, -0.155)
    put("licon", centre - 0.085, -0.405, centre + 0.085, -0.235)
    put("npc", centre - 0.185, -0.505, centre + 0.185, -0.135)
    put("li", centre - 0.165, -0.405, centre + 0.165, -0.235)
    put("mcon", centre - 0.085, -0.405, centre + 0.085, -0.235)
    count = int((w - 0.37) / 0.34) + 1
    start = (w - (count - 1) * 0.34 - 0.17) / 2
    mcount = int((w - 0.37) / 0.36) + 1
    mstart = (w - (mcount - 1) * 0.36 - 0.17) / 2
    for u in (0.06, length - 0.23):
        put("li", u, 0, u + 0.17, w)
        put("met1", u - 0.075, 0, u + 0.245, w)
        for i in range(count):
            put("licon", u, start + i * 0.34, u + 0.17, start + i * 0.34 + 0.17)
        for i in range(mcount):
            put("mcon", u, mstart + i * 0.36, u + 0.17, mstart + i * 0.36 + 0.17)
    drain, gate, source = nets
    along = (1.0, w - 1.0) if rotated else (0.2, 0.2)
    row.add(*point(0.145, along[0]), source)
    row.add(*point(length - 0.145, along[1]), drain)
    row.add(*point(centre, -0.32), gate)
    if rotated:
        return (x - 0.485, y, x + w + 0.13, y + length)
    return (x, y - 0.485, x + length, y + w + 0.13)


def device_row(ytop, fingers, kind, tie, x0):
    """A row of fingers in a tap ring. kind is the transistor type; fingers hold (w, l, nets, rotated)."""
    row = Row()
    height = max(2 * extension(l) + l if rot else w + 0.615 for w, l, _, rot in fingers)
    ybase = ytop - 0.9 - height + (0 if fingers[0][3] else 0.485)
    x = x0 + 1.2
    boxes = []
    for w, l, nets, rot in fingers:
        if rot:
            boxes.append(finger(row, x + 0.485, ybase, w, l, nets, rotated=True))
            x += w + 1.0
        else:
            boxes.append(finger(row, x, ybase, w, l, nets))
            x += 2 * extension(l) + l + 0.45
    left = min(b[0] for b in boxes)
    right = max(b[2] for b in boxes)
    bottom = min(b[1] for b in boxes)
    ceiling = max(b[3] for b in boxes)
    diffs = db.Region(top.shapes(index["diff"])) & db.Region(db.Box(db.DBox(left, bottom, right, ceiling).to_itype(0.001)))
    implant = diffs.bbox().to_dtype(0.001).enlarged(0.125, 0.125)
    box("nsdm" if kind == "n" else "psdm", implant.left, implant.bottom, implant.right, implant.top)
    # ring 0.6 um clear of the fingers, so its implant stays apart from theirs
    ring(row, left - 0.9, bottom - 0.9, right + 0.9, ceiling + 0.9, "p" if kind == "n" else "n", tie)
    return row, bottom - 0.9


# res_high_po_0p35 bars
def resistor_row(ytop, chains, x0):
    """Chains of vertical 0.35 um bars joined head to head in li. An even chain has both ends at the bottom,
    a single bar takes its top end down through the empty place beside it."""
    row = Row()
    pitch = 0.83  # the kit's bar spacing, 0.48 um
    tallest = max(max(bars) for bars, _, _ in chains) + 4.16
    ybase = ytop - 1.5 - tallest
    x = x0 + 1.6
    first = x
    for bars, net_a, net_b in chains:
        for i, l in enumerate(bars):
            bx = x + i * pitch
            head = ybase + 2.08 + l
            box("poly", bx, ybase, bx + 0.35, head + 2.08)
            box("polyres", bx, ybase + 2.08, bx + 0.35, head)
            box("licon", bx + 0.08, ybase + 0.08, bx + 0.27, ybase + 2.08)
            box("licon", bx + 0.08, head, bx + 0.27, head + 2.0)
            box("li", bx, ybase, bx + 0.35, ybase + 2.16)
            box("li", bx, head - 0.08, bx + 0.35, head + 2.08)
            if i + 1 < len(bars) and i % 2 == 0:
                box("li", bx, head - 0.08, bx + pitch + 0.35, head + 2.08)
            elif i + 1 < len(bars):
                box("li", bx, ybase, bx + pitch + 0.35, ybase + 2.16)
        ends = [(x, ybase, net_a), (x + (len(bars) - 1) * pitch, ybase, net_b)]
        if len(bars) == 1:
            head = ybase + 2.08 + bars[0]
            box("li", x, head - 0.08, x + pitch + 0.35, head + 2.08)
            ends[1] = (x + pitch, head, net_b)
        for bx, y, net in ends:
            square("mcon", bx + 0.175, y + 1.0, 0.17)
            row.add(bx + 0.175, y + 1.0, net)
        x += (len(bars) + 1) * pitch
    last = x - pitch + 0.35
    box("npc", first - 0.095, ybase - 0.095, last + 0.095, ybase + tallest + 0.095)
    box("psdm", first - 0.11, ybase - 0.11, last + 0.11, ybase + tallest + 0.11)
    box("rpm", first - 0.46, ybase - 0.2, last + 0.46, ybase + tallest + 0.2)
    ring(row, first - 1.2, ybase - 1.0, last + 1.2, ybase + tallest + 1.0, "p", "vssa")
    return row, ybase - 1.0


# MIM units 30 x 30 um in columns: the bottom row on the PMOS gate, four rows above on the NMOS gate
def capacitor_array(ytop, columns, x0):
    """columns hold (bottom plate net, NMOS gate net, PMOS gate net)."""
    row = Row()
    pitch_x, pitch_y = 33.6, 31.0  # a capm edge keeps 1.34 um from the next column's met3
    ybase = ytop - 1.5 - 5 * pitch_y
    for c, (plate, upper, lower) in enumerate(columns):
        x = x0 + 1.5 + c * pitch_x
        box("met3", x, ybase - 2.0, x + 32.4, ybase + 5 * pitch_y - 0.6)
        for r in range(5):
            y = ybase + r * pitch_y
            box("capm", x + 0.2, y + 0.2, x + 30.2, y + 30.2)
            cuts("via3", x + 10.2, y + 10.2, x + 20.2, y + 20.2, 0.2, 0.4)
        box("met4", x + 0.395, ybase + pitch_y + 0.395, x + 30.005, ybase + 4 * pitch_y + 30.005)
        box("met4", x + 0.395, ybase + 0.395, x + 30.005, ybase + 30.005)
        if upper == lower:  # dummy column, one top plate
            box("met4", x + 0.395, ybase + 29.0, x + 30.005, ybase + pitch_y + 1.0)
        # the NMOS gate leaves past the PMOS unit on a met4 strip beside it
        box("met4", x + 28.0, ybase + pitch_y + 5.0, x + 32.2, ybase + pitch_y + 25.0)
        box("met4", x + 30.8, ybase - 5.4, x + 32.2, ybase + pitch_y + 25.0)
        box("met4", x + 10.0, ybase - 5.4, x + 12.0, ybase + 1.0)
        row.add(x + 5.0, ybase - 1.2, plate, "met3")
        row.add(x + 11.0, ybase - 4.7, lower, "met4")
        row.add(x + 31.5, ybase - 4.7, upper, "met4")
    right = x0 + 1.5 + len(columns) * pitch_x
    ring(row, x0, ybase - 7.0, right + 1.2, ytop, "p", "vssa")
    return row, ybase - 7.0


def via_up(x, y, start):
    """From a terminal at (x, y) on start down to met2."""
    square("met2", x, y, 0.32)
    if start == "met1":
        square("via1", x, y, 0.15)
        square("met1", x, y, 0.32)
    else:
        square("via2", x, y, 0.2)
        square("met3", x, y, 0.6)
        square("met2", x, y, 0.4)
        if start == "met4":
            square("via3", x, y, 0.2)
            square("met4", x, y, 0.6)


def channel(row, ytop, stack, extra=()):
    """Tracks for the row's nets below it (and extra ones), and the row's vertical wires down to them."""
    nets = []
    for net in [t[2] for t in row.terminals] + list(extra):
        if net not in nets:
            nets.append(net)
    tracks = {net: ytop - 0.8 - i * 0.5 for i, net in enumerate(nets)}  # 0.26 um met1, 0.32 um via pads
    xs = sorted(t[0] for t in row.terminals)
    for a, b in zip(xs, xs[1:]):
        assert b - a >= 0.46, f"wires too close at x = {a:.3f}"
    for x, y, net, start in row.terminals:
        via_up(x, y, start)
        box("met2", x - 0.13, tracks[net] - 0.16, x + 0.13, y)
        square("via1", x, tracks[net], 0.15)
        square("met1", x, tracks[net], 0.32)
        square("met2", x, tracks[net], 0.32)
    reach = {net: [x for x, _, name, _ in row.terminals if name == net] for net in nets}
    channels.append((stack, tracks, reach))
    return ytop - 1.6 - (len(nets) - 1) * 0.5


# netlist
SQUARERS = ("xsqp", "xsqn", "xqa", "xqb")
INPUT = {"xsqp": "inp", "xsqn": "inn", "xqa": "cm", "xqb": "cm"}
OUTPUT = {"xsqp": "ia", "xsqn": "ia", "xqa": "ir", "xqb": "ir"}
BIAS = {"xsqp": ("vbn", "vbp"), "xsqn": ("vbn", "vbp"), "xqa": ("bnp", "bpp"), "xqb": ("bnm", "bpm")}
PORTS = "inp inn cm bnp bnm bpp bpm vbn vbp ia ir pre preb pd pdb vdda vssa".split()
# A and B the signal pair, C and D the replica pair: ACBD DBCA keeps every centroid in the middle
ORDER = "xsqp xqa xsqn xqb xqb xsqn xqa xsqp".split()


def n(squarer, net):
    return f"{squarer}_{net}"


# dummies, every terminal on the ring's net
dummy_n = (20, 4, ("vssa",) * 3, False)
dummy_p = (10, 4, ("vdda",) * 3, False)
dummy_m = (5, 20, ("vdda",) * 3, True)

# NMOS inputs, 80/4 as four fingers of 20/4 each
inputs_n = [dummy_n] + [(20, 4, (n(s, "dn"), n(s, "gn"), n(s, "sn")), False) for s in ORDER + ORDER] + [dummy_n]

# PMOS inputs, 20/4 as two fingers of 10/4
inputs_p = [dummy_p] + [(10, 4, (OUTPUT[s], n(s, "gp"), n(s, "sp")), False) for s in ORDER] + [dummy_p]

# PMOS mirrors, 10/20 as two horizontal-gate fingers of 5/20; each squarer's pair shares its centroid
mirror = []
for s in ORDER:
    pair = [(5, 20, (n(s, "dn"), n(s, "dn"), "vdda"), True), (5, 20, (OUTPUT[s], n(s, "dn"), "vdda"), True)]
    mirror += pair if len(mirror) < 8 else pair[::-1]
mirror = [dummy_m] + mirror + [dummy_m]

# power-down and precharge switches
switches_n, switches_p = [], []
for s in SQUARERS:
    switches_n += [(4, 0.5, (n(s, "sn"), "pdb", "vssa"), False), (2, 0.15, (n(s, "qn"), "pre", n(s, "gn")), False),
                   (2, 0.15, (n(s, "qp"), "pre", n(s, "gp")), False), (2, 0.5, (n(s, "qm"), "pre", n(s, "dn")), False)]
    switches_p += [(4, 0.5, (n(s, "sp"), "pd", "vdda"), False), (1, 0.5, (n(s, "dn"), "pdb", "vdda"), False),
                   (2, 0.15, (n(s, "qp"), "preb", n(s, "gp")), False), (2, 0.5, (n(s, "qm"), "preb", n(s, "dn")), False)]

# bias and precharge resistors; the bar lengths of a chain add up to the schematic's l
# Every bar adds the model's head resistance (about 0.9 kOhm), so the short ones stay single bars.
# The replica pair takes a quarter of Rb, so that its gates follow a tap change quickly.
RB_BARS = {"xsqp": ([65] * 2, [65] * 8), "xsqn": ([65] * 2, [65] * 8), "xqa": ([32.5], [65] * 2),
           "xqb": ([32.5], [65] * 2)}
chains = []
for s in SQUARERS:
    biasn, biasp = BIAS[s]
    bars_n, bars_p = RB_BARS[s]
    chains += [(bars_n, biasn, n(s, "gn")), (bars_p, biasp, n(s, "gp")), ([13], biasn, n(s, "qn")),
               ([52], biasp, n(s, "qp")), ([52], "vssa", n(s, "qm"))]

# rows, stack by stack: (kind, transistor type or None, fingers or chains, tie)
STACKS = [
    [("fet", "n", inputs_n, "vssa"), ("fet", "p", inputs_p, "vdda"), ("fet", "p", mirror, "vdda")],
    [("fet", "n", switches_n, "vssa"), ("fet", "p", switches_p, "vdda")],
    [("res", None, chains, "vssa")],
]


def nets_of(spec):
    kind, _, items, tie = spec
    if kind == "res":
        return {tie} | {net for _, a, b in items for net in (a, b)}
    return {tie} | {net for _, _, nets, _ in items for net in nets}


# capacitor array, with the nets that pass between stacks on tracks under it
columns = [("vssa", "vssa", "vssa")]
columns += [(INPUT[s], n(s, "gn"), n(s, "gp")) for s in ORDER]
columns += [("vssa", "vssa", "vssa")]
stack_nets = [set().union(*(nets_of(spec) for spec in stack)) for stack in STACKS]
shared = sorted(net for net in set().union(*stack_nets) if sum(net in nets for nets in stack_nets) > 1)
array, y = capacitor_array(0.0, columns, 0.0)
y = channel(array, y, None, shared)
blocked = [x for x, _, _, _ in array.terminals]

x, stack_top = 0.0, y - 2.0
spine_x = {}  # (stack, net) -> x
upper = channels[0][1]  # the tracks under the array
for number, stack in enumerate(STACKS):
    counts = {}
    for spec in stack:
        for net in nets_of(spec):
            counts[net] = counts.get(net, 0) + 1
    needed = [net for net in sorted(counts) if counts[net] + (net in upper) > 1]
    for net in needed:
        x += 0.5
        while any(abs(x - other) < 0.5 for other in blocked):  # clear of the array's wires into its channel
            x += 0.5
        spine_x[(number, net)] = x
    x += 1.5
    y = stack_top
    right = x
    for kind, fet, items, tie in stack:
        if kind == "res":
            row, y = resistor_row(y, items, x)
        else:
            row, y = device_row(y, items, fet, tie, x)
        y = channel(row, y, number) - 2.0
        right = max(right, row.right)
    x = right + 1.0

# spines, with their ends on the tracks they join
for (number, net), x in spine_x.items():
    levels = []
    for stack, tracks, reach in channels:
        if net in tracks and stack in (None, number):
            levels.append(tracks[net])
            reach[net].append(x)
    box("met2", x - 0.13, min(levels) - 0.16, x + 0.13, max(levels) + 0.16)
    for level in levels:
        square("via1", x, level, 0.15)
        square("met1", x, level, 0.32)
        square("met2", x, level, 0.32)
for _, tracks, reach in channels:
    for net, level in tracks.items():
        box("met1", min(reach[net]) - 0.16, level - 0.13, max(reach[net]) + 0.16, level + 0.13)

# ports, labelled on their first track
for net in PORTS:
    _, tracks, reach = next(channel for channel in channels if net in channel[1])
    top.shapes(index["met1.label"]).insert(db.DText(net, db.DTrans(min(reach[net]), tracks[net])))

bbox = top.dbbox()
box("boundary", bbox.left, bbox.bottom, bbox.right, bbox.top)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"{OUT}: {bbox.width():.1f} x {bbox.height():.1f} um")

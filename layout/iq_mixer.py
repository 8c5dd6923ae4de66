"""I/Q mixer layout from the kit's PCells, written to build/gds/iq_mixer.gds."""

from collections import defaultdict

from draw import LAYERS, Drawing, snap

# Branches in the order of the LO pins, top to bottom, with their IF nodes
BRANCHES = ("ip", "qp", "in", "qn")
IF_NET = {"ip": "ifi_p", "qp": "ifq_p", "in": "ifi_n", "qn": "ifq_n"}
# Common-centroid order of the switch quad's finger pairs, and of the load resistor units
ORDER = BRANCHES + BRANCHES[::-1]

# Sizes (um)
SWITCH_FINGER, MG_FINGER, MG_FINGERS = 5.0, 5.0, 8
RPPD = (1.0, 7.365)    # two in series, contacts included, give the 3.9 kOhm of one 15 um unit
RHIGH = (0.5, 46.0)
CG = 32.0
CIF = 59.0

# Floor plan: Cg at the bottom, the channel, the row of Mg, its gate switches and Rg, the LO tracks,
# the quad and load resistors, the IF tracks, and the 2 x 2 array of IF capacitors on top
ROW = 12.5                    # Mg and its gate switches
LO_TRACKS = (24.2, 22.8, 21.4, 20.0)  # lo_ip to lo_qn, Metal3
QUAD_ROW = 26.0
QUAD_X = 3.0
IF_TRACKS = (33.0, 34.2, 35.4, 36.6)  # Metal4, from the quad side up
BANK_X, BANK_Y = 16.0, 23.2
MID_TRACKS = (22.0, 21.2, 20.4, 19.6)  # between the two units of each load, Metal2
RHIGH_X, RHIGH_Y = 36.0, 15.0
CG_X, CG_Y = 4.0, -32.5       # under Mg, below the channel
ARRAY_X, ARRAY_Y, ARRAY_GAP = 1.0, 50.0, 10.0
VDD_STRAP_X = 86.75

drawing = Drawing("iq_mixer")
layout = drawing.layout
box, label, place, cut, stack = drawing.box, drawing.label, drawing.place, drawing.cut, drawing.stack


# Drawing
def pad(name, x, y, half=0.2):
    box(name, x - half, y - half, x + half, y + half)


def vertical(name, x, y1, y2, half=0.15):
    box(name, x - half, min(y1, y2) - half, x + half, max(y1, y2) + half)


def metal1_boxes(cell):
    """The PCell's Metal1 shapes, lowest first, in its own coordinates."""
    shapes = cell.shapes(layout.layer(*LAYERS["Metal1"]))
    return sorted((shape.dbox for shape in shapes.each()), key=lambda found: (found.bottom, found.left))


# Channel of Metal4 tracks under the Mg row
TRACKS = [("vbn", 0.5), ("fs", 0.5), ("fsb", 0.5), ("enb", 0.5), ("en", 0.5),
          ("vdd", 1.0), ("vss", 1.0)]
track_y, edge = {}, 9.0
for net, width in TRACKS:
    track_y[net] = edge - width / 2
    edge -= width + 0.5
reach = defaultdict(list)


def land(net, x):
    cut("Via3", x, track_y[net])
    reach[net].append(snap(x))


def drop(net, x, y, metal1=False):
    """Metal3 from a Metal2 (or Metal1) point down to the net's track."""
    x, y = snap(x), snap(y)
    if metal1:
        cut("Via1", x, y)
    pad("Metal2", x, y)
    cut("Via2", x, y)
    vertical("Metal3", x, y, track_y[net])
    land(net, x)


# Transistors
class Mos:
    """One PCell row of fingers; its strips and gates are wired by bars."""

    # PCell geometry: source and drain strips at a pitch of l + 0.38, gate i at 0.34 + i pitch
    def __init__(self, kind, finger, length, strips, x, row):
        self.finger, self.length, self.strips, self.x, self.row = finger, length, strips, x, row
        self.pitch = length + 0.38
        fingers = len(strips) - 1
        place(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, row)
        self.right = x + 0.3 + fingers * self.pitch

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i):
        return self.x + 0.34 + self.length / 2 + i * self.pitch

    def bar_y(self, low):
        inset = 0.2 if self.finger < 2 else 0.35
        return self.row + (inset if low else self.finger - inset)

    def via(self, x, y):
        cut("Via1", x, y)
        box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)

    def bar(self, net, low, reach=(), taps=(), half=0.15):
        """Metal2 across the strips of a net, out to the x in reach and down onto the taps."""
        y = self.bar_y(low)
        xs = [self.strip(i) for i, name in enumerate(self.strips) if name == net]
        # The PCell's strips are 0.16 um wide, too narrow to enclose a Via1, so each via gets a Metal1 pad
        for x in xs + list(taps):
            self.via(x, y)
        xs += list(reach) + list(taps)
        box("Metal2", min(xs) - 0.15, y - half, max(xs) + 0.15, y + half)
        return y

    def gates(self, fingers, upper=False):
        """Poly and Metal1 bar over the given fingers, above or below the diffusion; returns its y."""
        sign, base = (1, self.row + self.finger) if upper else (-1, self.row)
        near, far = base + sign * 0.40, base + sign * 0.70
        for i in fingers:
            left = self.gate(i) - self.length / 2
            box("GatPoly", left, base, left + self.length, far)
            place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                  self.gate(i), (near + far) / 2)
        first, last = self.gate(min(fingers)), self.gate(max(fingers))
        overhang = max(self.length / 2, 0.15)
        box("GatPoly", first - overhang, near, last + overhang, far)
        box("Metal1", first - 0.15, near, last + 0.15, far)
        return (near + far) / 2

    def dummy(self, finger, outer):
        """Gate, source and drain of an end finger on one net, which LVS drops."""
        y = self.gates([finger], upper=True)
        x, gate = self.strip(outer), self.gate(finger)
        box("Metal1", x - 0.105, self.row + self.finger - 0.3, x + 0.105, y + 0.15)
        box("Metal1", min(x - 0.105, gate - 0.15), y - 0.15, max(x + 0.105, gate + 0.15), y + 0.15)


def alternate(first, second, fingers):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def tap(kind, x, height):
    """A tap 1 um wide (NBL.a) beside a device; returns its centre x."""
    place(kind, {"w": "1u", "l": f"{height:g}u"}, x, ROW)
    return x + 0.5


def nwell(x1, x2, height):
    box("NWell", x1, ROW - 1.0, x2, ROW + height + 1.0)


# Switch quad: one diffusion of 16 fingers in pairs about their IF strips, sw strips between the
# pairs, a dummy finger at each end
strips = ["sw", "sw"]
for branch in ORDER:
    strips += [branch, "sw"]
strips.append("sw")
quad = Mos("nmos", SWITCH_FINGER, 0.13, strips, QUAD_X, QUAD_ROW)
quad.dummy(0, 0)
quad.dummy(len(strips) - 2, len(strips) - 1)
centre = quad.strip(len(strips) // 2)
assert strips[len(strips) // 2] == "sw"

# sw bar at the low end of the fingers, wider than a plain bar to keep the ends close to the centre
SW_Y = quad.bar("sw", True, half=0.25)

# Gates: each pair joined below the diffusion, then Metal2 down across all four LO tracks, so that every
# strap has the same length and crosses the same wires
lo_reach = []
for pair, branch in enumerate(ORDER):
    y = quad.gates([2 * pair + 1, 2 * pair + 2])
    x = quad.strip(2 * pair + 2)
    cut("Via1", x, y)
    vertical("Metal2", x, y, LO_TRACKS[-1])
    cut("Via2", x, LO_TRACKS[BRANCHES.index(branch)])
    lo_reach.append(x)
for branch, y in zip(BRANCHES, LO_TRACKS):
    box("Metal3", 0.0, y - 0.25, max(lo_reach) + 0.3, y + 0.25)
    label("Metal3", f"lo_{branch}", 0.3, y)

# Drains: Metal3 up from the top of each IF strip across all four IF tracks
if_reach = defaultdict(list)


def if_riser(branch, x, y):
    """Metal3 up from a Metal2 point to its IF track, drawn across all four tracks."""
    pad("Metal2", x, y)
    cut("Via2", x, y)
    vertical("Metal3", x, y, IF_TRACKS[-1])
    cut("Via3", x, IF_TRACKS[BRANCHES.index(branch)])
    if_reach[branch].append(x)


for i, name in enumerate(strips):
    if name in BRANCHES:
        y = quad.bar_y(False)
        quad.via(quad.strip(i), y)
        if_riser(name, quad.strip(i), y)


# g line on Metal5 above the channel, and the x of Cg's strap
G_Y, G_STRAP_X = 11.0, 34.5
g_reach = []


def lift(x, y, metal1=False):
    """Metal3 from a Metal2 (or Metal1) point down to the g line, then up onto it."""
    x, y = snap(x), snap(y)
    if metal1:
        cut("Via1", x, y)
    pad("Metal2", x, y)
    cut("Via2", x, y)
    vertical("Metal3", x, y, G_Y)
    stack(x, G_Y, "Metal3", "Metal5")
    g_reach.append(x)


# Mg and its gate switches
def sized(kind, finger, fingers, nets, x):
    return Mos(kind, finger, 0.13, alternate(*nets, fingers), x, ROW)


MG_X = centre - 0.15 - (MG_FINGERS // 2) * 0.51
left = tap("ptap1", MG_X - 1.6, MG_FINGER)
mg = sized("nmos", MG_FINGER, MG_FINGERS, ("vss", "sw"), MG_X)
right = tap("ptap1", mg.right + 0.6, MG_FINGER)
assert abs(mg.strip(MG_FINGERS // 2) - centre) < 0.003, "Mg must sit under the quad's centre"
y = mg.bar("vss", True, taps=[left, right])
for fraction in (1 / 4, 3 / 4):
    drop("vss", mg.x + fraction * (mg.right - mg.x), y)
drain_y = mg.bar("sw", False)
lift(mg.gate(MG_FINGERS // 2), mg.gates(range(MG_FINGERS)), metal1=True)

# sw strap: Metal5 from the Mg drain bar to the centre of the quad's sw bar. It crosses the middle pair's
# gate straps, and is drawn on Metal5 to stay three levels above them, because a gate-to-sw overlap on one
# LO phase alone would load that phase.
for y in (drain_y, SW_Y):
    stack(centre, y, "Metal2", "Metal5")
box("Metal5", centre - 1.0, drain_y - 0.35, centre + 1.0, SW_Y + 0.35)

SWITCHES = [
    ("xcgg", "nmos", 1.0, 1, ("g", "vss"), "enb"),
    ("xsgn", "nmos", 4.0, 2, ("g", "vbn"), "fs"),
    ("xsgp", "pmos", 4.0, 2, ("g", "vbn"), "fsb"),
]


def switch(kind, finger, fingers, nets, gate_net, x):
    # g takes the inner strips of an even device, so that it carries one drain less
    outer = nets[::-1] if fingers % 2 == 0 else nets
    device = sized(kind, finger, fingers, outer, x)
    device.bar(nets[0], True, reach=[x - 0.75])
    lift(x - 0.75, device.bar_y(True))
    device.bar(nets[1], False, reach=[device.right + 0.75])
    drop(nets[1], device.right + 0.75, device.bar_y(False))
    drop(gate_net, device.gate(fingers // 2), device.gates(range(fingers)), metal1=True)
    return device.right


def supply_tap(kind, x, net):
    centre_x = tap(kind, x, 5)
    cut("Via1", centre_x, ROW + 2.5)
    drop(net, centre_x, ROW + 2.5)


def switches(x):
    """Place the gate switches from x on, NMOS beside a substrate tap, PMOS in its own well; returns the right edge."""
    for kind, well, supply in (("nmos", "ptap1", "vss"), ("pmos", "ntap1", "vdd")):
        start = x
        supply_tap(well, x, supply)
        x += 3.0
        for _, device_kind, finger, fingers, nets, gate_net in SWITCHES:
            if device_kind == kind:
                x = switch(kind, finger, fingers, nets, gate_net, x) + 2.5
        supply_tap(well, x - 1.0, supply)
        if kind == "pmos":
            nwell(start - 0.5, x + 0.5, 5)
        x += 3.0
    return x - 3.0


switch_end = switches(right + 2.0)
assert switch_end < RHIGH_X - 1.0, "the gate switches reach the Rg drop"


# Rg past the gate switches, its g end first
def resistor(x, y):
    """An rhigh from x to the right, centred on y; returns its terminals' centres."""
    length = RHIGH[1]
    place("rhigh", {"w": f"{RHIGH[0]:g}u", "l": f"{length:g}u"}, x + length + 0.28, y - 0.25, 90)
    return x, x + length + 0.56


g_end, vbn_end = resistor(RHIGH_X, RHIGH_Y)
lift(g_end, RHIGH_Y, metal1=True)
drop("vbn", vbn_end, RHIGH_Y, metal1=True)


# IF load resistors: each load in two series units, the units in the order ABCD DCBA. The first unit of a
# load runs from its IF node at the top to its mid node at the bottom, the second from the mid node back
# up to vdd. Every mid track spans the whole bank, and every riser crosses all four tracks.
def load_unit(x):
    """One rppd unit from x on; returns its terminals' centre x and the y of its low and high contacts."""
    cell = place("rppd", {"w": f"{RPPD[0]:g}u", "l": f"{RPPD[1]:g}u"}, x, BANK_Y)
    low, high = metal1_boxes(cell)[0], metal1_boxes(cell)[-1]
    return x + low.center().x, BANK_Y + low.center().y, BANK_Y + high.center().y


units = [(branch, *load_unit(BANK_X + 2.0 * position)) for position, branch in enumerate(ORDER)]

mid_reach = []
for position, (branch, x, low_y, high_y) in enumerate(units):
    cut("Via1", x, low_y)
    pad("Metal2", x, low_y)
    cut("Via2", x, low_y)
    vertical("Metal3", x, low_y, MID_TRACKS[-1])
    cut("Via2", x, MID_TRACKS[BRANCHES.index(branch)])
    mid_reach.append(x)
    cut("Via1", x, high_y)
    if position < len(BRANCHES):
        if_riser(branch, x, high_y)
for y in MID_TRACKS:
    box("Metal2", min(mid_reach) - 0.3, y - 0.15, max(mid_reach) + 0.3, y + 0.15)

# A dummy unit at each end, shorted on vdd, so that every unit has the same neighbours
VDD_STACK_Y = IF_TRACKS[-1] + 3.0


def vdd_rise(x, y):
    """Metal3 from a Metal2 point up through the IF tracks to the capacitors' Metal5."""
    cut("Via2", x, y)
    vertical("Metal3", x, y, VDD_STACK_Y)
    stack(x, VDD_STACK_Y, "Metal3", "Metal5")
    box("Metal5", x - 0.75, VDD_STACK_Y - 0.5, x + 0.75, ARRAY_Y)


dummies = []
for x in (BANK_X - 2.0, BANK_X + 2.0 * len(ORDER)):
    centre_x, low_y, high_y = load_unit(x)
    for y in (low_y, high_y):
        cut("Via1", centre_x, y)
    box("Metal2", centre_x - 0.2, low_y - 0.2, centre_x + 0.2, high_y + 0.2)
    dummies.append(centre_x)
vdd_rise(dummies[0], high_y)

# vdd ends of the second units and the right dummy: one Metal2 bar, then up to the capacitors' Metal5
tops = [unit[1] for unit in units[len(BRANCHES):]] + dummies[1:]
vdd_x = max(tops) + 1.5
box("Metal2", min(tops) - 0.2, high_y - 0.2, vdd_x + 0.2, high_y + 0.2)
vdd_rise(vdd_x, high_y)


# Capacitors
def cmim(side, x, y):
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


# IF capacitors: a 2 x 2 array, I and Q on the diagonals, bottom plates on one Metal5 sheet (vdd).
# Each top plate leaves by a TopMetal1 tab into the middle column, where its stack takes it down to
# Metal3 and a line runs to the IF tracks. The upper plates' lines run outside the lower plates' stacks.
GRID = {"ip": (0, 1), "qp": (1, 1), "qn": (0, 0), "in": (1, 0)}
OFFSET = {1: 3.2, 0: 2.0}       # from the middle, for the upper and the lower row
mid_x = ARRAY_X + CIF + ARRAY_GAP / 2
mid_y = ARRAY_Y + CIF + ARRAY_GAP / 2
for branch, (column, row) in GRID.items():
    x = ARRAY_X + column * (CIF + ARRAY_GAP)
    y = ARRAY_Y + row * (CIF + ARRAY_GAP)
    cmim(CIF, x, y)
    side = 1 if column else -1
    line_x = mid_x + side * OFFSET[row]
    tab_y = y + 3.0 if row else y + CIF - 3.0
    inner = x + 3.0 if column else x + CIF - 3.0
    box("TopMetal1", inner, tab_y - 1.05, line_x - side * 1.05, tab_y + 1.05)
    stack(line_x, tab_y, "Metal3", "TopMetal1")
    vertical("Metal3", line_x, tab_y, IF_TRACKS[0])
    cut("Via3", line_x, IF_TRACKS[BRANCHES.index(branch)])
    if_reach[branch].append(line_x)

# vdd sheet: both columns, joined across the middle between the two pairs of stacks
array_right = ARRAY_X + 2 * CIF + ARRAY_GAP
array_top = ARRAY_Y + 2 * CIF + ARRAY_GAP
box("Metal5", ARRAY_X - 0.6, ARRAY_Y - 0.6, mid_x - 4.4, array_top + 0.6)
box("Metal5", mid_x + 4.4, ARRAY_Y - 0.6, array_right + 0.6, array_top + 0.6)
box("Metal5", mid_x - 4.5, mid_y - 4.4, mid_x + 4.5, mid_y + 4.4)

# vdd strap from the sheet down to the channel
box("Metal5", VDD_STRAP_X - 0.75, track_y["vdd"] - 0.5, VDD_STRAP_X + 0.75, ARRAY_Y)
for dx in (-0.3, 0.3):
    cut("Via4", VDD_STRAP_X + dx, track_y["vdd"])
reach["vdd"].append(VDD_STRAP_X + 0.6)

# IF tracks, each from the quad to the array's lines, labelled at the right
assert all(len(points) == 4 for points in if_reach.values()), "every IF node has two drains, a resistor and a capacitor"
if_start = QUAD_X - 0.5
if_end = mid_x + max(OFFSET.values()) + 0.5
for branch, y in zip(BRANCHES, IF_TRACKS):
    box("Metal4", if_start, y - 0.3, if_end, y + 0.3)
    label("Metal4", IF_NET[branch], if_end - 0.3, y)

# g line
assert min(g_reach) < G_STRAP_X < max(g_reach), "Cg's strap lands on the g line"
box("Metal5", min(g_reach) - 0.35, G_Y - 0.31, max(g_reach) + 0.35, G_Y + 0.31)

# Cg: top plate strap straight up across the channel on TopMetal1, bottom plate tab down to pin a.
# Cg sits under Mg to keep g short. Behind Cg, g and a are one node at 403 MHz, and every fF on
# either loads the stack output.
cmim(CG, CG_X, CG_Y)
box("TopMetal1", G_STRAP_X - 1.05, CG_Y + CG - 3.0, G_STRAP_X + 1.05, G_Y + 1.05)
stack(G_STRAP_X, G_Y, "Metal5", "TopMetal1")
pin_x = CG_X + CG / 2
box("Metal5", pin_x - 1.0, CG_Y - 1.6, pin_x + 1.0, CG_Y)
label("Metal5", "a", pin_x, CG_Y - 1.3)

# Tracks, ports out to the left edge
PORTS = ("vbn", "fs", "fsb", "en", "enb", "vdd", "vss")
for net, width in TRACKS:
    x1, x2 = min(reach[net], default=0.0) - 0.3, max(reach[net], default=3.0) + 0.3
    if net in PORTS:
        x1 = 0.0
        label("Metal4", net, 0.3, track_y[net])
    box("Metal4", x1, track_y[net] - width / 2, x2, track_y[net] + width / 2)

drawing.write()

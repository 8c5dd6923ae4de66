"""LNA core layout from the kit's PCells, written to build/gds/lna_core.gds."""

from collections import defaultdict

from draw import Drawing, snap

# Transistors of the core netlist: w (um), l (um), fingers
SIZES = {
    "mn": (120, 0.13, 24),
    "mp": (280, 0.13, 56),
    "mf": (12, 0.13, 3),
    "mfb": (12, 0.13, 3),
    "mfs": (45, 1.0, 9),
    "mfsb": (45, 1.0, 9),
    "sn1": (15, 0.13, 3),
    "sn2": (15, 0.13, 3),
    "sp1": (20, 0.13, 4),
    "sp2": (20, 0.13, 4),
    "sf1": (5, 0.13, 1),
    "sf2": (5, 0.13, 1),
    "ss1": (5, 0.13, 1),
    "ss2": (5, 0.13, 1),
    "sfsb1": (2, 0.13, 1),
    "sfsb2": (2, 0.13, 1),
    "sfb1": (2, 0.13, 1),
    "sfb2": (2, 0.13, 1),
    "ofsb": (1, 0.13, 1),
    "ofb": (1, 0.13, 1),
    "cgn": (1, 0.13, 1),
    "cgp": (1, 0.13, 1),
    "cx": (1, 0.13, 1),
    "cgfs": (1, 0.13, 1),
    "cd": (1, 0.13, 1),
}

# Capacitor units (side, um) and resistors (w, l in um)
CIN, CN, CP, CF, CFS = 64.5, 58.0, 71.0, 32.0, 37.0
RHIGH = (0.5, 46.0)
RPPD = (2.0, 0.6)

# Floor plan: a channel of Metal4 tracks at the bottom, one row of devices, resistors, then the capacitors
ROW = 23.0          # lower edge of every transistor's diffusion
LINES = (31.0, 32.6, 34.2)  # resistor rows
RISE_Y = 34.2       # stacks from the capacitor plates down to Metal3
CAP_BOTTOM = 36.5   # lower edge of the capacitors' Metal5
CAP_Y = CAP_BOTTOM + 0.6
SHEET_X = 2 * CIN + 3.8  # input node's Metal5, under Cp and Cn
CP_X = SHEET_X + 6.9
CN_X = CP_X + CP + 2
CF_X = CN_X + CN + 2.4

drawing = Drawing("lna_core")
box, label, place, cut, stack = drawing.box, drawing.label, drawing.place, drawing.cut, drawing.stack


# Drawing
def pad(x, y):
    box("Metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def riser(x, y1, y2):
    box("Metal3", x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


# Channel
# The tracks run side by side for up to 300 um. vdd parts the input side's gates (gn, gp) from the
# quiet bias lines, and the Mf gate runs last, beside out, which carries nearly the same signal.
TRACKS = [("gp", 0.5), ("gn", 0.5), ("vdd", 1.0), ("gfs", 0.5), ("vbp", 0.5), ("gfsb", 0.5),
          ("vbn", 0.5), ("gfb", 0.5), ("fs", 0.5), ("fsb", 0.5), ("en", 0.5), ("enb", 0.5),
          ("vbf", 0.5), ("vss", 1.0), ("out", 0.5), ("gf", 0.5)]
track_y, edge = {}, 20.0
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
    pad(x, y)
    cut("Via2", x, y)
    riser(x, y, track_y[net])
    land(net, x)


def plate_drop(net, x, plate_layer="TopMetal1", y=CAP_BOTTOM + 2.0):
    """From a capacitor plate down to the net's track, the plate drawn out to RISE_Y."""
    # The cmim PCell draws its top plate up to 0.25 um inside the MIM, so a tab must overlap it
    # well inside the MIM; one that stops at the MIM edge stands beside it and breaks MIM.e.
    half = 1.05 if plate_layer == "TopMetal1" else 0.6
    box(plate_layer, x - half, RISE_Y - half, x + half, y)
    stack(x, RISE_Y, "Metal3", plate_layer)
    riser(x, RISE_Y, track_y[net])
    land(net, x)


def x_stack(x, y):
    """Metal2 up to the input node's Metal5, which has no track."""
    stack(x, y, "Metal2", "Metal5")
    box("Metal5", x - 0.75, y - 0.35, x + 0.75, CAP_BOTTOM + 0.1)


def join(net, x, y):
    if net == "x":
        x_stack(x, y)
    else:
        drop(net, x, y)


# Transistors
class Mos:
    """One PCell row of fingers; its strips and gates are wired by bars."""

    # PCell geometry: source and drain strips at a pitch of l + 0.38, gate i at 0.34 + i pitch
    def __init__(self, kind, finger, length, strips, x):
        self.finger, self.length, self.strips, self.x = finger, length, strips, x
        self.pitch = length + 0.38
        fingers = len(strips) - 1
        place(kind, {"w": f"{finger * fingers:g}u", "l": f"{length:g}u", "ng": fingers}, x, ROW)
        self.right = x + 0.3 + fingers * self.pitch

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i):
        return self.x + 0.34 + self.length / 2 + i * self.pitch

    def bar_y(self, low):
        inset = 0.2 if self.finger < 2 else 0.35
        return ROW + (inset if low else self.finger - inset)

    def bar(self, net, low, reach=(), taps=()):
        """Metal2 across the strips of a net, out to the x in reach and down onto the taps."""
        y = self.bar_y(low)
        xs = [self.strip(i) for i, name in enumerate(self.strips) if name == net]
        # The PCell's strips are 0.16 um wide, too narrow to enclose a Via1, so each via gets a
        # Metal1 pad. Widening the whole strip instead adds 7 fF between drain and source on Mp and Mn.
        for x in xs + list(taps):
            cut("Via1", x, y)
            box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        xs += list(reach) + list(taps)
        box("Metal2", min(xs) - 0.15, y - 0.15, max(xs) + 0.15, y + 0.15)
        return y

    def gates(self, fingers, upper=False):
        """Poly and Metal1 bar over the given fingers, above or below the diffusion; returns its y."""
        sign, base = (1, ROW + self.finger) if upper else (-1, ROW)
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
        box("Metal1", x - 0.105, ROW + self.finger - 0.3, x + 0.105, y + 0.15)
        box("Metal1", min(x - 0.105, gate - 0.15), y - 0.15, max(x + 0.105, gate + 0.15), y + 0.15)


def alternate(first, second, fingers):
    return [first if i % 2 == 0 else second for i in range(fingers + 1)]


def sized(name, kind, nets, x):
    width, length, fingers = SIZES[name]
    return Mos(kind, width / fingers, length, alternate(*nets, fingers), x)


def tap(kind, x, height):
    """A tap 1 um wide (NBL.a) beside a device; returns its centre x."""
    place(kind, {"w": "1u", "l": f"{height:g}u"}, x, ROW)
    return x + 0.5


def nwell(x1, x2, height):
    box("NWell", x1, ROW - 1.0, x2, ROW + height + 1.0)


# Switches: NMOS halves beside their substrate taps, PMOS halves in one well
SWITCHES = [
    ("cgn", "nmos", ("gn", "vss"), "enb"),
    ("sn1", "nmos", ("gn", "vbn"), "fs"),
    ("ss1", "nmos", ("gfs", "vbp"), "fs"),
    ("sfb1", "nmos", ("gfb", "vbf"), "fs"),
    ("sfsb1", "nmos", ("gfsb", "vbp"), "fs"),
    ("sn2", "pmos", ("gn", "vbn"), "fsb"),
    ("ss2", "pmos", ("gfs", "vbp"), "fsb"),
    ("sfb2", "pmos", ("gfb", "vbf"), "fsb"),
    ("sfsb2", "pmos", ("gfsb", "vbp"), "fsb"),
    ("ofb", "pmos", ("gfb", "vdd"), "fs"),
    ("ofsb", "pmos", ("gfsb", "vdd"), "fs"),
    ("cgp", "pmos", ("gp", "vdd"), "en"),
    ("cgfs", "pmos", ("gfs", "vdd"), "en"),
]
# The Mf gate switch and Rf sit beside Mf, because any wiring on the Mf gate divides the signal that
# the 1.5 pF Cf brings over from the stack output. The input node's clamp joins them, under its Metal5.
GF_SWITCHES = [
    ("cx", "nmos", ("x", "vss"), "enb"),
    ("sf1", "nmos", ("gf", "vbf"), "fs"),
    ("sf2", "pmos", ("gf", "vbf"), "fsb"),
]


def switch(name, kind, nets, gate_net, x):
    device = sized(name, kind, nets, x)
    device.bar(nets[0], True, reach=[x - 0.75])
    join(nets[0], x - 0.75, device.bar_y(True))
    device.bar(nets[1], False, reach=[device.right + 0.75])
    join(nets[1], device.right + 0.75, device.bar_y(False))
    fingers = len(device.strips) - 1
    drop(gate_net, device.gate(fingers // 2), device.gates(range(fingers)), metal1=True)
    return device.right


def supply_tap(kind, x, net):
    centre = tap(kind, x, 5)
    cut("Via1", centre, ROW + 2.5)
    drop(net, centre, ROW + 2.5)


def switches(group, x):
    """Place a group from x on; returns its right edge."""
    for kind, well, supply in (("nmos", "ptap1", "vss"), ("pmos", "ntap1", "vdd")):
        start = x
        supply_tap(well, x, supply)
        x += 3.0
        for name, device_kind, nets, gate_net in group:
            if device_kind == kind:
                x = switch(name, kind, nets, gate_net, x) + 2.5
        supply_tap(well, x - 1.0, supply)
        if kind == "pmos":
            nwell(start - 0.5, x + 0.5, 5)
        x += 3.0
    return x - 3.0


switch_end = switches(SWITCHES, 3.0)


# Feedback legs and their fs copies: one diffusion each, copies spread among the originals
def spread(count_a, count_b):
    """A mirror-symmetric finger order, a and b each spread evenly; odd counts meet in the middle."""
    middle = ["a"] * (count_a % 2) + ["b"] * (count_b % 2)
    half_a, half_b = count_a // 2, count_b // 2
    half = ["b"] * (half_a + half_b)
    for k in range(half_a):
        half[round((k + 0.5) * (half_a + half_b) / half_a - 0.5)] = "a"
    return half + middle + half[::-1]


def pair(original, copy, nets, well_net, gate_nets, x):
    """nets: source, drain; gate_nets: the original's (above), the copy's (below). Returns the right edge."""
    width, length, count_a = SIZES[original]
    width_b, length_b, count_b = SIZES[copy]
    finger = width / count_a
    assert (length, finger) == (length_b, width_b / count_b), f"{original} and {copy} need equal fingers"
    order = spread(count_a, count_b)
    strips = [nets[0]] + alternate(*nets, len(order))
    strips.append(strips[-1])

    taps = [tap("ntap1", x, finger)]
    device = Mos("pmos", finger, length, strips, x + 1.6)
    taps.append(tap("ntap1", device.right + 0.6, finger))
    nwell(x - 0.5, device.right + 2.1, finger)
    device.dummy(0, 0)
    device.dummy(len(strips) - 2, len(strips) - 1)

    originals = [i + 1 for i, name in enumerate(order) if name == "a"]
    copies = [i + 1 for i, name in enumerate(order) if name == "b"]
    upper, lower = device.gate(originals[0]), device.gate(copies[-1])
    drop(gate_nets[0], upper, device.gates(originals, upper=True), metal1=True)
    drop(gate_nets[1], lower, device.gates(copies), metal1=True)

    supply = nets[0] if nets[1] == "x" else nets[1]
    middle = snap((upper + lower) / 2)
    y = device.bar(supply, True, reach=[middle], taps=taps if well_net == supply else [])
    drop(supply, middle, y)
    y = device.bar("x", False, reach=taps, taps=taps if well_net == "x" else [])
    for centre in taps:
        x_stack(centre, y)
    return device.right + 1.6


x = pair("mfs", "mfsb", ("vdd", "x"), "vdd", ("gfs", "gfsb"), SHEET_X + 1.2) + 3.0
x = pair("mf", "mfb", ("x", "vss"), "x", ("gf", "gfb"), x) + 1.5

# Rf from the left of the legs to just past Mf, and the Mf gate switch after it
RF_X = SHEET_X - 0.8
rf_end = RF_X + RHIGH[1] + 0.56
assert x < rf_end - 0.5, "Rf must end past the feedback legs"
x = switches(GF_SWITCHES, rf_end + 1.5)


# Driver stack: one Metal2 bar over every drain of Mp, Mn and the Mp gate switch
GP_X = CN_X - 7.7
D_END = CF_X + 5.4  # Ro's stack-side terminal
assert x < GP_X - 1.0, "the Mf gate switch runs into the driver stack"
plate_drop("gp", GP_X)

sp2 = sized("sp2", "pmos", ("gp", "d"), GP_X + 2.0)
y = sp2.bar("gp", True, reach=[GP_X])
cut("Via2", GP_X, y)
pad(GP_X, y)
D_Y = sp2.bar("d", False, reach=[D_END])
drop("fsb", sp2.gate(2), sp2.gates(range(4)), metal1=True)

# The stack output's power-down clamp sits in Mp's well, its drain reaching up to the drain bar
left = tap("ntap1", sp2.right + 0.6, sp2.finger)
cd = sized("cd", "pmos", ("vdd", "d"), sp2.right + 2.2)
box("Metal1", cd.strip(1) - 0.105, ROW + 0.5, cd.strip(1) + 0.105, D_Y + 0.145)
cut("Via1", cd.strip(1), D_Y)
drop("en", cd.gate(0), cd.gates([0]), metal1=True)
mp = sized("mp", "pmos", ("vdd", "d"), cd.right + 1.5)
right = tap("ntap1", mp.right + 0.6, mp.finger)
nwell(sp2.x - 0.9, mp.right + 2.1, mp.finger)
y = mp.bar("vdd", True, taps=[left, cd.strip(0), right])
for fraction in (1 / 6, 1 / 2, 5 / 6):
    drop("vdd", mp.x + fraction * (mp.right - mp.x), y)
mp.bar("d", False)
fingers = len(mp.strips) - 1
y = mp.gates(range(fingers))
for fraction in (1 / 3, 2 / 3):
    drop("gp", mp.gate(round(fraction * fingers)), y, metal1=True)

left = tap("ptap1", mp.right + 3.6, mp.finger)
mn = sized("mn", "nmos", ("vss", "d"), mp.right + 5.2)
right = tap("ptap1", mn.right + 0.6, mn.finger)
y = mn.bar("vss", True, taps=[left, right])
for fraction in (1 / 4, 3 / 4):
    drop("vss", mn.x + fraction * (mn.right - mn.x), y)
mn.bar("d", False)
fingers = len(mn.strips) - 1
drop("gn", mn.gate(fingers // 2), mn.gates(range(fingers)), metal1=True)

sp1 = sized("sp1", "nmos", ("gp", "d"), mn.right + 2.2)
y = sp1.bar("gp", True, reach=[sp1.right + 0.75])
drop("gp", sp1.right + 0.75, y)
sp1.bar("d", False)
drop("fs", sp1.gate(2), sp1.gates(range(4)), metal1=True)
GN_X = sp1.right + 3.0
assert GN_X + 1.6 < CN_X + CN, "the Mn gate drop must leave from under Cn"
plate_drop("gn", GN_X)

# Cf bottom plate and Ro at the end of the drain bar
assert CF_X - 0.6 < D_END - 3.25, "the Cf stack must land under Cf"
stack(D_END - 2.5, D_Y, "Metal2", "Metal5")
box("Metal5", D_END - 3.25, D_Y - 0.35, D_END - 1.75, CAP_BOTTOM + 0.1)
place("rppd", {"w": f"{RPPD[0]:g}u", "l": f"{RPPD[1]:g}u"}, D_END + 0.88, D_Y - 1.45, 90)
cut("Via1", D_END, D_Y)
cut("Via1", D_END + 1.16, D_Y - 1.05)
drop("out", D_END + 1.16, D_Y - 1.05)


# Resistors, along x above the devices
def resistor(x, y):
    """An rhigh from x to the right, centred on y; returns its terminals' centres."""
    length = RHIGH[1]
    place("rhigh", {"w": f"{RHIGH[0]:g}u", "l": f"{length:g}u"}, x + length + 0.28, y - 0.25, 90)
    return x, x + length + 0.56


left, right = resistor(17.5, LINES[0])
assert switch_end < right - 1.0, "the switch group reaches the Rin drop"
stack(left - 0.8, LINES[0], "Metal1", "Metal5")
box("Metal1", left - 0.8, LINES[0] - 0.13, left, LINES[0] + 0.13)
box("Metal5", left - 1.55, LINES[0] - 0.35, left - 0.05, CAP_BOTTOM + 0.1)
drop("vss", right, LINES[0], metal1=True)

for start, line, nets in ((67.0, LINES[0], ("gn", "vbn")), (68.5, LINES[1], ("gfs", "vbp")),
                          (RF_X, LINES[0], ("vbf", "gf"))):
    for end, net in zip(resistor(start, line), nets):
        drop(net, end, line, metal1=True)

# Rp from the Mp gate drop to the drain bar over Mn
left, right = resistor(GP_X, LINES[0])
assert mn.x < right < mn.right, "Rp must land on the drain bar over Mn"
for end in (left, right):
    cut("Via1", end, LINES[0])
    cut("Via2", end, LINES[0])
    pad(end, LINES[0])
riser(right, LINES[0], D_Y)
cut("Via2", right, D_Y)


# Capacitors
def cmim(side, x, y):
    place("cmim", {"w": f"{side:g}u", "l": f"{side:g}u"}, x, y)


# Cin: four units on one Metal5 plate (the pin), their top plates joined by a TopMetal1 cross
for i in range(2):
    for j in range(2):
        cmim(CIN, 0.6 + i * (CIN + 2), CAP_Y + j * (CIN + 2))
box("Metal5", 0, CAP_BOTTOM, 2 * CIN + 3.2, CAP_BOTTOM + 2 * CIN + 3.2)
box("TopMetal1", CIN - 0.4, CAP_Y + 10, CIN + 3.6, CAP_Y + 2 * CIN - 8)
box("TopMetal1", 10, CAP_Y + CIN - 1, 2 * CIN - 8, CAP_Y + CIN + 3)
label("Metal5", "in", 1.0, CAP_BOTTOM + 1.0)

# input node: the Cin top plates reach the Metal5 under Cp and Cn through TopVia1 beside them
for y in (CAP_Y + CIN / 2, CAP_Y + 1.5 * CIN + 2):
    box("TopMetal1", 2 * CIN - 10, y - 3, CP_X - 1.7, y + 3)
    for i in range(4):
        for j in range(6):
            cut("TopVia1", SHEET_X + 0.6 + i * 0.84, y - 2.1 + j * 0.84, 0.42)
box("Metal5", SHEET_X, CAP_BOTTOM, CN_X - 1.0, CAP_Y + 2 * CP + 2.6)
box("Metal5", CN_X - 1.0, CAP_BOTTOM, CN_X + CN + 0.6, CAP_Y + 2 * CN + 2.6)

# Cp and Cn: two units each, stacked
for j in range(2):
    cmim(CP, CP_X, CAP_Y + j * (CP + 2))
    cmim(CN, CN_X, CAP_Y + j * (CN + 2))
box("TopMetal1", CP_X + CP / 2 - 5, CAP_Y + CP - 1, CP_X + CP / 2 + 5, CAP_Y + CP + 3)
box("TopMetal1", CN_X + CN / 2 - 5, CAP_Y + CN - 1, CN_X + CN / 2 + 5, CAP_Y + CN + 3)

# Cf over the drain bar's end, Cfs above it, their drops beside Cf
CFS_Y = CAP_Y + CF + 2.4
cmim(CF, CF_X, CAP_Y)
cmim(CFS, CF_X, CFS_Y)
plate_drop("gf", CF_X + CF - 5)
plate_drop("vdd", CF_X + CF + 1.8, "Metal5", CFS_Y)
plate_drop("gfs", CF_X + CFS - 0.95, y=CFS_Y + 1.4)
right_edge = CF_X + CFS + 0.6

# Tracks, ports out to the cell's sides
PORTS = ("vbn", "vbp", "vbf", "fs", "fsb", "en", "enb", "vdd", "vss")
for net, width in TRACKS:
    x1, x2 = min(reach[net]) - 0.3, max(reach[net]) + 0.3
    if net in PORTS:
        x1 = 0.0
        label("Metal4", net, 0.3, track_y[net])
    if net == "out":
        x2 = right_edge
        label("Metal4", net, right_edge - 0.3, track_y[net])
    box("Metal4", x1, track_y[net] - width / 2, x2, track_y[net] + width / 2)

drawing.write()

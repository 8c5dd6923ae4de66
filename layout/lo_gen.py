"""LO path layout from the kit's PCells, written to build/gds/lo_gen.gds.

Four slices in output order from the top, lo_ip, lo_qp, lo_in and lo_qn, each a phase gate, a
latch half and a switch driver, their outputs at the right edge where the mixer's switch gates
face them. Neighbouring slices are mirrored so that they share a supply rail. The latch halves
sit in the slices, each in the slice of the phase that sets it, not in a block between them:
a latch node then runs from its own slice to the two that read it on one short spine, where a
block between the slices would lengthen every phase net instead. The two slices with the
en-reset halves (lo_ip, lo_qn) are alike, and so are the other two, with the phase gates and
drivers the same in all four. lo2_p and lo2_n run as a pair on spines left of the slices, and
every phase gate reaches its clock over a stub of the same length. The driver rail's 4 pF is two
units, one above and one below the slices, joined by a TopMetal1 strap over the driver column,
and the header sits between the top slice and the upper unit.

Every latch and phase node switches once an LO period, and its wiring is charged from vddlo, so
lanes, spines and stubs are 0.2 um wide and the slices are as short as the 3 um NMOS and 2.5 um
PMOS fingers allow (doc/failures.md, the LO path's drawn power).
"""

from collections import defaultdict

import klayout.db as db

from draw import Canvas, Drawing, snap

GAP = 2.2           # between one device's diffusion and the next
TIGHT = 1.6         # the same where the right net has no riser
WIRE = 0.3          # the Metal4 stubs from the spines into the slices, and the header's enb lane
THIN = 0.2          # signal lanes, spines, stubs and bars: each switched fF costs 0.7 uW at tt
SUPPLY = 0.8
CAP_SIDE = 36.485   # two 2 pF units, one above and one below the slices

drawing = Drawing("lo_gen")
layout = drawing.layout


class Sheet(Canvas):
    """A cell of the LO path, with its small pads and thin wires."""

    def pad(self, name, x, y, half=0.2):
        self.box(name, x - half, y - half, x + half, y + half)

    def wire(self, name, x, y1, y2):
        self.box(name, x - THIN / 2, min(y1, y2) - 0.15, x + THIN / 2, max(y1, y2) + 0.15)


class Mos:
    """One PCell row of fingers with its diffusion from base up, the gates joined above or below it."""

    # PCell geometry: source and drain strips at a pitch of l + 0.38, gate i at 0.34 + i pitch
    def __init__(self, canvas, kind, width, fingers, x, base, upper, length=0.13):
        self.canvas, self.finger, self.length, self.x, self.base = canvas, width / fingers, length, x, base
        self.fingers, self.upper = fingers, upper
        self.pitch = length + 0.38
        canvas.place(kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": fingers}, x, base)
        self.right = x + 0.3 + fingers * self.pitch

    def strip(self, i):
        return self.x + 0.15 + i * self.pitch

    def gate(self, i):
        return self.x + 0.34 + self.length / 2 + i * self.pitch

    def bar(self, strips, near_gate, reach):
        """Metal2 across the given strips and out to reach; returns its y."""
        inset = 0.2 if self.finger < 2 else 0.35
        high = near_gate == self.upper
        y = self.base + (self.finger - inset if high else inset)
        xs = [self.strip(i) for i in strips]
        # The PCell's strips are 0.16 um wide, too narrow to enclose a Via1, so each via gets a Metal1 pad
        for x in xs:
            self.canvas.cut("Via1", x, y)
            self.canvas.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        xs.append(reach)
        self.canvas.box("Metal2", min(xs) - 0.15, y - THIN / 2, max(xs) + 0.15, y + THIN / 2)
        return y

    def strap(self, strip, reach):
        """Metal1 from one strip of a narrow finger out to reach; returns its y."""
        # A 0.5 um finger leaves no room for two Metal2 bars at different heights
        y = self.base + self.finger / 2
        x = self.strip(strip)
        self.canvas.box("Metal1", min(x - 0.08, reach - 0.15), y - 0.145, max(x + 0.08, reach + 0.15), y + 0.145)
        return y

    def gates(self):
        """Poly and Metal1 bar over every finger, on the channel side; returns its y."""
        canvas = self.canvas
        if self.upper:
            edge, sign = self.base + self.finger, 1
        else:
            edge, sign = self.base, -1
        near, far = edge + sign * 0.40, edge + sign * 0.70
        for i in range(self.fingers):
            left = self.gate(i) - self.length / 2
            canvas.box("GatPoly", left, edge, left + self.length, far)
            canvas.place("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                         self.gate(i), (near + far) / 2)
        first, last = self.gate(0), self.gate(self.fingers - 1)
        overhang = max(self.length / 2, 0.15)
        canvas.box("GatPoly", first - overhang, near, last + overhang, far)
        canvas.box("Metal1", first - 0.15, near, last + 0.15, far)
        return (near + far) / 2


# LO slice
# One slice holds a phase gate, the latch half that its pulse sets and the switch driver, as a
# double row: NMOS below a channel of Metal4 lanes, PMOS above it, the supply rails outside. NMOS
# terminals rise to the lanes on Metal3 and PMOS terminals drop to them on Metal5, so the two
# rows' risers never meet. Nets: phase (the pulse), node (the latch half's output), data (the
# phase gate's latch input), cross (the other half's output), reset (en on the strong half,
# vddlo on the weak one), clk, out and the stack nodes.
# The latch nodes take no lane. A corridor between the latch half and the phase gate carries
# their four spines on Metal3, and every terminal on a latch node reaches its spine over a short
# Metal2 stub at a height of its own: node at the drain bars, cross at the gate rows, data at the
# height of a lane that never enters the corridor.
# Lanes from the NMOS side up. The phase runs on the top lane, nearest the five PMOS terminals on
# it, and the short reset lane below it leaves it clear of the clock over most of its length.
LANE_PLAN = [
    ["clk", "out"],
    ["en"],
    ["reset"],
    ["phase"],
]
DATA_LANE = 2                            # the data stubs' height, a lane that stays out of the corridor
LANE_PITCH = 0.7
LANES = len(LANE_PLAN)
N_FINGER = 3.0                           # the tallest NMOS finger
N_TOP = 0.35 + N_FINGER                  # NMOS diffusion tops
LANE0 = N_TOP + 1.25
P_BASE = LANE0 + (LANES - 1) * LANE_PITCH + WIRE / 2 + 1.1
P_TOP = P_BASE + 2.5                     # the tallest PMOS finger 2.5 um
# The ntaps stay short, so that those of two slices that share a vddlo rail keep their buried
# n-layer 1.5 um apart (NBL.b)
NTAP = 2.0
HEIGHT = P_TOP + 0.5                     # vss rail centre at 0, vddlo rail centre at HEIGHT
SPINE_NETS = ("reset", "clk", "en")
LATCH_NETS = ("node", "cross", "data")
# the stack nodes join two neighbouring devices on one bar and take no lane
LOCAL_NETS = ("lower", "upper", "stack_a", "stack_b")
# The outer pairs of spines run side by side over two slices, the middle pair over one only,
# so the outer pairs stand farther apart
SPINE_OFFSETS = (0.0, 1.6, 2.6, 4.2)
CORRIDOR = SPINE_OFFSETS[-1] + 1.8


class Slice(Sheet):
    """One slice; a strong one holds a latch half with the en reset, a weak one a half with its third input tied."""

    def __init__(self, name, strong):
        super().__init__(layout, layout.create_cell(name))
        self.reach = defaultdict(list)
        self.requests = []
        self.links = []
        self.vdrv = []
        self.last = {}
        wide = 2 if strong else 1

        nx = self.tap("ptap1", 0.6, N_TOP - N_FINGER, N_FINGER, "vss")
        nx = self.mos("nmos", nx, ("vss", "reset", "lower"), wide)
        nx = self.mos("nmos", nx, ("lower", "phase", "upper"), 1)
        nx = self.mos("nmos", nx, ("upper", "cross", "node"), wide)
        nx = after_latch = self.corridor(nx)
        nx = self.mos("nmos", nx, ("vss", "en", "stack_b"), 12, 4)
        nx = self.mos("nmos", nx, ("stack_b", "data", "stack_a"), 5, 2)
        nx = self.mos("nmos", nx, ("stack_a", "clk", "phase"), 8, 4)
        nx = self.mos("nmos", nx, ("vss", "phase", "out"), 4, 2)

        # The latch half's PMOS stand closer, their drains on one bar, so the bar is short
        self.tap("ntap1", 0.6, P_BASE, NTAP, "vddlo")
        px = after_latch - CORRIDOR - 3 * (0.81 + TIGHT)
        px = self.mos("pmos", px, ("vddlo", "reset", "node"), 0.5, tight=True)
        px = self.mos("pmos", px, ("vddlo", "phase", "node"), 1, tight=True)
        px = self.mos("pmos", px, ("vddlo", "cross", "node"), 1, tight=True)
        px = after_latch
        px = self.mos("pmos", px, ("vddlo", "data", "phase"), 0.5)
        px = self.mos("pmos", px, ("phase", "en", "vddlo"), 0.5)
        px = self.mos("pmos", px, ("vddlo", "clk", "phase"), 5, 2)
        # room for the driver rail's via stack
        px = self.mos("pmos", px + 0.9, ("vdrv", "phase", "out"), 9, 4)

        # the PMOS drains of the latch half share one Metal2 bar at the height of the 1 um devices' bars
        drains = [(x, y) for net, x, y in self.links if net == "node" and y > P_BASE]
        bar_y = max(y for _, y in drains)
        for x, y in drains:
            self.box("Metal2", x - 0.2, y - 0.2, x + 0.2, bar_y + 0.15)
        self.links = [link for link in self.links if not (link[0] == "node" and link[2] > P_BASE)]
        self.links.append(("node", min(x for x, _ in drains), bar_y))

        right = max(nx, px)
        self.tap("ptap1", right - GAP + 1.5, N_TOP - N_FINGER, N_FINGER, "vss")
        self.tap("ntap1", right - GAP + 1.5, P_BASE, NTAP, "vddlo")
        self.width = right - GAP + 3.0
        self.box("NWell", 0.1, P_BASE - 1.0, self.width - 0.1, HEIGHT + 0.5)
        self.box("Metal4", 0.0, -SUPPLY / 2, self.width, SUPPLY / 2)
        self.box("Metal4", 0.0, HEIGHT - SUPPLY / 2, self.width, HEIGHT + SUPPLY / 2)
        self.lanes()

    def corridor(self, x):
        """Room for the latch spines between the latch and the phase gate; returns the next x."""
        start = x - GAP + 1.6
        self.spines = [start + offset for offset in SPINE_OFFSETS]
        return x + CORRIDOR

    def tap(self, kind, x, y, height, net):
        self.place(kind, {"w": "1u", "l": f"{height:g}u"}, x, y)
        centre = x + 0.5
        self.cut("Via1", centre, y + height / 2)
        self.connect(net, centre, y + height / 2, kind == "ntap1")
        return x + 2.4

    def mos(self, kind, x, nets, width, fingers=1, tight=False):
        """A device at x, its strips alternating between the left and right nets; returns the next x.

        A tight device takes its right net just past its last strip and leaves TIGHT to the next."""
        left, gate, right = nets
        upper = kind == "nmos"
        base = N_TOP - width / fingers if upper else P_BASE
        device = Mos(self, kind, width, fingers, x, base, upper)
        out_left, out_right = x - 0.75, device.right + (0.2 if tight else 0.75)
        p = kind == "pmos"
        # a left terminal on the net of the previous device's right one shares its riser
        shared = self.last.get(kind)
        if shared and shared[0] == left and left not in ("vss", "vddlo") + LATCH_NETS:
            out_left = shared[1]
        else:
            assert left not in LOCAL_NETS
            shared = None
        if device.finger < 1:
            assert fingers == 1
            y_left = device.strap(0, out_left)
            y_right = device.strap(1, out_right)
            metal1 = True
        else:
            lefts = [i for i in range(fingers + 1) if i % 2 == 0]
            rights = [i for i in range(fingers + 1) if i % 2 == 1]
            y_left = device.bar(lefts, True, out_left)
            y_right = device.bar(rights, False, out_right)
            metal1 = False
        if shared:
            if metal1:
                self.cut("Via1", out_left, y_left)
                self.pad("Metal2", out_left, y_left)
            if abs(y_left - shared[2]) > 1e-6:
                # as wide as the riser's pad, so the pad leaves no notch against the bar
                low, high = sorted((y_left, shared[2]))
                self.box("Metal2", out_left - 0.2, low - 0.2, out_left + 0.2, high + 0.2)
        else:
            self.connect(left, out_left, y_left, p, metal1=metal1)
        self.connect(right, out_right, y_right, p, metal1=metal1)
        self.last[kind] = (right, snap(out_right), snap(y_right))
        gate_x, gate_y = device.gate(fingers // 2), device.gates()
        if gate == "data":
            # over to the left of the device and up or down to the data stubs' height
            self.cut("Via1", gate_x, gate_y)
            self.pad("Metal2", gate_x, gate_y)
            jog = x - 0.35
            quiet = LANE0 + DATA_LANE * LANE_PITCH
            self.box("Metal2", jog - 0.15, gate_y - 0.15, gate_x, gate_y + 0.15)
            self.wire("Metal2", jog, gate_y, quiet)
            self.links.append(("data", snap(jog), snap(quiet)))
        else:
            self.connect(gate, gate_x, gate_y, p, metal1=True)
        return device.right + (TIGHT if tight else GAP)

    def connect(self, net, x, y, pmos, metal1=False):
        x, y = snap(x), snap(y)
        if metal1:
            self.cut("Via1", x, y)
        if net in LATCH_NETS:
            self.pad("Metal2", x, y)
            self.links.append((net, x, y))
            return
        if net in LOCAL_NETS:
            self.pad("Metal2", x, y)
            return
        if net == "vdrv":
            # the driver rail rises to the TopMetal1 strap over the driver column
            self.stack(x, y, "Metal2", "TopMetal1")
            self.vdrv.append(x)
            return
        self.pad("Metal2", x, y)
        self.cut("Via2", x, y)
        if net in ("vss", "vddlo"):
            assert pmos == (net == "vddlo")
            self.wire("Metal3", x, y, HEIGHT if pmos else 0.0)
            self.cut("Via3", x, HEIGHT if pmos else 0.0)
            return
        if pmos:
            self.pad("Metal3", x, y)
            self.cut("Via3", x, y)
            self.pad("Metal4", x, y)
            self.cut("Via4", x, y)
        self.requests.append((net, x, y, pmos))
        self.reach[net].append(x)

    def lanes(self):
        """Lanes for the signal nets, shared where their spans do not meet, then the risers to them."""
        spans = {}
        for net, xs in self.reach.items():
            start, end = min(xs) - 0.3, max(xs) + 0.3
            if net in SPINE_NETS:
                start = 0.0
            if net == "out":
                end = self.width
            spans[net] = (start, end)
        self.spans = spans
        self.lane_y = {}
        for index, nets in enumerate(LANE_PLAN):
            taken = sorted(spans[net] for net in nets)
            assert all(end + 0.4 < start for (_, end), (start, _) in zip(taken, taken[1:])), nets
            self.lane_y.update({net: LANE0 + index * LANE_PITCH for net in nets})
        assert set(self.lane_y) == set(spans)
        for net, (start, end) in spans.items():
            y = self.lane_y[net]
            self.box("Metal4", start, y - THIN / 2, end, y + THIN / 2)
        for net, x, y, pmos in self.requests:
            lane = self.lane_y[net]
            self.wire("Metal5" if pmos else "Metal3", x, y, lane)
            self.cut("Via4" if pmos else "Via3", x, lane)


strong = Slice("lo_gen_slice_strong", True)
weak = Slice("lo_gen_slice_weak", False)
assert strong.lane_y == weak.lane_y and strong.width == weak.width

# Header, a row of its own between the top slice and the upper capacitor unit
HEADER_BASE = 2.0
header = Sheet(layout, layout.create_cell("lo_gen_header"))
header_device = Mos(header, "pmos", 24, 6, 3.4, HEADER_BASE, False)
header_tap = []
for x in (0.6, header_device.right + 1.2):
    header.place("ntap1", {"w": "1u", "l": "4u"}, x, HEADER_BASE)
    header_tap.append(x + 0.5)
header_width = header_device.right + 2.8
header.box("NWell", 0.1, HEADER_BASE - 1.0, header_width - 0.1, HEADER_BASE + 5.0)
lefts = [0, 2, 4, 6]
rights = [1, 3, 5]
y_source = header_device.bar(lefts, False, header_tap[0])
header.box("Metal2", header_tap[0] - 0.15, y_source - 0.15, header_tap[1] + 0.15, y_source + 0.15)
for x in header_tap:
    header.box("Metal1", x - 0.2, y_source - 0.2, x + 0.2, HEADER_BASE + 2.2)
    header.cut("Via1", x, y_source)
    header.pad("Metal2", x, y_source)
y_drain = header_device.bar(rights, True, header_device.right - 0.3)
header_vdrv = (header_device.strip(3), y_drain)
header.stack(*header_vdrv, "Metal2", "TopMetal1")
gate_y = header_device.gates()
enb_x = header_device.gate(2)
header.cut("Via1", enb_x, gate_y)
header.pad("Metal2", enb_x, gate_y)
header.cut("Via2", enb_x, gate_y)
header.pad("Metal3", enb_x, gate_y)
header.cut("Via3", enb_x, gate_y)
header.box("Metal4", 0.0, gate_y - WIRE / 2, enb_x + 0.2, gate_y + WIRE / 2)
# vddlo rises from the source bar to a Metal4 rail along the top
VDD_Y = HEADER_BASE + 5.8
header.box("Metal4", 0.0, VDD_Y - SUPPLY / 2, header_width, VDD_Y + SUPPLY / 2)
for x in (header_device.strip(0) - 0.6, header_device.strip(6) + 0.6):
    header.cut("Via2", x, y_source)
    header.wire("Metal3", x, y_source, VDD_Y)
    header.cut("Via3", x, VDD_Y)
    header.box("Metal2", x - 0.2, y_source - 0.15, x + 0.2, y_source + 0.15)


# Floor plan
# From the top: capacitor unit, header, slices lo_ip, lo_qp, lo_in and lo_qn with their rails
# shared in pairs, capacitor unit. The clock pair, en and the supplies run on spines left of the
# slices.
SPINE_PITCH = 0.8
SPINES = ["lo2_n", "lo2_p", "en", "vddlo", "vss"]
LATCH_SPINES = ["mb", "s", "m", "sb"]
X0 = 1.0 + len(SPINES) * SPINE_PITCH
spine_x = {net: X0 - (number + 1) * SPINE_PITCH for number, net in enumerate(SPINES)}
spine_x.update({net: X0 + x for net, x in zip(LATCH_SPINES, strong.spines)})
canvas = Sheet(layout, drawing.top)
landings = defaultdict(list)

SLICES = [  # output, slice, clock, node, data, cross, reset, mirrored
    ("lo_ip", strong, "lo2_n", "m", "sb", "mb", "en", True),
    ("lo_qp", weak, "lo2_p", "s", "m", "sb", "vddlo", False),
    ("lo_in", weak, "lo2_n", "mb", "s", "m", "vddlo", True),
    ("lo_qn", strong, "lo2_p", "sb", "mb", "s", "en", False),
]
CLOCK_LEFT = min(spine_x["lo2_n"], spine_x["lo2_p"])

cap_bottom = 0.0
rail0 = cap_bottom + 0.6 + CAP_SIDE + 0.6 + 2.5
for number, (output, cell, clock, node, data, cross, reset, mirror) in enumerate(reversed(SLICES)):
    origin = rail0 + (number + mirror) * HEIGHT
    transform = db.DCplxTrans(1, 0, mirror, X0, origin)
    canvas.insert(cell, transform)

    def at(local):
        return origin - local if mirror else origin + local

    nets = {"node": node, "data": data, "cross": cross, "reset": reset, "clk": clock, "en": "en"}
    for local in SPINE_NETS:
        net = nets[local]
        y = at(cell.lane_y[local])
        # every slice reaches the clock pair over a stub of the same length
        left = CLOCK_LEFT if local == "clk" else spine_x[net]
        canvas.box("Metal4", left - 0.3, y - WIRE / 2, X0 + 0.3, y + WIRE / 2)
        canvas.cut("Via3", spine_x[net], y)
        landings[net].append(y)
    for local, x, y in cell.links:
        net = nets[local]
        x, y, spine = X0 + x, at(y), spine_x[net]
        canvas.box("Metal2", min(x, spine) - 0.15, y - THIN / 2, max(x, spine) + 0.15, y + THIN / 2)
        canvas.cut("Via2", spine, y)
        landings[net].append(y)
    for rail, net in ((0.0, "vss"), (HEIGHT, "vddlo")):
        y = at(rail)
        canvas.box("Metal4", spine_x[net] - 0.4, y - SUPPLY / 2, X0 + 0.3, y + SUPPLY / 2)
        canvas.cut("Via3", spine_x[net], y)
        landings[net].append(y)
    canvas.label("Metal4", output, X0 + cell.width - 0.2, at(cell.lane_y["out"]))
top_rail = rail0 + 4 * HEIGHT
RIGHT = X0 + strong.width

# Header above the top slice, under the upper capacitor unit
header_x, header_y = X0 + 1.0, top_rail + 1.5
canvas.insert(header, db.DCplxTrans(1, 0, False, header_x, header_y))
cap_top = header_y + VDD_Y + SUPPLY / 2 + 1.5

# Driver rail capacitors, right-aligned under the driver column, the bottom plates out to the vss
# spine over Metal5
STRAP_X = X0 + strong.vdrv[0]
cap_x = RIGHT - 1.0 - CAP_SIDE
assert cap_x + 2.0 < STRAP_X - 1.5, "the strap must land inside the capacitors"
for mim_y in (cap_bottom + 0.6, cap_top + 0.6):
    canvas.place("cmim", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"}, cap_x, mim_y)
    tab_y = mim_y + CAP_SIDE / 2
    canvas.box("Metal5", spine_x["vss"] - 0.75, tab_y - 2.0, cap_x + 1.0, tab_y + 2.0)
    canvas.stack(spine_x["vss"], tab_y, "Metal3", "Metal5")
    landings["vss"].append(tab_y)
canvas.box("TopMetal1", STRAP_X - 1.5, cap_bottom + 0.6 + CAP_SIDE - 2.0, STRAP_X + 1.5, cap_top + 0.6 + 2.0)

# Header lanes: enb out to the left edge, vddlo to its spine, and the driver rail up into the top plate
LEFT = min(cap_x, 0.0)
enb_y = header_y + gate_y
canvas.box("Metal4", LEFT, enb_y - WIRE / 2, header_x + 0.3, enb_y + WIRE / 2)
canvas.label("Metal4", "enb", LEFT + 0.3, enb_y)
vdd_y = header_y + VDD_Y
canvas.box("Metal4", spine_x["vddlo"] - 0.4, vdd_y - SUPPLY / 2, header_x + 0.3, vdd_y + SUPPLY / 2)
canvas.cut("Via3", spine_x["vddlo"], vdd_y)
landings["vddlo"].append(vdd_y)
tab_x, tab_y = header_x + header_vdrv[0], header_y + header_vdrv[1]
canvas.box("TopMetal1", tab_x - 1.0, tab_y - 1.0, tab_x + 1.0, cap_top + 0.6 + 3.0)


# Spines
for net, ends in landings.items():
    canvas.wire("Metal3", spine_x[net], min(ends), max(ends))
for net in SPINES:
    ends = landings[net]
    canvas.label("Metal3", net, spine_x[net], (min(ends) + max(ends)) / 2)

drawing.write()

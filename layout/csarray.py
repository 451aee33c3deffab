# ============================================================================
# csarray.py -- charge-sharing array layout
# ============================================================================
# Run from the project root: klayout -zz -r layout/csarray.py
# KLAYOUT_PATH must hold the kit's klayout folder for the SG13_dev PCells.

import os

import pya

OUTPUT = "build/gds/csarray.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Via1":      (19, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2":   (133, 0),
    "TopMetal2": (134, 0),
}

# ----------------------------------------------------------------------------
# Array geometry, um
# ----------------------------------------------------------------------------

UNIT_W    = 8.11            # input unit, 100 fF
INJECT_W  = 7.68            # injection unit, 90 fF of MIM
PLATE     = UNIT_W + 1.2    # Metal5 bottom plate, 0.6 beyond the MIM
GAP       = 2.0             # room in the side gaps for the plate A exits
PITCH     = PLATE + GAP
COLUMNS   = 7               # five active columns and the dummy ring
ROWS      = 6               # four active rows and the dummy ring
FRAME     = 3.5             # Metal5 VSS frame beyond the dummies

# Common-centroid map, bottom row first. P and N are the input units of each
# half, a and b the injection units. The halves take rows in the order
# P N N P, so each half's ten units have their centroid at the array centre,
# and every row holds one net, so the plates of a row join on their own metal
# with no strap over the other half. The injection units sit at the row ends
# next to the side gaps, where their plates leave the array.
MAP = [
    "aPPPP",
    "NNNNb",
    "NNNNN",
    "PPPPP",
]

SPINE_X   = (3.65, 5.65)    # TopMetal2 X spine and Metal4 input spine, in a ring column

# The P rows face the dummy ring and the N rows face each other, and plate N's
# wire is a row longer than plate P's. Two Metal4 stubs under the VSS frame,
# one on XN and one on plate P, make up the difference, and their lengths
# are set so that the extracted halves have the same share ratio k and input
# gain g. A 1 % difference in k parts the mean up and down steps of a long
# sweep by almost as much, and the code no longer returns.
XN_TRIM    = 15.0           # XN stub under the frame, about 3.4 fF
PLATE_TRIM = 4.4            # plate P stub from its bar, about 0.6 fF

# ----------------------------------------------------------------------------
# Switch geometry, um
# ----------------------------------------------------------------------------

PMOS_X    = 1.6             # pmos beside nmos, its well 0.42 from the n+
GATE_PITCH = 6.0            # wells of different nets keep NBL.c, NBL.d and NBL.e
SWITCH_Y  = -11.4           # nmos origin of the switch row
SWITCH_X  = 12.0            # S1P nmos origin


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("csarray")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.pins = {name: self.layout.layer(spec[0], 2) for name, spec in LAYERS.items()}
        self.mirror_x = None

    def x(self, value):
        return value if self.mirror_x is None else 2 * self.mirror_x - value

    def box(self, layer, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(pya.Box(um(xa), um(ya), um(xb), um(yb)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError("PCell %s not found in SG13_dev" % name)
        if self.mirror_x is None:
            trans = pya.Trans(pya.Trans.R0, um(x), um(y))
        else:
            trans = pya.Trans(pya.Trans.M90, um(self.x(x)), um(y))
        self.top.insert(pya.CellInstArray(cell.cell_index(), trans))

    def label(self, layer, text, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        pin = self.pins[layer]
        self.top.shapes(pin).insert(pya.Box(um(xa), um(y1), um(xb), um(y2)))
        self.top.shapes(pin).insert(pya.Text(text, pya.Trans(um((xa + xb) / 2), um((y1 + y2) / 2))))

    # via arrays, cut size, space and the enclosure drawn on both metals
    def vias(self, cut, x1, y1, x2, y2, size, space, enclosure, below, above):
        step = size + space
        nx = max(1, int((x2 - x1 - 2 * enclosure + space) // step))
        ny = max(1, int((y2 - y1 - 2 * enclosure + space) // step))
        x0 = (x1 + x2 - nx * step + space) / 2
        y0 = (y1 + y2 - ny * step + space) / 2
        for i in range(nx):
            for j in range(ny):
                self.box(cut, x0 + i * step, y0 + j * step, x0 + i * step + size, y0 + j * step + size)
        if below:
            self.box(below, x1, y1, x2, y2)
        if above:
            self.box(above, x1, y1, x2, y2)

    def via1(self, x1, y1, x2, y2):
        self.vias("Via1", x1, y1, x2, y2, 0.19, 0.29, 0.05, "Metal1", "Metal2")

    def via2(self, x1, y1, x2, y2):
        self.vias("Via2", x1, y1, x2, y2, 0.19, 0.29, 0.05, "Metal2", "Metal3")

    def via3(self, x1, y1, x2, y2):
        self.vias("Via3", x1, y1, x2, y2, 0.19, 0.29, 0.05, "Metal3", "Metal4")

    def via4(self, x1, y1, x2, y2):
        self.vias("Via4", x1, y1, x2, y2, 0.19, 0.29, 0.05, "Metal4", "Metal5")

    def topvia1(self, x1, y1, x2, y2):
        self.vias("TopVia1", x1, y1, x2, y2, 0.42, 0.42, 0.42, None, "TopMetal1")
        self.box("Metal5", x1 + 0.32, y1 + 0.32, x2 - 0.32, y2 - 0.32)

    def topvia2(self, x1, y1, x2, y2):
        self.vias("TopVia2", x1, y1, x2, y2, 0.9, 1.06, 0.5, "TopMetal1", "TopMetal2")

    def stack(self, x1, y1, x2, y2, low, high):
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        steps = [self.via1, self.via2, self.via3, self.via4]
        for level in range(order.index(low), order.index(high)):
            steps[level](x1, y1, x2, y2)


def plate_x(column):
    return column * PITCH


def plate_y(row):
    return row * PITCH


# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------

def draw_array(d):
    width = plate_x(COLUMNS - 1) + PLATE
    height = plate_y(ROWS - 1) + PLATE
    right = plate_x(COLUMNS - 1)

    # Dummy ring. Both plates of every dummy are on VSS, so LVS drops them as
    # shorted devices and the schematic lists none.
    for column in range(COLUMNS):
        for row in range(ROWS):
            if 0 < column < COLUMNS - 1 and 0 < row < ROWS - 1:
                continue
            x, y = plate_x(column), plate_y(row)
            d.pcell("cmim", {"w": "8.11u", "l": "8.11u"}, x + 0.6, y + 0.6)

            # top plate to the frame through TopVia1 outside the MIM
            if column == 0:
                d.topvia1(x - 1.1, y + 3.4, x + 0.9, y + 5.9)
            elif column == COLUMNS - 1:
                d.topvia1(x + PLATE - 0.9, y + 3.4, x + PLATE + 1.1, y + 5.9)
            elif row == 0:
                d.topvia1(x + 3.4, y - 1.1, x + 5.9, y + 0.9)
            else:
                d.topvia1(x + 3.4, y + PLATE - 0.9, x + 5.9, y + PLATE + 1.1)

    # Metal5 frame on VSS, joining every dummy plate. It is slotted below each
    # side gap, where a plate A wire passes under it, because every fF on a
    # plate moves the LSB by 1 %.
    frame = pya.Region()
    for x1, y1, x2, y2 in ((-FRAME, -FRAME, width + FRAME, PLATE),
                           (-FRAME, plate_y(ROWS - 1), width + FRAME, height + FRAME),
                           (-FRAME, -FRAME, PLATE, height + FRAME),
                           (right, -FRAME, width + FRAME, height + FRAME)):
        frame.insert(pya.Box(um(x1), um(y1), um(x2), um(y2)))
    for x1, x2 in ((PLATE, PITCH), (right - GAP, right)):
        frame -= pya.Region(pya.Box(um(x1), um(-2.0), um(x2), um(PLATE)))
    d.top.shapes(d.index["Metal5"]).insert(frame)

    # active units, and plates joined to their row neighbours
    def kind(column, row):
        if 0 <= row < len(MAP) and 0 <= column < len(MAP[row]):
            return MAP[row][column]
        return None

    for row, line in enumerate(MAP):
        for column, unit in enumerate(line):
            x, y = plate_x(column + 1), plate_y(row + 1)
            if unit not in "PN":
                draw_injection(d, x, y, unit == "b")
                continue
            d.pcell("cmim", {"w": "8.11u", "l": "8.11u"}, x + 0.6, y + 0.6)
            if kind(column + 1, row) == unit:
                d.box("TopMetal1", x + 8.0, y + 2.8, x + PITCH + 1.3, y + 6.5)
                d.box("Metal5", x + PLATE - 0.5, y + 3.0, x + PITCH + 0.5, y + 6.3)

    # Each row to its own spines, P rows on the left and N rows on the right.
    # The first row of each half crosses its own injection unit, so the
    # stubs of the two halves mirror each other.
    top = plate_y(len(MAP)) + 7.4
    for row, line in enumerate(MAP):
        y = plate_y(row + 1)
        if "P" in line:
            x = plate_x(line.index("P") + 1)
            d.topvia2(x + 2.4, y + 5.4, x + 6.9, y + 7.4)
            d.box("TopMetal2", SPINE_X[0], y + 5.4, x + 6.9, y + 7.4)
            d.via4(x + 2.0, y + 5.4, x + 7.3, y + 7.4)
            d.box("Metal4", SPINE_X[0], y + 5.4, x + 7.3, y + 7.4)
        else:
            x = plate_x(line.rindex("N") + 1)
            d.topvia2(x + 2.4, y + 5.4, x + 6.9, y + 7.4)
            d.box("TopMetal2", x + 2.4, y + 5.4, right + SPINE_X[1], y + 7.4)
            d.via4(x + 2.0, y + 5.4, x + 7.3, y + 7.4)
            d.box("Metal4", x + 2.0, y + 5.4, right + SPINE_X[1], y + 7.4)

    # X and input spines, both halves to the top row, labelled at the top
    for x, name in ((0, "XP"), (right, "XN")):
        d.box("TopMetal2", x + SPINE_X[0], -7.0, x + SPINE_X[1], top)
        d.label("TopMetal2", name, x + SPINE_X[0], top - 2.0, x + SPINE_X[1], top)
        d.box("Metal4", x + SPINE_X[0], plate_y(1) + 5.4, x + SPINE_X[1], top)

    # input pins at the sides
    middle = plate_y(3) + 5.4
    d.box("Metal4", -FRAME - 1.5, middle, SPINE_X[1], middle + 2.0)
    d.label("Metal4", "INP", -FRAME - 1.5, middle, -FRAME - 0.5, middle + 2.0)
    d.box("Metal4", right + SPINE_X[0], middle, width + FRAME + 1.5, middle + 2.0)
    d.label("Metal4", "INN", width + FRAME + 0.5, middle, width + FRAME + 1.5, middle + 2.0)

    # X down to Metal4 below the frame
    for x in (SPINE_X[0] - 0.25, right + SPINE_X[0] - 0.25):
        d.topvia2(x, -7.4, x + 2.5, -5.0)
        d.topvia1(x, -7.4, x + 2.5, -5.0)
        d.via4(x + 0.32, -7.08, x + 2.18, -5.32)

    # XN trim stub, from the spine stack up under the frame
    x = right + SPINE_X[1] + 1.0
    d.box("Metal4", right + SPINE_X[0] + 0.07, -7.08, x + 1.0, -5.32)
    d.box("Metal4", x, -7.08, x + 1.0, -FRAME + XN_TRIM)


def draw_injection(d, x, y, mirrored):
    # Plate A leaves through TopVia1 in the side gap and runs down on Metal4.
    # The bottom plate joins the VSS frame across the same gap.
    d.mirror_x = x + PLATE / 2 if mirrored else None
    offset = (UNIT_W - INJECT_W) / 2
    d.pcell("cmim", {"w": f"{INJECT_W}u", "l": f"{INJECT_W}u"}, x + 0.6 + offset, y + 0.6 + offset)
    d.box("TopMetal1", x - 1.2, y + 1.5, x + 2.0, y + 3.14)
    d.box("TopVia1", x - 0.78, y + 2.11, x - 0.36, y + 2.53)
    d.via4(x - 0.88, y + 1.57, x - 0.26, y + 3.07)
    d.box("Metal4", x - 0.72, SWITCH_Y + BUSES["PLATE"] - 0.2, x - 0.42, y + 3.07)
    d.box("Metal5", -GAP + x - 0.5, y + 5.5, x + 1.0, y + 8.5)
    d.mirror_x = None


# ----------------------------------------------------------------------------
# Switches
# ----------------------------------------------------------------------------

# Metal2 gate lines below the switch row, behind a VSS shield. No X or plate
# wire crosses a gate line, so the two gates of each pair couple alike into
# the plate and node X. Gate lines near the switches, or crossed by them, put
# up to 0.17 fF more on S1B than on S1 in extraction, about 0.2 fC an event
# where 15 aC is allowed.
GATE_LINES = {"S1": -2.5, "S1B": -3.3, "PRE_UP": -4.1, "PRE_UPB": -4.9,
              "PRE_DN": -5.7, "PRE_DNB": -6.5}
# Metal4 buses above the switch row, the plate bar on top to meet plate A and
# 1.4 um clear of VH, since every fF on the plate moves the LSB by 1 %
BUSES = {"X": 2.0, "VL": 3.2, "VH": 4.4, "PLATE": 6.4}


def draw_gate(d, x0, gate, gate_bar, bus):
    # one transmission gate, nmos and pmos side by side with the plate
    # terminal between them and the well net outside
    y0 = SWITCH_Y
    xp = x0 + PMOS_X
    d.pcell("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, x0, y0)
    d.pcell("pmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, xp, y0)
    d.pcell("ntap1", {"w": "1u", "l": "0.78u"}, x0 + 3.3, y0 - 0.24)
    d.box("NWell", x0 + 2.7, y0 - 0.31, x0 + 3.1, y0 + 0.61)

    # plate terminal, up on Metal3 to the plate bar
    d.box("Metal1", x0 + 0.64, y0 + 0.02, xp + 0.23, y0 + 0.28)
    d.via1(x0 + 1.03, y0 - 0.06, x0 + 1.43, y0 + 0.36)
    d.via2(x0 + 1.03, y0 - 0.06, x0 + 1.43, y0 + 0.36)
    line = y0 + BUSES["PLATE"]
    d.box("Metal3", x0 + 1.03, y0 - 0.06, x0 + 1.43, line + 0.2)
    d.via3(x0 + 0.93, line - 0.2, x0 + 1.53, line + 0.2)

    # well net, over the plate terminal on Metal2, up on Metal3 to its bus
    d.box("Metal1", x0 + 0.07, y0 + 0.02, x0 + 0.23, y0 + 0.75)
    d.via1(x0 - 0.03, y0 + 0.75, x0 + 0.33, y0 + 1.11)
    d.box("Metal1", xp + 0.64, y0 + 0.02, x0 + 3.5, y0 + 0.28)
    d.box("Metal1", x0 + 3.6, y0 + 0.3, x0 + 4.0, y0 + 0.75)
    d.via1(x0 + 3.6, y0 + 0.75, x0 + 4.0, y0 + 1.11)
    d.box("Metal2", x0 - 0.03, y0 + 0.75, x0 + 4.0, y0 + 1.11)
    d.via2(x0 + 3.6, y0 + 0.75, x0 + 4.0, y0 + 1.11)
    line = y0 + BUSES[bus]
    d.box("Metal3", x0 + 3.6, y0 + 0.75, x0 + 4.0, line + 0.4)
    d.via3(x0 + 3.5, line - 0.4, x0 + 4.1, line + 0.4)

    # In S1 the pmos gate poly also couples into its well, which is node X,
    # so an X finger beside the nmos gate contact adds the same 0.05 fF to
    # S1. Without it each closing of S1 takes 0.05 fC off the node.
    if bus == "X":
        d.box("Metal1", x0 - 0.06, y0 - 0.72, x0 + 0.10, y0 + 0.28)

    # gate contacts below each device, the pmos one clear of its well, which
    # is node X in S1
    for x, name in ((x0, gate), (xp, gate_bar)):
        line = y0 + GATE_LINES[name]
        d.box("GatPoly", x + 0.37, y0 - 0.55, x + 0.50, y0 - 0.105)
        d.box("GatPoly", x + 0.285, y0 - 0.85, x + 0.585, y0 - 0.55)
        d.box("Cont", x + 0.355, y0 - 0.78, x + 0.515, y0 - 0.62)
        d.box("Metal1", x + 0.285, line - 0.2, x + 0.585, y0 - 0.54)
        d.via1(x + 0.255, line - 0.2, x + 0.615, line + 0.2)


def draw_half(d, mirrored, gates):
    width = plate_x(COLUMNS - 1) + PLATE
    d.mirror_x = width / 2 if mirrored else None
    y0 = SWITCH_Y
    for index, (gate, gate_bar, bus) in enumerate(gates):
        draw_gate(d, SWITCH_X + index * GATE_PITCH, gate, gate_bar, bus)

    # plate bar from plate A to the last switch
    line = y0 + BUSES["PLATE"]
    d.box("Metal4", plate_x(1) - 0.72, line - 0.2, SWITCH_X + 2 * GATE_PITCH + 1.53, line + 0.2)

    # plate P trim stub, up under the frame between the first two switches
    if not mirrored:
        x = SWITCH_X + 4.5
        d.box("Metal4", x, line - 0.2, x + 1.0, line - 0.2 + PLATE_TRIM)

    # X feed from the spine stack
    line = y0 + BUSES["X"]
    d.box("Metal4", SPINE_X[0], line - 0.4, SPINE_X[0] + 1.0, -5.32)
    d.box("Metal4", SPINE_X[0], line - 0.4, SWITCH_X + 4.1, line + 0.4)
    d.mirror_x = None


def draw_switches(d):
    draw_half(d, False, [("S1", "S1B", "X"), ("PRE_UP", "PRE_UPB", "VL"), ("PRE_DN", "PRE_DNB", "VH")])
    draw_half(d, True, [("S1", "S1B", "X"), ("PRE_DN", "PRE_DNB", "VL"), ("PRE_UP", "PRE_UPB", "VH")])

    width = plate_x(COLUMNS - 1) + PLATE
    left, right = SWITCH_X - 5.0, width - SWITCH_X + 5.0
    # VSS shield between the switches and the gate lines, tied to the ring
    y = SWITCH_Y - 1.5
    d.box("Metal2", -FRAME + 0.3, y - 0.2, width + FRAME - 0.3, y + 0.2)
    for x in (-FRAME + 0.3, width + FRAME - 1.08):
        d.via1(x, y - 0.2, x + 0.78, y + 0.2)

    for name, offset in GATE_LINES.items():
        y = SWITCH_Y + offset
        d.box("Metal2", left, y - 0.2, right, y + 0.2)
        d.label("Metal2", name, left, y - 0.2, left + 0.6, y + 0.2)
    for name in ("VL", "VH"):
        y = SWITCH_Y + BUSES[name]
        d.box("Metal4", left, y - 0.4, right, y + 0.4)
        d.label("Metal4", name, left, y - 0.4, left + 0.8, y + 0.4)

    # VDD has no device in this block, so its pin is a bare pad
    y = SWITCH_Y + BUSES["X"]
    d.box("Metal4", width / 2 - 0.5, y - 0.4, width / 2 + 0.5, y + 0.4)
    d.label("Metal4", "VDD", width / 2 - 0.5, y - 0.4, width / 2 + 0.5, y + 0.4)


# ----------------------------------------------------------------------------
# Substrate ring
# ----------------------------------------------------------------------------

def draw_ring(d):
    width = plate_x(COLUMNS - 1) + PLATE
    height = plate_y(ROWS - 1) + PLATE
    left, right = -FRAME + 0.3, width + FRAME - 0.3
    bottom, top = SWITCH_Y - 8.5, height + FRAME - 0.3
    tap = 0.78

    d.pcell("ptap1", {"w": "%.2fu" % (right - left), "l": "0.78u"}, left, bottom)
    d.pcell("ptap1", {"w": "%.2fu" % (right - left), "l": "0.78u"}, left, top - tap)
    span = "%.2fu" % (top - bottom - 2 * tap - 1.0)
    d.pcell("ptap1", {"w": "0.78u", "l": span}, left, bottom + tap + 0.5)
    d.pcell("ptap1", {"w": "0.78u", "l": span}, right - tap, bottom + tap + 0.5)
    d.box("Metal1", left, bottom, right, bottom + tap)
    d.box("Metal1", left, top - tap, right, top)
    d.box("Metal1", left, bottom, left + tap, top)
    d.box("Metal1", right - tap, bottom, right, top)
    d.label("Metal1", "VSS", left, bottom, left + tap, bottom + tap)

    # frame down to the ring at its four corners, clear of the input exits
    for x in (left, right - tap):
        for y in (-FRAME + 0.3, top - 2.0):
            d.stack(x, y, x + tap, y + 1.7, "Metal1", "Metal5")


def main():
    d = Drawing()
    draw_array(d)
    draw_switches(d)
    draw_ring(d)
    folder = os.path.dirname(OUTPUT)
    if folder:
        os.makedirs(folder, exist_ok=True)
    d.layout.write(OUTPUT)
    print("wrote %s" % OUTPUT)


main()

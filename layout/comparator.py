# ============================================================================
# comparator.py -- continuous-time comparator layout
# ============================================================================
# KLayout finds the kit's PCells only with KLAYOUT_PATH set to the kit's
# klayout folder, which the Makefile does.

import os
import pya

OUTPUT = os.environ.get("COMPARATOR_GDS", "build/gds/comparator.gds")

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "activ":  (1, 0),
    "poly":   (5, 0),
    "cont":   (6, 0),
    "metal1": (8, 0),
    "nwell":  (31, 0),
    "via1":   (19, 0),
    "metal2": (10, 0),
    "via2":   (29, 0),
    "metal3": (30, 0),
    "via3":   (49, 0),
    "metal4": (50, 0),
}
TEXT_PURPOSE = 25

CONTACT      = 0.16
VIA          = 0.19
PAD          = 0.29   # Metal1 around a stacked contact and Via1
STACK_PAD    = 0.40   # Metal2 and Metal3 pads in a via stack, for their minimum area
WIRE         = 0.21   # stubs and tracks on Metal2 to Metal4
END          = 0.15   # a stub or track beyond its last via
GATE_GAP     = 0.29   # gate contact from the active edge, clear of the drain Metal1
TRACK_PITCH  = 0.60
PIN_PITCH    = 0.65   # between stubs of one row, which all run side by side
RAIL         = 1.00

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(layer, x0, y0, x1, y1):
    top.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, TEXT_PURPOSE)).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------------

variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        variants[key] = cell
    return variants[key]


def shapes_of(cell, layer):
    found = []
    for shape in cell.begin_shapes_rec(index[layer]):
        found.append(shape.shape().dbox.transformed(shape.dtrans()))
    return found


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# ----------------------------------------------------------------------------
# Rows and channel
# ----------------------------------------------------------------------------
# Devices sit in two rows on either side of one routing channel. Every pin
# leaves its device towards the channel on its own vertical stub (Metal2
# from the lower row, Metal4 from the upper row) and lands on its net's
# Metal3 track, so stubs of the two rows never meet.

pins = []  # (row, net, x, y)


class Row:
    def __init__(self, name, direction, edge):
        self.name = name
        self.direction = direction  # +1: channel above the row, -1: below it
        self.edge = edge            # y of the active edges that face the channel
        self.x = 0.0

    def toward(self, distance):
        return self.edge + self.direction * distance


def gate_pad(centre, half, left, right, edge, side):
    """Poly, contact and Metal1 on a gate's end beyond the active edge."""
    near, far = edge + side * (GATE_GAP - 0.07), edge + side * (GATE_GAP + CONTACT + 0.07)
    rect("poly", left, edge, right, far)
    rect("poly", centre - half, near, centre + half, far)
    contact_y = edge + side * (GATE_GAP + CONTACT / 2)
    square("cont", centre, contact_y, CONTACT)
    rect("metal1", centre - PAD / 2, contact_y - side * PAD / 2, centre + PAD / 2, contact_y + side * (PAD / 2 + 0.04))
    return contact_y


def device(row, kind, w, l, ng, columns, gates, rail, rail_y, gap=1.0, jogs=None, column_jogs=None):
    """Place one PCell at the row's cursor and wire its columns and gates.

    A column or gate on the rail net is joined to the rail on Metal1. A net
    ending in * goes to the rail and to the channel. Other nets become pins.
    """
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    active = pya.DBox()
    for box in shapes_of(cell, "activ"):
        active += box
    x = round(row.x + gap - active.left, 3)
    y = round(row.edge - (active.top if row.direction > 0 else active.bottom), 3)
    place(cell, x, y)
    active = active.moved(x, y)

    contacts = sorted({round((box.left + box.right) / 2, 3) + x for box in shapes_of(cell, "cont")})
    polys = sorted({(round(box.left, 3) + x, round(box.right, 3) + x) for box in shapes_of(cell, "poly")})
    if len(contacts) != len(columns) or len(polys) != len(gates):
        raise RuntimeError(f"{kind} {w}/{l}: {len(contacts)} columns and {len(polys)} gates drawn")
    channel_edge = active.top if row.direction > 0 else active.bottom
    rail_edge = active.bottom if row.direction > 0 else active.top
    middle = (active.top + active.bottom) / 2

    # source and drain columns
    column_jogs = column_jogs or {}
    for number, (centre, net) in enumerate(zip(contacts, columns)):
        both = net.endswith("*")
        net = net.rstrip("*")
        if net == rail:
            rect("metal1", centre - 0.08, middle, centre + 0.08, rail_y - row.direction * 0.1)
        if net != rail or both:
            pin_y = channel_edge - row.direction * 0.15
            shift = column_jogs.get(number, 0.0)
            rect("metal1", min(centre, centre + shift) - PAD / 2, channel_edge + row.direction * 0.005,
                 max(centre, centre + shift) + PAD / 2, channel_edge - row.direction * 0.33)
            pins.append((row, net, centre + shift, pin_y))

    # gates
    jogs = jogs or {}
    for number, ((left, right), net) in enumerate(zip(polys, gates)):
        centre = (left + right) / 2
        half = max(0.15, (right - left) / 2)
        if net == rail:
            contact_y = gate_pad(centre, half, left, right, rail_edge, -row.direction)
            rect("metal1", centre - PAD / 2, contact_y, centre + PAD / 2, rail_y - row.direction * 0.1)
            continue
        contact_y = gate_pad(centre, half, left, right, channel_edge, row.direction)
        shift = jogs.get(number, 0.0)
        if shift:
            rect("metal1", centre, contact_y - PAD / 2, centre + shift, contact_y + PAD / 2)
            rect("metal1", centre + shift - PAD / 2, contact_y - PAD / 2, centre + shift + PAD / 2, contact_y + PAD / 2)
        pins.append((row, net, centre + shift, contact_y))

    row.x = active.right
    return active


# ----------------------------------------------------------------------------
# Upright fingers
# ----------------------------------------------------------------------------
# The long matched and series devices of the lower row stand on end, so that
# the row stays short and the first-stage nets stay short with it.


def finger(kind, w, l, x, top_y):
    """Place an upright finger; return its active, gate poly and the Metal1 of its two ends."""
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng="1")
    active = pya.DBox()
    for box in shapes_of(cell, "activ"):
        active += box
    turn = pya.DTrans(1, False, round(x + active.top, 3), round(top_y - active.right, 3))
    top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    active = turn * active
    poly = pya.DBox()
    for box in shapes_of(cell, "poly"):
        poly += turn * box
    ends = sorted((turn * box for box in shapes_of(cell, "metal1")), key=lambda box: box.bottom)
    return active, poly, ends[-1], ends[0]


def mirror_block(row, x0, rail_y):
    """xdiode and xcopy as units d A B B A d, drains up and sources down."""
    edge = row.edge
    units = []
    x = x0 + 0.6
    for kind in ["dummy", "A", "B", "B", "A", "dummy"]:
        units.append((kind, *finger("nmos", 1, 9, x, edge)))
        x = units[-1][1].right + 0.6
    left_a, right_a = units[1][1], units[4][1]
    bar = edge + 0.3

    # sources
    for kind, active, poly, upper_end, lower_end in units:
        rect("metal1", active.left, rail_y - 0.1, active.right, lower_end.top)

    # gates of A and B joined in poly, tied to the mirror bar
    for (_, one, poly, _, _), (_, other, _, _, _) in zip(units[1:4], units[2:5]):
        rect("poly", one.right, poly.bottom, other.left, poly.top)
        centre = (one.right + other.left) / 2
        contact_y = poly.top - 0.15
        square("cont", centre, contact_y, CONTACT)
        rect("metal1", centre - 0.1, contact_y - 0.13, centre + 0.1, bar + 0.3)
    rect("metal1", left_a.left, bar, right_a.right, bar + 0.3)

    # drains: A on the bar, B to the channel
    for kind, active, poly, upper_end, lower_end in units:
        centre = (active.left + active.right) / 2
        if kind == "A":
            rect("metal1", active.left, upper_end.bottom, active.right, bar + 0.3)
        elif kind == "B":
            rect("metal1", centre - PAD / 2, edge + 0.005, centre + PAD / 2, edge - 0.33)
            pins.append((row, "stage1", centre, edge - 0.15))
    middle = (units[2][1].right + units[3][1].left) / 2
    pins.append((row, "mirror", middle, bar + 0.15))

    # dummies, drain, gate and source on VSS through an outer strip
    for (kind, active, poly, upper_end, lower_end), side in ((units[0], -1), (units[5], +1)):
        outer = active.left if side < 0 else active.right
        gate_y = (poly.top + poly.bottom) / 2
        rect("poly", outer, gate_y - 0.15, outer + side * 0.52, gate_y + 0.15)
        square("cont", outer + side * 0.37, gate_y, CONTACT)
        rect("metal1", outer + side * 0.22, rail_y - 0.1, outer + side * 0.52, upper_end.top)
        rect("metal1", min(outer + side * 0.52, active.left), upper_end.bottom,
             max(outer + side * 0.52, active.right), upper_end.top)
    return units[5][1].right + 0.52


def gain_block(row, x0):
    """Four upright fingers in series, their gates joined in poly to VDD."""
    edge = row.edge
    fingers = [finger("nmos", 0.15, 10, x0 + number * 1.0, edge) for number in range(4)]
    (first, poly, _, _), (last, last_poly, _, _) = fingers[0], fingers[-1]

    # series joins: bottoms 1-2, tops 2-3, bottoms 3-4
    for (one, _, one_top, one_bottom), (other, _, other_top, other_bottom), end in zip(
            fingers, fingers[1:], ["bottom", "top", "bottom"]):
        a, b = (one_bottom, other_bottom) if end == "bottom" else (one_top, other_top)
        rect("metal1", a.left, a.bottom, b.right, a.top)

    # stage1 on the first top, mirror on the last
    for active, net in ((first, "stage1"), (last, "mirror")):
        centre = (active.left + active.right) / 2
        rect("metal1", centre - PAD / 2, edge + 0.005, centre + PAD / 2, edge - 0.33)
        pins.append((row, net, centre, edge - 0.15))

    # gates
    rect("poly", poly.left, poly.bottom, last_poly.right, poly.top)
    contact_x = last.right + 0.55
    contact_y = poly.top - 0.15
    rect("poly", last_poly.right - 0.1, contact_y - 0.15, contact_x + 0.15, contact_y + 0.15)
    square("cont", contact_x, contact_y, CONTACT)
    rect("metal1", contact_x - 0.1, contact_y - 0.13, contact_x + 0.1, edge + 0.4)
    rect("metal1", contact_x - PAD / 2, edge + 0.255, contact_x + PAD / 2, edge + 0.585)
    pins.append((row, "VDD", contact_x, edge + 0.42))
    return contact_x + 0.15


def rail_pin(row, net, x, y):
    """A pin on a rail, whose stub crosses its row to the channel."""
    pins.append((row, net, x, y))


def route(slots):
    """Stubs from every pin to its net's track, and the tracks themselves."""
    for row in {pin[0] for pin in pins}:
        spots = sorted(pin[2] for pin in pins if pin[0] is row)
        for a, b in zip(spots, spots[1:]):
            if b - a < PIN_PITCH - 1e-6:
                raise RuntimeError(f"pins of the {row.name} row at x = {a:.3f} and {b:.3f} are too close")
    spans, tracks = {}, {}
    for track_y, nets in slots:
        taken = []
        for net in nets:
            xs = [pin[2] for pin in pins if pin[1] == net]
            if len(xs) < 2:
                raise RuntimeError(f"net {net} has {len(xs)} pins")
            span = (min(xs) - END, max(xs) + END)
            for other in taken:
                if span[0] < other[1] + 0.4 and other[0] < span[1] + 0.4:
                    raise RuntimeError(f"net {net} overlaps another track at y = {track_y}")
            taken.append(span)
            spans[net], tracks[net] = span, track_y
            rect("metal3", span[0], track_y - WIRE / 2, span[1], track_y + WIRE / 2)
    for row, net, x, y in pins:
        if net not in tracks:
            raise RuntimeError(f"net {net} has no track")
        track_y = tracks[net]
        square("via1", x, y, VIA)
        if row.direction > 0:
            rect("metal2", x - WIRE / 2, y - END, x + WIRE / 2, track_y + END)
            square("via2", x, track_y, VIA)
        else:
            square("metal2", x, y, STACK_PAD)
            square("via2", x, y, VIA)
            square("metal3", x, y, STACK_PAD)
            square("via3", x, y, VIA)
            rect("metal4", x - WIRE / 2, y + END, x + WIRE / 2, track_y - END)
            square("via3", x, track_y, VIA)
    return spans, tracks


def clear_spots(row, candidates, count):
    """The first candidates along x that keep a stub's distance from the row's pins."""
    chosen = []
    for x in candidates:
        if all(abs(x - pin[2]) >= PIN_PITCH for pin in pins if pin[0] is row) and \
                all(abs(x - other) >= PIN_PITCH for other in chosen):
            chosen.append(x)
        if len(chosen) == count:
            return chosen
    raise RuntimeError("no clear spot for a stub")


def tail_finger(row, x0, bottom, rail_top):
    """One tail finger lying along the row, source down to a VDD rail under it.

    The gate is contacted on a poly tab left of the active and the drain on
    top carries the tail pin, each at a spot clear of the row's pins.
    """
    cell = pcell("pmos", w=f"{TAIL_FINGER}u", l="4u", ng="1")
    active = pya.DBox()
    for box in shapes_of(cell, "activ"):
        active += box
    turn = pya.DTrans(1, False, 0, 0)
    active = turn * active
    turn = pya.DTrans(1, False, round(x0 - active.left, 3), round(bottom - active.bottom, 3))
    top.insert(pya.DCellInstArray(cell.cell_index(), turn))
    active, poly = pya.DBox(), pya.DBox()
    for box in shapes_of(cell, "activ"):
        active += turn * box
    for box in shapes_of(cell, "poly"):
        poly += turn * box
    source = min((turn * box for box in shapes_of(cell, "metal1")), key=lambda box: box.bottom)

    # source down to the rail
    rect("metal1", source.left, rail_top - 0.1, source.right, source.top)

    # gate
    middle = (poly.top + poly.bottom) / 2
    along = [round(active.left - 0.6 - 0.05 * step, 3) for step in range(40)]
    (vbp_x,) = clear_spots(row, along, 1)
    rect("poly", vbp_x - 0.15, middle - 0.15, poly.left + 0.1, middle + 0.15)
    square("cont", vbp_x, middle, CONTACT)
    rect("metal1", vbp_x - PAD / 2, middle - 0.165, vbp_x + PAD / 2, middle + 0.165)
    pins.append((row, "VBP", vbp_x, middle))

    # drain, pinned at its left end, nearest the pair
    along = [round(active.left + 0.3 + 0.05 * step, 3) for step in range(int((active.width() - 0.6) / 0.05))]
    (tail_x,) = clear_spots(row, along, 1)
    rect("metal1", tail_x - PAD / 2, active.top + 0.005, tail_x + PAD / 2, active.top - 0.33)
    pins.append((row, "tail", tail_x, active.top - 0.15))
    return active


def taps(kind, x0, y0, x1, y1):
    """A tap strip from the kit, width along x and length along y."""
    cell = pcell(kind, w=f"{round(x1 - x0, 3)}u", l=f"{round(y1 - y0, 3)}u")
    place(cell, x0, y0)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Track slots from the bottom of the channel up, each shared by nets that
# do not overlap along x. The slots next to stage1 hold INM, RST and rst_b,
# which are static while the comparator decides, so the first stage sees no
# Miller coupling from the later stages.

SLOTS = [
    ["stage1", "rst_b"],
    ["INM", "RST"],
    ["VBP", "stage2"],
    ["tail", "OUT"],
    ["INP", "VDD", "replica", "stage3"],
    ["mirror", "out_b"],
]
PORTS = ["INP", "INM", "OUT", "RST", "VBP"]

# The tail sets the comparator current and is matched to nothing, so it is
# drawn as two long fingers, one in each VDD well, rather than as units of
# the bias. The model's current per micron falls with finger width, so the
# fingers are 12.25 um rather than 11 um to carry 11 bias units.
TAIL_FINGER = 12.25
TAIL_HEIGHT = 4.68   # the finger's active across the row

lower = Row("lower", +1, 0.0)
channel_bottom = lower.toward(GATE_GAP + CONTACT + 0.5)
slots = [(round(channel_bottom + TRACK_PITCH * (number + 0.5), 3), nets) for number, nets in enumerate(SLOTS)]
channel_top = channel_bottom + TRACK_PITCH * len(SLOTS)
upper = Row("upper", -1, round(channel_top + GATE_GAP + CONTACT + 0.5, 3))

vss_rail = lower.edge - 10.88 - 0.6  # top of the VSS rail, under the upright gain fingers
pair_height = 6.0
tail_bar = upper.edge + pair_height + 0.45
vdd_rail = upper.edge + 0.6 + 0.6    # bottom of the VDD rail, over the small PMOS

# ----------------------------------------------------------------------------
# Lower row: NMOS on the substrate
# ----------------------------------------------------------------------------

# mirror and gain stack, upright
lower.x = mirror_block(lower, 1.0, vss_rail)
lower.x = gain_block(lower, lower.x + 1.5)

# The small NMOS take VSS from a rail of their own just under them, which
# leaves room below for one tail finger.
small_start = lower.x + 1.0
local_vss = lower.edge - 0.3 - 0.6   # top of the small NMOS rail

# reset short across the first stage
# Its columns are closer than two stubs, so the mirror pin moves left.
device(lower, "nmos", 0.15, 0.13, 1, ["mirror", "stage1"], ["RST"], "VSS", local_vss, gap=2.0,
       jogs={0: 1.0}, column_jogs={0: -0.6})

# replica, second and third stages
device(lower, "nmos", 0.15, 3, 1, ["VSS", "replica"], ["mirror"], "VSS", local_vss, gap=1.5)
device(lower, "nmos", 0.3, 3, 2, ["VSS", "stage2", "VSS"], ["stage1", "stage1"], "VSS", local_vss, gap=1.5)
device(lower, "nmos", 0.15, 3, 1, ["VSS", "stage3"], ["mirror"], "VSS", local_vss, gap=1.5)
device(lower, "nmos", 0.3, 0.5, 1, ["VSS", "stage3"], ["RST"], "VSS", local_vss, gap=1.5, jogs={0: -0.8})

# output inverters and reset inverter
device(lower, "nmos", 0.15, 0.13, 1, ["VSS", "out_b"], ["stage3"], "VSS", local_vss, gap=1.5, jogs={0: -0.8})
device(lower, "nmos", 0.3, 0.13, 1, ["VSS", "OUT"], ["out_b"], "VSS", local_vss, gap=1.5, jogs={0: -0.8})
device(lower, "nmos", 0.15, 0.13, 1, ["VSS", "rst_b"], ["RST"], "VSS", local_vss, gap=1.5, jogs={0: -0.8})

small_end = lower.x + 1.0

# small NMOS rail, tied to the ring at its right end
rect("metal1", small_start, local_vss - RAIL, small_end, local_vss)
taps("ptap1", small_start, local_vss - RAIL, small_end - 1.0, local_vss)
rect("metal1", small_end - 0.6, vss_rail - 0.1, small_end, local_vss)

# first tail finger under the small NMOS, in a VDD well of its own
under_top = local_vss - RAIL - 1.35
under_rail = under_top - TAIL_HEIGHT - 0.6   # top of its VDD rail
under = tail_finger(lower, small_start + 1.5, under_top - TAIL_HEIGHT, under_rail)
rect("metal1", small_start, under_rail - RAIL, under.right + 0.5, under_rail)
for fraction in (0.25, 0.75):
    x = round(under.left + fraction * under.width() - 0.5, 2)
    taps("ntap1", x, under_rail - RAIL, x + 1.0, under_rail)
rect("nwell", small_start - 1.0, under_rail - RAIL - 0.6, under.right + 1.0, under.top + 0.31)
along = [round(small_start + 0.3 + 0.05 * step, 3) for step in range(int((under.width() - 1.0) / 0.05))]
(under_vdd_x,) = clear_spots(lower, along, 1)
rail_pin(lower, "VDD", under_vdd_x, under_rail - RAIL / 2)
lower_end = small_end

# ----------------------------------------------------------------------------
# Upper row: input pair in its own well
# ----------------------------------------------------------------------------
# Fingers run dummy A A B B B B A A dummy, A on INP and B on INM, so both
# devices share one centroid. The common source is the well's tie too.

upper.x = 2.0
pair = device(upper, "pmos", 60, 1.12, 10,
              ["tail", "tail", "mirror", "tail", "stage1", "tail*", "stage1", "tail", "mirror", "tail", "tail"],
              ["tail", "INP", "INP", "INM", "INM", "INM", "INM", "INP", "INP", "tail"],
              "tail", tail_bar, gap=0.0)
rect("metal1", pair.left - 0.3, tail_bar, pair.right + 0.3, tail_bar + RAIL)
for fraction in (0.25, 0.75):
    x = round(pair.left + fraction * pair.width() - 0.5, 2)
    taps("ntap1", x, tail_bar, x + 1.0, tail_bar + RAIL)
pair_well = pya.DBox(pair.left - 1.0, pair.bottom - 0.31, pair.right + 1.0, tail_bar + RAIL + 0.6)
rect("nwell", pair_well.left, pair_well.bottom, pair_well.right, pair_well.top)

# ----------------------------------------------------------------------------
# Upper row: PMOS on VDD
# ----------------------------------------------------------------------------

# The two wells sit 2.5 um apart because they are at different potentials.
upper.x = pair_well.right + 2.5 + 1.0
vdd_start = upper.x

# VDD down to the channel for the gain stack
rail_pin(upper, "VDD", upper.x + 0.5, vdd_rail + RAIL / 2)

# replica load and second-stage loads
device(upper, "pmos", 0.3, 1, 1, ["VDD", "replica"], ["replica"], "VDD", vdd_rail, gap=1.5, jogs={0: -0.8})
device(upper, "pmos", 0.6, 1, 2, ["VDD", "stage2", "VDD"], ["replica", "replica"], "VDD", vdd_rail, gap=1.5)

# third stage and stage2 clear
device(upper, "pmos", 0.3, 1, 1, ["VDD", "stage3"], ["stage2"], "VDD", vdd_rail, gap=1.5)
device(upper, "pmos", 0.3, 0.5, 1, ["VDD", "stage2"], ["rst_b"], "VDD", vdd_rail, gap=1.5, jogs={0: -0.8})

# output inverters and reset inverter
device(upper, "pmos", 0.3, 0.13, 1, ["VDD", "out_b"], ["stage3"], "VDD", vdd_rail, gap=1.5, jogs={0: -0.8})
device(upper, "pmos", 0.6, 0.13, 1, ["VDD", "OUT"], ["out_b"], "VDD", vdd_rail, gap=1.5, jogs={0: -0.8})
device(upper, "pmos", 0.3, 0.13, 1, ["VDD", "rst_b"], ["RST"], "VDD", vdd_rail, gap=1.5, jogs={0: -0.8})

upper_end = upper.x

# second tail finger above the VDD rail, over the small PMOS
stacked = tail_finger(upper, vdd_start + 1.5, vdd_rail + RAIL + 0.6, vdd_rail + RAIL)

rect("metal1", vdd_start - 0.5, vdd_rail, upper_end + 0.5, vdd_rail + RAIL)
x = vdd_start
while x + 1.0 < upper_end:
    taps("ntap1", round(x, 2), vdd_rail, round(x, 2) + 1.0, vdd_rail + RAIL)
    x += 12.0
vdd_well = pya.DBox(vdd_start - 1.0, upper.edge - 0.31, upper_end + 1.0, stacked.top + 0.31)
rect("nwell", vdd_well.left, vdd_well.bottom, vdd_well.right, vdd_well.top)

# ----------------------------------------------------------------------------
# Channel and ports
# ----------------------------------------------------------------------------

spans, track_y = route(slots)
for net in PORTS:
    label("metal3", net, spans[net][0] + END, track_y[net])

# VBN has no device inside, so its port is a short labelled piece of Metal3.
vbn_y = track_y["VBP"]
rect("metal3", 0.4, vbn_y - WIRE / 2, 1.4, vbn_y + WIRE / 2)
label("metal3", "VBN", 0.9, vbn_y)

# ----------------------------------------------------------------------------
# Substrate ring on VSS
# ----------------------------------------------------------------------------

right = max(lower_end, upper_end + 1.0) + 2.0
ceiling = max(pair_well.top, vdd_well.top) + 1.0
floor = vss_rail - RAIL
rect("metal1", 0.0, floor, right, vss_rail)
taps("ptap1", 0.0, floor, right, vss_rail)
taps("ptap1", -RAIL, floor, 0.0, ceiling + RAIL)
taps("ptap1", right, floor, right + RAIL, ceiling + RAIL)
taps("ptap1", 0.0, ceiling, right, ceiling + RAIL)
for x0 in (-RAIL, right):
    rect("metal1", x0, floor, x0 + RAIL, ceiling + RAIL)
rect("metal1", -RAIL, ceiling, right + RAIL, ceiling + RAIL)
label("metal1", "VSS", right / 2, floor + RAIL / 2)
label("metal1", "VDD", (vdd_start + upper_end) / 2, vdd_rail + RAIL / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"comparator: {box.width():.2f} um x {box.height():.2f} um, {len(pins)} pins, written to {OUTPUT}")

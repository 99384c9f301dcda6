"""Draw the wadband core (M1, M2, the shared cascode M3, the bias and their MIM and
resistor parts) as build/gds/core.gds, run by `make layout` as
`klayout -zz -r layout/core.py` with KLAYOUT_PATH at the kit's klayout folder.

It places the kit's SG13_dev PCells one at a time and joins them with straight
wires: M1 and M2 in one row with each band's mirror reference among its fingers
between grounded dummies, M3 beside them on one short node x, the PMOS mirror bank
interdigitated with dummies, the constant-gm pair in common centroid, ptap guard
rings and substrate ties around the RF devices, and every port labelled on metal in
the top cell. Sizes follow circuits/core.spice and circuits/bias.spice.
"""

import os

import klayout.db as db

OUTPUT = os.path.join("build", "gds", "core.gds")

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
kit = db.Library.library_by_name("SG13_dev", "sg13g2") or db.Library.library_by_name("SG13_dev")
if kit is None:
    raise RuntimeError("the SG13_dev PCell library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
layer_index = {name: layout.layer(number, datatype) for name, (number, datatype) in LAYERS.items()}
pin_index = {name: layout.layer(LAYERS[name][0], 2) for name in METALS}


def grid(value, step=0.005):
    return round(value / step) * step


def box(layer, left, bottom, right, top_edge):
    edges = [grid(value) for value in (left, bottom, right, top_edge)]
    top.shapes(layer_index[layer]).insert(db.DBox(*edges))


def microns(value):
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return text + "u"


# WIRES AND VIAS
def wire(layer, x1, y1, x2, y2, width):
    half = width / 2
    box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_array(via, x, y, columns, rows):
    x, y = grid(x, 0.01), grid(y, 0.01)
    size, space = (0.42, 0.42) if via == "TopVia1" else (0.19, 0.22)
    if via != "TopVia1" and columns > 3 and rows > 3:
        space = 0.29
    pitch = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            left = x - width / 2 + column * pitch
            bottom = y - height / 2 + row * pitch
            box(via, left, bottom, left + size, bottom + size)
    return width, height


def via_stack(x, y, lower, upper, columns=1, rows=1):
    x, y = grid(x, 0.01), grid(y, 0.01)
    for level in range(METALS.index(lower), METALS.index(upper)):
        via = VIAS[level]
        width, height = via_array(via, x, y, columns, rows)
        for metal, enclosure in ((METALS[level], 0.1 if via == "TopVia1" else 0.05),
                                 (METALS[level + 1], 0.42 if via == "TopVia1" else 0.05)):
            least = {"Metal1": 0.0, "Metal5": 0.0, "TopMetal1": 1.64}.get(metal, 0.4)
            pad_width = max(width + 2 * enclosure, least)
            pad_height = max(height + 2 * enclosure, least)
            box(metal, x - pad_width / 2, y - pad_height / 2, x + pad_width / 2, y + pad_height / 2)


def label(net, layer, left, bottom, right, top_edge):
    top.shapes(pin_index[layer]).insert(db.DBox(left, bottom, right, top_edge))
    centre = db.DVector((left + right) / 2, (bottom + top_edge) / 2)
    top.shapes(pin_index[layer]).insert(db.DText(net, db.DTrans(centre)))


# KIT CELLS
def place(pcell, parameters, x, y, rotation=0):
    x, y = grid(x, 0.01), grid(y, 0.01)
    variant = layout.add_pcell_variant(kit, kit.layout().pcell_id(pcell), parameters)
    transform = db.DTrans(rotation, False, db.DVector(x, y))
    top.insert(db.DCellInstArray(variant, transform))
    return layout.cell(variant), transform


def shapes_of(cell, layer, transform=None):
    transform = transform or db.DTrans()
    found = set()
    for shape in cell.shapes(layout.layer(*LAYERS[layer])).each():
        b = shape.dbbox().transformed(transform)
        found.add((round(b.left, 3), round(b.bottom, 3), round(b.right, 3), round(b.top, 3)))
    return sorted(found)


# VERTICAL CONNECTIONS
# Every connection outside the RF plates is a straight Metal3 line from a pin to its
# net's Metal4 track in the channel. Lines may share an x where their spans do not meet.
verticals = []
LINE_PITCH = 0.6


def line_is_free(x, low, high, net=None):
    for other_x, other_low, other_high, other_net in verticals:
        if net is not None and other_net == net and abs(other_x - x) < 1e-6:
            continue
        if abs(other_x - x) < LINE_PITCH - 1e-6 and high + 0.4 > other_low and low - 0.4 < other_high:
            return False
    return True


class Channel:
    PITCH = 0.7

    def __init__(self, nets, bottom, wide=(), apart=()):
        self.y, self.width, self.extent = {}, {}, {}
        cursor = bottom
        for net in nets:
            width = 1.0 if net in wide else 0.3
            cursor += width / 2
            self.y[net] = cursor
            self.width[net] = width
            cursor += width / 2 + self.PITCH - 0.3
            if net in apart:
                cursor += 2 * self.PITCH
        self.bottom, self.top = bottom, cursor

    def reach(self, net, x):
        low, high = self.extent.get(net, (x, x))
        self.extent[net] = (min(low, x), max(high, x))

    def draw(self):
        unused = [net for net in self.y if net not in self.extent]
        if unused:
            raise RuntimeError(f"tracks that no pin reaches: {unused}")
        for net, (low, high) in self.extent.items():
            wire("Metal4", low - 0.3, self.y[net], high + 0.3, self.y[net], self.width[net])


def connect(net, layer, y, left, right, target=None, stub=0.0):
    """Join a pin (metal layer, at height y, spanning left to right) to its track or to a plate."""
    if target is None:
        target_y = channel.y[net]
    else:
        target_y = target.bottom + 0.4 if target.bottom > y else target.top - 0.4
    low, high = min(y, target_y), max(y, target_y)
    centre = (left + right) / 2
    inner_left, inner_right = min(left + 0.15, centre), max(right - 0.15, centre)
    steps = int((inner_right - inner_left + 2 * stub) / 0.05) + 1
    candidates = [inner_left - stub + step * 0.05 for step in range(steps)]
    candidates = [grid(centre, 0.01)] + sorted({grid(x, 0.01) for x in candidates}, key=lambda x: abs(x - centre))
    shared = [other[0] for other in verticals if other[3] == net and min(candidates) <= other[0] <= max(candidates)]
    candidates = candidates[:1] + shared + candidates[1:]
    for x in candidates:
        if line_is_free(x, low, high, net):
            break
    else:
        near = [v for v in verticals if abs(v[0] - centre) < 4]
        raise RuntimeError(f"no free line for {net} at ({centre:.2f}, {y:.2f}) to {target_y:.2f}: {near}")
    if x < inner_left - 1e-6 or x > inner_right + 1e-6:
        edge = inner_right if x > centre else inner_left
        wire(layer, edge, y, x, y, 0.3)
    verticals.append((x, low, high, net))
    lower, upper = sorted((layer, "Metal3"), key=METALS.index)
    if lower != upper:
        via_stack(x, y, lower, upper)
    wire("Metal3", x, y, x, target_y, 0.28)
    via_stack(x, target_y, "Metal3", "Metal4")
    if target is None:
        channel.reach(net, x)
    return x


class Plate:
    """An RF net drawn as stacked Metal4, Metal5 and TopMetal1 with vias between."""

    def __init__(self, net, left, bottom, right, top_edge, port=True):
        self.net, self.left, self.bottom, self.right, self.top = net, left, bottom, right, top_edge
        for metal in ("Metal4", "Metal5", "TopMetal1"):
            box(metal, left, bottom, right, top_edge)
        columns = max(1, int((right - left - 1.0) / 0.84))
        rows = max(1, int((top_edge - bottom - 1.0) / 0.84))
        via_array("TopVia1", (left + right) / 2, (bottom + top_edge) / 2, columns, rows)
        columns = max(1, int((right - left - 0.3) / 0.48))
        rows = max(1, int((top_edge - bottom - 0.3) / 0.48))
        via_array("Via4", (left + right) / 2, (bottom + top_edge) / 2, columns, rows)
        if port:
            label(net, "TopMetal1", left, bottom, right, top_edge)


# TRANSISTORS
class Mos:
    """A kit MOS with its gate fingers joined on one side, or both, and source and drain straps."""

    def __init__(self, kind, x, y, finger_width, length, fingers, gate_side="top", outer="source",
                 inside=False, both_ends=False):
        x, y = grid(x, 0.01), grid(y, 0.01)
        cell, _ = place(kind, {"w": microns(finger_width * fingers), "l": microns(length),
                               "ng": str(fingers)}, x, y)
        shift = db.DTrans(db.DVector(x, y))
        stripes = shapes_of(cell, "Metal1", shift)
        gates = shapes_of(cell, "GatPoly", shift)
        active = shapes_of(cell, "Activ", shift)
        self.left = min(b[0] for b in active)
        self.right = max(b[2] for b in active)
        stripe_x = sorted((b[0] + b[2]) / 2 for b in stripes)
        gate_x = sorted((b[0] + b[2]) / 2 for b in gates)
        sign = 1 if gate_side == "top" else -1
        if gate_side == "top":
            base = max(max(b[3] for b in active), max(b[3] for b in stripes))
            gate_end = max(b[3] for b in gates)
            far = min(min(b[1] for b in active), min(b[1] for b in stripes))
        else:
            base = min(min(b[1] for b in active), min(b[1] for b in stripes))
            gate_end = min(b[1] for b in gates)
            far = max(max(b[3] for b in active), max(b[3] for b in stripes))

        # GATE STRAP
        bar_left, bar_right = gate_x[0] - 0.15, gate_x[-1] + 0.15
        if bar_right - bar_left < 0.5:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = middle - 0.25, middle + 0.25
        bar_near, bar_far = base + sign * 0.18, base + sign * 0.48
        box("GatPoly", bar_left, min(bar_near, bar_far), bar_right, max(bar_near, bar_far))
        for b in gates:
            if (bar_near - gate_end) * sign > 0:
                box("GatPoly", b[0], min(gate_end, bar_near), b[2], max(gate_end, bar_near))
        contact_y = base + sign * 0.33
        for gate in gate_x:
            box("Cont", gate - 0.08, contact_y - 0.08, gate + 0.08, contact_y + 0.08)
        strap_near, strap_far = base + sign * 0.20, base + sign * 0.50
        far_edge = far
        if both_ends:
            # A wide RF finger is also contacted at its far end, which quarters the poly's share of
            # the gate resistance. Metal1 jumpers at both ends of the device join the two straps,
            # because inside straps leave no other free Metal1 across the fingers.
            if not inside:
                raise RuntimeError("a gate contacted at both ends needs inside straps")
            end_near, end_far = far - sign * 0.18, far - sign * 0.48
            box("GatPoly", bar_left, min(end_near, end_far), bar_right, max(end_near, end_far))
            end_contact_y = far - sign * 0.33
            for gate in gate_x:
                box("Cont", gate - 0.08, end_contact_y - 0.08, gate + 0.08, end_contact_y + 0.08)
            jumper_left, jumper_right = self.left - 1.2, self.right + 1.2
            far_edge = far - sign * 0.80
            box("Metal1", jumper_left, min(far - sign * 0.20, far_edge), jumper_right,
                max(far - sign * 0.20, far_edge))
            for left_edge in (jumper_left, self.right + 0.2):
                box("Metal1", left_edge, min(far_edge, strap_far), left_edge + 1.0, max(far_edge, strap_far))
            self.left, self.right = jumper_left, jumper_right
        bar_left, bar_right = min(bar_left, self.left), max(bar_right, self.right)
        for metal in ("Metal1", "Metal2"):
            box(metal, bar_left, min(strap_near, strap_far), bar_right, max(strap_near, strap_far))
        gate_y = base + sign * 0.35
        for gate in gate_x[::2]:
            box("Via1", gate - 0.095, gate_y - 0.095, gate + 0.095, gate_y + 0.095)

        # SOURCE AND DRAIN STRAPS
        # Inside straps run over the fingers, which keeps the source and drain stripes no
        # longer than the channel is wide; they need fingers of 1.5 um or more.
        inner = "drain" if outer == "source" else "source"
        if inside:
            self.y = {"gate": gate_y, inner: far + sign * 1.05, outer: far + sign * 0.45}
        else:
            self.y = {"gate": gate_y, inner: far - sign * 0.45, outer: far - sign * 1.05}
        self.span = {"gate": (bar_left, bar_right)}
        stripe_sets = {"source": stripe_x[0::2], "drain": stripe_x[1::2]}
        for terminal in ("source", "drain"):
            strap_y = self.y[terminal]
            xs = stripe_sets[terminal]
            for stripe in xs:
                edge = far + sign * 0.02
                if not inside:
                    box("Metal1", stripe - 0.08, min(edge, strap_y), stripe + 0.08, max(edge, strap_y))
                box("Metal1", stripe - 0.145, strap_y - 0.145, stripe + 0.145, strap_y + 0.145)
                box("Via1", stripe - 0.095, strap_y - 0.095, stripe + 0.095, strap_y + 0.095)
            strap_left, strap_right = xs[0] - 0.145, xs[-1] + 0.145
            if strap_right - strap_left < 0.5:
                middle = (strap_left + strap_right) / 2
                strap_left, strap_right = middle - 0.25, middle + 0.25
            box("Metal2", strap_left, strap_y - 0.15, strap_right, strap_y + 0.15)
            self.span[terminal] = (strap_left, strap_right)
        self.bottom = min(min(self.y.values()) - 0.15, far_edge)
        self.top = max(max(self.y.values()) + 0.15, far_edge)
        self.left = min(self.left, bar_left)
        self.right = max(self.right, bar_right)

    def join(self, terminal, net, target=None, stub=0.0, parts=1):
        left, right = self.span[terminal]
        width = (right - left) / parts
        for part in range(parts):
            connect(net, "Metal2", self.y[terminal], left + part * width, left + (part + 1) * width,
                    target, stub)

    def tie(self, net, side="left"):
        """Join gate, source and drain on one Metal2 spine beside the device, for a dummy."""
        spine = self.left - 0.3 if side == "left" else self.right + 0.3
        for terminal in ("gate", "source", "drain"):
            left, right = self.span[terminal]
            wire("Metal2", spine, self.y[terminal], right if side == "right" else left, self.y[terminal], 0.3)
        wire("Metal2", spine, min(self.y.values()), spine, max(self.y.values()), 0.3)
        end = self.y["source"] if abs(self.y["source"] - self.y["gate"]) > abs(self.y["drain"] - self.y["gate"]) \
            else self.y["drain"]
        connect(net, "Metal2", end, spine, spine)

    def wire_up(self, gate, drain, source, stub=0.0):
        self.join("drain", drain, stub=stub)
        self.join("source", source, stub=stub)
        self.join("gate", gate, stub=stub)


# GUARD RINGS AND TAPS
def guard_ring(left, bottom, right, top_edge, width=0.6):
    """A p+ substrate ring with its contacts and Metal1, inner edges at the given box."""
    sides = [
        (left - width, bottom - width, right + width, bottom),
        (left - width, top_edge, right + width, top_edge + width),
        (left - width, bottom, left, top_edge),
        (right, bottom, right + width, top_edge),
    ]
    for side in sides:
        box("Activ", *side)
        box("pSD", side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
    box("Metal1", left - width + 0.07, bottom - width + 0.07, right + width - 0.07, bottom - 0.07)
    box("Metal1", left - width + 0.07, top_edge + 0.07, right + width - 0.07, top_edge + width - 0.07)
    box("Metal1", left - width + 0.07, bottom - width + 0.07, left - 0.07, top_edge + width - 0.07)
    box("Metal1", right + 0.07, bottom - width + 0.07, right + width - 0.07, top_edge + width - 0.07)
    pitch = 0.36
    for row_y in (bottom - width / 2, top_edge + width / 2):
        count = int((right - left + 2 * width - 0.5) / pitch)
        start = (left + right) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            cx = start + index * pitch
            box("Cont", cx - 0.08, row_y - 0.08, cx + 0.08, row_y + 0.08)
    for column_x in (left - width / 2, right + width / 2):
        count = int((top_edge - bottom - 0.5) / pitch)
        start = (bottom + top_edge) / 2 - (count - 1) * pitch / 2
        for index in range(count):
            cy = start + index * pitch
            box("Cont", column_x - 0.08, cy - 0.08, column_x + 0.08, cy + 0.08)
    return top_edge + width / 2, bottom - width / 2


def tap_rail(kind, left, right, y, net, pitch=12.0):
    """A row of kit taps on one Metal1 rail, tied to its track at both ends."""
    count = int((right - left) / pitch) + 1
    for index in range(count):
        place(kind, {"w": "1u", "l": "1u"}, left + index * (right - left - 1.0) / max(count - 1, 1), y)
    box("Metal1", left + 0.08, y + 0.1, right - 0.08, y + 0.9)
    connect(net, "Metal1", y + 0.5, left + 0.1, left + 8.0)
    connect(net, "Metal1", y + 0.5, right - 8.0, right - 0.1)


# RESISTORS AND CAPACITORS
def resistor(kind, first, second, width, length, left, y):
    """A kit resistor laid along x from left, its first terminal at the right end."""
    cell, transform = place(kind, {"w": microns(width), "l": microns(length), "b": "0"},
                            left + length + 0.7, y, rotation=1)
    pads = shapes_of(cell, "Metal1", transform)
    pads.sort(key=lambda b: b[0])
    for pad, net in zip(pads, (second, first)):
        pad_left, bottom, pad_right, top_edge = pad
        connect(net, "Metal1", (bottom + top_edge) / 2, pad_left, pad_right, stub=1.0)
    return max(b[2] for b in pads)


def capacitor(top_net, bottom_net, size, x, y, facing="down", bottom_pin=True, port=False):
    """A kit MIM whose plates are brought out on the side that faces the channel."""
    place("cmim", {"w": microns(size), "l": microns(size)}, x, y)
    if port:
        label(top_net, "TopMetal1", x + 1.0, y + 1.0, x + size - 1.0, y + size - 1.0)
    if facing == "down":
        edge, tab_end = y - 0.3, y - 2.9
    else:
        edge, tab_end = y + size + 0.3, y + size + 2.9
    if bottom_pin:
        connect(bottom_net, "Metal5", edge, x, x + size / 2 - 1.5)
    if port:
        return x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6
    target_y = channel.y[top_net]
    low, high = min(tab_end, target_y), max(tab_end, target_y)
    choices = [grid(x + size - 1.2 - step * 0.1, 0.01) for step in range(int(size / 2 / 0.1))]
    tab_x = next((c for c in choices if line_is_free(c, low, high)), None)
    if tab_x is None:
        raise RuntimeError(f"no free line for the top plate of {top_net}")
    wire("TopMetal1", tab_x, y + size / 2, tab_x, tab_end, 1.64)
    connect(top_net, "TopMetal1", tab_end, tab_x, tab_x)
    return x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6


# NETS OF THE CHANNEL
# g1 and g2 take the edge of the channel nearest their devices, with no neighbour on one
# side and a wider gap on the other; their spans do not overlap.
TRACKS = [
    "g1", "g2", "nlo", "nhi", "vss", "vg3", "vg_lo", "vg_hi", "nb", "nr", "st", "stk", "pb", "aw", "sb",
    "sbd", "sdb",
    "en_lo", "en_hi", "pr_lo", "pr_hi", "pln", "phn", "enb_lo", "enb_hi", "prb_lo", "prb_hi",
    "dly_lo", "dly_hi", "byp1", "byp2", "vbn", "sbm", "sbn", "dlo", "dhi", "vdd",
]
ROW_Y = 0.0
channel = Channel(TRACKS, ROW_Y + 10.0, wide=("vdd", "vss"), apart=("g2",))
PMOS_Y = channel.top + 3.0
PMOS_HEIGHT = 8.0  # widest PMOS finger

# COMMON-SOURCE PAIR AND CASCODE
# Each band's reference sits among its device's fingers, between two grounded dummies.
# The gates face the channel, the drains meet on one Metal2 line below the row.
REFERENCE_FINGERS = {"lo": 4, "hi": 2}  # xrlo1 to xrlo4 and xrhi1 and xrhi2, one finger each
RF_FINGER = 4.0
X_LINE_Y = ROW_Y - 1.05
cursor = 0.0


def join_x(device, terminal):
    """Drop the device's strap on node x to the Metal2 line under the row."""
    left, right = device.span[terminal]
    box("Metal2", left, X_LINE_Y - 0.15, right, device.y[terminal] + 0.15)
    device.bottom = X_LINE_Y - 0.3


def rf_half(fingers, finger_width=RF_FINGER):
    global cursor
    device = Mos("nmos", cursor + 1.2, ROW_Y, finger_width, 0.13, fingers, gate_side="top", outer="drain", inside=True,
                 both_ends=True)
    join_x(device, "drain")
    cursor = device.right + 1.2
    return device


def reference(drain, gate, fingers):
    global cursor
    left_dummy = Mos("nmos", cursor, ROW_Y, RF_FINGER, 0.13, 1, gate_side="bottom")
    device = Mos("nmos", left_dummy.right + 1.2, ROW_Y, RF_FINGER, 0.13, fingers, gate_side="bottom")
    right_dummy = Mos("nmos", device.right + 1.2, ROW_Y, RF_FINGER, 0.13, 1, gate_side="bottom")
    cursor = right_dummy.right + 1.2
    left_dummy.tie("vss", "left")
    right_dummy.tie("vss", "right")
    device.wire_up(gate, drain, "vss", stub=0.6)
    return device


def ring_around(devices, margin=1.0):
    left = min(d.left for d in devices) - margin
    right = max(d.right for d in devices) + margin
    bottom = min(d.bottom for d in devices) - margin
    top_edge = max(d.top for d in devices) + margin
    ring_top, _ = guard_ring(left, bottom, right, top_edge)
    for fraction in (0.1, 0.9):
        x = left + (right - left) * fraction
        connect("vss", "Metal1", ring_top, x - 1.0, x + 1.0)
    return left, bottom, right, top_edge


m1_first = rf_half(24)
reference_lo = reference("nlo", "vg_lo", REFERENCE_FINGERS["lo"])
m1_second = rf_half(24)
ring_lo = ring_around([m1_first, m1_second])
cursor = ring_lo[2] + 3.0
m3 = Mos("nmos", cursor, ROW_Y, 4.0, 0.13, 48, gate_side="top", outer="source", inside=True)
join_x(m3, "source")
cursor = m3.right + 1.0
ring_cascode = ring_around([m3])
cursor = ring_cascode[2] + 3.0
m2_first = rf_half(10)
reference_hi = reference("nhi", "vg_hi", REFERENCE_FINGERS["hi"])
m2_second = rf_half(10)
ring_hi = ring_around([m2_first, m2_second])
rf_right = ring_hi[2]

for device in (m1_first, m1_second):
    device.join("gate", "g1", parts=3)
for device in (m2_first, m2_second):
    device.join("gate", "g2", parts=2)
m3.join("gate", "vg3", parts=2)

# NODE X
wire("Metal2", m1_first.span["drain"][0], X_LINE_Y, m2_second.span["drain"][1], X_LINE_Y, 0.3)

# RF PLATES
plate_top = ring_lo[1] - 2.5
plate_bottom = plate_top - 6.0
s_lo = Plate("s_lo", ring_lo[0], plate_bottom, ring_lo[2], plate_top)
out = Plate("out", ring_cascode[0], plate_bottom, ring_cascode[2], plate_top)
s_hi = Plate("s_hi", ring_hi[0], plate_bottom, ring_hi[2], plate_top)
for device in (m1_first, m1_second):
    device.join("source", "s_lo", target=s_lo, parts=6)
m3.join("drain", "out", target=out, parts=8)
for device in (m2_first, m2_second):
    device.join("source", "s_hi", target=s_hi, parts=3)

# BIAS DEVICES
# Name, drain, gate, source, body, total width, length and fingers, as in the bias schematic.
NMOS_DEVICES = [
    ("xtnhi", "vg_hi", "pr_hi", "g2", "vss", 2.0, 0.13, 1),
    ("xgohi", "g2", "enb_hi", "vss", "vss", 1.0, 0.13, 1),
    ("xclo", "vg_lo", "vg3", "nlo", "vss", 12.0, 0.13, 3),
    ("xofflo", "vg_lo", "sb", "vss", "vss", 0.5, 0.13, 1),
    ("xplin", "pr_lo", "prb_lo", "vss", "vss", 2.0, 0.13, 1),
    ("xpln1", "prb_lo", "en_lo", "pln", "vss", 4.0, 0.13, 2),
    ("xpln2", "pln", "dly_lo", "vss", "vss", 4.0, 0.13, 2),
    ("xilon", "enb_lo", "en_lo", "vss", "vss", 0.5, 0.13, 1),
    ("xpdlo", "en_lo", "vdd", "vss", "vss", 0.15, 10.0, 1),
    ("xsbn1", "sb", "en_lo", "vss", "vss", 0.5, 0.13, 1),
    ("xsbn2", "sb", "en_hi", "vss", "vss", 0.5, 0.13, 1),
    ("xstn", "st", "nb", "vss", "vss", 2.0, 0.5, 1),
    ("xstk", "stk", "st", "vss", "vss", 1.0, 0.5, 1),
    ("xstg", "pb", "aw", "stk", "vss", 1.0, 0.13, 1),
    ("xawn", "aw", "sb", "vss", "vss", 0.5, 0.13, 1),
    ("xoffnb", "nb", "sb", "vss", "vss", 0.5, 0.13, 1),
    ("xsdn", "sdb", "sbd", "vss", "vss", 0.5, 0.13, 1),
    ("xnbn", "vbn", "vbn", "vss", "vss", 2.0, 0.5, 1),
    ("xoffbn", "vbn", "sb", "vss", "vss", 1.0, 0.13, 1),
    ("xpdhi", "en_hi", "vdd", "vss", "vss", 0.15, 10.0, 1),
    ("xihin", "enb_hi", "en_hi", "vss", "vss", 0.5, 0.13, 1),
    ("xphn1", "prb_hi", "en_hi", "phn", "vss", 4.0, 0.13, 2),
    ("xphn2", "phn", "dly_hi", "vss", "vss", 4.0, 0.13, 2),
    ("xphin", "pr_hi", "prb_hi", "vss", "vss", 2.0, 0.13, 1),
    ("xoffhi", "vg_hi", "sb", "vss", "vss", 0.5, 0.13, 1),
    ("xchi", "vg_hi", "vg3", "nhi", "vss", 10.0, 0.13, 2),
    ("CONSTANT_GM", None, None, None, None, 0, 0, 0),
]
LO_GATE_DEVICES = [  # beside M1, to keep g1 short
    ("xtnlo", "vg_lo", "pr_lo", "g1", "vss", 16.0, 0.13, 4),
    ("xgolo", "g1", "enb_lo", "vss", "vss", 1.0, 0.13, 1),
]
PMOS_DEVICES = [
    ("xtplo", "vg_lo", "prb_lo", "g1", "vg_lo", 64.0, 0.13, 8),
    ("MIRROR_BANK", None, None, None, None, 0, 0, 0),
    ("xtphi", "vg_hi", "prb_hi", "g2", "vg_hi", 16.0, 0.13, 2),
    ("xswlo", "vg_lo", "sb", "dlo", "vdd", 16.0, 0.13, 2),
    ("xplp1", "prb_lo", "en_lo", "vdd", "vdd", 4.0, 0.13, 2),
    ("xplp2", "prb_lo", "dly_lo", "vdd", "vdd", 4.0, 0.13, 2),
    ("xplip", "pr_lo", "prb_lo", "vdd", "vdd", 4.0, 0.13, 2),
    ("xilop", "enb_lo", "en_lo", "vdd", "vdd", 1.0, 0.13, 1),
    ("xsbp1", "sbm", "en_lo", "vdd", "vdd", 1.0, 0.13, 1),
    ("xsbp2", "sb", "en_hi", "sbm", "vdd", 1.0, 0.13, 1),
    ("xstp", "st", "vss", "vdd", "vdd", 0.15, 10.0, 1),
    ("xawp", "aw", "sb", "vdd", "vdd", 1.0, 0.13, 1),
    ("xsdp", "sdb", "sbd", "vdd", "vdd", 1.0, 0.13, 1),
    ("xwklo", "dly_lo", "sdb", "vdd", "vdd", 1.0, 0.13, 1),
    ("xwkhi", "dly_hi", "sdb", "vdd", "vdd", 1.0, 0.13, 1),
    ("xswbn", "vbn", "sb", "sbn", "vdd", 4.0, 0.13, 2),
    ("xihip", "enb_hi", "en_hi", "vdd", "vdd", 1.0, 0.13, 1),
    ("xphp1", "prb_hi", "en_hi", "vdd", "vdd", 4.0, 0.13, 2),
    ("xphp2", "prb_hi", "dly_hi", "vdd", "vdd", 4.0, 0.13, 2),
    ("xphip", "pr_hi", "prb_hi", "vdd", "vdd", 4.0, 0.13, 2),
    ("xswhi", "vg_hi", "sb", "dhi", "vdd", 16.0, 0.13, 2),
]

# PMOS mirror bank: drain net and fingers of xplo, xphi, xpa, xpb and xpbn, all 8 um by 1 um.
BANK_FINGERS = {"dlo": 17, "dhi": 13, "nb": 2, "pb": 2, "sbn": 2}
BANK_UNIT = (8.0, 1.0)

# The constant-gm pair in two-finger units of 6 um by 1 um, xna at the centre.
CONSTANT_GM_UNITS = [("pb", "nr"), ("pb", "nr"), ("nb", "vss"), ("pb", "nr"), ("pb", "nr")]
CONSTANT_GM_UNIT = (6.0, 1.0)

SMALL_GAP = 2.6
UNIT_GAP = 0.6


def interleave(counts):
    """Spread units of several devices along a line, mirrored about its centre."""
    half = {net: count // 2 for net, count in counts.items()}
    total = sum(half.values())
    sequence = []
    placed = {net: 0 for net in counts}
    for position in range(total):
        net = max(half, key=lambda n: (half[n] * (position + 1) / total - placed[n], half[n]))
        placed[net] += 1
        sequence.append(net)
    centre = [net for net, count in counts.items() if count % 2]
    return sequence + centre + sequence[::-1]


def bank_units(fingers):
    """Two-finger units of each mirror, interleaved; an odd finger goes to the centre of the bank."""
    units = [(net, 2) for net in interleave({net: count // 2 for net, count in fingers.items()})]
    middle = len(units) // 2
    return units[:middle] + [(net, 1) for net, count in fingers.items() if count % 2] + units[middle:]


def single(kind, entry, x, y, gate_side):
    name, drain, gate, source, body, width, length, fingers = entry
    device = Mos(kind, x, y, grid(width / fingers, 0.01), length, fingers, gate_side=gate_side)
    device.wire_up(gate, drain, source, stub=1.0)
    return device


def dummy(kind, x, y, finger_width, length, fingers, gate_side, rail, side):
    device = Mos(kind, x, y, finger_width, length, fingers, gate_side=gate_side)
    device.tie(rail, side)
    return device


# PMOS ROW
# The mirror bank sits above the RF devices, whose wide straps leave room for its lines.
# A device whose body is not VDD gets a well and tap of its own; the others share wells
# tied to VDD by a rail of taps.
def close_well(left, right):
    if right > left:
        tap_rail("ntap1", left - 2.0, right, PMOS_Y + PMOS_HEIGHT + 1.4, "vdd")
        box("NWell", left - 2.6, PMOS_Y - 0.6, right + 0.6, PMOS_Y + PMOS_HEIGHT + 3.0)


cursor = -36.0
well_left = None
for entry in PMOS_DEVICES:
    if entry[0] == "MIRROR_BANK":
        if well_left is None:
            well_left = cursor
        finger_width, length = BANK_UNIT
        end = dummy("pmos", cursor + 0.6, PMOS_Y, finger_width, length, 2, "top", "vdd", "left")
        bank_left = end.left
        cursor = end.right + UNIT_GAP
        for drain, fingers in bank_units(BANK_FINGERS):
            unit = Mos("pmos", cursor, PMOS_Y, finger_width, length, fingers, gate_side="top")
            unit.wire_up("pb", drain, "vdd")
            cursor = unit.right + UNIT_GAP
        end = dummy("pmos", cursor, PMOS_Y, finger_width, length, 2, "top", "vdd", "right")
        box("pSD", bank_left - 0.18, PMOS_Y - 0.3, end.right + 0.18, PMOS_Y + finger_width + 0.3)
        cursor = end.right + SMALL_GAP
        continue
    body = entry[4]
    if body == "vdd":
        if well_left is None:
            well_left = cursor
        device = single("pmos", entry, cursor, PMOS_Y, "top")
        cursor = device.right + SMALL_GAP
        continue
    if well_left is not None:
        close_well(well_left, cursor - SMALL_GAP)
        well_left = None
        cursor += 3.0
    device = single("pmos", entry, cursor, PMOS_Y, "top")
    place("ntap1", {"w": "1u", "l": "1u"}, device.right + 1.0, PMOS_Y)
    connect(body, "Metal1", PMOS_Y + 0.5, device.right + 1.2, device.right + 1.8, stub=1.0)
    box("NWell", device.left - 0.6, PMOS_Y - 0.6, device.right + 2.6, device.top - 0.6)
    cursor = device.right + 2.0 + SMALL_GAP + 3.0
if well_left is not None:
    close_well(well_left, cursor - SMALL_GAP)
pmos_row_right = cursor

# NMOS ROW
for number, entry in enumerate(LO_GATE_DEVICES):
    single("nmos", entry, ring_lo[0] - 8.0 - 5.0 * number, ROW_Y, "bottom")
cursor = rf_right + 4.0
nmos_row_left = cursor
for entry in NMOS_DEVICES:
    if entry[0] == "CONSTANT_GM":
        cursor = max(cursor, pmos_row_right)  # its units leave no room for lines from above
        units = [dummy("nmos", cursor, ROW_Y, *CONSTANT_GM_UNIT, 2, "bottom", "vss", "left")]
        cursor = units[-1].right + UNIT_GAP
        for drain, source in CONSTANT_GM_UNITS:
            unit = Mos("nmos", cursor, ROW_Y, *CONSTANT_GM_UNIT, 2, gate_side="bottom")
            unit.wire_up("nb", drain, source)
            cursor = unit.right + UNIT_GAP
        units.append(dummy("nmos", cursor, ROW_Y, *CONSTANT_GM_UNIT, 2, "bottom", "vss", "right"))
        cursor = units[-1].right + SMALL_GAP
        continue
    device = single("nmos", entry, cursor, ROW_Y, "bottom")
    cursor = device.right + SMALL_GAP
nmos_row_right = cursor
tap_rail("ptap1", nmos_row_left - 2.0, nmos_row_right, ROW_Y - 2.4, "vss")

# RESISTORS
# They sit past the end of the NMOS row, so their lines cross no device.
# Name, kind, first and second terminal, width and length; one list a row.
RESISTOR_ROWS = [
    [("xosrlo", "rppd", "enb_lo", "dly_lo", 0.5, 59.0)],
    [("xosrhi", "rppd", "enb_hi", "dly_hi", 0.5, 59.0)],
    [("xsdr", "rppd", "sb", "sbd", 0.5, 68.0)],
    [("xfd3", "rppd", "vdd", "vg3", 0.5, 19.0), ("xrgm", "rppd", "nr", "vss", 2.0, 14.0),
     ("xbyr1", "rsil", "byp1", "vss", 4.0, 4.5), ("xbyr2", "rsil", "byp2", "vss", 4.0, 4.5)],
]
row_y = channel.top + 3.0
for number, row in enumerate(RESISTOR_ROWS):
    cursor = nmos_row_right + 3.0 + 3.0 * number
    for name, kind, first, second, width, length in row:
        cursor = resistor(kind, first, second, width, length, cursor, row_y) + 5.0
    row_y += max(entry[4] for entry in row) + 3.0
resistor_top = row_y

# CAPACITORS
# Top plate, bottom plate and size, as in the schematics; C_added is drawn on its own.
INPUT_BLOCKS = [("lg_lo", "g1", 58.0), ("lg_hi", "g2", 36.0)]  # xcblo, xcbhi, top plates are ports
LOW_CAPACITORS = [("vdd", "byp1", 58.0), ("vdd", "byp2", 58.0)]  # xbyc1, xbyc2
CASCODE_CAPACITORS = [("vg3", "vss", 58.0), ("vg3", "vss", 58.0)]  # xdc3a, xdc3b
HIGH_CAPACITORS = [  # xdclo, xdchi, xcbn, xosclo, xoschi, xcplo, xcphi, xsdc
    ("vg_lo", "vss", 36.0), ("vg_hi", "vss", 36.0), ("vbn", "vss", 20.0), ("dly_lo", "vss", 26.0),
    ("dly_hi", "vss", 26.0), ("prb_lo", "vdd", 18.0), ("prb_hi", "vdd", 18.0), ("sbd", "vss", 26.0),
]

# GATE FEEDS
# Each feed lies under its band's plate, next to the device it biases.
feed_y = s_lo.bottom - 3.0
resistor("rppd", "vg_lo", "g1", 0.5, 38.0, s_lo.left + 14.0, feed_y)  # xfdlo
resistor("rppd", "vg_hi", "g2", 0.5, 38.0, s_hi.right - 40.0, feed_y)  # xfdhi

# CAPACITORS BELOW THE ROWS
# C_added hangs below the s_lo plate, its bottom plate joined to the plate on Metal5.
cadd_size = 6.5
cadd_x, cadd_y = s_lo.left + 2.0, s_lo.bottom - 3.0 - cadd_size
capacitor("g1", "s_lo", cadd_size, cadd_x, cadd_y, facing="down", bottom_pin=False)
box("Metal5", cadd_x - 0.6, cadd_y + cadd_size, cadd_x + cadd_size + 0.6, s_lo.bottom)
cursor = cadd_x + cadd_size + 4.0
low_caps_top = feed_y - 3.0
for top_net, bottom_net, size in INPUT_BLOCKS:
    capacitor(top_net, bottom_net, size, cursor, low_caps_top - size, facing="up", port=True)
    cursor += size + 5.0
cursor = max(cursor, nmos_row_left)
for top_net, bottom_net, size in LOW_CAPACITORS:
    capacitor(top_net, bottom_net, size, cursor, ROW_Y - 6.0 - size, facing="up")
    cursor += size + 5.0

# CAPACITORS ABOVE THE ROWS
cursor = -30.0
high_caps_bottom = max(resistor_top, PMOS_Y + PMOS_HEIGHT + 4.0) + 4.0
for top_net, bottom_net, size in HIGH_CAPACITORS + CASCODE_CAPACITORS:
    capacitor(top_net, bottom_net, size, cursor, high_caps_bottom, facing="down")
    cursor += size + 5.0

# PORTS
for number, net in enumerate(("vdd", "vss", "en_lo", "en_hi", "vbn")):
    x = -44.0 - 4.0 * number
    via_stack(x, channel.y[net], "Metal4", "TopMetal1")
    channel.reach(net, x)
    label(net, "TopMetal1", x - 0.8, channel.y[net] - 0.8, x + 0.8, channel.y[net] + 0.8)

channel.draw()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

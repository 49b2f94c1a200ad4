# pt_cgm layout
# Run from the project root with the KLayout interpreter, which also needs gdstk:
#   $PYTHON_EXE layout/pt_cgm.py        (or: make layout)
# It writes build/layout/pt_cgm.gds, top cell pt_cgm.

import json
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT_DIR = os.path.join(ROOT, "build", "layout")
DEVICES_GDS = os.path.join(OUT_DIR, "pt_cgm_devices.gds")
OUT_GDS = os.path.join(OUT_DIR, "pt_cgm.gds")

# layers (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
TEXT = 25

# PCell geometry of nmosHV and pmosHV: source/drain strips 0.3 wide, gate 0.34 into the pitch
STRIP = 0.3
GATE_INSET = 0.34
STRIP_SPACE = 0.38

# routing
BUS = 0.7
BUS_GAP = 0.4
STUB = 0.3
VIA = 0.19
RING = 0.62
RING_M1 = 0.5
RING_MARGIN = 1.5
WELL_MARGIN = 0.7

# Each pair row is two equal PCells side by side, and each tail row one. Every PCell carries
# a dummy finger at each end, so its w and ng exceed the schematic's by two fingers.
DEVICES = {
    "n_pair_row": ["nmosHV", {"w": "48u", "l": "6u", "ng": "8"}],
    "n_tail_row": ["nmosHV", {"w": "80u", "l": "2u", "ng": "10"}],
    "p_pair_row": ["pmosHV", {"w": "48u", "l": "2u", "ng": "8"}],
    "p_tail_row": ["pmosHV", {"w": "216u", "l": "2u", "ng": "18"}],
}

# Pair rows, finger by finger between the dummies of the left PCell: A is the pair half on
# INP, B on INN, C and E the selector halves on INP and INN. The right PCell takes the mirror
# order, so every group has its centroid in the middle of the row and one finger in each
# current direction.
# A pair half split about the middle has no finger of its own to share a drain strip with.
# Its drains face the end dummies instead, each with its gate and both strips on that drain,
# which LVS drops as shorted. A and B then have the same neighbours (a dummy and a C finger).
PAIR_HALF = "ACEECB"
PAIR_GATE = {"A": "INP", "C": "INP", "B": "INN", "E": "INN"}
N_DRAIN = {"A": "DN1", "B": "DN2", "C": "SEL", "E": "SEL"}
P_DRAIN = {"A": "DP1", "B": "DP2", "C": "SEL", "E": "SEL"}
DUMMY = "D"


def pair_fingers(mirrored):
    half = PAIR_HALF[::-1] if mirrored else PAIR_HALF
    return DUMMY + half + DUMMY


def strip_nets(fingers, drains, source):
    """Net of each source/drain strip of one pair PCell; the end dummies take their neighbour's drain."""
    last = len(fingers)
    nets = []
    for k in range(last + 1):
        if k in (0, 1):
            nets.append(drains[fingers[1]])
        elif k in (last - 1, last):
            nets.append(drains[fingers[last - 2]])
        elif k % 2 == 0:
            nets.append(source)
        else:
            sharing = {drains[fingers[k - 1]], drains[fingers[k]]}
            assert len(sharing) == 1, f"strip {k} would join drains {sharing}"
            nets.append(sharing.pop())
    return nets


def snap(value):
    return round(value / 0.005) * 0.005


def finger(name):
    """Channel length and finger width of a device in DEVICES, in um."""
    _, parameters = DEVICES[name]
    length = float(parameters["l"].rstrip("u"))
    width = float(parameters["w"].rstrip("u")) / int(parameters["ng"])
    return length, width


def active_width(name):
    length, _ = finger(name)
    return int(DEVICES[name][1]["ng"]) * (length + STRIP_SPACE) + STRIP


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, text, layer, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT))

    # a pair of cuts, one above the other, centred on x inside a bus
    def via_pair(self, layer, x, bus):
        y0, y1 = bus
        for y in (y0 + 0.05, y1 - 0.05 - VIA):
            self.box(layer, x - VIA / 2, y, x + VIA / 2, y + VIA)

    def bus(self, layer, x0, x1, bus):
        self.box(layer, x0, bus[0], x1, bus[1])

    # a source/drain strip of a PCell carried on Metal1 to a bus, with Via1 there
    def strip_to_bus(self, strip_x, edge_y, bus):
        low, high = min(edge_y, bus[0]), max(edge_y, bus[1])
        self.box(METAL1, strip_x + 0.07, low, strip_x + 0.23, high)
        self.box(METAL1, strip_x, bus[0], strip_x + STRIP, bus[1])
        self.via_pair(VIA1, strip_x + STRIP / 2, bus)

    def strip_to_y(self, strip_x, edge_y, y):
        self.box(METAL1, strip_x + 0.07, edge_y, strip_x + 0.23, y)

    # poly head beyond the channel with a row of contacts; returns the Metal1 pad's y span
    def gate_head(self, gate_x0, gate_x1, edge_y, side):
        def y(offset):
            return edge_y + side * offset

        self.box(GATPOLY, gate_x0, y(0), gate_x1, y(0.55))
        span = gate_x1 - gate_x0 - 0.4
        count = max(1, int((span - 0.16) / 0.36) + 1)
        start = (gate_x0 + gate_x1) / 2 - ((count - 1) * 0.36 + 0.16) / 2
        for index in range(count):
            x = start + index * 0.36
            self.box(CONT, x, y(0.25), x + 0.16, y(0.41))
        self.box(METAL1, gate_x0 + 0.15, y(0.2), gate_x1 - 0.15, y(0.46))
        return tuple(sorted((y(0.2), y(0.46))))

    def gate_to_bus(self, gate_x0, gate_x1, pad, bus):
        centre = (gate_x0 + gate_x1) / 2
        low, high = min(pad[0], bus[0]), max(pad[1], bus[1])
        self.box(METAL1, centre - STUB / 2, low, centre + STUB / 2, high)
        self.via_pair(VIA1, centre, bus)

    # tap ring on its outer edge; p rings get pSD, n rings sit in a well drawn by the caller
    def ring(self, x0, y0, x1, y1, kind):
        sides = [
            (x0, y0, x1, y0 + RING),
            (x0, y1 - RING, x1, y1),
            (x0, y0, x0 + RING, y1),
            (x1 - RING, y0, x1, y1),
        ]
        inset = (RING - RING_M1) / 2
        for sx0, sy0, sx1, sy1 in sides:
            self.box(ACTIV, sx0, sy0, sx1, sy1)
            self.box(METAL1, sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
            if kind == "p":
                self.box(PSD, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)

        # contacts along the centre line of each side
        middle = (RING - 0.16) / 2
        for yc in (y0 + middle, y1 - RING + middle):
            self.contact_line(x0 + 0.23, x1 - 0.23, yc, horizontal=True)
        for xc in (x0 + middle, x1 - RING + middle):
            self.contact_line(y0 + RING + 0.2, y1 - RING - 0.2, xc, horizontal=False)

    def contact_line(self, start, stop, other, horizontal):
        count = int((stop - start - 0.16) / 0.5) + 1
        first = (start + stop) / 2 - ((count - 1) * 0.5 + 0.16) / 2
        for index in range(count):
            a = first + index * 0.5
            if horizontal:
                self.box(CONT, a, other, a + 0.16, other + 0.16)
            else:
                self.box(CONT, other, a, other + 0.16, a + 0.16)


class Row:
    """One placed multi-finger PCell: strip k starts at strip_x(k), gate k spans gate(k)."""

    def __init__(self, drawing, cell, x, y):
        self.length, self.width = finger(cell.name)
        self.fingers = int(DEVICES[cell.name][1]["ng"])
        self.pitch = self.length + STRIP_SPACE
        self.x, self.y = x, y
        self.x1 = x + active_width(cell.name)
        self.top = y + self.width
        drawing.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))

    def strip_x(self, k):
        return self.x + k * self.pitch

    def gate(self, k):
        x0 = self.strip_x(k) + GATE_INSET
        return x0, x0 + self.length


def buses_above(y, names, gap_first):
    spans, y = {}, y + gap_first
    for name in names:
        spans[name] = (y, y + BUS)
        y += BUS + BUS_GAP
    return spans, y - BUS_GAP


def build_devices():
    os.makedirs(OUT_DIR, exist_ok=True)
    python = os.environ.get("PYTHON_EXE", sys.executable)
    helper = os.path.join(ROOT, "layout", "pt_cgm_devices.py")
    subprocess.run([python, helper, DEVICES_GDS, json.dumps(DEVICES)], check=True)
    cells = {cell.name: cell for cell in gdstk.read_gds(DEVICES_GDS).cells}
    missing = set(DEVICES) - set(cells)
    if missing:
        sys.exit(f"pt_cgm: device cells missing from {DEVICES_GDS}: {sorted(missing)}")
    return cells


def pair_row(draw, row, fingers, drains, source, gates_up, sd_buses, gate_buses):
    """Wire one pair PCell: sources on CSN or CSP, drains to their buses, gate heads on one side."""
    gate_edge = row.top if gates_up else row.y
    sd_edge = row.y if gates_up else row.top
    side = 1 if gates_up else -1
    nets = strip_nets(fingers, drains, source)
    last = row.fingers

    # source and drain strips; the dummies' outer strips join through their gate straps
    for k in range(1, last):
        draw.strip_to_bus(row.strip_x(k), sd_edge, sd_buses[nets[k]])

    # gates
    for k, finger in enumerate(fingers):
        x0, x1 = row.gate(k)
        pad = draw.gate_head(x0, x1, gate_edge, side)
        if finger != DUMMY:
            draw.gate_to_bus(x0, x1, pad, gate_buses[PAIR_GATE[finger]])
            continue

        # strap the dummy's gate to both of its strips
        strap_y = pad[1] if gates_up else pad[0]
        for strip in (k, k + 1):
            draw.strip_to_y(row.strip_x(strip), gate_edge, strap_y)
        draw.box(METAL1, row.strip_x(k) + 0.07, pad[0], row.strip_x(k + 1) + 0.23, pad[1])


def tail_row(draw, row, gate_bus, drain_bus, source_y, gates_up):
    """Wire a tail: the end fingers are dummies on the source net, which is also the bulk."""
    gate_edge = row.top if gates_up else row.y
    drain_edge = row.y if gates_up else row.top
    side = 1 if gates_up else -1
    last = row.fingers

    # sources run to the ring, drains to the drain bus
    for k in range(last + 1):
        if k in (0, 1, last - 1, last) or k % 2:
            draw.strip_to_y(row.strip_x(k), gate_edge, source_y)
        else:
            draw.strip_to_bus(row.strip_x(k), drain_edge, drain_bus)

    for k in range(last):
        x0, x1 = row.gate(k)
        pad = draw.gate_head(x0, x1, gate_edge, side)
        if k in (0, last - 1):
            draw.box(METAL1, row.strip_x(k) + 0.07, pad[0], row.strip_x(k + 1) + 0.23, pad[1])
        else:
            draw.gate_to_bus(x0, x1, pad, gate_bus)


def main():
    devices = build_devices()
    library = gdstk.Library("pt_cgm", unit=1e-6, precision=1e-9)
    top = library.new_cell("pt_cgm")
    for cell in devices.values():
        library.add(cell)
    draw = Drawing(top)
    ring_to_row = RING + RING_MARGIN

    # n pair row of two PCells; x = 0 is the left one's active edge
    pair_gap = 0.6
    n_ring_y0 = 0.0
    n_tail_y = n_ring_y0 + RING + 0.6 + BUS + 0.5 + 0.46 + 0.3

    # Each drain bus has SEL on one side and CSN on the other, so SEL couples equally into
    # both. The tail feeds the lower CSN bus and the pair the upper, joined at both ends.
    n_sd, n_sd_top = buses_above(n_tail_y + finger("n_tail_row")[1],
                                 ["tail", "DN2", "SEL", "DN1", "CSN"], 0.8)
    n_tail_bus = n_sd.pop("tail")
    n_row_y = n_sd_top + 0.8
    n_left = Row(draw, devices["n_pair_row"], 0.0, n_row_y)
    n_right = Row(draw, devices["n_pair_row"], n_left.x1 + pair_gap, n_row_y)
    n_gates, n_gates_top = buses_above(n_left.top + 0.46, ["INN", "INP"], 0.6)
    n_ring = (-ring_to_row, n_ring_y0, n_right.x1 + ring_to_row, n_gates_top + 0.8 + RING)

    # n tail centred under the pair row
    tail_x = (n_left.x + n_right.x1 - active_width("n_tail_row")) / 2
    n_tail = Row(draw, devices["n_tail_row"], tail_x, n_tail_y)
    bn_bus = (n_ring_y0 + RING + 0.6, n_ring_y0 + RING + 0.6 + BUS)

    # wells above the n band: the p tail's VIN well on the left, the p pair's CSP well on the right
    well_y0 = n_ring[3] + 1.3
    p_ring_y0 = well_y0 + WELL_MARGIN
    csp_bus = (p_ring_y0 + RING + 0.8, p_ring_y0 + RING + 0.8 + BUS)

    # p buses in the same order as the n ones, the lower CSP bus shared with the p tail
    p_sd, p_sd_top = buses_above(csp_bus[1], ["DP2", "SEL", "DP1", "CSP"], BUS_GAP)
    p_row_y = p_sd_top + 0.8

    p_pair_width = active_width("p_pair_row")
    csp_well_x1 = n_ring[2]
    csp_ring_x1 = csp_well_x1 - WELL_MARGIN
    p_right_x = csp_ring_x1 - ring_to_row - p_pair_width
    p_left_x = p_right_x - pair_gap - p_pair_width
    p_left = Row(draw, devices["p_pair_row"], p_left_x, p_row_y)
    p_right = Row(draw, devices["p_pair_row"], p_right_x, p_row_y)
    p_gates, p_gates_top = buses_above(p_left.top + 0.46, ["INN", "INP"], 0.6)
    csp_ring = (p_left.x - ring_to_row, p_ring_y0, csp_ring_x1, p_gates_top + 0.8 + RING)
    csp_well = (csp_ring[0] - WELL_MARGIN, well_y0, csp_well_x1, csp_ring[3] + WELL_MARGIN)

    vin_well_x1 = csp_well[0] - 2.5
    vin_ring_x1 = vin_well_x1 - WELL_MARGIN
    p_tail_x = vin_ring_x1 - ring_to_row - active_width("p_tail_row")
    p_tail_y = csp_bus[1] + 0.8
    p_tail = Row(draw, devices["p_tail_row"], p_tail_x, p_tail_y)
    bp_bus = (p_tail.top + 0.46 + 0.6, p_tail.top + 0.46 + 0.6 + BUS)
    vin_ring = (p_tail.x - ring_to_row, p_ring_y0, vin_ring_x1, bp_bus[1] + 0.8 + RING)
    vin_well = (vin_ring[0] - WELL_MARGIN, well_y0, vin_well_x1, vin_ring[3] + WELL_MARGIN)

    # rings and wells
    draw.ring(*n_ring, "p")
    draw.ring(*csp_ring, "n")
    draw.ring(*vin_ring, "n")
    draw.box(NWELL, *csp_well)
    draw.box(NWELL, *vin_well)

    # n pair row
    n_bus_x = (n_left.x - 0.5, n_right.x1 + 0.5)
    for span in list(n_sd.values()) + list(n_gates.values()) + [n_tail_bus]:
        draw.bus(METAL2, *n_bus_x, span)
    for row, mirrored in ((n_left, False), (n_right, True)):
        pair_row(draw, row, pair_fingers(mirrored), N_DRAIN, "CSN", True, n_sd, n_gates)

    # join the two CSN buses at both ends
    for x in (n_bus_x[0] + 0.25, n_bus_x[1] - 0.25):
        draw.box(METAL1, x - 0.25, n_tail_bus[0], x + 0.25, n_sd["CSN"][1])
        draw.via_pair(VIA1, x, n_tail_bus)
        draw.via_pair(VIA1, x, n_sd["CSN"])

    # n tail
    draw.bus(METAL2, n_tail.x - 0.5, n_tail.x1 + 0.5, bn_bus)
    tail_row(draw, n_tail, bn_bus, n_tail_bus, n_ring_y0 + RING / 2, False)

    # p pair row
    p_bus_x = (p_left.x - 0.5, p_right.x1 + 0.5)
    for name in ("DP2", "SEL", "DP1"):
        draw.bus(METAL2, *p_bus_x, p_sd[name])
    for span in p_gates.values():
        draw.bus(METAL2, *p_bus_x, span)
    draw.bus(METAL2, csp_ring[0], csp_ring[2], p_sd["CSP"])
    for row, mirrored in ((p_left, False), (p_right, True)):
        pair_row(draw, row, pair_fingers(mirrored), P_DRAIN, "CSP", True, p_sd, p_gates)

    # One pSD region over both PCells, because their own pSD leaves a notch narrower than
    # pSD.b in the gap between them.
    draw.box(PSD, p_left.x - 0.18, p_left.y - 0.4, p_right.x1 + 0.18, p_left.top + 0.4)

    # p tail, its CSP bus running on to the pair's well ring
    draw.bus(METAL2, p_tail.x - 0.5, csp_ring[2], csp_bus)
    draw.bus(METAL2, p_tail.x - 0.5, p_tail.x1 + 0.5, bp_bus)
    tail_row(draw, p_tail, bp_bus, csp_bus, vin_ring[3] - RING / 2, True)

    # tie the CSP well ring to both CSP buses, which joins them
    for ring_side in (csp_ring[0], csp_ring[2] - RING):
        draw.via_pair(VIA1, ring_side + RING / 2, csp_bus)
        draw.via_pair(VIA1, ring_side + RING / 2, p_sd["CSP"])

    # Metal3 straps join the n and p buses at both ends of the p row, mirrored about its centre.
    # The SEL straps run on across the far drain bus, so that each crosses both drains of a pair.
    centre = (p_left.x + p_right.x1) / 2
    reach = (p_right.x1 - p_left.x) / 2 - 0.6
    for sign in (-1, 1):
        for offset, net in ((0.0, "SEL"), (0.9, "INN"), (1.8, "INP")):
            x = centre + sign * (reach - offset)
            if net == "SEL":
                low, high = n_sd["SEL"], p_sd["SEL"]
                bottom, top_y = n_sd["DN2"][0], p_sd["DP1"][1]
            else:
                low, high = n_gates[net], p_gates[net]
                bottom, top_y = low[0], high[1]
            draw.box(METAL3, x - 0.25, bottom, x + 0.25, top_y)
            draw.via_pair(VIA2, x, low)
            draw.via_pair(VIA2, x, high)

    # one thick-oxide region over every device and tap
    everything = top.bounding_box()
    (bx0, by0), (bx1, by1) = everything
    draw.box(THICKGATEOX, bx0 - 1.0, by0 - 1.0, bx1 + 1.0, by1 + 1.0)

    # port labels
    def mid(span):
        return (span[0] + span[1]) / 2

    draw.label("VSS", METAL1, n_ring[0] + RING / 2, mid(n_ring[1:4:2]))
    draw.label("VIN", METAL1, vin_ring[0] + RING / 2, mid(vin_ring[1:4:2]))
    draw.label("BN", METAL2, n_tail.x, mid(bn_bus))
    draw.label("BP", METAL2, p_tail.x, mid(bp_bus))
    for net in ("INP", "INN"):
        draw.label(net, METAL2, n_bus_x[0] + 0.3, mid(n_gates[net]))
    for net in ("DN1", "DN2"):
        draw.label(net, METAL2, n_bus_x[0] + 0.3, mid(n_sd[net]))
    for net in ("DP1", "DP2"):
        draw.label(net, METAL2, p_bus_x[0] + 0.3, mid(p_sd[net]))

    # write
    library.write_gds(OUT_GDS)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"pt_cgm: wrote {os.path.relpath(OUT_GDS, ROOT)}")
    print(f"pt_cgm: bounding box ({x0:.2f}, {y0:.2f}) to ({x1:.2f}, {y1:.2f}) um")
    print(f"pt_cgm: {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.0f} um2")


if __name__ == "__main__":
    main()

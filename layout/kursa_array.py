import os
import sys

import pya

# SIZES
# Every device size and the cell pitch; a resized switch is a rerun, not a redraw.
# (width, length) in um, as in spice/kursa_array.sp
SIZES = {
    "MW": (10.0, 0.30),   # PMOS write switch, n-well on the write bus
    "MD": (5.0, 0.30),    # plate A dummy, half of MW
    "MB": (4.0, 0.13),    # bottom-plate switch
    "MRA": (7.0, 0.13),   # read switch, plate A to VRA
    "MRB": (2.0, 0.13),   # read switch, plate B to the summing bus
}
CAP_SIDE = 11.49          # one 200 fF cap_cmim unit, square
CELLS = 32
PITCH = 29.0              # cell pitch along the column

# FLOORPLAN, cell coordinates
# The P side is drawn at x < 0 and mirrored to x > 0 for the N side.
MIM_GAP_X = 2.0           # between the left and right cap columns
ROW_BOTTOM = 0.9          # MIM of the lower row
ROW_TOP = 16.59           # MIM of the upper row
GAP_LOW, GAP_HIGH = ROW_BOTTOM + CAP_SIDE + 0.6, ROW_TOP - 0.6   # Metal5-free band between rows

# Metal3 plate tracks in the band. Each side's near unit lands on the upper pair, its far unit
# on the lower pair, and the two swap halves at the centre, so the band is its own mirror.
UPPER = {"B": 15.55, "A": 14.85}
LOWER = {"B": 13.45, "A": 14.15}
CROSS_X = {"B": 1.5, "A": 0.5}             # x of the crossover's vertical legs
CROSS_Y = {"B": 13.45, "A": 14.5}          # y of its horizontal leg
CROSS_LAYER = {"A": ("Metal2", "Metal4"), "B": ("Metal4", "Metal2")}   # (P, N)
B_BALANCE = 1.5                            # Metal4 strip on N's plate B leg

# Plate exits into the band: (x of the plate B strap, x of the plate A via) of the left column
EXIT_TOP_LEFT = (-5.0, -3.0)        # P1
EXIT_BOTTOM_LEFT = (-10.0, -8.0)    # N2

# Metal3 gate lines, across the whole cell under the upper caps and clear of the band
GATE_Y = {"BP": 20.0, "RD": 20.8, "WR": 21.6, "WRN": 22.4}

# Switch columns of the P side: x of each device's Activ origin; drains face the caps.
# The summing bus is the outermost, so that no plate wiring of the 31 idle cells crosses it:
# their plates follow every step of the write bus through MW's drain junction. MW is the
# outermost of the plate A switches, so the plate A track does not cross the write bus.
DEVICE_X = {"MRA": -16.0, "MD": -19.5, "MW": -23.5, "MB": -26.5, "MRB": -29.0}
# Bus centre past the source strip, away from the drain; the summing bus is pushed furthest
BUS_OFFSET = {"MRA": 0.15, "MW": 0.15, "MB": 0.15, "MRB": -0.35}
BAND_MID = 0.5 * (GAP_LOW + GAP_HIGH)
SOURCE_Y = 13.75          # source via stacks, clear of the P tracks
BUS_WIDTH = 0.8
VSS_X = -31.5
VDD_X = -33.0
EDGE_X = -34.0

# Dummy cells at both ends: plate A to VSS, plate B to VCMS, every switch held off
STRAP_Y = {"VCMS": 23.6, "VRA": 24.4}

# LAYERS
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "pSD": (14, 0),
    "Metal3.text": (30, 25), "Metal4.text": (50, 25),
}


class Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.library = pya.Library.library_by_name("SG13_dev")
        if self.library is None:
            sys.exit("SG13_dev PCell library not found: set KLAYOUT_PATH to the kit's klayout folder")
        self.layers = {name: layout.layer(*spec) for name, spec in L.items()}
        self.variants = {}

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layers[layer]).insert(pya.DText(text, x, y))

    def pcell(self, cell, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            decl = self.library.layout().pcell_declaration(name)
            self.variants[key] = self.layout.add_pcell_variant(self.library, decl.id(), params)
        cell.insert(pya.DCellInstArray(self.variants[key], pya.DTrans(x, y)))

    # VIAS
    def via(self, cell, cut, lower, upper, x, y, size=0.19):
        # Landing pads of 0.4 um meet the 0.144 um^2 minimum area of Metal2 to Metal5
        h = size / 2
        self.box(cell, cut, x - h, y - h, x + h, y + h)
        for layer in (lower, upper):
            pad = 0.15 if layer == "Metal1" else 0.2
            self.box(cell, layer, x - pad, y - pad, x + pad, y + pad)

    def stack(self, cell, x, y, bottom, top):
        order = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        cuts = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
        for lower, upper in zip(order[order.index(bottom):order.index(top)],
                                order[order.index(bottom) + 1:order.index(top) + 1]):
            self.via(cell, cuts[lower], lower, upper, x, y)

    def contact(self, cell, x, y):
        self.box(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.box(cell, "Metal1", x - 0.13, y - 0.13, x + 0.13, y + 0.13)


def mos_geometry(length):
    # Origin at the Activ corner as the kit's PCell draws it
    source = (0.07, 0.23)
    gate = (0.34, 0.34 + length)
    drain_left = gate[1] + 0.11 if length > 0.13 else 0.58
    return source, gate, (drain_left, drain_left + 0.16)


def bus_x(name):
    return DEVICE_X[name] + BUS_OFFSET[name]


def drain_x(name):
    drain = mos_geometry(SIZES[name][1])[2]
    return DEVICE_X[name] + sum(drain) / 2


def draw_switch(d, cell, kind, name, y_low, gate_y, source_to_bus, drain_tracks):
    width, length = SIZES[name]
    x0 = DEVICE_X[name]
    d.pcell(cell, kind, {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"}, x0, y_low)
    source, gate, drain = mos_geometry(length)
    top = y_low + width

    # GATE CONTACT
    # Poly runs up and then left of the source, so the contact clears both diffusion strips
    d.box(cell, "GatPoly", x0 + gate[0], top, x0 + gate[1], top + 0.62)
    d.box(cell, "GatPoly", x0 - 0.62, top + 0.32, x0 + gate[1], top + 0.62)
    d.box(cell, "Cont", x0 - 0.55, top + 0.39, x0 - 0.39, top + 0.55)
    d.box(cell, "Metal1", x0 - 0.62, top + 0.32, x0 - 0.32, top + 0.62)
    gate_x = x0 - 0.47
    d.via(cell, "Via1", "Metal1", "Metal2", gate_x, top + 0.47)
    d.box(cell, "Metal2", gate_x - 0.1, top + 0.32, gate_x + 0.1, gate_y + 0.15)
    d.via(cell, "Via2", "Metal2", "Metal3", gate_x, gate_y)

    # SOURCE TO ITS BUS
    if source_to_bus:
        sy = SOURCE_Y if y_low < SOURCE_Y - 0.3 else y_low + 0.3
        d.stack(cell, x0 + sum(source) / 2, sy, "Metal1", "Metal4")

    # DRAIN TO THE PLATE TRACKS
    for track_y in drain_tracks:
        d.box(cell, "Metal1", x0 + drain[0], min(y_low, track_y - 0.15), x0 + drain[1], max(top, track_y + 0.15))
        d.stack(cell, drain_x(name), track_y, "Metal1", "Metal3")
    return x0, top


def draw_side(d, side):
    """The P side's switches, wells, taps and bus pieces of one cell, in cell coordinates."""
    # NMOS SWITCHES
    draw_switch(d, side, "nmos", "MRB", BAND_MID - 0.75, GATE_Y["RD"], True, [UPPER["B"]])
    draw_switch(d, side, "nmos", "MB", BAND_MID - 1.0, GATE_Y["BP"], True, [UPPER["B"]])
    draw_switch(d, side, "nmos", "MRA", BAND_MID - 2.0, GATE_Y["RD"], True, [UPPER["A"]])

    # PLATE A DUMMY
    # Drain, source and well all on plate A, so its channel charge is all that it adds
    y_low = BAND_MID - 2.5
    x0, top = draw_switch(d, side, "pmos", "MD", y_low, GATE_Y["WR"], False, [UPPER["A"]])
    d.box(side, "Metal1", x0 + 0.07, y_low - 0.5, x0 + 0.23, y_low)
    d.box(side, "Metal1", x0 + 0.75, y_low - 0.5, x0 + 0.91, y_low)
    d.box(side, "Metal1", x0 + 0.07, y_low - 1.4, x0 + 0.91, y_low - 0.5)
    well_tap(d, side, x0 + 0.49, y_low - 1.0)
    d.box(side, "NWell", x0 - 0.31, y_low - 1.6, x0 + 1.29, top + 0.31)

    # WRITE SWITCH
    # Its n-well sits on the write bus
    y_low = BAND_MID - 5.0
    x0, top = draw_switch(d, side, "pmos", "MW", y_low, GATE_Y["WRN"], True, [UPPER["A"]])
    d.box(side, "Metal1", x0 + 0.07, y_low - 0.5, x0 + 0.23, y_low)
    d.box(side, "Metal1", x0 + 0.01, y_low - 1.4, x0 + 0.55, y_low - 0.5)
    well_tap(d, side, x0 + 0.31, y_low - 1.0)
    d.box(side, "NWell", x0 - 0.31, y_low - 1.6, x0 + 1.29, top + 0.31)

    # SUBSTRATE TIE
    for y in (BAND_MID - 3.0, BAND_MID + 11.0):
        d.box(side, "Activ", VSS_X - 0.4, y - 0.4, VSS_X + 0.4, y + 0.4)
        d.box(side, "pSD", VSS_X - 0.58, y - 0.58, VSS_X + 0.58, y + 0.58)
        d.contact(side, VSS_X, y)
        d.stack(side, VSS_X, y, "Metal1", "Metal4")

    # BUS PIECES
    for name in BUS_OFFSET:
        bx = bus_x(name)
        d.box(side, "Metal4", bx - BUS_WIDTH / 2, 0, bx + BUS_WIDTH / 2, PITCH)
    for bx in (VSS_X, VDD_X):
        d.box(side, "Metal4", bx - BUS_WIDTH / 2, 0, bx + BUS_WIDTH / 2, PITCH)


def well_tap(d, cell, x, y):
    d.box(cell, "Activ", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    d.contact(cell, x, y)


def draw_quad(d, cell):
    """Four 200 fF units on one centroid: P upper left and lower right, N the other two."""
    left = -MIM_GAP_X / 2 - CAP_SIDE
    right = MIM_GAP_X / 2
    side = f"{CAP_SIDE:g}u"
    for x, y in ((left, ROW_TOP), (right, ROW_TOP), (left, ROW_BOTTOM), (right, ROW_BOTTOM)):
        d.pcell(cell, "cmim", {"w": side, "l": side}, x, y)


def plate_exits(d, cell, strap_x, via_x, upper, b_track, a_track):
    """Plate B by a TopMetal1 strap and TopVia1 into the band, plate A by Via4 from the
    bottom plate's border; both then down Metal4 to their Metal3 tracks."""
    if upper:
        plate_edge = ROW_TOP + 0.075
        strap_end = ROW_BOTTOM + CAP_SIDE - 0.075 + 1.64
        top_via = strap_end + 0.42 + 0.21
        border = ROW_TOP - 0.3
    else:
        plate_edge = ROW_BOTTOM + CAP_SIDE - 0.075
        strap_end = ROW_TOP + 0.075 - 1.64
        top_via = strap_end - 0.42 - 0.21
        border = ROW_BOTTOM + CAP_SIDE + 0.3
    overlap = 0.5 if upper else -0.5
    d.box(cell, "TopMetal1", strap_x - 0.82, plate_edge + overlap, strap_x + 0.82, strap_end)
    d.box(cell, "TopVia1", strap_x - 0.21, top_via - 0.21, strap_x + 0.21, top_via + 0.21)
    d.box(cell, "Metal5", strap_x - 0.35, top_via - 0.35, strap_x + 0.35, top_via + 0.35)
    d.via(cell, "Via4", "Metal4", "Metal5", strap_x, top_via)
    metal4_run(d, cell, strap_x, top_via, b_track)
    d.via(cell, "Via4", "Metal4", "Metal5", via_x, border)
    metal4_run(d, cell, via_x, border, a_track)


def metal4_run(d, cell, x, y_from, y_to):
    d.box(cell, "Metal4", x - 0.2, min(y_from, y_to) - 0.2, x + 0.2, max(y_from, y_to) + 0.2)
    d.via(cell, "Via3", "Metal3", "Metal4", x, y_to)


def track(d, cell, y, x1, x2):
    d.box(cell, "Metal3", x1, y - 0.2, x2, y + 0.2)


def draw_band(d, band, dummy):
    """Left half of the band between the rows: the exits of P1 and N2, their tracks to the
    centre, and P's tracks on to its switches. The right half is its mirror."""
    strap, via = EXIT_TOP_LEFT
    plate_exits(d, band, strap, via, True, UPPER["B"], UPPER["A"])
    strap, via = EXIT_BOTTOM_LEFT
    plate_exits(d, band, strap, via, False, LOWER["B"], LOWER["A"])

    # Near unit to its switches on the left, far unit to the centre
    switch_end = {"A": min(drain_x(name) for name in ("MW", "MD", "MRA")) - 0.2,
                  "B": min(drain_x(name) for name in ("MB", "MRB")) - 0.2}
    if dummy:
        switch_end = {"A": VSS_X - 0.2, "B": min(switch_end["B"], bus_x("MB") - 0.2)}
    for plate, exit_x in (("B", EXIT_BOTTOM_LEFT[0]), ("A", EXIT_BOTTOM_LEFT[1])):
        track(d, band, UPPER[plate], switch_end[plate], -CROSS_X[plate] + 0.2)
        track(d, band, LOWER[plate], exit_x - 0.2, -CROSS_X[plate] + 0.2)

    if dummy:
        # TIES
        # Plate A to VSS, plate B to VCMS, gates off
        d.via(band, "Via3", "Metal3", "Metal4", VSS_X, UPPER["A"])
        d.via(band, "Via3", "Metal3", "Metal4", bus_x("MB"), UPPER["B"])
        for net, y in GATE_Y.items():
            d.via(band, "Via3", "Metal3", "Metal4", VDD_X if net in ("WR", "WRN") else VSS_X, y)


def crossover(d, cell, plate):
    """P runs from the upper left to the lower right, N from the lower left to the upper right,
    one on Metal2 and one on Metal4: the one place where the two sides are not mirrored."""
    x, y = CROSS_X[plate], CROSS_Y[plate]
    cuts = {"Metal2": ("Via2", "Metal2", "Metal3"), "Metal4": ("Via3", "Metal3", "Metal4")}
    for metal, start, end in ((CROSS_LAYER[plate][0], UPPER[plate], LOWER[plate]),
                              (CROSS_LAYER[plate][1], LOWER[plate], UPPER[plate])):
        cut, lower, upper = cuts[metal]
        d.via(cell, cut, lower, upper, -x, start)
        d.via(cell, cut, lower, upper, x, end)
        d.box(cell, metal, -x - 0.2, min(start, y) - 0.2, -x + 0.2, max(start, y) + 0.2)
        d.box(cell, metal, -x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        d.box(cell, metal, x - 0.2, min(end, y) - 0.2, x + 0.2, max(end, y) + 0.2)

    # BALANCE
    # The Metal4 legs couple more to the bottom plates than the Metal2 legs under them, which
    # left P's plate B 0.2 fF (0.05%) more capacitance to the plates A. A Metal4 strip on N's
    # Metal2 leg gives the same to N; 1.0 and 1.89 um left 0.071 and -0.041 fF.
    if plate == "B":
        d.via(cell, "Via3", "Metal3", "Metal4", x, UPPER[plate])
        d.box(cell, "Metal4", x - 0.2, UPPER[plate] + 0.2 - B_BALANCE, x + 0.2, UPPER[plate] + 0.2)


def draw_cell(d, cell, side, band):
    draw_quad(d, cell)
    for trans in (pya.DTrans.R0, pya.DTrans.M90):
        cell.insert(pya.DCellInstArray(side.cell_index(), pya.DTrans(trans, 0, 0)))
        cell.insert(pya.DCellInstArray(band.cell_index(), pya.DTrans(trans, 0, 0)))
    crossover(d, cell, "A")
    crossover(d, cell, "B")

    # GATE LINES
    for net, y in GATE_Y.items():
        track(d, cell, y, EDGE_X, -EDGE_X)


def draw_dummy_straps(d, cell):
    # VCMS and VRA of the two sides meet here, at both ends of the column
    for net, y in STRAP_Y.items():
        x = bus_x("MB" if net == "VCMS" else "MRA")
        track(d, cell, y, x - 0.2, -x + 0.2)
        d.via(cell, "Via3", "Metal3", "Metal4", x, y)
        d.via(cell, "Via3", "Metal3", "Metal4", -x, y)


def main(out_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    d = Drawing(layout)

    side = layout.create_cell("kursa_array_side")
    draw_side(d, side)
    band = layout.create_cell("kursa_array_band")
    draw_band(d, band, dummy=False)
    dummy_band = layout.create_cell("kursa_array_dummy_band")
    draw_band(d, dummy_band, dummy=True)
    cell = layout.create_cell("kursa_array_cell")
    draw_cell(d, cell, side, band)
    dummy = layout.create_cell("kursa_array_dummy")
    draw_cell(d, dummy, side, dummy_band)
    draw_dummy_straps(d, dummy)

    # COLUMN
    top = layout.create_cell("kursa_array")
    top.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(0, 0)))
    for index in range(CELLS):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, (index + 1) * PITCH)))
    top.insert(pya.DCellInstArray(dummy.cell_index(), pya.DTrans(0, (CELLS + 1) * PITCH)))

    # PORT LABELS
    for index in range(CELLS):
        for net, y in GATE_Y.items():
            d.label(top, "Metal3.text", f"{net}{index}", EDGE_X + 0.2, (index + 1) * PITCH + y)
    bottom = 0.5
    buses = {"SUMP": "MRB", "VCMS": "MB", "VRA": "MRA", "WBP": "MW"}
    for net, device in buses.items():
        d.label(top, "Metal4.text", net, bus_x(device), bottom)
    for net, device in (("SUMN", "MRB"), ("WBN", "MW")):
        d.label(top, "Metal4.text", net, -bus_x(device), bottom)
    d.label(top, "Metal4.text", "VSS", VSS_X, bottom)
    d.label(top, "Metal4.text", "VDD", VDD_X, bottom)

    os.makedirs(os.path.dirname(out_path) or ".", exist_ok=True)
    layout.write(out_path)


main(os.environ.get("KURSA_ARRAY_GDS", "build/layout/kursa_array.gds"))

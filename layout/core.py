import os
import sys

import klayout.db as db
import numpy

WIDTH, HEIGHT = 3.90, 2.34
ROWS = COLUMNS = 16
MIDDLE = ROWS // 2
# the middle tie row splits the array between rows 7 and 8
GAP = 2.50
ARRAY_WIDTH = COLUMNS * WIDTH
ARRAY_HEIGHT = ROWS * HEIGHT + GAP
VDD_Y = 1.94
VDD_X = ARRAY_WIDTH + 0.8

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
}
PINS = {"metal1": 8, "metal2": 10, "metal3": 30}

# sheet resistance in ohm a square and cut resistance in ohm, from the kit's Magic extraction
# rules: the default variant and the high-end corner variant (hrhc, hrlc)
RESISTANCE = {
    "typ": {"metal1": 0.110, "metal2": 0.088, "metal3": 0.088, "contact": 17.0, "via1": 9.0, "via2": 9.0},
    "high": {"metal1": 0.135, "metal2": 0.103, "metal3": 0.103, "contact": 22.0, "via1": 20.0, "via2": 20.0},
}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def square(cell, name, x, y, half):
    rect(cell, name, x - half, y - half, x + half, y + half)


def contact(cell, x, y):
    square(cell, "contact", x, y, 0.08)


def via1(cell, x, y, tall=False):
    square(cell, "via1", x, y, 0.095)
    rect(cell, "metal1", x - 0.145, y - (0.18 if tall else 0.105), x + 0.145, y + (0.18 if tall else 0.105))
    square(cell, "metal2", x, y, 0.2)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.095)
    square(cell, "metal2", x, y, 0.2)
    square(cell, "metal3", x, y, 0.2)


def cuts(count):
    return [(index - (count - 1) / 2) * 0.41 for index in range(count)]


def pin(cell, metal, name, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(PINS[metal], 2)).insert(db.DBox(x1, y1, x2, y2))
    label(cell, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)


def label(cell, metal, name, x, y):
    cell.shapes(layout.layer(PINS[metal], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


def row_bottom(row):
    return row * HEIGHT + (GAP if row >= MIDDLE else 0.0)


# a device with vertical gates centred on y, giving the x of each diffusion and gate; under 0.30 um
# the diffusion widens at its contacts, 0.07 um clear of the gates, so the drawn width stays exact
def mos(cell, x, y, width, length, gates=1, contacts=None):
    narrow = width < 0.30
    gap = 0.14 if narrow else 0.11
    contacts = contacts or [True] * (gates + 1)
    diffusions, poly, at = [x], [], x
    for index in range(gates):
        start = at + (0.08 + gap if contacts[index] else 0.09)
        poly.append(start)
        at = start + length + (gap + 0.08 if contacts[index + 1] else 0.09)
        diffusions.append(at)
    rect(cell, "active", x - 0.15, y - width / 2, at + 0.15, y + width / 2)
    for centre, contacted in zip(diffusions, contacts):
        if not contacted:
            continue
        if narrow:
            rect(cell, "active", centre - 0.15, y - 0.15, centre + 0.15, y + 0.15)
        rows = max(1, int((width - 0.30) / 0.34) + 1)
        for row in range(rows):
            contact(cell, centre, y - (rows - 1) * 0.17 + row * 0.34)
    for start in poly:
        rect(cell, "poly", start, y - width / 2 - 0.18, start + length, y + width / 2 + 0.18)
    return diffusions, poly


# bitcell, left half true (BL, Q), right half complement (BLB, QB)
bitcell = layout.create_cell("bitcell")


def half(mirrored):
    def box(name, x1, y1, x2, y2):
        if mirrored:
            x1, x2 = WIDTH - x2, WIDTH - x1
        rect(bitcell, name, x1, y1, x2, y2)

    def cut(x, y):
        box("contact", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # pull-down and access strip
    box("active", 0.30, -0.15, 0.60, 0.15)
    box("active", 0.375, 0.0, 0.525, 0.60)
    box("active", 0.30, 0.54, 0.60, HEIGHT + 0.15)
    cut(0.45, 0.0)
    cut(0.45, 0.69)
    cut(0.45, HEIGHT)
    box("poly", 0.15, 0.22, 0.705, 0.47)
    box("poly", -0.15, 0.195, 0.15, 0.495)
    cut(0.0, 0.345)

    # long pull-up
    box("active", 1.25, 0.15, 1.55, 0.45)
    box("active", 1.325, 0.40, 1.475, 1.84)
    box("active", 1.25, 1.79, 1.55, 2.09)
    cut(1.40, 0.30)
    cut(1.40, VDD_Y)
    box("poly", 0.12, 0.88, 1.145, 1.01)
    box("poly", 1.145, 0.52, 1.655, 1.72)

    # bitline and wordline taps; the wordline contact sits on the cell edge and is shared with the
    # mirrored neighbour, and the bitline via is 25 nm off its contact for the Via1 endcap
    box("metal1", 0.32, -0.15, 0.63, 0.15)
    box("via1", 0.38, -0.095, 0.57, 0.095)
    box("metal2", 0.30, -0.25, 0.65, 0.25)
    box("via2", 0.38, -0.095, 0.57, 0.095)
    box("metal3", 0.375, -0.15, 0.575, HEIGHT + 0.15)
    box("metal1", -0.13, 0.20, 0.13, 0.745)
    box("via1", -0.095, 0.505, 0.095, 0.695)


half(False)
half(True)

# cross-coupling, Q to the right gate and QB to the left gate; each node climbs over the pull-up
# gate of the other half to y = 1.38, so the two routes carry the same length over the same layers
rect(bitcell, "poly", 1.85, 0.54, 2.245, 0.84)
contact(bitcell, 2.0, 0.69)
rect(bitcell, "metal1", 0.32, 0.61, 2.13, 0.77)
rect(bitcell, "metal1", 1.32, 0.17, 1.48, 1.38)
rect(bitcell, "poly", 1.655, 1.15, 2.05, 1.45)
contact(bitcell, 1.9, 1.30)
rect(bitcell, "metal1", 2.42, 0.61, 3.58, 0.77)
rect(bitcell, "metal1", 2.42, 0.17, 2.58, 1.38)
rect(bitcell, "metal1", 1.77, 1.22, 2.58, 1.38)

# rails and wells
rect(bitcell, "metal1", 0.0, VDD_Y - 0.10, WIDTH, VDD_Y + 0.10)
rect(bitcell, "metal1", 0.0, HEIGHT - 0.10, WIDTH, HEIGHT + 0.10)
rect(bitcell, "metal2", -0.15, 0.495, WIDTH + 0.15, 0.705)
rect(bitcell, "nwell", 0.94, 0.0, WIDTH - 0.94, HEIGHT)
rect(bitcell, "psd", 1.0, 0.0, WIDTH - 1.0, HEIGHT)


# well ties against the array edge at y = 0, substrate tie strip below them at y = -1.23
def well_ties(cell, y0, sign):
    for column in range(COLUMNS):
        left = column * WIDTH
        rect(cell, "nwell", left + 0.94, y0 - sign * 0.84, left + WIDTH - 0.94, y0)
        rect(cell, "psd", left + 1.0, y0 - sign * 0.05, left + WIDTH - 1.0, y0)
        rect(cell, "active", left + 1.18, y0 - sign * 0.60, left + WIDTH - 1.18, y0 - sign * 0.30)
        for x in (1.40, 1.95, 2.50):
            contact(cell, left + x, y0 - sign * 0.45)
    rect(cell, "metal1", 0.5, y0 - sign * 0.55, ARRAY_WIDTH + 1.0, y0 - sign * 0.35)


def substrate_ties(cell, y):
    rect(cell, "active", -0.5, y - 0.15, ARRAY_WIDTH + 0.5, y + 0.15)
    rect(cell, "psd", -0.53, y - 0.18, ARRAY_WIDTH + 0.53, y + 0.18)
    for step in range(int((ARRAY_WIDTH + 0.7) / 0.5) + 1):
        contact(cell, -0.35 + step * 0.5, y)
    rect(cell, "metal1", -1.3, y - 0.10, ARRAY_WIDTH + 0.5, y + 0.10)
    via1(cell, -1.1, y)
    via2(cell, -1.1, y)


taps = layout.create_cell("taps")
well_ties(taps, 0.0, 1)
substrate_ties(taps, -1.23)

# middle tie row, well ties against both halves around one shared substrate strip
middle = layout.create_cell("middle_ties")
well_ties(middle, 0.0, -1)
well_ties(middle, GAP, 1)
substrate_ties(middle, GAP / 2)

# source driver below the bottom ties, clamp at the left end and gate buffer at the right end
driver = layout.create_cell("source_driver")

# footer: under each column one island of two 1.0 um gates, drains outside and the shared source
# in the middle; 32 gates give 32 um (see the source driver schematic)
FINGER = 1.0
footer_top = -1.805
footer_bottom = footer_top - FINGER
finger_y = (footer_top + footer_bottom) / 2
footer_gate_y = footer_bottom - 0.33
drain_offset = 0.51
source_strip = 0.36
rail_bottom, rail_top = -1.615, -1.13
metal2_rail_bottom, metal2_rail_top = -1.595, -0.55
rail_via_y = -1.465
buffer_x, nmos_y, pmos_y = ARRAY_WIDTH + 1.2, -3.47, -2.27
gate_via_x, ground_x = ARRAY_WIDTH + 0.8, ARRAY_WIDTH + 0.1

stack, (slp_a, slp_b) = mos(driver, buffer_x, nmos_y, 0.15, 0.13, gates=2, contacts=[True, False, True])
drive_n, (gate_n_b,) = mos(driver, buffer_x + 1.60, nmos_y, 0.15, 0.13)
input_p, _ = mos(driver, buffer_x, pmos_y, 0.15, 0.13)
drive_p, (gate_n_d,) = mos(driver, buffer_x + 1.63, pmos_y, 0.50, 0.30)

# gate buffer poly, SLP_N joined under the stack and GATE_N between the rows
rect(driver, "poly", slp_a, nmos_y - 0.455, slp_b + 0.13, nmos_y - 0.255)
rect(driver, "poly", slp_a, nmos_y, slp_a + 0.13, pmos_y)
square(driver, "poly", buffer_x + 0.44, nmos_y - 0.505, 0.15)
contact(driver, buffer_x + 0.44, nmos_y - 0.505)
rect(driver, "poly", gate_n_b, nmos_y, gate_n_b + 0.13, nmos_y + 0.40)
rect(driver, "poly", gate_n_d, nmos_y + 0.40, gate_n_d + 0.30, pmos_y)
contact(driver, gate_n_d + 0.15, nmos_y + 0.55)

# gate buffer wells and ties
rect(driver, "nwell", buffer_x - 0.46, pmos_y - 0.56, buffer_x + 3.44, pmos_y + 0.56)
rect(driver, "psd", buffer_x - 0.33, pmos_y - 0.55, buffer_x + 2.64, pmos_y + 0.55)
rect(driver, "active", buffer_x + 2.90, pmos_y - 0.225, buffer_x + 3.20, pmos_y + 0.225)
contact(driver, buffer_x + 3.05, pmos_y)

# gate buffer wiring
for x in (input_p[0], drive_p[0], buffer_x + 3.05):
    rect(driver, "metal1", x - 0.08, pmos_y - 0.13, x + 0.08, pmos_y + 0.65)
rect(driver, "metal1", buffer_x - 0.3, pmos_y + 0.45, buffer_x + 3.2, pmos_y + 0.65)
for x in (stack[0], drive_n[1]):
    rect(driver, "metal1", x - 0.08, nmos_y - 1.15, x + 0.08, nmos_y + 0.13)
rect(driver, "metal1", buffer_x - 0.95, nmos_y - 1.15, buffer_x + 2.3, nmos_y - 0.95)
rect(driver, "metal1", input_p[1] - 0.08, nmos_y + 0.47, input_p[1] + 0.08, pmos_y + 0.13)
rect(driver, "metal1", input_p[1] - 0.08, nmos_y + 0.47, gate_n_d + 0.28, nmos_y + 0.63)
rect(driver, "metal1", stack[2] - 0.08, nmos_y - 0.13, stack[2] + 0.08, nmos_y + 0.63)
for x, y in ((drive_p[1], pmos_y), (drive_n[0], nmos_y), (buffer_x + 0.44, nmos_y - 0.505)):
    via1(driver, x, y, tall=True)
rect(driver, "metal2", drive_p[1] - 0.1, nmos_y + 0.45, drive_p[1] + 0.1, pmos_y)
rect(driver, "metal2", drive_n[0] - 0.1, nmos_y, drive_n[0] + 0.1, nmos_y + 0.65)
rect(driver, "metal2", gate_via_x, nmos_y + 0.45, drive_p[1] + 0.1, nmos_y + 0.65)
rect(driver, "metal2", buffer_x + 0.34, nmos_y - 1.7, buffer_x + 0.54, nmos_y - 0.505)

# footer islands
contact_rows = [finger_y - 0.34, finger_y, finger_y + 0.34]
drain_via1 = [(dx, dy) for dx in (0.115, 0.525) for dy in cuts(2)]
drain_via2 = [(dx, dy) for dx in cuts(5) for dy in cuts(2)]
for column in range(COLUMNS):
    x = column * WIDTH + WIDTH / 2
    rect(driver, "active", x - drain_offset - 0.15, footer_bottom, x + drain_offset + 0.15, footer_top)
    for gate in (x - 0.32, x + 0.19):
        rect(driver, "poly", gate, footer_bottom - 0.48, gate + 0.13, footer_top + 0.18)
    rect(driver, "poly", x - 0.32, footer_bottom - 0.48, x + 0.32, footer_bottom - 0.18)
    contact(driver, x, footer_gate_y)
    for y in contact_rows:
        for dx in (-drain_offset, 0.0, drain_offset):
            contact(driver, x + dx, y)

    # source strip up into the rail
    rect(driver, "metal1", x - source_strip / 2, footer_bottom + 0.03, x + source_strip / 2, rail_bottom)

    # drain pads outside the source, Via1 arrays into one Metal2 plate, Via2 array up to the strap
    for side in (-1, 1):
        inner, outer = x + side * 0.41, x + side * 1.11
        rect(driver, "metal1", min(inner, outer), finger_y - 0.47, max(inner, outer), finger_y + 0.47)
        for dx, dy in drain_via1:
            square(driver, "via1", x + side * (drain_offset - 0.1 + dx), finger_y + dy, 0.095)
    rect(driver, "metal2", x - 1.11, finger_y - 0.42, x + 1.11, finger_y + 0.42)
    for dx, dy in drain_via2:
        square(driver, "via2", x + dx, finger_y + dy, 0.095)

# source rail, Metal1 joined to the bottom tie strip and Metal2 over it with one row of Via1
rail_left, rail_right = -1.3, ground_x + 0.2
rect(driver, "metal1", rail_left, rail_bottom, ARRAY_WIDTH, rail_top)
rect(driver, "metal2", rail_left, metal2_rail_bottom, rail_right, metal2_rail_top)
# the row starts and ends one pitch clear of the tie strip's own vias
rail_vias = [-0.69 + 0.41 * step for step in range(int((ARRAY_WIDTH + 0.39) / 0.41) + 1)]
for x in rail_vias:
    square(driver, "via1", x, rail_via_y, 0.095)

# footer gate line to the buffer
rect(driver, "metal1", WIDTH / 2 - 0.4, footer_gate_y - 0.10, gate_via_x + 0.145, footer_gate_y + 0.10)
via1(driver, gate_via_x, footer_gate_y)

# diode clamp left of the first island, drain and gate on the first drain plate through Metal2
clamp, (clamp_gate,) = mos(driver, -0.6, finger_y, 0.30, 0.13)
rect(driver, "metal1", clamp[0] - 0.08, finger_y - 0.13, clamp[0] + 0.08, rail_bottom)
rect(driver, "poly", clamp_gate, finger_y - 0.80, clamp_gate + 0.13, finger_y)
square(driver, "poly", clamp_gate + 0.065, finger_y - 0.65, 0.15)
contact(driver, clamp_gate + 0.065, finger_y - 0.65)
rect(driver, "metal1", clamp_gate - 0.065, finger_y - 0.73, clamp[1] + 0.08, finger_y - 0.57)
rect(driver, "metal1", clamp[1] - 0.08, finger_y - 0.73, clamp[1] + 0.08, finger_y)
via1(driver, clamp[1], finger_y, tall=True)
rect(driver, "metal2", clamp[1] - 0.2, finger_y - 0.2, WIDTH / 2 - 0.9, finger_y + 0.2)

# ground and supply jumpers of the buffer
via1(driver, ground_x, -1.23)
via1(driver, ground_x, nmos_y - 1.05)
rect(driver, "metal2", ground_x - 0.1, nmos_y - 1.05, ground_x + 0.1, -1.23)
rect(driver, "metal1", ground_x, nmos_y - 1.15, buffer_x - 0.95, nmos_y - 0.95)
via1(driver, VDD_X, pmos_y + 0.55)
rect(driver, "metal1", VDD_X, pmos_y + 0.445, input_p[0] + 0.08, pmos_y + 0.655)

# array mirrored in both axes in two halves, ties above, below and between them
core = layout.create_cell("core")
for base in (0.0, row_bottom(MIDDLE)):
    for turn, mirror_x, mirror_y in ((db.DTrans.R0, 0, 0), (db.DTrans.M90, 1, 0), (db.DTrans.M0, 0, 1),
                                     (db.DTrans.R180, 1, 1)):
        origin = db.DVector(2 * WIDTH * mirror_x, base + 2 * HEIGHT * mirror_y)
        core.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(turn, origin), db.DVector(2 * WIDTH, 0),
                                      db.DVector(0, 2 * HEIGHT), COLUMNS // 2, MIDDLE // 2))
core.insert(db.DCellInstArray(taps.cell_index(), db.DTrans()))
core.insert(db.DCellInstArray(taps.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, ARRAY_HEIGHT))))
core.insert(db.DCellInstArray(middle.cell_index(), db.DTrans(db.DVector(0, MIDDLE * HEIGHT))))
core.insert(db.DCellInstArray(driver.cell_index(), db.DTrans()))

# bitlines across the middle tie row
for column in range(COLUMNS):
    for x in (0.475, WIDTH - 0.475):
        centre = column * WIDTH + x
        rect(core, "metal3", centre - 0.1, MIDDLE * HEIGHT, centre + 0.1, row_bottom(MIDDLE))

# supply strap on the right edge down to the gate buffer, ground strap on the left to the far ties
for row in range(ROWS):
    y = row_bottom(row) + (HEIGHT - VDD_Y if row % 2 else VDD_Y)
    rect(core, "metal1", ARRAY_WIDTH, y - 0.10, VDD_X + 0.15, y + 0.10)
    via1(core, VDD_X, y)
for y in (-0.45, MIDDLE * HEIGHT + 0.45, row_bottom(MIDDLE) - 0.45, ARRAY_HEIGHT + 0.45):
    via1(core, VDD_X, y)
rect(core, "metal2", VDD_X - 0.2, pmos_y + 0.35, VDD_X + 0.2, ARRAY_HEIGHT + 0.6)
rect(core, "metal3", -1.3, -1.38, -0.9, ARRAY_HEIGHT + 1.38)

# edge tracks outside BL0 and BL15, both on VSS so that the two edge columns match, the right one through
# a Via2 onto the Metal2 ground rail clear of the supply strap. They sit closer than the 0.95 um bitline
# pitch because an edge bitline misses the fringe to the next column's lower wiring, and the two spacings
# were set on the extracted BL0 and BL15.
EDGE_LEFT_X, EDGE_RIGHT_X = 0.475 - 0.835, ARRAY_WIDTH - 0.475 + 0.91
EDGE_BOTTOM = -1.0
for x in (EDGE_LEFT_X, EDGE_RIGHT_X):
    rect(core, "metal3", x - 0.1, EDGE_BOTTOM, x + 0.1, ARRAY_HEIGHT + 1.2)
rect(core, "metal3", -0.9, EDGE_BOTTOM, EDGE_LEFT_X, EDGE_BOTTOM + 0.4)
edge_via_x = ARRAY_WIDTH + 0.05
via2(core, edge_via_x, EDGE_BOTTOM + 0.2)
rect(core, "metal3", edge_via_x, EDGE_BOTTOM, EDGE_RIGHT_X, EDGE_BOTTOM + 0.4)

# source-line straps, one down the middle of each column onto its island's drain plate, with four
# cuts of Via1 and Via2 wherever it crosses the rail of a row pair
STRAP, FOOT_STRAP = 1.50, 2.00
crossing_cuts = cuts(4)
for column in range(COLUMNS):
    x = column * WIDTH + WIDTH / 2
    rect(core, "metal3", x - STRAP / 2, -0.6, x + STRAP / 2, row_bottom(ROWS - 1) + 0.3)
    rect(core, "metal3", x - FOOT_STRAP / 2, finger_y - 0.42, x + FOOT_STRAP / 2, -0.6)
    for pair in range(MIDDLE):
        y = row_bottom(2 * pair) + HEIGHT
        rect(core, "metal1", x - 0.76, y - 0.105, x + 0.76, y + 0.105)
        rect(core, "metal2", x - 0.76, y - 0.19, x + 0.76, y + 0.19)
        for dx in crossing_cuts:
            square(core, "via1", x + dx, y, 0.095)
            square(core, "via2", x + dx, y, 0.095)

# pins
for row in range(ROWS):
    y = row_bottom(row) + (HEIGHT - 0.60 if row % 2 else 0.60)
    pin(core, "metal2", f"WL{row}", -0.15, y - 0.105, 0.25, y + 0.105)
for column in range(COLUMNS):
    left, right = column * WIDTH + 0.475, (column + 1) * WIDTH - 0.475
    bit, bit_bar = (right, left) if column % 2 else (left, right)
    for name, x in ((f"BL{column}", bit), (f"BLB{column}", bit_bar)):
        rect(core, "metal3", x - 0.1, ARRAY_HEIGHT, x + 0.1, ARRAY_HEIGHT + 1.2)
        pin(core, "metal3", name, x - 0.1, ARRAY_HEIGHT + 0.8, x + 0.1, ARRAY_HEIGHT + 1.2)
pin(core, "metal2", "SLP_N", buffer_x + 0.34, nmos_y - 1.7, buffer_x + 0.54, nmos_y - 1.4)
pin(core, "metal2", "VDD", VDD_X - 0.2, ARRAY_HEIGHT + 0.2, VDD_X + 0.2, ARRAY_HEIGHT + 0.6)
PIN_X = ARRAY_WIDTH / 2
pin(core, "metal2", "VSS", PIN_X - 0.5, metal2_rail_bottom, PIN_X + 0.5, metal2_rail_top)
label(core, "metal3", "VSSC", WIDTH / 2, HEIGHT)


# ground return: every finger carries an equal share into the source rail, whose Metal1 and Metal2
# meet through the Via1 row and reach the pin on Metal2; the figure is the worst finger's source
def ground_return(sheet):
    height1, height2 = rail_top - rail_bottom, metal2_rail_top - metal2_rail_bottom
    centres = [column * WIDTH + WIDTH / 2 for column in range(COLUMNS)]
    nodes = 2 * COLUMNS + 1
    conductance = numpy.zeros((nodes, nodes))

    def join(a, b, ohms):
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms

    pin_node = 2 * COLUMNS
    for column in range(COLUMNS - 1):
        step = centres[column + 1] - centres[column]
        join(column, column + 1, sheet["metal1"] * step / height1)
        join(COLUMNS + column, COLUMNS + column + 1, sheet["metal2"] * step / height2)
    for column in range(COLUMNS):
        left = column * WIDTH
        count = sum(1 for x in rail_vias if left <= x < left + WIDTH)
        join(column, COLUMNS + column, sheet["via1"] / count)
    for column in (MIDDLE - 1, MIDDLE):
        join(COLUMNS + column, pin_node, sheet["metal2"] * abs(centres[column] - PIN_X) / height2)

    # the pin is the reference, so its row and column leave the system
    current = numpy.zeros(nodes)
    current[:COLUMNS] = 1.0 / COLUMNS
    potential = numpy.linalg.solve(conductance[:pin_node, :pin_node], current[:pin_node])
    source = sheet["contact"] / len(contact_rows) + sheet["metal1"] * (rail_bottom - finger_y) / source_strip
    return max(potential[:COLUMNS]) + source / COLUMNS


# source line: every column carries one cell of the read row, so the figure is one column's path
# from the far row to its drains, divided by the column count
def source_line(sheet):
    far_rail = row_bottom(ROWS - 2) + HEIGHT
    # the pull-down sources sit 0.45 um in from the cell edge on the 0.20 um rail
    rail = sheet["metal1"] * (WIDTH / 2 - 0.45 - max(crossing_cuts)) / 0.20
    crossing = sheet["via1"] / len(crossing_cuts) + sheet["via2"] / len(crossing_cuts)
    strap = sheet["metal3"] * ((far_rail + 0.6) / STRAP + (-0.6 - finger_y) / FOOT_STRAP)
    drain = (sheet["via2"] / len(drain_via2) + sheet["via1"] / (2 * len(drain_via1))
             + sheet["contact"] / (2 * len(contact_rows)))
    return (rail + crossing + strap + drain) / COLUMNS


output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)

figures = {corner: (ground_return(sheet), source_line(sheet)) for corner, sheet in RESISTANCE.items()}
with open(os.path.join(os.path.dirname(output), "core_return.sp"), "w") as include:
    include.write("* generated by layout/core.py from the drawn rails and vias of the core\n")
    include.write(f".param return_ohm_typ={figures['typ'][0]:.3f} return_ohm_high={figures['high'][0]:.3f}\n")
    include.write(f".param return_vssc_ohm_typ={figures['typ'][1]:.3f} "
                  f"return_vssc_ohm_high={figures['high'][1]:.3f}\n")
print(f"ground return {figures['typ'][0]:.3f} ohm typical, {figures['high'][0]:.3f} ohm high; "
      f"source line {figures['typ'][1]:.3f} ohm typical, {figures['high'][1]:.3f} ohm high")

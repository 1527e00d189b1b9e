import os
import sys

import klayout.db as db

WIDTH, HEIGHT = 3.90, 2.34
ROWS = COLUMNS = 16
ARRAY_WIDTH, ARRAY_HEIGHT = COLUMNS * WIDTH, ROWS * HEIGHT
VDD_Y = 1.94
VDD_X = ARRAY_WIDTH + 0.8

LAYERS = {
    "active": (1, 0), "poly": (5, 0), "contact": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
}
PINS = {"metal1": 8, "metal2": 10, "metal3": 30}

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


def pin(cell, metal, name, x1, y1, x2, y2):
    rect(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(PINS[metal], 2)).insert(db.DBox(x1, y1, x2, y2))
    label(cell, metal, name, (x1 + x2) / 2, (y1 + y2) / 2)


def label(cell, metal, name, x, y):
    cell.shapes(layout.layer(PINS[metal], 25)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))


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

# cross-coupling, Q to the right gate and QB to the left gate
rect(bitcell, "poly", 1.85, 0.54, 2.245, 0.84)
contact(bitcell, 2.0, 0.69)
rect(bitcell, "metal1", 0.32, 0.61, 2.13, 0.77)
rect(bitcell, "metal1", 1.32, 0.17, 1.48, 0.77)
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

# well and substrate ties along the bottom edge; the top edge takes a mirrored copy
taps = layout.create_cell("taps")
for column in range(COLUMNS):
    left = column * WIDTH
    rect(taps, "nwell", left + 0.94, -0.84, left + WIDTH - 0.94, 0.0)
    rect(taps, "psd", left + 1.0, -0.05, left + WIDTH - 1.0, 0.0)
    rect(taps, "active", left + 1.18, -0.60, left + WIDTH - 1.18, -0.30)
    for x in (1.40, 1.95, 2.50):
        contact(taps, left + x, -0.45)
rect(taps, "metal1", 0.5, -0.55, ARRAY_WIDTH + 1.0, -0.35)
rect(taps, "active", -0.5, -1.38, ARRAY_WIDTH + 0.5, -1.08)
rect(taps, "psd", -0.53, -1.41, ARRAY_WIDTH + 0.53, -1.05)
for step in range(int((ARRAY_WIDTH + 0.7) / 0.5) + 1):
    contact(taps, -0.35 + step * 0.5, -1.23)
rect(taps, "metal1", -1.3, -1.33, ARRAY_WIDTH + 0.5, -1.13)
via1(taps, -1.1, -1.23)
via2(taps, -1.1, -1.23)

# source driver below the bottom ties, clamp at the left end and gate buffer at the right end
driver = layout.create_cell("source_driver")
finger_width = 14.0 / COLUMNS
# the footer gates stay 0.39 um below the tie row's pSD, clear of the 0.30 um of pSD.j
footer_top, footer_gate_y, drain_y = -1.805, -2.92, -2.24
footer_bottom = footer_top - finger_width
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

# footer fingers, one under each column with its drain on the column strap
for column in range(COLUMNS):
    x = column * WIDTH + WIDTH / 2
    rect(driver, "active", x - 0.15, footer_bottom, x + 0.66, footer_top)
    for y in (drain_y - 0.17, drain_y + 0.17):
        contact(driver, x, y)
        contact(driver, x + 0.51, y)
    rect(driver, "poly", x + 0.19, footer_gate_y, x + 0.32, footer_top + 0.18)
    square(driver, "poly", x + 0.255, footer_gate_y, 0.15)
    contact(driver, x + 0.255, footer_gate_y)
    rect(driver, "metal1", x - 0.145, footer_bottom + 0.14, x + 0.145, footer_top - 0.135)
    via1(driver, x, drain_y)
    via2(driver, x, drain_y)
    rect(driver, "metal1", x + 0.43, footer_bottom + 0.14, x + 0.59, -1.13)

# footer gate line to the buffer
rect(driver, "metal1", WIDTH / 2 + 0.125, footer_gate_y - 0.10, gate_via_x + 0.145, footer_gate_y + 0.10)
via1(driver, gate_via_x, footer_gate_y)

# diode clamp, drain and gate on the first finger's drain
clamp, (clamp_gate,) = mos(driver, 0.93, drain_y, 0.30, 0.13)
rect(driver, "poly", clamp_gate, footer_gate_y, clamp_gate + 0.13, drain_y)
square(driver, "poly", clamp_gate + 0.065, footer_gate_y, 0.15)
contact(driver, clamp_gate + 0.065, footer_gate_y)
rect(driver, "metal1", clamp[0] - 0.08, drain_y - 0.13, clamp[0] + 0.08, -1.13)
rect(driver, "metal1", clamp_gate - 0.065, footer_gate_y - 0.08, clamp[1] + 0.08, footer_gate_y + 0.08)
rect(driver, "metal1", clamp[1] - 0.08, footer_gate_y - 0.08, clamp[1] + 0.08, drain_y + 0.13)
rect(driver, "metal1", clamp[1], drain_y - 0.10, WIDTH / 2, drain_y + 0.10)

# ground and supply jumpers of the buffer
via1(driver, ground_x, -1.23)
via1(driver, ground_x, nmos_y - 1.05)
rect(driver, "metal2", ground_x - 0.1, nmos_y - 1.05, ground_x + 0.1, -1.23)
rect(driver, "metal1", ground_x, nmos_y - 1.15, buffer_x - 0.95, nmos_y - 0.95)
via1(driver, VDD_X, pmos_y + 0.55)
rect(driver, "metal1", VDD_X, pmos_y + 0.445, input_p[0] + 0.08, pmos_y + 0.655)

# array mirrored in both axes, ties above and below
core = layout.create_cell("core")
for turn, mirror_x, mirror_y in ((db.DTrans.R0, 0, 0), (db.DTrans.M90, 1, 0), (db.DTrans.M0, 0, 1), (db.DTrans.R180, 1, 1)):
    origin = db.DVector(2 * WIDTH * mirror_x, 2 * HEIGHT * mirror_y)
    core.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(turn, origin),
                                  db.DVector(2 * WIDTH, 0), db.DVector(0, 2 * HEIGHT), COLUMNS // 2, ROWS // 2))
core.insert(db.DCellInstArray(taps.cell_index(), db.DTrans()))
core.insert(db.DCellInstArray(taps.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(0, ARRAY_HEIGHT))))
core.insert(db.DCellInstArray(driver.cell_index(), db.DTrans()))

# supply strap on the right edge down to the gate buffer, ground strap on the left
for row in range(ROWS):
    y = (row + 1) * HEIGHT - VDD_Y if row % 2 else row * HEIGHT + VDD_Y
    rect(core, "metal1", ARRAY_WIDTH, y - 0.10, VDD_X + 0.15, y + 0.10)
    via1(core, VDD_X, y)
for y in (-0.45, ARRAY_HEIGHT + 0.45):
    via1(core, VDD_X, y)
rect(core, "metal2", VDD_X - 0.2, pmos_y + 0.35, VDD_X + 0.2, ARRAY_HEIGHT + 0.6)
rect(core, "metal3", -1.3, -1.38, -0.9, ARRAY_HEIGHT + 1.38)

# source-line straps, one down the middle of each column to its footer finger
for column in range(COLUMNS):
    x = column * WIDTH + WIDTH / 2
    rect(core, "metal3", x - 0.1, drain_y, x + 0.1, ARRAY_HEIGHT - HEIGHT)
for pair in range(ROWS // 2):
    y = (2 * pair + 1) * HEIGHT
    for column in range(COLUMNS):
        via1(core, column * WIDTH + WIDTH / 2, y)
        via2(core, column * WIDTH + WIDTH / 2, y)

# pins
for row in range(ROWS):
    y = (row + 1) * HEIGHT - 0.60 if row % 2 else row * HEIGHT + 0.60
    pin(core, "metal2", f"WL{row}", -0.15, y - 0.105, 0.25, y + 0.105)
for column in range(COLUMNS):
    left, right = column * WIDTH + 0.475, (column + 1) * WIDTH - 0.475
    bit, bit_bar = (right, left) if column % 2 else (left, right)
    for name, x in ((f"BL{column}", bit), (f"BLB{column}", bit_bar)):
        rect(core, "metal3", x - 0.1, ARRAY_HEIGHT, x + 0.1, ARRAY_HEIGHT + 1.2)
        pin(core, "metal3", name, x - 0.1, ARRAY_HEIGHT + 0.8, x + 0.1, ARRAY_HEIGHT + 1.2)
pin(core, "metal2", "SLP_N", buffer_x + 0.34, nmos_y - 1.7, buffer_x + 0.54, nmos_y - 1.4)
pin(core, "metal2", "VDD", VDD_X - 0.2, ARRAY_HEIGHT + 0.2, VDD_X + 0.2, ARRAY_HEIGHT + 0.6)
pin(core, "metal3", "VSS", -1.3, ARRAY_HEIGHT + 0.9, -0.9, ARRAY_HEIGHT + 1.38)
label(core, "metal3", "VSSC", WIDTH / 2, HEIGHT)

output = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)

# DAC core layout from the kit's PCells (make layout)
import os
import struct
import zlib

import pya

GDS = "build/gds/dac_core.gds"
PNG = "doc/dac_core_layout.png"

# device sizes, as in cells/dac_core.spice
MIRROR = {"w": "12u", "l": "120u", "ng": "1"}
CASCODE = {"w": "20u", "l": "4u", "ng": "1"}
GENERATOR = {"w": "0.5u", "l": "4.5u", "ng": "1"}

# PCell outlines (um)
MIRROR_W, MIRROR_H = 12.0, 120.68
CASCODE_W, CASCODE_H = 4.68, 20.0
GENERATOR_H = 5.18
DIFFUSION = 0.34           # source and drain length
STRIP = 0.15               # source and drain Metal1, centre from the active edge

# rules
CONTACT = 0.16
VIA = 0.19
WIRE = 0.4

# floor plan (um)
GAP = 1.3                  # between columns, with a tie stripe in the middle
TIE = 0.6
PITCH = MIRROR_W + GAP
Y_CASCODE = 2.2
Y_IK = Y_CASCODE - 0.72
Y_MIRROR = Y_CASCODE + CASCODE_H + 2.2
Y_TOP = Y_MIRROR + MIRROR_H + 0.5
Y_GATE = Y_MIRROR + MIRROR_H - 0.75
Y_N1, Y_N2 = Y_MIRROR - 0.7, Y_MIRROR - 1.5
Y_IREF, Y_OUT1, Y_OUT2 = Y_CASCODE + 8.0, Y_CASCODE + 12.0, Y_CASCODE + 16.0

# columns from left to right, mirror row above the cascode row
ORDER = [("DM1", "DC1"), ("M1a", "M3a"), ("M2a", "M4a"), ("M2c", "M4c"),
         ("M2b", "M4b"), ("M1b", "M3b"), ("DM2", "DC2")]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dac_core")

LAYERS = {name: layout.layer(number, datatype) for name, (number, datatype) in {
    "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal1.text": (8, 25), "Metal2.text": (10, 25),
}.items()}
METALS = ["Metal1", "Metal2", "Metal3"]


def rect(layer, x1, y1, x2, y2):
    top.shapes(LAYERS[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def wire(layer, x1, y1, x2, y2, width=WIRE):
    half = width / 2
    rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def via_stack(x, y, bottom, top_metal):
    first, last = METALS.index(bottom), METALS.index(top_metal)
    for level in range(first, last + 1):
        wire(METALS[level], x, y, x, y, VIA + 0.2)
    for level in range(first, last):
        wire("Via%d" % (level + 1), x, y, x, y, VIA)


def gate_contact(x, y):
    wire("GatPoly", x, y, x, y, CONTACT + 0.14)
    wire("Cont", x, y, x, y, CONTACT)


def place(name, params, trans):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def tie(x, y, width, length):
    place("ptap1", {"w": "%gu" % width, "l": "%gu" % length}, pya.DTrans(x, y))


def column_x(index):
    return GAP + index * PITCH


def cascode_x(index):
    return column_x(index) + (MIRROR_W - CASCODE_W) / 2


def label(layer, text, x, y):
    wire(layer + ".pin", x, y, x, y, 0.2)
    top.shapes(LAYERS[layer + ".text"]).insert(pya.DText(text, x, y))


# substrate ties: top and bottom rings, and a stripe in every gap including both sides
x_left = GAP / 2 - TIE / 2
x_right = column_x(len(ORDER)) - GAP / 2 + TIE / 2
tie(x_left, 0, x_right - x_left, TIE)
tie(x_left, Y_TOP, x_right - x_left, TIE)
stripe_bottom, stripe_top = TIE + 0.45, Y_GATE - 0.7
for gap in range(len(ORDER) + 1):
    x = column_x(gap) - GAP / 2
    tie(x - TIE / 2, stripe_bottom, TIE, stripe_top - stripe_bottom)
    wire("Metal1", x, TIE / 2, x, stripe_bottom + 0.5)

for index, (mirror, _) in enumerate(ORDER):
    x = column_x(index)
    x_cascode = cascode_x(index)
    x_middle = x_cascode + CASCODE_W / 2
    dummy = mirror.startswith("D")

    # mirror unit, turned so that L runs up, source at the top
    place("nmos", MIRROR, pya.DTrans(pya.DTrans.R270, pya.DVector(x, Y_MIRROR + MIRROR_H)))
    rect("Metal1", x, Y_MIRROR + MIRROR_H - STRIP, x + MIRROR_W, Y_TOP + TIE / 2)

    # cascode below it, source on the left
    place("nmos", CASCODE, pya.DTrans(x_cascode, Y_CASCODE))
    wire("Metal1", x_cascode + STRIP, Y_MIRROR + STRIP, x_cascode + STRIP, Y_CASCODE + CASCODE_H, 0.3)

    # cascode gate contacts below the row
    for offset in (-1.0, 0.0, 1.0):
        gate_contact(x_middle + offset, Y_IK)
    rect("GatPoly", x_cascode + DIFFUSION, Y_IK - 0.15, x_cascode + CASCODE_W - DIFFUSION, Y_CASCODE)
    wire("Metal1", x_middle - 1.0, Y_IK, x_middle + 1.0, Y_IK, 0.36)

    # mirror gate contacts in the gaps beside the unit, outside only for a dummy
    sides = [x - GAP / 2, x + MIRROR_W + GAP / 2]
    if dummy:
        sides = sides[:1] if index == 0 else sides[1:]
    for x_gap in sides:
        x_edge = x if x_gap < x else x + MIRROR_W
        gate_contact(x_gap, Y_GATE)
        rect("GatPoly", x_edge, Y_GATE - 0.15, x_gap, Y_GATE + 0.15)

    if dummy:
        # every terminal on vss
        wire("Metal1", sides[0], stripe_top - 0.5, sides[0], Y_TOP + TIE / 2)
        wire("Metal1", x_edge, Y_MIRROR + STRIP, sides[0], Y_MIRROR + STRIP, 0.3)
        rect("Metal1", x_cascode + 0.07, Y_CASCODE + CASCODE_H - 0.3,
             x_cascode + CASCODE_W - 0.07, Y_CASCODE + CASCODE_H + 0.3)
        wire("Metal1", x_middle, Y_IK, x_middle, TIE / 2)
    else:
        via_stack(x_middle, Y_IK, "Metal1", "Metal2")

# mirror drains to the cascode sources, n1 and n2 across the array
for net_y, columns in ((Y_N1, (1, 5)), (Y_N2, (2, 4))):
    xs = [cascode_x(index) + STRIP for index in columns]
    wire("Metal2", xs[0], net_y, xs[1], net_y)
    for x in xs:
        via_stack(x, net_y, "Metal1", "Metal2")

# mirror gate line
wire("Metal1", column_x(1) - GAP / 2, Y_GATE, column_x(5) + MIRROR_W + GAP / 2, Y_GATE)

# cascode drains to iref_dac, out1 and out2
x_port_left = x_left + 0.5
x_port_right = x_right - 0.5
drain_x = [cascode_x(index) + CASCODE_W - STRIP for index in range(len(ORDER))]
for net_y, columns, x_port in ((Y_IREF, (1, 5), x_port_left), (Y_OUT1, (2, 4), x_port_left),
                               (Y_OUT2, (3,), x_port_right)):
    xs = [drain_x[index] for index in columns]
    wire("Metal2", min(xs + [x_port]), net_y, max(xs + [x_port]), net_y)
    for x in xs:
        via_stack(x, net_y, "Metal1", "Metal2")

# iref_dac up to the mirror gate line
x_iref = drain_x[1] + 1.0
wire("Metal3", x_iref, Y_IREF, x_iref, Y_GATE)
via_stack(x_iref, Y_IREF, "Metal2", "Metal3")
via_stack(x_iref, Y_GATE, "Metal1", "Metal3")

# M5 beside the right dummy cascode, drain at the bottom, gate contact on its left
x_generator = column_x(6) + MIRROR_W - 1.7
y_generator = Y_CASCODE + GENERATOR_H
place("nmos", GENERATOR, pya.DTrans(pya.DTrans.R270, pya.DVector(x_generator, y_generator)))
x_diode = x_generator - 0.3
gate_contact(x_diode, Y_CASCODE + 0.9)
rect("GatPoly", x_diode - 0.15, Y_CASCODE + 0.75, x_generator, Y_CASCODE + 1.05)
wire("Metal1", x_diode, Y_IK, x_diode, Y_CASCODE + 0.9, 0.36)
wire("Metal1", x_diode, Y_CASCODE + STRIP, x_generator + 0.5, Y_CASCODE + STRIP, 0.16)
via_stack(x_diode, Y_IK, "Metal1", "Metal2")
wire("Metal1", x_generator, y_generator - STRIP, x_right - TIE / 2, y_generator - STRIP, 0.16)

# ik line and the ports
wire("Metal2", drain_x[1] - CASCODE_W, Y_IK, x_port_right, Y_IK)
label("Metal2", "ik", x_port_right, Y_IK)
label("Metal2", "iref_dac", x_port_left, Y_IREF)
label("Metal2", "out1", x_port_left, Y_OUT1)
label("Metal2", "out2", x_port_right, Y_OUT2)
label("Metal1", "vss", x_port_left, Y_TOP + TIE / 2)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
box = top.dbbox()
print("dac_core: %.2f x %.2f um, %.0f um2" % (box.width(), box.height(), box.area()))

# picture for the documentation
view = pya.LayoutView()
view.load_layout(GDS, "sg13g2")
view.load_layer_props(pya.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
view.max_hier()
view.set_config("background-color", "#ffffff")
view.save_image(PNG, 900, 1100)

# name the generator in a text chunk right after the PNG header
comment = b"Comment\0Generated by layout/dac_core.py (make layout)"
chunk = struct.pack(">I", len(comment)) + b"tEXt" + comment + struct.pack(">I", zlib.crc32(b"tEXt" + comment))
with open(PNG, "rb") as image:
    data = image.read()
with open(PNG, "wb") as image:
    image.write(data[:33] + chunk + data[33:])

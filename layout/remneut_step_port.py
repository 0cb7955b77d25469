import os
import sys

import pya

# DEVICE SIZES
CAP_SIDE = 31.6                # um, square cap_cmim, Ca and Cb
SERIES = {"w": "5.5u", "l": "0.5u", "b": "0"}
SWITCH = {"w": "20u", "l": "0.13u", "ng": "5"}
HOLD_SEGMENT = 19.0            # Rhd and Rhs, two segments each
GATE_SEGMENT = 31.25           # Rg, eight segments, four a side
RESISTOR_W = 0.5

# FLOORPLAN
# The caps sit side by side above the axis' device row. Below them Ra, Msw and Rb, then the hold
# resistors, the vss trunk and the Rg chain. Everything on the right is the mirror of the left.
# The caps stand 10 um apart because at 4 um their top plates coupled 1.15 fF across the port,
# which cost 0.12 dB of the low-gain match.
CAP_GAP = 10.0                 # between the two MIMs
SERIES_Y = -2.0                # bottom edge of the Ra and Rb bodies
SERIES_X = 3.2                 # inner edge of the Ra and Rb bodies from the axis
SWITCH_Y = SERIES_Y - 0.28 - 1.425  # switch centred on the inner contacts of Ra and Rb
HOLD_X = 3.0                   # inner ends of the hold resistor bodies
HOLD_Y = (-8.0, -10.0)         # first row carries d and s, second row the vss ends
TRUNK_Y = (-11.6, -11.0)
GATE_X = 1.5                   # inner ends of the Rg bodies
GATE_Y = (-13.5, -15.5, -17.5, -19.5)
TAB = 4.0                      # TopMetal1 port tabs, a and b

# DRAWING HELPERS
# klayout -r runs a script without its folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

drawing = Drawing("remneut_step_port")
layout, top = drawing.layout, drawing.top
layer, box, via_array, stack = drawing.layer, drawing.box, drawing.via_array, drawing.stack
label, place, pcell = drawing.label, drawing.place, drawing.pcell


def mirrored(sign, x1, x2):
    return (x1, x2) if sign < 0 else (-x2, -x1)


# rppd lying along x with its body from x1 to x2 and from y up by its width; gives the contacts
# at the low and the high end of x as (x1, y1, x2, y2)
resistor_cells = {}


def resistor(x1, x2, y):
    length = snap(x2 - x1)
    if length not in resistor_cells:
        resistor_cells[length] = pcell("rppd", {"w": f"{RESISTOR_W}u", "l": f"{length}u", "b": "0"})
    place(resistor_cells[length], x2, y, pya.DTrans.R90)
    low = (x1 - 0.43, y + 0.02, x1 - 0.13, y + RESISTOR_W - 0.02)
    high = (x2 + 0.13, y + 0.02, x2 + 0.43, y + RESISTOR_W - 0.02)
    return low, high


def link(first, second):
    x1 = min(first[0], second[0])
    x2 = max(first[2], second[2])
    box("M1", x1, min(first[1], second[1]), x2, max(first[3], second[3]))


# CAPACITORS AND PORTS
# The top plates are a and b. Each leaves by a short TopMetal1 tab on the top edge.
cap_cell = pcell("cmim", {"w": f"{CAP_SIDE}u", "l": f"{CAP_SIDE}u"})
for sign, port in ((-1, "a"), (1, "b")):
    x1, x2 = mirrored(sign, -CAP_GAP / 2 - CAP_SIDE, -CAP_GAP / 2)
    place(cap_cell, x1, 0.0)
    centre = (x1 + x2) / 2
    box("TM1", centre - TAB / 2, CAP_SIDE - TAB / 2, centre + TAB / 2, CAP_SIDE + TAB / 2)
    label("TM1", port, centre, CAP_SIDE + 1.0)

# SERIES RESISTORS
# Ra and Rb hang under the inner corners of the caps. The outer contact of each joins the bottom
# plate through a via stack, and the inner contact meets the switch at its own height.
series_cell = pcell("rppd", SERIES)
series_contacts = {}
for sign in (-1, 1):
    x1, x2 = mirrored(sign, -SERIES_X - 5.5, -SERIES_X)
    place(series_cell, x1, SERIES_Y)
    plate_y = (SERIES_Y + 0.63, SERIES_Y + 0.93)
    stack("M1", "M5", x1 + 0.02, plate_y[0], x2 - 0.02, plate_y[1])
    box("M5", x1 + 0.02, plate_y[0], x2 - 0.02, -0.3)
    inner_y = (SERIES_Y - 0.43, SERIES_Y - 0.13)
    via_array("V1", x1 + 0.02, inner_y[0], x2 - 0.02, inner_y[1])
    series_contacts[sign] = (x1, x2)

# SWITCH
# Msw lies across the axis with its fingers along x. The even diffusion strips are d and leave
# to the left on Metal2, the odd strips are s and leave to the right.
switch = pcell("nmos", SWITCH)
place(switch, 2.0, SWITCH_Y, pya.DTrans.R90)
strips = [(SWITCH_Y + 0.07 + 0.51 * k, SWITCH_Y + 0.23 + 0.51 * k) for k in range(6)]
fingers = [(SWITCH_Y + 0.34 + 0.51 * k, SWITCH_Y + 0.47 + 0.51 * k) for k in range(5)]
for k, (y1, y2) in enumerate(strips):
    sign = -1 if k % 2 == 0 else 1
    x1, x2 = mirrored(sign, -1.85, -0.25)
    centre = (y1 + y2) / 2
    box("M1", x1 - 0.05, centre - 0.105, x2 + 0.05, centre + 0.105)
    via_array("V1", x1 - 0.05, centre - 0.105, x2 + 0.05, centre + 0.105)

d_y = (SERIES_Y - 0.55, SERIES_Y)         # Metal2 from each side of the switch to Ra or Rb
for sign in (-1, 1):
    x1, x2 = mirrored(sign, -1.95, -0.15)
    box("M2", x1, SWITCH_Y, x2, SWITCH_Y + 2.85)
    far = series_contacts[sign][0] + 0.02 if sign < 0 else series_contacts[sign][1] - 0.02
    box("M2", far, d_y[0], sign * 1.0, d_y[1])

# gate, contacted at both ends of the fingers and joined under the switch
join_y = (SWITCH_Y - 0.9, SWITCH_Y - 0.6)
for sign in (-1, 1):
    x1, x2 = mirrored(sign, -2.54, -2.18)
    box("GatPoly", x1, fingers[0][0], x2, fingers[-1][1])
    via_array("Cont", x1, fingers[0][0], x2, fingers[-1][1])
    x1, x2 = mirrored(sign, -2.49, -2.23)
    box("M1", x1, join_y[0], x2, fingers[-1][1] - 0.02)
box("M1", -2.49, join_y[0], 2.49, join_y[1])

# substrate tie under the switch
tie_y = join_y[0] - 1.2
place(pcell("ptap1", {"w": "4u", "l": "0.78u"}), -2.0, tie_y - 0.78)

# HOLD RESISTORS
# Rhd and Rhs fold once, so d and s enter and vss leaves at the inner ends.
hold_ends = {}
for sign in (-1, 1):
    x1, x2 = mirrored(sign, -HOLD_X - HOLD_SEGMENT, -HOLD_X)
    rows = [resistor(x1, x2, y) for y in HOLD_Y]
    inner, outer = (1, 0) if sign < 0 else (0, 1)
    link(rows[0][outer], rows[1][outer])
    hold_ends[sign] = (rows[0][inner], rows[1][inner])

    # channel end from the switch's Metal2
    contact = hold_ends[sign][0]
    xc = (contact[0] + contact[2]) / 2
    box("M2", xc - 0.25, contact[1], xc + 0.25, d_y[1])
    via_array("V1", contact[0], contact[1], contact[2], contact[3])

# VSS
box("M1", -CAP_GAP / 2 - CAP_SIDE - 0.6, TRUNK_Y[0], CAP_GAP / 2 + CAP_SIDE + 0.6, TRUNK_Y[1])
for sign in (-1, 1):
    contact = hold_ends[sign][1]
    box("M1", contact[0], TRUNK_Y[1], contact[2], contact[3])
box("M1", -0.3, TRUNK_Y[1], 0.3, tie_y - 0.1)
label("M1", "vss", 0.0, (TRUNK_Y[0] + TRUNK_Y[1]) / 2)

# GATE RESISTOR
# Four segments a side, folded so that both ends of each side's chain are at the axis. The
# chains meet on the last row, the left one starts at the gate and the right one at lowgain.
chain = {}
for sign in (-1, 1):
    x1, x2 = mirrored(sign, -GATE_X - GATE_SEGMENT, -GATE_X)
    rows = [resistor(x1, x2, y) for y in GATE_Y]
    inner, outer = (1, 0) if sign < 0 else (0, 1)
    for index in range(len(rows) - 1):
        end = outer if index % 2 == 0 else inner
        link(rows[index][end], rows[index + 1][end])
    chain[sign] = (rows[0][inner], rows[-1][inner])
link(chain[-1][1], chain[1][1])

gate = chain[-1][0]
xc = (gate[0] + gate[2]) / 2
box("M2", xc - 0.25, gate[1], xc + 0.25, join_y[1])
via_array("V1", gate[0], gate[1], gate[2], gate[3])
via_array("V1", xc - 0.25, join_y[0], xc + 0.25, join_y[1])

control = chain[1][0]
xc = (control[0] + control[2]) / 2
bottom = GATE_Y[-1] - 1.0
box("M2", xc - 0.25, bottom, xc + 0.25, control[3])
via_array("V1", control[0], control[1], control[2], control[3])
label("M2", "lowgain", xc, bottom + 0.3)

drawing.write(output)

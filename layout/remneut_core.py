import os
import sys

import pya

# NEUTRALIZATION CAPACITORS
CN_SIDE = 2.93                 # um, square cap_cmim
NEUTRALIZATION = (             # name, side of the axis, MIM side, base on the bottom plate
    ("Cn1", -1, CN_SIDE, "bn"),
    ("Cn2", 1, CN_SIDE, "bp"),
)

# DEVICE SIZES
UNIT = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
RF = {"w": "0.5u", "l": "10u", "b": "0"}
RD = {"w": "2u", "l": "0.8u", "b": "0"}
CDEC_SIDE = 36.0
CFF_SIDE = 5.0
CDAMP_SIDE = 4.0
STEP_CAP_SIDE = 12.5
STEP_R = {"w": "20u", "l": "0.5u", "b": "0"}
HOLD_SEGMENT = {"w": "0.5u", "l": "19u", "b": "0"}   # two in series a side
GATE_SEGMENT = {"w": "0.5u", "l": "31u", "b": "0"}   # ten in series
SWITCH = {"w": "10u", "l": "0.13u", "ng": "5"}

# CURRENT DENSITY
# Straps are sized for the bias of 0.94 mA a unit, with the limits of the SG13G2
# Process Specification Rev. 1.2, section 2.15 (11 years at 105 C): Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via from Via1 to Via4, 1.4 mA a TopVia1.
COLLECTOR_MA = 7.5
VSS_MA = 15.0
METAL_MA_PER_UM = 2.0

# FLOORPLAN
PITCH = 6.3                    # units abut, sharing their substrate rings
ROWS = ("ABBAABBA", "BAABBAAB")  # A is side p
SIDE = {"A": "p", "B": "n"}
COLLECTOR_X = 22.05            # collector verticals over the outer units, cp at -x and cn at +x
BASE_X = 25.2                  # base verticals on the rings of the dummies, bn at -x and bp at +x
COLLECTOR_SIGN = {"p": -1, "n": 1}
BASE_SIGN = {"p": 1, "n": -1}  # each base beside the collector that its Cn comes from
VSS_X = 47.0
PORT_Y = -9.5                  # base ports, at the top contacts of Rfp and Rfn
COLLECTOR_W = COLLECTOR_MA / 2 / METAL_MA_PER_UM + 0.25  # a row line carries half a side
VERTICAL_W = 2.1               # TopMetal1, wide enough for four TopVia1 at each row line
BASE_W = 0.3
STRAP_H = 1.2
BAR_W = VSS_MA / 2 / METAL_MA_PER_UM + 0.25  # vss leaves on both sides

# Each far line has a vss line 2 um beyond it, so every row line of one side sees the same
# neighbours as its twin of the other side. The base lines run further apart to keep bp-bn low.
LINE_GAP = 3.0
BASE_GAP = 3.0
SHIELD_GAP = 2.0
SHIELD_W = 0.5

# DRAWING HELPERS
# klayout -r runs a script without its folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import Drawing, snap  # noqa: E402

drawing = Drawing("remneut_core")
layout, top = drawing.layout, drawing.top
layer, box, via_array, stack = drawing.layer, drawing.box, drawing.via_array, drawing.stack
label, place, pcell = drawing.label, drawing.place, drawing.pcell


# cap_cmim placed by the lower left corner of its MIM; gives its top plate
def cap(side, x, y):
    cell = pcell("cmim", {"w": f"{side}u", "l": f"{side}u"})
    place(cell, x, y)
    return cell.dbbox_per_layer(layer("TM1")).moved(x, y)


# PAIR
npn = pcell("npn13G2", UNIT)
ptap = pcell("ptap1", {})
columns = len(ROWS[0]) + 2
row_x = [(k - (columns - 1) / 2) * PITCH for k in range(columns)]

# Line heights above (collectors) and below (bases) a row centre, near line first.
collector_lines = [(2.0, 2.0 + COLLECTOR_W)]
collector_lines.append((collector_lines[0][1] + LINE_GAP, collector_lines[0][1] + LINE_GAP + COLLECTOR_W))
base_lines = [(-2.0 - BASE_W, -2.0)]
base_lines.append((base_lines[0][0] - BASE_GAP - BASE_W, base_lines[0][0] - BASE_GAP))
ROW_Y = (0.0, collector_lines[1][1] + 2 * SHIELD_GAP + SHIELD_W - base_lines[1][0])
line_order = ({"c": ("p", "n"), "b": ("p", "n")}, {"c": ("n", "p"), "b": ("n", "p")})
tap_x = {"cp": -COLLECTOR_X, "cn": COLLECTOR_X, "bp": BASE_X, "bn": -BASE_X}
line_y = {}

for row, (y, pattern) in enumerate(zip(ROW_Y, ROWS)):
    units = {"p": [], "n": []}
    for k, x in enumerate(row_x):
        place(npn, x, y)
        if k == 0 or k == columns - 1:
            box("M1", x - 0.3, y - 1.26, x + 0.3, y + 1.25)  # dummy, shorted to its emitter
        else:
            side = SIDE[pattern[k - 1]]
            units[side].append(x)
            near = line_order[row]["c"].index(side)
            top_y = y + collector_lines[near][1]
            box("M1", x - 0.6, y + 1.01, x + 0.6, top_y)
            stack("M1", "M3", x - 0.6, y + collector_lines[near][0], x + 0.6, top_y)
            near = line_order[row]["b"].index(side)
            bottom_y = y + base_lines[near][0]
            box("M1", x - 0.3, y - 1.26, x + 0.3, bottom_y)
            stack("M1", "M4", x - 0.3, bottom_y, x + 0.3, y + base_lines[near][1])

    # substrate ties in the shared rings
    for k in range(1, columns):
        x = row_x[k] - PITCH / 2
        place(ptap, x - 0.39, y - 0.39)
        stack("M1", "M2", x - 0.25, y - 0.3, x + 0.25, y + 0.3)

    # emitter strap
    # It is on Metal2, where the emitters already are, so the collector lines can go up to Metal3.
    box("M2", -VSS_X - BAR_W / 2, y - STRAP_H, VSS_X + BAR_W / 2, y + STRAP_H)
    for sign in (-1, 1):
        stack("M2", "M3", sign * VSS_X - BAR_W / 2, y - STRAP_H, sign * VSS_X + BAR_W / 2, y + STRAP_H)

    # row lines, each only as long as its own units and its tap need
    for kind, lines, reach, metal in (("c", collector_lines, 0.6, "M3"), ("b", base_lines, 0.3, "M4")):
        for index, side in enumerate(line_order[row][kind]):
            net = kind + side
            half = VERTICAL_W / 2 if kind == "c" else 0.25
            x1 = min(min(units[side]) - reach, tap_x[net] - half)
            x2 = max(max(units[side]) + reach, tap_x[net] + half)
            y1, y2 = lines[index]
            box(metal, x1, y + y1, x2, y + y2)
            line_y[net, row] = (y + y1, y + y2)

# VSS LINES
# One beside each far line: below row 0, between the rows and above row 1.
shields = [
    (line_y["bn", 0][0] - SHIELD_GAP - SHIELD_W, line_y["bn", 0][0] - SHIELD_GAP),
    (line_y["cn", 0][1] + SHIELD_GAP, line_y["cn", 0][1] + SHIELD_GAP + SHIELD_W),
    (line_y["cp", 1][1] + SHIELD_GAP, line_y["cp", 1][1] + SHIELD_GAP + SHIELD_W),
]
for y1, y2 in shields:
    box("M2", -VSS_X - BAR_W / 2, y1, VSS_X + BAR_W / 2, y2)
    for sign in (-1, 1):
        stack("M2", "M3", sign * VSS_X - BAR_W / 2, y1, sign * VSS_X + BAR_W / 2, y2)
for sign in (-1, 1):
    x = sign * VSS_X
    box("M3", x - BAR_W / 2, shields[0][0], x + BAR_W / 2, shields[2][1])
    label("M3", "vss", x, ROW_Y[0])

# NEUTRALIZATION
# Each Cn sits beyond the end of row 0, level with its lower collector line and just outside the
# base vertical that its bottom plate joins. Its top plate reaches over that vertical to its
# collector. A base on the far side is reached by a Metal5 line between the collector lines of row 0.
CN_Y = line_y["cp", 0][0] - 0.2
for name, sign, side, base_net in NEUTRALIZATION:
    edge = sign * (BASE_X + 0.65)
    plate = cap(side, edge - side if sign < 0 else edge, CN_Y)
    box("TM1", sign * COLLECTOR_X, plate.bottom, plate.center().x, plate.top)
    base_x = BASE_SIGN[base_net[1]] * BASE_X
    if base_x * sign > 0:
        y1, y2 = CN_Y + 0.3, CN_Y + 0.8
    else:
        y1, y2 = line_y["cp", 0][1] + 0.45, line_y["cp", 0][1] + 0.95
        box("M5", plate.center().x - 0.25, y1, plate.center().x + 0.25, CN_Y)
    box("M5", plate.center().x, y1, base_x, y2)
    stack("M4", "M5", base_x - 0.25, y1, base_x + 0.25, y2)

# COLLECTORS
# Both verticals start at the lower line of row 0, so they have the same length.
collector_bottom = min(line_y[net, 0][0] for net in ("cp", "cn"))
collector_top = shields[2][1] + 1.5
for side, sign in COLLECTOR_SIGN.items():
    x1, x2 = sign * COLLECTOR_X - VERTICAL_W / 2, sign * COLLECTOR_X + VERTICAL_W / 2
    box("TM1", x1, collector_bottom, x2, collector_top)
    for row in (0, 1):
        y1, y2 = line_y["c" + side, row]
        stack("M3", "TM1", x1, y1, x2, y2)
    label("TM1", "c" + side, sign * COLLECTOR_X, collector_top - 1.0)

# BASES
base_top = max(line_y["bp", 1][1], line_y["bn", 1][1])
for side, sign in BASE_SIGN.items():
    x = sign * BASE_X
    box("M4", x - 0.25, PORT_Y - 0.15, x + 0.25, base_top)
    stack("M1", "M4", x - 0.3, PORT_Y - 0.15, x + 0.3, PORT_Y + 0.45)
    stack("M4", "TM1", x - 0.85, PORT_Y - 0.3, x + 0.85, PORT_Y + 1.55)
    label("M4", "b" + side, x, PORT_Y)

# BASE DAMPERS
# Cdp and Cdn sit just inside the base ports and share one line to Rd under the pair.
damp_y = PORT_Y - 4.0
for sign in (-1, 1):
    inner = sign * (BASE_X - 2.5)
    plate = cap(CDAMP_SIDE, min(inner, inner - sign * CDAMP_SIDE), PORT_Y - 2.5)
    box("TM1", sign * (BASE_X - 0.85), PORT_Y - 0.3, inner - sign * 0.5, plate.top)
    x = sign * (BASE_X - 4.5)
    box("M5", x - 0.5, damp_y - 0.25, x + 0.5, PORT_Y - 2.5)
    stack("M3", "M5", x - 0.5, damp_y - 0.25, x + 0.5, damp_y + 0.25)
box("M3", -(BASE_X - 4.0), damp_y - 0.25, BASE_X - 4.0, damp_y + 0.25)

rd_y = PORT_Y - 1.0
place(pcell("rppd", RD), -1.0, rd_y)
box("M1", -0.3, rd_y + 0.93, 0.3, shields[0][1])
via_array("V1", -0.3, shields[0][0], 0.3, shields[0][1])
box("M1", -0.3, damp_y - 0.25, 0.3, rd_y - 0.13)
stack("M1", "M3", -0.3, damp_y - 0.25, 0.3, damp_y + 0.25)

# REPLICA
qr_x = row_x[-1] + PITCH
place(npn, qr_x, ROW_Y[0])
place(ptap, qr_x - PITCH / 2 - 0.39, -0.39)
stack("M1", "M2", qr_x - PITCH / 2 - 0.25, -0.3, qr_x - PITCH / 2 + 0.25, 0.3)
vbias_x = qr_x + 2.0
box("M1", qr_x - 0.6, 1.01, qr_x + 0.6, 6.0)
stack("M1", "M2", qr_x - 0.6, 4.4, qr_x + 0.6, 6.0)
box("M2", qr_x - 0.6, 4.4, vbias_x + 0.5, 6.0)
box("M1", qr_x - 0.3, -1.26, qr_x + 0.3, -5.5)
stack("M1", "M2", qr_x - 0.3, -5.5, qr_x + 0.3, -3.9)

# FEED RESISTORS
# Rfp and Rfn hang below their own base ports, and vbias runs along their far ends.
res_y = PORT_Y - 10.28
res_bottom = res_y - 0.28                    # centre of the bottom contact
res_top = res_y + 10.28
rppd_cell = pcell("rppd", RF)
names = ["Rfp", "Rfn"] + [f"Rm{i}" for i in range(1, 9)]
pin = {"Rfp": BASE_X, "Rfn": -BASE_X}
pin.update({f"Rm{i}": BASE_X + 2.5 + 2.0 * (i - 1) for i in range(1, 9)})
for name in names:
    place(rppd_cell, pin[name] - 0.25, res_y)

# Rm in series, alternating ends
for i in range(1, 8):
    a, b = pin[f"Rm{i}"], pin[f"Rm{i + 1}"]
    y = res_top if i % 2 else res_bottom
    box("M1", a - 0.23, y - 0.15, b + 0.23, y + 0.15)

# vbias: Rf and Rm1 bottoms, Cdec, QR collector
vbias_y = res_bottom - 2.0
for name in ("Rfp", "Rfn", "Rm1"):
    box("M1", pin[name] - 0.3, vbias_y - 0.3, pin[name] + 0.3, res_bottom + 0.15)
    stack("M1", "M2", pin[name] - 0.3, vbias_y - 0.3, pin[name] + 0.3, vbias_y + 0.3)
cdec_x = VSS_X + BAR_W / 2 + 1.0
box("M2", pin["Rfn"] - 0.3, vbias_y - 0.3, cdec_x + 2.85, vbias_y + 0.3)
box("M4", vbias_x - 0.5, vbias_y - 0.3, vbias_x + 0.5, 6.0)
stack("M2", "M4", vbias_x - 0.5, vbias_y - 0.3, vbias_x + 0.5, vbias_y + 0.3)
stack("M2", "M4", vbias_x - 0.5, 4.4, vbias_x + 0.5, 6.0)
label("M2", "iref", pin["Rfn"], vbias_y)

# Rm8 to the replica base
qbase_x = pin["Rm8"]
box("M1", qbase_x - 0.3, res_bottom - 0.6, qbase_x + 0.3, res_bottom + 0.15)
stack("M1", "M4", qbase_x - 0.3, res_bottom - 0.6, qbase_x + 0.3, res_bottom)
box("M4", qbase_x - 0.3, res_bottom - 0.6, qbase_x + 0.3, -3.9)
stack("M2", "M4", qbase_x - 0.3, -5.5, qbase_x + 0.3, -3.9)
box("M2", qr_x - 0.3, -5.5, qbase_x + 0.3, -3.9)

# SPEED-UP CAPACITOR
# Cff sits right of the Rm chain: bottom plate to the replica base, top plate down to vbias.
cff_x = qbase_x + 1.5
cff_y = res_bottom + 2.0
plate = cap(CFF_SIDE, cff_x, cff_y)
stack("M4", "M5", qbase_x - 0.3, cff_y + 1.5, qbase_x + 0.3, cff_y + 2.5)
box("M5", qbase_x - 0.3, cff_y + 1.5, cff_x + 0.5, cff_y + 2.5)
box("TM1", cff_x + 2.0, vbias_y - 0.85, cff_x + 3.7, plate.bottom + 1.0)
stack("M2", "TM1", cff_x + 2.0, vbias_y - 0.85, cff_x + 3.7, vbias_y + 0.85)

# DECOUPLING
cdec_y = vbias_y + 2.5
plate = cap(CDEC_SIDE, cdec_x + 0.6, cdec_y)
box("TM1", cdec_x + 1.15, vbias_y - 0.85, cdec_x + 2.85, plate.bottom + 1.0)
stack("M2", "TM1", cdec_x + 1.15, vbias_y - 0.85, cdec_x + 2.85, vbias_y + 0.85)
stack("M3", "M5", VSS_X - BAR_W / 2, -2.0, VSS_X + BAR_W / 2, 2.0)
box("M5", VSS_X - BAR_W / 2, -2.0, cdec_x + 1.0, 2.0)

# LOW-GAIN STEP BRANCH
# Ca and Cb hang below the base dampers, their top plates joined to the dampers' top plates by a
# short TopMetal1 stub, so the bases gain almost no wire. Ra and Rb run under the lower edges of
# the bottom plates to the switch on the axis, which is turned so that its drain fingers end on
# the right and its source fingers on the left.
step_x = BASE_X - 2.5                       # outer edge of Ca and Cb, under the damper plates
ra_y = -28.9
step_cap_y = ra_y + 1.0                     # bottom plates reach over the upper contacts of Ra and Rb
ra_x = 2.7
switch_y = ra_y - 1.3                       # lower edge of the switch's diffusion
hold_y = ra_y + 1.7
hold_x = (3.0, 5.0)
gate_top = switch_y - 1.8
gate_x = (1.0, 3.0, 5.0, 7.0, 9.0)
pad_top = hold_y - 0.07 + 0.1

step_cap = pcell("cmim", {"w": f"{STEP_CAP_SIDE}u", "l": f"{STEP_CAP_SIDE}u"})
step_r = pcell("rppd", STEP_R)
hold = pcell("rppd", HOLD_SEGMENT)
gate = pcell("rppd", GATE_SEGMENT)
for sign in (-1, 1):
    cap_x = step_x - STEP_CAP_SIDE if sign > 0 else -step_x
    place(step_cap, cap_x, step_cap_y)
    x1, x2 = sorted((sign * (step_x - CDAMP_SIDE + 0.11), sign * (step_x - 0.11)))
    box("TM1", x1, step_cap_y + STEP_CAP_SIDE - 2.0, x2, PORT_Y - 0.5)

    # Ra, Rb: upper contacts to the bottom plate
    # Three short via stacks rather than one along the contact, whose edges cost a few fF of
    # fringe to the substrate.
    place(step_r, ra_x if sign > 0 else -ra_x - 20.0, ra_y)
    for offset in (1.0, 6.25, 11.5):
        x = sign * (step_x - STEP_CAP_SIDE + offset)
        stack("M1", "M5", x - 0.4, ra_y + 0.57, x + 0.4, ra_y + 0.93)

    # hold resistors: lower ends to the channel and vss, joined at the top
    for x in hold_x:
        place(hold, sign * x - 0.25, hold_y)
    x1, x2 = sorted((sign * (hold_x[0] - 0.23), sign * (hold_x[1] + 0.23)))
    box("M1", x1, hold_y + 19.07, x2, hold_y + 19.43)
    x1, x2 = sorted((sign * (hold_x[1] - 0.23), sign * (hold_x[1] + 0.23)))
    stack("M1", "M3", x1, hold_y - 0.43, x2, hold_y - 0.07)
    box("M3", x1, hold_y - 0.43, x2, hold_y + 0.8)

    # channel pads: switch fingers, lower contacts of Ra or Rb, first hold segment
    x1, x2 = sorted((sign * 1.455, sign * (ra_x + 0.75)))
    box("M2", x1, switch_y, x2, pad_top)
    x = sign * hold_x[0]
    via_array("V1", x - 0.23, hold_y - 0.43, x + 0.23, hold_y - 0.07)
    x = sign * (ra_x + 0.45)
    via_array("V1", x - 0.25, ra_y - 0.43, x + 0.25, ra_y - 0.07)

# switch fingers, drain strips (odd) out to the right and source strips to the left
# Each strip takes its via beyond the diffusion, where it has no neighbour of the other net, so
# drain and source couple less than through vias between the fingers.
switch = pcell("nmos", SWITCH)
place(switch, 1.0, switch_y, pya.DTrans.R90)
for k in range(6):
    y = switch_y + 0.15 + 0.51 * k
    sign = 1 if k % 2 else -1
    x1, x2 = sorted((sign * 0.9, sign * 1.745))
    box("M1", x1, y - 0.08, x2, y + 0.08)
    x = sign * 1.6
    box("M1", x - 0.145, y - 0.125, x + 0.145, y + 0.125)
    box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# gate fingers joined around the diffusion, contact on the axis below
finger_end = switch_y + 0.34 + 0.51 * 4 + 0.13
for sign in (-1, 1):
    x1, x2 = sorted((sign * 1.15, sign * 1.37))
    box("GatPoly", x1, switch_y - 0.5, x2, finger_end)
box("GatPoly", -1.37, switch_y - 0.5, 1.37, switch_y - 0.28)
box("GatPoly", -0.15, switch_y - 0.74, 0.15, switch_y - 0.28)
box("Cont", -0.08, switch_y - 0.66, 0.08, switch_y - 0.5)
box("M1", -0.13, gate_top + 0.07, 0.13, switch_y - 0.45)

# substrate tie above the switch, vss down the axis from the line under the pair
tie_y = switch_y + 2.85 + 0.65
place(ptap, -0.39, tie_y)
vss_y = tie_y + 0.15
box("M3", -(hold_x[1] + 0.23), vss_y, hold_x[1] + 0.23, vss_y + 0.5)
stack("M1", "M3", -0.25, vss_y, 0.25, vss_y + 0.5)
box("M4", -0.5, vss_y, 0.5, shields[0][1])
stack("M3", "M4", -0.5, vss_y, 0.5, vss_y + 0.5)
stack("M2", "M4", -0.5, shields[0][0], 0.5, shields[0][1])

# Rg in two halves: lowgain enters at x = -1, the chain runs out to the left, crosses below and
# returns from the right to the gate at x = +1.
for sign in (-1, 1):
    for x in gate_x:
        place(gate, sign * x - 0.25, gate_top - 31.0)
    for k in range(len(gate_x) - 1):
        y = gate_top - 31.43 if k % 2 == 0 else gate_top + 0.07
        x1, x2 = sorted((sign * (gate_x[k] - 0.23), sign * (gate_x[k + 1] + 0.23)))
        box("M1", x1, y, x2, y + 0.36)
    x = sign * gate_x[-1]
    stack("M1", "M2", x - 0.23, gate_top - 31.43, x + 0.23, gate_top - 31.07)
box("M2", -gate_x[-1] - 0.23, gate_top - 31.43, gate_x[-1] + 0.23, gate_top - 31.07)
box("M1", -0.13, gate_top + 0.07, gate_x[0] + 0.23, gate_top + 0.43)
label("M1", "lowgain", -gate_x[0], gate_top + 0.25)

drawing.write(output)

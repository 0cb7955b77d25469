import pya

# NEUTRALIZATION CAPACITORS
CN_SIDE = 3.05                 # um, square cap_cmim
NEUTRALIZATION = (             # name, side of the axis, MIM side, base on the bottom plate
    ("Cn1", -1, CN_SIDE, "bn"),
    ("Cn2", 1, CN_SIDE, "bp"),
)

# DEVICE SIZES
UNIT = {"Nx": 1, "le": "0.9u", "we": "0.07u"}
RF = {"w": "0.5u", "l": "10u", "b": "0"}
RD = {"w": "2u", "l": "0.8u", "b": "0"}
CDEC_SIDE = 36.0
CDAMP_SIDE = 4.0

# CURRENT DENSITY
# Straps are sized for 1.5 times today's bias (0.94 mA a unit), with the limits of the SG13G2
# Process Specification Rev. 1.2, section 2.15 (11 years at 105 C): Metal1 1 mA/um, Metal2 to
# Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA a via from Via1 to Via4, 1.4 mA a TopVia1.
COLLECTOR_MA = 7.5
VSS_MA = 15.0
METAL_MA_PER_UM = 2.0

# FLOORPLAN
PITCH = 6.3                    # units abut, sharing their substrate rings
ROW_Y = (0.0, 17.4)
ROWS = ("ABBAABBA", "BAABBAAB")  # A is side p
SIDE = {"A": "p", "B": "n"}
COLLECTOR_X = 6.3              # collector verticals at -x (cp) and +x (cn)
BASE_X = 25.2                  # base verticals at -x (bp) and +x (bn), on the rings of the dummies
CN_X = 14.0
CN_Y = 35.5
CROSS_Y = {"Cn1": 32.5, "Cn2": 29.5}
VSS_X = 42.0
BOTTOM = -72.0
COLLECTOR_W = COLLECTOR_MA / 2 / METAL_MA_PER_UM + 0.25  # a row line carries half a side
VERTICAL_W = COLLECTOR_MA / METAL_MA_PER_UM + 0.05
BAR_W = VSS_MA / 2 / METAL_MA_PER_UM + 0.25  # vss leaves on both sides

# LAYERS
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
# Via arrays keep the wider space of arrays over three by three (V1.b1 to V4.b1).
VIA_SIZE = {"V1": (0.19, 0.29, 0.1), "V2": (0.19, 0.29, 0.1), "V3": (0.19, 0.29, 0.1),
            "V4": (0.19, 0.29, 0.1), "TV1": (0.42, 0.42, 0.42)}  # size, space, enclosure
TEXT_LAYER = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25),
              "M5": (67, 25), "TM1": (126, 25)}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("remneut_core")


# DRAWING HELPERS
def layer(name):
    return layout.layer(*LAYERS[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def via_array(name, x1, y1, x2, y2):
    size, space, inset = VIA_SIZE[name]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    columns = max(1, int((x2 - x1 - 2 * inset - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - 2 * inset - size) / pitch + 1e-6) + 1)
    x0 = snap(((x1 + x2) - (columns - 1) * pitch - size) / 2)
    y0 = snap(((y1 + y2) - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x = round(x0 + i * pitch, 3)
            y = round(y0 + j * pitch, 3)
            box(name, x, y, x + size, y + size)


def stack(low, high, x1, y1, x2, y2):
    first, last = METALS.index(low), METALS.index(high)
    for metal in METALS[first:last + 1]:
        box(metal, x1, y1, x2, y2)
    for metal in METALS[first:last]:
        via_array(VIAS[metal], x1, y1, x2, y2)


def label(metal, text, x, y):
    top.shapes(layout.layer(*TEXT_LAYER[metal])).insert(pya.DText(text, x, y))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def pcell(name, parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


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
collector_lines = [(4.0, 4.0 + COLLECTOR_W), (5.0 + COLLECTOR_W, 5.0 + 2 * COLLECTOR_W)]
base_lines = [(-4.4, -3.8), (-5.5, -4.9)]
line_order = ({"c": ("p", "n"), "b": ("p", "n")}, {"c": ("n", "p"), "b": ("n", "p")})
line_y = {}

for row, (y, pattern) in enumerate(zip(ROW_Y, ROWS)):
    for k, x in enumerate(row_x):
        place(npn, x, y)
        if k == 0 or k == columns - 1:
            box("M1", x - 0.3, y - 1.26, x + 0.3, y + 1.25)  # dummy, shorted to its emitter
        else:
            side = SIDE[pattern[k - 1]]
            near = line_order[row]["c"].index(side)
            top_y = y + collector_lines[near][1]
            box("M1", x - 0.6, y + 1.01, x + 0.6, top_y)
            via_array("V1", x - 0.6, y + collector_lines[near][0], x + 0.6, top_y)
            box("M2", x - 0.6, y + collector_lines[near][0], x + 0.6, top_y)
            near = line_order[row]["b"].index(side)
            bottom_y = y + base_lines[near][0]
            box("M1", x - 0.3, y - 1.26, x + 0.3, bottom_y)
            via_array("V1", x - 0.3, bottom_y, x + 0.3, y + base_lines[near][1])
        via_array("V2", x - 0.925, y - 0.785, x + 0.925, y + 0.77)

    # substrate ties in the shared rings
    for k in range(1, columns):
        x = row_x[k] - PITCH / 2
        place(ptap, x - 0.39, y - 0.39)
        stack("M1", "M2", x - 0.25, y - 0.3, x + 0.25, y + 0.3)
        via_array("V2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        box("M2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # emitter strap
    # It also covers the jogs up to the near lines to shield them from the collector verticals,
    # so it is far wider than the 3.75 mA it sends to each side needs.
    strap = (y + base_lines[0][1] + 0.25, y + collector_lines[0][0] - 0.25)
    box("M3", -VSS_X - BAR_W / 2, strap[0], VSS_X + BAR_W / 2, strap[1])

    # row lines
    span = row_x[-2] + 0.6
    for index, side in enumerate(line_order[row]["c"]):
        y1, y2 = collector_lines[index]
        box("M2", -span, y + y1, span, y + y2)
        line_y["c" + side, row] = (y + y1, y + y2)
    for index, side in enumerate(line_order[row]["b"]):
        y1, y2 = base_lines[index]
        box("M2", -BASE_X - 0.5, y + y1, BASE_X + 0.5, y + y2)
        line_y["b" + side, row] = (y + y1, y + y2)

# Shields on vss keep the collector lines and jogs from coupling to one base more than the
# other: between the rows and below them on Metal1 to Metal3, and around the cross wires.
shield = (ROW_Y[0] + collector_lines[1][1] + 1.0, ROW_Y[1] + base_lines[1][0] - 1.0)
stack("M1", "M3", -VSS_X - BAR_W / 2, shield[0], VSS_X + BAR_W / 2, shield[1])
bottom_shield = (ROW_Y[0] + base_lines[1][0] - 1.55, ROW_Y[0] + base_lines[1][0] - 1.0)
stack("M1", "M3", -VSS_X - BAR_W / 2, bottom_shield[0], VSS_X + BAR_W / 2, bottom_shield[1])
top_shield = (ROW_Y[1] + collector_lines[1][1] + 1.0, ROW_Y[1] + collector_lines[1][1] + 1.6)
stack("M2", "M3", -VSS_X - BAR_W / 2, top_shield[0], VSS_X + BAR_W / 2, top_shield[1])
gap = min(CROSS_Y.values()) - 0.5 - top_shield[1]
cap_shield = (max(CROSS_Y.values()) + 0.5 + gap, max(CROSS_Y.values()) + 1.1 + gap)
box("M3", -VSS_X - BAR_W / 2, cap_shield[0], VSS_X + BAR_W / 2, cap_shield[1])

# COLLECTORS
collector_top = CN_Y + 3.8
for side, sign in (("p", -1), ("n", 1)):
    x1, x2 = sign * COLLECTOR_X - VERTICAL_W / 2, sign * COLLECTOR_X + VERTICAL_W / 2
    lowest = min(line_y["c" + side, row][0] for row in (0, 1))
    box("M4", x1, lowest, x2, collector_top)
    for row in (0, 1):
        y1, y2 = line_y["c" + side, row]
        stack("M2", "M4", x1, y1, x2, y2)
    stack("M4", "TM1", x1, CN_Y, x2, collector_top)
    box("TM1", x1, CN_Y, x2, collector_top + 3.0)
    label("TM1", "c" + side, sign * COLLECTOR_X, collector_top + 2.0)

# NEUTRALIZATION
base_top = {"p": 0.0, "n": 0.0}
for name, sign, side, base_net in NEUTRALIZATION:
    x0 = sign * CN_X - side / 2
    plate = cap(side, x0, CN_Y)
    box("TM1", plate.left, plate.bottom, sign * COLLECTOR_X, plate.top)

    # bottom plate tab and the cross wire from the base vertical
    base = base_net[1]
    base_x = (-1 if base == "p" else 1) * BASE_X
    y = CROSS_Y[name]
    box("M5", sign * CN_X - 0.9, CN_Y - 0.6, sign * CN_X + 0.9, CN_Y - 2.2)
    stack("M4", "M5", sign * CN_X - 0.9, CN_Y - 2.2, sign * CN_X + 0.9, CN_Y - 1.2)
    box("M4", sign * CN_X - 0.5, y - 0.5, sign * CN_X + 0.5, CN_Y - 1.2)
    box("M3", base_x, y - 0.5, sign * CN_X, y + 0.5)
    stack("M3", "M4", sign * CN_X - 0.5, y - 0.5, sign * CN_X + 0.5, y + 0.5)
    stack("M3", "M4", base_x - 0.5, y - 0.5, base_x + 0.5, y + 0.5)
    base_top[base] = max(base_top[base], y + 0.5)

# BASES
for side, sign in (("p", -1), ("n", 1)):
    x = sign * BASE_X
    box("M4", x - 0.5, BOTTOM, x + 0.5, max(base_top[side], line_y["b" + side, 1][1]))
    for row in (0, 1):
        y1, y2 = line_y["b" + side, row]
        stack("M2", "M4", x - 0.5, y1, x + 0.5, y2)
    label("M4", "b" + side, x, BOTTOM + 0.5)

# VSS BARS
vss_low = -52.0
for sign in (-1, 1):
    x = sign * VSS_X
    box("M3", x - BAR_W / 2, vss_low, x + BAR_W / 2, cap_shield[1])
    label("M3", "vss", x, ROW_Y[0])

# REPLICA
qr_x = row_x[-1] + PITCH
place(npn, qr_x, ROW_Y[0])
via_array("V2", qr_x - 0.925, -0.785, qr_x + 0.925, 0.77)
place(ptap, qr_x - PITCH / 2 - 0.39, -0.39)
stack("M1", "M2", qr_x - PITCH / 2 - 0.25, -0.3, qr_x - PITCH / 2 + 0.25, 0.3)
via_array("V2", qr_x - PITCH / 2 - 0.3, -0.3, qr_x - PITCH / 2 + 0.3, 0.3)
vbias_x = qr_x + 2.0
qbase_x = qr_x - 2.0
box("M1", qr_x - 0.6, 1.01, qr_x + 0.6, 6.0)
stack("M1", "M2", qr_x - 0.6, 4.4, qr_x + 0.6, 6.0)
box("M2", qr_x - 0.6, 4.4, vbias_x + 0.5, 6.0)
box("M1", qr_x - 0.3, -1.26, qr_x + 0.3, -5.5)
stack("M1", "M2", qr_x - 0.3, -5.5, qr_x + 0.3, -3.9)
box("M2", qbase_x - 0.5, -5.5, qr_x + 0.3, -3.9)

# FEED RESISTORS
res_y = -68.0
res_top = res_y + 10.28                      # centre of the top contact
res_bottom = res_y - 0.28
rppd_cell = pcell("rppd", RF)
names = ["Rfp", "Rfn"] + [f"Rm{i}" for i in range(1, 9)]
res_x = {"Rfp": -1.5, "Rfn": 1.0}
res_x.update({f"Rm{i}": 3.5 + 2.0 * (i - 1) for i in range(1, 9)})
for name in names:
    place(rppd_cell, res_x[name], res_y)
pin = {name: res_x[name] + 0.25 for name in names}

# Rm in series, alternating ends
for i in range(1, 8):
    a, b = pin[f"Rm{i}"], pin[f"Rm{i + 1}"]
    y = res_bottom if i % 2 else res_top
    box("M1", a - 0.23, y - 0.15, b + 0.23, y + 0.15)

# vbias: Rf and Rm1 tops, Cdec, QR collector
vbias_y = res_top + 1.6
for name in ("Rfp", "Rfn", "Rm1"):
    box("M1", pin[name] - 0.3, res_top - 0.15, pin[name] + 0.3, vbias_y + 0.5)
    stack("M1", "M3", pin[name] - 0.3, vbias_y - 0.5, pin[name] + 0.3, vbias_y + 0.5)
box("M3", pin["Rfp"] - 0.3, vbias_y - 0.5, vbias_x + 0.5, vbias_y + 0.5)
box("M4", vbias_x - 0.5, vbias_y - 0.5, vbias_x + 0.5, 6.0)
stack("M3", "M4", vbias_x - 0.5, vbias_y - 0.5, vbias_x + 0.5, vbias_y + 0.5)
stack("M2", "M4", vbias_x - 0.5, 4.4, vbias_x + 0.5, 6.0)
label("M3", "iref", pin["Rfp"], vbias_y)

# Rm8 to the replica base
box("M1", pin["Rm8"] - 0.3, res_top - 0.3, pin["Rm8"] + 0.3, res_top + 0.3)
stack("M1", "M2", pin["Rm8"] - 0.3, res_top - 0.3, pin["Rm8"] + 0.3, res_top + 0.3)
box("M2", pin["Rm8"] - 0.3, res_top - 0.3, qbase_x + 0.5, res_top + 0.3)
box("M4", qbase_x - 0.5, res_top - 0.3, qbase_x + 0.5, -3.9)
stack("M2", "M4", qbase_x - 0.5, res_top - 0.3, qbase_x + 0.5, res_top + 0.3)
stack("M2", "M4", qbase_x - 0.5, -5.5, qbase_x + 0.5, -3.9)

# Rf to the bases, below the resistors so that both lines see only the substrate
feed_y = res_bottom - 2.0
for name, sign in (("Rfp", -1), ("Rfn", 1)):
    x = pin[name]
    box("M1", x - 0.3, res_bottom - 0.3, x + 0.3, res_bottom + 0.3)
    stack("M1", "M2", x - 0.3, res_bottom - 0.3, x + 0.3, res_bottom + 0.3)
    box("M2", x - 0.3, feed_y - 0.3, x + 0.3, res_bottom)
    box("M2", x, feed_y - 0.3, sign * BASE_X, feed_y + 0.3)
    stack("M2", "M4", sign * BASE_X - 0.5, feed_y - 0.3, sign * BASE_X + 0.5, feed_y + 0.3)

# DECOUPLING
cdec_y = -51.6
plate = cap(CDEC_SIDE, -CDEC_SIDE / 2, cdec_y)
box("TM1", -1.3, plate.bottom, 1.3, vbias_y - 0.5)
stack("M3", "TM1", -1.3, vbias_y - 0.5, 1.3, vbias_y + 2.1)
for sign in (-1, 1):
    box("M5", sign * (CDEC_SIDE / 2 + 0.6), -20.0, sign * VSS_X, -17.0)
    stack("M3", "M5", sign * VSS_X - BAR_W / 2, -20.0, sign * VSS_X + BAR_W / 2, -17.0)

# BASE DAMPERS
damp_y = -12.7
damp_line = -10.1
for sign in (-1, 1):
    x = sign * 16.0
    plate = cap(CDAMP_SIDE, x - CDAMP_SIDE / 2, damp_y + 0.6)
    box("TM1", x, plate.bottom, sign * BASE_X, plate.top)
    stack("M4", "TM1", sign * BASE_X - 1.3, damp_y + 0.6, sign * BASE_X + 1.3, damp_y + 4.6)
    inner = x - sign * (CDAMP_SIDE / 2 + 0.6)
    box("M5", inner, damp_y, inner - sign * 1.4, damp_y + 5.2)
    stack("M3", "M5", inner - sign * 1.4, damp_line - 0.6, inner, damp_line + 0.6)
box("M3", -16.0 + 3.0, damp_line - 0.5, 16.0 - 3.0, damp_line + 0.5)

rd_y = -13.0
place(pcell("rppd", RD), -1.0, rd_y)
stack("M1", "M3", -1.0, rd_y + 0.93, 1.0, rd_y + 1.23)
box("M3", -0.5, rd_y + 0.93, 0.5, damp_line)
stack("M1", "M5", -1.0, rd_y - 0.43, 1.0, rd_y - 0.13)
box("M5", -1.0, rd_y - 0.43, 1.0, cdec_y + CDEC_SIDE + 0.6)

layout.write(output)

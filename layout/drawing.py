import pya

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "Cont": (6, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
VIAS = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}
# Via arrays keep the wider space of arrays over three by three (V1.b1 to V4.b1).
VIA_SIZE = {"Cont": (0.16, 0.18, 0.07), "V1": (0.19, 0.29, 0.1), "V2": (0.19, 0.29, 0.1),
            "V3": (0.19, 0.29, 0.1), "V4": (0.19, 0.29, 0.1),
            "TV1": (0.42, 0.42, 0.42)}  # size, space, enclosure
TEXT_LAYER = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25),
              "M5": (67, 25), "TM1": (126, 25)}
BOUNDARY_LAYER = (189, 4)


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        self.top.shapes(self.layer(name)).insert(
            pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via_array(self, name, x1, y1, x2, y2):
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
                self.box(name, x, y, x + size, y + size)

    def stack(self, low, high, x1, y1, x2, y2):
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.box(metal, x1, y1, x2, y2)
        for metal in METALS[first:last]:
            self.via_array(VIAS[metal], x1, y1, x2, y2)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(*TEXT_LAYER[metal])).insert(pya.DText(text, x, y))

    def place(self, cell, x, y, rotation=pya.DTrans.R0):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))

    def pcell(self, name, parameters):
        return self.layout.create_cell(name, "SG13_dev", parameters)

    # The boundary encloses every layer, implants too, and Magic takes it as the LEF's size.
    def write(self, output):
        self.top.shapes(self.layout.layer(*BOUNDARY_LAYER)).insert(self.top.bbox())
        self.layout.write(output)

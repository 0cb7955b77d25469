import argparse
import math
import os
import sys

# Without the KLayout module the run must end as one that cannot run, never as a violation.
try:
    import klayout.db as db
except ImportError as error:
    print(f"rules: cannot run: {error}, use the Python of PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# GDS LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = [
    ("Metal1", (8, 0)),
    ("Metal2", (10, 0)),
    ("Metal3", (30, 0)),
    ("Metal4", (50, 0)),
    ("Metal5", (67, 0)),
    ("TopMetal2", (134, 0)),
]

# RULE VALUES (um)
# LU.b from the SG13G2 Layout Rules, Rev. 0.4, section 7.2.2 (Additional Rules for Substrate and
# NWell Ties), with N+Activ, PWell and substrate tie as derived in section 4.2 (Special Layer
# Configuration)
LU_B_DISTANCE = 20.0

# Wide-metal spacing rules from the SG13G2 Layout Rules, Rev. 0.4: M1.e and M1.f in section
# 5.16 (Metal1), Mn.e and Mn.f in section 5.17 (Metal(n)), TM2.bR in section 5.25 (TopMetal2)
SPACING_CASES = [  # name, layer, wider than, run over, space
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_SIDES = 128
DISTANCE_RESOLUTION = 0.005
SEARCH_FACTOR = 4.0
SHOWN_LOCATIONS = 5


class CannotRun(Exception):
    pass


# INPUT
def load_cell(path, cell_name):
    if not os.path.isfile(path):
        raise CannotRun(f"{path} does not exist")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CannotRun(f"cannot read {path}: {str(error).splitlines()[0]}")

    if layout.cells() == 0:
        raise CannotRun(f"{path} holds no cells")

    if cell_name:
        if not layout.has_cell(cell_name):
            raise CannotRun(f"{path} has no cell named {cell_name}")
        cell = layout.cell(cell_name)
    else:
        tops = layout.top_cells()
        if len(tops) == 0:
            raise CannotRun(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise CannotRun(f"{path} has several top cells ({names}), choose one with --cell")
        cell = tops[0]

    if cell.bbox().empty():
        raise CannotRun(f"cell {cell.name} in {path} holds no shapes")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def counted(number):
    return f"{number} violation" if number == 1 else f"{number} violations"


def point_text(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


# LU.b
def disc(radius):
    # The sides touch the circle and face the axes, so the grown tie holds every point within
    # the radius, is exact along x and y, and overshoots by less than 0.03 percent elsewhere.
    corner = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * (step + 0.5) / CIRCLE_SIDES
        points.append(db.Point(round(corner * math.cos(angle)), round(corner * math.sin(angle))))
    return db.Polygon(points)


def grown(ties, distance):
    if distance <= 0:
        return ties.dup()
    reach = ties.minkowski_sum(disc(distance))
    reach.merge()
    return reach


def check_latchup(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nsd_block = region(layout, cell, NSD_BLOCK)
    nwell = region(layout, cell, NWELL)
    pwell_block = region(layout, cell, PWELL_BLOCK)
    digisub = region(layout, cell, DIGISUB)

    # The kit's deck leaves PWell:drawing out of PWell, and so do we. It also cuts PWell along a
    # 1 nm rim inside every DigiSub edge.
    digisub_rim = digisub - digisub.sized(-1)
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_rim

    # Only drawn Activ counts. The npn13G2 emitter sits on Activ:mask under nSD:block and is
    # no N+, but its collector contact strip on drawn Activ is N+ in PWell.
    nplus = (activ - psd - nsd_block) & pwell
    ties = (activ & psd) & pwell

    result = {"rule": "LU.b", "violations": 0, "locations": []}
    if nplus.is_empty():
        result["summary"] = "no N+ area outside a well, rule does not apply"
        return result

    if ties.is_empty():
        result["violations"] = nplus.count()
        result["locations"] = [point_text(layout, shape.bbox()) for shape in nplus.each()]
        result["summary"] = f"{counted(nplus.count())}, N+ area outside a well and no substrate tie in the layout"
        return result

    # The kit's deck flags an N+ shape only where all of it lies beyond the limit. We flag every
    # portion beyond it, as the rule is written, so a shape reaching past 20 um fails here alone.
    limit = to_dbu(layout, LU_B_DISTANCE)
    beyond = nplus - grown(ties, limit)
    result["violations"] = beyond.count()
    result["locations"] = [point_text(layout, shape.bbox()) for shape in beyond.each()]

    # Bisection on the growth of the ties for the largest distance
    low = 0
    if beyond.is_empty():
        high = limit
    else:
        span = (nplus + ties).bbox()
        high = int(math.hypot(span.width(), span.height())) + 1
    resolution = max(1, to_dbu(layout, DISTANCE_RESOLUTION))
    for _ in range(64):
        if high - low <= resolution:
            break
        middle = (low + high) // 2
        if (nplus - grown(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    worst = high * layout.dbu

    result["worst"] = worst
    result["summary"] = (f"{counted(result['violations'])}, largest N+ to substrate tie distance "
                         f"{worst:.3f} um, limit {LU_B_DISTANCE:.3f} um")
    return result


# WIDE-METAL SPACING
def check_spacing_case(layout, metal, name, width, run, space, exclude):
    line = {"rule": name, "violations": 0, "locations": [], "space": space}
    header = f"{name}  wider than {width:g} um, run over {run:g} um, space {space:g} um:"

    # Wide parts are what survives an opening by half the width, so exactly the width is narrow.
    half = to_dbu(layout, width / 2)
    wide = (metal - exclude).sized(-half).sized(half)
    if wide.is_empty():
        line["summary"] = f"{header} no line wider than {width:g} um"
        return line

    # Run is the projection of one facing edge onto the other, and it must exceed the value.
    # Shielding is off because a wide line's own edges on the metal layer shield it, which
    # hides every gap between two wide lines (the kit's deck misses those). Each such gap then
    # comes out once from either side, so gaps are told apart by their box.
    search = to_dbu(layout, space * SEARCH_FACTOR)
    pairs = metal.separation_check(wide, search, False, db.Region.Euclidian, None,
                                   to_dbu(layout, run) + 1, None, False)
    gaps = {}
    for pair in pairs.each():
        box = pair.bbox()
        gaps[box] = min(gaps.get(box, pair.distance()), pair.distance())
    if not gaps:
        line["summary"] = (f"{header} no neighbour of a wide line within "
                           f"{space * SEARCH_FACTOR:g} um")
        return line

    required = to_dbu(layout, space)
    ordered = sorted(gaps.items(), key=lambda item: (item[1], item[0].left, item[0].bottom))
    failing = [(box, distance) for box, distance in ordered if distance < required]
    smallest = ordered[0][1] * layout.dbu
    line["violations"] = len(failing)
    line["locations"] = [f"{point_text(layout, box)} space {distance * layout.dbu:.3f} um"
                         for box, distance in failing]
    line["smallest"] = smallest
    line["summary"] = (f"{header} {counted(len(failing))}, smallest space {smallest:.3f} um")
    return line


def check_spacing(layout, cell):
    metals = {name: region(layout, cell, layer) for name, layer in METALS}
    inductor = region(layout, cell, IND)
    lines = []
    for name, layer in METALS:
        if metals[name].is_empty():
            lines.append({"rule": name, "violations": 0, "locations": [],
                          "summary": f"{name}  no shapes, rules do not apply"})
            continue
        for rule, layer_name, width, run, space in SPACING_CASES:
            if layer_name != name:
                continue
            # TM2.bR is not checked within IND, as the manual notes
            exclude = inductor if rule == "TM2.bR" else db.Region()
            lines.append(check_spacing_case(layout, metals[name], rule, width, run, space, exclude))

    violations = sum(line["violations"] for line in lines)
    measured = [line for line in lines if "smallest" in line]
    if measured:
        worst = min(measured, key=lambda line: line["smallest"] - line["space"])
        figure = (f"smallest space {worst['smallest']:.3f} um against {worst['space']:.3f} um "
                  f"({worst['rule']})")
    elif all(metals[name].is_empty() for name, _ in METALS):
        figure = "no metal on Metal1 to Metal5 or TopMetal2, rule does not apply"
    else:
        figure = f"no wide line has a neighbour within {SEARCH_FACTOR:g} times its space"
    summary = {"rule": "wide-metal spacing", "violations": violations,
               "summary": f"{counted(violations)}, {figure}"}
    return summary, lines


# REPORT
def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args()

    try:
        layout, cell = load_cell(arguments.gds, arguments.cell)
        latchup = check_latchup(layout, cell)
        spacing, spacing_lines = check_spacing(layout, cell)
    except CannotRun as error:
        print(f"rules: cannot run: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"rules: cannot run: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    print(f"rules: cell {cell.name} of {arguments.gds}")
    print(f"LU.b: {latchup['summary']}")
    print(f"wide-metal spacing: {spacing['summary']}")
    for line in spacing_lines:
        print(f"  {line['summary']}")

    located = [(latchup["rule"], text) for text in latchup["locations"]]
    for line in spacing_lines:
        located += [(line["rule"], text) for text in line["locations"]]
    if located:
        print(f"first violations (um), {len(located)} in all:")
        for rule, text in located[:SHOWN_LOCATIONS]:
            print(f"  {rule} at {text}")

    failed = latchup["violations"] + spacing["violations"]
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

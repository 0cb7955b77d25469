import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

RULES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout", "rules.py")

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
IND = (27, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)

folder = None


def setUpModule():
    global folder
    folder = tempfile.mkdtemp(prefix="rules-tests-")


def tearDownModule():
    shutil.rmtree(folder, ignore_errors=True)


# DRAWING
def draw(name, boxes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (left, bottom, right, top_edge) in boxes:
        box = db.DBox(left, bottom, right, top_edge)
        top.shapes(layout.layer(*layer)).insert(box)
    path = os.path.join(folder, name)
    layout.write(path)
    return path


def tie(left=0.0, bottom=0.0):
    # A 1 um square substrate tie with its pSD
    return [(ACTIV, (left, bottom, left + 1, bottom + 1)),
            (PSD, (left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2))]


def nplus_reaching(far):
    # A 1 um square of N+ whose far side lies the given distance right of the tie
    return (ACTIV, (far, 0.0, far + 1, 1.0))


def line_pair(layer, wide, narrow, space, run, shift=0.0):
    # A wide line and a second line above it, overlapping by the run
    return [(layer, (0.0, 0.0, run, wide)),
            (layer, (shift, wide + space, shift + run, wide + space + narrow))]


def run_rules(*arguments):
    completed = subprocess.run([sys.executable, RULES, *arguments], capture_output=True,
                               text=True, timeout=300)
    return completed.returncode, completed.stdout + completed.stderr


def latchup_figures(output):
    match = re.search(r"^LU\.b: (\d+) violations?, largest N\+ to substrate tie distance "
                      r"([\d.]+) um", output, re.M)
    return int(match.group(1)), float(match.group(2))


def spacing_figures(output, rule):
    match = re.search(r"^  " + re.escape(rule) + r" .*: (\d+) violations?, smallest space "
                      r"([\d.]+) um", output, re.M)
    return int(match.group(1)), float(match.group(2))


# LU.b
class Latchup(unittest.TestCase):
    def test_nineteen_microns_passes(self):
        path = draw("lu_19.gds", tie() + [nplus_reaching(19.0)])
        status, output = run_rules(path)
        self.assertEqual(status, 0, output)
        violations, worst = latchup_figures(output)
        self.assertEqual(violations, 0)
        self.assertAlmostEqual(worst, 19.0, delta=0.02)

    def test_twenty_one_microns_fails(self):
        path = draw("lu_21.gds", tie() + [nplus_reaching(21.0)])
        status, output = run_rules(path)
        self.assertEqual(status, 1, output)
        violations, worst = latchup_figures(output)
        self.assertEqual(violations, 1)
        self.assertAlmostEqual(worst, 21.0, delta=0.02)
        self.assertIn("LU.b at (", output)

    def test_diagonal_distance(self):
        # Far corner 9 um right and 12 um up from the tie corner, 15 um away
        path = draw("lu_diagonal.gds", tie() + [(ACTIV, (9.0, 12.0, 10.0, 13.0))])
        status, output = run_rules(path)
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(latchup_figures(output)[1], 15.0, delta=0.02)

    def test_worst_in_both_orders(self):
        near = nplus_reaching(15.0)
        far = nplus_reaching(25.0)
        for name, shapes in (("lu_near_first.gds", [near, far]), ("lu_far_first.gds", [far, near])):
            status, output = run_rules(draw(name, tie() + shapes))
            self.assertEqual(status, 1, output)
            violations, worst = latchup_figures(output)
            self.assertEqual(violations, 1)
            self.assertAlmostEqual(worst, 25.0, delta=0.02)

    def test_only_far_portion_counts(self):
        # A strip from 2 um to 30 um is partly within reach, and the rule covers every portion
        path = draw("lu_strip.gds", tie() + [(ACTIV, (2.0, 0.0, 30.0, 1.0))])
        status, output = run_rules(path)
        self.assertEqual(status, 1, output)
        self.assertAlmostEqual(latchup_figures(output)[1], 29.0, delta=0.02)

    def test_nwell_and_npn_emitter_not_checked(self):
        shapes = tie() + [nplus_reaching(19.0),
                          (ACTIV, (40.0, 0.0, 41.0, 1.0)), (NWELL, (39.0, -1.0, 42.0, 2.0)),
                          (ACTIV, (50.0, 0.0, 51.0, 1.0)), (NSD_BLOCK, (49.5, -0.5, 51.5, 1.5))]
        status, output = run_rules(draw("lu_excluded.gds", shapes))
        self.assertEqual(status, 0, output)
        self.assertAlmostEqual(latchup_figures(output)[1], 19.0, delta=0.02)

    def test_no_tie_fails(self):
        status, output = run_rules(draw("lu_no_tie.gds", [nplus_reaching(5.0)]))
        self.assertEqual(status, 1, output)
        self.assertIn("no substrate tie", output)

    def test_no_nplus_is_said(self):
        status, output = run_rules(draw("lu_none.gds", tie()))
        self.assertEqual(status, 0, output)
        self.assertIn("LU.b: no N+ area outside a well", output)


# WIDE-METAL SPACING
class WideSpacing(unittest.TestCase):
    def check(self, name, shapes, rule, status, violations, space):
        found_status, output = run_rules(draw(name, shapes))
        self.assertEqual(found_status, status, output)
        found_violations, found_space = spacing_figures(output, rule)
        self.assertEqual(found_violations, violations, output)
        self.assertAlmostEqual(found_space, space, delta=0.0015)
        return output

    def test_metal1_wide(self):
        self.check("m1_pass.gds", line_pair(METAL1, 0.5, 0.2, 0.23, 5.0), "M1.e", 0, 0, 0.23)
        output = self.check("m1_fail.gds", line_pair(METAL1, 0.5, 0.2, 0.21, 5.0), "M1.e", 1, 1, 0.21)
        self.assertIn("M1.e at (2.500, 0.605) space 0.210 um", output)
        self.assertRegex(output, r"wide-metal spacing: 1 violation, smallest space 0\.210 um "
                                 r"against 0\.220 um \(M1\.e\)")

    def test_both_lines_wide(self):
        self.check("m1_both_pass.gds", line_pair(METAL1, 0.5, 0.5, 0.23, 5.0), "M1.e", 0, 0, 0.23)
        self.check("m1_both_fail.gds", line_pair(METAL1, 0.5, 0.5, 0.21, 5.0), "M1.e", 1, 1, 0.21)

    def test_metal3_wide(self):
        self.check("m3_pass.gds", line_pair(METAL3, 0.5, 0.2, 0.25, 5.0), "M3.e", 0, 0, 0.25)
        self.check("m3_fail.gds", line_pair(METAL3, 0.5, 0.2, 0.23, 5.0), "M3.e", 1, 1, 0.23)

    def test_ten_micron_case(self):
        self.check("m2f_pass.gds", line_pair(METAL2, 12.0, 0.5, 0.61, 20.0), "M2.f", 0, 0, 0.61)
        output = self.check("m2f_fail.gds", line_pair(METAL2, 12.0, 0.5, 0.59, 20.0), "M2.f", 1, 1, 0.59)
        self.assertRegex(output, r"M2\.e .*(no neighbour|: 0 violations)")

    def test_topmetal2(self):
        self.check("tm2_pass.gds", line_pair(TOPMETAL2, 6.0, 2.0, 5.1, 60.0), "TM2.bR", 0, 0, 5.1)
        self.check("tm2_fail.gds", line_pair(TOPMETAL2, 6.0, 2.0, 4.9, 60.0), "TM2.bR", 1, 1, 4.9)

    def test_topmetal2_inside_inductor(self):
        shapes = line_pair(TOPMETAL2, 6.0, 2.0, 4.9, 60.0) + [(IND, (-5.0, -5.0, 65.0, 20.0))]
        status, output = run_rules(draw("tm2_ind.gds", shapes))
        self.assertEqual(status, 0, output)
        self.assertIn("TM2.bR  wider than 5 um, run over 50 um, space 5 um: no line wider", output)

    def test_narrow_lines(self):
        shapes = line_pair(METAL1, 0.2, 0.2, 0.2, 5.0) + line_pair(METAL2, 0.39, 0.2, 0.22, 5.0)
        status, output = run_rules(draw("narrow.gds", shapes))
        self.assertEqual(status, 0, output)
        self.assertIn("M1.e  wider than 0.3 um, run over 1 um, space 0.22 um: no line wider", output)
        self.assertIn("M2.e  wider than 0.39 um, run over 1 um, space 0.24 um: no line wider", output)

    def test_short_run(self):
        short = line_pair(METAL1, 0.5, 0.2, 0.2, 5.0, shift=4.1)
        status, output = run_rules(draw("short_run.gds", short))
        self.assertEqual(status, 0, output)
        self.assertIn("M1.e  wider than 0.3 um, run over 1 um, space 0.22 um: no neighbour", output)
        self.check("long_run.gds", line_pair(METAL1, 0.5, 0.2, 0.2, 5.0, shift=3.9), "M1.e", 1, 1, 0.2)

    def test_smallest_in_both_orders(self):
        first = line_pair(METAL1, 0.5, 0.2, 0.19, 5.0)
        second = [(layer, (left + 20, bottom, right + 20, top)) for layer, (left, bottom, right, top)
                  in line_pair(METAL1, 0.5, 0.2, 0.21, 5.0)]
        self.check("m1_order_a.gds", first + second, "M1.e", 1, 2, 0.19)
        self.check("m1_order_b.gds", second + first, "M1.e", 1, 2, 0.19)

    def test_absent_metal_is_said(self):
        status, output = run_rules(draw("m1_only.gds", line_pair(METAL1, 0.5, 0.2, 0.3, 5.0)))
        self.assertEqual(status, 0, output)
        self.assertIn("Metal4  no shapes, rules do not apply", output)


# INPUTS THAT CANNOT BE CHECKED
class BadInput(unittest.TestCase):
    def test_missing_gds(self):
        status, output = run_rules(os.path.join(folder, "missing.gds"))
        self.assertEqual(status, 2, output)

    def test_garbled_gds(self):
        path = os.path.join(folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 8)
        status, output = run_rules(path)
        self.assertEqual(status, 2, output)

    def test_empty_file(self):
        path = os.path.join(folder, "empty.gds")
        open(path, "wb").close()
        status, output = run_rules(path)
        self.assertEqual(status, 2, output)

    def test_cell_without_shapes(self):
        status, output = run_rules(draw("blank.gds", []))
        self.assertEqual(status, 2, output)

    def test_several_top_cells(self):
        layout = db.Layout()
        for name in ("first", "second"):
            cell = layout.create_cell(name)
            cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
        path = os.path.join(folder, "two_tops.gds")
        layout.write(path)
        status, output = run_rules(path)
        self.assertEqual(status, 2, output)
        status, output = run_rules(path, "--cell", "second")
        self.assertEqual(status, 0, output)

    def test_wrong_cell(self):
        path = draw("named.gds", tie() + [nplus_reaching(5.0)], cell="remneut_core")
        status, output = run_rules(path, "--cell", "nocell")
        self.assertEqual(status, 2, output)
        status, output = run_rules(path, "--cell", "remneut_core")
        self.assertEqual(status, 0, output)


if __name__ == "__main__":
    suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    failed = len(result.failures) + len(result.errors) + len(result.unexpectedSuccesses)
    passed = result.testsRun - failed - len(result.skipped)
    print(f"rules: {passed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)

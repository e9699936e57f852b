# ==============================================================================
# test_rule_check.py  LU.b and wide-metal spacing on drawn cases
# ==============================================================================

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/rule_check.py"
sys.path.insert(0, str(ROOT / "layout"))
import rule_check  # noqa: E402

ACTIV, PSD, NSD_BLOCK, NWELL = (1, 0), (14, 0), (7, 21), (31, 0)
METAL1, METAL2, METAL5, TOPMETAL2, IND = (8, 0), (10, 0), (67, 0), (134, 0), (27, 0)


def box(layer, x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1])


class Drawn(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, shapes, name="case.gds", **placement):
        """One cell TOP; with placement, the shapes sit in CORE under one reference."""
        library = gdstk.Library()
        top = library.new_cell("TOP")
        if placement:
            core = library.new_cell("CORE")
            core.add(*shapes)
            top.add(gdstk.Reference(core, **placement))
        else:
            top.add(*shapes)
        path = Path(self.folder.name) / name
        library.write_gds(str(path))
        return path

    def check(self, shapes, **placement):
        return rule_check.check(self.write(shapes, **placement))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie(x0, y0, layer_over=None):
    shapes = [box(ACTIV, x0, y0, x0 + 1, y0 + 1), box(PSD, x0, y0, x0 + 1, y0 + 1)]
    if layer_over:
        shapes.append(box(layer_over, x0 - 1, y0 - 1, x0 + 2, y0 + 2))
    return shapes


class LatchUp(Drawn):

    def test_far_edge_19_um_from_tie_passes(self):
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 5, 0, 20, 1)])
        self.assertEqual(latchup, [])

    def test_far_edge_21_um_from_tie_fails_beyond_20_um(self):
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 5, 0, 22, 1)])
        self.assertEqual(len(latchup), 1)
        x0, y0, x1, y1 = latchup[0]["box"]
        self.assertAlmostEqual(x0, 21.0, delta=1e-3)
        self.assertAlmostEqual(x1, 22.0, delta=1e-3)
        self.assertAlmostEqual(latchup[0]["area"], 1.0, delta=1e-3)

    def test_reach_is_euclidean(self):
        # The far corner lies 15 um across and 15 um up from the tie's corner, 21.2 um away
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 15, 15, 16, 16)])
        self.assertEqual(len(latchup), 1)
        self.assertLess(latchup[0]["area"], 1.0)

    def test_unequal_sides_in_both_orders(self):
        left, _ = self.check(tie(0, 0) + [box(ACTIV, -21, 0, -5, 1), box(ACTIV, 6, 0, 20, 1)])
        right, _ = self.check(tie(0, 0) + [box(ACTIV, -19, 0, -5, 1), box(ACTIV, 6, 0, 22, 1)])
        self.assertEqual([item["box"][0] < 0 for item in left], [True])
        self.assertEqual([item["box"][0] > 0 for item in right], [True])
        self.assertAlmostEqual(left[0]["box"][2], -20.0, delta=1e-3)
        self.assertAlmostEqual(right[0]["box"][0], 21.0, delta=1e-3)

    def test_n_active_inside_nwell_is_not_judged(self):
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 40, 0, 45, 1), box(NWELL, 39, -1, 46, 2)])
        self.assertEqual(latchup, [])

    def test_p_active_is_not_n_active(self):
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 40, 0, 45, 1), box(PSD, 40, 0, 45, 1)])
        self.assertEqual(latchup, [])

    def test_tie_inside_nwell_does_not_count(self):
        latchup, _ = self.check(tie(0, 0, NWELL) + [box(ACTIV, 5, 0, 6, 1)])
        self.assertEqual(len(latchup), 1)

    def test_no_tie_flags_every_n_active(self):
        latchup, _ = self.check([box(ACTIV, 0, 0, 1, 1), box(ACTIV, 3, 0, 4, 1)])
        self.assertEqual(len(latchup), 2)

    def test_activ_under_nsd_block_is_not_n_active(self):
        latchup, _ = self.check(tie(0, 0) + [box(ACTIV, 40, 0, 45, 1), box(NSD_BLOCK, 40, 0, 45, 1)])
        self.assertEqual(latchup, [])


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def line_pair(layer, width, length, gap, run=None, neighbour_width=0.3, side=1):
    """A wide line from the origin up, and a neighbour at gap on the right (side 1) or left (side -1)."""
    run = length if run is None else run
    near = width + gap if side > 0 else -gap
    far = near + neighbour_width if side > 0 else near - neighbour_width
    return [box(layer, 0, 0, width, length), box(layer, min(near, far), 0, max(near, far), run)]


class WideSpacing(Drawn):

    def spacing(self, shapes, **placement):
        return self.check(shapes, **placement)[1]

    def test_metal1_at_0_23_passes_and_0_21_fails(self):
        self.assertEqual(self.spacing(line_pair(METAL1, 0.5, 5, 0.23)), [])
        found = self.spacing(line_pair(METAL1, 0.5, 5, 0.21))
        self.assertEqual([item["rule"] for item in found], ["M1.e"])
        self.assertAlmostEqual(found[0]["space"], 0.21, delta=1e-6)
        self.assertAlmostEqual(found[0]["run"], 5.0, delta=1e-6)
        for value, expected in zip(found[0]["box"], (0.5, 0.0, 0.71, 5.0)):
            self.assertAlmostEqual(value, expected, delta=1e-4)

    def test_metal1_line_of_0_3_um_is_not_wide(self):
        self.assertEqual(self.spacing(line_pair(METAL1, 0.30, 5, 0.20)), [])
        self.assertEqual(len(self.spacing(line_pair(METAL1, 0.31, 5, 0.20))), 1)

    def test_run_of_0_9_um_is_not_flagged(self):
        self.assertEqual(self.spacing(line_pair(METAL1, 0.5, 5, 0.21, run=0.9)), [])
        found = self.spacing(line_pair(METAL1, 0.5, 5, 0.21, run=1.1))
        self.assertAlmostEqual(found[0]["run"], 1.1, delta=1e-6)

    def test_metal2_to_5_at_0_25_pass_and_0_23_fail(self):
        for number, layer in [(2, METAL2), (3, (30, 0)), (4, (50, 0)), (5, METAL5)]:
            with self.subTest(metal=number):
                self.assertEqual(self.spacing(line_pair(layer, 0.5, 5, 0.25)), [])
                found = self.spacing(line_pair(layer, 0.5, 5, 0.23))
                self.assertEqual([item["rule"] for item in found], [f"M{number}.e"])

    def test_metal2_line_of_0_39_um_is_not_wide(self):
        self.assertEqual(self.spacing(line_pair(METAL2, 0.39, 5, 0.23)), [])

    def test_ten_um_line_at_0_61_passes_and_0_59_fails(self):
        for name, layer in [("M1.f", METAL1), ("M2.f", METAL2)]:
            with self.subTest(rule=name):
                self.assertEqual(self.spacing(line_pair(layer, 12, 20, 0.61)), [])
                found = self.spacing(line_pair(layer, 12, 20, 0.59))
                self.assertEqual([item["rule"] for item in found], [name])
                self.assertAlmostEqual(found[0]["run"], 20.0, delta=1e-6)

    def test_ten_um_rule_needs_both_width_and_run(self):
        self.assertEqual(self.spacing(line_pair(METAL2, 12, 20, 0.59, run=9.5)), [])
        self.assertEqual(self.spacing(line_pair(METAL2, 10, 20, 0.59)), [])

    def test_topmetal2_at_5_1_passes_and_4_9_fails(self):
        self.assertEqual(self.spacing(line_pair(TOPMETAL2, 6, 60, 5.1, neighbour_width=2)), [])
        found = self.spacing(line_pair(TOPMETAL2, 6, 60, 4.9, neighbour_width=2))
        self.assertEqual([item["rule"] for item in found], ["TM2.bR"])
        self.assertAlmostEqual(found[0]["space"], 4.9, delta=1e-6)

    def test_topmetal2_run_of_40_um_and_inductor_pass(self):
        self.assertEqual(self.spacing(line_pair(TOPMETAL2, 6, 60, 4.9, run=40, neighbour_width=2)), [])
        inductor = [box(IND, -1, -1, 7, 61)]
        self.assertEqual(self.spacing(line_pair(TOPMETAL2, 6, 60, 4.9, neighbour_width=2) + inductor), [])

    def test_unequal_sides_in_both_orders(self):
        wide = [box(METAL1, 0, 0, 0.5, 5)]
        left, right = box(METAL1, -0.51, 0, -0.21, 5), box(METAL1, 0.73, 0, 1.03, 5)
        found = self.spacing(wide + [left, right])
        self.assertEqual([round(item["box"][0], 3) for item in found], [-0.21])
        left, right = box(METAL1, -0.53, 0, -0.23, 5), box(METAL1, 0.71, 0, 1.01, 5)
        found = self.spacing(wide + [left, right])
        self.assertEqual([round(item["box"][0], 3) for item in found], [0.5])

    def test_other_layers_do_not_interact(self):
        self.assertEqual(self.spacing([box(METAL1, 0, 0, 0.5, 5), box(METAL2, 0.6, 0, 0.9, 5)]), [])

    def test_pieces_merge_before_measuring(self):
        # Abutting halves on both sides must give one violation over the whole 1.2 um run
        shapes = [box(METAL1, 0, 0, 0.5, 0.6), box(METAL1, 0, 0.6, 0.5, 5),
                  box(METAL1, 0.71, 0, 1.0, 0.6), box(METAL1, 0.71, 0.6, 1.0, 1.2)]
        found = self.spacing(shapes)
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0]["run"], 1.2, delta=1e-6)
        ring = gdstk.boolean(box(METAL2, 0, 0, 10, 10), box(METAL2, 2, 2, 8, 8), "not", layer=10)
        overlapping = [box(METAL2, 20, 0, 21, 5), box(METAL2, 20.5, 0, 21.5, 5)]
        self.assertEqual(self.spacing(ring + overlapping), [])

    def test_ring_side_is_one_edge(self):
        # gdstk joins a hole to the outline by a cut, which splits the outer side at y = 2
        ring = gdstk.boolean(box(METAL2, 0, 0, 10, 10), box(METAL2, 2, 2, 8, 8), "not", layer=10)
        found = self.spacing(ring + [box(METAL2, -0.53, 1.5, -0.23, 2.6)])
        self.assertEqual(len(found), 1)
        self.assertAlmostEqual(found[0]["run"], 1.1, delta=1e-6)

    def test_cell_is_flattened_with_its_placement(self):
        found = self.spacing(line_pair(METAL1, 0.5, 5, 0.21), origin=(100, 50), rotation=math.pi / 2)
        self.assertEqual(len(found), 1)
        for value, expected in zip(found[0]["box"], (95.0, 50.5, 100.0, 50.71)):
            self.assertAlmostEqual(value, expected, delta=1e-4)
        found = self.spacing(line_pair(METAL1, 0.5, 5, 0.21), origin=(0, 0), x_reflection=True)
        for value, expected in zip(found[0]["box"], (0.5, -5.0, 0.71, 0.0)):
            self.assertAlmostEqual(value, expected, delta=1e-4)


# ------------------------------------------------------------------------------
# Command line and bad input
# ------------------------------------------------------------------------------

class CommandLine(Drawn):

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=60)

    def test_counts_and_places_are_printed(self):
        path = self.write(tie(0, 0) + [box(ACTIV, 5, 0, 22, 1)] + line_pair(METAL2, 0.5, 5, 0.23))
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[:2], ["lu_b_violations = 1", "wide_space_violations = 1"])
        self.assertEqual(lines[2].split()[:5], ["LU.b", "21.000", "0.000", "22.000", "1.000"])
        self.assertEqual(lines[3].split()[:5], ["M2.e", "0.500", "0.000", "0.730", "5.000"])

    def test_named_cell_is_checked(self):
        path = self.write(line_pair(METAL1, 0.5, 5, 0.21), origin=(0, 0))
        result = self.run_script(path, "--cell", "CORE")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("wide_space_violations = 1", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_script(Path(self.folder.name) / "absent.gds")
        self.assertNotEqual(result.returncode, 0)
        with self.assertRaises(rule_check.LayoutError):
            rule_check.check(Path(self.folder.name) / "absent.gds")

    def test_garbled_file_fails(self):
        good = self.write(line_pair(METAL1, 0.5, 5, 0.21))
        for name, data in [("text.gds", b"not a GDS stream\n" * 20), ("cut.gds", good.read_bytes()[:100])]:
            with self.subTest(file=name):
                path = Path(self.folder.name) / name
                path.write_bytes(data)
                self.assertNotEqual(self.run_script(path).returncode, 0)
                with self.assertRaises(rule_check.LayoutError):
                    rule_check.check(path)

    def test_missing_cell_fails(self):
        path = self.write(line_pair(METAL1, 0.5, 5, 0.21))
        self.assertNotEqual(self.run_script(path, "--cell", "ABSENT").returncode, 0)

    def test_two_top_cells_need_a_name(self):
        library = gdstk.Library()
        library.new_cell("ONE").add(box(METAL1, 0, 0, 1, 1))
        library.new_cell("TWO").add(box(METAL1, 0, 0, 1, 1))
        path = Path(self.folder.name) / "two.gds"
        library.write_gds(str(path))
        self.assertNotEqual(self.run_script(path).returncode, 0)
        self.assertEqual(self.run_script(path, "--cell", "TWO").returncode, 0)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import contextlib
import io
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from types import SimpleNamespace

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parent))
import licon9

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "tests" / "licon9.py"
CELL_GDS = ROOT / "build" / "gds" / "gasc_inv_2.gds"

NWELL = (64, 20)
POLY = (66, 20)
DIFF = (65, 20)
LICON = (66, 44)
PSDM = (94, 20)


def write_gds(path, cells):
    layout = kdb.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, boxes in shapes.items():
            index = layout.layer(*layer)
            for left, bottom, right, top in boxes:
                cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))
    layout.write(str(path))


def poly_contact(psdm_bottom):
    return {
        POLY: [(0.0, 0.0, 0.5, 0.5)],
        LICON: [(0.165, 0.165, 0.335, 0.335)],
        PSDM: [(0.0, psdm_bottom, 0.5, 1.0)],
    }


# a p device: diffusion in n-well under PSDM, its gate contacted on a pad 0.225 um above the PSDM
def p_gate():
    return {
        NWELL: [(0.0, 0.0, 2.0, 2.0)],
        DIFF: [(0.3, 0.3, 1.7, 1.0)],
        POLY: [(0.9, 0.1, 1.05, 1.6), (0.85, 1.27, 1.18, 1.6)],
        LICON: [(0.93, 1.35, 1.1, 1.52)],
        PSDM: [(0.175, 0.175, 1.825, 1.125)],
    }


def without(shapes, layer):
    return {key: boxes for key, boxes in shapes.items() if key != layer}


def strip_layer(source, target, layer):
    layout = kdb.Layout()
    layout.read(str(source))
    index = layout.find_layer(*layer)
    if index is None:
        raise RuntimeError(f"{source} has no layer {layer}")
    layout.delete_layer(index)
    layout.write(str(target))


class Licon9Test(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    # the check's own entry point in this process, which spares a start of KLayout a case
    def run_check(self, path):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = licon9.main([str(path)])
        return SimpleNamespace(returncode=status, stdout=output.getvalue())

    def test_command_line_exit_status(self):
        for shapes, status in ((p_gate(), 0), (without(p_gate(), PSDM), 1), (poly_contact(0.3), 1)):
            with self.subTest(status=status):
                path = Path(self.folder.name) / "cell.gds"
                write_gds(path, {"cell": shapes})
                result = subprocess.run([sys.executable, str(CHECK), str(path)],
                                        capture_output=True, text=True, timeout=60)
                self.assertEqual(result.returncode, status, result.stdout)

    def check_cell(self, shapes):
        path = Path(self.folder.name) / "cell.gds"
        write_gds(path, {"cell": shapes})
        return self.run_check(path)

    def test_poly_licon_closer_than_limit_fails(self):
        result = self.check_cell(poly_contact(0.335 + 0.105))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 poly licons, 1 within 0.11 um of PSDM", result.stdout)
        self.assertIn("is 0.105 um from PSDM", result.stdout)
        self.assertIn("(0.165, 0.165)-(0.335, 0.335)", result.stdout)

    def test_poly_licon_at_limit_passes(self):
        result = self.check_cell(poly_contact(0.335 + 0.110))
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("licon9 cell: 1 poly licons, 0 within 0.11 um of PSDM", result.stdout)

    def test_poly_licon_overlapping_psdm_fails(self):
        result = self.check_cell(poly_contact(0.3))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("overlaps PSDM", result.stdout)

    def test_poly_licon_touching_psdm_fails(self):
        result = self.check_cell(poly_contact(0.335))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 within 0.11 um of PSDM", result.stdout)

    def test_diagonal_distance_is_euclidean(self):
        # corner offsets of 0.07 um give 0.099 um, and of 0.08 um give 0.113 um
        for offset, status in ((0.07, 1), (0.08, 0)):
            with self.subTest(offset=offset):
                shapes = poly_contact(0.335 + offset)
                shapes[PSDM] = [(0.335 + offset, 0.335 + offset, 1.0, 1.0)]
                result = self.check_cell(shapes)
                self.assertEqual(result.returncode, status, result.stdout)

    def test_diffusion_licon_beside_psdm_passes(self):
        shapes = p_gate()
        shapes[DIFF] = shapes[DIFF] + [(3.0, 0.0, 3.5, 0.5)]
        shapes[LICON] = shapes[LICON] + [(3.165, 0.165, 3.335, 0.335)]
        shapes[PSDM] = shapes[PSDM] + [(3.0, 0.335 + 0.05, 3.5, 1.0)]
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("1 poly licons, 0 within 0.11 um of PSDM", result.stdout)

    def test_contacted_p_gate_passes(self):
        result = self.check_cell(p_gate())
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("licon9 cell: 1 poly licons, 0 within 0.11 um of PSDM", result.stdout)

    def test_p_diffusion_without_psdm_fails(self):
        result = self.check_cell(without(p_gate(), PSDM))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("cannot be judged: p-diffusion without PSDM", result.stdout)

    def test_psdm_beside_p_diffusion_only_fails(self):
        shapes = p_gate()
        shapes[PSDM] = [(1.7, 0.3, 2.0, 1.0)]
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("p-diffusion without PSDM", result.stdout)

    def test_n_diffusion_without_psdm_passes(self):
        shapes = without(p_gate(), PSDM)
        shapes[NWELL] = [(0.0, 1.7, 2.0, 2.0)]
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("1 poly licons, 0 within", result.stdout)

    def test_diffusion_without_nwell_fails(self):
        result = self.check_cell(without(p_gate(), NWELL))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("cannot be judged: diffusion without n-well", result.stdout)

    def test_gates_without_poly_licon_fail(self):
        result = self.check_cell(without(p_gate(), LICON))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("cannot be judged: 1 gates without a poly licon", result.stdout)

    def test_gates_with_diffusion_licon_only_fail(self):
        shapes = p_gate()
        shapes[LICON] = [(0.4, 0.5, 0.57, 0.67)]
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 gates without a poly licon", result.stdout)

    def test_diffusion_without_poly_fails(self):
        result = self.check_cell(without(p_gate(), POLY))
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("cannot be judged: diffusion without poly", result.stdout)

    def test_built_cell_without_a_layer_fails(self):
        if not CELL_GDS.is_file():
            self.fail(f"{CELL_GDS} is missing (run make {CELL_GDS.relative_to(ROOT)})")
        result = self.run_check(CELL_GDS)
        self.assertEqual(result.returncode, 0, result.stdout)
        for layer, message in ((PSDM, "p-diffusion without PSDM"), (LICON, "gates without a poly licon"),
                               (POLY, "diffusion without poly"), (NWELL, "diffusion without n-well")):
            with self.subTest(layer=layer):
                path = Path(self.folder.name) / "gasc_inv_2.gds"
                strip_layer(CELL_GDS, path, layer)
                result = self.run_check(path)
                self.assertEqual(result.returncode, 1, result.stdout)
                self.assertIn(message, result.stdout)

    def test_licon_on_poly_and_diffusion_is_counted(self):
        shapes = poly_contact(0.335 + 0.105)
        shapes[DIFF] = [(0.0, 0.0, 0.5, 0.2)]
        shapes[NWELL] = [(0.0, 0.6, 0.5, 1.0)]
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("1 poly licons, 1 within 0.11 um of PSDM", result.stdout)

    def test_missing_file_fails(self):
        result = self.run_check(Path(self.folder.name) / "absent.gds")
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("cannot read", result.stdout)

    def test_garbled_file_fails(self):
        path = Path(self.folder.name) / "garbled.gds"
        path.write_bytes(random.Random(9).randbytes(4096))
        result = self.run_check(path)
        self.assertEqual(result.returncode, 1, result.stdout)

    def test_two_top_cells_fail(self):
        path = Path(self.folder.name) / "pair.gds"
        write_gds(path, {"first": poly_contact(0.5), "second": poly_contact(0.5)})
        result = self.run_check(path)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("2 top cells", result.stdout)

    def test_no_cell_fails(self):
        path = Path(self.folder.name) / "none.gds"
        write_gds(path, {})
        result = self.run_check(path)
        self.assertEqual(result.returncode, 1, result.stdout)
        self.assertIn("0 top cells", result.stdout)

    def test_empty_cell_passes(self):
        result = self.check_cell({})
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("licon9 cell: 0 poly licons, 0 within 0.11 um of PSDM", result.stdout)


if __name__ == "__main__":
    unittest.main()

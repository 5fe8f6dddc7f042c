#!/usr/bin/env python3
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as kdb

CHECK = Path(__file__).resolve().parent / "licon9.py"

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


class Licon9Test(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def run_check(self, path):
        return subprocess.run([sys.executable, str(CHECK), str(path)],
                              capture_output=True, text=True, timeout=60)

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
        shapes = {
            DIFF: [(0.0, 0.0, 0.5, 0.5)],
            LICON: [(0.165, 0.165, 0.335, 0.335)],
            PSDM: [(0.0, 0.335 + 0.05, 0.5, 1.0)],
        }
        result = self.check_cell(shapes)
        self.assertEqual(result.returncode, 0, result.stdout)
        self.assertIn("0 poly licons, 0 within 0.11 um of PSDM", result.stdout)

    def test_licon_on_poly_and_diffusion_is_counted(self):
        shapes = poly_contact(0.335 + 0.105)
        shapes[DIFF] = [(0.0, 0.0, 0.5, 0.2)]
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

#!/usr/bin/env python3
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TRUTH = ROOT / "build" / "bin" / "gasc_truth"
CELL = ROOT / "cells" / "gasc_ppm_1"
CASES = ROOT / "tests" / "cases" / "truth"
PPM = "x + y - z = 2c - s"
MMP = "x - y - z = s - 2c"

# worked out from each relation's value for every vector, as (c, s)
PPM_TABLE = {
    (0, 0, 0): (0, 0), (0, 0, 1): (0, 1), (0, 1, 0): (1, 1), (0, 1, 1): (0, 0),
    (1, 0, 0): (1, 1), (1, 0, 1): (0, 0), (1, 1, 0): (1, 0), (1, 1, 1): (1, 1),
}
MMP_TABLE = {
    (0, 0, 0): (0, 0), (0, 0, 1): (1, 1), (0, 1, 0): (1, 1), (0, 1, 1): (1, 0),
    (1, 0, 0): (0, 1), (1, 0, 1): (0, 0), (1, 1, 0): (0, 0), (1, 1, 1): (1, 1),
}


def run(*arguments):
    return subprocess.run([str(TRUTH), *map(str, arguments)], capture_output=True, text=True)


def table(relation):
    result = run("table", relation)
    if result.returncode != 0:
        raise AssertionError(result.stderr)
    lines = result.stdout.splitlines()
    names = lines[0].lstrip("#").split()
    bar = names.index("|")
    inputs, outputs = names[:bar], names[bar + 1:]
    rows = {}
    for line in lines[1:]:
        bits = tuple(int(bit) for bit in line.split())
        rows[bits[:len(inputs)]] = dict(zip(outputs, bits[len(inputs):]))
    return rows


class TableTest(unittest.TestCase):
    def test_ppm_table(self):
        rows = table(PPM)
        self.assertEqual({vector: (row["c"], row["s"]) for vector, row in rows.items()}, PPM_TABLE)

    def test_mmp_table(self):
        rows = table(MMP)
        self.assertEqual({vector: (row["c"], row["s"]) for vector, row in rows.items()}, MMP_TABLE)

    def test_relation_without_a_solution_fails(self):
        result = run("table", "x + y + z = 2c - s")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no output vector meets x=1 y=1 z=1", result.stderr)

    def test_ambiguous_relation_fails(self):
        result = run("table", "x = c + s")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("more than one output vector", result.stderr)

    def test_garbled_relations_fail(self):
        for relation in ("x + y - z", "x + y = = c", "x y = c", "x + = c", "x + 0y = c", "x + x = 2c", "x + y = c$"):
            with self.subTest(relation=relation):
                self.assertNotEqual(run("table", relation).returncode, 0)

    def test_bits_a_side(self):
        eight = " + ".join(f"a{i}" for i in range(8))
        self.assertEqual(run("table", eight + " = c0 + 2c1 + 4c2 + 8c3").returncode, 0)
        nine = " + ".join(f"a{i}" for i in range(9))
        result = run("table", nine + " = c0 + 2c1 + 4c2 + 8c3")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("more than 8 bits", result.stderr)


class CellTest(unittest.TestCase):
    def test_cell_views_agree(self):
        views = [CELL / "gasc_ppm_1.stick", CELL / "gasc_ppm_1__tt_025C_1v80.lib",
                 CELL / "gasc_ppm_1__ss_100C_1v60.lib", CELL / "gasc_ppm_1.v"]
        result = run("check", PPM, *views)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.count("8 vectors agree"), 4)

    def test_one_vector_changed_fails(self):
        result = run("check", PPM, CASES / "gasc_ppm_1_one_vector.stick")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("x=1 y=1 z=1: c is 0 where the relation gives 1", result.stderr)
        self.assertEqual(result.stderr.count("where the relation gives"), 1)

    def test_cell_against_the_other_relation_fails(self):
        self.assertNotEqual(run("check", MMP, CELL / "gasc_ppm_1.stick").returncode, 0)

    def test_missing_and_unknown_files_fail(self):
        self.assertNotEqual(run("check", PPM, CASES / "missing.stick").returncode, 0)
        self.assertNotEqual(run("check", PPM, CELL / "gasc_ppm_1.mag").returncode, 0)

    def test_liberty_and_verilog_read(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "cell.lib"
            liberty.write_text('cell ("gasc_ppm_1") {\n  pin ("c") {\n    function : "(x&y)|(x&!z)|(y&!z)";\n  }\n'
                               '  pin ("s") {\n    function : "x^y";\n  }\n}\n')
            result = run("check", PPM, liberty)
            self.assertNotEqual(result.returncode, 0)
            self.assertEqual(result.stderr.count("where the relation gives"), 4)

            verilog = Path(folder) / "cell.v"
            verilog.write_text("module gasc_ppm_1 (x, y, z, c, s);\n    assign c = (x&y)|(x&~z)|(y&~z);\n"
                               "    assign s = x^y^z;\nendmodule\n")
            self.assertEqual(run("check", PPM, verilog).returncode, 0)
            verilog.write_text("module gasc_ppm_1 (x, y, z, c, s);\n    assign c = (x&y)|(x&z)|(y&z);\n"
                               "    assign s = x^y^z;\nendmodule\n")
            self.assertNotEqual(run("check", PPM, verilog).returncode, 0)

            garbled = Path(folder) / "garbled.lib"
            garbled.write_text('pin ("c") {\n    function : (x&y;\n}\n')
            self.assertNotEqual(run("check", PPM, garbled).returncode, 0)


if __name__ == "__main__":
    unittest.main()

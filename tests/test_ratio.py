#!/usr/bin/env python3
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck

DECK = Path(__file__).resolve().parent.parent / "bench" / "inv_ramp.sp"
TOLERANCE = 0.01


def threshold(figures, name):
    return positive_figure(figures, name, "threshold")


def difference(figures):
    return relative_difference(threshold(figures, "vm_tran"), threshold(figures, "vm_dc"), ("vm_tran", "vm_dc"), "threshold")


def agrees(figures):
    return difference(figures) <= TOLERANCE


def simulate(deck=DECK):
    return run_deck(deck)


class ComparisonTest(unittest.TestCase):
    def figures(self, swept, ramped):
        return read_figures(f"vm_dc               =  {swept}\nvm_tran             =  {ramped}\n")

    def test_just_under_limit_passes(self):
        self.assertTrue(agrees(self.figures("5.000000e-01", "5.049000e-01")))
        self.assertTrue(agrees(self.figures("5.000000e-01", "4.951000e-01")))

    def test_just_past_limit_fails(self):
        self.assertFalse(agrees(self.figures("5.000000e-01", "5.051000e-01")))
        self.assertFalse(agrees(self.figures("5.000000e-01", "4.949000e-01")))

    def test_missing_value_fails(self):
        for text in ("vm_dc = 5.0e-01\n", "vm_tran = 5.0e-01\n", "", "meas vm_tran failed!\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    agrees(read_figures(text))

    def test_garbled_value_fails(self):
        for ramped in ("nan", "inf", "5.0e-0l", "-5.0e-01", "0"):
            with self.subTest(ramped=ramped):
                with self.assertRaises(ValueError):
                    agrees(self.figures(ramped, "5.0e-01"))
                with self.assertRaises(ValueError):
                    agrees(self.figures("5.0e-01", ramped))

    def test_reads_ngspice_measure_lines(self):
        text = ("Reference value :  0.00000e+00\n"
                "vm_dc               =  5.000031e-01\n"
                "vm_tran             =  5.000052e-01\n")
        self.assertEqual(read_figures(text), {"vm_dc": "5.000031e-01", "vm_tran": "5.000052e-01"})


class SimulationTest(unittest.TestCase):
    def test_missing_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(RuntimeError):
                simulate()

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "divider.sp"
            deck.write_text("divider that never reaches its level\n"
                            "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                            ".control\ndc v1 0 1 0.1\n"
                            "meas dc vm_dc find v(a) when v(b)=2\n"
                            "meas dc vm_tran find v(a) when v(b)=0.25\n"
                            ".endc\n.end\n")
            figures = read_figures(simulate(deck))
        self.assertIn("vm_tran", figures)
        with self.assertRaises(ValueError):
            agrees(figures)

    def test_ramp_agrees_with_sweep(self):
        figures = read_figures(simulate())
        self.assertTrue(agrees(figures), f"vm_dc = {figures.get('vm_dc')}, vm_tran = {figures.get('vm_tran')}")


if __name__ == "__main__":
    unittest.main()

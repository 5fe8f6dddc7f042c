#!/usr/bin/env python3
import math
import os
import re
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, parse_liberty
from ngspice_bench import read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "inv_energy.sp"
NETLIST = ROOT / "build" / "extracted" / "gasc_inv_2.spice"
LIBERTY = ROOT / "cells" / "gasc_inv_2" / "gasc_inv_2__tt_025C_1v80.lib"
CELL = "gasc_inv_2"
INPUT = "A"
OUTPUT = "Y"
VDD = 1.8

# the grid point of the deck, the middle of the 7 by 7 grid
POINT = (3, 3)

# Rise and fall differ by about 28 fJ at this point and each is under 25 fJ, so a swapped edge or
# a factor of 2 lies far past 3% or 0.3 fJ, which leaves room for the two windows' leakage.
BOUND_SHARE = 0.03
BOUND_FJ = 0.3


# the energy tables of the arc, in pJ
class Energy:
    def __init__(self, text, cell=CELL, input_pin=INPUT, output_pin=OUTPUT):
        root = parse_liberty(text)
        cells = [group for library in root.children("library") for group in library.children("cell")]
        cells += [group for group in root.children("cell")]
        cells = [group for group in cells if group.arguments == [cell]]
        if len(cells) != 1:
            raise ValueError(f"{len(cells)} cell groups of {cell}, not one")
        groups = [group for group in cells[0].child("pin", output_pin).children("internal_power")
                  if group.attributes.get("related_pin") == input_pin]
        if len(groups) != 1:
            raise ValueError(f"{len(groups)} internal_power groups of {output_pin} related to {input_pin}, not one")
        self.tables = {edge: Table(groups[0].child(f"{edge}_power"), f"{output_pin} {edge}_power")
                       for edge in ("rise", "fall")}

    def at_point(self, edge, point=POINT):
        table = self.tables[edge]
        i, j = point
        return table.slews[i], table.loads[j], table.values[i][j]


# the deck's slew in ns and load in pF, from its .param line
def deck_point(text):
    match = re.search(r"^\.param\s+slew=(\S+)n\s+load=(\S+)f\s*$", text, re.M)
    if not match:
        raise ValueError("the deck has no .param line of slew and load")
    return float(match.group(1)), float(match.group(2)) * 1e-3


def energy_figure(figures, name):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        raise ValueError(f"ngspice printed no value of {name}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {figures[name]} is not finite")
    return value


# energies in fJ; the output must have settled at each window's end
def simulated(figures):
    if not energy_figure(figures, "y_low") < 0.01 * VDD:
        raise ValueError(f"Y is at {figures['y_low']} V, not low, at the end of its falling window")
    if not energy_figure(figures, "y_high") > 0.99 * VDD:
        raise ValueError(f"Y is at {figures['y_high']} V, not high, at the end of its rising window")
    return {edge: energy_figure(figures, f"{edge}_energy") * 1e15 for edge in ("rise", "fall")}


def agrees(table_fj, deck_fj):
    for value in (table_fj, deck_fj):
        if not math.isfinite(value):
            raise ValueError(f"{value} is no energy")
    return abs(table_fj - deck_fj) <= max(BOUND_FJ, BOUND_SHARE * abs(deck_fj))


def simulate(deck=DECK, netlist=NETLIST):
    return read_figures(run_deck(deck, needs=[(netlist, "make models")]))


SMALL_CELL = """
cell ("gasc_inv_2") {
    pin ("Y") {
        direction : output;
        internal_power () {
            related_pin : "A";
            rise_power ("power_outputs_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.003");
                values ("0.02, 0.021", \\
                    "0.022, 0.023");
            }
            fall_power ("power_outputs_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.003");
                values ("-0.007, -0.006", \\
                    "-0.008, -0.005");
            }
        }
    }
}
"""


class ComparisonTest(unittest.TestCase):
    def test_within_bound_passes(self):
        self.assertTrue(agrees(20.0 * 1.0299, 20.0))
        self.assertTrue(agrees(-7.0 - 0.299, -7.0))

    def test_just_past_bound_fails(self):
        self.assertFalse(agrees(20.0 * 1.0301, 20.0))
        self.assertFalse(agrees(-7.0 - 0.301, -7.0))

    def test_swapped_or_doubled_fails(self):
        self.assertFalse(agrees(-7.78, 20.64))
        self.assertFalse(agrees(20.64, -7.78))
        self.assertFalse(agrees(2 * 20.64, 20.64))
        self.assertFalse(agrees(2 * -7.78, -7.78))
        self.assertFalse(agrees(7.78, -7.78))

    def test_garbled_figures_fail(self):
        for value in (math.nan, math.inf):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    agrees(value, 1.0)
                with self.assertRaises(ValueError):
                    agrees(1.0, value)
        figures = {"y_low": "0.0", "y_high": "1.8", "rise_energy": "2.0e-14", "fall_energy": "-7.0e-15"}
        self.assertAlmostEqual(simulated(figures)["rise"], 20.0)
        for name in figures:
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    simulated({key: value for key, value in figures.items() if key != name})
                with self.assertRaises(ValueError):
                    simulated({**figures, name: "2.0e-1x"})

    def test_unsettled_output_fails(self):
        figures = {"y_low": "0.0", "y_high": "1.8", "rise_energy": "2.0e-14", "fall_energy": "-7.0e-15"}
        with self.assertRaises(ValueError):
            simulated({**figures, "y_low": "0.02"})
        with self.assertRaises(ValueError):
            simulated({**figures, "y_high": "1.78"})


class LibertyTest(unittest.TestCase):
    def test_reads_each_edge(self):
        energy = Energy(SMALL_CELL)
        self.assertEqual(energy.at_point("rise", (1, 0)), (0.3, 0.001, 0.022))
        self.assertEqual(energy.at_point("fall", (1, 1)), (0.3, 0.003, -0.005))

    def test_missing_or_repeated_table_fails(self):
        for text in (SMALL_CELL.replace("rise_power (", "cell_rise ("),
                     SMALL_CELL.replace("fall_power (", "cell_fall ("),
                     SMALL_CELL.replace('related_pin : "A"', 'related_pin : "B"'),
                     SMALL_CELL.replace("internal_power () {", "internal_power () {\n related_pin : \"A\";\n}\n"
                                        "internal_power () {", 1),
                     SMALL_CELL.replace('"gasc_inv_2"', '"gasc_inv_4"')):
            with self.subTest(text=text[:60]):
                with self.assertRaises(ValueError):
                    Energy(text)

    def test_deck_point_is_liberty_point(self):
        energy = Energy(LIBERTY.read_text())
        slew, load = deck_point(DECK.read_text())
        for edge in ("rise", "fall"):
            table_slew, table_load, _ = energy.at_point(edge)
            self.assertAlmostEqual(slew / table_slew, 1, places=5)
            self.assertAlmostEqual(load / table_load, 1, places=5)
        with self.assertRaises(ValueError):
            deck_point(DECK.read_text().replace(".param slew", "* .param slew"))


class DeckTest(unittest.TestCase):
    def test_missing_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(RuntimeError):
                simulate()

    def test_missing_netlist_fails(self):
        with self.assertRaises(RuntimeError):
            simulate(netlist=ROOT / "build" / "extracted" / "no_such_cell.spice")

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "short.sp"
            deck.write_text("a window that ends before the edge\nva a 0 pwl(0 0 1n 1.8)\nr1 a y 1k\nc1 y 0 1p\n"
                            ".control\ntran 10p 0.5n\nmeas tran y_high find v(y) at=4.1n\n.endc\n.end\n")
            figures = simulate(deck)
        with self.assertRaises(ValueError):
            simulated(figures)

    def test_edge_energy_matches_liberty(self):
        energy = Energy(LIBERTY.read_text())
        deck = simulated(simulate())
        for edge in ("rise", "fall"):
            table = energy.at_point(edge)[2] * 1e3
            print(f"\ngasc_inv_2 tt {edge}_power at slew {energy.at_point(edge)[0]} ns, load "
                  f"{energy.at_point(edge)[1]} pF: Liberty {table:.3f} fJ, deck {deck[edge]:.3f} fJ")
            with self.subTest(edge=edge):
                self.assertTrue(agrees(table, deck[edge]),
                                f"{edge}_power {table:.3f} fJ against the deck's {deck[edge]:.3f} fJ, "
                                f"bound {BOUND_SHARE:.0%} or {BOUND_FJ} fJ")
        self.assertFalse(agrees(energy.at_point("rise")[2] * 1e3, deck["fall"]))
        self.assertFalse(agrees(energy.at_point("fall")[2] * 1e3, deck["rise"]))


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import math
import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, numbers, parse_liberty
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck

ROOT = Path(__file__).resolve().parent.parent
STAGES = 4

# the middle slew and load of sky130_fd_sc_hd__fa_1 at tt_025C_1v80, as the benches drive and load the ripples
SLEW = 0.1224745
LOAD = 0.008847744

# The kit's own tables put fa_1's rising carry 9.4% before ngspice, and every other estimate lies within 1.5%.
# Estimates from the opposite edge's tables depart by 11.8% or more in gasc_ppm_1, whose rise and fall delays lie
# closer together than those of fa_1.
BOUND = 0.10


def kit_liberty():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


# one cell's tables; where an arc has several timing groups, the slowest entry is taken, as STA does
class Cell:
    def __init__(self, text, name):
        root = parse_liberty(text)
        found = [group for group in root.groups if group.kind == "cell" and group.arguments == [name]]
        for library in root.children("library"):
            found += [group for group in library.children("cell") if group.arguments == [name]]
        if len(found) != 1:
            raise ValueError(f"{len(found)} cell groups of {name}, not one")
        self.cell = found[0]

    def capacitance(self, pin, rises):
        group = self.cell.child("pin", pin)
        text = group.attributes.get("rise_capacitance" if rises else "fall_capacitance", group.attributes.get("capacitance"))
        if text is None:
            raise ValueError(f"pin {pin} has no capacitance")
        value = numbers(text, f"pin {pin} capacitance")[0]
        if value <= 0:
            raise ValueError(f"pin {pin} capacitance {text} is not positive")
        return value

    def step(self, input_pin, output_pin, slew, load, output_rises):
        arcs = [group for group in self.cell.child("pin", output_pin).children("timing")
                if group.attributes.get("related_pin") == input_pin]
        if not arcs:
            raise ValueError(f"no timing group from {input_pin} to {output_pin}")
        edge = "rise" if output_rises else "fall"
        delay = max(Table(arc.child(f"cell_{edge}"), f"{input_pin} to {output_pin}").at(slew, load) for arc in arcs)
        transition = max(Table(arc.child(f"{edge}_transition"), f"{input_pin} to {output_pin}").at(slew, load)
                         for arc in arcs)
        if not (delay > 0 and transition > 0):
            raise ValueError(f"{input_pin} to {output_pin}: delay {delay} or transition {transition} is not positive")
        return delay, transition


# a ripple of STAGES cells, each carry into the next cell's carry input, the last carry and sum under LOAD;
# the carry follows the carry in, and the sum follows it or its inverse
class Ripple:
    def __init__(self, cell, carry_in, carry_out, sum_out, sum_inverts):
        self.cell, self.carry_in, self.carry_out, self.sum_out = cell, carry_in, carry_out, sum_out
        self.sum_inverts = sum_inverts

    def estimate(self, input_rises, slew=SLEW, load=LOAD, stages=STAGES):
        delay = 0.0
        for _ in range(stages - 1):
            step, slew = self.cell.step(self.carry_in, self.carry_out, slew,
                                        self.cell.capacitance(self.carry_in, input_rises), input_rises)
            delay += step
        carry = delay + self.cell.step(self.carry_in, self.carry_out, slew, load, input_rises)[0]
        total = delay + self.cell.step(self.carry_in, self.sum_out, slew, load, input_rises != self.sum_inverts)[0]
        return {"carry": carry, "sum": total}


def simulated(figures, sum_inverts):
    found = {}
    for input_rises, edge in ((True, "rise"), (False, "fall")):
        sum_edge = "fall" if (input_rises == sum_inverts) else "rise"
        found[input_rises] = {"carry": positive_figure(figures, f"carry_{edge}", "delay") * 1e9,
                              "sum": positive_figure(figures, f"sum_{sum_edge}", "delay") * 1e9}
    return found


def compare(ripple, figures):
    results = []
    measured = simulated(figures, ripple.sum_inverts)
    for input_rises in (True, False):
        estimated = ripple.estimate(input_rises)
        for output in ("carry", "sum"):
            simulation = measured[input_rises][output]
            difference = relative_difference(estimated[output], simulation, ("estimate", "simulated delay"), "delay")
            results.append((input_rises, output, estimated[output], simulation, difference))
    return results


def ppm_ripple():
    text = (ROOT / "cells/gasc_ppm_1/gasc_ppm_1__tt_025C_1v80.lib").read_text()
    return Ripple(Cell(text, "gasc_ppm_1"), "y", "c", "s", sum_inverts=False)


def fa_ripple():
    return Ripple(Cell(kit_liberty().read_text(), "sky130_fd_sc_hd__fa_1"), "CIN", "COUT", "SUM", sum_inverts=True)


SMALL_CELL = """
cell ("gasc_t") {
    pin ("k") { direction : input; rise_capacitance : 0.002; fall_capacitance : 0.001; }
    pin ("c") {
        direction : output;
        timing () {
            related_pin : "k";
            cell_rise ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.1, 0.2", "0.3, 0.4"); }
            cell_fall ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.05, 0.1", "0.15, 0.2"); }
            rise_transition ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.2, 0.2", "0.2, 0.2"); }
            fall_transition ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.1, 0.1", "0.1, 0.1"); }
        }
    }
    pin ("s") {
        direction : output;
        timing () {
            related_pin : "k";
            cell_rise ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("1.0, 1.0", "1.0, 1.0"); }
            cell_fall ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("2.0, 2.0", "2.0, 2.0"); }
            rise_transition ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.2, 0.2", "0.2, 0.2"); }
            fall_transition ("t") { index_1 ("0.1, 0.3"); index_2 ("0.001, 0.009"); values ("0.1, 0.1", "0.1, 0.1"); }
        }
    }
}
"""


def small(sum_inverts=False):
    return Ripple(Cell(SMALL_CELL, "gasc_t"), "k", "c", "s", sum_inverts)


def figures_text(carry_rise, carry_fall, sum_rise, sum_fall):
    return (f"carry_rise = {carry_rise}e-9\ncarry_fall = {carry_fall}e-9\n"
            f"sum_rise = {sum_rise}e-9\nsum_fall = {sum_fall}e-9\n")


class EstimateTest(unittest.TestCase):
    def test_rising_and_falling_edges(self):
        # rising: a slew of 0.2 ns throughout, 2 fF on each inner carry, 9 fF on the last
        rising = small().estimate(True, slew=0.2, load=0.009)
        self.assertAlmostEqual(rising["carry"], 3 * 0.2125 + 0.3)
        self.assertAlmostEqual(rising["sum"], 3 * 0.2125 + 1.0)
        falling = small().estimate(False, slew=0.2, load=0.009)
        self.assertAlmostEqual(falling["carry"], 0.1 + 2 * 0.05 + 0.1)
        self.assertAlmostEqual(falling["sum"], 0.1 + 2 * 0.05 + 2.0)

    def test_inverting_sum_takes_the_other_edge(self):
        self.assertAlmostEqual(small(True).estimate(True, slew=0.2, load=0.009)["sum"], 3 * 0.2125 + 2.0)

    def test_missing_arc_or_capacitance_fails(self):
        with self.assertRaises(ValueError):
            Ripple(Cell(SMALL_CELL, "gasc_t"), "k", "c", "q", False).estimate(True)
        with self.assertRaises(ValueError):
            Cell(SMALL_CELL.replace("rise_capacitance : 0.002; ", ""), "gasc_t").capacitance("k", True)
        with self.assertRaises(ValueError):
            Cell(SMALL_CELL, "gasc_other")


class ComparisonTest(unittest.TestCase):
    def test_just_inside_and_past_the_bound(self):
        ripple = small()
        rising, falling = ripple.estimate(True), ripple.estimate(False)
        exact = figures_text(rising["carry"], falling["carry"], rising["sum"], falling["sum"])
        self.assertTrue(all(result[4] < 1e-6 for result in compare(ripple, read_figures(exact))))
        for factor, inside in ((1.099, True), (0.901, True), (1.101, False), (0.899, False), (2.0, False), (0.5, False)):
            with self.subTest(factor=factor):
                text = figures_text(rising["carry"] / factor, falling["carry"], rising["sum"], falling["sum"])
                self.assertEqual(max(result[4] for result in compare(ripple, read_figures(text))) <= BOUND, inside)

    def test_swapped_edges_fail(self):
        ripple = small()
        rising, falling = ripple.estimate(True), ripple.estimate(False)
        text = figures_text(falling["carry"], rising["carry"], falling["sum"], rising["sum"])
        self.assertGreater(max(result[4] for result in compare(ripple, read_figures(text))), BOUND)

    def test_missing_or_garbled_figure_fails(self):
        for text in ("carry_rise = 1e-9\ncarry_fall = 1e-9\nsum_rise = 1e-9\n",
                     figures_text(1, 1, 1, "-1"), figures_text(1, 1, 1, "nan"), figures_text(1, "1.O", 1, 1)):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    compare(small(), read_figures(text))


class RippleTest(unittest.TestCase):
    def check(self, ripple, deck, needs):
        results = compare(ripple, read_figures(run_deck(ROOT / "bench" / deck, needs=needs)))
        for input_rises, output, estimate, simulation, difference in results:
            edge = "rising" if input_rises else "falling"
            print(f"{deck}: {edge} input to the last {output}: tables {estimate:.3f} ns, "
                  f"ngspice {simulation:.3f} ns, {100 * difference:.1f}%", file=sys.stderr)
        for input_rises, output, estimate, simulation, difference in results:
            with self.subTest(input_rises=input_rises, output=output):
                self.assertLessEqual(difference, BOUND)

    def test_ppm_1_ripple(self):
        self.check(ppm_ripple(), "ppm_1_ripple4.sp", [(ROOT / "build/extracted/gasc_ppm_1.spice", "make models")])

    def test_fa_1_ripple(self):
        self.check(fa_ripple(), "fa_1_ripple4.sp",
                   [(ROOT / "build/extracted/sky130_fd_sc_hd__fa_1.spice", "make kit-models")])


if __name__ == "__main__":
    unittest.main()

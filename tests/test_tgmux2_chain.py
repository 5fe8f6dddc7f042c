#!/usr/bin/env python3
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, numbers, parse_liberty
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "tgmux2_chain.sp"
NETLIST = ROOT / "build" / "extracted" / "gasc_tgmux2_1.spice"
LIBERTY = ROOT / "cells" / "gasc_tgmux2_1" / "gasc_tgmux2_1__ss_100C_1v60.lib"
PENDING = ROOT / "signoff" / "pending"
CELL = "gasc_tgmux2_1"
INPUT = "A0"
OUTPUT = "Y"
STAGES = 3

# A factor of 2 either way is a difference of 100% or 50%, so 25% catches both with room
# for the interpolation and for the chain's edges, which are not the ramps of the tables.
BOUND = 0.25

# chain a is driven by the grid's middle slew and chain b by its slowest; a miss must be listed in
# signoff/pending under its key, and a case that agrees must not be
CHAINS = (("a", "y2", "y3", "middle"), ("b", "z2", "z3", "slowest"))
FIGURES = ("slew", "delay", "stage-delay")

# a transition table, whose every value must be positive
class TransitionTable(Table):
    def __init__(self, group, where):
        super().__init__(group, where)
        if any(value <= 0 for row in self.values for value in row):
            raise ValueError(f"{where}: a transition is not positive")


# the cell as the chain uses it
class Stage:
    def __init__(self, text, cell=CELL, input_pin=INPUT, output_pin=OUTPUT):
        root = parse_liberty(text)
        cells = [group for group in [root, *root.groups] if group.kind == "cell" and group.arguments == [cell]]
        for library in root.children("library"):
            cells += [group for group in library.children("cell") if group.arguments == [cell]]
        if len(cells) != 1:
            raise ValueError(f"{len(cells)} cell groups of {cell}, not one")
        found = cells[0]

        pin = found.child("pin", input_pin)
        self.capacitance = {}
        for rises, name in ((True, "rise_capacitance"), (False, "fall_capacitance")):
            text = pin.attributes.get(name, pin.attributes.get("capacitance"))
            if text is None:
                raise ValueError(f"pin {input_pin} has no {name}")
            value = numbers(text, f"pin {input_pin} {name}")[0]
            if value <= 0:
                raise ValueError(f"pin {input_pin} {name} = {text} is not positive")
            self.capacitance[rises] = value

        arcs = [group for group in found.child("pin", output_pin).children("timing")
                if group.attributes.get("related_pin") == input_pin]
        if len(arcs) != 1:
            raise ValueError(f"{len(arcs)} timing groups from {input_pin} to {output_pin}, not one")
        arc = arcs[0]
        self.sense = arc.attributes.get("timing_sense")
        if self.sense not in ("positive_unate", "negative_unate"):
            raise ValueError(f"arc {input_pin} to {output_pin} is {self.sense}, so the edge through it is unknown")
        self.transition = {}
        self.delay = {}
        for rises, name in ((True, "rise_transition"), (False, "fall_transition")):
            self.transition[rises] = TransitionTable(arc.child(name), f"arc {input_pin} to {output_pin} {name}")
        for rises, name in ((True, "cell_rise"), (False, "cell_fall")):
            self.delay[rises] = TransitionTable(arc.child(name), f"arc {input_pin} to {output_pin} {name}")

    def output_rises(self, input_rises):
        return input_rises == (self.sense == "positive_unate")


# the last stage's slew and delay and the chain's delay, each stage loaded by the next one's capacitance
def estimate(stage, slew, input_rises, stages=STAGES):
    rises = input_rises
    delays = []
    for _ in range(stages):
        rises = stage.output_rises(rises)
        load = stage.capacitance[rises]
        delays.append(stage.delay[rises].at(slew, load))
        slew = stage.transition[rises].at(slew, load)
    return {"slew": slew, "delay": sum(delays), "stage-delay": delays[-1]}


# simulation
def figure(figures, name):
    return positive_figure(figures, name, "time")


def simulate(deck=DECK, netlist=NETLIST):
    return run_deck(deck, needs=[(netlist, "make models")])


def difference(estimated, simulated):
    return relative_difference(estimated, simulated, ("estimate", "simulated figure"), "time")


def agrees(estimated, simulated):
    return difference(estimated, simulated) <= BOUND


def case_key(chain, figure_name, edge):
    return f"brief:chain:tgmux2:{chain}-slew:{figure_name}:{edge}"


# each case as (key, estimated, simulated), in ns
def compare(stage, figures):
    results = []
    for source, before, output, chain in CHAINS:
        for edge, rises in (("rise", True), ("fall", False)):
            estimated = estimate(stage, figure(figures, f"{source}_{edge}") * 1e9, rises)
            simulated = {"slew": figure(figures, f"{output}_{edge}") * 1e9,
                         "delay": figure(figures, f"{source}_{output}_{edge}") * 1e9,
                         "stage-delay": figure(figures, f"{before}_{output}_{edge}") * 1e9}
            for name in FIGURES:
                results.append((case_key(chain, name, edge), estimated[name], simulated[name]))
    return results


def read_pending(path=PENDING):
    return {line.split()[0] for line in Path(path).read_text().splitlines() if line.strip()}


# a line for each case, and the problems: a miss not listed, or a listed case that agrees
def judge(results, listed):
    lines, problems = [], []
    for key, estimated, simulated in results:
        share = difference(estimated, simulated)
        if share <= BOUND:
            verdict = "agrees"
            if key in listed:
                problems.append(f"{key} agrees, so its row must leave signoff/pending")
        elif key in listed:
            verdict = "listed miss"
        else:
            verdict = "miss"
            problems.append(f"{key} misses its bound and signoff/pending does not list it")
        lines.append(f"{key}  estimated {estimated * 1e3:.1f} ps  simulated {simulated * 1e3:.1f} ps  "
                     f"difference {share:.1%}  bound {BOUND:.0%}  {verdict}")
    return lines, problems


SMALL_CELL = """
cell ("gasc_tgmux2_1") {
    pin ("A0") {
        direction : input;
        capacitance : 0.002;
        rise_capacitance : 0.002;
        fall_capacitance : 0.002;
    }
    pin ("Y") {
        direction : output;
        timing () {
            related_pin : "A0";
            timing_sense : SENSE;
            rise_transition ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.003");
                values ("0.1, 0.2", \\
                    "0.3, 0.4");
            }
            fall_transition ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.003");
                values ("0.05, 0.1", \\
                    "0.15, 0.2");
            }
        }
    }
}
"""


def small_cell(sense="positive_unate"):
    delays = SMALL_CELL.replace("rise_transition (", "cell_rise (").replace("fall_transition (", "cell_fall (")
    arc = delays[delays.index("            cell_rise ("):delays.index("        }\n    }\n}")]
    return SMALL_CELL.replace("SENSE", sense).replace("            rise_transition (", arc + "            rise_transition (")


FULL_FIGURES = ("a_rise", "a_fall", "y3_rise", "y3_fall", "a_y3_rise", "a_y3_fall", "y2_y3_rise", "y2_y3_fall",
                "b_rise", "b_fall", "z3_rise", "z3_fall", "b_z3_rise", "b_z3_fall", "z2_z3_rise", "z2_z3_fall")


class ComparisonTest(unittest.TestCase):
    def test_just_under_bound_passes(self):
        self.assertTrue(agrees(1.249, 1.0))
        self.assertTrue(agrees(0.751, 1.0))

    def test_just_past_bound_fails(self):
        self.assertFalse(agrees(1.251, 1.0))
        self.assertFalse(agrees(0.749, 1.0))

    def test_factor_of_two_fails(self):
        self.assertFalse(agrees(2.0, 1.0))
        self.assertFalse(agrees(0.5, 1.0))

    def test_garbled_slew_fails(self):
        for value in (0.0, -1.0, math.nan, math.inf):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    agrees(value, 1.0)
                with self.assertRaises(ValueError):
                    agrees(1.0, value)

    def test_missing_figure_fails(self):
        # falling edges start slower, so that each stage's slew stays inside the small tables
        stage = Stage(small_cell())
        values = {name: "2.9e-10" if name in ("a_fall", "b_fall") else "1.9e-10" for name in FULL_FIGURES}
        text = "".join(f"{name} = {value}\n" for name, value in values.items())
        self.assertEqual(len(compare(stage, read_figures(text))), 12)
        for name, value in values.items():
            with self.subTest(name=name):
                with self.assertRaises(ValueError):
                    compare(stage, read_figures(text.replace(f"{name} = {value}\n", "")))
                with self.assertRaises(ValueError):
                    compare(stage, read_figures(text.replace(f"{name} = {value}", f"{name} = {value[:-1]}O")))

    def test_misses_must_be_listed(self):
        results = [("brief:chain:one", 1.0, 1.0), ("brief:chain:two", 2.0, 1.0)]
        lines, problems = judge(results, {"brief:chain:two"})
        self.assertEqual(problems, [])
        self.assertIn("listed miss", lines[1])
        self.assertIn("difference 100.0%", lines[1])
        _, problems = judge(results, set())
        self.assertEqual(len(problems), 1)
        self.assertIn("brief:chain:two misses", problems[0])
        _, problems = judge(results, {"brief:chain:one", "brief:chain:two"})
        self.assertEqual(len(problems), 1)
        self.assertIn("brief:chain:one agrees", problems[0])

    def test_reads_pending_keys(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pending"
            path.write_text("brief:chain:one    a reason\n\nbrief:chain:two  another\n")
            self.assertEqual(read_pending(path), {"brief:chain:one", "brief:chain:two"})

    def test_reads_ngspice_measure_lines(self):
        text = ("Reference value :  0.00000e+00\n"
                "y3_rise             =  6.302564e-11 targ=  1.005765e-09 trig=  9.427390e-10\n")
        self.assertEqual(read_figures(text)["y3_rise"], "6.302564e-11")


class LibertyTest(unittest.TestCase):
    def test_interpolates_between_points(self):
        stage = Stage(small_cell())
        self.assertAlmostEqual(stage.transition[True].at(0.2, 0.002), 0.25)
        self.assertAlmostEqual(stage.transition[False].at(0.3, 0.001), 0.15)

    def test_walks_edges_by_sense(self):
        # each stage sees the 2 fF of the next, halfway along the load index
        positive = Stage(small_cell())
        self.assertAlmostEqual(estimate(positive, 0.2, True, stages=1)["slew"], 0.25)
        self.assertAlmostEqual(estimate(positive, 0.2, True, stages=2)["slew"], 0.3)
        self.assertAlmostEqual(estimate(positive, 0.2, False, stages=1)["slew"], 0.125)
        negative = Stage(small_cell("negative_unate"))
        self.assertAlmostEqual(estimate(negative, 0.2, True, stages=1)["slew"], 0.125)
        self.assertAlmostEqual(estimate(negative, 0.2, True, stages=2)["slew"], 0.175)

    def test_sums_delays_along_the_chain(self):
        # the delay tables equal the transition tables, so each stage adds the slew it gives
        positive = Stage(small_cell())
        self.assertAlmostEqual(estimate(positive, 0.2, True, stages=2)["delay"], 0.25 + 0.3)
        self.assertAlmostEqual(estimate(positive, 0.2, True, stages=2)["stage-delay"], 0.3)
        negative = Stage(small_cell("negative_unate"))
        self.assertAlmostEqual(estimate(negative, 0.2, True, stages=2)["delay"], 0.125 + 0.175)

    def test_non_unate_arc_fails(self):
        with self.assertRaises(ValueError):
            Stage(small_cell("non_unate"))

    def test_missing_table_fails(self):
        for table in ("rise_transition", "fall_transition", "cell_rise", "cell_fall"):
            with self.subTest(table=table):
                with self.assertRaises(ValueError):
                    Stage(small_cell().replace(table + " (", "power ("))

    def test_missing_capacitance_fails(self):
        text = small_cell().replace("        capacitance : 0.002;\n", "")
        text = text.replace("rise_capacitance : 0.002;", "")
        with self.assertRaises(ValueError):
            Stage(text)

    def test_garbled_table_fails(self):
        for old, new in (('"0.3, 0.4"', '"0.3, O.4"'), ('"0.3, 0.4"', '"0.3, nan"'), ('"0.3, 0.4"', '"0.3"'),
                         ('"0.1, 0.3"', '"0.3, 0.1"'), ('"0.3, 0.4"', '"0.3, -0.4"'), ("0.15, 0.2", "0.15, 0.2);")):
            with self.subTest(new=new):
                with self.assertRaises(ValueError):
                    Stage(small_cell().replace(old, new, 1))

    def test_truncated_text_fails(self):
        text = small_cell()
        for cut in ("", text[:len(text) // 2], text[:text.rindex("}")]):
            with self.subTest(length=len(cut)):
                with self.assertRaises(ValueError):
                    Stage(cut)

    def test_outside_table_fails(self):
        stage = Stage(small_cell())
        with self.assertRaises(ValueError):
            stage.transition[True].at(0.31, 0.002)
        with self.assertRaises(ValueError):
            stage.transition[True].at(0.2, 0.0009)

    def test_reads_committed_liberty(self):
        stage = Stage(LIBERTY.read_text())
        self.assertEqual(stage.sense, "positive_unate")
        self.assertEqual(len(stage.transition[True].slews), 7)
        self.assertGreater(stage.capacitance[True], 0)


class ChainTest(unittest.TestCase):
    def test_missing_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(RuntimeError):
                simulate()

    def test_missing_kit_fails(self):
        environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
        with mock.patch.dict(os.environ, environment, clear=True):
            with self.assertRaises(RuntimeError):
                simulate()

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "step.sp"
            deck.write_text("step into an rc that never reaches 80%\n"
                            "va a 0 pwl(0 0 1n 1)\nr1 a y3 1k\nr2 y3 0 1k\nc1 y3 0 1p\n"
                            ".control\ntran 10p 5n\n"
                            "meas tran a_rise trig v(a) val=0.2 rise=1 targ v(a) val=0.8 rise=1\n"
                            "meas tran a_fall trig v(a) val=0.8 fall=1 targ v(a) val=0.2 fall=1\n"
                            "meas tran y3_rise trig v(y3) val=0.2 rise=1 targ v(y3) val=0.8 rise=1\n"
                            ".endc\n.end\n")
            figures = read_figures(simulate(deck))
        self.assertIn("a_rise", figures)
        with self.assertRaises(ValueError):
            compare(Stage(small_cell()), figures)

    def test_missing_netlist_fails(self):
        with self.assertRaises(RuntimeError):
            simulate(netlist=ROOT / "build" / "extracted" / "no_such_cell.spice")

    def test_chains_match_estimate(self):
        stage = Stage(LIBERTY.read_text())
        lines, problems = judge(compare(stage, read_figures(simulate())), read_pending())
        print("\n" + "\n".join(lines))
        self.assertEqual(problems, [])


if __name__ == "__main__":
    unittest.main()

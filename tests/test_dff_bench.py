#!/usr/bin/env python3
import math
import os
import sys
import tempfile
import tomllib
import unittest
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, parse_liberty
from ngspice_bench import read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "gasc_dff_1"
CORNER = "tt_025C_1v80"
LIMITS = ROOT / "signoff" / "gasc.limits.toml"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "cells" / CELL / f"{CELL}__{CORNER}.lib"

# the grid points compared, in ns and pF: clock slew and load for clock-to-Q, clock and data slew for setup
CLOCK_TO_Q_SLEW = 0.122474
CLOCK_TO_Q_LOAD = 0.00900162
SETUP_CLOCK_SLEW = 0.01
SETUP_DATA_SLEW = 0.5

# Clock-to-Q rises 16% slower than it falls at this point, so 4% catches a swapped edge. Setup for a stored 0
# is twice that for a stored 1, and 10% of the bench's value catches the swapped sense and a factor of 2.
CLOCK_TO_Q_BOUND = 0.04
SETUP_BOUND = 0.10

# slews run from 20% to 80% of the swing, and the clock-to-Q delay may grow by 10% before a setup trial fails
SLEW_SHARE = 0.6
DELAY_PUSH = 0.10

# the setup search: one flip-flop for each data offset, coarse over the window, then fine around the edge found
EARLY = 2.0
COARSE = (-0.5, 1.5, 0.1)
FINE_STEPS = 20

# times of the bench in ns: the first clock edge stores the opposite value, the second captures
STORE_EDGE = 1.0
CLOCK_FALL = 3.0
CAPTURE_EDGE = 6.0
SETTLE = 2.0


def corner_settings(corner=CORNER, limits=LIMITS):
    with open(limits, "rb") as stream:
        found = [entry for entry in tomllib.load(stream).get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{limits} has {len(found)} corners named {corner}, not one")
    return found[0]["process"], float(found[0]["vdd"]), float(found[0]["temp"])


# the liberty figures at the compared points
@dataclass
class Figures:
    clock_to_q_rise: float
    clock_to_q_fall: float
    setup_rise: float
    setup_fall: float


def cell_group(text, cell=CELL):
    root = parse_liberty(text)
    groups = [group for group in root.children("cell") if group.arguments == [cell]]
    for library in root.children("library"):
        groups += [group for group in library.children("cell") if group.arguments == [cell]]
    if len(groups) != 1:
        raise ValueError(f"{len(groups)} cell groups of {cell}, not one")
    return groups[0]


def timing_group(pin, kind):
    found = [group for group in pin.children("timing")
             if group.attributes.get("related_pin") == "CLK" and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise ValueError(f"pin {pin.arguments[0]}: {len(found)} {kind} groups from CLK, not one")
    return found[0]


def liberty_figures(text):
    cell = cell_group(text)
    clocked = timing_group(cell.child("pin", "Q"), "rising_edge")
    setup = timing_group(cell.child("pin", "D"), "setup_rising")
    return Figures(
        Table(clocked.child("cell_rise"), "cell_rise").at(CLOCK_TO_Q_SLEW, CLOCK_TO_Q_LOAD),
        Table(clocked.child("cell_fall"), "cell_fall").at(CLOCK_TO_Q_SLEW, CLOCK_TO_Q_LOAD),
        Table(setup.child("rise_constraint"), "rise_constraint").at(SETUP_CLOCK_SLEW, SETUP_DATA_SLEW),
        Table(setup.child("fall_constraint"), "fall_constraint").at(SETUP_CLOCK_SLEW, SETUP_DATA_SLEW))


def smallest_load(text):
    clocked = timing_group(cell_group(text).child("pin", "Q"), "rising_edge")
    return Table(clocked.child("cell_rise"), "cell_rise").loads[0]


# the bench
def ramp(level_from, level_to, middle, duration):
    return [(middle - duration / 2, level_from), (middle + duration / 2, level_to)]


def pwl(name, node, start, points):
    text = " ".join(f"{time:.6f}n {level:g}" for time, level in [(0.0, start)] + points)
    return f"{name} {node} 0 pwl({text})"


class Bench:
    def __init__(self, offsets, load, corner=CORNER, netlist=NETLIST, limits=LIMITS):
        # offsets maps each stored value to the data offsets of its trials
        if not os.environ.get("PDK_ROOT"):
            raise RuntimeError("PDK_ROOT is not set")
        if not Path(netlist).is_file():
            raise RuntimeError(f"{netlist} is missing (run make models)")
        process, self.vdd, temperature = corner_settings(corner, limits)
        self.offsets = {value: list(offsets[value]) for value in (1, 0)}
        vdd = self.vdd
        half = vdd / 2
        stop = CAPTURE_EDGE + SETTLE
        models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"

        lines = [f"{CELL} clock-to-Q and setup at {corner}, each setup trial in a flip-flop of its own",
                 f".lib {models} {process}", f".include {Path(netlist).resolve()}", f".temp {temperature:g}", "",
                 f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]

        # clock-to-Q: capture a 1, then a 0, with the clock slew of the compared point
        clock = CLOCK_TO_Q_SLEW / SLEW_SHARE
        second = CAPTURE_EDGE + 1.5
        lines.append(pwl("vclkq", "clkq", 0, ramp(0, vdd, STORE_EDGE, clock) + ramp(vdd, 0, CLOCK_FALL, clock)
                         + ramp(0, vdd, CAPTURE_EDGE, clock) + ramp(vdd, 0, CAPTURE_EDGE + 0.75, clock)
                         + ramp(0, vdd, second, clock)))
        lines.append(pwl("vdq", "dq", 0, ramp(0, vdd, CLOCK_FALL + 1.0, 0.01)
                         + ramp(vdd, 0, CAPTURE_EDGE + 1.0, 0.01)))
        lines.append("xq clkq dq qq vgnd vgnd vpwr vpwr " + CELL)
        lines.append(f"cq qq 0 {CLOCK_TO_Q_LOAD}p")

        # setup: the data reaches its new level offset ns before the capturing edge and stays there
        clock = SETUP_CLOCK_SLEW / SLEW_SHARE
        data = SETUP_DATA_SLEW / SLEW_SHARE
        lines.append(pwl("vclks", "clks", 0, ramp(0, vdd, STORE_EDGE, clock) + ramp(vdd, 0, CLOCK_FALL, clock)
                         + ramp(0, vdd, CAPTURE_EDGE, clock)))
        for value in (1, 0):
            for index, offset in enumerate([EARLY] + self.offsets[value]):
                name = f"{value}_{index}"
                start, end = (0, vdd) if value else (vdd, 0)
                lines.append(pwl(f"vd{name}", f"d{name}", start, ramp(start, end, CAPTURE_EDGE - offset, data)))
                lines.append(f"x{name} clks d{name} q{name} vgnd vgnd vpwr vpwr {CELL}")
                lines.append(f"c{name} q{name} 0 {load}p")

        lines += ["", ".control", "set num_threads=1", f"tran 2p {max(stop, second + 1.0):g}n 0 20p",
                  f"meas tran cq_rise trig v(clkq) val={half:g} td={CAPTURE_EDGE - 1.0:g}n rise=1 "
                  f"targ v(qq) val={half:g} td={CAPTURE_EDGE - 1.0:g}n rise=1",
                  f"meas tran cq_fall trig v(clkq) val={half:g} td={second - 0.5:g}n rise=1 "
                  f"targ v(qq) val={half:g} td={second - 0.5:g}n fall=1"]
        for value in (1, 0):
            for index in range(len(self.offsets[value]) + 1):
                name = f"{value}_{index}"
                lines.append(f"meas tran level{name} find v(q{name}) at={stop:g}n")
                lines.append(f"meas tran delay{name} trig v(clks) val={half:g} td={CAPTURE_EDGE - 1.0:g}n rise=1 "
                             f"targ v(q{name}) val={half:g} td={CAPTURE_EDGE - 1.0:g}n {'rise' if value else 'fall'}=1")
        lines += [".endc", ".end"]
        self.text = "\n".join(lines) + "\n"

    def run(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "dff_bench.sp"
            deck.write_text(self.text)
            return read_figures(run_deck(deck))


def figure(figures, name):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        return None
    return value if math.isfinite(value) else None


def clock_to_q(figures):
    values = []
    for name in ("cq_rise", "cq_fall"):
        value = figure(figures, name)
        if value is None or value <= 0:
            raise ValueError(f"the bench gave no clock-to-Q {name}")
        values.append(value * 1e9)
    return values


# a trial passes when Q ends at the stored value and its delay grew by no more than the push
def passes(figures, value, index, early_delay, vdd):
    level = figure(figures, f"level{value}_{index}")
    delay = figure(figures, f"delay{value}_{index}")
    if level is None:
        raise ValueError(f"the bench gave no level of trial {value}_{index}")
    right = abs(level - (vdd if value else 0.0)) < 0.1 * vdd
    return right and delay is not None and delay <= early_delay * (1 + DELAY_PUSH)


# the least offset from which every later offset passes
def least_passing(offsets, results):
    if len(offsets) != len(results) or not offsets:
        raise ValueError("no trials to judge")
    order = sorted(zip(offsets, results))
    if not order[-1][1]:
        raise ValueError(f"the latest-data trial at {order[-1][0]} ns fails, so the window holds no setup")
    if order[0][1]:
        raise ValueError(f"the earliest trial at {order[0][0]} ns passes, so the window holds no failure")
    least = order[-1][0]
    for offset, passed in reversed(order):
        if not passed:
            return least
        least = offset
    return least


# setup for a stored 1 (D rising) and a stored 0 (D falling)
def setup_values(figures, offsets, vdd):
    found = []
    for value in (1, 0):
        early = figure(figures, f"delay{value}_0")
        level = figure(figures, f"level{value}_0")
        if early is None or early <= 0 or level is None or abs(level - (vdd if value else 0.0)) >= 0.1 * vdd:
            raise ValueError(f"the flip-flop does not store {value} with data {EARLY} ns early")
        results = [passes(figures, value, index + 1, early, vdd) for index in range(len(offsets[value]))]
        found.append(least_passing(offsets[value], results))
    return found


def coarse_offsets():
    low, high, step = COARSE
    count = round((high - low) / step)
    return [round(low + step * i, 6) for i in range(count + 1)]


def search(load, corner=CORNER):
    coarse = {value: coarse_offsets() for value in (1, 0)}
    bench = Bench(coarse, load, corner)
    figures = bench.run()
    rise, fall = clock_to_q(figures)
    setups = setup_values(figures, coarse, bench.vdd)

    # each sense again, with the coarse step below its edge cut into fine ones
    step = COARSE[2]
    fine = {value: [round(setup - step + step * i / FINE_STEPS, 6) for i in range(FINE_STEPS + 1)]
            for value, setup in zip((1, 0), setups)}
    bench = Bench(fine, load, corner)
    return rise, fall, setup_values(bench.run(), fine, bench.vdd)


def relative(value, reference):
    if not (math.isfinite(value) and math.isfinite(reference)) or reference == 0:
        raise ValueError(f"{value} against {reference} is no comparison")
    return abs(value - reference) / abs(reference)


def compare(liberty, bench):
    rise, fall, (setup_rise, setup_fall) = bench
    rows = [("clock-to-Q rise", liberty.clock_to_q_rise, rise, CLOCK_TO_Q_BOUND),
            ("clock-to-Q fall", liberty.clock_to_q_fall, fall, CLOCK_TO_Q_BOUND),
            ("setup, D rising", liberty.setup_rise, setup_rise, SETUP_BOUND),
            ("setup, D falling", liberty.setup_fall, setup_fall, SETUP_BOUND)]
    return [(name, table, simulated, relative(table, simulated), relative(table, simulated) <= bound)
            for name, table, simulated, bound in rows]


# plants on a copy of the liberty text
def scaled(text, group, factor):
    cell = cell_group(text)
    pin, kind, table = {"cell_rise": ("Q", "rising_edge", "cell_rise"),
                        "rise_constraint": ("D", "setup_rising", "rise_constraint")}[group]
    values = timing_group(cell.child("pin", pin), kind).child(table).complex["values"]
    for row in values:
        doubled = ", ".join(f"{factor * float(item):.7g}" for item in row.split(","))
        text = text.replace(f'"{row}"', f'"{doubled}"', 1)
    return text


def swapped(text, first, second):
    marker = "@@swap@@"
    return text.replace(f"{first} (", marker).replace(f"{second} (", f"{first} (").replace(marker, f"{second} (")


class LeastPassingTest(unittest.TestCase):
    def test_edge_found_in_either_order(self):
        self.assertEqual(least_passing([0.0, 0.1, 0.2, 0.3], [False, False, True, True]), 0.2)
        self.assertEqual(least_passing([0.3, 0.2, 0.1, 0.0], [True, True, False, False]), 0.2)

    def test_late_pass_below_a_failure_is_not_taken(self):
        self.assertEqual(least_passing([0.0, 0.1, 0.2, 0.3, 0.4], [False, True, False, True, True]), 0.3)

    def test_window_without_edge_fails(self):
        with self.assertRaises(ValueError):
            least_passing([0.0, 0.1], [True, True])
        with self.assertRaises(ValueError):
            least_passing([0.0, 0.1], [False, False])
        with self.assertRaises(ValueError):
            least_passing([], [])

    def test_trial_just_past_push_fails(self):
        figures = {"level1_1": "1.8", "delay1_1": "1.1001e-10"}
        self.assertFalse(passes(figures, 1, 1, 1e-10, 1.8))
        figures["delay1_1"] = "1.0999e-10"
        self.assertTrue(passes(figures, 1, 1, 1e-10, 1.8))

    def test_wrong_level_or_missing_delay_fails(self):
        self.assertFalse(passes({"level1_1": "0.2", "delay1_1": "1e-10"}, 1, 1, 1e-10, 1.8))
        self.assertFalse(passes({"level0_1": "1.7", "delay0_1": "1e-10"}, 0, 1, 1e-10, 1.8))
        self.assertFalse(passes({"level1_1": "1.8"}, 1, 1, 1e-10, 1.8))
        with self.assertRaises(ValueError):
            passes({"delay1_1": "1e-10"}, 1, 1, 1e-10, 1.8)

    def test_missing_clock_to_q_fails(self):
        with self.assertRaises(ValueError):
            clock_to_q({"cq_rise": "2e-10"})
        with self.assertRaises(ValueError):
            clock_to_q({"cq_rise": "2e-10", "cq_fall": "-1e-11"})


class CompareTest(unittest.TestCase):
    BENCH = (0.31, 0.28, (0.12, 0.21))

    def test_bounds(self):
        inside = Figures(0.31 * 1.039, 0.28 * 0.961, 0.12 * 1.099, 0.21 * 0.901)
        self.assertTrue(all(row[-1] for row in compare(inside, self.BENCH)))
        outside = Figures(0.31 * 1.041, 0.28 * 0.959, 0.12 * 1.101, 0.21 * 0.899)
        self.assertFalse(any(row[-1] for row in compare(outside, self.BENCH)))

    def test_garbled_liberty_fails(self):
        text = LIBERTY.read_text() if LIBERTY.is_file() else None
        if text is None:
            self.fail(f"{LIBERTY} is missing")
        for old, new in (("timing_type : rising_edge", "timing_type : falling_edge"),
                         ("timing_type : setup_rising", "timing_type : hold_rising"),
                         ("cell_fall (", "fall_power (")):
            with self.subTest(new=new):
                self.assertIn(old, text)
                with self.assertRaises(ValueError):
                    liberty_figures(text.replace(old, new, 1))


class BenchTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not LIBERTY.is_file():
            raise RuntimeError(f"{LIBERTY} is missing (run make views)")
        cls.text = LIBERTY.read_text()
        cls.bench = search(smallest_load(cls.text))

    def report(self, rows):
        for name, table, simulated, difference, agrees in rows:
            print(f"  {name:<18} liberty {table:.4f} ns, bench {simulated:.4f} ns, "
                  f"{100 * difference:.1f}%{'' if agrees else ' (outside the bound)'}", flush=True)

    def test_liberty_matches_bench(self):
        print(f"\n{CELL} at {CORNER} against the bench of tests/test_dff_bench.py:")
        rows = compare(liberty_figures(self.text), self.bench)
        self.report(rows)
        self.assertTrue(all(row[-1] for row in rows))

    # plants on a copy, each of which must be caught
    def test_planted_faults_fail(self):
        plants = {"clock-to-Q doubled": scaled(self.text, "cell_rise", 2.0),
                  "setup doubled": scaled(self.text, "rise_constraint", 2.0),
                  "clock-to-Q edges swapped": swapped(self.text, "cell_rise", "cell_fall"),
                  "setup senses swapped": swapped(self.text, "rise_constraint", "fall_constraint")}
        for name, text in plants.items():
            with self.subTest(plant=name):
                self.assertNotEqual(text, self.text)
                rows = compare(liberty_figures(text), self.bench)
                self.assertFalse(all(row[-1] for row in rows), name)


if __name__ == "__main__":
    unittest.main()

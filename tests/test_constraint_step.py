#!/usr/bin/env python3
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table
from ngspice_bench import model_lines, read_figures, run_deck
from test_dff_bench import LIMITS, SLEW_SHARE, cell_group, corner_settings, figure, pwl

ROOT = Path(__file__).resolve().parent.parent

# the trial of the specification: early data at 0.75 of the window, a pass within 10% of the rail at the end,
# one crossing towards the value and none back, and a delay at most 10% past the early trial's
EARLY_SHARE = 0.75
LEVEL_SHARE = 0.1
DELAY_PUSH = 0.10

# the whole transient runs at this longest step, so the capture is resolved wherever it falls
STEP = 2e-3

LEAD = 0.02

# the project's bound on a constraint that ngspice gives again: each offset is judged 2 ps to the safe side
# (earlier data for setup, later data for hold), and the trial at the liberty's offset itself is shown beside it
MARGIN = 2e-3


@dataclass(frozen=True)
class Point:
    cell: str
    corner: str
    kind: str       # setup_rising, hold_rising, setup_falling or hold_falling
    table: str      # rise_constraint or fall_constraint, the data edge at the offset
    clock_slew: float
    data_slew: float

    # the value stored: setup moves the data edge to it, and hold the edge that leaves it
    @property
    def value(self):
        return int((self.table == "rise_constraint") != self.kind.startswith("hold"))


# a flip-flop's hold of a falling D at ss and at tt, at equal slews and with a sharp clock and a slow D, where
# the clock-to-Q moves slowly with the offset; a latch's setup of a rising D at a sharp WE, and of both D edges
# at a sharp D with WE at the grid's slowest slew at each corner
POINTS = [Point("gasc_dff_1", "ss_100C_1v60", "hold_rising", "fall_constraint", 2.5, 2.5),
          Point("gasc_dff_1", "tt_025C_1v80", "hold_rising", "fall_constraint", 1.5, 1.5),
          Point("gasc_dff_1", "ss_100C_1v60", "hold_rising", "fall_constraint", 0.01, 5),
          Point("gasc_cfglat_1", "tt_025C_1v80", "setup_falling", "rise_constraint", 0.01, 1.5),
          Point("gasc_cfglat_1", "tt_025C_1v80", "setup_falling", "rise_constraint", 1.5, 0.01),
          Point("gasc_cfglat_1", "tt_025C_1v80", "setup_falling", "fall_constraint", 1.5, 0.01),
          Point("gasc_cfglat_1", "ss_100C_1v60", "setup_falling", "rise_constraint", 5, 0.01),
          Point("gasc_cfglat_1", "ss_100C_1v60", "setup_falling", "fall_constraint", 5, 0.01)]

# clock, data, stored output and the side inputs at the levels where the readback loads Q (RE high, RI low)
PINS = {"gasc_dff_1": ("CLK", "D", "Q", {}),
        "gasc_cfglat_1": ("WE", "D", "Q", {"RE": 1, "RI": 0})}


def netlist(cell):
    return ROOT / "build" / "extracted" / f"{cell}.spice"


def liberty_path(cell, corner):
    return ROOT / "cells" / cell / f"{cell}__{corner}.lib"


def subckt_ports(text, cell):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ValueError(f"no subcircuit {cell}")


# the constraint at the point, the lightest load and the slowest delay to the output there
@dataclass
class Figures:
    offset: float
    load: float
    settle: float


def liberty_figures(text, point):
    cell = cell_group(text, point.cell)
    clock, data, output, _ = PINS[point.cell]
    found = [group for group in cell.child("pin", data).children("timing")
             if group.attributes.get("related_pin") == clock and group.attributes.get("timing_type") == point.kind]
    if len(found) != 1:
        raise ValueError(f"{point.cell}: {len(found)} {point.kind} groups of {data}, not one")
    offset = Table(found[0].child(point.table), point.table).at(point.clock_slew, point.data_slew)

    arcs = [group for group in cell.child("pin", output).children("timing") if group.attributes.get("related_pin")]
    if not arcs:
        raise ValueError(f"{point.cell}: no timing arcs of {output}")
    load = None
    slowest = 0.0
    for arc in arcs:
        for kind in ("cell_rise", "cell_fall"):
            delays = Table(arc.child(kind), kind)
            load = delays.loads[0]
            slowest = max(slowest, delays.at(point.clock_slew, load))
    return Figures(offset, load, slowest)


# one instance a trial; each first stores the opposite value, a latch holding it closed for a span, then D
# reaches the value setup before the capturing clock edge and leaves it hold after it. A latch's span holds its
# enable's ramp twice, so that early data, a quarter span after the middle of the reopening edge, moves only
# once the enable is fully open: (2 c + 4 d + 2 s) / 4 > c / 2 + d / 2 for ramps c and d
class Bench:
    def __init__(self, point, figures, offsets, limits=LIMITS):
        process, self.vdd, temperature = corner_settings(point.corner, limits)
        vdd = self.vdd
        clock, data, output, sides = PINS[point.cell]
        ports = subckt_ports(netlist(point.cell).read_text(), point.cell)
        clock_ramp = point.clock_slew / SLEW_SHARE
        data_ramp = point.data_slew / SLEW_SHARE
        self.latch = point.kind.endswith("falling")
        span = (2 if self.latch else 1) * clock_ramp + 4 * data_ramp + 2 * figures.settle + 0.05
        far = EARLY_SHARE * span
        first = LEAD + max(clock_ramp, data_ramp) / 2
        self.capture = first + 2 * span
        self.stop = self.capture + span
        self.point = point
        self.offsets = list(offsets)
        value = point.value
        hold = point.kind.startswith("hold")

        lines = [f"{point.cell} {point.kind} {point.table} at {point.corner}, "
                 f"clock slew {point.clock_slew} ns, data slew {point.data_slew} ns",
                 *model_lines(process), f".include {netlist(point.cell).resolve()}", f".temp {temperature:g}", "",
                 f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]
        for side, level in sides.items():
            lines.append(f"v{side.lower()} {side.lower()} 0 {level * vdd:g}")

        if self.latch:
            clock_points = [(first - clock_ramp / 2, vdd), (first + clock_ramp / 2, 0),
                            (first + span - clock_ramp / 2, 0), (first + span + clock_ramp / 2, vdd),
                            (self.capture - clock_ramp / 2, vdd), (self.capture + clock_ramp / 2, 0)]
            lines.append(pwl("vclock", "clock", vdd, clock_points))
        else:
            clock_points = [(first - clock_ramp / 2, 0), (first + clock_ramp / 2, vdd),
                            (first + span - clock_ramp / 2, vdd), (first + span + clock_ramp / 2, 0),
                            (self.capture - clock_ramp / 2, 0), (self.capture + clock_ramp / 2, vdd)]
            lines.append(pwl("vclock", "clock", 0, clock_points))

        self.trials = [(far, far)] + [((far, offset) if hold else (offset, far)) for offset in self.offsets]
        low, high = (0, vdd) if value else (vdd, 0)
        for index, (setup, after) in enumerate(self.trials):
            points = [(self.capture - setup - data_ramp / 2, low), (self.capture - setup + data_ramp / 2, high),
                      (self.capture + after - data_ramp / 2, high), (self.capture + after + data_ramp / 2, low)]
            lines.append(pwl(f"vdata{index}", f"data{index}", low, points))
            nodes = {clock: "clock", data: f"data{index}", output: f"out{index}",
                     "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
            nodes.update({side: side.lower() for side in sides})
            lines.append(f"x{index} " + " ".join(nodes.get(port, f"open{index}_{port.lower()}") for port in ports)
                         + f" {point.cell}")
            lines.append(f"cload{index} out{index} 0 {figures.load:g}p")

        half = vdd / 2
        sense = "rise" if value else "fall"
        lines += ["", ".control", "set num_threads=1", f"tran {STEP:g}n {self.stop + 0.1:g}n 0 {STEP:g}n"]
        for index, (setup, _) in enumerate(self.trials):
            start = self.capture - (setup + data_ramp / 2 if self.latch else clock_ramp / 2)
            lines.append(f"meas tran level{index} find v(out{index}) at={self.stop:g}n")
            lines.append(f"meas tran toward{index} when v(out{index})={half:g} {sense}=1 td={start:g}n")
            lines.append(f"meas tran back{index} when v(out{index})={half:g} cross=2 td={start:g}n")
        lines += [".endc", ".end"]
        self.text = "\n".join(lines) + "\n"
        self.references = [self.capture - setup if self.latch else self.capture for setup, _ in self.trials]

    def run(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "constraint_step.sp"
            deck.write_text(self.text)
            return judge(read_figures(run_deck(deck)), self.point.value, self.vdd, self.references, len(self.offsets))


# whether each trial passes beside the early one, which must store the value
def judge(figures, value, vdd, references, count):
    outcomes = []
    for index in range(count + 1):
        level = figure(figures, f"level{index}")
        if level is None:
            raise ValueError(f"the bench gave no end level of trial {index}")
        toward = figure(figures, f"toward{index}")
        right = abs(level - (vdd if value else 0.0)) < LEVEL_SHARE * vdd
        once = toward is not None and figure(figures, f"back{index}") is None
        outcomes.append((right, once, None if toward is None else toward * 1e9 - references[index]))
    right, once, early = outcomes[0]
    if not (right and once) or early is None:
        raise ValueError("the cell does not store the value with early data")
    return [passes(outcome, early) for outcome in outcomes[1:]], early, [outcome[2] for outcome in outcomes[1:]]


def passes(outcome, early):
    right, once, delay = outcome
    return right and once and delay is not None and delay <= early + DELAY_PUSH * abs(early)


@dataclass
class Row:
    point: Point
    liberty: float
    passed: bool
    early: float
    delay: float
    bare: bool = False
    plant: float = None
    planted_passed: bool = False

    def text(self):
        point = self.point
        delay = "no delay" if self.delay is None else f"delay {1000 * self.delay:.1f} ps"
        return (f"  {point.cell} {point.kind} {point.table}, {point.corner}, clock "
                f"slew {point.clock_slew} ns, data slew {point.data_slew} ns: liberty {1000 * self.liberty:.1f} ps, "
                f"{'passes' if self.passed else 'fails'} {1000 * MARGIN:g} ps later ({delay}, early data "
                f"{1000 * self.early:.1f} ps), {'passes' if self.bare else 'fails'} at the offset itself")


# a factor of 2 to the unsafe side: a positive constraint halved, a negative one doubled
def toward_unsafe(value):
    return value / 2 if value > 0 else 2 * value


# a copy of the liberty text with every value of the point's table moved so
def planted(text, point):
    clock, data, _, _ = PINS[point.cell]
    cell = cell_group(text, point.cell)
    found = [group for group in cell.child("pin", data).children("timing")
             if group.attributes.get("related_pin") == clock and group.attributes.get("timing_type") == point.kind]
    if len(found) != 1:
        raise ValueError(f"{point.cell}: {len(found)} {point.kind} groups of {data}, not one")
    for row in found[0].child(point.table).complex["values"]:
        moved = ", ".join(f"{toward_unsafe(float(item)):.7g}" for item in row.split(","))
        text = text.replace(f'"{row}"', f'"{moved}"', 1)
    return text


def run_point(point):
    path = liberty_path(point.cell, point.corner)
    if not path.is_file():
        raise RuntimeError(f"{path} is missing (run make views)")
    text = path.read_text()
    figures = liberty_figures(text, point)
    plant = liberty_figures(planted(text, point), point).offset
    results, early, delays = Bench(point, figures, [figures.offset + MARGIN, figures.offset, plant]).run()
    return Row(point, figures.offset, results[0], early, delays[0], results[1], plant, results[2])


class JudgeTest(unittest.TestCase):
    def test_push_just_past_fails(self):
        self.assertTrue(passes((True, True, 1.1), 1.0))
        self.assertFalse(passes((True, True, 1.1001), 1.0))
        self.assertTrue(passes((True, True, -0.9), -1.0))
        self.assertFalse(passes((True, True, -0.8999), -1.0))

    def test_wrong_level_glitch_or_no_crossing_fails(self):
        self.assertFalse(passes((False, True, 1.0), 1.0))
        self.assertFalse(passes((True, False, 1.0), 1.0))
        self.assertFalse(passes((True, True, None), 1.0))

    def test_judge_reads_both_values(self):
        figures = {"level0": "1.8", "toward0": "2e-9", "level1": "1.79", "toward1": "2.09e-9",
                   "level2": "0.1", "toward2": "2.0e-9"}
        results, early, _ = judge(figures, 1, 1.8, [1.0, 1.0, 1.0], 2)
        self.assertEqual(results, [True, False])
        self.assertAlmostEqual(early, 1.0)
        figures = {"level0": "0.0", "toward0": "2e-9", "level1": "0.01", "toward1": "2.2e-9", "back1": "3e-9"}
        self.assertEqual(judge(figures, 0, 1.8, [1.0, 1.0], 1)[0], [False])

    def test_missing_level_or_failed_early_trial_fails(self):
        with self.assertRaises(ValueError):
            judge({"toward0": "2e-9"}, 1, 1.8, [1.0], 0)
        with self.assertRaises(ValueError):
            judge({"level0": "0.5", "toward0": "2e-9"}, 1, 1.8, [1.0], 0)

    def test_value_of_each_table(self):
        self.assertEqual(Point("c", "tt", "hold_rising", "fall_constraint", 1, 1).value, 1)
        self.assertEqual(Point("c", "tt", "hold_rising", "rise_constraint", 1, 1).value, 0)
        self.assertEqual(Point("c", "tt", "setup_falling", "rise_constraint", 1, 1).value, 1)
        self.assertEqual(Point("c", "tt", "setup_falling", "fall_constraint", 1, 1).value, 0)

    def test_plant_moves_each_sign_to_the_unsafe_side(self):
        self.assertAlmostEqual(toward_unsafe(0.2), 0.1)
        self.assertAlmostEqual(toward_unsafe(-0.2), -0.4)
        point = POINTS[0]
        path = liberty_path(point.cell, point.corner)
        if not path.is_file():
            self.fail(f"{path} is missing")
        text = path.read_text()
        copy = planted(text, point)
        self.assertNotEqual(copy, text)
        self.assertLess(liberty_figures(copy, point).offset, liberty_figures(text, point).offset)

    def test_garbled_liberty_fails(self):
        point = POINTS[0]
        path = liberty_path(point.cell, point.corner)
        if not path.is_file():
            self.fail(f"{path} is missing")
        text = path.read_text()
        for old, new in (("timing_type : hold_rising", "timing_type : hold_falling"),
                         ("fall_constraint (", "fall_power (")):
            with self.subTest(new=new):
                self.assertIn(old, text)
                with self.assertRaises(ValueError):
                    liberty_figures(text.replace(old, new), point)


class ConstraintStepTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        with ThreadPoolExecutor(len(POINTS)) as pool:
            cls.rows = list(pool.map(run_point, POINTS))

    def test_liberty_offsets_pass_at_a_fine_step(self):
        print(f"\nconstraints {1000 * MARGIN:g} ps past their liberty offsets, with a longest step of "
              f"{1000 * STEP:g} ps (tests/test_constraint_step.py):")
        for row in self.rows:
            print(row.text(), flush=True)
        self.assertTrue(all(row.passed for row in self.rows))

    # the offset of a copy of the liberty planted a factor of 2 to the unsafe side must fail at every row
    def test_factor_of_two_planted_fails(self):
        for row in self.rows:
            with self.subTest(cell=row.point.cell, corner=row.point.corner):
                print(f"  planted {row.point.cell} {row.point.corner}: {1000 * row.plant:.1f} ps "
                      f"{'passes' if row.planted_passed else 'fails'}", flush=True)
                self.assertFalse(row.planted_passed)


if __name__ == "__main__":
    unittest.main()

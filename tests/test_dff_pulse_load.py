#!/usr/bin/env python3
import math
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, number, numbers
from ngspice_bench import model_lines, read_figures, run_deck
from test_dff_bench import CELL, LIMITS, NETLIST, SLEW_SHARE, cell_group, corner_settings, pwl, ramp, timing_group

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
LOAD_SHARES = (1.0, 0.5)

# the first trials are at half the liberty's width and at the width itself, and then at its doubles up to the
# settle time where the width does not store; bisection rounds then narrow the gap below the least passing width
BISECTIONS = 4

# settle: twice the slowest clock-to-Q at the load, and half a nanosecond more
SETTLE_DELAYS = 2.0
SETTLE_EXTRA = 0.5
STEP = 5e-3


def liberty_path(corner):
    return ROOT / "cells" / CELL / f"{CELL}__{corner}.lib"


# the figures of the liberty that the bench needs, in ns and pF
@dataclass
class Figures:
    slew: float
    width: float
    max_load: float
    slowest: dict


def pulse_group(cell):
    found = [group for group in cell.child("pin", "CLK").children("timing")
             if group.attributes.get("timing_type") == "min_pulse_width"
             and group.attributes.get("related_pin") == "CLK"]
    if len(found) != 1:
        raise ValueError(f"pin CLK: {len(found)} min_pulse_width groups, not one")
    return found[0]


# the high pulse's width at the first slew of its table, and the slowest clock-to-Q at that slew for each load
def liberty_figures(text, loads_of):
    cell = cell_group(text)
    table = pulse_group(cell).child("rise_constraint")
    slews = numbers(table.complex.get("index_1", [""])[0], "min_pulse_width index_1")
    widths = numbers(table.complex.get("values", [""])[0], "min_pulse_width values")
    if not slews or len(slews) != len(widths) or any(value <= 0 for value in widths):
        raise ValueError("min_pulse_width of CLK: garbled table")
    pin = cell.child("pin", "Q")
    if "max_capacitance" not in pin.attributes:
        raise ValueError("pin Q has no max_capacitance")
    max_load = number(pin.attributes["max_capacitance"], "max_capacitance of Q")
    if max_load <= 0:
        raise ValueError(f"max_capacitance of Q is {max_load}")
    clocked = timing_group(pin, "rising_edge")
    slowest = {}
    for load in loads_of(max_load):
        slowest[load] = max(Table(clocked.child(kind), kind).at(slews[0], load) for kind in ("cell_rise", "cell_fall"))
    return Figures(slews[0], widths[0], max_load, slowest)


def settle_time(figures):
    return SETTLE_DELAYS * max(figures.slowest.values()) + SETTLE_EXTRA


def bench_loads(max_load):
    return [share * max_load for share in LOAD_SHARES]


def wider_widths(width, most):
    if not 0 < width < most:
        raise ValueError(f"no widths from {width} to {most} ns")
    widths = []
    while width * 2 < most:
        width *= 2
        widths.append(round(width, 6))
    return widths + [round(most, 6)]


# one flip-flop a trial: a pulse of width store stores the opposite value, D moves, and the pulse of the trial
# follows
class Bench:
    def __init__(self, corner, figures, widths, store, netlist=NETLIST, limits=LIMITS):
        process, self.vdd, temperature = corner_settings(corner, limits)
        self.widths = widths
        settle = settle_time(figures)
        vdd = self.vdd
        ramp_time = figures.slew / SLEW_SHARE
        widest = max(max(items) for items in widths.values())
        first = 0.5
        self.before = first + store + 0.25 * settle
        self.capture = first + store + 0.75 * settle
        self.stop = self.capture + widest + settle

        lines = [f"{CELL} high pulse of CLK against the load on Q at {corner}, one flip-flop a trial",
                 *model_lines(process), f".include {Path(netlist).resolve()}", f".temp {temperature:g}", "",
                 f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0"]
        self.names = {}
        for (load, value), items in sorted(widths.items()):
            for index, width in enumerate(items):
                name = f"{len(self.names)}"
                self.names[(load, value, width)] = name
                start, end = (0, vdd) if value else (vdd, 0)
                clock = (ramp(0, vdd, first, ramp_time) + ramp(vdd, 0, first + store, ramp_time)
                         + ramp(0, vdd, self.capture, ramp_time) + ramp(vdd, 0, self.capture + width, ramp_time))
                lines.append(pwl(f"vc{name}", f"c{name}", 0, clock))
                lines.append(pwl(f"vd{name}", f"d{name}", start, ramp(start, end, self.before, ramp_time)))
                lines.append(f"x{name} c{name} d{name} q{name} vgnd vgnd vpwr vpwr {CELL}")
                lines.append(f"cl{name} q{name} 0 {load:.6g}p")

        lines += ["", ".control", "set num_threads=1", f"tran {STEP:g}n {self.stop + 0.1:g}n 0 {STEP:g}n"]
        for name in self.names.values():
            lines.append(f"meas tran old{name} find v(q{name}) at={self.capture - ramp_time:g}n")
            lines.append(f"meas tran new{name} find v(q{name}) at={self.stop:g}n")
        lines += [".endc", ".end"]
        self.text = "\n".join(lines) + "\n"

    def run(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "dff_pulse_load.sp"
            deck.write_text(self.text)
            return self.stored(read_figures(run_deck(deck)))

    # whether each trial stored its value, refused where the long pulse before it did not store the opposite one
    def stored(self, figures):
        result = {}
        for (load, value, width), name in self.names.items():
            levels = []
            for kind in ("old", "new"):
                try:
                    level = float(figures[f"{kind}{name}"])
                except (KeyError, ValueError):
                    raise ValueError(f"the bench gave no {kind} level of trial {name}") from None
                if not math.isfinite(level):
                    raise ValueError(f"the {kind} level of trial {name} is {level}")
                levels.append(level)
            old, new = levels
            if abs(old - (0.0 if value else self.vdd)) >= 0.1 * self.vdd:
                raise ValueError(f"trial {name}: the long pulse did not store {1 - value} at {load:.4g} pF")
            result[(load, value, width)] = abs(new - (self.vdd if value else 0.0)) < 0.1 * self.vdd
        return result


# the least width from which every wider trial stores both values, or None if the widest does not
def least_storing(widths, stores_one, stores_zero):
    if not widths or len(widths) != len(stores_one) or len(widths) != len(stores_zero):
        raise ValueError("no trials to judge")
    order = sorted(zip(widths, stores_one, stores_zero))
    least = None
    for width, one, zero in reversed(order):
        if not (one and zero):
            break
        least = width
    return least


def last_failing(widths, least):
    below = [width for width in widths if width < least]
    return max(below) if below else None


def search(corner, liberty_text):
    figures = liberty_figures(liberty_text, bench_loads)
    loads = list(figures.slowest)
    found = {}

    def run(widths, store):
        found.update(Bench(corner, figures, {(load, value): items for load, items in widths.items()
                                             for value in (1, 0)}, store).run())

    def least(load):
        widths = sorted({width for (at, _, width) in found if at == load})
        return widths, least_storing(widths, [found[(load, 1, w)] for w in widths],
                                     [found[(load, 0, w)] for w in widths])

    settle = settle_time(figures)
    run({load: [round(figures.width / 2, 6), figures.width] for load in loads}, settle)
    wider = {load: wider_widths(figures.width, settle) for load in loads if least(load)[1] is None}
    if wider:
        run(wider, settle)

    for _ in range(BISECTIONS):
        middles = {}
        store = 0.0
        for load in loads:
            widths, passing = least(load)
            if passing is None:
                raise ValueError(f"{corner}: a pulse of {widths[-1]} ns does not store both values at {load:.4g} pF")
            failing = last_failing(widths, passing)
            store = max(store, passing)
            if failing is not None:
                middles[load] = [round((failing + passing) / 2, 6)]
        if middles:
            run(middles, store)

    rows = []
    for load in loads:
        widths, passing = least(load)
        rows.append(Row(corner, load, load / figures.max_load, figures.slew, figures.width, passing,
                        last_failing(widths, passing) if passing is not None else None))
    return rows


@dataclass
class Row:
    corner: str
    load: float
    share: float
    slew: float
    liberty: float
    least: float
    failing: float = None

    @property
    def holds(self):
        return self.least is not None and self.least <= self.liberty

    def text(self):
        below = f"{self.failing:.4f} ns does not" if self.failing is not None else "no narrower pulse was tried"
        return (f"  {self.corner}, Q load {1000 * self.load:.1f} fF ({self.share:.0%} of max_capacitance), CLK slew "
                f"{self.slew:g} ns: least high pulse storing both values {self.least:.4f} ns ({below}), liberty "
                f"min_pulse_width {self.liberty:.4f} ns{'' if self.holds else ' (the liberty allows a pulse that fails)'}")


class WidthsTest(unittest.TestCase):
    def test_least_in_either_order(self):
        widths = [0.1, 0.2, 0.3, 0.4]
        self.assertEqual(least_storing(widths, [False, True, True, True], [False, False, True, True]), 0.3)
        self.assertEqual(least_storing(widths[::-1], [True, True, True, False], [True, True, False, False]), 0.3)

    def test_pass_below_a_failure_is_not_taken(self):
        self.assertEqual(least_storing([0.1, 0.2, 0.3], [True, False, True], [True, True, True]), 0.3)

    def test_widest_failing_gives_none(self):
        self.assertIsNone(least_storing([0.1, 0.2], [True, True], [True, False]))

    def test_no_trials_fail(self):
        with self.assertRaises(ValueError):
            least_storing([], [], [])
        with self.assertRaises(ValueError):
            least_storing([0.1], [True, True], [True])

    def test_row_just_past_liberty_fails(self):
        self.assertTrue(Row("tt", 0.1, 1.0, 0.01, 0.128, 0.128).holds)
        self.assertFalse(Row("tt", 0.1, 1.0, 0.01, 0.128, 0.1281).holds)
        self.assertFalse(Row("tt", 0.1, 1.0, 0.01, 0.128, None).holds)

    def test_widths(self):
        self.assertEqual(wider_widths(0.1, 0.5), [0.2, 0.4, 0.5])
        self.assertEqual(wider_widths(0.1, 0.4), [0.2, 0.4])
        self.assertEqual(last_failing([0.1, 0.2, 0.3], 0.3), 0.2)
        self.assertIsNone(last_failing([0.1, 0.2], 0.1))
        with self.assertRaises(ValueError):
            wider_widths(1.0, 0.5)


class LibertyTest(unittest.TestCase):
    def text(self):
        path = liberty_path(CORNERS[0])
        if not path.is_file():
            self.fail(f"{path} is missing")
        return path.read_text()

    def test_figures_read(self):
        figures = liberty_figures(self.text(), bench_loads)
        self.assertGreater(figures.width, 0)
        self.assertEqual(len(figures.slowest), len(LOAD_SHARES))

    def test_garbled_liberty_fails(self):
        text = self.text()
        for old, new in (("timing_type : min_pulse_width", "timing_type : minimum_period"),
                         ("max_capacitance :", "max_fanout :"),
                         ("rise_constraint (\"constraint_3\")", "rise_power (\"constraint_3\")")):
            with self.subTest(new=new):
                self.assertIn(old, text)
                with self.assertRaises(ValueError):
                    liberty_figures(text.replace(old, new), bench_loads)


class PulseLoadTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        texts = {}
        for corner in CORNERS:
            if not liberty_path(corner).is_file():
                raise RuntimeError(f"{liberty_path(corner)} is missing (run make views)")
            texts[corner] = liberty_path(corner).read_text()
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            cls.rows = [row for rows in pool.map(lambda corner: search(corner, texts[corner]), CORNERS)
                        for row in rows]

    def test_liberty_width_stores_at_load(self):
        print(f"\n{CELL}, high pulse of CLK against the load on Q (tests/test_dff_pulse_load.py):")
        for row in self.rows:
            print(row.text(), flush=True)
        self.assertTrue(all(row.holds for row in self.rows))

    # a liberty width halved on a copy must fail at one row at least
    def test_halved_width_fails(self):
        halved = [Row(row.corner, row.load, row.share, row.slew, row.liberty / 2, row.least, row.failing)
                  for row in self.rows]
        self.assertFalse(all(row.holds for row in halved))


if __name__ == "__main__":
    unittest.main()

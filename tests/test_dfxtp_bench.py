#!/usr/bin/env python3
import math
import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, numbers, parse_liberty
from ngspice_bench import read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"
LIBERTY = ROOT / "build" / "kit" / "kit__tt_025C_1v80.lib"
CELL = "sky130_fd_sc_hd__dfxtp_1"
VDD = 1.8

# grid points: clock-to-Q at the middle of the delay grid, setup and the high pulse at the fastest slews
MIDDLE = 3
DELAY_SLEW = 0.1224745e-9
DELAY_LOAD = 9.0016e-15
FAST_SLEW = 0.01e-9
CONSTRAINT_LOAD = 0.5e-15

# a straight ramp whose 20% to 80% time is the slew
RAMP_SHARE = 0.6

# The two simulations share the models and the netlist, and their clock-to-Q delays agreed within 0.1%; rise and
# fall differ by 3.5% at this point, so 1.5% catches a swapped edge as well as a factor of 2.
DELAY_BOUND = 0.015

# A setup or pulse width must pass 5 ps above its value and fail 5 ps below it. The values lie 72 ps and more
# from zero and rise and fall differ by 40 ps or more, so a factor of 2 or a swapped sense moves a value out of
# that window.
MARGIN = 5e-12

# a trial passes when the output holds the value at the end and its delay is at most 10% past the early one
PUSH = 0.10


def library_cell(text, cell=CELL):
    root = parse_liberty(text)
    for library in root.children("library"):
        for group in library.children("cell"):
            if group.arguments == [cell]:
                return group
    raise ValueError(f"no cell {cell} in the library")


def timing(pin, related, kind):
    found = [group for group in pin.children("timing")
             if group.attributes.get("related_pin") == related and group.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {kind} timing groups of pin {' '.join(pin.arguments)}, not one")
    return found[0]


def single_values(group, where):
    values = group.complex.get("values")
    if not values or len(values) != 1:
        raise ValueError(f"{where}: no single row of values")
    return numbers(values[0], where)


# the figures that the Liberty file claims, in seconds
def claims(text):
    cell = library_cell(text)
    clocked = timing(cell.child("pin", "Q"), "CLK", "rising_edge")
    found = {}
    for name in ("cell_rise", "cell_fall"):
        table = Table(clocked.child(name), f"Q {name}")
        if not math.isclose(table.slews[MIDDLE] * 1e-9, DELAY_SLEW, rel_tol=1e-4) or \
                not math.isclose(table.loads[MIDDLE] * 1e-12, DELAY_LOAD, rel_tol=1e-4):
            raise ValueError(f"Q {name}: the middle point is not {DELAY_SLEW} s and {DELAY_LOAD} F")
        found[name] = table.values[MIDDLE][MIDDLE] * 1e-9
    setup = timing(cell.child("pin", "D"), "CLK", "setup_rising")
    for name in ("rise_constraint", "fall_constraint"):
        group = setup.child(name)
        index = numbers(group.complex["index_1"][0], name) + numbers(group.complex["index_2"][0], name)
        if not math.isclose(index[0] * 1e-9, FAST_SLEW) or not math.isclose(index[3] * 1e-9, FAST_SLEW):
            raise ValueError(f"setup {name}: the first point is not {FAST_SLEW} s")
        found["setup_" + name.split("_")[0]] = numbers(group.complex["values"][0], name)[0] * 1e-9
    pulse = timing(cell.child("pin", "CLK"), "CLK", "min_pulse_width")
    for name, key in (("rise_constraint", "pulse_high"), ("fall_constraint", "pulse_low")):
        group = pulse.child(name)
        if not math.isclose(numbers(group.complex["index_1"][0], name)[0] * 1e-9, FAST_SLEW):
            raise ValueError(f"pulse {name}: the first point is not {FAST_SLEW} s")
        found[key] = single_values(group, name)[0] * 1e-9
    return found


class Deck:
    def __init__(self):
        self.lines = []
        self.measures = []
        self.count = 0

    # one copy of the cell with its own sources; edges are (time of 50%, level, slew)
    def copy(self, clock, data, load, start_data=0):
        n = self.count
        self.count += 1
        for pin, edges, start in (("clk", clock, 0), ("d", data, start_data)):
            points = [(0.0, start)]
            level = start
            for middle, to, slew in edges:
                ramp = slew / RAMP_SHARE
                points += [(middle - ramp / 2, level), (middle + ramp / 2, to)]
                level = to
            text = " ".join(f"{t:.6e} {v * VDD:g}" for t, v in points)
            self.lines.append(f"v{pin}{n} {pin}{n} 0 pwl({text})")
        self.lines.append(f"x{n} clk{n} d{n} vgnd vgnd vpwr vpwr q{n} {CELL}")
        self.lines.append(f"c{n} q{n} 0 {load:g}")
        return n

    def text(self, stop):
        return "\n".join([
            f"{CELL} trials of clock-to-Q, setup and pulse width at tt_025C_1v80",
            ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt",
            f".include {NETLIST}",
            ".temp 25",
            f"vpwr vpwr 0 {VDD}",
            "vgnd vgnd 0 0",
            *self.lines,
            ".control",
            "set num_threads=1",
            f"tran 1p {stop:g} 0 10p",
            *self.measures,
            ".endc",
            ".end",
            ""])


# one trial: the cell first stores the opposite value, then the clock edge at capture should store value
class Trial:
    def __init__(self, deck, value, capture, end, clock, data, load):
        self.value = value
        self.capture = capture
        self.end = end
        self.copy = deck.copy(clock, data, load, start_data=1 - value)
        n = self.copy
        way = "rise" if value else "fall"
        deck.measures.append(f"meas tran level{n} find v(q{n}) at={end:.6e}")
        deck.measures.append(f"meas tran cross{n} when v(q{n})={VDD / 2} {way}=1 td={capture - 0.1e-9:.6e}")

    def outcome(self, figures, log):
        n = self.copy
        if f"level{n}" not in figures:
            raise ValueError(f"ngspice printed no level{n}")
        level = float(figures[f"level{n}"])
        if f"cross{n}" in figures:
            delay = float(figures[f"cross{n}"]) - self.capture
        elif any(f"cross{n} " in line and "failed" in line for line in log.splitlines()):
            delay = math.nan
        else:
            raise ValueError(f"ngspice printed no cross{n}")
        stored = abs(level - self.value * VDD) < 0.1 * VDD
        return stored, delay


def passes(outcome, early):
    stored, delay = outcome
    early_stored, early_delay = early
    if not early_stored or math.isnan(early_delay):
        raise ValueError("the cell does not store the value even with early data")
    return stored and not math.isnan(delay) and delay <= early_delay + PUSH * abs(early_delay)


class Bench:
    CAPTURE = 2.2e-9
    END = 4.2e-9

    def __init__(self):
        self.deck = Deck()
        self.checks = []

    def clock_to_q(self):
        # Q falls to 0, rises at the second rising edge and falls at the third
        clock = [(0.3e-9, 1, DELAY_SLEW), (1.3e-9, 0, DELAY_SLEW), (2.3e-9, 1, DELAY_SLEW), (3.3e-9, 0, DELAY_SLEW),
                 (4.3e-9, 1, DELAY_SLEW)]
        data = [(1.8e-9, 1, FAST_SLEW), (3.8e-9, 0, FAST_SLEW)]
        n = self.deck.copy(clock, data, DELAY_LOAD)
        half = VDD / 2
        for name, way, start in (("q_rise", "rise", 2.0e-9), ("q_fall", "fall", 4.0e-9)):
            self.deck.measures.append(f"meas tran {name} trig v(clk{n}) val={half} rise=1 td={start:g} "
                                      f"targ v(q{n}) val={half} {way}=1 td={start:g}")

    # data reaches value setup before the capturing edge
    def setup_trial(self, value, setup):
        clock = [(0.2e-9, 1, FAST_SLEW), (1.2e-9, 0, FAST_SLEW), (self.CAPTURE, 1, FAST_SLEW)]
        data = [(self.CAPTURE - setup, value, FAST_SLEW)]
        return Trial(self.deck, value, self.CAPTURE, self.END, clock, data, CONSTRAINT_LOAD)

    # the clock is high for width at the capturing edge, with the data long settled
    def pulse_trial(self, value, width):
        clock = [(0.2e-9, 1, FAST_SLEW), (1.2e-9, 0, FAST_SLEW), (self.CAPTURE, 1, FAST_SLEW),
                 (self.CAPTURE + width, 0, FAST_SLEW)]
        data = [(1.7e-9, value, FAST_SLEW)]
        return Trial(self.deck, value, self.CAPTURE, self.END, clock, data, CONSTRAINT_LOAD)

    # a claimed setup (value 1 for rise_constraint) or high pulse width, tried just above and just below
    def claim(self, name, kind, claimed):
        values = (1,) if kind == "setup_rise" else (0,) if kind == "setup_fall" else (0, 1)
        trials = []
        for value in values:
            make = self.setup_trial if kind.startswith("setup") else self.pulse_trial
            early = make(value, 0.8e-9)
            trials.append((early, make(value, claimed + MARGIN), make(value, claimed - MARGIN)))
        self.checks.append((name, kind, claimed, trials))

    def run(self):
        log = run_deck_text(self.deck.text(5.5e-9))
        return read_figures(log), log


def run_deck_text(text):
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "dfxtp_1_trials.sp"
        deck.write_text(text)
        return run_deck(deck, needs=[(NETLIST, "make kit-models")])


# failures of each claim against the simulation: a delay off by more than the bound, a constraint that fails
# above its value or passes below it
def judge(bench, figures, log, delays):
    faults = []
    for name, simulated in (("cell_rise", "q_rise"), ("cell_fall", "q_fall")):
        if simulated not in figures:
            raise ValueError(f"ngspice printed no {simulated}")
        value = float(figures[simulated])
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{simulated} = {figures[simulated]} is no delay")
        difference = abs(delays[name] - value) / value
        if difference > DELAY_BOUND:
            faults.append(f"{name} {delays[name] * 1e12:.1f} ps against {value * 1e12:.1f} ps simulated")
    for name, kind, claimed, trials in bench.checks:
        above = all(passes(high.outcome(figures, log), early.outcome(figures, log)) for early, high, _ in trials)
        below = all(passes(low.outcome(figures, log), early.outcome(figures, log)) for early, _, low in trials)
        if not above:
            faults.append(f"{name} {claimed * 1e12:.1f} ps fails 5 ps above its value")
        if below:
            faults.append(f"{name} {claimed * 1e12:.1f} ps passes 5 ps below its value")
    return faults


class DfxtpBench(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not LIBERTY.is_file():
            raise RuntimeError(f"{LIBERTY} is missing; make kit-models writes it")
        cls.claimed = claims(LIBERTY.read_text())
        bench = Bench()
        bench.clock_to_q()
        c = cls.claimed
        bench.claim("setup rise", "setup_rise", c["setup_rise"])
        bench.claim("setup fall", "setup_fall", c["setup_fall"])
        bench.claim("high pulse", "pulse_high", c["pulse_high"])
        # planted in a copy of the claims: a factor of 2, and the other sense's value
        bench.claim("setup rise times 2", "setup_rise", 2 * c["setup_rise"])
        bench.claim("setup rise given the fall value", "setup_rise", c["setup_fall"])
        bench.claim("high pulse times 2", "pulse_high", 2 * c["pulse_high"])
        bench.claim("high pulse given the low value", "pulse_high", c["pulse_low"])
        cls.bench = bench
        cls.figures, cls.log = bench.run()
        cls.real = ("setup rise", "setup fall", "high pulse")

    def faults(self, delays, names):
        bench = Bench()
        bench.checks = [check for check in self.bench.checks if check[0] in names]
        return judge(bench, self.figures, self.log, delays)

    def test_liberty_against_the_bench(self):
        faults = self.faults(self.claimed, self.real)
        for name in ("q_rise", "q_fall"):
            print(f"{name}: {float(self.figures[name]) * 1e12:.2f} ps simulated")
        print("claimed: " + ", ".join(f"{key} {value * 1e12:.2f} ps" for key, value in sorted(self.claimed.items())))
        self.assertEqual(faults, [])

    def test_factor_of_two_in_clock_to_q_fails(self):
        planted = dict(self.claimed, cell_rise=2 * self.claimed["cell_rise"])
        self.assertTrue(self.faults(planted, ()))

    def test_swapped_edge_of_clock_to_q_fails(self):
        planted = dict(self.claimed, cell_rise=self.claimed["cell_fall"], cell_fall=self.claimed["cell_rise"])
        self.assertTrue(self.faults(planted, ()))

    def test_factor_of_two_in_setup_fails(self):
        self.assertTrue(self.faults(self.claimed, ("setup rise times 2",)))

    def test_swapped_sense_of_setup_fails(self):
        self.assertTrue(self.faults(self.claimed, ("setup rise given the fall value",)))

    def test_factor_of_two_in_pulse_width_fails(self):
        self.assertTrue(self.faults(self.claimed, ("high pulse times 2",)))

    def test_swapped_sense_of_pulse_width_fails(self):
        self.assertTrue(self.faults(self.claimed, ("high pulse given the low value",)))


class Claims(unittest.TestCase):
    def test_missing_setup_fails(self):
        text = LIBERTY.read_text() if LIBERTY.is_file() else ""
        if not text:
            self.fail(f"{LIBERTY} is missing")
        broken = text.replace("setup_rising", "setup_falling")
        with self.assertRaises(ValueError):
            claims(broken)

    def test_garbled_value_fails(self):
        deck = Deck()
        trial = Trial(deck, 1, 1e-9, 2e-9, [], [], 1e-15)
        with self.assertRaises(ValueError):
            trial.outcome({}, "")
        with self.assertRaises(ValueError):
            passes((True, 1e-10), (True, math.nan))


if __name__ == "__main__":
    unittest.main()

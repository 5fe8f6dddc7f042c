#!/usr/bin/env python3
import itertools
import math
import os
import re
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import parse_liberty
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck
from test_block_sta import (DESIGN, INPUT_SLEW, LOAD_CELL, LOAD_PIN, NETLIST, SMALL_NETLIST, SMALL_REPORT, Netlist,
                            PATH_GROUPS, combined_library, edge, library_file, mark, read_library, read_report, run_sta,
                            small_library)

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gasc.limits.toml"
PENDING = ROOT / "signoff" / "pending"
MISS_KEY = "brief:block:worst-path-delay"
EXTRACTED = ROOT / "build" / "extracted"
CORNER = "tt_025C_1v80"
SUPPLIES = {"VGND": "vgnd", "VNB": "vgnd", "VPWR": "vpwr", "VPB": "vpwr"}

# the library's slews run from 20% to 80% of the swing
SLEW_SHARE = 0.6
RAMP_START_NS = 0.1
TIME_STEP = 1e-12

# Eight stages of interpolated tables, lumped off-path loads and edges that are not the tables' straight ramps
# fit in 10%, and a doubled library lies 100% above the simulation.
BOUND = 0.10


def corner_settings(corner, limits=LIMITS):
    with open(limits, "rb") as stream:
        corners = tomllib.load(stream).get("corner", [])
    found = [entry for entry in corners if entry.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{limits} has {len(found)} corners named {corner}, not one")
    entry = found[0]
    for key in ("process", "vdd", "temp"):
        if key not in entry:
            raise ValueError(f"corner {corner} has no {key}")
    return entry["process"], float(entry["vdd"]), float(entry["temp"])


# liberty functions
FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|([!&|()]))")


def function_value(text, levels):
    words = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = FUNCTION_TOKEN.match(text, position)
        if match is None:
            raise ValueError(f"function {text!r} not read at {text[position:]!r}")
        name, symbol = match.groups()
        if name is not None:
            if name not in levels:
                raise ValueError(f"function {text!r} names {name}, which has no level")
            words.append(str(bool(levels[name])))
        else:
            words.append({"!": " not ", "&": " and ", "|": " or "}.get(symbol, symbol))
        position = match.end()
    try:
        return bool(eval("".join(words), {"__builtins__": {}}))
    except SyntaxError:
        raise ValueError(f"function {text!r} not read") from None


def read_functions(text, where):
    functions = {}
    root = parse_liberty(text)
    groups = root.children("cell") + [cell for library in root.children("library") for cell in library.children("cell")]
    for cell in groups:
        for pin in cell.children("pin"):
            if pin.attributes.get("direction") == "output":
                if "function" not in pin.attributes:
                    raise ValueError(f"{where}: cell {cell.arguments[0]} pin {pin.arguments[0]} has no function")
                inputs = [other.arguments[0] for other in cell.children("pin")
                          if other.attributes.get("direction") == "input"]
                functions[(cell.arguments[0], pin.arguments[0])] = (pin.attributes["function"], inputs)
    return functions


# side levels that make the input's edge the output's edge. A side pin that may take either level holds the
# level that the input leaves, which keeps the other path of the cell against the edge.
def side_levels(function, inputs, input_pin, input_rises, output_rises):
    sides = [pin for pin in inputs if pin != input_pin]
    found = []
    for levels in itertools.product((False, True), repeat=len(sides)):
        state = dict(zip(sides, levels))
        before = function_value(function, {**state, input_pin: not input_rises})
        after = function_value(function, {**state, input_pin: input_rises})
        if (before, after) == (not output_rises, output_rises):
            found.append(state)
    if not found:
        raise ValueError(f"no side levels take {input_pin} {edge(input_rises)} to an output {edge(output_rises)} "
                         f"in {function}")
    free = {pin for pin in sides if len({state[pin] for state in found}) == 2}
    chosen = next(state for state in found if all(state[pin] == (not input_rises) for pin in free))
    return chosen, free


def subckt_ports(text, cell, where):
    found = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(".subckt") and len(line.split()) > 1 and line.split()[1] == cell]
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} subcircuits {cell}, not one")
    return found[0]


# the deck
class PathDeck:
    def __init__(self, path, netlist, cells, functions, corner, extracted=EXTRACTED, limits=LIMITS):
        self.path = path
        self.corner = corner
        process, self.vdd, temperature = corner_settings(corner, limits)
        self.loads = []
        nodes = {path.startpoint: "n0"}
        previous = path.startpoint
        for number, stage in enumerate(path.stages, 1):
            cell_name, pins = netlist.instance(stage.instance)
            if cell_name != stage.cell:
                raise ValueError(f"{stage.instance} is a {cell_name} in the netlist and a {stage.cell} in the report")
            if pins.get(stage.input_pin) != previous:
                raise ValueError(f"{stage.instance}/{stage.input_pin} is not on the net {previous} of the path")
            if stage.output_pin not in pins:
                raise ValueError(f"{stage.instance}/{stage.output_pin} is not connected")
            previous = pins[stage.output_pin]
            nodes[previous] = f"n{number}"
        # an output port ends the path on its net, a flip-flop on the pin that the last net reaches
        ends_on_register = path.endpoint in netlist.instances and previous in netlist.instance(path.endpoint)[1].values()
        if path.endpoint not in nodes and not ends_on_register:
            raise ValueError(f"the path does not end on {path.endpoint}")

        if not os.environ.get("PDK_ROOT"):
            raise RuntimeError("PDK_ROOT is not set")
        subcircuits = {}
        includes = []
        for cell_name in sorted({stage.cell for stage in path.stages}):
            spice = Path(extracted) / f"{cell_name}.spice"
            if not spice.is_file():
                raise RuntimeError(f"{spice} is missing (run make models)")
            subcircuits[cell_name] = subckt_ports(spice.read_text(), cell_name, spice)
            includes.append(f".include {spice.resolve()}")

        lines = [f"{DESIGN} path {path.startpoint} to {path.endpoint} at {corner}",
                 f".lib {Path(os.environ['PDK_ROOT']) / 'sky130A/libs.tech/combined/sky130.lib.spice'} {process}",
                 *includes, f".temp {temperature:g}", "",
                 f"vpwr vpwr 0 {self.vdd:g}", "vgnd vgnd 0 0", self.source(path.start_rises), ""]

        # every cell of the path, its side pins held or on the path's nets
        for number, stage in enumerate(path.stages, 1):
            cell_name, pins = netlist.instance(stage.instance)
            function, inputs = functions.get((cell_name, stage.output_pin), (None, None))
            if function is None:
                raise ValueError(f"{cell_name} pin {stage.output_pin} has no function in Liberty")
            levels, free = side_levels(function, inputs, stage.input_pin, stage.input_rises, stage.output_rises)
            connections = []
            for port in subcircuits[cell_name]:
                if port in SUPPLIES:
                    connections.append(SUPPLIES[port])
                elif port == stage.input_pin:
                    connections.append(f"n{number - 1}")
                elif port == stage.output_pin:
                    connections.append(f"n{number}")
                elif port not in levels:
                    raise ValueError(f"{cell_name} port {port} is neither a supply nor an input of its function")
                elif nodes.get(pins.get(port), "n0") != "n0":
                    if port not in free:
                        raise ValueError(f"{stage.instance}/{port} must hold a level but is on the path")
                    connections.append(nodes[pins[port]])
                else:
                    connections.append("vpwr" if levels[port] else "vgnd")
            lines.append(f"x{number} {' '.join(connections)} {cell_name}")

        # each net's load as STA took it, less the pins of the path's cells that read it here
        lines.append("")
        for number, stage in enumerate(path.stages, 1):
            net = netlist.instance(stage.instance)[1][stage.output_pin]
            present = 0.0
            for reader, cell_name, pin in netlist.readers.get(net, []):
                if any(other.instance == reader for other in path.stages):
                    present += cells[cell_name].pins[pin].load(stage.output_rises)
            extra = stage.load - present
            if extra < -1e-6:
                raise ValueError(f"net {net}: the path's pins take {present} pF, more than STA's {stage.load} pF")
            extra = max(extra, 0.0)
            self.loads.append((net, stage.load, present, extra))
            if extra > 1e-7:
                lines.append(f"c{number} n{number} 0 {extra * 1e-12:.6e}")

        half = self.vdd / 2
        last = len(path.stages)
        stop = (RAMP_START_NS + 4 * path.delay + 1) * 1e-9
        lines += ["", ".control", "set num_threads=1", f"tran {TIME_STEP:g} {stop:.3e} 0 {TIME_STEP:g}",
                  f"meas tran path_delay trig v(n0) val={half:g} {edge(path.start_rises)}=1 "
                  f"targ v(n{last}) val={half:g} {edge(path.end_rises)}=1"]
        for number, stage in enumerate(path.stages, 1):
            lines.append(f"meas tran stage{number} trig v(n{number - 1}) val={half:g} {edge(stage.input_rises)}=1 "
                         f"targ v(n{number}) val={half:g} {edge(stage.output_rises)}=1")
        lines += [".endc", ".end"]
        self.text = "\n".join(lines) + "\n"

    # a straight ramp whose 20% to 80% time is STA's input slew
    def source(self, rises):
        ramp = INPUT_SLEW / SLEW_SHARE * 1e-9
        low, high = (0.0, self.vdd) if rises else (self.vdd, 0.0)
        start = RAMP_START_NS * 1e-9
        return f"vstart n0 0 pwl(0 {low:g} {start:.4e} {low:g} {start + ramp:.6e} {high:g})"


def simulate(deck):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "block_path.sp"
        path.write_text(deck.text)
        return read_figures(run_deck(path))


def delays(deck, figures):
    total = positive_figure(figures, "path_delay", "delay") * 1e9
    stages = [positive_figure(figures, f"stage{number}", "delay") * 1e9
              for number in range(1, len(deck.path.stages) + 1)]
    return total, stages


def difference(sta_delay, simulated):
    return relative_difference(sta_delay, simulated, ("STA delay", "simulated delay"), "delay")


def agrees(sta_delay, simulated):
    return difference(sta_delay, simulated) <= BOUND


# a miss of the bound that signoff/pending lists is printed and passes; a listed row with no miss fails
def verdict(sta_delay, simulated, pending_text):
    listed = any(line.split()[:1] == [MISS_KEY] for line in pending_text.splitlines())
    matches = agrees(sta_delay, simulated)
    if matches and listed:
        return False, f"{MISS_KEY} is listed in signoff/pending, but the path is within {100 * BOUND:.0f}%"
    text = (f"STA {sta_delay:.6f} ns and ngspice {simulated:.6f} ns differ by "
            f"{100 * difference(sta_delay, simulated):.1f}%, bound {100 * BOUND:.0f}%")
    if not matches:
        return listed, ("listed miss: " if listed else "") + text
    return True, text


def describe(deck, simulated, stages):
    path = deck.path
    lines = [f"{deck.corner}: {path.startpoint} to {path.endpoint}, ngspice on the extracted cells against STA",
             f"  {'instance':<10} {'cell':<14} {'arc':<10} {'sta pF':>9} {'path pF':>9} {'added pF':>9} "
             f"{'sta ns':>9} {'spice ns':>9}"]
    for stage, (_, load, present, extra), spice in zip(path.stages, deck.loads, stages):
        arc = f"{stage.input_pin}{mark(stage.input_rises)} {stage.output_pin}{mark(stage.output_rises)}"
        lines.append(f"  {stage.instance:<10} {stage.cell:<14} {arc:<10} {load:9.6f} {present:9.6f} {extra:9.6f} "
                     f"{stage.delay:9.6f} {spice:9.6f}")
    lines.append(f"  total: STA {path.delay:.6f} ns, ngspice {simulated:.6f} ns, "
                 f"STA over ngspice {path.delay / simulated:.4f}")
    return "\n".join(lines)


# the block's worst path at one corner
def block_inputs(corner, liberty=None, netlist_file=NETLIST):
    netlist_file = Path(netlist_file)
    if not netlist_file.is_file():
        raise RuntimeError(f"the block's netlist {netlist_file} is missing (run make block)")
    netlist = Netlist(netlist_file.read_text())
    files = []
    for cell in sorted(netlist.cells() | {LOAD_CELL}):
        path = library_file(cell, corner)
        if not path.is_file():
            raise RuntimeError(f"{path} is missing (run make models)")
        files.append((str(path), path.read_text()))
    cells = read_library(files)
    functions = {}
    for where, text in files:
        functions.update(read_functions(text, where))
    output_load = cells[LOAD_CELL].pins[LOAD_PIN].capacitance
    # the worst path from an input, which crosses the combinational cells; the worst register path starts at
    # a flip-flop's clock, and tests/test_block_register_launch.py simulates that stage
    report = run_sta(liberty or combined_library(corner), netlist_file, output_load, paths=PATH_GROUPS[1])
    return read_report(report), netlist, cells, functions


# a deliberately wrong library for the test of the comparison: every cell_rise and cell_fall value doubled
def doubled_library(text):
    def double(match):
        values = re.sub(r"-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?", lambda number: repr(2 * float(number[0])), match[2])
        return match[1] + values

    changed, count = re.subn(r"(cell_(?:rise|fall)\s*\([^)]*\)\s*\{[^{}]*?values\s*\()([^)]*)", double, text)
    if count == 0:
        raise ValueError("the library has no cell_rise or cell_fall table")
    return changed


# small cases
SMALL_FUNCTIONS = {("gasc_inv_2", "Y"): ("!A", ["A"]), ("gasc_tgmux2_1", "Y"): ("(A0&!S)|(A1&S)", ["A0", "A1", "S"])}


class FunctionTest(unittest.TestCase):
    def test_mux_function(self):
        function = SMALL_FUNCTIONS[("gasc_tgmux2_1", "Y")][0]
        for a0, a1, s in itertools.product((False, True), repeat=3):
            self.assertEqual(function_value(function, {"A0": a0, "A1": a1, "S": s}), a1 if s else a0)

    def test_garbled_function_fails(self):
        for text in ("A0 + B", "(A0&!S", "A0 ^ S", "A0&&S", ""):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    function_value(text, {"A0": True, "S": False})

    def test_data_arc_holds_select_and_leaves_other_input_at_start_level(self):
        function, inputs = SMALL_FUNCTIONS[("gasc_tgmux2_1", "Y")]
        self.assertEqual(side_levels(function, inputs, "A1", True, True), ({"A0": False, "S": True}, {"A0"}))
        self.assertEqual(side_levels(function, inputs, "A1", False, False), ({"A0": True, "S": True}, {"A0"}))
        self.assertEqual(side_levels(function, inputs, "A0", True, True), ({"A1": False, "S": False}, {"A1"}))

    def test_select_arc_takes_data_levels_from_its_edges(self):
        function, inputs = SMALL_FUNCTIONS[("gasc_tgmux2_1", "Y")]
        self.assertEqual(side_levels(function, inputs, "S", True, True)[0], {"A0": False, "A1": True})
        self.assertEqual(side_levels(function, inputs, "S", True, False)[0], {"A0": True, "A1": False})
        self.assertEqual(side_levels(function, inputs, "S", False, True)[0], {"A0": True, "A1": False})
        self.assertEqual(side_levels(function, inputs, "S", False, False)[0], {"A0": False, "A1": True})

    def test_wrong_sense_fails(self):
        with self.assertRaises(ValueError):
            side_levels("!A", ["A"], "A", True, True)
        with self.assertRaises(ValueError):
            side_levels("(A0&!S)|(A1&S)", ["A0", "A1", "S"], "A0", True, False)


class DeckTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        (self.folder / "gasc_inv_2.spice").write_text(".subckt gasc_inv_2 A Y VGND VNB VPB VPWR\n.ends\n")
        (self.folder / "gasc_tgmux2_1.spice").write_text(
            ".subckt gasc_tgmux2_1 A0 A1 S Y VGND VNB VPB VPWR\n.ends\n")
        self.cells = small_library()

    def deck(self, report=SMALL_REPORT, netlist=SMALL_NETLIST):
        return PathDeck(read_report(report), Netlist(netlist), self.cells, SMALL_FUNCTIONS, CORNER, self.folder)

    def test_small_path(self):
        deck = self.deck()
        self.assertIn("x1 n0 n1 vgnd vgnd vpwr vpwr gasc_inv_2", deck.text)
        # a falling A0 with S low, A1 held at the level that A0 leaves
        self.assertIn("x2 n1 vpwr vgnd n2 vgnd vgnd vpwr vpwr gasc_tgmux2_1", deck.text)
        # u1 drives u2 and u3, of which only u2 is in the deck: 4 fF from STA less u2's falling 2 fF
        self.assertEqual([(net, round(extra, 9)) for net, _, _, extra in deck.loads], [("n[0]", 0.002), ("y", 0.003)])
        self.assertIn("c1 n1 0 2.000000e-15", deck.text)
        self.assertIn("c2 n2 0 3.000000e-15", deck.text)
        self.assertIn("meas tran path_delay trig v(n0) val=0.9 rise=1 targ v(n2) val=0.9 fall=1", deck.text)
        self.assertIn("vstart n0 0 pwl(0 0 1.0000e-10 0 1.833333e-10 1.8)", deck.text)

    def test_missing_cell_netlist_fails(self):
        (self.folder / "gasc_inv_2.spice").unlink()
        with self.assertRaisesRegex(RuntimeError, "make models"):
            self.deck()

    def test_garbled_cell_netlist_fails(self):
        (self.folder / "gasc_inv_2.spice").write_text("* nothing\n")
        with self.assertRaises(ValueError):
            self.deck()

    def test_unknown_port_fails(self):
        (self.folder / "gasc_inv_2.spice").write_text(".subckt gasc_inv_2 A B Y VGND VNB VPB VPWR\n.ends\n")
        with self.assertRaises(ValueError):
            self.deck()

    def test_broken_path_fails(self):
        netlist = SMALL_NETLIST.replace("gasc_tgmux2_1 u2 (.A0(n[0])", "gasc_tgmux2_1 u2 (.A0(n[1])")
        with self.assertRaises(ValueError):
            self.deck(netlist=netlist)

    def test_load_below_path_pins_fails(self):
        report = SMALL_REPORT.replace("0.004000    0.100000    0.022500", "0.001000    0.100000    0.022500")
        with self.assertRaises(ValueError):
            self.deck(report=report)

    def test_unknown_corner_fails(self):
        with self.assertRaises(ValueError):
            PathDeck(read_report(SMALL_REPORT), Netlist(SMALL_NETLIST), self.cells, SMALL_FUNCTIONS, "nokit_corner",
                     self.folder)


class BoundTest(unittest.TestCase):
    def test_just_inside_bound_passes(self):
        self.assertTrue(agrees(1.099, 1.0))
        self.assertTrue(agrees(0.901, 1.0))

    def test_just_past_bound_fails(self):
        self.assertFalse(agrees(1.101, 1.0))
        self.assertFalse(agrees(0.899, 1.0))

    def test_factor_of_two_fails(self):
        self.assertFalse(agrees(2.0, 1.0))
        self.assertFalse(agrees(1.0, 2.0))

    def test_no_delay_fails(self):
        for value in (0.0, -1.0, math.nan, math.inf):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    agrees(value, 1.0)
                with self.assertRaises(ValueError):
                    agrees(1.0, value)

    def test_missing_measure_fails(self):
        with self.assertRaises(ValueError):
            positive_figure(read_figures("stage1 = 1e-10\n"), "path_delay", "delay")


class VerdictTest(unittest.TestCase):
    ROW = f"{MISS_KEY}                 STA 12% below ngspice\n"

    def test_unlisted_miss_fails(self):
        self.assertFalse(verdict(1.12, 1.0, "")[0])
        self.assertFalse(verdict(0.88, 1.0, "brief:block:other   a row\n")[0])

    def test_listed_miss_passes(self):
        passed, text = verdict(0.88, 1.0, self.ROW)
        self.assertTrue(passed)
        self.assertIn("listed miss", text)

    def test_listed_row_without_miss_fails(self):
        self.assertFalse(verdict(1.05, 1.0, self.ROW)[0])

    def test_match_passes(self):
        self.assertTrue(verdict(1.05, 1.0, "")[0])

    def test_unlisted_factor_of_two_fails(self):
        self.assertFalse(verdict(2.0, 1.0, "")[0])
        self.assertFalse(verdict(1.0, 2.0, "")[0])


class DoubledLibraryTest(unittest.TestCase):
    def test_doubles_delay_tables_only(self):
        text = ('cell_rise ("del_1_2_2") {\n index_1 ("0.1, 0.3");\n index_2 ("0.001, 0.009");\n'
                ' values ("0.1, 0.3", \\\n "0.2, 4e-1");\n}\n'
                'rise_transition ("del_1_2_2") {\n index_1 ("0.1, 0.3");\n values ("0.5, 0.5");\n}\n')
        changed = doubled_library(text)
        self.assertIn('values ("0.2, 0.6", \\\n "0.4, 0.8")', changed)
        self.assertIn('index_1 ("0.1, 0.3");\n index_2 ("0.001, 0.009")', changed)
        self.assertIn('values ("0.5, 0.5")', changed)

    def test_library_without_delay_tables_fails(self):
        with self.assertRaises(ValueError):
            doubled_library("library (x) { }\n")


class BlockPathTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.path, netlist, cells, functions = block_inputs(CORNER)
        cls.deck = PathDeck(cls.path, netlist, cells, functions, CORNER)
        cls.simulated, cls.stages = delays(cls.deck, simulate(cls.deck))
        print("\n" + describe(cls.deck, cls.simulated, cls.stages), flush=True)

    def test_worst_path_matches_simulation(self):
        if not PENDING.is_file():
            self.fail(f"{PENDING} is missing")
        passed, text = verdict(self.path.delay, self.simulated, PENDING.read_text())
        print(f"\n{CORNER}: {text}", flush=True)
        self.assertTrue(passed, f"{CORNER}: {text}")

    # the same path through a library whose delays are all doubled must fail the comparison
    def test_doubled_library_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / f"doubled__{CORNER}.lib"
            liberty.write_text(doubled_library(combined_library(CORNER).read_text()))
            doubled, *_ = block_inputs(CORNER, liberty)
        print(f"\n{CORNER}: doubled library, STA {doubled.delay:.6f} ns from {doubled.startpoint} to "
              f"{doubled.endpoint}, ngspice {self.simulated:.6f} ns", flush=True)
        self.assertAlmostEqual(doubled.delay, 2 * self.path.delay, delta=0.01 * self.path.delay)
        self.assertFalse(agrees(doubled.delay, self.simulated))


if __name__ == "__main__":
    unittest.main()

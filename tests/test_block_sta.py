#!/usr/bin/env python3
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from dataclasses import dataclass
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, number, numbers, parse_liberty
from ngspice_bench import relative_difference

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "barrel8"
# the flow writes no routed netlist, and it adds only tap and fill cells, so the synthesized one times alike
NETLIST = ROOT / "build" / "block" / f"{DESIGN}.v"
SCRIPT = ROOT / "tests" / "block_sta.tcl"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
INPUT_SLEW = 0.05
LOAD_CELL = "gasc_tgmux2_1"
LOAD_PIN = "A0"
PATH_GROUPS = ("registers", "inputs")
DELAY_TYPES = ("combinational", "rising_edge")

# STA and the table sum interpolate the same tables and differ only by the report's rounding to six decimals.
# 1% leaves room for that and still fails a factor of 2 by far.
BOUND = 0.01


def library_file(cell, corner):
    return ROOT / "build" / "cells" / cell / f"{cell}__{corner}.lib"


def combined_library(corner):
    return ROOT / "build" / "lib" / f"gasc__{corner}.lib"


def edge(rises):
    return "rise" if rises else "fall"


def mark(rises):
    return "^" if rises else "v"


def figure(text, where):
    return number(text, where)


# liberty cells
@dataclass
class Pin:
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0

    def load(self, rises):
        return self.rise_capacitance if rises else self.fall_capacitance


class Cell:
    def __init__(self, group, where):
        self.name = group.arguments[0]
        where = f"{where}: cell {self.name}"
        self.pins = {}
        self.arcs = {}
        for pin_group in group.children("pin"):
            name = pin_group.arguments[0]
            direction = pin_group.attributes.get("direction")
            if direction == "input":
                self.pins[name] = self.input_pin(pin_group, f"{where} pin {name}")
            elif direction == "output":
                self.pins[name] = Pin(direction)
                self.read_arcs(pin_group, f"{where} pin {name}")
            else:
                raise ValueError(f"{where} pin {name}: direction {direction!r} is not read")

    @staticmethod
    def input_pin(group, where):
        values = {}
        for name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            text = group.attributes.get(name, group.attributes.get("capacitance"))
            if text is None:
                raise ValueError(f"{where}: no {name}")
            value = numbers(text, f"{where} {name}")[0]
            if value <= 0:
                raise ValueError(f"{where}: {name} {text} is not positive")
            values[name] = value
        return Pin("input", **values)

    def read_arcs(self, group, where):
        output = group.arguments[0]
        for timing in group.children("timing"):
            related = timing.attributes.get("related_pin")
            kind = timing.attributes.get("timing_type", "combinational")
            sense = timing.attributes.get("timing_sense")
            arc = f"{where} arc from {related}"
            if related is None:
                raise ValueError(f"{where}: a timing group has no related_pin")
            if kind not in DELAY_TYPES:
                raise ValueError(f"{arc}: timing_type {kind} is not read")
            if kind == "rising_edge":
                sense = kind
            elif sense not in ("positive_unate", "negative_unate", "non_unate"):
                raise ValueError(f"{arc}: timing_sense {sense!r} is not read")
            if (related, output) in self.arcs:
                raise ValueError(f"{arc}: more than one timing group")
            tables = {}
            for rises, name in ((True, "cell_rise"), (False, "cell_fall")):
                tables[rises] = Table(timing.child(name), f"{arc} {name}")
            self.arcs[(related, output)] = (sense, tables)

    def arc(self, input_pin, output_pin):
        if (input_pin, output_pin) not in self.arcs:
            raise ValueError(f"cell {self.name} has no arc from {input_pin} to {output_pin}")
        return self.arcs[(input_pin, output_pin)]


def read_library(files):
    cells = {}
    for where, text in files:
        root = parse_liberty(text)
        groups = root.children("cell")
        for library in root.children("library"):
            groups += library.children("cell")
        if not groups:
            raise ValueError(f"{where}: no cell")
        for group in groups:
            cell = Cell(group, where)
            if cell.name in cells:
                raise ValueError(f"{where}: cell {cell.name} is given twice")
            cells[cell.name] = cell
    return cells


# structural netlist
STATEMENT_SKIPPED = ("module", "input", "inout", "wire", "endmodule")
INSTANCE = re.compile(r"(\\\S+|[A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_]\w*)\s*\((.*)\)", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(([^()]*)\)")
RANGE = re.compile(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]")


class Netlist:
    def __init__(self, text):
        self.instances = {}
        self.outputs = set()
        self.readers = {}
        text = re.sub(r"/\*.*?\*/|//[^\n]*", " ", text, flags=re.S)
        if len(re.findall(r"\bmodule\b", text)) != 1 or len(re.findall(r"\bendmodule\b", text)) != 1:
            raise ValueError("the netlist does not hold exactly one module")

        for statement in text.split(";"):
            words = statement.split()
            if not words or words[0] in STATEMENT_SKIPPED:
                continue
            if words[0] == "output":
                self.read_outputs(statement)
                continue
            match = INSTANCE.fullmatch(statement.strip())
            if match is None:
                raise ValueError(f"netlist statement not read: {' '.join(words)[:60]!r}")
            cell, name, body = match.groups()
            pins = {pin: re.sub(r"\s+", "", net) for pin, net in CONNECTION.findall(body)}
            if CONNECTION.sub("", body).replace(",", "").strip():
                raise ValueError(f"instance {name}: connections not read: {body.strip()[:60]!r}")
            name = name.lstrip("\\")
            if name in self.instances:
                raise ValueError(f"instance {name} is given twice")
            self.instances[name] = (cell, pins)
            for pin, net in pins.items():
                if net:
                    self.readers.setdefault(net, []).append((name, cell, pin))

    def read_outputs(self, statement):
        declaration = statement.split(None, 1)[1]
        bounds = RANGE.search(declaration)
        names = [name.strip() for name in RANGE.sub("", declaration).split(",")]
        for name in names:
            if not re.fullmatch(r"[A-Za-z_]\w*", name):
                raise ValueError(f"output {name!r} not read")
            if bounds is None:
                self.outputs.add(name)
                continue
            low, high = sorted(int(bound) for bound in bounds.groups())
            self.outputs.update(f"{name}[{bit}]" for bit in range(low, high + 1))

    def cells(self):
        return {cell for cell, pins in self.instances.values() if any(pins.values())}

    def instance(self, name):
        if name not in self.instances:
            raise ValueError(f"the netlist has no instance {name}")
        return self.instances[name]

    def load(self, net, rises, cells, output_load):
        total = output_load if net in self.outputs else 0.0
        for instance, cell, pin in self.readers.get(net, []):
            if cell not in cells:
                raise ValueError(f"{instance} on net {net} is a {cell}, which has no Liberty")
            if pin not in cells[cell].pins:
                raise ValueError(f"{instance} on net {net}: cell {cell} has no pin {pin}")
            if cells[cell].pins[pin].direction == "input":
                total += cells[cell].pins[pin].load(rises)
        return total


# sta report
@dataclass
class Point:
    name: str
    kind: str
    rises: bool
    load: float | None
    slew: float
    delay: float
    time: float


@dataclass
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_rises: bool
    output_rises: bool
    slew: float
    load: float
    delay: float


@dataclass
class TimingPath:
    startpoint: str
    endpoint: str
    start_rises: bool
    end_rises: bool
    stages: list
    delay: float


POINT = re.compile(r"(?:(?P<load>\S+)\s+)?(?P<slew>\S+)\s+(?P<delay>\S+)\s+(?P<time>\S+)\s+"
                   r"(?P<edge>[\^v])\s+(?P<name>\S+)\s+\((?P<kind>[^()\s]+)\)")
NOT_A_POINT = re.compile(r"(?:\S+\s+){1,3}(?:[\^v]\s+)?"
                         r"(?:input external delay|clock network delay \(\w+\)|clock \S+ \((?:rise|fall) edge\))")
ARRIVAL = re.compile(r"(?P<time>\S+)\s+data arrival time")


def read_point(line):
    match = POINT.fullmatch(line)
    if match is None:
        if NOT_A_POINT.fullmatch(line):
            return None
        raise ValueError(f"report line not read: {line!r}")
    where = f"report line {line!r}"
    load = match["load"]
    return Point(match["name"], match["kind"], match["edge"] == "^",
                 None if load is None else figure(load, where),
                 figure(match["slew"], where), figure(match["delay"], where), figure(match["time"], where))


def head(lines, key):
    found = [line.split()[1:2] for line in lines if line.startswith(key + ":")]
    if len(found) != 1 or not found[0]:
        raise ValueError(f"the report has {len(found)} readable {key} lines, not one")
    return found[0][0]


def read_report(text):
    lines = [line.strip() for line in text.splitlines()]
    if not any(line.startswith("Startpoint:") for line in lines):
        raise ValueError("the report holds no path")
    startpoint = head(lines, "Startpoint")
    endpoint = head(lines, "Endpoint")

    rule = next((i for i, line in enumerate(lines) if line.startswith("---")), None)
    arrival = next((i for i, line in enumerate(lines) if ARRIVAL.fullmatch(line)), None)
    if rule is None or arrival is None or arrival < rule:
        raise ValueError("the report has no path table ending in a data arrival time")
    points = [point for point in map(read_point, lines[rule + 1:arrival]) if point is not None]
    arrival_time = figure(ARRIVAL.fullmatch(lines[arrival])["time"], "data arrival time")

    # a path starts at an input port or a register's clock pin, and ends at an output port or a register's data pin
    first, last = points[0], points[-1]
    if (first.kind, first.name) != ("in", startpoint) and first.name.rsplit("/", 1)[0].lstrip("\\") != startpoint:
        raise ValueError(f"the path does not start at {startpoint}")
    if (last.kind, last.name) != ("out", endpoint) and last.name.rsplit("/", 1)[0].lstrip("\\") != endpoint:
        raise ValueError(f"the path does not end at {endpoint}")
    inner = points[1 if first.kind == "in" else 0:-1]
    if len(inner) < 2 or len(inner) % 2:
        raise ValueError(f"the path has {len(points)} points, not a start, pairs of cell pins and an end")

    stages = []
    for into, out in zip(inner[0::2], inner[1::2]):
        if "/" not in into.name or "/" not in out.name:
            raise ValueError(f"{into.name} to {out.name} is no pair of cell pins")
        instance, input_pin = into.name.rsplit("/", 1)
        other, output_pin = out.name.rsplit("/", 1)
        if instance != other or into.kind != out.kind:
            raise ValueError(f"{into.name} and {out.name} are not pins of one cell")
        if out.load is None:
            raise ValueError(f"{out.name} has no load in the report")
        stages.append(Stage(instance.lstrip("\\"), into.kind, input_pin, output_pin, into.rises, out.rises,
                            into.slew, out.load, out.delay))

    # the table sum has no wire delay, so the report must have none either
    for point in inner[0::2] + [last]:
        if point.delay != 0:
            raise ValueError(f"{point.name} has a wire delay of {point.delay} ns")

    return TimingPath(startpoint, endpoint, first.rises, last.rises, stages, arrival_time - first.time)


# table sum
def output_edge(sense, input_rises, reported_rises):
    if sense == "rising_edge":
        if not input_rises:
            raise ValueError("a rising_edge arc is launched by a falling clock")
        return reported_rises
    if sense == "non_unate":
        return reported_rises
    if sense == "positive_unate":
        expected = input_rises
    elif sense == "negative_unate":
        expected = not input_rises
    else:
        raise ValueError(f"timing_sense {sense!r} is not read")
    if reported_rises != expected:
        raise ValueError(f"a {sense} arc takes a {edge(input_rises)} to a {edge(expected)}, "
                         f"but the report gives a {edge(reported_rises)}")
    return expected


def table_sum(path, cells, netlist, output_load):
    rises = path.start_rises
    rows = []
    for stage in path.stages:
        where = f"{stage.instance}/{stage.input_pin}"
        if stage.input_rises != rises:
            raise ValueError(f"{where} has a {edge(stage.input_rises)} after a {edge(rises)} on its net")
        cell_name, pins = netlist.instance(stage.instance)
        if cell_name != stage.cell:
            raise ValueError(f"{stage.instance} is a {cell_name} in the netlist and a {stage.cell} in the report")
        if cell_name not in cells:
            raise ValueError(f"{stage.instance} is a {cell_name}, which has no Liberty")
        if stage.output_pin not in pins:
            raise ValueError(f"{stage.instance}/{stage.output_pin} is not connected")
        sense, tables = cells[cell_name].arc(stage.input_pin, stage.output_pin)
        rises = output_edge(sense, rises, stage.output_rises)
        load = netlist.load(pins[stage.output_pin], rises, cells, output_load)
        rows.append((load, tables[rises].at(stage.slew, load)))
    if path.end_rises != rises:
        raise ValueError(f"{path.endpoint} has a {edge(path.end_rises)} after a {edge(rises)}")
    return rows


def difference(sta_delay, table_delay):
    return relative_difference(table_delay, sta_delay, ("table sum", "STA delay"), "delay")


def agrees(sta_delay, table_delay):
    return difference(sta_delay, table_delay) <= BOUND


# the block
def run_sta(liberty, netlist, output_load, paths=PATH_GROUPS[0], script=SCRIPT):
    program = shutil.which("sta")
    if program is None:
        raise RuntimeError("sta is not on PATH")
    for path, step in ((liberty, "make models"), (netlist, "make block")):
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing (run {step})")
    environment = dict(os.environ, LIBERTY=str(liberty), NETLIST=str(netlist), DESIGN=DESIGN,
                       INPUT_SLEW=repr(INPUT_SLEW), OUTPUT_LOAD=repr(output_load), PATHS=paths)
    result = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)], env=environment,
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise RuntimeError(f"sta exited with {result.returncode}:\n{tail}")
    return result.stdout


def check_corner(corner, paths, netlist_file=NETLIST):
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
    output_load = cells[LOAD_CELL].pins[LOAD_PIN].capacitance

    path = read_report(run_sta(combined_library(corner), netlist_file, output_load, paths))
    rows = table_sum(path, cells, netlist, output_load)
    return path, rows, output_load


def describe(corner, path, rows, output_load):
    summed = sum(delay for _, delay in rows)
    lines = [f"{corner}: worst path {path.startpoint} to {path.endpoint}, "
             f"input slew {INPUT_SLEW} ns, output load {output_load:.6f} pF, no wire parasitics",
             f"  {'instance':<10} {'cell':<14} {'arc':<10} {'slew ns':>9} {'sta pF':>9} "
             f"{'table pF':>9} {'sta ns':>9} {'table ns':>9}"]
    for stage, (load, delay) in zip(path.stages, rows):
        arc = f"{stage.input_pin}{mark(stage.input_rises)} {stage.output_pin}{mark(stage.output_rises)}"
        lines.append(f"  {stage.instance:<10} {stage.cell:<14} {arc:<10} {stage.slew:9.6f} {stage.load:9.6f} "
                     f"{load:9.6f} {stage.delay:9.6f} {delay:9.6f}")
    lines.append(f"  total: STA {path.delay:.6f} ns, table sum {summed:.6f} ns, ratio {summed / path.delay:.6f}")
    return "\n".join(lines)


# small cases
SMALL_LIBRARY = """
cell ("gasc_inv_2") {
    pin ("A") {
        direction : input;
        capacitance : 0.002;
        rise_capacitance : 0.002;
        fall_capacitance : 0.002;
    }
    pin ("Y") {
        direction : output;
        timing () {
            related_pin : "A";
            timing_sense : INVERTER_SENSE;
            timing_type : combinational;
            cell_rise ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("0.1, 0.3", \\
                    "0.2, 0.4");
            }
            cell_fall ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("0.01, 0.03", \\
                    "0.02, 0.04");
            }
        }
    }
}
cell ("gasc_tgmux2_1") {
    pin ("A0") {
        direction : input;
        capacitance : 0.003;
        rise_capacitance : 0.004;
        fall_capacitance : 0.002;
    }
    pin ("Y") {
        direction : output;
        timing () {
            related_pin : "A0";
            timing_sense : positive_unate;
            timing_type : combinational;
            cell_rise ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("1.0, 3.0", \\
                    "2.0, 4.0");
            }
            cell_fall ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("10.0, 30.0", \\
                    "20.0, 40.0");
            }
        }
    }
}
"""

SMALL_NETLIST = """
module small (a, y);
 input a;
 output y;
 wire [1:0] n;
 gasc_tap TAP_0 ();
 gasc_inv_2 u1 (.A(a), .Y(n[0]));
 gasc_tgmux2_1 u2 (.A0(n[0]), .Y(y));
 gasc_tgmux2_1 u3 (.A0(n[0]), .Y(n[1]));
endmodule
"""

SMALL_REPORT = """Startpoint: a (input port clocked by virtual)
Endpoint: y (output port clocked by virtual)
Path Group: virtual
Path Type: max

      Cap        Slew       Delay        Time   Description
-----------------------------------------------------------------------
                0.000000    0.000000    0.000000   clock virtual (rise edge)
                            0.000000    0.000000   clock network delay (ideal)
                            0.000000    0.000000 ^ input external delay
    0.002000    0.200000    0.000000    0.000000 ^ a (in)
                0.200000    0.000000    0.000000 ^ u1/A (gasc_inv_2)
    0.004000    0.100000    0.022500    0.022500 v u1/Y (gasc_inv_2)
                0.100000    0.000000    0.022500 v u2/A0 (gasc_tgmux2_1)
    0.003000    0.100000   15.000000   15.022500 v u2/Y (gasc_tgmux2_1)
                0.100000    0.000000   15.022500 v y (out)
                                       15.022500   data arrival time

                0.000000  100.000000  100.000000   clock virtual (rise edge)
"""


def small_library(inverter_sense="negative_unate"):
    return read_library([("small", SMALL_LIBRARY.replace("INVERTER_SENSE", inverter_sense))])


SMALL_REGISTER = """
cell ("gasc_dff_1") {
    ff ("IQ", "IQN") {
        clocked_on : "CLK";
        next_state : "D";
    }
    pin ("CLK") {
        direction : input;
        clock : true;
        capacitance : 0.002;
    }
    pin ("D") {
        direction : input;
        capacitance : 0.001;
        timing () {
            related_pin : "CLK";
            timing_type : setup_rising;
            rise_constraint ("scalar") {
                values ("0.05");
            }
        }
    }
    pin ("Q") {
        direction : output;
        function : "IQ";
        timing () {
            related_pin : "CLK";
            timing_type : rising_edge;
            cell_rise ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("0.5, 0.7", \\
                    "0.6, 0.8");
            }
            cell_fall ("del_1_2_2") {
                index_1 ("0.1, 0.3");
                index_2 ("0.001, 0.009");
                values ("0.05, 0.07", \\
                    "0.06, 0.08");
            }
        }
    }
}
"""

SMALL_REGISTER_NETLIST = """
module small (clk, a, y);
 input clk;
 input a;
 output y;
 wire q, n;
 gasc_dff_1 r1 (.CLK(clk), .D(a), .Q(q));
 gasc_inv_2 u1 (.A(q), .Y(n));
 gasc_dff_1 r2 (.CLK(clk), .D(n), .Q(y));
endmodule
"""

SMALL_REGISTER_REPORT = """Startpoint: r1 (rising edge-triggered flip-flop clocked by clk)
Endpoint: r2 (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

        Cap        Slew       Delay        Time   Description
---------------------------------------------------------------------------------------
               0.100000    0.000000    0.000000   clock clk (rise edge)
                           0.000000    0.000000   clock network delay (ideal)
               0.100000    0.000000    0.000000 ^ r1/CLK (gasc_dff_1)
   0.002000    0.200000    0.525000    0.525000 ^ r1/Q (gasc_dff_1)
               0.200000    0.000000    0.525000 ^ u1/A (gasc_inv_2)
   0.001000    0.100000    0.015000    0.540000 v u1/Y (gasc_inv_2)
               0.100000    0.000000    0.540000 v r2/D (gasc_dff_1)
                                       0.540000   data arrival time

               0.100000  100.000000  100.000000   clock clk (rise edge)
"""


def register_library():
    return read_library([("small", SMALL_LIBRARY.replace("INVERTER_SENSE", "negative_unate") + SMALL_REGISTER)])


def flip(report, names):
    for name in names:
        report = re.sub(rf"([\^v]) ({re.escape(name)} )", lambda m: ("v" if m[1] == "^" else "^") + " " + m[2], report)
    return report


class BoundTest(unittest.TestCase):
    def test_just_under_bound_passes(self):
        self.assertTrue(agrees(1.0, 1.0099))
        self.assertTrue(agrees(1.0, 0.9901))

    def test_just_past_bound_fails(self):
        self.assertFalse(agrees(1.0, 1.0101))
        self.assertFalse(agrees(1.0, 0.9899))

    def test_factor_of_two_fails(self):
        self.assertFalse(agrees(1.0, 2.0))
        self.assertFalse(agrees(2.0, 1.0))

    def test_no_delay_fails(self):
        for value in (0.0, -1.0, math.nan, math.inf):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    agrees(value, 1.0)
                with self.assertRaises(ValueError):
                    agrees(1.0, value)


class ReportTest(unittest.TestCase):
    def test_reads_path(self):
        path = read_report(SMALL_REPORT)
        self.assertEqual((path.startpoint, path.endpoint), ("a", "y"))
        self.assertAlmostEqual(path.delay, 15.0225)
        self.assertEqual([(stage.instance, stage.cell, stage.input_pin, stage.output_pin) for stage in path.stages],
                         [("u1", "gasc_inv_2", "A", "Y"), ("u2", "gasc_tgmux2_1", "A0", "Y")])
        self.assertEqual([(stage.slew, stage.load, stage.delay) for stage in path.stages],
                         [(0.2, 0.004, 0.0225), (0.1, 0.003, 15.0)])
        self.assertEqual((path.start_rises, path.end_rises), (True, False))

    def test_garbled_line_fails(self):
        for old, new in (("0.100000    0.022500", "0.100000    0.02250O"),
                         ("0.022500 v u1/Y", "0.022500 u1/Y"),
                         ("v u2/A0 (gasc_tgmux2_1)", "v u2/A0 gasc_tgmux2_1"),
                         ("clock network delay (ideal)", "clock network latency"),
                         ("15.022500   data arrival time", "15.02250O   data arrival time"),
                         ("0.003000    0.100000   15.0", "nan    0.100000   15.0")):
            with self.subTest(new=new):
                self.assertIn(old, SMALL_REPORT)
                with self.assertRaises(ValueError):
                    read_report(SMALL_REPORT.replace(old, new))

    def test_no_path_fails(self):
        for text in ("", "No paths found.\n", SMALL_REPORT.split("data arrival time")[0].rsplit("\n", 1)[0]):
            with self.subTest(text=text[-30:]):
                with self.assertRaises(ValueError):
                    read_report(text)

    def test_broken_path_fails(self):
        lines = SMALL_REPORT.splitlines(keepends=True)
        for cut in ("0.200000    0.000000    0.000000 ^ u1/A", "0.003000    0.100000   15.000000"):
            with self.subTest(cut=cut):
                with self.assertRaises(ValueError):
                    read_report("".join(line for line in lines if cut not in line))
        with self.assertRaises(ValueError):
            read_report(SMALL_REPORT.replace("v u2/A0", "v u3/A0"))
        with self.assertRaises(ValueError):
            read_report(SMALL_REPORT.replace("Endpoint: y", "Endpoint: z"))

    def test_wire_delay_fails(self):
        text = SMALL_REPORT.replace("0.100000    0.000000   15.022500 v y", "0.100000    0.001000   15.023500 v y")
        with self.assertRaises(ValueError):
            read_report(text)


class LibertyTest(unittest.TestCase):
    def test_interpolates_between_points(self):
        _, tables = small_library()["gasc_inv_2"].arc("A", "Y")
        # at a quarter of the slew step and three quarters of the load step
        self.assertAlmostEqual(tables[True].at(0.15, 0.007), 0.275)
        self.assertAlmostEqual(tables[False].at(0.15, 0.007), 0.0275)
        self.assertAlmostEqual(tables[True].at(0.3, 0.001), 0.2)

    def test_outside_table_fails(self):
        _, tables = small_library()["gasc_inv_2"].arc("A", "Y")
        with self.assertRaises(ValueError):
            tables[True].at(0.31, 0.002)
        with self.assertRaises(ValueError):
            tables[True].at(0.2, 0.0009)

    def test_missing_table_fails(self):
        for table in ("cell_rise", "cell_fall"):
            with self.subTest(table=table):
                text = SMALL_LIBRARY.replace(f"{table} (", "rise_transition (", 1)
                with self.assertRaises(ValueError):
                    read_library([("small", text.replace("INVERTER_SENSE", "negative_unate"))])

    def test_garbled_table_fails(self):
        for old, new in (('"0.2, 0.4"', '"0.2, O.4"'), ('"0.2, 0.4"', '"0.2"'), ('"0.1, 0.3"', '"0.3, 0.1"')):
            with self.subTest(new=new):
                text = SMALL_LIBRARY.replace(old, new, 1).replace("INVERTER_SENSE", "negative_unate")
                with self.assertRaises(ValueError):
                    read_library([("small", text)])

    def test_missing_capacitance_fails(self):
        text = SMALL_LIBRARY.replace("INVERTER_SENSE", "negative_unate")
        text = text.replace("        capacitance : 0.002;\n", "", 1).replace("rise_capacitance : 0.002;", "", 1)
        with self.assertRaises(ValueError):
            read_library([("small", text)])

    # a latch's enable arc is read as a flip-flop's clock arc is, and its constraints sit on input pins
    def test_enable_arc_read_and_unknown_refused(self):
        text = SMALL_LIBRARY.replace("INVERTER_SENSE", "negative_unate")
        enabled = text.replace("timing_type : combinational;", "timing_type : rising_edge;", 1)
        self.assertEqual(read_library([("small", enabled)])["gasc_inv_2"].arc("A", "Y")[0], "rising_edge")
        self.assertEqual(read_library([("small", enabled)])["gasc_tgmux2_1"].arc("A0", "Y")[0], "positive_unate")
        with self.assertRaises(ValueError):
            read_library([("small", text.replace("timing_type : combinational;", "timing_type : recovery_rising;", 1))])

    def test_reads_built_liberty(self):
        for corner in CORNERS:
            path = library_file(LOAD_CELL, corner)
            if not path.is_file():
                self.fail(f"{path} is missing (run make models)")
            cell = read_library([(str(path), path.read_text())])[LOAD_CELL]
            self.assertEqual(cell.arc("S", "Y")[0], "non_unate")
            self.assertGreater(cell.pins[LOAD_PIN].capacitance, 0)


class HandSumTest(unittest.TestCase):
    def test_edges_through_negative_and_positive_unate_arcs(self):
        # a rise into the inverter falls out of it, onto two A0 pins of 2 fF falling
        rows = table_sum(read_report(SMALL_REPORT), small_library(), Netlist(SMALL_NETLIST), 0.003)
        self.assertEqual([round(load, 9) for load, _ in rows], [0.004, 0.003])
        self.assertAlmostEqual(rows[0][1], 0.0225)
        self.assertAlmostEqual(rows[1][1], 15.0)

        # a fall into the inverter rises out of it, onto the same pins at 4 fF rising
        rising = flip(SMALL_REPORT, ["a", "input", "u1/A", "u1/Y", "u2/A0", "u2/Y", "y"])
        rows = table_sum(read_report(rising), small_library(), Netlist(SMALL_NETLIST), 0.003)
        self.assertEqual([round(load, 9) for load, _ in rows], [0.008, 0.003])
        self.assertAlmostEqual(rows[0][1], 0.325)
        self.assertAlmostEqual(rows[1][1], 1.5)

    def test_wrong_edge_fails(self):
        cases = (flip(SMALL_REPORT, ["u1/Y", "u2/A0"]),
                 flip(SMALL_REPORT, ["u2/Y", "y"]),
                 flip(SMALL_REPORT, ["u2/A0"]),
                 flip(SMALL_REPORT, ["y"]))
        for text in cases:
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    table_sum(read_report(text), small_library(), Netlist(SMALL_NETLIST), 0.003)

    def test_non_unate_arc_takes_reported_edge(self):
        library = small_library("non_unate")
        rows = table_sum(read_report(SMALL_REPORT), library, Netlist(SMALL_NETLIST), 0.003)
        self.assertAlmostEqual(rows[0][1], 0.0225)
        text = flip(SMALL_REPORT, ["u1/Y", "u2/A0", "u2/Y", "y"])
        rows = table_sum(read_report(text), library, Netlist(SMALL_NETLIST), 0.003)
        self.assertAlmostEqual(rows[0][1], 0.325)
        self.assertAlmostEqual(rows[1][1], 1.5)

    def test_cell_without_liberty_fails(self):
        netlist = SMALL_NETLIST.replace("gasc_tgmux2_1 u3", "gasc_buf_1 u3")
        with self.assertRaises(ValueError):
            table_sum(read_report(SMALL_REPORT), small_library(), Netlist(netlist), 0.003)

    def test_garbled_netlist_fails(self):
        for old, new in (("(.A0(n[0]), .Y(y))", "(n[0], y)"), ("wire [1:0] n;", "assign n[1] = a;"),
                         ("endmodule", "")):
            with self.subTest(new=new):
                with self.assertRaises(ValueError):
                    Netlist(SMALL_NETLIST.replace(old, new))


class RegisterPathTest(unittest.TestCase):
    def test_reads_register_path(self):
        path = read_report(SMALL_REGISTER_REPORT)
        self.assertEqual((path.startpoint, path.endpoint), ("r1", "r2"))
        self.assertEqual([(stage.instance, stage.input_pin, stage.output_pin) for stage in path.stages],
                         [("r1", "CLK", "Q"), ("u1", "A", "Y")])
        self.assertAlmostEqual(path.delay, 0.54)

    def test_clock_to_q_and_edges(self):
        # Q rises onto u1/A (2 fF), then u1/Y falls onto r2/D (1 fF)
        rows = table_sum(read_report(SMALL_REGISTER_REPORT), register_library(), Netlist(SMALL_REGISTER_NETLIST), 0.003)
        self.assertEqual([round(load, 9) for load, _ in rows], [0.002, 0.001])
        self.assertAlmostEqual(rows[0][1], 0.525)
        self.assertAlmostEqual(rows[1][1], 0.015)

        # a falling Q takes cell_fall, a tenth of cell_rise here
        falling = flip(SMALL_REGISTER_REPORT, ["r1/Q", "u1/A", "u1/Y", "r2/D"])
        rows = table_sum(read_report(falling), register_library(), Netlist(SMALL_REGISTER_NETLIST), 0.003)
        self.assertAlmostEqual(rows[0][1], 0.0525)

    def test_falling_clock_fails(self):
        text = flip(SMALL_REGISTER_REPORT, ["r1/CLK"])
        with self.assertRaisesRegex(ValueError, "falling clock"):
            table_sum(read_report(text), register_library(), Netlist(SMALL_REGISTER_NETLIST), 0.003)

    def test_wrong_ends_fail(self):
        for old, new in (("Startpoint: r1", "Startpoint: r2"), ("Endpoint: r2", "Endpoint: r1"),
                         ("v r2/D (gasc_dff_1)", "v u1/D (gasc_dff_1)")):
            with self.subTest(new=new):
                with self.assertRaises(ValueError):
                    read_report(SMALL_REGISTER_REPORT.replace(old, new))

    def test_unread_timing_type_fails(self):
        text = SMALL_REGISTER.replace("timing_type : rising_edge", "timing_type : falling_edge")
        with self.assertRaises(ValueError):
            read_library([("small", text)])


class StaTest(unittest.TestCase):
    def test_missing_sta_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(RuntimeError):
                run_sta(combined_library(CORNERS[0]), NETLIST, 0.007)

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(RuntimeError, "make block"):
                check_corner(CORNERS[0], PATH_GROUPS[0], Path(folder) / f"{DESIGN}.v")

    def test_sta_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "broken.lib"
            liberty.write_text('library ("broken") {\n    cell ("gasc_inv_2") {\n')
            netlist = Path(folder) / "small.v"
            netlist.write_text(SMALL_NETLIST)
            with self.assertRaises(RuntimeError):
                run_sta(liberty, netlist, 0.007)


class BlockTest(unittest.TestCase):
    def test_worst_path_matches_table_sum(self):
        for corner, paths in itertools.product(CORNERS, PATH_GROUPS):
            with self.subTest(corner=corner, paths=paths):
                path, rows, output_load = check_corner(corner, paths)
                print("\n" + describe(corner, path, rows, output_load), flush=True)
                summed = sum(delay for _, delay in rows)
                self.assertTrue(agrees(path.delay, summed),
                                f"{corner}: STA {path.delay:.6f} ns and the table sum {summed:.6f} ns differ by "
                                f"{100 * difference(path.delay, summed):.2f}%, past {100 * BOUND:.0f}%")


if __name__ == "__main__":
    unittest.main()

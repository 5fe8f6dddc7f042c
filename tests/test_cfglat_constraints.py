#!/usr/bin/env python3
import concurrent.futures
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from liberty_reader import Table, numbers, parse_liberty
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck

ROOT = Path(__file__).resolve().parent.parent
CELL = "gasc_cfglat_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "cells" / CELL / f"{CELL}__tt_025C_1v80.lib"
VDD = 1.8

# the 20 to 80% share of a straight ramp, which a Liberty slew measures
SLEW_SPAN = 0.6

# Both searches keep the specification's rule (the value is stored, and the output's delay is at most 10% past
# its delay with early data or a wide strobe), in decks of their own with ngspice's default integration, so only
# the integration and the resolution differ. 5% holds those and fails a factor of 2 either way by far.
BOUND = 0.05

HEADER = """gasc_cfglat_1 {what}, searched apart from the characteriser
.lib "{models}" tt
.include "{netlist}"
.temp 25
.param vdd={vdd} trial={start}
xdut {ports} {cell}
vvdd vdd 0 {vdd}
cq q 0 {load}
"""

# the last passing trial after a bisection of 16 steps; the first trial is the early one that sets the delay
SEARCH = """
.control
set num_threads=1
let low = {low}
let high = {high}
let early = 0
let stored = 1
let n = 0
while n < 16
  if n = 0
    let trial = high
  else
    let trial = (low + high) / 2
  end
  alterparam trial = $&trial
  reset
  tran 1p {stop}
  let tq = 1
  meas tran tq when v(q)={half} {sense}=1
  let qend = v(q)[length(v(q)) - 1]
  let delay = tq - ({reference})
  if n = 0
    let early = delay
    if {wrong}
      let stored = 0
    end
  else
    let right = 1
    if {wrong}
      let right = 0
    end
    if delay > 1.1 * early
      let right = 0
    end
    if right = 1
      let high = trial
    else
      let low = trial
    end
  end
  let n = n + 1
  destroy all
end
let found_ns = high * 1e9
let early_ns = early * 1e9
echo "early_stored = $&stored"
echo "early_delay_ns = $&early_ns"
echo "found_ns = $&found_ns"
.endc
.end
"""


def cell_group(text, where):
    root = parse_liberty(text)
    found = [group for group in [root, *root.groups] if group.kind == "cell" and group.arguments == [CELL]]
    for library in root.children("library"):
        found += [group for group in library.children("cell") if group.arguments == [CELL]]
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} cell groups of {CELL}, not one")
    return found[0]


def timing(cell, pin, related, kind, where):
    group = cell.child("pin", pin)
    if group is None:
        raise ValueError(f"{where}: no pin {pin}")
    found = [t for t in group.children("timing")
             if t.attributes.get("related_pin") == related and t.attributes.get("timing_type") == kind]
    if len(found) != 1:
        raise ValueError(f"{where}: {len(found)} {kind} groups of {pin} against {related}, not one")
    return found[0]


def middle(values):
    if len(values) % 2 != 1:
        raise ValueError(f"an index of {len(values)} points has no middle")
    return len(values) // 2


# the figures that the search runs at: the middle of the setup grid of a rising D, the sharpest slew of WE's
# pulse grid, and the lightest load of Q. A pulse is never shorter than its own ramp, so at the other slews the
# width is the ramp and would agree whatever the cell did
class Figures:
    def __init__(self, text, where):
        cell = cell_group(text, where)
        setup = timing(cell, "D", "WE", "setup_falling", where).child("rise_constraint")
        if setup is None:
            raise ValueError(f"{where}: no rise_constraint of setup_falling")
        table = Table(setup, f"{where} setup_falling")
        i, k = middle(table.slews), middle(table.loads)
        self.we_slew, self.d_slew = table.slews[i], table.loads[k]
        self.setup = table.values[i][k]

        pulse = timing(cell, "WE", "WE", "min_pulse_width", where).child("rise_constraint")
        if pulse is None or len(pulse.complex.get("index_1", [])) != 1 or len(pulse.complex.get("values", [])) != 1:
            raise ValueError(f"{where}: no one-row rise_constraint of min_pulse_width")
        slews = numbers(pulse.complex["index_1"][0], f"{where} min_pulse_width")
        widths = numbers(pulse.complex["values"][0], f"{where} min_pulse_width")
        if len(slews) != len(widths):
            raise ValueError(f"{where}: min_pulse_width has {len(widths)} values over {len(slews)} slews")
        self.pulse_slew = slews[0]
        self.pulse = widths[0]

        loads = Table(timing(cell, "Q", "WE", "rising_edge", where).child("cell_rise"), f"{where} Q").loads
        self.load = loads[0]
        for name in ("setup", "pulse"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{where}: the {name} figure {getattr(self, name)} is not positive")


def subckt_ports(text, where):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == CELL:
            return words[2:]
    raise ValueError(f"{where}: no .subckt {CELL}")


def deck(what, figures, ports, start, body, search, models):
    # RE high, as Liberty times the latch, so that the readback gate loads Q
    nets = {"D": "d", "WE": "we", "RE": "vdd", "RI": "0", "Q": "q", "RO": "ro", "VGND": "0", "VNB": "0",
            "VPB": "vdd", "VPWR": "vdd"}
    if set(ports) != set(nets):
        raise ValueError(f"the netlist's ports {ports} are not those of {CELL}")
    return (HEADER.format(what=what, models=models, netlist=NETLIST, vdd=VDD, start=start,
                          ports=" ".join(nets[port] for port in ports), cell=CELL, load=f"{figures.load}p")
            + body + SEARCH.format(**search, half=VDD / 2))


# setup: WE closes at 2 ns, D rises trial before it and falls 1.5 ns after it
def setup_deck(figures, ports, models):
    we = figures.we_slew / SLEW_SPAN * 1e-9
    d = figures.d_slew / SLEW_SPAN * 1e-9
    body = (f"vwe we 0 pwl(0 {VDD} {2e-9 - we / 2} {VDD} {2e-9 + we / 2} 0)\n"
            f"vd d 0 pwl(0 0 {{2e-9-trial-{d / 2}}} 0 {{2e-9-trial+{d / 2}}} {VDD} "
            f"{3.5e-9 - d / 2} {VDD} {3.5e-9 + d / 2} 0)\n")
    search = {"low": -0.3e-9, "high": 1.5e-9, "stop": "5n", "sense": "rise", "reference": "2e-9 - trial",
              "wrong": f"qend < {0.9 * VDD}"}
    return deck("setup of D rising against WE falling", figures, ports, 1.5e-9, body, search, models)


# pulse width: WE closes, D moves to the value while WE is low, and WE opens at 2 ns for trial
def pulse_deck(figures, ports, models, value):
    ramp = figures.pulse_slew / SLEW_SPAN * 1e-9
    d = 0.01 / SLEW_SPAN * 1e-9
    start, end = (0, VDD) if value else (VDD, 0)
    body = (f"vwe we 0 pwl(0 {VDD} {0.5e-9 - ramp / 2} {VDD} {0.5e-9 + ramp / 2} 0 {2e-9 - ramp / 2} 0 "
            f"{2e-9 + ramp / 2} {VDD} {{2e-9+trial-{ramp / 2}}} {VDD} {{2e-9+trial+{ramp / 2}}} 0)\n"
            f"vd d 0 pwl(0 {start} 1e-9 {start} {1e-9 + d} {end})\n")
    wrong = f"qend < {0.9 * VDD}" if value else f"qend > {0.1 * VDD}"
    search = {"low": ramp + 1e-12, "high": 3e-9, "stop": "6n", "sense": "rise" if value else "fall",
              "reference": "2e-9", "wrong": wrong}
    return deck(f"WE pulse width storing {value}", figures, ports, 3e-9, body, search, models)


def search(text):
    figures = read_figures(text)
    if figures.get("early_stored") is None or float(figures["early_stored"]) != 1:
        raise ValueError("the cell does not store the value even with early data or a wide strobe")
    positive_figure(figures, "early_delay_ns", "delay")
    return positive_figure(figures, "found_ns", "constraint")


def run(text, name, folder):
    path = Path(folder) / name
    path.write_text(text)
    return search(run_deck(path, needs=[(NETLIST, "signoff extract (make models)")]))


def agrees(value, reference, what):
    return relative_difference(value, reference, (f"searched {what}", f"Liberty {what}"), "time") <= BOUND


class ConstraintTest(unittest.TestCase):
    def test_setup_and_pulse_width_against_liberty(self):
        models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        figures = Figures(LIBERTY.read_text(), str(LIBERTY))
        ports = subckt_ports(NETLIST.read_text(), str(NETLIST))
        decks = {"setup": setup_deck(figures, ports, models),
                 "pulse1": pulse_deck(figures, ports, models, 1),
                 "pulse0": pulse_deck(figures, ports, models, 0)}
        with tempfile.TemporaryDirectory() as folder:
            with concurrent.futures.ThreadPoolExecutor(3) as pool:
                found = dict(zip(decks, pool.map(lambda item: run(item[1], item[0] + ".sp", folder),
                                                 decks.items())))
        pulse = max(found["pulse1"], found["pulse0"])
        print(f"setup of D rising at WE slew {figures.we_slew} ns, D slew {figures.d_slew} ns: "
              f"{found['setup']:.4f} ns searched, {figures.setup:.4f} ns in Liberty")
        print(f"WE pulse width at slew {figures.pulse_slew} ns: {pulse:.4f} ns searched "
              f"(storing 1: {found['pulse1']:.4f}, storing 0: {found['pulse0']:.4f}), {figures.pulse:.4f} ns in Liberty")
        self.assertTrue(agrees(found["setup"], figures.setup, "setup"))
        self.assertTrue(agrees(pulse, figures.pulse, "pulse width"))


class SmallCasesTest(unittest.TestCase):
    def test_bound(self):
        self.assertTrue(agrees(1.0499, 1.0, "x"))
        self.assertTrue(agrees(0.9501, 1.0, "x"))
        self.assertFalse(agrees(1.0501, 1.0, "x"))
        self.assertFalse(agrees(0.9499, 1.0, "x"))
        self.assertFalse(agrees(1.0, 2.0, "x"))
        self.assertFalse(agrees(2.0, 1.0, "x"))

    def test_no_value_fails(self):
        for text in ("", "early_stored = 0\nearly_delay_ns = 0.2\nfound_ns = 0.4\n",
                     "early_stored = 1\nearly_delay_ns = 0.2\n",
                     "early_stored = 1\nearly_delay_ns = 0.2\nfound_ns = -0.1\n",
                     "early_stored = 1\nearly_delay_ns = 0.2\nfound_ns = nan\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    search(text)
        self.assertEqual(search("early_stored = 1\nearly_delay_ns = 0.2\nfound_ns = 0.4\n"), 0.4)

    def test_missing_liberty_group_fails(self):
        text = LIBERTY.read_text()
        for old, new in (("setup_falling", "setup_rising"), ("min_pulse_width", "max_pulse_width"),
                         ('pin ("D")', 'pin ("DX")'), ('cell ("gasc_cfglat_1")', 'cell ("gasc_other")')):
            with self.subTest(new=new):
                self.assertIn(old, text)
                with self.assertRaises(ValueError):
                    Figures(text.replace(old, new), "copy")


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import os
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck
from register_launch import launch_measure, launch_sources
from test_block_sta import check_corner

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "gasc.limits.toml"
EXTRACTED = ROOT / "build" / "extracted"
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
REGISTER = "gasc_dff_1"

# The launching flip-flop's clock-to-Q into STA's lumped load, simulated on the extracted cell. Its rising and
# falling delays differ by 12% at ss and 17% at tt at the block's loads, so 4% catches a swapped edge and a factor of 2.
BOUND = 0.04


def corner_settings(corner, limits=LIMITS):
    with open(limits, "rb") as stream:
        found = [entry for entry in tomllib.load(stream).get("corner", []) if entry.get("name") == corner]
    if len(found) != 1:
        raise ValueError(f"{limits} has {len(found)} corners named {corner}, not one")
    return found[0]["process"], float(found[0]["vdd"]), float(found[0]["temp"])


def subckt_ports(text, cell):
    found = [line.split()[2:] for line in text.splitlines()
             if line.lower().startswith(".subckt") and line.split()[1:2] == [cell]]
    if len(found) != 1:
        raise ValueError(f"{len(found)} subcircuits {cell}, not one")
    return found[0]


# the deck of the first stage of a register path: the launching flip-flop, clocked as STA clocks it
def launch_deck(stage, corner, q_rises, extracted=EXTRACTED):
    if stage.cell != REGISTER or (stage.input_pin, stage.output_pin) != ("CLK", "Q"):
        raise ValueError(f"the path starts at {stage.instance}/{stage.input_pin} of {stage.cell}, "
                         f"not at the CLK pin of a {REGISTER}")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT is not set")
    spice = Path(extracted) / f"{REGISTER}.spice"
    if not spice.is_file():
        raise RuntimeError(f"{spice} is missing (run make models)")
    process, vdd, temperature = corner_settings(corner)
    nodes = {"CLK": "clock", "D": "data", "Q": "q", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}
    ports = subckt_ports(spice.read_text(), REGISTER)
    if set(ports) != set(nodes):
        raise ValueError(f"{REGISTER} has the ports {' '.join(ports)}")
    sources = launch_sources("clock", "data", vdd, stage.slew, q_rises)
    models = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"{REGISTER} {stage.instance} launching a path at {corner}", f".lib {models} {process}",
             f".include {spice.resolve()}", f".temp {temperature:g}", "",
             f"vpwr vpwr 0 {vdd:g}", "vgnd vgnd 0 0", sources.clock, sources.data,
             f"x1 {' '.join(nodes[port] for port in ports)} {REGISTER}", f"cload q 0 {stage.load}p", "",
             ".control", "set num_threads=1", f"tran 1p {sources.stop:g}n 0 2p",
             launch_measure("clock_to_q", "clock", "q", vdd, q_rises), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(text):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "launch.sp"
        deck.write_text(text)
        return positive_figure(read_figures(run_deck(deck)), "clock_to_q", "delay") * 1e9


def agrees(sta_delay, simulated):
    return relative_difference(sta_delay, simulated, ("STA delay", "simulated delay"), "delay") <= BOUND


class LaunchDeckTest(unittest.TestCase):
    def test_sources_launch_the_asked_edge(self):
        for rises, levels in ((True, "pwl(0 0 "), (False, "pwl(0 1.8 ")):
            with self.subTest(rises=rises):
                sources = launch_sources("c", "d", 1.8, 0.05, rises)
                self.assertIn(levels, sources.data)
                self.assertEqual(sources.clock.count(" 1.8"), 3)

    def test_bad_clock_slew_fails(self):
        for slew in (0.0, -0.1, float("nan"), 10.0):
            with self.subTest(slew=slew):
                with self.assertRaises(ValueError):
                    launch_sources("c", "d", 1.8, slew, True)

    def test_bound(self):
        self.assertTrue(agrees(1.0399, 1.0))
        self.assertTrue(agrees(0.9601, 1.0))
        self.assertFalse(agrees(1.0401, 1.0))
        self.assertFalse(agrees(0.9599, 1.0))
        self.assertFalse(agrees(2.0, 1.0))
        with self.assertRaises(ValueError):
            agrees(1.0, 0.0)


class BlockLaunchTest(unittest.TestCase):
    def test_launching_register_matches_sta(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                path, _, _ = check_corner(corner, "registers")
                stage = path.stages[0]
                simulated = simulate(launch_deck(stage, corner, stage.output_rises))
                opposite = simulate(launch_deck(stage, corner, not stage.output_rises))
                print(f"\n{corner}: {stage.instance} CLK to Q {'rise' if stage.output_rises else 'fall'}, "
                      f"clock slew {stage.slew} ns, load {stage.load:.6f} pF: STA {stage.delay:.4f} ns, "
                      f"ngspice {simulated:.4f} ns, the other edge {opposite:.4f} ns", flush=True)
                self.assertTrue(agrees(stage.delay, simulated))

                # planted: STA's delay doubled, and the other edge of Q, must both fail
                self.assertFalse(agrees(2 * stage.delay, simulated))
                self.assertFalse(agrees(stage.delay, opposite))


if __name__ == "__main__":
    unittest.main()

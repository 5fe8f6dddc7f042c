#!/usr/bin/env python3
import math
import os
import re
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ngspice_bench import positive_figure, read_figures, relative_difference, run_deck

BENCH = Path(__file__).resolve().parent.parent / "bench"
DECK = BENCH / "inv_ramp.sp"
STUDY = BENCH / "inv_ratio.sp"
TOLERANCE = 0.01

# the threshold at the study's Wp, as a share of VDD
TARGET = 0.5
THRESHOLD_TOLERANCE = 0.005

# the bench quotes the study's Wp to three decimals
WIDTH_TOLERANCE = 0.0005
STUDY_LINE = re.compile(r"^wn = (\S+) wp = (\S+) ratio = (\S+) vm_frac = (\S+)\s*$")
PARAM = re.compile(r"^\.param\b(.*)$", re.M)


def threshold(figures, name):
    return positive_figure(figures, name, "threshold")


def difference(figures):
    return relative_difference(threshold(figures, "vm_tran"), threshold(figures, "vm_dc"), ("vm_tran", "vm_dc"), "threshold")


def agrees(figures):
    return difference(figures) <= TOLERANCE


def simulate(deck=DECK):
    return run_deck(deck)


# the study prints one line a Wn, with the Wp that its bisection ends on and the threshold there
def read_study(text):
    widths = {}
    for line in text.splitlines():
        match = STUDY_LINE.match(line.strip())
        if match is None:
            continue
        try:
            wn, wp, vm = float(match[1]), float(match[2]), float(match[4])
        except ValueError:
            raise ValueError(f"study line not read: {line.strip()!r}") from None
        if not all(math.isfinite(value) and value > 0 for value in (wn, wp, vm)):
            raise ValueError(f"study line has no width or threshold: {line.strip()!r}")
        if wn in widths:
            raise ValueError(f"the study gives Wn = {wn:g} twice")
        widths[wn] = (wp, vm)
    if not widths:
        raise ValueError("the study printed no width")
    return widths


def deck_widths(text):
    values = {}
    for match in PARAM.finditer(text):
        for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", match[1]):
            values[name] = value
    try:
        return float(values["wn"]), float(values["wp"])
    except (KeyError, ValueError):
        raise ValueError("the deck has no readable .param wn and wp") from None


def bench_agrees(widths, bench_text):
    wn, wp = deck_widths(bench_text)
    if wn not in widths:
        raise ValueError(f"the study has no Wn = {wn:g}")
    return abs(wp - widths[wn][0]) <= WIDTH_TOLERANCE


def at_half_supply(value):
    if not (math.isfinite(value) and value > 0):
        raise ValueError(f"{value} is no threshold")
    return abs(value - TARGET) / TARGET <= THRESHOLD_TOLERANCE


# the study and the bench at once, each in an ngspice process of its own
def simulate_all(decks):
    with ThreadPoolExecutor(len(decks)) as pool:
        return list(pool.map(simulate, decks))


class ComparisonTest(unittest.TestCase):
    def figures(self, swept, ramped):
        return read_figures(f"vm_dc               =  {swept}\nvm_tran             =  {ramped}\n")

    def test_just_under_limit_passes(self):
        self.assertTrue(agrees(self.figures("5.000000e-01", "5.049000e-01")))
        self.assertTrue(agrees(self.figures("5.000000e-01", "4.951000e-01")))

    def test_just_past_limit_fails(self):
        self.assertFalse(agrees(self.figures("5.000000e-01", "5.051000e-01")))
        self.assertFalse(agrees(self.figures("5.000000e-01", "4.949000e-01")))

    def test_missing_value_fails(self):
        for text in ("vm_dc = 5.0e-01\n", "vm_tran = 5.0e-01\n", "", "meas vm_tran failed!\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    agrees(read_figures(text))

    def test_garbled_value_fails(self):
        for ramped in ("nan", "inf", "5.0e-0l", "-5.0e-01", "0"):
            with self.subTest(ramped=ramped):
                with self.assertRaises(ValueError):
                    agrees(self.figures(ramped, "5.0e-01"))
                with self.assertRaises(ValueError):
                    agrees(self.figures("5.0e-01", ramped))

    def test_reads_ngspice_measure_lines(self):
        text = ("Reference value :  0.00000e+00\n"
                "vm_dc               =  5.000031e-01\n"
                "vm_tran             =  5.000052e-01\n")
        self.assertEqual(read_figures(text), {"vm_dc": "5.000031e-01", "vm_tran": "5.000052e-01"})


class StudyTest(unittest.TestCase):
    STUDY_TEXT = ("vm_frac             =  5.000001e-01\n"
                  "wn = 0.65 wp = 2.09201 ratio = 3.21848 vm_frac = 0.5\n"
                  "wn = 0.42 wp = 1.16609 ratio = 2.7764 vm_frac = 0.5\n")

    def test_reads_study_lines(self):
        self.assertEqual(read_study(self.STUDY_TEXT), {0.65: (2.09201, 0.5), 0.42: (1.16609, 0.5)})

    def test_no_study_line_fails(self):
        for text in ("", "vm_frac = 5e-01\n", self.STUDY_TEXT.replace("2.09201", "2.O9201"),
                     self.STUDY_TEXT.replace("1.16609", "-1.16609"), self.STUDY_TEXT.replace("= 0.5\n", "= nan\n"),
                     self.STUDY_TEXT + self.STUDY_TEXT):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    read_study(text)

    def test_bench_width_just_inside_passes(self):
        widths = read_study(self.STUDY_TEXT)
        self.assertTrue(bench_agrees(widths, ".param vdd=1.8 wn=0.65 wp=2.092\n"))
        self.assertTrue(bench_agrees(widths, ".param vdd=1.8 wn=0.65 wp=2.0925\n"))
        self.assertTrue(bench_agrees(widths, ".param vdd=1.8 wn=0.42 wp=1.1656\n"))

    def test_bench_width_just_past_fails(self):
        widths = read_study(self.STUDY_TEXT)
        self.assertFalse(bench_agrees(widths, ".param vdd=1.8 wn=0.65 wp=2.0926\n"))
        self.assertFalse(bench_agrees(widths, ".param vdd=1.8 wn=0.65 wp=2.0914\n"))
        self.assertFalse(bench_agrees(widths, ".param vdd=1.8 wn=0.65 wp=0.5\n"))

    def test_bench_without_widths_fails(self):
        widths = read_study(self.STUDY_TEXT)
        for text in ("", ".param vdd=1.8 wn=0.65\n", ".param vdd=1.8 wn=0.5 wp=2.092\n", ".param wn=0.65 wp=x\n"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    bench_agrees(widths, text)

    def test_threshold_just_inside_passes(self):
        for value in (0.5024, 0.4976):
            with self.subTest(value=value):
                self.assertTrue(at_half_supply(value))

    def test_threshold_just_past_fails(self):
        for value in (0.5026, 0.4974, 0.454):
            with self.subTest(value=value):
                self.assertFalse(at_half_supply(value))

    def test_no_threshold_fails(self):
        for value in (0.0, -0.5, math.nan, math.inf):
            with self.subTest(value=value):
                with self.assertRaises(ValueError):
                    at_half_supply(value)
        with self.assertRaises(ValueError):
            threshold(read_figures("vm_tran = 5e-01\n"), "vm_dc")


class SimulationTest(unittest.TestCase):
    def test_missing_ngspice_fails(self):
        with mock.patch.dict(os.environ, {"PATH": ""}):
            with self.assertRaises(RuntimeError):
                simulate()

    def test_failed_measure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder) / "divider.sp"
            deck.write_text("divider that never reaches its level\n"
                            "v1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n"
                            ".control\ndc v1 0 1 0.1\n"
                            "meas dc vm_dc find v(a) when v(b)=2\n"
                            "meas dc vm_tran find v(a) when v(b)=0.25\n"
                            ".endc\n.end\n")
            figures = read_figures(simulate(deck))
        self.assertIn("vm_tran", figures)
        with self.assertRaises(ValueError):
            agrees(figures)



class RatioStudyTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        study, bench = simulate_all([STUDY, DECK])
        cls.widths = read_study(study)
        cls.bench = read_figures(bench)
        for wn, (wp, vm) in sorted(cls.widths.items()):
            print(f"\nstudy: wn = {wn:g} um, wp = {wp:g} um, threshold {vm:g} of VDD", end="")
        print(f"\nbench: wn, wp = {deck_widths(DECK.read_text())} um, threshold {cls.bench.get('vm_dc')} of VDD "
              f"swept, {cls.bench.get('vm_tran')} ramped", flush=True)

    def test_threshold_at_study_width(self):
        for wn, (wp, vm) in sorted(self.widths.items()):
            with self.subTest(wn=wn):
                self.assertTrue(at_half_supply(vm),
                                f"at wn = {wn:g} um and wp = {wp:g} um the threshold is {vm:g} of VDD")

    def test_bench_takes_study_width(self):
        text = DECK.read_text()
        self.assertTrue(bench_agrees(self.widths, text),
                        f"{DECK.name} has wn, wp = {deck_widths(text)}, the study {self.widths}")

    def test_bench_threshold_at_half_supply(self):
        value = threshold(self.bench, "vm_dc")
        self.assertTrue(at_half_supply(value), f"the bench's threshold is {value:g} of VDD")

    def test_ramp_agrees_with_sweep(self):
        self.assertTrue(agrees(self.bench),
                        f"vm_dc = {self.bench.get('vm_dc')}, vm_tran = {self.bench.get('vm_tran')}")


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHARACTERISER = ROOT / "build" / "bin" / "gasc_char"
CASES = ROOT / "tests" / "cases" / "stick"
KIT = ROOT / "build" / "kit"
CORNER = "tt_025C_1v80"

# the kit cell whose tt Liberty stands in for each test cell's
STAND_INS = {"gasc_dff_test": "sky130_fd_sc_hd__dfxtp_1", "gasc_dlat_test": "sky130_fd_sc_hd__dlxtp_1"}


def model(cell, folder):
    kit_cell = STAND_INS[cell]
    source = KIT / f"{kit_cell}__{CORNER}.lib"
    if not source.is_file():
        raise RuntimeError(f"{source} is missing; make kit-models writes it")
    liberty = Path(folder) / f"{cell}__{CORNER}.lib"
    liberty.write_text(source.read_text().replace(kit_cell, cell))
    out = Path(folder) / f"{cell}.v"
    subprocess.run([str(CHARACTERISER), "verilog", "--stick", str(CASES / f"{cell}.stick"), "--lib", str(liberty),
                    "--out", str(out)], check=True, capture_output=True, text=True)
    return out.read_text()


# the output sampled at each time (ns) of a stimulus, from an Icarus run with specify delays
def simulate(model_text, bench):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog or vvp is not on the path")
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "cell.v").write_text(model_text)
        (Path(folder) / "bench.v").write_text(bench)
        subprocess.run(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", "cell.v"], cwd=folder, check=True,
                       capture_output=True, text=True)
        result = subprocess.run(["vvp", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True)
    return dict(re.findall(r"^at (\S+) q=(\S)$", result.stdout, re.M))


def delays(text, source):
    match = re.search(r"\((?:posedge )?" + source + r" [+]?=> [^)]*\)?\) = \(([\d.]+), ([\d.]+)\);", text)
    if not match:
        raise ValueError(f"no specify path from {source}")
    return float(match.group(1)), float(match.group(2))


FLOP_BENCH = """`timescale 1ns / 1ps
module bench;
    reg clk = 0, d = 0;
    wire q;
    gasc_dff_test dut (.CLK(clk), .D(d), .Q(q));
    initial begin
        #1 clk = 1; #1 clk = 0;
        #1 d = 1;
        #2 clk = 1;
        #RISE_EARLY $display("at rise_early q=%b", q);
        #0.1 $display("at rise_late q=%b", q);
        #2 clk = 0; d = 0;
        #2 $display("at low_clock q=%b", q);
        #1 clk = 1;
        #FALL_EARLY $display("at fall_early q=%b", q);
        #0.1 $display("at fall_late q=%b", q);
        $finish;
    end
endmodule
"""

LATCH_BENCH = """`timescale 1ns / 1ps
module bench;
    reg gate = 1, d = 0;
    wire q;
    gasc_dlat_test dut (.D(d), .GATE(gate), .Q(q));
    initial begin
        #2 d = 1;
        #D_EARLY $display("at through_early q=%b", q);
        #0.1 $display("at through_late q=%b", q);
        #2 gate = 0;
        #1 d = 0;
        #2 $display("at closed q=%b", q);
        $finish;
    end
endmodule
"""


class SequentialVerilog(unittest.TestCase):
    def test_flip_flop_takes_d_at_the_rising_edge_after_its_delay(self):
        with tempfile.TemporaryDirectory() as folder:
            text = model("gasc_dff_test", folder)
        self.assertIn("$setuphold(posedge CLK, D,", text)
        self.assertIn("$width(posedge CLK,", text)
        self.assertIn("$width(negedge CLK,", text)
        rise, fall = delays(text, "CLK")
        bench = FLOP_BENCH.replace("RISE_EARLY", f"{rise - 0.05:.3f}").replace("FALL_EARLY", f"{fall - 0.05:.3f}")
        found = simulate(text, bench)
        self.assertEqual(found, {"rise_early": "0", "rise_late": "1", "low_clock": "1", "fall_early": "1",
                                 "fall_late": "0"})

    def test_latch_follows_d_while_open_and_holds_when_closed(self):
        with tempfile.TemporaryDirectory() as folder:
            text = model("gasc_dlat_test", folder)
        self.assertIn("$setuphold(negedge GATE, D,", text)
        self.assertIn("$width(posedge GATE,", text)
        self.assertNotIn("negedge GATE,", text.split("$setuphold")[1].split("\n", 1)[1])
        rise, _ = delays(text, "D")
        found = simulate(text, LATCH_BENCH.replace("D_EARLY", f"{rise - 0.05:.3f}"))
        self.assertEqual(found, {"through_early": "0", "through_late": "1", "closed": "1"})

    def test_missing_liberty_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            liberty = Path(folder) / "gasc_dff_test__tt_025C_1v80.lib"
            liberty.write_text("cell (\"gasc_dff_test\") { }\n")
            result = subprocess.run([str(CHARACTERISER), "verilog", "--stick", str(CASES / "gasc_dff_test.stick"),
                                     "--lib", str(liberty), "--out", str(Path(folder) / "x.v")],
                                    capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("has no pin Q", result.stderr)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "block" / "barrel8.v"
DEF = ROOT / "build" / "block" / "barrel8.def"
LIBERTY = ROOT / "build" / "lib" / "gasc__tt_025C_1v80.lib"
ROW_CELLS = ["gasc_inv_2", "gasc_tgmux2_1", "gasc_ppm_1", "gasc_dff_1", "gasc_cfglat_1", "gasc_tap", "gasc_fill_1"]
CELL_LEFS = [ROOT / "cells" / cell / f"{cell}.lef" for cell in ROW_CELLS]
CELL_GDS = [ROOT / "build" / "gds" / f"{cell}.gds" for cell in ROW_CELLS]


def tech_lef():
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"


def need(*paths):
    for path in paths:
        if not Path(path).is_file():
            raise RuntimeError(f"{path} is missing; make block writes it")


def run(command, environment=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env={**os.environ, **(environment or {})})
    return result.returncode, result.stdout + result.stderr


# the flow's OpenROAD script on a netlist of our choosing, written to a folder of the test's own
def place_and_route(folder, design, netlist, script=ROOT / "flow" / "block.tcl"):
    if shutil.which("openroad") is None:
        raise RuntimeError("openroad is not on the path")
    return run(["openroad", "-exit", "-no_init", str(script)], {
        "BLOCK_DESIGN": design, "BLOCK_DIR": str(folder), "BLOCK_THREADS": "2",
        "LIBERTY": str(LIBERTY), "NETLIST": str(netlist),
        "TECH_LEF": str(tech_lef()), "SITE_LEF": str(ROOT / "tech" / "gasc_16t.lef"),
        "CELL_LEFS": " ".join(str(lef) for lef in CELL_LEFS),
    })


def inverter_chain(count):
    lines = ["module chain (a, y);", "  input a;", "  output y;"]
    lines += [f"  wire n{i};" for i in range(1, count)]
    for i in range(count):
        source = "a" if i == 0 else f"n{i}"
        sink = "y" if i == count - 1 else f"n{i + 1}"
        lines.append(f"  gasc_inv_2 stage{i} (.A({source}), .Y({sink}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


class FlowChecksTest(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def test_block_as_built_passes(self):
        need(NETLIST, LIBERTY)
        status, output = place_and_route(self.folder, "barrel8", NETLIST)
        self.assertEqual(status, 0, output[-2000:])
        self.assertIn("detailed routing violations: 0", output)

    # detailed routing cut to one iteration leaves violations on the same netlist
    def test_routing_violation_fails(self):
        need(NETLIST, LIBERTY)
        script = self.folder / "block.tcl"
        text = (ROOT / "flow" / "block.tcl").read_text()
        cut = text.replace("-droute_end_iter 64", "-droute_end_iter 1")
        self.assertNotEqual(cut, text, "the flow no longer sets -droute_end_iter 64")
        script.write_text(cut)
        status, output = place_and_route(self.folder, "barrel8", NETLIST, script)
        self.assertNotEqual(status, 0)
        self.assertRegex(output, r"block: detailed routing left [1-9][0-9]* violations")

    def test_row_cell_missing_fails(self):
        need(LIBERTY)
        netlist = self.folder / "chain.v"
        netlist.write_text(inverter_chain(40))
        status, output = place_and_route(self.folder, "chain", netlist)
        self.assertNotEqual(status, 0)
        self.assertIn("block: the placed block holds no gasc_tgmux2_1", output)

    def test_foreign_cell_fails(self):
        need(LIBERTY)
        netlist = self.folder / "foreign.v"
        netlist.write_text(inverter_chain(2).replace("gasc_inv_2 stage1", "gasc_tap stage1").replace(
            "gasc_tap stage1 (.A(n1), .Y(y))", "gasc_tap stage1 ()"))
        status, output = place_and_route(self.folder, "chain", netlist)
        self.assertNotEqual(status, 0)
        self.assertIn("gasc_tap, which is no logic cell of the library", output)

    def test_two_drivers_fail(self):
        need(LIBERTY)
        netlist = self.folder / "drivers.v"
        netlist.write_text(inverter_chain(2).replace(".A(n1), .Y(y)", ".A(a), .Y(n1)").replace(
            "  output y;", "  output y;\n  assign y = n1;"))
        status, output = place_and_route(self.folder, "chain", netlist)
        self.assertNotEqual(status, 0)
        self.assertRegex(output, r"block: net \S+ has 2 drivers")

    def synthesise(self, body):
        if shutil.which("yosys") is None:
            raise RuntimeError("yosys is not on the path")
        need(LIBERTY)
        rtl = self.folder / "pick.sv"
        # the adder and the latch are instantiated, as in the block, so that only the body decides the outcome
        cells = ("  gasc_ppm_1 adder (.x(a), .y(b), .z(s), .c(carry), .s(sum));\n"
                 "  gasc_cfglat_1 latch (.D(a), .WE(s), .RE(b), .RI(carry), .Q(stored), .RO(read));\n")
        rtl.write_text("module pick (input clk, input a, input b, input s, output logic y,\n"
                       f"  output logic carry, sum, stored, read);\n{cells}{body}\nendmodule\n")
        return run(["yosys", "-q", "-c", str(ROOT / "flow" / "synth.tcl")], {
            "BLOCK_DESIGN": "pick", "BLOCK_DIR": str(self.folder), "LIBERTY": str(LIBERTY), "RTL": str(rtl),
            "CELL_MAP": str(ROOT / "flow" / "cells.v"), "NETLIST": str(self.folder / "pick.v"),
        })

    def test_synthesis_without_inverter_fails(self):
        status, output = self.synthesise("  always_ff @(posedge clk) y <= s ? b : a;")
        self.assertNotEqual(status, 0)
        self.assertIn("t:gasc_inv_2", output)
        self.assertFalse((self.folder / "pick.v").exists())

    def test_synthesis_without_register_fails(self):
        status, output = self.synthesise("  assign y = s ? b : ~a;")
        self.assertNotEqual(status, 0)
        self.assertIn("t:gasc_dff_1", output)
        self.assertFalse((self.folder / "pick.v").exists())

    def test_synthesis_maps_register(self):
        status, output = self.synthesise("  always_ff @(posedge clk) y <= s ? b : ~a;")
        self.assertEqual(status, 0, output[-2000:])
        self.assertIn("gasc_dff_1", (self.folder / "pick.v").read_text())

    def test_merge_without_a_cell_layout_fails(self):
        need(DEF, *CELL_GDS)
        status, output = run([os.environ.get("PYTHON_EXE", sys.executable), str(ROOT / "flow" / "merge_gds.py"),
                              "--def", str(DEF), "--top", "barrel8",
                              "--map", str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.map"),
                              "--lef", str(tech_lef()), str(ROOT / "tech" / "gasc_16t.lef"), *map(str, CELL_LEFS),
                              "--gds", *[str(gds) for gds in CELL_GDS if "tgmux2" not in gds.name],
                              "--out", str(self.folder / "merged.gds"), "--report", str(self.folder / "merge.rpt")])
        self.assertNotEqual(status, 0)
        self.assertIn("merge: no GDS for gasc_tgmux2_1", output)


if __name__ == "__main__":
    unittest.main()

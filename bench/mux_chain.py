#!/usr/bin/env python3
# Three cells in series through A0, with S and A1 low, loaded by a fourth on a rail of its own, driven by the
# middle slew of the corner's grid. The energy is what the three cells' rail delivers over each input edge, less
# the standing current at the window's end. Run from the root after make models and
# signoff extract signoff/kit.toml sky130_fd_sc_hd__mux2_1.
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tests"))
from ngspice_bench import positive_figure, read_figures, run_deck

ROOT = Path(__file__).resolve().parent.parent
CORNERS = (("tt_025C_1v80", "tt", 1.8, 25, 0.122474e-9), ("ss_100C_1v60", "ss", 1.6, 100, 0.223607e-9))
STAGES = 3
WINDOW = 3e-9

# the port order of each netlist, with {a} the data input and {y} the output
CELLS = {
    "gasc_tgmux2_1": "{a} vgnd vgnd {y} vgnd vgnd {rail} {rail} gasc_tgmux2_1",
    "sky130_fd_sc_hd__mux2_1": "{a} vgnd vgnd vgnd vgnd {rail} {rail} {y} sky130_fd_sc_hd__mux2_1",
}


def deck(cell, process, vdd, temperature, slew):
    ramp = slew / 0.6
    start = 0.1e-9
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    nodes = ["a", "y1", "y2", "y3", "y4"]
    lines = [f"{cell} chain through A0 at {process}",
             f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".include {netlist}",
             f".temp {temperature}",
             f"vmeas vmeas 0 {vdd}",
             f"vload vload 0 {vdd}",
             "vgnd vgnd 0 0",
             f"va a 0 pwl(0 0 {start} 0 {start + ramp} {vdd} {start + WINDOW} {vdd} {start + WINDOW + ramp} 0)"]
    for stage in range(STAGES + 1):
        rail = "vmeas" if stage < STAGES else "vload"
        lines.append(f"x{stage + 1} " + CELLS[cell].format(a=nodes[stage], y=nodes[stage + 1], rail=rail))
    half = vdd / 2
    lines += [".control", "set num_threads=1", f"tran 1p {start + 2 * WINDOW} 0 2p",
              f"meas tran delay_rise trig v(a) val={half} rise=1 targ v(y3) val={half} rise=1",
              f"meas tran delay_fall trig v(a) val={half} fall=1 targ v(y3) val={half} fall=1",
              f"meas tran q_rise integ i(vmeas) from={start} to={start + WINDOW}",
              f"meas tran q_fall integ i(vmeas) from={start + WINDOW} to={start + 2 * WINDOW}",
              f"meas tran i_high find i(vmeas) at={start + WINDOW}",
              f"meas tran i_low find i(vmeas) at={start + 2 * WINDOW}",
              f"let energy_rise = -{vdd} * (q_rise - i_high * {WINDOW})",
              f"let energy_fall = -{vdd} * (q_fall - i_low * {WINDOW})",
              "print energy_rise energy_fall", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(cell, corner):
    name, process, vdd, temperature, slew = corner
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "chain.sp"
        path.write_text(deck(cell, process, vdd, temperature, slew))
        found = read_figures(run_deck(path, needs=[(netlist, "make models or signoff extract")]))
    result = {}
    for edge in ("rise", "fall"):
        result[f"delay_{edge}"] = positive_figure(found, f"delay_{edge}", "delay") / STAGES * 1e12
        result[f"energy_{edge}"] = positive_figure(found, f"energy_{edge}", "energy") / STAGES * 1e15
    return result


def main():
    print("corner        cell                     delay a stage, ps (rise / fall)   energy a stage, fJ (rise / fall)")
    for corner in CORNERS:
        for cell in CELLS:
            f = figures(cell, corner)
            print(f"{corner[0]}  {cell:<23}  {f['delay_rise']:6.1f} / {f['delay_fall']:6.1f}"
                  f"                   {f['energy_rise']:6.2f} / {f['energy_fall']:6.2f}")


if __name__ == "__main__":
    main()

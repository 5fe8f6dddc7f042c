# gasc

gasc is a standard-cell library for the SkyWater SKY130 process, drawn on a 16-track template of its own (site `gasc_16t`, 0.46 um by 5.44 um). No cell is drawn by hand. Each cell is described once in a stick file, `cells/NAME/NAME.stick`, from which the project's C++17 generator places the devices, routes them with its own maze router on li1 and met1, and writes the layout as a Magic `.mag` file and the schematic as CDL. Magic writes the LEF abstract from that layout. The library is built for an embedded FPGA tile with hard signed-digit arithmetic.

## Building

On a fresh machine, from the repository root:

    make
    make check

`make` builds the generator, the characteriser, the truth-table program `gasc_truth` and the unit tests into `build/bin/`, every cell's layout views into `build/cells/NAME/` and the site LEF into `build/tech/`. It then extracts each timed cell with `signoff extract`, characterises it at both corners of the specification and writes its Liberty files and Verilog model, and joins the Liberty files into `build/lib/gasc__CORNER.lib`. Last, it synthesises the block of `rtl/barrel8.sv` (a barrel shifter between registers of gasc_dff_1 in `rtl/register.sv`, a four-bit ripple subtractor and, in `rtl/cfgframes.sv`, two frames of configuration latches) onto the library with Yosys, places and routes it on `gasc_16t` rows with OpenROAD and merges its GDS with KLayout, in `build/block/` (doc/block.rst). That is everything that `signoff run signoff/gasc.toml` judges. `make layout` stops before the extraction, and `make block` builds the block and prints its report. A second `make` does nothing unless a source, stick file or rule changed, and `make -j` is safe.

`make check` runs the unit tests of the generator and the characteriser, the truth-table test of gasc_ppm_1, the Wp/Wn ratio study and its test, the licon.9 check on each cell's GDS and its tests, the tests of the study's gate, the router study, the characterisation, the three-stage mux chain test, the energy test of gasc_inv_2 against a deck of its own, the setup and WE pulse width of gasc_cfglat_1 against a bench of their own, the second simulation of gasc_dff_1 (`tests/test_dff_bench.py`) and its CLK pulse width with Q loaded up to max_capacitance (`tests/test_dff_pulse_load.py`), eight setup and hold points of gasc_dff_1 and gasc_cfglat_1 with a 2 ps step (`tests/test_constraint_step.py`), the characteriser against the kit's inv_2, mux2_1, dfxtp_1 and dlxtp_1 (`signoff run signoff/kit.toml --only liberty,arcs,reference`, which prints its median errors, and `signoff/kit_sequential.toml` for the sequential cells at ss), the second simulation of dfxtp_1 (`tests/test_dfxtp_bench.py`) and the Verilog models of a flip-flop and a latch in Icarus (`tests/test_sequential_verilog.py`), the four-bit ripples of gasc_ppm_1 and the kit's fa_1 against their tables, the block, its timing tests (the table sum, the worst path against ngspice and the launching flip-flop of the worst register path against ngspice) and its flow tests, then `signoff run signoff/gasc.toml` whole, and prints `signoff/pending`. Each stage prints its wall time when it ends, and the first stage that fails stops the run.

The router study (`tests/study.sh`) generates every stick file at the top of `tests/cases/` into `build/study/`, runs the licon.9 check on each, writes `build/study/study.toml` for the cases that route and runs `signoff run --only drc,lvs` on it. `tests/study_report.py` then reads signoff's `report.json` and prints a row for each case (routed, drc, lvs, licon.9, the width that its stick file asks and the width generated, the router's negotiation iterations, spare columns, CPU time and met1 area), the share of clean cases, the total width generated over the total asked and the router's totals. The study fails when fewer than 90% of its cases are clean. A case that is not clean must have a row `brief:study:CELL` in `signoff/pending`, and a clean case must not.

The views in `cells/` and `tech/` are committed, and sign-off compares each of them with its rebuilt twin in `build/`. After a change to a stick file, the generator or the characteriser, `make views` copies the rebuilt `.mag`, `.cdl` and `.lef` files and the site LEF into place, characterises the copied layouts and copies the rebuilt Liberty and Verilog files, for committing.

CI runs `.ci/run`, which installs the Debian packages that the build uses and then runs `make layout` and `make check` with an empty `HOME`, so that the characterisation is timed as a stage of its own.

## Tools

| tool | used for |
| --- | --- |
| g++ 12, GNU make | the generator, router, characteriser and unit tests |
| Magic | LEF abstracts, and signoff's DRC, extraction and LVS |
| netgen | signoff's LVS |
| ngspice | the characteriser, signoff's simulations and the project's benches |
| KLayout | the block's GDS merge, signoff's DRC with the kit's deck |
| Yosys, OpenSTA | the block's netlist and timing, signoff's Liberty checks |
| Icarus Verilog | the test of the flip-flop and latch Verilog models, and the tile's tests |
| OpenROAD | placement and routing of the block |
| `signoff` | the sign-off command |

The sky130A kit must be installed under `$PDK_ROOT`.

## Sign-off

The library is signed off only when the last line printed by `signoff run signoff/gasc.toml` is `SIGNOFF PASS`. After `make`, the run ends with `SIGNOFF OPEN` as long as every check that fails has its row in `signoff/pending`. `signoff/pending` lists what is open, with one row for each item not met and for each planned cell or check that is not built yet.

=====
Block
=====

The block ``barrel8`` is an 8-bit barrel shifter built from the library's row cells and placed and routed by OpenROAD on ``gasc_16t`` rows. It shifts or rotates a word left or right by 0 to 7 bits and can invert the result. The data word and the result are registered in gasc_dff_1. Beside the shifter the block holds a four-bit ripple subtractor of gasc_ppm_1 and two frames of four gasc_cfglat_1 each, written through D and WE and read back through the RI and RO chain. Its purpose is to show that the cells, as now drawn, place, route and pass sign-off in a block. ``make`` and ``make block`` build it from ``rtl/barrel8.sv``, ``rtl/register.sv`` and ``rtl/cfgframes.sv`` into ``build/block/``, and ``make check`` rebuilds it from scratch as its ``block`` stage, before ``signoff run signoff/gasc.toml`` judges it in the check ``routed``.

Design
======

===============  =========  =====  ===============================================================
port             direction  width  function
===============  =========  =====  ===============================================================
``clk``          input      1      clock of the data and result registers, rising edge
``data``         input      8      word to shift, registered before the shifter
``amount``       input      3      shift distance in bits
``right``        input      1      high shifts towards bit 0, low towards bit 7
``rotate``       input      1      high returns the bits shifted out at the other end
``fill``         input      1      value of the vacated bits while ``rotate`` is low
``complement``   input      1      high inverts every bit of ``result``
``result``       output     8      shifted word, registered after the complement
===============  =========  =====  ===============================================================

A right shift is made as a left shift of the bit-reversed word, and the result is reversed back, so one left shifter of three stages (1, 2 and 4 bits) serves both directions. The registers are instances of the module ``register`` (``rtl/register.sv``), one for ``data`` and one for ``result``. The other inputs enter the shifter directly, so the block has register-to-register paths from the data register and input-to-register paths from the control inputs. ``clk`` is a plain signal net with no clock tree or buffer, until gasc_buf_16 exists. A logical shift takes ``fill`` low, and an arithmetic right shift takes ``fill`` from ``data[7]``. The design contains no constant, because the library has no tie cell.

Synthesis
=========

Yosys reads the RTL with ``read_slang``, flattens it, and lowers it to single-bit multiplexers, inverters and flip-flops. ``flow/cells.v`` then maps every ``$_MUX_`` onto ``gasc_tgmux2_1`` (``S`` selects ``A1``), every ``$_NOT_`` onto ``gasc_inv_2`` and every ``$_DFF_P_`` onto ``gasc_dff_1``. ABC is not run, because it refuses a Liberty library with so few cell classes. The cell declarations come from ``build/lib/gasc__tt_025C_1v80.lib``. Inner wires are renamed before the netlist is written, so that each net has one name and the netlist holds instances alone, with no ``assign``.

=================================  =====  =================
function                           cells  cell
=================================  =====  =================
direction select at the input      8      gasc_tgmux2_1
shift stages                       24     gasc_tgmux2_1
rotate or fill for vacated bits    7      gasc_tgmux2_1
direction select at the output     8      gasc_tgmux2_1
complement select                  8      gasc_tgmux2_1
complement                         8      gasc_inv_2
data and result registers          16     gasc_dff_1
=================================  =====  =================

Beside the shifter, ``rtl/cfgframes.sv`` places two frames of four gasc_cfglat_1 each, as the tile will hold its configuration bits. The frames share the four data lines ``cfg_data``, each frame has its own strobe ``cfg_write`` and read select ``cfg_read``, and each column's readback chain runs from ``cfg_chain_in`` through RI and RO of frame 0 and frame 1 to ``cfg_chain_out``. The stored bits leave the block on ``cfg_bits``. The RTL instantiates the latches by name, so synthesis maps nothing onto them, and Yosys splits inner buses into single wires before the renaming, because flattening the frames otherwise left a slice of one bus as an alias of another, written as an ``assign``.

The netlist is ``build/block/barrel8.v``. It is not committed, because CI rebuilds it.

Floorplan
=========

``initialize_floorplan`` sizes a square core for 50% utilisation of the netlist's cell area, with a margin of 5.44 um (one row) at the bottom and top and 2.76 um (six sites) at the left and right, and fills it with whole rows of whole sites. The core's lower left corner is therefore at (2.76, 5.44) um, a whole number of sites and rows from the die origin, and the tracks keep their positions relative to the cells. The rest of the square is left above the top row and right of the last site, so the die extends 6.83 um above the core and 3.19 um to its right at commit d8dbf2a. The core then has 12 rows of 144 sites, alternately unflipped and flipped, so neighbouring rows share each rail and the n-well band at each VPWR rail.

``make_tracks`` takes each routing layer's pitch and offset from the kit's technology LEF. The li1 and met2 tracks then pass through the site centres, where the cells' pins are centred, and the met1 tracks through the pin centres in y. The 26 signal pins are placed on met3 at the die's left and right edges, at least four tracks apart.

Taps
====

``gasc_tap`` is inserted with::

   tapcell -distance 14.72 -tapcell_master gasc_tap

The distance is derived in doc/spec.rst, section "Tap spacing", from LU.2 and LU.3. No endcap is placed. The block has 18 taps.

Power grid
==========

The VPWR net connects every ``VPWR`` and ``VPB`` pin, and VGND every ``VGND`` and ``VNB`` pin.

======  ==========  ===========  =========  ==========  ====================================
layer   direction   width (um)   pitch      offset      use
======  ==========  ===========  =========  ==========  ====================================
met1    horizontal  0.48         row        rails       followpins over the cells' rails
met4    vertical    1.6          27.14 um   13.57 um    straps, via stacks to met1
met5    horizontal  1.6          27.2 um    13.6 um     straps and the VPWR and VGND pins
======  ==========  ===========  =========  ==========  ====================================

Offsets are measured from the core's lower left corner, and each pitch holds one strap of each net. A core narrower or lower than a pitch takes its own width or height as the pitch, with the first strap at a quarter of it, because pdngen refuses a grid with no room for a pair of straps. The block has four met4 and four met5 straps, two of each net on each layer.

Placement and routing
=====================

Global placement runs at a target density of 0.6, and detailed placement follows. ``check_placement`` runs after detailed placement and after the fill. Signal nets are routed on met1 to met4. The li1 pins are reached through mcon from met1, and met5 carries only the power grid. Global routing reduces the capacity of met1 to met4 by 20%, to leave the detailed router room. Detailed routing stops after 64 iterations at most. ``filler_placement`` then fills every empty site with ``gasc_fill_1``.

Every OpenROAD step runs with the same thread count, ``BLOCK_THREADS`` in the Makefile, which is 4. No step is run with a random option, so no seed is set. Runs on 8 cores and under ``taskset -c 0,1`` gave identical DEF and GDS files.

The routed block is written to ``build/block/barrel8.odb`` and ``build/block/barrel8.def``. ``flow/merge_gds.py`` reads the DEF with KLayout, through the kit's LEF/DEF layer map (``$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.map``), takes every cell's layout from the GDS that Magic writes (``build/gds/CELL.gds``) and none from LEF, and writes ``build/block/barrel8.gds`` without time stamps.

Checks
======

The flow stops with a non-zero exit when any of the following holds.

============================================================  ==========================================
condition                                                     checked by
============================================================  ==========================================
a cell other than the library's logic cells in the netlist    ``flow/synth.tcl``, and ``flow/block.tcl``
                                                              after linking
no gasc_inv_2, gasc_tgmux2_1, gasc_ppm_1, gasc_dff_1 or       ``flow/synth.tcl``
gasc_cfglat_1 in the netlist
a signal net without exactly one driver                       ``flow/block.tcl`` after linking
an illegal placement                                          ``check_placement``
a violation left by detailed routing                          ``detailed_route_num_drvs``, listed in
                                                              ``build/block/drt_violations.rpt``
a pin with no access point                                    the preferred access points of every
                                                              signal pin after routing
a row cell missing from the placed block                      ``flow/block.tcl`` after the fill
a placed cell with no layout in the merged GDS                ``flow/merge_gds.py``
============================================================  ==========================================

``tests/test_block_flow.py``, in the ``block tests`` stage of ``make check``, runs the flow's scripts on planted inputs, each of which must stop the flow with its message: a netlist holding gasc_tap as logic, a net with two drivers, a chain of 40 inverters (no gasc_tgmux2_1 in the placed block), a registered RTL mux with no inversion (no gasc_inv_2 after synthesis), a mux with an inversion and no register (no gasc_dff_1 after synthesis), a copy of ``flow/block.tcl`` whose detailed routing stops after its first iteration (violations left on the barrel shifter), and a merge without the layout of gasc_tgmux2_1. It also runs the flow unchanged, which must pass. The check of pins without an access point has no planted case yet.

Report
======

``make block`` prints ``build/block/report.txt``, one figure a line as a name and a value. Areas are in um2, lengths in um and times in seconds. It joins ``synth.rpt`` from Yosys, ``route.rpt`` from OpenROAD and ``merge.rpt`` from the merge. The logs are ``synth.log`` and ``route.log`` beside them.

Figures
=======

The figures come from commit d8dbf2a, built with ``make block`` on 8 cores and 4 OpenROAD threads, with every logic cell of the library in the block. The run times further down were measured at commit 25f48e4.

==================================  ====================
figure                              value
==================================  ====================
die                                 72.19 um x 77.55 um
core                                66.24 um x 65.28 um
core area                           4324.1 um2
rows                                12
gasc_tgmux2_1                       55
gasc_inv_2                          8
gasc_ppm_1                          4
gasc_dff_1                          16
gasc_cfglat_1                       8
gasc_tap                            28
gasc_fill_1                         812
cell area, logic and taps           2292.2 um2
utilisation, logic and taps         53.0%
pins                                64
detailed-routing violations         0
pins without an access point        0
==================================  ====================

Run time of each step, in seconds:

====================  ===========  ====================
step                  8 cores      taskset -c 0,1
====================  ===========  ====================
synthesis             0.16         0.05
read                  0.05         0.01
floorplan             0.02         0.00
tapcell               0.00         0.00
power grid            0.04         0.00
global placement      2.98         0.12
detailed placement    0.01         0.00
global routing        0.21         0.09
detailed routing      16.63        35.01
fill                  0.01         0.01
write                 0.01         0.01
GDS merge             0.02         0.03
``make block``        21.6         36.0
====================  ===========  ====================

Detailed routing takes nearly all of the time. Both runs were made while other jobs loaded the shared machine, and they wrote the same DEF. The registers, their clock net and the larger core took detailed routing from 3.7 s to 16.6 s on 8 cores, and global placement varied between 0.5 s and 3.0 s over the runs.

Met1 pads inside the cells
--------------------------

An mcon's met1 pad inside a cell is drawn with its longer enclosure along x (doc/spec.rst), so it no longer reaches within m1.2 of a horizontal met1 track above or below it. The detailed router's first iteration (``Number of violations`` after its 0th optimization iteration in ``build/block/route.log``) shows the effect on the barrel shifter, routed with the same netlist and flow from the cell LEF views of each commit, and both runs ended with no violation.

==================================  ==========================  ==========================
figure                              pads along y (be2a409)      pads along x (7094b8e)
==================================  ==========================  ==========================
violations after the 0th iteration  46                          14
violations after the 1st iteration  12                          4
==================================  ==========================  ==========================

Timing
======

OpenSTA times the synthesized netlist, whose logic the placed block keeps, with the library's Liberty of each corner (``tests/block_sta.tcl``). A clock of 100 ns is defined on ``clk``, with a transition of 0.05 ns and no tree, every input has a transition of 0.05 ns and every output the load of an A0 input of gasc_tgmux2_1, and no wire parasitics are read. Two groups of paths are reported, from the registers' clock pins and from the inputs, each to the registers' data pins. The figures come from commit d8dbf2a.

==============  =================  ==============  ==============  ==============
corner          register path      table sum       input path      table sum
==============  =================  ==============  ==============  ==============
tt_025C_1v80    1.700 ns           1.700 ns        1.299 ns        1.299 ns
ss_100C_1v60    2.529 ns           2.529 ns        1.910 ns        1.910 ns
==============  =================  ==============  ==============  ==============

The worst input path runs from ``right`` through seven muxes and one inverter to the data pin of a result register. A rising ``right`` selects the reversed word, whose bit 7 rotates into bit 0 in the 1-bit stage and moves through the 2-bit and 4-bit stages. The direction select at the output returns it, and the complement select passes its inverse:

=================  =================================  ==========
cell               function                           arc
=================  =================================  ==========
gasc_tgmux2_1      direction select at the input      S^ Y^
gasc_tgmux2_1      rotate or fill of the vacated bit  A1^ Y^
gasc_tgmux2_1      shift stage of 1 bit               A1^ Y^
gasc_tgmux2_1      shift stage of 2 bits              A1^ Y^
gasc_tgmux2_1      shift stage of 4 bits              A1^ Y^
gasc_tgmux2_1      direction select at the output     A1^ Y^
gasc_inv_2         complement                         A^ Yv
gasc_tgmux2_1      complement select                  A1v Yv
=================  =================================  ==========

``tests/test_block_sta.py`` adds up the Liberty table values along each path in Python, outside OpenSTA, at each arc's input slew and at the load of the pins that the arc drives (the rise or fall capacitance from Liberty), and fails beyond 1%. It tests how the path is read: the edge through each arc, the pins on each net and their loads. It cannot test the tables themselves, because both sides interpolate the same ones, and a library whose delays are all doubled passes it.

``tests/test_block_path.py`` compares STA with a simulation of the same path at tt_025C_1v80. The deck chains the extracted netlists of the path's cells (``build/extracted/CELL.spice``, from ``signoff extract signoff/gasc.toml CELL``) as the block connects them. A straight ramp drives ``right`` with STA's input slew of 0.05 ns from 20% to 80%. Each cell's other inputs are held at the levels that pass the edge, and a data input that may take either level holds the level that the edge leaves. The A0 input of the complement select lies on the path's net after the direction select at the output and is connected there. Each net carries the load that STA used: the inputs of the path's own cells as extracted, and a capacitor for the rest at their Liberty value, the result register's data pin included. The test fails when STA's path delay and the simulated one differ by more than 10% of the simulated delay.

The test also doubles every ``cell_rise`` and ``cell_fall`` value in a copy of the library and runs STA on it. A library with ``cell_rise`` and ``cell_fall`` swapped gave 1.200 ns, 2.6% from the simulation, on the unregistered block of commit f15a947, and passes, because the mux's rise and fall delays differ little. The edges of the Liberty tables are judged by signoff's ``arcs`` check.

A miss of the bound passes as a listed miss only while ``signoff/pending`` holds the row ``brief:block:worst-path-delay`` with its figure, and that row fails the test once the path is back within the bound. No such row is needed at present.

At commit d8dbf2a the input path gives 1.299 ns in STA and 1.244 ns in ngspice at tt_025C_1v80 (STA 4.4% above), and the doubled library 2.598 ns, which fails the comparison as it must.

The register path's first stage is gasc_dff_1's clock-to-Q, read from its ``rising_edge`` tables. Setup is not part of the path delay, and no hold check is reported. ``tests/test_block_register_launch.py`` simulates that first stage at each corner: the extracted gasc_dff_1, clocked by a straight ramp with STA's clock slew and loaded by STA's load, against STA's clock-to-Q delay. At commit d8dbf2a it gave:

==============  =====================  ==========  ==========  ====================
corner          edge, load             STA         ngspice     the other edge
==============  =====================  ==========  ==========  ====================
tt_025C_1v80    Q rising, 15.48 fF     0.3959 ns   0.3969 ns   0.3629 ns
ss_100C_1v60    Q rising, 15.89 fF     0.6053 ns   0.6065 ns   0.5724 ns
==============  =====================  ==========  ==========  ====================

STA's delay doubled and the other edge of Q both fail the comparison in the same test. The rest of the register path is not simulated, and ``signoff/pending`` lists it (brief:block:register-path-spice).

Sign-off
========

``signoff/gasc.toml`` names the block in its ``[routed]`` section (``build/block/barrel8.odb`` and ``build/block/barrel8.gds``). ``signoff run signoff/gasc.toml --only routed`` found every row cell in the block as now drawn, no violation in Magic's full rules or in the kit's KLayout deck, and the devices matching in LVS, at commit e0f096d with gasc_dff_1 (912 devices) and in the whole run of this step's landing with every logic cell. It does not check the block's timing, antennas or density.

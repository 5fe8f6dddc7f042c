==========================
gasc library specification
==========================

gasc is a standard-cell library for the SKY130 process (kit sky130A), drawn on a 16-track template and built for an embedded FPGA tile with hard signed-digit arithmetic. No cell is drawn by hand. Each cell is described once in a stick file, and the project's C++17 generator places its devices on a fixed grid, routes them with its own maze router on li1 and met1, and writes the layout as Magic ``.mag`` text and the schematic as CDL. Magic, netgen, ngspice, OpenROAD and the other tools work from these files, and ``signoff`` judges the result.

Site
====

A row cell is a whole number of sites wide. Rows are placed alternately unflipped and flipped about the x axis, so neighbouring rows share a rail and the n-well.

=============  ==============================================================
item           value
=============  ==============================================================
site           ``gasc_16t``, 0.46 by 5.44 um, CLASS CORE, SYMMETRY X Y
coordinates    Magic internal units of 0.005 um (magscale 1 2), every edge
               on that grid
cell origin    lower left corner, on the VGND rail centre
=============  ==============================================================

Template
========

Grid
----

==================  ===========================================================
item                value
==================  ===========================================================
horizontal tracks   y = 0.17 + 0.34 j, j = 0 to 15
signal tracks       1 to 14 (tracks 0 and 15 lie under the rails)
vertical grid       x = 0.23 k
contact columns     site centres, x = 0.23 + 0.46 m
gate columns        site edges, x = 0.46 m, inside the cell only
end columns         first and last contact columns 0.27 um from the cell edge,
                    first and last gate columns 0.48 um from it (R1)
edge inset          diffusion stays 0.145 um inside the left and right edges
==================  ===========================================================

The end columns follow the kit's cells. Diffusion, poly, li1 and met1 keep at least half of their spacing rule from the left and right edges, so any two cells abut in any flip.

Rails
-----

=====  ==========  ===========  =====================
rail   centre      met1 width   li1 (0.17 um wide)
=====  ==========  ===========  =====================
VGND   y = 0       0.48 um      y = -0.085 to 0.085
VPWR   y = 5.44    0.48 um      y = 5.355 to 5.525
=====  ==========  ===========  =====================

Both rails run the full cell width on met1 and on li1, joined by an mcon at every site centre.

Bands
-----

A cell holds one or two n-diffusion strips in the N band and one or two p-diffusion strips in the P band. Strip 0 of a band lies against the gap band between them, and strip 1, where there is one, against the rail. The gap band carries most gate contacts and horizontal li1.

==========  ======================================  ========================
band        strip edge                              finger width W
==========  ======================================  ========================
N           top edge at y = 1.935                   0.37 to 1.70 um
gap         gate contact slots on tracks 6, 7, 8    none
P           bottom edge at y = 3.21                 0.36 to 1.995 um
==========  ======================================  ========================

The top edge of the N strip keeps the licon.14 space between diffusion and the bottom of a poly licon on track 6. The bottom edge of the P strip sits above the top of a poly licon on track 8 by the licon.9 space to PSDM plus the psd.5a enclosure of p-diffusion by PSDM. The widest N finger leaves room below it for the poly end cap (0.13 um) and half of poly.2 before the cell edge, and the widest P finger does the same above it. Strip 1 of the N band has its bottom edge at y = 0.235 um and strip 1 of the P band its top edge at y = 5.205 um, the edges of the widest single finger. An hvt strip 1 of the P band has its top edge lower, at y = 5.07 um, so that its HVTP stays clear of the flipped row's across VPWR (see Implants and wells). Facing runs of the two strips of a band keep diff.space (0.27 um) between them, so their finger widths add up to 1.43 um at most in the N band and 1.725 um in the P band. The narrowest P finger is the 0.36 um that areaid.standardc allows. An N finger must be 0.37 um or wider, because its contacts end at y = 1.795 um below a pad on track 6 and start 0.06 um above the strip's bottom edge (licon.5c), which leaves 0.17 um for one licon only from 0.37 um on.

Gate contacts
-------------

A gate contact is a 0.17 um licon in a poly pad of 0.27 um (x) by 0.33 um (y), covered by li1 of 0.17 by 0.33 um. The generator places each pad in a slot before routing, and the router does not move it.

The gates of one net in one column that one poly stripe can join form a group, and each group takes one pad. A stripe joins both strips of a band where both gates carry one net, and the gates of strip 0 of both bands where they carry one net, running through the gap band. A gate of strip 1 whose strip 0 gate carries another net, or is missing, forms a group of its own (R15). The slots of a group are:

=========  =====================================================  =====================================
slot       place                                                  groups
=========  =====================================================  =====================================
gap        tracks 6, 7 and 8                                      with a gate of a strip 0
outside    below the N strip (tracks 1 to 5) or above the P       in a band with one strip
           strip (tracks 9 to 13)
between    between the two strips of a band                       in a band with two strips
=========  =====================================================  =====================================

Each slot is checked against the geometry of the cell before any plan is made. A pad's li1 keeps 0.17 um from the rail's li1, its licon keeps licon.14's 0.19 um from every diffusion, and its poly and its stripe keep poly.diff_space (0.075 um) from the diffusion of every strip that the group does not hold. The contact columns beside the pad must still hold one licon after their li1 clears the pad's li1 by 0.17 um, that is with every licon 0.415 um or more from the pad's centre. A pad whose licon lies within licon.9's 0.11 um of the PSDM band needs a notch, described below. Within one column the stripes of different nets, with their pads and their 0.13 um end caps, keep poly.2's 0.21 um between them. For a column of different N and P nets this leaves N on 6 with P on 8, N below the strip with P on 7 or 8, or N on 6 or 7 with P above the strip, and a pad below the N strip with a stripe that ends 0.13 um above the n-diffusion.

Pads in neighbouring gate columns (0.46 um apart) must lie two tracks apart or more (R2). On the same track they leave 0.19 um of poly space and on the next track 0.01 um, both under the 0.21 um of poly.2. Same-net pads of neighbouring columns on one track are joined by a poly strap, 0.33 um tall, and share the left pad's licon. Where one pad serves a gate of the N band and the other a gate of the P band, the strap is a poly jog: the gate's poly leaves its column in the gap band and runs along one track to the gate of the neighbouring column (R17). The crossed selects of a transmission-gate pair (S over SB in one column, SB over S in the next) take a jog on track 7 for one select, with the other select's pads below the N strip and above the P strip. Two notched pads are never placed in neighbouring columns.

A pad below the N strip sits on a track whose contacts beside it still fit below y = 1.795 um, so track 3 serves fingers up to 0.47 um, track 2 up to 0.81 um and track 1 up to 1.15 um. A pad between two N strips needs strips at least 0.55 um apart (the licon and licon.14 to both), and between two P strips 0.64 um (the notch and psd.5a to both).

The slot search walks the columns from left to right and stops after 1,000 complete plans. The plans with the fewest pads outside the gap band come first, and among the plans that need such pads, those with the fewest licons, so a jog is tried before separate pads. The first 12 are routed at each width, and a cell routes at most 240 plans and 1,000 negotiation iterations over all its spare columns, after which it is refused with the open nets of the attempt that left the fewest. When no plan exists, the generator adds a spare column just before the column where the search failed, and a column that has no valid option at all is refused with its position.

PSDM notches
------------

A licon whose licon.9 space reaches into the PSDM band (a pad above the P strip or between two P strips) takes a notch in the PSDM hint. Magic makes PSDM from p-diffusion grown by 0.125 um and closed, then adds the hint, so a notch stays empty only where it keeps 0.125 um from every p-diffusion, measured as a grown square.

===================  ============================================================
notch dimension      rule
===================  ============================================================
0.11 um round the    licon.9, poly licon to PSDM
licon (0.39 um)
at least 0.38 um     psd.2 across the notch, and psd.1 for the PSDM beside it:
wide and tall        a notch within 0.38 um of the cell's side opens onto it
top at y = 5.06 um   the 0.38 um PSDM band under VPWR stays whole in every cell,
                     gasc_tap included, so a neighbour's PSDM never faces a notch
0.125 um from        psd.5a, enclosure of p-diffusion by PSDM
p-diffusion
0.265 um2 or more    psd.10b, least area of a hole, for a notch between strips,
                     which is widened in x to reach it
===================  ============================================================

A notch above the P strip runs from 0.11 um below its licon up to y = 5.06 um, so its licon must stay 0.11 um below that band (track 13 at most), and the P finger under it must leave 0.125 um between the notch and the p-diffusion (0.32 um from the pad's centre to the diffusion). Notches closer than 0.38 um to each other merge.

Spare columns
-------------

A spare column is an empty gate position and a copy of the contact position before it. A contacted diffusion is repeated without a contact, and a shared diffusion (``~``) is repeated as shared diffusion, so a series stack runs on through the spare and the netlist does not change. Each spare widens the cell by one site, and the cell's area shows it.

When every slot plan of a cell fails to route, the generator adds a spare column where the open nets of the best plan (the plan with the fewest) clash. Each clash of the kept negotiation state and each fault of the final check marks its x, and a net with no path at all marks the x of each of its terminals. The generator tries up to four contact positions, those whose spare lies within one site of the most marks first and, among equals, nearest the middle mark, and keeps the first that routes, or else the one that leaves the fewest nets open. A failure with no mark (a pin with no free spot) puts the spare within two positions of a contact or gate of an open net, nearest the middle of those terminals. A cell takes at most four spare columns. A cell that still does not route is refused with the nets left open by its best plan.

Diffusion contacts
------------------

Diffusion contacts are spread evenly over each finger. At the ends of a diffusion run the diffusion encloses a contact by only 0.04 um in x (licon.5a), so every contact column keeps 0.06 um of diffusion above its top licon and below its bottom licon (licon.5c, the enclosure in one direction). Inside a run the gates' diffusion encloses a contact by more than 0.06 um in x. Their li1 keeps 0.17 um from the li1 of a gate contact in the next gate column, which lies only 0.04 um away in x, so the licons of an N contact column end at y = 1.795 um and those of a P contact column start at y = 3.305 um. The li1 over an end contact or an end gate contact is widened to cover the nearest router column as well, because a wire leaving it 0.04 um off its edge would make a jog narrower than li.1 across its corner.

Implants and wells
------------------

===================  =========================================================
layer                extent
===================  =========================================================
n-well               y = 2.55 to 5.63, x = -0.19 to the cell width + 0.19
MASKHINTS_NSDM       y = 0 to 2.55, full cell width
MASKHINTS_PSDM       y = 3.085 to 5.44, full cell width, less the notches
MASKHINTS_HVTP       each hvt run grown by 0.18 um
===================  =========================================================

Magic grows implants from diffusion when it writes GDS, and the hints fix the result. Each logic cell carries both implant hints across its whole width, the PSDM hint less its notches. No implant is drawn between the NSDM and PSDM hints, so the poly contacts of the gap band keep the licon.9 space from PSDM. The HVTP hint encloses each hvt run by 0.18 um (hvtp.3), keeps 0.18 um from every standard-threshold P gate (hvtp.4), and must stay 0.19 um, half of hvtp.2, inside every edge of the cell, because rows flip about the rails and cells abut in any order. A hint grown from a strip at the P band's usual top edge would end 0.055 um below VPWR and face its mirror image 0.11 um away, so an hvt strip 1 is placed lower, and the generator refuses an hvt run whose hint would cross that margin, such as one that reaches an end column. Neither of signoff's decks checks licon.9 against PSDM, so the project's own check (``tests/licon9.py``) runs on the GDS of every cell and of every study case in ``make check``. It reads the poly, licon, diffusion, n-well and PSDM layers of the GDS. A layer that is missing reads as empty, so a cell whose diffusion has no n-well or no poly, whose p-diffusion (diffusion in n-well) touches no PSDM, or whose gates have no poly licon cannot be judged and fails the check. The n-well overhangs the cell on three sides, so abutted and flipped rows share it.

Devices
-------

===========  ==================  =============================================
device       Magic type          model
===========  ==================  =============================================
nfet         scnfet              sky130_fd_pr__nfet_01v8, L = 0.15 um
pfet         scpfet              sky130_fd_pr__pfet_01v8, L = 0.15 um
hvt pfet     scpfethvt           sky130_fd_pr__pfet_01v8_hvt, L = 0.15 um
===========  ==================  =============================================

The standard-cell device types put areaid.standardc (81/4) in the GDS, which sets the minimum finger width to 0.36 um. Only latch pull-ups use the hvt pfet. Magic extraction names an scnfet under 0.42 um ``sky130_fd_pr__special_nfet_01v8`` (and an hvt pfet under 0.42 um ``sky130_fd_pr__special_pfet_01v8_hvt``), and the CDL writer names the same models. The cells keep their N fingers at 0.42 um or more, so each nfet in them is a ``sky130_fd_pr__nfet_01v8``, although the stick format accepts 0.37 um.

Supplies
========

=====  ==============================  =======================================
port   connects to                     cells
=====  ==============================  =======================================
VPWR   met1 rail at the top            all cells
VGND   met1 rail at the bottom         all cells
VPB    n-well (body of the pfets)      logic cells and gasc_fill_1
VNB    substrate (body of the nfets)   logic cells and gasc_fill_1
=====  ==============================  =======================================

The supply ports are named as in the kit's cells. Wells are tied only in gasc_tap, which joins VPB to VPWR and VNB to VGND and therefore has VPWR and VGND as its only ports. A stick file does not declare supplies.

Stick format
============

Each cell is one text file, ``cells/NAME/NAME.stick``, and it is the only source of both the layout and the schematic. A statement takes one line, and ``#`` starts a comment.

==================================  ===========================================
statement                           meaning
==================================  ===========================================
``cell NAME``                       the cell's name, ``gasc_`` and then a-z,
                                    0-9 or ``_``, before any other statement
``port NAME in|out|inout``          a signal port, in port order
``net NAME ...``                    internal nets
``function PIN = EXPR``             Liberty-style function of an output port
``strip n|p ROW [hvt]``             starts a diffusion strip in row ROW of
                                    its band (0 against the gap band), with
                                    ``hvt`` allowed on p strips only
``col TOKEN ...``                   appends positions to the last strip
``pin NAME m``                      puts pin NAME over site m, counted from 0
``tap SITES``                       a tap cell of SITES sites
``fill SITES``                      a fill cell of SITES sites
==================================  ===========================================

Positions along a strip alternate between contact columns (even positions, from 0) and gate columns (odd positions). A strip holds an odd count of five positions or more, and the longest strip sets the cell's width of (positions + 1) / 2 sites.

=========  ==========  =========================================================
token      position    meaning
=========  ==========  =========================================================
``NET``    contact     diffusion contacted to net NET
``~``      contact     shared diffusion with no contact, between two gates
``NET/W``  gate        a finger of gate net NET and width W um (0.005 um grid)
``.``      either      nothing
=========  ==========  =========================================================

Gates of one net in one column share a poly stripe across both bands. A tap or fill cell holds only its ``cell`` statement and its ``tap`` or ``fill`` statement. The CDL writer emits one device for each finger, with the kit's model names, so the schematic comes from the stick file and not from the layout. gasc_inv_2 is described by:

.. code-block:: text

   cell gasc_inv_2
   port A in
   port Y out
   function Y = !A
   strip n 0
   col VGND A/0.65 Y A/0.65 VGND
   strip p 0
   col VPWR A/1.99 Y A/1.99 VPWR

A stick file that is garbled or inconsistent is refused with its file, line and reason, and nothing is written. The refusals include:

- an unknown statement, a repeated or missing ``cell`` statement, or a bad name
- an unknown net in a strip, function or pin, or a supply used as a port or net
- a port or net that no strip connects, or a function on an input port
- a finger below the band's minimum (0.37 um for N, 0.36 um for P), above its maximum, or off the 0.005 um grid
- a gate entry on a contact position, or a contact net or ``~`` on a gate position
- an unknown device, such as ``strip n 0 hvt`` (an hvt nfet)
- an hvt run whose HVTP would come within 0.19 um of the cell's edge, or within 0.18 um of a standard-threshold P gate
- two strips of one band closer than diff.space, or a strip 1 gate of another net than strip 0 beside another strip 1 gate (R15)
- fingers of different widths in one diffusion run, which would need a stepped diffusion edge
- a tap or fill cell with ports, nets, strips or pins
- an unknown kit, such as ``--kit nokit``

Generator and router
====================

The generator reads the stick file and the rule table (``tech/sky130.rules``, the kit's rules that the generator and router use, in um), assigns the gate contact slots, draws diffusion, poly, contacts and the rails, and hands the terminals to the router.

The router is a Lee/A* maze router on a grid of li1 and met1 nodes at x = 0.23 k and y = 0.17 + 0.34 j, with mcon as the only via. Terminals are the li1 over diffusion and poly contacts, the rails and the pins. Each candidate step is checked geometrically against the kit's li1, mcon and met1 width, spacing and enclosure rules, so the grid alone never decides spacing. Nets are ordered by a fixed rule (the rails first, then by span and name), and multi-terminal nets grow as trees. Two vias of one wire lie at least two straight steps or three steps apart, which keeps mcon.2. The router is kept in four files of ``src/gen``: the A* search (``search.cpp``), the negotiation loop (``negotiate.cpp``), the final wiring check with the notch fill (``wiring.cpp``) and the pin placement around them (``router.cpp``).

Nets negotiate for the grid as in PathFinder (McMurchie and Ebeling). A step that meets a fixed shape of another net (a diffusion or poly contact's li1, a rail, a placed pin with the met1 kept free above it) is refused. A step whose wire would short or come closer than the spacing to another net's wire is allowed and priced as sharing: it costs (base + history) times (1 + sharing factor times the number of nets it clashes with). The first iteration routes every net with the sharing factor at 0. After each iteration every node of two clashing wires adds the history step to its history cost, only the nets in a clash are ripped up and routed again, and the sharing factor is set to 0.5 and then grows by a factor of 1.6 each iteration. A state with no clash goes to the final check of the whole wiring. Each fault that the check finds counts as a clash, adds the history step at every node within the spacing of it, and marks those nodes for the faulting net, so that a step into them is priced as one more clash. The nets of the fault and every net with a wire within twice the spacing of it are routed again. A net that finds no path in the first iteration, while sharing is free, has none, and negotiation ends there. The state with the fewest clashes is kept, a net with no path counting before any clash. When negotiation ends without a clean state, the nets of the kept state's clashes and faults and the nets with no path are the open nets, and the pins of the open nets move to their next spot for the next of three pin placements. Every limit is a count.

==================================================  ==========
limit                                               value
==================================================  ==========
iterations of one negotiation                       40
iterations without fewer clashes that end it        6
pin placements tried for one slot plan              3
spots tried by the pin search in one placement      20,000
states expanded by one search                       200,000
history step                                        8
sharing factor in the second iteration              0.5
growth of the sharing factor an iteration           1.6 times
sharing factor, at most                             200
slot plans routed at one width                      12
slot plans routed for one cell                      240
iterations for one cell, over every spare column    1,000
spare columns                                       4
positions tried for each spare column               4
==================================================  ==========

========================  ====
step                      cost
========================  ====
li1, along x              10
li1, along y              12
met1, along y             20
met1, along x             26
via                       50
bend, added to the step   10
========================  ====

The bend cost keeps wires straight. Without it, paths of equal length tie and the search returns staircases of one-track jogs.

An mcon's met1 pad is 0.29 um along x and 0.23 um along y, its 0.06 um enclosure of m1.5 on the left and right and 0.03 um above and below. Turned this way, a pad centred on a track leaves 0.155 um to a met1 wire on the next track, above m1.2's 0.14 um, so the horizontal met1 tracks above and below it stay open to the block router and to the cell's own wires. Along x the wider pad blocks nothing more, because a met1 wire in the next column is under the spacing with either pad.

Spacing between corners is the straight-line distance from corner to corner, which is how Magic and the kit's KLayout deck measure it (Magic reports li1 corners 0.12 um apart in x and in y, and passes them at 0.13 um). After the last net, gaps narrower than the spacing between two parts of one net are filled where other nets leave room. This covers gaps along a row or a column and convex corners of one net that face each other closer than the spacing, which both decks report as li.3 or m1.2 faults although the net is one. Such a corner pair gets a block that reaches one wire width into both shapes, because a smaller block that met a shape only at its corner would leave a neck under li.1. The whole wiring is then checked once more for shorts, spacing, notches and facing corners before the cell is accepted.

Pins are li1, centred on a site centre and on a signal track, and not under a rail. Without a ``pin`` statement the router tries the spots on the net's own li1 first, then the sites nearest the net's contacts, on the gap tracks before the others. A pin's li1 square is always drawn, because a spot on its own net's li1 may overhang that li1, and a label off li1 leaves the port floating. A pin that finds no free spot moves the pin placed before it to its next spot. The met1 above each pin, 0.23 um along x and 0.29 um along y, is kept free of other nets, so the block router can reach it.

A cell that does not route with four spare columns, or within its budget of plans and iterations, is a failure. The generator names the nets left open, exits non-zero and writes no file, so a partly routed cell never reaches the views. Output is deterministic. The same stick file and rule table give the same ``.mag`` and CDL byte for byte, and the ``.mag`` carries the fixed timestamp 1.

Router study
------------

The router study runs the generator on every stick file at the top of ``tests/cases`` (``tests/study.sh``, in ``make check``). These cells are written for the study and are not library cells. For each case it records whether the cell routed, the width that the stick file asks and the width generated, and the project's licon.9 check on its GDS. ``signoff run --only drc,lvs`` then judges every routed case, and ``tests/study_report.py`` reads signoff's report and prints one row a case, the share of clean cases and the total width generated over the total asked. A case is clean when it routed and passes drc, every lvs item and licon.9. A case that is not clean must have a row ``brief:study:CELL`` in ``signoff/pending``, and a clean case must not. The study fails when fewer than 90% of all its cases are clean, when a miss has no row, or when signoff's report is missing. The generator writes its effort to a small file (``--stats``), and each row also shows the negotiation iterations, the spare columns, the generator's CPU time and the met1 area of the router's wires, with their totals. The CPU time is a measurement only, since every limit of the router is a count.

The study holds 40 cases. Besides static gates, folded devices and transmission-gate cells, they cover one-hot 3:1 and 4:1 pass-gate muxes with their select inverters, transmission-gate latches and a master-slave flip-flop whose input and feedback gates are crossed clock pairs around the storage node, a clocked-inverter keeper, a latch of two clocked inverters, and and-or-invert gates of 12, 18 and 24 devices. In the run of commit f08463f on this machine (8 cores, shared with other work), 36 of the 40 cases were clean (90.0%). The 36 routed cases took 224 sites for 209 asked (1.07 times), with 8,027 iterations, 19 spare columns and 101.8 s of generator CPU time over all 40. The misses are gasc_and2_outer (no slot plan), gasc_fa_mirror, gasc_aoi3333 and gasc_mux4_onehot, each with a net that finds no path at all, and each is listed with its reason in ``signoff/pending``.

The 27 cases that the study held before negotiation were generated once more with the generator of commit be2a409, four cases at a time, on the same machine, and the figures below compare that run with the study run of commit f08463f.

==================================  ===========  ===========
27 earlier cases                    be2a409      f08463f
==================================  ===========  ===========
routed                              25           25
sites generated (25 routed)         126          126
sites asked (25 routed)             116          116
routed at the asked width           17           17
generator CPU time, all 27          48.5 s       30.2 s
==================================  ===========  ===========

Two cases changed width: gasc_o31a_4 came down from 10 sites to its asked 9, and gasc_carry_mirror went from 6 to 7 because only 12 slot plans are now routed at a width before a spare is tried. gasc_tgate_pair still takes 5 sites for 3, and gasc_fa_mirror still does not route. Of the new cases, gasc_mux3_onehot, gasc_aoi333 and gasc_dff_ms did not route with the generator of be2a409 and route now.

Views
=====

The views of a cell live beside its stick file in ``cells/NAME/``. Generated files name their generator, in the first line or, for ``.mag``, in the GENERATOR property.

======================================  ===================================  =========
view                                    made by                              committed
======================================  ===================================  =========
``cells/NAME/NAME.stick``               the source, not generated            yes
``cells/NAME/NAME.cdl``                 gasc_gen, from the stick file        yes
``cells/NAME/NAME.mag``                 gasc_gen, from the router            yes
``cells/NAME/NAME.lef``                 Magic (``magic/lef.tcl``)            yes
``tech/gasc_16t.lef``                   ``gasc_gen --site``                  yes
``cells/NAME/NAME.v``                   ``gasc_char verilog``                yes
``cells/NAME/NAME__tt_025C_1v80.lib``   ``gasc_char liberty``                yes
``cells/NAME/NAME__ss_100C_1v60.lib``   ``gasc_char liberty``                yes
``cells/NAME/NAME.md``                  datasheet generator (not built yet)  yes
``build/cells/NAME/``                   ``make``                             no
``build/lib/gasc__CORNER.lib``          ``gasc_char library``, header and    no
                                        every cell file
``build/gds``, ``build/extracted``      Magic and ``signoff extract``        no
======================================  ===================================  =========

``make views`` copies the rebuilt views into place, and signoff compares each committed view with the one just built.

Cells
=====

===============  ===========================  ==================================  ===============================
cell             function                     devices                             kit cell compared
===============  ===========================  ==================================  ===============================
gasc_inv_2       Y = !A                       two N and two P fingers, 3 sites    sky130_fd_sc_hd__inv_2
gasc_tgmux2_1    Y = S ? A1 : A0              10 devices, 8 sites                 sky130_fd_sc_hd__mux2_1
gasc_ppm_1       x + y - z = 2c - s           28 devices, 10 sites                sky130_fd_sc_hd__fa_1
gasc_dff_1       Q takes D at CLK rising      24 devices, 15 sites                sky130_fd_sc_hd__dfxtp_1
gasc_cfglat_1    Q latches D while WE;        24 devices, 18 sites                sky130_fd_sc_hd__dlxtp_1
                 RO = RE ? Q : RI
gasc_tap         VPWR to VPB, VGND to VNB     ptap and ntap, 1 site               none
gasc_fill_1      none                         none, 1 site                        none
===============  ===========================  ==================================  ===============================

gasc_inv_2
----------

The P to N width ratio was set by DC sweeps of an inverter with one finger a side (L = 0.15 um, sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) at tt, 1.8 V and 25 C, in which a bisection of 20 steps finds the P width that places V(in) = V(out) at VDD/2 (``ngspice -b bench/inv_ratio.sp``). The ratio of 1.63 in FIR Filter IC Design Using Redundant Binary Number Systems, section 4.2, belongs to a 90 nm process and is not used.

=========  ==================  =======
Wn (um)    Wp at VDD/2 (um)    Wp/Wn
=========  ==================  =======
0.65       2.092               3.22
0.42       1.166               2.78
=========  ==================  =======

A slow input ramp at Wn = 0.65 um and Wp = 2.092 um gives the same threshold as the sweep within 0.001% (``ngspice -b bench/inv_ramp.sp``). ``tests/test_ratio.py`` in ``make check`` runs the study and that bench. It fails when the threshold at the Wp that the study finds for either Wn lies more than 0.5% from VDD/2, when the bench's Wp differs from the study's by more than 0.0005 um, when the bench's swept threshold lies more than 0.5% from VDD/2, or when its ramp and sweep differ by more than 1%. At commit 05b62f6 the study found 2.09178 um and 1.16609 um, each with its threshold at 0.500000 of VDD, and the bench swept 0.500003 of VDD. A P finger of 2.092 um exceeds the 1.995 um limit, so gasc_inv_2 keeps two N fingers of 0.65 um, the pull-down of sky130_fd_sc_hd__inv_2, and two P fingers of 1.99 um, a ratio of 3.06. The extracted cell switches at 0.4986 of VDD at tt_025C_1v80, inside the 0.48 to 0.52 of the row inv_switching_threshold, and at 0.5254 of VDD (0.841 V) at ss_100C_1v60, where the threshold is reported and not bound (``signoff sim signoff/gasc.toml inv_vm --corner tt_025C_1v80`` and ``--corner ss_100C_1v60``).

gasc_tgmux2_1
-------------

gasc_tgmux2_1 is the mux of the tile's LUT2 and of the frame register's capture path. Two transmission gates pass A0 while S is low and A1 while S is high to an inner node M, and two inverters restore M to full swing at Y, so a tree of muxes and the cell after it see rail levels and a bounded slew. The select inverter is inside the cell.

===========  ===========================  ============  ============  =========================================
devices      nets                         N (um)        P (um)        reason
===========  ===========================  ============  ============  =========================================
gate A0      A0 to M, N on SB, P on S     0.42          0.84          least N width of sky130_fd_pr__nfet_01v8,
                                                                      P twice N for a level pass in both senses
gate A1      A1 to M, N on S, P on SB     0.42          0.84          as gate A0
select       S to SB                      0.42          0.84          drives only the four gates of the pass
inverter                                                              devices
buffer       M to MB, MB to Y             2 x 0.65      2 x 1.30      the output N of sky130_fd_sc_hd__mux2_1,
                                                                      P twice N; both inverters share one run
===========  ===========================  ============  ============  =========================================

The buffer and the pass gates lie in the strips against the gap band, the buffer to the left. The select inverter lies in the strips against the rails, its N gate under the inner N gate of S and its P gate under the inner P gate of S, so each of its gates shares a poly stripe with a pass gate and its diffusion needs no break of its own. The two pass-gate columns carry crossed selects, for which no slot plan exists in neighbouring columns once each band has two strips, so the generator adds one spare column between them, and the cell is 8 sites wide where its stick file asks 7.

In the tile's LUT2, two muxes select among four configuration latches on the first input and a third selects between them on the second. The slowest path runs from the select of a first-level mux through its output to a data input of the second-level mux. A0 and A1 are positive unate, so the edge that leaves the first mux is the edge that leaves the second. The table below adds the two arcs with one edge through both, at the middle grid point of the tables (input slew 122.5 ps and load 9.30 fF at tt_025C_1v80, 223.6 ps and 13.57 fF at ss_100C_1v60).

=============  ======  =========  ==========  ==========  ========
corner         edge    S to Y     A0 to Y     A1 to Y     path
=============  ======  =========  ==========  ==========  ========
tt_025C_1v80   rise    215.2 ps   172.2 ps    173.9 ps    389.1 ps
tt_025C_1v80   fall    221.5 ps   168.8 ps    164.6 ps    390.2 ps
ss_100C_1v60   rise    378.1 ps   303.9 ps    306.1 ps    684.2 ps
ss_100C_1v60   fall    373.9 ps   303.6 ps    297.4 ps    677.4 ps
=============  ======  =========  ==========  ==========  ========

The path column takes the slower data input. The slowest path therefore falls through A0 at tt (0.39 ns) and rises through A1 at ss (0.68 ns). The figures are read from the Liberty files of commit a57f0af, which a characterisation run at commit be2a409 reproduced byte for byte.

gasc_ppm_1
----------

gasc_ppm_1 is the plus-plus-minus adder of the tile's redundant-binary arithmetic. It adds two bits and subtracts a third, x + y - z = 2c - s, as in FIR Filter IC Design Using Redundant Binary Number Systems, section 2.5. That document's 10-transistor cell loses a threshold on its outputs and is not used. Adding 1 to both sides gives x + y + !z = 2c + !s, so the cell is a full adder on x, y and !z whose sum output is inverted. A static mirror adder on x, y and zb = !z gives !c at its carry node cn and !(x ^ y ^ zb) = x ^ y ^ z = s at its sum node, so the sum node is the output s, and one inverter restores c.

======  ===  ===  ===  ===
x       y    z    c    s
======  ===  ===  ===  ===
0       0    0    0    0
0       0    1    0    1
0       1    0    1    1
0       1    1    0    0
1       0    0    1    1
1       0    1    0    0
1       1    0    1    0
1       1    1    1    1
======  ===  ===  ===  ===

The table is computed from the relation by ``gasc_truth table 'x + y - z = 2c - s'`` (``src/truth``), which takes the relation's signs and weights and so serves gasc_mmp_1 (x - y - z = s - 2c) as well. ``tests/test_truth.py`` runs ``gasc_truth check`` on the stick file's functions and on the committed Liberty and Verilog of the cell, which must agree in all eight vectors. A copy of the stick file with c changed in one vector (``tests/cases/truth/gasc_ppm_1_one_vector.stick``) must fail it. signoff's logic check runs every vector on the extracted netlist at both corners.

==============  ================================  ============  ============
devices         nets                              N (um)        P (um)
==============  ================================  ============  ============
z inverter      z to zb                           0.42          0.86
carry stage     x, y, zb to cn, 10 devices        0.42          0.86
sum stage       x, y, zb, cn to s, 14 devices     0.42          0.86
c inverter      cn to c                           0.42          0.86
==============  ================================  ============  ============

Every N finger has the least width of sky130_fd_pr__nfet_01v8. The ratio study asks about 3.2 times that for P, but the two P strips of a band hold 1.725 um of finger together, so every P finger is 0.86 um, a ratio of 2.05. Fingers of one run share a width (R21), so every strip carries one width. The z inverter and the sum stage lie in the strips against the gap band, and the carry stage and the c inverter in the outer strips. Each outer gate lies under an inner gate of the same net, so each column carries one net through both strips of its band and takes one pad in the gap band.

The stick file asks 9 sites. At that width the router finds no path for the sum stage's inner N node ny, whose two contacts lie ten positions apart in the inner N strip, in any of the 12 slot plans that it routes, so the generator adds one spare column and the cell is 10 sites wide, 1.25 times the area of sky130_fd_sc_hd__fa_1. Twenty-four arrangements of the two stages in 9 sites, each with every outer gate under an inner gate of its net, were generated with P fingers of 0.86 um and of 0.64 um, with the spare columns turned off in a copy of the generator, and none routed: 36 of the 48 left ny without a path and 12 VGND.

gasc_cfglat_1
-------------

gasc_cfglat_1 holds one configuration bit of the tile. While WE is high a transmission gate writes D into the storage node X, and an inverter drives QN from X. While WE is low a clocked inverter from QN, the keeper, holds X. Its pull-down is gated by WEB and its pull-up by WE, so the keeper is off during a write and D never fights it. A second inverter drives Q from QN, so the loads of Q never reach the storage loop. The readback mux passes Q to RO while RE is high and RI while RE is low, through two transmission gates into a node M that a two-inverter buffer restores, so a chain of cells through RI and RO sees rail levels at every stage.

===========  =================================  ============  ============  =======================================
devices      nets                               N (um)        P (um)        reason
===========  =================================  ============  ============  =======================================
WE inverter  WE to WEB                          0.42          0.84          drives the write gate and the keeper
write gate   D to X, N on WE, P on WEB          0.42          0.84          least N width, P twice N
storage      X to QN                            0.42          0.84          drives only the keeper and Q's inverter
inverter
keeper       QN to X, N stack on QN and WEB,    2 x 0.42      2 x 0.42 hvt  off while WE is high, hvt P devices
             P stack on QN and WE                                           for a low leakage of the held bit
Q inverter   QN to Q                            0.42          0.84          the bit's output to the tile
RE inverter  RE to REB                          0.42          0.84          drives the four readback gates
readback     Q to M on RE, RI to M on REB       2 x 0.42      2 x 0.84      as gasc_tgmux2_1's pass gates
gates
buffer       M to MB, MB to RO                  2 x 0.42      2 x 0.84      one RI input of the next cell
dummy        gate on VGND between WEB and D,    0.42          0.84          ends the WE inverter's run in one site
             gate on VPWR likewise                                          where an open break takes two
===========  =================================  ============  ============  =======================================

The N strip and the inner P strip run, from the left, the RE inverter, the buffer, the readback gates, the Q and WE inverters, the dummy pair, the write gate, the keeper's pull-down and the storage inverter. The keeper's pull-up lies in an hvt strip against VPWR, its QN gate over the Q inverter's P gate and its WE gate over the WE inverter's, so each shares a poly stripe with the device below it and needs no pad between the strips. The stick file asks 17 sites and the generator adds one spare column, so the cell is 18 sites wide, 45.04 um2 or 3.0 times sky130_fd_sc_hd__dlxtp_1 (commit 8ee32ef). A form with three dummy pairs in place of the open breaks asks 15 sites and did not route within the generator's budget, with up to four spare columns.

The retention bench (``bench/cfglat_retention.sp``) writes a 1 into one latch and a 0 into another with a 4 ns WE strobe, turns D of each to the opposite level and holds it for 200 us with WE low. The locked rows cfglat_keeps_one and cfglat_keeps_zero read V(Q) at the end of the hold, at both corners, on the extracted cell (R11). The keeper fault (``tests/faults/cfglat_cut_keeper.patch``) connects the keeper's pull-up to a net of its own and ties the WEB gate of its pull-down to VGND, so X floats while WE is low. A floating X that holds 0 is lost within the hold, and one that holds 1 survives it, held up by the leakage of the write gate's P diffusion, so the fault fails cfglat_keeps_zero only, at both corners (``signoff sim`` on the patched copy: 4.9e-6 of VDD kept at ss_100C_1v60 against 0.9 asked).

The readback bench (``bench/cfglat_readback.sp``) writes both levels, raises RE with RI at the opposite level of each stored bit and reads RO, then lowers RE and drives RI low past a stored 1 and high past a stored 0. Its four rows (cfglat_reads_one, cfglat_reads_zero, cfglat_passes_ri_low and cfglat_passes_ri_high) ask 0.9 of the swing at both corners, and signoff's logic check covers the other vectors on the Verilog model.

gasc_dff_1
----------

gasc_dff_1 is the flip-flop of the tile's slices and of the frame register. Q takes D at the rising edge of CLK (``function Q = ff(CLK, D)``). It is a static master-slave pair of transmission-gate latches, and two clock inverters inside the cell make CKB and CK from CLK, so the cell has one clock pin. While CLK is low the master's gate passes D to M and the slave holds S, and while CLK is high the master holds M and its gate passes MB to S. Each latch holds its node with a clocked inverter, whose clock devices sit next to the node. The slave keeper reads SB from an inverter of its own, and the output inverter drives Q alone, so the load on Q never enters the slave's loop.

==============  ===============================  ======  ======  ==========================================
devices         nets                             N (um)  P (um)  use
==============  ===============================  ======  ======  ==========================================
clock           CLK to CKB, CKB to CK            0.42    0.84    one clock pin, and both clock senses
inverters                                                        made inside the cell
master gate     D to M, N on CKB, P on CK        0.42    0.84    open while CLK is low
master          M to MB                          0.42    0.84    drives the slave gate and the master
inverter                                                         keeper
master keeper   MB to M, N on CK, P on CKB       0.42    0.84    holds M while CLK is high
slave gate      MB to S, N on CK, P on CKB       0.42    0.84    open while CLK is high
slave inverter  S to SB                          0.42    0.84    drives the slave keeper only
slave keeper    SB to S, N on CKB, P on CK       0.42    0.84    holds S while CLK is low
output          S to Q                           0.42    0.84    drives Q only
inverter
rail-tied       between CKB and Q, N on VGND,    0.42    0.84    always off, joins two diffusion runs
gates           P on VPWR
==============  ===============================  ======  ======  ==========================================

All fingers are 0.42 um (N) and 0.84 um (P). In each band's diffusion graph the rail, the clock inverters' outputs, Q, SB and D have odd degree, so each band needs three runs. The clock inverters and the output inverter form the first two, joined by the rail-tied gate, and the third runs from SB to D through the slave inverter, the slave and the master, with the keepers' series devices on shared diffusion (``~``). A break of one empty site separates it from the output inverter. The master gate and the master keeper, and the slave gate and the slave keeper, are crossed clock pairs in neighbouring columns.

The cell is 15 sites wide, as its stick file asks (37.54 um2, 1.875 times sky130_fd_sc_hd__dfxtp_1). With the generator of commit 0240740, 96 orders of the three runs joined by two rail-tied gates (14 sites asked) routed in 17 sites at best, and of 192 orders joined by one such gate and one break (15 sites asked) only the cell's order routed in 15 sites. Without a ``pin`` statement the router placed CLK over site 1 and reached its gate through about 14 um of met1 around the cell, which gave CLK 5.8 fF at tt_025C_1v80. The stick file therefore puts CLK over site 0, where li1 alone joins it to its gate (2.3 fF).

The Liberty searches the least CLK pulse width at the lightest load. ``tests/test_dff_pulse_load.py``, in the ``dff bench`` stage of ``make check``, runs the extracted cell at both corners with Q at the Liberty's max_capacitance and at half of it, searches the least CLK high pulse that stores both values, and fails where it exceeds the Liberty's min_pulse_width at a CLK slew of 10 ps.

gasc_tap and gasc_fill_1
------------------------

gasc_tap places a ptap 0.17 um wide in the N band and an ntap 0.17 um wide in the P band, each with its contact column at the site centre and li1 to its rail. Its ptap needs p+ and its ntap n+ implant, so it carries implant islands instead of the logic cells' bands (R3):

=======================  ====================================================
region                   implant
=======================  ====================================================
y = 0 to 0.38            NSDM, continuing the neighbours' band under VGND
y = 0.38 to 2.705        PSDM island over the ptap
y = 2.93 to 5.06         NSDM island over the ntap
y = 5.06 to 5.44         PSDM, continuing the neighbours' band under VPWR
=======================  ====================================================

Each island keeps the implant spacing of 0.38 um from the neighbours' band of the other implant. gasc_fill_1 holds the rails with their li1 and mcon, the n-well and the implant hints only.

Tap spacing
===========

The kit's latch-up rules are LU.2 (every n-diffusion within 15.0 um of a p-tap) and LU.3 (every p-diffusion within 15.0 um of an n-tap). The figures below come from the kit's Magic technology file (``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech``, version 1.0.493), in its ``drc`` output style and the ``full`` rule variant. There, ``ptap_reach`` starts from the tap contact type ``psc`` (a tap licon contacted to li1) outside deep n-well and is grown 16 times by 0.84 um and once by 0.635 um, losing all n-well after every step, and ``ptap_missing`` (n-diffusion left uncovered) must be empty. ``ntap_reach`` starts from ``nsc`` and is grown 11 times by 1.27 um and once by 0.945 um, keeping only n-well after every step, and ``ntap_missing`` must be empty. Both grow 14.915 um in total from a licon of 0.17 um, which is 15.0 um from its centre. The ``grow`` operator keeps corners square, so the reach is a square about the licon centre and not a circle, and neither reach crosses an n-well. In a trial of LU.2 in Magic with these rules, n-diffusion 14.99 um from the licon centre in both x and y passed, n-diffusion 15.01 um away in x alone failed, and a 1 um wide n-well wall across the path made diffusion 5 um away fail.

All cells, gasc_fill_1 included, carry the n-well across their width, so in a filled row the n-well runs the row's length and the rows form horizontal bands. Each p band is shared by the two rows that meet at a VGND rail and each n band by the two rows that meet at a VPWR rail, and both are under 6 um tall. Only the horizontal distance from a diffusion to the nearest tap licon centre in its band therefore counts. The licons of gasc_tap are centred 0.23 um from its left edge.

The OpenROAD tapcell documentation defines ``-distance`` as the distance between tap cells in the checkerboard. With the installed OpenROAD (26Q2) on empty ``gasc_16t`` rows of 33 to 420 sites, in blocks of 2, 3 and 5 rows, tapcell placed taps every ``-distance`` in the first and last rows and every twice ``-distance`` in the other rows, each position rounded down to the site grid. The first tap of a row lay ``-distance`` from its left end, or twice ``-distance`` in the odd rows between the first and the last. A band shared by two rows therefore holds a tap about every ``-distance``.

The worst diffusion lies at the left end of a row, 0.145 um in, while the nearest licon centre lies at the first tap's position plus 0.23 um. With the first tap D from the row's left end, that distance is D + 0.085 um, which must not exceed 15.0 um, so D is at most 14.915 um, or 32 sites (14.72 um) on the site grid. The tile is placed with::

   tapcell -distance 14.72 -tapcell_master gasc_tap

The farthest diffusion then lies 14.805 um from a licon centre at the left end of a row, 14.345 um at the right end and 7.36 um between two taps of a band, as computed from the tap positions of the runs above. Because 14.72 um is a whole number of sites, no position is rounded and the placement equals the figure. A row of 32 sites or fewer receives no tap. The signoff check ``routed`` runs the full Magic rules, LU.2 and LU.3 among them, on the routed tile.

Characterisation
================

The characteriser (``gasc_char``, in ``src/char``) reads the netlist that ``signoff extract`` writes from the committed layout (``build/extracted/NAME.spice``, with the wiring capacitance), the kit's models from ``libs.tech/combined``, and the cell's ports and functions from its stick file. It writes one Liberty cell group for each corner, ``cells/NAME/NAME__CORNER.lib``, and ``make`` joins a generated library header and every cell group into ``build/lib/gasc__CORNER.lib``, which signoff reads. The runs of a cell at a corner (every leakage state, arc, side state and grid point) are written as blocks of ``.control`` and dealt in turn into as many decks as that corner's share of the jobs, the leakage states in the first, with at least 50 blocks a deck. Each deck is one ngspice process with one thread, which loads the models once and loops over its blocks. A deck holds the lines of the corner's section of the kit's ``sky130.lib.spice`` (from ``.lib tt`` or ``.lib ss`` to its ``.endl``), with the paths of its includes made absolute, in place of the ``.lib`` line. On this machine ngspice 45 took 7 to 10 s to read the ``.lib`` line and 0.3 s to read the section's own files. The Liberty of the kit's inv_2 came out the same, byte for byte, both ways. The processes run in a pool up to the job count, each in its own folder under ``build/char``, and the values are read by name from all the logs of the corner, so the split does not change the Liberty.

=========================  ====================================================
item                       value
=========================  ====================================================
corners                    tt_025C_1v80 and ss_100C_1v60
delay threshold            50%
slew thresholds            20% and 80%, slew derate 1.0
input waveform             straight ramp, its 20% to 80% time the index value
transient step             set by ngspice's truncation error at trtol 0.15,
                           at most a 50th of the edge's window
table grid                 the 7 by 7 loads and slews of the kit cell compared,
                           read from the kit's Liberty of the same corner
combinational side state   the slowest that the arc allows, kept entry by
                           entry, with the transition and energy of that state
pin capacitance            charge into the pin from the start of its edge to
                           the end of the window, over the swing, the largest
                           over side states and slews, at the lightest load
leakage                    supply current in every input state, from an
                           operating point
internal energy            supply energy of the edge less the leakage of the
                           state reached, and less the load's CV2 where the
                           supplies charge it
units                      1 ns, 1 pF, 1 nW, energy tables in pJ
setup and hold grid        3 by 3 clock and data slews, read from the kit
                           cell's setup table of the same corner
bisection resolution       0.1 ps
=========================  ====================================================

The pin capacitance counts the charge over the whole input swing, until the output has settled, because behind a transmission gate the inner node goes on drawing charge from the driver after the input's own ramp has ended, and that charge is load to the driver. A window over the ramp alone made the capacitance depend on the slew. With the slew nearest 100 ps, 79.4 ps on the ss grid, the A0 input of gasc_tgmux2_1 showed 5.07 fF at ss_100C_1v60 against 8.73 fF over the whole swing, and the third stage of a chain of muxes came out 13.7% (rising) and 8.3% (falling) faster from the tables than in ngspice. The largest value over side states and slews is kept, so the Liberty load is never below what a slow driver sees. A pass-gate input is a distributed load, however, so the lumped capacitance that puts the chain's delay within 5% overstates the driver's output slew, by 37% rising and 58% falling in that chain. doc/characterisation.rst gives the figures.

The longest transient step is a 50th of the edge's window, and ngspice's truncation error sets the step below it. Against runs of the same deck of the kit's mux2_1 at tt_025C_1v80 with the step held to a 2000th of the window, every delay of the 1014 runs stayed within 0.3%, every slew within 1% or 2 ps, and every supply charge within 0.26 fC. The internal energy of the kit's inv_2 at ss_100C_1v60 moved by up to 2.7 fJ at the largest load, where the load's CV2 is 443 fJ, and by 0.1 fJ or less up to 10 fF. The former bound, a quarter of the input ramp, kept that energy within 1.6 fJ and took twice the time.

A measure that fails, a value that is missing, repeated, garbled or not finite, an ngspice error, an output that does not settle within 1% of its rail, or a delay that falls as the load grows by more than 0.5 ps or 1% of the entry (the larger) stops the cell. The error names the cell, corner, arc, side state, grid point and edge, and no Liberty file is written for the cell. An ngspice run that exits with an error is reported with the first error line of its log and the netlist line that it names. A job or refinement count below 1 is refused before any file is written.

The Verilog model ``cells/NAME/NAME.v`` is generated from the stick file's functions and the tt Liberty. Each specify delay is the middle entry, index [3][3] counted from 0, of the arc's cell_rise and cell_fall tables at tt_025C_1v80 (for gasc_inv_2, a slew of 122.5 ps and a load of 12.87 fF).

The characteriser also runs on the kit's sky130_fd_sc_hd__inv_2, mux2_1, dfxtp_1 and dlxtp_1, on the kit's layout extracted by ``signoff extract``. The grid of the combinational cells cuts each step of the kit's grid in two, because signoff checks a kind-models library halfway between grid points as well, and the sequential cells keep the kit's grid, which passes that check. ``signoff run signoff/kit.toml --only liberty,arcs,reference`` in ``make check`` judges that library and prints the characteriser's median error against the kit's own tables. doc/characterisation.rst gives the figures. The kit's fa_1 is extracted for the ripple benches but not characterised in ``make check``, because its two corners took 42:37 of CPU on the refined grid with the characteriser of commit 422f269 (signoff/pending, brief:kit:fa_1-reference).

Sequential cells
----------------

A stick file states a flip-flop as ``function Q = ff(CLK, D)`` (Q takes D at the rising edge of CLK) and a latch as ``function Q = latch(WE, D)`` (Q follows D while WE is high). A ``!`` before the clock inverts its sense and a ``!`` before the form inverts the output. The generator refuses a form whose clock or data is not an input port. In Liberty the cell holds an ``ff ("IQ", "IQ_N")`` group with ``clocked_on`` and ``next_state``, or a ``latch`` group with ``enable`` and ``data_in``, and the output's function is ``IQ`` (or ``IQ_N``).

The tables of a sequential cell come from one transient at each point of the delay grid, in which the clock (or enable) and the data switch in turn, each edge in a window of its own. A flip-flop gives the clock-to-Q tables (``rising_edge``, non-unate) and a latch the enable-to-Q and D-to-Q tables (``rising_edge`` and ``combinational``). Both edges of the clock and of D with the output still give each input pin's own energy, over the slews of the delay grid at its lightest load. The energy of an edge is the supply energy of its window less the leakage of the state reached, and less the load's CV2 where the output rises. Pin capacitance and the output's crossings follow the rule of combinational cells. The charge of an input's source is integrated over the whole window of each of its edges, divided by the swing, and the largest value over every slew of the grid at its lightest load is kept. Each crossing (20%, 50% and 80%) is the last of its level within the edge's window.

Setup and hold are the time between the 50% points of the data edge and of the capturing clock edge (the active edge of a flip-flop, the closing edge of a latch), as defined in High Speed Digital FIR Filter Design, sections 4.3 and 4.4.3. A positive setup places the data edge before the clock edge and a positive hold after it, so either may be negative. The rising data edge gives ``rise_constraint`` and the falling edge ``fall_constraint``.

=============================  ============================================================
item                           value
=============================  ============================================================
trial                          the cell first stores the opposite value, which a latch then
                               holds closed for one window before it opens again, then the
                               data reaches the value setup before the capturing edge and
                               leaves it hold after it
trial load                     the lightest load of the delay grid
early data                     setup and hold both 0.75 of the trial's window, one trial a
                               grid point and value, which the setup and hold searches share
trial window                   clock ramp (twice for a latch) + 4 data ramps + twice the
                               kit cell's slowest delay or six transitions at the lightest
                               load + 50 ps
passing trial                  the output lies within 10% of the value's rail at the end of
                               the window, it crossed 50% towards the value once after the
                               capturing edge began and never crossed back, and its delay
                               exceeds the delay with early data by at most 10% of that
                               delay's magnitude
delay of a trial               from the clock's 50% point for a flip-flop, from the data's
                               50% point for a latch
search                         from 0 at the first point, elsewhere from the point to the
                               left moved as the row above moved, coarse steps of 20 ps at
                               the first point and 5 ps elsewhere, doubling until a trial
                               passes and one fails, then bisection; the kit's tables are
                               never a start
result                         the least offset that passed, after the bracket has narrowed
                               to 0.1 ps
limits                         60 trials a search; an offset at most as far below the start
                               as keeps both data edges whole inside the window
least pulse width              the least width, 50% to 50%, at which both stored values
                               pass, never below the clock's own ramp plus 0.1 ps; high and
                               low of a flip-flop's clock, high of a latch's enable. The
                               second value is tried at the first value's width and searched
                               above it only where it fails there
pulse grid                     the slews of the kit cell's min_pulse_width table
leakage                        in every stored state (8 of a flip-flop, 6 of a latch), read
                               1 ms after the state is set, with gmin at 1e-15 S
=============================  ============================================================

A trial that captures the value at the bare limit, with a slower output, fails, so each constraint includes the output's 10% push. A slow clock can switch the output before the clock's own 50% point, which gives a negative delay, and the push is then taken of its magnitude. A search that fails at every offset up to its reach, passes at every offset down to it, or spends its 60 trials stops the cell with the grid point in the error, and no Liberty file is written. The inner nodes of the stacks settle through leakage alone, over microseconds, so leakage is read at the end of a 1 ms transient and not from an operating point, which would not keep the stored value.

Trials only pass or fail, so they run at ngspice's own truncation tolerance (trtol 7) and with the trapezoidal rule, where the tables run at a trtol of 0.15 with Gear's. A trial's longest step is a 400th of its transient, and at most a 20th of the settle time at the grid's fastest slew and lightest load, which gives 13.5 ps for gasc_dff_1 and 14.5 ps for gasc_cfglat_1 at tt_025C_1v80, and 28.3 ps and 30.4 ps at ss_100C_1v60. A ramp's corners are breakpoints of the transient, so a fast edge needs no bound of its own. The bound is set by the race at the capturing gate, which lasts a few of the cell's own inverter delays even where the clock and the data ramp slowly. With a 400th alone the step reached 177 ps for gasc_dff_1 at ss_100C_1v60 with clock and data slews of 2.5 ns, and the hold of its falling data edge came out at 190.0 ps, where trials with a longest step of 2 ps fail at every offset up to 260 ps. At offsets 20 to 40 ps apart around that edge, trials with Gear's rule passed and failed as the 2 ps trials did at a step of 10 ps but not at 30 ps, and trials with the trapezoidal rule did at 30 ps. Through the output's answer in a setup or hold trial the step is finer: breakpoints a 100th of the same settle time apart (2.7 ps for gasc_dff_1 and 2.9 ps for gasc_cfglat_1 at tt_025C_1v80, 5.7 ps and 6.1 ps at ss_100C_1v60) run from the point from which the trial's delay is measured for 1.5 times the early trial's delay (before it, where that delay is negative). Every passing trial's output answers within 1.1 times that delay. The trial with early data, whose delay is not yet known, takes twice the settle time in its place. ngspice cuts its step to a tenth of the gap after each breakpoint and doubles it from there, so the step inside is at most about 0.4 of the gap, and a flat pulse source of the deck carries the breakpoints. With a sharp clock and a slow data edge, gasc_dff_1's clock-to-Q at ss_100C_1v60 moves only 0.4 ps per ps of hold, so an error of the delay moves the hold about three times as far. In bench decks of that point, breakpoints a 100th of the settle time apart from the clock edge to twice the settle time after it put the clock-to-Q within 0.2 ps of the delay with a 2 ps step, and breakpoints a 40th apart 0.3 to 0.6 ps short of it. A latch's trial keeps the enable closed for one window before the write, so that the latch holds the opposite value first, as a latch of a frame does between writes. Its window holds the enable's ramp twice, so that early data, which moves a quarter window after the middle of the reopening edge, moves only once the enable is fully open, at every grid point. With the enable high from the start, gasc_cfglat_1's setup of a rising D at tt_025C_1v80 (WE slew 10 ps, D slew 1.5 ns) came out at 221.1 ps, where a latch written after a hold stores the wrong value at 225 ps and fails the delay rule at 232 ps. The longest step of the delay tables and of the readback arcs is a 50th of an edge's window, as in the combinational deck, and the leakage runs take a tenth of their 1 ms. On the kit's dfxtp_1 at tt the looser tolerance moved the clock-to-Q delay by 0.1 ps. The characteriser drives ngspice through a pipe, so one process loads the models once and answers every trial of its share. The work of a cell at a corner is cut into parts, which are shared among as many ngspice processes as the jobs allow: the setup and the hold of each data edge, the leakage, the delay tables in two shares of their slew rows, each pulse width, and three shares for the arcs of outputs without state where a cell has them. A hold part waits for the early-data trials of the setup part of the same value, and the table parts wait for the leakage, which they subtract from each edge's energy. Those parts come later in the list, so a single process never waits for itself. Each corner's run folder holds ``parts.txt`` with the wall time and the transients of every part.

The Verilog model of a sequential cell holds the state in a ``reg`` that a violated timing check sets to ``x`` through a notifier. Its specify block gives the clock (and a latch's data) to Q delays from the middle entries of the tt tables, ``$setuphold`` with the larger of the rising and falling data edge's middle entries, and ``$width`` from the middle entries of the pulse widths. An output without state is an ``assign`` of its function, which may read the stored output, and its specify paths come from the middle entries of each of its timing groups.

Inputs of a sequential cell that are neither its clock nor its data, such as RE and RI of gasc_cfglat_1, are held during the latch's own trials and tables at the first state in which the most outputs without state read the stored value (RE high and RI low), so that those outputs load the stored output the most. Such an output (RO) gets an arc from each input of its function, the stored value's arc taken from D while the latch is open and from WE as it opens. Each run first writes the stored value that its side state asks, and each table entry is that of the slowest side state. Only the measured output carries the grid's load, and the others 1 fF. RE and RI take their capacitance from their own arcs, the largest over side states and slews, and their energy from edges in a state where no output moves. The leakage of the readback arcs' windows, below a part in 10^5 of their energies, is left in them.

Minimum WE strobe
-----------------

A frame's WE line is driven through a pair of inverters, and the strobe at the pair's input must leave a pulse at the latches no shorter than the latch's minimum WE pulse width at the slew of the line. The pair delays the strobe's rising edge by t_lead (first inverter falling, second rising) and its falling edge by t_trail, so the pulse narrows by t_lead - t_trail where that is positive::

   strobe >= width(slew of the WE line) + max(0, t_lead - t_trail)

The width is interpolated in WE's min_pulse_width table as STA does. A pulse is never shorter than its own ramp, so above a line slew of about 50 ps the ramp sets it. For a pair of gasc_inv_2 fed at the middle slew of its grid, with the latches' WE capacitance as the line's only load (no wire), the Liberty files of commit 6162d2e give:

==============  =======  ========  ========  ==========  ========  ========
corner          latches  t_lead    t_trail   line slew   width     strobe
==============  =======  ========  ========  ==========  ========  ========
tt_025C_1v80    4        108.5 ps  113.1 ps  50.2 ps     133.3 ps  133.3 ps
tt_025C_1v80    24       249.2 ps  279.0 ps  266.1 ps    469.4 ps  469.4 ps
ss_100C_1v60    4        178.4 ps  174.3 ps  71.9 ps     220.8 ps  224.9 ps
ss_100C_1v60    24       345.1 ps  408.1 ps  381.2 ps    723.4 ps  723.4 ps
==============  =======  ========  ========  ==========  ========  ========

The block's frames hold 4 latches, so its minimum WE strobe is 225 ps, set at ss_100C_1v60. The tile's frames and their drivers (gasc_inv_8 with gasc_inv_2) come with the tile generator, and the tile's strobe follows from the same rule once gasc_inv_8 is characterised.


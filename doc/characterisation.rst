================
Characterisation
================

Every timed cell of the library is characterised by ``gasc_char`` on the netlist that ``signoff extract`` writes from its committed layout, at the two corners of the specification, on the grid of the kit cell that it is compared with. The method is described in doc/spec.rst. This document sets each cell beside its kit cell.

The gasc figures below come from the committed Liberty files of gasc_inv_2, made by ``make models`` at commit 24eaa27 on 2026-12-20. The kit columns come from the kit's own Liberty files, and from the project's characteriser run on the kit's extracted layout (``make kit-models``, same commit). Times are in ps, energies in fJ per edge, capacitance in fF and leakage in pW, all at the middle grid point of the kit cell's tables.

gasc_inv_2
==========

tt_025C_1v80, input slew 122.5 ps, load 12.87 fF:

=========================  ============  ===================  ==========================
figure                     gasc_inv_2    kit inv_2, Liberty   kit inv_2, gasc_char
=========================  ============  ===================  ==========================
cell rise / fall           68.0 / 72.3   107.5 / 68.9         117.7 / 68.7
transition rise / fall     53.8 / 49.8   72.3 / 49.5          82.3 / 49.3
energy rise / fall         20.65 / -7.78 32.85 / -24.94       11.67 / -2.89
input capacitance          7.35          4.46                 4.70
leakage, A = 1 / A = 0     1330 / 0.41   7.94 / 0.55          5.42 / 0.41
area (um2)                 7.5072        3.7536               3.7536
=========================  ============  ===================  ==========================

ss_100C_1v60, input slew 223.6 ps, load 18.77 fF:

=========================  ============  ===================  ==========================
figure                     gasc_inv_2    kit inv_2, Liberty   kit inv_2, gasc_char
=========================  ============  ===================  ==========================
cell rise / fall           125.0 / 153.1 220.4 / 177.3        227.0 / 147.9
transition rise / fall     96.1 / 94.5   152.3 / 99.8         154.6 / 94.1
energy rise / fall         16.53 / -5.77 33.96 / -27.32       9.40 / -2.03
input capacitance          7.25          4.46                 4.60
leakage, A = 1 / A = 0     6264 / 10.4   8046 / 1103          3.15 / 10.4
=========================  ============  ===================  ==========================

gasc_inv_2 has the kit cell's pull-down (two N fingers of 0.65 um) and twice its pull-up width, with two standard-threshold P fingers of 1.99 um where the kit cell has two hvt fingers of 1.0 um. Its rise delay is therefore 37% shorter at tt, its input capacitance 65% higher, and its leakage with A high 170 times the kit cell's. Its area is twice the kit cell's, because the site is twice as tall (5.44 um against 2.72 um) and the cell is three sites wide.

The kit's Liberty and the project's characteriser split an edge's energy between rise and fall differently, and signoff's arcs check compares only their sum, which is about 8 fJ in both. The kit's ss leakage lies far above what the combined models give for the same layout.

Characteriser against the kit
=============================

signoff's reference check compares every delay and slew entry of the characteriser's library of sky130_fd_sc_hd__inv_2 with the kit's own table at the same corner (1,444 entries a corner). In the ``make check`` run of commit 24eaa27 the median errors were:

==============  =============  ====
corner          median error   bar
==============  =============  ====
tt_025C_1v80    7.22%          10%
ss_100C_1v60    6.05%          10%
==============  =============  ====

The largest departures are in the ss fall delay, which the combined models put 15% to 20% below the kit's table (median -19.6%), and in the tt rise delay, about 15% above it.

========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores.

The figures below are from three runs of ``.ci/run`` on fresh clones of commit 602131c, made on 2026-12-20 with an empty HOME. The 8-core run ran alone on the machine. The 6-core and 2-core runs ran at the same time on one 8-core machine, the first under ``taskset -c 2-7`` and the second under ``taskset -c 0,1``. All three ended with exit status 0 and ``SIGNOFF OPEN``, with only the goals of cells not drawn yet open.

=======================  =========  =========  ==========  ==================
stage                    8 cores    6 cores    2 cores     budget (8 / 2)
=======================  =========  =========  ==========  ==================
packages                 0:05       0:04       0:04
build                    0:46       0:48       2:03        1 / 3
unit tests               0:37       0:34       0:33
characteriser tests      0:01       0:01       0:01
truth table test         0:00       0:00       0:00
ratio test               0:13       0:11       0:12
licon9                   0:02       0:01       0:01
study gate tests         0:13       0:12       0:10
router study             1:03       0:54       1:50        3 / 6
characterisation         3:13       3:19       8:14        5 / 16
tgmux2 chain test        0:22       0:19       0:12
inv_2 energy test        0:10       0:10       0:05
cfglat constraint test   0:35       0:30       0:31
dff bench                1:48       1:31       0:59
kit reference            2:21       2:28       5:09        4 / 4
sequential kit tests     0:40       0:24       0:28
ripple test              0:44       0:35       0:35
block                    0:47       0:33       0:58        4 / 8
block tests              3:05       1:57       2:34
signoff                  1:17       1:14       2:48        9 / 16
total                    18:04      15:47      27:30       30 / 60
=======================  =========  =========  ==========  ==================

The plan gives the small tests (unit, characteriser, truth-table, ratio, licon.9, study gate, chain, energy, constraint, bench, sequential kit, ripple and block tests) one share of 1 minute on 8 cores and 2 on 2 cores. Together they took 8:30 on 8 cores, 6:25 on 6 cores and 6:21 on 2 cores, most of it in the block tests (which run the flow's scripts again on planted inputs and simulate the worst input path) and in the two flip-flop benches.

Two stages outgrow their shares, and ``signoff/pending`` lists each: the small tests, and the kit reference on 2 cores. The characterisation covers gasc_inv_2, gasc_tgmux2_1, gasc_ppm_1, gasc_dff_1 and gasc_cfglat_1 at both corners, and now stays within its shares. At commit 5c28ce2 it took 9:41 on 8 cores and 16:57 on 2. Since then each corner's combinational runs are dealt into decks that run side by side, the decks read the corner's section of the model library in place of ``.lib``, the longest step of the delay tables is a 50th of an edge's window, and the sequential work of a corner is cut into finer parts (doc/spec.rst, Characterisation). The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's and dfxtp_1 and dlxtp_1 on the kit's own grid, with their setup, hold and pulse-width searches, before signoff judges both libraries. On 2 cores it took 5:09, down from 7:54, and most of that goes to the setup and hold searches of dfxtp_1 and dlxtp_1 and to mux2_1's 1,014 runs a corner (doc/characterisation.rst, Run time). The kit's fa_1 is extracted for the ripple test and not characterised, because its two corners took 42:37 of CPU with the characteriser of commit 422f269 (``signoff/pending``, brief:kit:fa_1-reference). Nothing has been cut to meet the shares.

The router study holds 40 cases, and most of its time goes to the three cases that spend their whole budget of 1,000 negotiation iterations without routing and to signoff's drc and lvs on the 36 that do. The block holds every logic cell of the library (doc/block.rst). The signoff stage includes the four planted faults, the router fault rebuilding the generator and every cell. The tile and the Icarus tests of the tile are not built yet and have no stage.

========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores.

The figures below are from three runs of ``.ci/run`` on fresh clones, made on 2026-12-20 with an empty HOME. The 8-core run is of commit 5c28ce2, alone on the machine. The 6-core and 2-core runs are of commit 0a3b9c5, whose build and tests are the same, and ran at the same time on one 8-core machine, the first under ``taskset -c 2-7`` and the second under ``taskset -c 0,1``. All three ended with exit status 0 and ``SIGNOFF OPEN``, with only the goals of cells not drawn yet open.

=======================  =========  =========  ==========  ==================
stage                    8 cores    6 cores    2 cores     budget (8 / 2)
=======================  =========  =========  ==========  ==================
packages                 0:04       0:03       0:04
build                    0:33       0:41       1:30        1 / 3
unit tests               0:26       0:24       0:25
characteriser tests      0:06       0:07       0:06
truth table test         0:00       0:00       0:01
ratio test               0:10       0:10       0:08
licon9                   0:02       0:02       0:01
study gate tests         0:11       0:09       0:11
router study             0:47       0:47       1:40        3 / 6
characterisation         9:41       8:33       16:57       5 / 16
tgmux2 chain test        0:20       0:14       0:16
inv_2 energy test        0:09       0:07       0:08
cfglat constraint test   0:33       0:26       0:47
dff bench                1:40       1:21       1:32
kit reference            4:33       3:37       7:54        4 / 4
sequential kit tests     0:31       0:31       0:25
ripple test              0:30       0:33       0:28
block                    0:34       0:31       0:47        4 / 8
block tests              2:13       2:08       2:17
signoff                  1:07       1:13       2:12        9 / 16
total                    24:10      21:38      37:52       30 / 60
=======================  =========  =========  ==========  ==================

The plan gives the small tests (unit, characteriser, truth-table, ratio, licon.9, study gate, chain, energy, constraint, bench, sequential kit, ripple and block tests) one share of 1 minute on 8 cores and 2 on 2 cores. Together they took 6:51 on 8 cores, 6:12 on 6 cores and 6:45 on 2 cores, most of it in the block tests (which run the flow's scripts again on planted inputs and simulate the worst input path) and in the two flip-flop benches.

Three stages outgrow their shares, and ``signoff/pending`` lists each. The characterisation took longer on 8 cores than on 6, in runs made apart, so its time varies with the machine by more than the core count explains. The characterisation covers gasc_inv_2, gasc_tgmux2_1, gasc_ppm_1, gasc_dff_1 and gasc_cfglat_1 at both corners. On 6 cores its time is set by gasc_ppm_1, whose six arcs with up to four side states each run in one ngspice process a corner, and on 2 cores by the total of about 30 minutes of CPU (``make views`` at commit 25f48e4 took 29:36 of user time). The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's and dfxtp_1 and dlxtp_1 on the kit's own grid, with their setup, hold and pulse-width searches, before signoff judges both libraries. The kit's fa_1 is extracted for the ripple test and not characterised, because its two corners took 42:37 of CPU in one run (``signoff/pending``, brief:kit:fa_1-reference). Nothing has been cut to meet the shares.

The router study holds 40 cases, and most of its time goes to the three cases that spend their whole budget of 1,000 negotiation iterations without routing and to signoff's drc and lvs on the 36 that do. The block holds every logic cell of the library (doc/block.rst). The signoff stage includes the four planted faults, the router fault rebuilding the generator and every cell. The tile and the Icarus tests of the tile are not built yet and have no stage.

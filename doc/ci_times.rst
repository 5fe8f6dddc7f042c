========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores.

The figures below are from two runs of ``.ci/run`` made on 2026-12-21 with an empty HOME, on fresh clones. The 6-core run is of commit 3d25875, under ``taskset -c 2-7`` beside a 2-core run of the same commit under ``taskset -c 0,1`` on one 8-core machine. That 2-core run was stopped in its ripple test, at 57:15 after its start: its kit reference had taken 18:21 and ended on a single ngspice process, because each corner of the kit's flip-flop and latch had one job on 2 cores. Commit 6733956 gives each corner as many jobs as the machine has cores and adds documentation; it changes no table. The 2-core run below is of commit 6733956, alone on the machine under ``taskset -c 0,1``. Both runs ended with exit status 0 and ``SIGNOFF OPEN``, with only the goals of cells not drawn yet open. No run on 8 cores was made on this code, and ``signoff/pending`` lists that (brief:ci:8-core-run).

=======================  =========  =========  ==================
stage                    6 cores    2 cores    budget (8 / 2)
=======================  =========  =========  ==================
packages                 0:05       0:04
build                    0:48       2:07       1 / 3
unit tests               0:48       0:43
characteriser tests      0:01       0:00
truth table test         0:00       0:01
ratio test               0:14       0:15
licon9                   0:01       0:02
study gate tests         0:14       0:14
router study             1:07       1:46       3 / 6
characterisation         8:54       21:40      5 / 16
tgmux2 chain test        0:21       0:19
inv_2 energy test        0:08       0:07
cfglat constraint test   0:33       0:48
dff bench                2:21       2:27
constraint step test     0:49       1:43
kit reference            10:09      17:46      4 / 4
sequential kit tests     0:57       0:44
ripple test              0:54       0:42
block                    0:51       1:08       4 / 8
block tests              3:23       3:13
signoff                  1:32       3:03       9 / 16
total                    34:12      58:54      30 / 60
=======================  =========  =========  ==================

The plan gives the small tests (unit, characteriser, truth-table, ratio, licon.9, study gate, chain, energy, constraint, bench, constraint step, sequential kit, ripple and block tests) one share of 1 minute on 8 cores and 2 on 2 cores. Together they took 10:44 on 6 cores and 11:18 on 2 cores, most of it in the block tests (which run the flow's scripts again on planted inputs and simulate the worst input path) and in the flip-flop benches. The constraint step test holds eight points since issue 28.

Three stages outgrow their shares, and ``signoff/pending`` lists each: the characterisation, the kit reference and the small tests. The characterisation covers gasc_inv_2, gasc_tgmux2_1, gasc_ppm_1, gasc_dff_1 and gasc_cfglat_1 at both corners; it took 3:57 on 8 cores and 14:27 on 2 in the runs of bc84338, and the trials of design review C18 (breakpoints through the output's answer, and a latch's window with its enable's ramp twice) make the setup and hold searches of the two sequential cells about 1.7 times as long. The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's and dfxtp_1 and dlxtp_1 on the kit's own grid, with their setup, hold and pulse-width searches, before signoff judges both libraries, and most of its time goes to the setup and hold searches of dfxtp_1 and dlxtp_1 (doc/characterisation.rst, Run time). The kit's fa_1 is extracted for the ripple test and not characterised, because its two corners took 42:37 of CPU with the characteriser of commit 422f269 (``signoff/pending``, brief:kit:fa_1-reference). Nothing has been cut to meet the shares.

The router study holds 40 cases, and most of its time goes to the three cases that spend their whole budget of 1,000 negotiation iterations without routing and to signoff's drc and lvs on the 36 that do. The block holds every logic cell of the library (doc/block.rst). The signoff stage includes the four planted faults, the router fault rebuilding the generator and every cell. The tile and the Icarus tests of the tile are not built yet and have no stage.

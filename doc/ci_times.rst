========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores.

The figures below are from three runs of ``.ci/run`` made on 2026-12-21 with an empty HOME, on fresh clones whose sources, cells and tests were those of commit bc84338. The runs came before the documentation commit that follows it and before two commits that take unused code out of two tests. The 8-core run ran alone on the machine. The 6-core and 2-core runs ran at the same time on one 8-core machine, the first under ``taskset -c 2-7`` and the second under ``taskset -c 0,1``. All three ended with exit status 0 and ``SIGNOFF OPEN``, with only the goals of cells not drawn yet open.

=======================  =========  =========  ==========  ==================
stage                    8 cores    6 cores    2 cores     budget (8 / 2)
=======================  =========  =========  ==========  ==================
packages                 0:04       0:03       0:03
build                    0:27       0:27       1:07        1 / 3
unit tests               0:27       0:19       0:20
characteriser tests      0:00       0:00       0:00
truth table test         0:01       0:01       0:01
ratio test               0:10       0:07       0:07
licon9                   0:01       0:01       0:01
study gate tests         0:09       0:07       0:07
router study             0:29       0:31       1:07        3 / 6
characterisation         3:57       5:05       14:27       5 / 16
tgmux2 chain test        0:14       0:12       0:16
inv_2 energy test        0:06       0:07       0:07
cfglat constraint test   0:23       0:24       0:43
dff bench                1:41       1:58       2:07
constraint step test     0:15       0:21       0:19
kit reference            2:22       5:53       8:40        4 / 4
sequential kit tests     0:21       0:26       0:20
ripple test              0:26       0:30       0:28
block                    0:27       0:28       0:34        4 / 8
block tests              1:58       2:02       1:23
signoff                  0:51       1:00       1:39        9 / 16
total                    14:49      20:03      33:58       30 / 60
=======================  =========  =========  ==========  ==================

The plan gives the small tests (unit, characteriser, truth-table, ratio, licon.9, study gate, chain, energy, constraint, bench, constraint step, sequential kit, ripple and block tests) one share of 1 minute on 8 cores and 2 on 2 cores. Together they took 6:12 on 8 cores, 6:35 on 6 cores and 6:19 on 2 cores, most of it in the block tests (which run the flow's scripts again on planted inputs and simulate the worst input path) and in the flip-flop benches, of which the pulse-width bench of gasc_dff_1 under load and the constraint step test are new.

Two stages outgrow their shares, and ``signoff/pending`` lists each: the small tests, and the kit reference on 6 and 2 cores. Against the runs of commit 602131c, the characterisation went from 3:13 to 3:57 on 8 cores and from 8:14 to 14:27 on 2, and the kit reference from 5:09 to 8:40 on 2 cores, because a trial now steps at most a 20th of the settle time (design review C17). A run of ``make -j8 models`` at commit 6bd6d12 took 4:25 of wall time and 29 minutes of CPU. The characterisation covers gasc_inv_2, gasc_tgmux2_1, gasc_ppm_1, gasc_dff_1 and gasc_cfglat_1 at both corners, and stays within its shares. The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's and dfxtp_1 and dlxtp_1 on the kit's own grid, with their setup, hold and pulse-width searches, before signoff judges both libraries, and most of its time goes to the setup and hold searches of dfxtp_1 and dlxtp_1 (doc/characterisation.rst, Run time). The kit's fa_1 is extracted for the ripple test and not characterised, because its two corners took 42:37 of CPU with the characteriser of commit 422f269 (``signoff/pending``, brief:kit:fa_1-reference). Nothing has been cut to meet the shares.

The router study holds 40 cases, and most of its time goes to the three cases that spend their whole budget of 1,000 negotiation iterations without routing and to signoff's drc and lvs on the 36 that do. The block holds every logic cell of the library (doc/block.rst). The signoff stage includes the four planted faults, the router fault rebuilding the generator and every cell. The tile and the Icarus tests of the tile are not built yet and have no stage.

========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones made on 2026-12-20 with an empty HOME, the first on all 8 cores of the machine (commit d3d0d74) and the second under ``taskset -c 0,1`` (commit cfc3178, whose code is the same). The machine was shared with other work during both runs, with a load average between 8 and 13.

=====================  =========  ==========  =================
stage                  8 cores    2 cores     budget (8 / 2)
=====================  =========  ==========  =================
packages               0:03       0:04
build                  1:14       2:01        1 / 3
unit tests             0:08       0:09
characteriser tests    0:00       0:00
ratio test             0:08       0:08
licon9                 0:05       0:03
study gate tests       0:11       0:10
router study           0:51       1:27        3 / 6
characterisation       1:03       1:15        5 / 16
tgmux2 chain test      0:08       0:07
kit reference          3:32       3:24        4 / 4
block                  0:18       0:34        4 / 8
block tests            0:40       2:08
signoff                0:30       1:19        9 / 16
total                  8:54       12:51       30 / 60
=====================  =========  ==========  =================

The characterisation covers gasc_inv_2 and gasc_tgmux2_1 at both corners, in one ngspice process a cell and corner. The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's, most of it mux2_1, before signoff judges that library, and it ran over its share of 4 minutes on 8 cores in this run. An earlier run on 8 cores (commit ec7ef00, with a load average near 20) took 1:45 to build, 2:59 for the router study, 5:15 for the kit reference and 15:04 in total. The block is the barrel shifter of doc/block.rst, and its tests run the flow's scripts again on planted inputs. The router study holds 40 cases, and most of its time goes to the three cases that spend their whole budget of 1,000 negotiation iterations without routing (gasc_mux4_onehot, gasc_aoi3333 and gasc_fa_mirror) and to signoff's drc and lvs on the 36 that do. The signoff stage includes the two planted faults, the router fault rebuilding the generator and every cell. The build stage ran over its share of 1 minute on 8 cores in both runs of this step. The tile and the Icarus tests are not built yet and have no stage.

Kit reference with the sequential cells
=======================================

Step 9a adds the kit's dfxtp_1 and dlxtp_1 to the kit reference stage, characterised at both corners with setup, hold and pulse widths, and a second signoff run (``signoff/kit_sequential.toml``) for them at ss. The stage was timed alone, from a build without kit views, as ``make -jN kit-models`` and both signoff runs, with N the core count. The machine was shared with other work during both runs, so both times are high by an unknown factor. mux2_1 alone took 9:49 of the 8-core run, where the whole stage took 3:03 for inv_2 and mux2_1 at commit 239b1e5.

=========================  ==============  ====================  ================
figure                     8 cores         2 cores               budget (8 / 2)
=========================  ==============  ====================  ================
characteriser              2f671c0         c27c832
load average (1 minute)    about 22        about 13
inv_2 done                 1:47            1:11
dlxtp_1 done               6:38            8:25
dfxtp_1 done               7:48            6:06
mux2_1 done                9:49            9:05
whole stage                10:30           9:36                  4 / 4
=========================  ==============  ====================  ================

The characteriser of the sequential cells is the same at both commits. Each of its cells runs 1,200 to 1,400 transients over both corners (dfxtp_1 612 at tt and 786 at ss, dlxtp_1 591 and 668), three quarters of them setup and hold trials, in one ngspice process a corner on 2 cores and two on 8. The stage outgrows its share of 4 minutes in both runs, and nothing has been cut.

Two runs of ``.ci/run`` on fresh clones followed, with an empty HOME, the first of commit 148d50b on all 8 cores and the second of commit 46e584c under ``taskset -c 0,1``. Commit 46e584c adds the Icarus test of the sequential Verilog models to the stage of the sequential kit tests (the dfxtp_1 bench alone at 148d50b). Both ended with exit status 0. The machine was again shared with other work, with a load average of 7 to 24 during the first run and 11 to 18 during the second, so the 2-core figures in particular are high by an unknown factor.

=====================  =========  ==========  ==========
stage                  8 cores    2 cores     budget (8 / 2)
=====================  =========  ==========  =================
packages               0:04       0:06
build                  0:24       1:57        1 / 3
unit tests             0:09       0:10
characteriser tests    0:00       0:00
ratio test             0:07       0:06
licon9                 0:03       0:04
study gate tests       0:08       0:14
router study           0:30       1:50        3 / 6
characterisation       0:58       1:45        5 / 16
tgmux2 chain test      0:08       0:07
kit reference          4:34       13:16       4 / 4
sequential kit tests   0:26       1:05
block                  0:19       0:19        4 / 8
block tests            0:17       1:28
signoff                0:27       1:29        9 / 16
total                  8:35       23:58       30 / 60
=====================  =========  ==========  =================

The kit reference stage outgrows its share in both runs, by 0:34 on 8 cores and by 9:16 on 2 cores. The 2-core total of 23:58 stays within its 60 minutes only because the tile and the Icarus tests are not built yet. Nothing has been cut. The cuts that signoff would still allow are fewer bisection trials a search (each setup or hold search now takes about 10 to 20 transients) and fewer ngspice processes on 2 cores, where each of the four sequential processes loads the models once. mux2_1's grid of 13 by 13 points is needed by signoff's check between grid points.

gasc_ppm_1
===

The stages that step 8 adds or grows were timed on a fresh clone of commit c8d4246 under ``taskset -c 0-3``, that is on 4 cores of a machine shared with other runs, and not on 8 and 2 cores. That run of ``.ci/run`` stopped at the ripple test, whose bound was then set to 10% (commit 16dbe6f), and ``make -j4 check`` under ``taskset -c 0-3`` then ran the rest from the same build.

======================  ==========  ==========================
stage                   4 cores     budget (8 / 2)
======================  ==========  ==========================
build                   0:50        1 / 3
unit tests              0:26
truth table test        0:01
router study            1:35        3 / 6
characterisation        6:59        5 / 16
kit reference           25:24       4 / 4
ripple test             0:46
block                   0:35        4 / 8
block tests             0:47
signoff                 0:56        9 / 16
======================  ==========  ==========================

The characterisation now covers gasc_ppm_1 as well, and the kit reference sky130_fd_sc_hd__fa_1, whose two corners ran for about 19 minutes, each in one ngspice process over six arcs, up to four side states an arc and the kit's grid cut in two. The kit reference is therefore far over its share of 4 minutes, and signoff/pending lists it. Before the clone, ``make -j4 kit-models`` from an empty build took 37:24 with a load average near 23 on the 8 cores.
=======
gasc_cfglat_1
=============

Step 10 adds gasc_cfglat_1 to the characterisation stage, with the arcs of its readback output, and two frames of it to the block. The characterisation of the cell was timed alone at commit 6162d2e, as the command that ``make`` runs for it, on 8 cores and under ``taskset -c 0,1``. The machine was shared with other work (load average about 11 and about 20), so both times are high by an unknown factor. Both runs wrote the same Liberty files byte for byte. The whole of ``.ci/run`` was timed once, on 2 cores, as below.

=================================  ==============  ====================  ================
figure                             8 cores         2 cores               budget (8 / 2)
=================================  ==============  ====================  ================
gasc_cfglat_1, both corners        4:10            9:16                  5 / 16, with
                                                                         the other cells
block, with the frames             0:21
cfglat constraint test             0:23 to 0:41
signoff, whole, with 3 faults      0:46 to 2:18
=================================  ==============  ====================  ================

With gasc_inv_2 and gasc_tgmux2_1 at about 1 minute, the characterisation stage comes to about 5 minutes on 8 cores, its whole share, before gasc_dff_1 and the cells of step 11. The readback arcs take three of the seven parts of the cell's work, 392 transients a corner over the 7 by 7 grid with both side states of each of the four arcs. The stage is reported here and nothing has been cut.

One run of ``.ci/run`` on a fresh clone of commit afd68b3 under ``taskset -c 0,1``, with an empty HOME, ended with ``SIGNOFF OPEN`` (only goals of cells not drawn yet open) in 49:05. The machine was shared (load average 6 to 23 during the run). No 8-core run of ``.ci/run`` was made in this step.

=====================  ==========  ================
stage                  2 cores     budget (2 cores)
=====================  ==========  ================
packages               0:06
build                  3:40        3
unit tests             0:14
ratio test             0:12
licon9                 0:07
study gate tests       0:22
router study           3:19        6
characterisation       19:41       16
tgmux2 chain test      0:12
cfglat constraint test 1:45
kit reference          12:58       4
sequential kit tests   0:49
block                  1:08        8
block tests            2:01
signoff                2:27        16
total                  49:05       60
=====================  ==========  ================

The characterisation and the kit reference outgrow their shares on 2 cores, and the build does so slightly; the total stays inside 60 minutes. Nothing has been cut.
=======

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

========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit 239b1e5, made on 2026-12-20 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=====================  =========  ==========  =================
stage                  8 cores    2 cores     budget (8 / 2)
=====================  =========  ==========  =================
packages               0:04       0:04
build                  0:17       0:53        1 / 3
unit tests             0:13       0:13
characteriser tests    0:00       0:00
ratio test             0:07       0:08
licon9                 0:03       0:03
study gate tests       0:08       0:10
router study           0:23       0:55        3 / 6
characterisation       0:41       1:07        5 / 16
tgmux2 chain test      0:06       0:06
kit reference          3:03       2:30
block                  0:07       0:05        4 / 8
block tests            0:17       0:11
signoff                0:17       0:24        14 / 22
total                  5:46       6:50        30 / 60
=====================  =========  ==========  =================

The characterisation covers gasc_inv_2 and gasc_tgmux2_1 at both corners, in one ngspice process a cell and corner. The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's, most of it mux2_1, before signoff judges that library. Its time varied between 2:12 and 3:03 over runs on 8 cores on the shared machine. The block is the barrel shifter of doc/block.rst, and its tests run the flow's scripts again on planted inputs. The router study's 27 cases spend most of their time in the generator on gasc_fa_mirror, which does not route and stops when its budget of 240 routed plans is spent. The tile and the Icarus tests are not built yet and have no stage.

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

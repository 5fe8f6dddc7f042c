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

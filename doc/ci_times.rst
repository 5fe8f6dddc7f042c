========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit 47e7956, made on 2026-12-20 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=====================  =========  ==========  =================
stage                  8 cores    2 cores     budget (8 / 2)
=====================  =========  ==========  =================
packages               0:03       0:03
build                  0:13       0:41        1 / 3
unit tests             0:10       0:10
characteriser tests    0:00       0:01
ratio test             0:07       0:06
licon9                 0:03       0:03
study gate tests       0:07       0:08
router study           0:21       0:46        3 / 6
characterisation       0:45       0:51        5 / 16
tgmux2 chain test      0:06       0:06
kit reference          2:12       2:44
signoff                0:11       0:19        14 / 22
total                  4:19       5:59        30 / 60
=====================  =========  ==========  =================

The characterisation covers gasc_inv_2 and gasc_tgmux2_1 at both corners, in one ngspice process a cell and corner, so with two cells it takes about as long on 2 cores as on 8. The kit reference characterises the kit's inv_2 and mux2_1 on a grid twice as fine as the kit's, most of it mux2_1, before signoff judges that library. The router study's 27 cases spend most of their time in the generator on gasc_fa_mirror, which does not route and stops when its budget of 240 routed plans is spent. The tile and the Icarus tests are not built yet and have no stage.

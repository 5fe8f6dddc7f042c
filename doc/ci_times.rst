========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The build stage runs ``make layout``, and the characterisation runs as a stage of ``make check``. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit aaa51d6, made on 2026-12-20 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=====================  =========  ==========  =================
stage                  8 cores    2 cores     budget (8 / 2)
=====================  =========  ==========  =================
packages               0:03       0:03
build                  0:11       0:49        1 / 3
unit tests             0:09       0:09
characteriser tests    0:00       0:00
ratio test             0:05       0:06
licon9                 0:03       0:04
study gate tests       0:06       0:09
router study           0:21       0:49        3 / 6
characterisation       0:11       0:11        5 / 16
kit reference          0:29       0:30
signoff                0:08       0:10        14 / 22
total                  1:47       3:02        30 / 60
=====================  =========  ==========  =================

The router study's 27 cases spend most of their time in the generator on gasc_fa_mirror, which does not route and stops when its budget of 240 routed plans is spent, and in signoff's drc and lvs of the routed cases. The characterisation covers gasc_inv_2 alone at both corners, and the kit reference covers the kit's inv_2 at both corners on a grid three times finer than the kit's. The tile and the Icarus tests are not built yet and have no stage.

========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit 4bbd62e, made on 2026-12-19 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=================  =========  ==========  =================
stage              8 cores    2 cores     budget (8 / 2)
=================  =========  ==========  =================
packages           0:03       0:03
build              0:08       0:15        1 / 3
unit tests         0:05       0:05
licon9             0:03       0:03
study gate tests   0:08       0:07
router study       0:24       0:36        3 / 6
signoff            0:07       0:09        14 / 22
total              0:59       1:19        30 / 60
=================  =========  ==========  =================

The router study's 19 cases take most of its time in the generator on gasc_latch_qn (about 11 s), which needs three spare columns, and in signoff's drc and lvs of the routed cases. Characterisation, the tile and the Icarus tests are not built yet and have no stage.

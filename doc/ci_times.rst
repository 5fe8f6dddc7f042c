========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit 957253a, made on 2026-12-19 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=================  =========  ==========  =================
stage              8 cores    2 cores     budget (8 / 2)
=================  =========  ==========  =================
packages           0:04       0:04
build              0:09       0:28        1 / 3
unit tests         0:00       0:00
licon9             0:05       0:04
study gate tests   0:09       0:10
router study       0:10       0:14        3 / 6
signoff            0:12       0:16        14 / 22
total              0:50       1:18        30 / 60
=================  =========  ==========  =================

Characterisation, the tile and the Icarus tests are not built yet and have no stage.

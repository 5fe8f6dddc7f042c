========
CI times
========

``make check`` prints the time of each stage, and ``.ci/run`` adds the package and build stages. The budget is 30 minutes on 8 cores and 60 minutes on 2 cores. The figures below are from two runs of ``.ci/run`` on fresh clones of commit 79f93e0, made on 2026-12-20 with an empty HOME, the first on all 8 cores of the machine and the second under ``taskset -c 0,1``.

=================  =========  ==========  =================
stage              8 cores    2 cores     budget (8 / 2)
=================  =========  ==========  =================
packages           0:04       0:03
build              0:07       0:17        1 / 3
unit tests         0:09       0:06
licon9             0:03       0:03
study gate tests   0:08       0:09
router study       0:20       0:45        3 / 6
signoff            0:07       0:09        14 / 22
total              0:58       1:33        30 / 60
=================  =========  ==========  =================

The router study's 27 cases spend most of their time in the generator on gasc_fa_mirror, which does not route and stops when its budget of 240 routed plans is spent (about 14 s), and in signoff's drc and lvs of the routed cases. Characterisation, the tile and the Icarus tests are not built yet and have no stage.

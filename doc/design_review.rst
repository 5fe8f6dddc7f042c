=============
Design review
=============

The plan was examined once before any design work by three reviewers, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets. Each finding below keeps its failing case, the fix now in the design, and the test or run that covers it. Where that test belongs to a later step of the order of work, the step is named.

Plan review
===========

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - An end contact on the 0.23 um grid puts diffusion 0.105 um from the cell edge, so two abutted cells leave 0.21 um between diffusions against difftap.3's 0.27 um.
     - End columns as in the kit's cells, with the contact 0.27 um and the gate 0.48 um from the edge.
     - signoff abutment on every pair and flip of gasc_inv_2, gasc_tap and gasc_fill_1
   * - R2
     - high
     - Poly pads in neighbouring gate columns leave 0.19 um on one track and 0.01 um on the next against poly.2's 0.21 um, and gasc_tgmux2_1 needs four gate contacts in two adjacent columns.
     - The generator places gate contacts in slots, and adds a spare column where no assignment exists.
     - tests/cases/tgate_pair.stick and tests/cases/tgate_single.stick through the generator and ``tests/study.sh``, which runs ``signoff run --only drc,lvs`` on the routed cases in ``make check``. Both were clean in the CI run of doc/ci_times.rst. gasc_tgmux2_1, whose crossed selects take one spare column, is clean in signoff drc and lvs
   * - R3
     - high
     - Full-width NSDM over the lower half of gasc_tap also covers its ptap, and the deck reports NSDM overlapping PSDM.
     - gasc_tap draws implant islands over its taps, 0.38 um from the neighbours' bands, and matches those bands only under the rails.
     - signoff drc of gasc_tap and signoff abutment of gasc_tap beside every logic cell
   * - R4
     - high
     - On a 2-core machine characterisation takes about 40 minutes instead of 10, and the whole run 71 to 100 minutes against a 60-minute cap.
     - A budget of 30 minutes on 8 cores and 60 on 2, stage times printed by ``make check``, one ngspice process for each cell and corner, 3 by 3 constraint grids, and ``signoff run --only`` while working.
     - the timed CI runs on 8 cores and under ``taskset -c 0,1``, with stage times in doc/ci_times.rst, repeated at every landing
   * - R5
     - high
     - The planted faults named no build. With ``make`` as the build, the swapped gasc_ppm_1 stops the characteriser, which counts as no catch, and four full rebuilds take about 72 minutes.
     - Each fault's build regenerates only the patched cell's CDL and ``.mag`` (the router fault also the router and every cell), and the committed Liberty and Verilog judge the faulty netlist.
     - signoff faults, each turning its item from pass to fail. The swapped data inputs of gasc_tgmux2_1 rebuild that cell's CDL and ``.mag`` alone and fail signoff logic. The other faults follow in steps 6, 8 and 9
   * - R6
     - medium
     - gasc_sbmux4_4 with two high selects and opposite inputs leaves its output between the rails, which no function describes.
     - ``legal`` allows at most one high select, and the ``when`` conditions follow it. Power-up is judged by bench rows.
     - signoff logic and the power-up rows (step 10)
   * - R7
     - medium
     - The tile used no gasc_inv_2, gasc_inv_8, gasc_buf_16 or gasc_fill_1, so signoff ``routed`` fails.
     - gasc_buf_16 drives the CCLK and CLK spines, inverter pairs drive WE and RE, and gasc_fill_1 fills the rows.
     - signoff routed (steps 5 and 11)
   * - R8
     - medium
     - A project script comparing tap distances with 15.0 um would repeat what signoff's routed check judges with LU.2 and LU.3.
     - No script. The specification states the tap spacing and its arithmetic.
     - signoff routed (step 5)
   * - R9
     - medium
     - One finger a side cannot put gasc_inv_2's threshold at VDD/2 with the kit cell's drive (Wp/Wn of 3.1 to 4.2 at tt), and at ss_100C_1v60 the same sizes give 0.841 V.
     - Fingers sized for the kit cell's drive. The threshold row binds at tt only, and the slow corner is reported.
     - the locked row inv_switching_threshold, which the bench inv_vm meets at 0.4986 of VDD on the extracted cell at tt_025C_1v80 (0.5254 reported at ss_100C_1v60), and ``tests/test_ratio.py`` for the ratio study. Up to commit be2a409 that test compared a ramp with a sweep of the same circuit, and it passed with Wp set to 0.5 um (a threshold of 0.454 of VDD). It now runs ``bench/inv_ratio.sp`` and holds the threshold at the Wp found for each Wn to VDD/2 within 0.5%, and the Wp of ``bench/inv_ramp.sp`` to the study's within 0.0005 um (item 3 of C3)
   * - R10
     - medium
     - A full-swing 28-transistor PPM needs 22.52 um2, above __fa_1's 20.02 um2.
     - No area claim for the adders. The locked goals record each central cell's area as a multiple of its kit cell's.
     - the goals figures in report.json (from step 4)
   * - R11
     - medium
     - A floating storage node at ss_100C_1v60 that stores 1 flips only after 5.9 ms, so a one-level retention bench misses a cut keeper.
     - Two rows, one for each stored level, with a 200 us hold. A stored 0 flips in about 18 us with the keeper cut.
     - the locked rows cfglat_keeps_one and cfglat_keeps_zero on ``bench/cfglat_retention.sp``, and the fault ``cfglat_cut_keeper``, which fails cfglat_keeps_zero at both corners while a floating stored 1 survives the hold
   * - R12
     - medium
     - Setup and hold of a static master-slave flip-flop cross zero. A 30% disturbance of a negative hold moves the data edge to the safe side, and values under 3.3 ps sit inside a 1 ps bisection.
     - How signoff judges such values is measured first on the kit's dfxtp_1. Bisection runs to 0.1 ps, and a trial is judged by the stored value a fixed time after the closing edge. A 'tool:' row and the project's own bench stand in where signoff cannot judge.
     - the kit reference stage of ``make check`` (``signoff/kit.toml`` and ``signoff/kit_sequential.toml``), which characterises dfxtp_1 and dlxtp_1 by bisection to 0.1 ps and lets signoff judge them, and ``tests/test_dfxtp_bench.py``; doc/characterisation.rst gives how signoff judged negative values
   * - R13
     - medium
     - One unroutable study case makes the router exit non-zero and stops ``make check``, although up to 10% of cases may miss.
     - Router failures are recorded as misses, the study configuration is built from the routed cases, and the gate is on the share over all cases. A missing report.json still fails.
     - ``tests/study_report.py`` judges each case from signoff's report.json, with its own tests in ``tests/test_study_report.py`` (a listed miss passes, an unlisted one fails, a missing report fails). ``tests/test_study.sh`` in ``make check`` runs the whole study on an unroutable case, tests/cases/generator/blocked_pin.stick, both listed and unlisted in the pending list. The share gate over 40 or more cases follows in step 9
   * - R14
     - medium
     - The first step held more than three hours of work.
     - The order of work was cut into steps of about three hours each.
     - the issues as filed

Second review
=============

A second review of the plan, filed as issue 4, reported three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 30

   * - case
     - failing case
     - fix
     - covered by
   * - 1
     - P+ implant over the poly contacts of the gap band breaks licon.9's 0.11 um from a poly licon to PSDM.
     - In the template, PSDM starts at y = 3.085 um and the P strip's bottom edge moves to y = 3.21 um.
     - ``tests/licon9.py`` on the GDS that Magic writes of every cell, and its own tests in ``tests/test_licon9.py``, in ``make check``. signoff's decks do not check this rule: its KLayout deck has no licon.9, and Magic's rule only measures a poly contact to p-diffusion (0.235 um).
   * - 2
     - Setup taken at the bare capture limit, where clock-to-Q is already slower than the table says.
     - A setup or hold trial passes only if the value is captured and the clock-to-Q delay (D-to-Q for the latch) is within 10% of its value with early data. The rule is in the specification's characterisation section.
     - ``tests/char/test_search.cpp`` (a push of exactly 10% and one just past it) the setup and hold tables of dfxtp_1 and dlxtp_1 in the kit reference stage, and gasc_dff_1's setup and hold at both corners in signoff's arcs check and its setup against ``tests/test_dff_bench.py``; gasc_cfglat_1 follows (step 10)
   * - 3
     - No minimum pulse width is given for CLK or WE.
     - Liberty gives the minimum high and low pulse widths of CLK and the minimum high width of WE at both corners, and the specification states the tile's minimum WE strobe.
     - the pulse widths of dfxtp_1 and dlxtp_1 in the kit reference stage, judged by signoff's arcs check, the high pulse of dfxtp_1 in ``tests/test_dfxtp_bench.py``, and gasc_dff_1's high and low CLK pulse widths at both corners in signoff's arcs check; gasc_cfglat_1 and the tile's WE strobe are not built yet (step 10)

Generator repairs
=================

A measurement of the generator on fourteen stick cells that it had not seen, filed as issue 6, found five faults. Each has a case in ``tests/cases`` that failed with the generator of commit f7204e2 in the way given, and each case is clean in the router study of ``make check`` now. Two more faults came to light while the cases were written and routed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - fault
     - failing case
     - fix
     - covered by
   * - 1
     - A spare column next to shared diffusion (``~``) broke the series stack, and the cell was refused with "diffusion break before position 4 is narrower than diff.space" (``tests/cases/cinv_cross.stick``, a clocked inverter whose two gate columns both carry different N and P nets).
     - A spare repeats shared diffusion as shared diffusion, so the stack runs on through it.
     - the unit test ``spare_beside_shared_diffusion`` (one diffusion run a strip, the CDL unchanged) and cinv_cross in the router study
   * - 2
     - A nor2 with P fingers of 1.68 um routed, and signoff's drc found contacts enclosed by 0.04 um at a strip end (licon.5c), on P and on N (``tests/cases/nor2_p168.stick``).
     - licon.5c is in the rule table (``diff.licon_enclosure_end``), and every contact column keeps 0.06 um of diffusion above and below it. The N band's least finger becomes 0.37 um.
     - the unit test ``licon_5c_sweep``, which builds every slot plan of an inverter at every finger width from the band's least to its widest in 0.005 um steps and measures each contact's enclosure against the kit's figures. With ``diff.licon_enclosure_end`` set to 0.04 um in a copy of the rule table the test failed at 58 widths, among them every range of the issue. nor2_p168 in the router study
   * - 3
     - A spare column for routing room always went to the middle contact position. ``tests/cases/o31a_4.stick``, whose pinned input A1 found no pin spot near the right end, took two middle spares and was 11 sites wide for 9 asked.
     - Spares go beside the terminals of the nets that the best plan left open, and the refusal of a cell that still does not route names those nets.
     - the unit test ``spare_beside_open_nets`` (one spare, within two positions of an open net's terminal and away from the middle), and o31a_4 at 10 sites in the router study
   * - 4
     - A column of different N and P nets had only the slots 6 and 8, so beside any column of another net it cost a site. The tristate inverter ``tests/cases/tinv.stick`` got a spare beside its ``~`` and was refused by fault 1; with only fault 1 mended it was 4 sites wide for 3 asked.
     - Pads below the N strip on tracks 1 to 3, with the P pad on track 7 or 8.
     - the unit test ``slot_split_column_without_spare`` (a slot plan exists and no spare is added), and tinv at its asked 3 sites in the router study
   * - 5
     - Routes ran as staircases of one-track jogs. On the generator of commit f7204e2 the test's staircase count was 12 for ``tests/cases/maj3.stick``, 8 for mux2_tg and 8 for tgate_pair.
     - A bend costs as much as one li1 step.
     - the unit test ``routes_without_staircases`` on maj3, tgate_pair and mux2_tg, and ``staircase_detector`` for the count itself
   * - 6
     - A pin placed on its own net's li1 was never drawn where it overhung that li1. ``tests/cases/mux2_tg.stick`` on the generator of commit f7204e2 had its A0 label off li1, so A0 floated after extraction and lvs failed.
     - The router always draws each pin's li1 square.
     - the unit test ``pins_on_own_li``, and mux2_tg in the router study
   * - 7
     - Convex corners of one net facing each other closer than li.3 were left to Magic. In ``tests/cases/o31a_4.stick`` a via's li1 stood 0.06 um by 0.09 um from its own net's pad, which both of signoff's decks reported (li.3, li.c2).
     - The notch fill adds a block over such corners, and the router's wiring check refuses any that remain.
     - the unit test ``wiring_facing_corners``, and o31a_4 in the router study

Transmission gates and two strips
=================================

A second review of the plan, with the specification as built after the generator repairs, worked latch, mux, flip-flop, one-hot mux and adder cases through the changed parts of the template. Its findings R15 to R19 are in the plan, and R19 came from a probe of the routed block.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - R15
     - A latch with different-net gates in one column of two N strips has no slot plan, because the outer strip's pad must sit between the strips and neighbouring pads at one height break poly.2.
     - A column crossing both strips of a band carries one net through both. An outer gate of another net is allowed only where the outer strip has no gate at the neighbouring gate positions, and any other stick file is refused with that reason.
     - the unit tests ``two_strips_refused`` (the refusal, and the diff.space between strips just past and at the limit), ``two_strips_outer_gate_pad_between`` and ``two_strips_folded_devices``, and the two-strip cases of the router study
   * - R16
     - A gate pad above the P strip has its licon inside the full-width PSDM hint, against licon.9, and neither of signoff's decks checks it.
     - Such a pad takes a PSDM notch, 0.125 um clear of p-diffusion, at least 0.38 um wide, with its top at the PSDM band under VPWR.
     - the unit test ``psdm_notches`` on every plan of three study cases with pads above the P strip, and ``tests/licon9.py`` on every study case. A probe that drew the full PSDM band instead of the notch made licon.9 fail on mux2_tg and tgate_pair (the licon at 1.755, 4.505 um overlapped PSDM) and made ``psdm_notches`` fail. Six study cases carry notches
   * - R17
     - The transmission-gate pair in its asked three sites needs four met1 verticals across the gap band, where the 0.23 um grid holds three.
     - Poly jogs: same-net pads of neighbouring columns on one track are strapped, also where one serves an N gate and the other a P gate.
     - the unit test ``poly_jog_plan`` (the best plan of tests/cases/tgate_pair.stick is a jog, drawn with three licons). The pair still comes out at five sites, because no jog plan routes in three, and the miss is listed in signoff/pending
   * - R18
     - Landing a row cell after the first block fails signoff routed unless the block grows.
     - Every step that adds a row cell adds it to the block.
     - signoff routed on the block of gasc_inv_2 and gasc_tgmux2_1 with the tap and fill cells (step 5), and at each landing that adds a row cell (steps 6 to 10)
   * - R19
     - LEF pins written with ``-pinonly`` leave each output's met1 as an obstruction, so the detailed router reaches no output pin.
     - Pins written as each net's topmost metal.
     - signoff lef on every cell, and signoff routed on the barrel shifter of doc/block.rst, which routed with no violation and every pin reached

Characterisation and the first block
====================================

Two more findings came from the runs of steps 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C1
     - A data input of gasc_tgmux2_1 drives the inner node through a transmission gate, which goes on drawing charge after the driving edge. With the pin capacitance taken as the whole charge over the swing (8.7 fF at ss), the tables overstated the third slew of a chain of three muxes by 37% rising and 58% falling.
     - First, the charge during the input's own ramp at the slew nearest 100 ps. That window was optimistic (C3) and was replaced in issue 13, item 1, by the charge over the whole swing, the largest over side states and slews, because the charge after the ramp is still load to the driver. The slew overstatement is a property of a distributed load behind a pass gate, and it stays as four listed misses in signoff/pending (R22 of the plan).
     - ``tests/test_tgmux2_chain.py`` in ``make check``, which bounds each case at 25% and passes only where every miss is listed and no listed case agrees. At commit c8ad441 the third slew misses by 36.6% rising and 57.8% falling, and the third stage's delay agrees within 0.2% and 4.6%
   * - C2
     - On the kit's own 7 by 7 grid, signoff's check of a kind-models library halfway between grid points failed by up to 21% for the characteriser's library of the kit's inv_2.
     - The kit cells are characterised on the kit's grid with each step cut in two.
     - the kit reference stage of ``make check`` (``signoff run signoff/kit.toml --only liberty,arcs,reference``), which passes with medians of 7.68% at tt and 9.31% at ss

Third review of the plan
========================

The plan's third review, of negotiated routing, pin capacitance and the order of work, found R20 to R24.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R20
     - high
     - A patch that drops a fixed shape of another net from the router's obstacles lets the search run li1 across it, but the router's own final check still sees the shape and refuses every plan, so the fault's build fails and signoff counts no catch.
     - The patch hides the li1 over M's gate contact in gasc_tgmux2_1 from the search, as an obstacle and as a terminal, and from the final check alike, while the .mag writer still draws it.
     - the fault ``router_ignores_blockage`` in signoff faults (``tests/faults/router_ignores_blockage.patch``, ``fails = "lvs"``): the patched router rebuilds every cell, and a wire of another net crosses that li1
   * - R21
     - high
     - A run of 0.42 um and 0.65 um fingers on neighbouring gates needs 0.25 um of the wider finger's diffusion past its poly (poly.7) and 0.075 um from there to the narrower finger's end cap (poly.4), 0.325 um in all, where the 0.46 um gate pitch leaves 0.31 um. Every step in width breaks a rule.
     - Stepped diffusion is dropped. A run of mixed widths is broken, or its narrow fingers are widened to the run's width. The generator refuses a run of mixed widths with that reason.
     - the unit test ``mixed_widths_refused``: steps from 0.42 um to 0.65 um in both orders, a step of one grid unit (0.42 um to 0.425 um) and a step across shared diffusion are refused, and the same fingers in two runs generate and route. A copy of the generator without the refusal failed the test. gasc_ppm_1 keeps one width a strip
   * - R22
     - medium
     - Pin capacitance over the whole swing makes a pass-gate input's lumped load right for delay but 37% to 58% high for the driver's slew, so the chain test's 25% bound fails on slew. signoff's ``arcs`` check already holds pin capacitance to its own charge over swing within 1.35 times.
     - Capacitance leaves the list of figures that only the project checks. The chain and block comparisons keep their bounds, and a miss that the distributed load causes stays in as a listed miss with its figure.
     - ``tests/test_tgmux2_chain.py`` for the chain, and ``tests/test_block_path.py`` for the block's worst path, in which the path's own mux inputs are the extracted cells and only the other loads on each net are lumped. At commit f15a947, with the pin capacitance still taken over the input's ramp, STA lay 1.1% below ngspice at tt_025C_1v80. At commit 25f48e4, with the capacitance over the whole swing and the worst input path ending on a register, STA lay 4.4% above it, inside the test's 10%, so that test lists no miss. In the chain at ss the third slew misses by 35.0% rising and 50.0% falling with the Liberty of commit 7160a59, as four listed misses
   * - R23
     - medium
     - Negotiation that ends with clashes has no open net, so no spare is placed and the refusal names nothing, and a clash-free state that fails the final check gets no history cost and nothing to reroute.
     - The kept state's clashing nets, the final check's nets and the nets with no path are the open nets, named in the refusal; a spare goes where most of them clash; a final-check fault adds history cost, marks its nodes for its net and counts as a clash.
     - the unit test ``spare_beside_open_nets`` (a refusal of tinv_tg and aoi22_folded at their asked width names nets of the cell, and the spare then lies beside them), and gasc_tgate_pair and gasc_fa_mirror in the router study, the first clean at 5 sites and the second a listed miss that names NY
   * - R24
     - medium
     - The CI budget left out the kit reference stage and the small tests, which already run.
     - Rows for both in doc/ci_times.rst, paid from signoff's share, and a cap of 1,000 negotiation iterations over all spare columns of a cell.
     - the unit test ``negotiation_budget`` (a cell refused after one iteration, and routed the same at the count it needs), and every stage of ``.ci/run`` timed on 8 cores and under ``taskset -c 0,1`` (doc/ci_times.rst). The stage times that ``make check`` prints, kept in doc/ci_times.rst at each landing (steps 6 and 7). The small tests that this step adds (the ratio study, the licon.9 layer cases and the block path against ngspice) were timed in ``make check`` at commit 2013fc7, and doc/ci_times.rst takes the times of the landing run. The cap on spare-column iterations belongs to step 7

Repairs from the third review
=============================

A review of the landed work, filed as issue 13, ran every test and figure again at commit be2a409 and probed them with planted changes. The rows below cover its items 1 to 8, C3 to C10 in that order. Each planted case was applied to a copy and run against the test named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C3
     - Item 1. The slew nearest 100 ps is 122.5 ps on the tt grid but 79.4 ps on the ss grid, so A0 of gasc_tgmux2_1 showed 5.07 fF at ss against 8.73 fF over the whole swing, and the third stage of a mux chain came out 13.7% and 8.3% faster from the tables than in ngspice. Liberty was optimistic for a slow driver.
     - Pin capacitance is the charge from the start of the edge to the end of the window, over the swing, the largest over side states and slews at the lightest load, at each corner. The Liberty of gasc_inv_2 and gasc_tgmux2_1 was regenerated (the Verilog did not change). The chain test gained a chain whose first stage is driven by the grid's slowest slew, and delay cases beside the slew cases.
     - the unit tests ``assemble_capacitance_largest_over_states_and_slews`` (unequal values in both orders) and ``deck_input_charge_over_whole_window``, which fail with the ramp window or a single slew planted back; ``tests/test_tgmux2_chain.py``, whose stage delays agree within 4.6% at commit c8ad441 and would have missed by 13.7% with the old figure
   * - C4
     - Item 2. With rise_power and fall_power swapped in the characteriser every unit test passed, as did the signs of the leakage subtraction and of leakage power, rise capacitance taken from the falling edge and doubled, and the 0.5 load-energy limit moved to 0.9. signoff compares only the sum of the two energies.
     - Unit cases with unequal rise and fall supply charge and a standing current that differs by state, unequal capacitance over side states and slews in both orders, and the supply energy growing by 0.49 and 0.51 of the load's CV2. A deck of its own, ``bench/inv_energy.sp``, integrates the VPWR rail current of gasc_inv_2 over each edge at the middle grid point at tt, with VPB on the rail.
     - ``build/bin/gasc_char_tests`` and ``tests/test_inv_energy.py``, a timed stage of ``make check`` that holds each edge within 3% or 0.3 fJ. At commit c8ad441 the Liberty gives 20.649 fJ rising and -7.780 fJ falling, the deck 20.636 and -7.771 fJ. Each of the five changes above, planted as a patch in a copy (``tests/faults/char/run.sh``), fails a unit test, and the swapped and the doubled energies also fail the deck test
   * - C5
     - Item 3. ``tests/test_ratio.py`` compared a 10 us ramp with a DC sweep of the same circuit, which agree to about 1e-5 whatever Wp is. With Wp set to 0.5 um the threshold is 0.454 of VDD and the test passed. The study ``bench/inv_ratio.sp`` ran in no test, and the Wp of ``bench/inv_ramp.sp`` was copied from its output.
     - The test runs the study and the bench, each in its own ngspice process. It holds the threshold at the Wp found for each Wn to VDD/2 within 0.5%, the bench's Wp to the study's within 0.0005 um, and the bench's swept threshold to VDD/2 within 0.5%.
     - ``tests/test_ratio.py`` in ``make check`` (R9). With Wp set to 0.5 um in a copy of the bench, the width and bench-threshold cases failed (0.454 of VDD). With the bisection's comparison reversed in a copy of the study, it ended at 5 um for both Wn, with thresholds of 0.522 and 0.537 of VDD, and the threshold and width cases failed
   * - C6
     - Item 4. ``tests/test_block_sta.py`` sums the tables that OpenSTA reads, with STA's own slews. With every ``cell_rise`` and ``cell_fall`` doubled, both gave 3.292 ns at ss_100C_1v60 and the test passed, and doc/block.rst claimed that a doubled library failed it.
     - The table sum stays as a test of how the path is read, and the claim is withdrawn. ``tests/test_block_path.py`` simulates the worst path on the extracted cells at tt_025C_1v80, with STA's input slew and loads, and fails beyond 10% of the simulated delay.
     - ``tests/test_block_path.py`` in the ``block tests`` stage of ``make check``: STA 1.218 ns against ngspice 1.231 ns at commit f15a947. The test doubles every ``cell_rise`` and ``cell_fall`` in a copy of the library, and STA's 2.437 ns on it must fail the comparison, which it does. A copy with ``cell_rise`` and ``cell_fall`` swapped gave 1.200 ns and passes, because the mux's two edges differ by little. The table edges are judged by signoff ``arcs``
   * - C7
     - Item 5. ``tests/licon9.py`` read a missing POLY, LICON or PSDM layer as an empty region, so a logic cell with no poly licon passed.
     - A cell whose diffusion has no n-well or no poly, whose p-diffusion (diffusion in n-well) touches no PSDM, or whose gates have no poly licon cannot be judged and fails.
     - ``tests/test_licon9.py``: a p device without PSDM, with PSDM beside its diffusion only, without LICON, with a diffusion licon only, without POLY and without n-well each fail, an n device without PSDM passes, and a copy of gasc_inv_2's GDS without PSDM, LICON, POLY or n-well fails. Every cell and the 25 study cases that route still pass
   * - C8
     - Item 6. doc/block.rst left the rotate and fill mux out of the worst path, which OpenSTA reports with seven muxes and one inverter. doc/spec.rst's LUT path added S to Y falling to A0 to Y rising, though A0 is positive unate.
     - doc/block.rst lists the eight cells of the path with their arcs, from a fresh run, and doc/spec.rst gives the LUT path with one edge through both muxes, for each edge and data input.
     - the path that ``tests/test_block_sta.py`` and ``tests/test_block_path.py`` print at commit f15a947, and the LUT table read from the Liberty of commit a57f0af, which the characterisation at be2a409 reproduces byte for byte
   * - C9
     - Item 7. On a fresh clone, ``make`` and then ``signoff run signoff/gasc.toml`` ended SIGNOFF FAIL, because only ``make block`` and ``make check`` built the block that ``routed`` judges.
     - ``make`` builds the block as well.
     - a fresh clone of commit e862010, on which ``make -j4`` (2:07) and then ``signoff run signoff/gasc.toml`` ended SIGNOFF OPEN, with ``routed`` passing and only the rows of ``signoff/pending`` open
   * - C10
     - Item 8. ``gasc_char --jobs 0`` ran and wrote both Liberty files, and a garbled netlist was reported with the log's last line, which is no error (``Note: Compatibility modes selected: hs a`` in the review's run).
     - A job or refinement count must be a whole number of 1 or more, checked before anything is written. A failed run reports the first error line of its log, with the netlist line that ngspice names.
     - the unit tests ``main_jobs_below_one_refused`` (0, -1, -0, 2x, 1.5 and an empty count, with no output or run folder left) and ``main_garbled_netlist_names_first_error`` (``tests/cases/char/gasc_inv_2_garbled.spice``), each of which fails with its fix planted out


Adder and configuration latch
=============================

Three findings came from the runs of steps 8 and 10.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C11
     - gasc_cfglat_1's hvt strip against VPWR, with its HVTP grown 0.18 um from the diffusion, left 0.11 um of HVTP space to the flipped row's mirror image (hvtp.2 asks 0.38 um). HVTP drawn to the cell's top edge across the whole width then met neighbours in the flipped row only at corners and in slivers (hvtp.1 and hvtp.2 in signoff's abutment).
     - An hvt strip 1 sits with its top edge at y = 5.07 um, so its HVTP ends 0.19 um below the rail, and the generator refuses an hvt run whose HVTP comes within 0.19 um of any cell edge or within 0.18 um of a standard-threshold P gate (hvtp.4).
     - signoff's drc and abutment on gasc_cfglat_1, and the unit tests ``hvtp_inside_cell``, ``hvtp_at_edge_refused`` and ``hvtp_near_standard_gate_refused`` (1.08 um of inner P finger built, 1.09 um refused)
   * - C12
     - The sequential characteriser of step 9a refused gasc_cfglat_1 ("input RE is neither clock nor data"): it knew a latch's enable and data only, and had no arcs for an output such as RO whose function reads the stored bit. With RE and RI then held low, signoff's arcs check found D to Q and WE to Q up to 14.5% slower than the tables at RE high, where the readback gate loads Q.
     - Side inputs are held at the state in which the most outputs without state read the stored value (RE high), and RO gets arcs from RE, RI, D and WE with the stored value written first, each entry from the slowest side state.
     - signoff's logic, liberty and arcs checks on gasc_cfglat_1, the unit tests ``readback_output_reads_the_latch_state``, ``readback_paths_in_verilog`` and ``readback_without_timing_fails``, and ``tests/test_cfglat_constraints.py``
   * - C13
     - The sum output of gasc_ppm_1 dips to about 1.5 V at the end of a falling y ramp and falls about 180 ps later. The characteriser took the first 80% crossing after the edge, which could be the dip, so the y to s fall transition at a slew of 10 ps and 0.5 fF was 242.7 ps in the table where signoff's ngspice gave 75.1 ps.
     - Every crossing of an edge (20%, 50% and 80%) is the last crossing of its level within the edge's window. A monotonic output gives the same figures, and after the change only gasc_ppm_1's Liberty moved.
     - the unit test ``deck_crossings_last_in_window``, which fails with the first crossing planted back, and signoff's arcs check on gasc_ppm_1, which passed all 338 items at commit 25f48e4
   * - C14
     - Read at the landing: the sequential characteriser keeps two things that the combinational one dropped, pin capacitance over the input's own ramp at the slew nearest 100 ps (C3) and the first crossing of each output level (C13). D of gasc_dff_1 and of gasc_cfglat_1 is a pass-gate input, where the ramp window understates the load.
     - The table runs and the readback runs of the sequential characteriser now take each crossing (20%, 50% and 80%) as the last of its level in the edge's window, and the pin charge over the whole window of each edge, the largest over every slew of the grid at the lightest load and, for RE and RI, over side states. Both build their measures from src/char/edge_window.cpp. With the characteriser of commit 52267bf only the capacitance of gasc_dff_1 and gasc_cfglat_1 moved, and no table. D of gasc_dff_1 went from 5.38 to 6.29 fF at tt and from 4.25 to 6.43 fF at ss.
     - the unit tests ``sequential_crossings_last_in_window``, ``sequential_charge_over_whole_window``, ``sequential_window_must_hold_its_ramp``, ``sequential_capacitance_at_every_slew_lightest_load``, ``sequential_capacitance_largest_over_slews`` and ``sequential_capacitance_refuses_missing_charge``. The first crossing, the ramp window, the slew nearest 100 ps and a charge kept last in place of the largest, each planted as a patch in ``tests/faults/char``, make at least one of them fail. A plant at the call sites in src/char/sequential.cpp is not caught by a unit test, because those runs need ngspice. signoff's liberty and arcs checks passed all 63 and 337 items at commit 6865e7f, where the largest charge over the swing that its ngspice gave for D, CLK, RE and RI lay within 0.3% of the Liberty capacitance at both corners, and that of WE 2.6% to 2.9% below it. When the parts of a cell's runs are joined, each pin keeps the larger capacitance of each edge over the parts (``sequential_capacitance_joined_over_parts``), because the delay tables run in two shares of the slews

Characteriser run time
======================

One finding came from shortening the sequential characteriser's runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C15
     - Started from the kit's tables instead of its neighbours, the search for dfxtp_1's hold of the falling data edge at ss (clock slew 2.5 ns, data slew 5 ns) ended 10.1 ps lower, at -1193.3 ps. Its trials run with a step of about 270 ps, and Q's delay there scatters by several ps from one offset to the next, so the trial rule does not pass and fail in one order along the offset and the bisection finds one of several crossings. Every other setup and hold entry of dfxtp_1 and dlxtp_1 moved by 1.0 ps or less. The same change moved gasc_dff_1's hold of the rising data edge at ss by 11.3 ps and gasc_cfglat_1's setup of the falling data edge at ss by 18.4 ps, both at slews of 2.5 ns or more.
     - The start from the kit's tables was taken out again at the merge, so that a search of a kit cell never starts at the value that the reference check compares it with. Each search starts where the points found before it lead. The scatter came from the trials' step of a 400th of the transient, which C17 bounds.
     - the comparison of the kit cells' Liberty of commit a777c4f with that of commit 38ba817, which found the moves above. With the start from the points found (commit e7d3a8d) every setup, hold and pulse width entry of dfxtp_1 and dlxtp_1 at both corners came out as at commit 38ba817 (doc/characterisation.rst, Run time). The unit test ``search_start_follows_the_points_found`` holds the start, and the planted ``search_start_row_for_column`` fails it. No test holds a search of a non-monotonic trial to one crossing, and signoff/pending row brief:char:search-non-monotone keeps it open

Pulse width under load and the trial step
=========================================

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - id
     - failing case
     - fix
     - covered by
   * - C16
     - With Q loaded, gasc_dff_1 needed 0.93 ns of CLK high at 162 fF (tt) against its Liberty's 0.128 ns.
     - The slave keeper reads an inverter of S, not Q.
     - ``tests/test_dff_pulse_load.py``
   * - C17
     - At its Liberty hold (190 ps at ss, 2.5 ns slews) gasc_dff_1 stored the wrong value: trials stepped 177 ps.
     - Trials run trapezoidal, stepping at most a 20th of the settle time. A latch holds before its trial.
     - ``tests/test_constraint_step.py``
   * - C18
     - Setup of gasc_cfglat_1 at slow WE, sharp D: 15% to 33% short; one gasc_dff_1 hold 9 ps short.
     - A latch's window holds its enable ramp twice. Fine breakpoints resolve the output's answer.
     - ``tests/test_constraint_step.py``

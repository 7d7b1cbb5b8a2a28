Design review
=============

The findings below come from the design review of the plan, held before any design work. Each names the case that failed, how the project answers it, and the test or run that covers it. Where the part that covers a finding is not built yet, its row in ``signoff/pending`` stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 25 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Quad and diodes at L = 0.5 um. DIBL at the diodes' low VDS skews the split, 2% to 4.6% law error.
     - blocks law_error
     - Quad at L = 1 um and diodes at L = 3.75 um in the design point.
     - The law row at every corner of the configuration, and the crossings run of doc/first_cut.md (ss -40 C, ff 85 C). ``tests/test_model.py::test_law_error_of_a_short_quad`` holds the model's law error of a quad and diodes at L = 0.5 um against the law bench (6.8% in both, so the mechanism is far stronger in this kit than the review's 2%).
   * - R2
     - The slope factor of the quad is 1.45 to 1.53, not 2.1, so the plan's example misses the feedthrough row at ff and -40 C.
     - blocks feedthrough
     - The design point takes n = 1.45 at every corner and aims the predicted 3 sigma at 0.026 or less (0.0255 at ff_cold). The device tables now give n at the quad's own bias (doc/tables.md), which the sizer will read.
     - The feedthrough row, 30 samples at tt, ss_hot and ff_cold. The model (``hagstone/model.py``) takes n from the tables at the quad's own bias (1.85 to 1.87), and ``make predict`` holds its sigma against a 30-sample schematic Monte Carlo at ff_cold within 25%. Two 300-sample schematic Monte Carlo runs at ff_cold, outside CI (``tools/calibrate_feedthrough.py``, seeds 20261223 and 20270101, ``doc/studies/feedthrough_calibration.md``), gave sigmas 0.997 and 1.006 times the model's, each interval holding 1, so the model's calibration factor is 1.
   * - R3
     - Least-current sizing drives RD to its smallest value, and the half-RD fault escapes.
     - planted fault uncaught
     - The design point keeps the degeneration share at one third or more and x = (gm + gmb) RD / 2 at 0.5 or more at tt (0.3365 and 0.787).
     - ``[[fault]] half_rd`` (``tests/faults/half_rd.patch``, caught by ``make predict`` on the degeneration share and on Gmax). A unit test holds the design point's RD at both bounds.
   * - R4
     - The prediction check read report.json before any report exists in a fault copy, and ``make check`` would start signoff inside signoff.
     - sign-off fails or never ends
     - ``make predict`` runs the benches on the schematic with ngspice directly and never calls signoff, so ``[[fault]] half_rd`` uses it as its command. The comparison with report.json is a separate step that ``make check`` runs after ``signoff run``.
     - ``[[fault]] half_rd``, which needs the clean copy to pass ``make predict``.
   * - R5
     - The klayout.db fallback only placed units, so it had no wires.
     - flow fails
     - The plan (``hagstone/layout/plan.py``) holds every unit's place on the placement grid and every wire as a route on a named routing grid with its vias, in database units, and imports neither laygo2 nor klayout.db. laygo2 draws it on its grids, and the fallback draws the same plan with klayout.db (doc/layout.md).
     - ``tests/test_layout_paths.py``: the forced fallback's GDS against the laygo2 GDS by XOR, no difference on any layer for three designs, and a planted difference caught. ``tests/test_plan.py``: every point on its grid, and no drawing library imported. The fallback GDS of commit b30021b passed LVS and DRC in a ``signoff run --only lvs,drc`` outside CI, and every sign-off run checks the laygo2 GDS.
   * - R6
     - ngspice gives the res_xhigh_po body no thermal noise and no temperature coefficient.
     - noise row passes falsely
     - The noise testbench adds each body's thermal noise from its value at the corner and its measured transfer, and prints the ngspice-only and physical figures as well.
     - ``tests/test_noise.py`` compares the method with a deck of ideal noisy resistors within 2%. The noise row at every corner.
   * - R7
     - The lowest gain falls at ss and 85 C with low resistors, outside the locked corners.
     - blocks gain_max at a crossing
     - RL is set for a gain of 2.6 at tt. The crossing gave 6.46 dB and is kept as the corner ``ss_hot_low_passives`` of the configuration.
     - The crossings run of doc/first_cut.md, and every sign-off run through that corner.
   * - R8
     - Removing one ring of several leaves the substrate tied, so LVS passes.
     - planted fault uncaught
     - Two faults. With every ring removed, LVS fails. With the input pair's ring alone removed, LVS passes, and the project's ring check (``make ringcheck``, ``hagstone/layout/ringcheck.py``) names the input pair's missing ring. DRC fires too on that layout: Magic's latch-up rule LU.2 (n-diffusion within 15 um of a p-tap) at 81 places on the compact floorplan, in a ``signoff run --only drc,lvs`` of the patched layout at commit b30021b, outside CI (204 places on the one-column floorplan at commit f0e2be0).
     - ``[[fault]] no_guard_rings`` (fails lvs) and ``[[fault]] no_input_ring`` (``make ringcheck`` says the input pair's ring is missing). ``tests/test_ringcheck.py``: a closed contacted ring on vss passes; a ring with a gap, without licon or mcon, with its cuts just too far apart, on another net, and a missing ring fail; a missing or garbled GDS fails; the committed design's layout passes.
   * - R9
     - The quad's drain capacitance needs RL near 4.4 kOhm, and the plan's Gm left out gmb.
     - blocks gain_max or supply_current
     - Quad at L = 1 um and W = 420 um, M1 at W = 200 um, Gm = gm / (1 + (gm + gmb) RD / 2) in the design point.
     - The ac rows at every corner, ``tests/test_hand_against_benches.py`` (hand Gmax against the ac testbench at tt), and ``make predict`` on Gmax and bandwidth at four corners.
   * - R10
     - Input pair at W = 20 um gives 28.6 uV per device and 58 uV in total.
     - blocks input_noise
     - M1 and M2 at W = 200 um.
     - The noise row at every corner (15.3 uV at most), and ``make predict`` on the noise at four corners.
   * - R11
     - A table grid fine enough for weak inversion takes 44 minutes on 2 cores.
     - CI past 60 minutes
     - One ngspice run a device and corner holds every length on shared bias sources, with nested .dc sweeps of VGS and VDS and the control script stepping VSB. Noise runs on a subgrid. ``make -j N tables`` runs the 14 runs side by side, and each prints its point count and time.
     - The CI log's time for the tables step (doc/tables.md gives a measured build), ``tests/test_tables.py`` (a table point against a direct ngspice operating point) and ``tests/test_lookup.py`` (an interpolated point and the degenerated solve against ngspice).
   * - R12
     - The locked row gilbert:* hides a regression of a row once met.
     - regressions hidden
     - ``signoff/pending`` holds no gilbert row, because every gilbert item passes.
     - ``signoff lock`` in every sign-off run.
   * - R13
     - Diodes less dense than the quad compress the DC split, 2.6% to 3.4% of Gmax.
     - blocks law_error or bandwidth
     - The diodes carry exactly the quad's current per square (0.179 uA per square).
     - The law row at every corner. ``tests/test_model.py::test_law_error_with_diodes_at_a_tenth_of_the_quad_density`` holds the model against the law bench for diodes of the quad's size at 7.5 uA (0.47% in ngspice, 0.78% in the model), so the compression that the review feared is small in this kit.
   * - R14
     - 4 n UT at ff and -40 C is 117 mV, not 160 mV.
     - blocks feedthrough at ff_cold
     - UT at each corner's temperature. Diodes of 1575 um2 and quad devices of 420 um2.
     - The feedthrough row at ff_cold (0.019 at 3 sigma), and ``make predict`` on the sigma at ff_cold. Two 300-sample schematic Monte Carlo runs at ff_cold, outside CI (``tools/calibrate_feedthrough.py``, seeds 20261223 and 20270101, ``doc/studies/feedthrough_calibration.md``), gave sigmas 0.997 and 1.006 times the model's, each interval holding 1, so the model's calibration factor is 1.
   * - R15
     - The model's wiring is not in the schematic, so ``make predict`` would fail the clean design on bandwidth.
     - CI fails on a clean tree
     - The model predicts two sets. ``make predict`` holds the set without wiring, and the extracted step of ``make check`` reports the set with the wiring estimate (``hagstone/parasitics.py``).
     - ``make predict`` on the clean design in every CI run, and ``[[fault]] half_rd``, which fails when the clean copy does not pass.
   * - R16
     - A 1/f line through two noise frequencies integrates the band 1.5 times low in power, since the kit's flicker exponent is 0.89.
     - make predict fails on noise
     - The noise tables hold one frequency a decade from 1 kHz to 10 MHz, and the model integrates between them as power laws.
     - ``tests/test_lookup.py`` (one device's integrated noise against ngspice's own noise analysis), ``tests/test_model.py`` (the cell's noise against the noise bench at tt) and ``make predict`` on the noise at four corners.
   * - R17
     - A least-current search at the old feedthrough target makes the row a lottery.
     - feedthrough row a lottery
     - The sizer holds the model's 3-sigma feedthrough at 0.023 or less at every corner and crossing, and sizes the quad and the diodes from that budget. The sized cell's model figure is 0.0213 at its worst corner (ss_cold).
     - The feedthrough row at three corners in ``signoff run``; ``tests/test_size.py`` (a figure just inside and just past the target, and the cut table's design within it). Two 300-sample schematic Monte Carlo runs at ff_cold, outside CI (``tools/calibrate_feedthrough.py``, seeds 20261223 and 20270101, ``doc/studies/feedthrough_calibration.md``), gave sigmas 0.997 and 1.006 times the model's, each interval holding 1, so the model's calibration factor is 1.
   * - R18
     - The plan's example quad runs at a density past the law row, on lengths that are no table length.
     - blocks law_error
     - The sizer picks every length from the tables' lengths and every finger at the tables' width, and keeps the law error 0.5 points (the prediction tolerance) inside the row at every corner and crossing.
     - The law row at every corner, ``make predict`` on the law error, and ``tests/test_size.py`` (every length and finger width is the tables', and the law margin against a hand value).
   * - R19
     - A search of all nineteen sizes takes hours.
     - CI past 60 minutes
     - The noise budget and the rules fix every size from four axes (side current, the input pair's current per width, the quad's current per square and the diodes' density against the quad's). A grid of four axes in order of supply current, refined by a fixed-seed local search, with the count of evaluations capped (600) and printed. CI runs the sizer again and compares its result with the committed design.
     - The sizer's printed count and time in the CI log, the comparison of ``build/size/gilbert.json`` with ``design/gilbert.json`` in CI and in ``signoff run`` ([[rebuilt]]), and ``tests/test_size.py`` (two runs give byte-identical files). The sizer takes about 200 s on one core, past the architecture's minute (``hagstone:sizer_time``).
   * - R29
     - The datasheet took its window, margins and crossings from ngspice's resistors, without the temperature coefficient, and named no input source.
     - datasheet misleads
     - Margins from the physical figures, window and source stated.
     - ``tests/test_datasheet.py``.

Cases from a second review
--------------------------

A second review of the plan raised one case. It was run in probes of the cell's schematic, a scratch ngspice deck with ideal bias sources on the kit's models that is not part of the project, and then in the sign-off run of doc/first_cut.md.

Equal current density in diodes and quad was said to leave no size that meets both the law and bandwidth rows, from an inversion coefficient near 1 at 0.28 uA per square. The case does not hold for this kit's model. At 75 uA a side, a quad of 420/1 um (0.179 uA per square) with density-matched diodes gave law errors of 0.4% to 1.0% at six corners of the schematic and 0.8% at most after extraction, with a bandwidth of 23.3 MHz at ss_hot. The law error does rise steeply with density: the same cell with a quad of 320/1.3 um (0.30 uA per square) gave 2.0% to 2.5%, and a quad of 240/1.75 um (0.55 uA per square) gave 5.4% to 6.1%. Running the diodes at 1.5 to 2 times the quad's density, as the case suggests, brought that last cell down to 1.6% to 2.5%, which agrees with the case's mechanism. The density ratio stays a free variable for the sizer.

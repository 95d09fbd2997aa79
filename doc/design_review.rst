===========================
Sidrift design review table
===========================

1. Review of the plan
=====================

The plan had one design review before any design work, in which concrete cases were worked through it
with hand calculations and no simulation. Nine faults were found. The table below gives each failing case, its severity,
the fix made to the plan and what covers it now. A finding whose part is not built yet names its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The generator wrote the netlists that sign-off simulates, so a planted fault changed the Liberty
       and the simulated netlist alike and no arc failed.
     - high
     - Method A characterises ``build/aged``; sign-off simulates the committed ``cells/aged``, and a
       rebuilt check keeps the two equal. The sign and Celsius faults are judged at lo_10y, the exponent
       fault at lo_1h.
     - The three ``[[fault]]`` entries of ``signoff/sidrift.toml``, each caught on
       ``sd_inv/CORNER/delay/A-Y/rise`` in CI, and the ``rebuilt`` check.
   * - 2
     - The kit reference was planned at tt only, while the specification locks three corners.
     - high
     - The kit cells are characterised at all three corners on extracted netlists.
     - ``signoff run signoff/kit.toml`` and ``sidrift kit check`` in ``make test``, at tt_025C_1v80 and
       ss_100C_1v60. The ff corner and two ss cells miss the specification's 10 % and stand in
       ``signoff/pending`` as ``kit:liberty`` rows with their medians.
   * - 3
     - A fit with an intercept does not return the fresh tables at t = 0.
     - high
     - Every term of the method B fit carries a factor dVref.
     - Method A: ``test_unaged_corner_equals_the_unaged_cell_exactly``. Method B:
       ``test_a_polynomial_in_the_basis_is_recovered_and_t0_is_exact``, which evaluates the fit at
       dVref = 0 and compares the tables and power with the fresh ones for equality, and
       ``sidrift fit score``, which fails when a fitted part at lo_0 or hi_0 differs from method A's
       unaged tables in any entry. Method C: ``sidrift derate``, which stops unless d(t), p(t) and every
       derate are exactly 1 at lo_0 and hi_0, and ``test_aged_equal_to_fresh_gives_exactly_one``.
   * - 4
     - The aged-to-fresh ratio has a pole where the fresh delay nears zero.
     - high
     - Method B fits the difference in ps; the derate uses only entries above 2 ps and 5 % of the table.
     - Method B: the unseen-point gate of ``sidrift fit score`` over every table entry, negative ones
       included (``test_the_floor_holds_for_a_negative_entry``). The derate:
       ``test_floor_admits_an_entry_just_over_it_and_not_one_just_under`` and
       ``test_negative_fresh_entry_sets_a_slew_limit_inside_which_the_derate_is_safe``.
   * - 5
     - Training stopped short of the last mission points, so the last interval was extrapolated.
     - medium
     - Training spans half the 1 h dVref to 1.1 times the 15 y dVref.
     - ``test_every_scoring_point_lies_inside_the_training_span``, which also holds the 15 y point.
   * - 6
     - The shifter pull-downs were sized at the easiest corner.
     - medium
     - They are sized at lo_0: MN1 and MN2 are about twice the least width that resolves there at a
       1.5 ns slew and an 80 fF load (1.26 um in sd_lhstd, where 0.65 um was the least of a 0.05 um
       width sweep with method A; 1.46 um in sd_ndls, where it was 0.75 um). The sizing is rechecked when
       PBTI and process variation enter.
     - ``test_every_shifter_resolves_within_its_window_at_every_corner`` on the committed aged netlists
       of all sixteen corners.
   * - 7
     - The direct path grid held none of the mission times.
     - medium
     - Every mission time is added to the direct grid.
     - Not built yet: ``plan:path-study``.
   * - 8
     - The CI budget was about twice its estimate.
     - medium
     - The budget was restated and every CI change is timed on two cores.
     - The timed ``.ci/run`` of each step, given in the issue's closing note.
   * - 9
     - The next-release items blocked every release.
     - medium
     - Their entry points are built now: a polarity and chi per device.
     - ``test_nmos_source_sits_below_its_gate_net_with_half_chi``.

2. Findings of the first characterisation
=========================================

The first build and sign-off runs showed three faults in the plan, listed below with the change made.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Both input edges of a grid point ran in one transient. The floating stack node of sd_nor2 kept
       its charge from the first edge, so the second edge read up to 5 % fast against a run from the DC
       state (sd_nor2 at lo_5y, A to Y rise, 246.3 ps against 258.6 ps in ``signoff run`` on commit abd7c62).
     - high
     - Each edge runs in its own transient from the DC state before it.
     - ``signoff run signoff/sidrift.toml``, arcs, on and between grid points.
   * - 11
     - The stress ratio of a pMOS whose source node floats depends on the workload period. The lower
       sd_nor2 pMOS reads 0.50 at a 4 ns period, because its source stays above abs(Vth0) while it
       discharges, 0.32 at 20 ns and 0.26 at 100 ns (stress runs at pair lo and 75 C).
     - medium
     - The reference workload runs at a 100 ns period, long enough for the node to settle.
     - ``test_alpha_and_vgs_of_every_pmos``.
   * - 12
     - ABC maps with a Liberty only if it holds a buffer. Without one it warns, and its default script
       fails.
     - medium
     - The low domain has a minimum buffer, sd_buf, which is characterised like the other cells.
     - ``make map`` in CI and ``tests/test_mapping.py``.

3. Second review of the plan
============================

A second reading of the plan and the specification raised four cases, with no simulation. Each was run
in the shortest form that shows it, and the table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - Nothing tied the computed shifts to an independent value, so a model that halves every shift
       (chi = 0.5 for pMOS) would pass every check, the committed netlists included.
     - high
     - A test reads alpha, dVth and the source's polarity from the committed netlists and compares them
       with a hand calculation whose constants are typed in the test: 172.3 mV for the sd_inv pMOS at
       lo_10y and 219.2 mV for the sd_lhstd MP1 on VDDH, each within 2 %.
     - ``test_committed_inverter_pmos_at_ten_years_matches_the_hand_value`` and
       ``test_committed_vddh_pmos_matches_the_hand_value``.
   * - 14
     - Method B would be scored at 50 % signal probability only, so a fit that ignores probability
       would pass.
     - high
     - Method B is also scored on unseen samples with unequal input probabilities away from 0.5,
       simulated directly, to the same bound and inside the CI budget.
     - The held-out samples of ``config/fit.toml`` in ``sidrift fit score``, run by ``make test``; the
       planted fault ``fit_ignores_probability`` of ``signoff/sidrift.toml``, which must fail the gate.
   * - 15
     - The derate SDC had late derates only, while ageing the pMOS alone makes some falling outputs
       faster, so hold checks would read a fresh delay that is too long. The built libraries show it in
       part: at lo_10y the sd_nor2 A to Y fall at 1.5 ns and 0.5 fF is 25.2 ps faster than at lo_0,
       while sd_inv gains 1.9 ps at most, not the 170 ps estimated (``make aged`` of commit d434fef).
     - high
     - Each cell also gets a -early derate, the least aged-to-fresh ratio over the same entries,
       limited to 0..1, and the largest remaining early error is reported in ps.
     - ``test_derate_figures_against_a_hand_calculation``; OpenSTA's early delays of sd_inv and sd_buf in
       ``test_opensta_applies_each_corner_derate_by_input_edge``; the path comparison of ``make derate``,
       which found no early miss of the per-cell SDC at any corner.
   * - 16
     - One SDC for all corners: a later set_timing_derate for the same cell replaces the earlier one.
       OpenSTA 3.1.0, on two sd_inv in series with the lo_0 library of this step, gave 194.9 ps,
       214.4 ps after a 1.10 derate and 253.4 ps after a further 1.30 derate, the second replacing the
       first.
     - high
     - One SDC per corner, named like its Liberty file, with one line per cell and sense, and a test
       that OpenSTA applies the expected derate at two corners.
     - ``build/sdc/sidrift_CORNER.sdc`` of ``make derate``;
       ``test_opensta_applies_each_corner_derate_by_input_edge`` at lo_5y and lo_10y.

4. Review of the first two steps
================================

The first two steps were tried as a new user would, fed bad input and probed with a random draw of twelve
mutants. The table below gives the faults that changed the design and what covers each now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - ``report_power`` in OpenSTA 3.1.0 stopped on every library with "unsupported table axes",
       because the power templates named their slew axis ``input_net_transition``. Sign-off reads the
       file without a word.
     - high
     - The power templates name it ``input_transition_time``. OpenSTA runs ``report_power`` and
       ``report_checks`` on a netlist of every cell with each written library, and any warning, error
       or critical line fails.
     - ``make sta`` in CI; ``tests/test_sta.py`` compares OpenSTA's internal, switching and leakage power
       of sd_inv and sd_lhstd with the figures computed from the library's own tables.
   * - 18
     - ``max_capacitance`` was the last load of the grid. At 1.5 ns input and that load sd_inv reached a
       2.71 ns output slew at lo_10y, past the library's own 1.5 ns transition limit, and sd_inv, sd_buf,
       sd_nand2 or sd_nor2 failed the same way at every lo corner from lo_1h on (``python -m sidrift.sta``
       on libraries built from commit b972b2b with the power templates mended).
     - medium
     - Every pin has ``max_transition`` at the top of the slew index, and an output's
       ``max_capacitance`` is the largest load at which no transition of its tables exceeds it.
     - OpenSTA's max-slew and max-capacitance check at the largest input slew and each output's
       ``max_capacitance``, in ``make sta``; the load limit's own tests in ``tests/test_liberty.py``.
   * - 19
     - ``make libs`` removed the last build before the configuration was read, and every Liberty file
       was written only after all corners finished, so a bad configuration or a late failure lost good
       output, and a stopped run left aged netlists of one ageing temperature beside Liberty of another.
     - high
     - The configuration is read first. Each corner removes its own old files, and its aged netlists,
       shift and study tables and Liberty are written together through a rename when its last cell
       finishes.
     - ``tests/test_build.py``: a bad configuration, a SIGTERM part way, a SIGTERM during a log write, a
       SIGINT while ngspice runs and a failed cell.
   * - 20
     - The stress voltage of a pMOS whose source is an internal node was taken as its rail. The stress
       run measures the mean |Vgs| over the stressed time: sd_dsls MP1 reads 1.5979 V at lo (2.1 mV below
       VDDH), but the lower sd_nor2 pMOS reads 1.1652 V at lo and 1.3116 V at hi, 35 and 88 mV below VDDL,
       while its source node discharges near threshold.
     - medium
     - A measured |Vgs| more than 10 mV off the rail is the device's stress voltage, with its own
       |Vth0|. The lower sd_nor2 pMOS shift at 10 y falls from 154.9 to 150.7 mV at lo and from 178.7 to
       169.1 mV at hi (``make aged`` of this step). Every aged netlist header gives both voltages.
     - ``tests/test_stress.py``, with a second simulation of the sd_dsls node vx, and the ``rebuilt``
       check on the committed netlists.
   * - 21
     - The pending guard accepted an accuracy check in upper case and a list cut in the middle of a row,
       and stopped with a traceback on bytes that are not UTF-8.
     - medium
     - Check names match without regard to case, a list must end in a newline, and bad bytes are named
       by line and offset.
     - ``tests/test_pending.py``.
   * - 22
     - Three mutants passed every test: the workload slew limit halved, the zero-current guard of the
       threshold sweep weakened, and the shifted-device list of the Liberty header inverted.
     - low
     - A test for each, and each was run against its mutant and failed there. The slew limit now takes
       the shorter phase at any duty, not half the high phase.
     - ``tests/test_config.py``, ``tests/test_sweep.py``, ``tests/test_liberty.py``.

5. Kit reference
================

The second design review found that the kit gate could be met by leaving parts out, and building the gate
found two faults of the kit's own views. The table below gives each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - A missed kit median is left out and listed, and a whole corner may be left out. Had extraction
       pushed tt_025C_1v80 over 10 %, it would have been dropped with CI still green, leaving the own
       cells' process and temperature without a reference (second design review, finding 14).
     - medium
     - The configuration refuses to leave out inv_1, nand2_1, nor2_1 or the whole corner at
       tt_025C_1v80. After sign-off, CI fails unless the tt library holds those cells and sign-off's tt
       median passed. Only ss and ff parts and the kit shifter may be left out and listed.
     - ``make kit-signoff`` (``sidrift kit check``) in CI; ``tests/test_kitcells.py`` with a library that
       lacks a logic cell, a failed or missing report and a configuration that leaves a required part out.
   * - 24
     - The kit's schematic of lpflow_lsbuf_lh_isowell_4 leaves the sources of its output stage and input
       inverter on a_424_82#, a net that reaches no port, while its layout joins that net to VGND.
       ``signoff extract`` refused the cell.
     - medium
     - ``sidrift kit schematics`` writes the kit's schematic with that net joined to VGND, and
       ``signoff/kit.toml`` names it with VGND as a joined port.
     - Sign-off's extraction match and logic check of the shifter in ``make test``; the join in
       ``tests/test_netlist.py``.
   * - 25
     - The kit's index grid is too coarse for the interpolation bound. Grid midpoints of cell_fall at
       slow slews and small loads missed by up to 2.0 (tt), 3.1 (ss) and 4.0 (ff) times the bound, and
       sign-off's arcs check failed two points between the grid's.
     - medium
     - Geometric midpoints of the upper slew intervals are added for the logic cells in
       ``config/kit.toml``.
     - Sign-off's arcs check, which passed all 219 items of ``make kit-all`` at commit 6586dba;
       ``make kit-refine`` for every midpoint.


6. Method B
===========

The second design review found two faults in method B's bounds and budget, and building the method found two
more. The table below gives each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The logic power bound of 0.05 uW lay above the largest ageing change of sd_inv, sd_nand2 and
       sd_buf, so a power fit of zero passed, and sd_nand2 was CI's only logic cell (second design review,
       finding 12).
     - medium
     - The specification's bound is 0.015 uW for logic and 0.14 uW for shifters. sd_nor2 is a CI cell,
       and the report gives each part's largest power change beside its bound.
     - The planted fault ``fit_power_zero`` of ``signoff/sidrift.toml``, which fails on the power of
       sd_nor2 and sd_lhstd at both pairs; the power change column of ``build/fit/report.md``.
   * - 27
     - With the committed grids, method A's cost, method B at 30 samples, its held-out runs, the kit and
       the path study came to about 42 minutes of CI against the plan's 40 (second design review,
       finding 13).
     - high
     - The characteriser sets each grid point with ``alter`` in place of ``alterparam`` and ``reset``.
       The cell jobs of ``make libs`` on eight cores took 1 min 52 s at commit 507804f and 1 min 16 s with
       the change of commit 0d7dbcc, and every number of the sixteen libraries stayed within 1.5e-4 of its
       value there. The planted fit faults refit the stored samples. The
       sample count comes from the study in "Sidrift method B", section 3.
     - The timed ``.ci/run`` on two cores in the issue's closing note.
   * - 28
     - A 5 % training margin in dVref alone would remove about 84 % of the span from 6 months to 10 years,
       where the mission corners sit close together (second design review, note on the training margin).
     - medium
     - A draw is dropped only when it lies within 5 % in dVref and 0.05 in every probability of a scoring
       point at once.
     - ``test_training_draw_avoids_scoring_points_and_keeps_its_prefix`` and
       ``test_near_needs_every_input_inside_its_margin``.
   * - 29
     - Choosing degree and count by the gate's own scoring points would tune the fit to the gate. At
       degree 4 the gate's points passed at 28 samples and missed at 24 and 32.
     - medium
     - ``sidrift fit study`` holds the last 16 of 48 draws back from every fit and chooses on them:
       degree 3 of the stress-ratio basis with 24 samples, the smallest count at which every part's delay,
       slew and power stay within the bound there.
     - "Sidrift method B", section 3, from ``make fit-study``.
   * - 30
     - A training draw at the top of the dVref span can age sd_nor2 at lo so far that its output has not
       returned within the study's 4 ns power window, and the draw failed as a whole.
     - low
     - Such a draw has no study power and still trains the tables; the power fit uses the other draws,
       and the report counts them.
     - ``test_samples_without_study_power_train_the_tables_only``.


7. Method C and the derate SDC
==============================

The second design review found two faults in the derate SDC (its findings 10 and 11), building it found five
more, and a search for failing cases in the built step found four. The table below gives each with what
covers it now. The figures are from ``make derate`` at commit 7277c2f on the libraries of commit 6ec9183,
unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - At lo_0 sd_dsls cell_fall is -126.8 ps at 1.5 ns and 0.5 fF. The floor admits an entry that goes from
       45.2 to 313.9 ps, so the late derate over the whole table is 6.94 at lo_10y. It gives 3784 ps against
       569.6 ps aged at 10 ps and 80 fF, and is still 1.12 ns optimistic on the negative entry (second design
       review, finding 10).
     - high
     - Where the whole-table ratio is not safe on every entry and within a factor of 2 of method A, the
       derate is taken over the largest range of input slews in which it is both. At lo_10y the sd_dsls fall
       derate is 1.9531 up to 0.283 ns. The report names the arc with its shortfall and pessimism.
     - ``test_negative_fresh_entry_sets_a_slew_limit_inside_which_the_derate_is_safe``,
       ``test_pessimism_limit_just_inside_and_just_past``, ``build/derate/derates.csv``.
   * - 32
     - OpenSTA 3.1.0 applies a -rise or -fall cell delay derate by the arc's input edge. With -rise 2.0 and
       -fall 3.0 on sd_inv, a stage whose output falls went from 68.0 to 136.0 ps and one whose output rises
       from 61.0 to 182.9 ps, so an SDC written by output edge swaps the derates of every inverting cell
       (second design review, finding 11).
     - high
     - Each cell_rise and cell_fall table is mapped to OpenSTA's edge through its timing sense, and every
       path of the test ALU is compared, fresh library and SDC against the aged library.
     - ``test_opensta_applies_each_corner_derate_by_input_edge`` on sd_inv and sd_buf at two corners; the
       ``[[fault]]`` ``derate_output_edge`` of ``signoff/sidrift.toml``.
   * - 33
     - OpenSTA 3.1.0 refuses ``set_max_transition`` on a pin, a library pin, an instance and a library cell
       (Error 100, unsupported object type), so an SDC cannot carry the input slew limit of row 31.
     - medium
     - The limit is a comment in the SDC, and ``sta/derate_paths.tcl`` reports every instance of the cell
       whose input slew exceeds it. The item stands in ``signoff/pending`` as ``derate-sdc:slew-limit``.
     - ``test_input_slew_above_a_cell_limit_is_reported``.
   * - 34
     - OpenSTA warns on reading any derate above 2.0 (warning 469), while the rule gives up to 2.6752
       (sd_inv fall at hi_10y), so six of the fourteen aged per-cell SDC files read with a warning.
     - medium
     - None to the derate, because a cap at 2.0 would be optimistic. Each such file stands in
       ``signoff/pending`` with the derates above 2.0.
     - The list check of ``sidrift derate``, which fails when a warning and the list disagree.
   * - 35
     - A ratio read back from a six-digit table can sit a unit in the last place above the four-decimal value
       it equals. The entry that set a late derate then failed its own safety test. A run of
       ``sidrift derate`` before commit b075b96, whose test compared late times fresh with aged, gave slew
       limits to sd_inv, sd_nand2 and sd_nor2 (sd_nand2 rise at hi_6mo down to 0.023 ns) on differences
       below a femtosecond.
     - medium
     - Ratios within 1e-9 are equal, in the safety test and in the rounding alike.
     - ``test_a_ratio_a_unit_in_the_last_place_above_its_four_decimals_is_not_a_miss``; the sd_buf fall
       derate of 1.24 in ``test_derates_written_for_each_corner_match_the_hand_values``.
   * - 36
     - The factor-of-2 limit was judged on the ratio before rounding, so a derate rounded up could pass
       it and still exceed it as written (2.0001 against ratios 2.000016 and 1.00001).
     - low
     - The limit is judged on the written derate.
     - ``test_the_written_late_derate_stays_inside_the_pessimism_limit``.
   * - 37
     - Every late derate covers its own tables, yet fresh plus the per-cell SDC times 139 of the 186 longest
       ALU paths faster than the aged library at lo_10y, by up to 244.7 ps. A derate scales a cell's delay and
       leaves its output slew fresh, while the aged pMOS slow every rising edge that the next stage sees.
     - high
     - None within a cell delay derate. Each miss stands in ``signoff/pending`` by cell and corner with its
       worst path, and the report gives every path beside its aged delay.
     - The path comparison of ``sidrift derate`` and its list check.
   * - 38
     - A derate with no slew range that is both safe and within a factor of 2 was written with only an SDC
       comment. In ``sidrift derate`` at commit 35b8e8e on a copy of the build whose aged sd_nor2 cell_fall
       entry at lo_10y, 10 ps and 0.5 fF, below the floor, was raised from 40.7 to 122.0 ps, the rise derate
       stayed 1.0063, 73.6 ps short, and the step passed.
     - medium
     - Such a derate is a finding, ``derate-sdc:unsafe:CELL/CORNER/EDGE``, which must stand in
       ``signoff/pending``.
     - ``test_a_derate_with_no_safe_range_and_a_slew_limit_are_findings``.
   * - 39
     - The list check compared keys only, so a row kept stale figures, and a new derate above 2.0 at a corner
       that already had a row went unseen.
     - medium
     - The check compares each row's reason with the run's too.
     - ``test_a_listed_row_with_other_figures_fails``.
   * - 40
     - The log reader took a path arrival of nan, and a path line whose points start and end at other ports,
       so a miss against a nan arrival was dropped without a word.
     - low
     - Every number must be finite, and a path's first and last points must be its named ports.
     - The nan, inf and port cases of ``test_a_garbled_log_fails``.
   * - 41
     - The input slew check compared a limit that belongs to one input edge with the larger of the rise and
       fall slews.
     - low
     - The limit carries its edge, and the check reads that edge's slew.
     - ``test_input_slew_above_a_cell_limit_is_reported``.


8. Review of method B and the kit reference
===========================================

The landed method B and kit reference were run from a clean clone, probed at points and cells that no gate
uses and scored with a random draw of twelve mutants. Reading the code for the repairs found two more
faults. The table below gives each with what covers it now. The method B figures are from
``sidrift fit study`` and ``sidrift fit score`` with the sources of commit 4d5c4d3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Four parts were left out of method B: the power of sd_nor2, sd_lhstd and sd_ndls at lo missed at
       probabilities near 0.1 and 0.9 by 1.03 to 1.27 times the bound, and sd_dsls/hi cell_fall at 1.5 ns
       and 0.5 fF, where the fresh fall is -144.7 ps, by 1.94. A polynomial in the probabilities does not
       follow a shift that goes as the sixth root of alpha.
     - high
     - The fit is linear in two principal coordinates of the devices' stress ratios, each fitted as a
       quadratic in the probabilities, and cubic in dVref. Every part passes with 24 samples, the worst
       share over all scoring points being 0.56 (sd_inv/lo slew).
     - ``sidrift fit score`` in ``make test`` and ``make study``; ``test_the_ratio_model_against_a_hand_calculation``
       and ``test_the_fit_follows_the_ratio_where_a_polynomial_in_p_flattens``; "Sidrift method B",
       sections 3 and 4.
   * - 43
     - A SIGTERM raised its exception from the signal handler. When it landed inside a log write, the
       logging module printed the error and carried on, and the build exited 0. Ctrl-C had no handler.
     - high
     - The handler for SIGTERM and SIGINT records the signal and ends every running ngspice, and the stop
       is raised where results are awaited. The exit code is 128 plus the signal number.
     - ``test_stop_during_a_log_record_is_kept`` and ``test_interrupt_ends_the_running_ngspice``. The
       part-way stop test passed 20 of 20 runs at commit 2af454f beside two busy loops on its two cores, and
       13 of 20 at commit 20f3886.
   * - 44
     - No test ran ``sidrift refine`` or ``sidrift.kitreport``, so a mutant that dropped the worker pool of
       ``command_refine`` and one that dropped the kit report's table list left every test green.
     - medium
     - Every sub-command and every ``python -m sidrift.MODULE`` entry runs in a test on a small case.
       ``make kit-report`` writes the tables of "Characteriser against the kit's own tables", section 2.
     - ``tests/test_commands.py``; ``tests/test_kitreport.py``, which checks the document's inv_1 row.
   * - 45
     - The native kit path refuses a cell with several sensitising side states of a pin, such as
       sky130_fd_sc_hd__a21oi_1 (pin B1, three states).
     - medium
     - None yet. Conditional arcs under ``when`` with a default arc are a later step.
     - ``test_kit_aoi_cell_gets_an_arc_per_sensitising_state``, a listed miss under
       ``plan:conditional-arcs``.
   * - 46
     - Method B's last line read "passed on 14 parts" while four were left out, and the kit check's line
       named none of the kit parts that it does not cover.
     - medium
     - Both lines count the passed parts and name the parts left out apart from them.
     - ``test_the_gate_line_counts_left_out_parts_apart`` and
       ``test_the_check_line_names_the_parts_left_out``.
   * - 47
     - ``sidrift derate`` on a mission without a level shifter stopped on a missing key while printing its
       per-corner line.
     - low
     - The line names each class that the mission holds.
     - ``test_corner_line_names_each_class_the_mission_holds``.

9. Method B's libraries
=======================

Method B's aged Liberty was built against findings 15 to 17 of "Design review of the Sidrift plan", third
design review, and its libraries were run through sign-off before they landed. Rows 48 to 50 are those
findings and rows 51 to 53 the faults found on the way. The table below gives each with what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 48
     - CI fitted sd_nand2, sd_nor2 and sd_lhstd only, so no method B path of ten sd_inv could be built
       in CI.
     - high
     - sd_inv joins the CI cells of ``config/fit.toml`` at both pairs, 56 more whole-grid runs. The
       planted faults' corner builds remake sd_inv alone to pay for them (47.6 s to 6.6 s for one
       corner on two cores).
     - ``make fit-ci`` and ``signoff/sidrift_fit.toml`` in ``make test``. Clean-clone CI runs side by
       side on two cores each took 3014 s at commit 41657bf and 2879 s at commit 2731d4a.
   * - 49
     - A part whose study power alone missed was left out whole, and with it its tables, although no
       Liberty group holds the study power.
     - high
     - The stored fit is kept whenever delay and slew pass. A power miss keeps the cell and is named in
       the library's header, and a timing miss leaves the cell out with its reason.
     - ``test_a_timing_miss_is_left_out_and_a_power_miss_kept``.
   * - 50
     - Method B's score compares the fitted tables, not the written file, and a path of five rising and
       five falling inverter outputs cannot see swapped rise and fall tables.
     - medium
     - The method B libraries of the mission corners are signed off on configurations of their own, with
       a planted fault that swaps cell_rise and cell_fall in the written file.
     - ``signoff/sidrift_fit.toml``, whose fault was caught on ``arcs:sd_inv/lo_10y/delay/A-Y/rise``;
       ``test_one_entry_against_a_hand_calculation_and_the_fit``.
   * - 51
     - The first method B libraries carried the t = 0 leakage. Sign-off failed 158 leakage items of the
       seven cells at aged corners, the library up to 44 times above ngspice.
     - high
     - The leakage of every state is fitted as the log of aged over fresh leakage from each sample's own
       run. Every item passes, the worst at a factor of 1.08.
     - ``signoff/sidrift_fit.toml`` in CI; ``test_leakage_against_a_hand_calculation``; "Sidrift
       method B", section 8.
   * - 52
     - A library read back and written again differed in ``cell_leakage_power`` and ``capacitance``,
       which the writer took from unrounded values, so method B at t = 0 could not equal method A.
     - medium
     - The writer derives every mean and the load limit from the values as written.
     - ``test_a_library_read_back_and_written_again_is_the_same_file`` and
       ``test_at_t0_the_library_equals_method_a_entry_for_entry``.
   * - 53
     - The CI cells' method B libraries hold no buffer, and ABC stops without a buffer gate, so the test
       ALU cannot be mapped onto them.
     - low
     - ``make fit-read`` maps method B's libraries of every cell in ``make study``; CI reads back and
       times the CI cells' libraries only.
     - ``plan:map-fit-ci`` in ``signoff/pending``.


10. Path study
==============

The path study was built against findings 15 to 19 of "Design review of the Sidrift plan", third design
review. Rows 54 to 58 are those findings as the path study covers them, and rows 59 and 60 are faults found
while building it. The figures are from ``make paths`` and ``make paths-ci`` on the build of ``make study`` named
in "Sidrift path study", section 5.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 54
     - Every path holds ten sd_inv, and CI fitted no sd_inv, so the method B half of the timed-path gate had
       no path in CI (third design review, finding 15).
     - high
     - sd_inv is a CI cell of ``config/fit.toml`` (row 48). ``make paths-ci`` gates the method B paths whose
       cells CI fits, sd_lhstd at both pairs, and names the method B paths that it does not build with the
       reason.
     - ``make paths-ci`` in ``make test``, whose method B line counts 32 edges at 16 corners and names the
       sd_ndls and sd_dsls paths; ``test_the_gate_cannot_run_without_a_delay_at_a_mission_corner``.
   * - 55
     - A study-power miss left a method B part out whole, and with it three of the six method B paths
       (third design review, finding 16).
     - high
     - Only a timing miss leaves a cell out of a method B library (row 49). The path study times every path
       whose inverter and shifter the library holds, and a path whose cell is left out is missing from the
       study with the reason, never filled from another method.
     - ``make paths`` in ``make study``, which builds method B on all six paths;
       ``test_crossing_rows_name_a_missing_estimate_with_its_reason``.
   * - 56
     - A path of five rising and five falling inverter outputs gives nearly the same delay with sd_inv's
       cell_rise and cell_fall swapped, so the 10 % gate cannot see it (third design review, finding 17).
     - medium
     - Method B's libraries are signed off on a configuration of their own (row 50). The path study times
       libraries whose tables equal the signed-off ones at every mission corner, and compares OpenSTA's
       delay of every path with a sum of the library's own stage delays on each edge.
     - ``signoff/sidrift_fit.toml`` in CI; the table comparison and the hand sum of ``sidrift paths``, 0.1 ps
       at most, on every library it times; ``test_opensta_times_the_path_as_the_hand_sum``, where swapped
       inverter tables move the fall path by 2.5 ps and the rise path not at all.
   * - 57
     - Normalised delay grows about as t^(1/6), so a crossing time scales as (0.3 / (D(10 y) - 1))^6. With
       direct SPICE at 1.22 at 10 y (crossing near 64 y), an estimate 10 % high passes the gate and crosses
       at 4.6 y (third design review, finding 18).
     - medium
     - Each estimate's normalised error against direct SPICE is printed at every time where both exist, and
       each crossing is given with the range between the crossings of its curve divided by 1 plus the least
       and by 1 plus the largest of those errors, 0 included. Another estimate whose crossing lies inside the
       range is reported as not resolved from it.
     - ``test_range_of_a_curve_with_a_known_error``,
       ``test_the_range_takes_the_least_and_largest_normalised_error_in_either_order`` and
       ``test_a_crossing_inside_another_range_is_not_resolved_from_it``; ``build/results/path/crossings.csv``.
   * - 58
     - Method A STA and the derate SDC exist only at the mission times, which end at 10 y, and the path load
       taken from each corner's library moved by about 0.9 fF at lo_10y and was undefined between corners
       (third design review, finding 19).
     - low
     - Those two estimates report "no crossing within 10 y". The load is four sd_inv input capacitances of
       the pair's t = 0 library at every time, in OpenSTA and in the direct run alike.
     - ``test_a_curve_that_never_crosses_has_no_crossing`` and ``test_range_past_the_window_ends_at_infinity``;
       ``test_deck_times_every_stage_on_its_own_edge`` for the fixed load; the loads stated in
       ``build/path/report.md``.
   * - 59
     - OpenSTA times every path 5.0 to 8.8 % faster than the direct run, at t = 0 as at 10 y, so method A's
       worst path (sd_dsls rise at lo_1mo, -8.78 %) has 1.2 % left to the specification's 10 %. In a probe of
       the sd_lhstd path at lo_0, run with the path study's own deck and code outside ``make paths``, each
       inverter stage switched 8 to 12 % later than its own table at the slew that the run gave it. The
       tables were taken from a ramp, while in the chain each stage is driven by the curved edge of the stage
       before it. A probe of the same path with a zero-volt source
       before each inverter input found the charge into the next gate up to the driver's 50 % point equal
       to 1.45 to 1.68 fF over the half swing, below the 1.81 fF pin capacitance, so a larger load does not
       explain it.
     - medium
     - The tables are made with the input edge of row 77, and the direct run at t = 0 is held within 2 % of
       the sum of the cells' own delays at its slews.
     - ``make paths-ci`` in ``make test``; the cell-sum check of ``sidrift paths``, with
       ``test_cell_sum_takes_the_slews_of_the_run``.
   * - 60
     - The clean-clone ``.ci/run`` on two cores, with other work on the rest of the machine, took 53.4 min at
       commit 0692e8a and 59.5 min at commit 4af7c3b, which adds the path study: above the plan's 40 min and
       within 0.5 min of the specification's 60. Method B's 232 whole-grid runs took 28.5 and 30.9 min of
       them and the path step 22 s, and sign-off's faults check went from 110 to 165 s with the path study's
       fault.
     - high
     - sd_nand2 leaves the CI cells of ``config/fit.toml``, as the plan allows for a CI sample that holds
       the path gate's sd_inv and sd_lhstd and one two-input cell: 60 fewer whole-grid runs. sd_nor2 stays,
       because its power change sets the logic bound (row 26), and ``fit_ignores_probability`` still misses
       in all six CI parts. ``make study`` trains sd_nand2 as before. The cheaper decks of the plan's speed
       step are left to that step.
     - The timed ``.ci/run`` on two cores in the issue's closing note.

11. Study report
================

The study report was built from "Sidrift architecture", section 10. Rows 61 to 64 are faults found while
building it. The figures are from the report of the ``make study`` build named in "Ageing study results",
section 1.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 61
     - ``make study`` ran no sign-off, so the report had no ``report.json`` to take method A's errors from.
       Run there, sign-off failed on the clean run of the path study's planted fault, because
       ``make paths-ci`` reads the CI cells' method B libraries and ``make study`` wrote only those of every
       cell.
     - medium
     - ``make study`` writes the CI cells' method B libraries from the stored fits (``make fit-liberty-ci``,
       no simulation) and then runs ``signoff run signoff/sidrift.toml`` before the report.
     - ``make study``, whose sign-off ends in ``SIGNOFF PASS`` with 7 of 7 faults caught.
   * - 62
     - Sign-off's arcs items give delay and slew as figures (``table_ps``, ``ngspice_ps``) but energy only in
       their text, so method A's power histogram has no figure to read.
     - low
     - The report reads the two energies from the item's text with a fixed pattern, and an item whose text
       does not match stops the report with its name. The error is the log of their ratio over the log of
       sign-off's factor of 1.35.
     - ``test_garbled_sign_off_reports_fail`` and ``test_method_a_shares_from_sign_off_items``.
   * - 63
     - The findings first named method C's most optimistic entry by its percent error, which read -6747 % on
       an sd_dsls cell_fall entry at 1.5 ns whose method A delay is near zero.
     - low
     - The most optimistic entry is the one of least signed share of the 5 % or 2 ps bound, given in ps with
       both delays.
     - ``test_normalised_degradation_against_a_hand_division``.
   * - 64
     - The shifter breakdown runs one grid point alone, with the window that point has in the whole grid. A
       grid whose other points needed a doubled window would simulate the point with a longer stop time than
       the breakdown, which can move the last digits.
     - low
     - Every breakdown run compares its fresh and all-device runs with the corner builds' study tables to
       their printed 0.01 ps and stops on a difference. All twelve agreed in the ``make study`` build.
     - ``test_breakdown_equals_the_corner_builds_and_names_a_difference``; ``make breakdown`` in
       ``make study`` and ``make test``.

12. Fourth review of the plan and the run-time step
===================================================

The fourth review of the plan worked the sections on the derate SDC, the budgets, process variation, PBTI
and sg13g2 through concrete corners and cells, with small ngspice runs. Rows 65 to 69 give its five
findings. Rows 70 to 72 are faults found while making the characterisation runs cheaper, with the figures of
"Characterisation run time".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 65
     - Every device is drawn at the smallest model bin's L of 0.15 um, and most nMOS at its W of 0.42 um. A
       pfet at L 0.135 um or an nfet at W 0.378 um stops ngspice with "could not find a valid modelname",
       so 36 of the 90 planned variation corners could not be simulated.
     - high
     - The threshold family moves |Vth| through the gate-series source of the aged netlists. The foundry's
       joint variation comes from the kit's ss, ff, sf and fs sections.
     - Not built yet: the process-variation step, ``plan:process-variation`` in ``signoff/pending``.
   * - 66
     - The budget rows summed to about 57.5 minutes on two cores without sg13g2, whose smallest sample that
       still runs every gate costs about 18 minutes more.
     - high
     - The cost per run is cut in a step of its own before sg13g2 enters, with the results unchanged, and
       each kit gets a fixed CI sample that still runs every gate.
     - The run-time step measured the cost of each part and landed the settled windows of row 70. The
       measured gain is below the step's targets, and ``speed:cell-job``, ``speed:sample-run`` and
       ``speed:ci`` stand on ``signoff/pending`` with their figures. sg13g2 is ``plan:sg13g2``.
   * - 67
     - A derate taken at one aged slew is optimistic where the aged delay falls as the slew grows. At
       lo_1h an sd_dsls stage fed at its fresh slew reads 68.7 ps against 81.6 ps aged.
     - medium
     - The late derate is the largest ratio over every input slew from k_min s to k_max s, the early
       derate the least.
     - Not built yet: the path-safe derate step, which clears the ``derate-sdc:late`` rows of
       ``signoff/pending``.
   * - 68
     - With simultaneous updates the slew-factor iteration stops at the second step of an inverting arc,
       so k_fall at hi_10y stops at 1.615 against its limit of 1.786.
     - medium
     - k is the least fixed point over both edges, found by bisection, rounded up and checked with
       f(k) <= k. A corner with no fixed point below 4 fails with its name.
     - Not built yet: the path-safe derate step, with the ``derate-sdc:late`` rows.
   * - 69
     - The sd_dsls input pMOS sees |Vgs| of 0.40 V while its input is high, within 16 mV of its |Vth0| at a
       -10 % threshold corner, so a hard cut at |Vth0| moves its alpha from 0.50 to about 1.0.
     - medium
     - The stress of a device is the mean of its overdrive cubed, which equals the study's form for a
       square wave. The DSLS condition and static current are reported at every corner.
     - Not built yet: the process-variation step, ``plan:process-variation``.
   * - 70
     - The plan took model loading and one transient per edge for the main costs. Measured, ngspice's time
       points at the 5 ps step limit take 75 to 85 % of a cell job, most of them in the settling windows
       that the energy tails need, and model loading and transient set-up about 10 %.
     - medium
     - Settled windows: the first slew of each arc runs its whole window and writes its currents, every
       other point stops 1.2 times later after its ramp than that edge's energy and input charge needed, and
       a stop whose tail has not decayed runs again with its whole window. The levers that did not pay are
       listed with their figures in "Characterisation run time", section 2.
     - ``test_shortened_grid_reads_back_every_point_in_its_place``,
       ``test_failed_measure_of_a_shortened_edge_runs_its_whole_window`` and the comparison runs of
       "Characterisation run time", section 4.
   * - 71
     - The results depend on the time-step sequence at the 0.1 ps level. Pausing a transient and resuming it
       moved an sd_lhstd lo_10y slew by 0.27 ps, and a 10 ps step limit at slews from 0.283 ns moved slews
       by 0.7 % and edge charge by 1.8 %.
     - medium
     - A shortened edge keeps the whole window's step, step limit and breakpoints and only stops earlier,
       so its waveform up to the stop is the one of the whole window. No pause, resume or larger step is
       used.
     - Every delay and slew of the comparison runs is unchanged to the printed digit, and
       ``test_shortened_grid_reads_back_every_point_in_its_place`` holds them equal to single-point runs.
   * - 72
     - A stack node that charges below threshold keeps drawing supply current to the end of the window. On
       an sd_nand2 rise at lo_10y the edge energy still grew by 4 % over its last 2 ns, so that entry's
       internal power depends on the window.
     - low
     - Such an edge keeps its whole window: a stop passes only when the last of two equal steps of its
       energy and charge is below 3e-4 of the value and at most half the step before.
     - ``test_tail_step_just_either_side_of_the_decay`` and ``test_tail_steps_at_the_noise_floor_need_no_decay``.


13. Method B across its accepted workload
=========================================

A user's request inside the accepted probabilities, with both inputs of a two-input cell near the same end,
showed that method B's training did not cover what ``sidrift fit liberty`` accepted. Rows 73 to 76 give that
finding and the faults found while mending it. The figures are from "Sidrift method B", sections 3 and 4.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 73
     - The 24 Halton draws never reached the corners of the probability box, and the quadratic of a stress
       ratio went below zero there and was clamped to zero. The fit of commit 3495feb, scored in a scratch
       script on direct runs at the box's corners at 1 y and 10 y, missed sd_nor2/lo by 4.76, 5.66 and 4.43
       times the bound on delay, slew and power at (0.95, 0.95) and 10 y, sd_nor2/hi by 2.40, 2.81 and
       1.21, the slew of sd_inv/lo and sd_nand2/lo by 1.22, and the power of sd_lhstd/lo by 1.33.
     - high
     - The training starts with the box's three-level grid at three places in the dVref span. Each ratio's
       sixth power is a Bernstein polynomial with no negative coefficient, so it cannot fall below zero
       in the box, and a negative one is refused, never clamped. The held-out samples of the gate hold the
       box's corners at 1 y and 10 y for every part.
     - The unseen-point gate of ``sidrift fit score`` in ``make test`` and ``make study``,
       ``test_a_ratio_that_a_quadratic_takes_below_zero_stays_at_or_above_it`` and
       ``test_fit_liberty_entry_against_the_fit_and_method_a``.
   * - 74
     - ``sidrift fit liberty`` checked each probability on its own, so it accepted a workload whose
       stress-ratio coordinates no training draw reached.
     - high
     - The fit stores the least and greatest value of each coordinate over its training draws, and a
       workload outside them is refused with the part, the coordinate and the range.
     - ``test_a_workload_outside_the_covered_coordinates_is_refused`` and
       ``test_the_box_corners_lie_inside_the_covered_range``.
   * - 75
     - A matrix product rounded one workload's coordinates differently from the same workload in a block
       of training points, so a box corner that the training holds was refused by one unit in the last
       place.
     - low
     - The coordinates are summed in a fixed order whatever the number of workloads.
     - ``test_the_covered_range_is_that_of_the_training_coordinates``.
   * - 76
     - A design of the box's corners and edge midpoints at the two ends of the span left the reference
       workload of sd_buf and the shifters outside the covered range, because their second coordinate peaks
       inside the box, and a fit linear in the coordinates still missed sd_nor2 at (0.95, 0.95) by up to
       3.46 times the bound.
     - high
     - The design holds the box's centre and a third place in the span, 0.68, and the cells of two inputs
       fit products of the coordinates up to order 2.
     - The degree, order and count study of "Sidrift method B", section 3, and the unseen-point gate.

14. Input edge
==============

The row below gives the finding that made the tables take the input edge of a stage.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 77
     - Logic chains at lo ran up to 11.5 % fast in OpenSTA (60 alternating sd_nand2 and sd_nor2 at lo_10y),
       and no such path was timed.
     - high
     - Tables use sd_inv's fixed-point input edge, stated as normalized_driver_waveform.
     - Logic paths of the timed-path gate.

15. Tables between grid points
==============================

The row below gives the finding behind the check of both methods' tables at every grid midpoint.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 78
     - sd_dsls cell_fall missed 2 ps between 2.72 and 14.8 fF at slow slews (1.19 of the bound, lo_0,
       study d98b84d); no CI step judged every grid midpoint.
     - high
     - Loads 4.15 and 9.69 fF added.
     - ``make refine`` and ``make refine-ci``.

16. Input pin capacitance
=========================

The row below gives the finding behind the input pins' charge up to the driver's delay threshold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 79
     - Gates with fan-out ran up to 16.6 % slow in OpenSTA (lo_0, study a082a6f); no timed path had any.
     - high
     - Pin capacitance: charge to the driver's 50 % point, also fitted by method B.
     - Fan-out paths in the timed-path gate.

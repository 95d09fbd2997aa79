===========================
Sidrift design review table
===========================

1. Review of the plan
=====================

The plan was reviewed once before any design work, by reviewers who had no part in it and who worked
concrete cases by hand. Nine faults were found. The table below gives each failing case, its severity,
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
     - Not built yet: ``plan:kit-reference``.
   * - 3
     - A fit with an intercept does not return the fresh tables at t = 0.
     - high
     - Every term of the method B fit carries a factor dVref.
     - Method A: ``test_unaged_corner_equals_the_unaged_cell_exactly``. Methods B and C are not built
       yet: ``plan:method-b``, ``plan:method-c``.
   * - 4
     - The aged-to-fresh ratio has a pole where the fresh delay nears zero.
     - high
     - Method B fits the difference in ps; the derate uses only entries above 2 ps and 5 % of the table.
     - Not built yet: ``plan:method-b``, ``plan:method-c``.
   * - 5
     - Training stopped short of the last mission points, so the last interval was extrapolated.
     - medium
     - Training spans half the 1 h dVref to 1.1 times the 15 y dVref.
     - Not built yet: ``plan:method-b``.
   * - 6
     - The shifter pull-downs were sized at the easiest corner.
     - medium
     - They are sized at lo_0 with a stated margin.
     - Not built yet: ``plan:shifters``.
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
       state (sd_nor2 at lo_5y, A to Y rise, 246.3 ps against 258.6 ps in ``signoff run`` before the change).
     - high
     - Each edge runs in its own transient from the DC state before it.
     - ``signoff run signoff/sidrift.toml``, arcs, on and between grid points.
   * - 11
     - The stress ratio of a pMOS whose source node floats depends on the workload period. The lower
       sd_nor2 pMOS reads 0.50 at a 4 ns period, because its source stays above abs(Vth0) while it
       discharges, and 0.26 at 100 ns.
     - medium
     - The reference workload runs at a 100 ns period, long enough for the node to settle.
     - ``test_alpha_of_every_pmos``.
   * - 12
     - ABC maps with a Liberty only if it holds a buffer. Without one it warns, and its default script
       fails.
     - medium
     - The low domain has a minimum buffer, sd_buf, which is characterised like the other cells.
     - ``make map`` in CI and ``tests/test_mapping.py``.

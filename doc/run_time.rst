==========================
Characterisation run time
==========================

Every figure of Sidrift comes from ngspice transients of the cells with a 5 ps step limit, one input edge
per transient from its DC state. Two units of work set the run time of ``make study`` and of CI. A method A
cell job characterises one cell at one corner: its whole grid, leakage in every input state and the study
power. A method B run is one training or held-out sample of one cell at one pair: the stress run, the device
sweeps, the whole grid and the study power. ``make timing`` times one of each and splits the time by ngspice
run (``python -m sidrift.tools.timing``, with ``TIMING="--cell sd_inv --corner hi_0 --pair hi"`` for another part).

1. Cost of a run
================

The table below gives the split of the two units before this step, from ``make timing`` on commit b94065e
on one core (``taskset -c 2``) of an otherwise idle machine. ngspice's own account (``rusage all``) of the
sd_inv and sd_nand2 grid decks at lo_10y that commit b94065e writes puts 81 % and 75 % of the cell job in the
transients' time points, on average 1000 points per edge at 30 to 50 us each, and a further 2 ms per
transient in its set-up and 0.36 ms per ``meas``. Loading the models takes 0.4 to 0.55 s per ngspice process.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Part of the unit
     - Cell job, sd_lhstd
     - Cell job, sd_inv
     - Sample, sd_lhstd
     - Sample, sd_inv
   * - Device sweeps, 1 or 2 runs
     - none
     - none
     - 0.87 s
     - 0.32 s
   * - Stress run
     - none
     - none
     - 1.35 s
     - 0.56 s
   * - Grid transients and leakage, one process
     - 14.52 s
     - 4.23 s
     - 13.86 s
     - 3.86 s
   * - Study power
     - 0.53 s
     - 0.38 s
     - 0.52 s
     - 0.41 s
   * - Python outside ngspice
     - 0.05 s
     - 0.04 s
     - 0.47 s
     - 0.11 s
   * - Whole unit
     - 15.09 s
     - 4.66 s
     - 17.08 s
     - 5.25 s

The cell jobs are at lo_10y and the samples are the first training draw at pair lo. The two leakage states
of an inverter are operating points of about 1 ms each, so nearly all of the grid process is transients.
In these runs and the sd_nand2 ones of the same series (a cell job at hi_0 and a sample at pair hi), the grid
process took 91 to 97 % of a cell job and 74 to 85 % of a sample.

2. Levers
=========

Each lever of the plan was measured on the grid decks of sd_inv, sd_nand2 and sd_lhstd at lo_10y that commit
b94065e writes, each trial a scripted edit of those decks run with ngspice, or found by reading the code,
before any was built. The table below gives what each did. Only the settled windows of
section 3 keep every table entry within the step's tolerance of 0.1 ps or 0.1 % and save time.

.. list-table::
   :header-rows: 1
   :widths: 26 50 24

   * - Lever
     - Measured
     - Outcome
   * - Both edges of a point in one transient
     - Saves one transient set-up, about 2 ms of the 30 to 130 ms that an edge costs. When both edges
       shared a transient, the floating stack node of sd_nor2 made its second edge read up to 5 % fast
       (design review row 10).
     - not built
   * - The grid in one ngspice process
     - Method A has run each cell and corner in one process since the first release.
     - already so
   * - All samples of a method B part in one process
     - Saves the model loads of the probe, the shortened grid and the study power, 0.4 to 0.55 s each, of
       a 15 to 20 s run. The samples of a part would then share one worker, which leaves cores idle at the
       end of ``make study``'s 14 parts.
     - not built
   * - A stop time per point
     - With the whole window's step, step limit and breakpoints and an earlier stop, the waveform up to
       the stop is the whole window's, and halving every window cut the grid time by 41 to 47 %. The energy tails
       need most of the window at the larger loads, so the stop is taken per point from a probe (section 3).
     - built
   * - A pause and resume in one transient (``stop when``, ``resume``)
     - Costs about 7 ms per pause and moved an sd_lhstd slew by 0.27 ps, because the resumed run takes
       other steps. The grid ran slower than before.
     - not built
   * - A 10 ps step limit from the 0.283 ns slew up
     - 12 % faster on sd_nand2, and moved slews by up to 0.7 % and edge charge by 1.8 %.
     - beyond tolerance
   * - ``.options bypass=1`` or the KLU solver
     - bypass was 10 % faster and moved a static current by 95 %. KLU was 19 % slower.
     - not built
   * - Shared runs
     - Method B draws no sample at t = 0 and no held-out sample equals a training draw, so no run repeats.
     - none to share

3. Settled windows
==================

A cell job runs in up to three ngspice processes. The first, the probe, holds the first slew of every arc
with the whole window of each load, as before, and the leakage states, and writes each edge's supply and
input currents. From them each load and edge gets the time after the input edge at which the edge energy
and the input charge came within ``SETTLE_EPSILON`` of their end values for good. The second process runs
every other point with its stop ``SETTLE_MARGIN`` times that time after its own input edge, never later
than its whole window. Each shortened edge also measures its energy and charge over the last two of
``CHECK_INTERVALS`` equal steps back to the input edge. The stop stands only when the last step is below
``SETTLE_EPSILON`` of the value and at most ``DECAY`` of the step before, so that a geometric tail adds no
more than the last step again, or when both steps are below ``NOISE`` of the value. Any other point, and
any point whose output has not settled or whose measure failed, runs in a third process with its whole
window. A failure there fails the cell and corner with the point's name, and a window that does not settle
doubles as before.

The constants are set in ``src/sidrift/characterisation/characterise.py``, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Constant
     - Value
     - Role
   * - ``SETTLE_EPSILON``
     - 3e-4
     - share of an edge's energy or charge that its tail may still add, against the tolerance of 1e-3
   * - ``SETTLE_MARGIN``
     - 1.2
     - stop after the input edge over the probe's settling time
   * - ``SETTLE_LEAST_NS``
     - 0.05
     - least stop after the input edge, in ns
   * - ``CHECK_INTERVALS``
     - 8
     - steps from the input edge's end to the stop; the last two are checked
   * - ``DECAY``
     - 0.5
     - largest ratio of the last step to the one before
   * - ``NOISE``
     - 1e-6
     - steps below this share pass without the decay test

An edge whose tail creeps, such as a stack node charging below threshold, fails the decay test and keeps its
whole window, so its entry is the whole window's as before (design review row 72).

4. Results
==========

Every cell was characterised again at lo_0, lo_10y, hi_0 and hi_10y with the settled windows, and sd_lhstd's
56 method B samples at both pairs were simulated again, on the sources committed as 1ed2f20. Each output was
compared with the clean-clone ``make study`` build of commit b94065e by ``python -m sidrift.compare``, and
every entry lay within 0.1 ps or 0.1 %. The table below gives the largest change of each kind over the four
libraries, as a share of the change allowed.

.. list-table::
   :header-rows: 1
   :widths: 22 12 20 46

   * - Kind
     - Entries
     - Largest change
     - Place
   * - cell_rise, cell_fall, rise_transition, fall_transition
     - 9296
     - none
     - every entry equal to its six printed digits
   * - rise_power
     - 2324
     - 0.41 of 0.1 %
     - sd_dsls at lo_0, slew 0.283 ns, load 0.08 pF: 0.00387182 to 0.0038734 pJ
   * - fall_power
     - 2324
     - 0.039 of 0.1 %
     - sd_lhstd at hi_0, slew 0.023 ns, load 0.08 pF: 0.048769 to 0.0487671 pJ
   * - capacitance
     - 72
     - 0.006 of 0.1 %
     - sd_nand2 at lo_10y, A fall: 0.00170509 to 0.00170508 pF
   * - leakage
     - 72
     - none
     - every state equal
   * - method B samples, sd_lhstd at lo and hi
     - 14560
     - none
     - every table entry, study power, leakage and shift equal

The largest changes are internal powers at the largest load, where the internal power is a few per cent of
the load's C V^2 and the tolerance on it is tightest. The committed aged netlists are untouched, because the
step changes only the transients.

5. Times
========

The table below gives the two units before and after this step, each pair run back to back on one core with
``make timing`` (``taskset -c 4``, with ``.ci/run`` on cores 0 and 1), old sources first, in two rounds. Old
is commit b94065e, new commit de95dcd.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Unit
     - Old, 1
     - New, 1
     - Old, 2
     - New, 2
     - Ratio, 1
     - Ratio, 2
   * - Cell job, sd_inv at lo_10y
     - 4.40 s
     - 4.39 s
     - 5.17 s
     - 4.26 s
     - 1.00
     - 1.21
   * - Cell job, sd_nand2 at hi_0
     - 14.15 s
     - 11.12 s
     - 15.21 s
     - 11.38 s
     - 1.27
     - 1.34
   * - Cell job, sd_lhstd at lo_10y
     - 13.85 s
     - 11.43 s
     - 13.00 s
     - 13.14 s
     - 1.21
     - 0.99
   * - Sample, sd_inv at lo
     - 5.86 s
     - 5.38 s
     - 6.52 s
     - 5.51 s
     - 1.09
     - 1.18
   * - Sample, sd_nand2 at hi
     - 17.55 s
     - 13.99 s
     - 17.34 s
     - 15.29 s
     - 1.25
     - 1.13
   * - Sample, sd_lhstd at lo
     - 17.35 s
     - 14.38 s
     - 15.65 s
     - 14.46 s
     - 1.21
     - 1.08

The same old sd_inv job took 4.40 s and 5.17 s in the two rounds, so a single ratio is good to about 20 %.
The whole runs below, which hold hundreds of units each, give the steadier figure.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run, clean clone, empty HOME
     - Before, b94065e
     - After, de95dcd
     - Ratio
   * - ``.ci/run``, ``taskset -c 0,1``, beside ``make study``
     - 50 min 18 s
     - 43 min 19 s
     - 1.16
   * - ``.ci/run``, ``taskset -c 0,1``, rest of the machine idle, commit 23022b7
     - 50 min 18 s
     - 39 min 31 s
     - 1.27
   * - its method A corners, 112 cell jobs
     - 12 min 4 s
     - 9 min 48 s
     - 1.23
   * - its method B samples, 172 runs
     - 19 min 33 s
     - 15 min 31 s
     - 1.26
   * - its kit cells, 6 jobs
     - 2 min 3 s
     - 1 min 22 s
     - 1.50
   * - its unit tests
     - 4 min 21 s, 886 tests
     - 5 min 0 s, 944 tests
     -
   * - ``make study``, six cores (``SIDRIFT_WORKERS=6``, ``taskset -c 2-7``)
     - 28 min 58 s
     - 24 min 29 s
     - 1.18
   * - its method A corners
     - 4 min 16 s
     - 3 min 15 s
     - 1.31
   * - its method B samples, 400 runs
     - 15 min 37 s
     - 13 min 32 s
     - 1.15

The ``make study`` after ran beside the first ``.ci/run`` after, and the one before had unit-test runs on
cores 0 and 1 for part of its time. Commit 23022b7 changes only the comparison tool and documents, and its
``.ci/run`` took 9 min 27 s for method A's corners and 13 min 26 s for method B's samples. Every ``.ci/run`` passed with ``SIGNOFF PASS`` on ``signoff/sidrift.toml`` (7 of 7
faults) and ``signoff/sidrift_fit.toml``, and both ``make study`` with ``SIGNOFF PASS`` on
``signoff/sidrift.toml``. Every library and method B sample of the ``make study`` after lies within 0.1 ps or
0.1 % of the one before: of 193160 entries the largest change is a rise_power of sd_buf at hi_1h, slew 0.651
ns and load 0.08 pF, at 0.47 of the 0.1 %, and every delay, slew, leakage, shift and study power is
unchanged. The kit libraries of the two builds agree the same way, the largest change 0.135 of the 0.1 %.

The settled windows gain 1.2 to 1.3 times on the whole runs. That is below the step's target of two for a
cell job and a method B run. ``.ci/run`` ended 29 s under the plan's 40 minutes with the machine otherwise
idle and 3 min 19 s over it beside ``make study``, so it keeps none of the margin that the plan holds for a
shared machine. ``speed:cell-job``, ``speed:sample-run`` and ``speed:ci`` stand on ``signoff/pending``. A further gain needs either a change of the
measurement that the tables show within tolerance, which none of the levers of section 2 gave, or fewer runs.

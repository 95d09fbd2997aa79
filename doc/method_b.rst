================
Sidrift method B
================

1. Method
=========

Method B follows "Gate-Level Modelling of NBTI-Induced Delays Under Process Variations", section V, with a
scikit-learn polynomial in place of the paper's lambda-mu curve. Each cell at each supply pair has its own fit.
Its inputs are the reference shift dVref and the signal probability of every input.

dVref is the shift of a DC-stressed pMOS (alpha 1) of the cell's main domain at age t, by the model of "The
Impact of BTI Aging on the Reliability of Level Shifters in Nano-scale CMOS Technology", section 2. The main
domain is the output's rail, so it is VDDL for the logic cells and VDDH for the shifters, and the device is the
first pMOS of the netlist whose body is on that rail. A sample at (dVref, probabilities) is simulated in four
steps:

1. A stress run drives the unaged cell with independent inputs at the given probabilities. Every input
   state is held for its share of one cycle, the product of each input's probability of its level. At 50 %
   this is the reference workload's square waves, and the aged netlists it gives at lo_1h, lo_10y and
   hi_10y are identical to the committed ones (``sidrift corners`` of those corners with the
   workload of commit 69e5b3e). Sign-off's rebuilt check found all sixteen corners equal in the
   clean-clone CI run of commit 9f77695.
2. The run gives every pMOS its alpha and stressed |Vgs|, and a device sweep gives its |Vth0| there.
3. The model is inverted for the age at which the reference device reaches dVref, and every device is
   aged to that age.
4. Method A characterises the aged netlist on the cell's whole grid, and the study power figure is taken
   in its fixed 4 ns window.

The fitted quantity is the aged-minus-fresh difference of every entry of cell_rise, cell_fall,
rise_transition and fall_transition, in ns, and of the study power, in uW. The fresh values are method A's
at the pair's t = 0 corner. The leakage of every input state is fitted too, as the log of aged over fresh
leakage, because an aged pMOS that is off leaks tens of times less than a fresh one and a difference would
need many terms to follow that. Method A measures the leakage of each state in every sample's run, so it
costs no simulation.

The workload enters the fit through the stress ratios of the aged devices. A device's stress ratio is its
shift over dVref, which the sample's own stress run gives for every pMOS. The model's shift goes as the
sixth root of alpha t, so each ratio raised to the sixth is nearly affine in alpha, and alpha is nearly
multilinear in the input probabilities. The sixth power of each ratio is therefore fitted by least squares
as a quadratic in the probabilities (``ratio_degree``), and the fitted ratio is its sixth root. The
quadratic term is needed for sd_nor2, where the series pMOS B is stressed at a lower |Vgs| when A is high.

The ratios of a cell lie close to a surface of the inputs' dimension, with one family of devices stressed
when an input is low and another when it is high. Their two leading principal axes over the training draw
(``components``) give the coordinates z1 and z2. Each entry then has its own least-squares fit on the basis

    x ** k and x ** k z_j, for k = 1 to 3 and j = 1, 2, with x = dVref / dVref_max,

which is 9 terms, or 6 for sd_inv with its single pMOS. Every term carries a factor x and there is no
intercept, so the fit returns the fresh tables and power exactly at t = 0. The model holds the ratio
polynomials and the axes, so a new workload needs no simulation.

The earlier basis was a polynomial of degree 4 in (x, p1, p2). Near the ends of the probability span one
cross-coupled pMOS of a shifter is stressed almost all the time and the other almost never, and the sixth
root makes the shift steepest where alpha is small. A polynomial in p does not follow that, so the power of
sd_lhstd and sd_ndls at lo and of sd_nor2 at lo missed at 0.1 and 0.9. The ratios carry that shape, so a
fit that is linear in them does.

The training draws are a shifted Halton sequence, with the shift taken from the configured seed. dVref
spans 0.5 times its value at 1 h to 1.1 times its value at 15 y, and each probability spans 0.05 to 0.95. A
draw is dropped when it lies within 5 % in dVref and 0.05 in every probability of a scoring point. Every
prefix of the stream is itself the draw of a smaller count, so the study of section 3 fits the configured
draw and its prefixes.

A draw can age a cell so far that its output has not returned within the study's 4 ns window. Such a draw
has no study power, and it still trains the tables. The power fit then uses the other draws, and the report
gives their count. Of the 48 draws of section 3, only sd_nor2 at lo, draw 46, has no study power.

2. Scoring
==========

The fit is scored only on points it never saw, with the specification's bounds of ``config/bounds.toml``.
Every delay and slew entry must lie within 5 % or 2 ps, whichever is larger. The study power must lie
within 0.015 uW for a logic cell and 0.14 uW for a shifter. The scoring points are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 38 38

   * - Points
     - Probabilities
     - Compared with
   * - Aged mission corners, 1 h to 10 y, both pairs
     - 0.5 on every input, the reference workload
     - Method A's Liberty and study table of that corner, every entry of every arc
   * - Held-out samples at 1 y and 10 y
     - 0.1 and 0.9 for one input; (0.1, 0.9), (0.9, 0.1) and (0.2, 0.3) for two
     - A direct run of the whole grid at that point

``sidrift fit score`` fails unless every part passes, or is left out in ``config/fit.toml`` and listed in
``signoff/pending``. It also fails when a left-out part passes.

3. Degree and sample count
==========================

Degree and count were chosen on draws that no gate scores. ``make fit-study`` simulates 48 draws of every
cell at both pairs. Each fit uses a prefix of at most 32 draws, and the last 16 draws are held back from
every fit and compared like a scoring point. Section 1's draws cover the probability span to 0.05 and 0.95,
so they are harder than the held-out samples at 0.1 and 0.9.

The table below gives the worst share of the bound over the held-back draws and over all 14 parts, with
power now judged for the shifters too. It is taken from ``build/fit/study.csv`` of ``sidrift fit samples
--samples 48`` and ``sidrift fit study --degrees 2 3 4 --counts 16 20 24 28 32`` with the sources of commit
4d5c4d3, in the main worktree. The degree is the highest power of x.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 38

   * - Degree
     - Samples
     - Delay
     - Slew
     - Power
     - Parts that miss
   * - 2
     - 16
     - 1.40
     - 3.93
     - 7.40
     - 10 of 14
   * - 2
     - 20
     - 1.25
     - 3.92
     - 7.08
     - 10 of 14
   * - 2
     - 24
     - 0.75
     - 1.24
     - 2.61
     - 4 of 14
   * - 2
     - 32
     - 0.80
     - 1.28
     - 2.95
     - 7 of 14
   * - 3
     - 16
     - 1.30
     - 2.80
     - 3.43
     - 11 of 14
   * - 3
     - 20
     - 0.79
     - 2.39
     - 1.65
     - 8 of 14
   * - 3
     - 24
     - 0.46
     - 0.74
     - 0.55
     - none
   * - 3
     - 28
     - 0.48
     - 0.67
     - 0.50
     - none
   * - 3
     - 32
     - 0.50
     - 0.70
     - 0.45
     - none
   * - 4
     - 16
     - 2.50
     - 10.98
     - 5.00
     - 12 of 14
   * - 4
     - 20
     - 0.84
     - 5.69
     - 2.40
     - 10 of 14
   * - 4
     - 24
     - 0.31
     - 0.51
     - 0.84
     - none
   * - 4
     - 32
     - 0.46
     - 0.49
     - 0.81
     - none

Degree 3 with 24 samples is the smallest count at which every part stays within the bound on the held-back
draws, and it keeps the most margin on power, so ``config/fit.toml`` holds it. Below 24 draws the training
covers the top of the dVref span only at middle and high probabilities, and the held-back draw at the top
with a probability of 0.09 lies outside it. The same 24 draws were used before, so CI simulates as many
samples as it did.

4. Results
==========

The table below gives each part's worst error over all its scoring points, in shares of the bound. It comes
from ``sidrift fit score`` with the sources of commit 4d5c4d3, on the 24 draws of section 3 and the
libraries of ``make sweep libs`` in the same worktree. The power change is the largest change of the study
power from t = 0 over the scoring points, beside the class bound, so a reader sees where the power gate
tests something. The figures of the earlier basis, from commit 4322027, stand beside them.

.. list-table::
   :header-rows: 1
   :widths: 14 11 11 14 14 12 24

   * - Part
     - Delay
     - Slew
     - Power error (uW)
     - Power change (uW)
     - Bound (uW)
     - Earlier delay, slew, power
   * - sd_inv/lo
     - 0.36
     - 0.56
     - +0.0004
     - +0.0025
     - 0.015
     - 0.19, 0.22, 0.01
   * - sd_inv/hi
     - 0.21
     - 0.29
     - +0.0002
     - +0.0109
     - 0.015
     - 0.21, 0.20, 0.01
   * - sd_nand2/lo
     - 0.32
     - 0.47
     - +0.0002
     - +0.0030
     - 0.015
     - 0.39, 0.48, 0.01
   * - sd_nand2/hi
     - 0.18
     - 0.27
     - +0.0002
     - +0.0108
     - 0.015
     - 0.42, 0.54, 0.03
   * - sd_nor2/lo
     - 0.25
     - 0.35
     - -0.0081
     - -0.1828
     - 0.015
     - 0.50, 0.71, 1.27 (left out)
   * - sd_nor2/hi
     - 0.52
     - 0.33
     - +0.0068
     - -0.1673
     - 0.015
     - 0.47, 0.48, 0.45
   * - sd_buf/lo
     - 0.11
     - 0.40
     - +0.0001
     - -0.0443
     - 0.015
     - 0.13, 0.31, 0.03
   * - sd_buf/hi
     - 0.06
     - 0.16
     - +0.0003
     - -0.0588
     - 0.015
     - 0.14, 0.14, 0.03
   * - sd_lhstd/lo
     - 0.12
     - 0.16
     - -0.0432
     - -2.1415
     - 0.14
     - 0.09, 0.20, 1.03 (left out)
   * - sd_lhstd/hi
     - 0.05
     - 0.17
     - -0.0228
     - -2.0149
     - 0.14
     - 0.11, 0.22, 0.43
   * - sd_ndls/lo
     - 0.12
     - 0.14
     - -0.0355
     - -7.1233
     - 0.14
     - 0.13, 0.16, 1.12 (left out)
   * - sd_ndls/hi
     - 0.07
     - 0.08
     - -0.0262
     - -5.1640
     - 0.14
     - 0.11, 0.11, 0.82
   * - sd_dsls/lo
     - 0.23
     - 0.16
     - -0.0014
     - -0.2155
     - 0.14
     - 0.97, 0.17, 0.01
   * - sd_dsls/hi
     - 0.10
     - 0.20
     - -0.0047
     - -0.6582
     - 0.14
     - 1.94 (left out), 0.20, 0.04

Every part passes, and none is left out. Every worst entry lies at a held-out sample except sd_nor2/lo's
power, whose worst error of -0.0081 uW (0.54 of the bound) is at lo_10y. On the aged mission corners the
worst delay share is 0.15 and the worst slew share 0.29, both sd_nor2/lo at lo_10y.

The table below gives each part's worst entry over its held-out samples, as a share of its bound, from the
same run. A negative error means that method B is below the direct run.

.. list-table::
   :header-rows: 1
   :widths: 13 8 14 65

   * - Part
     - Share
     - Point
     - Worst entry
   * - sd_inv/lo
     - 0.56
     - 10 y, 0.9
     - A rise_transition at 0.123 ns and 1.17 fF, 58.09 against 59.76 ps (-1.66 ps, -2.78 %)
   * - sd_inv/hi
     - 0.29
     - 10 y, 0.9
     - A rise_transition at 0.123 ns and 2.72 fF, 60.51 against 61.38 ps (-0.88 ps, -1.43 %)
   * - sd_nand2/lo
     - 0.47
     - 10 y, (0.1, 0.9)
     - B rise_transition at 0.283 ns and 2.32 fF, 119.42 against 122.28 ps (-2.86 ps, -2.34 %)
   * - sd_nand2/hi
     - 0.27
     - 10 y, (0.1, 0.9)
     - B rise_transition at 0.123 ns and 2.32 fF, 68.54 against 69.48 ps (-0.95 ps, -1.36 %)
   * - sd_nor2/lo
     - 0.35
     - 10 y, (0.2, 0.3)
     - A rise_transition at 0.651 ns and 1.02 fF, 205.05 against 208.75 ps (-3.69 ps, -1.77 %)
   * - sd_nor2/hi
     - 0.52
     - 10 y, (0.1, 0.9)
     - B cell_rise at 1.5 ns and 0.5 fF, 512.74 against 526.35 ps (-13.61 ps, -2.59 %)
   * - sd_buf/lo
     - 0.40
     - 10 y, 0.1
     - A fall_transition at 0.651 ns and 0.5 fF, 38.73 against 37.94 ps (+0.79 ps, +2.08 %)
   * - sd_buf/hi
     - 0.16
     - 10 y, 0.1
     - A fall_transition at 0.283 ns and 0.5 fF, 23.71 against 23.40 ps (+0.31 ps, +1.34 %)
   * - sd_lhstd/lo
     - 0.31
     - 10 y, 0.9
     - study power, 26.9948 against 27.0380 uW (-0.0432 uW)
   * - sd_lhstd/hi
     - 0.17
     - 10 y, 0.9
     - A rise_transition at 1.5 ns and 0.5 fF, 25.63 against 25.29 ps (+0.35 ps, +1.37 %)
   * - sd_ndls/lo
     - 0.25
     - 10 y, 0.1
     - study power, 34.9715 against 35.0070 uW (-0.0355 uW)
   * - sd_ndls/hi
     - 0.19
     - 10 y, 0.9
     - study power, 39.2002 against 39.2264 uW (-0.0262 uW)
   * - sd_dsls/lo
     - 0.23
     - 1 y, 0.9
     - A cell_fall at 1.5 ns and 0.5 fF, 51.49 against 50.91 ps (+0.58 ps, +1.15 %)
   * - sd_dsls/hi
     - 0.20
     - 10 y, 0.9
     - A fall_transition at 0.01 ns and 0.5 fF, 16.21 against 16.61 ps (-0.40 ps, -2.42 %)

The leakage is reported and not gated, because the specification gives it no unseen-point bound, and
sign-off compares the written libraries' leakage with ngspice (section 8). Over the same points its worst
factor is 1.33 (sd_nand2/hi, state A&B at 10 y and (0.1, 0.9), 4.34 against 5.77 pW), where both pMOS are
off and one is aged far more than the other. sd_nand2/lo gives 1.28 at the same point, every other part
lies within a factor of 1.20, and the shifters within 1.07. These come from ``sidrift fit score`` with the
sources of commit 41657bf, on new runs of the same 48 draws, whose tables and power gave the same scores as
above.

The sd_dsls fall at the slowest slew and smallest load is the entry where the output falls before the
input's midpoint. Its fresh value at hi is -144.7 ps and the direct run at 10 y and 0.9 gives +46.0 ps,
where the earlier basis was 4.45 ps too high (1.94 of the bound). With the stress ratios the worst delay
entry of sd_dsls/hi is 0.10 of its bound, so that entry now lies within it.

5. Parts left out
=================

No part is left out. ``sidrift fit score`` still fails when a part misses unless the part is named in the
``[left_out]`` table of ``config/fit.toml`` and stands in ``signoff/pending`` as
``method-b:left-out:CELL/PAIR`` with its measured error, and it fails when a left-out part passes.

6. Speed
========

The time of method A is the mean wall time of ``characterise`` over the part's held-out runs, one ngspice
process each. The time of method B is the mean of 200 evaluations of the part's whole tables and power at
its 10 y corner, from the fitted model in memory, with its ratio polynomials. Method A's time comes from
the samples step of section 3, which ran five workers on eight cores beside other jobs, and method B's from
the score step of section 4. Method A took 3.5 to 15.6 s and method B 76 to 216 us. The ratio was 21668
(sd_inv/lo) to 180034 (sd_lhstd/hi), above the goal of 1000 for every part.

A whole library is compared in section 8.

7. CI
=====

CI trains and scores sd_inv, sd_nor2 and sd_lhstd at both pairs with the configuration that ``make study``
uses for all seven cells, and writes and signs off their library of every mission corner (section 8). That
is 24 training draws and 4 or 6 held-out samples per part, 172 whole-grid runs in all, against 400 for all
seven cells. sd_inv and sd_lhstd are among them because the path study's gate times them, and sd_nor2 is the
two-input cell because its power change sets the logic power bound. sd_nand2 was a CI cell up to commit
b4ba940 and is trained by ``make study`` only since, to keep CI within its time.

Three planted faults, patches under ``tests/faults``, are ``[[fault]]`` entries. Two in
``signoff/sidrift.toml`` refit the stored samples of the CI cells with ``make fit-score`` and must make the
gate fail. The table below gives their misses in ``sidrift fit score --ci`` in a copy of commit 4d5c4d3
with each patch applied, refitting the first 24 draws of section 3. Sign-off's faults check caught both in
the clean-clone CI run of commit bf6f860. With sd_inv, sd_nor2 and sd_lhstd as the CI cells,
fit_ignores_probability misses the delay bound in all six parts, by 2.35 to 3.81 times, in
``sidrift fit score --ci`` with the patch applied to a copy holding the samples of ``make study`` at commit
0692e8a. The third, in ``signoff/sidrift_fit.toml``, is given in section 8.

``make fit-ci`` took 1195 s at commit bf6f860 and 1198 s at commit 20f3886, each in its own clean clone on two
cores (``taskset``), run at the same time on separate cores with the same libraries copied in. With sd_inv
added it took 25.1 min in the clean-clone CI run of commit 41657bf, against 21.8 min for the three cells in
the run of commit 2731d4a beside it. The two ``.ci/run`` took 3014 s and 2879 s. The sign-off of method B's
libraries added 1.7 min, and the planted faults' corner builds, which now remake sd_inv alone, took sign-off's
faults check from 314 s to 152 s.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fault
     - Miss
   * - fit_ignores_probability
     - delay and slew of all six parts and the power of sd_nor2 and sd_lhstd at both pairs, up to 4.19 of
       the bound (sd_nand2/lo B rise_transition at 10 y, (0.1, 0.9))
   * - fit_power_zero
     - power of sd_nor2/lo (12.2 of the bound), sd_nor2/hi (11.2), sd_lhstd/lo (15.3) and sd_lhstd/hi (14.4)

8. Aged Liberty from the fit
============================

``sidrift fit liberty`` writes an aged library from the stored fits, without simulation, for a supply pair,
an age and the signal probability of every input. The age is a mission time such as ``7y``, from which each
cell's dVref follows by the model, or dVref itself for every cell (``--dvref``). The probabilities are those
of the reference workload, 0.5, unless ``--probability CELL/PIN=P`` sets one. With no age given, one
library is written for every mission corner at the reference workload, as
``build/lib/fit/sidrift_fit_CORNER.lib``, and with ``--ci`` the libraries of the CI cells go to
``build/lib/fit/ci``. ``make study`` writes the first set and ``make test`` the second.

Each cell starts from its model at the pair's t = 0 corner, read back from method A's library of that
corner. Every delay and slew entry gets its fitted change, and the leakage of each state is multiplied by its
fitted ratio. Capacitance and internal power are the t = 0 library's, unaged. Pins, pg_pins, level-shifter
attributes, area and limits are written by method A's own writer, and ``max_capacitance`` follows from the
aged transition tables as in method A. The writer derives every mean and limit from the values as written,
so at t = 0 the library equals method A's in everything after its header.

The stored fit, ``build/fit/model/PAIR/CELL.json``, holds the span that it was trained on, the reference
pMOS, the configuration and the SHA-256 of the t = 0 library. The command refuses a dVref outside 0.5 times
the cell's dVref at 1 h to 1.1 times that at 15 y, and a probability outside 0.05 to 0.95, with the span in
the message; t = 0 itself is exact and allowed. With these constants, 26.6 y is the last age inside the span.
It also refuses a fit made with another configuration or on another t = 0 library, and a missing, cut or
garbled model file stops it with the file's name before any library is written.

A part whose delay or slew missed the unseen-point gate has no stored fit. It is left out of its pair's
libraries, and each library names it in its header with the reason given in ``config/fit.toml``. A part
whose study power alone missed keeps its tables, because no Liberty group holds the study power, and the
header says so. The header also names method B, the configuration, the corner or age, every cell's dVref,
the probabilities and the generator commit.

The method B libraries are signed off like method A's, against the committed aged netlists of each mission
corner, by ``signoff/sidrift_fit.toml`` for the CI cells and ``signoff/sidrift_fit_all.toml`` for every
cell. The table below gives both runs on the libraries of the sources of commit 41657bf in the main
worktree. The shares are taken from the ``table_ps`` and ``ngspice_ps`` of each arcs item of
``report.json`` against 5 % or 2 ps.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Item
     - ``signoff/sidrift_fit_all.toml``
     - ``signoff/sidrift_fit.toml``
   * - Verdict
     - SIGNOFF PASS
     - SIGNOFF PASS
   * - Items passed (liberty, logic, arcs)
     - 407, 224 and 1758 of as many
     - 260, 128 and 1134 of as many
   * - Worst delay on the grid
     - 0.37 of the bound (sd_inv/hi_1h A rise at 10 ps and 1.17 fF, 27.22 against 27.96 ps)
     - the same
   * - Worst delay between grid points
     - 0.60 (sd_dsls/hi_1h fall, 82.14 against 84.69 ps)
     - 0.46 (sd_inv/hi_1mo rise, 109.8 against 112.4 ps)
   * - Worst slew on the grid
     - 0.55 (sd_dsls/hi_6mo rise, 17.89 against 16.80 ps)
     - 0.34 (sd_lhstd/lo_1mo fall, 18.42 against 17.74 ps)
   * - Worst slew between grid points
     - 0.73 (sd_nor2/lo_1h B fall, 74.03 against 71.41 ps)
     - the same
   * - Planted fault
     - none
     - fit_liberty_rise_fall caught, below

A first version of these sources wrote the t = 0 leakage unaged. ``signoff/sidrift_fit_all.toml`` run on
its libraries in the main worktree failed 158 leakage items of the seven cells, all at aged corners and all
with the library above ngspice, by up to 44 times at the configured gmin. With the fitted leakage
every item passes. The largest leakage difference left is a factor of 1.08 (sd_nand2/hi_10y, state A&B,
3.51 against 3.25 pW), and internal power, which stays at its t = 0 value, is within a factor of 1.22
(sd_ndls/lo_10y, 288 against 236 fJ).

The planted fault ``tests/faults/fit_liberty_rise_fall.patch`` writes each arc's fitted cell_fall as its
cell_rise and the other way round, with the fit and its score untouched. Its build writes the CI cells'
library of lo_10y, and sign-off caught it on ``arcs:sd_inv/lo_10y/delay/A-Y/rise`` (180.8 ps in the table
against 375.2 ps in ngspice at 10 ps and 14.8 fF). A path of five rising and five falling inverter outputs
would not see this fault.

A library takes about 0.1 s. In one run at commit 41657bf on two cores (``taskset``), while two CI runs used
four others, ``sidrift corners lo_10y`` characterised the seven cells of that corner in 52.2 s, and
``sidrift fit liberty --corners lo_10y`` made their method B library in 116 ms, or 3.5 s with the start of
Python and its imports.

The libraries of every cell are read back, mapped and timed by ``make fit-read``, with no warning. The CI
cells hold no buffer, and ABC's mapper stops without one, so ``make test`` reads back and times their
libraries with OpenSTA but maps none of them. That stands in ``signoff/pending`` as ``plan:map-fit-ci``.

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
at the pair's t = 0 corner. Every entry has its own least-squares fit on the same basis, which is every
monomial of degree below the configured degree in (x, p1, p2), times x = dVref / dVref_max. There is no
intercept, so the fit returns the fresh tables and power exactly at t = 0.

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

The table below gives the worst share of the bound over the held-back draws and over all 14 parts. It is
taken from ``build/fit/study.csv`` of ``make fit-study`` on a fresh worktree of commit 4322027. Power is
given for the logic cells only, for the reason given below. A degree-4 fit has 10 terms for a one-input
cell and 20 for a two-input cell, so below 20 samples only the 10 one-input parts are fitted.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 14 14 38

   * - Degree
     - Samples
     - Delay
     - Slew
     - Logic power
     - Parts whose delay or slew misses
   * - 3
     - 16
     - 2.07
     - 1.61
     - 1.76
     - 7 of 14
   * - 3
     - 20
     - 1.20
     - 1.55
     - 0.68
     - 6 of 14
   * - 3
     - 24
     - 1.20
     - 0.88
     - 1.15
     - 1 of 14 (sd_dsls/hi)
   * - 3
     - 32
     - 1.85
     - 0.95
     - 1.14
     - 2 of 14 (sd_dsls at both pairs)
   * - 4
     - 16
     - 0.70
     - 1.79
     - 0.08
     - 4 of the 10 one-input parts
   * - 4
     - 20
     - 7.16
     - 6.54
     - 7.64
     - 7 of 14
   * - 4
     - 24
     - 0.51
     - 0.49
     - 0.40
     - none
   * - 4
     - 28
     - 0.70
     - 0.56
     - 0.47
     - none
   * - 4
     - 32
     - 0.74
     - 0.54
     - 0.47
     - none

Degree 2 misses on 10 to 14 parts at every count up to 32. Degree 4 with 24 samples is the smallest count
at which every part's delay and slew stay within the bound on the held-back draws, and ``config/fit.toml``
holds it. With 20 samples the 20-term fit of the two-input cells swings far outside the bound.

The shifters' study power cannot choose the degree and count. On the held-back draws sd_lhstd and sd_ndls
at lo miss at every count of degrees 3 and 4, by at least 1.02 and 1.16 times the bound, and at degree 4
with 24 samples sd_ndls at hi misses too (1.32). Near the ends of the probability span one cross-coupled
pMOS is stressed almost all the time and the other almost never. For sd_lhstd at lo, the power change at
10 y is -2.14 uW at 0.5 but -1.38 uW at 0.1 and 0.9, and it flattens with dVref there. A polynomial in p of
this degree does not follow that shape within 0.14 uW.

4. Results
==========

The table below gives each part's worst error over all its scoring points, in shares of the bound. It comes
from the method B step of ``make study`` on a fresh worktree of commit 4322027, whose 24 draws are the first
24 of section 3. The
power change is the largest change of the study power from t = 0 over the scoring points, beside the class
bound, so a reader sees where the power gate tests something.

.. list-table::
   :header-rows: 1
   :widths: 14 11 11 14 14 12 24

   * - Part
     - Delay
     - Slew
     - Power error (uW)
     - Power change (uW)
     - Bound (uW)
     - Verdict
   * - sd_inv/lo
     - 0.19
     - 0.22
     - -0.0001
     - +0.0025
     - 0.015
     - pass
   * - sd_inv/hi
     - 0.21
     - 0.20
     - +0.0001
     - +0.0109
     - 0.015
     - pass
   * - sd_nand2/lo
     - 0.39
     - 0.48
     - +0.0002
     - +0.0030
     - 0.015
     - pass
   * - sd_nand2/hi
     - 0.42
     - 0.54
     - +0.0004
     - +0.0108
     - 0.015
     - pass
   * - sd_nor2/lo
     - 0.50
     - 0.71
     - -0.0190
     - -0.1828
     - 0.015
     - power misses (1.27), left out
   * - sd_nor2/hi
     - 0.47
     - 0.48
     - +0.0068
     - -0.1673
     - 0.015
     - pass
   * - sd_buf/lo
     - 0.13
     - 0.31
     - -0.0005
     - -0.0443
     - 0.015
     - pass
   * - sd_buf/hi
     - 0.14
     - 0.14
     - -0.0005
     - -0.0588
     - 0.015
     - pass
   * - sd_lhstd/lo
     - 0.09
     - 0.20
     - -0.1444
     - -2.1415
     - 0.14
     - power misses (1.03), left out
   * - sd_lhstd/hi
     - 0.11
     - 0.22
     - -0.0606
     - -2.0149
     - 0.14
     - pass
   * - sd_ndls/lo
     - 0.13
     - 0.16
     - -0.1571
     - -7.1233
     - 0.14
     - power misses (1.12), left out
   * - sd_ndls/hi
     - 0.11
     - 0.11
     - -0.1155
     - -5.1640
     - 0.14
     - pass
   * - sd_dsls/lo
     - 0.97
     - 0.17
     - -0.0020
     - -0.2155
     - 0.14
     - pass
   * - sd_dsls/hi
     - 1.94
     - 0.20
     - -0.0050
     - -0.6582
     - 0.14
     - delay misses (1.94), left out

Every worst entry lies at a held-out sample. On the aged mission corners alone the worst delay share is 0.27
(sd_dsls/lo at lo_1mo), the worst slew share 0.17 and the worst power share 0.17. The fit is close at the
reference workload and loses accuracy as the probabilities move towards the ends of their span.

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
     - 0.22
     - 10 y, 0.9
     - A rise_transition at 0.023 ns and 0.5 fF, 40.90 against 40.46 ps (+0.45 ps, +1.11 %)
   * - sd_inv/hi
     - 0.21
     - 10 y, 0.9
     - A cell_rise at 1.5 ns and 0.5 fF, 457.41 against 452.69 ps (+4.73 ps, +1.04 %)
   * - sd_nand2/lo
     - 0.48
     - 10 y, (0.9, 0.1)
     - A rise_transition at 1.5 ns and 50 fF, 1388.10 against 1422.59 ps (-34.49 ps, -2.42 %)
   * - sd_nand2/hi
     - 0.54
     - 10 y, (0.1, 0.9)
     - B rise_transition at 0.053 ns and 0.5 fF, 40.85 against 39.77 ps (+1.08 ps, +2.70 %)
   * - sd_nor2/lo
     - 1.27
     - 10 y, (0.1, 0.9)
     - study power, 2.4810 against 2.5000 uW (-0.0190 uW)
   * - sd_nor2/hi
     - 0.48
     - 10 y, (0.9, 0.1)
     - B rise_transition at 0.283 ns and 8.66 fF, 335.66 against 343.88 ps (-8.22 ps, -2.39 %)
   * - sd_buf/lo
     - 0.31
     - 10 y, 0.1
     - A fall_transition at 0.651 ns and 0.5 fF, 38.56 against 37.94 ps (+0.62 ps, +1.63 %)
   * - sd_buf/hi
     - 0.14
     - 10 y, 0.9
     - A cell_fall at 1.5 ns and 0.5 fF, 657.40 against 652.76 ps (+4.64 ps, +0.71 %)
   * - sd_lhstd/lo
     - 1.03
     - 10 y, 0.9
     - study power, 26.8936 against 27.0380 uW (-0.1444 uW)
   * - sd_lhstd/hi
     - 0.43
     - 10 y, 0.1
     - study power, 28.3270 against 28.3876 uW (-0.0606 uW)
   * - sd_ndls/lo
     - 1.12
     - 10 y, 0.9
     - study power, 34.1880 against 34.3451 uW (-0.1571 uW)
   * - sd_ndls/hi
     - 0.82
     - 10 y, 0.9
     - study power, 39.1110 against 39.2264 uW (-0.1155 uW)
   * - sd_dsls/lo
     - 0.97
     - 10 y, 0.9
     - A cell_fall at 1.5 ns and 0.5 fF, 151.68 against 144.64 ps (+7.03 ps, +4.86 %)
   * - sd_dsls/hi
     - 1.94
     - 10 y, 0.9
     - A cell_fall at 1.5 ns and 0.5 fF, 50.46 against 46.01 ps (+4.45 ps, +9.68 %)

Both sd_dsls entries are the fall at the slowest slew and smallest load, where the output falls before the
input's midpoint. The fresh value there is -144.7 ps at hi, and the direct run at 10 y and 0.9 gives
+46.0 ps. The fitted change of 195.1 ps is 4.45 ps (2.3 %) too large, and the 2 ps floor of the small aged
value holds.

5. Parts left out
=================

Four parts miss and are left out of method B's results. ``sidrift fit score`` writes no model for them,
and each stands in ``signoff/pending`` as ``method-b:left-out:CELL/PAIR`` with its measured error.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Part
     - Miss
   * - sd_nor2/lo
     - study power, 1.27 of the bound at 10 y, (0.1, 0.9)
   * - sd_lhstd/lo
     - study power, 1.03 of the bound at 10 y, 0.9
   * - sd_ndls/lo
     - study power, 1.12 of the bound at 10 y, 0.9
   * - sd_dsls/hi
     - cell_fall, 1.94 of the bound at 10 y, 0.9

6. Speed
========

The time of method A is the mean wall time of ``characterise`` over the part's held-out runs, one ngspice
process each. The time of method B is the mean of 200 evaluations of the part's whole tables and power at
its 10 y corner, from the fitted model in memory. Both come from the run of section 4, method A's from its
samples step and method B's from its score step, with eight workers on eight cores. Method A took 2.2 to
8.1 s and method B 0.25 to 0.46 ms. The ratio was 7196 (sd_inv/hi) to 26398 (sd_nor2/hi), above the goal
of 1000 for every part.

7. CI
=====

CI trains and scores sd_nand2, sd_nor2 and sd_lhstd at both pairs with the configuration that
``make study`` uses for all seven cells. That is 24 training draws and 6 or 4 held-out samples per part, 176
whole-grid runs in all, against 400 for all seven cells.

Two planted faults, patches under ``tests/faults``, are ``[[fault]]`` entries of ``signoff/sidrift.toml``.
Each refits the stored samples of the CI cells with ``make fit-score`` and must make the gate fail. The
table below gives the misses of ``sidrift fit score --ci`` in a copy of commit 9f77695 with each patch
applied, refitting the first 24 draws of section 3. Sign-off's faults check caught both in the clean-clone
CI run of that commit.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fault
     - Miss
   * - fit_ignores_probability
     - delay and slew of sd_nand2 at both pairs, sd_nor2/hi and sd_lhstd/hi, and the power of the last
       two, up to 3.75 of the bound (sd_nand2/lo B rise_transition at 10 y, (0.1, 0.9))
   * - fit_power_zero
     - power of sd_nor2/hi (11.2 of the bound) and sd_lhstd/hi (14.4)

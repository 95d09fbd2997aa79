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
costs no simulation. So is the rise_capacitance and fall_capacitance of every input pin, in pF, the charge up
to the driver's delay threshold at the grid centre, which method A measures in the same run. It moves with
the receiving gate's thresholds: sd_inv's A rise_capacitance at lo is 1.769 fF at t = 0 and 1.605 fF at
10 y in method A's libraries of the ``make study`` run of commit 09d55c1, so a fan-out of sixteen inputs
timed with the t = 0 value ran 10.6 % slow against direct SPICE at lo_10y.

The workload enters the fit through the stress ratios of the aged devices. A device's stress ratio is its
shift over dVref, which the sample's own stress run gives for every pMOS. The model's shift goes as the
sixth root of alpha t, so each ratio raised to the sixth is nearly affine in alpha, and alpha is nearly
multilinear in the input probabilities. The sixth power of each ratio is therefore fitted as a polynomial
of degree 2 in each probability (``ratio_degree``), and the fitted ratio is its sixth root. The quadratic
term is needed for sd_nor2, where the series pMOS B is stressed at a lower |Vgs| when A is high.

A stress ratio is never negative, because a shift only grows with stress time. The polynomial is
therefore written in the Bernstein basis of its degree in each probability on 0 to 1, and fitted by least
squares with every coefficient held at zero or above (``scipy.optimize.nnls``). Each basis term is at least
zero on the unit box and the terms sum to one, so the fitted sixth power lies between the least and the
greatest coefficient at every workload, with no clamp. A stored fit with a negative coefficient is refused
as garbled, and a sixth power below zero at a requested point is refused, not set to zero. A plain least
squares quadratic has no such floor. With the earlier draw, which never reached the corners of the
probability box, it went negative near a corner where a pMOS is almost never stressed, and the clamp to zero
then predicted no ageing for a device that the direct run aged.

The ratios of a cell lie close to a surface of the inputs' dimension, with one family of devices stressed
when an input is low and another when it is high. Their two leading principal axes over the training draw
(``components``) give the coordinates z1 and z2. Each entry then has its own least-squares fit on the basis

    x ** k times every product of z1 and z2 of order up to the lesser of k and q, for k = 1 to 3,
    with x = dVref / dVref_max,

where q is the order in the coordinates (``coordinate_degree``), 1 for a cell of one input and 2 for a cell
of two. A device's shift is x times its ratio, so a product of order j in the coordinates is of order j in
the shifts and comes with x ** j at least. At q = 1 the basis is x ** k and x ** k z_j, 9 terms, or 6 for
sd_inv with its single pMOS. At q = 2 it adds x ** k z_i z_j for k = 2 and 3, 15 terms. The series pull-up
of sd_nor2 needs the products: its delay over the whole probability box goes with the two shifts together,
and the fit linear in the coordinates missed at the box's corner (0.95, 0.95) by up to 1.74 times the bound
(section 3). Every term carries a factor x and there is no intercept, so the fit returns the fresh tables
and power exactly at t = 0. The model holds the ratio polynomials and the axes, so a new workload needs no
simulation.

The earlier basis was a polynomial of degree 4 in (x, p1, p2). Near the ends of the probability span one
cross-coupled pMOS of a shifter is stressed almost all the time and the other almost never, and the sixth
root makes the shift steepest where alpha is small. A polynomial in p does not follow that, so the power of
sd_lhstd and sd_ndls at lo and of sd_nor2 at lo missed at 0.1 and 0.9. The ratios carry that shape, so a
fit that is linear in them does.

dVref spans 0.5 times its value at 1 h to 1.1 times its value at 15 y, and each probability spans 0.05 to
0.95. The training draw starts with a fixed design: the probability box's three-level grid (every corner,
every edge midpoint and the centre, at 0.05, 0.5 and 0.95) at three places in the dVref span, its two ends
and 0.68 of the way up (``design_levels``). That is 9 points for a cell of one input and 27 for one of two.
The middle place lies between the margins of the 2 y and 5 y scoring points, so no design point is near a
scoring point. After the design come 8 draws of a shifted Halton sequence (``samples``), with the shift taken
from the configured seed, and a Halton draw is dropped when it lies within 5 % in dVref and 0.05 in every
probability of a scoring point. A design point that lies so near a scoring point is an error of the
configuration, because dropping it would leave a corner of the box untrained. Every prefix of the Halton
stream is itself the draw of a smaller count, so the study of section 3 fits the configured draw and its
prefixes.

The fit accepts only what its training covers. Each stress-ratio coordinate of a requested workload must lie
between its least and greatest value over the training draws, which are stored with the fit, and dVref and
every probability must lie inside their spans. Because the design holds every corner of the box, every
corner's coordinates lie inside that range. A workload inside the box whose coordinates no draw reaches is
refused with the part, the coordinate and the range, as section 8 gives. The coordinates are summed in a
fixed order whatever the number of workloads evaluated together, so a training point's own workload is
accepted bit for bit.

A draw can age a cell so far that its output has not returned within the study's 4 ns window. Such a draw
has no study power, and it still trains the tables. The power fit then uses the other draws, and the report
gives their count. In the ``make study`` run of section 4 only sd_nor2 at lo has such draws, the design's
points (0.05, 0.05) and (0.05, 0.5) at the top of the span, so its power is fitted on 33 of 35.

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
   * - Held-out samples at the box corners, 1 y and 10 y
     - 0.05 and 0.95 for one input; (0.05, 0.05), (0.05, 0.95), (0.95, 0.05) and (0.95, 0.95) for two
     - A direct run of the whole grid at that point

``sidrift fit score`` fails unless every part passes, or is left out in ``config/fit.toml`` and listed in
``signoff/pending``. It also fails when a left-out part passes.

3. Degree, order and count
==========================

Degree, order and count were chosen on points that no gate scores. ``make fit-study`` simulates the fixed
design, 32 Halton draws and the box's grid at 0.4 and 0.9 of the dVref span (``check_levels``) of every cell
at both pairs. Each fit uses the design and a prefix of at most 16 draws. The last 16 draws and the whole
grid at the study's two places are held back from every fit and compared like a scoring point. The place at
0.9 lies above the design's middle place, where the ageing is largest, and both keep clear of every scoring
point's margin.

The table below gives the worst share of the bound over the held-back points of every part of each class,
ten parts of one input and four of two. It is taken from ``build/fit/study.csv`` of ``sidrift fit study
--degrees 2 3 4 --coordinate-degrees 1 2 --counts 0 4 8 12 16`` with the sources of commit 76ecf1a. Its
samples were gathered in a build folder of the main worktree: the runs at points that the first study below
had simulated already were taken over with their new labels, and the 226 points that it lacked were
simulated. Draws count the Halton draws past the design.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 10 10 10 34

   * - Inputs
     - Degree
     - Order
     - Draws
     - Delay
     - Slew
     - Power
     - Parts that miss
   * - one
     - 2
     - 1
     - 8
     - 0.80
     - 1.01
     - 1.77
     - sd_ndls/lo
   * - one
     - 3
     - 1
     - 0
     - 0.34
     - 0.51
     - 0.52
     - none
   * - one
     - 3
     - 1
     - 4
     - 0.30
     - 0.45
     - 0.51
     - none
   * - one
     - 3
     - 1
     - 8
     - 0.25
     - 0.38
     - 0.38
     - none
   * - one
     - 3
     - 1
     - 16
     - 0.28
     - 0.43
     - 0.40
     - none
   * - one
     - 3
     - 2
     - 8
     - 0.17
     - 1.42
     - 1.67
     - 5 of 10
   * - one
     - 4
     - 1
     - 8
     - 0.73
     - 0.73
     - 1.79
     - sd_lhstd/lo
   * - two
     - 2
     - 2
     - 8
     - 0.90
     - 1.42
     - 1.32
     - sd_nand2/lo, sd_nor2/lo
   * - two
     - 3
     - 1
     - 8
     - 1.60
     - 1.27
     - 0.94
     - sd_nor2/lo, sd_nor2/hi
   * - two
     - 3
     - 2
     - 0
     - 0.39
     - 0.53
     - 1.02
     - sd_nor2/lo
   * - two
     - 3
     - 2
     - 4
     - 0.39
     - 0.46
     - 0.86
     - none
   * - two
     - 3
     - 2
     - 8
     - 0.34
     - 0.44
     - 0.71
     - none
   * - two
     - 3
     - 2
     - 16
     - 0.37
     - 0.40
     - 0.69
     - none
   * - two
     - 4
     - 2
     - 8
     - 4.11
     - 2.11
     - 3.17
     - all four

Degree 3 with order 1 for one input and order 2 for two, and 8 draws, is the least count at which every part
of both classes stays within the bound with a margin on power, so ``config/fit.toml`` holds it. At 4 draws
the power of sd_nor2/lo is 0.86 of its bound, and more draws gain little. Order 2 overfits the cells of one
input, whose two coordinates follow one curve, and order 1 cannot follow sd_nor2's two shifts together.

The first design held the box's corners and edge midpoints at the two ends of the span only, and the fit was
linear in the coordinates. Its study, with the sources of commit c6f4b86 and ``--counts`` counting the 4 or
16 design points, stopped at sd_buf with

    sd_buf/lo scoring point lo_1h: workload A 0.5 puts stress-ratio coordinate z2 at 0.0516258, outside the
    range -0.0790995 to 0.0515848 that the training draws cover; method B does not extrapolate

because the second coordinate of a cell of one input peaks inside the box, near 0.5. The centre therefore
joined the design. Before it stopped, the two-input parts missed at every count: at degree 3 and 32 samples
sd_nor2 reached 2.01, 1.78 and 0.39 of the bound on delay, slew and power at lo and 3.46, 1.18 and 1.96 at
hi, always at the box's corner (0.95, 0.95), and sd_nand2/lo reached 1.01 on slew. The levers below were
then tried on the same stored samples in a scratch script, each as a change of that fit at 32 samples,
with the held-back draws and the study's grid at 0.3 and 0.7 of the span; the last row moved the grid at
0.7 into the training and held back the grid at 0.3 and the last 8 draws.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Change
     - sd_nor2/lo delay, slew, power
     - sd_nor2/hi delay, slew, power
   * - None
     - 2.01, 1.78, 0.39
     - 3.46, 1.18, 1.96
   * - Ratio fit weighted to the error of the ratio, not of its sixth power
     - 2.49, 1.56, 0.70
     - 6.08, 1.10, 3.28
   * - Ratios interpolated linearly between the training points
     - 2.40, 3.12, 1.81
     - 1.85, 2.09, 1.15
   * - Products of the coordinates, order 2
     - 1.13, 1.43, 2.50
     - 2.20, 0.69, 1.25
   * - A third place in the span, 0.7, in the training
     - 0.56, 0.37, 0.46
     - 0.87, 0.25, 0.47

The stress ratio of sd_nor2's lower pMOS falls from 0.59 at (0.05, 0.95) to 0.097 at (0.95, 0.95) at hi,
because with A high its source floats and it is stressed at a far lower |Vgs|, so its sixth power spans
six decades over the box. No low polynomial follows that, but the timing fit needs only coordinates that
order the workloads, and it follows the shifts once the box's corners are trained at three places in the
span. The design and order above combine the last two rows.

4. Results
==========

The table below gives each part's worst error over all its scoring points, in shares of the bound, with the
design, order and count of section 3. It comes from ``make study`` in a clean clone of commit 2605dc2 with an
empty HOME (``SIDRIFT_WORKERS=4``, ``taskset -c 4-7``), whose method B step simulated 446 whole-grid runs. The
power change is the largest change of the study power from t = 0 over the scoring points, beside the class
bound, so a reader sees where the power gate tests something. The shares equal those of the study build of
section 3 scored with the same configuration to the printed digit.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 20 20 20

   * - Part
     - Delay
     - Slew
     - Power error (uW)
     - Power change (uW)
     - Bound (uW)
   * - sd_inv/lo
     - 0.23
     - 0.34
     - -0.0003
     - +0.0025
     - 0.015
   * - sd_inv/hi
     - 0.12
     - 0.18
     - +0.0003
     - +0.0110
     - 0.015
   * - sd_nand2/lo
     - 0.07
     - 0.30
     - -0.0001
     - +0.0030
     - 0.015
   * - sd_nand2/hi
     - 0.07
     - 0.16
     - -0.0002
     - +0.0109
     - 0.015
   * - sd_nor2/lo
     - 0.17
     - 0.35
     - -0.0095
     - -0.2176
     - 0.015
   * - sd_nor2/hi
     - 0.24
     - 0.25
     - +0.0028
     - -0.1829
     - 0.015
   * - sd_buf/lo
     - 0.12
     - 0.39
     - -0.0001
     - -0.0459
     - 0.015
   * - sd_buf/hi
     - 0.07
     - 0.18
     - -0.0003
     - -0.0611
     - 0.015
   * - sd_lhstd/lo
     - 0.07
     - 0.16
     - +0.0746
     - -2.1415
     - 0.14
   * - sd_lhstd/hi
     - 0.04
     - 0.24
     - -0.0204
     - -2.0149
     - 0.14
   * - sd_ndls/lo
     - 0.09
     - 0.24
     - -0.0278
     - -7.1233
     - 0.14
   * - sd_ndls/hi
     - 0.03
     - 0.11
     - +0.0098
     - -5.1640
     - 0.14
   * - sd_dsls/lo
     - 0.11
     - 0.13
     - +0.0017
     - -0.2155
     - 0.14
   * - sd_dsls/hi
     - 0.26
     - 0.20
     - -0.0037
     - -0.6582
     - 0.14

Every part passes, and none is left out. The worst share is sd_nor2/lo's power, 0.63 of its bound at 10 y
and (0.2, 0.3).

The table below sets the worst share of the bound on the held-out samples, delay, slew and power, beside
those of the fit of commit 3495feb, before the box design, split into the samples at 0.1 to 0.9 that the
gate held then and the new ones at the box's corners. The old fit's figures at 0.1 to 0.9 are those of its own
``sidrift fit score`` in a worktree of that commit, after ``make sweep libs fit``. Its figures at the box's
corners come from a scratch script that evaluated its stored fits, with that commit's code, at the direct
runs of the box's corners that section 3's first study simulated, and they were never part of a gate. The
new fit's figures come from the ``make study`` run above.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Part
     - Old fit, 0.1 to 0.9
     - Old fit, box corners
     - New fit, 0.1 to 0.9
     - New fit, box corners
   * - sd_inv/lo
     - 0.36, 0.56, 0.03
     - 0.83, 1.22, 0.05
     - 0.11, 0.21, 0.01
     - 0.23, 0.34, 0.02
   * - sd_inv/hi
     - 0.21, 0.29, 0.02
     - 0.43, 0.61, 0.04
     - 0.06, 0.15, 0.02
     - 0.12, 0.18, 0.02
   * - sd_nand2/lo
     - 0.32, 0.47, 0.01
     - 0.85, 1.22, 0.02
     - 0.07, 0.29, 0.00
     - 0.07, 0.30, 0.01
   * - sd_nand2/hi
     - 0.18, 0.27, 0.02
     - 0.47, 0.69, 0.02
     - 0.07, 0.15, 0.01
     - 0.07, 0.16, 0.01
   * - sd_nor2/lo
     - 0.25, 0.35, 0.33
     - 4.76, 5.66, 4.43
     - 0.16, 0.31, 0.63
     - 0.16, 0.35, 0.59
   * - sd_nor2/hi
     - 0.52, 0.32, 0.46
     - 2.40, 2.81, 1.21
     - 0.13, 0.19, 0.12
     - 0.24, 0.25, 0.19
   * - sd_buf/lo
     - 0.10, 0.40, 0.00
     - 0.34, 0.53, 0.00
     - 0.12, 0.30, 0.01
     - 0.08, 0.39, 0.01
   * - sd_buf/hi
     - 0.06, 0.16, 0.02
     - 0.20, 0.27, 0.03
     - 0.07, 0.14, 0.02
     - 0.04, 0.18, 0.02
   * - sd_lhstd/lo
     - 0.11, 0.16, 0.31
     - 0.30, 0.32, 1.33
     - 0.07, 0.15, 0.53
     - 0.06, 0.16, 0.17
   * - sd_lhstd/hi
     - 0.05, 0.17, 0.16
     - 0.11, 0.29, 0.30
     - 0.03, 0.15, 0.13
     - 0.03, 0.24, 0.15
   * - sd_ndls/lo
     - 0.12, 0.14, 0.25
     - 0.36, 0.30, 0.52
     - 0.08, 0.24, 0.14
     - 0.09, 0.24, 0.13
   * - sd_ndls/hi
     - 0.07, 0.08, 0.19
     - 0.16, 0.19, 0.40
     - 0.03, 0.10, 0.07
     - 0.03, 0.11, 0.04
   * - sd_dsls/lo
     - 0.23, 0.16, 0.01
     - 0.17, 0.21, 0.03
     - 0.11, 0.12, 0.01
     - 0.04, 0.13, 0.01
   * - sd_dsls/hi
     - 0.10, 0.20, 0.03
     - 0.73, 0.23, 0.09
     - 0.26, 0.17, 0.03
     - 0.07, 0.20, 0.02

The old fit reached the corners only by extrapolation, and missed sd_nor2 at (0.95, 0.95), where the
quadratic of its lower pMOS's ratio went below zero and was clamped, and the slew of sd_inv/lo and
sd_nand2/lo and the power of sd_lhstd/lo at 0.95. The new fit keeps every part within 0.63 of the bound at
every held-out sample.

The table below gives each part's worst entry over its held-out samples, as a share of its bound, from the
same run. A negative error means that method B is below the direct run.

.. list-table::
   :header-rows: 1
   :widths: 13 8 16 63

   * - Part
     - Share
     - Point
     - Worst entry
   * - sd_inv/lo
     - 0.34
     - 10 y, 0.95
     - A rise_transition at 0.123 ns and 1.17 fF, 55.73 against 56.70 ps (-0.97 ps, -1.71 %)
   * - sd_inv/hi
     - 0.18
     - 10 y, 0.95
     - A rise_transition at 0.123 ns and 1.17 fF, 42.21 against 42.60 ps (-0.38 ps, -0.90 %)
   * - sd_nand2/lo
     - 0.30
     - 10 y, (0.05, 0.05)
     - B rise_transition at 0.651 ns and 1.08 fF, 159.51 against 157.13 ps (+2.38 ps, +1.52 %)
   * - sd_nand2/hi
     - 0.16
     - 10 y, (0.05, 0.05)
     - B rise_transition at 0.283 ns and 1.08 fF, 82.02 against 81.38 ps (+0.65 ps, +0.80 %)
   * - sd_nor2/lo
     - 0.63
     - 10 y, (0.2, 0.3)
     - study power, 2.4313 against 2.4408 uW (-0.0095 uW)
   * - sd_nor2/hi
     - 0.25
     - 1 y, (0.05, 0.05)
     - B rise_transition at 0.283 ns and 0.5 fF, 96.76 against 97.99 ps (-1.23 ps, -1.25 %)
   * - sd_buf/lo
     - 0.39
     - 10 y, 0.05
     - A fall_transition at 0.651 ns and 0.5 fF, 38.76 against 37.97 ps (+0.79 ps, +2.08 %)
   * - sd_buf/hi
     - 0.18
     - 10 y, 0.05
     - A fall_transition at 0.283 ns and 0.5 fF, 23.68 against 23.32 ps (+0.36 ps, +1.55 %)
   * - sd_lhstd/lo
     - 0.53
     - 10 y, 0.9
     - study power, 27.1126 against 27.0380 uW (+0.0746 uW)
   * - sd_lhstd/hi
     - 0.24
     - 1 y, 0.05
     - A fall_transition at 0.01 ns and 0.5 fF, 15.94 against 16.43 ps (-0.49 ps, -2.98 %)
   * - sd_ndls/lo
     - 0.24
     - 10 y, 0.1
     - A fall_transition at 1.5 ns and 0.5 fF, 194.53 against 192.20 ps (+2.33 ps, +1.21 %)
   * - sd_ndls/hi
     - 0.11
     - 1 y, 0.05
     - A fall_transition at 0.45 ns and 0.5 fF, 88.28 against 88.75 ps (-0.47 ps, -0.53 %)
   * - sd_dsls/lo
     - 0.13
     - 1 y, 0.95
     - A fall_transition at 0.053 ns and 0.5 fF, 19.07 against 19.34 ps (-0.26 ps, -1.37 %)
   * - sd_dsls/hi
     - 0.26
     - 10 y, 0.9
     - A cell_fall at 1.5 ns and 0.5 fF, 46.60 against 46.01 ps (+0.59 ps, +1.29 %)

The leakage is reported and not gated, because the specification gives it no unseen-point bound, and
sign-off compares the written libraries' leakage with ngspice (section 8). Over the same points of the same
run its worst factor is 1.131 (sd_dsls/hi, state !A at 10 y and 0.9, 7.687 against 8.691 pW), and every
part lies within a factor of 1.14.

The rise_capacitance and fall_capacitance of every input are reported in the same way and not gated, because
the specification gives them no unseen-point bound. The fan-out paths of the timed-path gate time method B's
libraries with them ("Sidrift path study", section 1), and sign-off checks them against the charge over the
whole swing. In ``make study`` on a clean clone of commit 35bb901, the worst over every scoring point of every
part was +0.16 % (sd_nor2/hi, B rise at 10 y and probabilities 0.05 and 0.95, 1.7683 against 1.7655 fF), and
no other part exceeded 0.13 %.

The sd_dsls fall at the slowest slew and smallest load is the entry where the output falls before the
input's midpoint. Its fresh value at hi is -144.7 ps and the direct run at 10 y and 0.9 gives +46.0 ps, and
method B gives +46.60 ps there (0.26 of the bound).

5. Parts left out
=================

No part is left out. ``sidrift fit score`` still fails when a part misses unless the part is named in the
``[left_out]`` table of ``config/fit.toml`` and stands in ``signoff/pending`` as
``method-b:left-out:CELL/PAIR`` with its measured error, and it fails when a left-out part passes.

6. Speed
========

The time of method A is the mean wall time of ``characterise`` over the part's held-out runs, one ngspice
process each. The time of method B is the mean of 200 evaluations of the part's whole tables and power at
its 10 y corner, from the fitted model in memory, with its ratio polynomials. Both come from the ``make
study`` run of section 4, whose samples step ran four workers on four cores beside two CI runs. Method A
took 2.83 to 10.37 s and method B 128 to 449 us. The ratio was 17916 (sd_dsls/hi) to 47111 (sd_ndls/lo),
above the goal of 1000 for every part.

A whole library is compared in section 8.

7. CI
=====

CI trains and scores sd_inv, sd_nor2 and sd_lhstd at both pairs with the configuration that ``make study``
uses for all seven cells, and writes and signs off their library of every mission corner (section 8). That is
the fixed design of 9 or 27 points, 8 Halton draws and 8 or 14 held-out samples per part, 198 whole-grid runs
in all, against 446 for all seven cells. Up to commit 3495feb it was 24 draws and 4 or 6 held-out samples, 172
runs against 400. sd_inv and sd_lhstd are among them because the path study's gate times them, and sd_nor2 is
the two-input cell because its power change sets the logic power bound. sd_nand2 was a CI cell up to commit
b4ba940 and is trained by ``make study`` only since, to keep CI within its time.

Three planted faults, patches under ``tests/faults``, are ``[[fault]]`` entries. Two in
``signoff/sidrift.toml`` refit the stored samples of the CI cells with ``make fit-score`` and must make the
gate fail. Sign-off's faults check caught both in the clean-clone CI run of commit 2605dc2 below. The table
below gives their misses in ``sidrift fit score --ci`` in a copy of that run's tree and build with each
patch applied. The third, in ``signoff/sidrift_fit.toml``, is given in section 8.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Fault
     - Miss
   * - fit_ignores_probability
     - delay and slew of all six parts and the power of sd_nor2 and sd_lhstd at both pairs, up to 13.55 of
       the bound (sd_nor2/hi B cell_rise at 10 y, (0.95, 0.95))
   * - fit_power_zero
     - power of sd_nor2/lo (14.51 of the bound), sd_nor2/hi (12.19), sd_lhstd/lo (15.30) and sd_lhstd/hi
       (14.39)

The two ``.ci/run`` below ran side by side in clean clones with an empty HOME, each on two cores of its own
(``taskset -c 0,1`` and ``2,3``), while the ``make study`` of section 4 used the other four. The run of
commit 3495feb, before the box design, took 1600 s (26 min 40 s) and the run of commit 2605dc2 1757 s
(29 min 17 s).
Method B's samples step grew from 10 min 26 s for 172 runs to 12 min 54 s for 198, and the test of a
library entry at the box's corners (``make fit-corner-test``) took 2.7 s.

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
corner. Every delay and slew entry and every input pin's rise_capacitance and fall_capacitance gets its fitted
change, and the leakage of each state is multiplied by its fitted ratio. Internal power is the t = 0
library's, unaged. Pins, pg_pins, level-shifter
attributes, area and limits are written by method A's own writer, and ``max_capacitance`` follows from the
aged transition tables as in method A. The writer derives every mean and limit from the values as written,
so at t = 0 the library equals method A's in everything after its header.

The stored fit, ``build/fit/model/PAIR/CELL.json``, holds the span that it was trained on, the reference
pMOS, the configuration, the SHA-256 of the t = 0 library and the least and greatest value of each
stress-ratio coordinate over the training draws. The command refuses a dVref outside 0.5 times the cell's
dVref at 1 h to 1.1 times that at 15 y, a probability outside 0.05 to 0.95, and a workload whose
stress-ratio coordinates lie outside that range, each with the part, the quantity and the range in the
message; dVref 0 (t = 0) is exact and allowed at any workload that is accepted otherwise. With these
constants, 26.6 y is the last age inside the span. On a grid of the box of 0.005 for one input and 0.01
for two, the fits of the ``make study`` run of section 4 refuse only sd_lhstd at A from 0.47 to 0.495 at
both pairs, where its second coordinate peaks just past its value at the design's centre. The refusal below
is one of
``test_a_workload_outside_the_covered_coordinates_is_refused``, on a stored fit of the test whose covered
range was narrowed to A from 0.2 to 0.8.

    sd_nand2/lo: workload A 0.1999, B 0.45 puts stress-ratio coordinate z1 at 0.163513, outside the range
    -0.0352755 to 0.163492 that the training draws cover; method B does not extrapolate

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
``report.json`` against 5 % or 2 ps. On the libraries of the new fit of section 4, ``make
fit-signoff-all`` after the ``make study`` run of that section ended in ``SIGNOFF PASS sidrift_fit_all``,
and the CI run of commit 2605dc2 in ``SIGNOFF PASS sidrift_fit``.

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
against 375.2 ps in ngspice at 10 ps and 14.8 fF), the same figures in the CI run of commit 2605dc2. A path of
five rising and five falling inverter outputs would not see this fault.

A library takes about 0.1 s. In one run at commit 41657bf on two cores (``taskset``), while two CI runs used
four others, ``sidrift corners lo_10y`` characterised the seven cells of that corner in 52.2 s, and
``sidrift fit liberty --corners lo_10y`` made their method B library in 116 ms, or 3.5 s with the start of
Python and its imports.

The libraries of every cell are read back, mapped and timed by ``make fit-read``, with no warning. The CI
cells hold no buffer, and ABC's mapper stops without one, so ``make test`` reads back and times their
libraries with OpenSTA but maps none of them. That stands in ``signoff/pending`` as ``plan:map-fit-ci``.

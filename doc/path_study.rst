==================
Sidrift path study
==================

1. Path
=======

Each path is ten sd_inv in the low domain, then one level shifter, whose output drives a fixed capacitor.
There is one path for each of sd_lhstd, sd_ndls and sd_dsls at each supply pair. The path's values are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Input
     - the tables' own input edge (``config/edge.toml``) at the grid's third slew, 0.053 ns from 20 to 80 %,
       swinging 0 to VDDL
   * - Load
     - four sd_inv input capacitances of the pair's t = 0 library: 7.245 fF at lo, 7.590 fF at hi, the same
       at every time
   * - Nets
     - ideal, so OpenSTA (``set_input_transition``, ``set_load``) and ngspice see the same circuit
   * - Edges
     - rise and fall at the shifter output, kept apart; the path delay is their mean, as the study's tau_prop
   * - Normalised delay
     - path delay over its own value at t = 0

The load is taken at t = 0 and held, because an aged input capacitance would move it by about 0.9 fF at
lo_10y and leave it undefined between corners. The first stage is driven by the edge that its tables were
made with, so the path holds no stage driven otherwise than its table assumes.

The timed-path gate also times the logic paths of ``config/paths.toml``, listed below. Each is a chain of
low-domain cells in which every stage drives only the next stage's input and one sd_inv loads the last
stage. The other input of sd_nand2 is held at VDDL and that of sd_nor2 at VSS. These paths are driven by the
same edge, timed at every mission time of the lo pair, and gate method A and method B as the shifter paths
do. They are the paths on which tables made with a straight ramp ran fastest (section 4).

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Path
     - Stages
     - Delay at lo_10y, direct SPICE (rise, fall)
   * - nand_nor_40
     - 40, sd_nand2 and sd_nor2 alternating
     - 11374.2 ps, 5174.7 ps
   * - nand_nor_60
     - 60, sd_nand2 and sd_nor2 alternating
     - 17118.2 ps, 7767.1 ps
   * - nand2_60
     - 60 sd_nand2
     - 9664.7 ps, 9663.4 ps
   * - inv_60
     - 60 sd_inv
     - 6073.8 ps, 6102.1 ps

2. Estimates
============

The five estimates of the path delay are listed below. Method C and the derate SDC are reported and gate
nothing.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Estimate
     - How it is obtained
     - Times
   * - Direct SPICE
     - the whole path in ngspice, every device with method A's shift
     - t = 0, three points a decade from 1 h to 15 y, and every mission time
   * - Method A STA
     - OpenSTA on a Verilog netlist of the path with the corner's method A library
     - mission times
   * - Method B STA
     - OpenSTA with a library written by ``sidrift fit liberty`` from method B's stored fits at the 50 %
       workload
     - as direct SPICE
   * - Method C
     - the fresh method A path delay times d(t), the inverter's tau_prop ratio, which the step simulates on
       the same grid
     - as direct SPICE
   * - Derate SDC
     - OpenSTA with the pair's fresh library and the corner's per-cell derate SDC of
       "Sidrift method C and the per-cell derate SDC"
     - mission times

The shifts at a time that is not a mission time come from the pair's t = 0 shift table
(``results/shifts/PAIR_0.csv``), which holds Vstress, abs(Vth0), alpha and the stressed abs(Vgs) of every
aged device as method A used them. At every mission corner the netlists made from it must equal method A's
``aged/CORNER`` netlists, and the method B library's tables must equal those of the library that sign-off
judges. The direct run takes one transient per path and time, with the input rising and then falling, each
edge in a window of 5 ns or 0.3 ns per stage, whichever is longer, that is doubled when the output has not
settled. The logic paths have direct SPICE, method A STA, method B STA, method C and the derate SDC at the
mission times only.

3. Checks of the step
=====================

Besides the gate of section 4, every run makes the checks listed below and fails when one misses. The
figures are from the run of section 5.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Check
     - Limit
     - Measured
   * - OpenSTA's path delay against a sum of the library's own stage delays, each looked up at the slew the
       stage before hands it and the rise or fall capacitance of the pin it drives, on every library timed
     - 0.1 ps
     - 0.0006 ps at most over 384 edges of the shifter paths, 0.0099 ps over 128 edges of the logic paths
   * - Direct SPICE at t = 0 against the sum of the cells' own method A delays at the slews that the run gives
       each stage
     - 3 % below the sum to the sum (``[cell_sum]`` of ``config/paths.toml``)
     - 2.52 to 1.18 % below, 12 edges of the shifter paths; 2.24 to 0.61 % below, 8 edges of the logic
       paths
   * - The direct run's stage delays against its path delay
     - 0.001 % of the path delay
     - every run
   * - d(t) of method C: the grid's inverter runs against the study tables at the mission times
     - 0.02 ps of tau_prop
     - 0.0045 ps at most, 16 corners

The direct run lies a little below the sum of its stages' own delays, because a stage in the chain is
driven by an edge that differs slightly from the fixed point of its table at the same slew. The range was set
from those figures. It catches a missing stage: the shifter paths with a pair of inverters dropped lay 14.4
to 20.0 % below the sum of the whole chain at lo_0 and hi_0 (corner builds of the adoption, run with the
path code outside ``make paths``). It does not catch swapped rise and fall tables of sd_inv, whose sums move
by 0.1 % when they are swapped, and the hand sum of the first check and sign-off catch those.

4. Timed-path gate
==================

Method A STA and method B STA must each lie within 10 % of direct SPICE, on each edge separately, for every
shifter path at every mission corner and every logic path at every lo mission corner. The bound is
``[paths] delay_pct`` of the specification's ``config/bounds.toml``. A path whose model misses fails the
run; its cell or corner must then be left out of the written library and listed by name with its measured
error, as for every accuracy check. The worst edge of each estimate is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 10 14 14 12

   * - Estimate
     - Edges
     - Corner
     - Path
     - Edge
     - STA (ps)
     - SPICE (ps)
     - Error (%)
   * - Method A STA
     - 96
     - hi_0
     - sd_dsls
     - fall
     - 591.5
     - 569.6
     - +3.85
   * - Method A STA
     - 64
     - lo_0
     - inv_60
     - fall
     - 4384.6
     - 4211.3
     - +4.11
   * - Method B STA
     - 96
     - hi_10y
     - sd_dsls
     - fall
     - 773.3
     - 723.0
     - +6.96
   * - Method B STA
     - 64
     - lo_10y
     - inv_60
     - rise
     - 6530.6
     - 6073.8
     - +7.52

OpenSTA is now slower than the direct run on every path and edge. Method A lies 2.0 to 3.8 % above it on the
shifter paths at lo, 2.6 to 3.8 % at hi, and 1.7 to 4.1 % on the logic paths. Method B lies 2.5 to 7.0 %
above on the shifter paths and 1.9 to 7.5 % on the logic paths, because its normalised delay runs above
direct SPICE by up to 3.2 % at the mission corners.

The tables take the edge that a stage hands on because tables made with a straight ramp ran fast on every
path, by the figures listed below. Before the edge, the direct runs were driven by an ideal ramp; after it,
by the tables' edge.

.. list-table::
   :header-rows: 1
   :widths: 26 22 26 26

   * - Paths
     - Estimate
     - Ramp tables
     - Tables with the edge
   * - Shifter paths, 16 corners
     - Method A STA
     - -5.0 to -8.8 %, worst sd_dsls rise at lo_1mo
     - +2.0 to +3.8 %
   * - Shifter paths, 16 corners
     - Method B STA
     - worst -8.62 %, sd_dsls rise at lo_0
     - +2.5 to +7.0 %
   * - Logic paths, lo
     - Method A STA
     - 32 of 80 edges past the bound, worst -11.54 %, nand_nor_60 fall at lo_10y
     - +1.7 to +4.1 %
   * - Logic paths, lo
     - Method B STA
     - worst -10.20 %, inv_60 fall at lo_0 (CI cells only)
     - +1.9 to +7.5 %

The ramp figures of the shifter paths are from ``make study`` on a clean clone of commit 4af7c3b. Those of
the logic paths are from ``sidrift paths --ci`` on a CI build of commit 04184aa (``make sweep libs map fit-ci
derate`` on four cores) with the logic paths of commit 0fd3ca7, whose file then also held a 20-stage path
of alternating sd_nand2 and sd_nor2 (-11.09 % at lo_10y). Sign-off's arcs check, which now takes each
library's edge, met its bound with more room than before: the worst share of the bound went from 0.37 to
0.05 on delays and from 0.48 to 0.32 on slews at grid points, and from 0.60 to 0.57 and 0.73 to 0.54 between
them (``signoff run signoff/sidrift.toml`` on the CI build of 04184aa, against the run of section 5).
Method B's unseen-point gate passed on every part before and after, worst 0.63 of the bound on sd_nor2/lo
power both times. The kit cells keep the straight ramp that the kit's own tables declare.

CI gates method A on the shifter paths at all sixteen corners and on the logic paths at the eight lo
corners. It gates method B on the paths whose cells ``config/fit.toml`` fits in CI, sd_inv, sd_nor2 and
sd_lhstd: the sd_lhstd paths at both pairs and inv_60, and names the other method B paths as not built;
``make study`` builds and gates them. A planted fault (``tests/faults/path_fresh_library.patch``) times the
aged paths with the pair's fresh library. Run at lo_10y by sign-off's fault check in the clean-clone CI run
of commit 61706a0, it missed on all six edges of the three shifter paths, by 24.4 to 27.1 %, and on all
eight edges of the logic paths, by up to 33.9 % (nand_nor_60 rise).

5. Results
==========

The figures of this section and of sections 1, 3 and 4, except the ramp figures of section 4 that name their
own runs, are from ``make study`` on a clean clone of commit 433f04c with an empty HOME on six cores
(``SIDRIFT_WORKERS=6``, ``taskset -c 2-7``), whose path step (``make paths``) ran the direct runs and the
estimates on the log grid.

The normalised delay at 10 y is listed below, with each estimate's normalised error against direct SPICE
in percent in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Path
     - Direct SPICE
     - Method A STA
     - Method B STA
     - Method C
     - Derate SDC
   * - lo sd_lhstd
     - 1.3873
     - 1.3803 (-0.50)
     - 1.4198 (+2.35)
     - 1.2467 (-10.13)
     - 1.4347 (+3.42)
   * - lo sd_ndls
     - 1.3815
     - 1.3744 (-0.52)
     - 1.4149 (+2.42)
     - 1.2467 (-9.76)
     - 1.4262 (+3.23)
   * - lo sd_dsls
     - 1.4073
     - 1.3975 (-0.70)
     - 1.4474 (+2.85)
     - 1.2467 (-11.41)
     - 1.4845 (+5.49)
   * - hi sd_lhstd
     - 1.2660
     - 1.2651 (-0.07)
     - 1.2973 (+2.47)
     - 1.2281 (-2.99)
     - 1.6658 (+31.58)
   * - hi sd_ndls
     - 1.2623
     - 1.2617 (-0.05)
     - 1.2946 (+2.55)
     - 1.2281 (-2.71)
     - 1.6545 (+31.06)
   * - hi sd_dsls
     - 1.2679
     - 1.2668 (-0.09)
     - 1.3052 (+2.94)
     - 1.2281 (-3.13)
     - 1.7125 (+35.07)

The flat inverter derate of method C is optimistic on every path that crosses a shifter, by 9.8 to 11.4 %
of normalised delay at lo_10y and by 2.7 to 3.1 % at hi_10y. The per-cell derate SDC is pessimistic on every
path, by 3.2 to 5.5 % at lo_10y and by 31.1 to 35.1 % at hi_10y.

The first time at which each estimate's normalised delay reaches 1.30, the margin of "The Impact of BTI
Aging on the Reliability of Level Shifters in Nano-scale CMOS Technology", section 4, is listed below. It is
interpolated linearly in log time between the two grid points around it. Its range runs between the
crossings of the estimate's curve divided by 1 plus the least and by 1 plus the largest of its normalised
errors against direct SPICE, 0 included, so a curve whose error stays within what was measured crosses
inside it. Another estimate whose crossing lies inside the range is not resolved from it. Method A STA and
the derate SDC exist at the mission times only, which end at 10 y.

.. list-table::
   :header-rows: 1
   :widths: 10 12 18 22 24 14

   * - Pair
     - Shifter
     - Estimate
     - Crossing
     - Range
     - Error (%)
   * - lo
     - sd_lhstd
     - Direct SPICE
     - 3.74 y
     - 3.74 y
     - 0
   * - lo
     - sd_lhstd
     - Method A STA
     - 4.03 y
     - 3.68 y to 4.03 y
     - -0.50 to 0
   * - lo
     - sd_lhstd
     - Method B STA
     - 2.84 y
     - 2.84 y to 4.31 y
     - 0 to +2.64
   * - lo
     - sd_lhstd
     - Method C
     - none within 15 y
     - 1.12 y to beyond 15 y
     - -11.33 to 0
   * - lo
     - sd_lhstd
     - Derate SDC
     - 1.62 y
     - 1.62 y to 4.46 y
     - 0 to +4.76
   * - lo
     - sd_ndls
     - Direct SPICE
     - 4.07 y
     - 4.07 y
     - 0
   * - lo
     - sd_ndls
     - Method A STA
     - 4.42 y
     - 4.02 y to 4.42 y
     - -0.52 to 0
   * - lo
     - sd_ndls
     - Method B STA
     - 3.05 y
     - 3.05 y to 4.67 y
     - 0 to +2.72
   * - lo
     - sd_ndls
     - Method C
     - none within 15 y
     - 1.27 y to beyond 15 y
     - -11.00 to 0
   * - lo
     - sd_ndls
     - Derate SDC
     - 1.89 y
     - 1.89 y to 5.11 y
     - 0 to +4.75
   * - lo
     - sd_dsls
     - Direct SPICE
     - 3 y
     - 3 y
     - 0
   * - lo
     - sd_dsls
     - Method A STA
     - 3.3 y
     - 2.92 y to 3.3 y
     - -0.70 to 0
   * - lo
     - sd_dsls
     - Method B STA
     - 2.2 y
     - 2.2 y to 3.61 y
     - 0 to +3.21
   * - lo
     - sd_dsls
     - Method C
     - none within 15 y
     - 7.41 mo to beyond 15 y
     - -12.64 to 0
   * - lo
     - sd_dsls
     - Derate SDC
     - 5.4 mo
     - 5.4 mo to 5.2 y
     - 0 to +8.96
   * - hi
     - sd_lhstd
     - Direct SPICE
     - none within 15 y
     - beyond 15 y
     - 0
   * - hi
     - sd_lhstd
     - Method A STA
     - none within 10 y
     - beyond 10 y
     - -0.13 to 0
   * - hi
     - sd_lhstd
     - Method B STA
     - 10.4 y
     - 10.4 y to beyond 15 y
     - 0 to +2.62
   * - hi
     - sd_lhstd
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.58 to +0.08
   * - hi
     - sd_lhstd
     - Derate SDC
     - 1.3 mo
     - 1.3 mo to beyond 10 y
     - 0 to +31.58
   * - hi
     - sd_ndls
     - Direct SPICE
     - none within 15 y
     - beyond 15 y
     - 0
   * - hi
     - sd_ndls
     - Method A STA
     - none within 10 y
     - beyond 10 y
     - -0.12 to 0
   * - hi
     - sd_ndls
     - Method B STA
     - 10.8 y
     - 10.8 y to beyond 15 y
     - 0 to +2.71
   * - hi
     - sd_ndls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.31 to +0.19
   * - hi
     - sd_ndls
     - Derate SDC
     - 1.43 mo
     - 1.43 mo to beyond 10 y
     - 0 to +31.06
   * - hi
     - sd_dsls
     - Direct SPICE
     - none within 15 y
     - beyond 15 y
     - 0
   * - hi
     - sd_dsls
     - Method A STA
     - none within 10 y
     - beyond 10 y
     - -0.14 to 0
   * - hi
     - sd_dsls
     - Method B STA
     - 9.27 y
     - 9.27 y to beyond 15 y
     - 0 to +3.13
   * - hi
     - sd_dsls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.72 to +0.06
   * - hi
     - sd_dsls
     - Derate SDC
     - 4.62 d
     - 4.62 d to beyond 10 y
     - 0 to +36.53

At lo every path crosses the margin within 4.1 y, sd_dsls first at 3 y. Method A crosses 0.3 y later than
direct SPICE on each lo path, and the crossing of direct SPICE lies inside its range. Method B crosses 0.8 to
1.0 y early, and the crossing of direct SPICE lies inside its range, so that difference is not resolved.
Method C does not cross within 15 y on any path, while direct SPICE crosses at lo within 4.1 y. The derate SDC
crosses early, at 5.4 mo to 1.89 y at lo and at 4.62 d to 1.43 mo at hi. At hi no direct run reaches the
margin within 15 y, and method B crosses at 9.27 to 10.8 y, with ranges that reach beyond 15 y.

No estimate is missing from this run. In CI, method B of the sd_ndls and sd_dsls paths and of the logic paths
that hold sd_nand2 is not built, because ``config/fit.toml`` fits only sd_inv, sd_nor2 and sd_lhstd there;
the run prints the reason beside each.

6. Files and cost
=================

``make paths`` writes the normalised delay and error of every estimate at every time to
``results/path/PAIR_SHIFTER.csv``, the crossings to ``results/path/crossings.csv``, every gated edge to
``results/path/gate.csv`` and a report to ``path/report.md``. The logic paths go to ``results/path/logic/``
and ``path/logic/report.md`` in the same form, without crossings. ``make paths-ci`` writes the same at the
mission times, without the crossings. In CI (``make paths-ci``) the step runs 48 direct transients of the
shifter paths and 32 of the logic paths, and 72 OpenSTA runs. In the run of section 5 on four cores, the 192
direct and inverter runs of the shifter paths took 31 s, the 32 direct runs of the logic paths 2 min 21 s,
and the 104 OpenSTA runs about 2 s.

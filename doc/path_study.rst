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
     - four times the ``capacitance`` of sd_inv pin A in the pair's t = 0 library, the mean of the pin's
       rise and fall capacitance: 6.519 fF at lo, 6.895 fF at hi, the same at every time
   * - Nets
     - ideal, so OpenSTA (``set_input_transition``, ``set_load``) and ngspice see the same circuit
   * - Edges
     - rise and fall at the shifter output, kept apart; the path delay is their mean, as the study's tau_prop
   * - Normalised delay
     - path delay over its own value at t = 0

The load is taken at t = 0 and held, because an aged input capacitance would move it by about 0.46 fF at
lo_10y and leave it undefined between corners. The first stage is driven by the edge that its tables were
made with, so the path holds no stage driven otherwise than its table assumes.

The timed-path gate also times the logic paths of ``config/paths.toml``, listed below. All are made of
low-domain cells, driven by the same edge, and gate method A and method B as the shifter paths do. The other
input of sd_nand2 is held at VDDL and that of sd_nor2 at VSS.

A chain is a run of cells in which every stage drives only the next stage's input and one sd_inv loads the
last stage. The chains are timed at every mission time of the lo pair. They are the paths on which tables
made with a straight ramp ran fastest (section 4).

In a fan-out path one sd_inv drives the cell under test, whose output drives N sd_inv, each loaded by one
more sd_inv. The net that the cell drives is then loaded by gate inputs alone, so these paths judge the input
pins' rise_capacitance and fall_capacitance, the charge up to the driver's 50 % delay threshold. The fan-out
paths are timed at every mission time of both pairs, except fan_nor2_16, which runs at hi only. At lo,
sixteen rising sd_inv inputs exceed the max_capacitance of sd_nor2 from lo_1mo on (27.2 against 26.5 fF at
lo_1mo and 25.7 against 16.8 fF at lo_10y), so that path would time the library past its limit. Its delay
in the table below is therefore given at hi_10y.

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
   * - fan_inv_4
     - sd_inv into sd_inv, fan-out 4
     - 284.0 ps, 255.5 ps
   * - fan_inv_8
     - sd_inv into sd_inv, fan-out 8
     - 425.7 ps, 316.9 ps
   * - fan_inv_16
     - sd_inv into sd_inv, fan-out 16
     - 709.8 ps, 437.3 ps
   * - fan_nand2_4
     - sd_inv into sd_nand2, fan-out 4
     - 299.0 ps, 343.5 ps
   * - fan_nand2_8
     - sd_inv into sd_nand2, fan-out 8
     - 440.4 ps, 464.0 ps
   * - fan_nand2_16
     - sd_inv into sd_nand2, fan-out 16
     - 724.4 ps, 705.0 ps
   * - fan_nor2_4
     - sd_inv into sd_nor2, fan-out 4
     - 642.8 ps, 270.5 ps
   * - fan_nor2_8
     - sd_inv into sd_nor2, fan-out 8
     - 1003.8 ps, 332.7 ps
   * - fan_nor2_16
     - sd_inv into sd_nor2, fan-out 16
     - 965.7 ps, 313.7 ps (hi_10y)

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
mission times of their pairs only.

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
       stage before hands it and the rise or fall capacitance of the pins it drives, on every library timed
     - 0.1 ps
     - 0.0006 ps at most over 384 edges of the shifter paths, 0.0080 ps over 672 edges of the logic paths
   * - Direct SPICE at t = 0 against the sum of the cells' own method A delays at the slews that the run gives
       each stage
     - 2 % either way of the sum (``[cell_sum]`` of ``config/paths.toml``)
     - 0.14 % below to 1.00 % above, 12 edges of the shifter paths; 1.39 % below to 1.85 % above, 42 edges
       of the logic paths
   * - The direct run's stage delays against its path delay
     - 0.001 % of the path delay
     - every run
   * - d(t) of method C: the grid's inverter runs against the study tables at the mission times
     - 0.02 ps of tau_prop
     - 0.0045 ps at most, 16 corners

The direct run lies within 2 % of the sum of its stages' own delays, on either side. The two do not agree
exactly, because a stage in the path is driven by an edge that differs slightly from the fixed point of its
table at the same slew. The range was set from the figures of a probe on corner builds of lo_0 and hi_0,
which the run of section 5 repeats. The check catches a missing stage: the shifter paths with a pair of
inverters dropped lay 14.4 to 20.0 % below the sum of the whole chain at lo_0 and hi_0 (corner builds of the
adoption, with the whole swing's charge as the load, run with the path code outside ``make paths``). It does
not catch swapped rise and fall tables of sd_inv. With sd_inv's delay and transition tables of rise and fall
swapped, the shifter paths' table sums at lo_0 and hi_0 of the run of section 5, each stage taken at the slew
that the tables hand on, move by 0.52 % at most. The hand sum of the first check and sign-off catch that
fault.

4. Timed-path gate
==================

Method A STA and method B STA must each lie within 10 % of direct SPICE, on each edge separately, for every
shifter path at every mission corner and every logic path at every mission corner of the pairs that
``config/paths.toml`` names for it. The bound is ``[paths] delay_pct`` of the specification's
``config/bounds.toml``. A path whose model misses fails the run. Its cell or corner must then be left out of
the written library and listed by name with its measured error, as for every accuracy check. Every edge
passed in the run of section 5, and the worst edge of each estimate is listed below.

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
     - lo_10y
     - sd_dsls
     - rise
     - 1186.9
     - 1212.1
     - -2.08
   * - Method A STA
     - 336
     - lo_10y
     - nand2_60
     - rise
     - 9378.1
     - 9664.7
     - -2.97
   * - Method B STA
     - 96
     - lo_6mo
     - sd_dsls
     - rise
     - 1013.6
     - 1033.0
     - -1.88
   * - Method B STA
     - 336
     - lo_1y
     - nand2_60
     - rise
     - 8352.3
     - 8605.9
     - -2.95

OpenSTA is faster than the direct run on every edge of the shifter paths and the chains. Method A lies 0.5
to 2.1 % below it on the shifter paths at lo, 0.1 to 1.1 % below at hi and 0.3 to 3.0 % below on the chains.
Method B lies 0.4 to 1.9 % below on the shifter paths at lo, 0.1 to 1.2 % below at hi and 0.3 to 2.9 % below
on the chains. On the fan-out paths each method lies between 0.6 % below and 2.2 % above direct SPICE. The
two methods give the same delays at t = 0, and the normalised delay of each stays within 0.84 % of that of
direct SPICE at the mission corners of the shifter paths and the chains, and within 1.00 % on the fan-out
paths.

The tables take the edge that a stage hands on because tables made with a straight ramp ran fast on every
path, by the figures listed below. Before the edge, the direct runs were driven by an ideal ramp; after it,
by the tables' edge. The right-hand column is from the run of section 5.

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
     - -0.1 to -2.1 %
   * - Shifter paths, 16 corners
     - Method B STA
     - worst -8.62 %, sd_dsls rise at lo_0
     - -0.1 to -1.9 %
   * - Chains, lo
     - Method A STA
     - 32 of 80 edges past the bound, worst -11.54 %, nand_nor_60 fall at lo_10y
     - -0.3 to -3.0 %
   * - Chains, lo
     - Method B STA
     - worst -10.20 %, inv_60 fall at lo_0 (CI cells only)
     - -0.3 to -2.9 %

The ramp figures of the shifter paths are from ``make study`` on a clean clone of commit 4af7c3b. Those of
the chains are from ``sidrift paths --ci`` on a CI build of commit 04184aa (``make sweep libs map fit-ci
derate`` on four cores) with the logic paths of commit 0fd3ca7, whose file then also held a 20-stage path
of alternating sd_nand2 and sd_nor2 (-11.09 % at lo_10y). Sign-off's arcs check, which now takes each
library's edge, met its bound with more room than before: the worst share of the bound went from 0.37 to
0.05 on delays and from 0.48 to 0.32 on slews at grid points, and from 0.60 to 0.57 and 0.73 to 0.54 between
them (``signoff run signoff/sidrift.toml`` on the CI build of 04184aa, against the run of section 5).
Method B's unseen-point gate passed on every part before and after, worst 0.63 of the bound on sd_nor2/lo
power both times. The kit cells keep the straight ramp that the kit's own tables declare.

CI gates method A on the shifter paths at all sixteen corners and on the logic paths at the mission corners
of their pairs. It gates method B on the paths whose cells ``config/fit.toml`` fits in CI (sd_inv, sd_nor2
and sd_lhstd), which are the sd_lhstd paths at both pairs, inv_60, fan_inv_4, fan_inv_8, fan_inv_16,
fan_nor2_4, fan_nor2_8 and fan_nor2_16. It names the other method B paths as not built, and ``make study``
builds and gates them. A planted fault (``tests/faults/path_fresh_library.patch``) times the aged paths with
the pair's fresh library. Run at lo_10y by sign-off's fault check in the clean-clone CI run of commit
61706a0, it missed on all six edges of the three shifter paths, by 24.4 to 27.1 %, and on all eight edges of
the logic paths, by up to 33.9 % (nand_nor_60 rise).

5. Results
==========

The figures of this section and of sections 1, 3 and 4, except those of sections 3 and 4 that name their
own runs, are from ``make study`` on a clean clone of commit 35bb901 with an empty HOME on six cores
(``SIDRIFT_WORKERS=6``, ``taskset -c 2-7``), whose path step (``make paths``) ran the direct runs and the
estimates on the log grid. It ran beside ``.ci/run`` on cores 0 and 1 and took 22 min 20 s.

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
     - 1.3878
     - 1.3787 (-0.66)
     - 1.3847 (-0.22)
     - 1.2467 (-10.17)
     - 1.4369 (+3.54)
   * - lo sd_ndls
     - 1.3821
     - 1.3726 (-0.69)
     - 1.3788 (-0.24)
     - 1.2467 (-9.80)
     - 1.4282 (+3.34)
   * - lo sd_dsls
     - 1.4081
     - 1.3964 (-0.84)
     - 1.4039 (-0.30)
     - 1.2467 (-11.46)
     - 1.4874 (+5.63)
   * - hi sd_lhstd
     - 1.2664
     - 1.2651 (-0.10)
     - 1.2677 (+0.10)
     - 1.2281 (-3.02)
     - 1.6711 (+31.96)
   * - hi sd_ndls
     - 1.2627
     - 1.2614 (-0.10)
     - 1.2641 (+0.12)
     - 1.2281 (-2.74)
     - 1.6595 (+31.43)
   * - hi sd_dsls
     - 1.2684
     - 1.2668 (-0.12)
     - 1.2700 (+0.13)
     - 1.2281 (-3.17)
     - 1.7198 (+35.59)

The flat inverter derate of method C is optimistic on every path that crosses a shifter, by 9.8 to 11.5 %
of normalised delay at lo_10y and by 2.7 to 3.2 % at hi_10y. The per-cell derate SDC is pessimistic on every
path, by 3.3 to 5.6 % at lo_10y and by 31.4 to 35.6 % at hi_10y.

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
     - 3.72 y
     - 3.72 y
     - 0
   * - lo
     - sd_lhstd
     - Method A STA
     - 4.07 y
     - 3.6 y to 4.07 y
     - -0.66 to 0
   * - lo
     - sd_lhstd
     - Method B STA
     - 3.95 y
     - 3.66 y to 4.01 y
     - -0.43 to +0.09
   * - lo
     - sd_lhstd
     - Method C
     - none within 15 y
     - 1.1 y to beyond 15 y
     - -11.37 to 0
   * - lo
     - sd_lhstd
     - Derate SDC
     - 1.57 y
     - 1.57 y to 4.4 y
     - 0 to +4.84
   * - lo
     - sd_ndls
     - Direct SPICE
     - 4.04 y
     - 4.04 y
     - 0
   * - lo
     - sd_ndls
     - Method A STA
     - 4.47 y
     - 3.94 y to 4.47 y
     - -0.69 to 0
   * - lo
     - sd_ndls
     - Method B STA
     - 4.3 y
     - 3.98 y to 4.36 y
     - -0.45 to +0.09
   * - lo
     - sd_ndls
     - Method C
     - none within 15 y
     - 1.25 y to beyond 15 y
     - -11.04 to 0
   * - lo
     - sd_ndls
     - Derate SDC
     - 1.84 y
     - 1.84 y to 5.06 y
     - 0 to +4.81
   * - lo
     - sd_dsls
     - Direct SPICE
     - 2.98 y
     - 2.98 y
     - 0
   * - lo
     - sd_dsls
     - Method A STA
     - 3.3 y
     - 2.84 y to 3.3 y
     - -0.84 to 0
   * - lo
     - sd_dsls
     - Method B STA
     - 3.22 y
     - 2.95 y to 3.27 y
     - -0.53 to +0.08
   * - lo
     - sd_dsls
     - Method C
     - none within 15 y
     - 7.22 mo to beyond 15 y
     - -12.69 to 0
   * - lo
     - sd_dsls
     - Derate SDC
     - 5.2 mo
     - 5.2 mo to 5.15 y
     - 0 to +9.07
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
     - -0.12 to 0
   * - hi
     - sd_lhstd
     - Method B STA
     - none within 15 y
     - beyond 15 y
     - -0.12 to +0.15
   * - hi
     - sd_lhstd
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.61 to +0.07
   * - hi
     - sd_lhstd
     - Derate SDC
     - 1.25 mo
     - 1.25 mo to beyond 10 y
     - 0 to +31.96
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
     - -0.11 to 0
   * - hi
     - sd_ndls
     - Method B STA
     - none within 15 y
     - beyond 15 y
     - -0.12 to +0.17
   * - hi
     - sd_ndls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.34 to +0.18
   * - hi
     - sd_ndls
     - Derate SDC
     - 1.38 mo
     - 1.38 mo to beyond 10 y
     - 0 to +31.43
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
     - none within 15 y
     - 14.8 y to beyond 15 y
     - -0.14 to +0.18
   * - hi
     - sd_dsls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -3.76 to +0.05
   * - hi
     - sd_dsls
     - Derate SDC
     - 4.3 d
     - 4.3 d to beyond 10 y
     - 0 to +37.04

At lo every path crosses the margin within 4.1 y, sd_dsls first at 2.98 y. Method A crosses 0.32 to 0.42 y
later than direct SPICE on each lo path, and method B 0.23 to 0.26 y later. The crossing of direct SPICE
lies inside the range of each, so neither difference is resolved. Method C does not cross within 15 y on any
path, while direct SPICE crosses at lo within 4.1 y. The derate SDC crosses early, at 5.2 mo to 1.84 y at lo
and at 4.3 d to 1.38 mo at hi. At hi neither direct SPICE nor method B reaches the margin within 15 y on any
path, and method A does not reach it within 10 y. The range of method B on the hi sd_dsls path begins at
14.8 y.

No estimate is missing from this run. In CI, method B of the sd_ndls and sd_dsls paths and of the logic paths
that hold sd_nand2 is not built, because ``config/fit.toml`` fits only sd_inv, sd_nor2 and sd_lhstd there,
and the run prints the reason beside each.

6. Files and cost
=================

``make paths`` writes the normalised delay and error of every estimate at every time to
``results/path/PAIR_SHIFTER.csv``, the crossings to ``results/path/crossings.csv``, every gated edge to
``results/path/gate.csv`` and a report to ``path/report.md``. The logic paths go to ``results/path/logic/``
and ``path/logic/report.md`` in the same form, without crossings. ``make paths-ci`` writes the same at the
mission times, without the crossings. In CI (``make paths-ci``) the step runs 48 direct transients of the
shifter paths and 168 of the logic paths, and 96 OpenSTA runs. In the clean-clone CI run of commit 35bb901
on two cores, the 168 direct runs of the logic paths took 3 min 21 s. In the run of section 5 on six cores, the 192
direct and inverter runs of the shifter paths took 17 s, the 168 direct runs of the logic paths 1 min 1 s,
and the 128 OpenSTA runs about 1 s.

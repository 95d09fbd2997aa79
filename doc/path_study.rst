==================
Sidrift path study
==================

1. Path
=======

Each path is an ideal VDDL ramp driving ten sd_inv in the low domain, then one level shifter, whose output
drives a fixed capacitor. There is one path for each of sd_lhstd, sd_ndls and sd_dsls at each supply pair.
The path's values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Value
   * - Input
     - ideal VDDL ramp at the grid's third slew, 0.053 ns from 20 to 80 %
   * - Load
     - four sd_inv input capacitances of the pair's t = 0 library: 7.244 fF at lo, 7.589 fF at hi, the same
       at every time
   * - Nets
     - ideal, so OpenSTA (``set_input_transition``, ``set_load``) and ngspice see the same circuit
   * - Edges
     - rise and fall at the shifter output, kept apart; the path delay is their mean, as the study's tau_prop
   * - Normalised delay
     - path delay over its own value at t = 0

The load is taken at t = 0 and held, because an aged input capacitance would move it by about 0.9 fF at
lo_10y and leave it undefined between corners.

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
edge in a 5 ns window that is doubled when the output has not settled.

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
     - 0.0006 ps at most over 384 edges
   * - Direct SPICE at t = 0 against the sum of the cells' own method A delays at the slews that the run gives
       each stage
     - 0 to 10 % above the sum
     - 4.63 to 8.59 % above, 12 edges
   * - The direct run's stage delays against its path delay
     - 0.01 ps
     - every run
   * - d(t) of method C: the grid's inverter runs against the study tables at the mission times
     - 0.02 ps of tau_prop
     - 0.0050 ps at most, 16 corners

The direct run is expected above the sum, because each stage is driven by the curved edge of the stage
before it, while its tables were taken from a ramp. The check catches a wrong edge or a missing stage in the
testbench. A testbench that dropped a pair of inverters would fall below the sum; that case was reasoned and
not run. One that swapped the rise and fall edges would put the sd_ndls path at lo_0 28.9 % above and
11.1 % below the sums of the other edge, and at hi_0 28.2 % above and 13.9 % below them (``path/report.md``
of the run of section 5).

4. Timed-path gate
==================

Method A STA and method B STA must each lie within 10 % of direct SPICE, on each edge separately, for every
shifter at every mission corner. The bound is ``[paths] delay_pct`` of the specification's
``config/bounds.toml``. A path whose model misses fails the run; its cell or corner must then be left out of
the written library and listed by name with its measured error, as for every accuracy check. The worst edge
of each estimate is listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 10 10 14 14 14

   * - Estimate
     - Edges
     - Corner
     - Shifter
     - Edge
     - STA (ps)
     - SPICE (ps)
     - Error (%)
   * - Method A STA
     - 96
     - lo_1mo
     - sd_dsls
     - rise
     - 886.9
     - 972.2
     - -8.78
   * - Method B STA
     - 96
     - lo_0
     - sd_dsls
     - rise
     - 782.3
     - 856.1
     - -8.62

OpenSTA is faster than the direct run on every path, by 6.5 to 8.8 % at lo and 5.0 to 6.8 % at hi for method
A, at t = 0 as at 10 y. The error is that of the table model itself and not of the ageing: at t = 0 all
methods read the same tables. Method B's path error is smaller at aged corners, down to -3.2 % at hi_10y,
because its normalised delay runs above direct SPICE by up to 3.6 % at the mission corners (the lo sd_dsls
path at 10 y). Design review row 59 gives the cause of the offset and the margin it leaves.

CI gates method A at all sixteen corners and method B on the paths whose cells ``config/fit.toml`` fits in
CI, sd_inv and sd_lhstd, at both pairs (32 edges). In the clean-clone CI run of commit 4af7c3b the worst
method B edge there was sd_lhstd fall at lo_0, 978.2 ps against 1052.8 ps direct (-7.09 %). It names the method B paths of sd_ndls and sd_dsls as not
built; ``make study`` builds and gates them. A planted fault (``tests/faults/path_fresh_library.patch``)
times the aged paths with the pair's fresh library. Run at lo_10y by sign-off's fault check in the
clean-clone CI run of commit 4af7c3b, it missed on all six edges of the three paths, by 31.2 to 35.1 %.

5. Results
==========

The figures of this section and of sections 3 and 4 are from ``make study`` on a clean clone of commit
4af7c3b, whose path step (``make paths``) ran the direct runs and the estimates on the log grid. The table
of the direct runs against the cell sums in ``path/report.md`` was written by ``make paths`` at commit
de9d34a on the same build.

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
     - 1.3897
     - 1.3918 (+0.15)
     - 1.4280 (+2.76)
     - 1.2171 (-12.42)
     - 1.4371 (+3.41)
   * - lo sd_ndls
     - 1.3839
     - 1.3850 (+0.08)
     - 1.4223 (+2.77)
     - 1.2171 (-12.05)
     - 1.4340 (+3.62)
   * - lo sd_dsls
     - 1.4107
     - 1.4143 (+0.26)
     - 1.4612 (+3.58)
     - 1.2171 (-13.72)
     - 1.5015 (+6.44)
   * - hi sd_lhstd
     - 1.2664
     - 1.2627 (-0.29)
     - 1.2927 (+2.08)
     - 1.1794 (-6.87)
     - 1.6781 (+32.51)
   * - hi sd_ndls
     - 1.2627
     - 1.2586 (-0.32)
     - 1.2893 (+2.11)
     - 1.1794 (-6.60)
     - 1.6680 (+32.10)
   * - hi sd_dsls
     - 1.2683
     - 1.2636 (-0.38)
     - 1.3002 (+2.52)
     - 1.1794 (-7.01)
     - 1.7376 (+37.00)

The flat inverter derate of method C is optimistic on every path that crosses a shifter, by 12.1 to 13.7 %
of normalised delay at lo_10y and by 6.6 to 7.0 % at hi_10y. The per-cell derate SDC is pessimistic on every
path, by 3.4 to 6.4 % at lo_10y and by 32.1 to 37.0 % at hi_10y.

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
     - 3.65 y
     - 3.65 y
     - 0
   * - lo
     - sd_lhstd
     - Method A STA
     - 3.6 y
     - 3.5 y to 3.7 y
     - -0.16 to +0.15
   * - lo
     - sd_lhstd
     - Method B STA
     - 2.61 y
     - 2.61 y to 4.17 y
     - 0 to +3.01
   * - lo
     - sd_lhstd
     - Method C
     - none within 15 y
     - 10 mo to beyond 15 y
     - -13.64 to 0
   * - lo
     - sd_lhstd
     - Derate SDC
     - 1.84 y
     - 1.84 y to 4.51 y
     - 0 to +4.36
   * - lo
     - sd_ndls
     - Direct SPICE
     - 3.97 y
     - 3.97 y
     - 0
   * - lo
     - sd_ndls
     - Method A STA
     - 3.98 y
     - 3.82 y to 4.03 y
     - -0.24 to +0.08
   * - lo
     - sd_ndls
     - Method B STA
     - 2.83 y
     - 2.83 y to 4.52 y
     - 0 to +3.03
   * - lo
     - sd_ndls
     - Method C
     - none within 15 y
     - 11.8 mo to beyond 15 y
     - -13.32 to 0
   * - lo
     - sd_ndls
     - Derate SDC
     - 2 y
     - 2 y to 4.84 y
     - 0 to +4.42
   * - lo
     - sd_dsls
     - Direct SPICE
     - 2.91 y
     - 2.91 y
     - 0
   * - lo
     - sd_dsls
     - Method A STA
     - 2.84 y
     - 2.76 y to 2.96 y
     - -0.17 to +0.26
   * - lo
     - sd_dsls
     - Method B STA
     - 1.9 y
     - 1.9 y to 3.5 y
     - 0 to +3.91
   * - lo
     - sd_dsls
     - Method C
     - none within 15 y
     - 4.85 mo to beyond 15 y
     - -14.97 to 0
   * - lo
     - sd_dsls
     - Derate SDC
     - 4 mo
     - 4 mo to 5.4 y
     - 0 to +10.02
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
     - -0.38 to 0
   * - hi
     - sd_lhstd
     - Method B STA
     - 11 y
     - 11 y to beyond 15 y
     - 0 to +2.30
   * - hi
     - sd_lhstd
     - Method C
     - none within 15 y
     - beyond 15 y
     - -7.75 to 0
   * - hi
     - sd_lhstd
     - Derate SDC
     - 1.13 mo
     - 1.13 mo to beyond 10 y
     - 0 to +32.51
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
     - -0.41 to 0
   * - hi
     - sd_ndls
     - Method B STA
     - 11.5 y
     - 11.5 y to beyond 15 y
     - 0 to +2.34
   * - hi
     - sd_ndls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -7.49 to 0
   * - hi
     - sd_ndls
     - Derate SDC
     - 1.24 mo
     - 1.24 mo to beyond 10 y
     - 0 to +32.10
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
     - -0.47 to 0
   * - hi
     - sd_dsls
     - Method B STA
     - 9.97 y
     - 9.97 y to beyond 15 y
     - 0 to +2.79
   * - hi
     - sd_dsls
     - Method C
     - none within 15 y
     - beyond 15 y
     - -7.89 to 0
   * - hi
     - sd_dsls
     - Derate SDC
     - 7.7 d
     - 7.7 d to beyond 10 y
     - 0 to +39.16

At lo every path crosses the margin within 4 y, sd_dsls first at 2.91 y. Method A's crossing agrees with
direct SPICE within its range on every lo path. Method B crosses 1.0 to 1.1 y early, and the crossing of
direct SPICE lies inside its range, so that difference is not resolved. Method C does not cross within 15 y
on any path, while direct SPICE crosses at lo within 4 y. The derate SDC crosses early, at 4 mo to 2 y at lo
and at 7.7 d to 1.24 mo at hi. At hi no direct run reaches the margin within 15 y, and method B crosses at
9.97 to 11.5 y, with ranges that reach beyond 15 y.

No estimate is missing from this run. In CI, method B of the sd_ndls and sd_dsls paths is not built, because
``config/fit.toml`` fits only sd_inv, sd_nor2 and sd_lhstd there; the run prints the reason beside each.

6. Files and cost
=================

``make paths`` writes the normalised delay and error of every estimate at every time to
``results/path/PAIR_SHIFTER.csv``, the crossings to ``results/path/crossings.csv``, every gated edge to
``results/path/gate.csv`` and a report to ``path/report.md``. ``make paths-ci`` writes the same at the mission
times, without the crossings. In CI (``make paths-ci``) the step runs 48 direct transients and 48 OpenSTA
runs. In the run of section 5 on four cores, the 192 direct and inverter runs of ``make paths`` took 51 s
and its 80 OpenSTA runs 2 s.

====================
Ageing study results
====================

The study ages the seven Sidrift cells by NBTI at both supply pairs and compares three ageing methods with
direct transistor-level runs. Method A characterises each aged netlist, method B fits the ageing of every
table entry to the reference shift and the input probabilities, and method C multiplies every fresh table by
the inverter's tau_prop ratio d(t). Methods A and B make every own-cell table with the input edge that sd_inv
hands on, the fixed point of sd_inv at its pair and t = 0, and every Liberty states that edge as
``normalized_driver_waveform``. The study power keeps the study's straight ramp. The figures below are quoted
from ``build/report/report.md`` of the run of section 1, whose figures and tables they repeat, and the report
names the files it was made from.

The model's constants K, n and Ea were fitted to a 32 nm high-k process, so the shifts are a study of the
method and not a prediction for sky130. This release ages the pMOS only, so the nMOS pull-downs of the
shifters do not age.

1. Run
======

Every figure of this document comes from the run listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Item
     - Value
   * - Command
     - ``make study`` on a clean clone with an empty HOME, ``SIDRIFT_WORKERS=6``, ``taskset -c 2-7``, with
       ``.ci/run`` on cores 0 and 1 beside it
   * - Commit
     - 35bb901
   * - Time
     - 22 min 20 s
   * - Sign-off
     - ``SIGNOFF PASS sidrift``, 7 of 7 faults caught. Method B's unseen-point gate passed on all 14 parts.
   * - Conditions
     - tt at 25 C, ageing at T_A 75 C and 50 % duty. Pair lo is VDDL 1.2 V and VDDH 1.6 V, pair hi 1.4 V
       and 1.8 V.

``make test`` builds the same report from the outputs of CI, with method B on the CI cells of
``config/fit.toml`` and the path study at the mission times, and names there the parts that it does not
build. No figure of this document comes from a CI run.

2. Cell ageing
==============

The change of tau_prop at 10 y is listed below, from method A, with each change over the inverter's at the
same corner. tau_prop is the mean of the output rise and fall delays at the grid centre (0.283 ns, 6.34 fF).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Cell
     - lo_10y
     - Over sd_inv's
     - hi_10y
     - Over sd_inv's
   * - sd_inv
     - +24.7 %
     - 1.00
     - +22.8 %
     - 1.00
   * - sd_nand2
     - +21.2 %
     - 0.86
     - +20.3 %
     - 0.89
   * - sd_nor2
     - +38.9 %
     - 1.58
     - +28.9 %
     - 1.27
   * - sd_buf
     - +30.9 %
     - 1.25
     - +26.5 %
     - 1.16
   * - sd_lhstd
     - +23.0 %
     - 0.93
     - +21.2 %
     - 0.93
   * - sd_ndls
     - +21.2 %
     - 0.86
     - +20.0 %
     - 0.88
   * - sd_dsls
     - +26.7 %
     - 1.08
     - +26.4 %
     - 1.16

At the grid centre sd_dsls is the only shifter that ages faster than the inverter, by 1.08 and 1.16 times its
change, and sd_nor2, whose pull-up is two pMOS in series, ages fastest of all cells. The two cross-coupled
shifters age by 0.86 to 0.93 times the inverter's change. Their study power falls with age (sd_lhstd by 7.5 %
and sd_ndls by 17.4 % at lo_10y), while the inverter's rises by 0.04 %.

3. The flat inverter derate
===========================

The error of method C against method A is listed below for each shifter, where a negative error is optimistic.
The path columns give the normalised delay of the path of ten sd_inv and one shifter, driven with the tables'
input edge at 0.053 ns, against direct SPICE, and the last column the most optimistic table entry of the
shifter at any aged corner, taken by its share of the 5 % or 2 ps bound.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 44

   * - Shifter
     - tau_prop, lo_10y
     - tau_prop, hi_10y
     - Path, lo_10y
     - Path, hi_10y
     - Most optimistic entry
   * - sd_lhstd
     - +1.3 %
     - +1.4 %
     - -10.2 %
     - -3.0 %
     - -206.1 ps, cell_fall at 1.5 ns and 0.5 fF, hi_10y (794.0 against 1000.1 ps)
   * - sd_ndls
     - +2.9 %
     - +2.3 %
     - -9.8 %
     - -2.7 %
     - -186.6 ps, cell_fall at 1.5 ns and 0.5 fF, hi_10y (701.7 against 888.3 ps)
   * - sd_dsls
     - -1.6 %
     - -2.8 %
     - -11.5 %
     - -3.2 %
     - -184.1 ps, cell_fall at 1.5 ns and 0.5 fF, hi_1y (-151.8 against 32.2 ps)

The flat derate is optimistic on every shifter path at 10 y, by 9.8 to 11.5 % at lo and 2.7 to 3.2 % at hi,
although at the grid centre it is within 2.9 % of every shifter's tau_prop. The derate d(t) is the
inverter's ratio at the grid centre, while the path's stages switch at a faster input slew and a smaller
load. In direct SPICE the path grows by 38.2 to 40.8 % at lo_10y (``results/path`` of the run), where no
cell's tau_prop at the grid centre grows by more than 31 % except sd_nor2's, which the path does not hold.
On single table entries the derate is optimistic by up to 387 ps (sd_dsls's fall delay at lo_10y, -141.1
against 245.7 ps), at the slowest input slew, where sd_lhstd's fall delay at hi_10y grows by 55 % against
d(t)'s 23 %.

4. Crossings of the 30 % margin
===============================

The first crossing of the study's 30 % margin by the normalised path delay at lo is listed below. At hi no
path crosses within 15 y in direct SPICE. The ranges that each estimate's measured error allows, and the
estimates that are not resolved from each other, are in the report's path table and in "Sidrift path
study", section 5.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Path at lo
     - Direct SPICE
     - Method A STA
     - Method B STA
     - Method C
     - Derate SDC
   * - sd_lhstd
     - 3.72 y
     - 4.07 y
     - 3.95 y
     - none within 15 y
     - 1.57 y
   * - sd_ndls
     - 4.04 y
     - 4.47 y
     - 4.3 y
     - none within 15 y
     - 1.84 y
   * - sd_dsls
     - 2.98 y
     - 3.3 y
     - 3.22 y
     - none within 15 y
     - 5.2 mo

5. Shifter breakdown
====================

Each shifter was simulated at 10 y with one pMOS aged by its own shift and every other device fresh, then
with every pMOS aged, at the grid centre. The fresh and all-device runs equal the corner builds' study
figures to 0.01 ps. The runs of sd_lhstd are listed below. The share is the change over the all-device
change.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Aged device
     - lo: change
     - lo: share
     - hi: change
     - hi: share
   * - XMPI1 (first VDDL inverter)
     - +87.77 ps
     - 74.7 %
     - +49.67 ps
     - 68.8 %
   * - XMPI2 (second VDDL inverter)
     - +43.72 ps
     - 37.2 %
     - +17.23 ps
     - 23.9 %
   * - XMP1 (cross-coupled)
     - +14.86 ps
     - 12.6 %
     - -3.70 ps
     - -5.1 %
   * - XMP2 (cross-coupled)
     - +17.73 ps
     - 15.1 %
     - +10.49 ps
     - 14.5 %
   * - XMPO (VDDH output inverter)
     - +14.16 ps
     - 12.1 %
     - +9.15 ps
     - 12.7 %
   * - Every pMOS
     - +117.48 ps (+23.05 %)
     - 100 %
     - +72.24 ps (+21.16 %)
     - 100 %

The pMOS of the two VDDL input inverters carry most of sd_lhstd's change, and the cross-coupled loads MP1 and
MP2 12.6 and 15.1 % at lo and less at hi. The single-device shares sum to 151.7 % at lo and 114.8 % at hi, so
the devices do not add. sd_ndls follows the same pattern (XMPI1 82.4 % at lo), and its MP2 aged alone makes it
5.27 % faster at lo. In sd_dsls the front pMOS MP1 gives 72.5 % at lo and 76.0 % at hi, and the always-on MPX,
which has the largest shift, 6.2 and 4.9 %. The study puts the ageing of its standard shifter down to the
resolution time of the cross-coupled node. The runs here measure the delay of each aged netlist only, not the
internal nodes, so they do not show why the input inverters dominate in this build.

6. Error of each method
=======================

Each method's error is listed below as a share of its bound, from the report's histograms. Method A is
compared with sign-off's own ngspice runs of the committed aged netlists at 16 corners (its grid and
between-grid points, and the rise plus fall energy of one pin), method B with method A at the aged mission
corners and with held-out samples at unequal input probabilities, and method C with method A on every table
entry of every aged corner. The bound is 5 % or 2 ps for delay and slew, and for power sign-off's factor of
1.35 (method A) or the specification's class bound on the study power (methods B and C). Method C is gated
on none.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 12 12 20 20

   * - Method
     - Class
     - Kind
     - Figures
     - Within bound
     - Median abs(error / bound)
     - Largest error / bound
   * - A
     - logic
     - delay
     - 384
     - 384
     - 0.024
     - -0.474
   * - A
     - logic
     - slew
     - 384
     - 384
     - 0.038
     - -0.437
   * - A
     - logic
     - power
     - 64
     - 64
     - 0.004
     - -0.040
   * - A
     - shifter
     - delay
     - 192
     - 192
     - 0.014
     - -0.568
   * - A
     - shifter
     - slew
     - 192
     - 192
     - 0.036
     - +0.540
   * - A
     - shifter
     - power
     - 48
     - 48
     - 0.006
     - -0.011
   * - B
     - logic
     - delay
     - 28728
     - 28728
     - 0.003
     - -0.235
   * - B
     - logic
     - slew
     - 28728
     - 28728
     - 0.005
     - -0.286
   * - B
     - logic
     - power
     - 144
     - 144
     - 0.007
     - -0.633
   * - B
     - shifter
     - delay
     - 13500
     - 13500
     - 0.004
     - +0.200
   * - B
     - shifter
     - slew
     - 13500
     - 13500
     - 0.009
     - -0.193
   * - B
     - shifter
     - power
     - 90
     - 90
     - 0.026
     - +0.533
   * - C
     - logic
     - delay
     - 10584
     - 1837
     - 2.926
     - -10.701
   * - C
     - logic
     - slew
     - 10584
     - 2144
     - 2.783
     - -7.860
   * - C
     - logic
     - power
     - 56
     - 30
     - 0.247
     - +10.168
   * - C
     - shifter
     - delay
     - 6300
     - 2976
     - 1.088
     - -92.043
   * - C
     - shifter
     - slew
     - 6300
     - 2039
     - 1.647
     - +8.769
   * - C
     - shifter
     - power
     - 42
     - 1
     - 9.533
     - +51.007

7. Against the level-shifter study
==================================

The percentages that "The Impact of BTI Aging on the Reliability of Level Shifters in Nano-scale CMOS
Technology" gives in its abstract and section 4 are listed below beside this build's method A change at
5 y. The study's process is a 32 nm high-k one whose BTI constants the model borrows, and its supplies are
0.8/1.1 V and 0.9/1.2 V, a swing of 0.3 V against 0.40 V here, so the comparison shows the trend and is no
check of agreement.

.. list-table::
   :header-rows: 1
   :widths: 14 12 44 15 15

   * - Cell
     - Figure
     - Study at 5 y
     - lo_5y
     - hi_5y
   * - sd_inv
     - tau_prop
     - slightly lower than 16 %, inverter chain at 1.2 V (section 4.2)
     - +21.0 %
     - +19.9 %
   * - sd_lhstd
     - tau_prop
     - around 200 %, 0.8/1.1 V (section 4.2)
     - +19.3 %
     - +18.3 %
   * - sd_ndls
     - tau_prop
     - 200 % or higher at 0.8/1.1 V, around 110 % at 0.9/1.2 V (section 4.2)
     - +17.5 %
     - +17.2 %
   * - sd_dsls
     - tau_prop
     - 40 % (section 4.2)
     - +23.3 %
     - +22.9 %
   * - sd_lhstd
     - power
     - reaches 180 % (abstract and section 5)
     - -6.9 %
     - -6.1 %
   * - sd_ndls
     - power
     - exceeds 163 % (abstract)
     - -15.7 %
     - -10.4 %
   * - sd_dsls
     - power
     - falls over time (section 4.3)
     - -2.9 %
     - -6.7 %

The inverter's change is above the study's but of the same order, while the cross-coupled shifters age about
as the inverter does here and not ten times faster, and their study power falls where the study's rises.
sd_dsls is the fastest-ageing shifter here, where the study finds it the most robust.

8. What was not run
===================

The study ages the pMOS only. PBTI on the nMOS, the process-variation corners and the sg13g2 cells stand in
``signoff/pending`` as parts of the plan not built yet. The breakdown was run at 10 y and the grid centre
only, and for tau_prop, not for the study power. The study's own figures are compared through the
percentages its text gives, not its plotted curves. Method A's errors are those of the points that sign-off
chose to simulate, not of every table entry.

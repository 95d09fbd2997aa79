=============================================
Sidrift method C and the per-cell derate SDC
=============================================

1. Method C
===========

Method C is the flat ageing derate of today's sign-off. Its derate d(t) is sd_inv's tau_prop at age t over
its tau_prop at t = 0, at the same supply pair, both from the study tables of method A
(``results/study/CORNER.csv``). Every cell's fresh cell_rise, cell_fall, rise_transition and fall_transition
table is multiplied by d(t). The study power of every cell is multiplied by the inverter's own study power
ratio p(t), because a flat derate taken from the inverter scales each figure by the inverter's change of
that figure. At t = 0 both ratios are exactly 1, and ``sidrift derate`` stops if either is not.

Method C is compared with method A at every aged corner, on every entry of every table and on the study
power, as method C less method A. The worst entry of a cell or class is the one with the largest share of
the unseen-point bound of ``config/bounds.toml`` (5 % or 2 ps, the power bound of the class), the largest
entry the one with the largest error, and the median is of the signed error in percent. Method C gates
nothing.

The ratios below were taken in the run of ``make derate`` at commit 7277c2f on the libraries and study
tables of ``make sweep libs`` at commit 6ec9183, which is the run of every figure in this document. p(t)
stays within 0.3 % of 1 at every corner, because the inverter's study power hardly moves with ageing.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Time
     - d(t), lo
     - p(t), lo
     - d(t), hi
     - p(t), hi
   * - 1 h
     - 1.0230
     - 1.0004
     - 1.0262
     - 1.0002
   * - 1 mo
     - 1.0766
     - 1.0008
     - 1.0787
     - 1.0011
   * - 6 mo
     - 1.1098
     - 1.0009
     - 1.1062
     - 1.0016
   * - 1 y
     - 1.1272
     - 1.0009
     - 1.1192
     - 1.0019
   * - 2 y
     - 1.1482
     - 1.0008
     - 1.1338
     - 1.0021
   * - 5 y
     - 1.1831
     - 1.0006
     - 1.1574
     - 1.0025
   * - 10 y
     - 1.2172
     - 1.0004
     - 1.1794
     - 1.0027

2. Error against method A
=========================

The table below gives method C's delay error at 10 y for every cell and class, from
``build/derate/method_c_summary.csv``. The largest error is given in ps, in percent of method A and as method
C's value against method A's. The worst share is the entry with the largest share of the 5 % or 2 ps bound,
which is often the same entry.

.. list-table::
   :header-rows: 1
   :widths: 10 8 9 25 24 24

   * - Cell or class
     - Corner
     - Median (%)
     - Largest error (ps)
     - Where
     - Worst share of the bound
   * - sd_inv
     - lo_10y
     - +5.12
     - -690.1 (-37.6 %), 1145.8 against 1835.9
     - sd_inv A cell_rise, 10 ps, 80 fF
     - 7.52, the same entry
   * - sd_nand2
     - lo_10y
     - +4.97
     - -448.6 (-37.5 %), 747.7 against 1196.3
     - sd_nand2 B cell_rise, 10 ps, 50 fF
     - 7.50, the same entry
   * - sd_nor2
     - lo_10y
     - +2.78
     - -907.0 (-28.8 %), 2245.5 against 3152.4
     - sd_nor2 A cell_rise, 1.5 ns, 36 fF
     - 8.79, sd_nor2 A cell_fall, 10 ps, 0.5 fF, +17.9 ps
   * - sd_buf
     - lo_10y
     - -7.62
     - -677.8 (-35.6 %), 1223.8 against 1901.6
     - sd_buf A cell_rise, 10 ps, 80 fF
     - 7.13, the same entry
   * - sd_lhstd
     - lo_10y
     - -1.17
     - +132.7 (+12.5 %), 1196.0 against 1063.3
     - sd_lhstd A cell_rise, 1.5 ns, 1.17 fF
     - 2.50, the same entry
   * - sd_ndls
     - lo_10y
     - +0.45
     - +156.4 (+16.9 %), 1083.0 against 926.6
     - sd_ndls A cell_fall, 0.45 ns, 80 fF
     - 4.29, sd_ndls A cell_fall, 10 ps, 80 fF, +140.6 ps
   * - sd_dsls
     - lo_10y
     - -1.25
     - -398.9 (-163.1 %), -154.3 against 244.6
     - sd_dsls A cell_fall, 1.5 ns, 0.5 fF
     - 32.62, the same entry
   * - logic
     - lo_10y
     - -7.62
     - -907.0 (-28.8 %), 2245.5 against 3152.4
     - sd_nor2 A cell_rise, 1.5 ns, 36 fF
     - 8.79, sd_nor2 A cell_fall, 10 ps, 0.5 fF, +17.9 ps
   * - shifters
     - lo_10y
     - -0.67
     - -398.9 (-163.1 %), -154.3 against 244.6
     - sd_dsls A cell_fall, 1.5 ns, 0.5 fF
     - 32.62, the same entry
   * - sd_inv
     - hi_10y
     - +2.63
     - -298.8 (-55.9 %), 235.6 against 534.3
     - sd_inv A cell_rise, 1.5 ns, 0.5 fF
     - 11.18, the same entry
   * - sd_nand2
     - hi_10y
     - +2.38
     - -295.7 (-50.5 %), 289.7 against 585.4
     - sd_nand2 A cell_rise, 1.5 ns, 0.5 fF
     - 10.10, the same entry
   * - sd_nor2
     - hi_10y
     - +1.20
     - -422.3 (-21.5 %), 1543.8 against 1966.1
     - sd_nor2 A cell_rise, 1.5 ns, 36 fF
     - 8.87, sd_nor2 B cell_rise, 1.5 ns, 0.5 fF, -252.8 ps
   * - sd_buf
     - hi_10y
     - -6.85
     - -291.4 (-27.4 %), 772.4 against 1063.8
     - sd_buf A cell_rise, 10 ps, 80 fF
     - 7.12, sd_buf A cell_fall, 1.5 ns, 0.5 fF, -262.1 ps
   * - sd_lhstd
     - hi_10y
     - -2.15
     - -222.9 (-22.3 %), 778.7 against 1001.6
     - sd_lhstd A cell_fall, 1.5 ns, 0.5 fF
     - 4.45, the same entry
   * - sd_ndls
     - hi_10y
     - -1.20
     - -205.6 (-22.3 %), 718.3 against 923.9
     - sd_ndls A cell_fall, 1.5 ns, 6.34 fF
     - 4.53, sd_ndls A cell_fall, 1.5 ns, 0.5 fF, -202.2 ps
   * - sd_dsls
     - hi_10y
     - -1.04
     - -290.4 (-219.2 %), -157.9 against 132.5
     - sd_dsls A cell_fall, 1.5 ns, 1.17 fF
     - 48.62, sd_dsls A cell_fall, 1.5 ns, 0.5 fF, -289.8 ps
   * - logic
     - hi_10y
     - -6.85
     - -422.3 (-21.5 %), 1543.8 against 1966.1
     - sd_nor2 A cell_rise, 1.5 ns, 36 fF
     - 11.18, sd_inv A cell_rise, 1.5 ns, 0.5 fF, -298.8 ps
   * - shifters
     - hi_10y
     - -1.54
     - -290.4 (-219.2 %), -157.9 against 132.5
     - sd_dsls A cell_fall, 1.5 ns, 1.17 fF
     - 48.62, sd_dsls A cell_fall, 1.5 ns, 0.5 fF, -289.8 ps

d(t) is the mean of two unlike changes. Only the pMOS age in this release, so an inverter's output rise slows
by up to 95 % at lo_10y (941 to 1836 ps at 10 ps and 80 fF) while its output fall barely moves. Method C is
therefore optimistic on the rising outputs of the logic cells, by up to 41 % at lo_10y (sd_nor2 B cell_rise
at 10 ps and 36 fF) and 56 % at hi_10y, and pessimistic by 17 to 44 % on the falling outputs of sd_inv,
sd_nand2 and sd_nor2. The shifter class median is -0.67 % at lo_10y and -1.54 % at hi_10y, and each shifter's
median lies within 2.2 % of method A, because with NBTI alone they slow about as much as the inverter. Their
largest errors are 133 to 399 ps. They are optimistic for every shifter at hi_10y and for sd_dsls at lo_10y,
and pessimistic for sd_lhstd and sd_ndls at lo_10y. The largest at both corners is an sd_dsls cell_fall entry at 1.5 ns and the smallest
loads, whose fresh delay is negative (-126.8 ps at lo_0 and 0.5 fF), so no ratio can cover it.

Since p(t) is close to 1, method C's study power error is about the cell's own power change with its sign
reversed. At lo_10y it is +7.14 uW for sd_ndls (40.94 against 33.80 uW), +2.15 uW for sd_lhstd and +0.22 uW
for sd_dsls, and +0.14 uW at most for a logic cell (sd_nor2).

3. Per-cell derate SDC
======================

``sidrift derate`` writes two SDC files per corner for OpenSTA to apply to the pair's fresh library
(``sidrift_lo_0`` or ``sidrift_hi_0``). ``build/sdc/sidrift_CORNER.sdc`` holds the per-cell derates, and
``build/sdc/sidrift_CORNER_flat.sdc`` holds method C's d(t) as one late and one early cell delay derate on
every cell. There is one file per corner because a later ``set_timing_derate`` on the same cell replaces an
earlier one.

The per-cell file holds a ``-late -cell_delay`` and an ``-early -cell_delay`` derate for every cell and
input edge, by the rule below.

1. OpenSTA 3.1.0 applies a ``-rise`` or ``-fall`` cell delay derate by the arc's input edge. Each cell_rise
   and cell_fall table is mapped to that edge through its timing sense, so an inverter's cell_rise sets the
   ``-fall`` derate. A non-unate arc's tables would set both.
2. An entry sets a ratio only when its fresh value exceeds the larger of 2 ps and 5 % of its own table's
   largest entry.
3. The late derate is the largest aged-to-fresh ratio over those entries, rounded up to four decimals. The
   early derate is the least one, limited to 0..1 and rounded down, because ageing makes some arcs faster
   and hold checks use early delays.
4. Where the late derate is not safe on every entry of the tables, or is more than 2 times method A on an
   entry that sets a ratio, the derate is taken over the largest range of input slews from the first grid
   slew up to a limit in which it is both. The limit is written in the SDC as a comment, because OpenSTA
   refuses ``set_max_transition`` on a pin, a library pin, an instance and a library cell (Error 100,
   unsupported object type). ``sta/derate_paths.tcl`` checks the input slew of that edge on every instance
   of the cell against it. Where no range qualifies, the ratio over the whole table is written and the
   derate stands in ``signoff/pending`` as unsafe. No derate of this run needed that.
5. Ratios closer than 1e-9 are taken as equal, because a ratio read back from a six-digit table can sit a
   unit in the last place above the four-decimal value it equals.

The shortfall of a derate is the largest amount by which an aged entry exceeds the late derate times the
fresh one, over every entry. Its pessimism is the largest amount by which the late derate exceeds an aged
entry that sets a ratio, within the limit. Both are written to ``build/derate/derates.csv`` for every
corner, cell and input edge. The table below gives the derates of the 10 y corners.

.. list-table::
   :header-rows: 1
   :widths: 12 11 11 11 11 11 11 11 11

   * - Cell
     - lo late rise
     - lo late fall
     - lo early rise
     - lo early fall
     - hi late rise
     - hi late fall
     - hi early rise
     - hi early fall
   * - sd_inv
     - 1.0066
     - 1.9503
     - 0.9807
     - 1.0000
     - 1.0071
     - 2.6752
     - 0.9770
     - 1.0000
   * - sd_nand2
     - 1.0057
     - 1.9476
     - 0.9644
     - 1.0000
     - 1.0055
     - 2.3831
     - 0.9716
     - 1.0000
   * - sd_nor2
     - 1.0063
     - 2.0580
     - 0.8889
     - 1.0000
     - 1.0055
     - 2.1189
     - 0.9039
     - 1.0000
   * - sd_buf
     - 1.8913
     - 1.5340
     - 1.0000
     - 1.0000
     - 1.6243
     - 1.8314
     - 1.0000
     - 1.0000
   * - sd_lhstd
     - 1.3856
     - 1.3872
     - 1.0000
     - 1.0000
     - 1.3286
     - 1.5169
     - 1.0000
     - 1.0000
   * - sd_ndls
     - 1.3384
     - 1.4356
     - 1.0000
     - 1.0000
     - 1.2919
     - 1.5250
     - 1.0000
     - 1.0000
   * - sd_dsls
     - 1.4391
     - 1.9531
     - 1.0000
     - 1.0000
     - 1.3533
     - 1.5019
     - 0.8814
     - 1.0000

Only the sd_dsls fall derate needs a slew limit, at every aged corner: from 0.651 ns at lo_1h and 0.45 ns at
hi_1h down to 0.283 ns at lo_10y and 0.123 ns at hi_10y. Over its whole table the late ratio at lo_10y would be 6.94, set by an entry that goes from 45.2 to
313.9 ps at 1.0 ns and 6.34 fF, and it would still fall 1.12 ns short on the negative entry. Within the limit
the derate is 1.9531, and the largest shortfall outside it is 492.3 ps at 1.5 ns and 0.5 fF (336.5 ps at
hi_10y). Every other late derate covers every entry of its tables at every corner. The early derates exceed
an aged entry by 2.1 ps at most (sd_nor2 at lo_10y, A cell_fall at 10 ps and 0.5 fF), on entries below the
floor.

The late fall derates above 2.0 (sd_inv from hi_1y, sd_nand2 from hi_2y, sd_nor2 at lo_10y and hi_10y, and
sd_dsls at lo_6mo and hi_5y) make OpenSTA 3.1.0 warn on reading the file (warning 469, derating factor
greater than 2.0). The derate is the rule's ratio and is written as it is, because a cap at 2.0 would be
optimistic, so each such file stands in ``signoff/pending``.

4. Paths of the test ALU
========================

``sidrift derate`` times the 74181-style test ALU with OpenSTA, as Yosys mapped it onto the pair's fresh
library (``build/map/sidrift_lo_0`` and ``sidrift_hi_0``), with the fresh library alone, with the aged
library, and with the fresh library and each SDC. Every input has the grid's third slew (0.053 ns) and every
output a load of four sd_inv inputs of the fresh library. For every output edge of every input and output
that a path joins, the longest and the shortest path are timed, 186 of each. A late miss is a path whose longest arrival with the
fresh library and the per-cell SDC is shorter than with the aged library, and an early miss one whose
shortest arrival is longer. The aged path of each miss is timed again with the SDC through its own pins,
and the miss is put down to the cell whose stages fall shortest there.

The table below gives the late misses of both SDC files and the worst gap (SDC less aged), from
``build/derate/paths.csv``. The per-cell SDC gives no early miss at any corner. The flat SDC gives 7 to 39
early misses at every corner, of up to 64.7 ps (lo_10y).

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Corner
     - Per-cell SDC, misses
     - Per-cell SDC, worst (ps)
     - Flat SDC, misses
     - Flat SDC, worst (ps)
   * - lo_1h
     - 57 of 186
     - -18.7
     - 184 of 186
     - -84.5
   * - lo_1y
     - 131 of 186
     - -141.2
     - 185 of 186
     - -536.0
   * - lo_10y
     - 139 of 186
     - -244.7
     - 185 of 186
     - -991.3
   * - hi_1h
     - 0 of 186
     - none
     - 163 of 186
     - -24.7
   * - hi_1y
     - 0 of 186
     - none
     - 178 of 186
     - -181.9
   * - hi_10y
     - 0 of 186
     - none
     - 182 of 186
     - -347.9

The per-cell SDC misses at every lo corner and at no hi corner. A derate scales a cell's delay and leaves its
output slew fresh, so a derated stage hands the next stage a faster edge than the aged one. The stages whose
input rises have a derate of about 1.006, which covers their own tables, but in the aged ALU their input is a
rising edge slowed by the aged pMOS of the stage before. At lo_10y the worst path, B[0] to F[3] falling, is
3230.3 ps with the SDC against 3475.0 ps aged, and its sd_nor2 stages fall 150.2 ps short. At the hi pair the
larger overdrive keeps the aged slews close enough for the late derates of the falling inputs to cover the
difference, with 47.5 ps to 538.1 ps of margin at hi_10y. Each miss stands in ``signoff/pending`` by cell and
corner with its worst path, and does not fail CI.

Yosys maps the ALU onto sd_inv, sd_nand2 and sd_nor2 only, because the shifters are ``dont_use`` and ABC
needs no buffer here. The path comparison therefore exercises neither the sd_buf nor the shifter derates, and
the input slew check of section 3 finds no instance to check. ``tests/test_derate_sta.py`` exercises both on
an inverter and a buffer.

5. Checks
=========

``sidrift derate`` fails when a library, study table, mapped netlist or OpenSTA log is missing or cannot be
read, when any line of the log is not understood, when OpenSTA reports a warning or error outside the reading
of an SDC, and when the findings of the run and the ``derate-sdc`` rows of ``signoff/pending`` disagree in
either direction or in their figures. A derate that no slew range makes safe is a finding of its own. The
tests are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 64

   * - Test
     - Covers
   * - ``tests/test_derate_sta.py``
     - OpenSTA applies the written SDC of two corners (lo_5y, lo_10y) to sd_inv and sd_buf, late and early,
       rise and fall, against delays worked from the tables; the derates against the hand values; the
       through-pin timing and the input slew check
   * - ``tests/test_derate.py``
     - d(t) and p(t) from typed study figures; one method C entry and power; the worst and median in both
       orders; the input edge of each timing sense; entries just under and just over the 2 ps and the 5 %
       floor; the pessimism limit just inside and just past; a table with a negative entry; rounding; exact
       t = 0; a garbled study table, library or log; path misses of -1e-6 ns and 0; a derate with no safe
       range; the list check on keys and figures
   * - ``[[fault]]`` ``derate_output_edge``
     - a planted SDC that maps an inverting arc by its output edge must fail ``make derate-test``

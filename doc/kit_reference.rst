============================================
Characteriser against the kit's own tables
============================================

1. Method
=========

Method A is held to an independent reference by characterising four cells of the kit's hd library and
comparing the result with the kit's shipped timing tables. The cells are sky130_fd_sc_hd__inv_1, nand2_1,
nor2_1 and lpflow_lsbuf_lh_isowell_4, at the three kit corners tt_025C_1v80, ss_100C_1v60 and
ff_n40C_1v95. Each is characterised on the netlist that ``signoff extract signoff/kit.toml`` writes from the
kit's layout, with its wiring capacitance, because that is the netlist sign-off simulates. The
specification's bound is a median error of at most 10 % against the kit's tables of each corner, and
sign-off computes that median.

The characteriser runs on the kit cells as they are. The port roles, the cell functions and the grid are in
``config/kit.toml``, and the kit's Liberty header of each corner gives the trip points, the slew derate and
the rails (``voltage_map``). The shifter is therefore biased as the kit's own tables were made, with LOWLVPWR
at the corner's supply. The grid is the kit's own index, which differs per corner and, for the loads, per
cell. Slews were added for the logic cells, and one load for inv_1 at tt_025C_1v80, where the kit's index
was too coarse for the interpolation bound between points (``make kit-refine``).

The kit's schematic of the shifter leaves the sources of its output stage and input inverter on the net
a_424_82#, which reaches no port, while the layout joins that net to VGND through the rail of the row above.
Sign-off's extraction refuses the mismatch, so ``sidrift kit schematics`` writes the schematic with that net
joined to VGND, and ``signoff/kit.toml`` names it.

2. Results
==========

The figures below come from ``make kit-all`` at commit 6586dba, which builds every part, followed by
``signoff run signoff/kit.toml`` with the ff corner's library named. The two tables of this section are
written by ``make kit-report``, which reads sign-off's output of that run in ``build/signoff/kit`` and
writes ``build/report/kit_reference.rst``. Sign-off's median of each corner is given first. Its arcs check
passed all 219 items of that run, at every corner.

============  ==========  ======
Corner        Median (%)  Result
============  ==========  ======
tt_025C_1v80  8.22        pass
ss_100C_1v60  14.56       fail
ff_n40C_1v95  20.56       fail
============  ==========  ======

The second table gives each cell's median of the absolute error and, for each table, the median and the
signed worst error. They are computed from sign-off's entries in ``models/reference.CORNER.csv`` (own minus
kit, over kit). Sign-off compares at the points of the written tables, so an added grid point is compared
with the kit's table interpolated there. Worst errors above 100 % are entries of a few picoseconds at the
slowest input slews, where the output switches before the input reaches its midpoint.

============  =========================  ==========  =============  ==============  ===================  ===================
Corner        Cell                       Median (%)  cell_rise (%)  cell_fall (%)   rise_transition (%)  fall_transition (%)
============  =========================  ==========  =============  ==============  ===================  ===================
tt_025C_1v80  inv_1                      10.0        26.4 / +60.1   4.6 / -170.5    13.7 / +40.6         4.0 / +13.7
tt_025C_1v80  lpflow_lsbuf_lh_isowell_4  3.9         2.7 / -16.3    7.3 / +27.7     3.5 / -5.7           4.0 / +13.5
tt_025C_1v80  nand2_1                    9.1         17.6 / +32.8   4.8 / -43.5     18.0 / +36.4         6.6 / +23.3
tt_025C_1v80  nor2_1                     9.7         20.9 / +29.5   1.5 / -281.8    23.4 / +31.4         1.6 / +13.4
ss_100C_1v60  inv_1                      18.7        19.0 / +179.9  21.1 / -101.5   15.1 / +20.7         14.7 / -23.2
ss_100C_1v60  lpflow_lsbuf_lh_isowell_4  16.0        17.0 / -33.0   12.4 / +31.1    17.5 / -19.5         15.2 / -18.6
ss_100C_1v60  nand2_1                    10.4        4.5 / +76.4    22.4 / -81.8    3.4 / +15.3          16.7 / -23.2
ss_100C_1v60  nor2_1                     7.9         7.5 / +64.4    18.9 / -97.0    6.5 / +11.6          6.8 / -21.2
ff_n40C_1v95  inv_1                      23.4        28.4 / +55.5   9.2 / +1395.0   32.4 / +66.0         1.7 / +20.5
ff_n40C_1v95  lpflow_lsbuf_lh_isowell_4  13.3        8.4 / +15.7    22.8 / +32.2    13.5 / +16.5         9.7 / +25.5
ff_n40C_1v95  nand2_1                    20.4        22.2 / +44.2   19.8 / +1075.1  30.9 / +63.0         10.5 / +38.0
ff_n40C_1v95  nor2_1                     23.8        27.7 / +45.1   18.3 / +4272.6  39.8 / +53.4         2.0 / +17.6
============  =========================  ==========  =============  ==============  ===================  ===================

3. Parts left out
=================

A corner whose median misses 10 % loses its furthest cells, one at a time in the order of the table above,
until sign-off's median passes, and a corner that cannot pass with any cell is left out whole. The parts left
out stand on ``signoff/pending``. The typical corner has the process and temperature of every own-cell
corner, so its library must hold inv_1, nand2_1 and nor2_1 and pass, and ``make kit-signoff`` fails
otherwise. The table below lists the parts left out.

==============  =================================  ==========================================
Corner          Left out                           Measured median
==============  =================================  ==========================================
ss_100C_1v60    inv_1, lpflow_lsbuf_lh_isowell_4   18.7 % and 16.0 %, corner 14.56 % with them
ff_n40C_1v95    the whole corner                   20.56 %, every cell 13.3 % to 23.8 %
==============  =================================  ==========================================

With these parts left out, sign-off's median is 8.22 % at tt_025C_1v80 (four cells) and 8.64 % at
ss_100C_1v60 (nand2_1 and nor2_1), and both pass (``make kit`` and ``make kit-signoff`` on commit 6586dba
with the list above, which this step commits).

4. Rise transitions above the kit's
===================================

At tt_025C_1v80 the logic cells' rise transitions and rise delays stay 14 to 26 % above the kit's (medians
of the table above) at every input slew, while the fall side agrees within a few percent. A second simulation of one point,
``python -m sidrift kit probe tt_025C_1v80 sky130_fd_sc_hd__inv_1 0.0531329 0.181284`` on the extracted
netlist of this step, gave the values below. The kit's entry is the one of sign-off's table in the run of
section 2, where the extracted inverter's own entry equals the first probe.

================================  =========  ===============  =========  ===============
Netlist and models                cell_rise  rise_transition  cell_fall  fall_transition
================================  =========  ===============  =========  ===============
kit's table                       1062.0     1475.3           633.0      807.7
as extracted, libs.tech/combined  1377.8     1916.3           611.2      771.7
pull-up as pfet_01v8              1032.5     1492.0           611.4      771.6
models of libs.tech/ngspice       1237.3     1691.2           541.3      673.5
both changes                      947.1      1355.4           541.2      673.4
================================  =========  ===============  =========  ===============

Values are in ps. The kit's rise side is matched within 3 % when the pull-up is simulated as the standard
threshold sky130_fd_pr__pfet_01v8 in place of the pfet_01v8_hvt that the layout and schematic hold, so the
kit's tables behave as if the pull-up had the standard threshold. The kit's other model library closes
only half of the difference. The netlists are not changed to match, because the layout holds the hvt device.

At ss_100C_1v60 and ff_n40C_1v95 the same probe, run at the points given below, explains neither corner.
At ss (79.4 ps, 409.7 fF) the
extracted inverter's rise transition is 19.5 % above the kit's and its fall transition 22.6 % below, the
pfet_01v8 pull-up turns the first into 13.3 % below, and the ngspice models give +27.6 % and -16.5 %. At ff
(53.1 ps, 237.1 fF) the rise transition is 53.9 % above the kit's, 20.5 % with the pfet_01v8 pull-up and
11.1 % with the ngspice models, while the fall transition agrees within 1 %. Both changes together bring
the rise transition within 9 % of the kit's at every corner (-8.1 % at tt, -4.2 % at ss, -8.5 % at ff), but
the ngspice models put the fall transition 14 to 17 % below the kit's at all three, so no single change
explains the three corners. The cause at ss and ff was not found.

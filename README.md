# Sidrift

Sidrift characterises the bias temperature instability (BTI) ageing of a small sky130 cell set and writes aged
Liberty that OpenSTA and Yosys read. Every transistor is aged by its own threshold shift, applied as a DC
source in series with its gate, and the aged cell is simulated in ngspice at every corner of supply pair and
mission time. One Liberty file is written per corner.

## 1. Set-up and commands

The project needs Python 3.11 (as `python3`), git, ngspice, Yosys, OpenSTA (`sta`), Icarus Verilog and the
sky130A kit under `$PDK_ROOT`. Sign-off uses `signoff`, the machine's sign-off command, which the project
needs on PATH. Only a last line of `SIGNOFF PASS` from `signoff run signoff/sidrift.toml` is signed off;
`SIGNOFF OPEN` means that every failure stands on `signoff/pending`. `signoff run signoff/kit.toml` ends in
`SIGNOFF OPEN` while kit cells or corners stand left out. Method B's libraries have configurations of their
own, `signoff/sidrift_fit.toml` for the CI cells and `signoff/sidrift_fit_all.toml` for every cell, and the
same rule holds for them.

The two commands below do all the work on a fresh clone. Each first makes the Python environment `.venv`
from the dependencies of `pyproject.toml`, or reuses it while `pyproject.toml` is unchanged. The package
itself runs from `src/`.

| Command      | Does                                                                                   |
|--------------|----------------------------------------------------------------------------------------|
| `make study` | device sweep, aged netlists, Liberty and study figures of every corner of `config/mission.toml`, method B on every cell with its library of every mission corner, the interpolation error of both methods' libraries at every grid midpoint, the kit-cell libraries of `config/kit.toml`, Liberty read-back, Yosys mapping, OpenSTA checks, method C and the derate SDC of every corner, the path study on its log time grid with the timed-path gate, the shifter breakdown, `signoff run` of `signoff/sidrift.toml`, and the study report with its figures |
| `make test`  | unit tests, then `make study` afresh with method B on the CI cells of `config/fit.toml` only, the midpoints at four corners and the path study at the mission times, `signoff run` of `signoff/sidrift.toml`, `signoff/sidrift_fit.toml` and `signoff/kit.toml`, the study report from those outputs, and the pending list |

`make study` took 7 min 53 s on eight cores, on a fresh worktree of commit 4322027 with the environment
already made. Making `.venv` adds about a minute. Its method B step simulates 400 whole-grid runs of the
seven cells at both pairs. `.ci/run` took 59 min 31 s on two cores (`taskset -c 2,3`, empty HOME) in a clean
clone of commit 4af7c3b, which adds the path study, and 53 min 26 s in a clean clone of the commit before it,
0692e8a (`taskset -c 0,1`), each with other work on the rest of the machine. CI has trained method B on
sd_inv, sd_nor2 and sd_lhstd since, 172 whole-grid runs against 232.

A clean-clone `make study` of commit 0153bbf on six cores (`SIDRIFT_WORKERS=6`, `.ci/run` on two other cores
beside it) took 28 min 52 s, of which the shifter breakdown took 9 s, sign-off 2 min 19 s and the report
28 s.
A clean-clone `make study` with an empty HOME on six cores (`SIDRIFT_WORKERS=6`, `taskset -c 2-7`) took
24 min 29 s on commit de95dcd, which adds the settled windows, with `.ci/run` on cores 0 and 1 beside it,
against 28 min 58 s on commit b94065e before them, with unit-test runs on cores 0 and 1 for part of that run.
`.ci/run` on a clean clone under `taskset -c 0,1` with an empty HOME took 39 min 31 s on commit 23022b7 with
the rest of the machine idle, 43 min 19 s on commit de95dcd beside that `make study`, and 50 min 18 s on
commit b94065e.

Method B's training draw holds the probability box's grid since commit 76ecf1a, so `make study` simulates
446 whole-grid runs for method B and CI 198. On commit 2605dc2, `.ci/run` in a clean clone with an empty HOME
took 29 min 17 s under `taskset -c 2,3`, beside the same run of commit 3495feb under `taskset -c 0,1`, which
took 26 min 40 s, and beside a clean-clone `make study` of 2605dc2 on the other four cores
(`SIDRIFT_WORKERS=4`), which took 22 min 45 s.

Every own-cell table takes the input edge of section 3 since commit 43805c3, and the timed-path gate times
the logic paths of `config/paths.toml`. A clean-clone `make study` of commit d98b84d with an empty HOME on
four cores (`SIDRIFT_WORKERS=4`, `taskset -c 4-7`) took 28 min 12 s up to `make derate`, where it stopped
because the new tables changed the derate rows of `signoff/pending`, and 8 min 41 s from `make derate` on
with the rows of commit 61706a0. Its 112 method A cell jobs took 4 min 27 s, against 4 min 13 s with ramp
tables on the same cores in a CI build of commit 04184aa, and its 446 method B runs 20 min 51 s. `.ci/run`
on a clean clone with an empty HOME took 44 min 3 s on commit ba0c7a1 under `taskset -c 0,1` with the rest
of the machine idle, of which the logic paths' 32 direct runs took 4 min 53 s and method B's 198 runs
16 min 0 s. `make edge` took 1 min 27 s on six cores.

A clean-clone `make study` of commit 433f04c, which judges every grid midpoint of both methods (`make
refine`) and gives sd_dsls two more loads, took 37 min 38 s with an empty HOME on six cores
(`SIDRIFT_WORKERS=6`, `taskset -c 2-7`), of which `make refine`'s 344 runs took 8 min 11 s. `.ci/run` of the
same commit on a clean clone with an empty HOME under `taskset -c 0,1`, beside that `make study` for its
first 38 minutes, took 54 min 43 s, of which `make refine-ci`'s 89 runs took 4 min 39 s. On commit 4072c95,
which changes only line breaks and a docstring, it took 51 min 20 s with the rest of the machine idle, of
which the 112 method A cell jobs took 9 min 47 s (7 min 42 s on commit d653f04 before the two loads),
method B's 198 runs 17 min 29 s and `make refine-ci` 5 min 6 s.

A clean-clone `make study` of commit 35bb901, whose timed-path gate holds the fan-out paths and whose
method B fits the input pins' capacitance, took 22 min 20 s with an empty HOME on six cores
(`SIDRIFT_WORKERS=6`, `taskset -c 2-7`), with `.ci/run` on cores 0 and 1 beside it. Its 112 method A cell
jobs took 2 min 13 s, its 446 method B runs 9 min 28 s, `make refine`'s 344 runs 4 min 58 s and the 168
direct runs of the logic paths 1 min 1 s. `.ci/run` of the same commit on a clean clone with an empty HOME
under `taskset -c 0,1`, beside that `make study` for its first 22 minutes, took 36 min 28 s, of which the
112 method A cell jobs took 6 min 0 s, method B's 198 runs 12 min 24 s, `make refine-ci` 3 min 47 s and the
168 direct runs of the logic paths 3 min 21 s.

In the clean-clone `make study` of commit 4af7c3b on four cores (`SIDRIFT_WORKERS=4`, 37 min in all, other
work on the machine), the path study's 192 direct and inverter runs took 51 s and its 80 OpenSTA runs 2 s.

A long build prints one line per cell and corner on stderr as each finishes, with the count done, the total
and the elapsed time, and one line per corner when its files are written.

The make variables and options below change what is built and where.

| Variable or option      | Default               | Effect                                                       |
|-------------------------|-----------------------|--------------------------------------------------------------|
| `CONFIG`                | `config/mission.toml` | mission configuration: pairs, times, grid and cells          |
| `BUILD`                 | `build`               | build folder                                                 |
| `KIT_CONFIG`            | `config/kit.toml`     | kit cells, kit corners, their grid and the parts left out    |
| `FIT_STUDY_SAMPLES`     | `32`                  | Halton draws past the fixed design that `make fit-study` simulates per cell and pair |
| `CORNER`                |                       | corner of `make corner`, such as `lo_10y`                    |
| `FIGURES`               | `yes`                 | `no` leaves the study figures out of `make corner`           |
| `CELLS`                 | every cell            | cells of `make corner`, which then writes a partial library  |
| `SIDRIFT_WORKERS`       | every core            | parallel ngspice runs, one thread each                       |
| `--workers N`           | `SIDRIFT_WORKERS`     | the same, given to `python -m sidrift`                       |
| `BASE_PYTHON`           | `python3`             | interpreter that makes `.venv`                               |

Other targets serve the work on one part. `make corner CORNER=lo_10y` rebuilds one corner, and with
`FIGURES=no` it leaves out the study's power runs and table, as a planted fault's build does, because a faulty
model can make a cell too slow for the study's 4 ns window. With `CELLS=sd_inv` (`--cells` of
`python -m sidrift corners`) only the named cells are characterised. The corner's Liberty file, aged netlists
and shift table then hold those cells alone, the Liberty header says that the library is partial, and the
Verilog models are not written. The planted faults' builds use it, because each fault is judged on sd_inv
alone. A partial build needs its corners named. `make aged` rebuilds every corner and refreshes the committed
aged netlists under `cells/aged` and the specify delays of the Verilog models.
`make refine` simulates every grid midpoint of method A's and method B's libraries at every mission corner,
halfway along each index and at the centre of each grid cell, and the points of `config/refine.toml`, and
writes each error against the bound in `build/results/refine.csv`. `python -m sidrift refine CORNER...
--cells CELL...` (with `PYTHONPATH=src`) does the same for some built corners and cells.

Method B has targets of its own. `make fit` simulates the training and held-out samples of every cell at both
pairs, fits and scores them, and writes a library of every mission corner from the fit. `make fit-ci` does the
same for the CI cells of `config/fit.toml`, and `make fit-score` fits and scores the stored samples again
without simulating. `make fit-read` reads back, maps and times method B's libraries of every cell as `make map
sta` does method A's, and `make fit-read-ci` reads back and times those of the CI cells. `make fit-signoff`
and `make fit-signoff-all` run their sign-off. `make fit-study` simulates a larger draw and the box design at
the study's levels of `config/fit.toml`, holds both back from every fit, and writes the error against degree,
order in the stress-ratio coordinates and count of draws to `build/fit/study.csv`. `make fit-corner-test`,
part of `make test`, writes one method B library of sd_nor2 at two corners of the probability box and holds
three of its entries to the fit's own value and to the held-out direct run there. The method and its results
are in "Sidrift method B", under `doc/`.

A library at any age and workload that the fit's training covers is written in about 0.1 s by

    PYTHONPATH=src .venv/bin/python -m sidrift fit liberty --pair lo --age 7y --probability sd_nand2/A=0.2

which writes `build/lib/fit/sidrift_fit_lo_7y.lib` (`--name` sets another name, `--dvref` gives the
reference shift in volts in place of an age, and `--cells` or `--ci` choose the cells). The command accepts
a point only when all three of the conditions below hold for every cell, and refuses any other point with
the cell, the pair and the quantity that lies outside, and the range that the training covers.

| Quantity                    | Accepted                                                                          |
|-----------------------------|-----------------------------------------------------------------------------------|
| dVref                       | 0, or from 0.5 times the cell's dVref at 1 h to 1.1 times that at 15 y (26.6 y)   |
| Signal probability          | 0.05 to 0.95 on each input                                                        |
| Stress-ratio coordinates    | each within its least and greatest value over the cell's training draws           |

The training draws hold every corner, every edge midpoint and the centre of the probability box at three
places in the dVref span, so every corner of the box and the reference workload of 0.5 are accepted. A
workload inside the box whose stress-ratio coordinates no draw reaches is refused. With the fits of the
`make study` run of commit 2605dc2, that is sd_lhstd at A from 0.47 to 0.495, at both pairs, where its
second coordinate peaks just past its value at 0.5; every other workload in the box, on a grid of 0.005
for one input and 0.01 for two, is accepted.

Method C and the derate SDC have two targets. `make derate` needs the libraries and `make map`. It scores
method C against method A on every table entry of every aged corner, writes the per-cell derate SDC and
method C's flat SDC of every corner, and times every path of the test ALU with OpenSTA, fresh library and
each SDC against the aged library. It fails unless its findings and the `derate-sdc` rows of
`signoff/pending` agree. `make derate-test` runs OpenSTA on the written SDC of an inverter and a buffer
against hand values. The method and its results are in "Sidrift method C and the per-cell derate SDC",
under `doc/`.

The path study has two targets. `make paths` needs `make fit` and `make derate`. It runs ten sd_inv into
each shifter at transistor level on a log time grid of three points per decade from 1 h to 15 y with every
mission time added, times the same paths with OpenSTA on method A's and method B's libraries and the derate
SDC, scales the fresh path by method C's d(t), and writes the normalised delay of every estimate and the
first time each one reaches 1.30. `make paths-ci` does the same at the mission times with method B on the CI
cells, and with `CORNERS=lo_10y` at the named corners only, which must hold a lo corner because the logic
paths run at lo. Both also time the logic paths of
`config/paths.toml` at every mission time of their pairs, chains of 40 and 60 alternating sd_nand2 and
sd_nor2, 60 sd_nand2 and 60 sd_inv at the lo pair, each loaded by one sd_inv, and fan-out paths at both
pairs, in which sd_inv, sd_nand2 and sd_nor2 each drive 4, 8 and 16 sd_inv that each drive one more (sd_nor2
drives 16 at hi only), and write them under `build/path/logic`. Both fail when a path of method A or method B lies outside the specification's 10 % of
the direct run. The method and its results are in "Sidrift path study", under `doc/`.

The kit cells have targets of their own. `make kit` writes the mended kit schematics, runs
`signoff extract signoff/kit.toml` and characterises the extracted cells into one library per kit corner,
leaving out the parts that `config/kit.toml` lists. `make kit-all` builds those parts too, to measure them
again, and `make kit-refine` reports the interpolation error of the kit grids in
`build/results/kit_refine.csv`. `make kit-signoff` runs `signoff run signoff/kit.toml` and then fails unless
the typical corner's library holds inv_1, nand2_1 and nor2_1 and its median passed.
`python -m sidrift kit probe CORNER CELL SLEW_NS LOAD_PF` simulates one point again with the pull-up as
pfet_01v8 and with the models of libs.tech/ngspice.

Run time has two tools. `make timing` times one method A cell job and one method B run (sd_lhstd at lo_10y
and pair lo, or the part that `TIMING` names) and splits the time by ngspice run.
`PYTHONPATH=src .venv/bin/python -m sidrift.compare BEFORE AFTER` compares two Liberty files, two method B
samples files or two folders of either, prints the largest change of each table kind, and fails when an
entry moved by more than 0.1 ps or 0.1 % (every energy, capacitance and leakage by 0.1 %). The method, the
levers tried and the measured times are in "Characterisation run time", under `doc/`.

## 2. Outputs

The build writes the files below under `BUILD`. A corner's aged netlists, shift and study tables and
Liberty file are written together when its last cell finishes, each through a temporary file and a rename,
and a corner that is rebuilt first removes its own old files. A stopped or failed build therefore leaves
whole corners only, and a configuration that does not load leaves the earlier build untouched.

| Path                                  | Contents                                                        |
|---------------------------------------|-----------------------------------------------------------------|
| `lib/sidrift_CORNER.lib`              | Liberty of every cell at one corner                             |
| `aged/CORNER/CELL.spice`              | aged netlist, one gate-series source per shifted device         |
| `verilog/CELL.v`                      | Verilog model with specify delays from the first unaged corner  |
| `results/device_sweep.csv`            | applied against measured threshold shift of every device flavour |
| `results/shifts/CORNER.csv`           | Vstress, \|Vth0\|, alpha and dVth of every aged device          |
| `results/study/CORNER.csv`            | tau_prop and the study power figure of every cell               |
| `map/sidrift_CORNER/`                 | Yosys mapping of the test ALU, its log and netlist              |
| `sta/sidrift_CORNER/`                 | OpenSTA power, timing and limit checks, script and log          |
| `run/workerN/`                        | ngspice decks and logs, one folder per worker                   |
| `timing/`                             | decks and logs of `make timing`'s two runs                      |
| `signoff/sidrift/`                    | sign-off's report.json and the logs of its tools                |
| `signoff/sidrift_fit/`                | the same for method B's libraries of the CI cells               |
| `fit/samples/PAIR/CELL.csv`           | method B's training and held-out runs: dVref, probabilities, the shift of every aged pMOS, study power, every table entry and the leakage of every input state |
| `fit/model/PAIR/CELL.json`            | method B's stored fit: coefficients, stress-ratio polynomials and principal axes, the trained span, the reference pMOS, the configuration and the SHA-256 of the t = 0 library |
| `lib/fit/sidrift_fit_CORNER.lib`      | method B's library of every cell at one mission corner, written from the fit |
| `lib/fit/ci/sidrift_fit_CORNER.lib`   | the same of the CI cells (`make fit-ci`)                         |
| `map/fit/`, `sta/fit/`                | Yosys mapping and OpenSTA checks of method B's libraries         |
| `fit/score.csv`, `fit/report.md`      | method B's worst error of each kind on unseen points, the power change and the speed ratio |
| `fit/errors.csv`                      | method B's error of every table entry and study power on every unseen point |
| `fit/study.csv`                       | method B's error against degree, order and count of draws (`make fit-study`) |
| `sdc/sidrift_CORNER.sdc`              | per-cell late and early cell delay derates of one corner, for the pair's fresh library |
| `sdc/sidrift_CORNER_flat.sdc`         | method C's flat derate d(t) of one corner                        |
| `derate/report.md`                    | method C's error, the derates and the test ALU's paths of every aged corner |
| `derate/method_c.csv`                 | method C against method A, every table entry and study power     |
| `derate/method_c_summary.csv`         | method C's worst and median error per cell and class             |
| `derate/derates.csv`                  | every derate with its slew limit, shortfall and pessimism        |
| `derate/paths.csv`                    | every path of the test ALU: fresh, aged, per-cell SDC and flat SDC |
| `derate/sta/CORNER/`                  | OpenSTA scripts and logs of those paths                         |
| `results/path/PAIR_SHIFTER.csv`       | path delay, normalised delay and error against direct SPICE of every estimate at every time |
| `results/path/crossings.csv`          | first crossing of 1.30 of every estimate, with its range (`make paths`) |
| `results/path/gate.csv`               | every edge of the timed-path gate at the mission corners          |
| `path/report.md`                      | the gate, the crossings and the normalised delay of every path   |
| `results/path/logic/`, `path/logic/`  | the same of the logic paths of `config/paths.toml`               |
| `path/aged/PAIR_TIME/`, `path/lib/fit/`, `path/sta/` | the path study's aged netlists, method B libraries and OpenSTA runs |
| `results/breakdown.csv`               | each shifter's tau_prop at 10 y with no device, one device and every device aged |
| `breakdown/PAIR/CELL/AGED.spice`      | the netlist of each of those runs                               |
| `report/report.md`                    | the study report: findings, tables and the figures beside it    |
| `report/*.png`, `report/histograms.csv` | the report's figures, and the counts of its error histograms  |
| `lib/kit/sidrift_kit_CORNER.lib`      | Liberty of the kit cells at one kit corner                      |
| `kit/schematic/CELL.spice`            | kit schematic with the nets its layout joins, for extraction    |
| `extracted/CELL.spice`                | kit cell extracted by `signoff extract`, the netlist characterised |
| `signoff/kit/`                        | sign-off's report of the kit libraries, with `models/reference.CORNER.csv` |

## 3. Cells

The cells below are built in this release. Each is one subcircuit under `cells/` with a Verilog model
beside it. Devices are minimum sized (nMOS W = 0.42 um, pMOS W = 1.2 um, L = 0.15 um) unless a comment
beside the device states otherwise, with its reason.

| Cell       | Function       | Ports                 | Structure                                             |
|------------|----------------|-----------------------|-------------------------------------------------------|
| `sd_inv`   | Y = !A         | A Y VDDL VSS          | inverter                                              |
| `sd_nand2` | Y = !(A & B)   | A B Y VDDL VSS        | parallel pMOS, series nMOS                            |
| `sd_nor2`  | Y = !(A \| B) | A B Y VDDL VSS        | series pMOS, parallel nMOS                            |
| `sd_buf`   | X = A          | A X VDDL VSS          | two inverters                                         |
| `sd_lhstd` | X = A          | A X VDDL VDDH VSS     | standard low-to-high shifter of 10 devices            |
| `sd_ndls`  | X = A          | A X VDDL VDDH VSS     | NDLS-style shifter, transmission-gate feedback        |
| `sd_dsls`  | X = A          | A X VDDL VDDH VSS     | dual-step shifter with the always-on MPX              |

The logic cells run on VDDL. The buffer is there because ABC maps onto a Liberty without warnings only
when it holds one. The shifters take their input on VDDL and drive X on VDDH. The pull-downs of `sd_lhstd`
and `sd_ndls` are about twice the least width that resolves at lo_0, the hardest corner.

Every Liberty cell has pg_pin groups, and every pin a related power and ground pin, a
`power_down_function` and a `max_transition` equal to the top of the slew index. An output's
`max_capacitance` is the largest load at which no output transition of its tables exceeds that limit, so
a driven input never reads its tables beyond their last slew. An input pin's `rise_capacitance` and
`fall_capacitance` are the charge that it takes from the start of its edge up to the driver's delay
threshold, over that share of the swing, at the grid centre, because the driver's 50 % delay depends on that
charge and not on the rest of the swing; `capacitance` is their mean. In the `make study` run of commit
09d55c1, sd_inv's A took 1.769 fF rising and 1.491 fF falling this way at lo_0, against 1.81 fF over the
whole swing in the libraries of commit a082a6f. The shifters carry the level-shifter
attributes and `dont_use`, so logic mapping never picks them. A shifter's internal power holds the energy of
both supplies in one group, whose `related_pg_pin` is the output's rail VDDH. The header names the generator's
commit, the ngspice release and the kit's open_pdks build.

Every table of an own cell is made with the input edge that sd_inv hands to a stage like itself, because
a table made with a straight ramp runs fast in a chain, where each stage is driven by the curved edge of the
stage before it. At each slew of any cell's grid, sd_inv at its pair and t = 0 is driven with the edge and
loaded so that its output slew equals the slew. Its output, normalised to the slew and the swing, drives
the next round until the shape moves by less than 0.5 % of the slew. Rising and falling edges are solved
together, because the inverter hands each on as the other. The slew of 0.01 ns has no fixed point, since
sd_inv hands on more than 10 ps with no load, and takes the shape of 0.023 ns scaled to its own slew. The
tails are cut at 0.2 % and 99.8 % of the swing and continued straight to the rails. Against a cut at
0.1 % and 99.9 %, on sd_inv's whole grid at a 1 ps step limit, that cut moves no delay or slew entry by more
than 0.64 of 0.1 % or 0.1 ps, where a cut at 0.5 % moves one by 2.36 times that. `make edge`
(`python -m sidrift edge`) writes the result into `config/edge.toml`, one row of time against share of
the swing per pair, edge and slew, and the configuration's `input_edge` names that file. Every own-cell
Liberty states the edge as two `normalized_driver_waveform` groups named on every input pin by
`driver_waveform_rise` and `driver_waveform_fall`, and sign-off's arcs check takes its input edge from
them. The table index stays the 20 to 80 % slew. The kit cells keep the straight ramp that the kit's own
tables declare.

The study's own figures are tau_prop, the mean of the output rise and fall delay at the grid centre, and
the average supply power over one input rise and one fall in a fixed 4 ns window, driven by a straight
ramp as the study defines it.

## 4. Flow

The table below lists the steps of a corner build, the module of each and what it gives.

| Step                | Code                                    | Output                                   |
|---------------------|-----------------------------------------|------------------------------------------|
| Mission and grid    | `config/mission.toml`                   | corners `PAIR_TIME`, such as `lo_10y`    |
| Input edge          | `sidrift.characterisation.edge`         | `config/edge.toml`, made once by `make edge` |
| Device threshold    | `sidrift.sweep`                         | \|Vth0\| at T_A and \|Vds\| = Vstress    |
| Stress run          | `sidrift.stress`                        | alpha and stress voltage of every pMOS, 100 ns workload period |
| Threshold shift     | `sidrift.bti`                           | dVth per device and corner               |
| Aged netlist        | `sidrift.aged`                          | `aged/CORNER/CELL.spice`                 |
| Method A            | `sidrift.characterisation.characterise` | delay, slew, energy, capacitance, leakage, in a settling probe and shortened windows |
| Study figures       | `sidrift.characterisation.study`        | `results/study/CORNER.csv`               |
| Method B            | `sidrift.fit`                           | `fit/`, the fit scored on unseen points, and `lib/fit/` |
| Liberty             | `sidrift.characterisation.liberty`      | `lib/sidrift_CORNER.lib`                 |
| Read-back           | `sidrift.characterisation.readback`     | required Liberty groups and attributes   |
| Yosys mapping       | `sidrift.mapping`                       | a 74181-style ALU mapped on every library |
| OpenSTA checks      | `sidrift.sta`                           | report_power, report_checks and the slew and load limits |
| Method C, derates   | `sidrift.derate`                        | `sdc/`, `derate/`                        |
| Path study          | `sidrift.paths`                         | `results/path/`, `path/`                 |
| Shifter breakdown   | `sidrift.breakdown`                     | `results/breakdown.csv`                  |
| Study report        | `sidrift.report`                        | `report/`                                |

Deck templates are in `decks/`, the OpenSTA scripts in `sta/`, the Yosys script in `synth/`, and the cells
and their Verilog models in `cells/`. The committed aged netlists under `cells/aged` are the definition of
each aged corner: sign-off simulates them, and its rebuilt check keeps them equal to the ones just built.

## 5. Model constants

The threshold shift follows the closed-form BTI model of "The Impact of BTI Aging on the Reliability of Level
Shifters in Nano-scale CMOS Technology", section 2, with K = 2.7, n = 1/6 and Ea = 0.1 eV. These constants
were fitted to a 32 nm high-k process, not to sky130, so the shifts are a study of the method and not a
prediction for the kit. An ageing temperature outside -40..125 C is accepted and flagged as model
extrapolation in the log, the Liberty header comment and `results/shifts/CORNER.csv`.

The stress voltage of a pMOS is its rail, unless the stress run measures a mean |Vgs| over its stressed
time that differs from the rail by more than 10 mV; the measured value is then used. Each aged netlist
header gives both.

## 6. Verification

CI runs `.ci/run`, which checks the tools and calls `make test`. Sign-off's own checks (OpenSTA and Yosys
reading every library, logic, delay and slew on and between grid points, capacitance, leakage and energy, the
committed netlists, the planted faults) are configured in `signoff/sidrift.toml` and are not repeated by the
project. The project tests its own code under `tests/`, reads every library back for the attributes above,
maps the test design with Yosys, runs OpenSTA's `report_power` and `report_checks` on every library and
fails on any warning, and refuses an accuracy check on the pending list. `signoff/pending` lists every part
of the plan that is not built yet.

The characteriser is held to the kit's own tables by `signoff/kit.toml`: sign-off's median error of the
extracted kit cells against the kit's timing tables must be at most the specification's 10 % at each kit
corner. The method, the results and the parts left out are in "Characteriser against the kit's own
tables", under `doc/`, whose two tables of section 2 `make kit-report` writes to
`build/report/kit_reference.rst` from sign-off's output in `build/signoff/kit`.

Method C gates nothing. `sidrift derate` reports its error, writes the derate SDC and compares the test ALU's
paths, and fails on a missing or unreadable input, an OpenSTA message outside the reading of an SDC, and a
finding that `signoff/pending` lacks or a row there that nothing supports. Its planted fault, an SDC that
maps an inverting arc by its output edge, is a `[[fault]]` entry of `signoff/sidrift.toml` judged by
`make derate-test`.

Method B is held to its unseen-point gate by `sidrift fit score`, which fails unless every part that
`config/fit.toml` does not leave out lies within the specification's bounds in `config/bounds.toml`
(5 % or 2 ps for every delay and slew entry, and the study power within its class bound) at every aged
mission corner and every held-out sample. Its two planted faults, a fit that ignores the signal
probabilities and a power fit of zero, are `[[fault]]` entries of `signoff/sidrift.toml` that refit the
stored samples with `make fit-score`.

Method B's libraries are signed off like method A's, against the same committed aged netlists, by
`signoff/sidrift_fit.toml` for the CI cells in `make test` and by `signoff/sidrift_fit_all.toml` for every
cell after `make study`. The planted fault of the first writes each arc's cell_fall as its cell_rise and the
other way round, which a path of inverters would not see. `sidrift fit liberty` refuses an age,
probability or stress-ratio coordinate outside what the fit's training covers, a fit of another
configuration or t = 0 library, and a missing or garbled model file.

Whole timed paths are held to the specification's timed-path gate by `sidrift paths`: at every mission
corner, OpenSTA's delay of each shifter's path on method A's library and on method B's library must lie
within the 10 % of `[paths]` in `config/bounds.toml` of the direct run, on the rise and the fall edge apart.
`make test` gates method A at all sixteen corners and method B on the paths whose cells CI fits (sd_inv and
sd_lhstd), and names the method B paths it does not build. The same step compares OpenSTA's delay with a sum
of the library's own stage delays at every corner, and the direct run at t = 0 with the sum of the cells' own
method A delays at the slews that the run gives each stage. Its planted fault, which times the aged paths
with the pair's fresh library, is a `[[fault]]` entry of `signoff/sidrift.toml` run at lo_10y. Method C and
the derate SDC are compared with the direct runs and gate nothing.

Tables between grid points are held to the specification's arc error bound (5 % or 2 ps, whichever is
larger, in `signoff/sidrift.limits.toml`) by `sidrift refine`. It reads each written library as OpenSTA
does, bilinearly, at every grid midpoint and at the points of `config/refine.toml`, and compares with
ngspice on the corner's aged netlist, driven by the library's own input edge. It fails on a miss, on a
missing library or cell, and on a library off the mission's grid. `make study` runs it on method A and
method B at all sixteen corners. `make test` runs it at lo_0, lo_10y, hi_0 and hi_10y, on method A's seven
cells and method B's CI cells.

`sidrift breakdown` ages one device of each shifter at a time by its own 10 y shift, then every device, and
simulates each netlist at the study's reference point through the method A deck. It fails unless the fresh
and the all-device runs equal the corner builds' study figures to their printed 0.01 ps. `sidrift report`
writes `report/report.md` and its figures from the files of one build, method A's errors from the arcs items
of sign-off's `report.json`. A missing or garbled input or an unread sign-off item stops it with the file's
name, an empty histogram stops it with the method, cell class and kind, and `--ci` (`make report-ci`) names
the parts that `make test` does not build. The
level-shifter study's own percentages, which the report sets beside this build's, are in `config/study.toml`
with the place in the study that gives each. The results and the runs behind them are in "Ageing study
results", under `doc/`.

# Sidrift

Sidrift characterises the bias temperature instability (BTI) ageing of a small sky130 cell set and writes aged
Liberty that OpenSTA and Yosys read. Every transistor is aged by its own threshold shift, applied as a DC
source in series with its gate, and the aged cell is simulated in ngspice at every corner of supply pair and
mission time. One Liberty file is written per corner.

## 1. Set-up and commands

The project needs Python 3.11, ngspice, Yosys, OpenSTA (`sta`), Icarus Verilog and the sky130A kit under
`$PDK_ROOT`. Sign-off uses `signoff`, the machine's sign-off command, which the project needs on PATH. Only
a last line of `SIGNOFF PASS` from `signoff run signoff/sidrift.toml` is signed off; `SIGNOFF OPEN` means
that every failure stands on `signoff/pending`.

The two commands below do all the work on a fresh machine once the Python packages of `pyproject.toml` are
installed (`.ci/run` installs them in `.venv`).

| Command      | Does                                                                                   |
|--------------|----------------------------------------------------------------------------------------|
| `make study` | device sweep, aged netlists and Liberty of all corners of `config/mission.toml`, Yosys mapping |
| `make test`  | unit tests, the device sweep, all sixteen corners afresh, Yosys mapping, `signoff run` and the pending list |

Other targets serve the work on one part. `make corner CORNER=lo_10y` rebuilds one corner, as a planted
fault's build does. `make aged` rebuilds every corner and refreshes the committed aged netlists under
`cells/aged` and the specify delays of the Verilog models. `python -m sidrift refine CORNER...` simulates
every grid midpoint of built corners and reports the interpolation error against the 5 % or 2 ps bound.

## 2. Cells

The cells below are built in this release. Each is one subcircuit under `cells/` with a Verilog model
beside it. Devices are minimum sized (nMOS W = 0.42 um, pMOS W = 1.2 um, L = 0.15 um) unless the netlist
header states otherwise, with its reason.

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
when it holds one. The shifters take their input on VDDL and drive X on VDDH. Their Liberty cells carry
the level-shifter attributes and `dont_use`, so logic mapping never picks them, and
`python -m sidrift.readback` reads every written library back with the `liberty-parser` package and
checks each required group and attribute, because OpenSTA accepts a misspelt attribute in silence. The
pull-downs of `sd_lhstd` and `sd_ndls` are about twice the least width that resolves at lo_0, the hardest
corner.

The study's own figures are written per corner to `build/results/study/CORNER.csv`: tau_prop, the mean
of the output rise and fall delay at the grid centre, and the average supply power over one input rise
and one fall in a fixed 4 ns window.

## 3. Flow

| Step                | Code                      | Output                                   |
|---------------------|---------------------------|------------------------------------------|
| Mission and grid    | `config/mission.toml`     | corners `PAIR_TIME`, such as `lo_10y`    |
| Device threshold    | `sidrift.sweep`           | \|Vth0\| at T_A and \|Vds\| = Vstress    |
| Stress run          | `sidrift.stress`          | alpha of every pMOS, 100 ns workload period |
| Threshold shift     | `sidrift.bti`             | dVth per device and corner               |
| Aged netlist        | `sidrift.aged`            | `build/aged/CORNER/CELL.spice`           |
| Method A            | `sidrift.characterise`    | delay, slew, energy, capacitance, leakage |
| Liberty             | `sidrift.liberty`         | `build/lib/sidrift_CORNER.lib`           |
| Study figures       | `sidrift.study`           | `build/results/study/CORNER.csv`         |
| Read-back           | `sidrift.readback`        | required Liberty groups and attributes   |
| Yosys mapping       | `sidrift.mapping`         | a 74181-style ALU mapped on every library |

Deck templates are in `decks/`, the Yosys script in `synth/`, the cells and their Verilog models in
`cells/`. The committed aged netlists under `cells/aged` are the definition of each aged corner: sign-off
simulates them, and its rebuilt check keeps them equal to the ones just built.

## 4. Model constants

The threshold shift follows the closed-form BTI model of "The Impact of BTI Aging on the Reliability of Level
Shifters in Nano-scale CMOS Technology", section 2, with K = 2.7, n = 1/6 and Ea = 0.1 eV. These constants
were fitted to a 32 nm high-k process, not to sky130, so the shifts are a study of the method and not a
prediction for the kit. An ageing temperature outside -40..125 C is accepted and flagged as model
extrapolation in the log, the Liberty header comment and `build/results/shifts/CORNER.csv`.

## 5. Verification

CI runs `.ci/run`, which installs the Python packages and calls `make test`. Sign-off's own checks (OpenSTA
and Yosys reading every library, logic, delay and slew on and between grid points, capacitance, leakage and
energy, the committed netlists, the planted faults) are configured in `signoff/sidrift.toml` and are not
repeated by the project. The project tests its own code under `tests/`, maps the test design with Yosys and
refuses an accuracy check on the pending list. `signoff/pending` lists every part of the plan that is not
built yet.

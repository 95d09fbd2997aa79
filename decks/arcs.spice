* sidrift method A {{cell}} at {{corner}}
* ----------------------------------------------------------------------
* arcs.spice  Delay, slew, energy, capacitance and leakage of one cell
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-3 method=gear

* Supplies
{{supplies}}

* Inputs and load, set by alter at each grid point; one edge from a DC state
{{sources}}

XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}

.control
* Waveform files of the settling probe: one time column, named vectors
set wr_singlescale
set wr_vecnames

{{points}}

* Leakage per input state at gmin 1e-15
{{leakage}}
echo "@@done"
.endc
.end

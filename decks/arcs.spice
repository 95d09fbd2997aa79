* sidrift method A {{cell}} at {{corner}}
* ----------------------------------------------------------------------
* arcs.spice  Delay, slew, energy, capacitance and leakage of one cell
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-3 method=gear

* Grid point and edge time, set by alterparam
.param ramp={{ramp}} load={{load}}
.param t1={{t1}}
{{levels}}

* Supplies
{{supplies}}

* Inputs: one edge at t1 from a DC state
{{sources}}

XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {load}

.control
{{points}}

* Leakage per input state at gmin 1e-15
{{leakage}}
echo "@@done"
.endc
.end

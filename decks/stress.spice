* sidrift stress run {{name}}
* ----------------------------------------------------------------------
* stress.spice  Reference workload on one unaged cell
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-3 method=gear

* Supplies
VVDDL vddl 0 {{vddl}}
VVDDH vddh 0 {{vddh}}
VVSS vss 0 0

* Inputs, each at twice the period of the one before
{{sources}}

XDUT {{ports}} {{cell}}

.control
tran {{step}} {{stop}} 0 {{maxstep}}
{{vectors}}
wrdata {{output}} {{columns}}
echo "@@done"
.endc
.end

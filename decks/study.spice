* sidrift study figures {{cell}} at {{corner}}
* ----------------------------------------------------------------------
* study.spice  One rise and one fall in the study's fixed window
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-3 method=gear

* Supplies
{{supplies}}

* Inputs: the pin rises, then falls; side inputs hold
{{sources}}

XDUT {{ports}} {{cell}}
CLOAD {{output}} 0 {{load}}

.control
tran {{step}} {{window}} 0 {{maxstep}}
meas tran delay_in_rise trig v({{pin}}) val={{input_mid}} rise=1 targ v({{output}}) val={{output_mid}} {{edge_rise}}=1
meas tran delay_in_fall trig v({{pin}}) val={{input_mid}} fall=1 targ v({{output}}) val={{output_mid}} {{edge_fall}}=1
meas tran end find v({{output}}) at={{end_at}}
{{energy}}
echo "@@study $&end $&delay_in_rise $&delay_in_fall {{energy_values}}"
.endc
.end

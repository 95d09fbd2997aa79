* sidrift path {{path}} at {{corner}}
* ----------------------------------------------------------------------
* path.spice  Chain of cells from one input, rise then fall
* ----------------------------------------------------------------------

{{models}}

{{netlists}}
.temp {{temp}}
.options reltol=1e-3 method=gear

* Supplies
{{supplies}}

* Input edge of the tables at the path input: rise, settle, fall, settle
VIN {{input}} 0 PWL({{waveform}})

* Path and its load
{{stages}}
{{load}}

.control
tran {{step}} {{stop}} 0 {{maxstep}}

* Whole path and every stage, each edge after its own input edge
{{measures}}
echo "@@path {{values}}"
.endc
.end

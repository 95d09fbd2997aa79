* sidrift device sweep {{name}}
* ----------------------------------------------------------------------
* sweep.spice  Id-Vg sweep of one device at constant |Vds|
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-4

* Bias
VD d 0 {{vdrain}}
VS s 0 {{vsource}}
VG g 0 {{vsource}}
XDUT d g s s {{subckt}}

.control
dc VG {{start}} {{stop}} {{step}}
wrdata {{output}} i(VD)
echo "@@done"
.endc
.end

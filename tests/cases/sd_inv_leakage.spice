* sidrift second simulation of sd_inv leakage
* ----------------------------------------------------------------------
* sd_inv_leakage.spice  Static supply power of sd_inv in one state
* ----------------------------------------------------------------------

{{models}}
.temp 25
.include sd_inv.spice

VDD vddl 0 1.2
VA a 0 {{level}}
X1 a y vddl 0 sd_inv

* Operating point at the leakage gmin of method A
.control
option gmin=1e-15
op
let leak = -i(VDD) * 1.2
echo "@@leak $&leak"
.endc
.end

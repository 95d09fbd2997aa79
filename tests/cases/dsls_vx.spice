* sidrift second simulation of the sd_dsls MP1 stress voltage
* ----------------------------------------------------------------------
* dsls_vx.spice  Node vx of sd_dsls under the reference workload
* ----------------------------------------------------------------------

{{models}}

.include {{netlist}}
.temp {{temp}}
.options reltol=1e-4 method=gear

* Supplies and input
VVDDL vddl 0 {{vddl}}
VVDDH vddh 0 {{vddh}}
VVSS vss 0 0
VA a 0 PULSE(0 {{vddl}} 0 {{ramp}} {{ramp}} {{width}} {{period}})

XDUT a x vddl vddh vss sd_dsls

* MP1 counts as stressed while vx stands more than |Vth0| above its gate A.
* The integrals of the stressed |Vgs| and of the stressed time give the mean.
.control
tran {{step}} {{stop}} 0 {{maxstep}}
let vgs = v(xdut.vx) - v(a)
let stressed = vgs gt {{vth}}
let weighted = vgs * stressed
meas tran charge integ weighted from={{start}} to={{stop}}
meas tran stressed_time integ stressed from={{start}} to={{stop}}
meas tran low_vx avg v(xdut.vx) from={{low_from}} to={{low_to}}
echo "@@vx $&charge $&stressed_time $&low_vx"
.endc
.end

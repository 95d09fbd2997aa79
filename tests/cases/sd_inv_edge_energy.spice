* sidrift second simulation of sd_inv edge energy
* ----------------------------------------------------------------------
* sd_inv_edge_energy.spice  Supply energy of one sd_inv input edge
* ----------------------------------------------------------------------

{{models}}
.temp 25
.include sd_inv.spice

* Input edge at 1 ns, 6.34 fF load
VDD vddl 0 1.2
VA a 0 PWL(0 {{start}} 1n {{start}} {{ramp_end}} {{end}})
X1 a y vddl 0 sd_inv
C1 y 0 6.34f

* Supply energy over 30 ns from the edge
.control
tran 1p 31n 0 5p
let power = -v(vddl) * i(VDD)
meas tran total integ power from=1n to=31n
echo "@@energy $&total"
.endc
.end

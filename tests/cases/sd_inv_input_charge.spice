* sidrift second simulation of sd_inv input charge
* ----------------------------------------------------------------------
* sd_inv_input_charge.spice  Input charge up to the input's 50 % point
* ----------------------------------------------------------------------

{{models}}
.temp 25
.include sd_inv.spice

* The input edge of the tables, 6.34 fF load
VDD vddl 0 1.2
VA a 0 PWL({{waveform}})
X1 a y vddl 0 sd_inv
C1 y 0 6.34f

* The input source's current charges a 1 F capacitor, so its voltage is
* the charge drawn from the source
FQ 0 q VA 1
CQ q 0 1
RQ q 0 1e15

.control
tran 1p {{stop}} 0 5p
meas tran at_mid find v(q) when v(a)=0.6 {{edge}}=1
meas tran at_end find v(q) at={{end}}
echo "@@charge $&at_mid $&at_end"
.endc
.end

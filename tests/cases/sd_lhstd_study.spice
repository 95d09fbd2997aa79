* sidrift second simulation of the study's figures of sd_lhstd
* ----------------------------------------------------------------------
* sd_lhstd_study.spice  Average power and rise delay of sd_lhstd
* ----------------------------------------------------------------------

{{models}}
.include {{netlist}}
.temp 25

* Supplies of pair lo
VVDDL vddl 0 1.2
VVDDH vddh 0 1.6
VVSS vss 0 0

* One input pulse from the DC state
VA a 0 PULSE(0 1.2 0.5n {{ramp}}n {{ramp}}n {{width}}n 30n)
X1 a x vddl vddh vss sd_lhstd
C1 x 0 {{load}}p

* One rising edge of the tables' input edge, on supplies of its own
VVDDL2 vddl2 0 1.2
VVDDH2 vddh2 0 1.6
VB b 0 PWL({{edge}})
X2 b y vddl2 vddh2 vss sd_lhstd
C2 y 0 {{load}}p

.control
* Average supply power over the study's 4 ns window
tran 1p 4n 0 2p
let power = v(vddh) * (-i(VVDDH)) + v(vddl) * (-i(VVDDL))
meas tran average avg power from=0 to=4n
echo "@@average $&average"

* Rise delay of the tables' edge
reset
tran 1p 30n 0 5p
meas tran up trig v(b) val=0.6 rise=1 targ v(y) val=0.8 rise=1
echo "@@up $&up"
.endc
.end

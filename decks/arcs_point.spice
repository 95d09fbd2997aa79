* {{label}}
alter cload {{load}}

* input rises from its DC state
{{levels1}}
tran {{step}} {{stop}} 0 {{maxstep}}
meas tran delay1 trig v({{pin}}) val={{input_mid}} rise=1 targ v({{output}}) val={{output_mid}} {{edge1}}=1
meas tran slew1 trig v({{output}}) val={{slew1_from}} {{edge1}}=1 targ v({{output}}) val={{slew1_to}} {{edge1}}=1
{{energy1}}
meas tran charge1 integ i(V{{pin}}) from={{t1}} to={{stop}}
echo "@@edge1 {{pin}} {{slew_index}} {{load_index}} end=$&end1 charge=$&charge1 {{energy_values1}} delay=$&delay1 slew=$&slew1"

* input falls from its DC state
{{levels2}}
tran {{step}} {{stop}} 0 {{maxstep}}
meas tran delay2 trig v({{pin}}) val={{input_mid}} fall=1 targ v({{output}}) val={{output_mid}} {{edge2}}=1
meas tran slew2 trig v({{output}}) val={{slew2_from}} {{edge2}}=1 targ v({{output}}) val={{slew2_to}} {{edge2}}=1
{{energy2}}
meas tran charge2 integ i(V{{pin}}) from={{t1}} to={{stop}}
echo "@@edge2 {{pin}} {{slew_index}} {{load_index}} end=$&end2 charge=$&charge2 {{energy_values2}} delay=$&delay2 slew=$&slew2"

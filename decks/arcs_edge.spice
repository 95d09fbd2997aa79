* input {{direction}} from its DC state
{{levels}}
tran {{step}} {{stop}} 0 {{maxstep}}
meas tran delay{{run}} trig v({{pin}}) val={{input_mid}} {{input_edge}}=1 targ v({{output}}) val={{output_mid}} {{edge}}=1
meas tran slew{{run}} trig v({{output}}) val={{slew_from}} {{edge}}=1 targ v({{output}}) val={{slew_to}} {{edge}}=1
{{energy}}
meas tran end{{run}} find v({{output}}) at={{probe}}
meas tran charge{{run}} integ i(V{{pin}}) from={{t1}} to={{stop}}
meas tran midcharge{{run}} integ i(V{{pin}}) from={{t1}} to={{input_mid_time}}
{{checks}}echo "@@edge{{run}} {{pin}} {{slew_index}} {{load_index}} end=$&end{{run}} charge=$&charge{{run}} midcharge=$&midcharge{{run}} {{values}} delay=$&delay{{run}} slew=$&slew{{run}}"
{{dump}}

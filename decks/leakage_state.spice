* leakage {{state}}
{{levels}}
reset
option gmin=1e-15
op
{{currents}}
echo "@@leakage {{state}} {{values}}"

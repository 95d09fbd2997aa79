* leakage {{state}}
{{levels}}
option gmin=1e-15
op
{{currents}}
echo "@@leakage {{state}} {{values}}"

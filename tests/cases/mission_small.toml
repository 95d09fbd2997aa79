# ----------------------------------------------------------------------
# mission_small.toml  Two corners of two cells on a coarse grid
# ----------------------------------------------------------------------

[process]
kit           = "sky130A"
section       = "tt"
temperature_c = 25

[[pair]]
name = "lo"
vddl = 1.2
vddh = 1.6

[ageing]
temperature_c = 75
times         = ["0", "10y"]

[workload]
duty      = 0.5
period_ns = 100.0
slew_ns   = 0.05
periods   = 2

[grid]
slew_ns    = [0.01, 0.123, 1.5]
settle_ns  = 10.0
input_edge = "config/edge.toml"

[grid.extra_slew_ns]

[grid.load_pf]
sd_inv   = [0.0005, 0.00634, 0.08]
sd_nand2 = [0.0005, 0.005, 0.05]

[thresholds]
input_pct      = 50
output_pct     = 50
slew_lower_pct = 20
slew_upper_pct = 80
slew_derate    = 1

[library]
cells = ["sd_inv", "sd_nand2"]

[library.sites]
sd_inv   = 3
sd_nand2 = 4

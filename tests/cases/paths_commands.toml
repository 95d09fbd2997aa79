# ----------------------------------------------------------------------
# paths_commands.toml  One logic path for the small command build
# ----------------------------------------------------------------------

[[path]]
name    = "inv_4"
pattern = ["sd_inv"]
stages  = 4
pairs   = ["lo"]

# The small build's three slews interpolate coarsely, so its paths lie
# 4.7 to 5.7 % above the cells' own sum in the paths command test, where
# each stage is loaded by the next input's charge up to its delay threshold

[cell_sum]
below_pct = 1.0
above_pct = 7.0

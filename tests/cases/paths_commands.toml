# ----------------------------------------------------------------------
# paths_commands.toml  One logic path for the small command build
# ----------------------------------------------------------------------

[[path]]
name    = "inv_4"
pattern = ["sd_inv"]
stages  = 4
pairs   = ["lo"]

# The small build's three slews interpolate coarsely, so its paths lie
# 2.2 to 3.9 % above the cells' own sum

[cell_sum]
below_pct = 3.0
above_pct = 5.0

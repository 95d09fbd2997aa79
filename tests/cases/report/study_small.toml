# ----------------------------------------------------------------------
# study_small.toml  Quoted study figures of the small test mission
# ----------------------------------------------------------------------

# Made-up percentages at the small mission's one aged time, for the
# report's tests; they are not the study's.

title   = "A made-up study of the report tests"
process = "made-up"

[[figure]]
cell       = "sd_inv"
quantity   = "tau_prop"
time       = "10y"
supplies   = "1.2 V"
words      = "about 12 %"
place      = "section 4.2"
change_pct = 12

[[figure]]
cell     = "sd_lhstd"
quantity = "power"
time     = "10y"
supplies = "0.8/1.1 V"
words    = "falls over time"
place      = "section 4.3"

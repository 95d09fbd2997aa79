# ----------------------------------------------------------------------
# refine_commands.toml  Testbench point of the command tests
# ----------------------------------------------------------------------

# The centre of sd_inv's first grid cell in mission_commands.toml, so that
# the point's run repeats a midpoint run in a deck of its own

[[point]]
corner  = "lo_0"
cell    = "sd_inv"
slew_ns = 0.0665
load_pf = 0.00342

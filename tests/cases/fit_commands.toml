# ----------------------------------------------------------------------
# fit_commands.toml  Smallest method B draw of one cell
# ----------------------------------------------------------------------

[training]
degree       = 2
coordinate_degree = {one = 1, two = 2}
components   = 2
ratio_degree = 2
samples      = 0
seed         = 20261220

span         = [0.5, 1.1]
span_times   = ["1h", "15y"]
probability  = [0.05, 0.95]

design_levels = [0.0, 1.0]

margin_pct         = 5.0
margin_probability = 0.05

[held_out]
times = ["10y"]
one   = [[0.9]]
two   = [[0.9, 0.1]]

[study]
check_levels = [0.3, 0.7]

[ci]
cells = ["sd_inv"]

[left_out]

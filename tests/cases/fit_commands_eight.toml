# ----------------------------------------------------------------------
# fit_commands_eight.toml  Method B draw of one cell that passes
# ----------------------------------------------------------------------

# Eight draws, the fixed design of fit_commands.toml and two Halton draws;
# degree 2 fits them by least squares and passes on the small grid

[training]
degree       = 2
coordinate_degree = {one = 1, two = 2}
components   = 2
ratio_degree = 2
samples      = 2
seed         = 20261220

span         = [0.5, 1.1]
span_times   = ["1h", "15y"]
probability  = [0.05, 0.95]

design_levels = [0.0, 1.0]

margin_pct         = 5.0
margin_probability = 0.05

[held_out]
times = ["10y"]
one   = [[0.9], [0.05]]
two   = [[0.9, 0.1]]

[study]
check_levels = [0.3, 0.7]

[ci]
cells = ["sd_inv"]

[left_out]

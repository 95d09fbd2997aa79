# ----------------------------------------------------------------------
# kit_small.toml  One kit cell at one corner on a small grid
# ----------------------------------------------------------------------

# The Liberty of the case holds the kit's header and one 2 x 2 index; the
# test writes the kit's schematic of the inverter as its netlist.

[process]
kit     = "sky130A"
spice   = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
liberty = "tests/cases/kit/kit_small_{corner}.lib"
lef     = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "build/extracted/{cell}.spice"

[ports]
supplies        = ["VPWR", "VGND", "VPB", "VNB", "LOWLVPWR"]
ground          = "VGND"
input_supplies  = ["LOWLVPWR", "VPWR"]
output_supplies = ["VPWR"]
pg_types        = {VPB = "nwell", VNB = "pwell"}
bias_pins       = {VPWR = "VPB", VGND = "VNB"}

[[corner]]
name          = "tt_025C_1v80"
section       = "tt"
temperature_c = 25
vdd           = 1.8

[[cell]]
name     = "sky130_fd_sc_hd__inv_1"
function = "Y = !A"

[required]
corner = "tt_025C_1v80"
cells  = ["sky130_fd_sc_hd__inv_1"]

# Points close together, so that the midpoints pass the interpolation bound

[grid]
settle_ns = 10.0

[grid.slew_ns]
tt_025C_1v80 = [0.05, 0.06]

[grid.extra_slew_ns]

[grid.extra_load_pf]

[grid.load_pf.tt_025C_1v80]
sky130_fd_sc_hd__inv_1 = [0.005, 0.006]

* ----------------------------------------------------------------------
* sd_inv.spice  Minimum inverter, low domain
* ----------------------------------------------------------------------
* Every device is L = 0.15 um. nMOS are W = 0.42 um, the minimum width, and
* pMOS W = 1.2 um, which gives the inverter equal rise and fall delay at
* VDDL = 1.2 V. Stacked devices keep the unit width, so a two-device stack has
* half the drive of the inverter. Drain and source areas assume a 0.29 um
* diffusion on each side.

.subckt sd_inv A Y VDDL VSS
XMP Y A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sd_inv

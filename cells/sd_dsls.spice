* ----------------------------------------------------------------------
* sd_dsls.spice  Dual-step level-up shifter
* ----------------------------------------------------------------------
* Every device is L = 0.15 um. Unless stated beside a device, nMOS are
* W = 0.42 um and pMOS W = 1.2 um, the sizes of the logic cells. pMOS bodies
* tie to the supply of their own domain. Drain and source areas assume a
* 0.29 um diffusion on each side.

.subckt sd_dsls A X VDDL VDDH VSS
* Always on, with its gate at VSS, and twice the aspect ratio of the other
* pMOS. It feeds the front inverter MP1 and MN1 from VDDH.
XMPX vx VSS VDDH VDDH sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
* Body on VDDH, the supply of its domain. Its gate at VDDL holds it off,
* because the 0.4 V swing is below the pMOS threshold.
XMP1 n1 A vx VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X n1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2 X n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sd_dsls

* ----------------------------------------------------------------------
* sd_dsls.spice  Dual-step level-up shifter
* ----------------------------------------------------------------------
* The front inverter MP1 and MN1 is fed from VDDH through the always-on MPX,
* whose gate ties to VSS; the back inverter MP2 and MN2 runs on VDDH. There is
* no feedback. MP1 stays off with its gate at VDDL, because the swing of
* 0.4 V is below the pMOS threshold.
*
* MPX is W = 2.4 um, twice the aspect ratio of the other pMOS. MP1's body
* ties to VDDH, the supply of its domain.
*
* Every device is L = 0.15 um. Unless stated, nMOS are W = 0.42 um and pMOS
* W = 1.2 um, the sizes of the logic cells. pMOS bodies tie to the supply of
* their own domain and nMOS bodies to VSS. Drain and source areas assume a
* 0.29 um diffusion on each side.

.subckt sd_dsls A X VDDL VDDH VSS
XMPX vx VSS VDDH VDDH sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
XMP1 n1 A vx VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN1 n1 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP2 X n1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMN2 X n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sd_dsls

* ----------------------------------------------------------------------
* sd_lhstd.spice  Standard low-to-high level shifter
* ----------------------------------------------------------------------
* Every device is L = 0.15 um. Unless stated beside a device, nMOS are
* W = 0.42 um and pMOS W = 1.2 um, the sizes of the logic cells. pMOS bodies
* tie to the supply of their own domain. Drain and source areas assume a
* 0.29 um diffusion on each side.

.subckt sd_lhstd A X VDDL VDDH VSS
XMPI1 ab A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI1 ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 ad ab VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI2 ad ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About twice the least width that resolves at lo_0 at a 1.5 ns input slew
* and an 80 fF load. In 0.05 um steps, 0.60 um did not resolve and 0.65 um
* took 7.3 ns. lo_0 is the hardest corner, because ageing weakens only the
* pMOS that these pull-downs overcome.
XMN1 n1 ab VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 n2 ad VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 n1 n2 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 n2 n1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMPO X n2 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNO X n2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sd_lhstd

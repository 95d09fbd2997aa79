* ----------------------------------------------------------------------
* sd_ndls.spice  NDLS-style low-to-high level shifter
* ----------------------------------------------------------------------
* Every device is L = 0.15 um. Unless stated beside a device, nMOS are
* W = 0.42 um and pMOS W = 1.2 um, the sizes of the logic cells. pMOS bodies
* tie to the supply of their own domain. Drain and source areas assume a
* 0.29 um diffusion on each side.

.subckt sd_ndls A X VDDL VDDH VSS
XMPI1 ab A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI1 ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 ad ab VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI2 ad ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* About twice the least width that resolves at lo_0 at a 1.5 ns input slew
* and an 80 fF load. In 0.05 um steps, 0.70 um did not resolve and 0.75 um
* took 6.4 ns.
XMN1 X ab VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMN2 XB ad VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMP1 X g1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 XB g2 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
* NDLS-style reading: X is the differential node itself, and full
* transmission gates return XB and X to the gates of MP1 and MP2, so those
* gates swing rail to rail.
XMT1N g1 VDDH XB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P g1 VSS XB VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMT2N g2 VDDH X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P g2 VSS X VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends sd_ndls

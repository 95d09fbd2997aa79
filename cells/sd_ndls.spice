* ----------------------------------------------------------------------
* sd_ndls.spice  NDLS-style low-to-high level shifter
* ----------------------------------------------------------------------
* The differential stage of sd_lhstd with its output X taken at the
* differential node. The feedback from X and XB to the gates of the
* cross-coupled pMOS runs through transmission gates MT1 and MT2, which pass
* both levels in full, so the pull-up gates swing rail to rail.
*
* MN1 and MN2 are W = 1.46 um, about twice the least width that resolves at
* lo_0 at a 1.5 ns input slew and an 80 fF load: in 0.05 um steps, 0.70 um
* did not resolve and 0.75 um took 6.4 ns.
*
* Every device is L = 0.15 um. Unless stated, nMOS are W = 0.42 um and pMOS
* W = 1.2 um, the sizes of the logic cells. pMOS bodies tie to the supply of
* their own domain and nMOS bodies to VSS. Drain and source areas assume a
* 0.29 um diffusion on each side.

.subckt sd_ndls A X VDDL VDDH VSS
XMPI1 ab A VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI1 ab A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPI2 ad ab VDDL VDDL sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNI2 ad ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN1 X ab VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMN2 XB ad VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=0.15 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
XMP1 X g1 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMP2 XB g2 VDDH VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMT1N g1 VDDH XB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT1P g1 VSS XB VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMT2N g2 VDDH X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2P g2 VSS X VDDH sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends sd_ndls

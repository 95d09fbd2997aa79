* ----------------------------------------------------------------------
* kit_nand2.spice  Extracted-style NAND with wiring capacitors
* ----------------------------------------------------------------------
.subckt kit_nand2 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.14 ps=1.28 w=1 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 ps=2.52 w=1 l=0.15
X2 a_113_47 A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.088 ps=0.92 w=0.65 l=0.15
X3 VGND B a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A B 3.1e-17
Cw1 A VGND 5.2e-17
Cw2 VPWR Y 1.1e-16
Cw3 a_113_47 VGND 2.4e-17
.ends kit_nand2

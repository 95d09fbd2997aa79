* ----------------------------------------------------------------------
* kit_library.spice  Library-style file with several subcircuits
* ----------------------------------------------------------------------

.subckt kit_inv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt kit_lsbuf A LOWLVPWR VGND VNB VPB VPWR
+ X
X0 LOWLVPWR A a_50_297# LOWLVPWR sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 a_424_82# A a_50_297# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 a_424_82# A a_200_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 VGND a_50_297# a_300_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X4 VPWR a_300_47# a_200_47# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X5 VPWR a_200_47# a_300_47# VPB sky130_fd_pr__pfet_01v8_hvt w=790000u l=150000u
X6 X a_300_47# a_424_82# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X7 X a_300_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt kit_buf A VGND VNB VPB VPWR X
X0 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

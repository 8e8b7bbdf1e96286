*----------------------------------------------------------------------------
* netlist_port.sp : X1 source reversed, positive node on port B
*----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
Vage_X0 X0_gate A 0.04
X0 Y X0_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
Vage_X1 B X1_gate 0.05
X1 VPWR X1_gate Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends sky130_fd_sc_hd__nand2_1

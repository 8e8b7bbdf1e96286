*----------------------------------------------------------------------------
* netlist_extracted_nmos_gate.sp : extracted nand2_1, a source on the gate of the NMOS X1
*----------------------------------------------------------------------------
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
Vage_X0 X0_gate A 0.04
X0 VPWR X0_gate Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
Vage_X1 X1_gate A 0.04
X1 Y X1_gate a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_113_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
Vage_X3 X3_gate B 0.05
X3 Y X3_gate VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
Cw0 A B 5.096e-17
Cw1 A VGND 9.49e-18
Cw2 A VPWR 4.807e-17
Cw3 A Y 8.548e-17
Cw4 B VGND 5.44e-17
Cw5 B VPWR 5.148e-17
Cw6 B Y 4.807e-17
Cw7 VGND Y 1.39e-16
Cw8 VPWR Y 2.1151e-16
Cw9 Y a_113_47 9.37e-18
.ends sky130_fd_sc_hd__nand2_1

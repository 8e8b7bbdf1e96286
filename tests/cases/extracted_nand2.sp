*----------------------------------------------------------------------------
* extracted_nand2.sp : nand2_1 in the form of a C-only extraction
*----------------------------------------------------------------------------
* rule_cell holds one port of each kind for the input rule: A on gates and
* capacitors, G on a gate only, D on a diffusion and capacitors, C on
* capacitors only, R on a gate and a resistor, K on a gate and a bulk.
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
X1 Y A a_113_47 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X2 a_113_47 B VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
X3 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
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

.subckt rule_cell A G D C R K VGND VNB VPB VPWR
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 n1 G VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 D n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 R VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 R n2 sky130_fd_pr__res_generic_po w=0.48 l=0.045
X5 n3 K VGND K sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
Cw0 A VGND 1e-17
Cw1 A D 2e-17
Cw2 D VPWR 3e-17
Cw3 C VGND 4e-17
.ends rule_cell

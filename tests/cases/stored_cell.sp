*----------------------------------------------------------------------------
* stored_cell.sp : flip-flop ports on a small subcircuit for the stored-state reader tests
*----------------------------------------------------------------------------
.subckt tdff CLK D VGND VNB VPB VPWR Q
X0 VPWR m Q VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 m CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

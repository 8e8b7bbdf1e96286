*----------------------------------------------------------------------------
* netlist_tie.sp : inverter beside two tie resistors, one port on each end
*----------------------------------------------------------------------------
.subckt tie_inverter A VGND VNB VPB VPWR Y HI LO
XR0 VGND LO sky130_fd_pr__res_generic_po w=480000u l=45000u
XR1 HI VPWR sky130_fd_pr__res_generic_po w=480000u l=45000u
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends tie_inverter

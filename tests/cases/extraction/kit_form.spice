* iris-pincap test case: an inverter in the kit's unit form, W and L in model-scale units with a u suffix
.subckt sky130_fd_sc_hd__caseinv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

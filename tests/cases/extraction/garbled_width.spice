* iris-pincap test case: the inverter with a W that is not a SPICE number
.subckt sky130_fd_sc_hd__caseinv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

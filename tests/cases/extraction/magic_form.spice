* iris-pincap test case: the same inverter as Magic's ext2spice writes it, W and L as bare numbers
.subckt sky130_fd_sc_hd__caseinv A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.1092 ps=1.36 w=0.42 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 A VGND 0.32f
C1 Y VGND 0.41f
.ends

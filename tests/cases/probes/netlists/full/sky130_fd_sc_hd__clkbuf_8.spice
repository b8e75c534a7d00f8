* Hand-made netlist of the well capacitor probe test
* C0 and C1 lie between VPB and VNB, written in both orders: 0.75 fF + 0.5 fF = 1.25 fF.
* C2 touches VPB alone and stays out of the total.
.subckt sky130_fd_sc_hd__clkbuf_8 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
C0 VPB VNB 0.75f
C1 VNB VPB 500e-18
C2 VPB VPWR 2f
.ends

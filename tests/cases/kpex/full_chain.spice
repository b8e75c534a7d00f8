* A chain of four inverters, A to X, written as Magic's full pass writes a cell.
* Hand-made for tests/test_kpex.py. Totals by hand, in fF: A 0.28, a_27_47# 0.15,
* a_110_47# 0.17, a_215_47# 0.27, X 0.55.

.subckt sky130_fd_sc_hd__test_chain A VGND VNB VPB VPWR X
X0 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X1 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 VPWR a_27_47# a_110_47# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X3 VGND a_27_47# a_110_47# VNB sky130_fd_pr__special_nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 a_215_47# a_110_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 a_215_47# a_110_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X6 X a_215_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X7 X a_215_47# VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1134 pd=1.38 as=0.0588 ps=0.7 w=0.42 l=0.15
C0 A VNB 0.2f
C1 A a_27_47# 0.05f
C2 VGND A 0.03f
C3 a_27_47# a_110_47# 0.1f
C4 X VNB 0.4f
C5 X a_215_47# 0.15f
C6 VPWR VPB 0
C7 a_110_47# VGND 0.07f
C8 a_215_47# VPWR 0.12f
.ends

* Inverter whose port list and one device line run over continuation lines
.param supply = 1.8
.subckt inv A Y
+ VGND VPWR
M1 Y A VGND VGND sky130_fd_pr__nfet_01v8
+ w=0.65 l=0.15
M2 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

* Test cell of the hand gate capacitance: one device in each bin of card_fet.spice
.subckt test_inverter A VGND VNB VPB VPWR Y
X0 Y A VGND VNB test_nfet w=0.42 l=0.15
X1 Y A VPWR VPB test_nfet w=2 l=0.15
.ends

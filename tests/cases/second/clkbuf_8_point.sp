* Second simulation of one clkbuf_8 point, written apart from the project's decks
* A rises at 1 ns and falls at 6 ns with a 0.2041 ns full ramp; X drives 1 fF.
.lib "{models}" tt
.include "{netlist}"
.temp 25
Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0
Vin A 0 pwl(0 0 1n 0 1.2041n 1.8 6n 1.8 6.2041n 0)
Xdut A VGND VNB VPB VPWR X sky130_fd_sc_hd__clkbuf_8
Cload X 0 1f
.control
set num_threads=1
tran 1p 11n 0 1p
meas tran q_rise integ i(Vin) from=1n to=6n
meas tran q_fall integ i(Vin) from=6n to=11n
meas tran qe_rise integ i(Vin) from=1n to=1.2041n
meas tran qe_fall integ i(Vin) from=6n to=6.2041n
echo "second q_rise=$&q_rise q_fall=$&q_fall qe_rise=$&qe_rise qe_fall=$&qe_fall"
.endc
.end

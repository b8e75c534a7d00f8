* iris-pincap boundary-net effective capacitance deck: net {net}, corner {corner}, driver {driver}
* A ramp source drives the root of the full RC tree through the driver
* resistance. The charge delivered up to the driver output's 50 % crossing,
* over half the swing, is the effective capacitance.
.include "{netlist}"

* ramp source and driver resistance
Vramp source 0 PWL(0 0 {ramp} {vdd})
Rdriver source driver {ohms}
Vsense driver {root} 0

* Integrate the delivered current on 1 fF, so that the node reads femtocoulombs.
Fcharge 0 ncharge Vsense 1
Ccharge ncharge 0 1f
.ic v(ncharge)=0

.control
set num_threads=1
tran {step} {stop} 0 {step}
meas tran t_half when v(driver)={half} rise=1
meas tran q_half find v(ncharge) when v(driver)={half} rise=1
echo "point=0 t_half=$&t_half q_half=$&q_half"
.endc
.end

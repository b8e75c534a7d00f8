* iris-pincap held-output deck: {cell} {pins}, corner {corner}, {variant} netlist
* Each point drives one input pin up and down through linear ramps, with the
* other inputs at a side state, and reads the charge each edge draws while
* every output is clamped by an ideal source at its level before the edge.
.lib "{models}" {section}
.include "{netlist}"
.temp {temp}
* Integrate with gear: the trapezoidal rule rings by about a millivolt on a
* lightly loaded output and trips the 0.1 % settle check.
.options method=gear

* supplies
Vvpwr VPWR 0 {vdd}
Vvpb VPB 0 {vdd}
Vvgnd VGND 0 0
Vvnb VNB 0 0

* inputs: levels are set point by point with alter
{sources}

* loads: values are set point by point with alter
{loads}
{fixtures}

* output clamps: levels are set point by point with alter
{clamps}
Xdut {ports} {subckt}

* Integrate each source current on a 1 F capacitor so that the charge comes from
* the simulator's own integration, not from the saved time points. Start them at
* zero with .ic: a resistor to ground would hold the leakage current times its
* value, and that offset swamps femtocoulombs in double precision.
{integrators}
Fsupply 0 nsupply Vvpwr 1
Csupply nsupply 0 1
.ic {initial}

.control
set num_threads=1
{points}
.endc
.end

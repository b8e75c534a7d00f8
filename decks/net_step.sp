* iris-pincap boundary-net step deck: net {net}, corner {corner}
* An ideal step drives the root of the full RC tree. An integrator at each sink
* reads the area between the source and the sink, which for a step of vdd is
* vdd times the area above the sink's normalised step response.
.include "{netlist}"

* step at the root
Vstep {root} 0 PWL(0 0 {rise} {vdd})

* Integrate each area on 1 pF, so that the node reads volt-picoseconds.
{integrators}
.ic {initial}

.control
set num_threads=1
tran {step} {stop} 0 {step}
{measures}
echo "point=0 {fields}"
.endc
.end

# Test net floating: a segment that no path from the root reaches
name = "floating"
root = "pin"
sections = 4
ramp_ns = 0.05

[drivers]
strong = 100.0
typical = 1000.0
weak = 4000.0

[[segments]]
from = "pin"
to = "a"
layer = "met1"
width_um = 0.14
length_um = 10.0

[[segments]]
from = "c"
to = "d"
layer = "met1"
width_um = 0.14
length_um = 10.0

[[loads]]
node = "a"
instance = "u_mux"
cell = "mux2i_1"
pin = "S"

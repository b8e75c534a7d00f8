* Test model library of the hand gate capacitance: one section with one include
.lib tt
.param corner_factor = 1
.include card_fet.spice
.endl tt

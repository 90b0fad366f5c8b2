kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["edk_inv_1"]
schematic = "cells/{cell}/{cell}.cdl"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

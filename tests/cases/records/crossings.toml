# two crossings for the tests of scripts/records.py
kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["core", "divider"]
schematic = "circuits/{cell}.sp"

[[cell]]
name = "core"
layout = "build/gds/core.gds"

[[corner]]
name = "tt_hot"
process = "tt"
vdd = 1.1
temp = 85

[[corner]]
name = "ss_wcs_cold"
process = "ss"
vdd = 1.1
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

# A sign-off configuration that lists one cell
kind = "analog"
kit = "sky130"

[library]
cells = ["dev_res_xhigh_po_0p69_l2p5"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

# A sign-off configuration that lists no cells
kind = "analog"
kit = "sky130"

[library]
cells = []
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"

# One pfet in an n-well, with a closed n-tap ring inside the well around it
top = "nwell"
schematic = "nwell.spice"

[[row]]
origin = [0, 0]
w = 1.0
l = 0.5
sd = ["S", "D"]
gates = ["G"]
well = "n"

[[box]]
layer = "nwell"
um = [-1.5, -1.5, 3.0, 2.5]

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "nsdm"
um = [-1.0, -1.0, 2.5, -0.7]
[[box]]
layer = "tap"
implant = "nsdm"
um = [-1.0, 1.7, 2.5, 2.0]
[[box]]
layer = "tap"
implant = "nsdm"
um = [-1.0, -1.0, -0.7, 2.0]
[[box]]
layer = "tap"
implant = "nsdm"
um = [2.2, -1.0, 2.5, 2.0]

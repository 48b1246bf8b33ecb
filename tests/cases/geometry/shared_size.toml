# The pair of pair.toml, and above it in the same ring a second pair of the same size on source S2 that the
# schematic gives no dummies. Only the first pair asks for dummies, so the layout is what the design wants.
base = "pair.toml"
top = "shared_size"
schematic = "shared_size.spice"

[[row]]
origin = [0, 4.0]
w = 2.0
l = 0.5
sd = ["S2", "DC", "S2", "DD", "S2"]
gates = ["GC", "GC", "GD", "GD"]

# Open the top side between the corners, and raise it above the second pair
[[erase]]
layers = ["tap", "psdm", "li", "met1"]
um = [-1.15, 3.1, 7.65, 3.6]

[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 7.2, 8.0, 7.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 3.0, -1.2, 7.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [7.7, 3.0, 8.0, 7.5]

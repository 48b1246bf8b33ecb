# Two pairs of one size on the same source and bulk, each inside its own closed p-tap ring, the second
# ring 6 um above the first. Each pair is enclosed, so the layout is what the design wants.
top = "miss_split_group"
schematic = "miss_split_group.spice"

[[row]]
origin = [0, 0]
w = 2.0
l = 0.5
sd = ["S", "DA", "S", "DB", "S"]
gates = ["GA", "GA", "GB", "GB"]

[[row]]
origin = [0, 6.0]
w = 2.0
l = 0.5
sd = ["S", "DC", "S", "DD", "S"]
gates = ["GC", "GC", "GD", "GD"]

# First ring: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, 6.0, -1.2]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 3.2, 6.0, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, -1.2, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [5.7, -1.5, 6.0, 3.5]

# Second ring: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 4.5, 6.0, 4.8]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 9.2, 6.0, 9.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 4.5, -1.2, 9.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [5.7, 4.5, 6.0, 9.5]

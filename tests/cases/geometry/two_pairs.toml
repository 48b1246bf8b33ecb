# Two pairs in one closed p-tap ring: C C D D with l = 0.5 (gate pitch 1.0 um, centroid offset 2.0 um) in the lower row,
# E E F F with l = 1.0 (gate pitch 1.5 um, offset 3.0 um) in the upper row.
top = "two_pairs"
schematic = "two_pairs.spice"

[[row]]
origin = [0, 0]
w = 2.0
l = 0.5
sd = ["S", "DC", "S", "DD", "S"]
gates = ["GC", "GC", "GD", "GD"]

[[row]]
origin = [0, 4.0]
w = 2.0
l = 1.0
sd = ["S", "DE", "S", "DF", "S"]
gates = ["GE", "GE", "GF", "GF"]

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, 8.5, -1.2]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 7.2, 8.5, 7.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, -1.2, 7.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [8.2, -1.5, 8.5, 7.5]

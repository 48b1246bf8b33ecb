# Pair A A B B in one row with a dummy at each end, inside a closed p-tap ring with li and met1 on it.
# Gates sit at a 1.0 um pitch with centres at x = 0.75 + k, so A's centroid is at 2.25 um and B's at 4.25 um.
top = "pair"
schematic = "pair.spice"

[[row]]
origin = [0, 0]
w = 2.0
l = 0.5
sd = ["S", "S", "DA", "S", "DB", "S", "S"]
gates = ["B", "GA", "GA", "GB", "GB", "B"]

# Ring sides: bottom, top, left, right, on tap, li and met1
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, 8.0, -1.2]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, 3.2, 8.0, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-1.5, -1.5, -1.2, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [7.7, -1.5, 8.0, 3.5]
[[box]]
layer = "li"
um = [-1.5, -1.5, 8.0, -1.2]
[[box]]
layer = "li"
um = [-1.5, 3.2, 8.0, 3.5]
[[box]]
layer = "li"
um = [-1.5, -1.5, -1.2, 3.5]
[[box]]
layer = "li"
um = [7.7, -1.5, 8.0, 3.5]
[[box]]
layer = "met1"
um = [-1.5, -1.5, 8.0, -1.2]
[[box]]
layer = "met1"
um = [-1.5, 3.2, 8.0, 3.5]
[[box]]
layer = "met1"
um = [-1.5, -1.5, -1.2, 3.5]
[[box]]
layer = "met1"
um = [7.7, -1.5, 8.0, 3.5]
[[label]]
layer = "li"
text = "B"
at = [-1.35, 1.0]

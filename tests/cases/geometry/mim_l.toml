# L-shaped MiM array: 2 um units at a 3 um pitch, five columns (x = 0 to 12) in rows y = 0, 3 and 6, and
# three columns (x = 0 to 6) in rows y = 9 and 12, so the top right corner (x = 9 and 12, y = 9 and 12) is empty.
# The active units lie in the L's inner slots, each with a unit in all eight slots around it:
# T3 at (3, 3), T2 at (6, 3) and (3, 6), T1 at (9, 3) and (3, 9). The sixteen units on the L's edge, the inner
# corner included, are dummies with their tops on BOT. Unit centres lie 1 um inside each slot, so T1's centroid
# is at (7, 7) um, T2's at (5.5, 5.5) um and T3's at (4, 4) um, and the largest offset is T1 to T3, 4.243 um.
# One L-shaped met3 bottom plate under all, and a closed p-tap ring around the array.
top = "mim_l"
schematic = "mim_l.spice"

[[cap]]
at = [0, 0]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 0]
size = 2.0
top = "BOT"

[[cap]]
at = [6, 0]
size = 2.0
top = "BOT"

[[cap]]
at = [9, 0]
size = 2.0
top = "BOT"

[[cap]]
at = [12, 0]
size = 2.0
top = "BOT"

[[cap]]
at = [0, 3]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 3]
size = 2.0
top = "T3"

[[cap]]
at = [6, 3]
size = 2.0
top = "T2"

[[cap]]
at = [9, 3]
size = 2.0
top = "T1"

[[cap]]
at = [12, 3]
size = 2.0
top = "BOT"

[[cap]]
at = [0, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 6]
size = 2.0
top = "T2"

[[cap]]
at = [6, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [9, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [12, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [0, 9]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 9]
size = 2.0
top = "T1"

[[cap]]
at = [6, 9]
size = 2.0
top = "BOT"

[[cap]]
at = [0, 12]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 12]
size = 2.0
top = "BOT"

[[cap]]
at = [6, 12]
size = 2.0
top = "BOT"

# Bottom plate: the five columns of the lower rows, then the three columns above them
[[box]]
layer = "met3"
um = [-0.5, -0.5, 14.5, 8.5]
[[box]]
layer = "met3"
um = [-0.5, 8.5, 8.5, 14.5]
[[label]]
layer = "met3"
text = "BOT"
at = [-0.25, 4.0]

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, 16.5, -1.7]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, 16.2, 16.5, 16.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, -1.7, 16.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [16.2, -2.0, 16.5, 16.5]

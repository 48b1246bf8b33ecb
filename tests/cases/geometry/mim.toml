# MiM array: 2 um units at a 3 um pitch in four columns (x = 0, 3, 6, 9) and three rows (y = 0, 3, 6).
# T1 and T2 sit in the middle row at x = 3 and 6; the ten edge units are dummies with their tops on BOT.
# One met3 bottom plate under all, and a closed p-tap ring around the array.
top = "mim"
schematic = "mim.spice"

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
at = [0, 3]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 3]
size = 2.0
top = "T1"

[[cap]]
at = [6, 3]
size = 2.0
top = "T2"

[[cap]]
at = [9, 3]
size = 2.0
top = "BOT"

[[cap]]
at = [0, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [3, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [6, 6]
size = 2.0
top = "BOT"

[[cap]]
at = [9, 6]
size = 2.0
top = "BOT"

[[box]]
layer = "met3"
um = [-0.5, -0.5, 11.5, 8.5]
[[label]]
layer = "met3"
text = "BOT"
at = [-0.25, 4.0]

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, 13.5, -1.7]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, 10.2, 13.5, 10.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, -1.7, 10.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [13.2, -2.0, 13.5, 10.5]

# Two MiM units of 7 um along x by 4 um along y, as Magic's generator draws w = 7 and l = 4, drawn from boxes
# because [[cap]] draws squares only. T1 spans x = 0 to 7 and T2 x = 8 to 15, so their centres lie at 3.5 and
# 11.5 um and the centroid offset is 8 um. One met3 bottom plate under both, and a closed p-tap ring around them.
top = "mim_oblong"
schematic = "mim_oblong.spice"

# T1
[[box]]
layer = "capm"
um = [0, 0, 7, 4]
[[box]]
layer = "met4"
um = [0, 0, 7, 4]
[[box]]
layer = "via3"
um = [3.4, 1.9, 3.6, 2.1]
[[label]]
layer = "met4"
text = "T1"
at = [3.5, 2.0]

# T2
[[box]]
layer = "capm"
um = [8, 0, 15, 4]
[[box]]
layer = "met4"
um = [8, 0, 15, 4]
[[box]]
layer = "via3"
um = [11.4, 1.9, 11.6, 2.1]
[[label]]
layer = "met4"
text = "T2"
at = [11.5, 2.0]

# Bottom plate
[[box]]
layer = "met3"
um = [-0.5, -0.5, 15.5, 4.5]
[[label]]
layer = "met3"
text = "BOT"
at = [-0.25, 2.0]

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, 17.5, -1.7]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, 6.2, 17.5, 6.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.0, -2.0, -1.7, 6.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [17.2, -2.0, 17.5, 6.5]

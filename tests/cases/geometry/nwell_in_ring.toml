# The open n-well of nwell_open, now inside a closed p-tap ring drawn outside the well
base = "nwell_open.toml"

# Ring sides: bottom, top, left, right
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.5, -2.5, 4.0, -2.2]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.5, 3.2, 4.0, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [-2.5, -2.5, -2.2, 3.5]
[[box]]
layer = "tap"
implant = "psdm"
um = [3.7, -2.5, 4.0, 3.5]

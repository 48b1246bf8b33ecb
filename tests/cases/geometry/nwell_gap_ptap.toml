# The open n-well of nwell_open with the right side of its n-tap ring drawn in p-tap. The tap layer is closed,
# but no loop of one tap type holds the pfet.
base = "nwell_open.toml"

[[fill]]
layer = "tap"
implant = "psdm"
um = [2.1, -1.0, 2.5, 2.0]

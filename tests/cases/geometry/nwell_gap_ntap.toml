# The open n-well of nwell_open with the right side of its ring drawn again in n-tap, so the ring is closed
base = "nwell_open.toml"

[[fill]]
layer = "tap"
implant = "nsdm"
um = [2.1, -1.0, 2.5, 2.0]

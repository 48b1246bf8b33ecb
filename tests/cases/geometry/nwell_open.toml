# The pfet's n-well with the right side of its n-tap ring (tap and nsdm) gone, and no ring outside the well
base = "nwell.toml"

[[erase]]
layers = ["tap", "nsdm"]
um = [2.1, -1.1, 2.6, 2.1]

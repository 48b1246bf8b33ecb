# The pfet's n-well with the right side of its n-tap ring gone, and no ring outside the well
base = "nwell.toml"

[[erase]]
layers = ["tap"]
um = [2.1, -1.1, 2.6, 2.1]

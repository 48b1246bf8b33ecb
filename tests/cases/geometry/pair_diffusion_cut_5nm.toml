# The pair with a gap of 5 nm, one manufacturing grid step, in the p-tap (tap and psdm) of the ring's top side
base = "pair.toml"

[[erase]]
layers = ["tap", "psdm"]
um = [3.0, 3.1, 3.005, 3.6]

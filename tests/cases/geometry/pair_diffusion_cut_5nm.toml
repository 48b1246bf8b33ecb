# The pair with a gap of 5 nm, one manufacturing grid step, in the tap of the ring's top side
base = "pair.toml"

[[erase]]
layers = ["tap"]
um = [3.0, 3.1, 3.005, 3.6]

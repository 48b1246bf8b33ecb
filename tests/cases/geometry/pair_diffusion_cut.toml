# The pair with a 0.2 um gap in the p-tap (tap and psdm) of the ring's top side; li and met1 still run across it
base = "pair.toml"

[[erase]]
layers = ["tap", "psdm"]
um = [3.0, 3.1, 3.2, 3.6]

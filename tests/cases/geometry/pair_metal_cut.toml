# The pair with a 0.2 um gap in the li and met1 of the ring's top side; the tap runs across it
base = "pair.toml"

[[erase]]
layers = ["li", "met1"]
um = [3.0, 3.1, 3.2, 3.6]

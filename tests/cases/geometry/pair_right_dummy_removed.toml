# The pair with the right dummy's gate gone, so the row ends with a finger of B
base = "pair.toml"

[[erase]]
layers = ["poly"]
um = [5.4, -0.6, 6.1, 2.6]

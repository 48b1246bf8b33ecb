# The pair with the left dummy's gate gone, so the row starts with a finger of A
base = "pair.toml"

[[erase]]
layers = ["poly"]
um = [0.4, -0.6, 1.1, 2.6]

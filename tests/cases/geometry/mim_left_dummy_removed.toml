# The MiM array with the dummy of the left column's middle row (x = 0, y = 3) gone
base = "mim.toml"

[[erase]]
layers = ["capm", "met4", "via3"]
um = [-0.1, 2.9, 2.1, 5.1]

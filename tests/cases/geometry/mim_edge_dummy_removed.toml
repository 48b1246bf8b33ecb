# The MiM array with the dummy of the top row's second column (x = 3, y = 6) gone
base = "mim.toml"

[[erase]]
layers = ["capm", "met4", "via3"]
um = [2.9, 5.9, 5.1, 8.1]

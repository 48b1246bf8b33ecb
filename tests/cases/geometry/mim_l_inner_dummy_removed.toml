# The L-shaped MiM array with the dummy at (6, 9) gone. It sat on the L's inner edge, beside T1's unit at
# (3, 9), so that unit now has an empty slot on its right.
base = "mim_l.toml"

[[erase]]
layers = ["capm", "met4", "via3"]
um = [5.9, 8.9, 8.1, 11.1]

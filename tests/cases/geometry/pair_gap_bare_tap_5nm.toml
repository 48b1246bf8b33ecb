# The pair's ring with its 5 nm gap filled with tap under no implant
base = "pair_diffusion_cut_5nm.toml"

[[fill]]
layer = "tap"
um = [3.0, 3.2, 3.005, 3.5]

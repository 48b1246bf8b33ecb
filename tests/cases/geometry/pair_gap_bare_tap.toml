# The pair's ring with its 0.2 um gap filled with tap under no implant, which is neither p-tap nor n-tap
base = "pair_diffusion_cut.toml"

[[fill]]
layer = "tap"
um = [3.0, 3.2, 3.2, 3.5]

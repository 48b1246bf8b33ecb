# The pair's ring with its 0.2 um gap filled with tap under both psdm and nsdm, which is neither p-tap nor n-tap
base = "pair_diffusion_cut.toml"

[[fill]]
layer = "tap"
implant = "psdm"
um = [3.0, 3.2, 3.2, 3.5]
[[fill]]
layer = "nsdm"
um = [3.0, 3.2, 3.2, 3.5]

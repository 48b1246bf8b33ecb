# The pair's ring with its 0.2 um gap filled again with p-tap, so the ring is closed in p-tap
base = "pair_diffusion_cut.toml"

[[fill]]
layer = "tap"
implant = "psdm"
um = [3.0, 3.2, 3.2, 3.5]

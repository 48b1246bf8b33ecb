# The pair's p-tap ring with its 5 nm gap, one manufacturing grid step, filled with n-tap
base = "pair_diffusion_cut_5nm.toml"

[[fill]]
layer = "tap"
implant = "nsdm"
um = [3.0, 3.2, 3.005, 3.5]

# The pair's p-tap ring with its 0.2 um gap filled with n-tap. The tap layer is closed, but the ring is open,
# because the n-tap piece is another net across a junction.
base = "pair_diffusion_cut.toml"

[[fill]]
layer = "tap"
implant = "nsdm"
um = [3.0, 3.2, 3.2, 3.5]

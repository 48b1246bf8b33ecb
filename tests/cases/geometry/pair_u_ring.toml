# The pair with its ring's right side gone from tap, psdm, li and met1, so the ring is a U
base = "pair.toml"

[[erase]]
layers = ["tap", "psdm", "li", "met1"]
um = [7.6, -1.6, 8.1, 3.6]

# The pair with both dummy gates and their contacts gone, drawn against a schematic without dummies.
# The fingers keep their places, so A's centroid stays at 2.25 um and B's at 4.25 um.
base = "pair.toml"
top = "pair_no_dummies"
schematic = "pair_no_dummies.spice"

# Left and right dummy gates
[[erase]]
layers = ["poly", "licon", "li"]
um = [0.45, -0.6, 1.05, 2.6]
[[erase]]
layers = ["poly", "licon", "li"]
um = [5.45, -0.6, 6.05, 2.6]

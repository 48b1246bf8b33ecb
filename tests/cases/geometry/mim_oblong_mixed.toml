# The layout of mim_oblong against a schematic that writes T1 as w = 7 and l = 4 and T2 as w = 4 and l = 7
base = "mim_oblong.toml"
schematic = "mim_oblong_mixed.spice"

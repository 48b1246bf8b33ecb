# The layout of mim_oblong against a schematic that writes its units as w = 4 and l = 7
base = "mim_oblong.toml"
schematic = "mim_oblong_swapped.spice"

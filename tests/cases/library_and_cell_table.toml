# One cell listed in the library and again in a [[cell]] table
[library]
cells = ["dev_res_xhigh_po_0p69_l2p5"]

[[cell]]
name = "dev_res_xhigh_po_0p69_l2p5"
parasitics = "rc"

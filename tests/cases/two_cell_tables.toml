# One cell named by two [[cell]] tables
[[cell]]
name = "dev_res_xhigh_po_0p69_l2p5"

[[cell]]
name = "dev_res_xhigh_po_0p69_l2p5"
parasitics = "rc"

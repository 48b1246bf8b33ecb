# One cell listed twice in the library
[library]
cells = ["dev_res_xhigh_po_0p69_l2p5", "dev_res_xhigh_po_0p69_l2p5"]

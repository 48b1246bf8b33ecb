# Two cells, the second one below the resistor's limit of l = 0.51 um
[library]
cells = ["dev_res_xhigh_po_0p69_l2p5", "dev_res_xhigh_po_0p69_l0p5"]

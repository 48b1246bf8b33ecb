# Three cells to draw at once
[library]
cells = ["dev_res_xhigh_po_0p69_l2p5", "dev_res_xhigh_po_0p69_l3", "dev_cap_mim_m3_1_w2_l2"]

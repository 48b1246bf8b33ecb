# A sign-off configuration cut short in the middle of its cell list
kind = "analog"

[library
cells = [
  "dev_res_xhigh_po_0p69_l2p5",

* Test input: nfet pair subcircuit with 3 fingers on A and 2 on B
.subckt pair_nfet_01v8_lvt_w4_l1_f2 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XA2 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XA3 DA GA S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XB1 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
XB2 DB GB S B sky130_fd_pr__nfet_01v8_lvt w=4 l=1
.ends

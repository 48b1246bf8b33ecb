* Test input: pfet pair subcircuit with 4 fingers on A and 6 on B
.subckt pair_pfet_01v8_lvt_w5_l1_f4 DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XA2 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XA3 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XA4 DA GA S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB1 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB2 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB3 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB4 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB5 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XB6 DB GB S B sky130_fd_pr__pfet_01v8_lvt w=5 l=1
.ends

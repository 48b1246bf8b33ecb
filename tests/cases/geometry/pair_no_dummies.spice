* Interdigitated pair A A B B with no dummies
.subckt pair_no_dummies DA DB GA GB S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

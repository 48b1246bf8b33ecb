* Two pairs of one size on the same source S and bulk B, no dummies
.subckt miss_split_group DA DB GA GB DC DD GC GD S B
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XC1 DC GC S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XC2 DC GC S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD1 DD GD S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD2 DD GD S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

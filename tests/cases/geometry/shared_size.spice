* The dummied pair of pair.spice and a second pair of the same size on its own source S2, drawn without dummies
.subckt shared_size DA DB GA GB S DC DD GC GD S2 B
XDUM1 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA2 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB1 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XB2 DB GB S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XDUM2 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XC1 DC GC S2 B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XC2 DC GC S2 B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD1 DD GD S2 B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD2 DD GD S2 B sky130_fd_pr__nfet_01v8 w=2 l=0.5
.ends

* Two pairs C C D D (l = 0.5) and E E F F (l = 1), no dummies
.subckt two_pairs DC DD DE DF GC GD GE GF S B
XC1 DC GC S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XC2 DC GC S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD1 DD GD S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XD2 DD GD S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XE1 DE GE S B sky130_fd_pr__nfet_01v8 w=2 l=1
XE2 DE GE S B sky130_fd_pr__nfet_01v8 w=2 l=1
XF1 DF GF S B sky130_fd_pr__nfet_01v8 w=2 l=1
XF2 DF GF S B sky130_fd_pr__nfet_01v8 w=2 l=1
.ends

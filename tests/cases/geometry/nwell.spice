* One pfet in an n-well
.subckt nwell D G S VDD
XM1 D G S VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
.ends

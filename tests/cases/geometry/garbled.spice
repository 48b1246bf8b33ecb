* A pair netlist cut short: the .subckt has no .ends, and one line is not SPICE
.subckt pair DA DB GA GB S B
XDUM1 S B S B sky130_fd_pr__nfet_01v8 w=2 l=0.5
XA1 DA GA S B sky130_fd_pr__nfet_01v8 w=2 l=zero

* L-shaped MiM array: T1 and T2 of two units each and T3 of one in the L's inner slots, sixteen dummies on its edge
.subckt mim_l T1 T2 T3 BOT
XC1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5 T3 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM1 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM2 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM3 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM4 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM5 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM6 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM7 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM8 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM9 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM10 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM11 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM12 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM13 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM14 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM15 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XDUM16 BOT BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends

* MiM array of four columns and three rows: T1 and T2 side by side in the middle row, ten dummies around them
.subckt mim T1 T2 BOT
XC1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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
.ends

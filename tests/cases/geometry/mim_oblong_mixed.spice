* The units of mim_oblong written one each way: T1 with w = 7 and l = 4, T2 with w = 4 and l = 7
.subckt mim_oblong T1 T2 BOT
XC1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=4
XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7
.ends

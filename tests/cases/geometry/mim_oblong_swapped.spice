* The units of mim_oblong written with w and l swapped, w = 4 and l = 7
.subckt mim_oblong T1 T2 BOT
XC1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7
XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=4 l=7
.ends

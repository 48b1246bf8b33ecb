* Two MiM units of w = 7 and l = 4, as drawn in mim_oblong
.subckt mim_oblong T1 T2 BOT
XC1 T1 BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=4
XC2 T2 BOT sky130_fd_pr__cap_mim_m3_1 w=7 l=4
.ends

* Test input: V-to-I converter of plain resistors and ideal sources, with a 5 mV copy amplifier offset
* RA = 1.5 MOhm and RB = 0.5 MOhm, so (RA + RB) / RB = 4 and the offset referred to VIN is 20 mV
* V(RCT) = V(VM) + 5 mV; RC = 1.0 MOhm
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB
Ebuffer BOUT VSS VIN VSS 1
RA1 BOUT RAM 750k
RA2 RAM VM 750k
RB1 VM RBM 250k
RB2 RBM STRB 250k
Ecopy RCTI VSS VM VSS 1
Voffset RCT RCTI 5m
RC1 RCT RCM 500k
RC2 RCM RCB 500k
Rout IOUT VSS 1meg
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

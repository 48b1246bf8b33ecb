* Test input: V-to-I converter of plain resistors and ideal sources, with a copy gain error and a square term
* RA = 1.1 MOhm, RB = 0.9 MOhm, RC = 1.0 MOhm, so VIN RB / ((RA + RB) RC) = 0.45 uA/V VIN
* IOUT = (1 + e) 0.45 uA/V VIN + s VIN^2 with e = -0.04 and s = 10 nA/V^2, at either IOUT voltage
* Copy error e + s VIN / 0.45 uA/V: -3.5556 % at 0.2 V, -0.4444 % at 1.6 V; error_pct 3.5556
* IOUT 86.8 nA at 0.2 V and 716.8 nA at 1.6 V; worst distance from the line 0.315 s = 3.15 nA
* nonlinearity_pct = 100 * 3.15 / 716.8 = 0.43945
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB
Ebuffer BOUT VSS VIN VSS 1
RA1 BOUT RAM 550k
RA2 RAM VM 550k
RB1 VM RBM 450k
RB2 RBM STRB 450k
Ecopy RCT VSS VM VSS 1
RC1 RCT RCM 500k
RC2 RCM RCB 500k
Bcopy VSS IOUT I = 0.96 * 0.45e-6 * V(VIN) + 10e-9 * V(VIN) * V(VIN)
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

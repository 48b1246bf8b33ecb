* Test input: V-to-I converter whose copy loop has three equal poles
* Buffer as in two_loops.spice: PM = 49.54 deg at 75.60 kHz
* Copy, CFB to RCT: T(s) = 4 / (1 + s/p)^3 with f = 10.000 kHz
*   |T| = 1 where (1 + x^2)^1.5 = 4, x = f/fp = 1.2328, so PM = 180 - 3 atan(x) = 27.14 deg
*   The phase is -180 deg at x = tan(60 deg) = 1.732, where |T| = 4/8, so GM = 6.02 dB
* At DC RCT = VM 4/5, with RA = RB so that VM = BOUT/2
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB

* Buffer
Gbuffer1 VSS NB1 VIN BINN 100u
Rbuffer1 NB1 VSS 1meg
Cbuffer1 NB1 VSS 1.6n
Gbuffer2 VSS NB2 NB1 VSS 100u
Rbuffer2 NB2 VSS 100k
Cbuffer2 NB2 VSS 18p
Ebuffer BOUT VSS NB2 VSS 1

* String
RA1 BOUT RAM 250k
RA2 RAM VM 250k
RB1 VM RBM 250k
RB2 RBM STRB 250k

* Copy loop
Gcopy1 VSS NC1 VM CFB 1u
Rcopy1 NC1 VSS 1meg
Ccopy1 NC1 VSS 15.915p
Gcopy2 VSS NC2 NC1 VSS 1u
Rcopy2 NC2 VSS 1meg
Ccopy2 NC2 VSS 15.915p
Gcopy3 VSS NC3 NC2 VSS 4u
Rcopy3 NC3 VSS 1meg
Ccopy3 NC3 VSS 15.915p
Ecopy RCT VSS NC3 VSS 1
RC1 RCT RCM 500k
RC2 RCM RCB 500k
Gout VSS IOUT RCT RCB 1u

* Bias pins
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

* Test input: V-to-I converter whose copy loop has 34 dB at DC
* Buffer as in two_loops.spice: PM = 49.54 deg at 75.60 kHz
* Copy, CFB to RCT: A0 = 200 * 0.25 = 50, f1 = 9.947 Hz, f2 = 53.05 kHz
*   |T| = 1 at 0.497 kHz, PM = 90.61 deg
* At DC BOUT = VIN 1000/1001 and RCT = VM 50/51, with RA = RB so that VM = BOUT/2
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
Gcopy1 VSS NC1 VM CFB 200u
Rcopy1 NC1 VSS 1meg
Ccopy1 NC1 VSS 16n
Gcopy2 VSS NC2 NC1 VSS 2.5u
Rcopy2 NC2 VSS 100k
Ccopy2 NC2 VSS 30p
Ecopy RCT VSS NC2 VSS 1
RC1 RCT RCM 500k
RC2 RCM RCB 500k
Gout VSS IOUT RCT RCB 1u

* Bias pins
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

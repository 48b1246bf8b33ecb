* Test input: V-to-I converter whose buffer and copy loop are each two ideal gain stages
* Each loop gain is T(s) = A0 / ((1 + s/p1) (1 + s/p2)), with f = 1/(2 pi R C) for each pole
* Buffer, BINN to BOUT: A0 = 100 * 10 = 1000, f1 = 99.47 Hz, f2 = 88.42 kHz
*   |T| = 1 at 75.60 kHz, PM = 180 - atan(75.60k/99.47) - atan(75.60k/88.42k) = 49.54 deg
* Copy, CFB to RCT: A0 = 200 * 10 = 2000, f1 = 9.947 Hz, f2 = 53.05 kHz
*   |T| = 1 at 18.76 kHz, PM = 180 - atan(18.76k/9.947) - atan(18.76k/53.05k) = 70.56 deg
* At DC BOUT = VIN 1000/1001 and RCT = VM 2000/2001, with RA = RB so that VM = BOUT/2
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
Gcopy2 VSS NC2 NC1 VSS 100u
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

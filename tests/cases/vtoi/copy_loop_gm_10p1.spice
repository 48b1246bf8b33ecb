* Test input: V-to-I converter whose copy loop has a gain margin just over 10 dB
* Each loop is three equal poles, gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz;
* with A0 at DC, |T| = 1 where (1 + x^2)^1.5 = A0, x = f/fp, PM = 180 - 3 atan(x), and the phase is -180 deg
* at x = tan(60 deg) = 1.732, where |T| = A0/8, so GM = 20 log10(8/A0)
*   Buffer, BINN to BOUT: A0 = 2: UGF = 7.664 kHz, PM = 67.60 deg, GM = 12.04 dB, gain at 1 Hz 6.021 dB
*   Copy, CFB to RCT: A0 = 2.5: UGF = 9.176 kHz, PM = 52.38 deg, GM = 10.103 dB, gain at 1 Hz 7.959 dB, the lower margins
* At DC RCT = VM 2.5/(1 + 2.5), with RA = RB so that VM = BOUT/2
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB

* Buffer
Gbuffer1 VSS NB1 VIN BINN 1u
Rbuffer1 NB1 VSS 1meg
Cbuffer1 NB1 VSS 15.915p
Gbuffer2 VSS NB2 NB1 VSS 1u
Rbuffer2 NB2 VSS 1meg
Cbuffer2 NB2 VSS 15.915p
Gbuffer3 VSS NB3 NB2 VSS 2u
Rbuffer3 NB3 VSS 1meg
Cbuffer3 NB3 VSS 15.915p
Ebuffer BOUT VSS NB3 VSS 1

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
Gcopy3 VSS NC3 NC2 VSS 2.5u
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

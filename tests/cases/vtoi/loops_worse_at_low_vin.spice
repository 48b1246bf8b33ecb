* Test input: V-to-I converter whose loop gains fall with VIN, so that both loops have their least margins at 0.2 V
* Each loop is three equal poles, gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz;
* with A0 at DC, |T| = 1 where (1 + x^2)^1.5 = A0, x = f/fp, PM = 180 - 3 atan(x), and the phase is -180 deg
* at x = tan(60 deg) = 1.732, where |T| = A0/8, so GM = 20 log10(8/A0)
*   Buffer, BINN to BOUT: A0 = 3.0 - VIN/V, the mirror of loops_worse_at_high_vin.spice about 0.9 V
*     0.2 V: A0 = 2.8, UGF = 9.933 kHz, PM = 45.58 deg, GM = 9.119 dB, gain at 1 Hz 8.943 dB
*     1.6 V: A0 = 1.4, UGF = 5.015 kHz, PM = 100.10 deg, GM = 15.14 dB, gain at 1 Hz 2.923 dB
*   Copy, CFB to RCT: A0 = 2.7 - VIN/V
*     0.2 V: A0 = 2.5, UGF = 9.176 kHz, PM = 52.38 deg, GM = 10.10 dB, gain at 1 Hz 7.959 dB
*     1.6 V: A0 = 1.1, UGF = 2.561 kHz, PM = 136.90 deg, GM = 17.23 dB, gain at 1 Hz 0.828 dB
*   Lower of both loops: PM = 45.58 deg and GM = 9.119 dB, both the buffer loop's
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB

* Buffer
Gbuffer1 VSS NB1 VIN BINN 1u
Rbuffer1 NB1 VSS 1meg
Cbuffer1 NB1 VSS 15.915p
Gbuffer2 VSS NB2 NB1 VSS 1u
Rbuffer2 NB2 VSS 1meg
Cbuffer2 NB2 VSS 15.915p
Bbuffer3 VSS NB3 I = (3u - 1u * V(VIN)) * V(NB2)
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
Bcopy3 VSS NC3 I = (2.7u - 1u * V(VIN)) * V(NC2)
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

* Test input: V-to-I converter whose buffer loop is conditionally stable, its phase beyond -180 deg from
* below the sweep's 1 Hz start until it rises back through -180 deg with |T| far above unity
* Buffer, BINN to BOUT: T = A0 (1 + s/z)^2 / (1 + s/p)^3 with A0 = 100^4 = 1e8,
* p = 1/(2 pi 1 MOhm 1.5915 uF) = 0.1000 Hz and z = 1 kOhm / (2 pi 15.915 H) = 10.00 Hz, the zeros from gm into R + L
*   Phase -3 atan(f/p) + 2 atan(f/z): -241.4 deg at 1 Hz, which wraps to +118.6 deg, so the rise through -180 deg
*   at 9.696 Hz, with |T| = 46.56 dB, reads as a rise through +180 deg. It fell through -180 deg at 0.178 Hz.
*   |T| = 1 at 1.000 kHz with the phase at -91.1 deg, which alone would read as PM = 88.87 deg
*   Gain at 1 Hz: 99.96 dB
* Copy, CFB to RCT: three equal poles, gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz,
*   T = 2 / (1 + s/p)^3: UGF = 7.664 kHz, PM = 67.60 deg, GM = 12.04 dB, gain at 1 Hz 6.021 dB
* At DC RCT = VM 2/3, with RA = RB so that VM = BOUT/2
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB

* Buffer
Gbuffer1 VSS NB1 VIN BINN 100u
Rbuffer1 NB1 VSS 1meg
Cbuffer1 NB1 VSS 1.5915u
Gbuffer2 VSS NB2 NB1 VSS 100u
Rbuffer2 NB2 VSS 1meg
Cbuffer2 NB2 VSS 1.5915u
Gbuffer3 VSS NB3 NB2 VSS 100u
Rbuffer3 NB3 VSS 1meg
Cbuffer3 NB3 VSS 1.5915u
Gbuffer4 VSS NB4 NB3 VSS 100m
Rbuffer4 NB4 MB4 1k
Lbuffer4 MB4 VSS 15.915
Gbuffer5 VSS NB5 NB4 VSS 1m
Rbuffer5 NB5 MB5 1k
Lbuffer5 MB5 VSS 15.915
Ebuffer BOUT VSS NB5 VSS 1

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
Gcopy3 VSS NC3 NC2 VSS 2u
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

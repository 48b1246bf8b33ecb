* Test input: V-to-I converter whose copy loop rises back above unity at VIN = 1.0 V through a resonant path
* Each loop is three equal poles, gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz
*   Buffer, BINN to BOUT: T = 2 / (1 + s/p)^3: UGF = 7.664 kHz, PM = 67.60 deg, GM = 12.04 dB, gain at 1 Hz 6.021 dB
*   Copy, CFB to RCT: T = 4 / (1 + s/p)^3: UGF = 12.33 kHz, PM = 27.14 deg, GM = 6.021 dB, gain at 1 Hz 12.04 dB
* At VIN = 1.0 V only, a second copy path adds 20 uA/V into R || L || C of 100 kOhm, 795.8 uH and 0.3183 pF,
* resonant at 10 MHz with Q = 2: |T| = 2 there, so it rises through unity at 6.57 MHz and falls again at
* 15.2 MHz, with its phase within 60 deg of 0 where |T| >= 1
* At DC RCT = VM 4/5, with RA = RB so that VM = BOUT/2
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
Gcopy3 VSS NC3 NC2 VSS 4u
Rcopy3 NC3 VSS 1meg
Ccopy3 NC3 VSS 15.915p
Bpath VSS NR I = (abs(V(VIN) - 1) < 0.01 ? 20u : 0) * (V(VM) - V(CFB))
Rpath NR VSS 100k
Lpath NR VSS 795.8u
Cpath NR VSS 0.3183p
Ecopy RCT MID NC3 VSS 1
Epath MID VSS NR VSS 1
RC1 RCT RCM 500k
RC2 RCM RCB 500k
Gout VSS IOUT RCT RCB 1u

* Bias pins
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

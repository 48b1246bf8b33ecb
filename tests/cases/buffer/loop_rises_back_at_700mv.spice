* Test input: buffer as three equal poles, with a resonant path at VIN = 0.7 V that lifts |T| back above unity
* Each stage is gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz; T(s) = 4 / (1 + s/p)^3
*   |T| = 1 where (1 + x^2)^1.5 = 4, x = f/fp = 1.2328: UGF = 12.33 kHz, PM = 180 - 3 atan(x) = 27.14 deg
*   The phase is -180 deg at x = tan(60 deg) = 1.732, where |T| = 4/8, so GM = 6.02 dB
*   Gain at 1 Hz: 20 log10(4) = 12.04 dB at every input
* At VIN = 0.7 V only, a second path adds 20 uA/V into R || L || C of 100 kOhm, 795.8 uH and 0.3183 pF,
* resonant at 10 MHz with Q = 2: |T| = 2 there, so it rises through unity at 6.57 MHz and falls again at
* 15.2 MHz. Its phase stays within 60 deg of 0 where |T| >= 1, so the rise is the only reason for no margin.
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Gfirst VSS N1 INP INN 1u
Rfirst N1 VSS 1meg
Cfirst N1 VSS 15.915p
Gsecond VSS N2 N1 VSS 1u
Rsecond N2 VSS 1meg
Csecond N2 VSS 15.915p
Gthird VSS N3 N2 VSS 4u
Rthird N3 VSS 1meg
Cthird N3 VSS 15.915p
Bpath VSS NR I = (abs(V(INP) - 0.7) < 0.01 ? 20u : 0) * (V(INP) - V(INN))
Rpath NR VSS 100k
Lpath NR VSS 795.8u
Cpath NR VSS 0.3183p
Eout OUT MID N3 VSS 1
Epath MID VSS NR VSS 1
Rbias IBIAS VSS 1meg
.ends

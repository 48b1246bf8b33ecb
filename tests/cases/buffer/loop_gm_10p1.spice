* Test input: buffer as three equal poles, T(s) = 2.5 / (1 + s/p)^3, with a gain margin just over 10 dB
* Each stage is gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz
*   |T| = 1 where (1 + x^2)^1.5 = 2.5, x = f/fp: UGF = 9176 Hz, PM = 180 - 3 atan(x) = 52.38 deg
*   The phase is -180 deg at x = tan(60 deg) = 1.732, where |T| = 2.5/8, so GM = 20 log10(8/2.5) = 10.103 dB
*   Gain at 1 Hz: 20 log10(2.5) = 7.959 dB
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Gfirst VSS N1 INP INN 1u
Rfirst N1 VSS 1meg
Cfirst N1 VSS 15.915p
Gsecond VSS N2 N1 VSS 1u
Rsecond N2 VSS 1meg
Csecond N2 VSS 15.915p
Gthird VSS N3 N2 VSS 2.5u
Rthird N3 VSS 1meg
Cthird N3 VSS 15.915p
Eout OUT VSS N3 VSS 1
Rbias IBIAS VSS 1meg
.ends

* Test input: buffer as three equal poles whose gain falls with VIN, T(s) = (3.8 - VIN/V) / (1 + s/p)^3,
* the mirror of loop_margin_falls_with_vin.spice about 0.9 V
* Each stage is gm R into R || C with R = 1 MOhm and C = 15.915 pF, so fp = 10.00 kHz
*   With A0 = 3.8 - VIN, |T| = 1 where (1 + x^2)^1.5 = A0, x = f/fp, PM = 180 - 3 atan(x), GM = 20 log10(8/A0)
*   VIN = 0.05 V: A0 = 3.75, UGF = 11.89 kHz, PM = 30.20 deg, GM = 6.581 dB, gain at 1 Hz 11.48 dB, the least
*   margins
*   VIN = 1.75 V: A0 = 2.05, UGF = 7.834 kHz, PM = 65.77 deg, GM = 11.83 dB, gain at 1 Hz 6.235 dB
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Gfirst VSS N1 INP INN 1u
Rfirst N1 VSS 1meg
Cfirst N1 VSS 15.915p
Gsecond VSS N2 N1 VSS 1u
Rsecond N2 VSS 1meg
Csecond N2 VSS 15.915p
Bthird VSS N3 I = (3.8u - 1u * V(INP)) * V(N2)
Rthird N3 VSS 1meg
Cthird N3 VSS 15.915p
Eout OUT VSS N3 VSS 1
Rbias IBIAS VSS 1meg
.ends

* Test input: buffer whose loop gain passes -180 deg twice while |T| is far above unity
* T(s) = A0 (1 + s/z)^2 / (1 + s/p)^3 with A0 = 100^3 * 10 = 1e7, p = 1/(2 pi 1 MOhm 15.915 nF) = 10.00 Hz
* and z = 1 kOhm / (2 pi 159.15 mH) = 1.000 kHz, the zeros from gm into R + L
*   Phase -3 atan(f/p) + 2 atan(f/z): down through -180 deg at 17.81 Hz with |T| = 121.4 dB, back up through
*   it at 969.6 Hz with |T| = 26.56 dB, least -242.0 deg between
*   |T| = 1 at 10.10 kHz with the phase at -101.1 deg, which alone would read as PM = 78.86 deg
*   Gain at 1 Hz: 139.87 dB
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Gfirst VSS N1 INP INN 100u
Rfirst N1 VSS 1meg
Cfirst N1 VSS 15.915n
Gsecond VSS N2 N1 VSS 100u
Rsecond N2 VSS 1meg
Csecond N2 VSS 15.915n
Gthird VSS N3 N2 VSS 100u
Rthird N3 VSS 1meg
Cthird N3 VSS 15.915n
Gfourth VSS N4 N3 VSS 10m
Rfourth N4 M4 1k
Lfourth M4 VSS 159.15m
Gfifth VSS N5 N4 VSS 1m
Rfifth N5 M5 1k
Lfifth M5 VSS 159.15m
Eout OUT VSS N5 VSS 1
Rbias IBIAS VSS 1meg
.ends

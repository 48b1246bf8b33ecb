* Step case: OUT follows INP through an ideal second-order low-pass, wn^2 / (s^2 + 2 zeta wn s + wn^2),
* made of a series R and L into C. With L = 10 uH and C = 100 pF, wn = 1/sqrt(L C) = 3.162e7 rad/s
* (fn = 5.033 MHz, ringing at fn sqrt(1 - zeta^2) = 5.008 MHz), and R = 2 zeta sqrt(L/C) = 63.2456 Ohm
* sets zeta = 0.1.
* Overshoot: exp(-pi zeta / sqrt(1 - zeta^2)) = exp(-0.31574) = 0.72925, so 72.92 % at every input.
* Each extremum is 0.72925 times the one before, so cycle k (a maximum and the minimum after it) swings
* 0.72925^(2k-1) (1 + 0.72925) of the step: 126.1, 67.1, 35.7, 19.0, 10.1, 5.4 %. Per cycle the swing
* falls by exp(-2 pi zeta / sqrt(1 - zeta^2)) = 0.5318, so cycle k is 0.5318^(k-1) of the first:
* 100, 53.2, 28.3, 15.0, 8.0 %. Four cycles exceed 10 % of the first at every input.
* The count is 4 for zeta from 0.0912 to 0.1213, so zeta = 0.1 is not at a boundary. Every counted swing
* is far above the floor of 1 % of the step, and the ringing decays with 1/(zeta wn) = 0.316 us, so the
* run has settled long before its last fifth.
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Edrive DRIVE VSS INP VSS 1
Rdamp DRIVE MID 63.2456
Lring MID TANK 10u
Cring TANK VSS 100p
Eout OUT VSS TANK VSS 1
Rbias IBIAS VSS 1meg
Rpd PD VSS 1meg
.ends

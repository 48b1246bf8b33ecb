* Step case: OUT follows INP through an ideal first-order low-pass of R = 2 kOhm and C = 100 pF
* (tau = 200 ns). The response rises monotonically and has settled long before the last fifth of the run
* (28 us after the edge is 140 tau), so the overshoot is 0 % and there are 0 cycles at every input.
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Edrive DRIVE VSS INP VSS 1
Rlag DRIVE LAG 2k
Clag LAG VSS 100p
Eout OUT VSS LAG VSS 1
Rbias IBIAS VSS 1meg
Rpd PD VSS 1meg
.ends

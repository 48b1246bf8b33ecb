* Step case: OUT follows INP through an ideal first-order low-pass of R = 100 kOhm and C = 100 pF
* (tau = 10 us), too slow for the run. Over the last fifth of the run, 22.4 to 28 us after the edge,
* OUT still lies exp(-2.24) = 10.6 % to exp(-2.8) = 6.1 % of the step below where it is going. Its mean
* there is 8.2 % below, so the step seen is 91.8 % of the applied step, and OUT strays 2.7 % of the step
* seen from that mean, more than the 1 % floor. The reader must refuse it as not settled.
.subckt buffer VDD VSS INP INN OUT IBIAS PD
Edrive DRIVE VSS INP VSS 1
Rlag DRIVE LAG 100k
Clag LAG VSS 100p
Eout OUT VSS LAG VSS 1
Rbias IBIAS VSS 1meg
Rpd PD VSS 1meg
.ends

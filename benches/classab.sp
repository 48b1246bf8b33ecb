* Buffer class-AB drive: peak over quiescent output current in a load step, sensed by replicas of the output devices

* Sizes of MPO and MNO
.param mpo_w = 1.00
.param mpo_l = 2
.param mno_w = 1.40
.param mno_l = 8

Xdut vdd 0 inp out out ibias pd buffer
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Ibias vdd ibias 50n

* Input step 0.4 V to 1.4 V and back, each level held 200 us
Vin inp 0 pulse(0.4 1.4 200u 10n 10n 200u 800u)

* Load string, 2 MOhm, and 10 pF
Xr1 out r1 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr2 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr3 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr4 r3 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Cload out 0 10p

* Diode clamps on the load's nodes, off between -0.3 V and VDD + 0.3 V. Without them Newton can settle on
* a false solution with these nodes near 1 kV, where the kit's voltage coefficient makes the body negative;
* a resistive clamp is not stiff enough to rule that out.
.model dclamp d is=1e-20
Vclamphigh clamphigh 0 {vdd + 0.3}
Vclamplow clamplow 0 -0.3
Dhigh0 out clamphigh dclamp
Dhigh1 r1 clamphigh dclamp
Dhigh2 r2 clamphigh dclamp
Dhigh3 r3 clamphigh dclamp
Dlow0 clamplow out dclamp
Dlow1 clamplow r1 dclamp
Dlow2 clamplow r2 dclamp
Dlow3 clamplow r3 dclamp
* Clamps on the nodes of the damping resistors R3 and R4 inside the buffer, which carry no current at
* DC and so can settle at a false solution like the load's nodes
Dhigh_nc3 xdut.nc3 clamphigh dclamp
Dhigh_n3_1 xdut.n3_1 clamphigh dclamp
Dhigh_n3_2 xdut.n3_2 clamphigh dclamp
Dhigh_n3_3 xdut.n3_3 clamphigh dclamp
Dhigh_n3_4 xdut.n3_4 clamphigh dclamp
Dhigh_n3_5 xdut.n3_5 clamphigh dclamp
Dhigh_nc4 xdut.nc4 clamphigh dclamp
Dhigh_n4_1 xdut.n4_1 clamphigh dclamp
Dhigh_n4_2 xdut.n4_2 clamphigh dclamp
Dhigh_n4_3 xdut.n4_3 clamphigh dclamp
Dhigh_n4_4 xdut.n4_4 clamphigh dclamp
Dhigh_n4_5 xdut.n4_5 clamphigh dclamp
Dlow_nc3 clamplow xdut.nc3 dclamp
Dlow_n3_1 clamplow xdut.n3_1 dclamp
Dlow_n3_2 clamplow xdut.n3_2 dclamp
Dlow_n3_3 clamplow xdut.n3_3 dclamp
Dlow_n3_4 clamplow xdut.n3_4 dclamp
Dlow_n3_5 clamplow xdut.n3_5 dclamp
Dlow_nc4 clamplow xdut.nc4 dclamp
Dlow_n4_1 clamplow xdut.n4_1 dclamp
Dlow_n4_2 clamplow xdut.n4_2 dclamp
Dlow_n4_3 clamplow xdut.n4_3 dclamp
Dlow_n4_4 clamplow xdut.n4_4 dclamp
Dlow_n4_5 clamplow xdut.n4_5 dclamp

* PMOS replica of MPO: gate follows GP, drain held at OUT
Xmpr pd_sense pg_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt w={mpo_w} l={mpo_l}
Epg pg_replica 0 xdut.gp 0 1
Vsensep pd_sense pd_held 0
Epd pd_held 0 out 0 1

* NMOS replica of MNO: gate follows GN, drain held at OUT
Xmnr nd_sense ng_replica 0 0 sky130_fd_pr__nfet_01v8_lvt w={mno_w} l={mno_l}
Eng ng_replica 0 xdut.gn 0 1
Vsensen nd_held nd_sense 0
End nd_held 0 out 0 1

.control
set num_threads=1

* Steps of 10 ns at most, as short as the input edges
tran 10n 600u 0 10n

* Rest currents just before the first step
meas tran ip_rest_a find i(vsensep) at=199u
meas tran in_rest_a find i(vsensen) at=199u

* Peaks: PMOS on the rising step, NMOS on the falling step
meas tran ip_peak_a max i(vsensep) from=200u to=400u
meas tran in_peak_a max i(vsensen) from=400u to=600u

let ratio_p = ip_peak_a / ip_rest_a
let ratio_n = in_peak_a / in_rest_a
let peak_ratio = min(ratio_p, ratio_n)
let ip_rest_na = 1e9 * ip_rest_a
let in_rest_na = 1e9 * in_rest_a
let ip_peak_ua = 1e6 * ip_peak_a
let in_peak_ua = 1e6 * in_peak_a
echo "ip_rest_na = $&ip_rest_na"
echo "in_rest_na = $&in_rest_na"
echo "ip_peak_ua = $&ip_peak_ua"
echo "in_peak_ua = $&in_peak_ua"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "peak_ratio = $&peak_ratio"
.endc
.end

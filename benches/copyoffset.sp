* V-to-I converter copy amplifier offset referred to VIN: (V(RCT) - V(VM)) (RA + RB) / RB at one input

Xdut vdd 0 vin iout pd ibuf iamp icasc bout bout rct rct 0 0 vtoi
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vin vin 0 {vin}
Vout iout 0 0.8

* Bias currents
Vbias vbias 0 {vdd}
Ibuf vbias ibuf 50n
Iamp vbias iamp 50n
Icasc icasc 0 50n

* Diode clamps on the nodes that a false DC solution can reach, off between -0.3 V and VDD + 0.3 V, as in
* the copy bench
.model dclamp d is=1e-20
Vclamphigh clamphigh 0 {vdd + 0.3}
Vclamplow clamplow 0 -0.3
Dhigh1 bout clamphigh dclamp
Dhigh2 xdut.ram clamphigh dclamp
Dhigh3 xdut.vm clamphigh dclamp
Dhigh4 xdut.rbm clamphigh dclamp
Dhigh5 rct clamphigh dclamp
Dhigh6 xdut.rcm clamphigh dclamp
Dlow1 clamplow bout dclamp
Dlow2 clamplow xdut.ram dclamp
Dlow3 clamplow xdut.vm dclamp
Dlow4 clamplow xdut.rbm dclamp
Dlow5 clamplow rct dclamp
Dlow6 clamplow xdut.rcm dclamp
Dhigh_gc xdut.gc clamphigh dclamp
Dhigh_nc3 xdut.xbuf.nc3 clamphigh dclamp
Dhigh_n3_1 xdut.xbuf.n3_1 clamphigh dclamp
Dhigh_n3_2 xdut.xbuf.n3_2 clamphigh dclamp
Dhigh_n3_3 xdut.xbuf.n3_3 clamphigh dclamp
Dhigh_n3_4 xdut.xbuf.n3_4 clamphigh dclamp
Dhigh_n3_5 xdut.xbuf.n3_5 clamphigh dclamp
Dhigh_nc4 xdut.xbuf.nc4 clamphigh dclamp
Dhigh_n4_1 xdut.xbuf.n4_1 clamphigh dclamp
Dhigh_n4_2 xdut.xbuf.n4_2 clamphigh dclamp
Dhigh_n4_3 xdut.xbuf.n4_3 clamphigh dclamp
Dhigh_n4_4 xdut.xbuf.n4_4 clamphigh dclamp
Dhigh_n4_5 xdut.xbuf.n4_5 clamphigh dclamp
Dlow_gc clamplow xdut.gc dclamp
Dlow_nc3 clamplow xdut.xbuf.nc3 dclamp
Dlow_n3_1 clamplow xdut.xbuf.n3_1 dclamp
Dlow_n3_2 clamplow xdut.xbuf.n3_2 dclamp
Dlow_n3_3 clamplow xdut.xbuf.n3_3 dclamp
Dlow_n3_4 clamplow xdut.xbuf.n3_4 dclamp
Dlow_n3_5 clamplow xdut.xbuf.n3_5 dclamp
Dlow_nc4 clamplow xdut.xbuf.nc4 dclamp
Dlow_n4_1 clamplow xdut.xbuf.n4_1 dclamp
Dlow_n4_2 clamplow xdut.xbuf.n4_2 dclamp
Dlow_n4_3 clamplow xdut.xbuf.n4_3 dclamp
Dlow_n4_4 clamplow xdut.xbuf.n4_4 dclamp
Dlow_n4_5 clamplow xdut.xbuf.n4_5 dclamp

.options noopiter

.control
set num_threads=1
op

* The string returns to ground, so (RA + RB) / RB is V(BOUT) / V(VM)
let offset_mv = 1000 * (v(rct) - v(xdut.vm))
let offset_vin_mv = offset_mv * v(bout) / v(xdut.vm)
echo "amp_offset_mv = $&offset_mv"
echo "offset_vin_mv = $&offset_vin_mv"
.endc
.end

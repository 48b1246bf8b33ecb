* V-to-I converter cascode bias: room of M2C and M2 above saturation at the ends of the input range, IOUT at 1.0 V

Xdut vdd 0 vin iout pd ibuf iamp icasc bout bout rct rct 0 0 vtoi
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vin vin 0 0.2
Vout iout 0 1.0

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

* Read M2C at the bottom of the range, where its gate-source voltage is least. The model gives a pfet's
* vds and vdsat as magnitudes.
op
let m2c_room_mv = 1000 * (@m.xdut.xm2c.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm2c.msky130_fd_pr__pfet_01v8[vdsat])
let icasc_v = v(icasc)
echo "m2c_room_mv = $&m2c_room_mv"
echo "icasc_v = $&icasc_v"

* Read M2 at the top of the range, where its saturation voltage is largest
alter vin dc = 1.6
op
let m2_room_mv = 1000 * (@m.xdut.xm2.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let gate_v = v(xdut.g)
echo "m2_room_mv = $&m2_room_mv"
echo "gate_v = $&gate_v"
.endc
.end

* V-to-I converter current copy: IOUT against VIN RB / ((RA + RB) RC), VIN 0.2 to 1.6 V, IOUT held at 0.6 and 1.0 V

Xdut vdd 0 vin iout pd ibuf iamp icasc bout bout rct rct strb rcb vtoi
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vin vin 0 0.2
Vout iout 0 0.6

* Bias currents from their own rail, so that the supply current is the cell's own
Vbias vbias 0 {vdd}
Ibuf vbias ibuf 50n
Iamp vbias iamp 50n
Icasc icasc 0 50n

* The string and RC return through ammeters
Vstring strb 0 0
Vrc rcb 0 0

* Diode clamps on the resistor nodes, off between -0.3 V and VDD + 0.3 V. Without them Newton can settle
* on a false solution with these nodes near 1 kV, where the kit's voltage coefficient makes the body
* negative. The inner nodes of the string and of RC are reached by their names in the cell. The saturation
* current is large enough that a clamp holds its node within a few hundred mV of its rail: with 1e-20 A the
* sweep of one mismatch sample at ff_hot settled at VIN = 0.4 V with BOUT at 3.17 V and VM at -0.96 V.
* Inside the range each clamp is reverse biased and leaks no more than its saturation current.
.model dclamp d is=1e-14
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
* Clamps on GC, between RZ and MC, and on the nodes of the buffer's damping resistors R3 and R4. They
* carry no current at DC and so can settle at a false solution like the string's nodes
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

* Go straight to gmin stepping: a plain Newton start can run the resistor nodes far enough out to overflow
* the kit's resistor expression, which ngspice reports as an error
.options noopiter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep VIN by 50 mV at each held IOUT voltage, and write the table that python -m visal.copybench reads
foreach held 600 1000
  let volts = $held / 1000
  alter vout dc = $&volts
  dc vin 0.2 1.6 0.05
  let string_a = i(vstring)
  let rc_a = i(vrc)
  let iout_a = i(vout)
  let supply_a = -i(vsupply)
  let bout_v = v(bout)
  let vm_v = v(xdut.vm)
  let rct_v = v(rct)
  wrdata copy_{$held}mv.txt bout_v vm_v rct_v string_a rc_a iout_a supply_a
  echo "wrote copy_{$held}mv.txt"
end
.endc
.end

* V-to-I converter start-up: VDD ramped from zero in 10 us with PD low, IOUT into 0.8 V
.param vin_dc = 0.2

Xdut vdd 0 vin iout pd ibuf iamp icasc bout bout rct rct 0 0 vtoi
Vsupply vdd 0 pwl(0 0 10u {vdd})
Vpd pd 0 0
Vin vin 0 {vin_dc}
Vout iout 0 0.8

* Bias currents that come up with the supply, as a bias generator's would
Ibuf vdd ibuf pwl(0 0 10u 50n)
Iamp vdd iamp pwl(0 0 10u 50n)
Icasc icasc 0 pwl(0 0 10u 50n)

* Diode clamps on the resistor nodes, off between -0.3 V and VDD + 0.3 V. Without them Newton can settle
* on a false solution with these nodes near 1 kV, where the kit's voltage coefficient makes the body
* negative. The inner nodes of the string and of RC are reached by their names in the cell.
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

.options noopiter

.control
set num_threads=1
set peak_worst = 0
set settle_worst = 0

foreach millivolts 200 1600
  let volts = $millivolts / 1000
  alterparam vin_dc = $&volts
  reset
  tran 20n 400u 0 100n

  * Settled value: the mean over the last 50 us
  let copy = i(vout)
  meas tran settled avg i(vout) from=350u to=400u
  let peak = vecmax(copy) / settled

  * Time to settle: the last sample more than 1% from the settled value
  let off = abs(copy / settled - 1)
  let k = length(off) - 1
  let settle = 0
  while k > 0
    if off[k] > 0.01
      let settle = time[k]
      break
    end
    let k = k - 1
  end
  let settle_us = settle * 1e6
  let settled_na = settled * 1e9
  echo "iout_{$millivolts}mv_na = $&settled_na"
  echo "peak_ratio_{$millivolts}mv = $&peak"
  echo "settle_{$millivolts}mv_us = $&settle_us"
  if peak > $peak_worst
    set peak_worst = "$&peak"
  end
  if settle_us > $settle_worst
    set settle_worst = "$&settle_us"
  end
  destroy all
end
echo "peak_ratio = $peak_worst"
echo "settle_us = $settle_worst"
.endc
.end

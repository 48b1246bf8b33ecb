* V-to-I converter loop gain, Tian's probe in the buffer loop and in the copy loop in turn

Xdut vdd 0 vin iout pd ibuf iamp icasc bout binn rct cfb 0 0 vtoi
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vbias vbias 0 {vdd}
Ibuf vbias ibuf 50n
Iamp vbias iamp 50n
Icasc icasc 0 50n
Vin vin 0 0.2
Vout iout 0 0.8

* Diode clamps on the resistor nodes, off between -0.3 V and VDD + 0.3 V. Without them Newton can settle
* on a false solution with these nodes near 1 kV, where the kit's voltage coefficient makes the body
* negative. The string's and RC's inner nodes are reached by their names in the cell.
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

* Go straight to gmin stepping: a plain Newton start can run the resistor nodes far enough out to overflow
* the kit's resistor expression, which ngspice reports as an error
.options noopiter

* The modulator joins RCT and CFB outside the converter's layout, so no extraction of the converter holds
* that net; 100 fF stands for it until the modulator's layout gives its extracted capacitance
Cjoin rct 0 100f

* Probes: a voltage source from each loop's output pin (+) to its input pin, and a current source into the
* output pin. The loop not under test keeps both at zero, so its pins stay joined.
Vprobebuf bout binn dc 0 ac 0
Iprobebuf 0 bout dc 0 ac 0
Vprobecopy rct cfb dc 0 ac 0
Iprobecopy 0 rct dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Loop 1 is the buffer's, from BOUT to BINN; loop 2 is the copy loop, from RCT to CFB. Both are stepped
* by 50 mV over the whole input range, because the copy amplifier's pairs both conduct near VIN = 1 V.
* Each input's loop gain is written as a table of frequency and T, which python -m visal.loopbench loop reads.
foreach number 1 2
  if $number = 1
    set loop = buf
    set probe_at = bout
  else
    set loop = copy
    set probe_at = rct
  end
  foreach millivolts 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500 1550 1600
    let volts = $millivolts / 1000
    alter vin dc = $&volts

    * Voltage injection
    alter @vprobe{$loop}[acmag] = 1
    alter @iprobe{$loop}[acmag] = 0
    ac dec 25 1 1g
    let vv = v($probe_at)
    let iv = i(vprobe{$loop})
    set voltage_run = $curplot

    * Current injection
    alter @vprobe{$loop}[acmag] = 0
    alter @iprobe{$loop}[acmag] = 1
    ac dec 25 1 1g
    let vc = v($probe_at)
    let ic = i(vprobe{$loop})
    alter @iprobe{$loop}[acmag] = 0

    * Tian's method: T = -1 / (1 - 1 / (2 (Iv Vc - Vv Ic) + Vv + Ic)), with V at the output pin and I through
    * the voltage probe, Vv and Iv from the voltage injection, Vc and Ic from the current injection
    let vv = {$voltage_run}.vv
    let iv = {$voltage_run}.iv
    let loop_gain = -1 / (1 - 1 / (2 * (iv * vc - vv * ic) + vv + ic))
    let loop_re = real(loop_gain)
    let loop_im = imag(loop_gain)
    wrdata loop_{$loop}_{$millivolts}mv.txt loop_re loop_im
    echo "wrote loop_{$loop}_{$millivolts}mv.txt"
    destroy all
  end
end
.endc
.end

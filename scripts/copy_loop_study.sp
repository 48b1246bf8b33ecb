* Copy loop alone with 100 fF at RCT, VIN by 100 mV: the study deck of scripts/copy_study.py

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

* Probes: a voltage source from each loop's output pin (+) to its input pin, and a current source into the
* output pin. The loop not under test keeps both at zero, so its pins stay joined.
Vprobebuf bout binn dc 0 ac 0
Iprobebuf 0 bout dc 0 ac 0
Vprobecopy rct cfb dc 0 ac 0
Iprobecopy 0 rct dc 0 ac 0

Cjoin rct 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set loop = copy
set probe_at = rct
foreach millivolts 200 300 400 500 600 700 800 900 1000 1100 1200 1300 1400 1500 1600
    let volts = $millivolts / 1000
    alter vin dc = $&volts
    alter @vprobe{$loop}[acmag] = 1
    alter @iprobe{$loop}[acmag] = 0
    ac dec 25 1 1g
    let vv = v($probe_at)
    let iv = i(vprobe{$loop})
    set voltage_run = $curplot
    alter @vprobe{$loop}[acmag] = 0
    alter @iprobe{$loop}[acmag] = 1
    ac dec 25 1 1g
    let vc = v($probe_at)
    let ic = i(vprobe{$loop})
    alter @iprobe{$loop}[acmag] = 0
    let vv = {$voltage_run}.vv
    let iv = {$voltage_run}.iv
    let loop_gain = -1 / (1 - 1 / (2 * (iv * vc - vv * ic) + vv + ic))
    let loop_re = real(loop_gain)
    let loop_im = imag(loop_gain)
    wrdata loop_{$loop}_{$millivolts}mv.txt loop_re loop_im
    destroy all
end
.endc
.end

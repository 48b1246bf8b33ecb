* Buffer loop gain, Tian's probe between OUT and INN, in unity gain with the resistor load
.csparam vtop = {vdd - 0.05}

Xdut vdd 0 inp inn out ibias pd buffer
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Ibias vdd ibias 50n
Vin inp 0 0.3

* Load string, 2 MOhm
Xr1 out r1 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr2 r1 r2 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr3 r2 r3 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1
Xr4 r3 0 0 sky130_fd_pr__res_xhigh_po_0p69 L=170 mult=1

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

* Loop-gain probe: a voltage source from OUT (+) to INN, and a current source into OUT
Vprobe out inn dc 0 ac 1
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write the loop gain at each input as a table of frequency and T, which python -m visal.loopbench bufloop
* reads. No input above VDD - 50 mV is applied.
foreach millivolts 50 300 350 400 450 500 550 600 650 700 1750
  let volts = $millivolts / 1000
  if volts <= vtop
    alter vin dc = $&volts

    * Voltage injection
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 50 1 1g
    let vv = v(out)
    let iv = i(vprobe)
    set voltage_run = $curplot

    * Current injection
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 50 1 1g
    let vc = v(out)
    let ic = i(vprobe)

    * Tian's method: T = -1 / (1 - 1 / (2 (Iv Vc - Vv Ic) + Vv + Ic)), with V = v(out) and I = i(vprobe),
    * Vv and Iv from the voltage injection, Vc and Ic from the current injection
    let vv = {$voltage_run}.vv
    let iv = {$voltage_run}.iv
    let loop = -1 / (1 - 1 / (2 * (iv * vc - vv * ic) + vv + ic))
    let loop_re = real(loop)
    let loop_im = imag(loop)
    wrdata bufloop_{$millivolts}mv.txt loop_re loop_im
    echo "wrote bufloop_{$millivolts}mv.txt"
    destroy all
  end
end
.endc
.end

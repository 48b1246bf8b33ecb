* Buffer step response: a 5 mV rising step on VIN at each input, in unity gain with the resistor load
.csparam vtop = {vdd - 0.05}
.param vin_dc = 0.3

Xdut vdd 0 inp out out ibias pd buffer
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Ibias vdd ibias 50n

* Input at rest from the operating point for 2 us, then 5 mV up in 1 ns
Vin inp 0 pwl(0 {vin_dc} 2u {vin_dc} 2.001u {vin_dc + 0.005})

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Step each input, and write the table that python -m visal.stepbench reads
foreach millivolts 50 300 350 400 450 500 550 600 650 700 1500 1750
  let volts = $millivolts / 1000
  if volts <= vtop
    alterparam vin_dc = $&volts
    reset

    * Hold the time step to 5 ns, so that ringing at 6 MHz has 33 samples a period; a 1 ns cap moved the
    * overshoot at ss, -40 C, 1.62 V and 0.7 V by less than 0.02 points. Run 28 us past the edge, more than
    * three times the longest settling to 0.1 % of the step (7.5 us) in runs at the five corners.
    tran 5n 30u 0 5n
    let inp_v = v(inp)
    let out_v = v(out)
    wrdata step_{$millivolts}mv.txt inp_v out_v
    echo "wrote step_{$millivolts}mv.txt"
    destroy all
  end
end
.endc
.end

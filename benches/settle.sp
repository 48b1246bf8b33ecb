* Buffer settling: ringing of OUT at rest and after a power-down release, in unity gain with only the resistor load
.csparam vtop = {vdd - 0.05}
.param vin_dc = 0.3
.param pd_high = 0

Xdut vdd 0 inp out out ibias pd buffer
Vsupply vdd 0 {vdd}
Ibias vdd ibias 50n
Vin inp 0 {vin_dc}

* PD held low for the run from the operating point, pulsed high for the first 10 us of the restart run
Vpd pd 0 pulse(0 {pd_high} 0 10n 10n 10u 1)

* Load string, 2 MOhm, with no capacitor added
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
set ring_worst = -1
set ring_where = 0

foreach millivolts 300 900 1500
  let volts = $millivolts / 1000
  if volts <= vtop
    alterparam vin_dc = $&volts

    * At rest: PD low throughout, 40 us from the operating point with no stimulus
    alterparam pd_high = 0
    reset
    tran 10n 40u 0 10n
    meas tran rest_top max v(out) from=30u to=40u
    meas tran rest_bottom min v(out) from=30u to=40u
    let rest_mv = 1000 * (rest_top - rest_bottom)
    echo "ring_rest_{$millivolts}mv = $&rest_mv"
    set rest_now = "$&rest_mv"

    * Restart: PD high (VDD - 50 mV) for 10 us, then 190 us after its release
    alterparam pd_high = $&vtop
    reset
    tran 10n 200u 0 10n
    meas tran restart_top max v(out) from=190u to=200u
    meas tran restart_bottom min v(out) from=190u to=200u
    meas tran restart_out find v(out) at=200u
    let restart_mv = 1000 * (restart_top - restart_bottom)
    let restart_error_mv = 1000 * (restart_out - volts)
    echo "ring_restart_{$millivolts}mv = $&restart_mv"
    echo "restart_error_{$millivolts}mv = $&restart_error_mv"
    set restart_now = "$&restart_mv"

    * Keep the larger ringing; each run's vectors live in their own plot, so compare the saved values
    if $rest_now > $ring_worst
      set ring_worst = $rest_now
      set ring_where = $millivolts
    end
    if $restart_now > $ring_worst
      set ring_worst = $restart_now
      set ring_where = $millivolts
    end
  end
end
let ring_at_v = $ring_where / 1000
echo "ring_mv = $ring_worst"
echo "ring_at_v = $&ring_at_v"
.endc
.end

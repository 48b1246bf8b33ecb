* Buffer input offset of one mismatch sample at three inputs, in unity gain with the resistor load
Xdut vdd 0 inp out out ibias pd buffer
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Ibias vdd ibias 50n
Vin inp 0 0.9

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

* PMOS pair alone
alter vin dc = 0.2
op
let offset = 1000 * (v(out) - v(inp))
set low = $curplot

* Both pairs
alter vin dc = 0.9
op
let offset = 1000 * (v(out) - v(inp))
set mid = $curplot

* NMOS pair alone
alter vin dc = 1.5
op
let offset = 1000 * (v(out) - v(inp))
set high = $curplot

* Keep the offset of largest magnitude, with its sign
let offset_low_mv = {$low}.offset
let offset_mid_mv = {$mid}.offset
let offset_high_mv = {$high}.offset
let offset_mv = offset_low_mv
if abs(offset_mid_mv) > abs(offset_mv)
  let offset_mv = offset_mid_mv
end
if abs(offset_high_mv) > abs(offset_mv)
  let offset_mv = offset_high_mv
end
echo "offset_low_mv = $&offset_low_mv"
echo "offset_mid_mv = $&offset_mid_mv"
echo "offset_high_mv = $&offset_high_mv"
echo "offset_mv = $&offset_mv"
.endc
.end

* Review case: output PMOS copy against a replica at another drain voltage, tt, 27 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27

* Three lengths at W/L = 4, each set for 100 nA with 1.6 V across it (VIN1 = 0.2 V at 1.8 V)
vs s 0 1.8
vd d 0 0.2
vg1 g1 0 1.8
vg2 g2 0 1.8
vg4 g4 0 1.8
vm1 d d1 0
vm2 d d2 0
vm4 d d4 0
xl1 d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=4 l=1
xl2 d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=8 l=2
xl4 d4 g4 s s sky130_fd_pr__pfet_01v8_lvt w=16 l=4

.control
* Set each gate for 100 nA at VSD = 1.6 V
dc vg1 1.8 0.6 -1m
meas dc gate find v(g1) when i(vm1)=-100n
alter vg1 dc = gate
dc vg2 1.8 0.6 -1m
meas dc gate find v(g2) when i(vm2)=-100n
alter vg2 dc = gate
dc vg4 1.8 0.6 -1m
meas dc gate find v(g4) when i(vm4)=-100n
alter vg4 dc = gate

* Replica drain at the timing node, 0.6 to 1.0 V: points 2 and 4 of the sweep are VSD = 1.2 and 0.8 V
dc vd 0.2 1.0 0.2
let one = -i(vm1)
let two = -i(vm2)
let four = -i(vm4)
let id_ua = one[0] * 1e6
echo "id_l1_ua = $&id_ua"
let err = 100 * (one[0] - one[2]) / one[2]
echo "copy_err_pct_l1_vsd1p2 = $&err"
let err = 100 * (one[0] - one[4]) / one[4]
echo "copy_err_pct_l1_vsd0p8 = $&err"
let err = 100 * (two[0] - two[2]) / two[2]
echo "copy_err_pct_l2_vsd1p2 = $&err"
let err = 100 * (two[0] - two[4]) / two[4]
echo "copy_err_pct_l2_vsd0p8 = $&err"
let err = 100 * (four[0] - four[2]) / four[2]
echo "copy_err_pct_l4_vsd1p2 = $&err"
let err = 100 * (four[0] - four[4]) / four[4]
echo "copy_err_pct_l4_vsd0p8 = $&err"
.endc
.end

* Output PMOS in triode

* Two widths, each source at 1.62 V and drain 20 mV below; the corner deck loads the models
vs s 0 1.62
vd d 0 1.60
vg1 g1 0 1.62
vg2 g2 0 1.62
vm1 d d1 0
vm2 d d2 0
xnarrow d1 g1 s s sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xwide d2 g2 s s sky130_fd_pr__pfet_01v8_lvt w=10 l=1

.control
* Find each gate voltage that gives 0.8 uA at 20 mV
dc vg1 1.62 0.4 -1m
meas dc gate1 find v(g1) when i(vm1)=-0.8u
let vsg = 1.62 - gate1
echo "vsg_w2_v = $&vsg"
alter vg1 dc = gate1
dc vg2 1.62 0.4 -1m
meas dc gate2 find v(g2) when i(vm2)=-0.8u
let vsg = 1.62 - gate2
echo "vsg_w10_v = $&vsg"
alter vg2 dc = gate2

* Step the drains 1 mV either side of 20 mV
dc vd 1.599 1.601 1m
let narrow = -i(vm1)
let wide = -i(vm2)
let id_narrow_ua = narrow[1] * 1e6
let id_wide_ua = wide[1] * 1e6
let sens_narrow = 100 * (narrow[0] - narrow[2]) / 2 / narrow[1]
let sens_wide = 100 * (wide[0] - wide[2]) / 2 / wide[1]
echo "id_w2_ua = $&id_narrow_ua"
echo "id_w10_ua = $&id_wide_ua"
echo "copy_pct_per_mv_w2 = $&sens_narrow"
echo "copy_pct_per_mv_w10 = $&sens_wide"
.endc

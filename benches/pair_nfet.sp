* Interdigitated nfet_01v8_lvt pair: drain currents of its two halves
Xdut da db g g 0 0 pair_nfet_01v8_lvt_w4_l1_f2
Vsupply vdd 0 {vdd}
Vgate g 0 0.6
Vsensea vdd da 0
Vsenseb vdd db 0

.control
op
let ia = i(vsensea)
let ib = i(vsenseb)
let id_ua = 1e6 * (ia + ib) / 2
let mismatch_pct = 100 * (ia - ib) / ((ia + ib) / 2)
echo "id_ua = $&id_ua"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end

* Interdigitated pfet_01v8_lvt pair: drain currents of its two halves
Xdut da db g g vdd vdd pair_pfet_01v8_lvt_w5_l1_f4
Vsupply vdd 0 {vdd}
Vgate vdd g 0.6
Vsensea da 0 0
Vsenseb db 0 0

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

* Review case: output PMOS copy in triode at ff, 125 C, 1.62 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ff
.temp 125
.include triode_copy.inc
.end

* Review case: output PMOS copy in triode at ss, -40 C, 1.62 V
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ss
.temp -40
.include triode_copy.inc
.end

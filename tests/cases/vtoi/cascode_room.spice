* Test input: V-to-I converter whose copy devices M2 and M2C sit at fixed voltages
* M2C: source S2 held at 1.3 V by a source, gate at 0.8 V, drain at IOUT = 1.0 V from the bench, so |VDS| = 0.3 V
* M2: source at VDD = 1.8 V, gate at 1.0 V, drain at S2 = 1.3 V, so |VDS| = 0.5 V
* Each room printed must lie below |VDS| by the device's saturation voltage, a few tens of mV to a few hundred
.subckt vtoi VDD VSS VIN IOUT PD IBUF IAMP ICASC BOUT BINN RCT CFB STRB RCB
XM2 S2 G VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=6 nf=1 m=1
XM2C IOUT CASC S2 VDD sky130_fd_pr__pfet_01v8 L=0.5 W=10 nf=1 m=1
Vsource S2 VSS 1.3
Vgate G VSS 1.0
Vcascode CASC VSS 0.8
Ebuffer BOUT VSS VIN VSS 1
RA BOUT VM 1meg
RB VM STRB 1meg
RC RCT RCB 1meg
Rbuf IBUF VSS 1meg
Ramp IAMP VSS 1meg
Rcasc ICASC VDD 1meg
Rpd PD VSS 1meg
.ends

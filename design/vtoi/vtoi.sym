v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 120 150 -120 150 {}
L 4 -120 150 -120 -150 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
L 4 -140 -100 -120 -100 {}
L 4 140 -100 120 -100 {}
L 4 -140 100 -120 100 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 60 -120 60 {}
L 4 140 -60 120 -60 {}
L 4 -140 -60 -120 -60 {}
L 4 140 60 120 60 {}
L 4 140 20 120 20 {}
L 4 140 -20 120 -20 {}
L 4 140 100 120 100 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=VDD dir=inout}
B 5 -2.5 167.5 2.5 172.5 {name=VSS dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VIN dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=IOUT dir=out}
B 5 -142.5 97.5 -137.5 102.5 {name=PD dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBUF dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=IAMP dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=ICASC dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=BOUT dir=out}
B 5 -142.5 -62.5 -137.5 -57.5 {name=BINN dir=in}
B 5 137.5 57.5 142.5 62.5 {name=RCT dir=inout}
B 5 137.5 17.5 142.5 22.5 {name=CFB dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=STRB dir=inout}
B 5 137.5 97.5 142.5 102.5 {name=RCB dir=inout}
T {@symname} -30 -10 0 0 0.3 0.3 {}
T {@name} 10 -175 0 0 0.25 0.25 {}
T {VDD} 5 -147 0 0 0.2 0.2 {}
T {VSS} 5 135 0 0 0.2 0.2 {}
T {VIN} -115 -107 0 0 0.2 0.2 {}
T {BINN} -115 -67 0 0 0.2 0.2 {}
T {IBUF} -115 -27 0 0 0.2 0.2 {}
T {IAMP} -115 13 0 0 0.2 0.2 {}
T {ICASC} -115 53 0 0 0.2 0.2 {}
T {PD} -115 93 0 0 0.2 0.2 {}
T {IOUT} 115 -107 0 1 0.2 0.2 {}
T {BOUT} 115 -67 0 1 0.2 0.2 {}
T {STRB} 115 -27 0 1 0.2 0.2 {}
T {CFB} 115 13 0 1 0.2 0.2 {}
T {RCT} 115 53 0 1 0.2 0.2 {}
T {RCB} 115 93 0 1 0.2 0.2 {}

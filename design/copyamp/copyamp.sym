v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -20 -60 -20 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 50 -60 50 {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 30 0 {}
L 4 -40 40 30 0 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 -82.5 -52.5 -77.5 -47.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=PD dir=in}
T {@symname} 10 75 0 0 0.3 0.3 {}
T {@name} 10 -95 0 0 0.25 0.25 {}
T {VDD} 5 -67 0 0 0.2 0.2 {}
T {VSS} 5 55 0 0 0.2 0.2 {}
T {+} -55 -58 0 0 0.2 0.2 {}
T {INP} -85 -66 0 1 0.2 0.2 {}
T {-} -55 -28 0 0 0.2 0.2 {}
T {INN} -85 -36 0 1 0.2 0.2 {}
T {OUT} 85 -16 0 0 0.2 0.2 {}
T {IBIAS} -85 4 0 1 0.2 0.2 {}
T {PD} -85 34 0 1 0.2 0.2 {}

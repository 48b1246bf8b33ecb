v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W is typed as an expression, which the netlist step must refuse} -100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
W="2*wunit"
L="tcleval($expression(M1,l))"
nf="tcleval($expression(M1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -30 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -20 0 0 0 {name=p2 lab=G}
C {devices/iopin.sym} 20 30 0 0 {name=p3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=VSS}

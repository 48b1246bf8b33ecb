v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vtoi} -240 -1000 0 0 1 1 {}
T {Voltage-to-current converter: IOUT = VIN RB / ((RA + RB) RC) when BINN is tied to BOUT, CFB to RCT, and STRB and RCB to VSS outside the cell} -240 -920 0 0 0.4 0.4 {}
T {Sizes are read from design/vtoi/sizes.toml at netlist time (make netlist), those of buffer and copyamp from their own sizes files} -240 -880 0 0 0.4 0.4 {}
T {Ports} -240 -720 0 0 0.5 0.5 {}
T {Buffer and string RA + RB} 100 -800 0 0 0.5 0.5 {}
T {Copy amplifier} 680 -800 0 0 0.5 0.5 {}
T {Copy pair and RC} 1040 -800 0 0 0.5 0.5 {}
T {Cascode bias} 1400 -800 0 0 0.5 0.5 {}
T {Power-down} 1660 -800 0 0 0.5 0.5 {}
N 60 -700 200 -700 {lab=VDD}
N 200 -700 760 -700 {lab=VDD}
N 760 -700 1000 -700 {lab=VDD}
N 1000 -700 1100 -700 {lab=VDD}
N 1100 -700 1320 -700 {lab=VDD}
N 1320 -700 1500 -700 {lab=VDD}
N 1500 -700 1760 -700 {lab=VDD}
N 1760 -700 1900 -700 {lab=VDD}
N 1900 -700 2080 -700 {lab=VDD}
N 60 0 200 0 {lab=VSS}
N 200 0 760 0 {lab=VSS}
N 760 0 1760 0 {lab=VSS}
N 200 -700 200 -440 {lab=VDD}
N 200 -260 200 0 {lab=VSS}
N 80 -400 120 -400 {lab=VIN}
N 80 -370 120 -370 {lab=BINN}
N 80 -330 120 -330 {lab=IBUF}
N 80 -300 120 -300 {lab=PD}
N 280 -350 340 -350 {lab=BOUT}
N 340 -600 340 -350 {lab=BOUT}
N 340 -600 360 -600 {lab=BOUT}
N 360 -600 460 -600 {lab=BOUT}
N 460 -600 460 -570 {lab=BOUT}
N 460 -510 460 -490 {lab=RAM}
N 460 -490 460 -470 {lab=RAM}
N 460 -410 460 -370 {lab=VM}
N 460 -370 460 -330 {lab=VM}
N 460 -370 540 -370 {lab=VM}
N 540 -370 680 -370 {lab=VM}
N 460 -270 460 -250 {lab=RBM}
N 460 -250 460 -230 {lab=RBM}
N 460 -170 460 -130 {lab=STRB}
N 760 -700 760 -440 {lab=VDD}
N 760 -260 760 0 {lab=VSS}
N 640 -400 680 -400 {lab=CFB}
N 640 -330 680 -330 {lab=IAMP}
N 640 -300 680 -300 {lab=PD}
N 840 -350 880 -350 {lab=G}
N 880 -600 880 -450 {lab=G}
N 880 -450 880 -350 {lab=G}
N 880 -690 880 -660 {lab=GC}
N 880 -690 920 -690 {lab=GC}
N 920 -690 960 -690 {lab=GC}
N 960 -690 960 -560 {lab=GC}
N 1000 -590 1000 -560 {lab=VDD}
N 1000 -700 1000 -590 {lab=VDD}
N 1000 -530 1000 -500 {lab=VDD}
N 1100 -630 1100 -600 {lab=VDD}
N 1100 -700 1100 -630 {lab=VDD}
N 1320 -630 1320 -600 {lab=VDD}
N 1320 -700 1320 -630 {lab=VDD}
N 1100 -570 1100 -535 {lab=S1}
N 1100 -535 1100 -500 {lab=S1}
N 1320 -570 1320 -535 {lab=S2}
N 1320 -535 1320 -500 {lab=S2}
N 1140 -600 1180 -600 {lab=G}
N 1180 -600 1280 -600 {lab=G}
N 1140 -470 1180 -470 {lab=ICASC}
N 1180 -470 1280 -470 {lab=ICASC}
N 1320 -440 1320 -380 {lab=IOUT}
N 1100 -440 1100 -400 {lab=RCT}
N 1100 -400 1100 -360 {lab=RCT}
N 1100 -300 1100 -280 {lab=RCM}
N 1100 -280 1100 -260 {lab=RCM}
N 1100 -200 1100 -160 {lab=RCB}
N 1500 -650 1500 -620 {lab=VDD}
N 1500 -700 1500 -650 {lab=VDD}
N 1440 -620 1460 -620 {lab=ICASC}
N 1500 -590 1500 -560 {lab=CB1}
N 1500 -560 1500 -530 {lab=CB1}
N 1440 -500 1460 -500 {lab=ICASC}
N 1500 -470 1500 -440 {lab=CB2}
N 1500 -440 1500 -410 {lab=CB2}
N 1440 -380 1460 -380 {lab=ICASC}
N 1500 -350 1500 -320 {lab=CB3}
N 1500 -320 1500 -290 {lab=CB3}
N 1440 -260 1460 -260 {lab=ICASC}
N 1500 -230 1500 -190 {lab=ICASC}
N 1440 -190 1500 -190 {lab=ICASC}
N 1440 -620 1440 -500 {lab=ICASC}
N 1440 -500 1440 -380 {lab=ICASC}
N 1440 -380 1440 -260 {lab=ICASC}
N 1440 -260 1440 -190 {lab=ICASC}
N 1500 -190 1560 -190 {lab=ICASC}
N 1760 -590 1760 -560 {lab=VDD}
N 1760 -700 1760 -590 {lab=VDD}
N 1760 -140 1760 -110 {lab=VSS}
N 1760 -110 1760 0 {lab=VSS}
N 1700 -560 1720 -560 {lab=PD}
N 1700 -560 1700 -350 {lab=PD}
N 1700 -350 1700 -140 {lab=PD}
N 1700 -140 1720 -140 {lab=PD}
N 1660 -350 1700 -350 {lab=PD}
N 1760 -530 1760 -350 {lab=PDB}
N 1760 -350 1760 -170 {lab=PDB}
N 1760 -350 1800 -350 {lab=PDB}
N 1900 -630 1900 -600 {lab=VDD}
N 1900 -700 1900 -630 {lab=VDD}
N 1900 -570 1900 -530 {lab=G}
N 2080 -630 2080 -600 {lab=VDD}
N 2080 -700 2080 -630 {lab=VDD}
N 2080 -570 2080 -530 {lab=ICASC}
C {devices/iopin.sym} -200 -660 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -620 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -580 0 0 {name=p3 lab=VIN}
C {devices/opin.sym} -200 -540 0 0 {name=p4 lab=IOUT}
C {devices/ipin.sym} -200 -500 0 0 {name=p5 lab=PD}
C {devices/ipin.sym} -200 -460 0 0 {name=p6 lab=IBUF}
C {devices/ipin.sym} -200 -420 0 0 {name=p7 lab=IAMP}
C {devices/ipin.sym} -200 -380 0 0 {name=p8 lab=ICASC}
C {devices/opin.sym} -200 -340 0 0 {name=p9 lab=BOUT}
C {devices/ipin.sym} -200 -300 0 0 {name=p10 lab=BINN}
C {devices/iopin.sym} -200 -260 0 0 {name=p11 lab=RCT}
C {devices/ipin.sym} -200 -220 0 0 {name=p12 lab=CFB}
C {devices/iopin.sym} -200 -180 0 0 {name=p13 lab=STRB}
C {devices/iopin.sym} -200 -140 0 0 {name=p14 lab=RCB}
C {devices/lab_pin.sym} 60 -700 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {buffer/buffer.sym} 200 -350 0 0 {name=xbuf}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l17 sig_type=std_logic lab=VIN}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l18 sig_type=std_logic lab=BINN}
C {devices/lab_pin.sym} 80 -330 0 0 {name=l19 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l20 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 360 -600 0 1 {name=l21 sig_type=std_logic lab=BOUT}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 -540 2 1 {name=RA1
L="tcleval($vtoi(RA1,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -540 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 -440 2 1 {name=RA2
L="tcleval($vtoi(RA2,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 -300 2 1 {name=RB1
L="tcleval($vtoi(RB1,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 460 -200 2 1 {name=RB2
L="tcleval($vtoi(RB2,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 460 -490 0 0 {name=l26 sig_type=std_logic lab=RAM}
C {devices/lab_pin.sym} 540 -370 0 1 {name=l27 sig_type=std_logic lab=VM}
C {devices/lab_pin.sym} 460 -250 0 0 {name=l28 sig_type=std_logic lab=RBM}
C {devices/lab_pin.sym} 460 -130 0 0 {name=l29 sig_type=std_logic lab=STRB}
C {copyamp/copyamp.sym} 760 -350 0 0 {name=xamp}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l30 sig_type=std_logic lab=CFB}
C {devices/lab_pin.sym} 640 -330 0 0 {name=l31 sig_type=std_logic lab=IAMP}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l32 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l33 sig_type=std_logic lab=G}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 880 -630 0 0 {name=RZ
L="tcleval($vtoi(RZ,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 860 -630 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 -690 0 1 {name=l35 sig_type=std_logic lab=GC}
C {sky130_fd_pr/pfet_01v8.sym} 980 -560 0 0 {name=MC
W="tcleval($vtoi(MC,w))"
L="tcleval($vtoi(MC,l))"
nf="tcleval($vtoi(MC,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -500 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -600 0 1 {name=M1
W="tcleval($vtoi(M1,w))"
L="tcleval($vtoi(M1,l))"
nf="tcleval($vtoi(M1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M2
W="tcleval($vtoi(M2,w))"
L="tcleval($vtoi(M2,l))"
nf="tcleval($vtoi(M2,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -470 0 1 {name=M1C
W="tcleval($vtoi(M1C,w))"
L="tcleval($vtoi(M1C,l))"
nf="tcleval($vtoi(M1C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -470 0 0 {name=M2C
W="tcleval($vtoi(M2C,w))"
L="tcleval($vtoi(M2C,l))"
nf="tcleval($vtoi(M2C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -600 0 1 {name=l39 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1180 -470 0 1 {name=l40 sig_type=std_logic lab=ICASC}
C {devices/lab_pin.sym} 1100 -535 0 0 {name=l41 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1320 -535 0 1 {name=l42 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1320 -380 0 1 {name=l43 sig_type=std_logic lab=IOUT}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -330 2 1 {name=RC1
L="tcleval($vtoi(RC1,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1100 -230 2 1 {name=RC2
L="tcleval($vtoi(RC2,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1080 -330 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l46 sig_type=std_logic lab=RCT}
C {devices/lab_pin.sym} 1100 -280 0 0 {name=l47 sig_type=std_logic lab=RCM}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l48 sig_type=std_logic lab=RCB}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -620 0 0 {name=MCBA
W="tcleval($vtoi(MCBA,w))"
L="tcleval($vtoi(MCBA,l))"
nf="tcleval($vtoi(MCBA,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -560 0 1 {name=l49 sig_type=std_logic lab=CB1}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -500 0 0 {name=MCBB
W="tcleval($vtoi(MCBB,w))"
L="tcleval($vtoi(MCBB,l))"
nf="tcleval($vtoi(MCBB,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -500 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -440 0 1 {name=l51 sig_type=std_logic lab=CB2}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -380 0 0 {name=MCBC
W="tcleval($vtoi(MCBC,w))"
L="tcleval($vtoi(MCBC,l))"
nf="tcleval($vtoi(MCBC,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -380 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l53 sig_type=std_logic lab=CB3}
C {sky130_fd_pr/pfet_01v8.sym} 1480 -260 0 0 {name=MCBD
W="tcleval($vtoi(MCBD,w))"
L="tcleval($vtoi(MCBD,l))"
nf="tcleval($vtoi(MCBD,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -260 0 1 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1560 -190 0 1 {name=l55 sig_type=std_logic lab=ICASC}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -560 0 0 {name=MPI
W="tcleval($vtoi(MPI,w))"
L="tcleval($vtoi(MPI,l))"
nf="tcleval($vtoi(MPI,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -140 0 0 {name=MNI
W="tcleval($vtoi(MNI,w))"
L="tcleval($vtoi(MNI,l))"
nf="tcleval($vtoi(MNI,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -350 0 0 {name=l56 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1800 -350 0 1 {name=l57 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -600 0 0 {name=MPS1
W="tcleval($vtoi(MPS1,w))"
L="tcleval($vtoi(MPS1,l))"
nf="tcleval($vtoi(MPS1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 -600 0 0 {name=l58 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1900 -530 0 1 {name=l59 sig_type=std_logic lab=G}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -600 0 0 {name=MPS2
W="tcleval($vtoi(MPS2,w))"
L="tcleval($vtoi(MPS2,l))"
nf="tcleval($vtoi(MPS2,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -600 0 0 {name=l60 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2080 -530 0 1 {name=l61 sig_type=std_logic lab=ICASC}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {copyamp} -200 -1180 0 0 1 1 {}
T {Copy amplifier of vtoi: rail-to-rail folded cascode with PMOS and NMOS input pairs, output at OUT} -200 -1100 0 0 0.4 0.4 {}
T {W, L and nf are read from design/copyamp/sizes.toml at netlist time (make netlist)} -200 -1060 0 0 0.4 0.4 {}
T {Ports} -200 -900 0 0 0.5 0.5 {}
T {Input pairs} 140 -1000 0 0 0.5 0.5 {}
T {Folded cascode and bottom mirror} 660 -1000 0 0 0.5 0.5 {}
T {Bias} 120 0 0 0 0.5 0.5 {}
T {Power-down} 1100 0 0 0 0.5 0.5 {}
N 60 -900 220 -900 {lab=VDD}
N 220 -900 400 -900 {lab=VDD}
N 400 -900 700 -900 {lab=VDD}
N 700 -900 880 -900 {lab=VDD}
N 880 -900 1180 -900 {lab=VDD}
N 1180 -900 1360 -900 {lab=VDD}
N 60 -100 310 -100 {lab=VSS}
N 310 -100 700 -100 {lab=VSS}
N 700 -100 880 -100 {lab=VSS}
N 880 -100 1180 -100 {lab=VSS}
N 1180 -100 1360 -100 {lab=VSS}
N 220 -830 220 -800 {lab=VDD}
N 220 -900 220 -830 {lab=VDD}
N 400 -830 400 -800 {lab=VDD}
N 400 -900 400 -830 {lab=VDD}
N 220 -770 220 -710 {lab=TP}
N 220 -710 220 -650 {lab=TP}
N 400 -770 400 -710 {lab=TP}
N 400 -710 400 -650 {lab=TP}
N 220 -710 250 -710 {lab=TP}
N 250 -710 400 -710 {lab=TP}
N 220 -590 220 -560 {lab=B1}
N 400 -590 400 -560 {lab=B2}
N 220 -460 220 -430 {lab=A1}
N 400 -460 400 -430 {lab=A2}
N 220 -370 220 -310 {lab=TN}
N 400 -370 400 -310 {lab=TN}
N 220 -310 250 -310 {lab=TN}
N 250 -310 310 -310 {lab=TN}
N 310 -310 400 -310 {lab=TN}
N 310 -200 310 -170 {lab=VSS}
N 310 -170 310 -100 {lab=VSS}
N 310 -310 310 -230 {lab=TN}
N 140 -620 180 -620 {lab=INP}
N 140 -620 140 -510 {lab=INP}
N 140 -510 140 -400 {lab=INP}
N 140 -400 180 -400 {lab=INP}
N 100 -510 140 -510 {lab=INP}
N 440 -620 480 -620 {lab=INN}
N 480 -620 480 -510 {lab=INN}
N 480 -510 480 -400 {lab=INN}
N 440 -400 480 -400 {lab=INN}
N 480 -510 520 -510 {lab=INN}
N 700 -830 700 -800 {lab=VDD}
N 700 -900 700 -830 {lab=VDD}
N 700 -770 700 -710 {lab=A1}
N 1180 -830 1180 -800 {lab=VDD}
N 1180 -900 1180 -830 {lab=VDD}
N 1180 -770 1180 -710 {lab=A2}
N 660 -710 700 -710 {lab=A1}
N 700 -710 780 -710 {lab=A1}
N 780 -710 880 -710 {lab=A1}
N 1180 -710 1260 -710 {lab=A2}
N 1260 -710 1360 -710 {lab=A2}
N 1360 -710 1400 -710 {lab=A2}
N 780 -710 780 -650 {lab=A1}
N 1260 -710 1260 -650 {lab=A2}
N 820 -620 1000 -620 {lab=VBPC}
N 1000 -620 1220 -620 {lab=VBPC}
N 820 -400 1000 -400 {lab=VBNC}
N 1000 -400 1220 -400 {lab=VBNC}
N 780 -590 780 -510 {lab=D1}
N 780 -510 780 -430 {lab=D1}
N 740 -510 780 -510 {lab=D1}
N 1260 -590 1260 -510 {lab=OUT}
N 1260 -510 1260 -430 {lab=OUT}
N 1260 -510 1440 -510 {lab=OUT}
N 780 -370 780 -310 {lab=B1}
N 1260 -370 1260 -310 {lab=B2}
N 700 -200 700 -170 {lab=VSS}
N 700 -170 700 -100 {lab=VSS}
N 700 -310 700 -230 {lab=B1}
N 880 -200 880 -170 {lab=VSS}
N 880 -170 880 -100 {lab=VSS}
N 880 -310 880 -230 {lab=B1}
N 1180 -200 1180 -170 {lab=VSS}
N 1180 -170 1180 -100 {lab=VSS}
N 1180 -310 1180 -230 {lab=B2}
N 1360 -200 1360 -170 {lab=VSS}
N 1360 -170 1360 -100 {lab=VSS}
N 1360 -310 1360 -230 {lab=B2}
N 660 -310 700 -310 {lab=B1}
N 700 -310 780 -310 {lab=B1}
N 780 -310 880 -310 {lab=B1}
N 1180 -310 1260 -310 {lab=B2}
N 1260 -310 1360 -310 {lab=B2}
N 1360 -310 1400 -310 {lab=B2}
N 60 100 500 100 {lab=VDD}
N 500 100 720 100 {lab=VDD}
N 720 100 940 100 {lab=VDD}
N 940 100 1220 100 {lab=VDD}
N 1220 100 1400 100 {lab=VDD}
N 1400 100 1580 100 {lab=VDD}
N 60 600 180 600 {lab=VSS}
N 180 600 320 600 {lab=VSS}
N 320 600 500 600 {lab=VSS}
N 500 600 720 600 {lab=VSS}
N 720 600 940 600 {lab=VSS}
N 940 600 1220 600 {lab=VSS}
N 1220 600 1400 600 {lab=VSS}
N 1400 600 1580 600 {lab=VSS}
N 1580 600 1760 600 {lab=VSS}
N 180 500 180 530 {lab=VSS}
N 180 530 180 600 {lab=VSS}
N 320 500 320 530 {lab=VSS}
N 320 530 320 600 {lab=VSS}
N 220 500 250 500 {lab=IBIAS}
N 250 500 280 500 {lab=IBIAS}
N 250 420 250 500 {lab=IBIAS}
N 180 420 180 470 {lab=IBIAS}
N 180 420 250 420 {lab=IBIAS}
N 250 420 320 420 {lab=IBIAS}
N 320 420 320 470 {lab=IBIAS}
N 120 420 180 420 {lab=IBIAS}
N 500 170 500 200 {lab=VDD}
N 500 100 500 170 {lab=VDD}
N 500 500 500 530 {lab=VSS}
N 500 530 500 600 {lab=VSS}
N 500 230 500 260 {lab=VBP}
N 500 260 500 350 {lab=VBP}
N 500 350 500 470 {lab=VBP}
N 500 350 540 350 {lab=VBP}
N 440 200 460 200 {lab=VBP}
N 440 200 440 260 {lab=VBP}
N 440 260 500 260 {lab=VBP}
N 720 170 720 200 {lab=VDD}
N 720 100 720 170 {lab=VDD}
N 720 500 720 530 {lab=VSS}
N 720 530 720 600 {lab=VSS}
N 720 230 720 260 {lab=VBPC}
N 720 260 720 350 {lab=VBPC}
N 720 350 720 470 {lab=VBPC}
N 720 350 760 350 {lab=VBPC}
N 660 200 680 200 {lab=VBPC}
N 660 200 660 260 {lab=VBPC}
N 660 260 720 260 {lab=VBPC}
N 940 170 940 200 {lab=VDD}
N 940 100 940 170 {lab=VDD}
N 940 500 940 530 {lab=VSS}
N 940 530 940 600 {lab=VSS}
N 940 230 940 350 {lab=VBNC}
N 940 350 940 440 {lab=VBNC}
N 940 440 940 470 {lab=VBNC}
N 940 350 980 350 {lab=VBNC}
N 880 500 900 500 {lab=VBNC}
N 880 440 880 500 {lab=VBNC}
N 880 440 940 440 {lab=VBNC}
N 1220 170 1220 200 {lab=VDD}
N 1220 100 1220 170 {lab=VDD}
N 1220 500 1220 530 {lab=VSS}
N 1220 530 1220 600 {lab=VSS}
N 1160 200 1180 200 {lab=PD}
N 1160 200 1160 350 {lab=PD}
N 1160 350 1160 500 {lab=PD}
N 1160 500 1180 500 {lab=PD}
N 1100 350 1160 350 {lab=PD}
N 1220 230 1220 350 {lab=PDB}
N 1220 350 1220 470 {lab=PDB}
N 1220 350 1260 350 {lab=PDB}
N 1400 170 1400 200 {lab=VDD}
N 1400 100 1400 170 {lab=VDD}
N 1400 230 1400 270 {lab=VBP}
N 1580 170 1580 200 {lab=VDD}
N 1580 100 1580 170 {lab=VDD}
N 1580 230 1580 270 {lab=VBPC}
N 1400 500 1400 530 {lab=VSS}
N 1400 530 1400 600 {lab=VSS}
N 1400 430 1400 470 {lab=IBIAS}
N 1580 500 1580 530 {lab=VSS}
N 1580 530 1580 600 {lab=VSS}
N 1580 430 1580 470 {lab=VBNC}
N 1760 500 1760 530 {lab=VSS}
N 1760 530 1760 600 {lab=VSS}
N 1760 430 1760 470 {lab=D1}
C {devices/iopin.sym} -160 -840 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 -800 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -760 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -160 -720 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -160 -680 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -160 -640 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -160 -600 0 0 {name=p7 lab=PD}
C {devices/lab_pin.sym} 60 -900 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -100 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -800 0 0 {name=MP0A
W="tcleval($copyamp(MP0A,w))"
L="tcleval($copyamp(MP0A,l))"
nf="tcleval($copyamp(MP0A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -800 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 380 -800 0 0 {name=MP0B
W="tcleval($copyamp(MP0B,w))"
L="tcleval($copyamp(MP0B,l))"
nf="tcleval($copyamp(MP0B,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 360 -800 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 250 -710 0 1 {name=l12 sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8.sym} 200 -620 0 0 {name=MP1
W="tcleval($copyamp(MP1,w))"
L="tcleval($copyamp(MP1,l))"
nf="tcleval($copyamp(MP1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 420 -620 0 1 {name=MP2
W="tcleval($copyamp(MP2,w))"
L="tcleval($copyamp(MP2,l))"
nf="tcleval($copyamp(MP2,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -620 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l15 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 400 -560 0 0 {name=l16 sig_type=std_logic lab=B2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=MN1
W="tcleval($copyamp(MN1,w))"
L="tcleval($copyamp(MN1,l))"
nf="tcleval($copyamp(MN1,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -400 0 1 {name=MN2
W="tcleval($copyamp(MN2,w))"
L="tcleval($copyamp(MN2,l))"
nf="tcleval($copyamp(MN2,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 400 -400 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -460 0 1 {name=l19 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l20 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 250 -310 0 1 {name=l21 sig_type=std_logic lab=TN}
C {sky130_fd_pr/nfet_01v8.sym} 290 -200 0 0 {name=MN0A
W="tcleval($copyamp(MN0A,w))"
L="tcleval($copyamp(MN0A,l))"
nf="tcleval($copyamp(MN0A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 270 -200 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 -510 0 0 {name=l23 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l24 sig_type=std_logic lab=INN}
C {sky130_fd_pr/pfet_01v8.sym} 680 -800 0 0 {name=MP3A
W="tcleval($copyamp(MP3A,w))"
L="tcleval($copyamp(MP3A,l))"
nf="tcleval($copyamp(MP3A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -800 0 0 {name=l25 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -800 0 0 {name=MP4A
W="tcleval($copyamp(MP4A,w))"
L="tcleval($copyamp(MP4A,l))"
nf="tcleval($copyamp(MP4A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -800 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 660 -710 0 0 {name=l29 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1400 -710 0 1 {name=l30 sig_type=std_logic lab=A2}
C {sky130_fd_pr/pfet_01v8.sym} 800 -620 0 1 {name=MP5
W="tcleval($copyamp(MP5,w))"
L="tcleval($copyamp(MP5,l))"
nf="tcleval($copyamp(MP5,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -620 0 0 {name=MP6
W="tcleval($copyamp(MP6,w))"
L="tcleval($copyamp(MP6,l))"
nf="tcleval($copyamp(MP6,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -620 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -620 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1000 -620 0 1 {name=l33 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -400 0 1 {name=MN5
W="tcleval($copyamp(MN5,w))"
L="tcleval($copyamp(MN5,l))"
nf="tcleval($copyamp(MN5,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 -400 0 0 {name=MN6
W="tcleval($copyamp(MN6,w))"
L="tcleval($copyamp(MN6,l))"
nf="tcleval($copyamp(MN6,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 -400 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1000 -400 0 1 {name=l36 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 740 -510 0 0 {name=l37 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 -510 0 1 {name=l38 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 680 -200 0 0 {name=MN3A
W="tcleval($copyamp(MN3A,w))"
L="tcleval($copyamp(MN3A,l))"
nf="tcleval($copyamp(MN3A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l39 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 860 -200 0 0 {name=MN3B
W="tcleval($copyamp(MN3B,w))"
L="tcleval($copyamp(MN3B,l))"
nf="tcleval($copyamp(MN3B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l40 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -200 0 0 {name=MN4A
W="tcleval($copyamp(MN4A,w))"
L="tcleval($copyamp(MN4A,l))"
nf="tcleval($copyamp(MN4A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -200 0 0 {name=l41 sig_type=std_logic lab=D1}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -200 0 0 {name=MN4B
W="tcleval($copyamp(MN4B,w))"
L="tcleval($copyamp(MN4B,l))"
nf="tcleval($copyamp(MN4B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 660 -310 0 0 {name=l43 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1400 -310 0 1 {name=l44 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 60 100 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 600 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 1 {name=MNB0A
W="tcleval($copyamp(MNB0A,w))"
L="tcleval($copyamp(MNB0A,l))"
nf="tcleval($copyamp(MNB0A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=MNB0B
W="tcleval($copyamp(MNB0B,w))"
L="tcleval($copyamp(MNB0B,l))"
nf="tcleval($copyamp(MNB0B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 420 0 0 {name=l47 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MPB0
W="tcleval($copyamp(MPB0,w))"
L="tcleval($copyamp(MPB0,l))"
nf="tcleval($copyamp(MPB0,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 480 500 0 0 {name=MNB1
W="tcleval($copyamp(MNB1,w))"
L="tcleval($copyamp(MNB1,l))"
nf="tcleval($copyamp(MNB1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 540 350 0 1 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 460 500 0 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=MPC0
W="tcleval($copyamp(MPC0,w))"
L="tcleval($copyamp(MPC0,l))"
nf="tcleval($copyamp(MPC0,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MNC1
W="tcleval($copyamp(MNC1,w))"
L="tcleval($copyamp(MNC1,l))"
nf="tcleval($copyamp(MNC1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 760 350 0 1 {name=l50 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 680 500 0 0 {name=l51 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/pfet_01v8.sym} 920 200 0 0 {name=MPC1
W="tcleval($copyamp(MPC1,w))"
L="tcleval($copyamp(MPC1,l))"
nf="tcleval($copyamp(MPC1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 500 0 0 {name=MNC0
W="tcleval($copyamp(MNC0,w))"
L="tcleval($copyamp(MNC0,l))"
nf="tcleval($copyamp(MNC0,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 980 350 0 1 {name=l52 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 900 200 0 0 {name=l53 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPI
W="tcleval($copyamp(MPI,w))"
L="tcleval($copyamp(MPI,l))"
nf="tcleval($copyamp(MPI,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNI
W="tcleval($copyamp(MNI,w))"
L="tcleval($copyamp(MNI,l))"
nf="tcleval($copyamp(MNI,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1100 350 0 0 {name=l54 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1260 350 0 1 {name=l55 sig_type=std_logic lab=PDB}
C {sky130_fd_pr/pfet_01v8.sym} 1380 200 0 0 {name=MPS1
W="tcleval($copyamp(MPS1,w))"
L="tcleval($copyamp(MPS1,l))"
nf="tcleval($copyamp(MPS1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l56 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l57 sig_type=std_logic lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1560 200 0 0 {name=MPS2
W="tcleval($copyamp(MPS2,w))"
L="tcleval($copyamp(MPS2,l))"
nf="tcleval($copyamp(MPS2,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 200 0 0 {name=l58 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1580 270 0 1 {name=l59 sig_type=std_logic lab=VBPC}
C {sky130_fd_pr/nfet_01v8.sym} 1380 500 0 0 {name=MNS1
W="tcleval($copyamp(MNS1,w))"
L="tcleval($copyamp(MNS1,l))"
nf="tcleval($copyamp(MNS1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l60 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1400 430 0 1 {name=l61 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 1560 500 0 0 {name=MNS2
W="tcleval($copyamp(MNS2,w))"
L="tcleval($copyamp(MNS2,l))"
nf="tcleval($copyamp(MNS2,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1540 500 0 0 {name=l62 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1580 430 0 1 {name=l63 sig_type=std_logic lab=VBNC}
C {sky130_fd_pr/nfet_01v8.sym} 1740 500 0 0 {name=MNS3
W="tcleval($copyamp(MNS3,w))"
L="tcleval($copyamp(MNS3,l))"
nf="tcleval($copyamp(MNS3,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 500 0 0 {name=l64 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1760 430 0 1 {name=l65 sig_type=std_logic lab=D1}
C {sky130_fd_pr/pfet_01v8.sym} -560 -800 0 0 {name=MP0C
W="tcleval($copyamp(MP0C,w))"
L="tcleval($copyamp(MP0C,l))"
nf="tcleval($copyamp(MP0C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -800 0 0 {name=l80 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -540 -830 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -540 -800 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -540 -770 0 1 {name=l83 sig_type=std_logic lab=TP}
C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MP0D
W="tcleval($copyamp(MP0D,w))"
L="tcleval($copyamp(MP0D,l))"
nf="tcleval($copyamp(MP0D,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l84 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -380 -830 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -800 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -380 -770 0 1 {name=l87 sig_type=std_logic lab=TP}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ports} -200 -860 0 0 0.5 0.5 {}
T {Input pairs} 60 -900 0 0 0.5 0.5 {}
T {Summing stage and} 700 -900 0 0 0.5 0.5 {}
T {class-AB control} 700 -860 0 0 0.5 0.5 {}
T {Output stage and} 2260 -900 0 0 0.5 0.5 {}
T {Miller capacitors} 2260 -860 0 0 0.5 0.5 {}
T {Bias generation} 0 0 0 0 0.5 0.5 {}
T {Class-AB reference stacks} 900 0 0 0 0.5 0.5 {}
T {Power-down} 1420 0 0 0 0.5 0.5 {}
T {W, L, nf and MF are read from sizes.toml at netlist time (make netlist)} -200 560 0 0 0.4 0.4 {}
N 120 -680 120 -710 {lab=VDD}
N 120 -710 120 -780 {lab=VDD}
N 120 -650 120 -620 {lab=TP}
N 300 -680 300 -710 {lab=VDD}
N 300 -710 300 -780 {lab=VDD}
N 300 -650 300 -620 {lab=TP}
N 480 -680 480 -710 {lab=VDD}
N 480 -710 480 -780 {lab=VDD}
N 480 -650 480 -620 {lab=TP}
N 180 -590 180 -620 {lab=TP}
N 420 -590 420 -620 {lab=TP}
N 120 -620 180 -620 {lab=TP}
N 180 -620 240 -620 {lab=TP}
N 240 -620 300 -620 {lab=TP}
N 300 -620 420 -620 {lab=TP}
N 420 -620 480 -620 {lab=TP}
N 140 -560 100 -560 {lab=INP}
N 100 -560 100 -440 {lab=INP}
N 100 -440 100 -320 {lab=INP}
N 100 -320 140 -320 {lab=INP}
N 460 -560 500 -560 {lab=INN}
N 500 -560 500 -440 {lab=INN}
N 500 -440 500 -320 {lab=INN}
N 500 -320 460 -320 {lab=INN}
N 120 -200 120 -170 {lab=VSS}
N 120 -170 120 -140 {lab=VSS}
N 120 -230 120 -260 {lab=TN}
N 300 -200 300 -170 {lab=VSS}
N 300 -170 300 -140 {lab=VSS}
N 300 -230 300 -260 {lab=TN}
N 480 -200 480 -170 {lab=VSS}
N 480 -170 480 -140 {lab=VSS}
N 480 -230 480 -260 {lab=TN}
N 180 -290 180 -260 {lab=TN}
N 420 -290 420 -260 {lab=TN}
N 120 -260 180 -260 {lab=TN}
N 180 -260 240 -260 {lab=TN}
N 240 -260 300 -260 {lab=TN}
N 300 -260 420 -260 {lab=TN}
N 420 -260 480 -260 {lab=TN}
N 720 -700 720 -730 {lab=VDD}
N 720 -730 720 -780 {lab=VDD}
N 720 -670 720 -640 {lab=A1}
N 900 -700 900 -730 {lab=VDD}
N 900 -730 900 -780 {lab=VDD}
N 900 -670 900 -640 {lab=A1}
N 1080 -700 1080 -730 {lab=VDD}
N 1080 -730 1080 -780 {lab=VDD}
N 1080 -670 1080 -640 {lab=A1}
N 720 -640 810 -640 {lab=A1}
N 810 -640 900 -640 {lab=A1}
N 900 -640 980 -640 {lab=A1}
N 980 -640 1080 -640 {lab=A1}
N 980 -640 980 -610 {lab=A1}
N 1480 -700 1480 -730 {lab=VDD}
N 1480 -730 1480 -780 {lab=VDD}
N 1480 -670 1480 -640 {lab=A2}
N 1660 -700 1660 -730 {lab=VDD}
N 1660 -730 1660 -780 {lab=VDD}
N 1660 -670 1660 -640 {lab=A2}
N 1840 -700 1840 -730 {lab=VDD}
N 1840 -730 1840 -780 {lab=VDD}
N 1840 -670 1840 -640 {lab=A2}
N 1480 -640 1570 -640 {lab=A2}
N 1570 -640 1660 -640 {lab=A2}
N 1660 -640 1760 -640 {lab=A2}
N 1760 -640 1840 -640 {lab=A2}
N 1760 -640 1760 -610 {lab=A2}
N 1020 -580 1370 -580 {lab=VBPC}
N 1370 -580 1720 -580 {lab=VBPC}
N 980 -550 980 -460 {lab=D1}
N 980 -460 980 -370 {lab=D1}
N 1020 -340 1370 -340 {lab=VBNC}
N 1370 -340 1720 -340 {lab=VBNC}
N 1120 -490 1120 -520 {lab=GP}
N 1120 -430 1120 -400 {lab=GN}
N 1300 -490 1300 -520 {lab=GP}
N 1300 -430 1300 -400 {lab=GN}
N 1480 -490 1480 -520 {lab=GP}
N 1480 -430 1480 -400 {lab=GN}
N 1660 -490 1660 -520 {lab=GP}
N 1660 -430 1660 -400 {lab=GN}
N 1760 -550 1760 -520 {lab=GP}
N 1760 -370 1760 -400 {lab=GN}
N 1120 -520 1300 -520 {lab=GP}
N 1300 -520 1480 -520 {lab=GP}
N 1480 -520 1660 -520 {lab=GP}
N 1660 -520 1760 -520 {lab=GP}
N 1760 -520 2000 -520 {lab=GP}
N 2000 -520 2240 -520 {lab=GP}
N 1120 -400 1300 -400 {lab=GN}
N 1300 -400 1480 -400 {lab=GN}
N 1480 -400 1660 -400 {lab=GN}
N 1660 -400 1760 -400 {lab=GN}
N 1760 -400 2000 -400 {lab=GN}
N 2000 -400 2240 -400 {lab=GN}
N 2240 -520 2240 -580 {lab=GP}
N 2240 -580 2320 -580 {lab=GP}
N 2240 -400 2240 -340 {lab=GN}
N 2240 -340 2320 -340 {lab=GN}
N 2360 -580 2360 -610 {lab=VDD}
N 2360 -610 2360 -780 {lab=VDD}
N 2360 -340 2360 -310 {lab=VSS}
N 2360 -310 2360 -140 {lab=VSS}
N 2360 -550 2360 -460 {lab=OUT}
N 2360 -460 2360 -370 {lab=OUT}
N 2460 -400 2460 -360 {lab=A2}
N 2640 -400 2640 -360 {lab=B2}
N 2360 -460 2460 -460 {lab=OUT}
N 2460 -460 2640 -460 {lab=OUT}
N 2640 -460 2720 -460 {lab=OUT}
N 720 -220 720 -190 {lab=VSS}
N 720 -190 720 -140 {lab=VSS}
N 720 -250 720 -280 {lab=B1}
N 900 -220 900 -190 {lab=VSS}
N 900 -190 900 -140 {lab=VSS}
N 900 -250 900 -280 {lab=B1}
N 1080 -220 1080 -190 {lab=VSS}
N 1080 -190 1080 -140 {lab=VSS}
N 1080 -250 1080 -280 {lab=B1}
N 1480 -220 1480 -190 {lab=VSS}
N 1480 -190 1480 -140 {lab=VSS}
N 1480 -250 1480 -280 {lab=B2}
N 1660 -220 1660 -190 {lab=VSS}
N 1660 -190 1660 -140 {lab=VSS}
N 1660 -250 1660 -280 {lab=B2}
N 1840 -220 1840 -190 {lab=VSS}
N 1840 -190 1840 -140 {lab=VSS}
N 1840 -250 1840 -280 {lab=B2}
N 980 -310 980 -280 {lab=B1}
N 1760 -310 1760 -280 {lab=B2}
N 720 -280 810 -280 {lab=B1}
N 810 -280 900 -280 {lab=B1}
N 900 -280 980 -280 {lab=B1}
N 980 -280 1080 -280 {lab=B1}
N 1480 -280 1570 -280 {lab=B2}
N 1570 -280 1660 -280 {lab=B2}
N 1660 -280 1760 -280 {lab=B2}
N 1760 -280 1840 -280 {lab=B2}
N 60 -780 120 -780 {lab=VDD}
N 120 -780 300 -780 {lab=VDD}
N 300 -780 480 -780 {lab=VDD}
N 480 -780 720 -780 {lab=VDD}
N 720 -780 900 -780 {lab=VDD}
N 900 -780 1080 -780 {lab=VDD}
N 1080 -780 1480 -780 {lab=VDD}
N 1480 -780 1660 -780 {lab=VDD}
N 1660 -780 1840 -780 {lab=VDD}
N 1840 -780 2360 -780 {lab=VDD}
N 60 -140 120 -140 {lab=VSS}
N 120 -140 300 -140 {lab=VSS}
N 300 -140 480 -140 {lab=VSS}
N 480 -140 720 -140 {lab=VSS}
N 720 -140 900 -140 {lab=VSS}
N 900 -140 1080 -140 {lab=VSS}
N 1080 -140 1260 -140 {lab=VSS}
N 1260 -140 1480 -140 {lab=VSS}
N 1480 -140 1660 -140 {lab=VSS}
N 1660 -140 1840 -140 {lab=VSS}
N 1840 -140 2020 -140 {lab=VSS}
N 2020 -140 2360 -140 {lab=VSS}
N 120 380 120 410 {lab=VSS}
N 120 410 120 460 {lab=VSS}
N 120 350 120 280 {lab=IBIAS}
N 80 380 60 380 {lab=IBIAS}
N 60 380 60 280 {lab=IBIAS}
N 60 280 120 280 {lab=IBIAS}
N 120 280 120 180 {lab=IBIAS}
N 320 180 320 150 {lab=VDD}
N 320 380 320 410 {lab=VSS}
N 320 150 320 100 {lab=VDD}
N 320 410 320 460 {lab=VSS}
N 320 210 320 280 {lab=VBP}
N 320 280 320 350 {lab=VBP}
N 280 180 260 180 {lab=VBP}
N 260 180 260 280 {lab=VBP}
N 260 280 320 280 {lab=VBP}
N 520 180 520 150 {lab=VDD}
N 520 380 520 410 {lab=VSS}
N 520 150 520 100 {lab=VDD}
N 520 410 520 460 {lab=VSS}
N 520 210 520 280 {lab=VBNC}
N 520 280 520 350 {lab=VBNC}
N 480 380 460 380 {lab=VBNC}
N 460 380 460 280 {lab=VBNC}
N 460 280 520 280 {lab=VBNC}
N 720 180 720 150 {lab=VDD}
N 720 380 720 410 {lab=VSS}
N 720 150 720 100 {lab=VDD}
N 720 410 720 460 {lab=VSS}
N 720 210 720 280 {lab=VBPC}
N 720 280 720 350 {lab=VBPC}
N 680 180 660 180 {lab=VBPC}
N 660 180 660 280 {lab=VBPC}
N 660 280 720 280 {lab=VBPC}
N 1020 180 1020 150 {lab=VDD}
N 1020 380 1020 410 {lab=VSS}
N 1020 150 1020 100 {lab=VDD}
N 1020 410 1020 460 {lab=VSS}
N 1020 210 1020 230 {lab=R1}
N 1020 230 1020 250 {lab=R1}
N 980 180 960 180 {lab=R1}
N 960 180 960 230 {lab=R1}
N 960 230 1020 230 {lab=R1}
N 1020 310 1020 330 {lab=VBPAB}
N 1020 330 1020 350 {lab=VBPAB}
N 980 280 960 280 {lab=VBPAB}
N 960 280 960 330 {lab=VBPAB}
N 960 330 1020 330 {lab=VBPAB}
N 1260 180 1260 150 {lab=VDD}
N 1260 380 1260 410 {lab=VSS}
N 1260 150 1260 100 {lab=VDD}
N 1260 410 1260 460 {lab=VSS}
N 1260 210 1260 230 {lab=VBNAB}
N 1260 230 1260 250 {lab=VBNAB}
N 1220 280 1200 280 {lab=VBNAB}
N 1200 280 1200 230 {lab=VBNAB}
N 1200 230 1260 230 {lab=VBNAB}
N 1260 310 1260 330 {lab=R2}
N 1260 330 1260 350 {lab=R2}
N 1220 380 1200 380 {lab=R2}
N 1200 380 1200 330 {lab=R2}
N 1200 330 1260 330 {lab=R2}
N 1520 180 1520 150 {lab=VDD}
N 1520 380 1520 410 {lab=VSS}
N 1520 150 1520 100 {lab=VDD}
N 1520 410 1520 460 {lab=VSS}
N 1480 180 1460 180 {lab=PD}
N 1460 180 1460 280 {lab=PD}
N 1460 280 1460 380 {lab=PD}
N 1460 380 1480 380 {lab=PD}
N 1520 210 1520 280 {lab=PDB}
N 1520 280 1520 350 {lab=PDB}
N 1740 180 1740 150 {lab=VDD}
N 1740 150 1740 100 {lab=VDD}
N 1740 210 1740 250 {lab=VBP}
N 1920 180 1920 150 {lab=VDD}
N 1920 150 1920 100 {lab=VDD}
N 1920 210 1920 250 {lab=VBPC}
N 2100 180 2100 150 {lab=VDD}
N 2100 150 2100 100 {lab=VDD}
N 2100 210 2100 250 {lab=VBPAB}
N 2280 180 2280 150 {lab=VDD}
N 2280 150 2280 100 {lab=VDD}
N 2280 210 2280 250 {lab=GP}
N 1740 380 1740 410 {lab=VSS}
N 1740 410 1740 460 {lab=VSS}
N 1740 350 1740 310 {lab=IBIAS}
N 1920 380 1920 410 {lab=VSS}
N 1920 410 1920 460 {lab=VSS}
N 1920 350 1920 310 {lab=VBNC}
N 2100 380 2100 410 {lab=VSS}
N 2100 410 2100 460 {lab=VSS}
N 2100 350 2100 310 {lab=VBNAB}
N 2280 380 2280 410 {lab=VSS}
N 2280 410 2280 460 {lab=VSS}
N 2280 350 2280 310 {lab=GN}
N 2460 380 2460 410 {lab=VSS}
N 2460 410 2460 460 {lab=VSS}
N 2460 350 2460 310 {lab=D1}
N 40 100 320 100 {lab=VDD}
N 320 100 520 100 {lab=VDD}
N 520 100 720 100 {lab=VDD}
N 720 100 1020 100 {lab=VDD}
N 1020 100 1260 100 {lab=VDD}
N 1260 100 1520 100 {lab=VDD}
N 1520 100 1740 100 {lab=VDD}
N 1740 100 1920 100 {lab=VDD}
N 1920 100 2100 100 {lab=VDD}
N 2100 100 2280 100 {lab=VDD}
N 40 460 120 460 {lab=VSS}
N 120 460 320 460 {lab=VSS}
N 320 460 520 460 {lab=VSS}
N 520 460 720 460 {lab=VSS}
N 720 460 1020 460 {lab=VSS}
N 1020 460 1260 460 {lab=VSS}
N 1260 460 1520 460 {lab=VSS}
N 1520 460 1740 460 {lab=VSS}
N 1740 460 1920 460 {lab=VSS}
N 1920 460 2100 460 {lab=VSS}
N 2100 460 2280 460 {lab=VSS}
N 2280 460 2460 460 {lab=VSS}
N 2820 -400 2820 -360 {lab=NC3}
N 3000 -400 3000 -360 {lab=NC4}
N 2820 -490 2820 -460 {lab=GP}
N 3000 -490 3000 -460 {lab=GN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -680 0 0 {name=MP0A
W="tcleval($buffer(MP0A,w))"
L="tcleval($buffer(MP0A,l))"
nf="tcleval($buffer(MP0A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 280 -680 0 0 {name=MP0B
W="tcleval($buffer(MP0B,w))"
L="tcleval($buffer(MP0B,l))"
nf="tcleval($buffer(MP0B,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -680 0 0 {name=MP0C
W="tcleval($buffer(MP0C,w))"
L="tcleval($buffer(MP0C,l))"
nf="tcleval($buffer(MP0C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -560 0 0 {name=MP1
W="tcleval($buffer(MP1,w))"
L="tcleval($buffer(MP1,l))"
nf="tcleval($buffer(MP1,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 -560 0 1 {name=MP2
W="tcleval($buffer(MP2,w))"
L="tcleval($buffer(MP2,l))"
nf="tcleval($buffer(MP2,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 -320 0 0 {name=MN1
W="tcleval($buffer(MN1,w))"
L="tcleval($buffer(MN1,l))"
nf="tcleval($buffer(MN1,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -320 0 1 {name=MN2
W="tcleval($buffer(MN2,w))"
L="tcleval($buffer(MN2,l))"
nf="tcleval($buffer(MN2,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN0A
W="tcleval($buffer(MN0A,w))"
L="tcleval($buffer(MN0A,l))"
nf="tcleval($buffer(MN0A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 280 -200 0 0 {name=MN0B
W="tcleval($buffer(MN0B,w))"
L="tcleval($buffer(MN0B,l))"
nf="tcleval($buffer(MN0B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 -200 0 0 {name=MN0C
W="tcleval($buffer(MN0C,w))"
L="tcleval($buffer(MN0C,l))"
nf="tcleval($buffer(MN0C,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 -700 0 0 {name=MP3A
W="tcleval($buffer(MP3A,w))"
L="tcleval($buffer(MP3A,l))"
nf="tcleval($buffer(MP3A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 880 -700 0 0 {name=MP3B
W="tcleval($buffer(MP3B,w))"
L="tcleval($buffer(MP3B,l))"
nf="tcleval($buffer(MP3B,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -700 0 0 {name=MP3C
W="tcleval($buffer(MP3C,w))"
L="tcleval($buffer(MP3C,l))"
nf="tcleval($buffer(MP3C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -700 0 0 {name=MP4A
W="tcleval($buffer(MP4A,w))"
L="tcleval($buffer(MP4A,l))"
nf="tcleval($buffer(MP4A,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -700 0 0 {name=MP4B
W="tcleval($buffer(MP4B,w))"
L="tcleval($buffer(MP4B,l))"
nf="tcleval($buffer(MP4B,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1820 -700 0 0 {name=MP4C
W="tcleval($buffer(MP4C,w))"
L="tcleval($buffer(MP4C,l))"
nf="tcleval($buffer(MP4C,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -580 0 1 {name=MP5
W="tcleval($buffer(MP5,w))"
L="tcleval($buffer(MP5,l))"
nf="tcleval($buffer(MP5,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -580 0 0 {name=MP6
W="tcleval($buffer(MP6,w))"
L="tcleval($buffer(MP6,l))"
nf="tcleval($buffer(MP6,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -340 0 1 {name=MN5
W="tcleval($buffer(MN5,w))"
L="tcleval($buffer(MN5,l))"
nf="tcleval($buffer(MN5,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1740 -340 0 0 {name=MN6
W="tcleval($buffer(MN6,w))"
L="tcleval($buffer(MN6,l))"
nf="tcleval($buffer(MN6,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -460 0 0 {name=MPAB1
W="tcleval($buffer(MPAB1,w))"
L="tcleval($buffer(MPAB1,l))"
nf="tcleval($buffer(MPAB1,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -460 0 0 {name=MPAB2
W="tcleval($buffer(MPAB2,w))"
L="tcleval($buffer(MPAB2,l))"
nf="tcleval($buffer(MPAB2,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1460 -460 0 0 {name=MNAB1
W="tcleval($buffer(MNAB1,w))"
L="tcleval($buffer(MNAB1,l))"
nf="tcleval($buffer(MNAB1,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1640 -460 0 0 {name=MNAB2
W="tcleval($buffer(MNAB2,w))"
L="tcleval($buffer(MNAB2,l))"
nf="tcleval($buffer(MNAB2,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2340 -580 0 0 {name=MPO
W="tcleval($buffer(MPO,w))"
L="tcleval($buffer(MPO,l))"
nf="tcleval($buffer(MPO,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 -340 0 0 {name=MNO
W="tcleval($buffer(MNO,w))"
L="tcleval($buffer(MNO,l))"
nf="tcleval($buffer(MNO,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 -430 0 0 {name=C1
model=cap_mim_m3_1
W="tcleval($buffer(C1,w))"
L="tcleval($buffer(C1,l))"
MF="tcleval($buffer(C1,mf))"
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2640 -430 0 0 {name=C2
model=cap_mim_m3_1
W="tcleval($buffer(C2,w))"
L="tcleval($buffer(C2,l))"
MF="tcleval($buffer(C2,mf))"
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 -220 0 0 {name=MN3A
W="tcleval($buffer(MN3A,w))"
L="tcleval($buffer(MN3A,l))"
nf="tcleval($buffer(MN3A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 -220 0 0 {name=MN3B
W="tcleval($buffer(MN3B,w))"
L="tcleval($buffer(MN3B,l))"
nf="tcleval($buffer(MN3B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -220 0 0 {name=MN3C
W="tcleval($buffer(MN3C,w))"
L="tcleval($buffer(MN3C,l))"
nf="tcleval($buffer(MN3C,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -220 0 0 {name=MN4A
W="tcleval($buffer(MN4A,w))"
L="tcleval($buffer(MN4A,l))"
nf="tcleval($buffer(MN4A,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -220 0 0 {name=MN4B
W="tcleval($buffer(MN4B,w))"
L="tcleval($buffer(MN4B,l))"
nf="tcleval($buffer(MN4B,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1820 -220 0 0 {name=MN4C
W="tcleval($buffer(MN4C,w))"
L="tcleval($buffer(MN4C,l))"
nf="tcleval($buffer(MN4C,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MNB0
W="tcleval($buffer(MNB0,w))"
L="tcleval($buffer(MNB0,l))"
nf="tcleval($buffer(MNB0,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=MPB0
W="tcleval($buffer(MPB0,w))"
L="tcleval($buffer(MPB0,l))"
nf="tcleval($buffer(MPB0,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=MNB1
W="tcleval($buffer(MNB1,w))"
L="tcleval($buffer(MNB1,l))"
nf="tcleval($buffer(MNB1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 180 0 0 {name=MPC1
W="tcleval($buffer(MPC1,w))"
L="tcleval($buffer(MPC1,l))"
nf="tcleval($buffer(MPC1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 500 380 0 0 {name=MNC0
W="tcleval($buffer(MNC0,w))"
L="tcleval($buffer(MNC0,l))"
nf="tcleval($buffer(MNC0,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=MPC0
W="tcleval($buffer(MPC0,w))"
L="tcleval($buffer(MPC0,l))"
nf="tcleval($buffer(MPC0,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=MNC1
W="tcleval($buffer(MNC1,w))"
L="tcleval($buffer(MNC1,l))"
nf="tcleval($buffer(MNC1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 180 0 0 {name=MPR1
W="tcleval($buffer(MPR1,w))"
L="tcleval($buffer(MPR1,l))"
nf="tcleval($buffer(MPR1,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 280 0 0 {name=MPR2
W="tcleval($buffer(MPR2,w))"
L="tcleval($buffer(MPR2,l))"
nf="tcleval($buffer(MPR2,nf))"
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=MNRS
W="tcleval($buffer(MNRS,w))"
L="tcleval($buffer(MNRS,l))"
nf="tcleval($buffer(MNRS,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1240 180 0 0 {name=MPRS
W="tcleval($buffer(MPRS,w))"
L="tcleval($buffer(MPRS,l))"
nf="tcleval($buffer(MPRS,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 280 0 0 {name=MNR2
W="tcleval($buffer(MNR2,w))"
L="tcleval($buffer(MNR2,l))"
nf="tcleval($buffer(MNR2,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 380 0 0 {name=MNR1
W="tcleval($buffer(MNR1,w))"
L="tcleval($buffer(MNR1,l))"
nf="tcleval($buffer(MNR1,nf))"
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 180 0 0 {name=MPI
W="tcleval($buffer(MPI,w))"
L="tcleval($buffer(MPI,l))"
nf="tcleval($buffer(MPI,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 380 0 0 {name=MNI
W="tcleval($buffer(MNI,w))"
L="tcleval($buffer(MNI,l))"
nf="tcleval($buffer(MNI,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1720 180 0 0 {name=MPS1
W="tcleval($buffer(MPS1,w))"
L="tcleval($buffer(MPS1,l))"
nf="tcleval($buffer(MPS1,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1900 180 0 0 {name=MPS2
W="tcleval($buffer(MPS2,w))"
L="tcleval($buffer(MPS2,l))"
nf="tcleval($buffer(MPS2,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2080 180 0 0 {name=MPS3
W="tcleval($buffer(MPS3,w))"
L="tcleval($buffer(MPS3,l))"
nf="tcleval($buffer(MPS3,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 2260 180 0 0 {name=MPS4
W="tcleval($buffer(MPS4,w))"
L="tcleval($buffer(MPS4,l))"
nf="tcleval($buffer(MPS4,nf))"
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1720 380 0 0 {name=MNS1
W="tcleval($buffer(MNS1,w))"
L="tcleval($buffer(MNS1,l))"
nf="tcleval($buffer(MNS1,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1900 380 0 0 {name=MNS2
W="tcleval($buffer(MNS2,w))"
L="tcleval($buffer(MNS2,l))"
nf="tcleval($buffer(MNS2,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2080 380 0 0 {name=MNS3
W="tcleval($buffer(MNS3,w))"
L="tcleval($buffer(MNS3,l))"
nf="tcleval($buffer(MNS3,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2260 380 0 0 {name=MNS4
W="tcleval($buffer(MNS4,w))"
L="tcleval($buffer(MNS4,l))"
nf="tcleval($buffer(MNS4,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2440 380 0 0 {name=MNS5
W="tcleval($buffer(MNS5,w))"
L="tcleval($buffer(MNS5,l))"
nf="tcleval($buffer(MNS5,nf))"
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -680 0 0 {name=l1 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 260 -680 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 -680 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 240 -620 0 1 {name=l4 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 180 -560 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 180 -530 0 1 {name=l6 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 420 -560 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l8 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 180 -350 0 1 {name=l9 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 180 -320 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l11 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 100 -440 0 0 {name=l13 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 500 -440 0 1 {name=l14 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 260 -200 0 0 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 240 -260 0 1 {name=l18 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 810 -640 0 1 {name=l20 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1570 -640 0 1 {name=l21 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 980 -580 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -580 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 -580 0 1 {name=l24 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 980 -460 0 0 {name=l25 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 980 -340 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 -340 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1370 -340 0 1 {name=l28 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1080 -460 0 0 {name=l29 sig_type=std_logic lab=VBPAB}
C {devices/lab_pin.sym} 1120 -460 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -460 0 0 {name=l31 sig_type=std_logic lab=VBPAB}
C {devices/lab_pin.sym} 1300 -460 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 -460 0 0 {name=l33 sig_type=std_logic lab=VBNAB}
C {devices/lab_pin.sym} 1480 -460 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -460 0 0 {name=l35 sig_type=std_logic lab=VBNAB}
C {devices/lab_pin.sym} 1660 -460 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2000 -520 0 1 {name=l37 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2000 -400 0 1 {name=l38 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2460 -360 0 1 {name=l39 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2640 -360 0 1 {name=l40 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2720 -460 0 1 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 860 -220 0 0 {name=l43 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1040 -220 0 0 {name=l44 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1440 -220 0 0 {name=l46 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1620 -220 0 0 {name=l47 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1800 -220 0 0 {name=l48 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 810 -280 0 1 {name=l50 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1570 -280 0 1 {name=l51 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 60 -780 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 60 -140 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 180 0 1 {name=l54 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 380 0 0 {name=l55 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 320 280 0 1 {name=l56 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 480 180 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 520 280 0 1 {name=l58 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 680 380 0 0 {name=l59 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 720 280 0 1 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 380 0 0 {name=l62 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l63 sig_type=std_logic lab=R1}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l64 sig_type=std_logic lab=VBPAB}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l65 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1260 280 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l67 sig_type=std_logic lab=VBNAB}
C {devices/lab_pin.sym} 1260 330 0 1 {name=l68 sig_type=std_logic lab=R2}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l69 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1520 280 0 1 {name=l70 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1700 180 0 0 {name=l71 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1740 250 0 1 {name=l72 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l73 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 1920 250 0 1 {name=l74 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 2060 180 0 0 {name=l75 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l76 sig_type=std_logic lab=VBPAB}
C {devices/lab_pin.sym} 2240 180 0 0 {name=l77 sig_type=std_logic lab=PDB}
C {devices/lab_pin.sym} 2280 250 0 1 {name=l78 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 380 0 0 {name=l81 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1740 310 0 1 {name=l82 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1880 380 0 0 {name=l83 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 1920 310 0 1 {name=l84 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 2060 380 0 0 {name=l85 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2100 310 0 1 {name=l86 sig_type=std_logic lab=VBNAB}
C {devices/lab_pin.sym} 2240 380 0 0 {name=l87 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2280 310 0 1 {name=l88 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l79 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 2460 310 0 1 {name=l80 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 40 100 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 40 460 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l91 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 -700 0 0 {name=l92 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1040 -700 0 0 {name=l93 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1440 -700 0 0 {name=l94 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1620 -700 0 0 {name=l95 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1800 -700 0 0 {name=l96 sig_type=std_logic lab=VBP}
C {devices/iopin.sym} -160 -760 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -160 -720 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -160 -680 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -160 -640 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -160 -600 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -160 -560 0 0 {name=p6 lab=IBIAS}
C {devices/ipin.sym} -160 -520 0 0 {name=p7 lab=PD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2820 -430 0 0 {name=C3
model=cap_mim_m3_1
W="tcleval($buffer(C3,w))"
L="tcleval($buffer(C3,l))"
MF="tcleval($buffer(C3,mf))"
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -430 0 0 {name=C4
model=cap_mim_m3_1
W="tcleval($buffer(C4,w))"
L="tcleval($buffer(C4,l))"
MF="tcleval($buffer(C4,mf))"
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -490 0 0 {name=l190 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 3000 -490 0 0 {name=l191 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2820 -360 0 1 {name=l192 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 3000 -360 0 1 {name=l193 sig_type=std_logic lab=NC4}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3200 -430 0 0 {name=R3A
L="tcleval($buffer(R3A,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3200 -460 0 1 {name=l194 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 3200 -400 0 1 {name=l195 sig_type=std_logic lab=N3_1}
C {devices/lab_pin.sym} 3180 -430 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3280 -430 0 0 {name=R3B
L="tcleval($buffer(R3B,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3280 -460 0 1 {name=l197 sig_type=std_logic lab=N3_1}
C {devices/lab_pin.sym} 3280 -400 0 1 {name=l198 sig_type=std_logic lab=N3_2}
C {devices/lab_pin.sym} 3260 -430 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3360 -430 0 0 {name=R3C
L="tcleval($buffer(R3C,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3360 -460 0 1 {name=l200 sig_type=std_logic lab=N3_2}
C {devices/lab_pin.sym} 3360 -400 0 1 {name=l201 sig_type=std_logic lab=N3_3}
C {devices/lab_pin.sym} 3340 -430 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3440 -430 0 0 {name=R3D
L="tcleval($buffer(R3D,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3440 -460 0 1 {name=l203 sig_type=std_logic lab=N3_3}
C {devices/lab_pin.sym} 3440 -400 0 1 {name=l204 sig_type=std_logic lab=N3_4}
C {devices/lab_pin.sym} 3420 -430 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3520 -430 0 0 {name=R3E
L="tcleval($buffer(R3E,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3520 -460 0 1 {name=l206 sig_type=std_logic lab=N3_4}
C {devices/lab_pin.sym} 3520 -400 0 1 {name=l207 sig_type=std_logic lab=N3_5}
C {devices/lab_pin.sym} 3500 -430 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3600 -430 0 0 {name=R3F
L="tcleval($buffer(R3F,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3600 -460 0 1 {name=l209 sig_type=std_logic lab=N3_5}
C {devices/lab_pin.sym} 3600 -400 0 1 {name=l210 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3580 -430 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3200 -230 0 0 {name=R4A
L="tcleval($buffer(R4A,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3200 -260 0 1 {name=l212 sig_type=std_logic lab=NC4}
C {devices/lab_pin.sym} 3200 -200 0 1 {name=l213 sig_type=std_logic lab=N4_1}
C {devices/lab_pin.sym} 3180 -230 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3280 -230 0 0 {name=R4B
L="tcleval($buffer(R4B,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3280 -260 0 1 {name=l215 sig_type=std_logic lab=N4_1}
C {devices/lab_pin.sym} 3280 -200 0 1 {name=l216 sig_type=std_logic lab=N4_2}
C {devices/lab_pin.sym} 3260 -230 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3360 -230 0 0 {name=R4C
L="tcleval($buffer(R4C,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3360 -260 0 1 {name=l218 sig_type=std_logic lab=N4_2}
C {devices/lab_pin.sym} 3360 -200 0 1 {name=l219 sig_type=std_logic lab=N4_3}
C {devices/lab_pin.sym} 3340 -230 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3440 -230 0 0 {name=R4D
L="tcleval($buffer(R4D,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3440 -260 0 1 {name=l221 sig_type=std_logic lab=N4_3}
C {devices/lab_pin.sym} 3440 -200 0 1 {name=l222 sig_type=std_logic lab=N4_4}
C {devices/lab_pin.sym} 3420 -230 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3520 -230 0 0 {name=R4E
L="tcleval($buffer(R4E,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3520 -260 0 1 {name=l224 sig_type=std_logic lab=N4_4}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l225 sig_type=std_logic lab=N4_5}
C {devices/lab_pin.sym} 3500 -230 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3600 -230 0 0 {name=R4F
L="tcleval($buffer(R4F,l))"
model=res_xhigh_po_0p69
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 3600 -260 0 1 {name=l227 sig_type=std_logic lab=N4_5}
C {devices/lab_pin.sym} 3600 -200 0 1 {name=l228 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3580 -230 0 0 {name=l229 sig_type=std_logic lab=VSS}

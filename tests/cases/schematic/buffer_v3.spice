* Class-AB buffer, v3 topology (damped C3 and C4) with trial sizes
.subckt buffer VDD VSS INP INN OUT IBIAS PD
* input pairs
XMN1 A2 INP TN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1
XMN2 A1 INN TN VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=1
XMN0A TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.5 nf=1
XMN0B TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.5 nf=1
XMN0C TN IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4.5 nf=1
XMP1 B2 INP TP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1
XMP2 B1 INN TP VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1
XMP0A TP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=9 nf=1
XMP0B TP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=9 nf=1
XMP0C TP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=9 nf=1
* summing: top sources, cascodes and bottom mirror
XMP3A A1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP3B A1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP3C A1 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP4A A2 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP4B A2 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP4C A2 VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3.5 nf=1
XMP5 D1 VBPC A1 VDD sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1
XMP6 GP VBPC A2 VDD sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1
XMN3A B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN3B B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN3C B1 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN4A B2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN4B B2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN4C B2 D1 VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=5.25 nf=1
XMN5 D1 VBNC B1 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMN6 GN VBNC B2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
* class-AB control
XMPAB1 GN VBPAB GP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
XMPAB2 GN VBPAB GP VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
XMNAB1 GP VBNAB GN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMNAB2 GP VBNAB GN VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
* output
XMPO OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=1 nf=1
XMNO OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1
* class-AB reference stacks
XMPR1 R1 R1 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=0.5 nf=1
XMPR2 VBPAB VBPAB R1 VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1
XMNRS VBPAB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1
XMNR1 R2 R2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=0.5 nf=1
XMNR2 VBNAB VBNAB R2 VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1
XMPRS VBNAB VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3 nf=1
* bias
XMNB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1
XMNB1 VBP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1
XMPB0 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3 nf=1
XMPC1 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=3 nf=1
XMNC0 VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1
XMNC1 VBPC IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1.5 nf=1
XMPC0 VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1
* power-down: inverter, NMOS bias gates to VSS, PMOS bias gates to VDD
XMPI PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1
XMNI PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
XMNS1 IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMNS2 VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMNS3 VBNAB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMNS4 GN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMNS5 D1 PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1
XMPS1 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
XMPS2 VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
XMPS3 VBPAB PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
XMPS4 GP PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1
* Miller
XC1 OUT A2 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XC2 OUT B2 sky130_fd_pr__cap_mim_m3_1 W=15.8 L=15.8 MF=1 m=1
XC3 GP NC3 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
XC4 GN NC4 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 m=1
* damping resistors, six segments each
XR3A N3_1 NC3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3B N3_2 N3_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3C N3_3 N3_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3D N3_4 N3_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3E N3_5 N3_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR3F OUT N3_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4A N4_1 NC4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4B N4_2 N4_1 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4C N4_3 N4_2 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4D N4_4 N4_3 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4E N4_5 N4_4 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
XR4F OUT N4_5 VSS sky130_fd_pr__res_xhigh_po_0p69 L=20 mult=1 m=1
.ends

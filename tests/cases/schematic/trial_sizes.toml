# Sizes of the v3 trial netlist buffer_v3.spice, in the form that the sizing script writes
[MN1]
model = "nfet_01v8_lvt"
w = 10.0
l = 2.0
nf = 1
[MN2]
model = "nfet_01v8_lvt"
w = 10.0
l = 2.0
nf = 1
[MN0A]
model = "nfet_01v8"
w = 4.5
l = 4.0
nf = 1
[MN0B]
model = "nfet_01v8"
w = 4.5
l = 4.0
nf = 1
[MN0C]
model = "nfet_01v8"
w = 4.5
l = 4.0
nf = 1
[MP1]
model = "pfet_01v8_lvt"
w = 10.0
l = 2.0
nf = 1
[MP2]
model = "pfet_01v8_lvt"
w = 10.0
l = 2.0
nf = 1
[MP0A]
model = "pfet_01v8"
w = 9.0
l = 4.0
nf = 1
[MP0B]
model = "pfet_01v8"
w = 9.0
l = 4.0
nf = 1
[MP0C]
model = "pfet_01v8"
w = 9.0
l = 4.0
nf = 1
[MP3A]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP3B]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP3C]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP4A]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP4B]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP4C]
model = "pfet_01v8"
w = 3.5
l = 4.0
nf = 1
[MP5]
model = "pfet_01v8"
w = 6.0
l = 1.0
nf = 1
[MP6]
model = "pfet_01v8"
w = 6.0
l = 1.0
nf = 1
[MN3A]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN3B]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN3C]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN4A]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN4B]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN4C]
model = "nfet_01v8"
w = 5.25
l = 4.0
nf = 1
[MN5]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
[MN6]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
[MPAB1]
model = "pfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 1
[MPAB2]
model = "pfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 1
[MNAB1]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
[MNAB2]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
[MPO]
model = "pfet_01v8_lvt"
w = 1.0
l = 4.0
nf = 1
[MNO]
model = "nfet_01v8_lvt"
w = 1.0
l = 4.0
nf = 1
[MPR1]
model = "pfet_01v8_lvt"
w = 0.5
l = 4.0
nf = 1
[MPR2]
model = "pfet_01v8_lvt"
w = 8.0
l = 1.0
nf = 1
[MNRS]
model = "nfet_01v8"
w = 1.5
l = 4.0
nf = 1
[MNR1]
model = "nfet_01v8_lvt"
w = 0.5
l = 4.0
nf = 1
[MNR2]
model = "nfet_01v8_lvt"
w = 4.0
l = 1.0
nf = 1
[MPRS]
model = "pfet_01v8"
w = 3.0
l = 4.0
nf = 1
[MNB0]
model = "nfet_01v8"
w = 1.5
l = 4.0
nf = 1
[MNB1]
model = "nfet_01v8"
w = 1.5
l = 4.0
nf = 1
[MPB0]
model = "pfet_01v8"
w = 3.0
l = 4.0
nf = 1
[MPC1]
model = "pfet_01v8"
w = 3.0
l = 4.0
nf = 1
[MNC0]
model = "nfet_01v8"
w = 0.42
l = 4.0
nf = 1
[MNC1]
model = "nfet_01v8"
w = 1.5
l = 4.0
nf = 1
[MPC0]
model = "pfet_01v8"
w = 0.42
l = 4.0
nf = 1
[MPI]
model = "pfet_01v8"
w = 0.42
l = 0.15
nf = 1
[MNI]
model = "nfet_01v8"
w = 0.42
l = 0.15
nf = 1
[MNS1]
model = "nfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MNS2]
model = "nfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MNS3]
model = "nfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MNS4]
model = "nfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MNS5]
model = "nfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MPS1]
model = "pfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MPS2]
model = "pfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MPS3]
model = "pfet_01v8"
w = 0.42
l = 0.5
nf = 1
[MPS4]
model = "pfet_01v8"
w = 0.42
l = 0.5
nf = 1
[C1]
model = "cap_mim_m3_1"
w = 15.8
l = 15.8
[C2]
model = "cap_mim_m3_1"
w = 15.8
l = 15.8

[C3]
model = "cap_mim_m3_1"
w = 4.0
l = 4.0

[C4]
model = "cap_mim_m3_1"
w = 4.0
l = 4.0

[R3A]
model = "res_xhigh_po_0p69"
l = 20.0

[R3B]
model = "res_xhigh_po_0p69"
l = 20.0

[R3C]
model = "res_xhigh_po_0p69"
l = 20.0

[R3D]
model = "res_xhigh_po_0p69"
l = 20.0

[R3E]
model = "res_xhigh_po_0p69"
l = 20.0

[R3F]
model = "res_xhigh_po_0p69"
l = 20.0

[R4A]
model = "res_xhigh_po_0p69"
l = 20.0

[R4B]
model = "res_xhigh_po_0p69"
l = 20.0

[R4C]
model = "res_xhigh_po_0p69"
l = 20.0

[R4D]
model = "res_xhigh_po_0p69"
l = 20.0

[R4E]
model = "res_xhigh_po_0p69"
l = 20.0

[R4F]
model = "res_xhigh_po_0p69"
l = 20.0

* Plain capacitors under the names of the mim_ratio_small arrays
.subckt mim_w2_l2_g1x1_d0 T1 T2 BOT B
C1 T1 BOT 8f
C2 T2 BOT 8.1f
C12 T1 T2 0.1f
CB B BOT 2f
CB1 B T1 0.3f
CB2 B T2 0.4f
.ends mim_w2_l2_g1x1_d0

.subckt mim_w4_l3_g2x3_d1 T1 T2 BOT B
C1 T1 BOT 48f
C2 T2 BOT 72.6f
C12 T1 T2 2.7f
CB B BOT 20f
CB1 B T1 0.3f
CB2 B T2 1.5f
.ends mim_w4_l3_g2x3_d1

.subckt mim_w2_l30_g2x2_d1 T1 T2 BOT B
C1 T1 BOT 240f
C2 T2 BOT 236f
C12 T1 T2 11.9f
CB B BOT 60f
CB1 B T1 0.5f
CB2 B T2 0.6f
.ends mim_w2_l30_g2x2_d1

.subckt mim_w30_l2_g1x1_d1 T1 T2 BOT B
C1 T1 BOT 120f
C2 T2 BOT 119.76f
C12 T1 T2 0.012f
CB B BOT 40f
CB1 B T1 0.3f
CB2 B T2 0.2f
.ends mim_w30_l2_g1x1_d1

.subckt mim_w2p5_l3_g1x1x1_d1 T1 T2 T3 BOT B
C1 T1 BOT 15f
C2 T2 BOT 15.3f
C3 T3 BOT 14.85f
C12 T1 T2 0.3f
C13 T1 T3 0.45f
C23 T2 T3 0.2f
CB B BOT 10f
CB1 B T1 0.1f
CB2 B T2 0.2f
CB3 B T3 0.2f
.ends mim_w2p5_l3_g1x1x1_d1

.subckt mim_w3_l3_g1x1x2x4x8_d1 T1 T2 T3 T4 T5 BOT B
C1 T1 BOT 20f
C2 T2 BOT 20.4f
C3 T3 BOT 40f
C4 T4 BOT 80f
C5 T5 BOT 159.6f
C12 T1 T2 0.5f
C15 T1 T5 0.2f
C25 T2 T5 0.1f
C34 T3 T4 0.9f
C45 T4 T5 1.3f
CB B BOT 28f
CB1 B T1 0.1f
CB2 B T2 0.1f
CB3 B T3 0.4f
CB4 B T4 0.5f
CB5 B T5 3f
.ends mim_w3_l3_g1x1x2x4x8_d1

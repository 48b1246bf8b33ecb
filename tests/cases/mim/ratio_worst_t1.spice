* Plain capacitors under the names of the mim_ratio arrays: the 1:2:4 array worst on T1 and largest coupled
* from T1 to T2, the 1:1:2:4:8 array worst on T4 and largest coupled from T3 to T5, the 1:1:1:1 array worst on
* T1 and largest coupled from T1 to T3, the 2:2 array just inside 0.5 % in ratio and in coupling
.subckt mim_w5_l5_g1x2x4_d1 T1 T2 T3 BOT B
C1 T1 BOT 51.5f
C2 T2 BOT 100f
C3 T3 BOT 198.5f
C12 T1 T2 1.6f
C13 T1 T3 0.2f
C23 T2 T3 0.9f
CB B BOT 30f
CB1 B T1 0.1f
CB2 B T2 0.2f
CB3 B T3 0.3f
.ends mim_w5_l5_g1x2x4_d1

.subckt mim_w5_l5_g1x1x2x4x8_d1 T1 T2 T3 T4 T5 BOT B
C1 T1 BOT 50f
C2 T2 BOT 50f
C3 T3 BOT 100f
C4 T4 BOT 198f
C5 T5 BOT 402f
C24 T2 T4 0.2f
C35 T3 T5 0.45f
CB B BOT 60f
CB1 B T1 0.1f
.ends mim_w5_l5_g1x1x2x4x8_d1

.subckt mim_w5_l5_g1x1x1x1_d1 T1 T2 T3 T4 BOT B
C1 T1 BOT 49.4f
C2 T2 BOT 50.2f
C3 T3 BOT 50.1f
C4 T4 BOT 50.3f
C13 T1 T3 0.3f
C24 T2 T4 0.15f
CB B BOT 40f
CB1 B T1 0.6f
.ends mim_w5_l5_g1x1x1x1_d1

.subckt mim_w10_l10_g2x2_d1 T1 T2 BOT B
C1 T1 BOT 401.96f
C2 T2 BOT 398.04f
C12 T1 T2 0.98f
CB B BOT 40f
CB1 B T1 0.5f
CB2 B T2 0.7f
.ends mim_w10_l10_g2x2_d1

* Plain capacitors under the names of the mim_ratio arrays: the 1:2:4 array worst on T2 and largest coupled
* from T2 to T3, the 1:1:2:4:8 array worst on T1 and largest coupled from T4 to T5, the 1:1:1:1 array worst on
* T2 and largest coupled from T3 to T4, the 2:2 array just past 0.5 % in ratio and in coupling
.subckt mim_w5_l5_g1x2x4_d1 T1 T2 T3 BOT B
C1 T1 BOT 50f
C2 T2 BOT 101f
C3 T3 BOT 198f
C12 T1 T2 0.4f
C13 T1 T3 0.2f
C23 T2 T3 1.1f
CB B BOT 30f
CB1 B T1 0.1f
CB2 B T2 0.2f
CB3 B T3 0.3f
.ends mim_w5_l5_g1x2x4_d1

.subckt mim_w5_l5_g1x1x2x4x8_d1 T1 T2 T3 T4 T5 BOT B
C1 T1 BOT 50.6f
C2 T2 BOT 49.5f
C3 T3 BOT 99.9f
C4 T4 BOT 200f
C5 T5 BOT 400f
C12 T1 T2 0.3f
C45 T4 T5 0.6f
CB B BOT 60f
CB1 B T1 0.1f
.ends mim_w5_l5_g1x1x2x4x8_d1

.subckt mim_w5_l5_g1x1x1x1_d1 T1 T2 T3 T4 BOT B
C1 T1 BOT 50f
C2 T2 BOT 50.5f
C3 T3 BOT 49.8f
C4 T4 BOT 49.7f
C12 T1 T2 0.2f
C14 T1 T4 0.1f
C34 T3 T4 0.35f
CB B BOT 40f
CB4 B T4 0.4f
.ends mim_w5_l5_g1x1x1x1_d1

.subckt mim_w10_l10_g2x2_d1 T1 T2 BOT B
C1 T1 BOT 402.04f
C2 T2 BOT 397.96f
C12 T1 T2 1.02f
CB B BOT 40f
CB1 B T1 0.5f
CB2 B T2 0.7f
.ends mim_w10_l10_g2x2_d1

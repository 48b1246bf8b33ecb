* MiM ratio and coupling: charge into every terminal per volt on each top plate, arrays of units under 5 um a side

* mim_w2_l2_g1x1_d0: two groups of 1 unit
Xw2l2 w2l2_t1 w2l2_t2 w2l2_bot w2l2_b mim_w2_l2_g1x1_d0
Vw2l2_t1 w2l2_t1 0 dc 0 ac 0
Vw2l2_t2 w2l2_t2 0 dc 0 ac 0
Vw2l2_bot w2l2_bot 0 0
Vw2l2_b w2l2_b 0 0

* mim_w4_l3_g2x3_d1: groups of 2 and 3 units
Xw4l3 w4l3_t1 w4l3_t2 w4l3_bot w4l3_b mim_w4_l3_g2x3_d1
Vw4l3_t1 w4l3_t1 0 dc 0 ac 0
Vw4l3_t2 w4l3_t2 0 dc 0 ac 0
Vw4l3_bot w4l3_bot 0 0
Vw4l3_b w4l3_b 0 0

* mim_w2_l30_g2x2_d1: two groups of 2 units
Xw2l30 w2l30_t1 w2l30_t2 w2l30_bot w2l30_b mim_w2_l30_g2x2_d1
Vw2l30_t1 w2l30_t1 0 dc 0 ac 0
Vw2l30_t2 w2l30_t2 0 dc 0 ac 0
Vw2l30_bot w2l30_bot 0 0
Vw2l30_b w2l30_b 0 0

* mim_w30_l2_g1x1_d1: two groups of 1 unit
Xw30l2 w30l2_t1 w30l2_t2 w30l2_bot w30l2_b mim_w30_l2_g1x1_d1
Vw30l2_t1 w30l2_t1 0 dc 0 ac 0
Vw30l2_t2 w30l2_t2 0 dc 0 ac 0
Vw30l2_bot w30l2_bot 0 0
Vw30l2_b w30l2_b 0 0

* mim_w2p5_l3_g1x1x1_d1: three groups of 1 unit
Xw2p5l3 w2p5l3_t1 w2p5l3_t2 w2p5l3_t3 w2p5l3_bot w2p5l3_b mim_w2p5_l3_g1x1x1_d1
Vw2p5l3_t1 w2p5l3_t1 0 dc 0 ac 0
Vw2p5l3_t2 w2p5l3_t2 0 dc 0 ac 0
Vw2p5l3_t3 w2p5l3_t3 0 dc 0 ac 0
Vw2p5l3_bot w2p5l3_bot 0 0
Vw2p5l3_b w2p5l3_b 0 0

* mim_w3_l3_g1x1x2x4x8_d1: groups of 1, 1, 2, 4 and 8 units
Xw3l3 w3l3_t1 w3l3_t2 w3l3_t3 w3l3_t4 w3l3_t5 w3l3_bot w3l3_b mim_w3_l3_g1x1x2x4x8_d1
Vw3l3_t1 w3l3_t1 0 dc 0 ac 0
Vw3l3_t2 w3l3_t2 0 dc 0 ac 0
Vw3l3_t3 w3l3_t3 0 dc 0 ac 0
Vw3l3_t4 w3l3_t4 0 dc 0 ac 0
Vw3l3_t5 w3l3_t5 0 dc 0 ac 0
Vw3l3_bot w3l3_bot 0 0
Vw3l3_b w3l3_b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* List the arrays for python -m visal.mimbench
echo mim_w2_l2_g1x1_d0 mim_w4_l3_g2x3_d1 mim_w2_l30_g2x2_d1 mim_w30_l2_g1x1_d1 mim_w2p5_l3_g1x1x1_d1 mim_w3_l3_g1x1x2x4x8_d1 > mim_arrays.txt

* Drive one top plate at a time with 1 V at 1 MHz. Each column is the charge per volt, in fF, that leaves the
* array at that terminal into its 0 V source, so the driven plate's own column is minus its whole capacitance.
foreach group 1 2
  alter @vw2l2_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 bot b
    let {$terminal} = 1e15 * imag(i(vw2l2_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w2_l2_g1x1_d0_t{$group}.txt t1 t2 bot b
  echo "wrote mim_w2_l2_g1x1_d0_t{$group}.txt"
  alter @vw2l2_t{$group}[acmag] = 0
end

foreach group 1 2
  alter @vw4l3_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 bot b
    let {$terminal} = 1e15 * imag(i(vw4l3_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w4_l3_g2x3_d1_t{$group}.txt t1 t2 bot b
  echo "wrote mim_w4_l3_g2x3_d1_t{$group}.txt"
  alter @vw4l3_t{$group}[acmag] = 0
end

foreach group 1 2
  alter @vw2l30_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 bot b
    let {$terminal} = 1e15 * imag(i(vw2l30_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w2_l30_g2x2_d1_t{$group}.txt t1 t2 bot b
  echo "wrote mim_w2_l30_g2x2_d1_t{$group}.txt"
  alter @vw2l30_t{$group}[acmag] = 0
end

foreach group 1 2
  alter @vw30l2_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 bot b
    let {$terminal} = 1e15 * imag(i(vw30l2_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w30_l2_g1x1_d1_t{$group}.txt t1 t2 bot b
  echo "wrote mim_w30_l2_g1x1_d1_t{$group}.txt"
  alter @vw30l2_t{$group}[acmag] = 0
end

foreach group 1 2 3
  alter @vw2p5l3_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 t3 bot b
    let {$terminal} = 1e15 * imag(i(vw2p5l3_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w2p5_l3_g1x1x1_d1_t{$group}.txt t1 t2 t3 bot b
  echo "wrote mim_w2p5_l3_g1x1x1_d1_t{$group}.txt"
  alter @vw2p5l3_t{$group}[acmag] = 0
end

foreach group 1 2 3 4 5
  alter @vw3l3_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 t3 t4 t5 bot b
    let {$terminal} = 1e15 * imag(i(vw3l3_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w3_l3_g1x1x2x4x8_d1_t{$group}.txt t1 t2 t3 t4 t5 bot b
  echo "wrote mim_w3_l3_g1x1x2x4x8_d1_t{$group}.txt"
  alter @vw3l3_t{$group}[acmag] = 0
end
.endc
.end

* MiM ratio and coupling: charge into every terminal per volt on each top plate, arrays of 5 by 5 um units or larger

* mim_w5_l5_g1x2x4_d1: groups of 1, 2 and 4 units
Xw5 w5_t1 w5_t2 w5_t3 w5_bot w5_b mim_w5_l5_g1x2x4_d1
Vw5_t1 w5_t1 0 dc 0 ac 0
Vw5_t2 w5_t2 0 dc 0 ac 0
Vw5_t3 w5_t3 0 dc 0 ac 0
Vw5_bot w5_bot 0 0
Vw5_b w5_b 0 0

* mim_w5_l5_g1x1x2x4x8_d1: groups of 1, 1, 2, 4 and 8 units, the two single units sharing a mirrored pair
Xodd odd_t1 odd_t2 odd_t3 odd_t4 odd_t5 odd_bot odd_b mim_w5_l5_g1x1x2x4x8_d1
Vodd_t1 odd_t1 0 dc 0 ac 0
Vodd_t2 odd_t2 0 dc 0 ac 0
Vodd_t3 odd_t3 0 dc 0 ac 0
Vodd_t4 odd_t4 0 dc 0 ac 0
Vodd_t5 odd_t5 0 dc 0 ac 0
Vodd_bot odd_bot 0 0
Vodd_b odd_b 0 0

* mim_w5_l5_g1x1x1x1_d1: four groups of 1 unit, in a single row
Xquad quad_t1 quad_t2 quad_t3 quad_t4 quad_bot quad_b mim_w5_l5_g1x1x1x1_d1
Vquad_t1 quad_t1 0 dc 0 ac 0
Vquad_t2 quad_t2 0 dc 0 ac 0
Vquad_t3 quad_t3 0 dc 0 ac 0
Vquad_t4 quad_t4 0 dc 0 ac 0
Vquad_bot quad_bot 0 0
Vquad_b quad_b 0 0

* mim_w10_l10_g2x2_d1: two groups of 2 units
Xw10 w10_t1 w10_t2 w10_bot w10_b mim_w10_l10_g2x2_d1
Vw10_t1 w10_t1 0 dc 0 ac 0
Vw10_t2 w10_t2 0 dc 0 ac 0
Vw10_bot w10_bot 0 0
Vw10_b w10_b 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* List the arrays for python -m visal.mimbench
echo mim_w5_l5_g1x2x4_d1 mim_w5_l5_g1x1x2x4x8_d1 mim_w5_l5_g1x1x1x1_d1 mim_w10_l10_g2x2_d1 > mim_arrays.txt

* Drive one top plate at a time with 1 V at 1 MHz. Each column is the charge per volt, in fF, that leaves the
* array at that terminal into its 0 V source, so the driven plate's own column is minus its whole capacitance.
foreach group 1 2 3
  alter @vw5_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 t3 bot b
    let {$terminal} = 1e15 * imag(i(vw5_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w5_l5_g1x2x4_d1_t{$group}.txt t1 t2 t3 bot b
  echo "wrote mim_w5_l5_g1x2x4_d1_t{$group}.txt"
  alter @vw5_t{$group}[acmag] = 0
end

foreach group 1 2 3 4 5
  alter @vodd_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 t3 t4 t5 bot b
    let {$terminal} = 1e15 * imag(i(vodd_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w5_l5_g1x1x2x4x8_d1_t{$group}.txt t1 t2 t3 t4 t5 bot b
  echo "wrote mim_w5_l5_g1x1x2x4x8_d1_t{$group}.txt"
  alter @vodd_t{$group}[acmag] = 0
end

foreach group 1 2 3 4
  alter @vquad_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 t3 t4 bot b
    let {$terminal} = 1e15 * imag(i(vquad_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w5_l5_g1x1x1x1_d1_t{$group}.txt t1 t2 t3 t4 bot b
  echo "wrote mim_w5_l5_g1x1x1x1_d1_t{$group}.txt"
  alter @vquad_t{$group}[acmag] = 0
end

foreach group 1 2
  alter @vw10_t{$group}[acmag] = 1
  ac lin 1 1meg 1meg
  foreach terminal t1 t2 bot b
    let {$terminal} = 1e15 * imag(i(vw10_{$terminal})) / (2 * pi * real(frequency))
  end
  wrdata mim_w10_l10_g2x2_d1_t{$group}.txt t1 t2 bot b
  echo "wrote mim_w10_l10_g2x2_d1_t{$group}.txt"
  alter @vw10_t{$group}[acmag] = 0
end
.endc
.end

* V-to-I converter loop gain and phase margin, Tian's probe in the buffer loop and in the copy loop in turn

Xdut vdd 0 vin iout pd ibuf iamp icasc bout binn rct cfb 0 0 vtoi
Vsupply vdd 0 {vdd}
Vpd pd 0 0
Vbias vbias 0 {vdd}
Ibuf vbias ibuf 50n
Iamp vbias iamp 50n
Icasc icasc 0 50n
Vin vin 0 0.2
Vout iout 0 0.8

* Diode clamps on the resistor nodes, off between -0.3 V and VDD + 0.3 V. Without them Newton can settle
* on a false solution with these nodes near 1 kV, where the kit's voltage coefficient makes the body
* negative. The string's and RC's inner nodes are reached by their names in the cell.
.model dclamp d is=1e-20
Vclamphigh clamphigh 0 {vdd + 0.3}
Vclamplow clamplow 0 -0.3
Dhigh1 bout clamphigh dclamp
Dhigh2 xdut.ram clamphigh dclamp
Dhigh3 xdut.vm clamphigh dclamp
Dhigh4 xdut.rbm clamphigh dclamp
Dhigh5 rct clamphigh dclamp
Dhigh6 xdut.rcm clamphigh dclamp
Dlow1 clamplow bout dclamp
Dlow2 clamplow xdut.ram dclamp
Dlow3 clamplow xdut.vm dclamp
Dlow4 clamplow xdut.rbm dclamp
Dlow5 clamplow rct dclamp
Dlow6 clamplow xdut.rcm dclamp

* Go straight to gmin stepping: a plain Newton start can run the resistor nodes far enough out to overflow
* the kit's resistor expression, which ngspice reports as an error
.options noopiter

* Probes: a voltage source from each loop's output pin (+) to its input pin, and a current source into the
* output pin. The loop not under test keeps both at zero, so its pins stay joined.
Vprobebuf bout binn dc 0 ac 0
Iprobebuf 0 bout dc 0 ac 0
Vprobecopy rct cfb dc 0 ac 0
Iprobecopy 0 rct dc 0 ac 0

.control
set num_threads=1
set pm_worst = 1000
set judged = 1

* Loop 1 is the buffer's, from BOUT to BINN; loop 2 is the copy loop, from RCT to CFB. Both are stepped
* by 50 mV over the whole input range, because the copy amplifier's pairs both conduct near VIN = 1 V.
foreach number 1 2
  if $number = 1
    set loop = buf
    set probe_at = bout
  else
    set loop = copy
    set probe_at = rct
  end
  set loop_worst = 1000
  set loop_where = 0
  set loop_ugf = 0
  set loop_scored = 0
  set loop_judged = 1
  set loop_uncrossed = 0
  set loop_gm = 1000
  foreach millivolts 200 250 300 350 400 450 500 550 600 650 700 750 800 850 900 950 1000 1050 1100 1150 1200 1250 1300 1350 1400 1450 1500 1550 1600
    let volts = $millivolts / 1000
    alter vin dc = $&volts

    * Voltage injection
    alter @vprobe{$loop}[acmag] = 1
    alter @iprobe{$loop}[acmag] = 0
    ac dec 25 1 1g
    let vv = v($probe_at)
    let iv = i(vprobe{$loop})
    set voltage_run = $curplot

    * Current injection
    alter @vprobe{$loop}[acmag] = 0
    alter @iprobe{$loop}[acmag] = 1
    ac dec 25 1 1g
    let vc = v($probe_at)
    let ic = i(vprobe{$loop})
    alter @iprobe{$loop}[acmag] = 0

    * Tian's method: T = -1 / (1 - 1 / (2 (Iv Vc - Vv Ic) + Vv + Ic)), with V at the output pin and I through
    * the voltage probe, Vv and Iv from the voltage injection, Vc and Ic from the current injection
    let vv = {$voltage_run}.vv
    let iv = {$voltage_run}.iv
    let loop_gain = -1 / (1 - 1 / (2 * (iv * vc - vv * ic) + vv + ic))
    let loop_deg = 180 / pi * cph(loop_gain)

    * Unity-gain frequency: the first fall of |T| through 1, interpolated in log frequency and log |T|,
    * and the phase margin there
    let magnitude = mag(loop_gain)
    let ugf = 0
    let pm = 0
    let k = 1
    while k < length(magnitude)
      if magnitude[k - 1] >= 1
        if magnitude[k] < 1
          let share = ln(magnitude[k - 1]) / (ln(magnitude[k - 1]) - ln(magnitude[k]))
          let low = ln(real(frequency[k - 1]))
          let high = ln(real(frequency[k]))
          let ugf = exp(low + share * (high - low))
          let pm = 180 + loop_deg[k - 1] + share * (loop_deg[k] - loop_deg[k - 1])
          break
        end
      end
      let k = k + 1
    end

    * Gain margin: |T| where the phase first reaches -180 deg, interpolated in phase
    let gm = 0
    let k = 1
    while k < length(magnitude)
      if loop_deg[k - 1] > -180
        if loop_deg[k] <= -180
          let share = (loop_deg[k - 1] + 180) / (loop_deg[k - 1] - loop_deg[k])
          let gm = -20 * log10(magnitude[k - 1]) - share * 20 * (log10(magnitude[k]) - log10(magnitude[k - 1]))
          break
        end
      end
      let k = k + 1
    end

    * Score the input: a unity crossing gives a margin; a loop below unity at every frequency is stable and
    * gives none; a loop above unity up to 1 GHz cannot be judged
    let low_gain_db = 20 * log10(magnitude[0])
    let peak_db = 20 * log10(vecmax(magnitude))
    echo "gain_{$loop}_{$millivolts}mv_db = $&low_gain_db"
    if ugf > 0
      echo "pm_{$loop}_{$millivolts}mv = $&pm"
      echo "ugf_{$loop}_{$millivolts}mv_hz = $&ugf"
      if gm > 0
        echo "gm_{$loop}_{$millivolts}mv_db = $&gm"
      end
      set loop_scored = 1
      if pm < $loop_worst
        set loop_worst = "$&pm"
        set loop_where = $millivolts
        set loop_ugf = "$&ugf"
      end
    else
      if peak_db < 0
        let below = -peak_db
        echo "the $loop loop stays below unity at $millivolts mV, by $&below dB at least"
        let count = $loop_uncrossed + 1
        set loop_uncrossed = "$&count"
      else
        echo "the $loop loop does not fall through unity below 1 GHz at $millivolts mV"
        set loop_judged = 0
      end
    end
    if gm > 0
      if gm < $loop_gm
        set loop_gm = "$&gm"
      end
    end
    destroy all
  end

  * The loop's lowest margin over the inputs where it crossed unity, where it fell, its unity-gain frequency
  * there, its lowest gain margin and how many inputs stayed below unity
  let where_v = $loop_where / 1000
  if $loop_scored = 1
    if $loop_judged = 1
      echo "pm_{$loop}_deg = $loop_worst"
      echo "pm_{$loop}_at_v = $&where_v"
      echo "ugf_{$loop}_hz = $loop_ugf"
      if $loop_worst < $pm_worst
        set pm_worst = $loop_worst
      end
    end
  end
  if $loop_scored = 0
    set judged = 0
  end
  if $loop_judged = 0
    set judged = 0
  end
  if $loop_gm < 1000
    echo "gm_{$loop}_db = $loop_gm"
  end
  echo "uncrossed_{$loop} = $loop_uncrossed"
end

* Lowest margin of both loops, printed only where each loop crossed unity at some input and fell through it
* below 1 GHz at every input where it rose above unity
if $judged = 1
  echo "pm_deg = $pm_worst"
end
.endc
.end

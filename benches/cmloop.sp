cmloop: common-mode loop gain with the channel attached, active and in idle, read from the closed-loop response to vcmref

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, zq = 100000, trim = 100000, post = 1010
Vhigh high 0 {vdd}
Ren high en 100
Rzq5 high zq5 100
Rzq4 vss zq4 100
Rzq3 vss zq3 100
Rzq2 vss zq2 100
Rzq1 vss zq1 100
Rzq0 vss zq0 100
Rtrim5 high trim5 100
Rtrim4 vss trim4 100
Rtrim3 vss trim3 100
Rtrim2 vss trim2 100
Rtrim1 vss trim1 100
Rtrim0 vss trim0 100
Rpost3 high post3 100
Rpost2 vss post2 100
Rpost1 high post1 100
Rpost0 vss post0 100

* Static +1 level with the post planes equal to the main ones, the smallest swing, where the
* detector's gain and so the loop gain are highest.
Vmsb msb_source 0 {vdd}
Rmsb msb_source msb 50
Vmsbn msbn_source 0 0
Rmsbn msbn_source msbn 50
Rlsb vss lsb 50
Rlsbn high lsbn 50
Rpm high pm 50
Rpmn vss pmn 50
Rpl vss pl 50
Rpln high pln 50

* tail_en drops for the second pass, which closes the loop through the tail replica
Vtail tail_source 0 {vdd}
Rtail tail_source tail_en 100

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref_bias vdd vss bias
xprebias ibias1 vcmref_bias vgl vgh en vdd vss prebias

xmsb0 msb msbn gm gmb vgl vgh vdd vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd vss predrv
xpostmsb pm pmn gpm gpmb vgl vgh vdd vss predrv
xpostlsb pl pln gpl gplb vgl vgh vdd vss predrv

* vcmref enters the driver only as the detectors' reference (and the idle keeper, outside
* the idle loop), so the closed-loop response H = v_cm / v_ref, or v_rep / v_ref for the
* replica in idle, gives the loop gain T = H / (1 - H) without opening the loop
Vref vcmref_bias vcmref dc 0 ac 1

* In idle the keeper ties vcmref to the centre tap, and the bias cell's high output impedance
* would let the centre tap's coupling move the injected node; this bench capacitor holds the
* bias side at AC ground so the probe stays the loop's only input.
Cacground vcmref_bias 0 1u

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref corep coren vgl vgh vdd vss drv

xpadp padp corep vdd vss pad
xpadn padn coren vdd vss pad

.include $ROOT/build/channel/channel.spice
xchannel padp padn rp rn channel

* bench receiver
Rreceiver rp rn 100
Cp rp 0 1p
Cn rn 0 1p

.control
set num_threads=1
foreach mode 0 1
  if $mode eq 1
    alter vtail dc = 0
  end
  ac dec 100 0.1meg 200meg
  let freq = real(frequency)
  if $mode eq 0
    let closed = (v(corep) + v(coren)) / 2 / v(vcmref)
  else
    let closed = v(xdrv.rep) / v(vcmref)
  end
  let loop = closed / (1 - closed)

  * Known answers on the same frequencies: an integrator pair with a zero at fu / 3.73 and a
  * pole at 3.73 fu has its unity gain at fu = 8 MHz and 60 degrees of phase margin. Two
  * resonance bumps are then added, the larger one first and then last.
  let s = j(2 * pi * frequency)
  let omega = 2 * pi * 8meg
  let known = (omega / s)^2 / 3.732 * (1 + 3.732 * s / omega) / (1 + s / omega / 3.732)
  define bump(gain, centre) 1 + gain * (s / centre / 20) / (1 + s / centre / 20 + (s / centre)^2)
  let bump_first = known * bump(3, 2 * pi * 40meg) * bump(9, 2 * pi * 100meg)
  let bump_last = known * bump(1, 2 * pi * 40meg) * bump(19, 2 * pi * 100meg)

  * Unity gain: the first fall of |T| through 1. Phase: continuous, shifted into (-360, 0] at the
  * lowest frequency. Gain margin: the largest |T| where the phase lag reaches 180 degrees above
  * the unity gain, or at a resonance peak above twice the unity gain, or at the top frequency.
  set cases = ( known bump_first bump_last loop )
  let unity = vector(4) * 0 - 1
  let margin_phase = vector(4) * 0 - 1
  let margin_gain = vector(4) * 0 - 1
  let peak_at = vector(4) * 0 - 1
  set case = 0
  foreach name $cases
    let response = $name
    let magnitude = abs(response)
    let phase = cph(response) * 180 / pi
    let phase = phase - 360 * ceil(phase[0] / 360)
    let points = length(magnitude)
    let found = -1
    let index = 1
    while index lt points
      if found lt 0 & magnitude[index - 1] ge 1 & magnitude[index] lt 1
        let found = index
      end
      let index = index + 1
    end
    if found gt 0
      let before = found - 1
      let share = log(magnitude[before]) / (log(magnitude[before]) - log(magnitude[found]))
      let unity[$case] = exp(log(freq[before]) + share * (log(freq[found]) - log(freq[before])))
      let margin_phase[$case] = 180 + phase[before] + share * (phase[found] - phase[before])
      let worst = magnitude[points - 1]
      let worst_at = freq[points - 1]
      let index = found
      while index lt points - 1
        let crossing = (phase[index] + 180) * (phase[index + 1] + 180) le 0 | (phase[index] + 540) * (phase[index + 1] + 540) le 0
        let peak = freq[index] gt 2 * unity[$case] & magnitude[index] ge magnitude[index - 1] & magnitude[index] ge magnitude[index + 1]
        if (crossing | peak) & magnitude[index] gt worst
          let worst = magnitude[index]
          let worst_at = freq[index]
        end
        let index = index + 1
      end
      let margin_gain[$case] = -20 * log10(worst)
      let peak_at[$case] = worst_at
    end
    let next = $case + 1
    set case = $&next
  end

  let expected_first = -20 * log10(vecmax(abs(bump_first) * (freq gt 30meg) * (freq lt 60meg)))
  let expected_last = -20 * log10(vecmax(abs(bump_last) * (freq gt 70meg)))
  if abs(unity[0] / 8meg - 1) lt 0.005 & abs(margin_phase[0] - 60) lt 0.5 & abs(margin_gain[1] - expected_first) lt 0.01 & abs(peak_at[1] / 40meg - 1) lt 0.05 & abs(margin_gain[2] - expected_last) lt 0.01 & abs(peak_at[2] / 100meg - 1) lt 0.05
    set readings_ok
  else
    echo "known answers of the margin readings failed"
    print unity margin_phase margin_gain peak_at expected_first expected_last
  end

  if $?readings_ok & unity[3] gt 0
    let value = unity[3] / 1meg
    let phase_value = margin_phase[3]
    let gain_value = margin_gain[3]
    let peak_value = peak_at[3] / 1meg
    let above_value = 20 * log10(vecmax(abs(loop) * (freq gt 2 * unity[3])))
    if $mode eq 0
      echo "unity_gain_mhz = $&value"
      echo "phase_margin_deg = $&phase_value"
      echo "gain_margin_db = $&gain_value"
      echo "gain_margin_at_mhz = $&peak_value"
      echo "largest_gain_above_2fu_db = $&above_value"
    else
      echo "unity_gain_idle_mhz = $&value"
      echo "phase_margin_idle_deg = $&phase_value"
      echo "gain_margin_idle_db = $&gain_value"
      echo "gain_margin_idle_at_mhz = $&peak_value"
      echo "largest_gain_above_2fu_idle_db = $&above_value"
    end
  else
    echo "no unity-gain crossing or the readings failed"
  end
  unset readings_ok
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

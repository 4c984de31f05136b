cmdet: common-mode detector balance against the pad average, pads forced from 0 to 450 mV differential

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, tail_en, zq = 100000, trim = 100000, post = 0000
Vhigh high 0 {vdd}
Ren high en 100
Rtail high tail_en 100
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
Rpost3 vss post3 100
Rpost2 vss post2 100
Rpost1 vss post1 100
Rpost0 vss post0 100

* planes at the +1 level; the forced pads take whatever the tails deliver
Vmsb msb_source 0 {vdd}
Rmsb msb_source msb 50
Vmsbn msbn_source 0 0
Rmsbn msbn_source msbn 50
Rlsb vss lsb 50
Rlsbn high lsbn 50
Rpm vss pm 50
Rpmn high pmn 50
Rpl vss pl 50
Rpln high pln 50

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias
xprebias ibias1 vcmref vgl vgh en vdd vss prebias

xmsb0 msb msbn gm gmb vgl vgh vdd vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd vss predrv
xpostmsb pm pmn gpm gpmb vgl vgh vdd vss predrv
xpostlsb pl pln gpl gplb vgl vgh vdd vss predrv

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref padp padn vgl vgh vdd vss drv

* Pads forced at vcmref + offset +- differential / 2. Every pair of values is held for one
* interval of the settled transient below. After a lead-in interval at 0 and 0, where the
* op that sets Vhold also stands, state s = 5 d + o takes differential d of 0, 50, -50, ...
* -450 mV and offset o of -20 to +20 mV at 10 mV. The offset repeats from its third point on.
* The pads swing +-302 mV at the outer level and about +-440 mV across a k = 15 transition,
* so the sweep ends at +-450 mV.
.param hold = 50u
.param edge = {hold / 1000}
.csparam hold = {hold}
.csparam edge = {edge}
Voffset offset 0 pwl(0 0 {hold} 0 {hold + edge} -20m {2 * hold} -20m {2 * hold + edge} -10m
+ {3 * hold} -10m {3 * hold + edge} 0 {4 * hold} 0 {4 * hold + edge} 10m {5 * hold} 10m
+ {5 * hold + edge} 20m {6 * hold} 20m {6 * hold + edge} -20m) r={hold + edge}
Vdiff diff 0 pwl(0 0 {6 * hold} 0 {6 * hold + edge} 50m {11 * hold} 50m {11 * hold + edge} -50m
+ {16 * hold} -50m {16 * hold + edge} 100m {21 * hold} 100m {21 * hold + edge} -100m
+ {26 * hold} -100m {26 * hold + edge} 150m {31 * hold} 150m {31 * hold + edge} -150m
+ {36 * hold} -150m {36 * hold + edge} 200m {41 * hold} 200m {41 * hold + edge} -200m
+ {46 * hold} -200m {46 * hold + edge} 250m {51 * hold} 250m {51 * hold + edge} -250m
+ {56 * hold} -250m {56 * hold + edge} 300m {61 * hold} 300m {61 * hold + edge} -300m
+ {66 * hold} -300m {66 * hold + edge} 350m {71 * hold} 350m {71 * hold + edge} -350m
+ {76 * hold} -350m {76 * hold + edge} 400m {81 * hold} 400m {81 * hold + edge} -400m
+ {86 * hold} -400m {86 * hold + edge} 450m {91 * hold} 450m {91 * hold + edge} -450m
+ {96 * hold} -450m)

Bpadp padp 0 v = v(vcmref) + v(offset) + v(diff) / 2
Bpadn padn 0 v = v(vcmref) + v(offset) - v(diff) / 2

* The amplifier output is held near the mirror diode's voltage, so the loop stays open and
* both sides of the detector see the same drain voltage; the control section sets it.
Vhold xdrv.hold 0 0.95

* known answer for the crossing reading: balance at an offset of +3 mV
Bknown known 0 v = 1000 * (v(offset) - 3m)

.control
set num_threads=1
* known answer of the largest error, found first or last
let test_first = abs(vector(5) - 4)
let test_last = abs(vector(5) - 1)
if vecmax(test_first) eq 4 & vecmax(test_last) eq 3
  set largest_ok
else
  echo "known answers of the largest error failed"
end

* hold the amplifier output at the mirror diode's voltage
op
let value = v(xdrv.det_mirror)
alter vhold dc = $&value
if abs(v(offset)) lt 1n & abs(v(diff)) lt 1n
  set hold_ok
else
  echo "the op that sets Vhold is not at zero offset and differential"
end
destroy $curplot

* Settled transient in place of 19 sweeps of 5 points: every sweep point here falls back
* to gmin stepping, while a transient step starts Newton from the last state. Gear with a
* loose truncation tolerance lets the step grow to a quarter interval, so every capacitor
* is discharged by the end of its interval and the reading there is the DC solution.
setplot const
compose differentials values 0 50m (-50m) 100m (-100m) 150m (-150m) 200m (-200m) 250m (-250m)
+ 300m (-300m) 350m (-350m) 400m (-400m) 450m (-450m)
let offsets = (vector(5) - 2) * 10m
let balances = vector(95) * 0
let balance_drift = vector(95) * 0 + 1
let state_error = vector(95) * 0 + 1
let known_reading = vector(5) * 0
save @m.xdrv.xmda1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xmdb1.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdrv.xmda2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xmdb2.msky130_fd_pr__nfet_01v8_lvt[id]
save v(offset) v(diff) v(known)
let settle_step = hold / 4
let settle_stop = 96 * hold
option method=gear maxord=2 trtol=50
tran $&settle_step $&settle_stop 0 $&settle_step

* balance: the cross-summed drain currents of the pad side less those of the reference side
let pad_side = @m.xdrv.xmda1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdrv.xmdb1.msky130_fd_pr__nfet_01v8_lvt[id]
let reference_side = @m.xdrv.xmda2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdrv.xmdb2.msky130_fd_pr__nfet_01v8_lvt[id]
let balance = (pad_side - reference_side) * 1e6

* Each state is read just before the next one starts and again a fifth of an interval
* earlier. The measures write to /dev/null to keep some 500 readings out of the log, and
* one that fails still reports and leaves no vector behind, so its entry keeps the value
* set above and the run fails.
set index = 0
foreach d 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  foreach o 0 1 2 3 4
    let at = hold * ($index + 2) - edge
    let early = hold * ($index + 2) - hold / 5
    meas tran balance_$index find balance at=$&at > /dev/null
    meas tran balance_early_$index find balance at=$&early > /dev/null
    meas tran offset_$index find v(offset) at=$&at > /dev/null
    meas tran diff_$index find v(diff) at=$&at > /dev/null
    meas tran known_$index find v(known) at=$&at > /dev/null
    let balances[$index] = balance_$index
    let balance_drift[$index] = abs(balance_$index - balance_early_$index)
    let state_error[$index] = abs(offset_$index - offsets[$o]) + abs(diff_$index - differentials[$d])
    if $d eq 0
      let known_reading[$o] = known_$index
    end
    let value = $index + 1
    set index = $&value
  end
end
destroy $curplot
option method=trap trtol=7

* A state off its table, or a balance still moving by 1 nA, voids the run. The balance
* moves by 0.7 to 0.8 uA for every 10 mV of offset, so 1 nA is some 13 uV of crossing.
if vecmax(state_error) lt 1u & vecmax(balance_drift) lt 1m
  set settled
else
  let largest_state = vecmax(state_error)
  let largest_drift = vecmax(balance_drift)
  echo "a state was misread or its balance had not settled: $&largest_state V off the table, $&largest_drift uA of drift"
end

* Crossing of each balance, linear between the two held offsets around its first sign
* change. Cases 0 to 2 are known answers: the bench's own line through +3 mV, a falling
* line through -7 mV and a curve with no crossing, which must stay at 1 V. Cases 3
* to 21 are the differentials in the order above.
let curves = vector(110) * 0
let crossings = vector(22) * 0 + 1
foreach o 0 1 2 3 4
  let curves[$o] = known_reading[$o]
  let curves[5 + $o] = -2 * (offsets[$o] + 7m)
  let curves[10 + $o] = offsets[$o] + 30m
end
set index = 0
while $index lt 95
  let curves[15 + $index] = balances[$index]
  let value = $index + 1
  set index = $&value
end
foreach case 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
  foreach o 0 1 2 3
    let lower = curves[5 * $case + $o]
    let upper = curves[5 * $case + $o + 1]
    if lower * upper le 0 & lower ne upper
      let crossings[$case] = offsets[$o] - lower * (offsets[$o + 1] - offsets[$o]) / (upper - lower)
      break
    end
  end
end
if abs(crossings[0] - 3m) lt 1u & abs(crossings[1] + 7m) lt 1u & crossings[2] eq 1
  set crossing_ok
else
  echo "known answers of the crossing failed"
  print crossings[0] crossings[1] crossings[2]
end
let errors = crossings[3, 21]

if $?largest_ok & $?hold_ok & $?settled & $?crossing_ok & vecmax(abs(errors)) lt 0.5
  let value = vecmax(abs(errors)) * 1000
  echo "error_max_mv = $&value"
  set index = 0
  foreach name d000 p050 m050 p100 m100 p150 m150 p200 m200 p250 m250 p300 m300 p350 m350 p400 m400 p450 m450
    let value = errors[$index] * 1000
    echo "error_{$name}_mv = $&value"
    let value = $index + 1
    set index = $&value
  end
else
  echo "a balance is missing or the readings failed"
  print errors
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

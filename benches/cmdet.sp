cmdet: common-mode detector balance against the pad average, pads forced from 0 to 250 mV differential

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

* pads forced at vcmref + offset +- differential / 2; offset is swept, differential is stepped
Voffset offset 0 0
Vdiff diff 0 0
Bpadp padp 0 v = v(vcmref) + v(offset) + v(diff) / 2
Bpadn padn 0 v = v(vcmref) + v(offset) - v(diff) / 2

* The amplifier output is held near the mirror diode's voltage, so the loop stays open and
* both sides of the detector see the same drain voltage; the control section sets it.
Vhold xdrv.hold 0 0.95

* known answer for the crossing reading: balance at an offset of +3 mV
Bknown known 0 v = 1000 * (v(offset) - 3m)

.control
set num_threads=1
* known answers: the crossing of a line through +3 mV, and the largest error found first or last
dc voffset -20m 20m 10m
meas dc crossing when v(known)=0
let test_first = abs(vector(5) - 4)
let test_last = abs(vector(5) - 1)
if abs(crossing - 3m) lt 1u & vecmax(test_first) eq 4 & vecmax(test_last) eq 3
  set readings_ok
else
  echo "known answers of the crossing or the largest error failed"
end
destroy $curplot

* hold the amplifier output at the mirror diode's voltage
op
let value = v(xdrv.det_mirror)
alter vhold dc = $&value
destroy $curplot

* balance of the detector: the cross-summed drain currents of the pad side and of the
* reference side are equal; a missing crossing fails its measure and voids the run
setplot const
let errors = vector(11) * 0 + 1
set index = 0
foreach millivolts 0 50 -50 100 -100 150 -150 200 -200 250 -250
  let value = $millivolts / 1000
  alter vdiff dc = $&value
  save @m.xdrv.xmda1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xmdb1.msky130_fd_pr__nfet_01v8_lvt[id]
  save @m.xdrv.xmda2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdrv.xmdb2.msky130_fd_pr__nfet_01v8_lvt[id]
  dc voffset -20m 20m 10m
  let pad_side = @m.xdrv.xmda1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdrv.xmdb1.msky130_fd_pr__nfet_01v8_lvt[id]
  let reference_side = @m.xdrv.xmda2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdrv.xmdb2.msky130_fd_pr__nfet_01v8_lvt[id]
  let balance = (pad_side - reference_side) * 1e6
  meas dc crossing when balance=0
  let errors[$index] = crossing
  destroy $curplot
  let value = $index + 1
  set index = $&value
end

if $?readings_ok & vecmax(abs(errors)) lt 0.5
  let value = vecmax(abs(errors)) * 1000
  echo "error_max_mv = $&value"
  set index = 0
  foreach name d000 p050 m050 p100 m100 p150 m150 p200 m200 p250 m250
    let value = errors[$index] * 1000
    echo "error_{$name}_mv = $&value"
    let value = $index + 1
    set index = $&value
  end
else
  echo "a balance is missing or the readings failed"
  print errors
end
.endc

.end

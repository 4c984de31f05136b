wake: idle entered and released in transient on a static outer level, with package, stripline and receiver

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, trim = 100000, post = 1010; zq is set by the search below
Vhigh high 0 {vdd}
Ren high en 100
Vzq5 zq5_source 0 0
Vzq4 zq4_source 0 0
Vzq3 zq3_source 0 0
Vzq2 zq2_source 0 0
Vzq1 zq1_source 0 0
Vzq0 zq0_source 0 0
Rzq5 zq5_source zq5 100
Rzq4 zq4_source zq4 100
Rzq3 zq3_source zq3 100
Rzq2 zq2_source zq2 100
Rzq1 zq1_source zq1 100
Rzq0 zq0_source zq0 100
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

* tail_en from a logic output: idle at 300 ns, held 2.2 us, released at 2.5 us, 100 ps edges;
* the series source pulls it low for the ZQ search only
Vtail tail_pwl 0 pwl(0 {vdd} 300n {vdd} 300.1n 0 2500n 0 2500.1n {vdd})
Vtail_search tail_source tail_pwl dc 0
Rtail tail_source tail_en 100

* static outer level +3 with the post planes subtracting the same symbol
Rmsb high msb 50
Rmsbn vss msbn 50
Rlsb high lsb 50
Rlsbn vss lsbn 50
Rpm vss pm 50
Rpmn high pmn 50
Rpl vss pl 50
Rpln high pln 50

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias
xprebias ibias1 vcmref vgl vgh en vdd vss prebias

* pre-drivers, two in parallel for the MSB segment
xmsb0 msb msbn gm gmb vgl vgh vdd vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd vss predrv
xpostmsb pm pmn gpm gpmb vgl vgh vdd vss predrv
xpostlsb pl pln gpl gplb vgl vgh vdd vss predrv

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

* test current through the termination for the ZQ search
Itest padn padp dc 0

* known answers of the settling readings, released at the same time as the driver: a common
* mode 100 mV off falling linearly to final in 200 ns (outside 20 mV until 160 ns), and a
* level rising from 250 to 300 mV in 100 ns (outside 5% until 70 ns)
Vknown_cm known_cm 0 pwl(0 0.9 2500n 0.9 2500.1n 1.0 2700n 0.9 3100n 0.9)
Vknown_level known_level 0 pwl(0 0.3 2500n 0.3 2500.1n 0.25 2600n 0.3 3100n 0.3)

.control
set num_threads=1

* ZQ search, a stand-in for the trained code, as in the stack deck: tails off, receiver open
* and 1 mA through the two termination halves in series; the nearer of the last code at or
* above 50 ohm and the next one is kept
op
let supply = v(vdd)
set supply = $&supply
alter vtail_search dc = -$supply
alter rreceiver = 1e12
alter itest dc = 1m
define zq_bit(code, bit) $supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
set code = 0
set code_ohm = 0
set next_ohm = 0
foreach weight 32 16 8 4 2 1 0
  let trial = $code + $weight + ($weight eq 0)
  if trial lt 64
    let zq5_value = zq_bit(trial, 5)
    let zq4_value = zq_bit(trial, 4)
    let zq3_value = zq_bit(trial, 3)
    let zq2_value = zq_bit(trial, 2)
    let zq1_value = zq_bit(trial, 1)
    let zq0_value = zq_bit(trial, 0)
    alter vzq5 dc = zq5_value
    alter vzq4 dc = zq4_value
    alter vzq3 dc = zq3_value
    alter vzq2 dc = zq2_value
    alter vzq1 dc = zq1_value
    alter vzq0 dc = zq0_value
    set trial = $&trial
    op
    let half = (v(padp) - v(xdrv.ct)) / 1m
    if $weight eq 0
      set next_ohm = $&half
    end
    if $weight gt 0 & half ge 50
      set code = $trial
      set code_ohm = $&half
    end
  end
end
if $code eq 0
  alter vzq5 dc = 0
  alter vzq4 dc = 0
  alter vzq3 dc = 0
  alter vzq2 dc = 0
  alter vzq1 dc = 0
  alter vzq0 dc = 0
  op
  let half = (v(padp) - v(xdrv.ct)) / 1m
  set code_ohm = $&half
end
let code = $code
let zq_half = $code_ohm
if code lt 63
  if abs($next_ohm - 50) lt abs(zq_half - 50)
    let code = code + 1
    let zq_half = $next_ohm
  end
end
if zq_half gt 30 & zq_half lt 80
  set zq_ok
  echo "zq_code = $&code"
  echo "zq_half_ohm = $&zq_half"
else
  echo "the ZQ search read no plausible termination half"
  print code zq_half
end
let zq5_value = zq_bit(code, 5)
let zq4_value = zq_bit(code, 4)
let zq3_value = zq_bit(code, 3)
let zq2_value = zq_bit(code, 2)
let zq1_value = zq_bit(code, 1)
let zq0_value = zq_bit(code, 0)
alter vzq5 dc = zq5_value
alter vzq4 dc = zq4_value
alter vzq3 dc = zq3_value
alter vzq2 dc = zq2_value
alter vzq1 dc = zq1_value
alter vzq0 dc = zq0_value
alter itest dc = 0
alter rreceiver = 100
alter vtail_search dc = 0

* tail currents, summed over every leg of the four segments
set ptails = ( mptmsb mptlsbbase mptlsbt0 mptlsbt1 mptlsbt2 mptlsbt3 mptlsbt4 mptlsbt5 mptpostmk0 mptpostmk1 mptpostmk2 mptpostmk3 mptpostlk0 mptpostlk1 mptpostlk2 mptpostlk3 )
set ntails = ( mntmsb mntlsbbase mntlsbt0 mntlsbt1 mntlsbt2 mntlsbt3 mntlsbt4 mntlsbt5 mntpostmk0 mntpostmk1 mntpostmk2 mntpostmk3 mntpostlk0 mntpostlk1 mntpostlk2 mntpostlk3 )
save v(padp) v(padn) v(known_cm) v(known_level) v(xdrv.hold) v(xdrv.rep) v(vcmref)
foreach device $ptails
  save @m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[id]
end
foreach device $ntails
  save @m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[id]
end

* Gear integration: the trapezoidal rule rings point to point on the channel model at the
* long steps of the idle hold and reads hundreds of mV of false level
option method=gear
tran 0.2n 3100n 0 1n

let cm = (v(padp) + v(padn)) / 2
let level = v(padp) - v(padn)
let ptotal = 0 * cm
let ntotal = 0 * cm
foreach device $ptails
  let ptotal = ptotal + abs(@m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[id])
end
foreach device $ntails
  let ntotal = ntotal + abs(@m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[id])
end
let pn_error = (ptotal - ntotal) * 1000

* Settling: the last time after release that the signal leaves its band around the final
* value (the mean of the last 100 ns), or zero when it never leaves. A failed .meas keeps
* an old value, so every reading starts from -1 and a negative result prints nothing.
let settle = vector(4) * 0 - 1
let final = vector(4) * 0
set index = 0
foreach name v(known_cm) cm v(known_level) level
  let wave = $name
  meas tran final_value avg $name from=3000n to=3100n
  let final[$index] = final_value
  let band = 20m
  if $index gt 1
    let band = 0.05 * abs(final_value)
  end
  let outside = abs(wave - final_value) - band
  let worst_after = vecmax(outside * (time gt 2500.5n))
  if worst_after le 0
    let settle[$index] = 0
  else
    let last_out = -1
    meas tran last_out when outside=0 cross=LAST from=2500.5n to=3100n
    if last_out gt 2500n
      let settle[$index] = (last_out - 2500.05n) * 1e9
    end
  end
  let next = $index + 1
  set index = $&next
end

meas tran pn_release avg pn_error from=2540n to=2580n
meas tran pn_active avg pn_error from=200n to=290n

if abs(settle[0] - 160) lt 1 & abs(settle[2] - 70) lt 1
  set readings_ok
else
  echo "known answers of the settling readings failed"
  print settle
end
if $?readings_ok & $?zq_ok & settle[1] ge 0 & settle[3] ge 0 & final[3] gt 0.1
  let value = settle[1]
  echo "cm_settle_ns = $&value"
  let value = settle[3]
  echo "level_settle_ns = $&value"
  echo "pn_error_ma = $&pn_release"
  echo "pn_error_active_ma = $&pn_active"
  let value = final[1]
  echo "cm_final_v = $&value"
  let value = final[3] * 1000
  echo "level_final_mv = $&value"
else
  echo "the settling readings are missing"
  print settle final
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

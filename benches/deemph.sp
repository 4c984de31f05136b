deemph: static de-emphasis of pre-drivers, driver and pads into 100 ohm differential and 1 pF a side, and a k = 0 step on the line

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, tail_en, zq = 100000, trim = 100000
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

* Every state of the de-emphasis table is held for one interval of the settled transient
* below. State s = 2 k + plane runs from 0 to 31, and each source is one bit of s, so it
* moves at the start of an interval and holds for the rest of it.
.param hold = 50u
.param edge = {hold / 1000}
.csparam hold = {hold}
.csparam edge = {edge}

* post code k, bits 1 to 4 of s
Vpost3 post3_source 0 pulse(0 {vdd} {16 * hold} {edge} {edge} {16 * hold - edge} {32 * hold})
Rpost3 post3_source post3 100
Vpost2 post2_source 0 pulse(0 {vdd} {8 * hold} {edge} {edge} {8 * hold - edge} {16 * hold})
Rpost2 post2_source post2 100
Vpost1 post1_source 0 pulse(0 {vdd} {4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
Rpost1 post1_source post1 100
Vpost0 post0_source 0 pulse(0 {vdd} {2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
Rpost0 post0_source post0 100

* main planes at the outer level (msb = lsb = 1)
Vmsb msb_source 0 {vdd}
Rmsb msb_source msb 100
Vmsbn msbn_source 0 0
Rmsbn msbn_source msbn 100
Vlsb lsb_source 0 {vdd}
Rlsb lsb_source lsb 100
Vlsbn lsbn_source 0 0
Rlsbn lsbn_source lsbn 100

* Post planes, bit 0 of s. At 0 they equal the main planes, whose gate nodes are the
* inverse of the post ones, so the post segments subtract (de-emphasised). At 1 they add.
Vpm pm_source 0 pulse(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
Rpm pm_source pm 100
Vpmn pmn_source 0 pulse({vdd} 0 {hold} {edge} {edge} {hold - edge} {2 * hold})
Rpmn pmn_source pmn 100
Vpl pl_source 0 pulse(0 {vdd} {hold} {edge} {edge} {hold - edge} {2 * hold})
Rpl pl_source pl 100
Vpln pln_source 0 pulse({vdd} 0 {hold} {edge} {edge} {hold - edge} {2 * hold})
Rpln pln_source pln 100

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

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

* Second load: a copy of the slice into package, stripline and the same receiver, stepped
* from -3 to +3 at 1 ns with the post code at 0, to show what the line does to the reading
Vstep step_source 0 pwl(0 0 1n 0 1.04n {vdd})
Vstepn stepn_source 0 pwl(0 {vdd} 1n {vdd} 1.04n 0)
Rmsb_line step_source msb_line 100
Rmsbn_line stepn_source msbn_line 100
Rlsb_line step_source lsb_line 100
Rlsbn_line stepn_source lsbn_line 100
Rpm_line vss pm_line 100
Rpmn_line high pmn_line 100
Rpl_line vss pl_line 100
Rpln_line high pln_line 100
xbias_line en zq5 zq4 zq3 zq2 zq1 zq0 ibias1_line ibias0_line vcmref_line vdd vss bias
xprebias_line ibias1_line vcmref_line vgl_line vgh_line en vdd vss prebias
xmsb0_line msb_line msbn_line gm_line gmb_line vgl_line vgh_line vdd vss predrv
xmsb1_line msb_line msbn_line gm_line gmb_line vgl_line vgh_line vdd vss predrv
xlsb_line lsb_line lsbn_line gl_line glb_line vgl_line vgh_line vdd vss predrv
xpostmsb_line pm_line pmn_line gpm_line gpmb_line vgl_line vgh_line vdd vss predrv
xpostlsb_line pl_line pln_line gpl_line gplb_line vgl_line vgh_line vdd vss predrv
xdrv_line gm_line gmb_line gl_line glb_line gpm_line gpmb_line gpl_line gplb_line
+ zq5 zq4 zq3 zq2 zq1 zq0 vss vss vss vss trim5 trim4 trim3 trim2 trim1 trim0 tail_en
+ ibias0_line vcmref_line corep_line coren_line vgl_line vgh_line vdd vss drv
xpadp_line padp_line corep_line vdd vss pad
xpadn_line padn_line coren_line vdd vss pad
.include $ROOT/build/channel/channel.spice
xchannel padp_line padn_line rp_line rn_line channel
Rreceiver_line rp_line rn_line 100
Cp_line rp_line 0 1p
Cn_line rn_line 0 1p

* known answer of the UI sampling: a step crossing zero at 3 ns, read at 3.25 and 6.25 ns
Vknown_step known_step 0 pwl(0 -0.2 2.5n -0.2 3.5n 0.2 6n 0.2 6.5n 0.3 15n 0.3)

.control
set num_threads=1
define level_db(boosted, deemphasised) db(boosted / deemphasised)
define largest_step(x) vecmax(x[1, length(x) - 1] - x[0, length(x) - 2])

* known answers: 2:1 is 6.02 dB, and the largest step is found at either end
let test_early = vector(16) * 0.5
let test_early[1] = 1.7
let test_late = vector(16) * 0.5
let test_late[15] = 9.1
let test_db = level_db(2, 1)
if abs(test_db - 6.0206) lt 1e-3 & abs(largest_step(test_early) - 1.7) lt 1e-9 & abs(largest_step(test_late) - 2.1) lt 1e-9
  set readings_ok
else
  echo "known answers of level_db or largest_step failed"
end

* Settled transient in place of 32 operating points: every op here falls back to gmin
* stepping, while a transient step starts Newton from the last state. Gear with a loose
* truncation tolerance lets the step grow to a quarter interval, so every capacitor is
* discharged by the end of its interval and the reading there is the DC solution.
setplot const
let supply = @vdd[dc]
let deemphasised = vector(16) * 0 - 1
let boosted = vector(16) * 0 - 1
let common = vector(16) * 0 - 1
let read_states = vector(32) * 0 - 1
let level_drift = vector(32) * 0 + 1
let common_drift = vector(32) * 0 + 1
let settle_step = hold / 4
let settle_stop = 32 * hold

* The line copy stays at its first level meanwhile, and its four line delays are set far
* beyond the run. A T line taking steps much longer than its delay rings from step to step
* and keeps the time step at nanoseconds, and its step would echo for the whole run.
let package_delay = @t.xchannel.tpackagep[td]
let strip_delay = @t.xchannel.tstripp[td]
alter @t.xchannel.tpackagep[td] = 1
alter @t.xchannel.tpackagen[td] = 1
alter @t.xchannel.tstripp[td] = 1
alter @t.xchannel.tstripn[td] = 1
alter @vstep[pwl] = [ 0 0 1 0 ]
alter @vstepn[pwl] = [ 0 $&supply 1 $&supply ]
option method=gear maxord=2 trtol=50
tran $&settle_step $&settle_stop 0 $&settle_step
let difference = v(padp) - v(padn)
let average = (v(padp) + v(padn)) / 2
let code = (8 * v(post3) + 4 * v(post2) + 2 * v(post1) + v(post0)) / supply
let plane = (v(pm) + v(pl) + 2 * supply - v(pmn) - v(pln)) / (4 * supply)
let state = 2 * code + plane

* Each state is read just before the next one starts and again a fifth of an interval
* earlier. The measures write to /dev/null to keep some 160 readings out of the log, and
* one that fails still reports and leaves no vector behind, so its entry keeps the value
* set above and the run fails.
foreach s 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let at = hold * ($s + 1) - edge
  let early = hold * ($s + 1) - hold / 5
  meas tran state_$s find state at=$&at > /dev/null
  meas tran level_$s find difference at=$&at > /dev/null
  meas tran level_early_$s find difference at=$&early > /dev/null
  meas tran common_$s find average at=$&at > /dev/null
  meas tran common_early_$s find average at=$&early > /dev/null
  let read_states[$s] = state_$s
  let level_drift[$s] = abs(level_$s - level_early_$s)
  let common_drift[$s] = abs(common_$s - common_early_$s)
  let k = floor($s / 2)
  if $s eq 2 * k
    let deemphasised[$&k] = level_$s
    let common[$&k] = common_$s
  else
    let boosted[$&k] = level_$s
  end
end
destroy $curplot
alter @t.xchannel.tpackagep[td] = package_delay
alter @t.xchannel.tpackagen[td] = package_delay
alter @t.xchannel.tstripp[td] = strip_delay
alter @t.xchannel.tstripn[td] = strip_delay
alter @vstep[pwl] = [ 0 0 1n 0 1.04n $&supply ]
alter @vstepn[pwl] = [ 0 $&supply 1n $&supply 1.04n 0 ]
option method=trap trtol=7

* a state off by one, or a level still moving by 1 uV, voids the run
let state_error = vecmax(abs(read_states - vector(32)))
let drift_max = vecmax(level_drift)
if vecmax(common_drift) gt drift_max
  let drift_max = vecmax(common_drift)
end
if state_error lt 1e-6 & drift_max lt 1u
  set settled
else
  echo "a state was misread or its levels had not settled: state off by $&state_error, $&drift_max V of drift"
end

if vecmin(deemphasised) gt 0 & vecmin(boosted) gt 0
  set levels_ok
else
  echo "a level is missing or of the wrong sign"
  print deemphasised boosted
end

if $?readings_ok & $?settled & $?levels_ok
  let levels_db = level_db(boosted, deemphasised)
  let zero_db = levels_db[0]
  let max_db = levels_db[15]
  let max_step_db = largest_step(levels_db)
  echo "zero_db = $&zero_db"
  echo "max_db = $&max_db"
  echo "max_step_db = $&max_step_db"
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let value = levels_db[$k]
    echo "db_k$k = $&value"
  end
  let value = deemphasised[0] * 1000
  echo "outer_k0_mv = $&value"
  let value = deemphasised[15] * 1000
  echo "deemphasised_k15_mv = $&value"
  let value = boosted[15] * 1000
  echo "boosted_k15_mv = $&value"
  let value = common[0]
  echo "common_k0_v = $&value"
  let value = common[15]
  echo "common_k15_v = $&value"
end

* k = 0 on the line: the receiver level at the centre of UI 1 and UI 7 after the step's
* zero crossing, in dB against the k = 0 outer level of the resistive load
setplot const
let outer_resistive = deemphasised[0]
tran 5p 15n 0 20p
let line = v(rp_line) - v(rn_line)
meas tran known_cross when v(known_step)=0 rise=1
let known_ui1_at = known_cross + 250p
let known_ui7_at = known_cross + 3.25n
meas tran known_ui1 find v(known_step) at=$&known_ui1_at
meas tran known_ui7 find v(known_step) at=$&known_ui7_at
meas tran line_cross when line=0 rise=1
let ui1_at = line_cross + 250p
let ui7_at = line_cross + 3.25n
meas tran line_ui1 find line at=$&ui1_at
meas tran line_ui7 find line at=$&ui7_at
if abs(known_cross - 3n) lt 1p & abs(known_ui1 - 0.1) lt 1m & abs(known_ui7 - 0.25) lt 1m & line_cross gt 1n & outer_resistive gt 0
  let value = db(line_ui1 / outer_resistive)
  echo "channel_ui1_db = $&value"
  let value = db(line_ui7 / outer_resistive)
  echo "channel_ui7_db = $&value"
  let value = (line_cross - 1.02n) * 1e9
  echo "channel_delay_ns = $&value"
else
  echo "the line readings are missing or the known step misread"
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

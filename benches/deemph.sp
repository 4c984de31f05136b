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

* post code, stepped by the control loop
Vpost3 post3_source 0 0
Rpost3 post3_source post3 100
Vpost2 post2_source 0 0
Rpost2 post2_source post2 100
Vpost1 post1_source 0 0
Rpost1 post1_source post1 100
Vpost0 post0_source 0 0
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

* post planes, set per state by the control loop
Vpm pm_source 0 0
Rpm pm_source pm 100
Vpmn pmn_source 0 {vdd}
Rpmn pmn_source pmn 100
Vpl pl_source 0 0
Rpl pl_source pl 100
Vpln pln_source 0 {vdd}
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

* results stay in the const plot, and every op plot is destroyed after it is
* read, so a failed op leaves its entry at -1 instead of an older level
setplot const
let supply = @vdd[dc]
let deemphasised = vector(16) * 0 - 1
let boosted = vector(16) * 0 - 1
let common = vector(16) * 0 - 1

foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = floor($k / 8) * supply
  alter vpost3 dc = $&bit
  let bit = (floor($k / 4) - 2 * floor($k / 8)) * supply
  alter vpost2 dc = $&bit
  let bit = (floor($k / 2) - 2 * floor($k / 4)) * supply
  alter vpost1 dc = $&bit
  let bit = ($k - 2 * floor($k / 2)) * supply
  alter vpost0 dc = $&bit

  * post planes equal to the main planes: the post gate nodes are the
  * inverse of the main ones, so the post segments subtract
  alter vpm dc = 0
  alter vpmn dc = $&supply
  alter vpl dc = 0
  alter vpln dc = $&supply
  op
  let deemphasised[$k] = v(padp) - v(padn)
  let common[$k] = (v(padp) + v(padn)) / 2
  destroy $curplot

  * post planes opposite: the post segments add
  alter vpm dc = $&supply
  alter vpmn dc = 0
  alter vpl dc = $&supply
  alter vpln dc = 0
  op
  let boosted[$k] = v(padp) - v(padn)
  destroy $curplot
end

if vecmin(deemphasised) gt 0 & vecmin(boosted) gt 0
  set levels_ok
else
  echo "a level is missing or of the wrong sign"
  print deemphasised boosted
end

if $?readings_ok & $?levels_ok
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
.endc

.end

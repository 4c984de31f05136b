outer: static outer level at the pads with the bandgap, the ZQ-trimmed tail current and the code found for 50 ohm

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, trim = 100000, post = 0000; zq is set by the search below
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
Rpost3 vss post3 100
Rpost2 vss post2 100
Rpost1 vss post1 100
Rpost0 vss post0 100

* tail_en is dropped for the ZQ search
Vtail tail_source 0 {vdd}
Rtail tail_source tail_en 100

* outer level +3: MSB and LSB into padp, the post planes idle with their DAC off
Vmsb msb_source 0 {vdd}
Rmsb msb_source msb 50
Vmsbn msbn_source 0 0
Rmsbn msbn_source msbn 50
Vlsb lsb_source 0 {vdd}
Rlsb lsb_source lsb 50
Vlsbn lsbn_source 0 0
Rlsbn lsbn_source lsbn 50
Vpm pm_source 0 {vdd}
Rpm pm_source pm 50
Vpmn pmn_source 0 0
Rpmn pmn_source pmn 50
Vpl pl_source 0 {vdd}
Rpl pl_source pl 50
Vpln pln_source 0 0
Rpln pln_source pln 50

* output currents of bias read through zero-volt sources
xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1_bias ibias0_bias vcmref vdd vss bias
Vsense0 ibias0 ibias0_bias 0
Vsense1 ibias1 ibias1_bias 0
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

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

* test current through the termination for the ZQ search, 3 mA as at the outer level
Itest padn padp dc 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply = $&supply

* ZQ search: tails off, receiver open, and the half from padp to the centre tap read at
* 3 mA. The half falls as the code rises, so a successive approximation finds the highest
* code that still reads 50 ohm or more, and the nearer of that code and the next is kept.
* The state lives in variables because op opens a new plot each time.
alter vtail dc = 0
alter rreceiver = 1e12
alter itest dc = 3m
define zq_bit(code, bit) $supply * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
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
  let half = (v(padp) - v(xdrv.ct)) / 3m
  if half ge 50
    set code = $trial
  end
end

* the code found and the next one, both read again
set best_code = -1
set best_ohm = 0
set best_error = 1e9
foreach step 0 1
  let trial = $code + $step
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
    let half = (v(padp) - v(xdrv.ct)) / 3m
    let error = abs(half - 50)
    if error lt $best_error
      set best_code = $trial
      set best_ohm = $&half
      set best_error = $&error
    end
  end
end

let code = $best_code
let zq_half = $best_ohm
if code ge 0 & zq_half gt 30 & zq_half lt 80
  set zq_ok
  echo "zq_code = $&code"
  echo "termination_half_ohm = $&zq_half"
else
  echo "the ZQ search read no plausible termination half"
  print code zq_half
end

* outer level with the code found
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
alter vtail dc = $supply
op
let level = v(padp) - v(padn)
let common = (v(padp) + v(padn)) / 2
let reference = v(vcmref)
let ibias0_ua = i(vsense0) * 1e6
let ibias1_ua = i(vsense1) * 1e6
if $?zq_ok & level gt 0.1
  let value = level * 1000
  echo "outer_level_mv = $&value"
  echo "pad_common_v = $&common"
  echo "vcmref_v = $&reference"
  echo "ibias0_ua = $&ibias0_ua"
  echo "ibias1_ua = $&ibias1_ua"
else
  echo "the outer level is missing or the ZQ search failed"
  print level
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

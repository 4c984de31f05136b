drv design deck: static PAM4 levels, common mode and supply current into the bench receiver, and the switch gate charge

Vdd vdd 0 {vdd}
Vss vss 0 0
* the driver has a supply source of its own so that its current can be read
Vdrv vdd_drv 0 {vdd}

* fixed controls: en, tail_en, trim = 100000
Vhigh high 0 {vdd}
Ren high en 100
Rtail high tail_en 100

* zq = 100000, with the top bit and the other five on sources of their own for the range reading
Vzqtop zq_top 0 {vdd}
Vzqrest zq_rest 0 0
Rzq5 zq_top zq5 100
Rzq4 zq_rest zq4 100
Rzq3 zq_rest zq3 100
Rzq2 zq_rest zq2 100
Rzq1 zq_rest zq1 100
Rzq0 zq_rest zq0 100
Rtrim5 high trim5 100
Rtrim4 vss trim4 100
Rtrim3 vss trim3 100
Rtrim2 vss trim2 100
Rtrim1 vss trim1 100
Rtrim0 vss trim0 100

* post code 0 for the levels, 1010 for the gate charge
Vpost3 post3_source 0 0
Rpost3 post3_source post3 100
Vpost2 post2_source 0 0
Rpost2 post2_source post2 100
Vpost1 post1_source 0 0
Rpost1 post1_source post1 100
Vpost0 post0_source 0 0
Rpost0 post0_source post0 100

* planes: DC values set per level by the control loop; in the transient every plane
* steps from the -3 level to the +3 level at 1 ns, post planes opposite the main ones
Vmsb msb_source 0 dc 0 pwl(0 0 1n 0 1.05n {vdd})
Rmsb msb_source msb 50
Vmsbn msbn_source 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rmsbn msbn_source msbn 50
Vlsb lsb_source 0 dc 0 pwl(0 0 1n 0 1.05n {vdd})
Rlsb lsb_source lsb 50
Vlsbn lsbn_source 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rlsbn lsbn_source lsbn 50
Vpm pm_source 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rpm pm_source pm 50
Vpmn pmn_source 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
Rpmn pmn_source pmn 50
Vpl pl_source 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
Rpl pl_source pl 50
Vpln pln_source 0 dc {vdd} pwl(0 0 1n 0 1.05n {vdd})
Rpln pln_source pln 50

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias
xprebias ibias1 vcmref vgl vgh en vdd vss prebias

* pre-drivers, two in parallel for the MSB segment; a 0 V source on each gate node reads its charge
xmsb0 msb msbn gm_pre gmb_pre vgl vgh vdd vss predrv
xmsb1 msb msbn gm_pre gmb_pre vgl vgh vdd vss predrv
xlsb lsb lsbn gl_pre glb_pre vgl vgh vdd vss predrv
xpostmsb pm pmn gpm_pre gpmb_pre vgl vgh vdd vss predrv
xpostlsb pl pln gpl_pre gplb_pre vgl vgh vdd vss predrv
Vqgm gm_pre gm 0
Vqgmb gmb_pre gmb 0
Vqgl gl_pre gl 0
Vqglb glb_pre glb 0
Vqgpm gpm_pre gpm 0
Vqgpmb gpmb_pre gpmb 0
Vqgpl gpl_pre gpl 0
Vqgplb gplb_pre gplb 0

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref corep coren vgl vgh vdd_drv vss drv

xpadp padp corep vdd vss pad
xpadn padn coren vdd vss pad

* differential probe for the termination reading, idle at DC
Iprobe padn padp dc 0 ac 0

* known answers for the two readings below: a 1 pF load stepped by 1 V, and a 100 ohm
* "driver" in parallel with a 100 ohm "receiver", which reads 50 ohm per half
Vknownstep known_source 0 dc 0 pwl(0 0 1n 0 1.05n 1)
Vqknown known_source known_gate 0
Cknown known_gate 0 1p
Iknown 0 known_p dc 0 ac 0
Rknowndriver known_p 0 100
Rknownreceiver known_p 0 100

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

.control
set num_threads=1
* level separation ratio: smallest of the three separations against their mean
define smaller(x, y) (x + y - abs(x - y)) / 2
define rlm(w, x, y, z) smaller(smaller(x - w, y - x), z - y) / ((z - w) / 3)

* known answers: equal steps give 1, and a short step is found at either end
let test_equal = rlm(-3, -1, 1, 3)
let test_low = rlm(-3, -1.6, 1, 3)
let test_high = rlm(-3, -1, 1, 2.4)
if abs(test_equal - 1) lt 1e-9 & abs(test_low - 1.4 / 2) lt 1e-9 & abs(test_high - 1.4 / 1.8) lt 1e-9
  set readings_ok
else
  echo "known answers of rlm failed"
  print test_equal test_low test_high
end

* levels -3, -1, +1, +3 as (msb, lsb) = 00, 01, 10, 11; every op plot is destroyed
* after it is read, so a failed op leaves -1 instead of an older level
setplot const
let supply = @vdd[dc]
let level = vector(4) * 0 - 1
let common = vector(4) * 0 - 1
let current = vector(4) * 0 - 1
let reference = vector(4) * 0 - 1
foreach index 0 1 2 3
  let msb = floor($index / 2)
  let lsb = $index - 2 * msb
  let value = msb * supply
  alter vmsb dc = $&value
  let value = (1 - msb) * supply
  alter vmsbn dc = $&value
  let value = lsb * supply
  alter vlsb dc = $&value
  let value = (1 - lsb) * supply
  alter vlsbn dc = $&value
  op
  let level[$index] = v(padp) - v(padn)
  let common[$index] = (v(padp) + v(padn)) / 2
  let current[$index] = -i(vdrv)
  let reference[$index] = v(vcmref)
  destroy $curplot
end

if level[0] lt level[1] & level[1] lt level[2] & level[2] lt level[3] & level[0] lt 0 & level[3] gt 0
  set levels_ok
else
  echo "the levels are missing or out of order"
  print level
end

if $?readings_ok & $?levels_ok
  let value = level[0] * 1000
  echo "level_m3_mv = $&value"
  let value = level[1] * 1000
  echo "level_m1_mv = $&value"
  let value = level[2] * 1000
  echo "level_p1_mv = $&value"
  let value = level[3] * 1000
  echo "level_p3_mv = $&value"
  let value = level[2] / level[3]
  echo "ratio_p1_p3 = $&value"
  let value = level[1] / level[0]
  echo "ratio_m1_m3 = $&value"
  let value = rlm(level[0], level[1], level[2], level[3])
  echo "rlm = $&value"
  let value = common[0]
  echo "cm_m3_v = $&value"
  let value = common[1]
  echo "cm_m1_v = $&value"
  let value = common[2]
  echo "cm_p1_v = $&value"
  let value = common[3]
  echo "cm_p3_v = $&value"
  let value = vecmax(current) * 1000
  echo "supply_ma = $&value"
  let value = reference[3]
  echo "vcmref_v = $&value"
  let value = (common[3] - reference[3]) * 1000
  echo "cm_p3_offset_mv = $&value"
  let value = (common[0] - reference[0]) * 1000
  echo "cm_m3_offset_mv = $&value"
end

* termination at 1 kHz: the driver's own differential resistance in parallel with the receiver,
* per half, at zq = 100000, 000000 and 111111 (the tails' output conductance is included)
define half(vdiff) 1 / (1 / real(vdiff) - 1 / 100) / 2
alter iknown acmag = 1
ac lin 1 1k 1k
let known_half = half(v(known_p))
set known_half = $&known_half
destroy $curplot
alter iknown acmag = 0
alter iprobe acmag = 1
ac lin 1 1k 1k
let value = half(v(padp) - v(padn))
if abs($known_half - 50) lt 1e-6
  echo "termination_mid_ohm = $&value"
else
  echo "known answer of the termination reading failed"
end
destroy $curplot
alter vzqtop dc = 0
ac lin 1 1k 1k
let value = half(v(padp) - v(padn))
echo "termination_000000_ohm = $&value"
destroy $curplot
alter vzqtop dc = $&supply
alter vzqrest dc = $&supply
ac lin 1 1k 1k
let value = half(v(padp) - v(padn))
echo "termination_111111_ohm = $&value"
destroy $curplot
alter vzqrest dc = 0
alter iprobe acmag = 0

* gate charge at k = 10: every plane steps at 1 ns, and the charge into each gate node
* over its swing gives the capacitance that the pre-driver sees
alter vpost3 dc = $&supply
alter vpost1 dc = $&supply
alter vmsb dc = 0
alter vmsbn dc = $&supply
alter vlsb dc = 0
alter vlsbn dc = $&supply
tran 2p 3n
meas tran charge integ i(vqknown) from=0.8n to=3n
if abs(charge / 1p - 1) lt 0.01
  let total_p = 0
  foreach node gm gl gpm gpl
    meas tran charge integ i(vq$node) from=0.8n to=3n
    meas tran before find v($node) at=0.8n
    meas tran after find v($node) at=3n
    let value = charge / (after - before) * 1e12
    let total_p = total_p + value
    echo "gate_pf_$node = $&value"
  end
  let total_n = 0
  foreach node gmb glb gpmb gplb
    meas tran charge integ i(vq$node) from=0.8n to=3n
    meas tran before find v($node) at=0.8n
    meas tran after find v($node) at=3n
    let value = charge / (after - before) * 1e12
    let total_n = total_n + value
    echo "gate_pf_$node = $&value"
  end
  echo "gate_pf_padp = $&total_p"
  echo "gate_pf_padn = $&total_n"
else
  echo "known answer of the gate charge reading failed"
end
.endc

.end

edges: pre-drivers and driver with pads, PRBS7 at 2 GBd into 100 ohm and 1 pF per side

* pre-driver and driver supplies kept apart so each current can be read
vsupply_pre vdd_pre 0 {vdd}
vsupply_drv vdd 0 {vdd}
* bias cell outputs: 100 uA sinks and the common-mode reference
ibias_pre ibias_pre 0 100u
ibias_drv ibias_drv 0 100u
vcmref vcmref 0 0.9

x1 ibias_pre vcmref vgl vgh vdd_pre vdd_pre 0 prebias

* pre-drivers, two units in parallel on the MSB segment
xmsb0 msb msbb gm gmb vgl vgh vdd_pre 0 predrv
xmsb1 msb msbb gm gmb vgl vgh vdd_pre 0 predrv
xlsb lsb lsbb gl glb vgl vgh vdd_pre 0 predrv
xpmsb pmsb pmsbb gpm gpmb vgl vgh vdd_pre 0 predrv
xplsb plsb plsbb gpl gplb vgl vgh vdd_pre 0 predrv

* driver: zq and trim mid-scale, post code 11, tails on
xdrv gm gmb gl glb gpm gpmb gpl gplb vdd 0 0 0 0 0 vdd 0 vdd vdd vdd 0 0 0 0 0 vdd ibias_drv vcmref dp dn vgl vgh vdd 0 drv

* pads and bench receiver
xpadp padp dp vdd 0 pad
xpadn padn dn vdd 0 pad
rload padp padn 100
cloadp padp 0 1p
cloadn padn 0 1p

* mux4 outputs: PRBS7, Gray-mapped level index on two planes, post planes one symbol later and inverted
vdata_msb source_msb 0 pwl(
+ 0 {vdd} 2500p {vdd} 2540p 0 5500p 0 5540p {vdd} 6000p {vdd}
+ 6040p 0 8500p 0 8540p {vdd} 9500p {vdd} 9540p 0 11500p 0
+ 11540p {vdd} 12000p {vdd} 12040p 0 12500p 0 12540p {vdd} 13000p {vdd}
+ 13040p 0 14500p 0 14540p {vdd} 16500p {vdd} 16540p 0 17500p 0
+ 17540p {vdd} 18000p {vdd} 18040p 0 19500p 0 19540p {vdd} 20000p {vdd}
+ 20040p 0 20500p 0 20540p {vdd} 21500p {vdd} 21540p 0 22500p 0
+ 22540p {vdd} 24000p {vdd} 24040p 0 24500p 0 24540p {vdd} 25000p {vdd}
+ 25040p 0 25500p 0 25540p {vdd} 26000p {vdd} 26040p 0 27000p 0
+ 27040p {vdd} 29500p {vdd} 29540p 0 30000p 0 30040p {vdd} 30500p {vdd}
+ 30540p 0 32500p 0 32540p {vdd})
vdata_msbb source_msbb 0 pwl(
+ 0 0 2500p 0 2540p {vdd} 5500p {vdd} 5540p 0 6000p 0
+ 6040p {vdd} 8500p {vdd} 8540p 0 9500p 0 9540p {vdd} 11500p {vdd}
+ 11540p 0 12000p 0 12040p {vdd} 12500p {vdd} 12540p 0 13000p 0
+ 13040p {vdd} 14500p {vdd} 14540p 0 16500p 0 16540p {vdd} 17500p {vdd}
+ 17540p 0 18000p 0 18040p {vdd} 19500p {vdd} 19540p 0 20000p 0
+ 20040p {vdd} 20500p {vdd} 20540p 0 21500p 0 21540p {vdd} 22500p {vdd}
+ 22540p 0 24000p 0 24040p {vdd} 24500p {vdd} 24540p 0 25000p 0
+ 25040p {vdd} 25500p {vdd} 25540p 0 26000p 0 26040p {vdd} 27000p {vdd}
+ 27040p 0 29500p 0 29540p {vdd} 30000p {vdd} 30040p 0 30500p 0
+ 30540p {vdd} 32500p {vdd} 32540p 0)
rsource_msb source_msb msb 50
rsource_msbb source_msbb msbb 50
vdata_lsb source_lsb 0 pwl(
+ 0 {vdd} 2500p {vdd} 2540p 0 3500p 0 3540p {vdd} 4000p {vdd}
+ 4040p 0 5000p 0 5040p {vdd} 6000p {vdd} 6040p 0 6500p 0
+ 6540p {vdd} 7500p {vdd} 7540p 0 8000p 0 8040p {vdd} 8500p {vdd}
+ 8540p 0 9000p 0 9040p {vdd} 10000p {vdd} 10040p 0 10500p 0
+ 10540p {vdd} 12500p {vdd} 12540p 0 13000p 0 13040p {vdd} 14000p {vdd}
+ 14040p 0 15500p 0 15540p {vdd} 16500p {vdd} 16540p 0 17000p 0
+ 17040p {vdd} 17500p {vdd} 17540p 0 18500p 0 18540p {vdd} 19000p {vdd}
+ 19040p 0 19500p 0 19540p {vdd} 21000p {vdd} 21040p 0 21500p 0
+ 21540p {vdd} 23000p {vdd} 23040p 0 24000p 0 24040p {vdd} 25000p {vdd}
+ 25040p 0 26000p 0 26040p {vdd} 26500p {vdd} 26540p 0 27000p 0
+ 27040p {vdd} 27500p {vdd} 27540p 0 28000p 0 28040p {vdd} 28500p {vdd}
+ 28540p 0 29000p 0 29040p {vdd} 32500p {vdd} 32540p 0)
vdata_lsbb source_lsbb 0 pwl(
+ 0 0 2500p 0 2540p {vdd} 3500p {vdd} 3540p 0 4000p 0
+ 4040p {vdd} 5000p {vdd} 5040p 0 6000p 0 6040p {vdd} 6500p {vdd}
+ 6540p 0 7500p 0 7540p {vdd} 8000p {vdd} 8040p 0 8500p 0
+ 8540p {vdd} 9000p {vdd} 9040p 0 10000p 0 10040p {vdd} 10500p {vdd}
+ 10540p 0 12500p 0 12540p {vdd} 13000p {vdd} 13040p 0 14000p 0
+ 14040p {vdd} 15500p {vdd} 15540p 0 16500p 0 16540p {vdd} 17000p {vdd}
+ 17040p 0 17500p 0 17540p {vdd} 18500p {vdd} 18540p 0 19000p 0
+ 19040p {vdd} 19500p {vdd} 19540p 0 21000p 0 21040p {vdd} 21500p {vdd}
+ 21540p 0 23000p 0 23040p {vdd} 24000p {vdd} 24040p 0 25000p 0
+ 25040p {vdd} 26000p {vdd} 26040p 0 26500p 0 26540p {vdd} 27000p {vdd}
+ 27040p 0 27500p 0 27540p {vdd} 28000p {vdd} 28040p 0 28500p 0
+ 28540p {vdd} 29000p {vdd} 29040p 0 32500p 0 32540p {vdd})
rsource_lsb source_lsb lsb 50
rsource_lsbb source_lsbb lsbb 50
vdata_pmsb source_pmsb 0 pwl(
+ 0 0 3000p 0 3040p {vdd} 6000p {vdd} 6040p 0 6500p 0
+ 6540p {vdd} 9000p {vdd} 9040p 0 10000p 0 10040p {vdd} 12000p {vdd}
+ 12040p 0 12500p 0 12540p {vdd} 13000p {vdd} 13040p 0 13500p 0
+ 13540p {vdd} 15000p {vdd} 15040p 0 17000p 0 17040p {vdd} 18000p {vdd}
+ 18040p 0 18500p 0 18540p {vdd} 20000p {vdd} 20040p 0 20500p 0
+ 20540p {vdd} 21000p {vdd} 21040p 0 22000p 0 22040p {vdd} 23000p {vdd}
+ 23040p 0 24500p 0 24540p {vdd} 25000p {vdd} 25040p 0 25500p 0
+ 25540p {vdd} 26000p {vdd} 26040p 0 26500p 0 26540p {vdd} 27500p {vdd}
+ 27540p 0 30000p 0 30040p {vdd} 30500p {vdd} 30540p 0 31000p 0
+ 31040p {vdd} 33000p {vdd} 33040p 0)
vdata_pmsbb source_pmsbb 0 pwl(
+ 0 {vdd} 3000p {vdd} 3040p 0 6000p 0 6040p {vdd} 6500p {vdd}
+ 6540p 0 9000p 0 9040p {vdd} 10000p {vdd} 10040p 0 12000p 0
+ 12040p {vdd} 12500p {vdd} 12540p 0 13000p 0 13040p {vdd} 13500p {vdd}
+ 13540p 0 15000p 0 15040p {vdd} 17000p {vdd} 17040p 0 18000p 0
+ 18040p {vdd} 18500p {vdd} 18540p 0 20000p 0 20040p {vdd} 20500p {vdd}
+ 20540p 0 21000p 0 21040p {vdd} 22000p {vdd} 22040p 0 23000p 0
+ 23040p {vdd} 24500p {vdd} 24540p 0 25000p 0 25040p {vdd} 25500p {vdd}
+ 25540p 0 26000p 0 26040p {vdd} 26500p {vdd} 26540p 0 27500p 0
+ 27540p {vdd} 30000p {vdd} 30040p 0 30500p 0 30540p {vdd} 31000p {vdd}
+ 31040p 0 33000p 0 33040p {vdd})
rsource_pmsb source_pmsb pmsb 50
rsource_pmsbb source_pmsbb pmsbb 50
vdata_plsb source_plsb 0 pwl(
+ 0 0 3000p 0 3040p {vdd} 4000p {vdd} 4040p 0 4500p 0
+ 4540p {vdd} 5500p {vdd} 5540p 0 6500p 0 6540p {vdd} 7000p {vdd}
+ 7040p 0 8000p 0 8040p {vdd} 8500p {vdd} 8540p 0 9000p 0
+ 9040p {vdd} 9500p {vdd} 9540p 0 10500p 0 10540p {vdd} 11000p {vdd}
+ 11040p 0 13000p 0 13040p {vdd} 13500p {vdd} 13540p 0 14500p 0
+ 14540p {vdd} 16000p {vdd} 16040p 0 17000p 0 17040p {vdd} 17500p {vdd}
+ 17540p 0 18000p 0 18040p {vdd} 19000p {vdd} 19040p 0 19500p 0
+ 19540p {vdd} 20000p {vdd} 20040p 0 21500p 0 21540p {vdd} 22000p {vdd}
+ 22040p 0 23500p 0 23540p {vdd} 24500p {vdd} 24540p 0 25500p 0
+ 25540p {vdd} 26500p {vdd} 26540p 0 27000p 0 27040p {vdd} 27500p {vdd}
+ 27540p 0 28000p 0 28040p {vdd} 28500p {vdd} 28540p 0 29000p 0
+ 29040p {vdd} 29500p {vdd} 29540p 0 33000p 0 33040p {vdd})
vdata_plsbb source_plsbb 0 pwl(
+ 0 {vdd} 3000p {vdd} 3040p 0 4000p 0 4040p {vdd} 4500p {vdd}
+ 4540p 0 5500p 0 5540p {vdd} 6500p {vdd} 6540p 0 7000p 0
+ 7040p {vdd} 8000p {vdd} 8040p 0 8500p 0 8540p {vdd} 9000p {vdd}
+ 9040p 0 9500p 0 9540p {vdd} 10500p {vdd} 10540p 0 11000p 0
+ 11040p {vdd} 13000p {vdd} 13040p 0 13500p 0 13540p {vdd} 14500p {vdd}
+ 14540p 0 16000p 0 16040p {vdd} 17000p {vdd} 17040p 0 17500p 0
+ 17540p {vdd} 18000p {vdd} 18040p 0 19000p 0 19040p {vdd} 19500p {vdd}
+ 19540p 0 20000p 0 20040p {vdd} 21500p {vdd} 21540p 0 22000p 0
+ 22040p {vdd} 23500p {vdd} 23540p 0 24500p 0 24540p {vdd} 25500p {vdd}
+ 25540p 0 26500p 0 26540p {vdd} 27000p {vdd} 27040p 0 27500p 0
+ 27540p {vdd} 28000p {vdd} 28040p 0 28500p 0 28540p {vdd} 29000p {vdd}
+ 29040p 0 29500p 0 29540p {vdd} 33000p {vdd} 33040p 0)
rsource_plsb source_plsb plsb 50
rsource_plsbb source_plsbb plsbb 50

* known edges for the self-check of the measurements
vcheck_gate_a check_gate_a 0 pwl(
+ 0p 0 4000p 0 4050p 1 6000p 1 6100p 0 8000p 0
+ 8100p 1 10000p 1 10050p 0)
rcheck_gate_a check_gate_a 0 1k
vcheck_gate_b check_gate_b 0 pwl(
+ 0p 0 4000p 0 4100p 1 6000p 1 6050p 0 8000p 0
+ 8050p 1 10000p 1 10100p 0)
rcheck_gate_b check_gate_b 0 1k
vcheck_pad_a check_pad_a 0 pwl(
+ 0p 1 2600p 1 2650p -1 5000p -1 5050p 1 6100p 1
+ 6200p -1 15500p -1 15550p 1 16600p 1 16650p -1 19600p -1
+ 19700p 1 25100p 1 25150p -1 27100p -1 27200p 1)
rcheck_pad_a check_pad_a 0 1k
vcheck_pad_b check_pad_b 0 pwl(
+ 0p 1 2600p 1 2700p -1 5000p -1 5050p 1 6100p 1
+ 6150p -1 15500p -1 15550p 1 16600p 1 16700p -1 19600p -1
+ 19650p 1 25100p 1 25200p -1 27100p -1 27150p 1)
rcheck_pad_b check_pad_b 0 1k

.control
tran 2p 35n

* gate nodes on the rail swing, checks on 0 to 1
meas tran rail_low avg v(vgl) from=2n to=34n
meas tran rail_high avg v(vgh) from=2n to=34n
let swing = rail_high - rail_low
let norm_gm = (v(gm) - rail_low) / swing
let norm_gmb = (v(gmb) - rail_low) / swing
let norm_gl = (v(gl) - rail_low) / swing
let norm_glb = (v(glb) - rail_low) / swing
let norm_gpm = (v(gpm) - rail_low) / swing
let norm_gpmb = (v(gpmb) - rail_low) / swing
let norm_gpl = (v(gpl) - rail_low) / swing
let norm_gplb = (v(gplb) - rail_low) / swing
let norm_check_a = v(check_gate_a)
let norm_check_b = v(check_gate_b)
compose rises values 14 14 18 17 14 14 17 18 2 2
compose falls values 14 14 17 18 14 14 18 17 2 2

* slowest 10-90% edge of each node
let slow_rise = vector(10) * 0
let slow_fall = vector(10) * 0
let index = 0
foreach node norm_gm norm_gmb norm_gl norm_glb norm_gpm norm_gpmb norm_gpl norm_gplb norm_check_a norm_check_b
  let count = rises[index]
  let k = 1
  while k le count
    meas tran t10 when $node=0.1 rise=$&k td=2n
    meas tran t90 when $node=0.9 rise=$&k td=2n
    if t90 - t10 gt slow_rise[index]
      let slow_rise[index] = t90 - t10
    end
    let k = k + 1
  end
  let count = falls[index]
  let k = 1
  while k le count
    meas tran t90 when $node=0.9 fall=$&k td=2n
    meas tran t10 when $node=0.1 fall=$&k td=2n
    if t10 - t90 gt slow_fall[index]
      let slow_fall[index] = t10 - t90
    end
    let k = k + 1
  end
  let index = index + 1
end
let gate_edge = vecmax(slow_rise[0,7])
if vecmax(slow_fall[0,7]) gt gate_edge
  let gate_edge = vecmax(slow_fall[0,7])
end

* outer transitions of the differential pad voltage: 10-90% between the levels
* 225 ps either side of the zero crossing, and the crossing time after the symbol boundary
let vdiff = v(padp) - v(padn)
let vcheck_a = v(check_pad_a)
let vcheck_b = v(check_pad_b)
compose boundary values 2.5 6 16.5 19.5 25 27
let count = 6
let pad_slowest = vector(3) * 0
let late = vector(3) * 0
let early = vector(3) + 1
let index = 0
foreach wave vdiff vcheck_a vcheck_b
  let k = 0
  while k lt count
    let start = boundary[k] * 1e-9
    meas tran zero when $wave=0 cross=1 from=$&start
    let before = zero - 225p
    let after = zero + 225p
    meas tran level_before find $wave at=$&before
    meas tran level_after find $wave at=$&after
    let low_mark = level_before + 0.1 * (level_after - level_before)
    let high_mark = level_before + 0.9 * (level_after - level_before)
    meas tran t10 when $wave=$&low_mark cross=1 from=$&before to=$&zero
    meas tran t90 when $wave=$&high_mark cross=1 from=$&zero to=$&after
    if t90 - t10 gt pad_slowest[index]
      let pad_slowest[index] = t90 - t10
    end
    let delay = zero - start
    if delay gt late[index]
      let late[index] = delay
    end
    if delay lt early[index]
      let early[index] = delay
    end
    let k = k + 1
  end
  let index = index + 1
end
let spread = late - early

* supply currents over the PRBS window
meas tran pre_current avg i(vsupply_pre) from=2n to=34n
meas tran drv_current avg i(vsupply_drv) from=2n to=34n

* the figures stand only if the known edges read back: 80 ps slowest, 25 ps spread
let check_error = abs(slow_rise[8] - 80p) + abs(slow_fall[8] - 80p) + abs(slow_rise[9] - 80p) + abs(slow_fall[9] - 80p) + abs(pad_slowest[1] - 80p) + abs(pad_slowest[2] - 80p) + abs(spread[1] - 25p) + abs(spread[2] - 25p)
if check_error lt 3p
  let gate_edge_ps = gate_edge * 1e12
  let pad_edge_ps = pad_slowest[0] * 1e12
  let crossing_spread_ps = spread[0] * 1e12
  let supply_ma = -pre_current * 1e3
  let driver_supply_ma = -drv_current * 1e3
  let rail_low_v = rail_low
  let rail_high_v = rail_high
  print gate_edge_ps pad_edge_ps crossing_spread_ps supply_ma driver_supply_ma rail_low_v rail_high_v
else
  let check_error_ps = check_error * 1e12
  echo "Error: the edge measurements misread the known edges by $&check_error_ps ps"
end
.endc
.end

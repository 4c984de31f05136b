edges: k = 15 PRBS burst from the bias cell, clock buffers and muxes through pre-drivers, driver, pads and channel

* supplies kept apart so each current can be read
vsupply_pre vdd_pre 0 {vdd}
vsupply_drv vdd 0 {vdd}
vsupply_clock vdd_clock 0 {vdd}
vsupply_bias vdd_bias 0 {vdd}

* fixed controls: en, tail_en, zq = 100000, trim = 100000, post = 1111
vhigh high 0 {vdd}
ren high en 100
rtail high tail_en 100
rzq5 high zq5 100
rzq4 0 zq4 100
rzq3 0 zq3 100
rzq2 0 zq2 100
rzq1 0 zq1 100
rzq0 0 zq0 100
rtrim5 high trim5 100
rtrim4 0 trim4 100
rtrim3 0 trim3 100
rtrim2 0 trim2 100
rtrim1 0 trim1 100
rtrim0 0 trim0 100
rpost3 high post3 100
rpost2 high post2 100
rpost1 high post1 100
rpost0 high post0 100

* bias, rails, pre-drivers and driver as the slice connects them
xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd_bias 0 bias
xprebias ibias1 vcmref vgl vgh en vdd_pre 0 prebias
xmsb0 qm qmb gm gmb vgl vgh vdd_pre 0 predrv
xmsb1 qm qmb gm gmb vgl vgh vdd_pre 0 predrv
xlsb ql qlb gl glb vgl vgh vdd_pre 0 predrv
xpost_msb qpmb qpm gpm gpmb vgl vgh vdd_pre 0 predrv
xpost_lsb qplb qpl gpl gplb vgl vgh vdd_pre 0 predrv
xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref corep coren vgl vgh vdd 0 drv

* pads, package and stripline, bench receiver
xpadp padp corep vdd 0 pad
xpadn padn coren vdd 0 pad
.include $ROOT/build/channel/channel.spice
xchannel padp padn receiver_p receiver_n channel
rreceiver receiver_p receiver_n 100
creceiver_p receiver_p 0 1p
creceiver_n receiver_n 0 1p

* Bench clocks through 50 ohm and clkbuf. P0 rises at 1.25 ns and every 2 ns, P1 to P3 follow at
* 500 ps steps, and each starts at the level it would have if it had always run.
vclock0 p0_source 0 pulse({vdd} 0 0.225n 50p 50p 0.95n 2n)
vclock1 p1_source 0 pulse({vdd} 0 0.725n 50p 50p 0.95n 2n)
vclock2 p2_source 0 pulse(0 {vdd} 0.225n 50p 50p 0.95n 2n)
vclock3 p3_source 0 pulse(0 {vdd} 0.725n 50p 50p 0.95n 2n)
rclock0 p0_source p0_in 50
rclock1 p1_source p1_in 50
rclock2 p2_source p2_in 50
rclock3 p3_source p3_in 50
xclock0 p0_in p0 p0_bar vdd_clock 0 clkbuf
xclock1 p1_in p1 p1_bar vdd_clock 0 clkbuf
xclock2 p2_in p2 p2_bar vdd_clock 0 clkbuf
xclock3 p3_in p3 p3_bar vdd_clock 0 clkbuf

* main and post muxes of both planes, as in the slice
xmux_msb rm3 rm2 rm1 rm0 p3 p2 p1 p0 qm qmb vdd_clock 0 mux4
xmux_lsb rl3 rl2 rl1 rl0 p3 p2 p1 p0 ql qlb vdd_clock 0 mux4
xmux_post_msb rm2 rm1 rm0 rm3 p3 p2 p1 p0 qpm qpmb vdd_clock 0 mux4
xmux_post_lsb rl2 rl1 rl0 rl3 p3 p2 p1 p0 qpl qplb vdd_clock 0 mux4

* The retime4 pair stays on the clocks as their load, with its data held and its outputs open,
* because the bench drives the streams itself.
rhold 0 held 100
xretime_msb held held held held p3 p2 p1 p0 open_m3 open_m2 open_m1 open_m0 vdd_clock 0 retime4
xretime_lsb held held held held p3 p2 p1 p0 open_l3 open_l2 open_l1 open_l0 vdd_clock 0 retime4

* Streams as retime4's rank-2 flip-flops drive them. Symbol n of the burst (n = 0 to 63, PRBS7
* Gray-mapped) is stream n mod 4 of group n div 4, and its UI starts at 3.25 ns + n UI at the
* source clocks. Stream k changes 330 ps after P(k-1) at the source, with a 60 ps edge through
* 500 ohm into its 20 fF of wire, as the flip-flop's 4 um output inverter does at tt. Before the
* burst every stream holds symbol 0, the -3 level.
rstream_m0 rm0_source rm0 500
rstream_m1 rm1_source rm1 500
rstream_m2 rm2_source rm2 500
rstream_m3 rm3_source rm3 500
rstream_l0 rl0_source rl0 500
rstream_l1 rl1_source rl1 500
rstream_l2 rl2_source rl2 500
rstream_l3 rl3_source rl3 500
cstream_m0 rm0 0 20f
cstream_m1 rm1 0 20f
cstream_m2 rm2 0 20f
cstream_m3 rm3 0 20f
cstream_l0 rl0 0 20f
cstream_l1 rl1 0 20f
cstream_l2 rl2 0 20f
cstream_l3 rl3 0 20f
vrm0 rm0_source 0 pwl(0p 0 9055p 0 9105p {vdd} 11055p {vdd} 11105p 0 13055p 0 13105p {vdd}
+ 15055p {vdd} 15105p 0 21055p 0 21105p {vdd} 29055p {vdd} 29105p 0 33055p 0 33105p {vdd})
vrm1 rm1_source 0 pwl(0p 0 7555p 0 7605p {vdd} 17555p {vdd} 17605p 0 19555p 0 19605p {vdd}
+ 21555p {vdd} 21605p 0 29555p 0 29605p {vdd})
vrm2 rm2_source 0 pwl(0p 0 6055p 0 6105p {vdd} 10055p {vdd} 10105p 0 12055p 0 12105p {vdd}
+ 20055p {vdd} 20105p 0 22055p 0 22105p {vdd} 26055p {vdd} 26105p 0 32055p 0 32105p {vdd})
vrm3 rm3_source 0 pwl(0p 0 4555p 0 4605p {vdd} 6555p {vdd} 6605p 0 10555p 0 10605p {vdd}
+ 12555p {vdd} 12605p 0 14555p 0 14605p {vdd} 16555p {vdd} 16605p 0 18555p 0 18605p {vdd}
+ 20555p {vdd} 20605p 0 22555p 0 22605p {vdd})
vrl0 rl0_source 0 pwl(0p 0 15055p 0 15105p {vdd} 17055p {vdd} 17105p 0 27055p 0 27105p {vdd}
+ 31055p {vdd} 31105p 0)
vrl1 rl1_source 0 pwl(0p 0 7555p 0 7605p {vdd} 9555p {vdd} 9605p 0 11555p 0 11605p {vdd}
+ 15555p {vdd} 15605p 0 19555p 0 19605p {vdd} 25555p {vdd} 25605p 0 27555p 0 27605p {vdd}
+ 29555p {vdd} 29605p 0 31555p 0 31605p {vdd} 33555p {vdd} 33605p 0)
vrl2 rl2_source 0 pwl(0p 0 8055p 0 8105p {vdd} 10055p {vdd} 10105p 0 14055p 0 14105p {vdd}
+ 16055p {vdd} 16105p 0 20055p 0 20105p {vdd} 24055p {vdd} 24105p 0 26055p 0 26105p {vdd}
+ 30055p {vdd} 30105p 0 32055p 0 32105p {vdd} 34055p {vdd} 34105p 0)
vrl3 rl3_source 0 pwl(0p 0 4555p 0 4605p {vdd} 6555p {vdd} 6605p 0 10555p 0 10605p {vdd}
+ 12555p {vdd} 12605p 0 14555p 0 14605p {vdd} 20555p {vdd} 20605p 0 22555p 0 22605p {vdd}
+ 28555p {vdd} 28605p 0 32555p 0 32605p {vdd})

* Known waves for the self-check of the readings. The gate pair follows the MSB plane 400 ps
* after each boundary with 50 ps ramps, and 100 ps ramps on one rise and one fall, early in a
* and late in b. The pad pair crosses zero 600 ps after each outer transition (and once more at
* symbol 45), with one 100 ps ramp and one crossing 25 ps late, early in a and late in b.
vcheck_gate_a check_gate_a 0 pwl(0p 0 5125p 0 5175p 1 5625p 1 5675p 0 6600p 0 6700p 1 7100p 1
+ 7200p 0 8125p 0 8175p 1 9125p 1 9175p 0 9625p 0 9675p 1 10625p 1 10675p 0 11125p 0 11175p 1
+ 11625p 1 11675p 0 12125p 0 12175p 1 13125p 1 13175p 0 13625p 0 13675p 1 15625p 1 15675p 0
+ 16125p 0 16175p 1 17125p 1 17175p 0 18625p 0 18675p 1 19625p 1 19675p 0 20125p 0 20175p 1
+ 20625p 1 20675p 0 21625p 0 21675p 1 22125p 1 22175p 0 22625p 0 22675p 1 24125p 1 24175p 0
+ 24625p 0 24675p 1 26125p 1 26175p 0 27125p 0 27175p 1 28125p 1 28175p 0 29125p 0 29175p 1
+ 29625p 1 29675p 0 30125p 0 30175p 1 30625p 1 30675p 0 31125p 0 31175p 1 31625p 1 31675p 0
+ 32125p 0 32175p 1)
vcheck_gate_b check_gate_b 0 pwl(0p 0 5125p 0 5175p 1 5625p 1 5675p 0 6625p 0 6675p 1 7125p 1
+ 7175p 0 8125p 0 8175p 1 9125p 1 9175p 0 9625p 0 9675p 1 10625p 1 10675p 0 11125p 0 11175p 1
+ 11625p 1 11675p 0 12125p 0 12175p 1 13125p 1 13175p 0 13625p 0 13675p 1 15625p 1 15675p 0
+ 16125p 0 16175p 1 17125p 1 17175p 0 18625p 0 18675p 1 19625p 1 19675p 0 20125p 0 20175p 1
+ 20625p 1 20675p 0 21625p 0 21675p 1 22125p 1 22175p 0 22625p 0 22675p 1 24125p 1 24175p 0
+ 24625p 0 24675p 1 26125p 1 26175p 0 27125p 0 27175p 1 28125p 1 28175p 0 29125p 0 29175p 1
+ 29625p 1 29675p 0 30125p 0 30175p 1 30600p 1 30700p 0 31125p 0 31175p 1 31625p 1 31675p 0
+ 32100p 0 32200p 1)
vcheck_pad_a check_pad_a 0 pwl(0p -1 5325p -1 5375p 1 5800p 1 5900p -1 8350p -1 8400p 1 9325p 1
+ 9375p -1 11325p -1 11375p 1 11825p 1 11875p -1 12325p -1 12375p 1 19825p 1 19875p -1 20325p -1
+ 20375p 1 26325p 1 26375p -1 32325p -1 32375p 1)
vcheck_pad_b check_pad_b 0 pwl(0p -1 5325p -1 5375p 1 5825p 1 5875p -1 8325p -1 8375p 1 9325p 1
+ 9375p -1 11325p -1 11375p 1 11825p 1 11875p -1 12325p -1 12375p 1 19825p 1 19875p -1 20300p -1
+ 20400p 1 26325p 1 26375p -1 32350p -1 32400p 1)
rcheck_gate_a check_gate_a 0 1k
rcheck_gate_b check_gate_b 0 1k
rcheck_pad_a check_pad_a 0 1k
rcheck_pad_b check_pad_b 0 1k
* Common-mode pair over the check window (3.85 to 35.85 ns): a, +40 mV for 8 ns and a 200 ps
* dip to -70 mV; b, -30 mV for 8 ns and a 200 ps spike to +75 mV.
vcheck_cm_a check_cm_a 0 pwl(0 0.9 9.995n 0.9 10.005n 0.94 17.995n 0.94 18.005n 0.9
+ 24.9n 0.9 25n 0.83 25.1n 0.9)
vcheck_cm_b check_cm_b 0 pwl(0 0.9 9.995n 0.9 10.005n 0.87 17.995n 0.87 18.005n 0.9
+ 24.9n 0.9 25n 0.975 25.1n 0.9)
rcheck_cm_a check_cm_a 0 1k
rcheck_cm_b check_cm_b 0 1k

* KLU runs this transient in under half the time of the default solver, figures within 0.4%
.options klu

.control
set num_threads=1
tran 5p 36.5n 0 5p

let unit = 500p
let start = 3.25n
let symbols = 64
compose msb_plane values 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
compose lsb_plane values 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1
let post_msb_plane = msb_plane
let post_lsb_plane = lsb_plane
let n = 1
while n lt symbols
  let post_msb_plane[n] = msb_plane[n - 1]
  let post_lsb_plane[n] = lsb_plane[n - 1]
  let n = n + 1
end

* gate nodes on the rail swing, checks on 0 to 1
let burst_end = start + symbols * unit
meas tran rail_low avg v(vgl) from=$&start to=$&burst_end
meas tran rail_high avg v(vgh) from=$&start to=$&burst_end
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
compose plane_of values 0 0 1 1 2 2 3 3 0 0

* Slowest 10-90% edge of each node. Its delay is read at its plane's first transition, after a
* run of -3, and every later transition is looked for from 0.4 UI before it; a crossing that
* lands more than 0.3 UI from where the plane puts it counts as misplaced and voids the run.
let slow_rise = vector(10) * 0
let slow_fall = vector(10) * 0
let node_delay = vector(10) * 0
let misplaced = 0
let index = 0
foreach node norm_gm norm_gmb norm_gl norm_glb norm_gpm norm_gpmb norm_gpl norm_gplb norm_check_a norm_check_b
  let plane = msb_plane
  if plane_of[index] eq 1
    let plane = lsb_plane
  end
  if plane_of[index] eq 2
    let plane = post_msb_plane
  end
  if plane_of[index] eq 3
    let plane = post_lsb_plane
  end
  let first = 1
  while plane[first] eq plane[first - 1]
    let first = first + 1
  end
  meas tran anchor when $node=0.5 cross=1 from=$&start
  let delay = anchor - start - first * unit
  let node_delay[index] = delay
  let n = first
  while n lt symbols
    if plane[n] ne plane[n - 1]
      let from = start + n * unit + delay - 0.4 * unit
      meas tran middle when $node=0.5 cross=1 from=$&from
      let misplaced = misplaced + (abs(middle - from - 0.4 * unit) gt 0.3 * unit)
      let after = middle + 0.2 * unit
      meas tran level_after find $node at=$&after
      if level_after gt 0.5
        meas tran t10 when $node=0.1 cross=1 from=$&from
        meas tran t90 when $node=0.9 cross=1 from=$&middle
        let slow_rise[index] = max(slow_rise[index], t90 - t10)
      else
        meas tran t90 when $node=0.9 cross=1 from=$&from
        meas tran t10 when $node=0.1 cross=1 from=$&middle
        let slow_fall[index] = max(slow_fall[index], t10 - t90)
      end
    end
    let n = n + 1
  end
  let index = index + 1
end
let gate_edge = max(vecmax(slow_rise[0,7]), vecmax(slow_fall[0,7]))

* Outer transitions of the differential pad voltage: 10-90% between the levels 225 ps either
* side of the zero crossing, and the crossing time after the symbol boundary at the source. The
* delay is read at the first outer transition, after a run of -3.
let vdiff = v(padp) - v(padn)
let vcheck_a = v(check_pad_a)
let vcheck_b = v(check_pad_b)
compose outer values 3 4 9 11 15 16 17 32 33 57
let count = length(outer)
let pad_slowest = vector(3) * 0
let pad_delay = vector(3) * 0
let late = vector(3) * 0
let early = vector(3) + 1
let index = 0
foreach wave vdiff vcheck_a vcheck_b
  meas tran anchor when $wave=0 cross=1 from=$&start
  let delay = anchor - start - outer[0] * unit
  let pad_delay[index] = delay
  let k = 0
  while k lt count
    let boundary = start + outer[k] * unit
    let from = boundary + delay - 0.5 * unit
    meas tran zero when $wave=0 cross=1 from=$&from
    let misplaced = misplaced + (abs(zero - from - 0.5 * unit) gt 0.3 * unit)
    let before = zero - 225p
    let after = zero + 225p
    meas tran level_before find $wave at=$&before
    meas tran level_after find $wave at=$&after
    let low_mark = level_before + 0.1 * (level_after - level_before)
    let high_mark = level_before + 0.9 * (level_after - level_before)
    meas tran t10 when $wave=$&low_mark cross=1 from=$&before to=$&zero
    meas tran t90 when $wave=$&high_mark cross=1 from=$&zero to=$&after
    let pad_slowest[index] = max(pad_slowest[index], t90 - t10)
    let late[index] = max(late[index], zero - boundary)
    let early[index] = min(early[index], zero - boundary)
    let k = k + 1
  end
  let index = index + 1
end
let spread = late - early

* Pad common mode over the burst as it arrives at the pads (64 UI from the pad delay), against
* 0.9 V; the known pair is read over its own window, from the delay of check_pad_a.
let common = (v(padp) + v(padn)) / 2
let common_check_a = v(check_cm_a)
let common_check_b = v(check_cm_b)
let common_average = vector(3) * 0
let common_high = vector(3) * 0
let common_low = vector(3) * 0
let index = 0
foreach wave common common_check_a common_check_b
  let window_start = start + pad_delay[0]
  if index gt 0
    let window_start = start + pad_delay[1]
  end
  let window_end = window_start + symbols * unit
  meas tran average avg $wave from=$&window_start to=$&window_end
  meas tran highest max $wave from=$&window_start to=$&window_end
  meas tran lowest min $wave from=$&window_start to=$&window_end
  let common_average[index] = average
  let common_high[index] = highest
  let common_low[index] = lowest
  let index = index + 1
end
let excursion = max(common_high - 0.9, 0.9 - common_low)

* supply currents over the burst
meas tran pre_current avg i(vsupply_pre) from=$&start to=$&burst_end
meas tran drv_current avg i(vsupply_drv) from=$&start to=$&burst_end
meas tran clock_current avg i(vsupply_clock) from=$&start to=$&burst_end

* The figures stand only if the known waves read back: 80 ps slowest edges and 25 ps of spread,
* delays of 400 and 600 ps, averages of 909.78 and 892.73 mV and excursions of 70 and 75 mV.
let check_error = abs(slow_rise[8] - 80p) + abs(slow_fall[8] - 80p) + abs(slow_rise[9] - 80p) + abs(slow_fall[9] - 80p)
let check_error = check_error + abs(pad_slowest[1] - 80p) + abs(pad_slowest[2] - 80p) + abs(spread[1] - 25p) + abs(spread[2] - 25p)
let check_error = check_error + abs(node_delay[8] - 400p) + abs(node_delay[9] - 400p) + abs(pad_delay[1] - 600p) + abs(pad_delay[2] - 600p)
let cm_check_error = abs(common_average[1] - 0.90978125) + abs(common_average[2] - 0.892734375) + abs(excursion[1] - 0.07) + abs(excursion[2] - 0.075)
if check_error lt 3p & cm_check_error lt 0.2m & misplaced eq 0
  let gate_edge_ps = gate_edge * 1e12
  let gate_delay_ps = vecmax(node_delay[0,7]) * 1e12
  let pad_edge_ps = pad_slowest[0] * 1e12
  let crossing_spread_ps = spread[0] * 1e12
  let pad_delay_ps = pad_delay[0] * 1e12
  let supply_ma = -pre_current * 1e3
  let driver_supply_ma = -drv_current * 1e3
  let clock_supply_ma = -clock_current * 1e3
  let rail_low_v = rail_low
  let rail_high_v = rail_high
  let cm_average_v = common_average[0]
  let cm_high_v = common_high[0]
  let cm_low_v = common_low[0]
  let cm_excursion_mv = excursion[0] * 1e3
  print gate_edge_ps gate_delay_ps pad_edge_ps crossing_spread_ps pad_delay_ps
  print supply_ma driver_supply_ma clock_supply_ma rail_low_v rail_high_v
  print cm_average_v cm_high_v cm_low_v cm_excursion_mv
else
  let check_error_ps = check_error * 1e12
  let cm_check_error_mv = cm_check_error * 1e3
  echo "Error: the readings misread the known waves by $&check_error_ps ps and $&cm_check_error_mv mV, or $&misplaced crossings were misplaced"
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc
.end

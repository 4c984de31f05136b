zqcal cell: code boundary against the bench resistor, tracking of the termination, test and over legs, offset and supply current

Vdd vdd 0 {vdd}
Vss vss 0 0

* bench precision resistor, 200 ohm 1% to ground, behind the pad
Rbench rext_pad 0 200
xpad rext_pad rext vdd vss pad

* word clock from a flop: rising edges at 8 ns, 16 ns, ...
Vclk clk_source 0 pulse(0 {vdd} 7.95n 100p 100p 3.9n 8n)
Rclk clk_source clk 100

* the logic counts zq from 0 to 63 once plain, once with test_lo, once with test_hi and once
* with the over leg, a code each word clock, 0.5 ns after the rising edge
Vzq0 zq0_source 0 dc 0 pulse(0 {vdd} 72.45n 100p 100p 7.9n 16n)
Vzq1 zq1_source 0 dc 0 pulse(0 {vdd} 80.45n 100p 100p 15.9n 32n)
Vzq2 zq2_source 0 dc 0 pulse(0 {vdd} 96.45n 100p 100p 31.9n 64n)
Vzq3 zq3_source 0 dc 0 pulse(0 {vdd} 128.45n 100p 100p 63.9n 128n)
Vzq4 zq4_source 0 dc 0 pulse(0 {vdd} 192.45n 100p 100p 127.9n 256n)
Vzq5 zq5_source 0 dc 0 pulse(0 {vdd} 320.45n 100p 100p 255.9n 512n)
Rzq0 zq0_source zq0 200
Rzq1 zq1_source zq1 200
Rzq2 zq2_source zq2 200
Rzq3 zq3_source zq3 200
Rzq4 zq4_source zq4 200
Rzq5 zq5_source zq5 200
Vtestlo testlo_source 0 dc 0 pulse(0 {vdd} 576.45n 100p 100p 511.9n 10u)
Vtesthi testhi_source 0 dc 0 pulse(0 {vdd} 1088.45n 100p 100p 511.9n 10u)
Vover over_source 0 dc 0 pulse(0 {vdd} 1600.45n 100p 100p 511.9n 10u)
Rtestlo testlo_source test_lo 200
Rtesthi testhi_source test_hi 200
Rover over_source over 200

* en low until 40 ns and again after 2122 ns
Ven en_source 0 dc 0 pulse(0 {vdd} 40n 100p 100p 2082n 10u)
Ren en_source en 200

xdut rext zq5 zq4 zq3 zq2 zq1 zq0 test_lo test_hi over clk en out vdd vss zqcal

* a flop input and its wire
Cout out 0 10f

* copy of one termination half of drv, on the same zq nets, centre tap at 0.9 V and
* the pad 10 mV above it
Vct tct 0 0.9
Vtp tp 0 0.91
XTF0 tct tp vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1
XTF1 tct tp vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1
XTF2 tct tp vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1
XTF3 tct tp vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1
XTR0 tz0 tp vss units1
XTR1 tz1 tp vss units2
XTR2 tz2 tp vss units4
XTR3 tz3 tp vss units8
XTR4 tz4 tp vss units16
XTR5 tz5 tp vss units32
XTM0 tz0 zq0 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XTM1 tz1 zq1 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.28 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XTM2 tz2 zq2 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=22.56 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XTM3 tz3 zq3 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=45.12 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XTM4 tz4 zq4 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=90.24 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XTM5 tz5 zq5 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180.48 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* known answer for the termination reading: 50 ohm between the same two levels
Vknowntap known_tap 0 0.9
Vknownpad known_pad 0 0.91
Rknown known_pad known_tap 50

* 4725 ohm units of the zq legs, one instance each so that every unit draws its own mismatch
.subckt units1 a b sub
XR a b sub sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1
.ends
.subckt units2 a b sub
X1 a b sub units1
X2 a b sub units1
.ends
.subckt units4 a b sub
X1 a b sub units2
X2 a b sub units2
.ends
.subckt units8 a b sub
X1 a b sub units4
X2 a b sub units4
.ends
.subckt units16 a b sub
X1 a b sub units8
X2 a b sub units8
.ends
.subckt units32 a b sub
X1 a b sub units16
X2 a b sub units16
.ends

.control
set num_threads=1
option noinit
save v(out) v(clk) v(en) v(rext) v(rext_pad) v(xdut.vtop) v(xdut.vref) i(vtp) i(vdd) v(vdd) i(vknownpad)
tran 20p 2212n

meas tran known_read find i(vknownpad) at=100n
let known_ohm = -0.01 / known_read
if abs(known_ohm - 50) gt 1e-6
  echo "reading of a known 50 ohm gave $&known_ohm"
else
  set known_ok
end

let vsupply = v(vdd)[0]
let half = vsupply / 2
let rbench = 200
let first_edge = 72e-9
let period = 8e-9

* decision for the code of cycle j, 2 ns after the edge that reads it and again just before
* the next edge; replica and termination read 0.5 ns before that edge
let decision = vector(256) * 0
let late = 0
let replica = vector(64) * 0
let termination = vector(64) * 0
let j = 0
while j < 256
  let edge = first_edge + j * period
  let early_time = edge + 2e-9
  let late_time = edge + 7.8e-9
  meas tran out_early find v(out) at=$&early_time
  meas tran out_late find v(out) at=$&late_time
  if out_early gt half
    let decision[j] = 1
  end
  if (out_early gt half) ne (out_late gt half)
    let late = late + 1
  end
  if j lt 64
    let read_time = edge - 0.5e-9
    meas tran top_read find v(xdut.vtop) at=$&read_time
    meas tran rext_read find v(rext) at=$&read_time
    meas tran pad_read find v(rext_pad) at=$&read_time
    meas tran tp_read find i(vtp) at=$&read_time
    let replica[j] = (top_read - rext_read) / (pad_read / rbench)
    let termination[j] = -0.01 / tp_read
  end
  let j = j + 1
end

* code boundary: the first code that reads 0, and the number of changes in the plain sweep.
* The replica runs half a step light, so the boundary code is judged at the midpoint between
* it and the code below, and the search keeps the code below.
let boundary = -1
let changes = 0
let j = 1
while j < 64
  if decision[j] ne decision[j - 1]
    let changes = changes + 1
    if boundary lt 0
      let boundary = j
    end
  end
  let j = j + 1
end
if decision[0] eq 0
  let boundary = 0
end

* the over leg adds a step, so its sweep must turn exactly one code below the plain one
let over_boundary = -1
let over_changes = 0
let j = 1
while j < 64
  if decision[192 + j] ne decision[191 + j]
    let over_changes = over_changes + 1
    if over_boundary lt 0
      let over_boundary = j
    end
  end
  let j = j + 1
end
if decision[192] eq 0
  let over_boundary = 0
end

* test legs, at the end code the logic uses and over every code
let test_lo_ok = 1 - decision[127]
let test_hi_ok = decision[128]
let test_lo_codes_ok = 1
let test_hi_codes_ok = 1
let j = 0
while j < 64
  if decision[64 + j] eq 1
    let test_lo_codes_ok = 0
  end
  if decision[128 + j] eq 0
    let test_hi_codes_ok = 0
  end
  let j = j + 1
end

* test legs at the end codes, as the replica resistance that the comparator judges, against
* four times the termination half at the same end code
let read_time = first_edge + 127 * period - 0.5e-9
meas tran top_read find v(xdut.vtop) at=$&read_time
meas tran rext_read find v(rext) at=$&read_time
let judged_lo = (top_read - rext_read) / rext_read * rbench
let read_time = first_edge + 128 * period - 0.5e-9
meas tran top_read find v(xdut.vtop) at=$&read_time
meas tran rext_read find v(rext) at=$&read_time
let judged_hi = (top_read - rext_read) / rext_read * rbench
let test_lo_margin_pct = (1 - judged_lo / (4 * termination[63])) * 100
let test_hi_margin_pct = (judged_hi / (4 * termination[0]) - 1) * 100

* supply current: the cycle of the boundary code, and disabled before and after
let boundary_edge = first_edge + boundary * period
let cycle_start = boundary_edge - period
meas tran supply_cycle avg i(vdd) from=$&cycle_start to=$&boundary_edge
meas tran supply_before avg i(vdd) from=10n to=38n
meas tran supply_after avg i(vdd) from=2162n to=2212n
meas tran out_disabled max v(out) from=2162n to=2212n
let supply_enabled_ma = -supply_cycle * 1e3
let supply_disabled_ua = -supply_after * 1e6
if -supply_before * 1e6 gt supply_disabled_ua
  let supply_disabled_ua = -supply_before * 1e6
end

* delay of the slowest decision (the boundary code, smallest overdrive) and of the first
* test_hi decision, from the clock edge to out at half supply
meas tran boundary_fall when v(out)=$&half fall=1 from=$&boundary_edge
let test_hi_edge = first_edge + 128 * period
meas tran test_hi_rise when v(out)=$&half rise=1 from=$&test_hi_edge
let fall_delay = boundary_fall - boundary_edge
let rise_delay = test_hi_rise - test_hi_edge
let out_delay_ns = fall_delay * 1e9
if rise_delay gt fall_delay
  let out_delay_ns = rise_delay * 1e9
end

if $?known_ok & boundary gt 0 & changes eq 1
  let code_boundary = boundary
  let replica_half_ohm = replica[boundary] / 4
  let termination_half_ohm = termination[boundary]
  let termination_mid_ohm = 2 / (1 / termination[boundary - 1] + 1 / termination[boundary])
  let tracking_error_pct = (replica_half_ohm - termination_mid_ohm) / termination_mid_ohm * 100
  let step_pct = (termination[boundary - 1] - termination[boundary]) / termination[boundary] * 100
  let calibrated_error_pct = (termination[boundary - 1] - 50) / 50 * 100
  let code0_half_ohm = termination[0]
  let code63_half_ohm = termination[63]
  echo "code_boundary = $&code_boundary"
  echo "replica_half_ohm = $&replica_half_ohm"
  echo "termination_half_ohm = $&termination_half_ohm"
  echo "termination_mid_ohm = $&termination_mid_ohm"
  echo "tracking_error_pct = $&tracking_error_pct"
  echo "step_pct = $&step_pct"
  echo "calibrated_error_pct = $&calibrated_error_pct"
  echo "code0_half_ohm = $&code0_half_ohm"
  echo "code63_half_ohm = $&code63_half_ohm"
  echo "out_delay_ns = $&out_delay_ns"
  echo "late_decisions = $&late"
  set boundary_code = "$&boundary"
  set replica_text = "$&replica_half_ohm"
  let step_ohm = termination[boundary - 1] - termination[boundary]
  set termination_ohm = "$&termination_mid_ohm"
  set step_ohm = "$&step_ohm"
else
  echo "no single boundary in the plain sweep: first change at $&boundary, $&changes changes"
end
echo "test_lo_ok = $&test_lo_ok"
echo "test_hi_ok = $&test_hi_ok"
echo "test_lo_codes_ok = $&test_lo_codes_ok"
echo "test_hi_codes_ok = $&test_hi_codes_ok"
if boundary gt 0 & changes eq 1 & over_changes eq 1
  let over_shift_codes = boundary - over_boundary
  echo "over_shift_codes = $&over_shift_codes"
else
  echo "no single boundary in the over sweep: first change at $&over_boundary, $&over_changes changes"
end
if $?known_ok
  echo "test_lo_margin_pct = $&test_lo_margin_pct"
  echo "test_hi_margin_pct = $&test_hi_margin_pct"
end
echo "supply_enabled_ma = $&supply_enabled_ma"
echo "supply_disabled_ua = $&supply_disabled_ua"
echo "out_disabled_v = $&out_disabled"
set supply_text = "$&vsupply"
destroy all

* offset: hold the boundary code, enable from the start, and search the bench resistor for
* the value where the decision flips
if $?boundary_code
  let tap = $supply_text / 2
  let pad = tap + 0.01
  alter vct dc = $&tap
  alter vtp dc = $&pad

* termination with its centre tap at half the supply, where the present vcmref divider puts it,
* at the code below the boundary and then at the boundary code, whose levels the search keeps
  let first_code = $boundary_code - 1
  set code_text = "$&first_code"
  set conductance_text = "0"
  repeat 2
    let code = $code_text
    let level = vector(6) * 0
    let b = 0
    while b < 6
      let weight = 2 ^ b
      let level[b] = (floor(code / weight) - 2 * floor(code / (2 * weight))) * $supply_text
      let b = b + 1
    end
    let v0 = level[0]
    let v1 = level[1]
    let v2 = level[2]
    let v3 = level[3]
    let v4 = level[4]
    let v5 = level[5]
    alter vzq0 dc = $&v0
    alter vzq1 dc = $&v1
    alter vzq2 dc = $&v2
    alter vzq3 dc = $&v3
    alter vzq4 dc = $&v4
    alter vzq5 dc = $&v5
    op
    let conductance = $conductance_text - i(vtp) / 0.01
    set conductance_text = "$&conductance"
    let next_code = $code_text + 1
    set code_text = "$&next_code"
    destroy all
  end
  let termination_vdd_half_ohm = 2 / $conductance_text
  let tracking_vdd_half_pct = ($replica_text - termination_vdd_half_ohm) / termination_vdd_half_ohm * 100
  echo "termination_vdd_half_ohm = $&termination_vdd_half_ohm"
  echo "tracking_vdd_half_pct = $&tracking_vdd_half_pct"

  alter @vzq0[pulse] = [ $&v0 $&v0 0 100p 100p 1n 2n ]
  alter @vzq1[pulse] = [ $&v1 $&v1 0 100p 100p 1n 2n ]
  alter @vzq2[pulse] = [ $&v2 $&v2 0 100p 100p 1n 2n ]
  alter @vzq3[pulse] = [ $&v3 $&v3 0 100p 100p 1n 2n ]
  alter @vzq4[pulse] = [ $&v4 $&v4 0 100p 100p 1n 2n ]
  alter @vzq5[pulse] = [ $&v5 $&v5 0 100p 100p 1n 2n ]
  alter @vtestlo[pulse] = [ 0 0 0 100p 100p 1n 2n ]
  alter @vtesthi[pulse] = [ 0 0 0 100p 100p 1n 2n ]
  alter @vover[pulse] = [ 0 0 0 100p 100p 1n 2n ]
  alter @ven[pulse] = [ 0 $supply_text 1n 100p 100p 1u 2u ]

  let bound = 4 * $termination_ohm * 0.9
  set low_text = "$&bound"
  let bound = 4 * $termination_ohm * 1.1
  set high_text = "$&bound"
  repeat 13
    let middle = ($low_text + $high_text) / 2
    set middle_text = "$&middle"
    alter rbench = $middle_text
    tran 20p 68n
    meas tran out_read find v(out) at=66n
    meas tran rext_read find v(rext) at=63.5n
    meas tran vref_read find v(xdut.vref) at=63.5n
    let difference_mv = (rext_read - vref_read) * 1e3
    set difference_text = "$&difference_mv"
    if out_read gt $supply_text / 2
      set low_text = "$middle_text"
    else
      set high_text = "$middle_text"
    end
    destroy all
  end
  let offset_mv = $difference_text
  let flip_ohm = $middle_text
  let offset_steps = (flip_ohm / 4 - $termination_ohm) / $step_ohm
  echo "bench_flip_ohm = $&flip_ohm"
  echo "offset_mv = $&offset_mv"
  echo "offset_steps = $&offset_steps"
end

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

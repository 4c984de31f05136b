bias cell: vcmref, output currents at the 50 ohm ZQ code, supply current and start-up

* cell supply apart from the loads, so i(vdd) is the cell alone
Vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
Vload vload 0 dc {vdd} pwl(0 0 20u {vdd})
Vss vss 0 0

* en follows the supply, zq is set by the search below
Ven en_source 0 dc {vdd} pwl(0 0 20u {vdd})
Ren en_source en 100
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

x1 en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias

* ibias0 into a copy of the tail reference input of drv
Vsense0 drv_input ibias0 0
XMPRE pref_top vss vload vload sky130_fd_pr__pfet_01v8 W=64 L=0.15 nf=8 mult=1 m=1
XMPR1 pref pbias pref_top vload sky130_fd_pr__pfet_01v8 W=74.6 L=0.5 nf=8 mult=1 m=1
XMPR2 pbias drv_input pref vload sky130_fd_pr__pfet_01v8 W=149.2 L=0.5 nf=16 mult=1 m=1
XRREF drv_input pbias vss sky130_fd_pr__res_high_po_1p41 L=9.63 mult=1 m=1

* ibias1 into a copy of the input diode of prebias
Vsense1 prebias_input ibias1 0
XMPD prebias_input prebias_input vload vload sky130_fd_pr__pfet_01v8 W=16 L=1 nf=1 mult=4 m=4

* One termination half copied from drv, for the ZQ search. Its centre tap follows vcmref
* through a bench buffer, and 3 mA (the outer-level current of one half) runs through it.
* The kit's resistor ignores m, so every unit is its own instance, and the switches sit in
* drv's isolated p-well on the centre tap.
Ect tct 0 vcmref 0 1
Itest tct tpad 3m
XRT0 tct tpad vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1 m=1
XRT1 tct tpad vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1 m=1
XRT2 tct tpad vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1 m=1
XRT3 tct tpad vss sky130_fd_pr__res_high_po_5p73 L=3.6 mult=1 m=1
XRZ0 tz0 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ0 tz0 zq0 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5.64 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ1_0 tz1 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ1_1 tz1 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ1 tz1 zq1 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=11.28 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ2_0 tz2 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ2_1 tz2 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ2_2 tz2 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ2_3 tz2 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ2 tz2 zq2 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=22.56 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ3_0 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_1 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_2 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_3 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_4 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_5 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_6 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ3_7 tz3 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ3 tz3 zq3 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=45.12 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ4_0 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_1 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_2 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_3 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_4 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_5 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_6 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_7 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_8 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_9 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_10 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_11 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_12 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_13 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_14 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ4_15 tz4 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ4 tz4 zq4 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=90.24 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRZ5_0 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_1 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_2 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_3 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_4 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_5 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_6 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_7 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_8 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_9 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_10 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_11 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_12 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_13 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_14 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_15 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_16 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_17 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_18 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_19 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_20 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_21 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_22 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_23 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_24 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_25 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_26 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_27 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_28 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_29 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_30 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XRZ5_31 tz5 tpad vss sky130_fd_pr__res_high_po_0p35 L=3.773 mult=1 m=1
XMZ5 tz5 zq5 tct tct sky130_fd_pr__nfet_01v8_lvt L=0.15 W=180.48 nf=32 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.control
set num_threads=1
let supply = @vdd[dc]

* last sample outside 1% of the final value; known answers rising, falling and settled early
define settle_index(values, final) vecmax(vector(length(values)) * (abs(values - final) gt 0.01 * abs(final)))
compose rising values 0 0.5 0.98 1.02 0.995 1 1
compose falling values 2 1.5 1.011 0.999 1.005 1 1
compose early values 0.5 1 1 1 1 1 1
if settle_index(rising, 1) eq 3 & settle_index(falling, 1) eq 2 & settle_index(early, 1) eq 0
  set settle_ok
else
  echo "known answers of the settling reading failed"
end

* ZQ search: the code whose half lies nearest 50 ohm
let code = 0
let best_code = -1
let best_error = 1e9
let best_ohm = 0
while code lt 64
  alter vzq0 dc = supply * (code % 2)
  alter vzq1 dc = supply * (floor(code / 2) % 2)
  alter vzq2 dc = supply * (floor(code / 4) % 2)
  alter vzq3 dc = supply * (floor(code / 8) % 2)
  alter vzq4 dc = supply * (floor(code / 16) % 2)
  alter vzq5 dc = supply * (floor(code / 32) % 2)
  op
  let ohm = (v(tpad) - v(tct)) / 3m
  let error = abs(ohm - 50)
  if error lt best_error
    let best_error = error
    let best_code = code
    let best_ohm = ohm
  end
  destroy all
  let code = code + 1
end
if best_code lt 0 | best_ohm lt 30 | best_ohm gt 80
  echo "the ZQ search found no code"
  quit 1
end
echo "zq_code = $&best_code"
echo "termination_half_ohm = $&best_ohm"

alter vzq0 dc = supply * (best_code % 2)
alter vzq1 dc = supply * (floor(best_code / 2) % 2)
alter vzq2 dc = supply * (floor(best_code / 4) % 2)
alter vzq3 dc = supply * (floor(best_code / 8) % 2)
alter vzq4 dc = supply * (floor(best_code / 16) % 2)
alter vzq5 dc = supply * (floor(best_code / 32) % 2)

* the test current is off for the supply reading
alter itest dc = 0
op
let ibias0_ua = i(vsense0) * 1e6
let ibias1_ua = i(vsense1) * 1e6
let supply_ua = -i(vdd) * 1e6
let vcmref = v(vcmref)
let drain0 = v(ibias0)
let drain1 = v(ibias1)
echo "vcmref = $&vcmref"
echo "ibias0_ua = $&ibias0_ua"
echo "ibias1_ua = $&ibias1_ua"
echo "supply_ua = $&supply_ua"
echo "ibias0_drain_v = $&drain0"
echo "ibias1_drain_v = $&drain1"
destroy all

* disabled
alter ven dc = 0
op
let off_ua = i(vsense0) * 1e6
let supply_ua = -i(vdd) * 1e6
echo "ibias0_off_ua = $&off_ua"
echo "supply_off_ua = $&supply_ua"
destroy all
alter ven dc = supply

* Gear integration for both transients: the trapezoidal rule rings from point to point on
* ibias0 by up to 1%, which the 1% settling reading takes for a late settling
option method=gear

* Start-up on a 20 us supply ramp from zero with en tied to the supply. The time is taken
* from the start of the ramp to the first sample after the last one of ibias0 outside 1%
* of its final value.
tran 20n 60u
let current = i(vsense0)
let last = length(current) - 1
let final = current[last]
let index = settle_index(current, final)
let startup_us = time[index + 1] * 1e6
let startup_ibias0_ua = final * 1e6
let startup_ibias1_ua = i(vsense1)[last] * 1e6
let startup_vcmref = v(vcmref)[last]
if $?settle_ok & final gt 50u & index gt 0
  echo "startup_us = $&startup_us"
else
  echo "ibias0 is missing or never settles after the supply ramp"
end
echo "startup_ibias0_ua = $&startup_ibias0_ua"
echo "startup_ibias1_ua = $&startup_ibias1_ua"
echo "startup_vcmref = $&startup_vcmref"
destroy all

* wake from en = 0 with the supply up
alter @vdd[pwl] = [ 0 $&supply 1 $&supply ]
alter @vload[pwl] = [ 0 $&supply 1 $&supply ]
alter @ven[pwl] = [ 0 0 1u 0 1.1u $&supply ]
tran 5n 10u
let current = i(vsense0)
let last = length(current) - 1
let final = current[last]
let index = settle_index(current, final)
let wake_ns = (time[index + 1] - 1u) * 1e9
let wake_ibias0_ua = final * 1e6
if $?settle_ok & final gt 50u & index gt 0
  echo "wake_ns = $&wake_ns"
else
  echo "ibias0 is missing or never settles after en rises"
end
echo "wake_ibias0_ua = $&wake_ibias0_ua"

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

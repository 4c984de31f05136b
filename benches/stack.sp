stack: driver headroom at k = 15 peak current with the ZQ code found here, pad capacitance, and the idle hold

Vdd vdd 0 {vdd}
Vss vss 0 0

* fixed controls: en, trim = 100000, post = 1111; zq is set by the search below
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
Rpost2 high post2 100
Rpost1 high post1 100
Rpost0 high post0 100

* tail_en is dropped for the ZQ search and the idle reading
Vtail tail_source 0 {vdd}
Rtail tail_source tail_en 100

* outer level +3 with the post planes opposite, so every segment steers into padp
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

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias
xprebias ibias1 vcmref vgl vgh en vdd vss prebias

* pre-drivers, two in parallel for the MSB segment
xmsb0 msb msbn gm gmb vgl vgh vdd vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd vss predrv
xpostmsb pm pmn gpm gpmb vgl vgh vdd vss predrv
xpostlsb pl pln gpl gplb vgl vgh vdd vss predrv

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref drv_padp drv_padn vgl vgh drv_vdd drv_vss drv

* Wiring of drv's current paths, which the capacitance-only extraction leaves out. Each resistor
* is set below to the drop budget of the drawn layout, 3 mV at the k = 15 peak current that this
* deck carries through that pin, so any layout whose measured drops hold the budget is bounded.
Vpath_vdd vdd path_vdd 0
Rpath_vdd path_vdd drv_vdd 1m
Vpath_vss drv_vss path_vss 0
Rpath_vss path_vss vss 1m
Vpath_padp drv_padp path_padp 0
Rpath_padp path_padp corep 1m
Vpath_padn coren path_padn 0
Rpath_padn path_padn drv_padn 1m

xpadp padp corep vdd vss pad
xpadn padn coren vdd vss pad

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

* test current through the termination for the ZQ search, and the AC probe of the pad capacitance
Itest padn padp dc 0
Iprobe 0 padp dc 0 ac 1

* known answer of the capacitance reading: 1.2 pF and 50 ohm behind the same receiver branch
Iknown 0 known dc 0 ac 1
Rknown known 0 50
Cknown known 0 1.2p
Rknown_receiver known known_far 100
Rknown_far known_far 0 50

.control
set num_threads=1
* saturation margin |Vds| - |Vdsat| of either polarity; off margin |Vt| - Vgs for an NMOS
* and |Vt| + Vgs for a PMOS, whose Vgs and Vt are negative
define saturation(vds, vdsat) abs(vds) - abs(vdsat)
define off_n(vgs, vth) vth - vgs
define off_p(vgs, vth) abs(vth) + vgs

* known answers, both polarities and either order
if abs(saturation(-0.3, -0.2) - 0.1) lt 1e-12 & abs(saturation(0.2, 0.3) + 0.1) lt 1e-12 & abs(off_n(0.1, 0.5) - 0.4) lt 1e-12 & abs(off_n(0.6, 0.5) + 0.1) lt 1e-12 & abs(off_p(-0.2, -0.7) - 0.5) lt 1e-12 & abs(off_p(0.1, -0.7) - 0.8) lt 1e-12
  set readings_ok
else
  echo "known answers of the margin readings failed"
end

* ZQ search, a stand-in for the trained code: tails off, receiver open and 1 mA through the
* two termination halves in series. A successive approximation finds the highest code whose
* half still reads 50 ohm or more, and the nearer of that code and the next one is kept.
op
let supply = v(vdd)
set supply = $&supply
alter vtail dc = 0
alter rreceiver = 1e12
alter itest dc = 1m

* ngspice drops vectors when op opens a new plot, so the search state lives in variables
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

* code 0 is read only when every trial stepped down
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

* back to the operating point with the code found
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

* the idle reading below compares with this hold voltage, taken before the wiring is added
let held = v(xdrv.hold)
set held = $&held

* drv's wiring at its drop budget for the currents of this operating point
let path_vdd_ohm = 3m / abs(i(vpath_vdd))
let path_vss_ohm = 3m / abs(i(vpath_vss))
let path_padp_ohm = 3m / abs(i(vpath_padp))
let path_padn_ohm = 3m / abs(i(vpath_padn))
echo "path_vdd_ohm = $&path_vdd_ohm"
echo "path_vss_ohm = $&path_vss_ohm"
echo "path_padp_ohm = $&path_padp_ohm"
echo "path_padn_ohm = $&path_padn_ohm"
alter rpath_vdd = path_vdd_ohm
alter rpath_vss = path_vss_ohm
alter rpath_padp = path_padp_ohm
alter rpath_padn = path_padn_ohm
op
let value = (v(vdd) - v(drv_vdd)) * 1000
echo "path_vdd_drop_mv = $&value"
let value = (v(drv_vss) - v(vss)) * 1000
echo "path_vss_drop_mv = $&value"
let value = (v(drv_padp) - v(corep)) * 1000
echo "path_padp_drop_mv = $&value"
let value = (v(coren) - v(drv_padn)) * 1000
echo "path_padn_drop_mv = $&value"
let vds_min = 1
let off_min = 1

* on path: PMOS tail and PMOS switch to padp, NMOS switch from padn and NMOS tail, for every
* segment and every leg that carries current (the trim legs below bit 5 are off at mid-scale)
foreach device mptmsb mpsmsbp mptlsbbase mptlsbt5 mpslsbp mptpostmk0 mptpostmk1 mptpostmk2 mptpostmk3 mpspostmp mptpostlk0 mptpostlk1 mptpostlk2 mptpostlk3 mpspostlp
  let value = saturation(@m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[vds], @m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  let vds_min = vds_min - (vds_min - value) * (value lt vds_min)
  let value = value * 1000
  echo "vds_margin_{$device}_mv = $&value"
end
foreach device mntmsb mnsmsbn mntlsbbase mntlsbt5 mnslsbn mntpostmk0 mntpostmk1 mntpostmk2 mntpostmk3 mnspostmn mntpostlk0 mntpostlk1 mntpostlk2 mntpostlk3 mnspostln
  let value = saturation(@m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[vds], @m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let vds_min = vds_min - (vds_min - value) * (value lt vds_min)
  let value = value * 1000
  echo "vds_margin_{$device}_mv = $&value"
end

* off switches: PMOS to padn, NMOS from padp
foreach device mpsmsbn mpslsbn mpspostmn mpspostln
  let value = off_p(@m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[vgs], @m.xdrv.x{$device}.msky130_fd_pr__pfet_01v8[vth])
  let off_min = off_min - (off_min - value) * (value lt off_min)
  let value = value * 1000
  echo "off_margin_{$device}_mv = $&value"
end
foreach device mnsmsbp mnslsbp mnspostmp mnspostlp
  let value = off_n(@m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[vgs], @m.xdrv.x{$device}.msky130_fd_pr__nfet_01v8[vth])
  let off_min = off_min - (off_min - value) * (value lt off_min)
  let value = value * 1000
  echo "off_margin_{$device}_mv = $&value"
end

let level = v(padp) - v(padn)
let pad_high = v(padp)
let pad_low = v(padn)
if $?readings_ok & $?zq_ok & level gt 0.3
  let value = vds_min * 1000
  echo "vds_margin_min_mv = $&value"
  let value = off_min * 1000
  echo "off_margin_min_mv = $&value"
  let value = level * 1000
  echo "level_mv = $&value"
  echo "pad_high_v = $&pad_high"
  echo "pad_low_v = $&pad_low"
else
  echo "the peak level is missing or the readings failed"
  print level
end

* A series resistance on the pad path lowers this reading behind the termination's 50 ohm, so
* the wiring goes back to 1 mohm, the worst case, for the capacitance and the idle readings.
alter rpath_vdd = 1m
alter rpath_vss = 1m
alter rpath_padp = 1m
alter rpath_padn = 1m

* pad capacitance at 1 GHz from the AC probe on padp, receiver capacitors removed and the
* receiver resistor's branch current taken out, so only the pad, ESD and driver remain
alter cp = 1e-18
alter cn = 1e-18
ac lin 1 1g 1g
let pad_admittance = (1 - (v(padp) - v(padn)) / 100) / v(padp)
let value = imag(pad_admittance) / (2 * pi * 1g) * 1e12
let known_admittance = (1 - (v(known) - v(known_far)) / 100) / v(known)
let known_pf = imag(known_admittance) / (2 * pi * 1g) * 1e12
if abs(known_pf - 1.2) lt 0.001
  echo "pad_capacitance_pf = $&value"
else
  echo "the capacitance reading misread the known 1.2 pF"
  print known_pf
end
alter cp = 1p
alter cn = 1p

* idle: tails open and the integrator closed around the tail replica, which now holds the
* NMOS tail gate, so the hold node's shift from its active value replaces the leakage reading
alter vtail dc = 0
op
let value = (v(xdrv.hold) - $held) * 1000
echo "hold_idle_shift_mv = $&value"
let value = (v(xdrv.rep) - v(vcmref)) * 1000
echo "replica_offset_mv = $&value"
echo "hold_v = $held"

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

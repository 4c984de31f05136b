drvcm: common mode at the pads of the driver on a static outer level, fed by its own bias, prebias and pre-drivers, 100 ohm differential and 1 pF a side

* the other cells come from their schematics: drv is the one cell of this configuration
.include $ROOT/build/cells/bias.spice
.include $ROOT/build/cells/prebias.spice
.include $ROOT/build/cells/predrv.spice

Vdd vdd 0 {vdd}
Vss vss 0 0

* codes at mid-scale from logic outputs: zq 32, trim 32, post 8, en and tail_en high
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
Rpost3 high post3 100
Rpost2 vss post2 100
Rpost1 vss post1 100
Rpost0 vss post0 100

* mux4 outputs at the +3 level through 50 ohm
Rmsb high msb 50
Rmsbn vss msbn 50
Rlsb high lsb 50
Rlsbn vss lsbn 50

xbias en zq5 zq4 zq3 zq2 zq1 zq0 ibias1 ibias0 vcmref vdd vss bias
xprebias ibias1 vcmref vgl vgh en vdd vss prebias

* Pre-drivers as in the slice: two units on the MSB gates, and the post units on crossed inputs,
* so that on a static pattern the post segments subtract the same symbol.
xmsb0 msb msbn gm gmb vgl vgh vdd vss predrv
xmsb1 msb msbn gm gmb vgl vgh vdd vss predrv
xlsb lsb lsbn gl glb vgl vgh vdd vss predrv
xpostmsb msbn msb gpm gpmb vgl vgh vdd vss predrv
xpostlsb lsbn lsb gpl gplb vgl vgh vdd vss predrv

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias0 vcmref padp padn vgl vgh vdd vss drv

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

.control
set num_threads=1
op
let vcm_v = (v(padp) + v(padn)) / 2
let level_mv = (v(padp) - v(padn)) * 1000
let vgl_v = v(vgl)
let vgh_v = v(vgh)
let vcmref_v = v(vcmref)
let ibias_v = v(ibias0)
let hold_v = v(xdrv.hold)

* the bias cell's ibias[0] output is the one device MNO0, so its drain current is the driver's bias
let ibias_ua = @m.xbias.xmno0.msky130_fd_pr__nfet_01v8[id] * 1e6
if level_mv gt 100
  print vcm_v level_mv vgl_v vgh_v vcmref_v ibias_ua ibias_v hold_v
else
  echo "the driver is not at its outer level"
  print level_mv
end

* peak resident memory of this ngspice process (ngspice lowercases a backquoted command, so grep -i)
set peak = ( `grep -i vmhwm /proc/$$/status` )
let peak_mb = $peak[2] / 1024
echo "peak_mb = $&peak_mb"

* CPU seconds of this ngspice process, user and system, in the kernel's 100 ticks a second
set ticks = ( `cut -d " " -f 14-15 /proc/$$/stat` )
let cpu_s = ($ticks[1] + $ticks[2]) / 100
echo "cpu_s = $&cpu_s"
.endc

.end

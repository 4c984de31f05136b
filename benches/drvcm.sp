drvcm: common mode at the pads of the driver alone on a static outer level, 100 ohm differential and 1 pF a side

Vdd vdd 0 {vdd}
Vss vss 0 0

* Switch gate rails and gate drive, from an op of the prebias and predrv schematics at tt and
* 25 C: VGL 0.479 V and VGH 1.325 V, and one pre-driver output 47 ohm to VGH and 55 ohm to VGL,
* rail included. The MSB gates see two pre-drivers in parallel.
Vgl vgl 0 0.479
Vgh vgh 0 1.325

* outer level +3, the post planes subtracting the same symbol
Rgm vgl gm 27.5
Rgmb vgh gmb 23.5
Rgl vgl gl 55
Rglb vgh glb 47
Rgpm vgh gpm 47
Rgpmb vgl gpmb 55
Rgpl vgh gpl 47
Rgplb vgl gplb 55

* codes at mid-scale from logic outputs: zq 32, trim 32, post 8, tail_en high
Vhigh high 0 {vdd}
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
Rtail high tail_en 100

* Bias outputs as the bias schematic gives them at tt, 25 C and zq 32 (op): a sink of 103.9 uA
* at 0.4 V with 94 kohm of output resistance, and vcmref 0.9 V behind 21 ohm. The driver holds
* its ibias pin between 0.3 and 0.6 V.
Iibias ibias 0 99.7u
Ribias ibias 0 94k
Vcmref vcmref_source 0 0.9
Rcmref vcmref_source vcmref 21

xdrv gm gmb gl glb gpm gpmb gpl gplb zq5 zq4 zq3 zq2 zq1 zq0 post3 post2 post1 post0
+ trim5 trim4 trim3 trim2 trim1 trim0 tail_en ibias vcmref padp padn vgl vgh vdd vss drv

* bench receiver
Rreceiver padp padn 100
Cp padp 0 1p
Cn padn 0 1p

.control
set num_threads=1
op
let vcm_v = (v(padp) + v(padn)) / 2
let level_mv = (v(padp) - v(padn)) * 1000
let ibias_v = v(ibias)
let hold_v = v(xdrv.hold)
if level_mv gt 100
  print vcm_v level_mv ibias_v hold_v
else
  echo "the driver is not at its outer level"
  print level_mv
end
.endc

.end
